from pathlib import Path

import pytest

from monotrim import kit as kits


@pytest.fixture(scope="session")
def cases() -> Path:
    return Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def kit() -> kits.Kit:
    return kits.get_kit()
