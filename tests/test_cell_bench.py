from pathlib import Path

import pytest

from monotrim import kit as kits
from monotrim import spice

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("unit_ua", "rout_unit_mohm", "i_low_ua", "delta_na", "cal_ua", "leak_outp_na", "leak_outn_na")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    # The bench on the schematic at tt, with the models and the cell that signoff would supply.
    deck = "\n".join([
        "dac8_msb cell bench on the schematic",
        f".lib cornerMOShv.lib {kits.corner_section('tt')}",
        ".temp 27",
        ".param vdd=3.3",
        (ROOT / "netlist" / "dac8_msb.spice").read_text(),
        *(ROOT / "benches" / "cell.sp").read_text().splitlines()[1:],
    ])
    run = spice.run_decks({"cell": deck}, tmp_path_factory.mktemp("cell"), workers=1)["cell"]
    return run.values(*FIGURES)


def test_rout_against_hand_calculation(figures):
    # V_A = I_cell / (dI / dV) over the 0.51 V swing, referred to one 4 uA unit.
    i_low = figures["i_low_ua"] * 1e-6
    delta = figures["delta_na"] * 1e-9
    hand = (i_low + delta / 2) * 0.51 / delta / 4e-6 / 1e6
    assert figures["rout_unit_mohm"] == pytest.approx(hand, rel=2e-3)
    assert figures["delta_na"] > 0


def test_unit_is_cell_current_over_sixteen(figures):
    assert figures["unit_ua"] * 16 == pytest.approx(figures["i_low_ua"], rel=1e-3)


def test_calibration_select_leaves_outputs_with_leakage(figures):
    # design review L1: CAL takes the whole cell current and both outputs only leak
    assert figures["cal_ua"] == pytest.approx(16 * figures["unit_ua"], rel=1e-3)
    assert figures["leak_outp_na"] < 1
    assert figures["leak_outn_na"] < 1
