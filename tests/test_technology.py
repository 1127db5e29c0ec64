# -----------------------------------------------------------------------------
# test_technology.py   laygo2 technology of SG13G2 against the kit
# -----------------------------------------------------------------------------

import itertools
import json
import math
from pathlib import Path

import klayout.db as db
import pytest
import yaml
from laygo2.object.grid import PlacementGrid, RoutingGrid

from fouvo import kit
from fouvo.layout import tech, technology
from fouvo.layout.canvas import Canvas

ROOT       = Path(__file__).resolve().parents[1]
TECHNOLOGY = ROOT / "tech" / "sg13g2" / "sg13g2.yaml"

NMOS  = {"w": 5000, "l": 150, "units": [["A", 4], ["B", 8], ["A", 4]]}
SHORT = {"w": 5000, "l": 130, "units": [["A", 4], ["B", 8], ["A", 4]]}
TAIL  = {"w": 3005, "l": 1000, "units": [["T", 4]]}
HOLE  = {"width": 10000, "height": 6000}

ROWS = {
    # name     kind     params
    "nmos":  ("nmos",  NMOS),
    "short": ("nmos",  SHORT),
    "tail":  ("nmos",  TAIL),
    "pmos":  ("pmos",  NMOS),
}

# cut, plate below and its side rule, plate above and its side rule
STACK = (
    ("Via1",    "Metal1",    "V1_c",  "Metal2",    "Vn_c"),
    ("Via2",    "Metal2",    "Vn_c",  "Metal3",    "Vn_c"),
    ("Via3",    "Metal3",    "Vn_c",  "Metal4",    "Vn_c"),
    ("Via4",    "Metal4",    "Vn_c",  "Metal5",    "Vn_c"),
    ("TopVia1", "Metal5",    "TV1_c", "TopMetal1", "TV1_d"),
    ("TopVia2", "TopMetal1", "TV2_c", "TopMetal2", "TV2_d"),
)

# least width and least area of each plate, rule keys
PLATES = {
    "Metal1":    ("M1_a",  "M1_d"),
    "Metal2":    ("Mn_a",  "Mn_d"),
    "Metal3":    ("Mn_a",  "Mn_d"),
    "Metal4":    ("Mn_a",  "Mn_d"),
    "Metal5":    ("Mn_a",  "Mn_d"),
    "TopMetal1": ("TM1_a", None),
    "TopMetal2": ("TM2_a", None),
}


# -----------------------------------------------------------------------------
# Kit rules and drawn cells
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_rules():
    with open(kit.kit_files("ihp-sg13g2")["rules"]) as stream:
        return json.load(stream)["drc_rules"]


def nm(kit_rules, key):
    return round(kit_rules[key] * 1000)


class Drawn:
    """A finished GDS read back with klayout.db, as signoff reads it (1 nm units)."""

    def __init__(self, path, table):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cell()
        self.table = table

    def region(self, layer):
        index = self.layout.find_layer(*self.table[f"{layer}.drawing"])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def gates(self):
        gates = self.region("GatPoly") & self.region("Activ")
        return sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left)


@pytest.fixture(scope="module")
def draw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("technology")
    table = tech.read_table()
    count = itertools.count(1)

    def draw(place):
        name = f"probe{next(count)}"
        canvas = Canvas(name)
        place(canvas)
        return Drawn(canvas.write(folder / f"{name}.gds"), table)

    return draw


@pytest.fixture(scope="module")
def rows(draw):
    drawn = {}
    for name, (kind, params) in ROWS.items():
        drawn[name] = draw(lambda canvas: canvas.row(kind, params, 0, 0))
    return drawn


@pytest.fixture(scope="module")
def rings(draw):
    return {kind: draw(lambda canvas: canvas.place(kind, HOLE, 0, 0)) for kind in ("ring_p", "ring_n")}


def _uncovered(inner, outer, margin):
    """The part of inner grown by margin that outer leaves out; empty when outer encloses inner by margin."""
    return inner.sized(margin) - outer


def _enclosure(cut, plate):
    """Least enclosure of the cut box by the plate box along x and along y."""
    return (min(cut.left - plate.left, plate.right - cut.right),
            min(cut.bottom - plate.bottom, plate.top - cut.top))


def _single(drawn, layer):
    boxes = [polygon.bbox() for polygon in drawn.region(layer).merged().each()]
    assert len(boxes) == 1, f"{layer}: {len(boxes)} shapes"
    return boxes[0]


# -----------------------------------------------------------------------------
# Rule values
# -----------------------------------------------------------------------------

