import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PORTS = {"VDD", "VSS", "IREF", "OUTP", "OUTN", "CAL", "OUTP_ON", "OUTN_ON", "CAL_ON"}

LABELS = """
import klayout.db as db
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
print("top", top.name)
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text():
            print("label", shape.text_string, info.layer, info.datatype)
"""


def klayout(script, **values):
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    options = [item for name, value in values.items() for item in ("-rd", f"{name}={value}")]
    return subprocess.run(["klayout", "-zz", *options, "-r", str(script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "dac8_msb.gds"
    result = klayout(ROOT / "layout" / "dac8_msb.py", design="design/dac8.json", output=gds)
    assert result.returncode == 0, result.stdout + result.stderr
    return gds


def test_every_port_labelled_in_the_top_cell(built, tmp_path):
    script = tmp_path / "labels.py"
    script.write_text(LABELS)
    result = klayout(script, gds=built)
    lines = result.stdout.splitlines()
    assert "top dac8_msb" in lines
    labels = {line.split()[1] for line in lines if line.startswith("label")}
    assert PORTS <= labels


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
