"""Schematic netlists from a design file. Reads the design file and never writes it."""

from pathlib import Path

from monotrim import files, spice

CELLS = {"dac8_msb": "dac8_msb.spice.j2", "dac8": "dac8.spice.j2"}


class BuildError(ValueError):
    pass


def read_design(path):
    design = files.read_json(path, "design file", BuildError)
    if not isinstance(design, dict) or not isinstance(design.get("devices"), dict):
        raise BuildError(f"{path}: no devices table")
    return design


def netlist(cell, design):
    return spice.render(CELLS[cell], {"devices": design["devices"], "derived": design.get("derived", {})})


def netlists(design_path, folder):
    design = read_design(design_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        path = folder / f"{cell}.spice"
        path.write_text(netlist(cell, design))
        written.append(path)
    return written
