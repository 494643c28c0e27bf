import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from monotrim import kit as kits
from monotrim import measure, spice
from test_static_bench import (  # noqa: F401, operating_at is a fixture
    BLOCK, DESIGN, ROOT, STEP_UA, UNIT_UA, operating_at, run_bench)

PASS = Path(__file__).parent / "cases" / "onehot_pass.v"
CORNERS = ["tt", "ss_hot", "ff_cold", "sf", "fs"]
CELLS = 15
CYCLES = 6
FIRST_EDGE = 50e-9
STOP = FIRST_EDGE + (CELLS * CYCLES + 1) * measure.CLOCK_PERIOD

# The calibration compares these currents, so each must settle as closely as a static level does.
CURRENT_TOLERANCE_A = measure.LEVEL_ERROR_LSB * measure.UNIT_CURRENT_A

DECODER = re.compile(r"^adecoder .*?\n\+.*?\n\.model decoder d_cosim .*?$", re.M)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    """The pass module for d_cosim. vlnggen exits 0 when Verilator fails, so the library must be there after."""
    folder = tmp_path_factory.mktemp("onehot_rtl")
    done = subprocess.run(["ngspice", "vlnggen", str(PASS)], cwd=folder, capture_output=True, text=True, timeout=300)
    library = folder / "onehot_pass.so"
    if not library.is_file():
        raise RuntimeError(f"vlnggen did not build {library}: {done.stdout[-2000:]}")
    return library


def bench_setting():
    """The option and set lines of the static bench's control section, so this pass runs as the bench does."""
    control = (ROOT / "benches" / "static.sp").read_text().split(".control", 1)[1].split("tran", 1)[0]
    found = [line for line in control.splitlines() if line.startswith(("option", "set "))]
    if not found:
        raise ValueError("benches/static.sp sets no option before its transient")
    return found


def pass_deck(corner, library):
    """The static bench's block, loads and bridges, with the one-hot pass in place of the decoder."""
    process, vdd, temp = corner
    shared = (ROOT / "benches" / "dac8_bench.inc").read_text().replace("$ROOT", str(ROOT))
    if len(DECODER.findall(shared)) != 1:
        raise ValueError("benches/dac8_bench.inc: no single decoder instance to replace")
    lines_order = " ".join([f"b{i}" for i in range(3, -1, -1)] + [f"t{j}" for j in range(CELLS - 1, -1, -1)])
    onehot = (f"apass [clk rst_n]\n+ [{lines_order}] onehot\n"
              f".model onehot d_cosim simulation=\"{library}\" delay=0.3n")
    shared = DECODER.sub(lambda _: onehot, shared)
    return "\n".join(["* one-hot pass of the calibration", f".lib cornerMOShv.lib {kits.corner_section(process)}",
                      f".temp {temp}", f".param vdd={vdd}", BLOCK, shared, ".control", *bench_setting(),
                      f"tran 1n {STOP:.4g} 0 50n", "write onehot.raw v(outp) v(ref)", "rusage all", ".endc", ".end", ""])


def window_ends():
    """Cell k is on OUTP from clock edge 6 k to 6 (k + 1), sampled just before it leaves."""
    return [FIRST_EDGE + (k + 1) * CYCLES * measure.CLOCK_PERIOD for k in range(CELLS)]


def pass_currents(folder, vdd):
    traces = spice.read_traces(folder / "onehot.raw", ["time", "v(outp)", "v(ref)"])
    at = window_ends()
    outp = (vdd - measure.sample(traces["time"], traces["v(outp)"], at)) / 500
    reference = (vdd - measure.sample(traces["time"], traces["v(ref)"], at)) / 500
    return outp, reference


@pytest.fixture(scope="module")
def runs(corners, library, tmp_path_factory):
    found = {}

    def run(corner):
        if corner not in found:
            folder = tmp_path_factory.mktemp(f"onehot_{corner}")
            run_bench(folder, "onehot", pass_deck(corners[corner], library))
            found[corner] = pass_currents(folder, corners[corner].vdd)
        return found[corner]

    return run


@pytest.fixture(scope="module")
def operating(corners, operating_at):
    """Cell 0 alone on OUTP is code 16, and at nominal every MSB cell carries what cell 0 does."""
    def currents(corner):
        vdd = corners[corner].vdd
        points = operating_at(corner)
        outp_v = (2 * vdd - 500 * points["load_16"] + points["level_16"]) / 2
        return (vdd - outp_v) / 500, points["reference_16"], points["trim_in_16"]

    return currents


@pytest.mark.parametrize("corner", CORNERS)
def test_each_cell_alone_on_outp(runs, operating, corner):
    # A run that aborts with "Timestep too small" fails in run_bench, before any current is read.
    outp, reference = runs(corner)
    cell, held, _ = operating(corner)
    assert np.max(np.abs(outp - cell)) <= CURRENT_TOLERANCE_A
    assert np.max(np.abs(reference - held)) <= CURRENT_TOLERANCE_A


def test_operating_point_is_one_cell_against_the_reference(operating):
    # Both 16 units, within the spread of their output levels. The cell carries its trim at code 8 as
    # well, half a step above the middle of its window, and what that adds is read from its devices.
    cell, reference, trim = operating("tt")
    cell_ua = (16 + DESIGN["trim"]["simulated"]["centre_tt_lsb"]) * UNIT_UA + STEP_UA / 2
    assert cell == pytest.approx(cell_ua * 1e-6, rel=0.05)
    assert cell - trim == pytest.approx(reference, rel=1e-3)


def test_window_ends_fall_on_clock_edges():
    ends = window_ends()
    assert len(ends) == CELLS
    assert ends[0] == pytest.approx(650e-9)
    assert np.allclose(np.diff(ends), CYCLES * measure.CLOCK_PERIOD)
    assert ends[-1] < STOP
