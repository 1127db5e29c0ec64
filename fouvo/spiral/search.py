# -----------------------------------------------------------------------------
# search.py   Guided random search over spiral geometries
# -----------------------------------------------------------------------------

import json
import math
import tomllib
from pathlib import Path

import numpy as np

from fouvo import FouvoError
from fouvo.spiral import geometry, model

PARENTS  = 10
CHILDREN = 180
DRAWS    = 200
SHRINK_EVERY = 10
RANKED   = 20

# -----------------------------------------------------------------------------
# Goals
# -----------------------------------------------------------------------------

SCORED = ("rp_ohm", "q", "srf_mhz", "d_um")

# At a fixed cap the d weight only pulls a pick below the cap, so the study's
# picks at each cap score their own figure alone (rp_at_cap, q_at_cap).
GOALS = {
    #             rp_ohm  q     srf_mhz  d_um    capped
    "max_rp":    ((1.0,   0.0,  0.0,    -1.0),  False),
    "max_q":     ((0.0,   1.0,  0.0,    -1.0),  False),
    "max_q_cap": ((0.0,   1.0,  0.0,    -1.0),  True),
    "equal":     ((1.0,   1.0,  1.0,    -1.0),  False),
    "rp_at_cap": ((1.0,   0.0,  0.0,     0.0),  True),
    "q_at_cap":  ((0.0,   1.0,  0.0,     0.0),  True),
}

ROW = ("generation", "d_um", "w_um", "n", "l_nh", "rs_ohm", "q", "rp_ohm", "srf_mhz", "score", "redraws")


def goal_weights(goal):
    """{figure: weight} of a named goal, and whether the goal caps d."""
    if goal not in GOALS:
        raise FouvoError(f"unknown goal {goal!r}; goals are {', '.join(GOALS)}")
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
    if not isinstance(_lookup(targets, ("goal",), where), str):
        raise FouvoError(f"{where}: goal must be a goal name")
    n_steps = _lookup(targets, ("steps", "n_steps"), where)
    if isinstance(n_steps, bool) or not isinstance(n_steps, int) or n_steps < 0:
        raise FouvoError(f"{where}: steps.n_steps = {n_steps!r} is not a whole number of turn steps")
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
    return targets


def load_targets(path):
    path = Path(path)
    if not path.is_file():
        raise FouvoError(f"targets file {path} is missing")
    try:
        targets = tomllib.loads(path.read_text())
    except (ValueError, OSError) as error:
        raise FouvoError(f"{path}: cannot read the targets ({error})") from None
    return check_targets(targets, str(path))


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
    _, capped = goal_weights(goal)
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
# Draws
# -----------------------------------------------------------------------------

def _place(d, w, n, space, snap):
    """Snap to the drawing grid and the turn step, then clip into the space."""
    step = space["n_step"]
    d = np.clip(np.round(np.rint(d / snap) * snap, 9), *space["d_um"])
    w = np.clip(np.round(np.rint(w / snap) * snap, 9), *space["w_um"])
    n = np.clip(np.rint(n / step) * step, *space["turns"])
    return d, w, n


def scatter(size, rng, space, steps):
    """Spirals drawn evenly over the whole space."""
    n_step = space["n_step"]
    lowest = math.ceil(space["turns"][0] / n_step - 1e-9)
    highest = math.floor(space["turns"][1] / n_step + 1e-9)
    d = rng.uniform(*space["d_um"], size)
    w = rng.uniform(*space["w_um"], size)
    n = rng.integers(lowest, highest + 1, size) * n_step
    return _place(d, w, n, space, steps["snap_um"])