def _rule_differences(path, kit_rules):
    """Rules of the technology file that the kit's rule file lacks or states otherwise."""
    with open(path) as stream:
        technology_values = yaml.safe_load(stream) or {}
    rules = technology_values.get("rules")
    if not isinstance(rules, dict) or not rules:
        return ["no rules section"]
    differences = []
    for key, value in rules.items():
        if key not in kit_rules:
            differences.append(f"{key}: not in the kit's rule file")
        elif isinstance(value, bool) or value != kit_rules[key]:
            differences.append(f"{key}: {value!r}, the kit states {kit_rules[key]!r}")
    return differences


def test_rules_equal_the_kit(kit_rules):
    assert _rule_differences(TECHNOLOGY, kit_rules) == []


@pytest.mark.parametrize("old, new, found", [
    ("  M1_b:     0.18\n", "  M1_b:     0.17\n",                   "M1_b: 0.17, the kit states 0.18"),
    ("  NW_c:     0.31\n", "  NW_c:     0.32\n",                   "NW_c: 0.32, the kit states 0.31"),
    ("  M1_b:     0.18\n", "  M1_b:     0.18\n  M1_z:     0.18\n", "M1_z: not in the kit's rule file"),
    ("  M1_b:     0.18\n", "  M1_b:     0.18 um\n",                "M1_b: '0.18 um', the kit states 0.18"),
    ("\nrules:\n",         "\nvalues:\n",                          "no rules section"),
])
def test_rule_comparison_catches_a_changed_file(tmp_path, kit_rules, old, new, found):
    text = TECHNOLOGY.read_text()
    assert text.count(old) == 1
    changed = tmp_path / "sg13g2.yaml"
    changed.write_text(text.replace(old, new))
    assert _rule_differences(changed, kit_rules) == [found]


# -----------------------------------------------------------------------------
# MOS rows
# -----------------------------------------------------------------------------

def test_gates_of_a_row(rows):
    gates = rows["nmos"].gates()
    assert len(gates) == 16 + 2
    assert {(box.width(), box.height()) for box in gates} == {(150, 5000)}


@pytest.mark.parametrize("name, pitch", [("nmos", 530), ("short", 510), ("pmos", 530)])
def test_finger_pitch(rows, name, pitch):
    gates = rows[name].gates()
    assert {right.left - left.left for left, right in itertools.pairwise(gates)} == {pitch}


def test_tail_finger_keeps_its_width(rows):
    gates = rows["tail"].gates()
    assert len(gates) == 4 + 2
    assert {(box.width(), box.height()) for box in gates} == {(1000, 3005)}


def test_pmos_row_has_implant_and_well(rows, kit_rules):
    drawn = rows["pmos"]
    gates = drawn.region("GatPoly") & drawn.region("Activ")
    assert gates.count() == 18
    assert _uncovered(gates, drawn.region("pSD"), nm(kit_rules, "pSD_i")).is_empty()
    assert _uncovered(drawn.region("Activ"), drawn.region("NWell"), nm(kit_rules, "NW_c")).is_empty()


def test_nmos_row_has_no_implant_or_well(rows):
    for name in ("nmos", "short", "tail"):
        assert rows[name].region("pSD").is_empty()
        assert rows[name].region("NWell").is_empty()


def test_enclosure_measure_catches_one_grid_step():
    inner = db.Region(db.Box(0, 0, 150, 5000))
    assert _uncovered(inner, db.Region(db.Box(-300, -300, 450, 5300)), 300).is_empty()
    assert not _uncovered(inner, db.Region(db.Box(-300, -295, 450, 5300)), 300).is_empty()
    assert not _uncovered(inner, db.Region(db.Box(-300, -300, 445, 5300)), 300).is_empty()


@pytest.mark.parametrize("params", [
    {"w": 3001, "l": 150,  "units": [["A", 4]]},
    {"w": 3000, "l": 152,  "units": [["A", 4]]},
    {"w": 5000, "l": 150,  "units": [["A", 3], ["B", 4]]},
    {"w": 5000, "l": 150,  "units": [["A", 4], ["B", 3], ["A", 4]]},
])
def test_rows_off_grid_or_with_an_odd_unit_are_refused(params):
    _, rules, _, _ = technology.load()
    with pytest.raises(ValueError):
        technology.module().templates.mos_row(params, rules, "nmos")


def test_last_unit_may_be_odd():
    _, rules, _, _ = technology.load()
    _, _, _, info = technology.module().templates.mos_row(
        {"w": 5000, "l": 150, "units": [["A", 4], ["B", 3]]}, rules, "nmos")
    assert info["owners"] == ["dummy"] + ["A"] * 4 + ["B"] * 3 + ["dummy"]


# -----------------------------------------------------------------------------
# Dummies
# -----------------------------------------------------------------------------

