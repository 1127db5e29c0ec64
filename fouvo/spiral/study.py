# -----------------------------------------------------------------------------
# study.py   Max-Rp against max-Q study and dense-grid optimum
# -----------------------------------------------------------------------------

import math

import numpy as np

from fouvo import FouvoError, files
from fouvo.spiral import search

SHAPES = ("square", "octagon")
CHUNK  = 400_000
CLOUD  = 6_000

# Searches of each shape besides the capped picks: name, goal and whether the L window holds
FREE_RUNS = (
    ("vco",          "vco",    True),
    ("max_rp",       "max_rp", True),
    ("equal",        "equal",  True),
)

KEPT = ("d_um", "w_um", "s_um", "n", "l_nh", "rs_ohm", "q", "rp_ohm", "srf_mhz")


# -----------------------------------------------------------------------------
# Dense grid
# -----------------------------------------------------------------------------

def grid_axes(shape, targets):
    """Grid axes over the search space, at the study's grid steps."""
    space = targets["space"][shape]
    steps = targets.get("study", {})
    for key in ("grid_d_um", "grid_w_um"):
        value = steps.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise FouvoError(f"targets: study.{key} = {value!r} is not a positive grid step")
    axis = lambda low, high, step: np.round(low + step * np.arange(int(math.floor((high - low) / step + 1e-9)) + 1), 6)
    return (axis(*space["d_um"], steps["grid_d_um"]), axis(*space["w_um"], steps["grid_w_um"]),
            axis(*space["turns"], space["n_step"]))


