"""Resolution, segmentation and yield target to unit, cascode, switch and bias sizes."""

import json
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from monotrim import build, files, fit, montecarlo, relations, spice
from monotrim import kit as kits
from monotrim.kit import L_RANGE_UM, W_RANGE_UM

GRID_UM = 0.05
# Scaled LSB devices take the kit's 10 nm finger grid, since 0.05 um would put the weight-1 switch 6 percent wide.
FINE_GRID_UM = 0.01

SATURATION_MARGIN_V = 0.1
REFERENCE_LENGTHS_UM = (0.5, 1, 1.5, 2, 3, 4, 6, 8, 10)

# Project root, for the limits file the sizing input names
ROOT = Path(__file__).resolve().parent.parent

# What templates/dac8_msb.spice.j2 draws: a tile is one ng = 4 device, an MSB cell four tiles
TILE_UNITS = 4
TEMPLATE_CELL_UNITS = 16
TEMPLATE = f"templates/{build.CELLS['dac8_msb']}"

INPUT_KEYS = {
    "dac": ("name", "thermometer_bits", "binary_bits", "unit_current_ua", "load_ohm", "vdd"),
    "yield": ("samples", "all_pass_probability", "inl_limit_lsb", "brute_force_samples", "seed"),
    "unit": ("overdrive_v",),
    "cascode": ("overdrive_v", "l_um", "fingers"),
    "switch": ("overdrive_v", "l_um", "fingers"),
    "bias": ("pmos_w_um", "pmos_l_um", "diode_w_um", "diode_l_um"),
    "driver": ("l_um", "inverter_pmos_w_um", "inverter_nmos_w_um", "pull_up_w_um", "pull_down_w_um", "pull_down_l_um"),
    "mismatch": ("fit",),
    "signoff": ("limits",),
}
TEXT_KEYS = ("name", "limits", "fit")


class SizingError(ValueError):
    pass


# inputs
def read_inputs(path):
    inputs = files.read_toml(path, "sizing input", SizingError)
    for table, keys in INPUT_KEYS.items():
        if not isinstance(inputs.get(table), dict):
            raise SizingError(f"{path}: table [{table}] is missing")
        for key in keys:
            if key not in inputs[table]:
                raise SizingError(f"{path}: [{table}] has no {key}")
            value = inputs[table][key]
            if key in TEXT_KEYS:
                if not isinstance(value, str) or not value.strip():
                    raise SizingError(f"{path}: [{table}] {key} = {value!r} is not a name")
            elif not is_number(value) or value <= 0:
                raise SizingError(f"{path}: [{table}] {key} = {value!r} is not a positive number")
    return inputs


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


# corners from the locked limits file
class Corner(NamedTuple):
    process: str
    vdd: float
    temp: float


def limits_path(inputs):
    return ROOT / inputs["signoff"]["limits"]


def read_corners(path):
    """The [[corner]] entries of a limits file, by name, in the order of the file."""
    limits = files.read_toml(path, "limits file", SizingError)
    entries = limits.get("corner")
    if not entries:
        raise SizingError(f"{path}: no [[corner]] entries")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SizingError(f"{path}: corner is not a list of [[corner]] tables")

    corners = {}
    for number, entry in enumerate(entries, 1):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise SizingError(f"{path}: corner {number} has no name")
        if name in corners:
            raise SizingError(f"{path}: corner {name} is listed twice")
        for key in ("process", "vdd", "temp"):
            if key not in entry:
                raise SizingError(f"{path}: corner {name} has no {key}")
        process, vdd, temp = entry["process"], entry["vdd"], entry["temp"]
        if process not in kits.PROCESSES:
            raise SizingError(f"{path}: corner {name} has unknown process {process!r}, "
                              f"expected one of {', '.join(kits.PROCESSES)}")
        if not is_number(vdd) or vdd <= 0:
            raise SizingError(f"{path}: corner {name} has vdd = {vdd!r}, not a positive number")
        if not is_number(temp):
            raise SizingError(f"{path}: corner {name} has temp = {temp!r}, not a number")
        corners[name] = Corner(process, vdd, temp)
    return corners


def corners_of(inputs):
    return read_corners(limits_path(inputs))


