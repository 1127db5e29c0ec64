# -----------------------------------------------------------------------------
# test_search.py   Guided random search over spiral geometries
# -----------------------------------------------------------------------------

import copy
import json
import tomllib
from pathlib import Path

import numpy as np
import pytest
from numba import njit

from fouvo import FouvoError, cli, kit
from fouvo.spiral import kernel, model, search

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


SEEDS = (1, 2, 3, 4)


def test_seeds_agree_on_the_vco_pick(stack, targets):
    """The VCO goal's pick at CI's 2,000 generations is one spiral for every
    seed of the list, within one snap step in d and w and with the same turns."""
    snap = targets["steps"]["snap_um"]
    picks = [search.search("octagon", stack, targets, generations=2000, seed=seed)["best"] for seed in SEEDS]

    for pick in picks[1:]:
        assert pick["n"] == picks[0]["n"]
        assert abs(pick["d_um"] - picks[0]["d_um"]) <= snap + 1e-9
        assert abs(pick["w_um"] - picks[0]["w_um"]) <= snap + 1e-9


def test_every_generation_scores_1800_children(stack, targets):
    lines = []
    result = search.search("square", stack, targets, generations=20, seed=3, progress=lines.append)
    settings = result["settings"]

    assert settings["children_scored"] == 1800 * 20
    assert len(result["generations"]) == 20
    assert settings["redraws"] > 0
    assert settings["redraws"] == sum(row["redraws"] for row in result["generations"])
    assert len(lines) == 10
    assert lines[-1].startswith("search: 100 % (20 of 20 generations), best so far Rp ")
    assert lines[-1].endswith(" generations/s")
    assert settings["restarts"] == 4 and settings["restart_generations"] == [5, 5, 5, 5]


def test_progress_shows_the_best_so_far(stack, targets):
    """Each progress line names the best list's leader under the goal up to
    that generation, which is not always that generation's own winner."""
    lines = []
    result = search.search("square", stack, targets, generations=20, seed=3, progress=lines.append)
    weights, _ = search.goal_weights(targets["goal"], targets)
    rows = result["generations"]
    differs = False

    for line in lines:
        done = int(line.split("(")[1].split(" of ")[0])
        listed = {key: np.array([row[key] for row in rows[:done]]) for key in search.SCORED}
        order, _ = search.rank(listed, weights)
        leader = rows[order[0]]
        assert f"Rp {leader['rp_ohm']:.0f} ohm (d {leader['d_um']:.2f} um, w {leader['w_um']:.2f} um" in line
        differs |= f"d {rows[done - 1]['d_um']:.2f} um, w {rows[done - 1]['w_um']:.2f} um" not in line
    assert differs
    assert f"d {result['best']['d_um']:.2f} um, w {result['best']['w_um']:.2f} um" in lines[-1]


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


@njit(cache=False)
def _rejected_share(shape, corner, level, draws, rng, parameters):
    """Share of draws from the corner that are rejected, at a shrink level."""
    bits = rng.bit_generator
    rejected = 0
    for _ in range(draws):
        code = kernel._draw(shape, 0, corner[0], corner[1], corner[2], level * kernel.SHRINK_EVERY, bits,
                            parameters)[-1]
        rejected += code != 0
    return rejected / draws


@njit(cache=False)
def _children_of(parent, draws, rng, parameters):
    """d, w and n of draws children of one parent, at the shrink of its last draws."""
    bits = rng.bit_generator
    drawn = np.empty((3, draws))
    for i in range(draws):
        drawn[0, i], drawn[1, i], drawn[2, i] = kernel.perturb(parent[0], parent[1], parent[2], i % 2 * (kernel.DRAWS - 1),
                                                               bits, parameters)
    return drawn


