"""Matching of sg13_hv_nmos fitted from single-device Monte Carlo, and the current-source check."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from monotrim import files, relations, spice
from monotrim import kit as kits
from monotrim.kit import L_RANGE_UM, W_RANGE_UM

# Our release 1 tolerances, each a fraction of the reference: the fitted A_VT and A_beta
# against the kit's figures, and each current-source relation against its own Monte Carlo
KIT_TOLERANCE = 0.10
RELATION_TOLERANCE = 0.10

GATED_COEFFICIENTS = ("a_vt_mv_um", "a_beta_pct_um")
CONFIDENCE = 0.95
GATE_STEP_PROBE_V = 0.001
SIGNIFICANT = 6

VT_METHOD = ("maximum-slope linear extrapolation of Id(Vgs) at Vds = drain_v: "
             "VT = Vgs(gm max) - Id / gm max - Vds / 2")
BETA_METHOD = "current factor beta = gm max / Vds at the same point"


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Geometry:
    name: str
    w_um: float
    l_um: float
    ng: int = 1
    m: int = 1

    @property
    def area_um2(self):
        return self.w_um * self.l_um * self.m


# inputs
def number(table, key, where, positive=True):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{where}: {key} = {value!r} is not a number")
    if positive and value <= 0:
        raise FitError(f"{where}: {key} = {value!r} is not positive")
    return value


def check_geometry(geometry):
    finger = geometry.w_um / geometry.ng
    if not W_RANGE_UM[0] <= finger <= W_RANGE_UM[1]:
        raise FitError(f"geometry {geometry.name}: W {finger} um per finger is outside the model's "
                       f"{W_RANGE_UM[0]} to {W_RANGE_UM[1]} um")
    if not L_RANGE_UM[0] <= geometry.l_um <= L_RANGE_UM[1]:
        raise FitError(f"geometry {geometry.name}: L {geometry.l_um} um is outside the model's "
                       f"{L_RANGE_UM[0]} to {L_RANGE_UM[1]} um")
    if geometry.ng < 1 or geometry.m < 1:
        raise FitError(f"geometry {geometry.name}: ng and m must be at least 1")
    return geometry


def read_inputs(path):
    inputs = files.read_toml(path, "fit input", FitError)

    for table in ("run", "measure", "source", "degeneration"):
        if not isinstance(inputs.get(table), dict):
            raise FitError(f"{path}: table [{table}] is missing")
    run, measure = inputs["run"], inputs["measure"]
    for key in ("temp_c",):
        number(run, key, f"{path} [run]", positive=False)
    for key in ("devices_per_deck", "short_seeds"):
        if not isinstance(run.get(key), int) or run[key] < 1:
            raise FitError(f"{path}: [run] {key} = {run.get(key)!r} is not a positive whole number")
    seeds = run.get("seeds")
    if (not isinstance(seeds, list) or not seeds or len(set(seeds)) != len(seeds)
            or not all(isinstance(seed, int) and seed > 0 for seed in seeds)):
        raise FitError(f"{path}: [run] seeds must be a list of distinct positive whole numbers")
    if run["short_seeds"] > len(seeds):
        raise FitError(f"{path}: [run] short_seeds = {run['short_seeds']} is more than the {len(seeds)} seeds")
    if run.get("model") != "sg13_hv_nmos":
        raise FitError(f"{path}: [run] model = {run.get('model')!r}, the fit is built for sg13_hv_nmos")
    kits.corner_section(run.get("process", ""), mismatch=True)

    for key in ("drain_v", "gate_start_v", "gate_stop_v", "gate_step_v"):
        number(measure, key, f"{path} [measure]")
    if measure["gate_stop_v"] <= measure["gate_start_v"] + 10 * measure["gate_step_v"]:
        raise FitError(f"{path}: [measure] the gate sweep holds fewer than 10 steps")

    geometries = []
    for index, entry in enumerate(inputs.get("geometry", [])):
        where = f"{path} [[geometry]] {index + 1}"
        name = entry.get("name")
        if not isinstance(name, str) or not name.isidentifier():
            raise FitError(f"{where}: name {name!r} is not a plain word")
        ng, m = entry.get("ng", 1), entry.get("m", 1)
        if not isinstance(ng, int) or not isinstance(m, int):
            raise FitError(f"{where}: ng and m must be whole numbers")
        geometries.append(check_geometry(Geometry(name, number(entry, "w_um", where), number(entry, "l_um", where),
                                                  ng, m)))
    if len({geometry.name for geometry in geometries}) != len(geometries):
        raise FitError(f"{path}: geometry names repeat")
    if len({round(geometry.area_um2, 6) for geometry in geometries}) < 3:
        raise FitError(f"{path}: the fit needs at least three different gate areas")
    inputs["geometries"] = geometries

    source, degeneration = inputs["source"], inputs["degeneration"]
    for key in ("w_um", "l_um", "drain_v"):
        number(source, key, f"{path} [source]")
    check_geometry(Geometry("source", source["w_um"], source["l_um"]))
    if not isinstance(source.get("devices_per_deck"), int) or source["devices_per_deck"] < 2:
        raise FitError(f"{path}: [source] devices_per_deck must be a whole number of at least 2")
    overdrives = source.get("overdrives_v")
    if not isinstance(overdrives, list) or not overdrives:
        raise FitError(f"{path}: [source] overdrives_v must be a list")
    for value in overdrives:
        number({"overdrive": value}, "overdrive", f"{path} [source]")
    number(degeneration, "overdrive_v", f"{path} [degeneration]")
    number(degeneration, "resistor_w_um", f"{path} [degeneration]")
    lengths = degeneration.get("resistor_l_um")
    if not isinstance(lengths, list) or not lengths:
        raise FitError(f"{path}: [degeneration] resistor_l_um must be a list")
    for value in lengths:
        number({"length": value}, "length", f"{path} [degeneration]")
    if not isinstance(degeneration.get("resistor"), str) or not degeneration["resistor"].isidentifier():
        raise FitError(f"{path}: [degeneration] resistor must name a kit resistor")
    return inputs


def seeds_of(inputs, short):
    seeds = inputs["run"]["seeds"]
    return seeds[:inputs["run"]["short_seeds"]] if short else seeds


# device Monte Carlo decks
def device_tag(geometry_index, sample):
    return f"{geometry_index}_{sample}"


def sweep_deck(inputs, seed):
    run, measure = inputs["run"], inputs["measure"]
    count = run["devices_per_deck"]
    lines = [f"* sg13_hv_nmos linear-region sweeps, seed {seed}",
             f".lib cornerMOShv.lib {kits.corner_section(run['process'], mismatch=True)}",
             f".option seed={seed}",
             f".temp {run['temp_c']}",
             "VG g 0 0"]
    saves = ["v(g)"]
    for index, geometry in enumerate(inputs["geometries"]):
        for sample in range(count):
            tag = device_tag(index, sample)
            lines.append(f"VD{tag} d{tag} 0 {measure['drain_v']}")
            lines.append(f"XM{tag} d{tag} g 0 0 sg13_hv_nmos w={geometry.w_um}u l={geometry.l_um}u "
                         f"ng={geometry.ng} m={geometry.m}")
            saves.append(f"i(vd{tag})")
    lines += save_lines(saves)
    lines += [f".dc VG {measure['gate_start_v']} {measure['gate_stop_v']} {measure['gate_step_v']}", ".end", ""]
    return "\n".join(lines)


def save_lines(vectors):
    """One .save card for every 50 vectors."""
    return [f".save {' '.join(vectors[start:start + 50])}" for start in range(0, len(vectors), 50)]


# extraction
def extract(gate_v, drain_a, drain_v):
    """VT and beta of one device from its linear-region Id(Vgs), by maximum-slope extrapolation."""
    gate_v = np.asarray(gate_v, dtype=float)
    drain_a = np.asarray(drain_a, dtype=float)
    if gate_v.ndim != 1 or gate_v.size < 10 or np.any(np.diff(gate_v) <= 0) or not np.all(np.isfinite(gate_v)):
        raise FitError("the gate sweep is not a rising series of at least 10 finite voltages")
    if drain_a.shape != gate_v.shape or not np.all(np.isfinite(drain_a)):
        raise FitError("the drain current is missing points or holds a non-finite value")
    if drain_v <= 0:
        raise FitError(f"drain voltage {drain_v} V must be positive")
    gm = np.gradient(drain_a, gate_v)
    peak = int(np.argmax(gm))
    if peak < 2 or peak > gate_v.size - 3:
        raise FitError(f"the largest gm lies at the end of the sweep ({gate_v[peak]:.3f} V), widen the sweep")
    if gm[peak] <= 0 or drain_a[peak] <= 0:
        raise FitError("the device does not conduct inside the sweep")
    vt = gate_v[peak] - drain_a[peak] / gm[peak] - drain_v / 2
    return float(vt), float(gm[peak] / drain_v)


def extract_runs(inputs, runs):
    """VT (V) and beta (A/V2) of every sample, by geometry name."""
    count = inputs["run"]["devices_per_deck"]
    drain_v = inputs["measure"]["drain_v"]
    found = {geometry.name: ([], []) for geometry in inputs["geometries"]}
    for run in runs:
        names = ["v(g)"] + [f"i(vd{device_tag(index, sample)})"
                            for index in range(len(inputs["geometries"])) for sample in range(count)]
        traces = spice.read_traces(run.raw, names)
        for index, geometry in enumerate(inputs["geometries"]):
            for sample in range(count):
                vt, beta = extract(traces["v(g)"], -traces[f"i(vd{device_tag(index, sample)})"], drain_v)
                found[geometry.name][0].append(vt)
                found[geometry.name][1].append(beta)
    return {name: (np.array(vts), np.array(betas)) for name, (vts, betas) in found.items()}


# spread of one geometry
def sigma_interval(sigma, samples, confidence=CONFIDENCE):
    """Chi-square confidence interval of a sample sigma."""
    if samples < 3:
        raise FitError(f"{samples} samples are too few for a spread")
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt((samples - 1) / chi2.ppf(1 - tail, samples - 1)),
            sigma * math.sqrt((samples - 1) / chi2.ppf(tail, samples - 1)))


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise FitError("a spread needs at least three finite values")
    return float(np.mean(values)), float(np.std(values, ddof=1))


# least-squares fit of variances
def fit_variances(columns, sigmas, samples):
    """Weighted least squares of sigma^2 = sum of c_k x_k, with c_k >= 0 the squared coefficients.

    Each variance is weighted by its own sampling variance 2 sigma^4 / (n - 1), and the
    covariance is scaled by the reduced chi-square, so a model that misses the points
    widens its own errors. Returns the coefficients, their covariance and the fitted sigmas.
    """
    x = np.asarray(columns, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if x.ndim != 2 or x.shape[0] != sigmas.size or sigmas.size != samples.size:
        raise FitError("the fit's columns, sigmas and sample counts do not line up")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(sigmas)) or np.any(sigmas <= 0):
        raise FitError("a sigma of the fit is missing, zero or not finite")
    if np.any(samples < 3):
        raise FitError("a geometry of the fit has fewer than three samples")
    if sigmas.size <= x.shape[1]:
        raise FitError(f"{sigmas.size} geometries cannot fit {x.shape[1]} coefficients with an error")
    variance = sigmas ** 2
    weight = (samples - 1) / (2 * variance ** 2)
    normal = x.T @ (weight[:, None] * x)
    if np.linalg.cond(normal) > 1e12:
        raise FitError("the geometries do not separate the fit's terms")
    coefficients = np.linalg.solve(normal, x.T @ (weight * variance))
    fitted = x @ coefficients
    if np.any(fitted <= 0):
        raise FitError("the fit gives a non-positive variance at one geometry")
    degrees = sigmas.size - x.shape[1]
    reduced = float(np.sum(weight * (variance - fitted) ** 2) / degrees)
    covariance = np.linalg.inv(normal) * reduced
    return coefficients, covariance, np.sqrt(fitted), reduced


def root_of_square(square, variance, what):
    if square <= 0:
        raise FitError(f"the fitted square of {what} is {square:.3g}, not positive")
    root = math.sqrt(square)
    return root, math.sqrt(max(variance, 0.0)) / (2 * root)


def fit_threshold(geometries, sigmas_mv, samples):
    """A_VT (mV um) of sigma_VT = A_VT / sqrt(W L)."""
    if len({round(geometry.area_um2, 6) for geometry in geometries}) < 3:
        raise FitError("the area law needs at least three different gate areas")
    columns = [[1 / geometry.area_um2] for geometry in geometries]
    coefficients, covariance, fitted, reduced = fit_variances(columns, sigmas_mv, samples)
    a_vt, error = root_of_square(coefficients[0], covariance[0, 0], "A_VT")
    return {"a_vt_mv_um": (a_vt, error)}, fitted, reduced


def fit_beta(geometries, sigmas_pct, samples):
    """A_beta (percent um), and the width and length terms (nm) of the current factor."""
    if len({round(geometry.area_um2, 6) for geometry in geometries}) < 3:
        raise FitError("the area law needs at least three different gate areas")

    # width and length in nm against a sigma in percent: (sigma_W / W)^2 = (S_W / 1e3 / W um)^2 * 1e4
    columns = [[1 / geometry.area_um2, 0.01 / geometry.w_um ** 2, 0.01 / geometry.l_um ** 2]
               for geometry in geometries]
    coefficients, covariance, fitted, reduced = fit_variances(columns, sigmas_pct, samples)
    names = ("a_beta_pct_um", "width_nm", "length_nm")
    found = {name: root_of_square(coefficients[index], covariance[index, index], name)
             for index, name in enumerate(names)}
    return found, fitted, reduced


# kit's statistics
def kit_figures(kit=None):
    parameters = kits.mismatch_parameters(kit)
    try:
        return {
            "a_vt_mv_um": ("sg13g2_hv_nmos_delvto_mm", parameters["sg13g2_hv_nmos_delvto_mm"] * 1e3),
            "a_beta_pct_um": ("sg13g2_hv_nmos_factuo_mm", parameters["sg13g2_hv_nmos_factuo_mm"] * 1e2),
            "width_nm": ("sg13g2_hv_nmos_dw_mm", parameters["sg13g2_hv_nmos_dw_mm"] * 1e9),
            "length_nm": ("sg13g2_hv_nmos_dl_mm", parameters["sg13g2_hv_nmos_dl_mm"] * 1e9),
        }
    except KeyError as error:
        raise FitError(f"the kit's mismatch file has no {error.args[0]}") from None


def compare_with_kit(coefficients, kit=None):
    """Fitted coefficients beside the kit's; only A_VT and A_beta carry a tolerance."""
    rows = []
    for name, (parameter, kit_value) in kit_figures(kit).items():
        value, error = coefficients[name]
        ratio = value / kit_value
        gated = name in GATED_COEFFICIENTS
        rows.append({
            "coefficient": name,
            "fitted": value,
            "standard_error": error,
            "kit": kit_value,
            "kit_parameter": parameter,
            "ratio": ratio,
            "tolerance": KIT_TOLERANCE if gated else None,
            "within": bool(abs(ratio - 1) <= KIT_TOLERANCE) if gated else None,
        })
    return rows


