# -----------------------------------------------------------------------------
# spiral.py   Symmetric octagonal spiral drawn with klayout.db
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import klayout.db as db

from fouvo import FouvoError, files
from fouvo.layout import tech
from fouvo.spiral import geometry

# -----------------------------------------------------------------------------
# Drawing choices, um
# -----------------------------------------------------------------------------

MARKER_MARGIN = 10.0     # IND marker beyond the outer turn
LEAD_OUT      = 10.0     # leads beyond the marker, where the ports are labelled
PIN_DEPTH     = 1.0      # IND pin shapes on each side of the marker edge
SHIELD_MARGIN = 3.0      # Metal1 shield beyond the outer turn
STRIPE        = 2.0      # shield stripe width
SLOT          = 1.0      # shield slot width
SPINE         = 2.0      # solid band along the shield diagonals
STRAP         = 3.0      # Metal1 strap from the shield to the substrate tie
TIE           = 2.0      # substrate tie, Activ square

TAN8 = math.tan(math.pi / 8)


# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

class Grid:
    """Coordinates in database units (1 nm), snapped to the kit's grid."""

    def __init__(self, grid_um):
        self.step = int(round(grid_um * 1000))

    def snap(self, value_um):
        return int(round(value_um * 1000 / self.step)) * self.step

    def down(self, value_um):
        return int(math.floor(value_um * 1000 / self.step + 1e-9)) * self.step

    def up(self, value_um):
        return int(math.ceil(value_um * 1000 / self.step - 1e-9)) * self.step


def _octagon(radius, diagonal):
    """Octagon of half-width radius across flats, flats on the axes, whose 45
    degree sides lie on |x| + |y| = diagonal (nm)."""
    corner = diagonal - radius
    points = [(corner, radius), (radius, corner), (radius, -corner), (corner, -radius),
              (-corner, -radius), (-radius, -corner), (-radius, corner), (-corner, radius)]
    return db.Polygon([db.Point(x, y) for x, y in points])


def _box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def _mirror_y(shape):
    return shape.transformed(db.Trans(db.Trans.M0))


def _mirror_x(shape):
    return shape.transformed(db.Trans(db.Trans.M90))


# -----------------------------------------------------------------------------
# Crossover
# -----------------------------------------------------------------------------

def _strip(upper, lower, width, left, right, grid):
    """Strip of width w from the upper track (left part) down at 45 degrees to the
    lower track (right part), centred on the axis. All values in nm."""
    half = width // 2
    centre = upper - (upper - lower) // 2
    offset = grid.up(width / 1000 / math.sqrt(2))
    high, low = centre + offset, centre - offset
    points = [(left, upper + half), (high - (upper + half), upper + half), (high - (lower + half), lower + half),
              (right, lower + half), (right, lower - half), (low - (lower - half), lower - half),
              (low - (upper - half), upper - half), (left, upper - half)]
    return db.Polygon([db.Point(x, y) for x, y in points])


def _via_array(x1, y1, x2, y2, rules, grid):
    """TopVia2 squares centred in a landing box (nm)."""
    size, space = (grid.snap(rules[key]) for key in ("TV2_a", "TV2_b"))
    width = min(x2 - x1, y2 - y1) / 1000
    count = int(geometry.via_count(width, rules))
    span = count * size + (count - 1) * space
    start_x = x1 + grid.down((x2 - x1 - span) / 2000)
    start_y = y1 + grid.down((y2 - y1 - span) / 2000)
    return [db.Box(start_x + i * (size + space), start_y + j * (size + space),
                   start_x + i * (size + space) + size, start_y + j * (size + space) + size)
            for i in range(count) for j in range(count)]


# -----------------------------------------------------------------------------
# Shield
# -----------------------------------------------------------------------------

