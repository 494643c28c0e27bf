import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
REFUSALS = ROOT / "tests" / "cases" / "sg13_refusals.json"


def klayout(script, **values):
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    options = [item for name, value in values.items() for item in ("-rd", f"{name}={value}")]
    # A garbled PCell parameter can leave klayout spinning, so a run that hangs fails here.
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