# numbers taken from the input
def derive(inputs, corners):
    """Cell, code, bias and swing figures of the input, refused where the template or the headroom cannot serve."""
    dac = inputs["dac"]
    for key in ("thermometer_bits", "binary_bits"):
        if not float(dac[key]).is_integer():
            raise SizingError(f"[dac] {key} = {dac[key]} is not a whole number of bits")
    thermometer_bits, binary_bits = int(dac["thermometer_bits"]), int(dac["binary_bits"])
    unit_current_ua = dac["unit_current_ua"]

    # cell and codes
    cell_units = 2 ** binary_bits
    if cell_units != TEMPLATE_CELL_UNITS:
        raise SizingError(
            f"{thermometer_bits} + {binary_bits} bits ask for MSB cells of {cell_units} units, but {TEMPLATE} "
            f"draws {TEMPLATE_CELL_UNITS}-unit cells of {TEMPLATE_CELL_UNITS // TILE_UNITS} tiles, "
            f"so binary_bits must be {TEMPLATE_CELL_UNITS.bit_length() - 1}")
    cell_tiles = cell_units // TILE_UNITS
    if inputs["cascode"]["fingers"] != cell_tiles:
        raise SizingError(f"the bias cascode is one finger of the cell cascode, so the cascode needs "
                          f"{cell_tiles} fingers, one a tile")
    codes = 2 ** (thermometer_bits + binary_bits)
    full_scale_units = codes - 1
    swing = dac["load_ohm"] * full_scale_units * unit_current_ua * 1e-6

    # headroom at the lowest supply
    # This stack bound is a necessary condition only, since it takes the input overdrives for the
    # saturation voltages. The simulated run in headroom() decides the rest and raises on any margin under 100 mV.
    if not corners:
        raise SizingError("no corners to hold the headroom against")
    lowest = min(corners, key=lambda name: corners[name].vdd)
    stack = (inputs["unit"]["overdrive_v"] + inputs["cascode"]["overdrive_v"] + inputs["switch"]["overdrive_v"]
             + 3 * SATURATION_MARGIN_V)
    low_output = corners[lowest].vdd - swing
    if low_output < stack:
        raise SizingError(
            f"no headroom: a full-scale swing of {swing:.4g} V ({full_scale_units} units of {unit_current_ua} uA "
            f"into {dac['load_ohm']} ohm) leaves the output at {low_output:.4g} V at {lowest} "
            f"({corners[lowest].vdd} V), below the {stack:.4g} V that the unit source, the cascode and the switch "
            f"need at their overdrives with {SATURATION_MARGIN_V * 1000:.0f} mV saturation margin each")

    return {
        "msb_cell_units": cell_units,
        "binary_units": [2 ** bit for bit in reversed(range(binary_bits))],
        "tile_units": TILE_UNITS,
        "cell_tiles": cell_tiles,
        "codes": codes,
        "full_scale_units": full_scale_units,
        "iref_ua": TILE_UNITS * unit_current_ua,
        "cell_current_ua": cell_units * unit_current_ua,
        "swing_v": round(swing, 6),
        "headroom_corner": lowest,
        "low_output_v": round(low_output, 6),
        "stack_v": round(stack, 6),
    }


def check_finger(w_um, l_um, what):
    """Refuse a finger outside the range where sg13_hv_nmos is modelled."""
    if not L_RANGE_UM[0] <= l_um <= L_RANGE_UM[1]:
        raise SizingError(f"{what}: L = {l_um} um is outside the model range {L_RANGE_UM[0]} to {L_RANGE_UM[1]} um")
    if not W_RANGE_UM[0] <= w_um <= W_RANGE_UM[1]:
        raise SizingError(f"{what}: W = {w_um} um per finger is outside the model range {W_RANGE_UM[0]} to {W_RANGE_UM[1]} um")


def up_to_grid(value):
    return round(math.ceil(value / GRID_UM - 1e-9) * GRID_UM, 2)


def to_fine_grid(value):
    return round(math.floor(value / FINE_GRID_UM + 0.5) * FINE_GRID_UM, 2)


