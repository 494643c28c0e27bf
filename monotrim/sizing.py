"""Resolution, segmentation and yield target to unit, cascode, switch and bias sizes."""

import json
import math
import tomllib
from pathlib import Path

import numpy as np

from monotrim import build, montecarlo, relations, spice
from monotrim import kit as kits

# Model range of sg13_hv_nmos, per finger (cornerMOShv.lib header)
L_RANGE_UM = (0.45, 10.0)
W_RANGE_UM = (0.3, 10.0)
GRID_UM = 0.05

CORNERS = {
    "tt": ("tt", 3.3, 27),
    "ss_hot": ("ss", 3.0, 125),
    "ff_cold": ("ff", 3.6, -40),
    "sf": ("sf", 3.3, 27),
    "fs": ("fs", 3.3, 27),
}
SATURATION_MARGIN_V = 0.1
REFERENCE_LENGTHS_UM = (0.5, 1, 1.5, 2, 3, 4, 6, 8, 10)

INPUT_KEYS = {
    "dac": ("name", "thermometer_bits", "binary_bits", "unit_current_ua", "load_ohm", "vdd"),
    "yield": ("samples", "all_pass_probability", "inl_limit_lsb", "brute_force_samples", "seed"),
    "unit": ("overdrive_v",),
    "cascode": ("overdrive_v", "l_um", "fingers"),
    "switch": ("overdrive_v", "l_um", "fingers"),
    "bias": ("pmos_w_um", "pmos_l_um", "diode_w_um", "diode_l_um"),
}


class SizingError(ValueError):
    pass


