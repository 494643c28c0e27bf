"""The lecture's static-linearity relations against brute force, and the release 1 proof."""

import json
import math
import re
import time
from pathlib import Path

import numpy as np

from monotrim import files, montecarlo, relations, spice

ROOT = Path(__file__).resolve().parent.parent

# Our release 1 tolerances, each a fraction of the reference. The INL sigma's 20 percent is the
# proof of "Monotrim and dac8" ("Releases"), and the DNL, rout and gradient ones are our own.
INL_SIGMA_TOLERANCE = 0.20
DNL_SIGMA_TOLERANCE = 0.20
ROUT_TOLERANCE = 0.05
GRADIENT_TOLERANCE = 0.05

MIN_SAMPLES = 100
MAX_SIGMA_PCT = 20
MAX_BITS = 14
MAX_POINTS = 50_000_000
SIGNIFICANT = 5
SPEED_REPEATS = 1000

COMMAND = "monotrim check design/relations.in.toml (make check)"

RANDOM_SLIDE = "Random Mismatch in Resistor Ladder"
ROUT_SLIDE = "Current Source Finite Output Impedance"
GRADIENT_SLIDE = "Reference Multiplication and Division"
BOSCH_SLIDE = "Case Study for DAC Calibration"

RANDOM_ROW = "monotrim:relations:random_inl"
ROUT_ROW = "monotrim:relations:rout_inl"
GRADIENT_ROW = "monotrim:relations:gradient_inl"


def proof_row(bits):
    return f"monotrim:proof:inl_sigma_{bits}bit"


class CheckError(ValueError):
    pass


# inputs
def integer(table, key, where, least, most=None):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int):
        raise CheckError(f"{where}: {key} = {value!r} is not an integer")
    if value < least or (most is not None and value > most):
        span = f"at least {least}" if most is None else f"between {least} and {most}"
        raise CheckError(f"{where}: {key} = {value} is not {span}")
    return value


