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


class CostError(RuntimeError):
    pass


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
    figures = {"bench_devices": device_count(folder / "cells.spice"), **rusage(folder / "run.log")}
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