def device(model, finger_w_um, l_um, fingers, what):
    check_finger(finger_w_um, l_um, what)
    return {"model": model, "w_um": round(finger_w_um * fingers, 2), "l_um": l_um, "ng": fingers,
            "finger_w_um": finger_w_um}


# mismatch
def fitted_mismatch(inputs):
    """Single-device coefficients of sg13_hv_nmos from the committed fit that the input names."""
    path = inputs["mismatch"]["fit"]
    try:
        coefficients = fit.read_result(ROOT / path)["coefficients"]
    except fit.FitError as error:
        raise SizingError(str(error)) from None
    for name, entry in coefficients.items():
        if entry.get("kind") != "single-device":
            raise SizingError(f"{path}: coefficient {name} is {entry.get('kind')!r}, sizing takes single-device ones")
    return {
        **{name: coefficients[name]["value"] for name in ("a_vt_mv_um", "a_beta_pct_um", "width_nm", "length_nm")},
        "kind": "single-device",
        "source": f"monotrim fit, {path}",
    }


def unit_mismatch(mismatch, w_um, l_um, overdrive_v):
    """Relative current sigma of one unit with the fit's area, width and length terms."""
    beta = relations.beta_mismatch(mismatch["a_beta_pct_um"], w_um, l_um, mismatch["width_nm"], mismatch["length_nm"])
    return relations.source_mismatch(beta, mismatch["a_vt_mv_um"] / 1000 / math.sqrt(w_um * l_um), overdrive_v)


def unit_sigma_target(inputs):
    """Unit sigma for the raw INL yield that the sample row asks, from brute force."""
    dac, target = inputs["dac"], inputs["yield"]
    per_sample = target["all_pass_probability"] ** (1 / target["samples"])
    sigma = montecarlo.sigma_for_yield(
        per_sample, dac["thermometer_bits"], dac["binary_bits"], target["inl_limit_lsb"],
        samples=target["brute_force_samples"], seed=target["seed"])
    bits = dac["thermometer_bits"] + dac["binary_bits"]
    return {
        "row": f"inl_raw, {target['samples']} of {target['samples']} samples within {target['inl_limit_lsb']} LSB "
               f"with probability {target['all_pass_probability']}",
        "per_sample_yield": round(per_sample, 5),
        "brute_force_sigma_pct": round(sigma * 100, 3),
        "bosch_sigma_pct": round(relations.bosch_sigma(bits, per_sample) * 100, 3),
    }


# overdrive from simulation
def density_deck(lengths_um, process="tt", temp=27):
    lines = [f"* reference fingers 1 um wide, {process} at {temp} C",
             f".lib cornerMOShv.lib {kits.corner_section(process)}",
             f".temp {temp}",
             "VG g 0 0.8"]
    for index, length in enumerate(lengths_um):
        lines.append(f"VD{index} d{index} 0 1.65")
        lines.append(f"XM{index} d{index} g 0 0 sg13_hv_nmos w=1u l={length}u ng=1")
    lines += [".dc VG 0.3 2.4 2m", ".end", ""]
    return "\n".join(lines)


def overdrive_curves(folder, lengths_um=REFERENCE_LENGTHS_UM):
    """Drain current density (A/um) against effective overdrive 2 Id / gm, for each length."""
    run = spice.run_decks({"density": density_deck(lengths_um)}, folder, workers=1)["density"]
    names = ["v(g)"] + [f"i(vd{index})" for index in range(len(lengths_um))]
    traces = run.traces(*names)
    return curves_from_sweep(traces["v(g)"], {length: -traces[f"i(vd{index})"]
                                              for index, length in enumerate(lengths_um)})


