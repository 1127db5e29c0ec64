# -----------------------------------------------------------------------------
# test_search.py   Guided random search over spiral geometries
# -----------------------------------------------------------------------------

import copy
import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from fouvo import FouvoError, kit
from fouvo.spiral import model, search

TARGETS = Path(__file__).resolve().parents[1] / "targets" / "spiral.toml"

LONG = 300


@pytest.fixture(scope="module")
def max_rp(stack, targets):
    return search.search("octagon", stack, targets, goal="max_rp", generations=LONG, seed=1)


@pytest.fixture(scope="module")
def equal(stack, targets):
    return search.search("octagon", stack, targets, goal="equal", generations=LONG, seed=1)


def _spiral(figures):
    return (figures["d_um"], figures["w_um"], figures["n"])


# -----------------------------------------------------------------------------
# Seeds and counts
# -----------------------------------------------------------------------------

def test_same_seed_gives_the_same_spiral(stack, targets):
    """The same seed repeats the search bit for bit; another seed takes another path."""
    first = search.search("octagon", stack, targets, generations=30, seed=7)
    second = search.search("octagon", stack, targets, generations=30, seed=7)
    other = search.search("octagon", stack, targets, generations=30, seed=8)

    assert json.dumps(first) == json.dumps(second)
    assert first["best"] == second["best"]
    assert first["generations"] != other["generations"]


def test_every_generation_scores_1800_children(stack, targets):
    lines = []
    result = search.search("square", stack, targets, generations=20, seed=3, progress=lines.append)
    settings = result["settings"]

    assert settings["children_scored"] == 1800 * 20
    assert len(result["generations"]) == 20
    assert settings["redraws"] > 0
    assert settings["redraws"] == sum(row["redraws"] for row in result["generations"])
    assert len(lines) == 10
    assert lines[-1].startswith("search: 100 % (20 of 20 generations), best Rp ")


def test_write_puts_best_and_generations_in_the_folder(stack, targets, tmp_path):
    result = search.search("octagon", stack, targets, generations=20, seed=1)
    best, table = search.write(result, tmp_path / "spiral")

    summary = json.loads(best.read_text())
    assert "generations" not in summary
    assert summary["best"]["d_um"] == result["best"]["d_um"]
    rows = table.read_text().splitlines()
    assert rows[0].split(",") == list(search.ROW)
    assert len(rows) == 21


# -----------------------------------------------------------------------------
# Draw bound
# -----------------------------------------------------------------------------

def test_impossible_srf_floor_stops_with_a_named_constraint(stack, targets):
    """Design review, finding 9: an SRF floor no spiral can reach ends the search
    with an error naming SRF once the draw bound is spent."""
    impossible = copy.deepcopy(targets)
    impossible["srf_min_mhz"] = 1e6

    with pytest.raises(FouvoError, match=r"SRF below 1e\+06 MHz rejected 2000 of 2000 draws"):
        search.search("octagon", stack, impossible, generations=2000, seed=1)


def test_garbled_rule_stops_with_the_rule_named(stack, targets, tmp_path):
    """Design review, finding 9: a TM2.a width no spiral meets ends the search
    with an error naming TM2.a once the draw bound is spent."""
    deck = json.loads(Path(stack["files"]["rules"]).read_text())
    deck["drc_rules"]["TM2_a"] = 1000.0
    garbled = tmp_path / "rules.json"
    garbled.write_text(json.dumps(deck))
    broken = kit.read_stack(rules=garbled)

    with pytest.raises(FouvoError, match=r"TM2\.a width rule rejected 2000 of 2000 draws"):
        search.search("octagon", broken, targets, generations=2000, seed=1)


