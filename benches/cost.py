"""Cost figures of one bench run, from ngspice's rusage report, the netlist and the stimulus of the run."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from monotrim.spice import SpiceError, read_traces

DEVICE = re.compile(r"^\s*[xmn]\S*\s.*\bsg13_(hv|lv)_(nmos|pmos)\b", re.IGNORECASE)
FIELDS = {
    "bench_seconds": r"Total elapsed time \(seconds\) = (\S+)",
    "bench_analysis_seconds": r"Total analysis time \(seconds\) = (\S+)",
    "bench_iterations": r"Total iterations = (\S+)",
    "bench_timepoints": r"Transient timepoints = (\S+)",
}
# A node named in braces is a parameter that ngspice failed to substitute. With .param vdd in a deck,
# it turned the VDD nodes past the 100th of a long instance line into a node {vdd} that nothing drove.
STRAY_NODE = re.compile(r"^\s*(\{\S*\})\s", re.MULTILINE)
# A trace must swing this much before its transitions count, so a held line gives none.
LEAST_SWING = 1e-3


class CostError(RuntimeError):
    pass


def transitions(wave):
    """Moves between the lower and the upper quarter of a trace's range."""
    low, high = float(np.min(wave)), float(np.max(wave))
    if high - low < LEAST_SWING:
        return 0
    lower, upper = low + 0.25 * (high - low), low + 0.75 * (high - low)
    state, count = None, 0
    for value in wave:
        level = "high" if value >= upper else "low" if value <= lower else state
        if state is not None and level != state:
            count += 1
        state = level
    return count


def events(raw):
    """Transitions of every stimulus trace that the run wrote, as the simulator saw them."""
    try:
        traces = read_traces(raw)
    except SpiceError as error:
        raise CostError(str(error)) from None
    return sum(transitions(wave) for wave in traces.values())


def device_count(netlist):
    """Devices that the simulator sees, with every subcircuit instance expanded."""
    if not netlist.is_file():
        raise CostError(f"netlist of the run not found: {netlist}")
    text = re.sub(r"\n\+", " ", netlist.read_text())

    # devices and instances of each subcircuit
    devices, instances, inside = {"": 0}, {"": []}, ""
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1].lower()
            devices[inside], instances[inside] = 0, []
        elif keyword == ".ends":
            inside = ""
        elif DEVICE.match(line):
            devices[inside] += 1
        elif keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise CostError(f"instance without a subcircuit in {netlist}: {line.strip()}")
            instances[inside].append(names[-1].lower())

    # An instance of a subcircuit that the netlist does not hold would count as nothing.
    unknown = sorted({child for children in instances.values() for child in children if child not in devices})
    if unknown:
        raise CostError(f"{netlist} instantiates {', '.join(unknown)}, which it does not define")

    # totals from the top cells down
    def total(name, path=()):
        if name in path:
            raise CostError(f"subcircuit {name} instantiates itself in {netlist}")
        return devices[name] + sum(total(child, (*path, name)) for child in instances[name])

    used = {child for children in instances.values() for child in children}
    count = sum(total(name) for name in devices if name not in used)
    if count == 0:
        raise CostError(f"no sg13 device in {netlist}")
    return count


def rusage(log):
    if not log.is_file():
        raise CostError(f"run log not found: {log}")
    text = log.read_text(errors="replace")
    stray = sorted(set(STRAY_NODE.findall(text)))
    if stray:
        raise CostError(f"{log}: the run has nodes named after parameters, {', '.join(stray)}, which nothing drives")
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cost.py")
    parser.add_argument("--stimulus", help="raw file of the stimulus traces that the deck writes into its run folder")
    arguments = parser.parse_args(argv)
    if "SIGNOFF_DIR" not in os.environ:
        raise CostError("SIGNOFF_DIR is not set")

    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {"bench_devices": device_count(folder / "cells.spice")}
    if arguments.stimulus:
        figures["bench_events"] = events(folder / arguments.stimulus)
    figures.update(rusage(folder / "run.log"))
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CostError as error:
        sys.exit(f"cost.py: {error}")
