"""Layout of dac8_msb: the bias and one MSB cell, its four tiles under the switch row and its trim rows above."""

import json
import math
import os
import sys
from collections import namedtuple

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "design/dac8.json"
OUTPUT = "build/layout/dac8_msb.gds"

Device = namedtuple("Device", "model width length finger_count")

INSTANCES = {
    "XMB": "tile",
    "XMBC": "bias_cascode",
    "XMR": "unit",
    "XMP1": "bias_pmos",
    "XMP2": "bias_pmos",
    "XMD": "cascode_diode",
    "XMPT": "trim_bias_pmos",
    "XMTD": "trim_diode",
    "XM1A": "tile",
    "XM1B": "tile",
    "XM1C": "tile",
    "XM1D": "tile",
    "XM2": "cascode",
    "XSP": "switch",
    "XSN": "switch",
    "XMT1": "trim_source_1",
    "XMT2": "trim_source_2",
    "XMT4": "trim_source_4",
    "XMT8": "trim_source_8",
    "XSX1": "trim_switch",
    "XSV1": "trim_switch",
    "XSX2": "trim_switch",
    "XSV2": "trim_switch",
    "XSX4": "trim_switch",
    "XSV4": "trim_switch",
    "XSX8": "trim_switch",
    "XSV8": "trim_switch",
    "XMTP": "trim_push",
}

# trim bits: the source, its switch into X, its switch to VDD, and their gates
TRIM_BITS = [
    ("XMT1", "XSX1", "XSV1", "TRIM0", "TRIMN0"),
    ("XMT2", "XSX2", "XSV2", "TRIM1", "TRIMN1"),
    ("XMT4", "XSX4", "XSV4", "TRIM2", "TRIMN2"),
    ("XMT8", "XSX8", "XSV8", "TRIM3", "TRIMN3"),
]

# where each device of the switch and bias rows carries its sources and drains
BANDS = {
    "XMR": ("bottom", "top"),
    "XMD": ("bottom", None),
    "XMBC": ("bottom", "bottom"),
    "XM2": ("top", "bottom"),
    "XSP": ("bottom", "top"),
    "XSN": ("bottom", "top"),
}
# A trim pair's T strips face each other: the switch into X has X on its left, the one to VDD has VDD on its right.
BANDS.update({bit[1]: ("bottom", "top") for bit in TRIM_BITS})
BANDS.update({bit[2]: ("top", "bottom") for bit in TRIM_BITS})

MODELS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "nmosHV": "nmosHV", "pmosHV": "pmosHV"}

# floorplan, in um
RING = 0.6
MARGIN = 0.6
TRACK = 0.3
TRACK_PITCH = 0.8
GATE_TAP = 0.8
IREF_INSET = 0.35
DEVICE_GAP = 1.6
WELL_EDGE = 0.7
# labels above the last trim bar, the ring above the labels
LABEL_RISE = 0.6
# NWell to the switch row: the NMOS thick oxide's 0.4 um over Activ and the 0.86 um TGO.e space
WELL_GAP = 1.3
NTAP = 1.0
# trim switches, Activ to Activ
SWITCH_GAP = 0.6
# trim rows: Activ from the ring's inner edges, the VBT strap, two devices in a row, the bars of two pairs
TRIM_LEFT = 1.5
TRIM_RIGHT = 1.2
TRIM_STRAP = 0.6
TRIM_GAP = 0.6
TRIM_BAR_SPACE = 0.3


def load_devices(path):
    """Device sizes per instance from the design file."""
    with open(path) as handle:
        entries = json.load(handle)["devices"]
    sizes = {}
    for role in sorted(set(INSTANCES.values())):
        if role not in entries:
            raise KeyError(f"{path}: devices has no entry {role}")
        entry = entries[role]
        device = Device(MODELS[entry["model"]], float(entry["w_um"]), float(entry["l_um"]), int(entry["ng"]))
        if "finger_w_um" in entry and abs(device.width / device.finger_count - float(entry["finger_w_um"])) > 1e-6:
            raise ValueError(f"{path}: {role} finger_w_um disagrees with w_um / ng")
        sizes[role] = device
    return {name: sizes[role] for name, role in INSTANCES.items()}


