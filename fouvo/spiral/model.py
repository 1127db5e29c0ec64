# -----------------------------------------------------------------------------
# model.py   Lumped spiral model, vectorised over geometries
# -----------------------------------------------------------------------------

import numpy as np

from fouvo.spiral import geometry
from fouvo.spiral.geometry import TAN8

MU0 = 4e-7 * np.pi
EPSILON0 = 8.8541878128e-12
TNOM = 27.0
F0 = 433e6

FIGURES = ("d_in_um", "fill", "length_um", "l_nh", "rdc_ohm", "rs_ohm", "cox_ff", "ccross_ff",
           "cturn_ff", "cacross_ff", "q", "rp_ohm", "srf_mhz")


# -----------------------------------------------------------------------------
# Inductance
# -----------------------------------------------------------------------------

def mohan_inductance(shape, d, d_in, n):
    """Current-sheet inductance in H, diameters in um."""
    c1, c2, c3, c4 = geometry.MOHAN[shape]
    d_in = np.clip(d_in, 1e-6, None)
    average = (d + d_in) / 2 * 1e-6
    fill = np.clip((d - d_in) / (d + d_in), 1e-9, 1.0)
    return MU0 * n**2 * average * c1 / 2 * (np.log(c2 / fill) + c3 * fill + c4 * fill**2), fill


# -----------------------------------------------------------------------------
# Resistance
# -----------------------------------------------------------------------------

def skin_factor(metal, frequency):
    """R_ac / R_dc of a strip, after Yue and Wong: t / (delta (1 - exp(-t / delta)))."""
    thickness = metal["thickness_um"] * 1e-6
    resistivity = metal["sheet_ohm"] * thickness
    depth = np.sqrt(resistivity / (np.pi * frequency * MU0))
    return (thickness / depth) / (1 - np.exp(-thickness / depth))


def eddy_factor(metal, w, s, frequency):
    """Eddy-current rise 1 + (omega / omega_crit)^2 / 10, from Lee's book."""
    omega_crit = 3.1 / MU0 * (w + s) * 1e-6 / (w * 1e-6) ** 2 * metal["sheet_ohm"]
    return 1 + 0.1 * (2 * np.pi * frequency / omega_crit) ** 2


# -----------------------------------------------------------------------------
# Capacitance to the shield
# -----------------------------------------------------------------------------

def plate_and_fringe(width, thickness, height):
    """Capacitance per length over epsilon of a line above a plane, after Sakurai
    and Tamaru: 1.15 w/h + 2.80 (t/h)^0.222.

    The turns of one spiral are taken as a single band of width
    n w + (n - 1) s, because the gaps are far narrower than the height.
    """
    return 1.15 * width / height + 2.80 * (thickness / height) ** 0.222


# -----------------------------------------------------------------------------
# Turn-to-turn and crossover weights
# -----------------------------------------------------------------------------

def _power_sums(m):
    """Sums of k^j over k = 0 .. m for j = 0 .. 5; all zero where m < 0."""
    m = np.maximum(m, -1.0)
    p1 = m * (m + 1) / 2
    return (
        m + 1,
        p1,
        m * (m + 1) * (2 * m + 1) / 6,
        p1**2,
        m * (m + 1) * (2 * m + 1) * (3 * m**2 + 3 * m - 1) / 30,
        m**2 * (m + 1) ** 2 * (2 * m**2 + 2 * m - 1) / 12,
    )


def _polynomial_sum(coefficients, sums):
    return sum(coefficient * power for coefficient, power in zip(coefficients, sums))


def _square(c0, c1, c2):
    return c0 * c0, 2 * c0 * c1, c1 * c1 + 2 * c0 * c2, 2 * c1 * c2, c2 * c2


def _octagon_weights(d, w, s, n, side_cap, cross_cap):
    """Turn-to-turn and crossover capacitance across LA-LB, each gap weighted by
    the square of its share of the port voltage.

    From LA the winding runs down the rings on alternate sides (path A) and
    back out on the other sides (path B), so neighbouring rings sit near
    opposite ends of the winding. Ring k has diameter A - B k, so every
    position along the winding is a polynomial in k and the sums over the
    gaps are taken in closed form.
    """
    turns = np.rint(n)
    pitch = w + s
    a, b = d - w, 2 * pitch
    total = 2 * (turns * a - b * turns * (turns - 1) / 2)
    total = np.where(total > 0, total, 1.0)
    sums = _power_sums(turns - 2)

    # facing sidewalls of rings k and k+1, k = 0 .. n-2
    q0, q1, q2 = 2 * a - b / 2 - total, 2 * a - b, -b
    square = _square(q0, q1, q2)
    g0, g1 = a - pitch, -b
    facing = [g0 * square[0]] + [g0 * square[j] + g1 * square[j - 1] for j in range(1, 5)] + [g1 * square[4]]
    turn = 2 * side_cap * 4 * TAN8 * 1e-6 * _polynomial_sum(facing, sums) / total**2

    # crossover from the end of ring k on path A to ring k+1 on path B
    u0, u1, u2 = total - 3 * a + b, 2 * b - 2 * a, b
    cross = cross_cap * _polynomial_sum(_square(u0, u1, u2), sums) / total**2
    return turn, cross


