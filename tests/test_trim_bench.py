import json
import subprocess
from pathlib import Path

import pytest

from monotrim import kit as kits
from monotrim import spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = (ROOT / "netlist" / "dac8_msb.spice").read_text()
DESIGN = json.loads((ROOT / "design" / "dac8.json").read_text())
FIGURES = ("trim_step_ua", "trim_half_range_lsb", "trim_centre_lsb", "trim_dnl_step", "trim_repeat_lsb",
           "trim_toggles", "trim_points_per_toggle", "bench_events")
SOURCES = ("xmt1", "xmt2", "xmt4", "xmt8")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The trim bench on the schematic at tt as signoff runs it, with its post script."""
    out = tmp_path_factory.mktemp("trim")
    done = subprocess.run(["signoff", "sim", "signoff/dac8.toml", "trim", "--corner", "tt", "--schematic",
                           "--samples", "0", "-j", "1", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    run = out / "spec" / "trim" / "tt"
    return spice.read_text(run / "run.log"), spice.parse_values(spice.read_text(run / "post.log"), FIGURES)


@pytest.fixture(scope="module")
def trim_sources(corners, tmp_path_factory):
    """Operating point of our own at trim code 15, every trim source steered into X."""
    corner = corners["tt"]
    probes = [f"@n.xdut.xcell.{source}.nsg13_hv_nmos[ids]" for source in SOURCES]
    deck = "\n".join([
        "* dac8_msb at trim code 15", f".lib cornerMOShv.lib {kits.corner_section(corner.process)}",
        f".temp {corner.temp}", NETLIST, f"VDD VDD 0 {corner.vdd}", "IREF VDD IREF 16u",
        "Xdut VDD 0 IREF OUTP OUTN VDD 0 VDD VDD VDD VDD 0 0 0 0 dac8_msb",
        "VOUTP VDD OUTP 0.255", "VOUTN VDD OUTN 0.255",
        ".options reltol = 1e-6", ".save all " + " ".join(probes), ".op", ".end", ""])
    run = spice.run_decks({"trim_op": deck}, tmp_path_factory.mktemp("trim_op"), workers=1)["trim_op"]
    return {name: float(wave[0]) for name, wave in run.traces(*(f"i({probe})" for probe in probes)).items()}


def test_bench_runs_through_every_toggle(bench):
    log, figures = bench
    # The post script refuses a run that stops before its last slot, so a figure means no abort.
    assert "timestep too small" not in log.lower()
    assert figures["trim_toggles"] == 52
    # each toggle moves a bit and its complement at the bridge outputs
    assert figures["bench_events"] == 2 * 52


def test_mean_step_against_the_trim_sources(bench, trim_sources):
    # The four sources carry 15 steps at code 15. The bench's mean step is the change of the cell
    # current, and X falls as the trim code rises, so the tiles lose about 2 percent of a step.
    _, figures = bench
    hand_ua = sum(trim_sources.values()) / 15 * 1e6
    assert len(trim_sources) == 4
    assert figures["trim_step_ua"] == pytest.approx(hand_ua, rel=0.05)


def test_half_range_against_the_sizing(bench):
    _, figures = bench
    sized = DESIGN["trim"]["simulated"]["by_corner"]["tt"]["half_range_lsb"]
    assert figures["trim_half_range_lsb"] == pytest.approx(sized, rel=0.01)


def test_centre_against_the_sizing(bench):
    # The sizing's operating points at codes 0 and 15 against the bench's slot levels, 0.048 LSB at tt.
    _, figures = bench
    sized = DESIGN["trim"]["simulated"]["centre_tt_lsb"]
    assert figures["trim_centre_lsb"] == pytest.approx(sized, abs=0.002)
