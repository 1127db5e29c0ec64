# -----------------------------------------------------------------------------
# search.py   Guided random search over spiral geometries
# -----------------------------------------------------------------------------

import json
import math
import time
from pathlib import Path

import numpy as np

from fouvo import FouvoError, files
from fouvo.spiral import geometry, kernel, model

PARENTS  = kernel.PARENTS
CHILDREN = kernel.CHILDREN
DRAWS    = kernel.DRAWS
RANKED   = 20
RESTARTS = 4
SNAP_SHARE = 0.1

# -----------------------------------------------------------------------------
# Goals
# -----------------------------------------------------------------------------

SCORED = ("rp_ohm", "q", "srf_mhz", "d_um")

# The VCO's own goal takes its weights from the targets file. The paper's goals
# below are kept for the study. At a fixed cap the d weight only pulls a pick
# below the cap, so the study's picks at each cap score their own figure alone
# (rp_at_cap, q_at_cap).
VCO = "vco"

GOALS = {
    #             rp_ohm  q     srf_mhz  d_um    capped
    "max_rp":    ((1.0,   0.0,  0.0,    -1.0),  False),
    "max_q":     ((0.0,   1.0,  0.0,    -1.0),  False),
    "max_q_cap": ((0.0,   1.0,  0.0,    -1.0),  True),
    "equal":     ((1.0,   1.0,  1.0,    -1.0),  False),
    "rp_at_cap": ((1.0,   0.0,  0.0,     0.0),  True),
    "q_at_cap":  ((0.0,   1.0,  0.0,     0.0),  True),
}

ROW = ("generation", "restart", "d_um", "w_um", "n", "l_nh", "rs_ohm", "q", "rp_ohm", "srf_mhz", "score", "redraws")


def goal_weights(goal, targets=None):
    """{figure: weight} of a named goal, and whether the goal caps d."""
    if goal == VCO:
        if targets is None:
            raise FouvoError(f"goal {VCO} takes its weights from the targets file")
        return {key: float(weight) for key, weight in targets[VCO].items() if weight}, False
    if goal not in GOALS:
        raise FouvoError(f"unknown goal {goal!r}; goals are {', '.join((VCO, *GOALS))}")
    weights, capped = GOALS[goal]
    return {key: weight for key, weight in zip(SCORED, weights) if weight}, capped


def score(figures, weights):
    """Weighted mean of the figures, each over its largest value in the set."""
    total = 0.0
    for key, weight in weights.items():
        values = np.asarray(figures[key], dtype=float)
        top = float(np.max(values))
        total = total + weight * values / (top if top > 0 else 1.0)
    return total / sum(abs(weight) for weight in weights.values())


def rank(figures, weights):
    """Indices from the highest score down, ties in their given order, and the scores."""
    scores = score(figures, weights)
    return np.argsort(-scores, kind="stable"), scores


# -----------------------------------------------------------------------------
# Targets
# -----------------------------------------------------------------------------

NUMBERS = (
    ("frequency_mhz",),
    ("srf_min_mhz",),
    ("window", "c_fixed_ff"),
    ("window", "c_budget_ff"),
    ("core",   "gm_over_id"),
    ("core",   "margin"),
    ("caps",   "goal_cap_um"),
    ("steps",  "d_share"),
    ("steps",  "w_share"),
    ("steps",  "snap_um"),
)

RANGES = ("d_um", "w_um", "turns")


def _lookup(targets, keys, where):
    value = targets
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise FouvoError(f"{where}: key {'.'.join(keys[:depth + 1])} is missing")
        value = value[key]
    return value


