import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from monotrim import spice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cost  # noqa: E402

LOG = """No. of Data Rows : 1
Total elapsed time (seconds) = 0.31
Total iterations = 399
Transient timepoints = 0
Total analysis time (seconds) = 0.0363
"""
NETLIST = """.subckt dac8_msb VDD VSS
XMB XB IREF VSS VSS sg13_hv_nmos w=11.60u l=2.70u ng=4
XMP1 VBP VBP VDD VDD sg13_hv_pmos w=4.00u l=4.00u ng=1
C1 VDD VSS 1f
.ends
"""

# Sources that the old deck-text parser misread: PULSE without parentheses, SIN, a comment
# holding PULSE, PWL levels written 1.0 and 1, and a time in mil (25.4 um as a number, 25.4 ns here).
STIMULUS = """* stimulus sources
* PULSE(0 1 1n 1n 1n 1n 2n) in a comment drives nothing
VA a 0 PULSE 0 1 10n 1n 1n 20n 100n
VB b 0 SIN(0 1 10meg)
VC c 0 PWL(0 0 10n 0 11n 1.0 50n 1 51n 0)
VE e 0 PULSE(0 1 0.001mil 1n 1n 20n)
VF f 0 DC 1
.control
tran 0.1n 250n
write stimulus.raw v(a) v(b) v(c) v(e) v(f)
.endc
.end
"""
# In 250 ns: a rises and falls 3 times, b swings through 2.5 periods (4 moves between its
# quarter levels after the first peak), c and e rise and fall once, f is held.
STIMULUS_EVENTS = {"v(a)": 6, "v(b)": 4, "v(c)": 2, "v(e)": 2, "v(f)": 0}


@pytest.fixture(scope="module")
def stimulus(tmp_path_factory):
    run = spice.run_decks({"sources": STIMULUS}, tmp_path_factory.mktemp("stimulus"), workers=1)["sources"]
    return run.deck.parent / "stimulus.raw"


def run(folder, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cost.py"), *arguments],
                          env={"SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)


def test_figures_of_a_run(tmp_path, stimulus):
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "cells.spice").write_text(NETLIST)
    shutil.copy(stimulus, tmp_path / "stimulus.raw")
    result = run(tmp_path, "--stimulus", "stimulus.raw")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "bench_devices = 2", "bench_events = 14", "bench_seconds = 0.31", "bench_analysis_seconds = 0.0363",
        "bench_iterations = 399", "bench_timepoints = 0"]


def test_dc_bench_reports_no_events(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "cells.spice").write_text(NETLIST)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert not any(line.startswith("bench_events") for line in result.stdout.splitlines())


def test_events_of_each_stimulus_trace(stimulus):
    traces = spice.read_traces(stimulus)
    assert {name: cost.transitions(wave) for name, wave in traces.items()} == STIMULUS_EVENTS
    assert cost.events(stimulus) == 14


def test_transitions_between_quarter_levels():
    # A move into the middle half and back is no transition.
    assert cost.transitions(np.array([0, 0.6, 0.4, 0.6, 1, 0])) == 2
    assert cost.transitions(np.array([0, 1, 0.3, 1])) == 1
    assert cost.transitions(np.array([0, 1, 0.25, 1])) == 3


def test_value_on_the_upper_quarter_level_is_high():
    # Range 0 to 1, so the quarter levels are 0.25 and 0.75, and 0.75 counts as high.
    assert cost.transitions(np.array([0, 1, 0.75, 0, 0.75])) == 3


def test_held_line_has_no_transitions():
    swing = cost.LEAST_SWING
    assert cost.transitions(np.array([0, 0.99 * swing, 0, 0.99 * swing])) == 0
    assert cost.transitions(np.array([0, 1.01 * swing, 0, 1.01 * swing])) == 3


def test_missing_stimulus_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "cells.spice").write_text(NETLIST)
    result = run(tmp_path, "--stimulus", "stimulus.raw")
    assert result.returncode != 0
    assert "raw file not found" in result.stderr


def test_garbled_stimulus_fails(cases):
    with pytest.raises(cost.CostError, match="not an ngspice raw file"):
        cost.events(cases / "garbled.raw")


def test_missing_log_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    assert run(tmp_path).returncode != 0


