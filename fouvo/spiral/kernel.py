# -----------------------------------------------------------------------------
# kernel.py   Compiled draws, model and ranking of the search
# -----------------------------------------------------------------------------

import math

import numpy as np
from numba import njit
from numba.np.random.distributions import random_standard_normal
from numba.np.random.generator_core import next_double

from fouvo.spiral import geometry, model

# Compiled code is cached in __pycache__ beside this file, which git ignores.
# Numba writes each cache file under a temporary name and renames it, so two
# searches started at once (make -j2 study) do not corrupt it.
JIT = {"cache": True, "error_model": "numpy"}

# The model and the draws are inlined into the generation loop and take the
# parameters as a tuple and the Generator's bit generator, never an array or
# the Generator itself. Each array or Generator passed to a call costs an
# atomic reference count, which took a third of the run time. The draws call
# random_standard_normal and next_double, the functions behind numba's own
# Generator.normal and Generator.random, so they are the Generator's draws.
STEP = dict(JIT, inline="always")

OCTAGON, SQUARE = 0, 1
SHAPE_CODES = {"octagon": OCTAGON, "square": SQUARE}

PARENTS  = 10
CHILDREN = 180
DRAWS    = 200
SHRINK_EVERY = 10

# Rules and constraints, one bit each, in the order of search.judge
RULES = ("TM2.a width", "TM2.b spacing", "TM2.bR wide-line spacing", "TM1.a jumper width", "TV2 via landing",
         "inner diameter", "turn count", "grid")
CONSTRAINTS = len(RULES) + 6

# Rows of a figure table: a spiral and its scored figures
D, W, N, L, RS, Q, RP, SRF = range(8)
FIGURES = 8

# Slots of the parameter tuple
(C1, C2, C3, C4, SIDES, SHEET2, SHEET1, SKIN2, SKIN1, VIA_OHM, WARM, SRF_WARM, FREQUENCY,
 ER_M1, H_M1, FRINGE, ER_SIDE, THICK2, ER_TM1, H_TM1,
 BR_W, BR, B, TM2_A, TM1_A, TV2_SIZE, TV2_SPACE, TV2_ENCLOSURE, GRID_STEP,
 SRF_MIN, L_MIN, L_MAX, D_MIN, D_MAX, CAP,
 SPACE_D0, SPACE_D1, SPACE_W0, SPACE_W1, SPACE_N0, SPACE_N1, TURN_LOWEST, TURN_HIGHEST, N_STEP,
 SIGMA_D, SIGMA_W, REACH, SNAP,
 WEIGHT_RP, WEIGHT_Q, WEIGHT_SRF, WEIGHT_D, WEIGHT_SUM) = range(53)
SLOTS = 53