def _shield(half, grid):
    """Slotted Metal1 square: slots across the turns above them, open at the
    outer edge, and solid bands along the diagonals that join every stripe
    without closing a loop around the centre."""
    pitch = grid.snap(STRIPE + SLOT)
    slot, spine, stripe = grid.snap(SLOT), grid.snap(SPINE), grid.snap(STRIPE)
    slots = db.Region()
    index = 0
    while True:
        inner = pitch // 2 - slot // 2 + index * pitch
        outer = inner + slot
        bottom = outer + spine
        if bottom > half - stripe:
            break
        for left, right in ((inner, outer), (-outer, -inner)):
            slots.insert(_box(left, bottom, right, half + stripe))
        index += 1
    sectors = db.Region()
    for rotation in range(4):
        sectors += slots.transformed(db.Trans(rotation, False, 0, 0))
    return db.Region(_box(-half, -half, half, half)) - sectors


# -----------------------------------------------------------------------------
# Spiral
# -----------------------------------------------------------------------------

def draw(tank, stack, layout=None, cell_name="spiral"):
    """Draw the spiral of tank (d_um, w_um, s_um, n) and return (layout, cell)."""
    if tank.get("shape", "octagon") != "octagon":
        raise FouvoError(f"only the octagon is drawn, not the {tank.get('shape')}")
    rules, grid = stack["rules"], Grid(stack["grid_um"])
    d, w, s, n = (tank[key] for key in ("d_um", "w_um", "s_um", "n"))
    if n < 1 or abs(n - round(n)) > 1e-9:
        raise FouvoError(f"the octagon needs whole turns, not {n}")
    n = int(round(n))
    for value, name in ((d, "d"), (w, "w"), (s, "s")):
        if abs(value * 1000 / (2 * grid.step) - round(value * 1000 / (2 * grid.step))) > 1e-6:
            raise FouvoError(f"{name} = {value} um is not a multiple of two grid steps")
    if geometry.inner_diameter(d, w, s, n) < geometry.min_inner_diameter(w, s) - 1e-9:
        raise FouvoError(f"inner diameter {geometry.inner_diameter(d, w, s, n):.2f} um cannot hold a crossover")

    layout = layout or db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    layers = {name: layout.layer(*number) for name, number in tech.read_layers().items()}

    width, pitch = grid.snap(w), grid.snap(w + s)
    half = width // 2
    reach = grid.up(w + 1.5 * s)
    landing = width
    centre = [grid.snap((d - w) / 2) - k * pitch for k in range(n)]

    # rings
    # The 45 degree sides step by whole grid steps of at least w and s times
    # root 2, so that no rounding brings a diagonal width or gap under its rule.
    diagonal_width, diagonal_gap = grid.up(w * math.sqrt(2)), grid.up(s * math.sqrt(2))
    diagonal = grid.snap((centre[0] + half) / 1000 * (1 + TAN8))
    top2 = db.Region()
    for radius in centre:
        outer_ring = _octagon(radius + half, diagonal)
        inner_ring = _octagon(radius - half, diagonal - diagonal_width)
        top2 += db.Region(outer_ring) - db.Region(inner_ring)
        diagonal -= diagonal_width + diagonal_gap

    # crossovers, top and bottom in turn
    top1, vias, jogs = db.Region(), [], db.Region()
    cuts = db.Region()
    gap = grid.snap(s) // 2
    for k in range(n - 1):
        upper, lower = centre[k], centre[k + 1]
        cut = _box(-reach, lower - half - gap, reach, upper + half + gap)
        jog = _strip(upper, lower, width, -reach, reach, grid)
        jumper = _mirror_x(_strip(upper, lower, width, -(reach + landing), reach + landing, grid))
        landings = _via_array(reach, upper - half, reach + landing, upper + half, rules, grid) + \
            _via_array(-(reach + landing), lower - half, -reach, lower + half, rules, grid)
        shapes = [db.Polygon(cut), jog, jumper] + [db.Polygon(box) for box in landings]
        if k % 2:
            shapes = [_mirror_y(shape) for shape in shapes]
        cuts.insert(shapes[0])
        jogs.insert(shapes[1])
        top1.insert(shapes[2])
        vias.extend(shapes[3:])

    # ports: the outer ring opens at the bottom, leads run down
    outer = d / 2
    marker = grid.snap(outer + MARKER_MARGIN)
    lead_end = marker + grid.snap(LEAD_OUT)
    port_gap = grid.snap(s) // 2
    cuts.insert(_box(-port_gap, -(centre[0] + half + gap), port_gap, -(centre[0] - half - gap)))
    leads = {"LA": _box(-port_gap - width, -centre[0], -port_gap, -lead_end),
             "LB": _box(port_gap, -centre[0], port_gap + width, -lead_end)}
    top2 = (top2 - cuts) + jogs
    for box in leads.values():
        top2.insert(box)
    top2.merge()

    cell.shapes(layers["TopMetal2.drawing"]).insert(top2)
    cell.shapes(layers["TopMetal1.drawing"]).insert(top1.merged())
    for via in vias:
        cell.shapes(layers["TopVia2.drawing"]).insert(via)

    # device marker, pins and labels
    cell.shapes(layers["IND.drawing"]).insert(_box(-marker, -marker, marker, marker))
    pin_depth = grid.snap(PIN_DEPTH)
    for name, box in leads.items():
        middle = (box.left + box.right) // 2
        cell.shapes(layers["IND.pin"]).insert(_box(box.left, -marker - pin_depth, box.right, -marker + pin_depth))
        cell.shapes(layers["IND.text"]).insert(db.Text(name, middle, -marker + pin_depth // 2))
        cell.shapes(layers["TopMetal2.text"]).insert(db.Text(name, middle, -(marker + lead_end) // 2))
    cell.shapes(layers["TEXT.drawing"]).insert(db.Text("inductor2", 0, 0))

    # shield and its tie to the substrate
    shield_half = grid.snap(outer + SHIELD_MARGIN)
    metal1 = _shield(shield_half, grid)
    strap = grid.snap(STRAP)
    tie = grid.snap(TIE)
    tie_top = -lead_end
    strap_box = _box(-shield_half, -shield_half, -shield_half + strap, tie_top - tie)
    metal1.insert(strap_box)
    tie_box = _box(-shield_half + (strap - tie) // 2, tie_top - tie,
                   -shield_half + (strap + tie) // 2, tie_top - 2 * tie)
    metal1.insert(tie_box.enlarged(grid.up(rules["M1_c1"])))
    cell.shapes(layers["Metal1.drawing"]).insert(metal1.merged())
    _substrate_tie(cell, layers, tie_box, rules, grid)
    cell.shapes(layers["Metal1.text"]).insert(db.Text("VSS", tie_box.center().x, tie_box.center().y))
    return layout, cell


def _substrate_tie(cell, layers, box, rules, grid):
    cell.shapes(layers["Activ.drawing"]).insert(box)
    cell.shapes(layers["pSD.drawing"]).insert(box.enlarged(grid.up(max(rules["pSD_c1"], 0.1))))
    size, space, enclosure = (grid.snap(rules[key]) for key in ("Cnt_a", "Cnt_b1", "Cnt_c"))
    count = max(1, (box.width() - 2 * enclosure + space) // (size + space))
    span = count * size + (count - 1) * space
    start_x = box.left + (box.width() - span) // 2 // grid.step * grid.step
    start_y = box.bottom + (box.height() - span) // 2 // grid.step * grid.step
    for i in range(count):
        for j in range(count):
            x, y = start_x + i * (size + space), start_y + j * (size + space)
            cell.shapes(layers["Cont.drawing"]).insert(db.Box(x, y, x + size, y + size))


def write(tank, stack, path):
    layout, _ = draw(tank, stack)
    with files.replacing(path) as temporary:
        layout.write(str(temporary))
    return Path(path)
