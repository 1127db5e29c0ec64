# -----------------------------------------------------------------------------
# test_fault_narrow_turns.py   Current sized under the narrow-turns fault
# -----------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fouvo.vco import settings

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
PATCH = ROOT / "tests" / "faults" / "spiral_narrow_turns.patch"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
SIGNOFF_CORNERS = ("tt", "ss", "ff")


def _run(arguments, folder):
    result = subprocess.run([sys.executable, *arguments], cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """The patch applied to a copy of the package, and the tank and sizing
    rerun there from the search, stack and device tables that make built.
    Run from the copy's root, python -m fouvo imports the patched package."""
    built = [BUILD / "spiral" / "best.json", BUILD / "kit" / "stack.json", BUILD / "gmid" / "index.json",
             BUILD / "spiral" / "tank.json", BUILD / "vco" / "sizes.json"]
    missing = [str(path.relative_to(ROOT)) for path in built if not path.is_file()]
    if missing:
        pytest.fail(f"run make first; missing {', '.join(missing)}")
    copy = tmp_path_factory.mktemp("narrow")
    for name in ("fouvo", "targets", "signoff"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "--input", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    imported = _run(["-c", "import fouvo; print(fouvo.__file__)"], copy).strip()
    assert Path(imported).resolve().is_relative_to(copy.resolve()), imported

    out = copy / "build"
    _run(["-m", "fouvo", "tank", "--best", str(built[0]), "--stack", str(built[1]), "--out", str(out / "spiral")], copy)
    _run(["-m", "fouvo", "size-vco", "--tank", str(out / "spiral" / "tank.json"), "--gmid", str(BUILD / "gmid"),
          "--workers", "1", "--out", str(out / "vco")], copy)
    return {
        "tank":        json.loads((out / "spiral" / "tank.json").read_text()),
        "sizes":       json.loads((out / "vco" / "sizes.json").read_text()),
        "clean_tank":  json.loads(built[3].read_text()),
        "clean_sizes": json.loads(built[4].read_text()),
    }


def test_patch_raises_only_the_resistance(patched):
    """Same outline, width, spacing, turns and inductance; the series
    resistance at least 1.5 times the clean one."""
    tank, clean = patched["tank"], patched["clean_tank"]
    for key in ("d_um", "d_in_um", "w_um", "s_um", "n", "l_nh", "cox_ff", "cacross_ff"):
        assert tank[key] == pytest.approx(clean[key], rel=1e-12), key
    assert tank["rs_ohm"] > 1.5 * clean["rs_ohm"]
    assert tank["effective"]["rp_diff_ohm"] < clean["effective"]["rp_diff_ohm"]


def test_patch_sizes_more_current(patched, record_property):
    """The tool sizes more core current at every sign-off corner than on the
    clean spiral."""
    sizes, clean = patched["sizes"]["corners"], patched["clean_sizes"]["corners"]
    for name in SIGNOFF_CORNERS:
        record_property(f"core_ma_{name}", sizes[name]["core_ua"] / 1e3)
        record_property(f"clean_core_ma_{name}", clean[name]["core_ua"] / 1e3)
        assert sizes[name]["core_ua"] > 1.2 * clean[name]["core_ua"], name
    print("core current under the fault: " + ", ".join(
        f"{name} {sizes[name]['core_ua'] / 1e3:.3f} mA (clean {clean[name]['core_ua'] / 1e3:.3f} mA)"
        for name in SIGNOFF_CORNERS))


@pytest.mark.xfail(strict=True, reason="listed miss in tests/misses.md: the sized core current stays far under "
                                       "the 1.5 mA row (design review, finding 6)")
def test_patch_fails_the_core_current_row(patched):
    """The fault must push the sized core current past the core_current row
    at some sign-off corner."""
    limit = settings.spec_limit(LIMITS, "core_current", "max")
    largest = max(patched["sizes"]["corners"][name]["core_ua"] / 1e3 for name in SIGNOFF_CORNERS)
    assert largest > limit
