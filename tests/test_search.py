import itertools
import re
import math
from pathlib import Path

import numpy as np
import pytest

from monotrim import build, sizing
from monotrim.sizing import Corner

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ROOT / "design" / "dac8.in.toml"
MISMATCH = {"a_vt_mv_um": 6.9596, "a_beta_pct_um": 0.489303, "width_nm": 2.25698, "length_nm": 3.63113}
SIGMA = 0.01684

# square law: density K v^2 / L in A/um, so a device of W and L at current I has v = sqrt(I L / (K W))
K = 5.6e-5


def square_law_curves(lengths=sizing.REFERENCE_LENGTHS_UM):
    overdrive = np.arange(0.05, 1.6, 0.01)
    return {length: (overdrive, K * overdrive ** 2 / length) for length in lengths}


def overdrive_of(device, current):
    return math.sqrt(current * device["l_um"] / (K * device["w_um"]))


# search over a stand-in stack
CORNERS = {"tt": Corner("tt", 3.3, 27), "low": Corner("ss", 3.0, 125)}


def stand_in_points(shift, tilt=0.0):
    """Stack points from the square law, with Y set by the switch and X by the diode and the cascode.

    The switch margin is 0.29 V less tilt times the switch overdrive.
    """
    def points(circuits, numbers, corners, folder, workers=2):
        found = []
        for devices in circuits:
            unit = overdrive_of(devices["tile"], 16e-6)
            cascode = overdrive_of(devices["cascode"], 64e-6)
            switch = overdrive_of(devices["switch"], 64e-6)
            diode = overdrive_of(devices["cascode_diode"], 4e-6)
            found.append({})
            for name, corner in corners.items():
                vbc = 0.6 + diode
                x = (vbc - 0.6 - cascode) / 1.1 + shift + 0.05 * unit
                y = corner.vdd - 0.8 - switch
                found[-1][name] = {"x_v": x, "y_v": y, "out_v": corner.vdd - 0.51, "vbc_v": vbc, "vbn_v": 0.7 + unit,
                                   "m1_vdss_v": unit, "m2_vdss_v": cascode, "switch_vdss_v": switch * (1 + tilt),
                                   "unit_ua": 4.0}
        return found
    return points


@pytest.fixture
def narrow_inputs():
    inputs = sizing.read_inputs(INPUTS)
    inputs["unit"] = {"min_overdrive_v": 0.5, "max_overdrive_v": 0.7}
    inputs["cascode"] |= {"min_overdrive_v": 0.2, "max_overdrive_v": 0.4}
    inputs["switch"] |= {"min_overdrive_v": 0.2, "max_overdrive_v": 0.4}
    return inputs


def brute_force(inputs, shift, tilt=0.0):
    """Least cell area over every candidate and diode, with every margin from the stand-in."""
    numbers = sizing.derive(inputs, CORNERS)
    parts = sizing.Parts(inputs, numbers, square_law_curves(), MISMATCH, SIGMA)
    points = stand_in_points(shift, tilt)
    best = None
    for key in itertools.product(*(parts.parts[kind] for kind in ("unit", "cascode", "switch"))):
        for width in sizing.DIODE_WIDTHS_UM:
            devices = parts.devices(*key, width)
            point = points([devices], numbers, CORNERS, None)[0]
            worst = sizing.worst_margin({corner: sizing.margins_of(values) for corner, values in point.items()})
            area = sizing.cell_area(devices, numbers)
            if worst[0] >= sizing.SATURATION_MARGIN_V and (best is None or (area, key) < best[:2]):
                best = (area, key, width, worst)
    return best


def run_search(inputs, shift, monkeypatch, tmp_path, tilt=0.0):
    monkeypatch.setattr(sizing, "stack_points", stand_in_points(shift, tilt))
    numbers = sizing.derive(inputs, CORNERS)
    return sizing.search(inputs, numbers, CORNERS, square_law_curves(), MISMATCH, SIGMA, tmp_path)


def test_search_finds_the_least_area_of_brute_force(narrow_inputs, monkeypatch, tmp_path):
    chosen, parts, record = run_search(narrow_inputs, 0.0, monkeypatch, tmp_path)
    area, key, width, worst = brute_force(narrow_inputs, 0.0)
    assert chosen["key"] == key
    assert chosen["area_um2"] == pytest.approx(area)
    assert chosen["simulated"][0] == pytest.approx(worst[0])
    assert record["chosen"]["unit_v"] == key[0]
    assert record["candidates"] == len(parts.parts["unit"]) * 5 * 5
    assert len(record["outside_model"]) == 5 - len(parts.parts["unit"])