def curves_from_sweep(gate_v, currents):
    """Overdrive curves from a gate sweep and the drain current of each length, A/um by length in um."""
    gate_v = np.asarray(gate_v, dtype=float)
    if gate_v.ndim != 1 or gate_v.size < 3 or not np.all(np.isfinite(gate_v)) or np.any(np.diff(gate_v) <= 0):
        raise SizingError("the gate sweep is not a rising series of finite voltages")
    if not currents:
        raise SizingError("no reference lengths in the sweep")
    curves = {}
    for length, current in currents.items():
        current = np.asarray(current, dtype=float)

        # The mask below would drop a NaN without a word, so garbled points are refused first.
        if current.shape != gate_v.shape or not np.all(np.isfinite(current)):
            raise SizingError(f"the current of the {length} um reference finger is missing points "
                              f"or holds a non-finite value")
        gm = np.gradient(current, gate_v)

        # Weak inversion flattens 2 Id / gm near 2 n UT, so only strong inversion is kept.
        keep = (current > 1e-8) & (gm > 0)
        keep[keep] = 2 * current[keep] / gm[keep] > 0.12
        overdrive = 2 * current[keep] / gm[keep]
        if keep.sum() < 10:
            raise SizingError(f"the {length} um reference finger has {keep.sum()} strong-inversion points, "
                              f"fewer than 10")
        if np.any(np.diff(overdrive) <= 0):
            raise SizingError(f"overdrive of the {length} um reference finger is not monotonic")
        curves[length] = (overdrive, current[keep])
    return curves


def positive(value, what):
    if not is_number(value) or value <= 0:
        raise SizingError(f"{what} = {value!r} is not a positive number")


def density_at(curves, length_um, overdrive_v):
    if length_um not in curves:
        raise SizingError(f"no overdrive curve at L = {length_um} um, the reference lengths are "
                          f"{', '.join(str(length) for length in sorted(curves))} um")
    positive(overdrive_v, "overdrive")
    overdrive, current = curves[length_um]
    if len(overdrive) == 0 or len(overdrive) != len(current):
        raise SizingError(f"the overdrive curve at L = {length_um} um is empty or uneven")
    if not overdrive[0] <= overdrive_v <= overdrive[-1]:
        raise SizingError(f"overdrive {overdrive_v} V is outside the simulated range at L = {length_um} um")
    return float(np.exp(np.interp(overdrive_v, overdrive, np.log(current))))


def unit_geometry(curves, area_um2, current_a, overdrive_v):
    """Finger W and L with the given area that carry the current at the overdrive."""
    positive(area_um2, "unit area")
    positive(current_a, "unit current")
    if not curves:
        raise SizingError("no overdrive curves")
    lengths = np.array(sorted(curves))
    areas = np.array([current_a / density_at(curves, length, overdrive_v) * length for length in lengths])
    if np.any(np.diff(areas) <= 0):
        raise SizingError(f"the unit area at {overdrive_v} V does not grow with L over the reference lengths")
    if not areas[0] <= area_um2 <= areas[-1]:
        raise SizingError(f"a unit of {area_um2:.2f} um2 at {overdrive_v} V needs L outside "
                          f"{lengths[0]} to {lengths[-1]} um")
    length = float(np.exp(np.interp(np.log(area_um2), np.log(areas), np.log(lengths))))
    return up_to_grid(area_um2 / length), up_to_grid(length)


def unit_size(curves, mismatch, sigma, current_a, overdrive_v, rounds=20):
    """Unit W, L and sigma for a target sigma.

    The area law gives the first area. The width and length terms and the grid then move the
    sigma, so the area grows by the squared ratio until the sigma is on or under the target.
    """
    area = relations.area_for_mismatch(sigma, mismatch["a_vt_mv_um"], mismatch["a_beta_pct_um"], overdrive_v)
    for _ in range(rounds):
        w_um, l_um = unit_geometry(curves, area, current_a, overdrive_v)
        found = unit_mismatch(mismatch, w_um, l_um, overdrive_v)
        if found <= sigma:
            return w_um, l_um, found
        area *= (found / sigma) ** 2 * 1.001
    raise SizingError(f"the unit does not reach a sigma of {sigma * 100:.3f} percent in {rounds} rounds")


def width_for(curves, length_um, current_a, overdrive_v):
    return up_to_grid(current_a / density_at(curves, length_um, overdrive_v))


