"""Static transfer, settling, glitch, output resistance and trim window of a segmented DAC from its bench runs, and the benches' code schedules."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from monotrim import files
from monotrim.spice import SpiceError, read_traces

CLOCK_PERIOD = 100e-9
# A code applied on a falling clock edge is loaded on the rising edge this much later.
UPDATE_DELAY = 50e-9
LEVEL_ERROR_LSB = 0.004
# Times in a code file are written to 12 digits, so they sit on the grid to far better than this.
GRID_TOLERANCE = 1e-9
BIT = {"0s": 0, "1s": 1}


class MeasureError(ValueError):
    pass


# segmentation
def check_segmentation(thermometer_bits, binary_bits):
    if not (1 <= thermometer_bits and 1 <= binary_bits and thermometer_bits + binary_bits <= 16):
        raise MeasureError(f"no segmented DAC with {thermometer_bits} thermometer and {binary_bits} binary bits")
    return 2 ** (thermometer_bits + binary_bits)


def lines(code, thermometer_bits=4, binary_bits=4):
    """Decoder lines that a code turns on, t<j> while the upper code is above j and b<i> for bit i of the lower code."""
    count = check_segmentation(thermometer_bits, binary_bits)
    if not 0 <= code < count:
        raise MeasureError(f"code {code} outside 0 to {count - 1}")
    upper, lower = divmod(code, 2 ** binary_bits)
    return [f"t{j}" for j in range(upper)] + [f"b{i}" for i in range(binary_bits) if lower >> i & 1]


def isolating_codes(thermometer_bits=4, binary_bits=4):
    """Codes whose levels give every cell by one difference, then full scale as the check of the rebuild."""
    count = check_segmentation(thermometer_bits, binary_bits)
    binary = [2 ** i for i in range(binary_bits)]
    thermometer = [2 ** binary_bits * m for m in range(1, 2 ** thermometer_bits)]
    return [0, *binary, *thermometer, count - 1]


def cells(thermometer_bits=4, binary_bits=4):
    """For each line, the isolating codes whose levels differ by its cell alone, as (on, off)."""
    check_segmentation(thermometer_bits, binary_bits)
    pairs = {f"b{i}": (2 ** i, 0) for i in range(binary_bits)}
    step = 2 ** binary_bits
    pairs.update({f"t{j}": (step * (j + 1), step * j) for j in range(2 ** thermometer_bits - 1)})
    return pairs


# rebuild
def coefficients(code, thermometer_bits=4, binary_bits=4):
    """The rebuilt level of a code as {isolating code: coefficient}, L(0) plus one difference a line."""
    pairs = cells(thermometer_bits, binary_bits)
    weights = {0: 1}
    for line in lines(code, thermometer_bits, binary_bits):
        on, off = pairs[line]
        weights[on] = weights.get(on, 0) + 1
        weights[off] = weights.get(off, 0) - 1
    return {level: weight for level, weight in weights.items() if weight}


def checked_levels(levels, thermometer_bits=4, binary_bits=4):
    expected = isolating_codes(thermometer_bits, binary_bits)
    missing = [code for code in expected if code not in levels]
    extra = sorted(code for code in levels if code not in expected)
    if missing:
        raise MeasureError(f"no level for code {', '.join(map(str, missing))}")
    if extra:
        raise MeasureError(f"level for code {', '.join(map(str, extra))}, which is not an isolating code")

    values = {}
    for code in expected:
        try:
            values[code] = float(levels[code])
        except (TypeError, ValueError):
            raise MeasureError(f"level of code {code} is not a number: {levels[code]!r}") from None
        if not math.isfinite(values[code]):
            raise MeasureError(f"level of code {code} is {values[code]}")
    return values


def rebuild(levels, thermometer_bits=4, binary_bits=4):
    """Every code's level as the sum of the cells it turns on, from the levels of the isolating codes."""
    values = checked_levels(levels, thermometer_bits, binary_bits)
    transfer = []
    for code in range(2 ** (thermometer_bits + binary_bits)):
        terms = coefficients(code, thermometer_bits, binary_bits)
        transfer.append(sum(weight * values[level] for level, weight in terms.items()))
    return np.array(transfer)