@pytest.mark.parametrize("past", [-1e-4, 1e-4])
def test_headroom_binds_each_side_of_its_edge(narrow_inputs, monkeypatch, tmp_path, past):
    # Tilt the switch margin so that the 0.3 V switch keeps 100 mV and 0.1 mV more or less.
    numbers = sizing.derive(narrow_inputs, CORNERS)
    parts = sizing.Parts(narrow_inputs, numbers, square_law_curves(), MISMATCH, SIGMA)
    switch = overdrive_of(parts.parts["switch"][0.3]["switch"], 64e-6)
    tilt = (0.29 - sizing.SATURATION_MARGIN_V - past) / switch
    chosen, _, record = run_search(narrow_inputs, 0.0, monkeypatch, tmp_path, tilt)
    assert chosen["key"][2] == (0.3 if past > 0 else 0.25)
    assert chosen["key"] == brute_force(narrow_inputs, 0.0, tilt)[1]
    assert chosen["simulated"][2] == "switch"
    step = next(step for step in record["one_step_higher"] if step["overdrive"] == "switch")
    assert step["bound"] == "headroom"


def test_search_names_what_stops_each_overdrive(narrow_inputs, monkeypatch, tmp_path):
    chosen, parts, record = run_search(narrow_inputs, 0.0, monkeypatch, tmp_path)
    steps = {step["overdrive"]: step for step in record["one_step_higher"]}
    assert set(steps) == {"unit", "cascode", "switch"}
    for index, kind in enumerate(("unit", "cascode", "switch")):
        step = steps[kind]
        if chosen["key"][index] == parts.grid[kind][-1]:
            assert step["bound"] == "range"
        else:
            assert step["tried_v"] == pytest.approx(chosen["key"][index] + sizing.SEARCH_STEP_V)
            assert step["bound"] in ("headroom", "area", "model")


def test_search_without_a_passing_candidate_fails(narrow_inputs, monkeypatch, tmp_path):
    with pytest.raises(sizing.SizingError, match=r"no candidate of the \d+ keeps 100 mV"):
        run_search(narrow_inputs, -2.0, monkeypatch, tmp_path)


def test_tables_predict_the_stand_in(narrow_inputs, monkeypatch, tmp_path):
    # The stand-in is linear in VBC and moves X with the unit, so the tables must give its margins exactly.
    numbers = sizing.derive(narrow_inputs, CORNERS)
    parts = sizing.Parts(narrow_inputs, numbers, square_law_curves(), MISMATCH, SIGMA)
    points = stand_in_points(0.0)
    monkeypatch.setattr(sizing, "stack_points", points)
    tables = sizing.search_tables(parts, numbers, CORNERS, tmp_path, 1)
    best, predicted = tables.best_diodes()
    for key in ((0.5, 0.2, 0.4), (0.7, 0.4, 0.2), (0.65, 0.3, 0.25)):
        worst = []
        for width in sizing.DIODE_WIDTHS_UM:
            point = points([parts.devices(*key, width)], numbers, CORNERS, None)[0]
            margins = {corner: sizing.margins_of(values) for corner, values in point.items()}
            predicted_margins = tables.margins(*key, width)
            for corner in CORNERS:
                assert predicted_margins[corner] == pytest.approx(margins[corner], abs=1e-9)
            worst.append(sizing.worst_margin(margins)[0])
        index = tuple(tables.values[kind].index(value) for kind, value in zip(("unit", "cascode", "switch"), key))
        assert predicted[index] == pytest.approx(max(worst), abs=1e-9)
        assert best[index] == int(np.argmax(worst))


def test_margins_of_a_hand_point():
    point = {"x_v": 0.8, "y_v": 1.5, "out_v": 2.49, "m1_vdss_v": 0.7, "m2_vdss_v": 0.45, "switch_vdss_v": 0.5}
    margins = sizing.margins_of(point)
    assert margins["m1_margin_v"] == pytest.approx(0.1)
    assert margins["m2_margin_v"] == pytest.approx(0.25)
    assert margins["switch_margin_v"] == pytest.approx(0.49)


