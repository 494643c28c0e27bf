"""Resolution, segmentation and yield target to unit, cascode, switch and bias sizes."""

import json
import math
import re
from statistics import NormalDist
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

# overdrive search
SEARCH_STEP_V = 0.05
SEARCH_RANGES_V = {"unit": (0.3, 1.2), "cascode": (0.15, 1.0), "switch": (0.2, 1.0)}
DIODE_WIDTHS_UM = (0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0)
ANCHOR_DIODES_UM = (0.3, 0.6, 1.2, 4.0)
# A candidate is simulated whole when its margin from the tables falls short by no more than this,
# because the tables take each device's neighbours at reference sizes.
PREDICTION_GUARD_V = 0.02
VERIFY_BATCH = 8
# Circuits in one deck of the search, so that a deck of the tables stays near 1,000 devices
DECK_CIRCUITS = 60

# Narrowest finger that the tile of layout/sg13.py draws clean (TILE_MIN_FINGER there)
TILE_FLOOR_UM = 0.3
# The planted msb_width_cut fault draws the unit 25 percent narrower, and that finger must draw too.
WIDTH_CUT = 0.75
LSB_WIDTH_FLOOR_UM = 0.3

# merged devices of dac8, as the template draws it: the tiles of a cell merge into one device
DEVICE_BUDGET = 500
BIAS_DEVICES = 6
CELL_DEVICES = 4
DRIVER_DEVICES = 6

# Trim of an MSB cell as templates/dac8_parts.spice.j2 draws it: sources of 1, 2, 4 and 8 steps, each
# with two steering switches, and a push of 7.5 steps; the trim bias is a PMOS and a diode.
TRIM_BITS = 4
TRIM_STEPS = tuple(2 ** bit for bit in range(TRIM_BITS))
TRIM_PUSH_STEPS = (2 ** TRIM_BITS - 1) / 2
TRIM_DIODE_FINGERS = 16
TRIM_CELL_DEVICES = TRIM_BITS * 3 + 1
TRIM_BIAS_DEVICES = 2
TRIM_ROUNDS = 8
# rounds of the step against the corner spread that it sets
TRIM_CORNER_ROUNDS = 4
TRIM_CORNER_SETTLED = 0.002

# Project root, for the limits file the sizing input names
ROOT = Path(__file__).resolve().parent.parent

# What templates/dac8_msb.spice.j2 draws: a tile is one ng = 4 device, an MSB cell four tiles
TILE_UNITS = 4
TEMPLATE_CELL_UNITS = 16
TEMPLATE = f"templates/{build.CELLS['dac8_msb']}"

INPUT_KEYS = {
    "dac": ("name", "thermometer_bits", "binary_bits", "unit_current_ua", "load_ohm", "vdd", "vdd_min"),
    "yield": ("samples", "all_pass_probability", "inl_limit_lsb", "brute_force_samples", "seed"),
    "unit": (),
    "cascode": ("l_um", "fingers"),
    "switch": ("l_um", "fingers"),
    "bias": ("pmos_w_um", "pmos_l_um", "diode_l_um"),
    "trim": ("overdrive_v", "length_um", "switch_w_um", "switch_l_um", "comparator_offset_na",
             "calibration_residual_lsb", "samples", "all_pass_probability", "step_tolerance", "centre_steps"),
    "driver": ("l_um", "inverter_pmos_w_um", "inverter_nmos_w_um", "pull_up_w_um", "pull_down_w_um", "pull_down_l_um"),
    "mismatch": ("fit",),
    "signoff": ("limits", "crossings"),
}
TEXT_KEYS = ("name", "limits", "fit", "crossings")
# optional bounds on the search, in [unit], [cascode] and [switch]
BOUND_KEYS = ("min_overdrive_v", "max_overdrive_v")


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
    for kind in SEARCH_RANGES_V:
        for key in BOUND_KEYS:
            value = inputs[kind].get(key)
            if value is not None and (not is_number(value) or value <= 0):
                raise SizingError(f"{path}: [{kind}] {key} = {value!r} is not a positive number")
        unknown = set(inputs[kind]) - set(INPUT_KEYS[kind]) - set(BOUND_KEYS)
        if unknown:
            raise SizingError(f"{path}: [{kind}] has unknown keys {', '.join(sorted(unknown))}; the overdrives "
                              f"are the search's, and the input may only bound them with {' or '.join(BOUND_KEYS)}")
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
    """The corners of the limits file and then the crossings, held against the lowest supply of the range."""
    corners = read_corners(limits_path(inputs))
    crossings = ROOT / inputs["signoff"]["crossings"]
    for name, corner in read_corners(crossings).items():
        if name in corners:
            raise SizingError(f"{crossings}: corner {name} is in the limits file too")
        corners[name] = corner
    check_lowest_supply(corners, inputs["dac"]["vdd_min"])
    return corners


def check_lowest_supply(corners, vdd_min):
    """Refuse corners that leave out the lowest supply of the range, where the headroom is least."""
    if not corners:
        raise SizingError("no corners to hold the headroom against")
    lowest = min(corner.vdd for corner in corners.values())
    if not math.isclose(lowest, vdd_min, abs_tol=1e-9):
        raise SizingError(f"the lowest supply of the corners is {lowest} V, not the {vdd_min} V at the bottom of "
                          f"the range, so the headroom would not be held where it is least")


# overdrive grid of the search
def search_grid(inputs):
    """Overdrives the search tries for the unit, the cascode and the switch, narrowed by the input's bounds."""
    grid = {}
    for kind, (low, high) in SEARCH_RANGES_V.items():
        low = max(low, inputs[kind].get("min_overdrive_v", low))
        high = min(high, inputs[kind].get("max_overdrive_v", high))
        steps = math.floor((high - low) / SEARCH_STEP_V + 1e-9)
        if high < low - 1e-9:
            raise SizingError(f"[{kind}] bounds leave no overdrive between {low} V and {high} V")
        grid[kind] = [round(low + step * SEARCH_STEP_V, 3) for step in range(steps + 1)]
    return grid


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
    # This stack bound is a necessary condition only, since it takes the lowest overdrives of the search
    # for the saturation voltages. The simulated runs of the search decide the rest.
    if not corners:
        raise SizingError("no corners to hold the headroom against")
    lowest = min(corners, key=lambda name: corners[name].vdd)
    grid = search_grid(inputs)
    stack = sum(values[0] for values in grid.values()) + 3 * SATURATION_MARGIN_V
    low_output = corners[lowest].vdd - swing
    if low_output < stack:
        raise SizingError(
            f"no headroom: a full-scale swing of {swing:.4g} V ({full_scale_units} units of {unit_current_ua} uA "
            f"into {dac['load_ohm']} ohm) leaves the output at {low_output:.4g} V at {lowest} "
            f"({corners[lowest].vdd} V), below the {stack:.4g} V that the unit source, the cascode and the switch "
            f"need at their lowest overdrives with {SATURATION_MARGIN_V * 1000:.0f} mV saturation margin each")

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