def _positive(value, name, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FouvoError(f"{where}: {name} = {value!r} is not a positive number")
    return float(value)


def check_targets(targets, where="targets"):
    for keys in NUMBERS:
        _positive(_lookup(targets, keys, where), ".".join(keys), where)
    hottest = _lookup(targets, ("srf_temperature_c",), where)
    if isinstance(hottest, bool) or not isinstance(hottest, (int, float)) or not math.isfinite(hottest):
        raise FouvoError(f"{where}: srf_temperature_c = {hottest!r} is not a temperature")
    goal = _lookup(targets, ("goal",), where)
    if not isinstance(goal, str) or goal not in (VCO, *GOALS):
        raise FouvoError(f"{where}: goal = {goal!r} is not a goal; goals are {', '.join((VCO, *GOALS))}")
    if targets["window"]["c_budget_ff"] <= targets["window"]["c_fixed_ff"]:
        raise FouvoError(f"{where}: window.c_budget_ff must exceed window.c_fixed_ff")

    diameters = _lookup(targets, ("caps", "diameters_um"), where)
    if not isinstance(diameters, list) or not diameters:
        raise FouvoError(f"{where}: caps.diameters_um must be a list of diameters")
    for value in diameters:
        _positive(value, "caps.diameters_um", where)

    spaces = _lookup(targets, ("space",), where)
    if not isinstance(spaces, dict) or not spaces:
        raise FouvoError(f"{where}: space holds no shape")
    for shape, space in spaces.items():
        if shape not in geometry.SHAPES:
            raise FouvoError(f"{where}: space.{shape} is not a shape; shapes are {', '.join(geometry.SHAPES)}")
        for key in RANGES:
            pair = _lookup(targets, ("space", shape, key), where)
            if not isinstance(pair, list) or len(pair) != 2:
                raise FouvoError(f"{where}: space.{shape}.{key} must be [low, high]")
            low, high = (_positive(value, f"space.{shape}.{key}", where) for value in pair)
            if low >= high:
                raise FouvoError(f"{where}: space.{shape}.{key} = {pair} is empty")
        _positive(_lookup(targets, ("space", shape, "n_step"), where), f"space.{shape}.n_step", where)

    # steps that can move a search
    n_steps = _lookup(targets, ("steps", "n_steps"), where)
    if isinstance(n_steps, bool) or not isinstance(n_steps, int) or n_steps < 1:
        raise FouvoError(f"{where}: steps.n_steps = {n_steps!r} must be a whole number of at least 1 "
                         f"(0 never changes the turn count)")
    steps = targets["steps"]
    sigmas = [(steps[f"{key}_share"] * (space[f"{key}_um"][1] - space[f"{key}_um"][0]),
               f"steps.{key}_share of space.{shape}.{key}_um") for shape, space in spaces.items() for key in "dw"]
    smallest, label = min(sigmas)
    if steps["snap_um"] > SNAP_SHARE * smallest:
        raise FouvoError(f"{where}: steps.snap_um = {steps['snap_um']!r} exceeds a tenth of the smallest step, "
                         f"{smallest:g} um ({label}), so most draws would snap back onto their parents")

    # weights of goal vco
    weights = _lookup(targets, (VCO,), where)
    if not isinstance(weights, dict) or not weights:
        raise FouvoError(f"{where}: {VCO} must be a table of weights")
    for key, value in weights.items():
        if key not in SCORED:
            raise FouvoError(f"{where}: {VCO}.{key} is not a scored figure; figures are {', '.join(SCORED)}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FouvoError(f"{where}: {VCO}.{key} = {value!r} is not a weight")
    if not weights.get("d_um", 0.0) < 0:
        raise FouvoError(f"{where}: {VCO}.d_um = {weights.get('d_um')!r} must be a negative weight on the diameter")
    if not any(value > 0 for value in weights.values()):
        raise FouvoError(f"{where}: {VCO} holds no positive weight")
    return targets


def load_targets(path):
    return check_targets(files.read_toml(path, "targets file"), str(path))


def _space(targets, shape):
    geometry.check_shape(shape)
    if shape not in targets["space"]:
        raise FouvoError(f"the targets have no space.{shape}")
    return targets["space"][shape]


def implied_current_ma(rp_ohm, targets):
    """Core current at which the pair's negative conductance beats the tank loss by the margin."""
    rp_ohm = float(rp_ohm)
    if not math.isfinite(rp_ohm) or rp_ohm <= 0:
        raise FouvoError(f"Rp = {rp_ohm!r} ohm implies no core current")
    core = targets["core"]
    return core["margin"] / (rp_ohm * core["gm_over_id"]) * 1e3


# -----------------------------------------------------------------------------
# Feasibility
# -----------------------------------------------------------------------------

def limits(shape, targets, goal, window=True, cap_um=None):
    """Bounds that every scored spiral meets; window=False drops the L window,
    as in the paper's own search."""
    space = _space(targets, shape)
    _, capped = goal_weights(goal, targets)
    omega = 2 * np.pi * targets["frequency_mhz"] * 1e6
    capacitance = targets["window"]
    return {
        "srf_min_mhz": float(targets["srf_min_mhz"]),
        "srf_temperature_c": float(targets["srf_temperature_c"]),
        "l_min_nh":    1e9 / (omega**2 * capacitance["c_budget_ff"] * 1e-15) if window else 0.0,
        "l_max_nh":    1e9 / (omega**2 * capacitance["c_fixed_ff"] * 1e-15) if window else math.inf,
        "d_um":        [float(value) for value in space["d_um"]],
        "cap_um":      float(cap_um) if cap_um is not None else
                       float(targets["caps"]["goal_cap_um"]) if capped else None,
    }


def infeasible(figures, bounds):
    """{constraint: True where missed} of the figures against the bounds."""
    d, inductance, srf = (np.asarray(figures[key], dtype=float) for key in ("d_um", "l_nh", "srf_mhz"))
    low, high = bounds["d_um"]
    finite = np.ones(d.shape, dtype=bool)
    for key in ("l_nh", "q", "rp_ohm", "srf_mhz"):
        if key in figures:
            finite &= np.isfinite(np.asarray(figures[key], dtype=float))
    missed = {
        "model figures not finite":                  ~finite,
        f"SRF below {bounds['srf_min_mhz']:g} MHz":  srf < bounds["srf_min_mhz"],
        f"L below {bounds['l_min_nh']:.4g} nH":      inductance < bounds["l_min_nh"],
        f"L above {bounds['l_max_nh']:.4g} nH":      inductance > bounds["l_max_nh"],
        f"d outside {low:g} to {high:g} um":         (d < low) | (d > high),
    }
    if bounds["cap_um"] is not None:
        missed[f"d above the {bounds['cap_um']:g} um cap"] = d > bounds["cap_um"]
    return missed


def judge(shape, d, w, n, stack, bounds):
    """Figures, {rule or constraint: True where rejected} and the rejected mask."""
    with np.errstate(all="ignore"):
        figures = model.evaluate(shape, d, w, n, stack, srf_temperature=bounds["srf_temperature_c"])
        missed = {f"{name} rule": np.asarray(hit) for name, hit in model.violations(shape, d, w, n, stack).items()}
        missed.update(infeasible(figures, bounds))
    rejected = np.zeros(np.shape(d), dtype=bool)
    for hit in missed.values():
        rejected |= hit
    return figures, missed, rejected


# -----------------------------------------------------------------------------
# Picks
# -----------------------------------------------------------------------------

def area_mm2(shape, d_um):
    """Area inside the outer edge: a regular octagon across flats, or a square."""
    geometry.check_shape(shape)
    side = 2 * (math.sqrt(2) - 1) if shape == "octagon" else 1.0
    return side * (float(d_um) * 1e-3) ** 2


def _pick(figures, index):
    return model.scalar({key: value[index] if isinstance(value, np.ndarray) else value
                         for key, value in figures.items()})


def _marks(generations):
    return {(generations * tenth + 9) // 10: tenth * 10 for tenth in range(1, 11)}


def _stuck(what, stuck, count, draws, total, tally, names):
    worst = int(np.argmax(tally))
    return FouvoError(f"{what}: {stuck} of {count} spirals found nothing acceptable in {draws}; "
                      f"{names[worst]} rejected {tally[worst]} of {total} draws")


def _ranked(shape, figures, weights, targets, size):
    """The best list ranked over itself, repeats dropped, size entries at most."""
    order, scores = rank({key: figures[key] for key in SCORED}, weights)
    ranked, seen = [], set()
    for index in order:
        spiral = (figures["d_um"][index], figures["w_um"][index], figures["n"][index])
        if spiral in seen:
            continue
        seen.add(spiral)
        leader = _pick(figures, index)
        ranked.append(dict(leader, score=float(scores[index]), implied_ma=implied_current_ma(leader["rp_ohm"], targets),
                           area_mm2=area_mm2(shape, leader["d_um"])))
        if len(ranked) == size:
            break
    return ranked


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def search(shape, stack, targets, *, goal=None, generations=2000, seed=1, progress=None, window=True, cap_um=None,
           observe=None):
    """Guided random search of RESTARTS independent restarts that share the
    generations and rank their best lists together; observe(generation,
    children) sees every scored generation."""
    check_targets(targets)
    goal = targets["goal"] if goal is None else goal
    weights, _ = goal_weights(goal, targets)
    if isinstance(generations, bool) or not isinstance(generations, int) or generations < 1:
        raise FouvoError(f"generations = {generations!r} is not a positive whole number")
    space = _space(targets, shape)
    bounds = limits(shape, targets, goal, window, cap_um)
    if bounds["cap_um"] is not None:
        # draw and clip inside the cap, so that the parents are found at once
        low, high = space["d_um"]
        if bounds["cap_um"] <= low:
            raise FouvoError(f"the {bounds['cap_um']:g} um cap lies below the space's {low:g} um")
        space = dict(space, d_um=[low, min(high, bounds["cap_um"])])
    code = kernel.SHAPE_CODES[shape]
    parameters = kernel.parameters(shape, stack, bounds, space, targets["steps"], weights)
    names = kernel.names(bounds)
    caps = np.array(targets["caps"]["diameters_um"], dtype=float)
    labels = [str(float(cap)) for cap in caps]

    # restarts share the generations, each with its own stream of the seed
    restarts = min(RESTARTS, generations)
    lengths = [generations // restarts + (restart < generations % restarts) for restart in range(restarts)]
    streams = np.random.SeedSequence(seed).spawn(restarts)

    # best list, cap picks and counts
    leaders = np.empty((kernel.FIGURES, generations))
    scores = np.empty(generations)
    redraws = np.zeros(generations, dtype=np.int64)
    cap_best = np.full((2, caps.size), -np.inf)
    cap_spirals = np.zeros((2, caps.size, 3))
    tally = np.zeros(kernel.CONSTRAINTS, dtype=np.int64)
    restart_of = np.repeat(np.arange(1, restarts + 1), lengths)
    evaluated = []
    parent_redraws = 0
    marks = _marks(generations)
    started = time.perf_counter()
    done = 0

    for restart, (length, stream) in enumerate(zip(lengths, streams)):
        rng = np.random.default_rng(stream)
        parents = np.empty((kernel.FIGURES, PARENTS))
        children = np.empty((kernel.FIGURES, PARENTS * CHILDREN))
        count, stuck = kernel.first(code, rng, parameters, parents, tally)
        if stuck:
            raise _stuck(f"restart {restart + 1}, generation 0 parents", stuck, PARENTS, f"{PARENTS * DRAWS} draws",
                         count, tally, names)
        parent_redraws += count

        begun, stop = done, done + length
        while done < stop:
            end = done + 1 if observe is not None else min([mark for mark in marks if mark > done] + [stop])
            failed, stuck = kernel.generations(code, rng, parameters, caps, parents, children, done, end, leaders,
                                               scores, redraws, cap_best, cap_spirals, tally)
            if failed >= 0:
                raise _stuck(f"restart {restart + 1}, generation {failed - begun + 1} children", stuck,
                             PARENTS * CHILDREN, f"{DRAWS} draws each", stuck * DRAWS, tally, names)
            evaluated.append(model.evaluate(shape, *leaders[:3, done:end], stack,
                                            srf_temperature=bounds["srf_temperature_c"]))
            done = end
            if observe is not None:
                observe(done, {key: children[row].copy() for key, row in (("d_um", kernel.D), ("w_um", kernel.W),
                        ("n", kernel.N), ("l_nh", kernel.L), ("rs_ohm", kernel.RS), ("q", kernel.Q),
                        ("rp_ohm", kernel.RP), ("srf_mhz", kernel.SRF))})
            if progress is not None and done in marks:
                figures = _joined(evaluated)
                best = _ranked(shape, figures, weights, targets, 1)[0]
                rate = done / max(time.perf_counter() - started, 1e-9)
                progress(f"search: {marks[done]} % ({done} of {generations} generations), best so far "
                         f"Rp {best['rp_ohm']:.0f} ohm (d {best['d_um']:.2f} um, w {best['w_um']:.2f} um, "
                         f"n {best['n']:g}), {rate:.0f} generations/s")

    # rank the best lists together
    figures = _joined(evaluated)
    ranked = _ranked(shape, figures, weights, targets, RANKED)
    rows = []
    for index in range(generations):
        row = {"generation": index + 1, "restart": int(restart_of[index])}
        row.update({key: float(figures[key][index]) for key in ROW[2:-2]})
        row.update({"score": float(scores[index]), "redraws": int(redraws[index])})
        rows.append(row)

    # highest Rp and highest Q under each cap
    picks = {label: {"max_rp": None, "max_q": None} for label in labels}
    for slot, label in enumerate(labels):
        for row, name in ((0, "max_rp"), (1, "max_q")):
            if cap_best[row, slot] > -np.inf:
                pick = _pick(model.evaluate(shape, *cap_spirals[row, slot], stack,
                                            srf_temperature=bounds["srf_temperature_c"]), ())
                pick["implied_ma"] = implied_current_ma(pick["rp_ohm"], targets)
                picks[label][name] = pick

    settings = {
        "shape":           shape,
        "goal":            goal,
        "weights":         dict(weights),
        "generations":     generations,
        "seed":            seed,
        "restarts":        restarts,
        "restart_generations": lengths,
        "parents":         PARENTS,
        "children":        CHILDREN,
        "draws":           DRAWS,
        "children_scored": PARENTS * CHILDREN * generations,
        "redraws":         int(redraws.sum()),
        "parent_redraws":  parent_redraws,
        "frequency_mhz":   float(targets["frequency_mhz"]),
        "srf_min_mhz":     bounds["srf_min_mhz"],
        "srf_temperature_c": bounds["srf_temperature_c"],
        "l_min_nh":        bounds["l_min_nh"] if window else None,
        "l_max_nh":        bounds["l_max_nh"] if window else None,
        "l_window":        window,
        "space":           {key: space[key] for key in (*RANGES, "n_step")},
        "caps_um":         [float(cap) for cap in caps],
        "goal_cap_um":     bounds["cap_um"],
    }
    return {"settings": settings, "best": ranked[0], "ranked": ranked, "caps": picks, "generations": rows}


def _joined(parts):
    return {key: np.concatenate([part[key] for part in parts]) if isinstance(value, np.ndarray) else value
            for key, value in parts[0].items()}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

def write(result, folder):
    """generations.csv, then best.json, each renamed into place whole.

    best.json goes last because make takes it for the whole set, so an
    interrupted write leaves it old and the search runs again.
    """
    from fouvo import files

    folder = files.folder(folder)
    best = folder / "best.json"
    table = folder / "generations.csv"
    try:
        summary = json.dumps({key: value for key, value in result.items() if key != "generations"}, indent=2,
                             allow_nan=False) + "\n"
    except ValueError:
        raise FouvoError(f"{best}: the result holds NaN or Infinity, which JSON cannot hold") from None
    lines = [",".join(ROW)]
    for row in result["generations"]:
        lines.append(",".join(str(row[key]) if isinstance(row[key], int) else f"{row[key]:.8g}" for key in ROW))
    files.write_text(table, "\n".join(lines) + "\n")
    files.write_text(best, summary)
    return best, table
