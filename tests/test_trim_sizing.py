import math
from pathlib import Path
from statistics import NormalDist

import numpy as np
import pytest

from monotrim import build, sizing

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ROOT / "design" / "dac8.in.toml"
MISMATCH = {"a_vt_mv_um": 6.9596, "a_beta_pct_um": 0.489303, "width_nm": 2.25698, "length_nm": 3.63113}
UNIT = {"w_um": 0.4, "l_um": 3.3, "overdrive_v": 0.8}
NUMBERS = {"codes": 256, "msb_cell_units": 16, "binary_units": [8, 4, 2, 1], "tile_units": 4}
OVERDRIVES = {"tt": 0.8, "ff_cold": 0.64}
FINGER_UM = 1.0

# square law: density K v^2 / L in A/um
K = 5.6e-5


def square_law_curves():
    overdrive = np.arange(0.05, 1.6, 0.01)
    return {length: (overdrive, K * overdrive ** 2 / length) for length in sizing.REFERENCE_LENGTHS_UM}


@pytest.fixture
def inputs():
    return sizing.read_inputs(INPUTS)


def window(inputs, overdrives=OVERDRIVES, factor=0.99):
    return sizing.trim_window(inputs, NUMBERS, MISMATCH, UNIT, overdrives, FINGER_UM, factor)


# window against a hand calculation
def test_window_against_hand_calculation(inputs):
    # unit of 0.4 by 3.3 um at 0.8 V: beta term 0.715 percent, threshold term 2 x 6.96 mV / sqrt(1.32) / 0.8 V
    beta = math.sqrt(0.00489303 ** 2 / 1.32 + (0.00225698 / 0.4) ** 2 + (0.00363113 / 3.3) ** 2)
    threshold = 2 * 0.0069596 / math.sqrt(1.32) / 0.8
    assert beta == pytest.approx(0.00715, abs=1e-5)
    assert threshold == pytest.approx(0.01514, abs=1e-5)

    # threshold term grown by 0.8 / 0.64 at ff_cold, a cell of 16 units against the reference
    grown = math.hypot(beta, threshold * 1.25)
    difference = math.sqrt(2) * 4 * grown

    # 90 percent for 40 samples, each of 15 cells inside the window, both sides
    per_cell = 0.9 ** (1 / 40 / 15)
    cell_sigmas = NormalDist().inv_cdf(1 - (1 - per_cell) / 2)
    assert cell_sigmas == pytest.approx(3.752, abs=1e-3)
    required = cell_sigmas * difference + 200e-9 / 4e-6

    # scale of the steps: the unit mirror, the 16-finger diode and the 15 steps of one cell's sources
    def finger_sigma(fingers):
        area = FINGER_UM * fingers * 10
        beta_term = math.sqrt(0.00489303 ** 2 / area + (0.00225698 / FINGER_UM) ** 2 + (0.00363113 / 10) ** 2)
        return math.hypot(beta_term, 2 * 0.0069596 / math.sqrt(area) / 0.3)
    sources = math.sqrt(sum((steps * finger_sigma(steps)) ** 2 for steps in (1, 2, 4, 8))) / 15
    scale = math.sqrt(grown ** 2 + finger_sigma(16) ** 2 + sources ** 2)
    bias_sigmas = NormalDist().inv_cdf(0.9 ** (1 / 40))
    factor = (1 - bias_sigmas * scale) * 0.98 * 0.99
    step = required / (7.5 * factor - 1)

    found = window(inputs)
    assert found["lowest_overdrive"]["growth"] == 1.25
    assert found["difference_sigma_lsb"] == pytest.approx(difference, rel=1e-4)
    assert found["required_lsb"] == pytest.approx(required, rel=1e-4)
    assert found["scale_sigma_pct"]["total"] == pytest.approx(scale * 100, rel=1e-3)
    assert found["step_lsb"] == pytest.approx(step, rel=1e-4)
    assert found["step_ua"] == pytest.approx(step * 4, rel=1e-4)
    assert found["half_range_lsb"] == pytest.approx(7.5 * step, rel=1e-4)