def test_dummy_gates_have_their_own_pads(rows):
    drawn = rows["nmos"]
    activ = drawn.region("Activ").bbox()
    gates = drawn.region("GatPoly") & drawn.region("Activ")
    poly = drawn.region("GatPoly").merged()
    contacts = drawn.region("Cont")
    metal = drawn.region("Metal1").merged()
    ends = drawn.gates()

    _, rules, _, _ = technology.load()
    _, pins, bbox, _ = technology.module().templates.mos_row(NMOS, rules, "nmos")
    shift = db.Vector(-int(bbox[0][0]), -int(bbox[0][1]))

    for gate, pin, edge in ((ends[0], "DL", "left"), (ends[-1], "DR", "right")):
        bar = poly.interacting(db.Region(gate))
        assert bar.count() == 1
        assert gates.interacting(bar).count() == 1, f"{pin}: the dummy's poly joins other gates"

        # pad on the bar's contacts alone
        cuts = contacts.inside(bar)
        assert not cuts.is_empty()
        pad = metal.interacting(cuts)
        assert pad.count() == 1
        assert (contacts.interacting(pad) - bar).is_empty(), f"{pin}: the pad reaches other contacts"
        assert getattr(pad.bbox(), edge) == getattr(activ, edge)

        (x0, y0), (x1, y1) = pins[pin].xy
        assert pad.bbox() == db.Box(int(x0), int(y0), int(x1), int(y1)).moved(shift)


def test_dummy_outer_strap_joins_its_neighbour(rows):
    drawn = rows["nmos"]
    metal = drawn.region("Metal1").merged()
    diffusion = drawn.region("Cont") & drawn.region("Activ")
    columns = {}
    for polygon in diffusion.each():
        columns.setdefault(polygon.bbox().left, db.Region()).insert(polygon)
    columns = [columns[x] for x in sorted(columns)]
    assert len(columns) == 16 + 2 + 1

    for outer, neighbour, next_one in ((0, 1, 2), (-1, -2, -3)):
        strap = metal.interacting(columns[outer])
        assert strap.count() == 1
        assert (strap ^ metal.interacting(columns[neighbour])).is_empty()
        assert strap.interacting(columns[next_one]).is_empty(), "the dummy's strap reaches the drain"


# -----------------------------------------------------------------------------
# Rings
# -----------------------------------------------------------------------------

def _band_gaps(contacts, centre):
    """Edge-to-edge distances of neighbouring contacts in their order around centre, nm."""
    boxes = sorted((polygon.bbox() for polygon in contacts.each()),
                   key=lambda box: math.atan2(box.center().y - centre.y, box.center().x - centre.x))
    gaps = []
    for before, after in zip(boxes, boxes[1:] + boxes[:1]):
        dx = max(0, after.left - before.right, before.left - after.right)
        dy = max(0, after.bottom - before.top, before.bottom - after.top)
        gaps.append(math.hypot(dx, dy))
    return gaps


@pytest.mark.parametrize("kind", ["ring_p", "ring_n"])
def test_ring_band_is_closed_around_the_hole(rings, kind):
    band = rings[kind].region("Activ").merged()
    assert band.count() == 1
    polygon = next(band.each())
    assert polygon.holes() == 1
    hole = db.Polygon(list(polygon.each_point_hole(0)))
    assert hole.is_box()
    assert (hole.bbox().width(), hole.bbox().height()) == (HOLE["width"], HOLE["height"])


@pytest.mark.parametrize("kind", ["ring_p", "ring_n"])
def test_ring_contacts(rings, kit_rules, kind):
    drawn = rings[kind]
    band = drawn.region("Activ").merged()
    contacts = drawn.region("Cont")
    assert contacts.count() > 0
    assert _uncovered(contacts, band, nm(kit_rules, "Cnt_c")).is_empty()
    assert contacts.space_check(nm(kit_rules, "Cnt_b")).is_empty()
    assert (contacts - drawn.region("Metal1")).is_empty()

    gaps = _band_gaps(contacts, band.bbox().center())
    assert len(gaps) == contacts.count()
    assert nm(kit_rules, "Cnt_b") <= min(gaps)
    assert max(gaps) <= 1000, f"{kind}: contacts {max(gaps):.0f} nm apart"


def _square_of_contacts(side, pitch):
    """Contacts of 160 nm every pitch along the four sides of a square, corner to corner."""
    boxes = []
    for step in range(0, side, pitch):
        for x, y in ((step, 0), (side, step), (side - step, side), (0, side - step)):
            boxes.append(db.Box(x, y, x + 160, y + 160))
    return boxes


