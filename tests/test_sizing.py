import json
import math
from pathlib import Path

import numpy as np
import pytest

from monotrim import cli, montecarlo, relations, sizing, spice
from monotrim.sizing import Corner

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ROOT / "design" / "dac8.in.toml"


@pytest.fixture(scope="module")
def design():
    return json.loads((ROOT / "design" / "dac8.json").read_text())


@pytest.fixture(scope="module")
def inputs():
    return sizing.read_inputs(INPUTS)


def input_copy(folder, *changes):
    """A copy of dac8's sizing input with (old line, new line) changes."""
    text = INPUTS.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = folder / "copy.in.toml"
    path.write_text(text)
    return sizing.read_inputs(path)


# unit sigma at one point
def test_unit_sigma_against_hand_calculation(design):
    # 7 mV um and 0.5 percent um over 9 um2 at 0.3 V of overdrive:
    # beta term 0.5 / 3 = 0.1667 percent, threshold term 2 * 7 mV / 3 / 0.3 V = 1.5556 percent.
    assert relations.current_mismatch(7, 0.5, 9, 0.3) == pytest.approx(math.hypot(0.1667e-2, 1.5556e-2), rel=1e-3)

    # The unit of 0.4 by 3.3 um at 0.8 V with the fitted coefficients, by hand:
    # beta 0.489303^2 / 1.32 + (2.25698 nm / 0.4 um)^2 + (3.63113 nm / 3.3 um)^2 gives 0.7154 percent,
    # threshold 2 * 6.9596 mV / sqrt(1.32) / 0.8 V gives 1.5144 percent, together 1.6749 percent.
    unit = design["devices"]["unit"]
    assert (unit["w_um"], unit["l_um"], design["unit"]["overdrive_v"]) == (0.4, 3.3, 0.8)
    assert design["mismatch"]["a_vt_mv_um"] == pytest.approx(6.9596)
    assert design["unit"]["sigma_pct"] == pytest.approx(1.6749, abs=6e-4)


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


def test_every_size_names_its_target(design, inputs, corners):
    target = inputs["yield"]
    row = (f"inl_raw, {target['samples']} of {target['samples']} samples within {target['inl_limit_lsb']} LSB "
           f"with probability {target['all_pass_probability']}")
    assert design["unit"]["targets"] == row
    assert design["yield"]["row"] == row

    # Cascode and switch claim headroom, so they are held to their margins at every corner and crossing.
    everywhere = sizing.corners_of(inputs)
    assert list(design["operating_points"]) == list(everywhere)
    assert set(corners) < set(everywhere)
    for part, margin in (("cascode", "m2_margin_v"), ("switch", "switch_margin_v")):
        assert design[part]["targets"] == "no yield, sized with the " + ({"cascode", "switch"} - {part}).pop() + \
            " for headroom"
        assert design[part]["overdrive_v"] == design["search"]["chosen"][f"{part}_v"]
        for corner in everywhere:
            assert design["operating_points"][corner][margin] >= sizing.SATURATION_MARGIN_V, (part, corner)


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
    text = (ROOT / "design" / "dac8.in.toml").read_text().replace("diode_l_um = 10\n", "")
    path = tmp_path / "short.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=r"\[bias\] has no diode_l_um"):
        sizing.read_inputs(path)


def test_overdrive_as_an_answer_refused(tmp_path):
    text = (ROOT / "design" / "dac8.in.toml").read_text().replace("[unit]\n", "[unit]\noverdrive_v = 0.3\n")
    path = tmp_path / "answer.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=r"\[unit\] has unknown keys overdrive_v.*may only bound"):
        sizing.read_inputs(path)


def test_missing_fit_refused(tmp_path):
    inputs = input_copy(tmp_path, ('fit = "design/sg13_hv_nmos_fit.json"', 'fit = "design/absent_fit.json"'))
    with pytest.raises(sizing.SizingError, match="fit result not found"):
        sizing.fitted_mismatch(inputs)


def test_pair_difference_fit_refused(tmp_path):
    fitted = json.loads((ROOT / "design" / "sg13_hv_nmos_fit.json").read_text())
    fitted["coefficients"]["a_vt_mv_um"]["kind"] = "pair-difference"
    (tmp_path / "pair.json").write_text(json.dumps(fitted))
    inputs = input_copy(tmp_path, ('fit = "design/sg13_hv_nmos_fit.json"', f'fit = "{tmp_path / "pair.json"}"'))
    with pytest.raises(sizing.SizingError, match="single-device"):
        sizing.fitted_mismatch(inputs)


