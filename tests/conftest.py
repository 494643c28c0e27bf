from pathlib import Path

import pytest

from monotrim import kit as kits
from monotrim import sizing


@pytest.fixture(scope="session")
def cases() -> Path:
    return Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def kit() -> kits.Kit:
    return kits.get_kit()


@pytest.fixture(scope="session")
def bench_deck():
    """A bench deck with the models, corner and cell that signoff would supply."""
    def deck(bench, netlist, corner="tt"):
        process, vdd, temp = sizing.CORNERS[corner]
        lines = (Path(__file__).parent.parent / "benches" / bench).read_text().splitlines()
        return "\n".join([
            f"{lines[0]} at {corner}",
            f".lib cornerMOShv.lib {kits.corner_section(process)}",
            f".temp {temp}",
            f".param vdd={vdd}",
            netlist,
            *lines[1:],
        ])

    return deck