def rebuild_bound(level_error_lsb=LEVEL_ERROR_LSB, thermometer_bits=4, binary_bits=4):
    """Largest difference in LSB between the measured and the rebuilt full scale that level errors explain.

    The rebuilt full scale is a signed sum of levels, so its error is bound by the sum of the
    magnitudes of its coefficients, and the measured level at full scale adds one more.
    """
    if not (math.isfinite(level_error_lsb) and level_error_lsb > 0):
        raise MeasureError(f"level error must be a positive number of LSB, not {level_error_lsb}")
    full_scale = 2 ** (thermometer_bits + binary_bits) - 1
    terms = sum(abs(weight) for weight in coefficients(full_scale, thermometer_bits, binary_bits).values())
    return (terms + 1) * level_error_lsb


def rebuild_error(levels, level_error_lsb=LEVEL_ERROR_LSB, thermometer_bits=4, binary_bits=4):
    """Measured minus rebuilt full scale in LSB of the rebuilt endpoint line, refused beyond rebuild_bound."""
    transfer = rebuild(levels, thermometer_bits, binary_bits)
    lsb = endpoint_lsb(transfer)
    error = (float(levels[len(transfer) - 1]) - transfer[-1]) / lsb
    bound = rebuild_bound(level_error_lsb, thermometer_bits, binary_bits)
    if not abs(error) <= bound:
        raise MeasureError(f"rebuild check failed: the level at code {len(transfer) - 1} is {error:.4g} LSB "
                           f"off the rebuilt full scale, beyond the bound of {bound:.4g} LSB")
    return float(error)


def level_errors(levels, reference, thermometer_bits=4, binary_bits=4):
    """Each isolating level's distance from a reference level of the same code, in LSB of the reference.

    The reference is usually an operating point of the block at each code, and its LSB is its
    own full scale over the number of steps.
    """
    measured = checked_levels(levels, thermometer_bits, binary_bits)
    held = checked_levels(reference, thermometer_bits, binary_bits)
    full_scale = 2 ** (thermometer_bits + binary_bits) - 1
    lsb = abs(held[full_scale] - held[0]) / full_scale
    if not lsb > 0:
        raise MeasureError("the reference levels at 0 and full scale are equal, so they give no LSB")
    return {code: abs(measured[code] - held[code]) / lsb for code in measured}


def largest_supply_current(levels, thermometer_bits=4, binary_bits=4):
    """Largest rebuilt supply current over all codes, in the unit of the levels."""
    return float(np.max(rebuild(levels, thermometer_bits, binary_bits)))


# linearity
def endpoint_lsb(transfer):
    transfer = np.asarray(transfer, dtype=float)
    if transfer.ndim != 1 or transfer.size < 3:
        raise MeasureError(f"a transfer needs at least three codes, this one has {transfer.size}")
    if not np.all(np.isfinite(transfer)):
        raise MeasureError(f"transfer holds a non-finite value at code {int(np.argmin(np.isfinite(transfer)))}")
    if transfer[-1] == transfer[0]:
        raise MeasureError("transfer has zero full scale")
    return (transfer[-1] - transfer[0]) / (transfer.size - 1)


def endpoint_linearity(transfer):
    """INL of every code and DNL of every step in LSB of the endpoint line, which may fall.

    dnl[k - 1] is the step into code k.
    """
    lsb = endpoint_lsb(transfer)
    transfer = np.asarray(transfer, dtype=float)
    inl = (transfer - transfer[0] - np.arange(transfer.size) * lsb) / lsb
    dnl = np.diff(transfer) / lsb - 1
    return inl, dnl


