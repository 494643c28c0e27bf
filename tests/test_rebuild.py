import json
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
    assert (tmp_path / "dac8_msb.spice").read_text() == (ROOT / "netlist" / "dac8_msb.spice").read_text()
    assert (ROOT / "design" / "dac8.json").read_bytes() == before


def test_build_refuses_a_missing_design(tmp_path, capsys):
    assert cli.main(["build", str(tmp_path / "absent.json"), "-o", str(tmp_path)]) == 1
    assert "design file not found" in capsys.readouterr().err


def test_build_refuses_a_garbled_design(tmp_path, capsys):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"devices": {"unit": ')
    assert cli.main(["build", str(garbled), "-o", str(tmp_path)]) == 1
    assert "garbled.json" in capsys.readouterr().err