def density_table(curves, current_a, overdrive_v):
    """Reference lengths in um and their current density in A/um at the overdrive."""
    positive(current_a, "finger current")
    if not curves:
        raise SizingError("no overdrive curves")
    lengths = np.array(sorted(curves))
    return lengths, np.array([density_at(curves, length, overdrive_v) for length in lengths])


def unit_geometry(curves, area_um2, current_a, overdrive_v):
    """Finger W and L with the given area that carry the current at the overdrive."""
    positive(area_um2, "unit area")
    lengths, densities = density_table(curves, current_a, overdrive_v)
    areas = current_a / densities * lengths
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


# unit at the width floor
def unit_floor_um():
    """Narrowest unit finger whose 25 percent cut the tile still draws."""
    return up_to_grid(TILE_FLOOR_UM / WIDTH_CUT)


def length_for_width(curves, width_um, current_a, overdrive_v):
    """Finger length on the grid that carries the current at the overdrive with the given width."""
    positive(width_um, "finger width")
    lengths, densities = density_table(curves, current_a, overdrive_v)
    if np.any(np.diff(densities) >= 0):
        raise SizingError(f"the current density at {overdrive_v} V does not fall with L over the reference lengths")
    needed = current_a / width_um
    if not densities[-1] <= needed <= densities[0]:
        raise SizingError(f"a {width_um} um finger carries {current_a * 1e6:.4g} uA at {overdrive_v} V only with "
                          f"L outside {lengths[0]:g} to {lengths[-1]:g} um")
    return up_to_grid(float(np.exp(np.interp(np.log(needed), np.log(densities[::-1]), np.log(lengths[::-1])))))


def unit_at(curves, mismatch, sigma, current_a, overdrive_v):
    """Unit W, L, sigma and what set them: the target sigma, or the width floor of the cut tile."""
    w_um, l_um, found = unit_size(curves, mismatch, sigma, current_a, overdrive_v)
    floor = unit_floor_um()
    set_by = "sigma"
    if w_um < floor:
        w_um, l_um, set_by = floor, length_for_width(curves, floor, current_a, overdrive_v), "width floor"
        found = unit_mismatch(mismatch, w_um, l_um, overdrive_v)
    check_finger(w_um, l_um, f"unit at {overdrive_v} V")
    check_finger(to_fine_grid(w_um * WIDTH_CUT), l_um, f"unit at {overdrive_v} V cut to {WIDTH_CUT}")
    if w_um * WIDTH_CUT < TILE_FLOOR_UM - 1e-9:
        raise SizingError(f"unit at {overdrive_v} V: the cut finger of {w_um * WIDTH_CUT:.3f} um is under the "
                          f"tile's {TILE_FLOOR_UM} um")
    return {"w_um": w_um, "l_um": l_um, "sigma": found, "set_by": set_by}