def test_negative_input_refused(tmp_path):
    text = (ROOT / "design" / "dac8.in.toml").read_text().replace("unit_current_ua = 4", "unit_current_ua = -4")
    path = tmp_path / "negative.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match="not a positive number"):
        sizing.read_inputs(path)


# headroom over corners
def test_design_keeps_saturation_margin(design):
    margins = [row[key] for row in design["operating_points"].values() for key in row if key.endswith("margin_v")]
    assert len(design["operating_points"]) == 13
    assert len(margins) == 39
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


@pytest.mark.parametrize("value", [float("nan"), "0.3", None, True])
def test_garbled_margin_refused(value):
    # NaN < 0.1 is False, so a NaN margin would pass unless refused
    with pytest.raises(sizing.SizingError, match="is not a number"):
        sizing.short_margins({"tt": {"m1_margin_v": value, "m2_margin_v": 0.9, "switch_margin_v": 0.4}})


# corners from the limits file
LIMITS = """\
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125
"""


def limits_file(folder, text):
    path = folder / "limits.toml"
    path.write_text(text)
    return path


def test_corners_are_the_locked_ones(corners, inputs):
    assert list(sizing.corners_of(inputs))[:5] == list(corners)
    assert corners == {
        "tt": ("tt", 3.3, 27),
        "ss_hot": ("ss", 3.0, 125),
        "ff_cold": ("ff", 3.6, -40),
        "sf": ("sf", 3.3, 27),
        "fs": ("fs", 3.3, 27),
    }


def test_corners_read_from_a_limits_file(tmp_path):
    assert sizing.read_corners(limits_file(tmp_path, LIMITS)) == {"tt": ("tt", 3.3, 27), "ss_hot": ("ss", 3.0, 125)}


def test_missing_limits_file_refused(tmp_path):
    inputs = input_copy(tmp_path, ('limits = "signoff/dac8.limits.toml"', 'limits = "signoff/absent.limits.toml"'))
    with pytest.raises(sizing.SizingError, match="limits file not found"):
        sizing.corners_of(inputs)


def test_garbled_limits_file_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="limits.toml"):
        sizing.read_corners(limits_file(tmp_path, LIMITS.replace('vdd = 3.0', 'vdd = = 3.0')))


@pytest.mark.parametrize("text", ['kind = "analog"\n', "corner = []\n"])
def test_limits_without_corners_refused(tmp_path, text):
    with pytest.raises(sizing.SizingError, match=r"no \[\[corner\]\] entries"):
        sizing.read_corners(limits_file(tmp_path, text))


@pytest.mark.parametrize("line", ['process = "ss"\n', "vdd = 3.0\n", "temp = 125\n"])
def test_corner_without_a_key_refused(tmp_path, line):
    key = line.split()[0]
    with pytest.raises(sizing.SizingError, match=f"corner ss_hot has no {key}"):
        sizing.read_corners(limits_file(tmp_path, LIMITS.replace(line, "")))


def test_corner_with_unknown_process_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="corner ss_hot has unknown process 'nokit_ss'"):
        sizing.read_corners(limits_file(tmp_path, LIMITS.replace('process = "ss"', 'process = "nokit_ss"')))


def test_corner_with_garbled_supply_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="not a positive number"):
        sizing.read_corners(limits_file(tmp_path, LIMITS.replace("vdd = 3.0", 'vdd = "3.0"')))


# numbers derived from the input (design review C9, W5)
def test_dac8_numbers(inputs, corners, design):
    numbers = sizing.derive(inputs, corners)
    assert numbers["msb_cell_units"] == 16
    assert numbers["tile_units"] == 4
    assert numbers["cell_tiles"] == 4
    assert numbers["codes"] == 256
    assert numbers["full_scale_units"] == 255
    assert numbers["iref_ua"] == 16
    assert numbers["cell_current_ua"] == 64
    assert numbers["swing_v"] == pytest.approx(0.51)
    assert numbers["headroom_corner"] == "ss_hot"
    # the lowest overdrives of the search, 0.3 + 0.15 + 0.2 V, with 3 x 0.1 V of margin
    assert numbers["stack_v"] == pytest.approx(0.95)
    assert numbers["low_output_v"] == pytest.approx(2.49)
    assert design["derived"] == numbers