@pytest.mark.parametrize("order", ["low first", "low last"])
def test_lowest_overdrive_found_either_order(inputs, order):
    overdrives = {"tt": 0.8, "a": 0.64, "b": 0.7} if order == "low first" else {"tt": 0.8, "a": 0.7, "b": 0.64}
    found = window(inputs, overdrives)
    assert found["lowest_overdrive"]["overdrive_v"] == 0.64
    assert found["lowest_overdrive"]["growth"] == 1.25


def test_window_without_tt_refused(inputs):
    with pytest.raises(sizing.SizingError, match="overdrive at tt is missing"):
        window(inputs, {"ff_cold": 0.64})


# comparator offset against the residual
def test_offset_just_past_the_residual_refused(inputs):
    # The step grows with the offset: s = (A + o) / D, so half a step and o reach the residual r at
    # o = (r - A / 2D) / (1 + 1 / 2D).
    found = window(inputs)
    offset = found["comparator_offset_lsb"]
    denominator = found["required_lsb"] / found["step_lsb"]
    spread = found["required_lsb"] - offset
    edge = (0.25 - spread / 2 / denominator) / (1 + 1 / 2 / denominator)
    edge_na = edge * 4 * 1000

    inputs["trim"]["comparator_offset_na"] = edge_na * 0.999
    assert window(inputs)["half_step_and_offset_lsb"] <= 0.25
    inputs["trim"]["comparator_offset_na"] = edge_na * 1.001
    with pytest.raises(sizing.SizingError, match="past the calibration residual of 0.25 LSB"):
        window(inputs)


@pytest.mark.parametrize("probability", [1.0, 1.2, 0.0])
def test_yield_of_one_or_above_refused(inputs, probability):
    inputs["trim"]["all_pass_probability"] = probability
    with pytest.raises(sizing.SizingError, match="is not a yield between 0 and 1"):
        window(inputs)


def test_centre_that_the_bits_cannot_hold_refused(inputs):
    inputs["trim"]["centre_steps"] = 7.5
    with pytest.raises(sizing.SizingError, match="cannot hold a centre of 7.5 steps"):
        window(inputs)


# trim ports and points
def test_trim_ports_of_code_eight():
    assert sizing.trim_ports(8) == "0 0 0 VDD VDD VDD VDD 0"
    assert sizing.trim_ports(15) == "VDD VDD VDD VDD 0 0 0 0"


@pytest.mark.parametrize("code", [-1, 16])
def test_trim_code_outside_the_bits_refused(code):
    with pytest.raises(sizing.SizingError, match="outside 0 to 15"):
        sizing.trim_ports(code)


def trim_values(top, bottom=64e-6):
    return {"top_a": top, "bottom_a": bottom, "push_a": -2.5e-6, "one_step_a": 3.4e-7, "diode_a": 5.4e-6,
            "diode_gm": 3.6e-5, **{f"tile_{tile}_a": 16e-6 for tile in "abcd"}}


def test_trim_point_of_a_hand_window():
    point = sizing.trim_point(trim_values(64e-6 + 15 * 0.3e-6), "tt")
    assert point["step_ua"] == pytest.approx(0.3)
    assert point["push_ua"] == pytest.approx(2.5)
    assert point["centre_ua"] == pytest.approx(64 + 7.5 * 0.3)
    assert point["diode_overdrive_v"] == pytest.approx(0.3)


def test_window_that_does_not_open_refused():
    sizing.trim_point(trim_values(64e-6 + 1e-12), "tt")
    with pytest.raises(sizing.SizingError, match="not more"):
        sizing.trim_point(trim_values(64e-6), "tt")


@pytest.mark.parametrize("order", ["weak first", "weak last"])
def test_corner_factor_takes_the_least_step(order):
    steps = {"tt": 0.336, "a": 0.332, "b": 0.334} if order == "weak first" else {"tt": 0.336, "a": 0.334, "b": 0.332}
    factor, corner = sizing.corner_factor({name: {"step_ua": value} for name, value in steps.items()})
    assert factor == pytest.approx(0.332 / 0.336)
    assert steps[corner] == 0.332