def test_ring_gap_measure_catches_a_gap_and_a_crowded_pair():
    boxes = _square_of_contacts(3600, 360)
    centre = db.Point(1880, 1880)
    assert set(_band_gaps(db.Region(boxes), centre)) == {200}

    # two or three contacts of the bottom run gone
    bottom = sorted((box for box in boxes if box.bottom == 0), key=lambda box: box.left)
    assert max(_band_gaps(db.Region(boxes) - db.Region(bottom[4:6]), centre)) == 920
    assert max(_band_gaps(db.Region(boxes) - db.Region(bottom[4:7]), centre)) == 1280

    # one contact moved toward its neighbour
    for step, gap in ((20, 180), (25, 175)):
        moved = (db.Region(boxes) - db.Region(bottom[4])) + db.Region(bottom[4].moved(db.Vector(-step, 0)))
        assert min(_band_gaps(moved, centre)) == gap


def test_p_ring_implant(rings):
    drawn = rings["ring_p"]
    assert (drawn.region("Activ") - drawn.region("pSD")).is_empty()
    assert drawn.region("NWell").is_empty()


def test_n_ring_well_holds_ring_and_hole(rings):
    drawn = rings["ring_n"]
    ring = drawn.region("Activ").merged()
    assert (ring.hulls() - drawn.region("NWell")).is_empty()
    assert drawn.region("pSD").is_empty()


# -----------------------------------------------------------------------------
# Vias
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("endcaps", [("x", "y"), ("y", "x")])
def test_single_via_plates(draw, kit_rules, endcaps):
    drawn = draw(lambda canvas: canvas.via("via_1_2", 0, 0, endcaps=endcaps))
    cut = _single(drawn, "Via1")
    assert (cut.width(), cut.height()) == (nm(kit_rules, "V1_a"),) * 2

    for metal, axis, side, endcap in (("Metal1", endcaps[0], "V1_c", "V1_c1"),
                                      ("Metal2", endcaps[1], "Vn_c", "Vn_c1")):
        plate = _single(drawn, metal)
        along_x, along_y = _enclosure(cut, plate)
        along, across = (along_x, along_y) if axis == "x" else (along_y, along_x)
        assert along >= nm(kit_rules, endcap), f"{metal} endcap along {axis}"
        assert across >= nm(kit_rules, side), f"{metal} side across {axis}"

    # A lone via's plates join wires that hold the area, so they stay small.
    assert _single(drawn, "Metal2").area() < kit_rules["Mn_d"] * 1e6


@pytest.fixture(scope="module")
def stacks(draw):
    return {name: draw(lambda canvas: canvas.via(name, 0, 0)) for name in ("via_1_4", "via_1_t2")}


def test_full_stack(stacks, kit_rules):
    drawn = stacks["via_1_t2"]
    for cut_layer, below, below_rule, above, above_rule in STACK:
        cut = _single(drawn, cut_layer)
        assert drawn.region(cut_layer).count() == 1
        for metal, rule in ((below, below_rule), (above, above_rule)):
            assert min(_enclosure(cut, _single(drawn, metal))) >= nm(kit_rules, rule), f"{metal} around {cut_layer}"
    for metal, (width, _) in PLATES.items():
        plate = _single(drawn, metal)
        assert min(plate.width(), plate.height()) >= nm(kit_rules, width), metal


@pytest.mark.parametrize("name, middles", [
    ("via_1_4",  ("Metal2", "Metal3")),
    ("via_1_t2", ("Metal2", "Metal3", "Metal4", "Metal5")),
])
def test_middle_plates_meet_the_least_area(stacks, kit_rules, name, middles):
    for metal in middles:
        area = PLATES[metal][1]
        assert _single(stacks[name], metal).area() >= kit_rules[area] * 1e6, metal


# -----------------------------------------------------------------------------
# Grids
# -----------------------------------------------------------------------------

def test_grids_follow_the_technology_file():
    with open(TECHNOLOGY) as stream:
        specs = yaml.safe_load(stream)["grids"]
    _, _, templates, grids = technology.load()
    assert {"placement_basic", "routing_12", "routing_23", "routing_34"} <= set(specs)
    assert set(grids.keys()) == set(specs)

    assert isinstance(grids["placement_basic"], PlacementGrid)
    for name, spec in specs.items():
        grid = grids[name]
        assert list(grid.vgrid.range) == [0, spec["pitch"]]
        assert list(grid.hgrid.range) == [0, spec["pitch"]]
        if spec["type"] == "placement":
            continue
        assert isinstance(grid, RoutingGrid)
        assert list(grid.vlayer[0]) == [spec["vertical"]["layer"], "drawing"]
        assert list(grid.hlayer[0]) == [spec["horizontal"]["layer"], "drawing"]
        assert grid.vwidth[0] == spec["vertical"]["width"]
        assert grid.hwidth[0] == spec["horizontal"]["width"]
        assert grid.viamap[0, 0] is templates[spec["via"]]