def positive(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CheckError(f"{where}: {key} = {value!r} is not a positive number")
    return value


def sigmas(table, key, where):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise CheckError(f"{where}: {key} is not a list of unit sigmas")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CheckError(f"{where}: {key} holds {value!r}, which is not a positive number")

        # Above this a unit can draw a negative current, and the transfer stops rising.
        if value > MAX_SIGMA_PCT:
            raise CheckError(f"{where}: {key} holds {value}, above {MAX_SIGMA_PCT} percent")
    return values


def segmentation(table, where):
    bits = integer(table, "bits", where, 2, MAX_BITS)
    integer(table, "thermometer_bits", where, 0, bits)
    return bits


def draws(table, where):
    bits = segmentation(table, where)
    samples = integer(table, "samples", where, MIN_SAMPLES)
    if samples * 2 ** bits > MAX_POINTS:
        raise CheckError(f"{where}: {samples} samples of {2 ** bits} codes exceed {MAX_POINTS} points")
    integer(table, "seed", where, 0)


def read_inputs(path):
    inputs = files.read_toml(path, "check input", CheckError)
    for table in ("proof", "yield", "output_resistance", "gradient"):
        if not isinstance(inputs.get(table), dict):
            raise CheckError(f"{path}: table [{table}] is missing")

    # proof
    proof = inputs["proof"]
    sigmas(proof, "unit_sigmas_pct", f"{path}: [proof]")
    cases = proof.get("case")
    if not isinstance(cases, list) or not cases:
        raise CheckError(f"{path}: [proof] has no [[proof.case]]")
    for index, case in enumerate(cases):
        where = f"{path}: proof case {index + 1}"
        if not isinstance(case, dict):
            raise CheckError(f"{where} is not a table")
        draws(case, where)
        if not isinstance(case.get("report_only", False), bool):
            raise CheckError(f"{where}: report_only = {case['report_only']!r} is not true or false")
    resolutions = [case["bits"] for case in cases]
    if len(set(resolutions)) != len(resolutions):
        raise CheckError(f"{path}: a resolution appears in two proof cases")
    integer(proof, "plot_bits", f"{path}: [proof]", 2, MAX_BITS)
    if proof["plot_bits"] not in resolutions:
        raise CheckError(f"{path}: [proof] plot_bits = {proof['plot_bits']} is not a proof case")

    # yield
    where = f"{path}: [yield]"
    draws(inputs["yield"], where)
    positive(inputs["yield"], "inl_limit_lsb", where)
    sigmas(inputs["yield"], "unit_sigmas_pct", where)
    if not isinstance(inputs["yield"].get("design"), str):
        raise CheckError(f"{where}: design = {inputs['yield'].get('design')!r} is not a file name")

    # output resistance
    where = f"{path}: [output_resistance]"
    integer(inputs["output_resistance"], "units", where, 2, 2 ** MAX_BITS)
    for key in ("load_ohm", "rout_ohm", "weak_rout_ohm", "unit_current_ua", "vdd"):
        positive(inputs["output_resistance"], key, where)

    # gradient
    where = f"{path}: [gradient]"
    integer(inputs["gradient"], "bits", where, 2, MAX_BITS)
    positive(inputs["gradient"], "total_pct", where)
    return inputs


def sizing_sigma_pct(path):
    """The unit sigma that monotrim size wrote into the design file."""
    path = ROOT / path
    design = files.read_json(path, "design file", CheckError)
    try:
        return positive(design["unit"], "sigma_pct", f"{path}: [unit]")
    except (KeyError, TypeError, AttributeError):
        raise CheckError(f"{path}: no unit sigma_pct") from None


def pending_rows(path):
    rows = set()
    for line in files.read_text(path, "pending list", CheckError).splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            rows.add(line.split()[0])
    return rows


# figures
def significant(value):
    return float(f"{value:.{SIGNIFICANT}g}")


def within(ratio, tolerance):
    return bool(1 - tolerance <= ratio <= 1 + tolerance)


def worst(ratios):
    """Index of the ratio farthest from 1."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise CheckError("no finite ratios to pick the worst from")
    return int(np.argmax(np.abs(ratios - 1)))


def compared_codes(predicted, bits):
    """Codes whose predicted sigma is at least half of the largest, and the mid code."""
    chosen = predicted >= predicted.max() / 2
    chosen[2 ** (bits - 1)] = True
    return np.flatnonzero(chosen)


def line(name, row, slide, value, reference, source, tolerance, gated=True, note=""):
    ratio = value / reference if reference != 0 else math.inf
    return {"name": name, "row": row, "slide": slide, "figure": significant(value), "reference": significant(reference),
            "reference_source": source, "ratio": significant(ratio), "tolerance": tolerance, "gated": gated,
            "within": within(ratio, tolerance), "note": note}


# proof
def proof_case(case, unit_sigmas_pct):
    bits, thermometer = case["bits"], case["thermometer_bits"]
    binary = bits - thermometer
    units = 2 ** bits - 1
    codes = np.arange(units + 1)
    runs = []
    for index, sigma_pct in enumerate(unit_sigmas_pct):
        sigma = sigma_pct / 100
        seed = case["seed"] + 10 * index
        predicted = relations.random_inl_sigma(codes, units, sigma)
        chosen = compared_codes(predicted, bits)
        segmented, dnl = montecarlo.linearity_sigma(sigma, thermometer, binary, case["samples"], seed)
        unary, _ = montecarlo.linearity_sigma(sigma, bits, 0, case["samples"], seed + 1)
        dnl_predicted = relations.segmented_dnl_sigma(thermometer, binary, sigma)

        def at(index_list, position, reference):
            code = int(index_list[position])
            return {"code": code, "predicted_lsb": significant(predicted[code]),
                    "brute_force_lsb": significant(reference[code]),
                    "ratio": significant(predicted[code] / reference[code])}

        pick = worst(predicted[chosen] / segmented[chosen])
        pick_unary = worst(predicted[chosen] / unary[chosen])
        between = segmented[chosen] / unary[chosen]
        pick_between = worst(between)
        pick_dnl = worst(dnl_predicted / dnl)
        middle = 2 ** (bits - 1)
        runs.append({
            "unit_sigma_pct": sigma_pct,
            "seed": seed,
            "unary_seed": seed + 1,
            "compared_codes": int(chosen.size),
            "worst": at(chosen, pick, segmented),
            "unary_worst": at(chosen, pick_unary, unary),
            "mid_code": at([middle], 0, segmented),
            "segmented_over_unary": {"code": int(chosen[pick_between]), "ratio": significant(between[pick_between])},
            "dnl_worst": {"step": int(pick_dnl), "predicted_lsb": significant(dnl_predicted[pick_dnl]),
                          "brute_force_lsb": significant(dnl[pick_dnl]),
                          "ratio": significant(dnl_predicted[pick_dnl] / dnl[pick_dnl])},
            "dnl_largest": {"step": int(np.argmax(dnl_predicted)), "predicted_lsb": significant(dnl_predicted.max()),
                            "brute_force_lsb": significant(dnl[np.argmax(dnl_predicted)])},
            "profile": {"predicted_lsb": [significant(value) for value in predicted],
                        "segmented_lsb": [significant(value) for value in segmented],
                        "unary_lsb": [significant(value) for value in unary]},
        })
    return {"bits": bits, "thermometer_bits": thermometer, "binary_bits": binary, "samples": case["samples"],
            "report_only": case.get("report_only", False), "runs": runs}


def proof_lines(proof):
    lines = []
    for case in proof:
        entries = [(run, run[key], arrangement) for run in case["runs"]
                   for key, arrangement in (("worst", "segmented"), ("unary_worst", "unary"))]
        run, entry, arrangement = max(entries, key=lambda item: abs(item[1]["ratio"] - 1))
        between = max((run["segmented_over_unary"] for run in case["runs"]), key=lambda item: abs(item["ratio"] - 1))
        lines.append(line(
            f"proof_{case['bits']}bit", None if case["report_only"] else proof_row(case["bits"]), RANDOM_SLIDE,
            entry["predicted_lsb"], entry["brute_force_lsb"], f"brute force, {arrangement}",
            INL_SIGMA_TOLERANCE, gated=not case["report_only"],
            note=f"worst of {run['compared_codes']} codes at code {entry['code']}, "
                 f"unit sigma {run['unit_sigma_pct']:g} percent, {case['thermometer_bits']} + {case['binary_bits']} bits, "
                 f"{case['samples']} samples, "
                 f"segmented over unary at worst {between['ratio']} at code {between['code']}"))
    return lines


def random_lines(proof, plot_bits):
    case = next(case for case in proof if case["bits"] == plot_bits)
    run = case["runs"][0]
    middle = run["mid_code"]
    lines = [line("random_inl", RANDOM_ROW, RANDOM_SLIDE, middle["predicted_lsb"], middle["brute_force_lsb"],
                  "brute force, segmented", INL_SIGMA_TOLERANCE,
                  note=f"INL sigma at mid code {middle['code']}, {plot_bits} bits, "
                       f"unit sigma {run['unit_sigma_pct']:g} percent")]

    entries = [(case, run) for case in proof for run in case["runs"]]
    case, run = max(entries, key=lambda item: abs(item[1]["dnl_worst"]["ratio"] - 1))
    entry = run["dnl_worst"]
    lines.append(line("dnl", RANDOM_ROW, RANDOM_SLIDE, entry["predicted_lsb"], entry["brute_force_lsb"],
                      "brute force, segmented", DNL_SIGMA_TOLERANCE,
                      note=f"worst step of every case, code {entry['step']} to {entry['step'] + 1}, "
                           f"{case['bits']} bits, unit sigma {run['unit_sigma_pct']:g} percent"))
    return lines


# yield
def yield_lines(table, sizing_pct):
    bits, thermometer = table["bits"], table["thermometer_bits"]
    unit_draws = montecarlo.unit_draws(table["samples"], thermometer, bits - thermometer, table["seed"])
    lines = []
    for sigma_pct in sorted(set(table["unit_sigmas_pct"] + [sizing_pct])):
        share = montecarlo.inl_yield(sigma_pct / 100, thermometer, bits - thermometer, table["inl_limit_lsb"],
                                     draws=unit_draws)
        error = math.sqrt(share * (1 - share) / table["samples"])
        bosch = relations.bosch_yield(bits, sigma_pct / 100)
        source = "sizing" if sigma_pct == sizing_pct else "input"
        entry = {"name": f"yield_{sigma_pct:g}pct", "row": None, "slide": BOSCH_SLIDE, "figure": significant(bosch),
                 "reference": significant(share), "reference_source": "brute force share",
                 "ratio": significant(bosch / share) if share else math.inf,
                 "tolerance": "one-sided", "gated": True, "within": bool(bosch <= share + error),
                 "note": f"unit sigma {sigma_pct:g} percent ({source}), within {table['inl_limit_lsb']} LSB, "
                         f"{table['samples']} samples, binomial error {significant(error)}"}
        lines.append(entry)
    return lines


# output resistance
OUTP, OUTN, SUPPLY_NODE, SUPPLY_CURRENT = range(4)


def nodal_outputs(units, load_ohm, rout_ohm, current_a, vdd):
    """OUTP and OUTN at every code from a modified nodal analysis of the cells and the loads."""
    outputs = np.empty((units + 1, 2))
    for code in range(units + 1):
        conductance = np.zeros((4, 4))
        injected = np.zeros(4)

        def resistor(a, b, ohm):
            for node in (a, b):
                if node is not None:
                    conductance[node, node] += 1 / ohm
            if a is not None and b is not None:
                conductance[a, b] -= 1 / ohm
                conductance[b, a] -= 1 / ohm

        resistor(SUPPLY_NODE, OUTP, load_ohm)
        resistor(SUPPLY_NODE, OUTN, load_ohm)
        for cell in range(units):
            node = OUTP if cell < code else OUTN
            resistor(node, None, rout_ohm)
            injected[node] -= current_a
        conductance[SUPPLY_NODE, SUPPLY_CURRENT] = conductance[SUPPLY_CURRENT, SUPPLY_NODE] = 1
        injected[SUPPLY_CURRENT] = vdd
        solution = np.linalg.solve(conductance, injected)
        outputs[code] = solution[OUTP], solution[OUTN]
    return outputs


def spice_outputs(table, rout_ohm, work):
    deck = spice.render("rout_inl.spice.j2", {
        "units": table["units"], "rout_ohm": rout_ohm, "load_ohm": table["load_ohm"],
        "unit_current_a": table["unit_current_ua"] * 1e-6, "vdd": table["vdd"]})
    run = spice.run_decks({"rout_inl": deck}, work, workers=1)["rout_inl"]
    traces = run.traces("v(outp)", "v(outn)")
    if traces["v(outp)"].size != table["units"] + 1:
        raise CheckError(f"{run.raw}: {traces['v(outp)'].size} codes, expected {table['units'] + 1}")
    return np.stack([traces["v(outp)"], traces["v(outn)"]], axis=1)


def bows(outputs, vdd):
    """Endpoint INL of the single-ended drop across the OUTP load and of OUTN - OUTP."""
    single, _ = montecarlo.endpoint_inl(vdd - outputs[:, 0])
    differential, _ = montecarlo.endpoint_inl(outputs[:, 1] - outputs[:, 0])
    return single[0], differential[0]


def rout_case(table, rout_ohm, work):
    units, load = table["units"], table["load_ohm"]
    codes = np.arange(units + 1)
    nodal = nodal_outputs(units, load, rout_ohm, table["unit_current_ua"] * 1e-6, table["vdd"])
    solved = {
        "nodal": bows(nodal, table["vdd"]),
        "ngspice": bows(spice_outputs(table, rout_ohm, work), table["vdd"]),
    }
    relation = {"single_ended": relations.rout_inl_profile(codes, units, load, rout_ohm),
                "differential": relations.differential_rout_inl_profile(codes, units, load, rout_ohm)}
    return relation, solved


def rout_lines(table, work):
    lines, profiles = [], {}
    for label, rout_ohm, gated in (("rout", table["rout_ohm"], True), ("rout_weak", table["weak_rout_ohm"], False)):
        relation, solved = rout_case(table, rout_ohm, work / label)
        profiles[label] = {"rout_ohm": rout_ohm,
                           "single_ended_relation_lsb": [significant(value) for value in relation["single_ended"]],
                           "differential_relation_lsb": [significant(value) for value in relation["differential"]]}
        for source, (single, differential) in solved.items():
            profiles[label][f"single_ended_{source}_lsb"] = [significant(value) for value in single]
            profiles[label][f"differential_{source}_lsb"] = [significant(value) for value in differential]
            for output, values, headline in (
                    ("single_ended", single, relations.rout_inl(table["units"], table["load_ohm"], rout_ohm)),
                    ("differential", differential,
                     relations.differential_rout_inl(table["units"], table["load_ohm"], rout_ohm))):
                code = int(np.argmax(np.abs(values)))
                note = (f"r0 {rout_ohm:g} ohm, peak at code {code}, the relation's peak {significant(headline)} LSB")
                if output == "differential":
                    note += f", {significant(abs(values[code]) / np.abs(single).max())} of the single-ended bow left"
                lines.append(line(f"{label}_{output}_{source}", ROUT_ROW, ROUT_SLIDE, relation[output][code],
                                  values[code], source, ROUT_TOLERANCE, gated=gated, note=note))
    return lines, profiles


# gradient
def gradient_lines(table):
    bits = table["bits"]
    units = 2 ** bits - 1
    step = table["total_pct"] / 100 / (units - 1)
    codes = np.arange(units + 1)
    brute = montecarlo.sequential_gradient_inl(bits, step)
    profile = relations.gradient_inl_profile(codes, units, step)
    peak, position = relations.gradient_inl(units, step)
    code = int(np.argmax(np.abs(brute)))
    chosen = compared_codes(np.abs(profile), bits)
    pick = worst(profile[chosen] / brute[chosen])
    where = f"{units} units in a row, {table['total_pct']:g} percent from first to last"
    return [
        line("gradient_peak", GRADIENT_ROW, GRADIENT_SLIDE, peak, brute[code], "brute force, sequential",
             GRADIENT_TOLERANCE, note=f"{where}, peak at code {code}, the relation's at {position:g}"),
        line("gradient_profile", GRADIENT_ROW, GRADIENT_SLIDE, profile[chosen[pick]], brute[chosen[pick]],
             "brute force, sequential", GRADIENT_TOLERANCE,
             note=f"{where}, worst of {chosen.size} codes at code {int(chosen[pick])}"),
    ]


# speed
def speed(case):
    """Seconds of the prediction of every code and of the brute force of one proof run, measured here."""
    bits, thermometer, run = case["bits"], case["thermometer_bits"], case["runs"][0]
    codes = np.arange(2 ** bits)
    start = time.perf_counter()
    for _ in range(SPEED_REPEATS):
        relations.random_inl_sigma(codes, 2 ** bits - 1, run["unit_sigma_pct"] / 100)
    predicted = (time.perf_counter() - start) / SPEED_REPEATS
    start = time.perf_counter()
    montecarlo.linearity_sigma(run["unit_sigma_pct"] / 100, thermometer, bits - thermometer, case["samples"],
                               run["seed"])
    return predicted, time.perf_counter() - start


# run
def run_check(inputs, work, pending):
    """Every relation check and the proof. Returns the result and the speed figures, which stay out of it."""
    work = Path(work)
    sizing_pct = sizing_sigma_pct(inputs["yield"]["design"])
    proof = [proof_case(case, inputs["proof"]["unit_sigmas_pct"]) for case in inputs["proof"]["case"]]
    rout, rout_profiles = rout_lines(inputs["output_resistance"], work)
    lines = (random_lines(proof, inputs["proof"]["plot_bits"]) + yield_lines(inputs["yield"], sizing_pct) + rout
             + gradient_lines(inputs["gradient"]) + proof_lines(proof))
    for entry in lines:
        entry["pending"] = entry["row"] in pending

    plotted = next(case for case in proof if case["bits"] == inputs["proof"]["plot_bits"])
    profiles = {"inl_sigma": {"bits": plotted["bits"], "thermometer_bits": plotted["thermometer_bits"],
                              "runs": [{"unit_sigma_pct": run["unit_sigma_pct"], **run["profile"]}
                                       for run in plotted["runs"]]},
                "output_resistance": rout_profiles}
    for case in proof:
        for run in case["runs"]:
            del run["profile"]
    result = {
        "generated_by": COMMAND,
        "tolerances": {"inl_sigma": INL_SIGMA_TOLERANCE, "dnl_sigma": DNL_SIGMA_TOLERANCE,
                       "rout_inl": ROUT_TOLERANCE, "gradient_inl": GRADIENT_TOLERANCE,
                       "yield": "the relation no more than one binomial error above the brute-force share"},
        "lines": lines,
        "proof": proof,
        "profiles": profiles,
    }
    return result, speed(plotted)


def misses(result):
    """Gated lines that miss and have no row left in pending to hold them."""
    return [entry for entry in result["lines"] if entry["gated"] and not entry["within"] and not entry["pending"]]


# files
def write(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(result, indent=1)

    # one line for each list of numbers, which keeps the profiles short
    text = re.sub(r"\[\s+([-+0-9.eE,\s]+?)\s+\]", lambda match: "[" + " ".join(match.group(1).split()) + "]", text)
    path.write_text(text + "\n")


LINE_KEYS = ("name", "row", "figure", "reference", "reference_source", "ratio", "tolerance", "gated", "within",
             "pending", "note")


def read_result(path):
    result = files.read_json(path, "check result", CheckError)
    if not isinstance(result, dict) or next(iter(result), None) != "generated_by":
        raise CheckError(f"{path}: the first field is not generated_by")
    lines = result.get("lines")
    if not isinstance(lines, list) or not lines:
        raise CheckError(f"{path}: no relation lines")
    for entry in lines:
        if not isinstance(entry, dict) or any(key not in entry for key in LINE_KEYS):
            raise CheckError(f"{path}: a relation line lacks one of {', '.join(LINE_KEYS)}")
        for key in ("figure", "reference", "ratio"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CheckError(f"{path}: {entry['name']} {key} = {value!r} is not a number")
    try:
        profile = result["profiles"]["inl_sigma"]
        codes = 2 ** profile["bits"]
        for run in profile["runs"]:
            if any(len(run[key]) != codes for key in ("predicted_lsb", "segmented_lsb", "unary_lsb")):
                raise CheckError(f"{path}: an INL sigma profile is not {codes} codes long")
        for case in result["profiles"]["output_resistance"].values():
            lengths = {len(values) for key, values in case.items() if key.endswith("_lsb")}
            if len(lengths) != 1:
                raise CheckError(f"{path}: output resistance profiles of unequal length")
    except (KeyError, TypeError, AttributeError):
        raise CheckError(f"{path}: the profiles are incomplete") from None
    return result


def describe(entry):
    if not entry["gated"]:
        state = "reported"
    elif entry["within"]:
        state = "within"
    else:
        state = "MISSED, row pending" if entry["pending"] else "MISSED"
    tolerance = entry["tolerance"]
    tolerance = f"{tolerance * 100:g} percent" if isinstance(tolerance, (int, float)) else tolerance
    return (f"{entry['name']}: {entry['figure']:.5g} against {entry['reference']:.5g} ({entry['reference_source']}), "
            f"ratio {entry['ratio']:.4f}, tolerance {tolerance}, {state}. {entry['note']}")


# plots
def plot(result, folder):
    """The INL sigma profile and the output-resistance bow, each naming the command that made it."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    made = f"made by {result['generated_by']}"

    # INL sigma profile
    profile = result["profiles"]["inl_sigma"]
    codes = np.arange(2 ** profile["bits"])
    chart, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for run, colour in zip(profile["runs"], ("tab:blue", "tab:red", "tab:green", "tab:purple")):
        axes.plot(codes, run["predicted_lsb"], color=colour, label=f"relation, {run['unit_sigma_pct']:g} %")
        axes.plot(codes[::3], run["segmented_lsb"][::3], "o", markersize=2.5, color=colour,
                  label=f"brute force, segmented, {run['unit_sigma_pct']:g} %")
        axes.plot(codes[1::3], run["unary_lsb"][1::3], "x", markersize=2.5, color=colour,
                  label=f"brute force, unary, {run['unit_sigma_pct']:g} %")
    axes.set_xlabel("code")
    axes.set_ylabel("INL sigma (LSB)")
    axes.set_xlim(0, codes[-1])
    top = max(max(run["predicted_lsb"]) for run in profile["runs"])
    axes.set_ylim(0, 1.45 * top)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper center", ncol=2)
    axes.set_title(f"{profile['bits']} bits, {profile['thermometer_bits']} thermometer bits, every third code plotted",
                   fontsize=9)
    chart.text(0.99, 0.01, made, fontsize=6, ha="right", va="bottom", color="grey")
    chart.tight_layout(rect=(0, 0.03, 1, 1))
    paths.append(save(chart, folder / "relations_inl_sigma.png", made, pyplot))

    # output-resistance bow, the differential of each r0 on a scale of its own
    cases = list(result["profiles"]["output_resistance"].values())
    chart, panels = pyplot.subplots(1, 1 + len(cases), figsize=(4 + 3.6 * len(cases), 3.4))
    views = [(panels[0], "single_ended", cases)] + [(axes, "differential", [case])
                                                    for axes, case in zip(panels[1:], cases)]
    for axes, output, shown in views:
        for case, colour in zip(shown, ("tab:blue", "tab:red") if output == "single_ended" else ("tab:purple",)):
            codes = np.arange(len(case[f"{output}_relation_lsb"]))
            name = f"r0 {case['rout_ohm'] / 1e6:g} MOhm"
            axes.plot(codes, case[f"{output}_relation_lsb"], color=colour, label=f"relation, {name}")
            axes.plot(codes[::8], case[f"{output}_nodal_lsb"][::8], "o", markersize=3, color=colour,
                      label=f"nodal, {name}")
            axes.plot(codes[4::8], case[f"{output}_ngspice_lsb"][4::8], "x", markersize=3, color=colour,
                      label=f"ngspice, {name}")
        axes.set_xlabel("code")
        axes.set_ylabel("INL (LSB)")
        axes.ticklabel_format(axis="y", style="sci", scilimits=(-2, 2))
        axes.set_title("drop across the OUTP load" if output == "single_ended"
                       else f"OUTN - OUTP, r0 {shown[0]['rout_ohm'] / 1e6:g} MOhm", fontsize=9)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6)
    chart.text(0.99, 0.01, made, fontsize=6, ha="right", va="bottom", color="grey")
    chart.tight_layout(rect=(0, 0.03, 1, 1))
    paths.append(save(chart, folder / "relations_rout.png", made, pyplot))
    return paths


def save(chart, path, made, pyplot):
    chart.savefig(path, dpi=80, metadata={"Software": None, "Title": made})
    pyplot.close(chart)
    return path
