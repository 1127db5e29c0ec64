# -----------------------------------------------------------------------------
# geometry.py   Spiral outlines, lengths and rule limits
# -----------------------------------------------------------------------------

import numpy as np

from fouvo import FouvoError

SHAPES = ("octagon", "square")

TAN8 = np.tan(np.pi / 8)
SQRT2 = np.sqrt(2.0)

# Current-sheet coefficients c1..c4 (Mohan et al., Table I of the current-sheet
# expression). The octagon stands for the drawn symmetric spiral.
MOHAN = {
    "square":  (1.27, 2.07, 0.18, 0.13),
    "octagon": (1.07, 2.29, 0.00, 0.19),
}


def check_shape(shape):
    if shape not in SHAPES:
        raise FouvoError(f"unknown shape {shape!r}; shapes are {', '.join(SHAPES)}")


# -----------------------------------------------------------------------------
# Rule-derived sizes
# -----------------------------------------------------------------------------

def spacing(w, rules):
    """Turn spacing for a width: TM2.b, or TM2.bR for lines wider than TM2.bR_w."""
    w = np.asarray(w, dtype=float)
    return np.where(w > rules["TM2_bR_w"], rules["TM2_bR"], rules["TM2_b"])


def via_count(w, rules):
    """TopVia2 across one strip of width w, inside both enclosures."""
    enclosure = max(rules["TV2_c"], rules["TV2_d"])
    size, space = rules["TV2_a"], rules["TV2_b"]
    return np.floor((np.asarray(w, dtype=float) - 2 * enclosure + space) / (size + space) + 1e-9)


def crossover_reach(w, s):
    """Half-length of the crossover window that each crossover needs.

    The ring ends that carry the TopMetal1 jumper start at x_c = w + 1.5 s from
    the axis and hold a square via landing of side w beyond it.
    """
    return w + 1.5 * s + w


def min_inner_diameter(w, s):
    """Inner diameter at which the innermost flat side just holds a crossover."""
    return 2 * crossover_reach(w, s) / TAN8


# -----------------------------------------------------------------------------
# Outline and length
# -----------------------------------------------------------------------------

def inner_diameter(d, w, s, n):
    """Inner diameter; across flats for the octagon, as the kit's deck reads d."""
    return d - 2 * n * w - 2 * (n - 1) * s


def octagon_rings(d, w, s, n_max):
    """Centre-line diameter across flats of ring k, k = 0 .. n_max-1 from outside."""
    k = np.arange(n_max)
    pitch = np.asarray(w + s)[..., None]
    return np.asarray(d - w)[..., None] - 2 * k * pitch


def octagon_length(d, w, s, n):
    """Centre-line length of n rings, 8 tan(pi/8) times each ring's diameter."""
    return 8 * TAN8 * n * (d - w - (n - 1) * (w + s))


def square_segments(d, w, s, n, q_max):
    """Centre-line length of each straight segment of a square spiral.

    Segments 0, 1 and 2 run the whole outer side a = d - w, and from there
    every second segment is one pitch shorter. A part turn ends in a part
    segment; lengths past the last segment are zero.
    """
    a = np.asarray(d - w, dtype=float)[..., None]
    pitch = np.asarray(w + s, dtype=float)[..., None]
    j = np.arange(q_max)
    full = a - pitch * np.maximum(np.floor((j - 1) / 2), 0)
    quarters = np.asarray(4 * n, dtype=float)[..., None]
    share = np.clip(quarters - j, 0.0, 1.0)
    return np.maximum(full, 0.0) * share


def square_length(d, w, s, n):
    """Centre-line length of a square spiral; closed form in whole quarter turns."""
    d, w, s, n = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (d, w, s, n)))
    segments = np.rint(4 * n)
    pairs = np.maximum(segments - 2, 0.0)
    length = segments * (d - w) - (w + s) * np.floor(pairs / 2) * np.ceil(pairs / 2)
    part = np.abs(4 * n - segments) >= 1e-9
    if np.any(part):
        length = np.array(length, dtype=float)
        quarters = int(np.ceil(np.max(4 * n[part]))) + 1
        length[part] = square_segments(d[part], w[part], s[part], n[part], quarters).sum(axis=-1)
    return length


def winding_band(shape, d, w, s, n):
    """Width of the band that the turns fill, and its centre-line perimeter."""
    band = n * w + (n - 1) * s
    middle = d - band
    sides = 8 * TAN8 if shape == "octagon" else 4.0
    return band, sides * middle


def crossover_jumper_length(w, s):
    """Centre-line length of one TopMetal1 crossover jumper of the octagon."""
    pitch = w + s
    return 2 * (crossover_reach(w, s) - pitch / 2) + SQRT2 * pitch


def underpass_length(d, w, s, n):
    """TopMetal1 underpass of the square spiral, inner end to beyond the outer turn."""
    return n * (w + s) + 2 * w