# sizes
def size(inputs, corners, folder):
    numbers = derive(inputs, corners)
    dac = inputs["dac"]
    unit_current = dac["unit_current_ua"] * 1e-6
    cell_current = numbers["cell_current_ua"] * 1e-6
    mismatch = fitted_mismatch(inputs)
    target = unit_sigma_target(inputs)
    curves = overdrive_curves(Path(folder) / "reference")

    # unit source
    overdrive = inputs["unit"]["overdrive_v"]
    unit_w, unit_l, unit_sigma = unit_size(curves, mismatch, target["brute_force_sigma_pct"] / 100,
                                           unit_current, overdrive)

    # cascodes and switches
    cascode, switch, bias = inputs["cascode"], inputs["switch"], inputs["bias"]
    if cascode["l_um"] not in curves or switch["l_um"] not in curves:
        raise SizingError(f"cascode and switch lengths must be among the reference lengths {REFERENCE_LENGTHS_UM}")
    cascode_w = width_for(curves, cascode["l_um"], cell_current / cascode["fingers"], cascode["overdrive_v"])
    switch_w = width_for(curves, switch["l_um"], cell_current / switch["fingers"], switch["overdrive_v"])

    nmos, pmos = "sg13_hv_nmos", "sg13_hv_pmos"
    devices = {
        "unit": device(nmos, unit_w, unit_l, 1, "unit"),
        "tile": device(nmos, unit_w, unit_l, numbers["tile_units"], "tile"),
        "cascode": device(nmos, cascode_w, cascode["l_um"], cascode["fingers"], "cascode"),
        "bias_cascode": device(nmos, cascode_w, cascode["l_um"], 1, "bias cascode"),
        "switch": device(nmos, switch_w, switch["l_um"], switch["fingers"], "switch"),
        "bias_pmos": device(pmos, bias["pmos_w_um"], bias["pmos_l_um"], 1, "bias pmos"),
        "cascode_diode": device(nmos, bias["diode_w_um"], bias["diode_l_um"], 1, "cascode diode"),
    }

    devices |= binary_devices(devices, numbers)
    devices |= driver_devices(inputs["driver"])

    return {
        "generated_by": "monotrim size design/dac8.in.toml (make size)",
        "block": dac["name"],
        "kit": kits.KIT_NAME,
        "dac": dac,
        "derived": numbers,
        "mismatch": mismatch,
        "yield": target,
        "unit": {
            "current_ua": dac["unit_current_ua"],
            "overdrive_v": overdrive,
            "area_um2": round(unit_w * unit_l, 3),
            "sigma_pct": round(unit_sigma * 100, 3),
            "brute_force_yield": round(montecarlo.inl_yield(
                unit_sigma, dac["thermometer_bits"], dac["binary_bits"], inputs["yield"]["inl_limit_lsb"],
                samples=inputs["yield"]["brute_force_samples"], seed=inputs["yield"]["seed"]), 5),
            "bosch_yield": round(relations.bosch_yield(dac["thermometer_bits"] + dac["binary_bits"], unit_sigma), 5),
            "targets": target["row"],
        },
        "cascode": {"overdrive_v": cascode["overdrive_v"], "targets": "no yield, sized for headroom"},
        "switch": {"overdrive_v": switch["overdrive_v"], "targets": "no yield, sized for headroom"},
        "devices": devices,
    }


