"""Summary of make mc, the static bench over many mismatch samples, held against Monotrim's prediction."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from monotrim import files, montecarlo, relations
from monotrim.spice import SpiceError, parse_values

FIGURES = ("inl_raw_lsb", "inl_mid_lsb", "idd_ma")
# signoff writes what the post script prints to post.log, beside ngspice's run.log.
LOG = "post.log"
INL_LIMIT_LSB = 0.5
PERCENTILE = 95
RATIO_WINDOW = (0.8, 1.25)
BRUTE_FORCE_SAMPLES = 20000
SAMPLES_FILE = "samples.csv"
SUMMARY_FILE = "summary.txt"


class MonteCarloError(ValueError):
    pass


# run folders
def sample_folders(folder, count, corner="tt"):
    """Run folders CORNER_sample_1 to CORNER_sample_COUNT, all of them and no others."""
    folder = Path(folder)
    if count < 2:
        raise MonteCarloError(f"{count} samples give no sigma")
    if not folder.is_dir():
        raise MonteCarloError(f"no run folder {folder}")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {}
    for path in folder.iterdir():
        match = pattern.fullmatch(path.name)
        if match and path.is_dir():
            found[int(match.group(1))] = path

    asked = range(1, count + 1)
    missing = [number for number in asked if number not in found]
    if missing:
        raise MonteCarloError(f"{folder}: run folders missing for {len(missing)} of the {count} samples asked for "
                              f"(samples {', '.join(map(str, missing[:10]))}{' ...' if len(missing) > 10 else ''})")
    extra = sorted(set(found) - set(asked))
    if extra:
        raise MonteCarloError(f"{folder}: holds samples beyond the {count} asked for, up to {extra[-1]}, "
                              f"so it is not the run asked for")
    return [found[number] for number in asked]


def read_sample(folder):
    """The figures of one run, from the log of its post script."""
    log = Path(folder) / LOG
    text = files.read_text(log, "post script log", MonteCarloError)
    try:
        figures = parse_values(text, FIGURES)
    except SpiceError as error:
        raise MonteCarloError(f"{log}: {error}") from None
    if figures["inl_raw_lsb"] < 0:
        raise MonteCarloError(f"{log}: inl_raw_lsb = {figures['inl_raw_lsb']} is negative, but it is a magnitude")
    if figures["idd_ma"] <= 0:
        raise MonteCarloError(f"{log}: idd_ma = {figures['idd_ma']} is not a positive current")
    return figures


def read_samples(folder, count, corner="tt"):
    return [read_sample(path) for path in sample_folders(folder, count, corner)]


# statistics
def distribution(values, limit_lsb=INL_LIMIT_LSB):
    """Mean, sigma (n - 1), 95th percentile (numpy's linear), largest and its sample, share within the limit."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MonteCarloError("a distribution needs at least two finite values")
    largest = int(np.argmax(values))
    return {
        "mean": float(values.mean()),
        "sigma": float(values.std(ddof=1)),
        "p95": float(np.percentile(values, PERCENTILE, method="linear")),
        "largest": float(values[largest]),
        "largest_sample": largest + 1,
        "within": float(np.mean(values <= limit_lsb)),
        "within_count": int(np.sum(values <= limit_lsb)),
    }


def measured(samples):
    figures = {name: [sample[name] for sample in samples] for name in FIGURES}
    idd = distribution(figures["idd_ma"])
    return {
        "samples": len(samples),
        "inl_raw": distribution(figures["inl_raw_lsb"]),
        "inl_mid": distribution(figures["inl_mid_lsb"]),
        "idd": {"mean": idd["mean"], "largest": idd["largest"], "largest_sample": idd["largest_sample"]},
    }


def predicted(unit_sigma, thermometer_bits, binary_bits, samples=BRUTE_FORCE_SAMPLES, seed=montecarlo.DEFAULT_SEED):
    """The relation's sigma at mid code and the brute-force distribution of the largest INL."""
    if not 0 < unit_sigma < 1:
        raise MonteCarloError(f"unit sigma {unit_sigma} is not a fraction between 0 and 1")
    bits = thermometer_bits + binary_bits
    units = 2 ** bits - 1
    mid_code = 2 ** (bits - 1)
    worst = montecarlo.worst_inl(unit_sigma, thermometer_bits, binary_bits, samples, seed)
    return {
        "unit_sigma": unit_sigma,
        "thermometer_bits": thermometer_bits,
        "binary_bits": binary_bits,
        "mid_code": mid_code,
        "samples": samples,
        "seed": seed,
        "inl_mid_sigma": float(relations.random_inl_sigma(mid_code, units, unit_sigma)),
        "inl_raw": distribution(worst),
    }


def ratio_row(name, measured_value, predicted_value, source):
    if not predicted_value > 0:
        raise MonteCarloError(f"{name}: the prediction {predicted_value} gives no ratio")
    ratio = measured_value / predicted_value
    low, high = RATIO_WINDOW
    return {"name": name, "measured": measured_value, "predicted": predicted_value, "ratio": ratio,
            "inside": low <= ratio <= high, "source": source}


def comparisons(measure, predict):
    """Like against like: mid-code sigma against the relation, the largest INL against brute force."""
    brute_force = f"montecarlo.worst_inl, {predict['samples']} samples"
    return [
        ratio_row(f"sigma of inl_mid_lsb (code {predict['mid_code']})", measure["inl_mid"]["sigma"],
                  predict["inl_mid_sigma"], "relations.random_inl_sigma"),
        ratio_row("inl_raw_lsb mean", measure["inl_raw"]["mean"], predict["inl_raw"]["mean"], brute_force),
        ratio_row("inl_raw_lsb 95th percentile", measure["inl_raw"]["p95"], predict["inl_raw"]["p95"], brute_force),
        ratio_row(f"share within {INL_LIMIT_LSB} LSB", measure["inl_raw"]["within"], predict["inl_raw"]["within"],
                  brute_force),
    ]


# design file
def sizing(path):
    """Unit sigma (a fraction) and segmentation that monotrim size wrote into the design file."""
    design = files.read_json(path, "design file", MonteCarloError)
    try:
        sigma_pct = design["unit"]["sigma_pct"]
        thermometer_bits = design["dac"]["thermometer_bits"]
        binary_bits = design["dac"]["binary_bits"]
    except (KeyError, TypeError):
        raise MonteCarloError(f"{path}: needs unit.sigma_pct, dac.thermometer_bits and dac.binary_bits") from None
    for name, value in (("thermometer_bits", thermometer_bits), ("binary_bits", binary_bits)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise MonteCarloError(f"{path}: dac.{name} = {value!r} is not a whole number")
    if isinstance(sigma_pct, bool) or not isinstance(sigma_pct, (int, float)) or not 0 < sigma_pct < 100:
        raise MonteCarloError(f"{path}: unit.sigma_pct = {sigma_pct!r} is not a percentage")
    return sigma_pct / 100, thermometer_bits, binary_bits


# report
def summary_text(measure, predict, rows, corner):
    raw, mid, idd = measure["inl_raw"], measure["inl_mid"], measure["idd"]
    lines = [
        f"make mc: static bench of dac8, {measure['samples']} mismatch samples at {corner}",
        "Sigma is the sample standard deviation (n - 1). The 95th percentile is numpy's default linear one.",
        "",
        f"inl_raw_lsb  mean {raw['mean']:.4f}  sigma {raw['sigma']:.4f}  p95 {raw['p95']:.4f}  "
        f"largest {raw['largest']:.4f} (sample {raw['largest_sample']})",
        f"             within {INL_LIMIT_LSB} LSB: {raw['within_count']} of {measure['samples']} "
        f"({raw['within']:.4f})",
        f"inl_mid_lsb  mean {mid['mean']:.4f}  sigma {mid['sigma']:.4f}",
        f"idd_ma       mean {idd['mean']:.5f}  largest {idd['largest']:.5f} (sample {idd['largest_sample']})",
        "",
        f"Prediction at a unit sigma of {100 * predict['unit_sigma']:.4g} percent, "
        f"{predict['thermometer_bits']} + {predict['binary_bits']} bits, brute force with seed {predict['seed']}",
        f"{'figure':<34}{'measured':>10}{'predicted':>11}{'ratio':>8}  source",
    ]
    low, high = RATIO_WINDOW
    for row in rows:
        flag = "" if row["inside"] else f"  outside {low} to {high}, a finding"
        lines.append(f"{row['name']:<34}{row['measured']:>10.4f}{row['predicted']:>11.4f}{row['ratio']:>8.3f}  "
                     f"{row['source']}{flag}")
    return "\n".join(lines) + "\n"


def write_samples(path, samples):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", *FIGURES])
        for number, sample in enumerate(samples, start=1):
            writer.writerow([number, *(f"{sample[name]:.6g}" for name in FIGURES)])


# command
def parser():
    command = argparse.ArgumentParser(prog="python -m monotrim.mc", description=__doc__)
    command.add_argument("runs", help="folder of the bench's run folders, such as build/mc/signoff/spec/static")
    command.add_argument("--samples", type=int, required=True, help="samples asked of signoff sim")
    command.add_argument("--corner", default="tt", help="corner of the samples (default %(default)s)")
    command.add_argument("--design", required=True, help="design file with the sizing's unit sigma")
    command.add_argument("--out", required=True, help="folder for samples.csv and summary.txt")
    command.add_argument("--brute-force-samples", type=int, default=BRUTE_FORCE_SAMPLES,
                         help="draws of the brute-force prediction (default %(default)s)")
    return command


def main(argv=None):
    arguments = parser().parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # A failed summary must not leave the last run's files looking current.
    for name in (SAMPLES_FILE, SUMMARY_FILE):
        (out / name).unlink(missing_ok=True)

    try:
        samples = read_samples(arguments.runs, arguments.samples, arguments.corner)
        measure = measured(samples)
        predict = predicted(*sizing(arguments.design), samples=arguments.brute_force_samples)
        rows = comparisons(measure, predict)
    except MonteCarloError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1

    text = summary_text(measure, predict, rows, arguments.corner)
    write_samples(out / SAMPLES_FILE, samples)
    (out / SUMMARY_FILE).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
