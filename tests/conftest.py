# -----------------------------------------------------------------------------
# conftest.py   Kit stack, search targets and built core shared by the tests
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from fouvo import kit
from fouvo.spiral import search

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "targets" / "spiral.toml"
BUILT_CORE = [ROOT / "build" / "vco" / "sizes.json", ROOT / "build" / "spiral" / "spiral_pi.spice",
              ROOT / "build" / "netlists" / "vco_core.spice"]


@pytest.fixture(scope="module")
def stack():
    return kit.read_stack()


@pytest.fixture(scope="module")
def targets():
    return search.load_targets(TARGETS)


@pytest.fixture(scope="module")
def built_core():
    """The sizes.json, spiral_pi and vco_core that make wrote; a missing one
    fails the test."""
    missing = [str(path.relative_to(ROOT)) for path in BUILT_CORE if not path.is_file()]
    if missing:
        pytest.fail(f"run make first; missing {', '.join(missing)}")
    return BUILT_CORE
