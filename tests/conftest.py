# -----------------------------------------------------------------------------
# conftest.py   Kit stack and search targets shared by the tests
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from fouvo import kit
from fouvo.spiral import search

TARGETS = Path(__file__).resolve().parents[1] / "targets" / "spiral.toml"


@pytest.fixture(scope="module")
def stack():
    return kit.read_stack()


@pytest.fixture(scope="module")
def targets():
    return search.load_targets(TARGETS)
