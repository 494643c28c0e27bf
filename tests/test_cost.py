import subprocess
import sys
from pathlib import Path

import pytest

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


DECK = """switching
VON_P OUTP_ON 0 PULSE(0 {vdd} 20n 0.2n 0.2n 100n 200n)
VON_N OUTN_ON 0 PULSE({vdd} 0 20.3n 0.2n 0.2n 99.4n 200n)
VSTEP STEP 0 PWL(0 0 1u 0 1.001u 1 2u 1 2.001u 0)
.control
tran 20p 1.5u 0 50p
.endc
"""


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cost.py")], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_figures_of_a_run(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "run.sp").write_text(DECK.replace("tran 20p 1.5u", "tran 20p 200n"))
    result = run(tmp_path)
    assert result.returncode == 0
    assert result.stdout.split("\n")[:6] == [
        "bench_devices = 2", "bench_events = 4", "bench_seconds = 0.31", "bench_analysis_seconds = 0.0363",
        "bench_iterations = 399", "bench_timepoints = 0"]


def test_events_of_periodic_pulses_and_a_step(tmp_path):
    # In 1.5 us each pulse starts 8 times, the last one falling after the window ends,
    # and the step rises once inside the window and falls after it.
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    assert cost.events(deck) == 15 + 15 + 1


def test_events_just_inside_and_outside_the_window():
    assert cost.pulse_edges("0 1 10n 1n 1n 5n".split(), 10.001e-9) == 1
    assert cost.pulse_edges("0 1 10n 1n 1n 5n".split(), 10e-9) == 0
    assert cost.pulse_edges("0 1 10n 1n 1n 5n".split(), 16.001e-9) == 2


def test_deck_without_transient_has_no_events(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("cell\n.control\ndc VOUTP 0 0.51 0.255\n.endc\n")
    assert cost.events(deck) == 0


def test_garbled_stimulus_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK.replace("20.3n", "soon"))
    with pytest.raises(cost.CostError, match="not a number"):
        cost.events(deck)
    deck.write_text(DECK.replace("PWL(0 0 1u 0", "PWL(0 0 1u"))
    with pytest.raises(cost.CostError, match="PWL with"):
        cost.events(deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(cost.CostError, match="deck of the run not found"):
        cost.events(tmp_path / "run.sp")


def test_missing_log_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    assert run(tmp_path).returncode != 0


def test_missing_section_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG.replace("Transient timepoints = 0\n", ""))
    with pytest.raises(cost.CostError, match="bench_timepoints"):
        cost.rusage(tmp_path / "run.log")


def test_garbled_line_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG.replace("= 399", "= many"))
    with pytest.raises(cost.CostError, match="bench_iterations"):
        cost.rusage(tmp_path / "run.log")


def test_netlist_without_devices_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt empty A\n.ends\n")
    with pytest.raises(cost.CostError, match="no sg13 device"):
        cost.device_count(tmp_path / "cells.spice")


def test_missing_environment_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "cost.py")], env={}, capture_output=True, text=True)
    assert result.returncode != 0


def test_device_count_of_the_schematic_against_hand_count():
    # six bias devices, four tiles, the cascode and three switches
    assert cost.device_count(ROOT / "netlist" / "dac8_msb.spice") == 6 + 4 + 1 + 3