def place(drawing, device, left, bottom):
    return drawing.mos(device.model, device.width, device.length, device.finger_count, left, bottom)


def place_carried(drawing, device, left, bottom, sources, drains):
    return drawing.carried_mos(device.model, device.width, device.length, device.finger_count,
                               left, bottom, sources, drains)


def draw_tile(drawing, tile, left, bottom):
    return drawing.tile(tile.model, tile.width, tile.length, tile.finger_count, left, bottom)


# routing

class Router:
    """Metal3 lines between points and Metal2 tracks."""

    def __init__(self, drawing):
        self.drawing = drawing

    def riser(self, x, y_from, y_to):
        return self.drawing.wire("Metal3", x, y_from, x, y_to, TRACK)

    def track(self, y, x_from, x_to):
        return self.drawing.wire("Metal2", x_from, y, x_to, y, TRACK)

    def drop(self, x, y, track_y, bottom="Metal1"):
        """A stack from bottom metal to Metal3 at (x, y), a Metal3 line, and a Via2 on the track."""
        if bottom != "Metal3":
            self.drawing.via(x, y, bottom, "Metal3")
        self.riser(x, y, track_y)
        self.drawing.via(x, track_y, "Metal2", "Metal3")


def gate_tap_x(mos):
    """Where a gate bar drawn with a left extension of GATE_TAP is contacted."""
    return sg13.snap(mos.fingers[0].left - GATE_TAP + 0.3)


def diode(drawing, mos):
    """Tie the drain strip of a one-finger device to its top gate bar."""
    strip = mos.drains[-1]
    bar = mos.gate
    drawing.box("Metal1", strip.left, strip.top, strip.right, bar.top)
    drawing.box("Metal1", bar.left, bar.bottom, strip.right, bar.top)


# trim rows

TrimPart = namedtuple("TrimPart", "name device left")


def trim_rows(devices, left, right):
    """Each trim source in a row of its own, largest at the bottom and flush right, and the trim
    diode cut into parts that fill the rows from the left, with rows of their own for the rest."""
    trim_diode = devices["XMTD"]
    finger = trim_diode.width / trim_diode.finger_count
    sources = sorted((bit[0] for bit in TRIM_BITS), key=lambda name: -devices[name].finger_count)
    for name in sources:
        device = devices[name]
        if abs(device.width / device.finger_count - finger) > 1e-6 or device.length != trim_diode.length:
            raise ValueError(f"{name} has fingers of {device.width / device.finger_count:g} by {device.length:g} um "
                             f"and XMTD of {finger:g} by {trim_diode.length:g} um; the trim rows need one finger")
    pitch = sg13.finger_pitch(trim_diode.length)
    ends = sg13.active_width(trim_diode.length, 0)

    def part(count, x):
        return TrimPart("XMTD", Device(trim_diode.model, sg13.snap(finger * count), trim_diode.length, count), x)

    rows, left_over = [], trim_diode.finger_count
    for name in sources:
        width = sg13.active_width(devices[name].length, devices[name].finger_count)
        room = right - left - width - TRIM_GAP - ends
        count = min(left_over, max(0, int(room / pitch + 1e-6)))
        row = [TrimPart(name, devices[name], sg13.snap(right - width))]
        if count:
            row.insert(0, part(count, left))
            left_over -= count
        rows.append(row)
    while left_over:
        count = min(left_over, int((right - left - ends) / pitch + 1e-6))
        if count < 1:
            raise ValueError(f"a trim diode finger of {trim_diode.length:g} um does not fit between x = {left:g} and {right:g} um")
        rows.append([part(count, left)])
        left_over -= count
    return rows, finger


