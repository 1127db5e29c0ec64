# -----------------------------------------------------------------------------
# field.py   Two-dimensional field solve of turns over the shield
# -----------------------------------------------------------------------------

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg

from fouvo import FouvoError

EPSILON0 = 8.8541878128e-12


def permittivity(stack, heights):
    """Relative permittivity at heights above the Metal1 shield's top (um)."""
    base = stack["metals"]["Metal1"]["top_um"]
    er = np.ones_like(heights)
    for layer in stack["dielectrics"]:
        inside = (heights + base >= layer["bottom_um"]) & (heights + base < layer["top_um"])
        er = np.where(inside, layer["er"], er)
    return er


def line_capacitance(stack, turns, width, space, step=0.25, margin=40.0, air=40.0):
    """Capacitance per length (F/m) of a row of TopMetal2 lines, all at one
    potential, to the Metal1 shield taken as a solid plane.

    Finite differences on a square grid, potential fixed on the lines and the
    plane, no flux through the far sides and top. Sizes are rounded to the
    grid, which moves the 9.73 um height by 0.02 um at a step of 0.25 um.
    """
    if turns < 1 or width <= 0 or space < 0:
        raise FouvoError(f"no row of {turns} lines of width {width} um and space {space} um")
    top2 = stack["metals"]["TopMetal2"]
    base = stack["metals"]["Metal1"]["top_um"]
    bottom, top = top2["bottom_um"] - base, top2["top_um"] - base
    # sizes fall on the nearest grid line
    bottom, top = round(bottom / step) * step, round(top / step) * step
    width, space = round(width / step) * step, round(space / step) * step

    band = turns * width + (turns - 1) * space
    columns = int(round((band + 2 * margin) / step)) + 1
    rows = int(round((top + air) / step)) + 1
    x = np.arange(columns) * step - margin
    y = np.arange(rows) * step

    # conductors and fixed nodes
    fixed = np.zeros((columns, rows), bool)
    potential = np.zeros((columns, rows))
    in_height = (y >= bottom - 1e-9) & (y <= top + 1e-9)
    for turn in range(turns):
        left = turn * (width + space)
        in_width = (x >= left - 1e-9) & (x <= left + width + 1e-9)
        fixed[np.ix_(in_width, in_height)] = True
    potential[fixed] = 1.0
    fixed[:, 0] = True

    # permittivity on the links between nodes
    cell_er = permittivity(stack, (np.arange(rows - 1) + 0.5) * step)
    across = np.broadcast_to(np.concatenate([[cell_er[0]], (cell_er[:-1] + cell_er[1:]) / 2, [cell_er[-1]]]),
                             (columns - 1, rows))
    upward = np.broadcast_to(cell_er, (columns, rows - 1))

    free = ~fixed
    index = -np.ones((columns, rows), int)
    index[free] = np.arange(free.sum())
    diagonal = np.zeros((columns, rows))
    source = np.zeros((columns, rows))
    entries = []
    links = [(across, 1, 0), (upward, 0, 1)]
    for link, di, dj in links:
        for sign in (1, -1):
            i, j = np.nonzero(np.ones((columns - di, rows - dj), bool))
            a = (i, j) if sign > 0 else (i + di, j + dj)
            b = (i + di, j + dj) if sign > 0 else (i, j)
            value = link[i, j]
            keep = free[a]
            a_i, a_j, b_i, b_j, value = a[0][keep], a[1][keep], b[0][keep], b[1][keep], value[keep]
            np.add.at(diagonal, (a_i, a_j), value)
            to_free = free[b_i, b_j]
            entries.append((index[a_i, a_j][to_free], index[b_i, b_j][to_free], -value[to_free]))
            np.add.at(source, (a_i[~to_free], a_j[~to_free]), value[~to_free] * potential[b_i[~to_free], b_j[~to_free]])
    entries.append((index[free], index[free], diagonal[free]))
    row_index, column_index, values = (np.concatenate(part) for part in zip(*entries))
    matrix = sparse.csc_matrix((values, (row_index, column_index)), shape=(free.sum(),) * 2)
    potential[free] = linalg.spsolve(matrix, source[free])

    # charge arriving on the plane
    charge = (upward[:, 0] * (potential[:, 1] - potential[:, 0])).sum()
    return EPSILON0 * charge