def test_draw_bound_spares_a_feasible_corner(stack, targets):
    """Design review, finding 9: the draw bound is meant for searches that cannot
    go on. At the corner where the max_q_cap octagon settles (cap, L floor and
    inner diameter) a 2000-generation run must not stop on it by chance. The
    chance that one child spends all its draws is the product of the rejection
    rates of its shrinking steps."""
    space, steps = targets["space"]["octagon"], targets["steps"]
    bounds = search.limits("octagon", targets, "max_q_cap")
    weights, _ = search.goal_weights("max_q_cap")
    parameters = kernel.parameters("octagon", stack, bounds, dict(space, d_um=[60.0, 477.0]), steps, weights)
    corner = np.array([477.0, 11.32, 10.0])
    _, _, rejected = search.judge("octagon", corner[:1], corner[1:2], corner[2:], stack, bounds)
    if rejected[0]:
        pytest.fail("the corner spiral is no longer acceptable; find the max_q_cap corner again")

    rng = np.random.default_rng(5)
    stuck = 1.0
    for level in range(kernel.DRAWS // kernel.SHRINK_EVERY):
        stuck *= _rejected_share(kernel.OCTAGON, corner, level, 20_000, rng, parameters) ** kernel.SHRINK_EVERY
    children = search.PARENTS * search.CHILDREN * 2000
    assert 1 - (1 - stuck) ** children < 0.01

    # twelve generations of children of the corner alone
    table = np.empty((kernel.FIGURES, search.PARENTS))
    table[:3] = corner[:, None]
    leaders = np.empty((kernel.FIGURES, 12))
    tally = np.zeros(kernel.CONSTRAINTS, dtype=np.int64)
    for generation in range(12):
        parents = table.copy()
        failed, _ = kernel.generations(kernel.OCTAGON, rng, parameters, np.zeros(0), parents,
                                       np.empty((kernel.FIGURES, search.PARENTS * search.CHILDREN)), generation,
                                       generation + 1, leaders, np.empty(12), np.zeros(12, dtype=np.int64),
                                       np.zeros((2, 0)), np.zeros((2, 0, 3)), tally)
        assert failed == -1
    assert not tally.any()


def test_step_shrinks_onto_the_parent(stack, targets):
    """After enough rejections a child's draw snaps back onto its parent."""
    bounds = search.limits("octagon", targets, "max_rp")
    weights, _ = search.goal_weights("max_rp")
    parameters = kernel.parameters("octagon", stack, bounds, targets["space"]["octagon"], targets["steps"], weights)
    drawn = _children_of(np.array([400.0, 8.0, 10.0]), 2000, np.random.default_rng(2), parameters)
    fresh, late = drawn[:, 0::2], drawn[:, 1::2]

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


@pytest.mark.parametrize("shape", ["octagon", "square"])
def test_compiled_step_is_the_lumped_model(stack, targets, shape):
    """The compiled step gives the model's figures, the same rejections rule by
    rule and the same ranked parents as the numpy step, part turns included."""
    rng = np.random.default_rng(11)
    count = 20_000
    d = np.round(rng.uniform(60.0, 700.0, count), 2)
    w = np.round(rng.uniform(2.0, 45.0, count), 2)
    n = np.round(rng.uniform(1.0, 20.0, count) * 4) / 4
    n[:500] = np.round(rng.uniform(1.0, 20.0, 500), 3)
    bounds = search.limits(shape, targets, "vco")
    weights, _ = search.goal_weights("vco", targets)
    parameters = kernel.parameters(shape, stack, bounds, targets["space"][shape], targets["steps"], weights)

    top = np.empty(search.PARENTS, dtype=np.int64)
    table, codes, _ = kernel.score(kernel.SHAPE_CODES[shape], d, w, n, parameters, top)
    figures, missed, rejected = search.judge(shape, d, w, n, stack, bounds)
    order, _ = search.rank(figures, weights)

    assert kernel.names(bounds) == list(missed)
    for bit, name in enumerate(missed):
        assert np.array_equal(codes >> bit & 1 == 1, missed[name]), name
    assert np.array_equal(codes != 0, rejected)
    for row, key in ((kernel.L, "l_nh"), (kernel.RS, "rs_ohm"), (kernel.Q, "q"), (kernel.RP, "rp_ohm"),
                     (kernel.SRF, "srf_mhz")):
        finite = np.isfinite(figures[key])
        assert np.allclose(table[row][finite], figures[key][finite], rtol=1e-12, atol=0.0), key
    assert list(top) == list(order[:search.PARENTS])


def test_area_of_each_shape():
    assert search.area_mm2("octagon", 1000.0) == pytest.approx(2 * (np.sqrt(2) - 1))
    assert search.area_mm2("square", 500.0) == pytest.approx(0.25)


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

    with pytest.raises(FouvoError, match="is not TOML"):
        search.load_targets(garbled)


def test_targets_without_a_key_are_an_error(tmp_path):
    text = TARGETS.read_text().replace("srf_min_mhz", "srf_floor_mhz")
    short = tmp_path / "spiral.toml"
    short.write_text(text)

    with pytest.raises(FouvoError, match="srf_min_mhz is missing"):
        search.load_targets(short)


def _targets_with(tmp_path, old, new):
    text = TARGETS.read_text()
    assert old in text
    path = tmp_path / "spiral.toml"
    path.write_text(text.replace(old, new))
    return path


def test_turn_steps_of_zero_are_refused(tmp_path):
    """n_steps = 0 would never change the turn count; 1 is the least accepted."""
    assert search.load_targets(_targets_with(tmp_path, "n_steps = 1", "n_steps = 1"))["steps"]["n_steps"] == 1
    with pytest.raises(FouvoError, match=r"spiral\.toml: steps\.n_steps = 0 must be a whole number of at least 1"):
        search.load_targets(_targets_with(tmp_path, "n_steps = 1", "n_steps = 0"))


def test_snap_just_past_a_tenth_of_the_smallest_step_is_refused(tmp_path):
    """The smallest step is w_share of the octagon's w range, 0.02 x 28 um."""
    bound = search.SNAP_SHARE * (0.02 * 28.0)
    inside = search.load_targets(_targets_with(tmp_path, "snap_um = 0.01", f"snap_um = {bound!r}"))
    assert inside["steps"]["snap_um"] == bound
    with pytest.raises(FouvoError, match=r"steps\.snap_um = 0\.0561 exceeds a tenth of the smallest step, 0\.56 um "
                                         r"\(steps\.w_share of space\.octagon\.w_um\)"):
        search.load_targets(_targets_with(tmp_path, "snap_um = 0.01", "snap_um = 0.0561"))


def test_search_with_a_coarse_snap_exits_2(stack, tmp_path, capsys):
    """The command line names the file, key and value and exits 2 before searching."""
    stack_file = kit.write_stack(stack, tmp_path / "stack.json")
    path = _targets_with(tmp_path, "snap_um = 0.01", "snap_um = 1000.0")

    status = cli.main(["search", "--shape", "octagon", "--targets", str(path), "--stack", str(stack_file),
                       "--out", str(tmp_path / "spiral")])
    assert status == 2
    assert f"{path}: steps.snap_um = 1000.0 exceeds a tenth" in capsys.readouterr().err
    assert not (tmp_path / "spiral").exists()


def test_vco_weights_come_from_the_targets_file(targets):
    weights, capped = search.goal_weights("vco", targets)
    assert weights == {"rp_ohm": 1.0, "d_um": -0.4}
    assert not capped
    assert abs(weights["d_um"]) < weights["rp_ohm"]


@pytest.mark.parametrize("old, new, message", [
    ("d_um    = -0.4", "d_um    = 0.4", r"vco\.d_um = 0\.4 must be a negative weight on the diameter"),
    ("d_um    = -0.4", "d_um    = 0.0", r"vco\.d_um = 0\.0 must be a negative weight"),
    ("rp_ohm  =  1.0", "rp_ohm  =  0.0", r"vco holds no positive weight"),
    ("srf_mhz =  0.0", "l_nh    =  0.0", r"vco\.l_nh is not a scored figure"),
    ('goal          = "vco"', 'goal          = "max_l"', r"goal = 'max_l' is not a goal"),
])
def test_bad_vco_weights_are_refused(tmp_path, old, new, message):
    with pytest.raises(FouvoError, match=message):
        search.load_targets(_targets_with(tmp_path, old, new))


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
