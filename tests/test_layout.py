import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def klayout(script, **values):
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    options = [item for name, value in values.items() for item in ("-rd", f"{name}={value}")]
    return subprocess.run(["klayout", "-zz", *options, "-r", str(script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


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
