import tomllib
from pathlib import Path

import pytest

from monotrim import build

ROOT = Path(__file__).resolve().parent.parent
DESIGN = build.read_design(ROOT / "design" / "dac8.json")
CONFIG = tomllib.loads((ROOT / "signoff" / "dac8.toml").read_text())


def rows():
    return {row["name"]: row for row in CONFIG.get("spec", []) if row["figure"].startswith("trim.")}


def limits_of(design):
    """The trim rows' limits that the design file states."""
    found = design["trim"]["rows"]
    low, high = found["dnl_step_bounds"]
    return {
        "trim_half_range": {"min": found["half_range_min_lsb"]},
        "trim_half_range_mc": {"min": found["half_range_min_lsb"]},
        "trim_steps": {"min": low, "max": high},
        "trim_steps_mc": {"min": low, "max": high},
        "trim_centre": {"min": -found["centre_max_lsb"], "max": found["centre_max_lsb"]},
    }


def test_rows_take_their_limits_from_the_design_file():
    found = rows()
    assert set(found) == set(limits_of(DESIGN))
    for name, limits in limits_of(DESIGN).items():
        assert {key: found[name].get(key) for key in ("min", "max") if key in found[name]} == limits, name


def test_sample_rows_run_forty_samples_and_the_centre_tt_only():
    found = rows()
    assert found["trim_half_range_mc"]["samples"] == found["trim_steps_mc"]["samples"] == 40
    assert found["trim_centre"]["corners"] == ["tt"]
    assert all("corners" not in row for name, row in found.items() if name != "trim_centre")


def test_half_range_row_covers_the_asked_range_and_the_centre():
    trim = DESIGN["trim"]
    window = trim["window"]
    assert trim["rows"]["half_range_min_lsb"] == pytest.approx(
        window["required_lsb"] + window["centre_steps"] * window["step_lsb"], abs=1e-4)
    assert trim["rows"]["centre_max_lsb"] == pytest.approx(window["centre_steps"] * window["step_lsb"], abs=1e-4)

    # every corner of the sizing's run opens the window past the row
    for corner, point in trim["simulated"]["by_corner"].items():
        assert point["half_range_lsb"] > trim["rows"]["half_range_min_lsb"], corner


@pytest.mark.parametrize("key, change", [("half_range_min_lsb", 1e-4), ("centre_max_lsb", -1e-4)])
def test_a_limit_off_by_a_digit_is_found(key, change):
    design = {"trim": {"rows": dict(DESIGN["trim"]["rows"])}}
    design["trim"]["rows"][key] = round(design["trim"]["rows"][key] + change, 4)
    assert limits_of(design) != {name: {k: row[k] for k in ("min", "max") if k in row} for name, row in rows().items()}