def worst(values, first_code=0):
    """The code and signed value of the largest magnitude, the first such code on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick the worst from")
    index = int(np.argmax(np.abs(values)))
    return first_code + index, float(values[index])


# code files
def periods(slot):
    """Clock periods in a slot, refused unless whole."""
    count = round(slot / CLOCK_PERIOD) if math.isfinite(slot) else 0
    if count < 1 or abs(slot / CLOCK_PERIOD - count) > GRID_TOLERANCE:
        raise MeasureError(f"slot of {slot} s is not a whole number of {CLOCK_PERIOD:g} s clock periods")
    return count


def schedule(name, thermometer_bits=4, binary_bits=4):
    if name == "static":
        return isolating_codes(thermometer_bits, binary_bits)
    if name == "staircase":
        return list(range(check_segmentation(thermometer_bits, binary_bits)))
    if name == "dynamic":
        full_scale = check_segmentation(thermometer_bits, binary_bits) - 1
        middle = (full_scale + 1) // 2
        return [0, full_scale, 0, middle - 1, middle, middle - 1]
    raise MeasureError(f"no schedule named {name}")


def code_file(codes, slot, command, bits=8):
    """Text of a d_source file that applies code k at k slots, code bits highest first."""
    periods(slot)
    rows = [f"* Generated by {command}, do not edit",
            f"* code k at k slots of {slot:.12g} s, loaded {UPDATE_DELAY * 1e9:g} ns later on the rising clock edge"]
    for index, code in enumerate(codes):
        if not 0 <= code < 2 ** bits:
            raise MeasureError(f"code {code} does not fit in {bits} bits")
        states = " ".join(f"{code >> bit & 1}s" for bit in reversed(range(bits)))
        rows.append(f"{index * slot:.12g} {states}")
    return "\n".join(rows) + "\n"


def write_codes(path, codes, slot, command, bits=8):
    Path(path).write_text(code_file(codes, slot, command, bits))


def read_codes(path, bits=8):
    """Times and codes of a d_source code file, checked against the slot grid that its first two times set."""
    text = files.read_text(path, "codes file", MeasureError)
    times, codes, slot = [], [], None
    for number, row in enumerate(text.splitlines(), start=1):
        fields = row.split()
        if not fields or fields[0].startswith("*"):
            continue
        where = f"{path}, line {number}"

        # time and bits
        try:
            time = float(fields[0])
        except ValueError:
            raise MeasureError(f"{where}: garbled line {row.strip()!r}") from None
        if not math.isfinite(time):
            raise MeasureError(f"{where}: garbled time {fields[0]!r}")
        if len(fields) != bits + 1:
            raise MeasureError(f"{where}: {len(fields) - 1} bits, expected {bits}")
        bad = [field for field in fields[1:] if field not in BIT]
        if bad:
            raise MeasureError(f"{where}: bit {bad[0]!r} is neither 0s nor 1s")

        # slot grid
        if times and time <= times[-1]:
            raise MeasureError(f"{where}: time {time:g} does not rise from {times[-1]:g}")
        if len(times) == 1:
            slot = time - times[0]
            try:
                periods(slot)
            except MeasureError as error:
                raise MeasureError(f"{where}: {error}") from None
        expected = len(times) * slot if times else 0.0
        if abs(time - expected) > GRID_TOLERANCE * (slot or CLOCK_PERIOD):
            raise MeasureError(f"{where}: time {time:g} is off the slot grid, expected {expected:g}")

        times.append(time)
        codes.append(int("".join(field[0] for field in fields[1:]), 2))

    if len(codes) < 2:
        raise MeasureError(f"{path} holds {len(codes)} codes, a slot needs at least two")
    return np.array(times), codes


def sample_times(times):
    """Each code is sampled at the end of its slot, on the update edge of the next code.

    The sample on that edge still reads the old code, because d_cosim moves the lines a delay later
    (0.3 ns in the benches).
    """
    times = np.asarray(times, dtype=float)
    return times + (times[1] - times[0]) + UPDATE_DELAY


# traces
def sample(time, trace, at):
    """Trace values at the given times, linear between timepoints."""
    time, trace = np.asarray(time, dtype=float), np.asarray(trace, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if time.size < 2 or time.shape != trace.shape or np.any(np.diff(time) < 0):
        raise MeasureError("a trace needs at least two timepoints in rising order and one value each")

    # The benches stop on their last sample time, so we take a sample a rounding error past either end.
    slack = GRID_TOLERANCE * (time[-1] - time[0])
    outside = at[(at < time[0] - slack) | (at > time[-1] + slack) | ~np.isfinite(at)]
    if outside.size:
        raise MeasureError(f"sample time {outside[0]:g} s is outside the trace, {time[0]:g} s to {time[-1]:g} s")
    return np.interp(at, time, trace)


def bench_levels(raw, codes_file, bits=8):
    """Differential level and supply current of each code in the file, as {code: value} twice."""
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError("SIGNOFF_DIR is not set")
    times, codes = read_codes(codes_file, bits)
    repeated = sorted({code for code in codes if codes.count(code) > 1})
    if repeated:
        raise MeasureError(f"{codes_file} holds code {', '.join(map(str, repeated))} more than once")

    traces = read_traces(Path(os.environ["SIGNOFF_DIR"]) / raw, ["time", "v(outp)", "v(outn)", "i(vdd)"])
    at = sample_times(times)
    output = sample(traces["time"], traces["v(outp)"] - traces["v(outn)"], at)

    # ngspice reads a supply that delivers current as negative.
    supply = -sample(traces["time"], traces["i(vdd)"], at)
    return dict(zip(codes, output)), dict(zip(codes, supply))


def staircase_transfer(raw, codes_file, thermometer_bits=4, binary_bits=4):
    """Differential level of every code in order, from a run through all of them."""
    count = check_segmentation(thermometer_bits, binary_bits)
    output, _ = bench_levels(raw, codes_file, thermometer_bits + binary_bits)
    missing = [code for code in range(count) if code not in output]
    if missing:
        raise MeasureError(f"{codes_file} leaves out code {', '.join(map(str, missing[:10]))}"
                           + (", ..." if len(missing) > 10 else ""))
    return np.array([output[code] for code in range(count)])


# figures
def static_figures(raw, codes_file, level_error_lsb=LEVEL_ERROR_LSB, thermometer_bits=4, binary_bits=4):
    segmentation = (thermometer_bits, binary_bits)
    output, supply = bench_levels(raw, codes_file, sum(segmentation))
    error = rebuild_error(output, level_error_lsb, *segmentation)

    # The measured full scale is the endpoint, once the rebuild has passed its check.
    transfer = rebuild(output, *segmentation)
    transfer[-1] = output[len(transfer) - 1]
    inl, _ = endpoint_linearity(transfer)
    return {
        "inl_raw_lsb": abs(worst(inl)[1]),
        "inl_mid_lsb": float(inl[len(inl) // 2]),
        "idd_ma": 1e3 * largest_supply_current(supply, *segmentation),
        "rebuild_error_lsb": error,
    }


def staircase_figures(raw, codes_file, thermometer_bits=4, binary_bits=4):
    inl, dnl = endpoint_linearity(staircase_transfer(raw, codes_file, thermometer_bits, binary_bits))
    return {"inl_lsb": abs(worst(inl)[1]), "dnl_lsb": abs(worst(dnl, 1)[1])}


# settling and glitch
SETTLING_BAND_LSB = 0.5


def window(time, trace, start, end):
    """Timepoints of a trace from start to end, with the trace's values at both ends put in."""
    time, trace = np.asarray(time, dtype=float), np.asarray(trace, dtype=float)
    ends = sample(time, trace, [start, end])
    inside = (time > start) & (time < end)
    return np.concatenate(([start], time[inside], [end])), np.concatenate(([ends[0]], trace[inside], [ends[1]]))