def scaled_down(msb, units, cell_units, what):
    """A cascode or switch scaled to a binary cell's current, longer at the width floor so that W/L holds."""
    fingers = max(1, msb["ng"] * units // cell_units)
    raw = msb["w_um"] * units / cell_units / fingers
    width, length = to_fine_grid(raw), msb["l_um"]
    if width < LSB_WIDTH_FLOOR_UM:
        width, length = LSB_WIDTH_FLOOR_UM, up_to_fine_grid(msb["l_um"] * LSB_WIDTH_FLOOR_UM / raw)
    return device(msb["model"], width, length, fingers, what)


def up_to_fine_grid(value):
    return round(math.ceil(value / FINE_GRID_UM - 1e-9) * FINE_GRID_UM, 2)


# parts of one candidate
def unit_parts(unit, numbers):
    nmos = "sg13_hv_nmos"
    parts = {"unit": device(nmos, unit["w_um"], unit["l_um"], 1, "unit"),
             "tile": device(nmos, unit["w_um"], unit["l_um"], numbers["tile_units"], "tile")}
    for units in numbers["binary_units"]:
        if units < numbers["tile_units"]:
            parts[f"lsb{units}_source"] = device(nmos, unit["w_um"], unit["l_um"], units, f"lsb{units} source")
            parts[f"lsb{units}_dummy"] = device(nmos, unit["w_um"], unit["l_um"], numbers["tile_units"] - units,
                                                f"lsb{units} dummy")
    return parts


def steering_parts(kind, inputs, numbers, curves, overdrive_v):
    """The MSB cell's cascode or switch at an overdrive, with its copies in the bias and the binary cells.

    The binary cells' devices scale with the cell's current at the MSB cell's length, so that X and Y
    sit where they do in an MSB cell (a full MSB cascode put X 50 to 150 mV high). Under the width
    floor scaled_down keeps W/L instead, and there X and Y are not held to an MSB cell's.
    """
    table = inputs[kind]
    if table["l_um"] not in curves:
        raise SizingError(f"{kind} length must be among the reference lengths {REFERENCE_LENGTHS_UM}")
    current = numbers["cell_current_ua"] * 1e-6 / table["fingers"]
    width = width_for(curves, table["l_um"], current, overdrive_v)
    msb = device("sg13_hv_nmos", width, table["l_um"], table["fingers"], f"{kind} at {overdrive_v} V")
    parts = {kind: msb}
    if kind == "cascode":
        parts["bias_cascode"] = device(msb["model"], width, table["l_um"], 1, f"bias cascode at {overdrive_v} V")
    for units in numbers["binary_units"]:
        parts[f"lsb{units}_{kind}"] = scaled_down(msb, units, numbers["msb_cell_units"],
                                                  f"lsb{units} {kind} at {overdrive_v} V")
    return parts


def diode_part(inputs, width_um):
    return {"cascode_diode": device("sg13_hv_nmos", width_um, inputs["bias"]["diode_l_um"], 1, "cascode diode")}


def bias_parts(inputs):
    bias = inputs["bias"]
    return {"bias_pmos": device("sg13_hv_pmos", bias["pmos_w_um"], bias["pmos_l_um"], 1, "bias pmos")}


def cell_area(devices, numbers):
    """Gate area of an MSB cell: its unit fingers, the cascode and both switches."""
    def area(name):
        return devices[name]["w_um"] * devices[name]["l_um"]
    return numbers["cell_tiles"] * area("tile") + area("cascode") + 2 * area("switch")


# trim devices and device budget
def trim_ports(code):
    """dac8_msb's TRIM0 to TRIM3 and TRIMN0 to TRIMN3 for a trim code, as nets of the stack decks."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise SizingError(f"trim code {code} is outside 0 to {2 ** TRIM_BITS - 1}")
    bits = [(code >> bit) & 1 for bit in range(TRIM_BITS)]
    return " ".join(["VDD" if bit else "0" for bit in bits] + ["0" if bit else "VDD" for bit in bits])


def trim_finger_um(inputs, curves, step_ua):
    """Width of the one-step finger at the trim diode's overdrive and the trim length."""
    trim = inputs["trim"]
    if trim["length_um"] not in curves:
        raise SizingError(f"trim length must be among the reference lengths {REFERENCE_LENGTHS_UM}")
    width = to_fine_grid(step_ua * 1e-6 / density_at(curves, trim["length_um"], trim["overdrive_v"]))
    check_finger(width, trim["length_um"], f"one-step trim finger for {step_ua:.4g} uA")
    return width


def trim_parts(inputs, finger_w_um, bias_pmos_w_um, push_w_um):
    """Trim sources, diode, switches, the PMOS that feeds the diode and the push."""
    trim, bias = inputs["trim"], inputs["bias"]
    nmos, pmos, length = "sg13_hv_nmos", "sg13_hv_pmos", trim["length_um"]
    parts = {f"trim_source_{steps}": device(nmos, finger_w_um, length, steps, f"{steps}-step trim source")
             for steps in TRIM_STEPS}
    parts["trim_diode"] = device(nmos, finger_w_um, length, TRIM_DIODE_FINGERS, "trim diode")
    parts["trim_switch"] = device(nmos, trim["switch_w_um"], trim["switch_l_um"], 1, "trim switch")
    parts["trim_bias_pmos"] = device(pmos, bias_pmos_w_um, bias["pmos_l_um"], 1, "trim bias pmos")
    parts["trim_push"] = device(pmos, push_w_um, bias["pmos_l_um"], 1, "trim push")
    return parts


def trim_scaled(inputs, curves, step_ua):
    """Trim parts for a step, the PMOS widths scaled from the bias PMOS by their share of the unit."""
    unit_ua, pmos_w = inputs["dac"]["unit_current_ua"], inputs["bias"]["pmos_w_um"]
    return trim_parts(inputs, trim_finger_um(inputs, curves, step_ua),
                      to_fine_grid(pmos_w * TRIM_DIODE_FINGERS * step_ua / unit_ua),
                      to_fine_grid(pmos_w * TRIM_PUSH_STEPS * step_ua / unit_ua))


def trim_projection(inputs, curves):
    """Trim for the overdrive search: a step of a sixteenth of a unit, before the window is sized."""
    return trim_scaled(inputs, curves, inputs["dac"]["unit_current_ua"] / TRIM_DIODE_FINGERS)


def device_budget(numbers):
    """Merged devices of dac8 by part, refused over the budget."""
    cells = numbers["codes"] // numbers["msb_cell_units"]
    thermometer = cells - 1
    binary = len(numbers["binary_units"])
    counts = {
        "bias": BIAS_DEVICES,
        "cells": (cells + binary) * CELL_DEVICES,
        "drivers": (thermometer + binary) * DRIVER_DEVICES,
        "trim": thermometer * TRIM_CELL_DEVICES + TRIM_BIAS_DEVICES,
    }
    counts["without_trim"] = counts["bias"] + counts["cells"] + counts["drivers"]
    counts["total"] = counts["without_trim"] + counts["trim"]
    counts["budget"] = DEVICE_BUDGET
    if counts["total"] > DEVICE_BUDGET:
        raise SizingError(f"dac8 comes to {counts['total']} merged devices with its trim, over the budget of "
                          f"{DEVICE_BUDGET}")
    return counts


# trim window from the fitted mismatch
def instance_mismatch(mismatch, finger_w_um, l_um, fingers, overdrive_v):
    """Relative current sigma of one multi-finger instance.

    The kit draws its width and length spread once per instance, so those terms go with the finger,
    while the area terms go with all fingers.
    """
    area = finger_w_um * fingers * l_um
    beta = math.sqrt((mismatch["a_beta_pct_um"] / 100) ** 2 / area + (mismatch["width_nm"] / 1000 / finger_w_um) ** 2
                     + (mismatch["length_nm"] / 1000 / l_um) ** 2)
    return relations.source_mismatch(beta, mismatch["a_vt_mv_um"] / 1000 / math.sqrt(area), overdrive_v)


def trim_yield(trim, cells):
    """Per-sample and per-cell yields of the calibrated rows, and the sigmas that reach them."""
    probability, samples = trim["all_pass_probability"], trim["samples"]
    if not 0 < probability < 1:
        raise SizingError(f"[trim] all_pass_probability = {probability} is not a yield between 0 and 1")
    if not float(samples).is_integer() or samples < 1:
        raise SizingError(f"[trim] samples = {samples} is not a whole number of samples")
    per_sample = probability ** (1 / samples)
    per_cell = per_sample ** (1 / cells)
    return {"per_sample": per_sample, "per_cell": per_cell,
            "cell_sigmas": NormalDist().inv_cdf(1 - (1 - per_cell) / 2),
            "bias_sigmas": NormalDist().inv_cdf(per_sample)}


def trim_window(inputs, numbers, mismatch, unit, overdrives, finger_w_um, corner_factor):
    """The trim step and range for the cells' error against the reference, refused past the residual.

    unit is the unit finger with its overdrive, overdrives the unit's simulated 2 Id / gm by corner,
    and corner_factor the least step over corners against the step at tt.
    """
    trim, dac = inputs["trim"], inputs["dac"]
    cells = numbers["codes"] // numbers["msb_cell_units"] - 1
    target = trim_yield(trim, cells)
    if not 0 < corner_factor <= 1.5:
        raise SizingError(f"corner factor {corner_factor} of the trim step is not a ratio near 1")

    # cell against the reference, threshold term grown at the lowest overdrive
    if "tt" not in overdrives:
        raise SizingError("the unit's overdrive at tt is missing")
    for corner, value in overdrives.items():
        positive(value, f"unit overdrive at {corner}")
    lowest = min(overdrives, key=lambda corner: (overdrives[corner], corner))
    growth = overdrives["tt"] / overdrives[lowest]
    beta = relations.beta_mismatch(mismatch["a_beta_pct_um"], unit["w_um"], unit["l_um"], mismatch["width_nm"],
                                   mismatch["length_nm"])
    threshold = 2 * mismatch["a_vt_mv_um"] / 1000 / math.sqrt(unit["w_um"] * unit["l_um"]) / unit["overdrive_v"]
    grown = math.hypot(beta, threshold * growth)
    units = numbers["msb_cell_units"]
    difference_lsb = math.sqrt(2 * units) * grown
    offset_lsb = trim["comparator_offset_na"] / 1000 / dac["unit_current_ua"]
    required_lsb = target["cell_sigmas"] * difference_lsb + offset_lsb

    # common scale of a cell's steps: the unit mirror XMR, the trim diode and the cell's own sources
    length, overdrive = trim["length_um"], trim["overdrive_v"]
    sources = math.sqrt(sum((steps * instance_mismatch(mismatch, finger_w_um, length, steps, overdrive)) ** 2
                            for steps in TRIM_STEPS)) / sum(TRIM_STEPS)
    scale = {"unit_mirror": grown,
             "trim_diode": instance_mismatch(mismatch, finger_w_um, length, TRIM_DIODE_FINGERS, overdrive),
             "cell_sources": sources}
    scale_sigma = math.sqrt(sum(value ** 2 for value in scale.values()))

    # The window must cover the required range on both sides of a centre up to centre_steps off, with the
    # step at its tolerance, at the weakest corner and at the trim bias's sigma of the sample yield.
    factor = (1 - target["bias_sigmas"] * scale_sigma) * (1 - trim["step_tolerance"]) * corner_factor
    denominator = TRIM_PUSH_STEPS * factor - trim["centre_steps"]
    if factor <= 0 or denominator <= 0:
        raise SizingError(f"the trim's {TRIM_BITS} bits cannot hold a centre of {trim['centre_steps']} steps at a "
                          f"scale of {factor:.3f}")
    step_lsb = required_lsb / denominator
    residual = trim["calibration_residual_lsb"]
    if step_lsb / 2 + offset_lsb > residual:
        raise SizingError(f"half a trim step ({step_lsb / 2:.4f} LSB) and the comparator offset ({offset_lsb:.4f} LSB) "
                          f"come to {step_lsb / 2 + offset_lsb:.4f} LSB, past the calibration residual of "
                          f"{residual} LSB")

    return {
        "cells": cells,
        "per_sample_yield": round(target["per_sample"], 5),
        "per_cell_yield": round(target["per_cell"], 6),
        "cell_sigmas": round(target["cell_sigmas"], 4),
        "bias_sigmas": round(target["bias_sigmas"], 4),
        "unit_beta_pct": round(beta * 100, 4),
        "unit_threshold_pct": round(threshold * 100, 4),
        "lowest_overdrive": {"corner": lowest, "overdrive_v": round(overdrives[lowest], 4),
                             "tt_overdrive_v": round(overdrives["tt"], 4), "growth": round(growth, 4)},
        "unit_sigma_grown_pct": round(grown * 100, 4),
        "difference_sigma_lsb": round(difference_lsb, 5),
        "comparator_offset_lsb": round(offset_lsb, 5),
        "scale_sigma_pct": {name: round(value * 100, 4) for name, value in scale.items()} | {
            "total": round(scale_sigma * 100, 4)},
        "step_tolerance": trim["step_tolerance"],
        "corner_factor": round(corner_factor, 4),
        "centre_steps": trim["centre_steps"],
        "scale_factor": round(factor, 5),
        "required_lsb": round(required_lsb, 5),
        "step_lsb": round(step_lsb, 5),
        "step_ua": round(step_lsb * dac["unit_current_ua"], 5),
        "half_range_lsb": round(TRIM_PUSH_STEPS * step_lsb, 5),
        "half_step_and_offset_lsb": round(step_lsb / 2 + offset_lsb, 5),
        "calibration_residual_lsb": residual,
    }


# trim devices from simulation
def trim_deck(netlist, numbers, corner_name, corner):
    """dac8_msb at the bottom and the top trim code, OUTP on at mid swing."""
    process, vdd, temp = corner
    mid = numbers["swing_v"] / 2
    lines = [f"* dac8_msb trim window at {corner_name}",
             f".lib cornerMOShv.lib {kits.corner_section(process)}",
             f".temp {temp}",
             f"VDD VDD 0 {vdd}",
             netlist]
    for index, code in enumerate((0, 2 ** TRIM_BITS - 1)):
        lines += [f"IREF{index} VDD IREF{index} {numbers['iref_ua']:g}u",
                  f"X{index} VDD 0 IREF{index} OUTP{index} OUTN{index} VDD 0 {trim_ports(code)} dac8_msb",
                  f"VP{index} VDD OUTP{index} {mid:.4f}",
                  f"VN{index} VDD OUTN{index} {mid:.4f}"]
    lines += [".save " + " ".join(save_name(name) for name, _ in TRIM_PROBES), ".op", ".end", ""]
    return "\n".join(lines)


# Raw-file names of device values: currents as i(...), voltages as v(...), a transconductance bare.
TRIM_PROBES = [("i(vp0)", "bottom_a"), ("i(vp1)", "top_a"),
               ("i(@n.x1.xcell.xmtp.nsg13_hv_pmos[ids])", "push_a"),
               ("i(@n.x1.xcell.xmt1.nsg13_hv_nmos[ids])", "one_step_a"),
               ("i(@n.x1.xbias.xmtd.nsg13_hv_nmos[ids])", "diode_a"),
               ("@n.x1.xbias.xmtd.nsg13_hv_nmos[gm]", "diode_gm"),
               *((f"i(@n.x1.xcell.xm1{tile}.nsg13_hv_nmos[ids])", f"tile_{tile}_a") for tile in "abcd")]


def save_name(name):
    """The .save form of a raw-file name: device values without their v( or i( wrapper."""
    if "@" in name and name[:2] in ("v(", "i(") and name.endswith(")"):
        return name[2:-1]
    return name


def trim_points(netlist, numbers, corners, folder, workers=2):
    """Mean step, push, one-step source and trim diode overdrive of a dac8_msb netlist, by corner."""
    simulated = distinct_corners(corners)
    decks = {name: trim_deck(netlist, numbers, name, corner) for corner, name in simulated.items()}
    runs = spice.run_decks(decks, folder, workers)
    return {corner_name: trim_point(operating_values(runs[simulated[corner]], TRIM_PROBES, corner_name), corner_name)
            for corner_name, corner in corners.items()}


def trim_point(values, corner):
    """Step and push in uA from the currents of one trim run, refused where the window does not open."""
    window = values["top_a"] - values["bottom_a"]
    if window <= 0:
        raise SizingError(f"{corner}: the top trim code carries {window * 1e9:.1f} nA against the bottom code, "
                          f"not more")
    if values["diode_gm"] <= 0:
        raise SizingError(f"{corner}: the trim diode has no transconductance")
    step = window / (2 ** TRIM_BITS - 1)
    return {"step_ua": step * 1e6, "push_ua": abs(values["push_a"]) * 1e6,
            "one_step_ua": values["one_step_a"] * 1e6, "centre_ua": (values["top_a"] + values["bottom_a"]) / 2 * 1e6,
            "tiles_ua": sum(values[f"tile_{tile}_a"] for tile in "abcd") * 1e6,
            "diode_overdrive_v": 2 * values["diode_a"] / values["diode_gm"]}


def size_trim(inputs, curves, devices, numbers, step_ua, folder, workers=2):
    """Trim parts whose simulated mean step at tt is within the tolerance of step_ua, and a push of 7.5 of them.

    The step follows the PMOS that feeds the trim diode and the push its own width, so each round
    scales both by their shortfall.
    """
    tolerance = inputs["trim"]["step_tolerance"]
    parts = trim_scaled(inputs, curves, step_ua)
    finger = parts["trim_source_1"]["finger_w_um"]
    bias_w, push_w = parts["trim_bias_pmos"]["w_um"], parts["trim_push"]["w_um"]
    rounds = []
    for round_index in range(TRIM_ROUNDS):
        parts = trim_parts(inputs, finger, bias_w, push_w)
        netlist = build.netlist("dac8_msb", {"devices": devices | parts, "derived": numbers})
        point = trim_points(netlist, numbers, {"tt": TYPICAL}, Path(folder) / f"round_{round_index}", workers)["tt"]
        rounds.append({"trim_bias_pmos_w_um": bias_w, "trim_push_w_um": push_w,
                       "step_ua": round(point["step_ua"], 5), "push_ua": round(point["push_ua"], 5)})
        step_error = point["step_ua"] / step_ua - 1
        push_error = point["push_ua"] / (TRIM_PUSH_STEPS * point["step_ua"]) - 1
        if abs(step_error) <= tolerance and abs(push_error) <= tolerance:
            return parts, point, rounds
        bias_w = to_fine_grid(bias_w * step_ua / point["step_ua"])
        push_w = to_fine_grid(push_w * TRIM_PUSH_STEPS * step_ua / point["push_ua"])
    raise SizingError(f"the trim step does not come within {tolerance * 100:g} percent of {step_ua:.4g} uA in "
                      f"{TRIM_ROUNDS} rounds: {rounds[-1]}")


TYPICAL = Corner("tt", 3.3, 27)


def corner_factor(points):
    """The least step over corners against the step at tt, with its corner."""
    if "tt" not in points:
        raise SizingError("the trim step at tt is missing")
    corner = min(points, key=lambda name: (points[name]["step_ua"], name))
    return points[corner]["step_ua"] / points["tt"]["step_ua"], corner


def trim_design(inputs, numbers, mismatch, unit, overdrives, curves, devices, corners, folder, workers=2):
    """Window, devices and simulated steps of the trim, the step resized until the corner spread it sets holds."""
    factor, finger = 1.0, trim_finger_um(inputs, curves, inputs["dac"]["unit_current_ua"] / TRIM_DIODE_FINGERS)
    for round_index in range(TRIM_CORNER_ROUNDS):
        window = trim_window(inputs, numbers, mismatch, unit, overdrives, finger, factor)
        finger = trim_finger_um(inputs, curves, window["step_ua"])
        window = trim_window(inputs, numbers, mismatch, unit, overdrives, finger, factor)
        folder_round = Path(folder) / f"window_{round_index}"
        parts, tt, rounds = size_trim(inputs, curves, devices, numbers, window["step_ua"], folder_round / "tt", workers)
        netlist = build.netlist("dac8_msb", {"devices": devices | parts, "derived": numbers})
        points = trim_points(netlist, numbers, corners, folder_round / "corners", workers)
        found, weakest = corner_factor(points)
        if abs(found - factor) <= TRIM_CORNER_SETTLED:
            break
        factor = found
    else:
        raise SizingError(f"the trim step's corner factor does not settle in {TRIM_CORNER_ROUNDS} rounds")
    return {"devices": parts, "record": trim_record(window, points, rounds, weakest, numbers, inputs)}


def trim_record(window, points, rounds, weakest, numbers, inputs):
    """The design file's trim section: the window, the rows' limits and what the simulated steps reach."""
    unit_ua = inputs["dac"]["unit_current_ua"]
    tt, weak = points["tt"], points[weakest]
    step_lsb = window["step_lsb"]
    centre_lsb = window["centre_steps"] * step_lsb
    scale = 1 - window["bias_sigmas"] * window["scale_sigma_pct"]["total"] / 100

    # coverage of the weakest corner's window, with the trim bias at its sigma and the centre at its limit
    reach_lsb = TRIM_PUSH_STEPS * weak["step_ua"] / unit_ua * scale - centre_lsb - window["comparator_offset_lsb"]
    sigmas = reach_lsb / window["difference_sigma_lsb"]
    per_sample = (2 * NormalDist().cdf(sigmas) - 1) ** window["cells"]
    return {
        "bits": TRIM_BITS,
        "push_steps": TRIM_PUSH_STEPS,
        "window": window,
        "rows": {"half_range_min_lsb": round(window["required_lsb"] + centre_lsb, 4),
                 "centre_max_lsb": round(centre_lsb, 4),
                 "dnl_step_bounds": [-1, 1]},
        "coverage": {"weakest_corner": weakest, "reach_lsb": round(reach_lsb, 5),
                     "difference_sigmas": round(sigmas, 3), "per_sample_yield": round(per_sample, 5)},
        "simulated": {
            "rounds_at_tt": rounds,
            "by_corner": {corner: {"step_ua": round(point["step_ua"], 5),
                                   "half_range_lsb": round(TRIM_PUSH_STEPS * point["step_ua"] / unit_ua, 5),
                                   "push_steps": round(point["push_ua"] / point["step_ua"], 4),
                                   "diode_overdrive_v": round(point["diode_overdrive_v"], 4)}
                          for corner, point in points.items()},
            "centre_tt_lsb": round(tt["centre_ua"] / unit_ua - numbers["msb_cell_units"], 5),
            "centre_tt_tiles_lsb": round((tt["centre_ua"] - tt["tiles_ua"]) / unit_ua, 5),
        },
        "devices_per_cell": TRIM_CELL_DEVICES,
        "bias_devices": TRIM_BIAS_DEVICES,
    }


# overdrive search
MARGIN_DEVICES = {"m1_margin_v": "M1", "m2_margin_v": "M2", "switch_margin_v": "switch"}


def worst_margin(table):
    """The least margin over corners and devices, as (value, corner, device)."""
    short_margins(table)
    return min(((row[key], corner, MARGIN_DEVICES[key]) for corner, row in table.items() for key in MARGIN_DEVICES),
               key=lambda entry: entry[0])


class Tables:
    """Each device's operating points over its overdrives, and the margins they predict.

    Y is set by the switch alone, whose gate sits at VDD, and X by the diode and the cascode, so a
    candidate's margins come from the runs that varied its own devices. X and the cascode's saturation
    voltage are taken linearly in VBC between the anchor diodes of the cascode's runs. The unit moves X
    too, through the current that XMR feeds the diode, so X takes the shift that each unit gave in its run.
    """

    def __init__(self, values, corners, points):
        self.values = values
        self.corners = list(corners)

        def array(kind, key):
            return np.array([[points[kind, value][corner][key] for corner in self.corners]
                             for value in values[kind]])

        self.m1_vdss = array("unit", "m1_vdss_v")
        self.y = array("switch", "y_v")
        self.out = array("switch", "out_v")
        self.switch_vdss = array("switch", "switch_vdss_v")
        self.vbc = array("diode", "vbc_v")

        shape = (len(values["cascode"]), len(values["diode"]), len(self.corners))
        self.x, self.m2_vdss = np.empty(shape), np.empty(shape)
        for i, cascode in enumerate(values["cascode"]):
            for k, corner in enumerate(self.corners):
                anchors = sorted((points["cascode", (cascode, width)][corner] for width in values["anchor"]),
                                 key=lambda point: point["vbc_v"])
                vbc = [point["vbc_v"] for point in anchors]
                if np.any(np.diff(vbc) <= 0):
                    raise SizingError(f"{corner}: the anchor diodes of the cascode at {cascode} V give no rising VBC")
                self.x[i, :, k] = np.interp(self.vbc[:, k], vbc, [point["x_v"] for point in anchors])
                self.m2_vdss[i, :, k] = np.interp(self.vbc[:, k], vbc, [point["m2_vdss_v"] for point in anchors])
        reference = points["cascode", (values["cascode"][0], values["anchor"][1])]
        self.x_shift = array("unit", "x_v") - np.array([reference[corner]["x_v"] for corner in self.corners])

    def index(self, kind, value):
        return self.values[kind].index(value)

    def margins(self, unit_v, cascode_v, switch_v, diode_w):
        """Predicted margins of one candidate, by corner."""
        u, c, s, d = (self.index("unit", unit_v), self.index("cascode", cascode_v), self.index("switch", switch_v),
                      self.index("diode", diode_w))
        x = self.x[c, d] + self.x_shift[u]
        return {corner: {"m1_margin_v": float(x[k] - self.m1_vdss[u, k]),
                         "m2_margin_v": float(self.y[s, k] - x[k] - self.m2_vdss[c, d, k]),
                         "switch_margin_v": float(self.out[s, k] - self.y[s, k] - self.switch_vdss[s, k])}
                for k, corner in enumerate(self.corners)}

    def best_diodes(self):
        """For every unit, cascode and switch overdrive, the diode with the greatest worst margin, and that margin."""
        # axes: unit, cascode, switch, diode, corner
        x = self.x[None, :, None, :, :] + self.x_shift[:, None, None, None, :]
        m1 = x - self.m1_vdss[:, None, None, None, :]
        m2 = self.y[None, None, :, None, :] - x - self.m2_vdss[None, :, None, :, :]
        m3 = (self.out - self.y - self.switch_vdss)[None, None, :, None, :]
        worst = np.minimum(np.minimum(m1, m2), m3).min(axis=4)
        best = worst.argmax(axis=3)
        return best, np.take_along_axis(worst, best[..., None], axis=3)[..., 0]


def pick(candidates, limit=SATURATION_MARGIN_V):
    """The candidate of least area whose simulated worst margin is at least the limit, or None."""
    passed = [candidate for candidate in candidates if candidate["simulated"][0] >= limit]
    return min(passed, key=lambda candidate: (candidate["area_um2"], candidate["key"])) if passed else None


def describe(worst):
    value, corner, name = worst
    return f"{name} {value:.3f} V at {corner}"


class Parts:
    """Devices of every overdrive on the grid, and the refusals of those outside the model."""

    def __init__(self, inputs, numbers, curves, mismatch, sigma):
        grid = search_grid(inputs)
        current = inputs["dac"]["unit_current_ua"] * 1e-6
        self.units, self.parts, self.refused = {}, {"unit": {}, "cascode": {}, "switch": {}}, []
        for value in grid["unit"]:
            try:
                self.units[value] = unit_at(curves, mismatch, sigma, current, value)
                self.parts["unit"][value] = unit_parts(self.units[value], numbers)
            except SizingError as error:
                self.refused.append({"overdrive": "unit", "value_v": value, "reason": str(error)})
        for kind in ("cascode", "switch"):
            for value in grid[kind]:
                try:
                    self.parts[kind][value] = steering_parts(kind, inputs, numbers, curves, value)
                except SizingError as error:
                    self.refused.append({"overdrive": kind, "value_v": value, "reason": str(error)})
        for kind in self.parts:
            if not self.parts[kind]:
                raise SizingError(f"no {kind} overdrive between {grid[kind][0]} V and {grid[kind][-1]} V stays "
                                  f"inside the model")
        self.grid = grid
        self.diodes = {width: diode_part(inputs, width) for width in DIODE_WIDTHS_UM}
        self.bias = bias_parts(inputs)
        self.trim = trim_projection(inputs, curves)

    def devices(self, unit_v, cascode_v, switch_v, diode_w):
        return (self.parts["unit"][unit_v] | self.parts["cascode"][cascode_v] | self.parts["switch"][switch_v]
                | self.diodes[diode_w] | self.bias | self.trim)


def search_tables(parts, numbers, corners, folder, workers):
    """Runs of each device over its overdrives, the others held at reference sizes."""
    values = {kind: list(parts.parts[kind]) for kind in ("unit", "cascode", "switch")}
    values["diode"] = list(DIODE_WIDTHS_UM)
    values["anchor"] = list(ANCHOR_DIODES_UM)
    reference = {kind: values[kind][0] for kind in ("unit", "cascode", "switch")}
    diode = ANCHOR_DIODES_UM[1]

    circuits, keys = [], []
    for value in values["unit"]:
        circuits.append(parts.devices(value, reference["cascode"], reference["switch"], diode))
        keys.append(("unit", value))
    for value in values["switch"]:
        circuits.append(parts.devices(reference["unit"], reference["cascode"], value, diode))
        keys.append(("switch", value))
    for width in values["diode"]:
        circuits.append(parts.devices(reference["unit"], reference["cascode"], reference["switch"], width))
        keys.append(("diode", width))
    for value in values["cascode"]:
        for width in values["anchor"]:
            circuits.append(parts.devices(reference["unit"], value, reference["switch"], width))
            keys.append(("cascode", (value, width)))

    points = stack_points(circuits, numbers, corners, folder, workers)
    return Tables(values, corners, dict(zip(keys, points)))


def search(inputs, numbers, corners, curves, mismatch, sigma, folder, workers=2):
    """The unit, cascode and switch overdrives and the cascode diode of least cell area that keep every margin.

    Tables of each device over its overdrives predict every candidate's margins with its best diode.
    Candidates then run whole in order of area, from the least, and the first that keeps 100 mV on every
    device at every corner is the answer. Every candidate of less area is outside the model, short in
    the tables by more than the guard, or short in its own run.
    """
    parts = Parts(inputs, numbers, curves, mismatch, sigma)
    tables = search_tables(parts, numbers, corners, Path(folder) / "tables", workers)

    best, predicted = tables.best_diodes()
    candidates = []
    for (u, c, w), diode in np.ndenumerate(best):
        key = (tables.values["unit"][u], tables.values["cascode"][c], tables.values["switch"][w])
        width = tables.values["diode"][diode]
        devices = parts.devices(*key, width)
        candidates.append({"key": key, "diode_w_um": width, "area_um2": cell_area(devices, numbers),
                           "predicted_v": float(predicted[u, c, w]), "devices": devices})
    candidates.sort(key=lambda candidate: (candidate["area_um2"], candidate["key"]))
    hopeful = [candidate for candidate in candidates
               if candidate["predicted_v"] >= SATURATION_MARGIN_V - PREDICTION_GUARD_V]

    # whole runs in order of area
    chosen, simulated = None, []
    for start in range(0, len(hopeful), VERIFY_BATCH):
        batch = hopeful[start:start + VERIFY_BATCH]
        simulate(batch, numbers, corners, Path(folder) / f"verify_{start // VERIFY_BATCH}", workers)
        simulated += batch
        chosen = pick(batch)
        if chosen:
            break
    if chosen is None:
        raise SizingError(f"no candidate of the {len(candidates)} keeps {SATURATION_MARGIN_V * 1000:.0f} mV "
                          f"of saturation margin on every device at every corner")

    # what stops each overdrive one step higher
    def predicted_worst(candidate):
        return worst_margin(tables.margins(*candidate["key"], candidate["diode_w_um"]))

    steps = []
    for index, kind in enumerate(("unit", "cascode", "switch")):
        values = parts.grid[kind]
        position = values.index(chosen["key"][index])
        if position + 1 == len(values):
            steps.append({"overdrive": kind, "tried_v": None, "bound": "range", "found": "top of the search range"})
            continue
        key = list(chosen["key"])
        key[index] = values[position + 1]
        refusal = next((entry for entry in parts.refused
                        if entry["overdrive"] == kind and entry["value_v"] == key[index]), None)
        if refusal:
            steps.append({"overdrive": kind, "tried_v": key[index], "bound": "model", "found": refusal["reason"]})
            continue
        step = next(candidate for candidate in candidates if candidate["key"] == tuple(key))
        if "simulated" not in step:
            simulate([step], numbers, corners, Path(folder) / f"step_{kind}", workers)
        entry = {"overdrive": kind, "tried_v": key[index], "diode_w_um": step["diode_w_um"],
                 "cell_area_um2": round(step["area_um2"], 3), "predicted": describe(predicted_worst(step)),
                 "simulated": describe(step["simulated"])}
        if step["simulated"][0] < SATURATION_MARGIN_V:
            entry |= {"bound": "headroom", "found": f"{describe(step['simulated'])}, under "
                                                    f"{SATURATION_MARGIN_V * 1000:.0f} mV"}
        else:
            entry |= {"bound": "area", "found": f"keeps its margins but needs {step['area_um2']:.3f} um2 "
                                                f"against {chosen['area_um2']:.3f}"}
        steps.append(entry)

    record = {
        "objective": "least gate area of an MSB cell (its 16 unit fingers, the cascode and both switches)",
        "margin_v": SATURATION_MARGIN_V,
        "step_v": SEARCH_STEP_V,
        "overdrives_v": parts.grid,
        "diode_l_um": inputs["bias"]["diode_l_um"],
        "diode_widths_um": list(DIODE_WIDTHS_UM),
        "prediction_guard_v": PREDICTION_GUARD_V,
        "corners": list(corners),
        "candidates": len(candidates),
        "outside_model": parts.refused,
        "short_in_tables": len(candidates) - len(hopeful),
        "simulated": len(simulated),
        "chosen": {
            "unit_v": chosen["key"][0], "cascode_v": chosen["key"][1], "switch_v": chosen["key"][2],
            "diode_w_um": chosen["diode_w_um"], "cell_area_um2": round(chosen["area_um2"], 3),
            "predicted": describe(predicted_worst(chosen)), "worst": describe(chosen["simulated"]),
        },
        "one_step_higher": steps,
    }
    return chosen, parts, record


def simulate(candidates, numbers, corners, folder, workers):
    for candidate, point in zip(candidates, stack_points([c["devices"] for c in candidates], numbers, corners,
                                                         folder, workers)):
        candidate["point"] = point
        candidate["margins"] = {corner: margins_of(values) for corner, values in point.items()}
        candidate["simulated"] = worst_margin(candidate["margins"])


# sizes
def size(inputs, corners, folder, workers=2):
    numbers = derive(inputs, corners)
    dac = inputs["dac"]
    mismatch = fitted_mismatch(inputs)
    target = unit_sigma_target(inputs)
    curves = overdrive_curves(Path(folder) / "reference")
    budget = device_budget(numbers)

    chosen, parts, record = search(inputs, numbers, corners, curves, mismatch, target["brute_force_sigma_pct"] / 100,
                                   Path(folder) / "search", workers)
    unit_v, cascode_v, switch_v = chosen["key"]
    unit = parts.units[unit_v]

    # trim on the chosen cell, then the headroom of the whole cell with it
    overdrives = {corner: values["m1_overdrive_v"] for corner, values in chosen["point"].items()}
    trim = trim_design(inputs, numbers, mismatch, unit | {"overdrive_v": unit_v}, overdrives, curves,
                       chosen["devices"], corners, Path(folder) / "trim", workers)
    devices = chosen["devices"] | trim["devices"]
    point = stack_points([devices], numbers, corners, Path(folder) / "headroom", workers)[0]
    devices |= driver_devices(inputs["driver"])
    devices = {name: devices[name] for name in DEVICE_ORDER if name in devices} | devices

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
            "overdrive_v": unit_v,
            "area_um2": round(unit["w_um"] * unit["l_um"], 3),
            "sigma_pct": round(unit["sigma"] * 100, 3),
            "set_by": unit["set_by"],
            "brute_force_yield": round(montecarlo.inl_yield(
                unit["sigma"], dac["thermometer_bits"], dac["binary_bits"], inputs["yield"]["inl_limit_lsb"],
                samples=inputs["yield"]["brute_force_samples"], seed=inputs["yield"]["seed"]), 5),
            "bosch_yield": round(relations.bosch_yield(dac["thermometer_bits"] + dac["binary_bits"], unit["sigma"]), 5),
            "targets": target["row"],
        },
        "cascode": {"overdrive_v": cascode_v, "targets": "no yield, sized with the switch for headroom"},
        "switch": {"overdrive_v": switch_v, "targets": "no yield, sized with the cascode for headroom"},
        "search": record,
        "trim": trim["record"],
        "device_budget": budget,
        "devices": devices,
        "operating_points": operating_points(point),
    }


