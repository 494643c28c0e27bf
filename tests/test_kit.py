import re

import pytest

from monotrim import kit as kits
from monotrim.kit import KitError


def test_unknown_kit_is_named():
    with pytest.raises(KitError, match="'nokit'"):
        kits.get_kit("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kits.get_kit()


@pytest.mark.parametrize("read, attribute", [
    (kits.corner_sections, "corner_lib"),
    (kits.mismatch_parameters, "mismatch_lib"),
])
def test_missing_file_is_named(tmp_path, read, attribute):
    empty = kits.get_kit(pdk_root=tmp_path)
    with pytest.raises(KitError, match=re.escape(str(getattr(empty, attribute)))):
        read(empty)


def test_missing_spiceinit_is_named(tmp_path):
    empty = kits.get_kit(pdk_root=tmp_path / "root")
    with pytest.raises(KitError, match=re.escape(str(empty.spiceinit))):
        kits.copy_spiceinit(tmp_path / "run", empty)


def test_corner_sections(kit):
    sections = kits.corner_sections(kit)
    for process in kits.PROCESSES:
        assert f"mos_{process}" in sections
        assert f"mos_{process}_mismatch" in sections


def test_corner_section(kit):
    assert kits.corner_section("tt", kit=kit) == "mos_tt"
    assert kits.corner_section("ss", mismatch=True, kit=kit) == "mos_ss_mismatch"
    with pytest.raises(KitError, match="'ss_hot'"):
        kits.corner_section("ss_hot", kit=kit)


def test_mismatch_parameters(kit):
    values = kits.mismatch_parameters(kit)
    assert values["sg13g2_hv_nmos_delvto_mm"] == 0.007
    assert values["sg13g2_hv_nmos_factuo_mm"] == 0.005


def test_garbled_mismatch_parameter(tmp_path):
    fake = kits.get_kit(pdk_root=tmp_path)
    fake.ngspice_models.mkdir(parents=True)
    fake.mismatch_lib.write_text(".param sg13g2_hv_nmos_delvto_mm = agauss(0, 1, 1)\n")
    with pytest.raises(KitError, match="delvto_mm is not a plain number"):
        kits.mismatch_parameters(fake)


def test_copy_spiceinit(kit, tmp_path):
    copy = kits.copy_spiceinit(tmp_path / "run", kit)
    assert copy == tmp_path / "run" / ".spiceinit"
    assert copy.read_bytes() == kit.spiceinit.read_bytes()
