# -----------------------------------------------------------------------------
# geometry.py   Drawn spiral measured against its model
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import klayout.db as db

from fouvo import FouvoError, kit
from fouvo.layout import tech
from fouvo.spiral import geometry as outline

GDS_HEADER = b"\x00\x06\x00\x02"
PORTS      = ("LA", "LB")
EPSILON    = 1e-6     # nm, float slack on grid comparisons


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def _model(tank):
    if tank.get("shape", "octagon") != "octagon":
        raise FouvoError(f"the geometry check measures the octagon only, not the {tank.get('shape')}")
    values = {}
    for key in ("d_um", "w_um", "s_um", "n"):
        if key not in tank:
            raise FouvoError(f"the tank has no {key}")
        try:
            values[key] = float(tank[key])
        except (TypeError, ValueError):
            raise FouvoError(f"the tank's {key} = {tank[key]!r} is not a number") from None
    if values["n"] < 1 or abs(values["n"] - round(values["n"])) > 1e-9:
        raise FouvoError(f"the octagon needs whole turns, not {tank['n']}")
    values["n"] = int(round(values["n"]))
    return values


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise FouvoError(f"GDS {path} is missing")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise FouvoError(f"{path} is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FouvoError(f"{path} cannot be read: {str(error).splitlines()[0]}") from None
    return layout


def named_cell(layout, name, path):
    cell = layout.cell(name)
    if cell is None:
        names = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise FouvoError(f"{path} has no cell {name!r}; top cells: {names}")
    return cell


def _layer(layout, number):
    return layout.find_layer(*number)


def _region(layout, cell, number):
    index = _layer(layout, number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _texts(layout, cell, number):
    index = _layer(layout, number)
    if index is None:
        return []
    return list(db.Texts(cell.begin_shapes_rec(index)).each())


# -----------------------------------------------------------------------------
# Scan line through the centre
# -----------------------------------------------------------------------------

def _scan(top2, marker):
    """TopMetal2 spans (left, right) on the horizontal line through the marker
    centre, each side listed from the outside in."""
    centre = marker.center()
    line = db.Region(db.Box(marker.left, centre.y - 1, marker.right, centre.y + 1))
    spans = sorted((piece.bbox().left, piece.bbox().right) for piece in (top2 & line).each())
    left = [span for span in spans if span[1] <= centre.x]
    right = [span for span in spans if span[0] >= centre.x][::-1]
    across = [span for span in spans if span[0] < centre.x < span[1]]
    return left, right, across


def _gaps(side, on_left):
    if on_left:
        return [inner[0] - outer[1] for outer, inner in zip(side, side[1:])]
    return [outer[0] - inner[1] for outer, inner in zip(side, side[1:])]


# -----------------------------------------------------------------------------
# Width and space anywhere
# -----------------------------------------------------------------------------

def _point_to_edge(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    along = 0.0 if length == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
    along = min(1.0, max(0.0, along))
    return math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy)


def _smallest(pairs):
    """Smallest distance over edge pairs, in nm as a float.

    EdgePair.distance rounds to whole database units, which moves a 45 degree
    width across the one-step limit, so the distance is taken from the points.
    """
    distances = []
    for pair in pairs.each():
        first, second = pair.first, pair.second
        distances.append(min(_point_to_edge(first.p1, second), _point_to_edge(first.p2, second),
                             _point_to_edge(second.p1, first), _point_to_edge(second.p2, first)))
    return min(distances, default=None)


# -----------------------------------------------------------------------------
# Leads and continuity
# -----------------------------------------------------------------------------

def _leads(top2_all, marker):
    """TopMetal2 that crosses the marker's bottom edge, left to right."""
    edge = db.Region(db.Box(marker.left, marker.bottom - 1, marker.right, marker.bottom + 1))
    crossing = [piece.bbox() for piece in (top2_all & edge).each() if piece.bbox().height() == 2]
    return sorted(crossing, key=lambda box: box.left)


def _lead_names(top2_all, marker_region, leads, labels):
    """Port labels on the TopMetal2 of each lead outside the marker."""
    tails = list((top2_all - marker_region).each())
    names = []
    for lead in leads:
        below = db.Region(db.Box(lead.left, lead.bottom, lead.right, lead.bottom + 1))
        found = set()
        for tail in tails:
            if (db.Region(tail) & below).is_empty():
                continue
            found.update(text.string for text in labels if tail.inside(text.position()))
        names.append("/".join(sorted(found)) or "-")
    return names


def _winding(top2, top1, vias, leads):
    """How the metal inside the marker joins the leads: open, branched, stray
    or joined (one unbranched path from LA to LB holding all of it)."""
    if len(leads) != 2:
        return "no leads"
    pieces = list(top2.each()) + list(top1.each())
    shapes = [db.Region(piece) for piece in pieces]
    upper = top2.count()
    links = {index: set() for index in range(len(pieces))}
    for i in range(upper):
        landed = vias & shapes[i]
        if landed.is_empty():
            continue
        for j in range(upper, len(pieces)):
            if not (landed & shapes[j]).is_empty():
                links[i].add(j)
                links[j].add(i)

    ends = []
    for lead in leads:
        entry = db.Region(db.Box(lead.left, lead.top - 1, lead.right, lead.top))
        touched = [i for i in range(upper) if not (shapes[i] & entry).is_empty()]
        if not touched:
            return "open"
        ends.append(touched[0])

    reached, waiting = {ends[0]}, [ends[0]]
    while waiting:
        for other in links[waiting.pop()]:
            if other not in reached:
                reached.add(other)
                waiting.append(other)
    if ends[1] not in reached:
        return "open"

    joints = sum(len(links[index]) for index in reached) // 2
    path = joints == len(reached) - 1 and all(len(links[index]) <= 2 for index in reached)
    path = path and all(len(links[end]) <= 1 for end in ends) and (ends[0] != ends[1] or len(reached) == 1)
    if not path:
        return "branched"
    if len(reached) < len(pieces):
        return "stray"
    return "joined"


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def _format(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(3)]
    return [f"{name:<{widths[0]}}   {measured:>{widths[1]}}   model {model:>{widths[2]}}   "
            f"{'pass' if ok else 'fail'}" for name, measured, model, ok in rows]


def check(gds_path, tank, cell="spiral", grid_um=None, layers=None):
    """Measure the spiral in cell of gds_path and hold it to tank."""
    model = _model(tank)
    grid_um = kit.read_stack()["grid_um"] if grid_um is None else grid_um
    layers = layers or tech.read_layers()
    layout = read_layout(gds_path)
    top = named_cell(layout, cell, gds_path)

    dbu = layout.dbu
    step = grid_um / dbu
    if step < 1 - EPSILON or abs(step - round(step)) > EPSILON:
        raise FouvoError(f"grid {grid_um} um is not a whole number of database units of {dbu} um")
    step = round(step)

    def nm(value_um):
        return round(value_um / dbu, 3)

    def um(value_nm):
        return None if value_nm is None else round(value_nm * dbu, 6)

    # layers inside the marker
    for name in ("IND.drawing", "TopMetal2.drawing"):
        if _layer(layout, layers[name]) is None:
            raise FouvoError(f"{gds_path}: cell {cell} has no {name} layer {layers[name][0]}/{layers[name][1]}")
    marker_region = _region(layout, top, layers["IND.drawing"])
    if marker_region.count() != 1:
        raise FouvoError(f"{gds_path}: cell {cell} holds {marker_region.count()} IND marker shapes, not one")
    marker = marker_region.bbox()
    top2_all = _region(layout, top, layers["TopMetal2.drawing"])
    top2 = top2_all & marker_region
    if top2.is_empty():
        raise FouvoError(f"{gds_path}: no TopMetal2 inside the IND marker of cell {cell}")
    top1 = _region(layout, top, layers["TopMetal1.drawing"]) & marker_region
    vias = _region(layout, top, layers["TopVia2.drawing"]) & marker_region

    # measurements
    left, right, across = _scan(top2, marker)
    widths = [span[1] - span[0] for span in left + right]
    gaps = _gaps(left, True) + _gaps(right, False)
    outer = right[0][1] - left[0][0] if left and right else None
    inner = right[-1][0] - left[-1][1] if left and right else None
    w, s = nm(model["w_um"]), nm(model["s_um"])
    least_width = _smallest(top2.width_check(int(w + s), metrics=db.Region.Projection))
    least_space = _smallest(top2.space_check(int(w + s), metrics=db.Region.Projection))
    leads = _leads(top2_all, marker)
    names = _lead_names(top2_all, marker_region, leads, _texts(layout, top, layers["TopMetal2.text"]))
    winding = _winding(top2, top1, vias, leads)

    expected = {
        "d_um":       model["d_um"],
        "d_in_um":    outline.inner_diameter(model["d_um"], model["w_um"], model["s_um"], model["n"]),
        "turns":      model["n"],
        "w_um":       model["w_um"],
        "s_um":       model["s_um"],
        "crossovers": model["n"] - 1,
        "leads":      list(PORTS),
        "continuity": "joined",
        "grid_um":    grid_um,
    }
    measured = {
        "d_um":            um(outer),
        "d_in_um":         um(inner),
        "turns_left":      len(left),
        "turns_right":     len(right),
        "across_centre":   len(across),
        "widths_left_um":  [um(span[1] - span[0]) for span in left],
        "widths_right_um": [um(span[1] - span[0]) for span in right],
        "gaps_left_um":    [um(gap) for gap in _gaps(left, True)],
        "gaps_right_um":   [um(gap) for gap in _gaps(right, False)],
        "min_width_um":    um(least_width),
        "min_space_um":    um(least_space),
        "crossovers":      top1.count(),
        "leads":           names,
        "continuity":      winding,
    }

    # verdicts
    def length(value_nm):
        return "none" if value_nm is None else f"{value_nm * dbu:.3f} um"

    def same(value_nm, model_nm):
        return value_nm is not None and abs(value_nm - model_nm) < step - EPSILON

    def enough(value_nm, model_nm, limit_nm):
        if value_nm is None:
            return f"> {length(limit_nm)}", True
        return length(value_nm), value_nm > model_nm - step + EPSILON

    rows = []
    for name, value, key in (("outer diameter", outer, "d_um"), ("inner diameter", inner, "d_in_um")):
        rows.append((name, length(value), length(nm(expected[key])), same(value, nm(expected[key]))))
    for name, side in (("turns left", left), ("turns right", right)):
        rows.append((name, str(len(side)), str(model["n"]), len(side) == model["n"]))
    if across:
        rows.append(("across centre", str(len(across)), "0", False))
    for name, values, model_nm in (("width", widths, w), ("gap", gaps, s)):
        if name == "gap" and model["n"] == 1 and not values:
            continue
        for order, pick in (("least", min), ("most", max)):
            value = pick(values) if values else None
            rows.append((f"{name} {order}", length(value), length(model_nm), same(value, model_nm)))
    for name, value, model_nm in (("width anywhere", least_width, w), ("space anywhere", least_space, s)):
        text, ok = enough(value, model_nm, w + s)
        rows.append((name, text, length(model_nm), ok))
    rows.append(("crossovers", str(top1.count()), str(model["n"] - 1), top1.count() == model["n"] - 1))
    rows.append(("leads", " ".join(names) or "none", " ".join(PORTS), names == list(PORTS)))
    rows.append(("continuity", winding, "joined", winding == "joined"))

    return {
        "pass":     all(row[3] for row in rows),
        "lines":    _format(rows),
        "measured": measured,
        "expected": expected,
    }
