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


# merged device count
def subcircuits(text):
    """Ports and element lines of each .subckt, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BuildError(f"continuation line with nothing to continue: {stripped}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)

    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise BuildError(f"nested or unnamed .subckt: {line}")
            current = words[1]
            cells[current] = {"ports": words[2:], "elements": []}
        elif keyword == ".ends":
            if current is None:
                raise BuildError(f".ends without .subckt: {line}")
            current = None
        elif current is not None:
            cells[current]["elements"].append(words)
    if current is not None:
        raise BuildError(f".subckt {current} has no .ends")
    return cells


def flat_devices(cells, top, nets=None, path=""):
    """Every MOS device under top as (model, length, drain, gate, source, bulk) with flat net names."""
    if top not in cells:
        raise BuildError(f"no .subckt {top}")
    ports = cells[top]["ports"]
    nets = nets or {port: port for port in ports}
    devices = []
    for words in cells[top]["elements"]:
        if not words[0].upper().startswith("X"):
            raise BuildError(f"{top}: {words[0]} is not a subcircuit or device instance")
        terminals = [word for word in words[1:] if "=" not in word]
        model, connections = terminals[-1], terminals[:-1]
        local = [nets.get(net, f"{path}{net}") for net in connections]
        if model in cells:
            if len(connections) != len(cells[model]["ports"]):
                raise BuildError(f"{top}: {words[0]} has {len(connections)} connections for the "
                                 f"{len(cells[model]['ports'])} ports of {model}")
            inner = dict(zip(cells[model]["ports"], local))
            devices += flat_devices(cells, model, inner, f"{path}{words[0]}.")
        elif model.startswith("sg13_"):
            if len(connections) != 4:
                raise BuildError(f"{top}: {words[0]} has {len(connections)} terminals, not 4")
            length = next((word.split("=", 1)[1] for word in words if word.lower().startswith("l=")), None)
            if length is None:
                raise BuildError(f"{top}: {words[0]} has no l=")
            devices.append((model, length, *local))
        else:
            raise BuildError(f"{top}: {words[0]} uses {model}, which is neither a subcircuit here nor a kit device")
    return devices


def merged_count(text, top):
    """Devices of a cell once parallel devices merge and shorted ones drop, as LVS counts them."""
    merged = set()
    for model, length, drain, gate, source, bulk in flat_devices(subcircuits(text), top):
        if drain == source:
            continue
        merged.add((model, length, gate, bulk, *sorted((drain, source))))
    return len(merged)