def test_ten_bit_numbers(tmp_path, corners):
    inputs = input_copy(tmp_path, ("thermometer_bits = 4", "thermometer_bits = 6"),
                        ("unit_current_ua = 4", "unit_current_ua = 1"))
    numbers = sizing.derive(inputs, corners)
    assert numbers["msb_cell_units"] == 16
    assert numbers["codes"] == 1024
    assert numbers["full_scale_units"] == 1023
    assert numbers["iref_ua"] == 4
    assert numbers["cell_current_ua"] == 16
    # 500 ohm x 1023 x 1 uA
    assert numbers["swing_v"] == pytest.approx(0.5115)
    assert numbers["low_output_v"] == pytest.approx(3.0 - 0.5115)


def test_cells_the_template_does_not_draw_refused(tmp_path, corners):
    inputs = input_copy(tmp_path, ("binary_bits = 4", "binary_bits = 6"))
    with pytest.raises(sizing.SizingError, match="MSB cells of 64 units.*draws 16-unit cells"):
        sizing.derive(inputs, corners)


def test_cascode_fingers_other_than_tiles_refused(tmp_path, corners):
    inputs = input_copy(tmp_path, ("fingers = 4", "fingers = 3"))
    with pytest.raises(sizing.SizingError, match="cascode needs 4 fingers"):
        sizing.derive(inputs, corners)


def test_fractional_bits_refused(tmp_path, corners):
    inputs = input_copy(tmp_path, ("thermometer_bits = 4", "thermometer_bits = 4.5"))
    with pytest.raises(sizing.SizingError, match="not a whole number of bits"):
        sizing.derive(inputs, corners)


# The old overdrives of 0.2 V and 0.25 V, now lower bounds of the search
RAISED_BOUNDS = (("[cascode]\n", "[cascode]\nmin_overdrive_v = 0.2\n"), ("[switch]\n", "[switch]\nmin_overdrive_v = 0.25\n"))


def test_ten_bit_at_four_microamps_refused(tmp_path, corners):
    # 500 ohm x 1023 x 4 uA = 2.046 V, leaving 0.954 V at ss_hot against 1.05 V
    inputs = input_copy(tmp_path, ("thermometer_bits = 4", "thermometer_bits = 6"), *RAISED_BOUNDS)
    with pytest.raises(sizing.SizingError, match=r"no headroom: .*2\.046 V.*0\.954 V at ss_hot .*1\.05 V"):
        sizing.derive(inputs, corners)

    # the search's own lowest overdrives leave it 4 mV to go on
    inputs = input_copy(tmp_path, ("thermometer_bits = 4", "thermometer_bits = 6"))
    assert sizing.derive(inputs, corners)["stack_v"] == pytest.approx(0.95)


@pytest.mark.parametrize("low_output, refused", [(1.049, True), (1.051, False)])
def test_headroom_bound_each_side(tmp_path, corners, low_output, refused):
    # dac8 at ss_hot: 3.0 V less a swing of load x 255 x 4 uA, against 0.3 + 0.2 + 0.25 + 3 x 0.1 = 1.05 V
    load = (3.0 - low_output) / (255 * 4e-6)
    inputs = input_copy(tmp_path, ("load_ohm = 500", f"load_ohm = {load!r}"), *RAISED_BOUNDS)
    if refused:
        with pytest.raises(sizing.SizingError, match="no headroom"):
            sizing.derive(inputs, corners)
    else:
        assert sizing.derive(inputs, corners)["low_output_v"] == pytest.approx(low_output)


def test_lowest_supply_found_in_either_corner_order(tmp_path):
    # dac8 needs 0.51 + 1.05 = 1.56 V, so a 1.5 V corner is refused and a 1.6 V one passes
    inputs = input_copy(tmp_path, *RAISED_BOUNDS)
    high = Corner("tt", 3.3, 27)
    for low_vdd, refused in ((1.5, True), (1.6, False)):
        low = Corner("ss", low_vdd, 125)
        for corners in ({"high": high, "low": low}, {"low": low, "high": high}):
            if refused:
                with pytest.raises(sizing.SizingError, match=r"at low \(1\.5 V\)"):
                    sizing.derive(inputs, corners)
            else:
                numbers = sizing.derive(inputs, corners)
                assert numbers["headroom_corner"] == "low"
                assert numbers["low_output_v"] == pytest.approx(1.09)


