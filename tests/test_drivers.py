from pathlib import Path

import numpy as np
import pytest

from monotrim import kit as kits
from monotrim import sizing, spice

ROOT = Path(__file__).resolve().parent.parent
BLOCK = (ROOT / "netlist" / "dac8.spice").read_text()

# The gate that turns on must pass VDD - 0.25 V before the other falls ("Monotrim and dac8", Cell).
CROSSING_MARGIN_V = 0.25
EDGE = 1e-9

# input edges of the driver, (time, line) after each, and the gates that hand over
STEPS = [(20e-9, 1), (60e-9, 0), (100e-9, 1), (140e-9, 0)]
HANDOVERS = [("n", "p"), ("p", "n"), ("n", "p"), ("p", "n")]
STOP = 180e-9

# The MSB cell has the widest switches to drive, the 1-unit cell the least current to recharge Y with.
# The MSB cell's trim sits at code 8, as in the benches.
CELLS = {"msb": f"Xcell VDD 0 IREF VBC VBP VBT OUTP OUTN p n {sizing.trim_ports(8)} dac8_cell",
         "lsb1": "Xcell 0 IREF VBC OUTP OUTN p n dac8_lsb1"}


class CrossingError(ValueError):
    pass


def crossing(time, rising, falling, start, stop):
    """Level at which a rising and a falling trace meet between start and stop, linear between points."""
    time, rising, falling = (np.asarray(trace, dtype=float) for trace in (time, rising, falling))
    if time.size < 2 or rising.shape != time.shape or falling.shape != time.shape:
        raise CrossingError("traces of unequal length")
    inside = (time >= start) & (time <= stop)
    difference = (rising - falling)[inside]
    if difference.size < 2 or difference[0] >= 0 or difference[-1] <= 0:
        raise CrossingError(f"the traces do not cross between {start:g} s and {stop:g} s")
    index = int(np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0])
    fraction = -difference[index] / (difference[index + 1] - difference[index])
    level = rising[inside]
    return float(level[index] + fraction * (level[index + 1] - level[index]))


def pwl(levels, vdd, late=0.0):
    """Levels after each step with 1 ns edges, a falling edge starting late by the given time."""
    points = [(0.0, levels[0])]
    for (time, _), level in zip(STEPS, levels[1:]):
        start = time + (late if level < points[-1][1] else 0)
        points += [(start, points[-1][1]), (start + EDGE, level)]
    return "PWL(" + " ".join(f"{time:.4g} {level * vdd:.4g}" for time, level in points) + ")"


def driver_deck(corner, cell="msb", gates=None):
    """dac8's own bias, a cell and its driver, or the cell's gates straight from sources."""
    process, vdd, temp = corner
    line = [0] + [step[1] for step in STEPS]
    lines = ["* driver crossings", f".lib cornerMOShv.lib {kits.corner_section(process)}", f".temp {temp}", BLOCK,
             f"VDD VDD 0 {vdd}", "IREF VDD IREF 16u", "Xbias VDD 0 IREF VBC VBP VBT dac8_bias", CELLS[cell],
             "RP VDD OUTP 500", "RN VDD OUTN 500"]
    if gates is None:
        lines += ["Xdrive VDD 0 D p n dac8_driver", f"VD D 0 {pwl(line, vdd)}"]
    else:
        lines += [f"V{name} {name} 0 {source}" for name, source in gates.items()]
    lines += [".control", "option reltol = 1e-4", f"tran 10p {STOP:g} 0 20p", "write gates.raw v(p) v(n)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def crossings(run):
    traces = spice.read_traces(run.deck.parent / "gates.raw", ["time", "v(p)", "v(n)"])
    time = traces["time"]
    found = []
    for (start, _), (old, new), stop in zip(STEPS, HANDOVERS, [step[0] for step in STEPS[1:]] + [STOP]):
        found.append(crossing(time, traces[f"v({new})"], traces[f"v({old})"], start, stop))
    top = np.maximum(traces["v(p)"], traces["v(n)"])
    return found, float(np.min(top[time > 1e-9]))


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold", "sf", "fs"])
def test_gates_cross_high(corners, corner, cell, tmp_path):
    run = spice.run_decks({"driver": driver_deck(corners[corner], cell)}, tmp_path, workers=1)["driver"]
    levels, lowest_top = crossings(run)
    vdd = corners[corner].vdd
    assert len(levels) == len(HANDOVERS)
    assert min(levels) >= vdd - CROSSING_MARGIN_V
    assert lowest_top >= vdd - CROSSING_MARGIN_V


def test_fixed_offset_fails_at_ss_hot(corners, tmp_path):
    # design review C1: 1 ns edges with the turning-off gate 0.3 ns late left both switches off
    vdd = corners["ss_hot"].vdd
    line = [0] + [step[1] for step in STEPS]
    sources = {"p": pwl(line, vdd, late=0.3e-9), "n": pwl([1 - level for level in line], vdd, late=0.3e-9)}
    run = spice.run_decks({"offset": driver_deck(corners["ss_hot"], gates=sources)}, tmp_path, workers=1)["offset"]
    levels, _ = crossings(run)
    assert min(levels) < vdd - CROSSING_MARGIN_V


# the crossing measurement
def test_crossing_of_two_ramps_by_hand():
    # rising 0 to 3 V and falling 3 to 0 V over 10 ns, the falling one 2 ns late, meet at 1.8 V
    time = np.linspace(0, 20e-9, 2001)
    rising = np.clip(time / 10e-9, 0, 1) * 3
    falling = 3 - np.clip((time - 2e-9) / 10e-9, 0, 1) * 3
    assert crossing(time, rising, falling, 0, 20e-9) == pytest.approx(1.8, abs=1e-6)


@pytest.mark.parametrize("late", [0.1e-9, 0.6e-9])
def test_crossing_moves_with_the_falling_edge(late):
    # A later fall meets the rising ramp higher, by 3 V a 10 ns of delay over two edges.
    time = np.linspace(0, 20e-9, 20001)
    rising = np.clip(time / 10e-9, 0, 1) * 3
    falling = 3 - np.clip((time - late) / 10e-9, 0, 1) * 3
    assert crossing(time, rising, falling, 0, 20e-9) == pytest.approx(1.5 + 1.5 * late / 10e-9, abs=1e-5)


def test_crossing_in_either_order_of_the_traces():
    time = np.linspace(0, 1, 11)
    with pytest.raises(CrossingError, match="do not cross"):
        crossing(time, 1 - time, time, 0, 1)
    assert crossing(time, time, 1 - time, 0, 1) == pytest.approx(0.5)


def test_crossing_outside_the_window_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(CrossingError, match="do not cross"):
        crossing(time, time, 1 - time, 0.6, 1)


def test_crossing_of_unequal_traces_fails():
    with pytest.raises(CrossingError, match="unequal"):
        crossing([0, 1, 2], [0, 1], [1, 0, 0], 0, 2)
