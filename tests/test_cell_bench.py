import json
import subprocess
from pathlib import Path

import pytest

from monotrim import sizing, spice

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("unit_ua", "rout_unit_mohm", "i_low_ua", "delta_na", "outn_ua", "leak_outp_na")

# Parametrisation needs the sign-off corners at collection, before any fixture runs.
CORNERS = sizing.read_corners(sizing.limits_path(sizing.read_inputs(ROOT / "design" / "dac8.in.toml")))


@pytest.fixture(scope="module")
def run_bench(bench_deck):
    def run(folder, netlist, corner):
        deck = bench_deck("cell.sp", netlist, corner)
        return spice.run_decks({"cell": deck}, folder, workers=1)["cell"].values(*FIGURES)

    return run


@pytest.fixture(scope="module")
def schematic(tmp_path_factory, run_bench):
    netlist = (ROOT / "netlist" / "dac8_msb.spice").read_text()
    return run_bench(tmp_path_factory.mktemp("schematic"), netlist, "tt")


@pytest.fixture(scope="module")
def extracted():
    # Magic's netlist of the built layout, as signoff simulates it
    subprocess.run(["signoff", "extract", "signoff/dac8.toml", "dac8_msb"], cwd=ROOT, check=True,
                   capture_output=True)
    return (ROOT / "build" / "extracted" / "dac8_msb.spice").read_text()


def test_rout_against_hand_calculation(schematic):
    # V_A = I_cell / (dI / dV) over the 0.51 V swing, referred to one 4 uA unit
    i_low = schematic["i_low_ua"] * 1e-6
    delta = schematic["delta_na"] * 1e-9
    hand = (i_low + delta / 2) * 0.51 / delta / 4e-6 / 1e6
    assert schematic["rout_unit_mohm"] == pytest.approx(hand, rel=2e-3)
    assert schematic["delta_na"] > 0


def test_unit_is_cell_current_over_sixteen(schematic):
    assert schematic["unit_ua"] * 16 == pytest.approx(schematic["i_low_ua"], rel=1e-3)


@pytest.mark.parametrize("corner", CORNERS)
def test_cell_on_outn_leaves_outp_with_leakage(tmp_path, extracted, run_bench, corner):
    # Calibration measures one cell on OUTP with the 19 others on OUTN, so their OUTP switches may only leak.
    figures = run_bench(tmp_path, extracted, corner)
    assert figures["outn_ua"] == pytest.approx(16 * figures["unit_ua"], rel=1e-3)
    assert figures["leak_outp_na"] < 1


def test_sizing_operating_point_against_the_bench(schematic):
    design = json.loads((ROOT / "design" / "dac8.json").read_text())
    trim, unit_ua = design["trim"], design["dac"]["unit_current_ua"]
    half_step_ua = trim["window"]["step_ua"] / 2

    # The window's runs hold OUTP at mid swing, like the bench's unit_ua, and the bench's trim at code 8 sits
    # half a step above the window's middle, which the sizing puts centre_tt_lsb above 16 units.
    middle_ua = (16 + trim["simulated"]["centre_tt_lsb"]) * unit_ua
    assert 16 * schematic["unit_ua"] - half_step_ua == pytest.approx(middle_ua, rel=1e-4)

    # The sizing's own run at tt holds OUTP at VDD - 0.51 V, like the bench's low point, and reads its unit
    # from the tiles at trim code 15. The window's middle sits centre_tt_tiles_lsb above those tiles.
    tiles_ua = schematic["i_low_ua"] - half_step_ua - trim["simulated"]["centre_tt_tiles_lsb"] * unit_ua
    assert design["operating_points"]["tt"]["unit_ua"] == pytest.approx(tiles_ua / 16, rel=1e-4)
