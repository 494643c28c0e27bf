import pytest

from monotrim import measure, spice
from test_static_bench import MSB, deck_text, run_bench

CURRENTS = ("i(voutp)", "i(voutn)", "i(vref)")
CHECKED_CELL = "t7"

# The block's MSB cell is the dac8_cell of dac8_msb on the same dac8_bias, with OUTN held at the same
# 0.255 V drop and its OUTP switch driven to VDD. The gates draw no DC current, so sharing the bias with
# 19 other cells leaves VBN and VBC where they are. What the cell bench lacks is the 19 OUTP switches of
# the other cells, off, on OUTP. The sweep of the reference cell has every cell off OUTP, so its OUTP
# current is that leakage, and it must stay far below the 0.89 nA by which the cell's current falls over
# the swing at tt. The solver at reltol 1e-6 puts the cell bench within 0.001 percent of
# an operating point printed to 12 digits (test_rout_against_a_second_simulation). We hold the two
# figures within 1 percent, which leaves the solver room and still fails a factor of 2 or a swapped sense.
ROUT_TOLERANCE = 0.01
LOADING_BOUND = 2e-4

# The static bench put every cell within 0.0015 LSB of its weight times the cell bench's unit. 2 percent
# leaves room and still fails a sweep whose line was not set (no current on OUTP) or that ran with a
# second line on (at least one more unit on OUTP).
CURRENT_TOLERANCE = 0.02


def weight(cell):
    return 16 if cell[0] in "tr" else 2 ** int(cell[1:])


@pytest.fixture(scope="module")
def rout_tt(corners, tmp_path_factory):
    folder = run_bench(tmp_path_factory.mktemp("rout"), "rout", deck_text("rout.sp", corners["tt"]))
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_DIR", str(folder))
        figures, lowest = measure.rout_figures("rout")
    currents = {cell: spice.read_traces(folder / f"rout_{cell}.raw", CURRENTS) for cell in measure.rout_cells()}
    return figures, lowest, currents


@pytest.fixture(scope="module")
def cell_tt(bench_deck, tmp_path_factory):
    run = spice.run_decks({"cell": bench_deck("cell.sp", MSB, "tt")}, tmp_path_factory.mktemp("cell"), workers=1)
    return run["cell"].values("unit_ua", "rout_unit_mohm")


def test_msb_cell_against_the_cell_bench(rout_tt, cell_tt):
    figures, _, currents = rout_tt
    swept = currents[CHECKED_CELL]["i(voutp)"]
    leakage = max(abs(currents["ref"]["i(voutp)"]))
    assert leakage < LOADING_BOUND * (swept[0] - swept[-1])
    assert figures[f"rout_{CHECKED_CELL}_mohm"] == pytest.approx(cell_tt["rout_unit_mohm"], rel=ROUT_TOLERANCE)


def test_each_sweep_carries_its_cell(rout_tt, cell_tt):
    _, _, currents = rout_tt
    unit = cell_tt["unit_ua"] * 1e-6
    for cell, trace in measure.rout_cells().items():
        swept = currents[cell][trace]
        assert (swept[0] + swept[-1]) / 2 == pytest.approx(weight(cell) * unit, rel=CURRENT_TOLERANCE), cell

        # the rest of the array on OUTN, whichever output was swept
        rest = 255 - (0 if cell == "ref" else weight(cell))
        assert currents[cell]["i(voutn)"] == pytest.approx(rest * unit, rel=CURRENT_TOLERANCE), cell


def test_every_cell_over_the_limit(rout_tt):
    figures, lowest, _ = rout_tt
    cells = [name for name in figures if name != "rout_unit_mohm"]
    assert len(cells) == 20
    assert figures["rout_unit_mohm"] == min(figures[name] for name in cells) == figures[f"rout_{lowest}_mohm"]
    assert figures["rout_unit_mohm"] > 82