def test_refused_input_fails_before_any_simulation(tmp_path, monkeypatch, capsys):
    def no_run(*arguments, **keywords):
        raise AssertionError("ngspice ran for an input that should have been refused")

    monkeypatch.setattr(spice, "run_decks", no_run)
    text = INPUTS.read_text().replace("binary_bits = 4", "binary_bits = 5")
    path = tmp_path / "four_five.in.toml"
    path.write_text(text)
    output = tmp_path / "four_five.json"
    assert cli.main(["size", str(path), "-o", str(output), "--work", str(tmp_path / "work")]) == 1
    assert "4 + 5 bits ask for MSB cells of 32 units" in capsys.readouterr().err
    assert not output.exists()
    assert not (tmp_path / "work").exists()


# overdrive curves from synthetic square-law data
def square_law(points, threshold=0.5, step=0.01, scale=1e-4):
    """Gate sweep and current with 2 Id / gm = 0.005 + 0.01 k, above 0.12 V from k = 12."""
    gate = threshold + 0.005 + step * np.arange(-50, points)
    return gate, scale * np.clip(gate - threshold, 0, None) ** 2


def test_curve_of_square_law_data():
    gate, current = square_law(40)
    overdrive, kept = sizing.curves_from_sweep(gate, {1: current})[1]
    assert overdrive[0] == pytest.approx(0.125)
    assert overdrive[10] == pytest.approx(0.225)
    assert kept[10] == pytest.approx(1e-4 * 0.225 ** 2)


@pytest.mark.parametrize("points, refused", [(21, True), (22, False)])
def test_strong_inversion_points_each_side(points, refused):
    # points - 12 samples above 0.12 V of overdrive
    gate, current = square_law(points)
    if refused:
        with pytest.raises(sizing.SizingError, match="9 strong-inversion points, fewer than 10"):
            sizing.curves_from_sweep(gate, {1: current})
    else:
        assert len(sizing.curves_from_sweep(gate, {1: current})[1][0]) == 10


@pytest.mark.parametrize("factor, refused", [(0.987, True), (0.988, False)])
def test_overdrive_step_back_each_side(factor, refused):
    # A dip of the current at 0.155 V lowers its own 2 Id / gm and raises that of the point before.
    # By hand, 0.987 gives 0.15299 V after 0.15325 V, and 0.988 gives 0.15314 V after 0.15258 V.
    gate, current = square_law(22)
    current[50 + 15] *= factor
    if refused:
        with pytest.raises(sizing.SizingError, match="not monotonic"):
            sizing.curves_from_sweep(gate, {1: current})
    else:
        sizing.curves_from_sweep(gate, {1: current})


def test_nan_in_weak_inversion_refused():
    # a NaN where the mask would drop the point anyway
    gate, current = square_law(40)
    current[10] = np.nan
    with pytest.raises(sizing.SizingError, match="non-finite"):
        sizing.curves_from_sweep(gate, {1: current})


def test_negative_current_refused():
    gate, current = square_law(40)
    with pytest.raises(sizing.SizingError, match="0 strong-inversion points"):
        sizing.curves_from_sweep(gate, {1: -current})


def test_missing_sweep_data_refused():
    gate, current = square_law(40)
    with pytest.raises(sizing.SizingError, match="missing points"):
        sizing.curves_from_sweep(gate, {1: current[:-1]})
    with pytest.raises(sizing.SizingError, match="no reference lengths"):
        sizing.curves_from_sweep(gate, {})
    with pytest.raises(sizing.SizingError, match="gate sweep"):
        sizing.curves_from_sweep(gate[::-1], {1: current})


@pytest.fixture(scope="module")
def curves():
    # current density 1e-4 / L x overdrive^2 A/um, sampled from 0.125 V to 0.515 V
    gate = square_law(52)[0]
    return sizing.curves_from_sweep(gate, {length: square_law(52, scale=1e-4 / length)[1] for length in (1, 2, 4)})


def test_density_against_square_law(curves):
    assert sizing.density_at(curves, 2, 0.305) == pytest.approx(0.5e-4 * 0.305 ** 2, rel=1e-9)


def test_density_overdrive_each_side_of_the_range(curves):
    bottom, top = curves[1][0][0], curves[1][0][-1]
    assert bottom == pytest.approx(0.125)
    assert sizing.density_at(curves, 1, bottom) == pytest.approx(1e-4 * 0.125 ** 2)
    assert sizing.density_at(curves, 1, top) == pytest.approx(curves[1][1][-1])
    for overdrive in (top + 1e-6, bottom - 1e-6):
        with pytest.raises(sizing.SizingError, match="outside the simulated range"):
            sizing.density_at(curves, 1, overdrive)


@pytest.mark.parametrize("overdrive", [float("nan"), -0.3, None])
def test_density_garbled_overdrive_refused(curves, overdrive):
    with pytest.raises(sizing.SizingError, match="not a positive number"):
        sizing.density_at(curves, 1, overdrive)


