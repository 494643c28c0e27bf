import math

import pytest

from monotrim import spice
from monotrim.spice import SpiceError

# A stand-in cell: 64 uA steered by the gate voltage into the output, CAP on each output, the trim ports open.
STAND_IN = """.subckt dac8_msb VDD VSS IREF OUTP OUTN OUTP_ON OUTN_ON
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIMN0 TRIMN1 TRIMN2 TRIMN3
GP OUTP VSS OUTP_ON VSS {64u / vdd}
GN OUTN VSS OUTN_ON VSS {64u / vdd}
CP OUTP VDD CAP
CN OUTN VDD CAP
RI IREF VSS 1k
.ends
"""
FIGURES = ("settle_on_ns", "settle_off_ns", "step_mv")
EDGE_NS = 0.2
OVERLAP_NS = 0.3
STEP_NS = 0.05


def hand_settling(tau_ns, step_mv=32, band_mv=1):
    """Time from the start of a linear current ramp of EDGE_NS into an RC until the output stays in the band."""
    tail = (tau_ns / EDGE_NS) * (math.exp(EDGE_NS / tau_ns) - 1)
    return tau_ns * math.log(step_mv / band_mv * tail)


@pytest.fixture
def run_bench(bench_deck):
    def run(folder, cell, change=None):
        deck = bench_deck("switching.sp", cell)
        if change:
            assert change[0] in deck
            deck = deck.replace(*change)
        return spice.run_decks({"switching": deck}, folder, workers=1)["switching"]

    return run


def test_settling_of_a_known_exponential(tmp_path, run_bench):
    # 0.4 pF on 500 ohm is 0.2 ns. OUTP turns on at t_on, and turns off one overlap after t_off.
    figures = run_bench(tmp_path, STAND_IN.replace("CAP", "0.4p")).values(*FIGURES)
    hand = hand_settling(0.2)
    assert hand == pytest.approx(0.801, abs=1e-3)
    assert figures["step_mv"] == pytest.approx(32, rel=1e-3)

    # The bench takes the last point outside the band, so it may read up to one step early.
    assert hand - STEP_NS <= figures["settle_on_ns"] <= hand + 0.005
    assert hand + OVERLAP_NS - STEP_NS <= figures["settle_off_ns"] <= hand + OVERLAP_NS + 0.005


def test_slower_output_settles_later(tmp_path, run_bench):
    figures = run_bench(tmp_path, STAND_IN.replace("CAP", "0.8p")).values(*FIGURES)
    hand = hand_settling(0.4)
    assert hand - STEP_NS <= figures["settle_on_ns"] <= hand + 0.005


def test_edge_moved_by_a_fifth_of_a_nanosecond_is_seen(tmp_path, run_bench):
    # The gate edge 0.2 ns after the time the bench measures from
    late = ("PULSE(0 {vdd} {t_on} ", "PULSE(0 {vdd} {t_on + 0.2n} ")
    figures = run_bench(tmp_path, STAND_IN.replace("CAP", "0.4p"), late).values(*FIGURES)
    hand = hand_settling(0.2)
    assert not hand - STEP_NS <= figures["settle_on_ns"] <= hand + 0.005


def test_cell_without_current_prints_no_settling(tmp_path, run_bench):
    # A zero step never leaves the band, which once read as a settling time of -20 ns.
    run = run_bench(tmp_path, STAND_IN.replace("CAP", "0.4p").replace("64u", "0u"))
    assert run.values("step_mv")["step_mv"] == 0
    with pytest.raises(SpiceError, match="missing values: settle_on_ns, settle_off_ns"):
        run.values(*FIGURES)


def test_output_still_moving_prints_no_settling(tmp_path, run_bench):
    # 100 pF is a 50 ns time constant, so the output is still outside the band where its final level is taken.
    run = run_bench(tmp_path, STAND_IN.replace("CAP", "100p"))
    with pytest.raises(SpiceError, match="missing values"):
        run.values(*FIGURES)


@pytest.mark.parametrize("times", [
    # 10 pF is a 5 ns time constant, about 17 ns to come within the band of a 32 mV step.
    # The off edge at 176 ns is still settling where its final level is taken from 180 ns.
    "t_on=20n t_off=176n",
    # The on edge at 96 ns is still settling where its final level is taken from 100 ns.
    "t_on=96n t_off=120n",
], ids=["off", "on"])
def test_edge_that_cannot_settle_in_its_slot_prints_no_settling(tmp_path, run_bench, times):
    run = run_bench(tmp_path, STAND_IN.replace("CAP", "10p"), ("t_on=20n t_off=120n", times))

    # The step is still many bands tall, so only the edge's own guard can hold the figure back.
    assert run.values("step_mv")["step_mv"] > 20
    with pytest.raises(SpiceError, match="missing values: settle_on_ns, settle_off_ns"):
        run.values(*FIGURES)
