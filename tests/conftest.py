from pathlib import Path

import pytest

from monotrim import kit as kits
from monotrim import sizing, spice

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def cases() -> Path:
    return Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def kit() -> kits.Kit:
    return kits.get_kit()


@pytest.fixture(scope="session")
def corners() -> dict[str, sizing.Corner]:
    """dac8's sign-off corners, read from the limits file its sizing input names, without the crossings."""
    return sizing.read_corners(sizing.limits_path(sizing.read_inputs(ROOT / "design" / "dac8.in.toml")))


@pytest.fixture(scope="session")
def bench_deck(corners):
    """A bench deck with the models, corner and cell that signoff would supply."""
    def deck(bench, netlist, corner="tt"):
        process, vdd, temp = corners[corner]
        lines = (ROOT / "benches" / bench).read_text().splitlines()
        return "\n".join([
            f"{lines[0]} at {corner}",
            f".lib cornerMOShv.lib {kits.corner_section(process)}",
            f".temp {temp}",
            f".param vdd={vdd}",
            netlist,
            *lines[1:],
        ])

    return deck


@pytest.fixture(scope="session")
def ngspice_batch():
    """A batch run of a stand-in deck in its own folder, without -r, failed on its exit or an error line in its log."""
    return spice.run_batch