# current sources
def source_cases(inputs):
    degeneration = inputs["degeneration"]
    cases = [{"name": f"plain_{index}", "overdrive_v": overdrive, "resistor_l_um": None}
             for index, overdrive in enumerate(inputs["source"]["overdrives_v"])]
    cases += [{"name": f"degenerated_{index}", "overdrive_v": degeneration["overdrive_v"], "resistor_l_um": length}
              for index, length in enumerate(degeneration["resistor_l_um"])]
    return cases


def resistor_line(name, plus, inputs, length, nominal=False):
    degeneration = inputs["degeneration"]
    return (f"XR{name} {plus} 0 0 {degeneration['resistor']} w={degeneration['resistor_w_um']}u l={length}u"
            + (" mm_ok=0" if nominal else ""))


def nominal_source_deck(inputs):
    """Gate sweep of one nominal source in saturation, and each nominal resistor at a fixed voltage."""
    run, source = inputs["run"], inputs["source"]
    lines = ["* nominal current source and resistors",
             f".lib cornerMOShv.lib {kits.corner_section(run['process'], mismatch=True)}",
             f".lib cornerRES.lib {kits.resistor_section()}",
             f".temp {run['temp_c']}",
             "VG g 0 0",
             f"VD d 0 {source['drain_v']}",
             f"XM d g 0 0 sg13_hv_nmos w={source['w_um']}u l={source['l_um']}u mm_ok=0"]
    for index, length in enumerate(inputs["degeneration"]["resistor_l_um"]):
        lines.append(f"VR{index} r{index} 0 0.1")
        lines.append(resistor_line(str(index), f"r{index}", inputs, length, nominal=True))
    lines += [".dc VG 0.2 2.6 0.001", ".end", ""]
    return "\n".join(lines)


