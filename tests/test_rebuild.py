import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from monotrim import cli

ROOT = Path(__file__).resolve().parent.parent


def test_committed_design_equals_fresh_size(tmp_path):
    # design review O4: the committed sizing is what monotrim size writes now
    output = tmp_path / "dac8.json"
    assert cli.main(["size", str(ROOT / "design" / "dac8.in.toml"), "-o", str(output), "--work", str(tmp_path / "work")]) == 0
    assert json.loads(output.read_text()) == json.loads((ROOT / "design" / "dac8.json").read_text())


def test_committed_netlist_equals_fresh_build(tmp_path):
    before = (ROOT / "design" / "dac8.json").read_bytes()
    assert cli.main(["build", str(ROOT / "design" / "dac8.json"), "-o", str(tmp_path)]) == 0
    for name in ("dac8_msb.spice", "dac8.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "netlist" / name).read_text()
    assert (ROOT / "design" / "dac8.json").read_bytes() == before


def test_build_refuses_a_missing_design(tmp_path, capsys):
    assert cli.main(["build", str(tmp_path / "absent.json"), "-o", str(tmp_path)]) == 1
    assert "design file not found" in capsys.readouterr().err


def test_build_refuses_a_garbled_design(tmp_path, capsys):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"devices": {"unit": ')
    assert cli.main(["build", str(garbled), "-o", str(tmp_path)]) == 1
    assert "garbled.json" in capsys.readouterr().err


def cell_instances(netlist):
    counts = {}
    for line in netlist.replace("\n+", " ").splitlines():
        model = line.split()[-1] if line.startswith("X") else ""
        if model and "=" not in model:
            counts[model] = counts.get(model, 0) + 1
    return counts


def test_cascode_fault_ties_one_cell_in_each_netlist(tmp_path):
    copy = tmp_path / "tied"
    for folder in ("monotrim", "templates", "design", "layout"):
        shutil.copytree(ROOT / folder, copy / folder)
    patch = ROOT / "tests" / "faults" / "cascode_gate_tied.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(patch)], check=True, timeout=60)
    environment = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run([sys.executable, "-m", "monotrim.cli", "build", "design/dac8.json", "-o", "netlist"],
                   cwd=copy, env=environment, check=True, timeout=120, capture_output=True)

    for name, cells in (("dac8_msb.spice", 1), ("dac8.spice", 15)):
        healthy = cell_instances((ROOT / "netlist" / name).read_text())
        tied = cell_instances((copy / "netlist" / name).read_text())
        assert tied["dac8_cell_tied"] == 1
        assert healthy["dac8_cell"] == cells
        assert tied.get("dac8_cell", 0) == cells - 1
        assert {model: count for model, count in tied.items() if "cell" not in model} == \
            {model: count for model, count in healthy.items() if "cell" not in model}