def test_density_unknown_length_refused(curves):
    with pytest.raises(sizing.SizingError, match="no overdrive curve at L = 3 um"):
        sizing.density_at(curves, 3, 0.305)


def test_density_empty_curve_refused():
    with pytest.raises(sizing.SizingError, match="empty"):
        sizing.density_at({1: (np.array([]), np.array([]))}, 1, 0.305)


def test_unit_area_each_side_of_the_lengths(curves):
    # area = I L^2 / (1e-4 x 0.305^2), 0.42999 um2 at L = 1 um and 6.8798 um2 at L = 4 um for 4 uA
    largest = 4e-6 * 16 / (1e-4 * 0.305 ** 2)
    smallest = 4e-6 / (1e-4 * 0.305 ** 2)
    assert largest == pytest.approx(6.8798, rel=1e-4)

    # L is rounded up to the 50 nm grid, so just above 1 um gives 1.05 um
    for area, length in ((largest * (1 - 1e-6), 4.0), (smallest * (1 + 1e-6), 1.05)):
        assert sizing.unit_geometry(curves, area, 4e-6, 0.305)[1] == length
    for area in (largest * (1 + 1e-6), smallest * (1 - 1e-6)):
        with pytest.raises(sizing.SizingError, match="needs L outside 1 to 4 um"):
            sizing.unit_geometry(curves, area, 4e-6, 0.305)


def test_unit_geometry_at_a_middle_length(curves):
    # 4 uA at 0.305 V and L = 2 um needs W = 4e-6 / (0.5e-4 x 0.305^2) = 0.86 um, up to the grid 0.9 um
    assert sizing.unit_geometry(curves, 4e-6 * 4 / (1e-4 * 0.305 ** 2), 4e-6, 0.305) == (0.9, 2.0)


@pytest.mark.parametrize("area, current", [(float("nan"), 4e-6), (-2.0, 4e-6), (2.0, -4e-6), (2.0, None)])
def test_unit_geometry_garbled_input_refused(curves, area, current):
    with pytest.raises(sizing.SizingError, match="not a positive number"):
        sizing.unit_geometry(curves, area, current, 0.305)


def test_unit_geometry_without_curves_refused():
    with pytest.raises(sizing.SizingError, match="no overdrive curves"):
        sizing.unit_geometry({}, 2.0, 4e-6, 0.305)


# unit size with the fit's width and length terms
def synthetic_curves():
    overdrive = np.linspace(0.1, 1.0, 50)
    return {length: (overdrive, 1e-4 / length * overdrive ** 2) for length in sizing.REFERENCE_LENGTHS_UM}


def test_unit_size_with_area_law_only():
    mismatch = {"a_vt_mv_um": 7, "a_beta_pct_um": 0.5, "width_nm": 0, "length_nm": 0}
    w, l, sigma = sizing.unit_size(synthetic_curves(), mismatch, 0.0168, 4e-6, 0.3)
    assert sigma <= 0.0168
    assert w * l == pytest.approx(relations.area_for_mismatch(0.0168, 7, 0.5, 0.3), rel=0.03)


def test_unit_size_grows_for_width_term():
    # A 20 nm width spread adds about 1 percent at 2 um, so the area law alone falls short.
    mismatch = {"a_vt_mv_um": 7, "a_beta_pct_um": 0.5, "width_nm": 20, "length_nm": 0}
    first = relations.area_for_mismatch(0.0168, 7, 0.5, 0.3)
    w, l, sigma = sizing.unit_size(synthetic_curves(), mismatch, 0.0168, 4e-6, 0.3)
    assert sigma <= 0.0168
    assert sizing.unit_mismatch(mismatch, w, l, 0.3) == sigma
    assert w * l > 1.2 * first
    with pytest.raises(sizing.SizingError, match="in 1 rounds"):
        sizing.unit_size(synthetic_curves(), mismatch, 0.0168, 4e-6, 0.3, rounds=1)


def test_unit_size_reaches_its_target_in_the_stated_rounds():
    # Growing the area by the squared sigma ratio takes a 20 nm width term to the target in four rounds.
    mismatch = {"a_vt_mv_um": 7, "a_beta_pct_um": 0.5, "width_nm": 20, "length_nm": 0}
    _, _, sigma = sizing.unit_size(synthetic_curves(), mismatch, 0.0168, 4e-6, 0.3, rounds=4)
    assert sigma <= 0.0168