def bias_points(inputs, run):
    """Gate voltage of each case from the nominal sweep, and the drain current there."""
    resistors = [f"i(vr{index})" for index in range(len(inputs["degeneration"]["resistor_l_um"]))]
    traces = spice.read_traces(run.raw, ["v(g)", "i(vd)", *resistors])
    gate, current = traces["v(g)"], -traces["i(vd)"]
    gm = np.gradient(current, gate)
    keep = (current > 1e-9) & (gm > 0)
    overdrive = np.where(keep, 2 * current / np.where(gm > 0, gm, 1), np.nan)

    # The effective overdrive falls to about 2 n UT in weak inversion, so only the rising branch is used.
    start = int(np.nanargmin(overdrive))
    branch_gate, branch_overdrive = gate[start:], overdrive[start:]
    if np.any(~np.isfinite(branch_overdrive)) or np.any(np.diff(branch_overdrive) <= 0):
        raise FitError("the nominal source's overdrive does not rise steadily with its gate")

    points = {}
    for case in source_cases(inputs):
        target = case["overdrive_v"]
        if not branch_overdrive[0] <= target <= branch_overdrive[-1]:
            raise FitError(f"overdrive {target} V is outside the nominal sweep "
                           f"({branch_overdrive[0]:.3f} to {branch_overdrive[-1]:.3f} V)")
        gate_v = float(np.interp(target, branch_overdrive, branch_gate))
        drain_a = float(np.interp(gate_v, gate, current))
        resistor_ohm = 0.0
        if case["resistor_l_um"] is not None:
            index = inputs["degeneration"]["resistor_l_um"].index(case["resistor_l_um"])
            resistor_ohm = 0.1 / -float(traces[f"i(vr{index})"][0])
        points[case["name"]] = {"gate_v": gate_v, "drain_a": drain_a, "resistor_ohm": resistor_ohm}
    return points