DEVICE_ORDER = ("unit", "tile", "cascode", "bias_cascode", "switch", "bias_pmos", "cascode_diode", "trim_source_1",
                "trim_source_2", "trim_source_4", "trim_source_8", "trim_diode", "trim_switch", "trim_bias_pmos",
                "trim_push")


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
STACK_PROBES = {"m1": "xm1a", "m2": "xm2", "switch": "xsp"}
# The stacks run at the top trim code, where M2 and the switch carry the most current and X sits lowest.
STACK_TRIM_CODE = 2 ** TRIM_BITS - 1
CELL_NAMES = re.compile(r"\b(dac8_msb|dac8_bias|dac8_cell)\b")


def stack_deck(netlists, numbers, name, corner):
    """One operating point of several dac8_msb at full scale and the top trim code, OUTP at its lowest level and on."""
    process, vdd, temp = corner
    lines = [f"* dac8_msb stacks at {name}",
             f".lib cornerMOShv.lib {kits.corner_section(process)}",
             f".temp {temp}",
             f"VDD VDD 0 {vdd}"]
    saves = []
    for index, netlist in enumerate(netlists):
        lines.append(CELL_NAMES.sub(lambda match: f"{match.group(1)}_{index}", netlist))
        lines += [f"IREF{index} VDD IREF{index} {numbers['iref_ua']:g}u",
                  f"X{index} VDD 0 IREF{index} OUTP{index} OUTN{index} VDD 0 {trim_ports(STACK_TRIM_CODE)} "
                  f"dac8_msb_{index}",
                  f"VP{index} VDD OUTP{index} {numbers['swing_v']:.4f}",
                  f"VN{index} VDD OUTN{index} 0"]
        saves += [name for name, _ in stack_names(index)]
    lines += [".save " + " ".join(save_name(name) for name in saves), ".op", ".end", ""]
    return "\n".join(lines)