def parameters(shape, stack, bounds, space, steps, weights):
    """Parameter tuple of one search: model constants of the stack, bounds,
    draw space, steps and goal weights."""
    rules, heights = stack["rules"], stack["heights"]
    top2, top1 = stack["metals"]["TopMetal2"], stack["metals"]["TopMetal1"]
    p = np.zeros(SLOTS)
    p[C1:C4 + 1] = geometry.MOHAN[shape]
    p[SIDES] = 8 * geometry.TAN8 if shape == "octagon" else 4.0

    # resistance
    p[SHEET2], p[SHEET1] = top2["sheet_ohm"], top1["sheet_ohm"]
    p[SKIN2], p[SKIN1] = model.skin_factor(top2, model.F0), model.skin_factor(top1, model.F0)
    p[VIA_OHM] = stack["topvia2"]["ohm"]
    p[WARM] = 1 + stack["wiring_tc1"] * (model.TNOM - model.TNOM)
    p[SRF_WARM] = 1 + stack["wiring_tc1"] * (bounds["srf_temperature_c"] - model.TNOM)
    p[FREQUENCY] = model.F0

    # capacitance
    p[ER_M1], p[H_M1] = heights["tm2_to_m1_er"], heights["tm2_to_m1_um"]
    p[FRINGE] = 2.80 * (top2["thickness_um"] / heights["tm2_to_m1_um"]) ** 0.222
    p[ER_SIDE], p[THICK2] = heights["tm2_side_er"], top2["thickness_um"]
    p[ER_TM1], p[H_TM1] = heights["tm2_to_tm1_er"], heights["tm2_to_tm1_um"]

    # rules
    p[BR_W], p[BR], p[B] = rules["TM2_bR_w"], rules["TM2_bR"], rules["TM2_b"]
    p[TM2_A], p[TM1_A] = rules["TM2_a"], rules["TM1_a"]
    p[TV2_SIZE], p[TV2_SPACE] = rules["TV2_a"], rules["TV2_b"]
    p[TV2_ENCLOSURE] = max(rules["TV2_c"], rules["TV2_d"])
    p[GRID_STEP] = 2 * rules["grid"]

    # bounds
    p[SRF_MIN], p[L_MIN], p[L_MAX] = bounds["srf_min_mhz"], bounds["l_min_nh"], bounds["l_max_nh"]
    p[D_MIN], p[D_MAX] = bounds["d_um"]
    p[CAP] = math.inf if bounds["cap_um"] is None else bounds["cap_um"]

    # draws
    n_step = space["n_step"]
    p[SPACE_D0], p[SPACE_D1] = space["d_um"]
    p[SPACE_W0], p[SPACE_W1] = space["w_um"]
    p[SPACE_N0], p[SPACE_N1] = space["turns"]
    p[TURN_LOWEST] = math.ceil(space["turns"][0] / n_step - 1e-9)
    p[TURN_HIGHEST] = math.floor(space["turns"][1] / n_step + 1e-9)
    p[N_STEP] = n_step
    p[SIGMA_D] = steps["d_share"] * (space["d_um"][1] - space["d_um"][0])
    p[SIGMA_W] = steps["w_share"] * (space["w_um"][1] - space["w_um"][0])
    p[REACH], p[SNAP] = steps["n_steps"], steps["snap_um"]

    # goal
    p[WEIGHT_RP:WEIGHT_D + 1] = [weights.get(key, 0.0) for key in ("rp_ohm", "q", "srf_mhz", "d_um")]
    p[WEIGHT_SUM] = sum(abs(weight) for weight in weights.values())
    return tuple(float(value) for value in p)


def names(bounds):
    """Constraint of each bit, as search.judge names them."""
    low, high = bounds["d_um"]
    listed = [f"{name} rule" for name in RULES] + [
        "model figures not finite",
        f"SRF below {bounds['srf_min_mhz']:g} MHz",
        f"L below {bounds['l_min_nh']:.4g} nH",
        f"L above {bounds['l_max_nh']:.4g} nH",
        f"d outside {low:g} to {high:g} um",
    ]
    if bounds["cap_um"] is not None:
        listed.append(f"d above the {bounds['cap_um']:g} um cap")
    return listed


# -----------------------------------------------------------------------------
# Model of one spiral
# -----------------------------------------------------------------------------

@njit(**STEP)
def _power_sums(m):
    m = max(m, -1.0)
    p1 = m * (m + 1) / 2
    return (m + 1, p1, m * (m + 1) * (2 * m + 1) / 6, p1 * p1,
            m * (m + 1) * (2 * m + 1) * (3 * m * m + 3 * m - 1) / 30,
            m * m * (m + 1) * (m + 1) * (2 * m * m + 2 * m - 1) / 12)


@njit(**STEP)
def _octagon_weights(d, w, s, n, side_cap, cross_cap):
    turns = np.rint(n)
    pitch = w + s
    a, b = d - w, 2 * pitch
    total = 2 * (turns * a - b * turns * (turns - 1) / 2)
    if not total > 0:
        total = 1.0
    k0, k1, k2, k3, k4, k5 = _power_sums(turns - 2)

    # facing sidewalls of rings k and k+1
    q0, q1, q2 = 2 * a - b / 2 - total, 2 * a - b, -b
    s0, s1, s2, s3, s4 = q0 * q0, 2 * q0 * q1, q1 * q1 + 2 * q0 * q2, 2 * q1 * q2, q2 * q2
    g0, g1 = a - pitch, -b
    facing = (g0 * s0 * k0 + (g0 * s1 + g1 * s0) * k1 + (g0 * s2 + g1 * s1) * k2 + (g0 * s3 + g1 * s2) * k3
              + (g0 * s4 + g1 * s3) * k4 + g1 * s4 * k5)
    turn = 2 * side_cap * 4 * geometry.TAN8 * 1e-6 * facing / total**2

    # crossover from ring k to ring k+1
    u0, u1, u2 = total - 3 * a + b, 2 * b - 2 * a, b
    cross = cross_cap * (u0 * u0 * k0 + 2 * u0 * u1 * k1 + (u1 * u1 + 2 * u0 * u2) * k2 + 2 * u1 * u2 * k3
                         + u2 * u2 * k4) / total**2
    return turn, cross