def source_deck(inputs, points, seed):
    """Every case as nominal copies at the gate and 1 mV either side, then the Monte Carlo copies."""
    run, source = inputs["run"], inputs["source"]
    count = source["devices_per_deck"]
    lines = [f"* current sources, seed {seed}",
             f".lib cornerMOShv.lib {kits.corner_section(run['process'], mismatch=True)}",
             f".lib cornerRES.lib {kits.resistor_section()}",
             f".option seed={seed}",
             f".temp {run['temp_c']}"]
    device = f"sg13_hv_nmos w={source['w_um']}u l={source['l_um']}u"
    saves = []
    for case in source_cases(inputs):
        name, point = case["name"], points[case["name"]]
        drop = point["drain_a"] * point["resistor_ohm"]
        gate = point["gate_v"] + drop
        for probe, offset in (("n", 0.0), ("p", GATE_STEP_PROBE_V), ("m", -GATE_STEP_PROBE_V)):
            lines.append(f"VG{name}{probe} g{name}{probe} 0 {gate + offset:.9f}")
        lines.append(f"VD{name} d{name} 0 {source['drain_v'] + drop:.9f}")

        copies = [(f"{name}{probe}", f"g{name}{probe}", True) for probe in "npm"]
        copies += [(f"{name}_{sample}", f"g{name}n", False) for sample in range(count)]
        for tag, gate_node, nominal in copies:
            flag = " mm_ok=0" if nominal else ""
            lines.append(f"VI{tag} d{name} i{tag} 0")
            saves.append(f"i(vi{tag})")
            if case["resistor_l_um"] is None:
                lines.append(f"XM{tag} i{tag} {gate_node} 0 0 {device}{flag}")
            else:
                lines.append(f"XM{tag} i{tag} {gate_node} s{tag} s{tag} {device}{flag}")
                lines.append(resistor_line(tag, f"s{tag}", inputs, case["resistor_l_um"], nominal))

        # the resistor alone, at the voltage it carries in the source
        if case["resistor_l_um"] is not None:
            for tag, nominal in [(f"{name}_rn", True)] + [(f"{name}_r{sample}", False) for sample in range(count)]:
                lines.append(f"VA{tag} a{tag} 0 {drop:.9f}")
                saves += [f"i(va{tag})", f"v(a{tag})"]
                lines.append(resistor_line(f"A{tag}", f"a{tag}", inputs, case["resistor_l_um"], nominal))
    lines += save_lines([vector.lower() for vector in saves])
    lines += [".op", ".end", ""]
    return "\n".join(lines)