def settling_time(time, trace, start, end, band):
    """Time from start to the last exit from the band around the trace's value at end.

    The trace must start outside the band, or no step was seen. The value at end stands for the
    final level only if the trace has stayed in the band since the middle of the window at the
    latest, so a step that settles later, or never, gives no figure either.
    """
    if not (math.isfinite(band) and band > 0):
        raise MeasureError(f"settling band must be a positive number, not {band}")
    if not end > start:
        raise MeasureError(f"settling window from {start:g} s to {end:g} s is empty")
    time, trace = window(time, trace, start, end)
    departure = np.abs(trace - trace[-1])
    if not departure[0] > band:
        raise MeasureError(f"the step at {start:g} s starts inside its {band:g} band, so no step was seen")

    # last timepoint outside, then the band edge between it and the next
    last = int(np.nonzero(departure > band)[0][-1])
    share = (departure[last] - band) / (departure[last] - departure[last + 1])
    settled = float(time[last] + share * (time[last + 1] - time[last]) - start)
    if settled > (end - start) / 2:
        raise MeasureError(f"the step at {start:g} s leaves its {band:g} band {settled:g} s later, "
                           f"in the second half of its slot, so it has not settled")
    return settled


def net_area(time, trace, start, end):
    """Signed area of the trace's departure from its value at end, from start to end."""
    time, trace = window(time, trace, start, end)
    departure = trace - trace[-1]
    return float(np.sum((departure[1:] + departure[:-1]) * np.diff(time)) / 2)


