# -----------------------------------------------------------------------------
# test_vco_agreement.py   Sizing against the start-up bench, findings 12 and 13
# -----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from fouvo import FouvoError, benches, vco

ROOT = Path(__file__).resolve().parents[1]

# tool against bench, ratio at each code end and resonance of each code
RATIO_TOLERANCE     = 0.03
FREQUENCY_TOLERANCE = 0.01


@pytest.fixture(scope="module")
def built(built_core):
    paths = built_core
    return vco.load(paths[0]), paths[1:]


@pytest.fixture(scope="module")
def bench_ss(built, tmp_path_factory):
    _, cells = built
    return benches.startup("ss", cells, tmp_path_factory.mktemp("startup_ss"))


def _difference(tool, bench):
    return (tool - bench) / bench


def compare(tool, bench, tolerance):
    """Every key of the bench against the tool; returns the worst relative
    difference and its key, and fails on a key the tool does not hold."""
    worst_key, worst = None, 0.0
    for key, measured in sorted(bench.items()):
        if key not in tool:
            raise FouvoError(f"the tool holds no figure at {key}")
        difference = _difference(tool[key], measured)
        if worst_key is None or abs(difference) > abs(worst):
            worst_key, worst = key, difference
    if worst_key is None:
        raise FouvoError("the bench gave no figure to compare")
    return worst_key, worst, abs(worst) <= tolerance


# -----------------------------------------------------------------------------
# Built core at ss
# -----------------------------------------------------------------------------

def test_codes_benched_agree_at_ss(built, bench_ss):
    """The bench and the tool pick the same codes by small-signal resonance
    against the shifted window, and that pick holds every code used."""
    sizes, _ = built
    tool = vco.codes_benched(sizes, "ss")
    print(f"codes at ss: bench {bench_ss['codes_used']}, tool {tool}, used {vco.codes_used(sizes, 'ss')}")
    assert bench_ss["codes_used"] == tool
    assert set(vco.codes_used(sizes, "ss")) <= set(tool)


def test_bench_shift_is_the_tools():
    """Every VCO bench takes the same shifted window as targets/vco.toml."""
    shift = tomllib.loads((ROOT / "targets" / "vco.toml").read_text())["vco"]["bench_shift"]
    for name in ("startup", "amplitude", "tuning", "tuning_ac", "montecarlo", "enable", "noise"):
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        assert f"(top >= 424e6 / {shift:g})" in text, name


def test_ratio_at_each_code_end_at_ss(built, bench_ss):
    """Findings 12 and 13: the tool's ratio at each code used and VTUNE end
    against the bench's gm_ratio at ss, within 3 %."""
    sizes, _ = built
    measured = {(code, vtune): value for code, pair in bench_ss["ratios"].items()
                for vtune, value in zip((0.3, 0.9), pair)}
    key, worst, within = compare(vco.ratios_benched(sizes, "ss"), measured, RATIO_TOLERANCE)
    print(f"ratio at ss: worst at code {key[0]}, VTUNE {key[1]} V, {100 * worst:+.2f} %")
    assert within, (key, worst)


def test_resonance_of_each_code_at_ss(built, bench_ss):
    """Finding 12: the tool's resonance of every code at VTUNE 0.3 V and
    0.9 V against the bench's small-signal resonance at ss, within 1 %."""
    sizes, _ = built
    measured = {(code, vtune): value for code, pair in bench_ss["resonances"].items()
                for vtune, value in zip((0.3, 0.9), pair)}
    key, worst, within = compare(vco.resonances(sizes, "ss"), measured, FREQUENCY_TOLERANCE)
    print(f"resonance at ss: worst at code {key[0]}, VTUNE {key[1]} V, {100 * worst:+.3f} %")
    assert within, (key, worst)


# -----------------------------------------------------------------------------
# Comparison rule
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("tool, worst_key", [
    ({"a": 2.0, "b": 3.15}, "b"),
    ({"a": 2.1, "b": 3.0}, "a"),
])
def test_compare_picks_the_largest_difference_in_both_orders(tool, worst_key):
    key, _, within = compare(tool, {"a": 2.0, "b": 3.0}, RATIO_TOLERANCE)
    assert key == worst_key
    assert not within


@pytest.mark.parametrize("tool, within", [(2.0599, True), (2.0601, False), (1.9401, True), (1.9399, False)])
def test_compare_just_inside_and_past_the_tolerance(tool, within):
    assert compare({"a": tool}, {"a": 2.0}, RATIO_TOLERANCE)[2] is within


def test_compare_fails_on_a_missing_or_empty_figure():
    with pytest.raises(FouvoError, match="no figure at b"):
        compare({"a": 2.0}, {"a": 2.0, "b": 2.0}, RATIO_TOLERANCE)
    with pytest.raises(FouvoError, match="no figure to compare"):
        compare({"a": 2.0}, {}, RATIO_TOLERANCE)