def stack_names(index):
    """Raw-file names of one stack and the keys they are read into."""
    cell = f"x{index}.xcell"
    names = [(f"v(outp{index})", "out_v"), (f"v({cell}.x)", "x_v"), (f"v({cell}.y)", "y_v"),
             (f"v(x{index}.vbc)", "vbc_v"), (f"v(iref{index})", "vbn_v"), (f"i(vp{index})", "outp_a")]
    names += [(f"v(@n.{cell}.{probe}.nsg13_hv_nmos[vdss])", f"{device}_vdss_v")
              for device, probe in STACK_PROBES.items()]
    names += [(f"i(@n.{cell}.xm1a.nsg13_hv_nmos[ids])", "m1_ids"), (f"@n.{cell}.xm1a.nsg13_hv_nmos[gm]", "m1_gm")]
    return names


def stack_points(circuits, numbers, corners, folder, workers=2):
    """Node voltages and saturation voltages of each circuit's stack, by corner."""
    netlists = [build.netlist("dac8_msb", {"devices": devices, "derived": numbers}) for devices in circuits]
    for devices in circuits:
        models = {devices[kind]["model"] for kind in ("tile", "cascode", "switch")}
        if models != {"sg13_hv_nmos"}:
            raise SizingError(f"the stack probes read sg13_hv_nmos, and the stack holds {', '.join(sorted(models))}")
    simulated = distinct_corners(corners)
    chunks = range(0, len(netlists), DECK_CIRCUITS)
    decks = {}
    for corner, corner_name in simulated.items():
        for start in chunks:
            decks[f"{corner_name}_{start // DECK_CIRCUITS}"] = stack_deck(
                netlists[start:start + DECK_CIRCUITS], numbers, corner_name, corner)
    runs = spice.run_decks(decks, folder, workers)

    points = [{} for _ in circuits]
    for corner_name, corner in corners.items():
        for start in chunks:
            run = runs[f"{simulated[corner]}_{start // DECK_CIRCUITS}"]
            for index in range(min(DECK_CIRCUITS, len(circuits) - start)):
                point = operating_values(run, stack_names(index), corner_name)
                # The cell carries its trim as well, so the unit current is read from a tile.
                del point["outp_a"]
                point["unit_ua"] = point["m1_ids"] / numbers["tile_units"] * 1e6
                point["m1_overdrive_v"] = 2 * point.pop("m1_ids") / point.pop("m1_gm")
                points[start + index][corner_name] = point
    return points


