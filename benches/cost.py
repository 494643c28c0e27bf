"""Cost figures of one bench run, from ngspice's rusage report and the netlist of the run."""

import os
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^\s*[xmn]\S*\s.*\bsg13_(hv|lv)_(nmos|pmos)\b", re.IGNORECASE)
FIELDS = {
    "bench_seconds": r"Total elapsed time \(seconds\) = (\S+)",
    "bench_analysis_seconds": r"Total analysis time \(seconds\) = (\S+)",
    "bench_iterations": r"Total iterations = (\S+)",
    "bench_timepoints": r"Transient timepoints = (\S+)",
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class CostError(RuntimeError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise CostError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def pulse_edges(fields, stop):
    """Edges of PULSE(v1 v2 td tr tf pw per) before the stop time."""
    if len(fields) < 6:
        raise CostError(f"PULSE with {len(fields)} fields")
    delay, rise, _, width = (number(field) for field in fields[2:6])
    period = number(fields[6]) if len(fields) > 6 else 0.0
    starts = [delay]
    while period > 0 and starts[-1] + period < stop:
        starts.append(starts[-1] + period)
    return sum((start < stop) + (start + rise + width < stop) for start in starts)


def pwl_edges(fields, stop):
    """Changes of value between the points of PWL(t1 v1 t2 v2 ...) before the stop time."""
    if len(fields) < 2 or len(fields) % 2:
        raise CostError(f"PWL with {len(fields)} fields")
    points = list(zip(fields[0::2], fields[1::2]))
    return sum(1 for (t0, v0), (_, v1) in zip(points, points[1:]) if v0 != v1 and number(t0) < stop)


def events(deck):
    """Stimulus edges inside the transient window, 0 for a deck without one."""
    if not deck.is_file():
        raise CostError(f"deck of the run not found: {deck}")
    text = deck.read_text()
    tran = re.findall(r"^\s*\.?tran\s+(\S+)\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if len(tran) > 1:
        raise CostError(f"{deck}: {len(tran)} transient analyses")
    if not tran:
        return 0
    stop = number(tran[0][1])
    count = 0
    for kind, body in re.findall(r"\b(pulse|pwl)\s*\(([^)]*)\)", text, re.IGNORECASE):
        fields = body.replace(",", " ").split()
        count += pulse_edges(fields, stop) if kind.lower() == "pulse" else pwl_edges(fields, stop)
    return count


def device_count(netlist):
    if not netlist.is_file():
        raise CostError(f"netlist of the run not found: {netlist}")
    count = sum(1 for line in netlist.read_text().splitlines() if DEVICE.match(line))
    if count == 0:
        raise CostError(f"no sg13 device in {netlist}")
    return count


def rusage(log):
    if not log.is_file():
        raise CostError(f"run log not found: {log}")
    text = log.read_text(errors="replace")
    figures = {}
    for name, pattern in FIELDS.items():
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise CostError(f"{log}: expected one line for {name}, found {len(found)}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise CostError(f"{log}: {name} reads {found[0]!r}") from None
    return figures


def main(folder):
    folder = Path(folder)
    figures = {"bench_devices": device_count(folder / "cells.spice"), "bench_events": events(folder / "run.sp"),
               **rusage(folder / "run.log")}
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("cost.py: SIGNOFF_DIR is not set")
    try:
        sys.exit(main(os.environ["SIGNOFF_DIR"]))
    except CostError as error:
        sys.exit(f"cost.py: {error}")