def source_currents(inputs, runs):
    """Nominal operating point and Monte Carlo currents of each case, over every seed."""
    count = inputs["source"]["devices_per_deck"]
    cases = source_cases(inputs)
    nominals = {}
    devices = {case["name"]: [] for case in cases}
    resistors = {case["name"]: [] for case in cases}
    for run in runs:
        traces = spice.read_traces(run.raw)

        def value(vector):
            if vector not in traces:
                raise FitError(f"{run.raw} has no trace {vector}")
            return float(traces[vector][0])

        def resistance(tag):
            return -value(f"v(a{tag})") / value(f"i(va{tag})")

        for case in cases:
            name = case["name"]
            degenerated = case["resistor_l_um"] is not None

            # the operating point from the first run, where the nominal copies stand the same in every run
            if name not in nominals:
                copies = {probe: value(f"i(vi{name}{probe})") for probe in "npm"}
                nominals[name] = {"drain_a": copies["n"],
                                  "stage_gm_s": (copies["p"] - copies["m"]) / (2 * GATE_STEP_PROBE_V)}
                if degenerated:
                    nominals[name]["resistor_ohm"] = resistance(f"{name}_rn")

            devices[name] += [value(f"i(vi{name}_{sample})") for sample in range(count)]
            if degenerated:
                resistors[name] += [resistance(f"{name}_r{sample}") for sample in range(count)]
    return {case["name"]: (nominals[case["name"]], np.array(devices[case["name"]]), np.array(resistors[case["name"]]))
            for case in cases}