def distinct_corners(corners):
    """The first corner name of each distinct transistor corner.

    A crossing that changes only the passives has the transistors of a sign-off corner, so it runs once.
    """
    simulated = {}
    for corner_name, corner in corners.items():
        simulated.setdefault(corner, corner_name)
    return simulated


def operating_values(run, names, corner_name):
    """Values of one operating point by key, from (raw-file name, key) pairs, refused where not finite."""
    traces = run.traces(*(name for name, _ in names))
    values = {}
    for name, key in names:
        value = float(traces[name][0])
        if not math.isfinite(value):
            raise SizingError(f"{corner_name}: {name} is not a finite number")
        values[key] = value
    return values


def margins_of(point):
    """Drain-source voltage above the model's saturation voltage, for M1, M2 and the OUTP switch."""
    return {
        "m1_margin_v": point["x_v"] - point["m1_vdss_v"],
        "m2_margin_v": point["y_v"] - point["x_v"] - point["m2_vdss_v"],
        "switch_margin_v": point["out_v"] - point["y_v"] - point["switch_vdss_v"],
    }


def operating_points(point):
    """The design file's table of one stack run, refused with any margin under 100 mV."""
    table = {}
    for corner, values in point.items():
        table[corner] = {
            "x_v": round(values["x_v"], 3), "y_v": round(values["y_v"], 3), "vbc_v": round(values["vbc_v"], 3),
            "vbn_v": round(values["vbn_v"], 3), "unit_ua": round(values["unit_ua"], 4),
            **{key: round(value, 3) for key, value in margins_of(values).items()},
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