@njit(**STEP)
def _square_segment(a, pitch, n, j):
    full = a - pitch * max(np.floor((j - 1) / 2), 0.0)
    return max(full, 0.0) * min(max(4 * n - j, 0.0), 1.0)


@njit(**STEP)
def _square_length(d, w, s, n):
    segments = np.rint(4 * n)
    if abs(4 * n - segments) < 1e-9:
        pairs = max(segments - 2, 0.0)
        return segments * (d - w) - (w + s) * np.floor(pairs / 2) * np.ceil(pairs / 2)
    length = 0.0
    for j in range(int(np.ceil(4 * n)) + 1):
        length += _square_segment(d - w, w + s, n, j)
    return length


@njit(**STEP)
def _square_weights(d, w, s, n, side_cap, cross_cap):
    a, pitch = d - w, w + s
    segments = np.rint(4 * n)
    if abs(4 * n - segments) >= 1e-9:
        return _square_weights_by_segment(a, pitch, n, side_cap, cross_cap)
    m = max(segments - 2, 0.0)
    total = segments * a - pitch * (np.floor(m / 2) * np.ceil(m / 2))
    if not total > 0:
        total = 1.0

    # j = 0, then even and odd j
    first = (a - pitch) * (4 * a - pitch) ** 2 if segments >= 5 else 0.0
    even = _cubic_sum(a - 2 * pitch, -pitch, 4 * a - 4 * pitch, -4 * pitch, np.floor((segments - 5) / 2) - 1)
    odd = _cubic_sum(a - 2 * pitch, -pitch, 4 * a - 2 * pitch, -4 * pitch, np.floor((segments - 6) / 2))
    turn = side_cap * 1e-6 * (first + even + odd) / total**2

    # one underpass crossing a turn, at mid-turn
    k0, k1, k2, _, _, _ = _power_sums(np.ceil(n - 1e-9) - 1)
    c0, c1 = 1 - 0.5 / n, -1 / n
    cross = cross_cap * (c0 * c0 * k0 + 2 * c0 * c1 * k1 + (c1 * c1 + 2 * c0 * 0.0) * k2)
    return turn, cross


@njit(**STEP)
def _cubic_sum(g0, g1, h0, h1, m):
    k0, k1, k2, k3, _, _ = _power_sums(m)
    return (g0 * h0 * h0 * k0 + (2 * g0 * h0 * h1 + g1 * h0 * h0) * k1 + (g0 * h1 * h1 + 2 * g1 * h0 * h1) * k2
            + g1 * h1 * h1 * k3)


@njit(**JIT)
def _square_weights_by_segment(a, pitch, n, side_cap, cross_cap):
    count = int(np.ceil(max(4 * n, 4.0))) + 5
    segments = np.empty(count)
    for j in range(count):
        segments[j] = _square_segment(a, pitch, n, j)
    total = segments.sum()
    if not total > 0:
        total = 1.0
    turn = 0.0
    start = 0.0
    starts = np.empty(count)
    for j in range(count):
        starts[j] = start / total
        start += segments[j]
    for j in range(count - 4):
        turn += side_cap * segments[j + 4] * 1e-6 * (starts[j + 4] - starts[j]) ** 2

    # one underpass crossing a turn, at mid-turn
    cross = 0.0
    for k in range(int(np.ceil(max(n, 1.0)))):
        if k < n:
            cross += cross_cap * (1 - (k + 0.5) / n) ** 2
    return turn, cross


