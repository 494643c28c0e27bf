"""Drawing helpers for SG13G2 layout generators, run under klayout -zz with the kit's PCells."""

import math

import klayout.db as db

# layer numbers from the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
}

METALS = ["Metal1", "Metal2", "Metal3"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2"}

# design rules used below, in um
GRID = 0.005
CONT = 0.16
CONT_SPACE = 0.18
CONT_IN_POLY = 0.07
CONT_IN_ACTIV = 0.07
CONT_M1_END = 0.05
# 0.09 um of poly around the gate contacts keeps their 0.31 um Via1 pads 0.195 um from the strips
GATE_BAR = CONT + 2 * 0.09
VIA = 0.19
VIA_SPACE = 0.22
VIA_END = 0.05
METAL_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20}
METAL_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144}
PSD_OVER_TAP = 0.03

# MOS PCell outline: contact strip, gate spacing, Activ end and gate end cap
STRIP = 0.16
STRIP_TO_GATE = 0.11
ACTIV_END = 0.07
GATE_END = 0.18

# the kit's ntap1 draws nBuLay, which must be 1 um wide (NBL.a)
NTAP_MIN = 1.0

# carried strips: Metal2 bands outside the Activ, the gate bar beyond the band on its side
BAND = 0.5
BAND_GAP = 0.2
# A single via's Metal2 pad grows to 0.39 um for its area, so 0.45 um keeps one on the
# gate bar 0.255 um from the band (M2.b).
GATE_REACH = 0.45
CARRY = BAND_GAP + BAND + GATE_REACH

# narrowest finger that a carried device or a tile draws clean, the model's own floor
TILE_MIN_FINGER = 0.3

# tile: gate line centre and Activ above the tile's lower edge
TILE_GATE_Y = 0.55
TILE_ACTIV_Y = TILE_GATE_Y + CARRY


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def um(value):
    """A PCell parameter string such as '3u' from a value in um or a PCell string."""
    return f"{snap(to_um(value)):g}u"