def agreement(predicted, simulated, tolerance=RELATION_TOLERANCE):
    """Relative error of a relation against its simulated sigma, and whether it is inside the tolerance."""
    if not simulated > 0 or not math.isfinite(predicted):
        raise FitError(f"cannot compare a relation of {predicted} with a simulated sigma of {simulated}")
    error = predicted / simulated - 1
    return error, bool(abs(error) <= tolerance)


def check_sources(inputs, runs, coefficients):
    """The relations against the Monte Carlo of the same sources."""
    source = inputs["source"]
    a_vt = coefficients["a_vt_mv_um"][0]
    beta_sigma = relations.beta_mismatch(coefficients["a_beta_pct_um"][0], source["w_um"], source["l_um"],
                                         coefficients["width_nm"][0], coefficients["length_nm"][0])
    vt_sigma = a_vt / 1e3 / math.sqrt(source["w_um"] * source["l_um"])
    currents = source_currents(inputs, runs)
    rows = []
    for case in source_cases(inputs):
        nominal, devices, resistors = currents[case["name"]]
        mean, sigma = spread(devices)
        relative = sigma / mean
        low, high = sigma_interval(relative, devices.size)
        stage_gm = nominal["stage_gm_s"]
        if stage_gm <= 0 or nominal["drain_a"] <= 0:
            raise FitError(f"case {case['name']}: the nominal source does not conduct")
        row = {"case": case["name"], "samples": int(devices.size), "drain_ua": nominal["drain_a"] * 1e6}
        if case["resistor_l_um"] is None:
            overdrive = 2 * nominal["drain_a"] / stage_gm
            predicted = relations.source_mismatch(beta_sigma, vt_sigma, overdrive)
            row.update(overdrive_v=overdrive, gm_rs=0.0, resistor_sigma_pct=None)
        else:
            resistor = nominal["resistor_ohm"]

            # The stage transconductance is gm / (1 + gm Rs), which gives the device's own gm.
            loop = stage_gm * resistor
            if loop >= 1:
                raise FitError(f"case {case['name']}: stage gm times Rs is {loop:.3f}, not below 1")
            gm = stage_gm / (1 - loop)
            overdrive = 2 * nominal["drain_a"] / gm
            resistor_mean, resistor_spread = spread(resistors)
            resistor_sigma = resistor_spread / resistor_mean
            predicted = relations.degenerated_source_mismatch(beta_sigma, vt_sigma, overdrive, gm * resistor,
                                                              resistor_sigma)
            row.update(overdrive_v=overdrive, gm_rs=gm * resistor, resistor_kohm=resistor / 1e3,
                       resistor_sigma_pct=resistor_sigma * 100)
        error, within = agreement(predicted, relative)
        row.update(predicted_pct=predicted * 100, simulated_pct=relative * 100,
                   simulated_ci95_pct=[low * 100, high * 100], error_pct=error * 100, within=within)
        rows.append(row)
    return rows