@njit(**STEP)
def evaluate(shape, d, w, n, p):
    """L (nH), Rs (ohm), Q, Rp (ohm) and SRF (MHz) of one spiral, as model.evaluate gives them."""
    s = p[BR] if w > p[BR_W] else p[B]
    d_in = d - 2 * n * w - 2 * (n - 1) * s

    # inductance
    inner = max(d_in, 1e-6)
    average = (d + inner) / 2 * 1e-6
    fill = min(max((d - inner) / (d + inner), 1e-9), 1.0)
    inductance = model.MU0 * n**2 * average * p[C1] / 2 * (np.log(p[C2] / fill) + p[C3] * fill + p[C4] * fill**2)

    # metal lengths
    if shape == OCTAGON:
        length = 8 * geometry.TAN8 * n * (d - w - (n - 1) * (w + s))
        jumpers = max(np.rint(n) - 1, 0.0)
        pitch = w + s
        jumper_length = 2 * ((w + 1.5 * s + w) - pitch / 2) + geometry.SQRT2 * pitch
    else:
        length = _square_length(d, w, s, n)
        jumpers = 1.0
        jumper_length = n * (w + s) + 2 * w
    length = max(length, 0.0)

    # series resistance
    vias = max(np.floor((w - 2 * p[TV2_ENCLOSURE] + p[TV2_SPACE]) / (p[TV2_SIZE] + p[TV2_SPACE]) + 1e-9), 1.0) ** 2
    via_array = p[VIA_OHM] / vias
    rdc_top = p[SHEET2] * length / w
    rdc_jumper = p[SHEET1] * jumper_length / w
    omega_crit = 3.1 / model.MU0 * (w + s) * 1e-6 / (w * 1e-6) ** 2 * p[SHEET2]
    eddy = 1 + 0.1 * (2 * np.pi * p[FREQUENCY] / omega_crit) ** 2
    rs = rdc_top * p[SKIN2] * eddy + jumpers * (rdc_jumper * p[SKIN1] + 2 * via_array)
    rs_srf = rs * p[SRF_WARM]
    rs = rs * p[WARM]

    # capacitance
    band = n * w + (n - 1) * s
    perimeter = p[SIDES] * (d - band)
    cox = model.EPSILON0 * p[ER_M1] * (1.15 * band / p[H_M1] + p[FRINGE]) * perimeter * 1e-6
    side_cap = model.EPSILON0 * p[ER_SIDE] * p[THICK2] / s
    cross_cap = model.EPSILON0 * p[ER_TM1] * (w * 1e-6) ** 2 / (p[H_TM1] * 1e-6)
    if shape == OCTAGON:
        cturn, ccross = _octagon_weights(d, w, s, n, side_cap, cross_cap)
    else:
        cturn, ccross = _square_weights(d, w, s, n, side_cap, cross_cap)
    cox, cturn, ccross = max(cox, 0.0), max(cturn, 0.0), max(ccross, 0.0)

    # tank figures
    omega = 2 * np.pi * p[FREQUENCY]
    q = omega * inductance / rs
    rp = rs * (q**2 + 1)
    capacitance = cturn + ccross + cox / 4
    srf = np.sqrt(max(1 / (inductance * capacitance) - (rs_srf / inductance) ** 2, 0.0)) / (2 * np.pi)
    return inductance * 1e9, rs, q, rp, srf / 1e6


@njit(**STEP)
def _off_grid(value, step):
    return abs(value / step - np.rint(value / step)) > 1e-6


@njit(**STEP)
def rejections(shape, d, w, n, inductance, q, rp, srf, p):
    """Bit mask of the rules and constraints that one spiral misses."""
    s = p[BR] if w > p[BR_W] else p[B]
    d_in = d - 2 * n * w - 2 * (n - 1) * s
    if shape == OCTAGON:
        turns = abs(n - np.rint(n)) > 1e-9 or n < 1
        inner = d_in < 2 * (w + 1.5 * s + w) / geometry.TAN8
    else:
        turns = abs(4 * n - np.rint(4 * n)) > 1e-9 or n < 1
        inner = d_in < 2 * w
    vias = np.floor((w - 2 * p[TV2_ENCLOSURE] + p[TV2_SPACE]) / (p[TV2_SIZE] + p[TV2_SPACE]) + 1e-9)
    step = p[GRID_STEP]
    finite = np.isfinite(inductance) and np.isfinite(q) and np.isfinite(rp) and np.isfinite(srf)
    missed = (
        w < p[TM2_A] - 1e-9,
        s < p[B] - 1e-9,
        w > p[BR_W] and s < p[BR] - 1e-9,
        w < p[TM1_A] - 1e-9,
        vias < 1,
        inner,
        turns,
        _off_grid(d, step) or _off_grid(w, step) or _off_grid(s, step),
        not finite,
        srf < p[SRF_MIN],
        inductance < p[L_MIN],
        inductance > p[L_MAX],
        d < p[D_MIN] or d > p[D_MAX],
        d > p[CAP],
    )
    code = 0
    for bit in range(CONSTRAINTS):
        if missed[bit]:
            code |= 1 << bit
    return code


# -----------------------------------------------------------------------------
# Draws
# -----------------------------------------------------------------------------

@njit(**STEP)
def _snap(value, snap, low, high):
    value = np.rint(np.rint(value / snap) * snap * 1e9) / 1e9
    return min(max(value, low), high)