def test_draw_bound_spares_a_feasible_corner(stack, targets):
    """Design review, finding 9: the draw bound is meant for searches that cannot
    go on. At the corner where the max_q_cap octagon settles (cap, L floor and
    inner diameter) a 2000-generation run must not stop on it by chance. The
    chance that one child spends all its draws is the product of the rejection
    rates of its shrinking steps."""
    space, steps = targets["space"]["octagon"], targets["steps"]
    bounds = search.limits("octagon", targets, "max_q_cap")
    corner = {"d_um": np.array([477.0]), "w_um": np.array([11.32]), "n": np.array([10.0])}
    _, _, rejected = search.judge("octagon", corner["d_um"], corner["w_um"], corner["n"], stack, bounds)
    if rejected[0]:
        pytest.fail("the corner spiral is no longer acceptable; find the max_q_cap corner again")

    rng = np.random.default_rng(5)
    stuck = 1.0
    for level in range(search.DRAWS // search.SHRINK_EVERY):
        drawn = np.full(20_000, level * search.SHRINK_EVERY)
        d, w, n = search.perturb(corner, np.zeros(drawn.size, dtype=int), rng, space, steps, drawn)
        _, _, rejected = search.judge("octagon", d, w, n, stack, bounds)
        stuck *= rejected.mean() ** search.SHRINK_EVERY
    children = search.PARENTS * search.CHILDREN * 2000
    assert 1 - (1 - stuck) ** children < 0.01

    children, _, _ = search._accept(lambda slots, number: search.perturb(corner, np.zeros(slots.size, dtype=int), rng,
                                                                      space, steps, number),
                                 20_000, "octagon", stack, bounds, "corner children")
    assert children["d_um"].size == 20_000


def test_step_shrinks_onto_the_parent():
    """After enough rejections a child's draw snaps back onto its parent."""
    space = {"d_um": [60.0, 600.0], "w_um": [2.0, 30.0], "turns": [1.0, 20.0], "n_step": 1.0}
    steps = {"d_share": 0.02, "w_share": 0.02, "n_steps": 1, "snap_um": 0.01}
    parent = {"d_um": np.array([400.0]), "w_um": np.array([8.0]), "n": np.array([10.0])}
    rng = np.random.default_rng(2)
    origin = np.zeros(1000, dtype=int)

    fresh = search.perturb(parent, origin, rng, space, steps, 0)
    late = search.perturb(parent, origin, rng, space, steps, search.DRAWS - 1)
    assert np.mean(fresh[0] == 400.0) < 0.05
    assert np.all(late[0] == 400.0) and np.all(late[1] == 8.0) and np.all(late[2] == 10.0)


# -----------------------------------------------------------------------------
# Winners
# -----------------------------------------------------------------------------

def test_best_octagon_is_buildable_and_feasible(stack, max_rp):
    best = max_rp["best"]
    settings = max_rp["settings"]

    assert model.broken("octagon", best["d_um"], best["w_um"], best["n"], stack) == []
    assert best["srf_mhz"] >= 866.0
    assert settings["l_min_nh"] <= best["l_nh"] <= settings["l_max_nh"]
    assert best["s_um"] == float(stack["rules"]["TM2_b"] if best["w_um"] <= 5.0 else stack["rules"]["TM2_bR"])


def test_max_rp_winner_needs_little_current(targets, max_rp, equal):
    """Design review, finding 2: the max-Rp goal picks a spiral whose Rp lets
    the core run under 1.5 mA, and the equal weights pick another spiral."""
    best = max_rp["best"]

    assert search.implied_current_ma(best["rp_ohm"], targets) < 1.5
    assert best["implied_ma"] == search.implied_current_ma(best["rp_ohm"], targets)
    assert _spiral(best) != _spiral(equal["best"])


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="with this model the equal weights settle on a larger octagon than max_rp, "
                          "pinned at the SRF floor, with higher Rp, not lower")
def test_equal_weights_pick_a_low_rp_spiral(targets, max_rp, equal):
    """Design review, finding 2: the paper's equal weights drive toward small
    spirals of low Rp, so their winner needs several times the core current."""
    rp_current = search.implied_current_ma(max_rp["best"]["rp_ohm"], targets)
    equal_current = search.implied_current_ma(equal["best"]["rp_ohm"], targets)

    assert equal["best"]["d_um"] < max_rp["best"]["d_um"]
    assert equal_current > 3 * rp_current