# cell

def build(devices):
    drawing = sg13.Drawing("dac8_msb")
    router = Router(drawing)
    tile = devices["XM1A"]
    pitch_x, _ = sg13.tile_pitch(tile.width, tile.length, tile.finger_count)
    finger_tile = tile.width / tile.finger_count
    row = ["XM2", "XSP", "XSN"]
    bias_row = ["XMR", "XMD", "XMBC"]
    pmos_row = ["XMP1", "XMP2", "XMPT", "XMTP"]
    trim_switches = [name for bit in reversed(TRIM_BITS) for name in bit[1:3]]
    finger = {name: devices[name].width / devices[name].finger_count for name in devices}
    gate_top = max([finger[name] + sg13.CARRY for name in row + bias_row + trim_switches] +
                   [finger[name] + sg13.GATE_END + sg13.GATE_BAR / 2 for name in pmos_row])

    # heights
    # Bands keep GATE_REACH from the via pads on the X and IREF tracks as they do from a gate bar.
    y_tiles = RING + MARGIN
    y_x = y_tiles + sg13.tile_height(finger_tile) + sg13.GATE_REACH
    y_xb = y_x + TRACK_PITCH
    y_iref = y_xb + TRACK_PITCH
    y_switch = y_iref + sg13.GATE_REACH + sg13.BAND_GAP + sg13.BAND
    y_vbc = y_switch + gate_top + 0.85
    y_vbp = y_vbc + TRACK_PITCH

    # ring, left edge
    x_ring = 0.0
    x_inner = x_ring + RING

    # bias row, left part of the switch row
    cursor = x_inner + 1.2
    bias = {}
    for name in bias_row:
        bias[name] = place_carried(drawing, devices[name], cursor, y_switch, *BANDS[name])
        cursor = bias[name].active.right + DEVICE_GAP + GATE_TAP
    bias_right = bias["XMBC"].active.right

    # tile row: XMB, then XM1A to XM1D; XM2's middle source lines up with XM1A's drain riser
    cascode = devices["XM2"]
    middle = len(range(0, cascode.finger_count + 1, 2)) // 2 * 2
    cascode_offset = sg13.strip_offset(cascode.length, middle)
    last_drain = tile.finger_count if tile.finger_count % 2 else tile.finger_count - 1
    tile_offset = (pitch_x - sg13.active_width(tile.length, tile.finger_count)) / 2 + sg13.strip_offset(tile.length, (1 + last_drain) / 2)
    # The IREF drop of the tile gates keeps a track pitch right of XMR's, which long tiles would
    # otherwise bring onto the same Via2.
    x_tiles = max(x_inner + MARGIN, gate_tap_x(bias["XMR"]) + TRACK_PITCH - IREF_INSET,
                  bias_right + 1.2 + GATE_TAP + DEVICE_GAP + cascode_offset - pitch_x - tile_offset)
    x_tiles = sg13.snap(math.ceil(x_tiles / 0.5) * 0.5)
    tiles = {}
    for slot, name in enumerate(["XMB", "XM1A", "XM1B", "XM1C", "XM1D"]):
        tiles[name] = draw_tile(drawing, devices[name], x_tiles + slot * pitch_x, y_tiles)
    x_cascode = tiles["XM1A"]["drain"][0] - cascode_offset

    # switch row
    mos = {}
    cursor = x_cascode
    for name in row:
        mos[name] = place_carried(drawing, devices[name], cursor, y_switch, *BANDS[name])
        cursor = mos[name].active.right + DEVICE_GAP + GATE_TAP + 0.6
    mos.update(bias)

    # pmos block, right of the switch row above the tiles; a second ntap before XMPT keeps XMTP within LU.a
    finger_p = max(finger[name] for name in pmos_row)
    well_left = sg13.snap(mos["XSN"].active.right + WELL_GAP)
    x_ntap = well_left + WELL_EDGE
    x_pmos = {}
    gap = GATE_TAP + DEVICE_GAP
    cursor = x_ntap + NTAP + 1.0
    for name in pmos_row:
        if name == "XMPT":
            x_ntap_middle = cursor - gap + 1.0
            cursor = x_ntap_middle + NTAP + 1.0
        x_pmos[name] = cursor
        cursor += sg13.active_width(devices[name].length, devices[name].finger_count) + gap
    well_right = x_pmos["XMTP"] + sg13.active_width(devices["XMTP"].length, devices["XMTP"].finger_count) + WELL_EDGE
    well = (well_left, y_switch - WELL_EDGE, well_right, y_switch + finger_p + 0.46 + WELL_EDGE)

    # trim switches right of the well, in pairs on a shared T band
    cursor = well_right + WELL_GAP
    for name in trim_switches:
        mos[name] = place_carried(drawing, devices[name], cursor, y_switch, *BANDS[name])
        cursor = mos[name].active.right + SWITCH_GAP
    trim_left = x_inner + TRIM_LEFT
    widest = max(sg13.active_width(devices[bit[0]].length, devices[bit[0]].finger_count) for bit in TRIM_BITS)
    x_right = max(x_tiles + 5 * pitch_x + MARGIN, well_right + MARGIN, mos[trim_switches[-1]].active.right + MARGIN,
                  trim_left + widest + TRIM_RIGHT)
    x_right = sg13.snap(x_right)
    x_outer = x_right + RING

    # trim rows above the bias tracks, in pairs on a shared VSS band, bars facing outwards
    plan, finger_trim = trim_rows(devices, trim_left, x_right - TRIM_RIGHT)
    bars, actives = [], []
    for index in range(len(plan)):
        if index % 2 == 0:
            bar = y_vbp + TRACK_PITCH if index == 0 else bars[-1] + sg13.GATE_BAR + TRIM_BAR_SPACE
            actives.append(sg13.snap(bar + sg13.CARRY))
        else:
            actives.append(sg13.snap(actives[-1] + finger_trim + 2 * sg13.BAND_GAP + sg13.BAND))
            bar = actives[-1] + finger_trim + sg13.CARRY
        bars.append(sg13.snap(bar))
    y_label = bars[-1] + LABEL_RISE
    y_top = y_label + LABEL_RISE + RING

    # ring, thick oxide of the nmos around the well
    drawing.ptap_ring(x_ring, 0.0, x_outer, y_top, RING)
    oxide_space = WELL_GAP - 0.4
    drawing.thick_oxide(x_inner + 0.4, RING + 0.4, x_right - 0.4, well[1] - oxide_space)
    drawing.thick_oxide(x_inner + 0.4, RING + 0.4, well_left - oxide_space, y_top - RING - 0.4)
    drawing.thick_oxide(well_right + oxide_space, RING + 0.4, x_right - 0.4, y_top - RING - 0.4)
    drawing.thick_oxide(x_inner + 0.4, well[3] + oxide_space, x_right - 0.4, y_top - RING - 0.4)
    drawing.label("Metal1", "VSS", x_ring + RING / 2, y_top / 2)

    # tile sources to the ring on both sides
    band = tiles["XMB"]["source"]
    drawing.box("Metal2", x_ring + 0.1, band.bottom, x_outer - 0.1, band.top)
    rows = max(1, int((band.height() - 0.1 + 0.22) / 0.41))
    for x_via in (x_ring + RING / 2, x_outer - RING / 2):
        drawing.via(x_via, band.center().y, "Metal1", "Metal2", 1, rows)

    # IREF: tile gate line up to its track, XMR gate and XMBC drain down to it
    gate_line = tiles["XMB"]["gate"]
    x_iref = x_tiles + IREF_INSET
    router.drop(x_iref, gate_line.center().y, y_iref)

    xmr = mos["XMR"]
    xmr_gate = drawing.gate_contact(xmr, "top", span=(xmr.fingers[0].left - GATE_TAP, xmr.fingers[-1].right))
    router.drop(gate_tap_x(xmr), xmr_gate.center().y, y_iref)

    xmbc = mos["XMBC"]
    low = sum(xmbc.bands["bottom"]) / 2
    router.drop(xmbc.drains[0].center().x, low, y_iref, bottom="Metal2")
    ends = [x_iref, gate_tap_x(xmr), xmbc.drains[0].center().x]
    router.track(y_iref, min(ends), max(ends))
    drawing.label("Metal2", "IREF", x_iref, y_iref)

    # XB: XMB drain up, XMBC source down
    xb_x, xb_y = tiles["XMB"]["drain"]
    router.riser(xb_x, xb_y, y_xb)
    drawing.via(xb_x, y_xb, "Metal2", "Metal3")
    router.drop(xmbc.sources[0].center().x, low, y_xb, bottom="Metal2")
    router.track(y_xb, xb_x, xmbc.sources[0].center().x)

    # X: tile drains up to the X track, the track to XM2's sources
    drain_xs = []
    for name in ["XM1A", "XM1B", "XM1C", "XM1D"]:
        drain_x, drain_y = tiles[name]["drain"]
        router.riser(drain_x, drain_y, y_x)
        drawing.via(drain_x, y_x, "Metal2", "Metal3")
        drain_xs.append(drain_x)
    router.track(y_x, min(drain_xs), max(drain_xs))

    # cascode: drains on the Y band below, sources on the X band above
    xm2 = mos["XM2"]
    low_band = xm2.bands["bottom"]
    high_band = xm2.bands["top"]
    x_riser = xm2.strips[middle].center().x
    y_high = sum(high_band) / 2
    drawing.via(x_riser, y_high, "Metal2", "Metal3")
    router.riser(x_riser, y_x, y_high)

    # cascode gate: VBC comes down to the bar's left end
    xm2_gate = drawing.gate_contact(xm2, "top", span=(xm2.fingers[0].left - GATE_TAP, xm2.fingers[-1].right))
    gate_y = xm2_gate.center().y
    x_vbc = gate_tap_x(xm2)
    drawing.via(x_vbc, gate_y, "Metal1", "Metal3")
    router.riser(x_vbc, gate_y, y_vbc)
    drawing.via(x_vbc, y_vbc, "Metal2", "Metal3")

    # switches: sources on the Y band, drains and gates up to the labels
    drawing.box("Metal2", xm2.drains[0].left - 0.1, low_band[0], mos["XSN"].sources[-1].right + 0.1, low_band[1])
    for name, out, control in [("XSP", "OUTP", "OUTP_ON"), ("XSN", "OUTN", "OUTN_ON")]:
        switch = mos[name]
        x_out = switch.drains[len(switch.drains) // 2].center().x
        y_out = sum(switch.bands["top"]) / 2
        drawing.via(x_out, y_out, "Metal2", "Metal3")
        router.riser(x_out, y_out, y_label)
        drawing.label("Metal3", out, x_out, y_label)
        bar = drawing.gate_contact(switch, "top", span=(switch.fingers[0].left - GATE_TAP, switch.fingers[-1].right))
        x_on = gate_tap_x(switch)
        drawing.via(x_on, bar.center().y, "Metal1", "Metal3")
        router.riser(x_on, bar.center().y, y_label)
        drawing.label("Metal3", control, x_on, y_label)

    # bias row: XMR source and XMD source to the ring on Metal2
    xmd = mos["XMD"]
    y_vss = sum(xmr.bands["bottom"]) / 2
    router.track(y_vss, x_ring + RING / 2, xmd.sources[0].center().x)
    drawing.via(x_ring + RING / 2, y_vss, "Metal1", "Metal2")

    # VBP: XMR drain up to its track
    x_vbp_from = xmr.drains[0].center().x
    y_vbp_from = sum(xmr.bands["top"]) / 2
    drawing.via(x_vbp_from, y_vbp_from, "Metal2", "Metal3")
    router.riser(x_vbp_from, y_vbp_from, y_vbp)
    drawing.via(x_vbp_from, y_vbp, "Metal2", "Metal3")

    # VBC: XMD diode and XMBC gate up to the track
    drawing.gate_contact(xmd, "top")
    diode(drawing, xmd)
    router.drop(xmd.drains[0].center().x, xmd.gate.center().y, y_vbc)
    xmbc_gate = drawing.gate_contact(xmbc, "top", span=(xmbc.fingers[0].left - GATE_TAP, xmbc.fingers[-1].right))
    router.drop(gate_tap_x(xmbc), xmbc_gate.center().y, y_vbc)

    # pmos mirror, trim bias and push in their well
    pmos = {name: place(drawing, devices[name], x_pmos[name], y_switch) for name in pmos_row}
    xmp1, xmp2, xmpt, xmtp = (pmos[name] for name in pmos_row)
    drawing.nwell(*well)
    drawing.thick_oxide(*well)
    y_vdd = y_switch + 0.5
    for x_tap in (x_ntap, x_ntap_middle):
        drawing.ntap(x_tap, y_switch, NTAP, finger_p)
        drawing.via(x_tap + NTAP / 2, y_vdd, "Metal1", "Metal2")
    for device in pmos.values():
        drawing.strip_vias(device.sources[0], y_vdd - 0.3, y_vdd + 0.3)
    router.track(y_vdd, x_ntap + NTAP / 2, xmtp.sources[0].center().x)
    drawing.label("Metal2", "VDD", x_ntap + 0.5, y_vdd)

    drawing.gate_contact(xmp1, "top")
    diode(drawing, xmp1)
    router.drop(xmp1.drains[0].center().x, xmp1.gate.center().y, y_vbp)
    for device in (xmp2, xmpt, xmtp):
        bar = drawing.gate_contact(device, "top", span=(device.fingers[0].left - GATE_TAP, device.fingers[-1].right))
        router.drop(gate_tap_x(device), bar.center().y, y_vbp)
    top = y_switch + finger["XMP2"]
    drawing.strip_vias(xmp2.drains[0], top - 0.8, top - 0.2, top="Metal3")
    router.riser(xmp2.drains[0].center().x, top - 0.5, y_vbc)
    drawing.via(xmp2.drains[0].center().x, y_vbc, "Metal2", "Metal3")

    ends = [xmd.drains[0].center().x, gate_tap_x(xmbc), x_vbc, xmp2.drains[0].center().x]
    router.track(y_vbc, min(ends), max(ends))
    ends = [x_vbp_from, xmp1.drains[0].center().x] + [gate_tap_x(device) for device in (xmp2, xmpt, xmtp)]
    router.track(y_vbp, min(ends), max(ends))

    # X from the push: drain down to the X track, above the VDD track
    x_push = xmtp.drains[0].center().x
    top = y_switch + finger["XMTP"]
    drawing.strip_vias(xmtp.drains[0], y_vdd + 0.45, top - 0.2, top="Metal3")
    router.riser(x_push, (y_vdd + 0.45 + top - 0.2) / 2, y_x)
    drawing.via(x_push, y_x, "Metal2", "Metal3")

    # trim switches: T on the shared band above, X and VDD down to their tracks, gates up to the labels
    x_steer, x_supply = [], []
    for source, into, away, control, complement in TRIM_BITS:
        steer, supply = mos[into], mos[away]
        y_band = steer.bands["top"]
        drawing.box("Metal2", steer.strips[-1].left - 0.1, y_band[0], supply.strips[0].right + 0.1, y_band[1])
        y_drain = sum(steer.bands["bottom"]) / 2
        x_steer.append(steer.strips[0].center().x)
        x_supply.append(supply.strips[-1].center().x)
        router.drop(x_steer[-1], y_drain, y_x, bottom="Metal2")
        router.drop(x_supply[-1], y_drain, y_iref, bottom="Metal2")
        for switch, label in ((steer, control), (supply, complement)):
            bar = drawing.gate_contact(switch, "top")
            x_gate = sg13.snap(bar.center().x)
            drawing.via(x_gate, bar.center().y, "Metal1", "Metal3")
            router.riser(x_gate, bar.center().y, y_label)
            drawing.label("Metal3", label, x_gate, y_label)
    ends = drain_xs + [x_push] + x_steer
    router.track(y_x, min(ends), max(ends))
    router.drop(x_ntap_middle + NTAP / 2, y_vdd, y_iref)
    router.track(y_iref, x_ntap_middle + NTAP / 2, max(x_supply))

    # trim rows: sources to the shared VSS band, a trim source's drains on a band as long as the device,
    # the diode's drains straight to its bar
    x_strap = x_inner + TRIM_STRAP
    trim = {}
    for index, parts in enumerate(plan):
        bar_side, vss_side = ("bottom", "top") if index % 2 == 0 else ("top", "bottom")
        for part in parts:
            is_diode = part.name == "XMTD"
            device = place_carried(drawing, part.device, part.left, actives[index], vss_side, None if is_diode else bar_side)
            bar = drawing.gate_contact(device, bar_side, span=(x_strap - TRACK / 2, device.fingers[-1].right))
            if is_diode:
                for strip in device.drains:
                    if bar_side == "bottom":
                        drawing.box("Metal1", strip.left, bar.bottom, strip.right, strip.bottom)
                    else:
                        drawing.box("Metal1", strip.left, strip.top, strip.right, bar.top)
            else:
                y1, y2 = device.bands[bar_side]
                drawing.box("Metal2", device.strips[0].left - 0.1, y1, device.strips[-1].right + 0.1, y2)
                trim[part.name] = (device, bar_side)
        if index % 2 == 0:
            y1, y2 = device.bands[vss_side]
            drawing.box("Metal2", x_ring + 0.1, y1, x_outer - 0.1, y2)
            for x_via in (x_ring + RING / 2, x_outer - RING / 2):
                drawing.via(x_via, (y1 + y2) / 2, "Metal1", "Metal2")
    drawing.wire("Metal1", x_strap, bars[0], x_strap, bars[-1], TRACK)

    # T: each pair's source band up to its trim source's drain band
    for source, into, away, _, _ in TRIM_BITS:
        x_t = sg13.snap((mos[into].active.right + mos[away].active.left) / 2)
        target, side = trim[source]
        if not target.strips[0].left < x_t < target.strips[-1].right:
            raise ValueError(f"the {source} riser at x = {x_t:g} um misses its drain band")
        y_from = sum(mos[into].bands["top"]) / 2
        y_to = sum(target.bands[side]) / 2
        drawing.via(x_t, y_from, "Metal2", "Metal3")
        router.riser(x_t, y_from, y_to)
        drawing.via(x_t, y_to, "Metal2", "Metal3")

    # VBT: trim bias drain up to the first bar
    x_vbt = xmpt.drains[0].center().x
    top = y_switch + finger["XMPT"]
    drawing.strip_vias(xmpt.drains[0], top - 0.8, top - 0.2, top="Metal3")
    router.riser(x_vbt, top - 0.5, bars[0])
    drawing.via(x_vbt, bars[0], "Metal1", "Metal3")

    return drawing


def main():
    # klayout -zz -r layout/dac8_msb.py [-rd design=FILE] [-rd output=FILE]
    design = globals().get("design") or os.path.join(ROOT, DESIGN)
    output = globals().get("output") or os.path.join(ROOT, OUTPUT)
    devices = load_devices(design)
    drawing = build(devices)
    drawing.write(output)
    print(f"dac8_msb: wrote {output}")


if __name__ == "__main__":
    main()