# the whole run
def run_fit(inputs, folder, short=False, workers=2):
    folder = Path(folder)
    seeds = seeds_of(inputs, short)
    geometries = inputs["geometries"]

    decks = {f"sweep_{seed}": sweep_deck(inputs, seed) for seed in seeds}
    decks["source_nominal"] = nominal_source_deck(inputs)
    runs = spice.run_decks(decks, folder / "devices", workers=workers)
    points = bias_points(inputs, runs["source_nominal"])
    source_runs = spice.run_decks({f"source_{seed}": source_deck(inputs, points, seed) for seed in seeds},
                                  folder / "sources", workers=workers)

    samples = extract_runs(inputs, [runs[f"sweep_{seed}"] for seed in seeds])
    rows = []
    for geometry in geometries:
        vts, betas = samples[geometry.name]
        vt_mean, vt_sigma = spread(vts)
        beta_mean, beta_sigma = spread(betas)
        rows.append({"geometry": geometry, "samples": vts.size, "vt_mean_v": vt_mean, "sigma_vt_mv": vt_sigma * 1e3,
                     "beta_mean_ua_v2": beta_mean * 1e6, "sigma_beta_pct": beta_sigma / beta_mean * 100})

    counts = [row["samples"] for row in rows]
    threshold, vt_fitted, vt_chi = fit_threshold(geometries, [row["sigma_vt_mv"] for row in rows], counts)
    beta, beta_fitted, beta_chi = fit_beta(geometries, [row["sigma_beta_pct"] for row in rows], counts)
    coefficients = {**threshold, **beta}

    table = []
    for row, vt_fit, beta_fit in zip(rows, vt_fitted, beta_fitted):
        geometry = row.pop("geometry")
        table.append({
            "name": geometry.name, "w_um": geometry.w_um, "l_um": geometry.l_um, "ng": geometry.ng, "m": geometry.m,
            "area_um2": geometry.area_um2, **row,
            "sigma_vt_ci95_mv": list(sigma_interval(row["sigma_vt_mv"], row["samples"])),
            "sigma_vt_fit_mv": vt_fit, "residual_vt_pct": (row["sigma_vt_mv"] / vt_fit - 1) * 100,
            "sigma_beta_ci95_pct": list(sigma_interval(row["sigma_beta_pct"], row["samples"])),
            "sigma_beta_fit_pct": beta_fit, "residual_beta_pct": (row["sigma_beta_pct"] / beta_fit - 1) * 100,
        })

    run = inputs["run"]
    result = {
        "generated_by": "monotrim fit design/sg13_hv_nmos_fit.in.toml (make fit)" + (" --short" if short else ""),
        "kit": kits.KIT_NAME,
        "model": run["model"],
        "section": kits.corner_section(run["process"], mismatch=True),
        "temp_c": run["temp_c"],
        "seeds": seeds,
        "samples_per_geometry": run["devices_per_deck"] * len(seeds),
        "method": {"vt": VT_METHOD, "beta": BETA_METHOD, "drain_v": inputs["measure"]["drain_v"],
                   "fit": "weighted least squares of sigma squared, errors scaled by the reduced chi-square",
                   "confidence": CONFIDENCE},
        "coefficients": {
            name: {"value": value, "standard_error": error, "kind": "single-device"}
            for name, (value, error) in coefficients.items()},
        "reduced_chi_square": {"vt": vt_chi, "beta": beta_chi},
        "geometries": table,
        "kit_comparison": compare_with_kit(coefficients),
        "current_sources": {
            "device": {"model": run["model"], "w_um": inputs["source"]["w_um"], "l_um": inputs["source"]["l_um"],
                       "drain_v": inputs["source"]["drain_v"]},
            "resistor": {"model": inputs["degeneration"]["resistor"], "w_um": inputs["degeneration"]["resistor_w_um"],
                         "section": kits.resistor_section()},
            "tolerance": RELATION_TOLERANCE,
            "rows": check_sources(inputs, [source_runs[f"source_{seed}"] for seed in seeds], coefficients),
        },
    }
    return rounded(result)


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.{SIGNIFICANT}g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    if isinstance(value, np.integer):
        return int(value)
    return value


