# -----------------------------------------------------------------------------
# test_study.py   Max-Rp against max-Q study at 2,000 generations
# -----------------------------------------------------------------------------

import copy
from pathlib import Path

import pytest

from fouvo import FouvoError
from fouvo.spiral import model, plots, search, study

TARGETS = Path(__file__).resolve().parents[1] / "targets" / "spiral.toml"
GENERATIONS = 2000

# Caps at which the comparison misses; each is a row of tests/misses.md
MISSES = {
    ("octagon", 400.0): "the max-Rp and max-Q optima of the octagon under a 400 um cap are one spiral "
                        "(w 5 um at the wide-line spacing step, SRF at the floor), so the two picks differ "
                        "only by how close each search came",
}


@pytest.fixture(scope="module")
def result(stack, targets):
    return study.run(stack, targets, generations=GENERATIONS, seed=1)


def _cases():
    targets = search.load_targets(TARGETS)
    for shape in study.SHAPES:
        for cap in targets["caps"]["diameters_um"]:
            marks = ()
            if (shape, float(cap)) in MISSES:
                marks = pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[shape, float(cap)])
            yield pytest.param(shape, float(cap), marks=marks, id=f"{shape}-{cap:g}")


def _row(result, shape, cap):
    return next(row for row in result["shapes"][shape]["picks"] if row["cap_um"] == cap)


# -----------------------------------------------------------------------------
# Release 1 proof
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("shape, cap", list(_cases()))
def test_max_rp_pick_has_lower_q_and_higher_rp(result, shape, cap):
    row = _row(result, shape, cap)
    assert row["max_rp"]["d_um"] <= cap and row["max_q"]["d_um"] <= cap
    assert row["max_rp"]["q"] < row["max_q"]["q"]
    assert row["max_rp"]["rp_ohm"] > row["max_q"]["rp_ohm"]


@pytest.mark.parametrize("shape", study.SHAPES)
def test_picks_state_their_implied_current(result, targets, shape):
    for row in result["shapes"][shape]["picks"]:
        for name in ("max_rp", "max_q"):
            pick = row[name]
            assert pick["implied_ma"] == pytest.approx(2.2 / (pick["rp_ohm"] * 10.0) * 1e3, rel=1e-12)


@pytest.mark.parametrize("shape", study.SHAPES)
def test_search_comes_close_to_the_dense_grid(result, shape):
    """The grid steps (1 um, 0.1 um) are coarser than the search's 0.01 um, so
    a pick may pass the grid's optimum by a little, never by much."""
    for row in result["shapes"][shape]["picks"]:
        assert 75.0 <= row["rp_of_grid_pct"] <= 102.0
        assert 75.0 <= row["q_of_grid_pct"] <= 102.0


@pytest.mark.parametrize("shape", study.SHAPES)
def test_children_are_counted(result, targets, shape):
    part = result["shapes"][shape]
    searches = len(study.plan(targets))
    axes = part["grid"]["axes"]
    assert part["children_scored"] == searches * 1800 * GENERATIONS
    assert part["grid"]["points"] == axes["d_um"][2] * axes["w_um"][2] * axes["n"][2]


def test_grid_pick_is_the_model_at_that_point(stack, result):
    """The grid's optimum carries the lumped model's own figures of that spiral."""
    pick = result["shapes"]["octagon"]["grid"]["caps"]["300.0"]["max_rp"]
    again = model.scalar(model.evaluate("octagon", pick["d_um"], pick["w_um"], pick["n"], stack, srf_temperature=85.0))
    assert again["rp_ohm"] == pytest.approx(pick["rp_ohm"], rel=1e-12)
    assert again["srf_mhz"] >= 866.0


def test_equal_weights_over_the_whole_space_pick_one_turn(result, targets):
    """Design review, finding 2: the paper's equal weights, normalised over every
    octagon of the grid with no L window, pick a one-turn spiral of about an ohm
    of Rp that needs far more than 1.5 mA, while the max-Rp goal needs less."""
    grid = result["shapes"]["octagon"]["grid"]["equal"]["equal_paper"]
    assert grid["n"] == 1.0
    assert grid["implied_ma"] > 100 * 1.5
    for shape in study.SHAPES:
        for row in result["shapes"][shape]["picks"]:
            assert row["max_rp"]["implied_ma"] < 1.5


def test_figure_is_written(result, tmp_path):
    path = plots.shape_figure("octagon", result["shapes"]["octagon"], GENERATIONS, tmp_path / "octagon.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# -----------------------------------------------------------------------------
# Comparison and inputs
# -----------------------------------------------------------------------------

def _pick(q, rp, d=300.0):
    return {"d_um": d, "w_um": 5.0, "s_um": 2.0, "n": 10.0, "l_nh": 50.0, "rs_ohm": 10.0, "q": q, "rp_ohm": rp,
            "srf_mhz": 900.0, "implied_ma": 0.2}


def _runs(rp_pick, q_pick):
    label = "300.0"
    return {"max_rp@300": {"caps": {label: {"max_rp": rp_pick, "max_q": None}}},
            "max_q@300": {"caps": {label: {"max_rp": None, "max_q": q_pick}}}}


def test_compare_marks_either_order():
    targets = {"caps": {"diameters_um": [300.0]}}
    grid = {"caps": {"300.0": {"max_rp": _pick(3.0, 1000.0), "max_q": _pick(4.0, 800.0)}}}
    right = study.compare(_runs(_pick(3.0, 1000.0), _pick(4.0, 800.0)), grid, targets)[0]
    wrong = study.compare(_runs(_pick(4.0, 800.0), _pick(3.0, 1000.0)), grid, targets)[0]

    assert right["lower_q"] and right["higher_rp"]
    assert not wrong["lower_q"] and not wrong["higher_rp"]
    assert right["rp_of_grid_pct"] == 100.0 and wrong["rp_of_grid_pct"] == 80.0


def test_compare_fails_without_a_pick():
    targets = {"caps": {"diameters_um": [300.0]}}
    grid = {"caps": {"300.0": {"max_rp": _pick(3.0, 1000.0), "max_q": _pick(4.0, 800.0)}}}
    with pytest.raises(FouvoError, match="no spiral under the 300.0 um cap"):
        study.compare(_runs(None, _pick(4.0, 800.0)), grid, targets)


def test_missing_grid_step_is_an_error(stack, targets):
    broken = copy.deepcopy(targets)
    del broken["study"]["grid_w_um"]
    with pytest.raises(FouvoError, match="study.grid_w_um"):
        study.dense_grid("octagon", stack, broken)


def test_cap_below_the_space_is_an_error(stack, targets):
    with pytest.raises(FouvoError, match="cap lies below"):
        search.search("octagon", stack, targets, goal="max_rp", cap_um=50.0, generations=1)