# inputs
def read_inputs(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing input not found: {path}")
    try:
        inputs = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    for table, keys in INPUT_KEYS.items():
        if not isinstance(inputs.get(table), dict):
            raise SizingError(f"{path}: table [{table}] is missing")
        for key in keys:
            if key not in inputs[table]:
                raise SizingError(f"{path}: [{table}] has no {key}")
            value = inputs[table][key]
            if key != "name" and (isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0):
                raise SizingError(f"{path}: [{table}] {key} = {value!r} is not a positive number")
    return inputs


def check_finger(w_um, l_um, what):
    """Refuse a finger outside the range where sg13_hv_nmos is modelled."""
    if not L_RANGE_UM[0] <= l_um <= L_RANGE_UM[1]:
        raise SizingError(f"{what}: L = {l_um} um is outside the model range {L_RANGE_UM[0]} to {L_RANGE_UM[1]} um")
    if not W_RANGE_UM[0] <= w_um <= W_RANGE_UM[1]:
        raise SizingError(f"{what}: W = {w_um} um per finger is outside the model range {W_RANGE_UM[0]} to {W_RANGE_UM[1]} um")


def up_to_grid(value):
    return round(math.ceil(value / GRID_UM - 1e-9) * GRID_UM, 2)


def device(model, finger_w_um, l_um, fingers, what):
    check_finger(finger_w_um, l_um, what)
    return {"model": model, "w_um": round(finger_w_um * fingers, 2), "l_um": l_um, "ng": fingers,
            "finger_w_um": finger_w_um}


# mismatch
def kit_mismatch(kit=None):
    """Single-device coefficients of sg13_hv_nmos as the kit states them."""
    parameters = kits.mismatch_parameters(kit)
    try:
        return {
            "a_vt_mv_um": parameters["sg13g2_hv_nmos_delvto_mm"] * 1000,
            "a_beta_pct_um": parameters["sg13g2_hv_nmos_factuo_mm"] * 100,
            "kind": "single-device",
            "source": "kit statistics, sg13g2_moshv_mismatch.lib",
        }
    except KeyError as error:
        raise SizingError(f"the kit's mismatch file has no {error.args[0]}") from None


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
    curves = {}
    for index, length in enumerate(lengths_um):
        current = -traces[f"i(vd{index})"]
        gm = np.gradient(current, traces["v(g)"])
        # Weak inversion flattens 2 Id / gm near 2 n UT, so only strong inversion is kept.
        keep = (current > 1e-8) & (gm > 0)
        keep[keep] = 2 * current[keep] / gm[keep] > 0.12
        overdrive = 2 * current[keep] / gm[keep]
        if keep.sum() < 10 or np.any(np.diff(overdrive) <= 0):
            raise SizingError(f"overdrive of the {length} um reference finger is not monotonic")
        curves[length] = (overdrive, current[keep])
    return curves


def density_at(curves, length_um, overdrive_v):
    overdrive, current = curves[length_um]
    if not overdrive[0] <= overdrive_v <= overdrive[-1]:
        raise SizingError(f"overdrive {overdrive_v} V is outside the simulated range at L = {length_um} um")
    return float(np.exp(np.interp(overdrive_v, overdrive, np.log(current))))


def unit_geometry(curves, area_um2, current_a, overdrive_v):
    """Finger W and L with the given area that carry the current at the overdrive."""
    lengths = np.array(sorted(curves))
    areas = np.array([current_a / density_at(curves, length, overdrive_v) * length for length in lengths])
    if not areas[0] <= area_um2 <= areas[-1]:
        raise SizingError(f"a unit of {area_um2:.2f} um2 at {overdrive_v} V needs L outside "
                          f"{lengths[0]} to {lengths[-1]} um")
    length = float(np.exp(np.interp(np.log(area_um2), np.log(areas), np.log(lengths))))
    return up_to_grid(area_um2 / length), up_to_grid(length)


def width_for(curves, length_um, current_a, overdrive_v):
    return up_to_grid(current_a / density_at(curves, length_um, overdrive_v))


# sizes
def size(inputs, folder, kit=None):
    dac = inputs["dac"]
    unit_current = dac["unit_current_ua"] * 1e-6
    tile_current = 4 * unit_current
    cell_current = 4 * tile_current
    mismatch = kit_mismatch(kit)
    target = unit_sigma_target(inputs)
    curves = overdrive_curves(Path(folder) / "reference")

    # unit source
    overdrive = inputs["unit"]["overdrive_v"]
    area = relations.area_for_mismatch(target["brute_force_sigma_pct"] / 100, mismatch["a_vt_mv_um"],
                                       mismatch["a_beta_pct_um"], overdrive)
    unit_w, unit_l = unit_geometry(curves, area, unit_current, overdrive)
    unit_sigma = relations.current_mismatch(mismatch["a_vt_mv_um"], mismatch["a_beta_pct_um"],
                                            unit_w * unit_l, overdrive)

    # cascodes and switches
    cascode, switch, bias = inputs["cascode"], inputs["switch"], inputs["bias"]
    if cascode["fingers"] != cell_current / tile_current:
        raise SizingError("the bias cascode is one finger of the cell cascode, so the cascode needs 4 fingers")
    if cascode["l_um"] not in curves or switch["l_um"] not in curves:
        raise SizingError(f"cascode and switch lengths must be among the reference lengths {REFERENCE_LENGTHS_UM}")
    cascode_w = width_for(curves, cascode["l_um"], cell_current / cascode["fingers"], cascode["overdrive_v"])
    switch_w = width_for(curves, switch["l_um"], cell_current / switch["fingers"], switch["overdrive_v"])

    nmos, pmos = "sg13_hv_nmos", "sg13_hv_pmos"
    devices = {
        "unit": device(nmos, unit_w, unit_l, 1, "unit"),
        "tile": device(nmos, unit_w, unit_l, 4, "tile"),
        "cascode": device(nmos, cascode_w, cascode["l_um"], cascode["fingers"], "cascode"),
        "bias_cascode": device(nmos, cascode_w, cascode["l_um"], 1, "bias cascode"),
        "switch": device(nmos, switch_w, switch["l_um"], switch["fingers"], "switch"),
        "bias_pmos": device(pmos, bias["pmos_w_um"], bias["pmos_l_um"], 1, "bias pmos"),
        "cascode_diode": device(nmos, bias["diode_w_um"], bias["diode_l_um"], 1, "cascode diode"),
    }

    return {
        "generated_by": "monotrim size design/dac8.in.toml (make size)",
        "block": dac["name"],
        "kit": kits.KIT_NAME,
        "dac": dac,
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


# headroom over corners
def saturation_probes(design):
    """The model's saturation voltage of M1, M2 and the OUTP switch, by device kind."""
    return {kind: f"@n.xdut.x{name}.n{design['devices'][kind]['model']}[vdss]"
            for name, kind in (("m1a", "tile"), ("m2", "cascode"), ("sp", "switch"))}


def headroom_deck(design, corner):
    process, vdd, temp = CORNERS[corner]
    netlist = build.netlist("dac8_msb", design["devices"])
    swing = design["dac"]["load_ohm"] * 255 * design["dac"]["unit_current_ua"] * 1e-6
    probes = " ".join(saturation_probes(design).values())
    return "\n".join([
        f"* headroom of dac8_msb at {corner}",
        f".lib cornerMOShv.lib {kits.corner_section(process)}",
        f".temp {temp}",
        netlist,
        f"VDD VDD 0 {vdd}",
        "IREF VDD IREF 16u",
        "Xdut VDD 0 IREF OUTP OUTN CAL VDD 0 0 dac8_msb",
        f"VP VDD OUTP {swing:.4f}",
        "VN VDD OUTN 0",
        "VC VDD CAL 0",
        f".save v(outp) v(xdut.x) v(xdut.y) v(xdut.vbc) v(iref) i(vp) {probes}",
        ".op",
        ".end",
        "",
    ])


def headroom(design, folder, workers=2):
    """Saturation margins of M1, M2 and the output switch at the lowest output level, every corner."""
    runs = spice.run_decks({corner: headroom_deck(design, corner) for corner in CORNERS}, folder, workers)
    table = {}
    for corner, run in runs.items():
        names = ["v(outp)", "v(xdut.x)", "v(xdut.y)", "v(xdut.vbc)", "v(iref)", "i(vp)"]
        vdss = {kind: f"v({probe})" for kind, probe in saturation_probes(design).items()}
        values = {name: float(wave[0]) for name, wave in run.traces(*names, *vdss.values()).items()}
        x, y, out = values["v(xdut.x)"], values["v(xdut.y)"], values["v(outp)"]
        table[corner] = {
            "x_v": round(x, 3), "y_v": round(y, 3), "vbc_v": round(values["v(xdut.vbc)"], 3),
            "vbn_v": round(values["v(iref)"], 3),
            "unit_ua": round(values["i(vp)"] / 16 * 1e6, 4),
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
        short += [f"{corner} {key} {value} V" for key, value in margins.items() if value < limit]
    return short


def write(design, path):
    Path(path).write_text(json.dumps(design, indent=2) + "\n")