def to_um(value):
    """A length in um from a number in um or a PCell string in metres such as '3u' or '3e-6'."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    try:
        if isinstance(value, str):
            text = value.strip().lower()
            if text[-1:] in scale:
                number = float(text[:-1]) * scale[text[-1]]
            else:
                number = float(text) * 1e6
        else:
            number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if not math.isfinite(number):
        raise ValueError(f"length {value!r} is neither a number in um nor a PCell value such as '3u'")
    return number


def finger_pitch(l):
    return STRIP + 2 * STRIP_TO_GATE + to_um(l)


def active_width(l, ng):
    """Width of the Activ that nmosHV or pmosHV draws."""
    return int(ng) * finger_pitch(l) + STRIP + 2 * ACTIV_END


def strip_offset(l, index):
    """Centre of strip index from the left edge of the Activ."""
    return ACTIV_END + STRIP / 2 + index * finger_pitch(l)


def tile_pitch(w, l, ng):
    """Pitch of a tile of ng fingers in x and y, on a 0.5 um grid."""
    finger = to_um(w) / int(ng)
    return (math.ceil((active_width(l, ng) + 1.6) / 0.5) * 0.5,
            math.ceil((tile_height(finger) + 0.6) / 0.5) * 0.5)


def tile_height(finger):
    """Top of a tile's drain band above the tile's lower edge."""
    return TILE_ACTIV_Y + finger + BAND_GAP + BAND


class Mos:
    """A placed nmosHV or pmosHV with its strips and fingers in top-cell um.

    Strips alternate source and drain from the left, so strip 0 is a source
    and the last one is a source when ng is even.
    """

    def __init__(self, model, w, l, ng, active, strips, fingers, outline):
        self.model = model
        self.w = w
        self.l = l
        self.ng = ng
        self.active = active
        self.strips = strips
        self.fingers = fingers
        self.outline = outline
        self.gate = None
        self.bands = {}

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    @property
    def finger_width(self):
        return self.w / self.ng


class Drawing:
    def __init__(self, top_name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(top_name)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.variants = {}

    # shapes

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(shape)
        return shape

    def wire(self, layer, x1, y1, x2, y2, width=None):
        """A straight horizontal or vertical wire, its ends extended by half its width."""
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire on {layer} is not straight: ({x1}, {y1}) to ({x2}, {y2})")
        half = (width or METAL_WIDTH.get(layer, 0.2)) / 2
        return self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def path(self, layer, points, width=None):
        return [self.wire(layer, *a, *b, width) for a, b in zip(points, points[1:])]

    def label(self, layer, text, x, y):
        """A port label, text on the metal's text layer in the top cell."""
        self.top.shapes(self.index[f"{layer}.text"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    # kit PCells

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} of SG13_dev not found; run under klayout with KLAYOUT_PATH set")
            self.variants[key] = cell
        cell = self.variants[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell

    def shapes_of(self, cell, layer, x, y):
        boxes = [s.dbbox().moved(db.DVector(x, y)) for s in cell.each_shape(self.index[layer]) if s.is_box() or s.is_polygon()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def mos(self, model, w, l, ng, x, y):
        """An nmosHV or pmosHV with the lower left corner of its Activ at (x, y).

        The PCell draws a finger under 0.3 um that is no multiple of 10 nm without contacts,
        and KLayout goes on, so such a finger is refused here, as is one off the 5 nm grid.
        On the 10 nm grid under 0.3 um it draws a wider Activ, which the outline check refuses.
        """
        if model not in ("nmosHV", "pmosHV"):
            raise ValueError(f"unknown device {model}")
        w_um, l_um = to_um(w), to_um(l)
        try:
            fingers = float(ng)
        except (TypeError, ValueError):
            raise ValueError(f"{model} finger count {ng!r} is not a number") from None
        if not (fingers >= 1 and fingers == int(fingers)):
            raise ValueError(f"{model} finger count {ng!r} is not a whole number of at least 1")
        ng = int(fingers)
        if not w_um > 0:
            raise ValueError(f"{model} width {w_um:g} um is not above zero")
        finger = w_um / ng
        if abs(finger / GRID - round(finger / GRID)) > 1e-6:
            raise ValueError(f"{model} finger width {finger:g} um is off the 5 nm grid")
        if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise ValueError(f"{model} finger width {finger:g} um is under 0.3 um and no multiple of 10 nm")
        params = {"w": um(w_um), "ws": um(finger), "l": um(l_um), "ng": str(ng)}
        cell = self.pcell(model, params, x, y)
        actives = self.shapes_of(cell, "Activ", x, y)
        active = max(actives, key=lambda b: b.area())
        strips = self.shapes_of(cell, "Metal1", x, y)
        fingers = self.shapes_of(cell, "GatPoly", x, y)
        if len(strips) != ng + 1 or len(fingers) != ng:
            raise RuntimeError(f"{model} {params} drew {len(strips)} strips and {len(fingers)} fingers")
        if abs(active.width() - active_width(l_um, ng)) > 1e-6:
            raise RuntimeError(f"{model} {params} drew Activ {active.width():g} um wide, not {active_width(l_um, ng):g} um")
        outline = cell.dbbox().moved(db.DVector(x, y))
        return Mos(model, w_um, l_um, ng, active, strips, fingers, outline)

    def gate_contact(self, mos, side="bottom", span=None):
        """Tie all fingers of a device with a poly bar and contact it to a Metal1 bar.

        The bar lies beyond the poly end caps, so its contacts keep 0.27 um from Activ.
        On a device with bands the fingers run on past the band on that side to the bar.
        Returns the Metal1 bar, which reaches from span[0] to span[1] in x when given.
        """
        left, right = mos.fingers[0].left, mos.fingers[-1].right
        reach = CARRY - GATE_BAR / 2 if mos.bands else None
        if side == "bottom":
            edge = mos.active.bottom - reach if reach else mos.fingers[0].bottom
            bar = self.box("GatPoly", left, edge - GATE_BAR, right, edge)
        else:
            edge = mos.active.top + reach if reach else mos.fingers[0].top
            bar = self.box("GatPoly", left, edge, right, edge + GATE_BAR)
        if reach:
            for finger in mos.fingers:
                if side == "bottom":
                    self.box("GatPoly", finger.left, edge, finger.right, finger.bottom)
                else:
                    self.box("GatPoly", finger.left, finger.top, finger.right, edge)
        y = bar.center().y
        pitch = CONT + CONT_SPACE
        for finger in mos.fingers:
            count = max(1, int((finger.width() - 2 * CONT_IN_POLY + CONT_SPACE) / pitch + 1e-6))
            start = finger.center().x - (count * pitch - CONT_SPACE) / 2
            for i in range(count):
                cx = start + i * pitch
                self.box("Cont", cx, y - CONT / 2, cx + CONT, y + CONT / 2)
        half = CONT / 2 + CONT_M1_END
        x1, x2 = span if span else (left, right)
        metal = self.box("Metal1", min(x1, left), y - half, max(x2, right), y + half)
        mos.gate = metal
        return metal

    def carried_mos(self, model, w, l, ng, x, y, sources="bottom", drains="top"):
        """A device whose source and drain strips are carried past its Activ to Metal2 bands.

        Each band is BAND high and lies BAND_GAP outside the Activ, so its height does not
        depend on the finger width. The sources and the drains each get a band over their own
        strips, on the side named ("top", "bottom" or None for strips left as drawn). The gate
        bar of gate_contact then lies GATE_REACH beyond the band on its side.
        """
        w_um = to_um(w)
        try:
            finger = w_um / int(ng)
        except (TypeError, ValueError):
            finger = None
        if finger is not None and 0 < finger < TILE_MIN_FINGER - 1e-9:
            raise ValueError(f"{model} finger width {finger:g} um is under TILE_MIN_FINGER, {TILE_MIN_FINGER:g} um, "
                             f"the narrowest finger that a tile or a carried device draws clean")
        mos = self.mos(model, w, l, ng, x, y)
        mos.bands = {
            "bottom": (snap(mos.active.bottom - BAND_GAP - BAND), snap(mos.active.bottom - BAND_GAP)),
            "top": (snap(mos.active.top + BAND_GAP), snap(mos.active.top + BAND_GAP + BAND)),
        }
        mos.source_band = self.carry(mos, mos.sources, sources)
        mos.drain_band = self.carry(mos, mos.drains, drains)
        return mos

    def carry(self, mos, strips, side):
        """Run strips out to the band on side, with a via each and a Metal2 band over them all."""
        if side is None:
            return None
        if side not in mos.bands:
            raise ValueError(f"band side {side!r} is neither top nor bottom")
        y1, y2 = mos.bands[side]
        middle = (y1 + y2) / 2
        for strip in strips:
            if side == "bottom":
                self.box("Metal1", strip.left, middle, strip.right, strip.bottom)
            else:
                self.box("Metal1", strip.left, strip.top, strip.right, middle)
            self.strip_vias(strip, y1, y2)
        return self.box("Metal2", strips[0].left - 0.1, y1, strips[-1].right + 0.1, y2)

    def tile(self, model, w, l, ng, left, bottom):
        """One source tile in its pitch cell, lower left corner at (left, bottom).

        The gate line (Metal1) and the source band (Metal2) below the Activ run the full
        pitch, so tiles in a row join them by abutment. The drain band above the Activ ends
        in a Via2 pad at its centre, where a Metal3 line leaves upwards.
        """
        pitch_x = tile_pitch(w, l, ng)[0]
        width = active_width(l, ng)
        active_x = snap(left + (pitch_x - width) / 2)
        mos = self.carried_mos(model, w, l, ng, active_x, bottom + TILE_ACTIV_Y, sources="bottom", drains="top")
        gate_line = self.gate_contact(mos, "bottom", span=(left, left + pitch_x))
        y1, y2 = mos.bands["bottom"]
        source_band = self.box("Metal2", left, y1, left + pitch_x, y2)
        drain = mos.drain_band
        drain_x, drain_y = snap(drain.center().x), snap(drain.center().y)
        self.via(drain_x, drain_y, "Metal2", "Metal3")
        return {"mos": mos, "gate": gate_line, "source": source_band, "drain": (drain_x, drain_y)}

    def ptap(self, x, y, w, l):
        cell = self.pcell("ptap1", {"w": um(w), "l": um(l)}, x, y)
        return self.shapes_of(cell, "Metal1", x, y)

    def ntap(self, x, y, w, l):
        if min(to_um(w), to_um(l)) < NTAP_MIN:
            raise ValueError(f"ntap1 of {to_um(w):g} by {to_um(l):g} um is under 1 um and draws a narrow nBuLay (NBL.a)")
        cell = self.pcell("ntap1", {"w": um(w), "l": um(l)}, x, y)
        return self.shapes_of(cell, "Metal1", x, y)

    # vias

    def via(self, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1):
        """Via arrays from bottom to top metal, centred at (x, y), with a pad on every metal.

        Pads enclose the vias by 0.05 um on all sides and are grown to the metal's minimum
        area, so a stack built in two calls stays legal.
        """
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        pitch = VIA + VIA_SPACE
        width = columns * pitch - VIA_SPACE
        height = rows * pitch - VIA_SPACE
        pads = {}
        for metal in levels:
            pad_w, pad_h = width + 2 * VIA_END, height + 2 * VIA_END
            if pad_w * pad_h < METAL_AREA[metal] + 1e-4:
                side = math.sqrt(METAL_AREA[metal]) + 0.01
                pad_w, pad_h = max(pad_w, side), max(pad_h, side)
            pads[metal] = self.box(metal, x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)
        for metal in levels[:-1]:
            for i in range(columns):
                for j in range(rows):
                    vx = x - width / 2 + i * pitch
                    vy = y - height / 2 + j * pitch
                    self.box(VIAS[metal], vx, vy, vx + VIA, vy + VIA)
        return pads

    def strip_vias(self, strip, y1, y2, top="Metal2"):
        """Vias up the Metal1 strip of a device between y1 and y2, as many as fit."""
        pitch = VIA + VIA_SPACE
        rows = max(1, int((y2 - y1 - 2 * VIA_END + VIA_SPACE) / pitch + 1e-6))
        return self.via(strip.center().x, (y1 + y2) / 2, "Metal1", top, 1, rows)

    # wells and rings

    def thick_oxide(self, x1, y1, x2, y2):
        return self.box("ThickGateOx", x1, y1, x2, y2)

    def ptap_ring(self, x1, y1, x2, y2, width=0.6):
        """A closed substrate ring of ptap1 bars, outer edge on the given box.

        The side bars stop short of the top and bottom bars so that their contact arrays
        keep Cnt.b, and drawn Activ, pSD and Metal1 close the corners. Returns the four
        Metal1 sides (bottom, top, left, right).
        """
        gap = 0.1
        inner = (x1 + width, y1 + width, x2 - width, y2 - width)
        self.ptap(x1, y1, x2 - x1, width)
        self.ptap(x1, y2 - width, x2 - x1, width)
        side = (y2 - y1) - 2 * width - 2 * gap
        self.ptap(x1, y1 + width + gap, width, side)
        self.ptap(x2 - width, y1 + width + gap, width, side)
        edge = CONT_IN_ACTIV
        sides = []
        for ax1, ay1, ax2, ay2 in [(x1, y1, x2, inner[1]), (x1, inner[3], x2, y2),
                                   (x1, y1, inner[0], y2), (inner[2], y1, x2, y2)]:
            self.box("Activ", ax1, ay1, ax2, ay2)
            self.box("pSD", ax1 - PSD_OVER_TAP, ay1 - PSD_OVER_TAP, ax2 + PSD_OVER_TAP, ay2 + PSD_OVER_TAP)
            sides.append(self.box("Metal1", ax1 + edge, ay1 + edge, ax2 - edge, ay2 - edge))
        return sides

    def nwell(self, x1, y1, x2, y2):
        return self.box("NWell", x1, y1, x2, y2)

    # output

    def write(self, path):
        import os
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