def average(time, trace, start, end):
    time, trace = window(time, trace, start, end)
    return float(np.sum((trace[1:] + trace[:-1]) * np.diff(time)) / 2 / (end - start))


def steps(codes_file, bits=8):
    """Each code change of a code file as (old, new, update edge, end of slot)."""
    times, codes = read_codes(codes_file, bits)
    edges = sample_times(times)
    return [(codes[k - 1], codes[k], edges[k - 1], edges[k]) for k in range(1, len(codes))]


def dynamic_figures(raw, codes_file, thermometer_bits=4, binary_bits=4):
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError("SIGNOFF_DIR is not set")
    full_scale = check_segmentation(thermometer_bits, binary_bits) - 1
    middle = (full_scale + 1) // 2
    changes = {(old, new): (start, end) for old, new, start, end in steps(codes_file, thermometer_bits + binary_bits)}
    wanted = [(0, full_scale), (full_scale, 0), (middle - 1, middle), (middle, middle - 1)]
    missing = [f"{old} to {new}" for old, new in wanted if (old, new) not in changes]
    if missing:
        raise MeasureError(f"{codes_file} has no step {', '.join(missing)}")

    traces = read_traces(Path(os.environ["SIGNOFF_DIR"]) / raw, ["time", "v(outp)", "v(outn)", "i(vdd)"])
    time, output = traces["time"], traces["v(outp)"] - traces["v(outn)"]

    # LSB from the full-scale step, whichever way the output falls
    bottom, top = sample(time, output, [changes[(0, full_scale)][0], changes[(0, full_scale)][1]])
    lsb = abs(top - bottom) / full_scale
    if not lsb > 0:
        raise MeasureError("codes 0 and full scale read the same level")

    band = SETTLING_BAND_LSB * lsb
    settle = {step: settling_time(time, output, *changes[step], band) for step in wanted}
    glitch = {step: net_area(time, output, *changes[step]) for step in wanted[2:]}

    # ngspice reads a supply that delivers current as negative.
    supply = average(time, -traces["i(vdd)"], time[0], time[-1])
    return {
        "settle_fs_ns": 1e9 * max(settle[wanted[0]], settle[wanted[1]]),
        "settle_mid_ns": 1e9 * max(settle[wanted[2]], settle[wanted[3]]),
        "idd_avg_ma": 1e3 * supply,
        "glitch_mid_pvs": 1e12 * max(abs(glitch[wanted[2]]), abs(glitch[wanted[3]])),
        "settle_fs_rise_ns": 1e9 * settle[wanted[0]],
        "settle_fs_fall_ns": 1e9 * settle[wanted[1]],
        "settle_mid_rise_ns": 1e9 * settle[wanted[2]],
        "settle_mid_fall_ns": 1e9 * settle[wanted[3]],
        "glitch_mid_rise_pvs": 1e12 * glitch[wanted[2]],
        "glitch_mid_fall_pvs": 1e12 * glitch[wanted[3]],
        "lsb_mv": 1e3 * lsb,
    }