def binary_devices(devices, numbers):
    """Sources, cascodes and switches of the binary cells.

    A cell of fewer units than a tile keeps the tile's four fingers and ties the unused ones as a
    dummy. The cascode and the switches scale with the cell's current at the MSB cell's length,
    so that X and Y sit where they do in an MSB cell (a full MSB cascode put X 50 to 150 mV high).
    """
    cell_units, tile_units = numbers["msb_cell_units"], numbers["tile_units"]
    unit = devices["unit"]
    found = {}
    for units in numbers["binary_units"]:
        name = f"lsb{units}"
        if units < tile_units:
            found[f"{name}_source"] = device(unit["model"], unit["finger_w_um"], unit["l_um"], units, f"{name} source")
            found[f"{name}_dummy"] = device(unit["model"], unit["finger_w_um"], unit["l_um"], tile_units - units,
                                            f"{name} dummy")
        for kind in ("cascode", "switch"):
            msb = devices[kind]
            fingers = max(1, msb["ng"] * units // cell_units)
            finger_w = to_fine_grid(msb["w_um"] * units / cell_units / fingers)
            found[f"{name}_{kind}"] = device(msb["model"], finger_w, msb["l_um"], fingers, f"{name} {kind}")
    return found


def driver_devices(driver):
    """Switch drivers, strong pull-ups against long and weak pull-downs so that the rising gate wins the crossing."""
    nmos, pmos, length = "sg13_hv_nmos", "sg13_hv_pmos", driver["l_um"]
    return {
        "inverter_pmos": device(pmos, driver["inverter_pmos_w_um"], length, 1, "driver inverter pmos"),
        "inverter_nmos": device(nmos, driver["inverter_nmos_w_um"], length, 1, "driver inverter nmos"),
        "pull_up": device(pmos, driver["pull_up_w_um"], length, 1, "driver pull-up"),
        "pull_down": device(nmos, driver["pull_down_w_um"], driver["pull_down_l_um"], 1, "driver pull-down"),
    }


# headroom over corners
def saturation_probes(design):
    """The model's saturation voltage of M1, M2 and the OUTP switch, by device kind."""
    return {kind: f"@n.xdut.xcell.x{name}.n{design['devices'][kind]['model']}[vdss]"
            for name, kind in (("m1a", "tile"), ("m2", "cascode"), ("sp", "switch"))}


def headroom_deck(design, name, corner):
    process, vdd, temp = corner
    numbers = design["derived"]
    netlist = build.netlist("dac8_msb", design)
    probes = " ".join(saturation_probes(design).values())
    return "\n".join([
        f"* headroom of dac8_msb at {name}",
        f".lib cornerMOShv.lib {kits.corner_section(process)}",
        f".temp {temp}",
        netlist,
        f"VDD VDD 0 {vdd}",
        f"IREF VDD IREF {numbers['iref_ua']:g}u",
        "Xdut VDD 0 IREF OUTP OUTN VDD 0 dac8_msb",
        f"VP VDD OUTP {numbers['swing_v']:.4f}",
        "VN VDD OUTN 0",
        f".save v(outp) v(xdut.xcell.x) v(xdut.xcell.y) v(xdut.vbc) v(iref) i(vp) {probes}",
        ".op",
        ".end",
        "",
    ])


def headroom(design, corners, folder, workers=2):
    """Saturation margins of M1, M2 and the output switch at the lowest output level, every corner."""
    decks = {name: headroom_deck(design, name, corner) for name, corner in corners.items()}
    runs = spice.run_decks(decks, folder, workers)
    cell_units = design["derived"]["msb_cell_units"]
    table = {}
    for corner, run in runs.items():
        names = ["v(outp)", "v(xdut.xcell.x)", "v(xdut.xcell.y)", "v(xdut.vbc)", "v(iref)", "i(vp)"]
        vdss = {kind: f"v({probe})" for kind, probe in saturation_probes(design).items()}
        values = {name: float(wave[0]) for name, wave in run.traces(*names, *vdss.values()).items()}
        x, y, out = values["v(xdut.xcell.x)"], values["v(xdut.xcell.y)"], values["v(outp)"]
        table[corner] = {
            "x_v": round(x, 3), "y_v": round(y, 3), "vbc_v": round(values["v(xdut.vbc)"], 3),
            "vbn_v": round(values["v(iref)"], 3),
            "unit_ua": round(values["i(vp)"] / cell_units * 1e6, 4),
            "m1_margin_v": round(x - values[vdss["tile"]], 3),
            "m2_margin_v": round(y - x - values[vdss["cascode"]], 3),
            "switch_margin_v": round(out - y - values[vdss["switch"]], 3),
        }
    short = short_margins(table)
    if short:
        raise SizingError("saturation margin under 100 mV: " + ", ".join(short))
    return table


def short_margins(table, limit=SATURATION_MARGIN_V):
    """Margins under the limit, as 'corner name value V', for every corner and device."""
    short = []
    for corner, row in table.items():
        margins = {key: value for key, value in row.items() if key.endswith("margin_v")}
        if len(margins) != 3:
            raise SizingError(f"{corner}: expected three saturation margins, got {sorted(margins)}")
        for key, value in margins.items():
            if not is_number(value):
                raise SizingError(f"{corner}: {key} = {value!r} is not a number")
        short += [f"{corner} {key} {value} V" for key, value in margins.items() if value < limit]
    return short


def write(design, path):
    Path(path).write_text(json.dumps(design, indent=2) + "\n")