# trim devices from a stand-in simulation
def stand_in(step_error, push_error=0.0):
    """Trim points whose step and push miss the trim PMOS devices' shares of the unit by fixed errors."""
    def points(netlist, numbers, corners, folder, workers=2):
        bias_w = float(next(line for line in netlist.splitlines() if line.startswith("XMPT")).split("w=")[1][:4])
        push_w = float(next(line for line in netlist.splitlines() if line.startswith("XMTP")).split("w=")[1][:4])
        step = bias_w / 16 * (1 + step_error)
        return {"tt": {"step_ua": step, "push_ua": push_w * (1 + push_error), "one_step_ua": step, "centre_ua": 64,
                       "tiles_ua": 64, "diode_overdrive_v": 0.3}}
    return points


# The bias PMOS of 4.8 um gives 0.3 uA and a push of 2.25 um gives 7.5 steps, both on the 10 nm grid.
@pytest.mark.parametrize("step_error, push_error, rounds", [
    (0.019, 0.019, 1), (0.021, 0.021, 2), (0.021, 0.0, 2), (0.0, 0.021, 2), (-0.021, 0.0, 2), (0.0, -0.021, 2)])
def test_step_tolerance_each_side(monkeypatch, tmp_path, inputs, step_error, push_error, rounds):
    design = build.read_design(ROOT / "design" / "dac8.json")
    monkeypatch.setattr(sizing, "trim_points", stand_in(step_error, push_error))
    parts, point, found = sizing.size_trim(inputs, square_law_curves(), design["devices"], design["derived"], 0.3, tmp_path)
    assert len(found) == rounds
    assert abs(point["step_ua"] / 0.3 - 1) <= 0.02
    assert abs(point["push_ua"] / (7.5 * point["step_ua"]) - 1) <= 0.02


def test_step_that_never_settles_refused(monkeypatch, tmp_path, inputs):
    design = build.read_design(ROOT / "design" / "dac8.json")
    flip = iter([0.5, -0.5] * sizing.TRIM_ROUNDS)
    monkeypatch.setattr(sizing, "trim_points", lambda *args, **kwargs: stand_in(next(flip))(*args, **kwargs))
    with pytest.raises(sizing.SizingError, match="does not come within 2 percent"):
        sizing.size_trim(inputs, square_law_curves(), design["devices"], design["derived"], 0.3, tmp_path)


def test_trim_finger_against_hand_calculation(inputs):
    # 0.25 uA at 0.3 V and L = 10 um: W = 0.25 uA x 10 um / (K 0.09) = 0.496 um
    width = sizing.trim_finger_um(inputs, square_law_curves(), 0.25)
    assert width == pytest.approx(0.25e-6 * 10 / (K * 0.09), abs=0.006)


# rows and coverage of the design file
def test_trim_record_by_hand(inputs):
    found = window(inputs)
    step_ua = found["step_ua"]
    points = {"tt": {"step_ua": step_ua, "push_ua": 7.5 * step_ua, "centre_ua": 64.2, "tiles_ua": 64.1,
                     "diode_overdrive_v": 0.3},
              "weak": {"step_ua": 0.97 * step_ua, "push_ua": 7.5 * step_ua, "centre_ua": 64.1, "tiles_ua": 64.0,
                       "diode_overdrive_v": 0.3}}
    record = sizing.trim_record(found, points, [], "weak", NUMBERS, inputs)

    # the row covers the asked range with one step for the centre
    assert record["rows"]["half_range_min_lsb"] == pytest.approx(found["required_lsb"] + found["step_lsb"], abs=1e-4)
    assert record["rows"]["centre_max_lsb"] == pytest.approx(found["step_lsb"], abs=1e-4)

    # the weak corner's 7.5 steps at the bias sigmas, less the centre and the offset
    scale = 1 - found["bias_sigmas"] * found["scale_sigma_pct"]["total"] / 100
    reach = 7.5 * 0.97 * step_ua / 4 * scale - found["step_lsb"] - 0.05
    assert record["coverage"]["reach_lsb"] == pytest.approx(reach, abs=1e-5)
    assert record["coverage"]["difference_sigmas"] == pytest.approx(reach / found["difference_sigma_lsb"], abs=1e-3)
    assert record["simulated"]["centre_tt_lsb"] == pytest.approx(0.05, abs=1e-5)
    assert record["simulated"]["centre_tt_tiles_lsb"] == pytest.approx(0.025, abs=1e-5)
