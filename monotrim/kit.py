"""Paths and statistics of the IHP SG13G2 kit under PDK_ROOT."""

import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
KNOWN_KITS = (KIT_NAME,)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Model range of sg13_hv_nmos, per finger (cornerMOShv.lib header)
L_RANGE_UM = (0.45, 10.0)
W_RANGE_UM = (0.3, 10.0)


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    pdk_root: Path

    @property
    def root(self) -> Path:
        return self.pdk_root / self.name

    @property
    def ngspice_models(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def corner_lib(self) -> Path:
        return self.ngspice_models / "cornerMOShv.lib"

    @property
    def resistor_lib(self) -> Path:
        return self.ngspice_models / "cornerRES.lib"

    @property
    def mismatch_lib(self) -> Path:
        return self.ngspice_models / "sg13g2_moshv_mismatch.lib"

    @property
    def spiceinit(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def klayout(self) -> Path:
        return self.root / "libs.tech" / "klayout"


def get_kit(name: str = KIT_NAME, pdk_root: str | Path | None = None) -> Kit:
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit {name!r}, monotrim supports {', '.join(KNOWN_KITS)}")
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set in the environment")
    return Kit(name, Path(pdk_root))


def existing(path: Path) -> Path:
    if not path.is_file():
        raise KitError(f"kit file not found: {path}")
    return path


def existing_folder(path: Path) -> Path:
    if not path.is_dir():
        raise KitError(f"kit folder not found: {path}")
    return path


# corner sections
def lib_sections(path: Path) -> list[str]:
    sections = re.findall(r"^\s*\.lib\s+(\S+)\s*$", existing(path).read_text(), re.IGNORECASE | re.MULTILINE)
    if not sections:
        raise KitError(f"no .LIB sections found in {path}")
    return sections


def corner_sections(kit: Kit | None = None) -> list[str]:
    kit = kit or get_kit()
    return lib_sections(kit.corner_lib)


def corner_section(process: str, mismatch: bool = False, kit: Kit | None = None) -> str:
    if process not in PROCESSES:
        raise KitError(f"unknown process {process!r}, expected one of {', '.join(PROCESSES)}")
    section = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
    kit = kit or get_kit()
    if section not in corner_sections(kit):
        raise KitError(f"section {section} not found in {kit.corner_lib}")
    return section


def resistor_section(section: str = "res_typ_mismatch", kit: Kit | None = None) -> str:
    kit = kit or get_kit()
    if section not in lib_sections(kit.resistor_lib):
        raise KitError(f"section {section} not found in {kit.resistor_lib}")
    return section


# spiceinit beside a deck
def copy_spiceinit(folder: str | Path, kit: Kit | None = None) -> Path:
    kit = kit or get_kit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return Path(shutil.copyfile(existing(kit.spiceinit), folder / ".spiceinit"))


# single-device mismatch
def mismatch_parameters(kit: Kit | None = None) -> dict[str, float]:
    """The .param values of sg13g2_moshv_mismatch.lib.

    These are single-device one-sigma figures over sqrt(W L) with W and L in um,
    so delvto_mm is in V um and factuo_mm in um. A pair difference is sqrt(2) wider.
    """
    kit = kit or get_kit()
    path = existing(kit.mismatch_lib)
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not re.match(r"\s*\.param\b", line, re.IGNORECASE):
            continue
        match = re.fullmatch(r"\s*\.param\s+(\w+)\s*=\s*(.+?)\s*", line, re.IGNORECASE)
        if not match:
            raise KitError(f"{path}:{number}: cannot read {line.strip()!r}")
        name, text = match.groups()
        try:
            values[name] = float(text)
        except ValueError:
            raise KitError(f"{path}:{number}: {name} is not a plain number: {text!r}") from None
    if not values:
        raise KitError(f"no .param lines found in {path}")
    return values