# output resistance
UNIT_CURRENT_A = 4e-6
SWING_V = 0.51
# scale of a DC source sweep, as spicelib names it
SWEEP = "v(v-sweep)"
# ngspice steps the sweep by adding its step, so its ends sit within rounding of the deck's values.
SWEEP_TOLERANCE_V = 1e-9


def rout_cells(thermometer_bits=4, binary_bits=4):
    """Each cell of the rout bench with the current trace of the output that it is swept on."""
    check_segmentation(thermometer_bits, binary_bits)
    switched = [f"t{j}" for j in range(2 ** thermometer_bits - 1)] + [f"b{i}" for i in range(binary_bits)]
    return {**{line: "i(voutp)" for line in switched}, "ref": "i(vref)"}


def unit_rout_mohm(high, low, swing_v=SWING_V, unit_a=UNIT_CURRENT_A):
    """Output resistance referred to one unit, in MOhm, from the cell's currents at VDD and at VDD - swing.

    V_A is the cell's own current, the mean of the two, over its slope, so a cell that carries only
    leakage reads low. A current that rises as the output falls is a negative output conductance,
    a wrong sweep or a wrong trace and not a high resistance, so it gives no figure, and nor does
    a current that does not move.
    """
    for end, current in (("VDD", high), ("the bottom of the swing", low)):
        if not (math.isfinite(current) and current > 0):
            raise MeasureError(f"current at {end} is {current:g} A, not a positive number")
    if not high > low:
        raise MeasureError(f"current changes by {high - low:g} A from VDD to the bottom of the swing, "
                           f"so it does not fall with the output")
    return (high + low) / 2 * swing_v / (high - low) / unit_a / 1e6


def lowest(figures):
    """The name and value of the least figure, the first such name on a tie."""
    values = {name: float(value) for name, value in figures.items()}
    if not values or not all(math.isfinite(value) for value in values.values()):
        raise MeasureError("no finite figures to pick the lowest from")
    name = min(values, key=values.get)
    return name, values[name]


def sweep_ends(raw, trace, swing_v=SWING_V):
    """Current of a trace at the first and the last point of a sweep of the output drop from 0 to swing_v."""
    traces = read_traces(raw, [SWEEP, trace])
    drop = traces[SWEEP]
    if drop.size < 2 or abs(drop[0]) > SWEEP_TOLERANCE_V or abs(drop[-1] - swing_v) > SWEEP_TOLERANCE_V:
        raise MeasureError(f"{raw} sweeps the output drop from {drop[0]:g} V to {drop[-1]:g} V, "
                           f"not from 0 to {swing_v:g} V")
    return float(traces[trace][0]), float(traces[trace][-1])


def rout_figures(stem, thermometer_bits=4, binary_bits=4):
    """Every cell's figure and the lowest as rout_unit_mohm, with the cell that gives it."""
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    for cell, trace in rout_cells(thermometer_bits, binary_bits).items():
        high, low = sweep_ends(folder / f"{stem}_{cell}.raw", trace)
        try:
            figures[cell] = unit_rout_mohm(high, low)
        except MeasureError as error:
            raise MeasureError(f"cell {cell}: {error}") from None
    cell, value = lowest(figures)
    return {**{f"rout_{name}_mohm": figure for name, figure in figures.items()}, "rout_unit_mohm": value}, cell


