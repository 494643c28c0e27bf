import json

import numpy as np
import pytest

from monotrim import measure, spice
from test_static_bench import ROOT, deck_text, run_bench

SLOT = 1e-7
DESIGN = json.loads((ROOT / "design" / "dac8.json").read_text())
UNIT_UA = DESIGN["dac"]["unit_current_ua"]
STEP_UA = DESIGN["trim"]["window"]["step_ua"]

# At code 8, where the bench holds the trim, an MSB cell carries half a step above the middle of its
# window, which sits centre_tt_lsb above 16 units.
MSB_CELL_UA = (16 + DESIGN["trim"]["simulated"]["centre_tt_lsb"]) * UNIT_UA + STEP_UA / 2
FULL_SCALE_UA = 15 * MSB_CELL_UA + 15 * UNIT_UA
# the trim's own draw: its bias of 16 steps, and in each MSB cell the push and the 7 steps steered to VDD
TRIM_SUPPLY_UA = (16 + 15 * (DESIGN["trim"]["push_steps"] + 7)) * STEP_UA

# supply at code 0 by hand: full scale in the loads, 16 units in the reference cell, two bias units, IREF
# and the trim
HAND_SUPPLY_MA = (FULL_SCALE_UA + (16 + 2) * UNIT_UA + 16 + TRIM_SUPPLY_UA) * 1e-3
# The MSB cells follow from the window to 1e-4. The 31 units of the binary and reference cells sit within
# 0.25 percent of 4 uA at tt and the two bias units 4 percent over, 0.05 percent of the supply. The trim's
# sources carry up to 4 percent more than the window's step (see the static bench's tests), on the 6.6
# percent of the supply that the trim draws, 0.26 percent. So the hand sum holds to 0.5 percent.
HAND_TOLERANCE = 5e-3
# The drivers' gate charge adds 1.1 percent on average over the run at tt, and is positive.
SWITCHING_SHARE_MAX = 0.02


def dynamic_deck(corner, codes_file, slot):
    stop = 6 * slot + measure.UPDATE_DELAY
    text = deck_text("dynamic.sp", corner)
    text = text.replace(str(ROOT / "benches" / "dynamic_codes.txt"), str(codes_file))
    assert "tran 1n 650n 0 1n" in text
    return text.replace("tran 1n 650n 0 1n", f"tran 1n {stop * 1e9:.12g}n 0 1n")


def figures(folder, codes_file):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_DIR", str(folder))
        values = measure.dynamic_figures("dynamic.raw", codes_file)
    times, _ = measure.read_codes(codes_file)
    traces = spice.read_traces(folder / "dynamic.raw", ["time", "v(outp)", "v(outn)", "i(vdd)"])
    at = measure.sample_times(times)
    values["levels"] = measure.sample(traces["time"], traces["v(outp)"] - traces["v(outn)"], at)
    values["supply_ma"] = -1e3 * measure.sample(traces["time"], traces["i(vdd)"], at)
    return values


@pytest.fixture(scope="module")
def dynamic_tt(corners, tmp_path_factory):
    runs = {}
    for factor in (1, 2):
        folder = tmp_path_factory.mktemp(f"dynamic_{factor}")
        codes_file = folder / "dynamic_codes.txt"
        measure.write_codes(codes_file, measure.schedule("dynamic"), factor * SLOT, "test_dynamic_bench.py")
        run_bench(folder, "dynamic", dynamic_deck(corners["tt"], codes_file, factor * SLOT))
        runs[factor] = figures(folder, codes_file)
    return runs


def test_committed_codes_are_the_100_ns_schedule():
    times, codes = measure.read_codes(ROOT / "benches" / "dynamic_codes.txt")
    assert codes == [0, 255, 0, 127, 128, 127]
    assert np.diff(times) == pytest.approx([SLOT] * 5)


def test_end_of_slot_levels_hold_with_slots_twice_as_long(dynamic_tt):
    short, long = dynamic_tt[1], dynamic_tt[2]
    lsb = short["lsb_mv"] * 1e-3
    assert np.max(np.abs(short["levels"] - long["levels"])) < 0.05 * lsb


def test_settling_holds_with_slots_twice_as_long(dynamic_tt):
    short, long = dynamic_tt[1], dynamic_tt[2]
    for name in ("settle_fs_rise_ns", "settle_fs_fall_ns", "settle_mid_rise_ns", "settle_mid_fall_ns"):
        assert short[name] == pytest.approx(long[name], abs=0.1), name


# On the two-switch block before the trim the 1 ns step leaves the glitch about 0.5 pVs off a 0.2 ns run, one way with
# 100 ns slots and the other with 200 ns (15.84 and 16.80 pVs at tt). With a 0.2 ns step both slots give
# 16.32 and 16.34 pVs, so the slot does not move the glitch, but this case misses its 5 percent.
@pytest.mark.xfail(reason="listed miss: the 1 ns step moves the glitch by 6 percent between the slot lengths",
                   strict=False)
def test_glitch_holds_with_slots_twice_as_long(dynamic_tt):
    short, long = dynamic_tt[1], dynamic_tt[2]
    assert short["glitch_mid_pvs"] == pytest.approx(long["glitch_mid_pvs"], rel=0.05)


def test_glitch_within_a_picovolt_second_of_a_finer_step(corners, dynamic_tt, tmp_path):
    # The bench's setting was chosen for a glitch within 1 pVs of a run with a 0.2 ns maximum step.
    codes_file = ROOT / "benches" / "dynamic_codes.txt"
    deck = dynamic_deck(corners["tt"], codes_file, SLOT).replace(" 0 1n\n", " 0 0.2n\n")
    assert " 0 0.2n\n" in deck
    run_bench(tmp_path, "dynamic", deck)
    fine = figures(tmp_path, codes_file)
    assert dynamic_tt[1]["glitch_mid_pvs"] == pytest.approx(fine["glitch_mid_pvs"], abs=1.0)
    assert dynamic_tt[1]["settle_fs_ns"] == pytest.approx(fine["settle_fs_ns"], abs=0.1)
    assert dynamic_tt[1]["settle_mid_ns"] == pytest.approx(fine["settle_mid_ns"], abs=0.1)


def test_supply_against_the_sum_of_its_branches(dynamic_tt):
    run = dynamic_tt[1]
    assert run["supply_ma"][0] == pytest.approx(HAND_SUPPLY_MA, rel=HAND_TOLERANCE)
    settled = float(np.mean(run["supply_ma"]))
    assert settled < run["idd_avg_ma"] < settled * (1 + SWITCHING_SHARE_MAX)


def test_lsb_is_the_unit_across_both_loads(dynamic_tt):
    # A unit leaves one 500 ohm load for the other, so it moves the difference by 1000 ohm times 4 uA.
    # The MSB cells carry their trim at code 8 as well, which puts the LSB a 255th of full scale.
    assert dynamic_tt[1]["lsb_mv"] == pytest.approx(1000 * FULL_SCALE_UA / 255 * 1e-3, rel=HAND_TOLERANCE)