def _cubic(g0, g1, h0, h1):
    """Coefficients of (g0 + g1 k)(h0 + h1 k)^2."""
    return g0 * h0 * h0, 2 * g0 * h0 * h1 + g1 * h0 * h0, g0 * h1 * h1 + 2 * g1 * h0 * h1, g1 * h1 * h1


def _square_weights(d, w, s, n, side_cap, cross_cap):
    """Square spiral: segment j faces segment j+4, one turn further along.

    Segment j runs a - p floor((j-1)/2) for j >= 1, so any four neighbours
    add up to 4a - 2pj and the sums split into even and odd j in closed form.
    Spirals that end in a part segment take the segment-by-segment sum.
    """
    a, pitch = d - w, w + s
    segments = np.rint(4 * n)
    whole = np.abs(4 * n - segments) < 1e-9
    total = segments * a - pitch * _pair_floor_sum(segments - 2)
    total = np.where(total > 0, total, 1.0)

    # j = 0, then even j = 2i + 2 and odd j = 2i + 1 for i = 0, 1, ...
    first = np.where(segments >= 5, (a - pitch) * (4 * a - pitch) ** 2, 0.0)
    even = _polynomial_sum(_cubic(a - 2 * pitch, -pitch, 4 * a - 4 * pitch, -4 * pitch),
                           _power_sums(np.floor((segments - 5) / 2) - 1))
    odd = _polynomial_sum(_cubic(a - 2 * pitch, -pitch, 4 * a - 2 * pitch, -4 * pitch),
                          _power_sums(np.floor((segments - 6) / 2)))
    turn = side_cap * 1e-6 * (first + even + odd) / total**2

    # one crossing of the underpass under each turn, at mid-turn
    crossed = np.ceil(n - 1e-9)
    cross = cross_cap * _polynomial_sum(_square(1 - 0.5 / n, -1 / n, 0.0)[:3], _power_sums(crossed - 1))

    if not np.all(whole):
        part = ~whole
        turn, cross = np.array(turn, dtype=float), np.array(cross, dtype=float)
        turn[part], cross[part] = _square_weights_by_segment(d[part], w[part], s[part], n[part],
                                                             side_cap[part], cross_cap[part])
    return turn, cross


def _pair_floor_sum(m):
    """Sum of floor(i/2) over i = 0 .. m."""
    m = np.maximum(m, 0.0)
    return np.floor(m / 2) * np.ceil(m / 2)


