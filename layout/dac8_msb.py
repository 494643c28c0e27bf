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

# The net on the gate of the cascode XM2. The cascode_gate_tied fault sets it to "X".
CASCODE_GATE = "VBC"

Device = namedtuple("Device", "model w l ng")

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
    "XSC": "switch",
}

MODELS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "nmosHV": "nmosHV", "pmosHV": "pmosHV"}

# floorplan, in um
RING = 0.6
MARGIN = 0.6
TRACK = 0.3
TRACK_PITCH = 0.8
GATE_TAP = 0.8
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
        if "finger_w_um" in entry and abs(device.w / device.ng - float(entry["finger_w_um"])) > 1e-6:
            raise ValueError(f"{path}: {role} finger_w_um disagrees with w_um / ng")
        sizes[role] = device
    return {name: sizes[role] for name, role in INSTANCES.items()}


def place(d, device, x, y):
    return d.mos(device.model, device.w, device.l, device.ng, x, y)


# tile

TILE_ACTIV_Y = 0.9


def band_height(finger):
    """Height of a Metal2 band, two of which share one finger's length."""
    return min(1.0, (finger - 0.9) / 2)


def tile_pitch(tile):
    width = sg13.active_width(tile.l, tile.ng)
    finger = tile.w / tile.ng
    return math.ceil((width + 1.6) / 0.5) * 0.5, math.ceil((TILE_ACTIV_Y + finger + 0.6) / 0.5) * 0.5


def draw_tile(d, tile, x, y, pitch_x=None):
    """One tile in its pitch cell at (x, y).

    The gate line (Metal1, bottom) and the source band (Metal2) run the full pitch, so
    tiles in a row join them by abutment. The drain band ends in a Via2 pad at its centre,
    where a Metal3 line leaves upwards. A tile of other sizes in an array (the width cut
    fault) takes the array's pitch_x so that the outline stays put.
    """
    pitch_x = pitch_x or tile_pitch(tile)[0]
    width = sg13.active_width(tile.l, tile.ng)
    finger = tile.w / tile.ng
    band = band_height(finger)
    ax, ay = sg13.snap(x + (pitch_x - width) / 2), y + TILE_ACTIV_Y
    mos = place(d, tile, ax, ay)
    gate_line = d.gate_contact(mos, "bottom", span=(x, x + pitch_x))

    source_band = d.box("Metal2", x, ay + 0.2, x + pitch_x, ay + 0.2 + band)
    for strip in mos.sources:
        d.strip_vias(strip, source_band.bottom, source_band.top)

    top = ay + finger - 0.2
    drain_band = d.box("Metal2", mos.drains[0].left - 0.1, top - band, mos.drains[-1].right + 0.1, top)
    for strip in mos.drains:
        d.strip_vias(strip, drain_band.bottom, drain_band.top)
    drain_x = sg13.snap(drain_band.center().x)
    drain_y = sg13.snap(drain_band.center().y)
    d.via(drain_x, drain_y, "Metal2", "Metal3")
    return {"mos": mos, "gate": gate_line, "source": source_band, "drain": (drain_x, drain_y)}


# routing

class Router:
    """Metal3 lines between points and Metal2 tracks."""

    def __init__(self, d):
        self.d = d

    def riser(self, x, y1, y2):
        return self.d.wire("Metal3", x, y1, x, y2, TRACK)

    def track(self, y, x1, x2):
        return self.d.wire("Metal2", x1, y, x2, y, TRACK)

    def drop(self, x, y, track_y, bottom="Metal1"):
        """A stack from bottom metal to Metal3 at (x, y), a Metal3 line, and a Via2 on the track."""
        if bottom != "Metal3":
            self.d.via(x, y, bottom, "Metal3")
        self.riser(x, y, track_y)
        self.d.via(x, track_y, "Metal2", "Metal3")


def gate_tap_x(mos):
    """Where a gate bar drawn with a left extension of GATE_TAP is contacted."""
    return sg13.snap(mos.fingers[0].left - GATE_TAP + 0.3)


def diode(d, mos):
    """Tie the drain strip of a one-finger device to its top gate bar."""
    strip = mos.drains[-1]
    bar = mos.gate
    d.box("Metal1", strip.left, strip.top, strip.right, bar.top)
    d.box("Metal1", bar.left, bar.bottom, strip.right, bar.top)


