# -----------------------------------------------------------------------------
# benchmark.py   Compiled, numpy and per-child scoring of the search
# -----------------------------------------------------------------------------

import time

import numpy as np

from fouvo import FouvoError
from fouvo.spiral import kernel, model, search


def _children(shape, stack, targets, generations, seed):
    """d, w and n of every child scored in a short search."""
    kept = []
    search.search(shape, stack, targets, generations=generations, seed=seed,
                  observe=lambda generation, children: kept.append(
                      tuple(np.array(children[key]) for key in ("d_um", "w_um", "n"))))
    return kept


def _numpy(shape, stack, bounds, weights, generation):
    figures, _, rejected = search.judge(shape, *generation, stack, bounds)
    order, _ = search.rank(figures, weights)
    return figures, rejected, order


def _compiled(shape, parameters, generation):
    top = np.empty(search.PARENTS, dtype=np.int64)
    table, codes, _ = kernel.score(kernel.SHAPE_CODES[shape], *generation, parameters, top)
    return table, codes != 0, top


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


def _best_of(repeats, scorer, kept):
    best = np.inf
    for _ in range(repeats):
        start = time.perf_counter()
        for generation in kept:
            scorer(generation)
        best = min(best, time.perf_counter() - start)
    return best


def run(shape, stack, targets, *, generations=20, loop_generations=2, seed=1, repeats=3, search_generations=100_000):
    """Children per second of the three scorers over the same children, and
    the time of a whole search of search_generations generations."""
    if loop_generations > generations:
        raise FouvoError("the per-child loop cannot score more generations than were drawn")
    goal = targets["goal"]
    weights, _ = search.goal_weights(goal, targets)
    bounds = search.limits(shape, targets, goal)
    parameters = kernel.parameters(shape, stack, bounds, targets["space"][shape], targets["steps"], weights)

    # first call, which compiles the kernel or loads it from the cache
    stats = kernel.generations.stats
    misses, hits = stats.cache_misses.copy(), stats.cache_hits.copy()
    start = time.perf_counter()
    search.search(shape, stack, targets, generations=1, seed=seed)
    first_call = time.perf_counter() - start
    kernel_from = "compiled" if stats.cache_misses != misses else "cache" if stats.cache_hits != hits else "memory"
    kept = _children(shape, stack, targets, generations, seed)
    _compiled(shape, parameters, kept[0])

    # compiled and numpy steps, best of a few passes
    compiled_time = _best_of(repeats, lambda generation: _compiled(shape, parameters, generation), kept)
    numpy_time = _best_of(repeats, lambda generation: _numpy(shape, stack, bounds, weights, generation), kept)
    children = sum(generation[0].size for generation in kept)

    # per-child loop over the first generations
    start = time.perf_counter()
    for generation in kept[:loop_generations]:
        rows, refused, order = _per_child(shape, stack, bounds, weights, generation)
    loop_time = time.perf_counter() - start
    loop_children = sum(generation[0].size for generation in kept[:loop_generations])

    # all three agree on the last generation looped
    last = kept[loop_generations - 1]
    figures, rejected, numpy_order = _numpy(shape, stack, bounds, weights, last)
    table, compiled_rejected, compiled_order = _compiled(shape, parameters, last)
    parents = order[:search.PARENTS]
    if list(numpy_order[:search.PARENTS]) != parents or list(rejected) != refused:
        raise FouvoError("the per-child loop and the numpy step disagree on the same children")
    if list(compiled_order) != parents or list(compiled_rejected) != refused:
        raise FouvoError("the per-child loop and the compiled step disagree on the same children")
    for row, key in ((kernel.L, "l_nh"), (kernel.Q, "q"), (kernel.RP, "rp_ohm"), (kernel.SRF, "srf_mhz")):
        if not np.allclose(table[row], figures[key], rtol=1e-12, atol=0.0):
            raise FouvoError(f"the compiled step's {key} differs from the lumped model's")

    # whole search, drawing and bookkeeping included
    start = time.perf_counter()
    search.search(shape, stack, targets, generations=search_generations, seed=seed)
    search_time = time.perf_counter() - start

    return {
        "shape":               shape,
        "generations":         generations,
        "children":            children,
        "compiled_per_s":      children / compiled_time,
        "numpy_per_s":         children / numpy_time,
        "loop_children":       loop_children,
        "loop_per_s":          loop_children / loop_time,
        "ratio":               (children / compiled_time) / (loop_children / loop_time),
        "first_call_s":        first_call,
        "kernel_from":         kernel_from,
        "search_generations":  search_generations,
        "search_s":            search_time,
        "search_ms_per_generation": 1e3 * search_time / search_generations,
    }