# trim window
TRIM_BITS = 4
TRIM_LEAST_TOGGLES = 40
TRIM_TRACE = "i(voutp)"
# Each level is read this long before the next code's bridge edges start.
TRIM_SAMPLE_LEAD = 1e-9


def trim_schedule(bits=TRIM_BITS):
    """Trim codes of the bench, from 0 up to full scale and back down to 0, one slot each."""
    top = 2 ** bits - 1
    return [*range(top + 1), *range(top - 1, -1, -1)]


def read_trim_codes(path, bits=TRIM_BITS):
    """Times and trim codes of a d_source file that holds the bits highest first, then their complements."""
    times, words = read_codes(path, 2 * bits)
    mask = 2 ** bits - 1
    codes = []
    for time, word in zip(times, words):
        code, complement = word >> bits, word & mask
        if complement != mask ^ code:
            raise MeasureError(f"{path}: at {time:g} s the complements {complement:0{bits}b} "
                               f"do not match the bits {code:0{bits}b}")
        codes.append(code)
    return times, codes


def toggles(codes):
    """Trim bits that change from each code to the next, a bit and its complement counting once."""
    return sum(bin(old ^ new).count("1") for old, new in zip(codes, codes[1:]))


def checked_trim_schedule(codes, codes_file, bits=TRIM_BITS):
    expected = trim_schedule(bits)
    if len(codes) != len(expected):
        raise MeasureError(f"{codes_file} holds {len(codes)} slots, the trim bench steps {len(expected)}")
    count = toggles(codes)
    if count < TRIM_LEAST_TOGGLES:
        raise MeasureError(f"{codes_file} gives {count} bit toggles, fewer than the {TRIM_LEAST_TOGGLES} "
                           f"that the bench must show")
    if codes != expected:
        slot = next(index for index, (code, want) in enumerate(zip(codes, expected)) if code != want)
        raise MeasureError(f"{codes_file} holds code {codes[slot]} in slot {slot}, where the steps "
                           f"up to {2 ** bits - 1} and back down put {expected[slot]}")
    return count


def design_units(design):
    """The unit current in A and the units of an MSB cell, from the design file."""
    data = files.read_json(design, "design file", MeasureError)
    try:
        unit = float(data["dac"]["unit_current_ua"]) * 1e-6
        cell_units = float(data["derived"]["msb_cell_units"])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{design}: no usable dac.unit_current_ua and derived.msb_cell_units ({error!r})") from None
    if not (math.isfinite(unit) and unit > 0 and math.isfinite(cell_units) and cell_units > 0):
        raise MeasureError(f"{design}: unit current {unit:g} A and {cell_units:g} units a cell are not both positive")
    return unit, cell_units


def trim_window(levels, unit_a, cell_units, bits=TRIM_BITS):
    """Figures of the window from the cell current of every slot of trim_schedule, in A.

    The step farthest from the mean is picked over the way up, and its ratio to the mean step
    minus 1 is returned with the code that it steps into.
    """
    levels = np.asarray(levels, dtype=float)
    top = 2 ** bits - 1
    if levels.shape != (2 * top + 1,) or not np.all(np.isfinite(levels)):
        raise MeasureError(f"the trim window needs {2 * top + 1} finite levels, not {levels.size}")
    up, down = levels[:top + 1], levels[top:][::-1]
    span = up[top] - up[0]
    if not span > 0:
        raise MeasureError(f"the window does not open: code {top} carries {up[top]:.6g} A "
                           f"against {up[0]:.6g} A at code 0")

    mean_step = span / top
    code, deviation = worst(np.diff(up) / mean_step - 1, first_code=1)
    figures = {
        "trim_step_ua": 1e6 * mean_step,
        "trim_half_range_lsb": span / 2 / unit_a,
        "trim_centre_lsb": ((up[top] + up[0]) / 2 - cell_units * unit_a) / unit_a,
        "trim_dnl_step": deviation,
        "trim_repeat_lsb": float(np.max(np.abs(up[:top] - down[:top]))) / unit_a,
    }
    return figures, code


