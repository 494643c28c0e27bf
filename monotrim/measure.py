"""Static transfer of a segmented DAC from the levels of its isolating codes, and the bench's code schedule."""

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
        "idd_ma": 1e3 * largest_supply_current(supply, *segmentation),
        "rebuild_error_lsb": error,
    }


def staircase_figures(raw, codes_file, thermometer_bits=4, binary_bits=4):
    inl, dnl = endpoint_linearity(staircase_transfer(raw, codes_file, thermometer_bits, binary_bits))
    return {"inl_lsb": abs(worst(inl)[1]), "dnl_lsb": abs(worst(dnl, 1)[1])}


# command
def parser():
    top = argparse.ArgumentParser(prog="python -m monotrim.measure", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    writing = commands.add_parser("codes", help="print the d_source code file of a schedule")
    writing.add_argument("schedule", choices=["static", "staircase"])
    writing.add_argument("--slot", type=float, required=True, help="seconds a code, a whole number of clock periods")

    static = commands.add_parser("static", help="rebuild the transfer from the isolating codes")
    staircase = commands.add_parser("staircase", help="linearity of a run through every code")
    for command in (static, staircase):
        command.add_argument("--raw", required=True, help="ngspice raw file, relative to $SIGNOFF_DIR")
        command.add_argument("--codes", required=True, help="d_source code file of the run")
    static.add_argument("--level-error", type=float, default=LEVEL_ERROR_LSB, help="LSB (default %(default)s)")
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
        else:
            figures = staircase_figures(arguments.raw, arguments.codes)
    except (MeasureError, SpiceError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
