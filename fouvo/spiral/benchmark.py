# -----------------------------------------------------------------------------
# benchmark.py   Vectorised against per-child scoring of the search
# -----------------------------------------------------------------------------

import time

import numpy as np

from fouvo import FouvoError
from fouvo.spiral import model, search


def _children(shape, stack, targets, generations, seed):
    """d, w and n of every child scored in a short search."""
    kept = []
    search.search(shape, stack, targets, generations=generations, seed=seed,
                  observe=lambda generation, children: kept.append(
                      tuple(np.array(children[key]) for key in ("d_um", "w_um", "n"))))
    return kept


def _vectorised(shape, stack, bounds, weights, generation):
    figures, _, rejected = search.judge(shape, *generation, stack, bounds)
    order, _ = search.rank(figures, weights)
    return figures, rejected, order


def _per_child(shape, stack, bounds, weights, generation):
    """The same judging and ranking, one child at a time in plain Python."""
    rows, refused = [], []
    for d, w, n in zip(*generation):
        figures = model.evaluate(shape, float(d), float(w), float(n), stack,
                                 srf_temperature=bounds["srf_temperature_c"])
        breaks = model.broken(shape, float(d), float(w), float(n), stack)
        row = {key: float(figures[key]) for key in ("d_um", "l_nh", "q", "rp_ohm", "srf_mhz")}
        missed = (row["srf_mhz"] < bounds["srf_min_mhz"] or not bounds["l_min_nh"] <= row["l_nh"] <= bounds["l_max_nh"]
                  or not bounds["d_um"][0] <= row["d_um"] <= bounds["d_um"][1])
        rows.append(row)
        refused.append(bool(breaks) or missed)

    tops = {key: max(row[key] for row in rows) for key in weights}
    total = sum(abs(weight) for weight in weights.values())
    scores = [sum(weight * row[key] / (tops[key] if tops[key] > 0 else 1.0) for key, weight in weights.items()) / total
              for row in rows]
    order = sorted(range(len(rows)), key=lambda index: -scores[index])
    return rows, refused, order


def run(shape, stack, targets, *, generations=20, loop_generations=2, seed=1, repeats=3):
    """Children per second of both scorers over the same children, and the
    search's own time a generation."""
    if loop_generations > generations:
        raise FouvoError("the per-child loop cannot score more generations than were drawn")
    goal = targets["goal"]
    weights, _ = search.goal_weights(goal)
    bounds = search.limits(shape, targets, goal)
    kept = _children(shape, stack, targets, generations, seed)

    # vectorised, best of a few passes
    vector_time = np.inf
    for _ in range(repeats):
        start = time.perf_counter()
        for generation in kept:
            _vectorised(shape, stack, bounds, weights, generation)
        vector_time = min(vector_time, time.perf_counter() - start)
    vector_children = sum(generation[0].size for generation in kept)

    # per-child loop over the first generations
    start = time.perf_counter()
    for generation in kept[:loop_generations]:
        rows, refused, order = _per_child(shape, stack, bounds, weights, generation)
    loop_time = time.perf_counter() - start
    loop_children = sum(generation[0].size for generation in kept[:loop_generations])

    # both scorers agree on the last generation looped
    figures, rejected, vector_order = _vectorised(shape, stack, bounds, weights, kept[loop_generations - 1])
    if list(vector_order[:search.PARENTS]) != order[:search.PARENTS] or list(rejected) != refused:
        raise FouvoError("the per-child loop and the vectorised step disagree on the same children")

    # whole search, drawing and bookkeeping included
    start = time.perf_counter()
    search.search(shape, stack, targets, generations=generations, seed=seed)
    search_time = time.perf_counter() - start

    vector_rate = vector_children / vector_time
    loop_rate = loop_children / loop_time
    return {
        "shape":               shape,
        "generations":         generations,
        "vector_children":     vector_children,
        "vector_per_s":        vector_rate,
        "loop_children":       loop_children,
        "loop_per_s":          loop_rate,
        "ratio":               vector_rate / loop_rate,
        "search_ms_per_generation": 1e3 * search_time / generations,
        "search_100k_s":       100_000 * search_time / generations,
    }