def trim_figures(raw, codes_file, design, bits=TRIM_BITS):
    """The window's figures and the run's cost a toggle, with the code whose step is farthest from the mean."""
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError("SIGNOFF_DIR is not set")
    unit, cell_units = design_units(design)
    times, codes = read_trim_codes(codes_file, bits)
    count = checked_trim_schedule(codes, codes_file, bits)

    # A run that stopped early ends before its last slot does.
    traces = read_traces(Path(os.environ["SIGNOFF_DIR"]) / raw, ["time", TRIM_TRACE])
    time, current = traces["time"], traces[TRIM_TRACE]
    slot = times[1] - times[0]
    end = times[-1] + slot
    if time[-1] < end - GRID_TOLERANCE * slot:
        raise MeasureError(f"{raw} ends at {time[-1]:g} s, before the end of the last slot at {end:g} s, "
                           f"so the run stopped early")

    levels = sample(time, current, times + slot - TRIM_SAMPLE_LEAD)
    figures, code = trim_window(levels, unit, cell_units, bits)
    figures["trim_toggles"] = count
    figures["trim_points_per_toggle"] = int(np.count_nonzero(time >= times[1])) / count
    return figures, code


# command
def parser():
    top = argparse.ArgumentParser(prog="python -m monotrim.measure", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    writing = commands.add_parser("codes", help="print the d_source code file of a schedule")
    writing.add_argument("schedule", choices=["static", "staircase", "dynamic"])
    writing.add_argument("--slot", type=float, required=True, help="seconds a code, a whole number of clock periods")

    static = commands.add_parser("static", help="rebuild the transfer from the isolating codes")
    staircase = commands.add_parser("staircase", help="linearity of a run through every code")
    for command in (static, staircase):
        command.add_argument("--raw", required=True, help="ngspice raw file, relative to $SIGNOFF_DIR")
        command.add_argument("--codes", required=True, help="d_source code file of the run")
    static.add_argument("--level-error", type=float, default=LEVEL_ERROR_LSB, help="LSB (default %(default)s)")

    dynamic = commands.add_parser("dynamic", help="settling, glitch and average supply current of the code steps")
    dynamic.add_argument("--raw", required=True, help="ngspice raw file, relative to $SIGNOFF_DIR")
    dynamic.add_argument("--codes", required=True, help="d_source code file of the run")

    rout = commands.add_parser("rout", help="output resistance of every cell and the lowest")
    rout.add_argument("--stem", required=True, help="raw files STEM_CELL.raw, relative to $SIGNOFF_DIR")

    trim = commands.add_parser("trim", help="trim window, steps and repeatability of one MSB cell")
    trim.add_argument("--raw", required=True, help="ngspice raw file, relative to $SIGNOFF_DIR")
    trim.add_argument("--codes", required=True, help="d_source file of the trim bits and their complements")
    trim.add_argument("--design", required=True, help="design file with the unit current and the units of a cell")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "codes":
            command = f"python -m monotrim.measure codes {arguments.schedule} --slot {arguments.slot:.12g}"
            print(code_file(schedule(arguments.schedule), arguments.slot, command), end="")
            return 0
        if arguments.command == "static":
            figures = static_figures(arguments.raw, arguments.codes, arguments.level_error)
        elif arguments.command == "staircase":
            figures = staircase_figures(arguments.raw, arguments.codes)
        elif arguments.command == "dynamic":
            figures = dynamic_figures(arguments.raw, arguments.codes)
        elif arguments.command == "rout":
            figures, cell = rout_figures(arguments.stem)
            print(f"rout_unit_mohm is the figure of cell {cell}")
        elif arguments.command == "trim":
            figures, code = trim_figures(arguments.raw, arguments.codes, arguments.design)
            print(f"trim_dnl_step is the step into code {code}")
        else:
            raise MeasureError(f"no command {arguments.command}")
    except (MeasureError, SpiceError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