def test_missing_section_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG.replace("Transient timepoints = 0\n", ""))
    with pytest.raises(cost.CostError, match="bench_timepoints"):
        cost.rusage(tmp_path / "run.log")


def test_log_with_two_reports_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG + LOG)
    with pytest.raises(cost.CostError, match="expected one line for bench_seconds, found 2"):
        cost.rusage(tmp_path / "run.log")


def test_garbled_line_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG.replace("= 399", "= many"))
    with pytest.raises(cost.CostError, match="bench_iterations"):
        cost.rusage(tmp_path / "run.log")


# the node table of a run log as ngspice prints it before a transient, from the dac8 static bench
NODES = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        3.3
xdut.xmsb3.t1                          2.57892
"""


def test_run_log_of_healthy_nodes_passes(tmp_path):
    (tmp_path / "run.log").write_text(NODES + LOG)
    assert cost.rusage(tmp_path / "run.log")["bench_iterations"] == 399


def test_node_named_after_a_parameter_fails(tmp_path):
    # With .param vdd in the deck, ngspice named the VDD nodes past the 100th of a long instance line {vdd}.
    (tmp_path / "run.log").write_text(NODES.replace("vdd      ", "{vdd}    ") + LOG)
    with pytest.raises(cost.CostError, match=r"named after parameters, \{vdd\}"):
        cost.rusage(tmp_path / "run.log")


def test_netlist_without_devices_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt empty A\n.ends\n")
    with pytest.raises(cost.CostError, match="no sg13 device"):
        cost.device_count(tmp_path / "cells.spice")


def test_missing_environment_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cost.py")], env={"PYTHONPATH": str(ROOT)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_device_count_of_the_schematic_against_hand_count():
    # eight bias devices with the trim bias, four tiles, the cascode, two switches and 13 trim devices
    assert cost.device_count(ROOT / "netlist" / "dac8_msb.spice") == 8 + 4 + 1 + 2 + 13


HIERARCHY = """.subckt leaf A B
XM1 A B 0 0 sg13_hv_nmos w=1u l=1u ng=1
XM2 A B 0 0 sg13_hv_pmos w=1u l=1u ng=1
.ends leaf
.subckt middle A B
XL1 A B leaf
XL2 A B leaf
XM3 A B 0 0 sg13_hv_nmos w=1u l=1u ng=1
.ends middle
.subckt top A B
+ C
XA A B middle
XB A C middle
XC A B leaf
.ends top
"""


def test_device_count_expands_instances(tmp_path):
    # top: two middles of (2 leaves of 2 + 1) and one leaf of 2
    (tmp_path / "cells.spice").write_text(HIERARCHY)
    assert cost.device_count(tmp_path / "cells.spice") == 2 * (2 * 2 + 1) + 2


def test_device_count_of_a_subcircuit_that_calls_itself_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(HIERARCHY.replace("XL2 A B leaf", "XL2 A B middle"))
    with pytest.raises(cost.CostError, match="instantiates itself"):
        cost.device_count(tmp_path / "cells.spice")


def test_device_count_reads_the_subcircuit_before_parameters(tmp_path):
    (tmp_path / "cells.spice").write_text(HIERARCHY.replace("XC A B leaf", "XC A B leaf scale=2"))
    assert cost.device_count(tmp_path / "cells.spice") == 2 * (2 * 2 + 1) + 2


@pytest.mark.parametrize("change, message", [
    (("XC A B leaf", "XC A B leaves"), "instantiates leaves, which it does not define"),
    (("XC A B leaf", "XC scale=2"), "instance without a subcircuit"),
], ids=["undefined_subcircuit", "no_subcircuit"])
def test_device_count_refuses_what_it_cannot_count(tmp_path, change, message):
    (tmp_path / "cells.spice").write_text(HIERARCHY.replace(*change))
    with pytest.raises(cost.CostError, match=message):
        cost.device_count(tmp_path / "cells.spice")


def test_device_count_of_the_block_against_hand_count():
    # bias 8, the reference cell of 7, 15 MSB cells of 20 with their trim, binary cells of 5, 4, 5 and 5,
    # 19 drivers of 6
    assert cost.device_count(ROOT / "netlist" / "dac8.spice") == 8 + 7 + 15 * 20 + 5 + 4 + 5 + 5 + 19 * 6