def test_cell_area_of_the_design_by_hand():
    # 16 units of 0.4 by 3.3 um, a cascode of 2.0 by 0.5 um and two switches of 1.9 by 0.5 um
    design = build.read_design(ROOT / "design" / "dac8.json")
    assert sizing.cell_area(design["devices"], design["derived"]) == pytest.approx(16 * 0.4 * 3.3 + 2.0 * 0.5 + 2 * 0.95)
    assert design["search"]["chosen"]["cell_area_um2"] == pytest.approx(24.02)


# binding corner and device
def test_worst_margin_found_in_either_order():
    low = {"m1_margin_v": 0.3, "m2_margin_v": 0.12, "switch_margin_v": 0.4}
    high = {"m1_margin_v": 0.15, "m2_margin_v": 0.9, "switch_margin_v": 0.4}
    assert sizing.worst_margin({"a": low, "b": high}) == (0.12, "a", "M2")
    assert sizing.worst_margin({"b": high, "a": low}) == (0.12, "a", "M2")
    assert sizing.worst_margin({"a": high, "b": low}) == (0.12, "b", "M2")


@pytest.mark.parametrize("order", [1, -1])
def test_pick_just_past_the_margin(order):
    small = {"key": (0.8, 0.5, 0.6), "area_um2": 20.0, "simulated": (0.0999, "ss_hot", "M1")}
    large = {"key": (0.7, 0.5, 0.6), "area_um2": 21.0, "simulated": (0.2, "ss_hot", "M2")}
    assert sizing.pick([small, large][::order]) is large
    small["simulated"] = (0.1, "ss_hot", "M1")
    assert sizing.pick([small, large][::order]) is small
    assert sizing.pick([]) is None


def test_garbled_margin_refused_by_the_worst():
    with pytest.raises(sizing.SizingError, match="is not a number"):
        sizing.worst_margin({"tt": {"m1_margin_v": float("nan"), "m2_margin_v": 0.2, "switch_margin_v": 0.3}})


# model bounds
def test_unit_length_bound_each_side():
    # At the 0.4 um floor a unit finger of current I needs L = K v^2 0.4 um / I, here just past and under 10 um.
    curves = square_law_curves()
    overdrive = 0.8
    for length, refused in ((10.05, True), (9.95, False)):
        current = K * overdrive ** 2 * 0.4 / length
        if refused:
            with pytest.raises(sizing.SizingError, match="outside 0.5 to 10 um"):
                sizing.length_for_width(curves, 0.4, current, overdrive)
        else:
            assert sizing.length_for_width(curves, 0.4, current, overdrive) == 9.95


def test_unit_held_at_the_floor_of_the_cut_tile():
    # 0.3 um of the tile over the 0.75 cut gives 0.4 um
    assert sizing.unit_floor_um() == 0.4
    unit = sizing.unit_at(square_law_curves(), MISMATCH, 0.05, 4e-6, 1.0)
    assert unit["w_um"] == 0.4
    assert unit["set_by"] == "width floor"
    assert unit["w_um"] * sizing.WIDTH_CUT >= sizing.TILE_FLOOR_UM


def test_unit_past_the_length_bound_refused_and_listed(narrow_inputs):
    # At 1.2 V the floor needs L = K 1.44 0.4 um / 4 uA = 8.06 um, and a square law of twice K needs 16 um.
    inputs = dict(narrow_inputs, unit={"min_overdrive_v": 1.2, "max_overdrive_v": 1.2})
    numbers = sizing.derive(inputs, CORNERS)
    strong = {length: (overdrive, current * 2) for length, (overdrive, current) in square_law_curves().items()}
    assert sizing.unit_at(square_law_curves(), MISMATCH, 0.05, 4e-6, 1.2)["l_um"] == pytest.approx(8.1)
    with pytest.raises(sizing.SizingError, match="no unit overdrive between 1.2 V and 1.2 V stays inside the model"):
        sizing.Parts(inputs, numbers, strong, MISMATCH, 0.05)


