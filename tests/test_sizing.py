import json
import math
from pathlib import Path

import pytest

from monotrim import montecarlo, relations, sizing

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def design():
    return json.loads((ROOT / "design" / "dac8.json").read_text())


# unit sigma at one point
def test_unit_sigma_against_hand_calculation(design):
    # 7 mV um and 0.5 percent um over 9 um2 at 0.3 V of overdrive:
    # beta term 0.5 / 3 = 0.1667 percent, threshold term 2 * 7 mV / 3 / 0.3 V = 1.5556 percent.
    assert relations.current_mismatch(7, 0.5, 9, 0.3) == pytest.approx(math.hypot(0.1667e-2, 1.5556e-2), rel=1e-3)

    unit = design["devices"]["unit"]
    area = unit["w_um"] * unit["l_um"]
    hand = math.hypot(0.005 / math.sqrt(area), 2 * 0.007 / math.sqrt(area) / 0.3)
    assert design["unit"]["sigma_pct"] == pytest.approx(hand * 100, rel=2e-3)


def test_each_term_alone():
    assert relations.current_mismatch(0, 0.5, 4, 0.3) == pytest.approx(0.0025)
    assert relations.current_mismatch(7, 0, 4, 0.35) == pytest.approx(0.02)


def test_area_inverts_mismatch():
    area = relations.area_for_mismatch(0.0168, 7, 0.5, 0.3)
    assert relations.current_mismatch(7, 0.5, area, 0.3) == pytest.approx(0.0168)


# yield each size targets (design review B3)
def test_unit_sized_for_all_forty_samples(design):
    target = design["yield"]
    assert target["per_sample_yield"] == pytest.approx(0.9 ** (1 / 40), abs=1e-5)
    assert target["per_sample_yield"] == pytest.approx(0.99737, abs=1e-5)

    # van den Bosch at 99.74 percent: C = 3.007, sigma = 1 / (2 C 16) = 1.039 percent
    assert target["bosch_sigma_pct"] == pytest.approx(1.039, abs=0.002)
    assert relations.bosch_yield(8, relations.bosch_sigma(8, 0.95)) == pytest.approx(0.95)

    # the brute-force yield at the sized unit reaches the target
    assert design["unit"]["brute_force_yield"] >= target["per_sample_yield"]
    assert "40 of 40" in design["unit"]["targets"]


def test_every_size_names_its_target(design):
    for part in ("unit", "cascode", "switch"):
        assert design[part]["targets"]


def test_brute_force_yield_falls_with_sigma():
    draws = montecarlo.unit_draws(2000, 4, 4, seed=1)
    assert montecarlo.inl_yield(0.01, 4, 4, draws=draws) > montecarlo.inl_yield(0.03, 4, 4, draws=draws)


# model range
@pytest.mark.parametrize("w, l", [(0.29, 3), (10.01, 3), (3, 0.44), (3, 10.01)])
def test_finger_outside_model_range_refused(w, l):
    with pytest.raises(sizing.SizingError, match="outside the model range"):
        sizing.check_finger(w, l, "unit")


@pytest.mark.parametrize("w, l", [(0.3, 0.45), (10, 10)])
def test_finger_on_model_bounds_accepted(w, l):
    sizing.check_finger(w, l, "unit")


def test_design_fingers_inside_model_range(design):
    for name, device in design["devices"].items():
        sizing.check_finger(device["w_um"] / device["ng"], device["l_um"], name)


# inputs
def test_missing_input_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.read_inputs(tmp_path / "absent.toml")


def test_garbled_input_refused(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[dac\nthermometer_bits = = 4\n")
    with pytest.raises(sizing.SizingError):
        sizing.read_inputs(path)


def test_input_without_a_key_refused(tmp_path):
    text = (ROOT / "design" / "dac8.in.toml").read_text().replace("overdrive_v = 0.3\n", "")
    path = tmp_path / "short.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=r"\[unit\] has no overdrive_v"):
        sizing.read_inputs(path)


def test_negative_input_refused(tmp_path):
    text = (ROOT / "design" / "dac8.in.toml").read_text().replace("unit_current_ua = 4", "unit_current_ua = -4")
    path = tmp_path / "negative.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match="not a positive number"):
        sizing.read_inputs(path)


# headroom over corners
def test_design_keeps_saturation_margin(design):
    margins = [row[key] for row in design["operating_points"].values() for key in row if key.endswith("margin_v")]
    assert len(margins) == 15
    assert min(margins) >= sizing.SATURATION_MARGIN_V


def test_margin_just_under_the_limit_refused():
    table = {"tt": {"m1_margin_v": 0.3, "m2_margin_v": 0.9, "switch_margin_v": 0.4},
             "ss_hot": {"m1_margin_v": 0.099, "m2_margin_v": 0.9, "switch_margin_v": 0.4}}
    assert sizing.short_margins(table) == ["ss_hot m1_margin_v 0.099 V"]
    table["ss_hot"]["m1_margin_v"] = 0.1
    assert sizing.short_margins(table) == []


def test_worst_margin_found_in_either_corner_order():
    low = {"m1_margin_v": 0.05, "m2_margin_v": 0.9, "switch_margin_v": 0.4}
    high = {"m1_margin_v": 0.3, "m2_margin_v": 0.9, "switch_margin_v": 0.4}
    assert sizing.short_margins({"a": low, "b": high}) == ["a m1_margin_v 0.05 V"]
    assert sizing.short_margins({"b": high, "a": low}) == ["a m1_margin_v 0.05 V"]


def test_missing_margin_refused():
    with pytest.raises(sizing.SizingError, match="three saturation margins"):
        sizing.short_margins({"tt": {"m1_margin_v": 0.3, "m2_margin_v": 0.9}})
