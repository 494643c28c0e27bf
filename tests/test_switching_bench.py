import math

import pytest

from monotrim import spice

# A stand-in cell: 64 uA steered by the gate voltage into the output, 2 pF on the output.
# With the 500 ohm load the output settles with a time constant of 1 ns.
STAND_IN = """.subckt dac8_msb VDD VSS IREF OUTP OUTN CAL OUTP_ON OUTN_ON CAL_ON
GP OUTP VSS OUTP_ON VSS {64u / vdd}
GN OUTN VSS OUTN_ON VSS {64u / vdd}
CP OUTP VDD 2p
CN OUTN VDD 2p
RI IREF VSS 1k
.ends
"""


@pytest.fixture
def run_bench(bench_deck):
    def run(folder, cell):
        deck = bench_deck("switching.sp", cell)
        return spice.run_decks({"switching": deck}, folder, workers=1)["switching"].values(
            "settle_on_ns", "settle_off_ns", "step_mv")

    return run


def test_settling_of_a_known_exponential(tmp_path, run_bench):
    figures = run_bench(tmp_path, STAND_IN)

    # 32 mV step into a 1 mV band, 1 ns time constant, after a 0.2 ns gate ramp
    hand = 1.0 * math.log(32 / 1) + 0.1
    assert figures["step_mv"] == pytest.approx(32, rel=1e-3)
    assert figures["settle_on_ns"] == pytest.approx(hand, rel=0.05)
    assert figures["settle_off_ns"] == pytest.approx(hand, rel=0.05)


def test_slower_output_settles_later(tmp_path, run_bench):
    slow = run_bench(tmp_path / "slow", STAND_IN.replace("2p", "4p"))
    assert slow["settle_on_ns"] == pytest.approx(2.0 * math.log(32) + 0.1, rel=0.05)