def dense_grid(shape, stack, targets, seed=1):
    """Every buildable grid point with SRF at the floor or above, the L window
    marked, and the grid's optimum under each cap."""
    d_axis, w_axis, n_axis = grid_axes(shape, targets)
    bounds = search.limits(shape, targets, "max_rp", window=False)
    windowed = search.limits(shape, targets, "max_rp")
    total = d_axis.size * w_axis.size * n_axis.size
    parts = []

    for start in range(0, total, CHUNK):
        index = np.arange(start, min(start + CHUNK, total))
        d = d_axis[index // (w_axis.size * n_axis.size)]
        w = w_axis[(index // n_axis.size) % w_axis.size]
        n = n_axis[index % n_axis.size]
        figures, _, rejected = search.judge(shape, d, w, n, stack, bounds)
        kept = ~rejected
        parts.append({key: figures[key][kept] for key in KEPT})

    points = {key: np.concatenate([part[key] for part in parts]) for key in KEPT}
    if not points["d_um"].size:
        raise FouvoError(f"no {shape} spiral of the dense grid meets the bounds")
    inside = (points["l_nh"] >= windowed["l_min_nh"]) & (points["l_nh"] <= windowed["l_max_nh"])
    if not inside.any():
        raise FouvoError(f"no {shape} spiral of the dense grid lies in the L window")

    # optimum under each cap, inside the window
    caps = {}
    for cap in targets["caps"]["diameters_um"]:
        under = inside & (points["d_um"] <= cap)
        caps[str(float(cap))] = {name: _point(points, np.where(under, points[key], -np.inf))
                                 if under.any() else None for name, key in (("max_rp", "rp_ohm"), ("max_q", "q"))}

    # the paper's equal weights, normalised over the whole grid
    weights, _ = search.goal_weights("equal")
    equal = {}
    for label, mask in (("equal", inside), ("equal_paper", np.ones_like(inside))):
        chosen = {key: points[key][mask] for key in KEPT}
        scores = search.score(chosen, weights)
        pick = _point(chosen, scores)
        pick["implied_ma"] = search.implied_current_ma(pick["rp_ohm"], targets)
        equal[label] = pick

    rng = np.random.default_rng(seed)
    sample = np.flatnonzero(inside)
    if sample.size > CLOUD:
        sample = np.sort(rng.choice(sample, CLOUD, replace=False))
    return {
        "points":   int(total),
        "buildable_srf": int(points["d_um"].size),
        "in_window": int(inside.sum()),
        "axes": {"d_um": [float(d_axis[0]), float(d_axis[-1]), d_axis.size],
                 "w_um": [float(w_axis[0]), float(w_axis[-1]), w_axis.size],
                 "n": [float(n_axis[0]), float(n_axis[-1]), n_axis.size]},
        "caps":  caps,
        "equal": equal,
        "cloud": {key: points[key][sample] for key in KEPT},
    }


def _point(points, values):
    where = int(np.argmax(values))
    return {key: float(points[key][where]) for key in KEPT}


# -----------------------------------------------------------------------------
# Picks
# -----------------------------------------------------------------------------

def compare(runs, grid, targets):
    """Max-Rp and max-Q picks at each cap, their implied current and their
    distance from the grid's optimum."""
    rows = []
    for cap in targets["caps"]["diameters_um"]:
        label = str(float(cap))
        rp_pick = runs[f"max_rp@{cap:g}"]["caps"][label]["max_rp"]
        q_pick = runs[f"max_q@{cap:g}"]["caps"][label]["max_q"]
        if rp_pick is None or q_pick is None:
            raise FouvoError(f"the search scored no spiral under the {label} um cap")
        truth = grid["caps"][label]
        if truth["max_rp"] is None or truth["max_q"] is None:
            raise FouvoError(f"no grid spiral lies under the {label} um cap")
        rows.append({
            "cap_um":          float(cap),
            "max_rp":          {key: rp_pick[key] for key in KEPT} | {"implied_ma": rp_pick["implied_ma"]},
            "max_q":           {key: q_pick[key] for key in KEPT} | {"implied_ma": q_pick["implied_ma"]},
            "lower_q":         rp_pick["q"] < q_pick["q"],
            "higher_rp":       rp_pick["rp_ohm"] > q_pick["rp_ohm"],
            "grid_max_rp":     truth["max_rp"],
            "grid_max_q":      truth["max_q"],
            "rp_of_grid_pct":  100 * rp_pick["rp_ohm"] / truth["max_rp"]["rp_ohm"],
            "q_of_grid_pct":   100 * q_pick["q"] / truth["max_q"]["q"],
        })
    return rows


def _summary(result):
    best = result["best"]
    return {
        "settings": result["settings"],
        "best":     {key: best[key] for key in KEPT} | {"implied_ma": best["implied_ma"], "score": best["score"]},
        "caps":     result["caps"],
        "winners":  {key: [row[key] for row in result["generations"]] for key in ("d_um", "l_nh", "q", "rp_ohm",
                                                                                   "srf_mhz")},
    }


def plan(targets):
    """(name, goal, window, cap) of every search that one shape needs."""
    runs = []
    for cap in targets["caps"]["diameters_um"]:
        runs.append((f"max_rp@{cap:g}", "rp_at_cap", True, float(cap)))
        runs.append((f"max_q@{cap:g}", "q_at_cap", True, float(cap)))
    runs.extend((name, goal, window, None) for name, goal, window in FREE_RUNS)
    return runs


def run_shape(shape, stack, targets, *, generations=2000, seed=1, progress=None):
    """Searches and dense grid of one shape, and the comparison of their picks."""
    say = progress or (lambda line: None)
    runs = {}
    for name, goal, window, cap in plan(targets):
        say(f"study: {shape} {name}, {generations} generations")
        runs[name] = search.search(shape, stack, targets, goal=goal, generations=generations, seed=seed,
                                   window=window, cap_um=cap)
    say(f"study: {shape} dense grid")
    grid = dense_grid(shape, stack, targets, seed)
    return {
        "runs":  {name: _summary(result) for name, result in runs.items()},
        "grid":  grid,
        "picks": compare(runs, grid, targets),
        "children_scored": sum(result["settings"]["children_scored"] for result in runs.values()),
    }


def run(stack, targets, *, shapes=SHAPES, generations=2000, seed=1, progress=None):
    study = {"generations": generations, "seed": seed, "shapes": {}}
    for shape in shapes:
        study["shapes"][shape] = run_shape(shape, stack, targets, generations=generations, seed=seed,
                                           progress=progress)
    return study


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    return value


def write(study, folder):
    path = files.folder(folder) / "study.json"
    return files.write_json(path, _plain(study), indent=1)


def table(study):
    """Plain-text table of the picks, one line a shape and cap."""
    lines = [f"{'shape':<8} {'cap':>5} {'pick':<7} {'d':>7} {'w':>6} {'n':>6} {'L nH':>7} {'Q':>6} {'Rp ohm':>7} "
             f"{'SRF':>6} {'mA':>6} {'of grid':>8}"]
    for shape, part in study["shapes"].items():
        for row in part["picks"]:
            for name, share in (("max_rp", row["rp_of_grid_pct"]), ("max_q", row["q_of_grid_pct"])):
                pick = row[name]
                lines.append(f"{shape:<8} {row['cap_um']:>5.0f} {name:<7} {pick['d_um']:>7.2f} {pick['w_um']:>6.2f} "
                             f"{pick['n']:>6.2f} {pick['l_nh']:>7.2f} {pick['q']:>6.3f} {pick['rp_ohm']:>7.1f} "
                             f"{pick['srf_mhz']:>6.0f} {pick['implied_ma']:>6.3f} {share:>7.2f}%")
    return "\n".join(lines)