@njit(**STEP)
def _place(d, w, n, p):
    """Snap to the drawing grid and the turn step, then clip into the space."""
    step = p[N_STEP]
    n = min(max(np.rint(n / step) * step, p[SPACE_N0]), p[SPACE_N1])
    return _snap(d, p[SNAP], p[SPACE_D0], p[SPACE_D1]), _snap(w, p[SNAP], p[SPACE_W0], p[SPACE_W1]), n


@njit(**STEP)
def _whole(bits, low, high):
    """A whole number from low to high, each equally likely. Scaled from one
    uniform draw, because Generator.integers is several times slower here."""
    return low + np.floor(next_double(bits) * (high - low + 1))


@njit(**STEP)
def scatter(bits, p):
    """One spiral drawn evenly over the whole space."""
    d = p[SPACE_D0] + (p[SPACE_D1] - p[SPACE_D0]) * next_double(bits)
    w = p[SPACE_W0] + (p[SPACE_W1] - p[SPACE_W0]) * next_double(bits)
    n = _whole(bits, p[TURN_LOWEST], p[TURN_HIGHEST]) * p[N_STEP]
    return _place(d, w, n, p)


@njit(**STEP)
def perturb(d, w, n, rejected, bits, p):
    """A child one small random step from its parent.

    A child whose draws keep being rejected sits at a corner of the limits,
    so its step halves with every SHRINK_EVERY rejections and the turn step
    is kept only with the same chance. Far enough down, the draw snaps back
    onto its parent, which is always acceptable.
    """
    scale = 0.5 ** (rejected // SHRINK_EVERY)
    d = d + random_standard_normal(bits) * (p[SIGMA_D] * scale)
    w = w + random_standard_normal(bits) * (p[SIGMA_W] * scale)
    turn = _whole(bits, -p[REACH], p[REACH]) * (next_double(bits) < scale)
    return _place(d, w, n + turn * p[N_STEP], p)


@njit(**STEP)
def _draw(shape, origin, d, w, n, number, bits, p):
    """One draw, from the parent d, w, n or over the whole space when origin
    is negative, its figures and the bit mask of what it misses."""
    if origin < 0:
        d, w, n = scatter(bits, p)
    else:
        d, w, n = perturb(d, w, n, number, bits, p)
    inductance, rs, q, rp, srf = evaluate(shape, d, w, n, p)
    return d, w, n, inductance, rs, q, rp, srf, rejections(shape, d, w, n, inductance, q, rp, srf, p)


@njit(**JIT)
def _tally(codes, count, tally):
    for number in range(count):
        for bit in range(CONSTRAINTS):
            if codes[number] >> bit & 1:
                tally[bit] += 1


# -----------------------------------------------------------------------------
# Ranking
# -----------------------------------------------------------------------------

@njit(**JIT)
def rank(table, count, p, scores, top):
    """Scores of the first count spirals of the table, each figure over its
    largest value among them, and the indices of the top len(top) from the
    highest score down, ties in their given order, as search.rank orders them."""
    weights = (p[WEIGHT_RP], p[WEIGHT_Q], p[WEIGHT_SRF], p[WEIGHT_D])
    rows = (RP, Q, SRF, D)
    largest = np.full(4, -np.inf)
    for i in range(count):
        for k in range(4):
            largest[k] = max(largest[k], table[rows[k], i])
    for k in range(4):
        if not largest[k] > 0:
            largest[k] = 1.0

    kept = 0
    for i in range(count):
        total = 0.0
        for k in range(4):
            if weights[k] != 0:
                total = total + weights[k] * table[rows[k], i] / largest[k]
        score = total / p[WEIGHT_SUM]
        scores[i] = score

        # insert behind every kept score at least as high
        if kept < top.size or score > scores[top[kept - 1]]:
            place = min(kept, top.size - 1)
            while place > 0 and scores[top[place - 1]] < score:
                top[place] = top[place - 1]
                place -= 1
            top[place] = i
            kept = min(kept + 1, top.size)


@njit(**JIT)
def score(shape, d, w, n, p, top):
    """Figures, rejection masks, scores and top indices of given spirals."""
    count = d.size
    table = np.empty((FIGURES, count))
    codes = np.empty(count, dtype=np.int64)
    for i in range(count):
        inductance, rs, q, rp, srf = evaluate(shape, d[i], w[i], n[i], p)
        table[D, i], table[W, i], table[N, i] = d[i], w[i], n[i]
        table[L, i], table[RS, i], table[Q, i], table[RP, i], table[SRF, i] = inductance, rs, q, rp, srf
        codes[i] = rejections(shape, d[i], w[i], n[i], inductance, q, rp, srf, p)
    scores = np.empty(count)
    rank(table, count, p, scores, top)
    return table, codes, scores


# -----------------------------------------------------------------------------
# Generations
# -----------------------------------------------------------------------------

@njit(**JIT)
def first(shape, rng, p, parents, tally):
    """Parents of generation 0, drawn over the whole space.

    The parents share one bound of PARENTS * DRAWS rejected draws, because
    draws over the whole space are independent and a lone slot under a tight
    cap can miss DRAWS draws in a row by chance. Returns the rejected draws
    and the count of parents that were not found.
    """
    bits = rng.bit_generator
    codes = np.empty(PARENTS * DRAWS, dtype=np.int64)
    found, rejected = 0, 0
    while found < PARENTS and rejected < PARENTS * DRAWS:
        d, w, n, inductance, rs, q, rp, srf, code = _draw(shape, -1, 0.0, 0.0, 0.0, 0, bits, p)
        if code == 0:
            parents[D, found], parents[W, found], parents[N, found] = d, w, n
            parents[L, found], parents[RS, found], parents[Q, found], parents[RP, found], parents[SRF, found] = \
                inductance, rs, q, rp, srf
            found += 1
        else:
            codes[rejected] = code
            rejected += 1
    if found < PARENTS:
        _tally(codes, rejected, tally)
    return rejected, PARENTS - found


@njit(**JIT)
def generations(shape, rng, p, caps, parents, children, start, stop, leaders, scores, redraws, cap_best, cap_spirals,
                tally):
    """Generations start to stop - 1 of one restart.

    parents holds the ranked parents and is updated in place, children the
    last generation's children. leaders, scores and redraws get each
    generation's best child, its score and the rejected draws; cap_best and
    cap_spirals the highest Rp (row 0) and Q (row 1) under each cap and their
    spirals. Returns -1 and 0, or the generation whose children found nothing
    acceptable and their count, with tally holding the misses of those children.
    """
    bits = rng.bit_generator
    count = PARENTS * CHILDREN
    ranks = np.empty(count)
    top = np.empty(PARENTS, dtype=np.int64)
    codes = np.empty(DRAWS, dtype=np.int64)
    best = np.empty((2, caps.size))
    where = np.empty((2, caps.size), dtype=np.int64)
    for generation in range(start, stop):

        # children, each drawn until acceptable
        stuck = 0
        rejected = 0
        for slot in range(count):
            origin = slot // CHILDREN
            for number in range(DRAWS + 1):
                if number == DRAWS:
                    _tally(codes, DRAWS, tally)
                    stuck += 1
                    break
                d, w, n, inductance, rs, q, rp, srf, code = _draw(shape, origin, parents[D, origin],
                                                                  parents[W, origin], parents[N, origin], number,
                                                                  bits, p)
                if code == 0:
                    children[D, slot], children[W, slot], children[N, slot] = d, w, n
                    children[L, slot], children[RS, slot], children[Q, slot] = inductance, rs, q
                    children[RP, slot], children[SRF, slot] = rp, srf
                    break
                codes[number] = code
            rejected += number
        if stuck:
            return generation, stuck
        redraws[generation] = rejected

        # best list and next parents
        rank(children, count, p, ranks, top)
        for row in range(FIGURES):
            leaders[row, generation] = children[row, top[0]]
        scores[generation] = ranks[top[0]]
        for k in range(PARENTS):
            for row in range(3):
                parents[row, k] = children[row, top[k]]

        # highest Rp and highest Q under each cap
        best[:] = -np.inf
        where[:] = -1
        for i in range(count):
            for c in range(caps.size):
                if children[D, i] <= caps[c]:
                    for pick in range(2):
                        value = children[RP if pick == 0 else Q, i]
                        if value > best[pick, c]:
                            best[pick, c], where[pick, c] = value, i
        for c in range(caps.size):
            for pick in range(2):
                if where[pick, c] >= 0 and best[pick, c] > cap_best[pick, c]:
                    cap_best[pick, c] = best[pick, c]
                    for k in range(3):
                        cap_spirals[pick, c, k] = children[k, where[pick, c]]
    return -1, 0