@pytest.mark.parametrize("raw, scaled", [(0.2949, True), (0.2951, False)])
def test_binary_width_floor_each_side(raw, scaled):
    # lsb1 takes a sixteenth of the MSB switch's two fingers, so the MSB switch is 16 times the raw finger
    msb = sizing.device("sg13_hv_nmos", 8 * raw, 0.5, 2, "switch")
    msb["w_um"] = 16 * raw
    found = sizing.scaled_down(msb, 1, 16, "lsb1 switch")
    if scaled:
        assert found["w_um"] == 0.3
        assert found["l_um"] == pytest.approx(math.ceil(0.5 * 0.3 / raw * 100 - 1e-9) / 100)
    else:
        assert (found["w_um"], found["l_um"]) == (0.3, 0.5)


def test_binary_device_past_the_model_length_refused():
    msb = sizing.device("sg13_hv_nmos", 0.3, 0.5, 2, "switch")
    msb["w_um"] = 0.2
    with pytest.raises(sizing.SizingError, match="L = 12.0 um is outside the model range"):
        sizing.scaled_down(msb, 1, 16, "lsb1 switch")


def test_design_derived_devices_inside_the_model():
    design = build.read_design(ROOT / "design" / "dac8.json")
    for name, device in design["devices"].items():
        sizing.check_finger(device["finger_w_um"], device["l_um"], name)
    sizing.check_finger(design["devices"]["unit"]["finger_w_um"] * sizing.WIDTH_CUT, design["devices"]["unit"]["l_um"],
                        "unit cut")
    assert {f"trim_source_{steps}" for steps in (1, 2, 4, 8)} <= set(design["devices"])


def test_projected_trim_is_a_sixteenth_of_a_unit():
    # 0.25 uA at 0.3 V and L = 10 um: W = 0.25 uA x 10 um / (K 0.09) = 0.496 um, and the diode's PMOS
    # carries 16 steps, one unit, so it is as wide as the bias PMOS
    inputs = sizing.read_inputs(INPUTS)
    trim = sizing.trim_projection(inputs, square_law_curves())
    assert trim["trim_source_1"]["w_um"] == pytest.approx(0.25e-6 * 10 / (K * 0.09), abs=0.006)
    assert trim["trim_source_8"]["ng"] == 8
    assert trim["trim_bias_pmos"]["w_um"] == inputs["bias"]["pmos_w_um"]
    assert trim["trim_push"]["w_um"] == pytest.approx(inputs["bias"]["pmos_w_um"] * 7.5 / 16, abs=0.006)


# corners
def test_corners_without_the_lowest_supply_refused(tmp_path):
    inputs = sizing.read_inputs(INPUTS)
    text = (ROOT / "signoff" / "dac8_crossings.toml").read_text().replace("vdd = 3.0", "vdd = 3.05")
    limits = (ROOT / "signoff" / "dac8.limits.toml").read_text().replace("vdd = 3.0", "vdd = 3.05")
    (tmp_path / "crossings.toml").write_text(text)
    (tmp_path / "limits.toml").write_text(limits)
    inputs["signoff"] = {"limits": str(tmp_path / "limits.toml"), "crossings": str(tmp_path / "crossings.toml")}
    with pytest.raises(sizing.SizingError, match=r"lowest supply of the corners is 3.05 V, not the 3.0 V"):
        sizing.corners_of(inputs)


def test_corners_hold_the_crossings(tmp_path):
    corners = sizing.corners_of(sizing.read_inputs(INPUTS))
    assert len(corners) == 13
    assert corners["ss_cold_3v0"] == ("ss", 3.0, -40)


def test_lowest_supply_each_side():
    sizing.check_lowest_supply({"tt": Corner("tt", 3.3, 27), "low": Corner("ss", 3.0, 125)}, 3.0)
    for low in (2.99, 3.01):
        with pytest.raises(sizing.SizingError, match="lowest supply"):
            sizing.check_lowest_supply({"tt": Corner("tt", 3.3, 27), "low": Corner("ss", low, 125)}, 3.0)


# input bounds
def test_input_bounds_narrow_the_grid(narrow_inputs):
    grid = sizing.search_grid(narrow_inputs)
    assert grid["unit"] == [0.5, 0.55, 0.6, 0.65, 0.7]
    assert grid["cascode"] == [0.2, 0.25, 0.3, 0.35, 0.4]


def test_crossed_bounds_refused(narrow_inputs):
    narrow_inputs["switch"] |= {"min_overdrive_v": 0.45, "max_overdrive_v": 0.4}
    with pytest.raises(sizing.SizingError, match=r"\[switch\] bounds leave no overdrive"):
        sizing.search_grid(narrow_inputs)


