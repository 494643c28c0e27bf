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


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cost.py")], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_figures_of_a_run(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "cells.spice").write_text(NETLIST)
    result = run(tmp_path)
    assert result.returncode == 0
    assert result.stdout.split("\n")[:5] == [
        "bench_devices = 2", "bench_seconds = 0.31", "bench_analysis_seconds = 0.0363",
        "bench_iterations = 399", "bench_timepoints = 0"]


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