def shrink(rejected):
    """Step scale of a child after so many rejected draws: halved every SHRINK_EVERY."""
    return 0.5 ** (np.asarray(rejected) // SHRINK_EVERY)


def perturb(parents, origin, rng, space, steps, rejected=0):
    """Children of parents[origin], one small random step away.

    A child whose draws keep being rejected sits at a corner of the limits,
    so its step shrinks with every SHRINK_EVERY rejections and the turn step
    is kept only with the same chance. Far enough down, the draw snaps back
    onto its parent, which is always acceptable.
    """
    scale = np.broadcast_to(shrink(rejected), origin.shape)
    sigma_d = steps["d_share"] * (space["d_um"][1] - space["d_um"][0]) * scale
    sigma_w = steps["w_share"] * (space["w_um"][1] - space["w_um"][0]) * scale
    reach = steps["n_steps"]
    d = parents["d_um"][origin] + rng.normal(0.0, 1.0, origin.size) * sigma_d
    w = parents["w_um"][origin] + rng.normal(0.0, 1.0, origin.size) * sigma_w
    turn = rng.integers(-reach, reach + 1, origin.size) * (rng.random(origin.size) < scale)
    n = parents["n"][origin] + turn * space["n_step"]
    return _place(d, w, n, space, steps["snap_um"])


def _accept(propose, count, shape, stack, bounds, what, copies=2):
    """Draw count spirals, DRAWS draws each at most, and keep the first
    acceptable draw of each.

    Each round draws several candidates for every slot still open, as many
    as the last round's acceptance asks for, so that a generation takes a
    few vectorised calls. Candidates behind a slot's first acceptable one are
    dropped and not counted as draws. Returns the figures of the
    kept draws, the number of rejected draws and the candidates a slot that
    the next call should start with.
    """
    pending = np.arange(count)
    rejected_draws = np.zeros(count, dtype=np.int64)
    drawn, names, tallies = None, None, None

    while pending.size:
        slots = np.repeat(pending, copies)
        place = np.tile(np.arange(copies), pending.size)
        number = rejected_draws[slots] + place
        d, w, n = propose(slots, number)
        figures, missed, rejected = judge(shape, d, w, n, stack, bounds)
        if drawn is None:
            names = list(missed)
            tallies = np.zeros((count, len(names)), dtype=np.int64)
            drawn = {key: np.empty(count) for key, value in figures.items() if isinstance(value, np.ndarray)}

        # first acceptable candidate of each slot, within its draw bound
        refused = (rejected | (number >= DRAWS)).reshape(pending.size, copies)
        found = ~refused.all(axis=1)
        first = np.where(found, np.argmax(~refused, axis=1), copies)
        counted = (place.reshape(pending.size, copies) < first[:, None]) & (number.reshape(pending.size, copies) < DRAWS)
        hits = np.stack([missed[name] for name in names], axis=1).reshape(pending.size, copies, len(names))
        tallies[pending] += (hits & counted[..., None]).sum(axis=1)
        rejected_draws[pending] += counted.sum(axis=1)

        taken = (np.arange(pending.size) * copies + first)[found]
        for key in drawn:
            drawn[key][pending[found]] = figures[key][taken]

        accepted = found.sum() / max(int(counted.sum() + found.sum()), 1)
        pending = pending[~found]
        if pending.size and np.all(rejected_draws[pending] >= DRAWS):
            break
        pending = pending[rejected_draws[pending] < DRAWS]
        copies = int(np.clip(np.ceil(2.0 / max(accepted, 1e-3)), 2, 64))

    stuck = np.flatnonzero(rejected_draws >= DRAWS)
    if stuck.size:
        hits = tallies[stuck].sum(axis=0)
        worst = int(np.argmax(hits))
        raise FouvoError(f"{what}: {stuck.size} of {count} spirals found nothing acceptable in {DRAWS} draws each; "
                         f"{names[worst]} rejected {hits[worst]} of {stuck.size * DRAWS} draws")
    share = count / (count + int(rejected_draws.sum()))
    start = int(np.clip(np.ceil(1.5 / share), 1, 64))
    return {key: drawn.get(key, value) for key, value in figures.items()}, int(rejected_draws.sum()), start


def _pick(figures, index):
    return model.scalar({key: value[index] if isinstance(value, np.ndarray) else value
                         for key, value in figures.items()})


def _marks(generations):
    return {(generations * tenth + 9) // 10: tenth * 10 for tenth in range(1, 11)}


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def search(shape, stack, targets, *, goal=None, generations=2000, seed=1, progress=None, window=True, cap_um=None,
           observe=None):
    """Guided random search; observe(generation, children) sees every scored generation."""
    check_targets(targets)
    goal = targets["goal"] if goal is None else goal
    weights, _ = goal_weights(goal)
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
    steps = targets["steps"]
    rng = np.random.default_rng(seed)

    # generation 0
    parents, parent_redraws, _ = _accept(lambda slots, number: scatter(slots.size, rng, space, steps), PARENTS,
                                      shape, stack, bounds, "generation 0 parents")

    # best list, cap picks and rows
    leaders = []
    caps = np.array(targets["caps"]["diameters_um"], dtype=float)
    labels = [str(float(cap)) for cap in caps]
    cap_rp = np.full(caps.size, -np.inf)
    cap_q = np.full(caps.size, -np.inf)
    picks = {label: {"max_rp": None, "max_q": None} for label in labels}
    rows = []
    redraws = 0
    marks = _marks(generations)
    family = np.arange(PARENTS * CHILDREN) // CHILDREN
    copies = 2

    for generation in range(1, generations + 1):
        children, count, copies = _accept(lambda slots, number: perturb(parents, family[slots], rng, space, steps,
                                                                        number),
                                          PARENTS * CHILDREN, shape, stack, bounds,
                                          f"generation {generation} children", copies)
        redraws += count
        if observe is not None:
            observe(generation, children)

        order, scores = rank(children, weights)
        top = order[0]
        parents = {key: children[key][order[:PARENTS]] for key in ("d_um", "w_um", "n")}
        leaders.append(_pick(children, top))

        # highest Rp and highest Q under each cap
        inside = children["d_um"][None, :] <= caps[:, None]
        for figure, record, name in ((children["rp_ohm"], cap_rp, "max_rp"), (children["q"], cap_q, "max_q")):
            masked = np.where(inside, figure[None, :], -np.inf)
            where = np.argmax(masked, axis=1)
            values = masked[np.arange(caps.size), where]
            for slot in np.flatnonzero(values > record):
                record[slot] = values[slot]
                picks[labels[slot]][name] = _pick(children, where[slot])

        row = {"generation": generation}
        row.update({key: float(children[key][top]) for key in ROW[1:-2]})
        row.update({"score": float(scores[top]), "redraws": count})
        rows.append(row)

        if progress is not None and generation in marks:
            progress(f"search: {marks[generation]} % ({generation} of {generations} generations), "
                     f"best Rp {row['rp_ohm']:.0f} ohm, redraws {redraws}")

    # rank the best list over itself
    listed = {key: np.array([leader[key] for leader in leaders]) for key in SCORED}
    order, scores = rank(listed, weights)
    ranked, seen = [], set()
    for index in order:
        leader = leaders[index]
        spiral = (leader["d_um"], leader["w_um"], leader["n"])
        if spiral in seen:
            continue
        seen.add(spiral)
        ranked.append(dict(leader, score=float(scores[index]), implied_ma=implied_current_ma(leader["rp_ohm"], targets)))
        if len(ranked) == RANKED:
            break

    for cap in picks.values():
        for name, pick in cap.items():
            if pick is not None:
                pick["implied_ma"] = implied_current_ma(pick["rp_ohm"], targets)

    settings = {
        "shape":           shape,
        "goal":            goal,
        "weights":         dict(weights),
        "generations":     generations,
        "seed":            seed,
        "parents":         PARENTS,
        "children":        CHILDREN,
        "draws":           DRAWS,
        "children_scored": PARENTS * CHILDREN * generations,
        "redraws":         redraws,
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