# device budget
def budget_numbers():
    return {"codes": 256, "msb_cell_units": 16, "binary_units": [8, 4, 2, 1]}


@pytest.mark.parametrize("bias, refused", [(105, False), (106, True)])
def test_device_budget_each_side(monkeypatch, bias, refused):
    # 6 + 20 x 4 + 19 x 6 = 200 without trim, and 15 x 13 + bias for the trim
    monkeypatch.setattr(sizing, "TRIM_BIAS_DEVICES", bias)
    if refused:
        with pytest.raises(sizing.SizingError, match="501 merged devices"):
            sizing.device_budget(budget_numbers())
    else:
        assert sizing.device_budget(budget_numbers())["total"] == 500


TRIM_INSTANCES = re.compile(r"^X(MT\d|SX\d|SV\d|MTP|MPT|MTD) ", re.MULTILINE)


def test_device_count_against_the_netlist():
    design = build.read_design(ROOT / "design" / "dac8.json")
    counts = design["device_budget"]
    assert counts == sizing.device_budget(design["derived"])
    netlist = (ROOT / "netlist" / "dac8.spice").read_text()
    assert build.merged_count(netlist, "dac8") == counts["total"] == 200 + 15 * 13 + 2

    # the same netlist without its trim devices
    assert len(TRIM_INSTANCES.findall(netlist)) == 13 + 2
    bare = "\n".join(line for line in netlist.splitlines() if not TRIM_INSTANCES.match(line + " "))
    assert build.merged_count(bare, "dac8") == counts["without_trim"] == 200


MERGE = """.subckt pair A B C VSS
XM1 A C B VSS sg13_hv_nmos w=1u l=1u ng=1
XM2 B C A VSS sg13_hv_nmos w=2u l=1u ng=1
XM3 A C B VSS sg13_hv_nmos w=1u l=2u ng=1
XD VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends pair
.subckt top A B C VSS
Xp A B C VSS pair
Xq A B C
+ VSS pair
.ends top
"""


def test_merged_count_joins_parallel_devices_either_way_round():
    # XM1 and XM2 swap drain and source and still merge, XM3 differs in L, XD is shorted
    assert build.merged_count(MERGE, "pair") == 2
    assert build.merged_count(MERGE, "top") == 2
    assert len(build.flat_devices(build.subcircuits(MERGE), "top")) == 8


@pytest.mark.parametrize("text, error", [
    (MERGE.replace(".ends top\n", ""), "has no .ends"),
    (MERGE.replace("Xp A B C VSS pair", "Xp A B C pair"), "3 connections for the 4 ports"),
    (MERGE.replace("sg13_hv_nmos w=2u l=1u", "nokit_nmos w=2u l=1u"), "neither a subcircuit here nor a kit device"),
    (MERGE.replace("w=2u l=1u ng=1", "w=2u ng=1"), "has no l="),
])
def test_garbled_netlist_refused_by_the_count(text, error):
    with pytest.raises(build.BuildError, match=error):
        build.merged_count(text, "top")


def test_tile_floor_is_the_drawing_library_bound():
    # layout/sg13.py runs under klayout only, so its constant is read from the text
    text = (ROOT / "layout" / "sg13.py").read_text()
    found = re.search(r"^TILE_MIN_FINGER = ([0-9.]+)", text, re.MULTILINE)
    assert found, "layout/sg13.py states no TILE_MIN_FINGER"
    assert float(found.group(1)) == sizing.TILE_FLOOR_UM


def test_operating_points_of_a_hand_point():
    point = {"x_v": 0.8, "y_v": 1.5, "out_v": 2.49, "vbc_v": 2.2, "vbn_v": 1.55, "unit_ua": 3.99264,
             "m1_vdss_v": 0.7, "m2_vdss_v": 0.45, "switch_vdss_v": 0.5}
    table = sizing.operating_points({"ss_hot": point})
    assert table["ss_hot"]["m2_margin_v"] == pytest.approx(0.25)
    assert table["ss_hot"]["unit_ua"] == 3.9926
    with pytest.raises(sizing.SizingError, match="ss_hot m1_margin_v 0.099 V"):
        sizing.operating_points({"ss_hot": dict(point, m1_vdss_v=0.701)})