def _square_weights_by_segment(d, w, s, n, side_cap, cross_cap):
    """Segment-by-segment sums of the square spiral, for any turn count."""
    q_max = int(np.ceil(np.max(4 * np.asarray(n), initial=4))) + 5
    segments = geometry.square_segments(d, w, s, n, q_max)
    total = segments.sum(axis=-1, keepdims=True)
    total = np.where(total > 0, total, 1.0)
    start = (np.cumsum(segments, axis=-1) - segments) / total
    share = (start[..., 4:] - start[..., :-4]) ** 2
    facing = segments[..., 4:]
    turn = (side_cap[..., None] * facing * 1e-6 * share).sum(axis=-1)

    # one crossing of the underpass under each turn, at mid-turn
    k = np.arange(int(np.ceil(np.max(n, initial=1))))
    n_col = np.asarray(n, dtype=float)[..., None]
    crossed = k < n_col
    swing = (1 - (k + 0.5) / n_col) ** 2
    cross = np.where(crossed, cross_cap[..., None] * swing, 0.0).sum(axis=-1)
    return turn, cross


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def evaluate(shape, d, w, n, stack, s=None, frequency=F0, temperature=TNOM, srf_temperature=None):
    """Lumped figures of spirals of outer diameter d, width w and n turns (um).

    SRF is taken with Rs at srf_temperature (default: temperature).
    """
    geometry.check_shape(shape)
    d, w, n = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (d, w, n)))
    rules = stack["rules"]
    s = geometry.spacing(w, rules) if s is None else np.broadcast_to(np.asarray(s, dtype=float), d.shape)
    top2, top1 = stack["metals"]["TopMetal2"], stack["metals"]["TopMetal1"]
    heights = stack["heights"]

    d_in = geometry.inner_diameter(d, w, s, n)
    inductance, fill = mohan_inductance(shape, d, d_in, n)

    # metal lengths
    if shape == "octagon":
        length = geometry.octagon_length(d, w, s, n)
        jumpers = np.maximum(np.rint(n) - 1, 0)
        jumper_length = geometry.crossover_jumper_length(w, s)
    else:
        length = geometry.square_length(d, w, s, n)
        jumpers = np.ones_like(n)
        jumper_length = geometry.underpass_length(d, w, s, n)
    length = np.maximum(length, 0.0)

    # series resistance
    vias = np.maximum(geometry.via_count(w, rules), 1) ** 2
    via_array = stack["topvia2"]["ohm"] / vias
    rdc_top = top2["sheet_ohm"] * length / w
    rdc_jumper = top1["sheet_ohm"] * jumper_length / w
    rdc = rdc_top + jumpers * (rdc_jumper + 2 * via_array)
    rs = (rdc_top * skin_factor(top2, frequency) * eddy_factor(top2, w, s, frequency)
          + jumpers * (rdc_jumper * skin_factor(top1, frequency) + 2 * via_array))
    warm = 1 + stack["wiring_tc1"] * (temperature - TNOM)
    srf_temperature = temperature if srf_temperature is None else srf_temperature
    rs_srf = rs * (1 + stack["wiring_tc1"] * (srf_temperature - TNOM))
    rdc, rs = rdc * warm, rs * warm

    # capacitance
    band, perimeter = geometry.winding_band(shape, d, w, s, n)
    cox = EPSILON0 * heights["tm2_to_m1_er"] * plate_and_fringe(band, top2["thickness_um"], heights["tm2_to_m1_um"]) \
        * perimeter * 1e-6
    side_cap = EPSILON0 * heights["tm2_side_er"] * top2["thickness_um"] / s
    cross_cap = EPSILON0 * heights["tm2_to_tm1_er"] * (w * 1e-6) ** 2 / (heights["tm2_to_tm1_um"] * 1e-6)
    weights = _octagon_weights if shape == "octagon" else _square_weights
    cturn, ccross = weights(d, w, s, n, np.broadcast_to(side_cap, d.shape), np.broadcast_to(cross_cap, d.shape))
    cox, cturn, ccross = (np.maximum(value, 0.0) for value in (cox, cturn, ccross))
    cacross = cturn + ccross

    # tank figures at the frequency
    omega = 2 * np.pi * frequency
    q = omega * inductance / rs
    rp = rs * (q**2 + 1)
    # The plate capacitance sits at the ports here, as in the sign-off view, so
    # this SRF lies below the pi model's. The series resistance pulls the zero
    # of Im(Z) down by the factor sqrt(1 - 1/Q^2), with Q taken at the SRF.
    capacitance = cacross + cox / 4
    srf = np.sqrt(np.maximum(1 / (inductance * capacitance) - (rs_srf / inductance) ** 2, 0.0)) / (2 * np.pi)

    return {
        "shape": shape, "d_um": d, "w_um": w, "s_um": s, "n": n,
        "d_in_um": d_in, "fill": fill, "length_um": length,
        "l_nh": inductance * 1e9, "rdc_ohm": rdc, "rs_ohm": rs,
        "cox_ff": cox * 1e15, "ccross_ff": ccross * 1e15, "cturn_ff": cturn * 1e15, "cacross_ff": cacross * 1e15,
        "q": q, "rp_ohm": rp, "srf_mhz": srf / 1e6,
        "frequency_mhz": frequency / 1e6, "temperature_c": temperature, "srf_temperature_c": srf_temperature,
    }


# -----------------------------------------------------------------------------
# Buildability
# -----------------------------------------------------------------------------

def violations(shape, d, w, n, stack, s=None):
    """{rule: True where broken} for spirals that cannot be drawn."""
    geometry.check_shape(shape)
    d, w, n = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (d, w, n)))
    rules = stack["rules"]
    needed = geometry.spacing(w, rules)
    s = needed if s is None else np.broadcast_to(np.asarray(s, dtype=float), d.shape)
    d_in = geometry.inner_diameter(d, w, s, n)
    step = 2 * rules["grid"]
    off_grid = lambda value: np.abs(value / step - np.rint(value / step)) > 1e-6
    if shape == "octagon":
        turns = (np.abs(n - np.rint(n)) > 1e-9) | (n < 1)
        inner = d_in < geometry.min_inner_diameter(w, s)
    else:
        turns = (np.abs(4 * n - np.rint(4 * n)) > 1e-9) | (n < 1)
        inner = d_in < 2 * w
    return {
        "TM2.a width": w < rules["TM2_a"] - 1e-9,
        "TM2.b spacing": s < rules["TM2_b"] - 1e-9,
        "TM2.bR wide-line spacing": (w > rules["TM2_bR_w"]) & (s < rules["TM2_bR"] - 1e-9),
        "TM1.a jumper width": w < rules["TM1_a"] - 1e-9,
        "TV2 via landing": geometry.via_count(w, rules) < 1,
        "inner diameter": inner,
        "turn count": turns,
        "grid": off_grid(d) | off_grid(w) | off_grid(s),
    }


def broken(shape, d, w, n, stack, s=None):
    """Names of the rules that one spiral breaks."""
    return [name for name, hit in violations(shape, d, w, n, stack, s).items() if bool(np.any(hit))]


def scalar(figures):
    """One spiral's figures as plain floats, for JSON."""
    return {key: (float(value) if isinstance(value, np.ndarray) or isinstance(value, np.floating) else value)
            for key, value in figures.items()}