# cell

def build(devices, cascode_gate=CASCODE_GATE):
    d = sg13.Drawing("dac8_msb")
    r = Router(d)
    tile = devices["XM1A"]
    pitch_x, _ = tile_pitch(tile)
    finger_tile = tile.w / tile.ng
    row = ["XM2", "XSP", "XSN", "XSC"]
    bias_row = ["XMR", "XMD", "XMBC"]
    finger = {name: devices[name].w / devices[name].ng for name in devices}
    tallest = max(finger[name] for name in row + bias_row + ["XMP1", "XMP2"])

    # heights
    y_tiles = RING + MARGIN
    y_x = y_tiles + TILE_ACTIV_Y + finger_tile + 0.9
    y_xb = y_x + TRACK_PITCH
    y_iref = y_xb + TRACK_PITCH
    y_switch = y_iref + 1.2
    y_vbc = y_switch + tallest + 1.2
    y_vbp = y_vbc + TRACK_PITCH
    y_label = y_vbp + 1.0
    y_top = y_label + 0.8 + RING

    # ring, left edge
    x_ring = 0.0
    x_inner = x_ring + RING

    # bias row, left part of the switch row
    x = x_inner + 1.2
    bias = {}
    for name in bias_row:
        bias[name] = place(d, devices[name], x, y_switch)
        x = bias[name].active.right + DEVICE_GAP + GATE_TAP
    bias_right = bias["XMBC"].active.right

    # tile row: XMB, then XM1A to XM1D; XM2's middle source lines up with XM1A's drain riser
    cascode = devices["XM2"]
    middle = len(range(0, cascode.ng + 1, 2)) // 2 * 2
    cascode_offset = sg13.strip_offset(cascode.l, middle)
    last_drain = tile.ng if tile.ng % 2 else tile.ng - 1
    tile_offset = (pitch_x - sg13.active_width(tile.l, tile.ng)) / 2 + sg13.strip_offset(tile.l, (1 + last_drain) / 2)
    x_tiles = max(x_inner + MARGIN, bias_right + 1.2 + GATE_TAP + DEVICE_GAP + cascode_offset - pitch_x - tile_offset)
    x_tiles = sg13.snap(math.ceil(x_tiles / 0.5) * 0.5)
    tiles = {}
    for slot, name in enumerate(["XMB", "XM1A", "XM1B", "XM1C", "XM1D"]):
        tiles[name] = draw_tile(d, devices[name], x_tiles + slot * pitch_x, y_tiles)
    x_cascode = tiles["XM1A"]["drain"][0] - cascode_offset

    # switch row
    mos = {}
    x = x_cascode
    for name in row:
        mos[name] = place(d, devices[name], x, y_switch)
        x = mos[name].active.right + DEVICE_GAP + GATE_TAP + 0.6
    mos.update(bias)

    # pmos block, right of the switch row above the tiles
    pmos = devices["XMP1"]
    finger_p = pmos.w / pmos.ng
    well_left = sg13.snap(mos["XSC"].active.right + WELL_GAP)
    x_ntap = well_left + WELL_EDGE
    x_mp1 = x_ntap + 1.0 + 1.0
    x_mp2 = x_mp1 + sg13.active_width(pmos.l, pmos.ng) + GATE_TAP + DEVICE_GAP
    well_right = x_mp2 + sg13.active_width(devices["XMP2"].l, devices["XMP2"].ng) + WELL_EDGE
    well = (well_left, y_switch - WELL_EDGE, well_right, y_switch + finger_p + 0.46 + WELL_EDGE)
    x_right = max(x_tiles + 5 * pitch_x + MARGIN, well_right + MARGIN)

    # ring, thick oxide of the nmos around the well
    x_outer = x_right + RING
    d.ptap_ring(x_ring, 0.0, x_outer, y_top, RING)
    oxide_space = WELL_GAP - 0.4
    d.thick_oxide(x_inner + 0.4, RING + 0.4, x_right - 0.4, well[1] - oxide_space)
    d.thick_oxide(x_inner + 0.4, RING + 0.4, well_left - oxide_space, y_top - RING - 0.4)
    d.label("Metal1", "VSS", x_ring + RING / 2, y_top / 2)

    # tile sources to the ring on both sides
    band = tiles["XMB"]["source"]
    d.box("Metal2", x_ring + 0.1, band.bottom, x_outer - 0.1, band.top)
    rows = max(1, int((band.height() - 0.1 + 0.22) / 0.41))
    for x in (x_ring + RING / 2, x_outer - RING / 2):
        d.via(x, band.center().y, "Metal1", "Metal2", 1, rows)

    # IREF: tile gate line up to its track, XMR gate and XMBC drain down to it
    gate_line = tiles["XMB"]["gate"]
    x_iref = x_tiles + 0.35
    r.drop(x_iref, gate_line.center().y, y_iref)

    xmr = mos["XMR"]
    xmr_gate = d.gate_contact(xmr, "bottom", span=(xmr.fingers[0].left - GATE_TAP, xmr.fingers[-1].right))
    r.drop(gate_tap_x(xmr), xmr_gate.center().y, y_iref)

    xmbc = mos["XMBC"]
    low = y_switch + 0.5
    r.drop(xmbc.drains[0].center().x, low, y_iref)
    ends = [x_iref, gate_tap_x(xmr), xmbc.drains[0].center().x]
    r.track(y_iref, min(ends), max(ends))
    d.label("Metal2", "IREF", x_iref, y_iref)

    # XB: XMB drain up, XMBC source down
    xb_x, xb_y = tiles["XMB"]["drain"]
    r.riser(xb_x, xb_y, y_xb)
    d.via(xb_x, y_xb, "Metal2", "Metal3")
    r.drop(xmbc.sources[0].center().x, low, y_xb)
    r.track(y_xb, xb_x, xmbc.sources[0].center().x)

    # X: tile drains up to the X track, the track to XM2's sources
    xs = []
    for name in ["XM1A", "XM1B", "XM1C", "XM1D"]:
        x, y = tiles[name]["drain"]
        r.riser(x, y, y_x)
        d.via(x, y_x, "Metal2", "Metal3")
        xs.append(x)
    r.track(y_x, min(xs), max(xs))

    # cascode: drains on the Y band below, sources on the X band above
    xm2 = mos["XM2"]
    f2 = finger["XM2"]
    low_band = (y_switch + 0.2, y_switch + 0.2 + band_height(f2))
    high_band = (y_switch + f2 - 0.2 - band_height(f2), y_switch + f2 - 0.2)
    d.box("Metal2", xm2.sources[0].left - 0.1, high_band[0], xm2.sources[-1].right + 0.1, high_band[1])
    for strip in xm2.sources:
        d.strip_vias(strip, *high_band)
    for strip in xm2.drains:
        d.strip_vias(strip, *low_band)
    x_riser = xm2.strips[middle].center().x
    xm2_gate = d.gate_contact(xm2, "top", span=(xm2.fingers[0].left - GATE_TAP, max(xm2.fingers[-1].right, x_riser + 0.2)))
    gate_y = xm2_gate.center().y
    d.via(x_riser, sum(high_band) / 2, "Metal2", "Metal3")
    r.riser(x_riser, y_x, gate_y)

    # the cascode gate taps: VBC comes down at the bar's left end, X passes over the bar
    x_vbc = gate_tap_x(xm2)
    r.riser(x_vbc, gate_y, y_vbc)
    d.via(x_vbc, y_vbc, "Metal2", "Metal3")
    cascode_taps = {"VBC": x_vbc, "X": x_riser}
    d.via(cascode_taps[cascode_gate], gate_y, "Metal1", "Metal3")

    # switches: sources on the Y band, drains and gates up to the labels
    d.box("Metal2", xm2.drains[0].left - 0.1, low_band[0], mos["XSC"].sources[-1].right + 0.1, low_band[1])
    for name, out, on in [("XSP", "OUTP", "OUTP_ON"), ("XSN", "OUTN", "OUTN_ON"), ("XSC", "CAL", "CAL_ON")]:
        sw = mos[name]
        for strip in sw.sources:
            d.strip_vias(strip, *low_band)
        top = y_switch + finger[name]
        for strip in sw.drains:
            d.strip_vias(strip, top - 0.8, top - 0.2, top="Metal3")
        x_out = sw.drains[len(sw.drains) // 2].center().x
        r.riser(x_out, top - 0.5, y_label)
        d.label("Metal3", out, x_out, y_label)
        bar = d.gate_contact(sw, "top", span=(sw.fingers[0].left - GATE_TAP, sw.fingers[-1].right))
        x_on = gate_tap_x(sw)
        d.via(x_on, bar.center().y, "Metal1", "Metal3")
        r.riser(x_on, bar.center().y, y_label)
        d.label("Metal3", on, x_on, y_label)

    # bias row: XMR source and XMD source to the ring on Metal2
    xmd = mos["XMD"]
    y_vss = y_switch + 0.5
    for strip in (xmr.sources[0], xmd.sources[0]):
        d.strip_vias(strip, y_vss - 0.2, y_vss + 0.2)
    r.track(y_vss, x_ring + RING / 2, xmd.sources[0].center().x)
    d.via(x_ring + RING / 2, y_vss, "Metal1", "Metal2")

    # VBP: XMR drain up to its track
    top = y_switch + finger["XMR"]
    d.strip_vias(xmr.drains[0], top - 0.8, top - 0.2, top="Metal3")
    r.riser(xmr.drains[0].center().x, top - 0.5, y_vbp)
    d.via(xmr.drains[0].center().x, y_vbp, "Metal2", "Metal3")

    # VBC: XMD diode and XMBC gate up to the track
    d.gate_contact(xmd, "top")
    diode(d, xmd)
    r.drop(xmd.drains[0].center().x, xmd.gate.center().y, y_vbc)
    xmbc_gate = d.gate_contact(xmbc, "top", span=(xmbc.fingers[0].left - GATE_TAP, xmbc.fingers[-1].right))
    r.drop(gate_tap_x(xmbc), xmbc_gate.center().y, y_vbc)

    # pmos mirror in its well
    xmp1 = place(d, devices["XMP1"], x_mp1, y_switch)
    xmp2 = place(d, devices["XMP2"], x_mp2, y_switch)
    d.nwell(*well)
    d.thick_oxide(*well)
    d.ntap(x_ntap, y_switch, 1.0, finger_p)
    y_vdd = y_switch + 0.5
    for strip in (xmp1.sources[0], xmp2.sources[0]):
        d.strip_vias(strip, y_vdd - 0.3, y_vdd + 0.3)
    d.via(x_ntap + 0.5, y_vdd, "Metal1", "Metal2")
    r.track(y_vdd, x_ntap + 0.5, xmp2.sources[0].center().x)
    d.label("Metal2", "VDD", x_ntap + 0.5, y_vdd)

    d.gate_contact(xmp1, "top")
    diode(d, xmp1)
    r.drop(xmp1.drains[0].center().x, xmp1.gate.center().y, y_vbp)
    xmp2_gate = d.gate_contact(xmp2, "top", span=(xmp2.fingers[0].left - GATE_TAP, xmp2.fingers[-1].right))
    r.drop(gate_tap_x(xmp2), xmp2_gate.center().y, y_vbp)
    top = y_switch + finger_p
    d.strip_vias(xmp2.drains[0], top - 0.8, top - 0.2, top="Metal3")
    r.riser(xmp2.drains[0].center().x, top - 0.5, y_vbc)
    d.via(xmp2.drains[0].center().x, y_vbc, "Metal2", "Metal3")

    ends = [xmd.drains[0].center().x, gate_tap_x(xmbc), x_vbc, xmp2.drains[0].center().x]
    r.track(y_vbc, min(ends), max(ends))
    ends = [xmr.drains[0].center().x, xmp1.drains[0].center().x, gate_tap_x(xmp2)]
    r.track(y_vbp, min(ends), max(ends))

    return d


def main():
    # klayout -zz -r layout/dac8_msb.py [-rd design=FILE] [-rd output=FILE]
    design = globals().get("design") or os.path.join(ROOT, DESIGN)
    output = globals().get("output") or os.path.join(ROOT, OUTPUT)
    devices = load_devices(design)
    d = build(devices)
    d.write(output)
    print(f"dac8_msb: wrote {output}")


if __name__ == "__main__":
    main()