# short form against the committed run
def compare_runs(short, committed, family_confidence=CONFIDENCE):
    """Where the committed sigmas leave the short run's confidence bands.

    There is one band for each geometry's VT and beta sigma and for each source case. Each
    band is taken at 1 - (1 - family_confidence) / bands, so the whole set holds at
    family_confidence. Returns the misses as lines, empty when all agree.
    """
    try:
        pairs = []
        full = {row["name"]: row for row in committed["geometries"]}
        for row in short["geometries"]:
            if row["name"] not in full:
                raise FitError(f"geometry {row['name']} is not in the committed fit")
            for key in ("sigma_vt_mv", "sigma_beta_pct"):
                pairs.append((f"{row['name']} {key}", row[key], row["samples"], full[row["name"]][key]))
        if len(full) != len(short["geometries"]):
            raise FitError("the short run and the committed fit hold different geometries")
        sources = {row["case"]: row for row in committed["current_sources"]["rows"]}
        for row in short["current_sources"]["rows"]:
            if row["case"] not in sources:
                raise FitError(f"source case {row['case']} is not in the committed fit")
            pairs.append((f"{row['case']} simulated_pct", row["simulated_pct"], row["samples"],
                          sources[row["case"]]["simulated_pct"]))
        if len(sources) != len(short["current_sources"]["rows"]):
            raise FitError("the short run and the committed fit hold different source cases")
    except (KeyError, TypeError) as error:
        raise FitError(f"a fit result has no {error}") from None

    level = 1 - (1 - family_confidence) / len(pairs)
    misses = []
    for label, sigma, samples, reference in pairs:
        low, high = sigma_interval(sigma, samples, level)
        if not low <= reference <= high:
            misses.append(f"{label}: committed {reference} outside {low:.6g} to {high:.6g} "
                          f"({level * 100:.3f} percent band of the short run's {sigma})")
    return misses


# files
def write(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")


def read_result(path):
    result = files.read_json(path, "fit result", FitError)
    try:
        coefficients = result["coefficients"]
        for name in ("a_vt_mv_um", "a_beta_pct_um", "width_nm", "length_nm"):
            value = coefficients[name]["value"]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise FitError(f"{path}: coefficient {name} = {value!r} is not a positive number")
    except (KeyError, TypeError) as error:
        raise FitError(f"{path}: no coefficient {error}") from None
    return result


def plot(result, path):
    """Sigma against 1 / sqrt(W L) with confidence bars, the fitted law and the kit's line."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    rows = result["geometries"]
    x = np.array([1 / math.sqrt(row["area_um2"]) for row in rows])
    line = np.linspace(0, x.max() * 1.05, 50)
    kit = {row["coefficient"]: row["kit"] for row in result["kit_comparison"]}
    coefficients = result["coefficients"]

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.4))
    panels = (
        (left, "sigma_vt_mv", "sigma_vt_ci95_mv", "sigma_vt_fit_mv", "a_vt_mv_um", "sigma VT (mV)", "A_VT"),
        (right, "sigma_beta_pct", "sigma_beta_ci95_pct", "sigma_beta_fit_pct", "a_beta_pct_um",
         "sigma beta / beta (%)", "A_beta"),
    )
    for axes, key, interval, fitted, name, label, symbol in panels:
        value = np.array([row[key] for row in rows])
        low = value - np.array([row[interval][0] for row in rows])
        high = np.array([row[interval][1] for row in rows]) - value
        axes.errorbar(x, value, yerr=[low, high], fmt="o", markersize=3, capsize=2, color="black",
                      label="Monte Carlo, 95 % interval")
        axes.plot(line, coefficients[name]["value"] * line, color="tab:blue",
                  label=f"{symbol} fitted, {coefficients[name]['value']:.3g}")
        axes.plot(line, kit[name] * line, color="tab:red", linestyle="--", label=f"{symbol} of the kit, {kit[name]:.3g}")
        if key == "sigma_beta_pct":
            axes.plot(x, [row[fitted] for row in rows], "s", markerfacecolor="none", color="tab:blue", markersize=6,
                      label="fit with width and length terms")
        axes.set_xlabel("1 / sqrt(W L) (1/um)")
        axes.set_ylabel(label)
        axes.set_xlim(0, line[-1])
        axes.set_ylim(0, None)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="upper left")
    figure.suptitle(f"sg13_hv_nmos single-device matching, {result['samples_per_geometry']} samples a geometry",
                    fontsize=9)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80, metadata={"Software": None, "Title": f"made by {result['generated_by']}"})
    pyplot.close(figure)