def test_unknown_goal_lists_the_known_ones(stack, targets):
    with pytest.raises(FouvoError, match="max_rp, max_q, max_q_cap, equal, rp_at_cap, q_at_cap"):
        search.search("octagon", stack, targets, goal="max_l", generations=10)


# -----------------------------------------------------------------------------
# Scoring and feasibility
# -----------------------------------------------------------------------------

def test_score_picks_the_greater_rp_in_either_order():
    weights, _ = search.goal_weights("max_rp")
    high = {"rp_ohm": 2000.0, "q": 4.0, "srf_mhz": 900.0, "d_um": 350.0}
    low  = {"rp_ohm": 1200.0, "q": 6.0, "srf_mhz": 1400.0, "d_um": 350.0}

    for pair in ((high, low), (low, high)):
        figures = {key: np.array([one[key] for one in pair]) for key in high}
        order, scores = search.rank(figures, weights)
        assert pair[order[0]] is high
        assert scores[order[0]] > scores[order[1]]


def test_srf_just_under_the_floor_is_rejected(targets):
    bounds = search.limits("octagon", targets, "max_rp")
    figures = {
        "d_um":    np.array([300.0, 300.0]),
        "l_nh":    np.array([100.0, 100.0]),
        "srf_mhz": np.array([865.9, 866.1]),
    }
    missed = search.infeasible(figures, bounds)

    assert missed["SRF below 866 MHz"].tolist() == [True, False]
    assert np.logical_or.reduce(list(missed.values())).tolist() == [True, False]


def test_diameter_past_the_goal_cap_is_rejected(targets):
    bounds = search.limits("octagon", targets, "max_q_cap")
    figures = {
        "d_um":    np.array([477.01, 477.0]),
        "l_nh":    np.array([100.0, 100.0]),
        "srf_mhz": np.array([1000.0, 1000.0]),
    }

    assert np.logical_or.reduce(list(search.infeasible(figures, bounds).values())).tolist() == [True, False]


# -----------------------------------------------------------------------------
# Targets file
# -----------------------------------------------------------------------------

def test_srf_temperature_is_the_hottest_corner(targets):
    """The search judges SRF at the temperature of the hottest sign-off corner."""
    limits = tomllib.loads((TARGETS.parents[1] / "signoff" / "vco.limits.toml").read_text())
    assert targets["srf_temperature_c"] == max(corner["temp"] for corner in limits["corner"])


def test_missing_targets_file_is_an_error(tmp_path):
    with pytest.raises(FouvoError, match="missing"):
        search.load_targets(tmp_path / "spiral.toml")


def test_garbled_targets_file_is_an_error(tmp_path):
    garbled = tmp_path / "spiral.toml"
    garbled.write_text("frequency_mhz = = 433.0\n[window\n")

    with pytest.raises(FouvoError, match="cannot read"):
        search.load_targets(garbled)


def test_targets_without_a_key_are_an_error(tmp_path):
    text = TARGETS.read_text().replace("srf_min_mhz", "srf_floor_mhz")
    short = tmp_path / "spiral.toml"
    short.write_text(text)

    with pytest.raises(FouvoError, match="srf_min_mhz is missing"):
        search.load_targets(short)


# -----------------------------------------------------------------------------
# Picks under each diameter cap
# -----------------------------------------------------------------------------

def test_cap_picks_hold_the_cap_and_order(targets, max_rp):
    caps = max_rp["caps"]
    assert list(caps) == [str(float(cap)) for cap in targets["caps"]["diameters_um"]]

    for label, picks in caps.items():
        cap = float(label)
        by_rp, by_q = picks["max_rp"], picks["max_q"]
        assert by_rp["d_um"] <= cap
        assert by_q["d_um"] <= cap
        assert by_rp["rp_ohm"] >= by_q["rp_ohm"]
        assert by_rp["q"] <= by_q["q"]
