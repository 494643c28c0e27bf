import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REFUSALS = ROOT / "tests" / "cases" / "sg13_refusals.json"
SIGNOFF_CONFIG = ROOT / "tests" / "cases" / "dac8_msb_layout.toml"


def klayout(script, **values):
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    options = [item for name, value in values.items() for item in ("-rd", f"{name}={value}")]
    # The kit's PCells write their modules under fixed names in TMPDIR, so each run gets its own.
    # A garbled PCell parameter can leave klayout spinning, so a run that hangs fails here.
    with tempfile.TemporaryDirectory(prefix="klayout-") as temporary:
        environment["TMPDIR"] = temporary
        return subprocess.run(["klayout", "-zz", *options, "-r", str(script)], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=300)


def test_missing_design_refused(tmp_path):
    result = klayout(ROOT / "layout" / "dac8_msb.py", design=tmp_path / "absent.json", output=tmp_path / "x.gds")
    assert result.returncode != 0
    assert "absent.json" in result.stdout + result.stderr
    assert not (tmp_path / "x.gds").exists()


def test_design_without_devices_refused(tmp_path):
    design = tmp_path / "short.json"
    design.write_text('{"devices": {}}')
    result = klayout(ROOT / "layout" / "dac8_msb.py", design=design, output=tmp_path / "x.gds")
    assert result.returncode != 0
    assert not (tmp_path / "x.gds").exists()


# refusals of the drawing library, all cases in one klayout run

@pytest.fixture(scope="module")
def refusals():
    result = klayout(ROOT / "tests" / "cases" / "sg13_refusals.py", cases=REFUSALS)
    assert result.returncode == 0, result.stdout + result.stderr
    outcomes = {}
    for line in result.stdout.splitlines():
        if line.startswith("case "):
            outcome = json.loads(line.removeprefix("case "))
            outcomes[outcome.pop("name")] = outcome
    return outcomes


def test_refusal_cases_have_distinct_names():
    names = [case["name"] for case in json.loads(REFUSALS.read_text())]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("case", json.loads(REFUSALS.read_text()), ids=lambda case: case["name"])
def test_drawing_refusals(refusals, case):
    outcome = refusals[case["name"]]
    if case["refused"] is None:
        assert "drawn" in outcome, outcome
    else:
        assert outcome.get("error") == case.get("error", "ValueError"), outcome
        assert case["refused"] in outcome["message"], outcome


# narrow fingers, drawn and run through signoff drc and lvs

# finger width, length and count of each role that the layout draws from the design file
NARROW_SIZES = {
    "cascode": (1.0, 0.5, 4),
    "bias_cascode": (1.0, 0.5, 1),
    "switch": (1.6, 0.5, 2),
    "cascode_diode": (0.5, 10.0, 1),
}

# unit finger of each variant, at L = 3.3 um; 0.3 um is the 0.75 width cut of 0.4 um
NARROW_UNITS = {"unit_400nm": 0.4, "unit_300nm": 0.3}


def narrow_design(path, unit_finger):
    design = json.loads((ROOT / "design" / "dac8.json").read_text())
    sizes = dict(NARROW_SIZES, unit=(unit_finger, 3.3, 1), tile=(unit_finger, 3.3, 4))
    for role, (finger, length, count) in sizes.items():
        design["devices"][role].update(w_um=round(finger * count, 4), l_um=length, ng=count, finger_w_um=finger)
    path.write_text(json.dumps(design, indent=1))


def assert_drc_and_lvs_pass(tmp_path, design, variant):
    netlists = tmp_path / "netlist"
    built = subprocess.run([sys.executable, "-m", "monotrim.cli", "build", str(design), "-o", str(netlists)],
                           cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                           capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stdout + built.stderr

    layout = tmp_path / "dac8_msb.gds"
    drawn = klayout(ROOT / "layout" / "dac8_msb.py", design=design, output=layout)
    assert drawn.returncode == 0 and layout.exists(), drawn.stdout + drawn.stderr

    out = tmp_path / "signoff"
    run = subprocess.run(["signoff", "run", str(SIGNOFF_CONFIG), "--only", "drc,lvs", "-j", "2", "--out", str(out),
                          "-D", f"variant={variant}", "-D", f"gds={layout}", "-D", f"schematic={netlists / 'dac8_msb.spice'}"],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert run.stdout.strip().splitlines()[-1].startswith(f"SIGNOFF PARTIAL dac8_msb_layout-{variant} "), log
    checks = json.loads((out / "report.json").read_text())["checks"]
    assert {name: checks[name]["status"] for name in ("drc", "lvs")} == {"drc": "pass", "lvs": "pass"}, log


@pytest.mark.parametrize("variant", NARROW_UNITS)
def test_narrow_fingers_pass_drc_and_lvs(tmp_path, variant):
    design = tmp_path / f"{variant}.json"
    narrow_design(design, NARROW_UNITS[variant])
    assert_drc_and_lvs_pass(tmp_path, design, variant)


# trim sizes moved a few percent either way: the trim finger width and the two trim pmos widths

TRIM_SOURCES = ["trim_source_1", "trim_source_2", "trim_source_4", "trim_source_8", "trim_diode"]

TRIM_MOVES = {"trim_narrower": (0.98, 5.16, 2.32), "trim_wider": (1.12, 5.7, 2.56)}


def moved_trim_design(path, finger, bias_pmos_w, push_w):
    design = json.loads((ROOT / "design" / "dac8.json").read_text())
    for role in TRIM_SOURCES:
        entry = design["devices"][role]
        entry.update(w_um=round(finger * entry["ng"], 4), finger_w_um=finger)
    for role, width in (("trim_bias_pmos", bias_pmos_w), ("trim_push", push_w)):
        entry = design["devices"][role]
        entry.update(w_um=width, finger_w_um=round(width / entry["ng"], 4))
    path.write_text(json.dumps(design, indent=1))


@pytest.mark.parametrize("variant", TRIM_MOVES)
def test_moved_trim_sizes_pass_drc_and_lvs(tmp_path, variant):
    design = tmp_path / f"{variant}.json"
    moved_trim_design(design, *TRIM_MOVES[variant])
    assert_drc_and_lvs_pass(tmp_path, design, variant)


def test_trim_diode_finger_unlike_the_sources_refused(tmp_path):
    design = json.loads((ROOT / "design" / "dac8.json").read_text())
    diode = design["devices"]["trim_diode"]
    finger = round(diode["finger_w_um"] + 0.1, 4)
    diode.update(w_um=round(finger * diode["ng"], 4), finger_w_um=finger)
    path = tmp_path / "unlike.json"
    path.write_text(json.dumps(design))
    result = klayout(ROOT / "layout" / "dac8_msb.py", design=path, output=tmp_path / "x.gds")
    assert result.returncode != 0
    assert "the trim rows need one finger" in result.stdout + result.stderr
    assert not (tmp_path / "x.gds").exists()
