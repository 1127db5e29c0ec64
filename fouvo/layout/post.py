# -----------------------------------------------------------------------------
# post.py   Scale and relabel the GDS that laygo2 exports
# -----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from fouvo import FouvoError, files, kit
from fouvo.checks.geometry import named_cell, read_layout
from fouvo.layout import tech

DBU         = 0.001     # um, database unit of the finished GDS
TEXT_HEIGHT = 0.5       # um
METALS      = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
UNLABELLED  = (0, 0)    # layer that gdspy gives a label without one


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def _top(layout, name, path):
    if name is not None:
        return named_cell(layout, name, path)
    tops = list(layout.top_cells())
    if not tops:
        raise FouvoError(f"{path} holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise FouvoError(f"{path} holds several top cells ({names}), so the cell must be named")
    return tops[0]


def _ratio(layout, path):
    """Source database units per nm.

    gdspy writes laygo2's nm coordinates as um, so a source database unit of
    0.001 um stands for 0.001 nm.
    """
    ratio = 1 / layout.dbu
    if abs(ratio - round(ratio)) > 1e-6 * ratio:
        raise FouvoError(f"{path}: database unit {layout.dbu} um does not divide 1 um")
    return round(ratio)


def _names(table):
    names = {}
    for name, number in table.items():
        names.setdefault(number, name)
    return names


def _metals(table):
    metals = []
    for metal in METALS:
        keys = [f"{metal}.{purpose}" for purpose in ("pin", "drawing", "text")]
        missing = [key for key in keys if key not in table]
        if missing:
            raise FouvoError(f"the kit's layer table has no {', '.join(missing)}")
        metals.append((metal, *(table[key] for key in keys)))
    return metals


# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

class _Place:
    """Source coordinates written as um of the finished layout."""

    def __init__(self, path, ratio):
        self.path = path
        self.ratio = ratio

    def um(self, value):
        return f"{round(value / self.ratio * DBU, 4):g}"

    def point(self, x, y):
        return f"({self.um(x)}, {self.um(y)}) um"


def _off(values, unit):
    return next((value for value in values if value % unit), None)


def _check_shapes(layout, cell, unit, place, names, grid_um):
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        number = (info.layer, info.datatype)
        layer = f"{names[number]} {info.layer}/{info.datatype}" if number in names else \
            f"layer {info.layer}/{info.datatype}"
        for shape in cell.shapes(index).each():
            if shape.is_text():
                continue
            polygon = shape.polygon
            where = f"{place.path}: cell {cell.name}"
            if polygon is None:
                raise FouvoError(f"{where}: {layer} holds a {shape} that is neither a polygon nor a label")
            if number == UNLABELLED:
                corner = polygon.bbox().p1
                raise FouvoError(f"{where}: a shape lies on layer 0/0 at {place.point(corner.x, corner.y)}, "
                                 "where only labels may lie")
            points = list(polygon.each_point_hull())
            for hole in range(polygon.holes()):
                points += list(polygon.each_point_hole(hole))
            for point in points:
                if _off((point.x, point.y), unit) is not None:
                    raise FouvoError(f"{where}: {layer} shape at {place.point(point.x, point.y)} "
                                     f"lies off the kit's {grid_um} um grid")


def _check_instances(cell, unit, place, grid_um):
    for instance in cell.each_inst():
        trans = instance.cplx_trans
        where = f"{place.path}: cell {cell.name}: instance of {instance.cell.name} " \
                f"at {place.point(trans.disp.x, trans.disp.y)}"
        if trans.is_complex():
            raise FouvoError(f"{where} is magnified or rotated by other than a right angle")
        vectors = [trans.disp]
        if instance.is_regular_array():
            vectors += [instance.a, instance.b]
        if any(_off((vector.x, vector.y), unit) is not None for vector in vectors):
            raise FouvoError(f"{where} lies or steps off the kit's {grid_um} um grid")


def _check_unfinished(layout, cell, metals, path):
    """laygo2 writes labels on 0/0 alone, so a label on a metal's text layer
    means that the GDS was finished once already and would shrink again."""
    for metal in metals:
        index = layout.find_layer(*metal[3])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                raise FouvoError(f"{path}: label {shape.text.string!r} of cell {cell.name} lies on "
                                 f"{metal[0]}.text already, so the GDS looks finished")


def _snap_labels(layout, cell, unit):
    """Move every label to the nearest grid point, halves upward.

    A pin an odd number of grid steps wide has its centre between grid points,
    and the nearest grid point still lies on the pin.
    """
    for index in layout.layer_indexes():
        for shape in list(cell.shapes(index).each()):
            if shape.is_text():
                text = shape.text
                x, y = ((2 * value + unit) // (2 * unit) * unit for value in (text.x, text.y))
                text.x, text.y = x, y
                shape.text = text


# -----------------------------------------------------------------------------
# Labels
# -----------------------------------------------------------------------------

def _under(layout, cell, number, point):
    index = layout.find_layer(*number)
    if index is None:
        return False
    shapes = cell.begin_shapes_rec_touching(index, db.Box(point, point))
    while not shapes.at_end():
        polygon = shapes.shape().polygon
        if polygon is not None and polygon.transformed(shapes.trans()).inside(point):
            return True
        shapes.next()
    return False


def _metal(layout, cell, text, metals, path):
    point = db.Point(text.x, text.y)
    where = f"{path}: label {text.string!r} of cell {cell.name} at ({text.x * DBU:g}, {text.y * DBU:g}) um"
    for purpose, column in (("pin", 1), ("drawing", 2)):
        found = [metal for metal in metals if _under(layout, cell, metal[column], point)]
        if len(found) > 1:
            names = " and ".join(metal[0] for metal in found)
            raise FouvoError(f"{where} lies on {purpose} shapes of {names}")
        if found:
            return found[0]
    raise FouvoError(f"{where} lies on no metal")


def _relabel(layout, cell, metals, height, path):
    moves = []
    unlabelled = layout.find_layer(*UNLABELLED)
    for index in layout.layer_indexes():
        for shape in list(cell.shapes(index).each()):
            if not shape.is_text():
                continue
            text = shape.text
            text.size = height
            shape.text = text
            if index == unlabelled:
                moves.append((shape, _metal(layout, cell, text, metals, path)))

    for shape, metal in moves:
        cell.shapes(layout.layer(*metal[3])).insert(shape.text)
        shape.delete()


# -----------------------------------------------------------------------------
# Post-step
# -----------------------------------------------------------------------------

def finish(source, target, cell=None, grid_um=None, table=None):
    """Write target as the GDS source that laygo2 exported, scaled to nm and
    with every label on the text layer of its metal."""
    grid_um = kit.read_stack()["grid_um"] if grid_um is None else grid_um
    table = tech.read_table() if table is None else table
    metals = _metals(table)
    layout = read_layout(source)
    top = _top(layout, cell, source)

    ratio = _ratio(layout, source)
    step = grid_um / DBU
    if abs(step - round(step)) > 1e-6 or round(step) < 1:
        raise FouvoError(f"grid {grid_um} um is not a whole number of {DBU} um database units")
    unit = ratio * round(step)
    place = _Place(source, ratio)
    tree = [layout.cell(index) for index in [top.cell_index(), *top.called_cells()]]

    # grid before scaling
    names = _names(table)
    for member in tree:
        _check_shapes(layout, member, unit, place, names, grid_um)
        _check_instances(member, unit, place, grid_um)
        _check_unfinished(layout, member, metals, source)
        _snap_labels(layout, member, unit)

    # Checked coordinates are whole multiples of the ratio, so the scaling is exact.
    layout.transform(db.ICplxTrans(1 / ratio))
    layout.dbu = DBU

    # labels onto their metals
    height = round(TEXT_HEIGHT / DBU)
    for member in tree:
        _relabel(layout, member, metals, height, source)

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(top.cell_index())
    with files.replacing(target) as temporary:
        layout.write(str(temporary), options)
    return Path(target)
