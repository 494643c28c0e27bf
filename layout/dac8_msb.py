"""Layout of dac8_msb: the bias and one MSB cell, its four tiles side by side under the switch row."""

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
    "XM1A": "tile",
    "XM1B": "tile",
    "XM1C": "tile",
    "XM1D": "tile",
    "XM2": "cascode",
    "XSP": "switch",
    "XSN": "switch",
}

# where each device of the switch and bias rows carries its sources and drains
BANDS = {
    "XMR": ("bottom", "top"),
    "XMD": ("bottom", None),
    "XMBC": ("bottom", "bottom"),
    "XM2": ("top", "bottom"),
    "XSP": ("bottom", "top"),
    "XSN": ("bottom", "top"),
}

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
# NWell to the switch row: the NMOS thick oxide's 0.4 um over Activ and the 0.86 um TGO.e space
WELL_GAP = 1.3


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


# cell

def build(devices):
    drawing = sg13.Drawing("dac8_msb")
    router = Router(drawing)
    tile = devices["XM1A"]
    pitch_x, _ = sg13.tile_pitch(tile.width, tile.length, tile.finger_count)
    finger_tile = tile.width / tile.finger_count
    row = ["XM2", "XSP", "XSN"]
    bias_row = ["XMR", "XMD", "XMBC"]
    finger = {name: devices[name].width / devices[name].finger_count for name in devices}
    gate_top = max([finger[name] + sg13.CARRY for name in row + bias_row] +
                   [finger[name] + sg13.GATE_END + sg13.GATE_BAR / 2 for name in ["XMP1", "XMP2"]])

    # heights
    # Bands keep GATE_REACH from the via pads on the X and IREF tracks as they do from a gate bar.
    y_tiles = RING + MARGIN
    y_x = y_tiles + sg13.tile_height(finger_tile) + sg13.GATE_REACH
    y_xb = y_x + TRACK_PITCH
    y_iref = y_xb + TRACK_PITCH
    y_switch = y_iref + sg13.GATE_REACH + sg13.BAND_GAP + sg13.BAND
    y_vbc = y_switch + gate_top + 0.85
    y_vbp = y_vbc + TRACK_PITCH
    y_label = y_vbp + 1.0
    y_top = y_label + 0.8 + RING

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

    # pmos block, right of the switch row above the tiles
    pmos = devices["XMP1"]
    finger_p = pmos.width / pmos.finger_count
    well_left = sg13.snap(mos["XSN"].active.right + WELL_GAP)
    x_ntap = well_left + WELL_EDGE
    x_mp1 = x_ntap + 1.0 + 1.0
    x_mp2 = x_mp1 + sg13.active_width(pmos.length, pmos.finger_count) + GATE_TAP + DEVICE_GAP
    well_right = x_mp2 + sg13.active_width(devices["XMP2"].length, devices["XMP2"].finger_count) + WELL_EDGE
    well = (well_left, y_switch - WELL_EDGE, well_right, y_switch + finger_p + 0.46 + WELL_EDGE)
    x_right = max(x_tiles + 5 * pitch_x + MARGIN, well_right + MARGIN)

    # ring, thick oxide of the nmos around the well
    x_outer = x_right + RING
    drawing.ptap_ring(x_ring, 0.0, x_outer, y_top, RING)
    oxide_space = WELL_GAP - 0.4
    drawing.thick_oxide(x_inner + 0.4, RING + 0.4, x_right - 0.4, well[1] - oxide_space)
    drawing.thick_oxide(x_inner + 0.4, RING + 0.4, well_left - oxide_space, y_top - RING - 0.4)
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
    y_vbp_from = sum(xmr.bands["top"]) / 2
    drawing.via(xmr.drains[0].center().x, y_vbp_from, "Metal2", "Metal3")
    router.riser(xmr.drains[0].center().x, y_vbp_from, y_vbp)
    drawing.via(xmr.drains[0].center().x, y_vbp, "Metal2", "Metal3")

    # VBC: XMD diode and XMBC gate up to the track
    drawing.gate_contact(xmd, "top")
    diode(drawing, xmd)
    router.drop(xmd.drains[0].center().x, xmd.gate.center().y, y_vbc)
    xmbc_gate = drawing.gate_contact(xmbc, "top", span=(xmbc.fingers[0].left - GATE_TAP, xmbc.fingers[-1].right))
    router.drop(gate_tap_x(xmbc), xmbc_gate.center().y, y_vbc)

    # pmos mirror in its well
    xmp1 = place(drawing, devices["XMP1"], x_mp1, y_switch)
    xmp2 = place(drawing, devices["XMP2"], x_mp2, y_switch)
    drawing.nwell(*well)
    drawing.thick_oxide(*well)
    drawing.ntap(x_ntap, y_switch, 1.0, finger_p)
    y_vdd = y_switch + 0.5
    for strip in (xmp1.sources[0], xmp2.sources[0]):
        drawing.strip_vias(strip, y_vdd - 0.3, y_vdd + 0.3)
    drawing.via(x_ntap + 0.5, y_vdd, "Metal1", "Metal2")
    router.track(y_vdd, x_ntap + 0.5, xmp2.sources[0].center().x)
    drawing.label("Metal2", "VDD", x_ntap + 0.5, y_vdd)

    drawing.gate_contact(xmp1, "top")
    diode(drawing, xmp1)
    router.drop(xmp1.drains[0].center().x, xmp1.gate.center().y, y_vbp)
    xmp2_gate = drawing.gate_contact(xmp2, "top", span=(xmp2.fingers[0].left - GATE_TAP, xmp2.fingers[-1].right))
    router.drop(gate_tap_x(xmp2), xmp2_gate.center().y, y_vbp)
    top = y_switch + finger_p
    drawing.strip_vias(xmp2.drains[0], top - 0.8, top - 0.2, top="Metal3")
    router.riser(xmp2.drains[0].center().x, top - 0.5, y_vbc)
    drawing.via(xmp2.drains[0].center().x, y_vbc, "Metal2", "Metal3")

    ends = [xmd.drains[0].center().x, gate_tap_x(xmbc), x_vbc, xmp2.drains[0].center().x]
    router.track(y_vbc, min(ends), max(ends))
    ends = [xmr.drains[0].center().x, xmp1.drains[0].center().x, gate_tap_x(xmp2)]
    router.track(y_vbp, min(ends), max(ends))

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
