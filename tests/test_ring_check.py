# -----------------------------------------------------------------------------
# test_ring_check.py   Own ring check on small drawn pairs
# -----------------------------------------------------------------------------

import math
import random

import klayout.db as db
import pytest

from fouvo import FouvoError, cli
from fouvo.checks import ring
from fouvo.layout import tech

CONTACT = 0.16      # um
PITCH   = 0.36      # um, ring contacts
PMOS_X  = 12.0      # um, origin of the PMOS pair

GOOD_N = {"width": 0.5, "label": "VSS", "shape": "closed", "contacts": "all", "gap": None}
GOOD_P = {"width": 1.0, "label": "VDD", "shape": "closed", "contacts": "all", "gap": None}


@pytest.fixture(scope="module")
def table():
    return tech.read_table()


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def _nm(value_um):
    return int(round(value_um * 1000))


def _box(left, bottom, right, top):
    return db.Box(_nm(left), _nm(bottom), _nm(right), _nm(top))


def _square(x, y, size=CONTACT):
    return _box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _row(start, end):
    """Centres from start to end, both included, at PITCH or a little less."""
    steps = max(1, math.ceil(round((end - start) / PITCH, 6)))
    return [start + (end - start) * k / steps for k in range(steps + 1)]


class _Drawing:
    def __init__(self, table):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("vco_gm")
        self.table = table

    def add(self, name, shape):
        self.cell.shapes(self.layout.layer(*self.table[name])).insert(shape)

    def label(self, name, text, x, y):
        self.add(name, db.Text(text, _nm(x), _nm(y)))

    def finger(self, x, net, top):
        """One gate finger at x with its poly contacted above (top) or below."""
        self.add("GatPoly.drawing", _box(x - 0.075, -0.6, x + 0.075, 1.6))
        y = 1.45 if top else -0.45
        self.add("GatPoly.drawing", _box(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
        self.add("Cont.drawing", _square(x, y))

    def pair(self, x0, pmos, gates=True, labels=True, outside=False):
        """Four fingers LA LB LB LA across one Activ strip, gates joined by Metal1 bars."""
        self.add("Activ.drawing", _box(x0, 0, x0 + 2.3, 1.0))
        if pmos:
            self.add("pSD.drawing", _box(x0 - 0.1, -0.1, x0 + 2.4, 1.1))
        for k, net in enumerate(("LA", "LB", "LB", "LA")):
            if gates and not (outside and k == 0):
                self.finger(x0 + 0.4 + 0.52 * k, net, net == "LA")
        self.add("Metal1.drawing", _box(x0 + 0.2, 1.3, x0 + 2.2, 1.6))
        self.add("Metal1.drawing", _box(x0 + 0.2, -0.6, x0 + 2.2, -0.3))
        if labels:
            self.label("Metal1.text", "LA", x0 + 1.2, 1.45)
            self.label("Metal1.text", "LB", x0 + 1.2, -0.45)

        # first finger moved past the ring's left side
        if outside:
            x = x0 - 4.0
            self.add("Activ.drawing", _box(x - 0.4, 0, x + 0.4, 1.0))
            if pmos:
                self.add("pSD.drawing", _box(x - 0.5, -0.1, x + 0.5, 1.1))
            self.finger(x, "LA", True)
            self.add("Metal1.drawing", _box(x - 0.2, 1.3, x + 0.2, 1.6))
            self.label("Metal1.text", "LA", x, 1.45)

    def ring(self, inner, pmos, width, label, shape="closed", contacts="all", gap=None, foreign=False,
             upper=None, corner=None, islands=None):
        """Tap band of width around the inner box (um), contacted on its centre line. A
        corner (place, short) stops the contacts of both sides short of that corner.
        Islands cut the Metal1 of the top side into pieces, left floating or strapped
        to the corner by Metal2."""
        left, bottom, right, top = inner
        outer = (left - width, bottom - width, right + width, top + width)
        middle = (left - width / 2, bottom - width / 2, right + width / 2, top + width / 2)
        band = db.Region(_box(*outer)) - db.Region(_box(*inner))
        if shape == "strip":
            band = db.Region(_box(outer[0], outer[1], left, outer[3]))
        cut = db.Region()
        if shape == "open":
            cut = db.Region(_box(right - 0.2, 0.2, outer[2] + 0.2, 0.8))

        # contact rows, trimmed at one corner
        x0, y0, x1, y1 = middle
        ends = {"left": [y0, y1], "right": [y0, y1], "bottom": [x0, x1], "top": [x0, x1]}
        if corner is not None:
            place, short = corner
            level, side = place.split()
            trim = CONTACT / 2 + short
            end = 1 if level == "top" else 0
            ends[side][end] += -trim if end else trim
            end = 1 if side == "right" else 0
            ends[level][end] += -trim if end else trim

        # contacts side by side: left, bottom, right, top
        centres = []
        if contacts != "none":
            low, high = ends["left"]
            if gap is None:
                centres += [(x0, y) for y in _row(low, high)]
            else:
                split = low + 2.0
                centres += [(x0, y) for y in _row(low, split) + _row(split + CONTACT + gap, high)]
            if shape != "strip":
                centres += [(x, y0) for x in _row(*ends["bottom"])] + [(x, y1) for x in _row(*ends["top"])]
                if contacts != "three sides":
                    centres += [(x1, y) for y in _row(*ends["right"])]
        squares = db.Region()
        for x, y in centres:
            squares.insert(_square(x, y))
        contact_region = (squares.merged() & band) - cut

        metal = band - cut
        if foreign:
            metal -= db.Region(_box(right - 0.2, top - 0.4, outer[2] + 0.2, top - 0.2))
            metal -= db.Region(_box(right - 0.2, bottom + 0.2, outer[2] + 0.2, bottom + 0.4))
            self.label("Metal1.text", "X", x1, (y0 + y1) / 2)

        # top side cut between contacts, clear of both corners
        if islands is not None:
            tops = sorted({x for x, y in centres if y == y1})
            spaces = [(a + b) / 2 for a, b in zip(tops, tops[1:])]
            slots = [spaces[k] for k in sorted(set(range(2, len(spaces) - 2, 3)) | {len(spaces) - 3})]
            for x in slots:
                metal -= db.Region(_box(x - 0.05, top, x + 0.05, outer[3]))
            if islands == "strapped":
                self.add("Metal2.drawing", _box(outer[0], top, outer[2], outer[3]))
                for x in [x0] + [(a + b) / 2 for a, b in zip(slots, slots[1:])]:
                    self.add("Via1.drawing", _square(x, y1, 0.19))
        for name, region in (("Activ.drawing", band - cut), ("Metal1.drawing", metal),
                             ("Cont.drawing", contact_region)):
            self.add(name, region)
        if not pmos:
            self.add("pSD.drawing", (band - cut).sized(_nm(0.1)) - db.Region(_box(*inner)).sized(-_nm(0.1)))

        # label on Metal1, or on a Metal2 pad with or without its via
        if label and upper is None:
            self.label("Metal1.text", label, x0, (y0 + y1) / 2)
        elif label:
            self.add("Metal2.drawing", _square(x0, (y0 + y1) / 2, 0.4))
            if upper == "via":
                self.add("Via1.drawing", _square(x0, (y0 + y1) / 2, 0.19))
            self.label("Metal2.text", label, x0, (y0 + y1) / 2)
        return outer

    def write(self, path):
        self.layout.write(str(path))
        return path


def _draw(table, tmp_path, nmos=GOOD_N, pmos=GOOD_P, outside=None, nested=None, gates=("nmos", "pmos"),
          labels=True, beside=None, spur=None):
    """NMOS pair at the origin inside its p+ ring, PMOS pair to the right in NWell inside its n-tap ring.
    A second p+ ring can stand beside the NMOS ring, and a spur (box, um) of p+ tap can join it."""
    drawing = _Drawing(table)

    # second p+ ring to the left, joined by Metal1 only
    if beside is not None:
        right = -1.5 - beside - GOOD_N["width"]
        drawing.ring((right - 3.0, -1.8, right, 2.8), False, **dict(GOOD_N, label=None))
        drawing.add("Metal1.drawing", _box(right, 0.2, -1.25, 0.6))
    if spur is not None:
        drawing.add("Activ.drawing", _box(*spur))
        drawing.add("pSD.drawing", _box(*spur).enlarged(_nm(0.1)))

    for x0, kind, options in ((0.0, "nmos", nmos), (PMOS_X, "pmos", pmos)):
        pmos_side = kind == "pmos"
        drawing.pair(x0, pmos_side, gates=kind in gates, labels=labels, outside=outside == kind)
        inner = (x0 - 1.0, -1.8, x0 + 3.5, 2.8)
        outer = inner
        if options is not None:
            outer = drawing.ring(inner, pmos_side, **options)
        if nested and nested[0] == kind:
            second = (outer[0] - 1.0, outer[1] - 1.0, outer[2] + 1.0, outer[3] + 1.0)
            outer = drawing.ring(second, pmos_side, **nested[1])
        if pmos_side:
            grown = (outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)
            if outside == "pmos":
                grown = (grown[0] - 5.0,) + grown[1:]
            drawing.add("NWell.drawing", _box(*grown))
    return drawing.write(tmp_path / "vco_gm.gds")


def _failed(report):
    """(pair, measure) of every failing line."""
    failed = set()
    for line in report["lines"]:
        parts = [part.strip() for part in line.split("   ") if part.strip()]
        if parts[-1] == "fail":
            failed.add((parts[0].split()[0], parts[1]))
    return failed


# -----------------------------------------------------------------------------
# Good rings
# -----------------------------------------------------------------------------

def test_good_rings_pass(table, tmp_path):
    report = ring.check(_draw(table, tmp_path))
    assert report["pass"], "\n".join(report["lines"])
    assert report["measured"]["nmos"]["gates"] == report["measured"]["pmos"]["gates"] == 4
    assert report["measured"]["nmos"]["nets"] == "VSS"
    assert report["measured"]["pmos"]["nets"] == "VDD"
    assert len(report["lines"]) == 8
    assert len({line.index("pass") for line in report["lines"]}) == 1


def test_contact_count_by_hand(table, tmp_path):
    """The p+ ring's centre line is 5.0 um by 5.1 um, so 14 and 15 steps of at
    most 0.36 um give 2 * 14 + 2 * 15 = 58 contacts. The 1 um n-tap ring's centre
    line is 5.5 um by 5.6 um, 16 steps a side, so 64."""
    report = ring.check(_draw(table, tmp_path))
    assert report["measured"]["nmos"]["contacts"] == 58
    assert report["measured"]["pmos"]["contacts"] == 64


def test_command_line(table, tmp_path, capsys):
    assert cli.main(["check-ring", str(_draw(table, tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "RING PASS"


# -----------------------------------------------------------------------------
# Broken rings
# -----------------------------------------------------------------------------

BROKEN = [
    ("nmos", None,                                        {"closed", "contacts every 1 um", "net"}),
    ("nmos", dict(GOOD_N, shape="open"),                  {"closed", "contacts every 1 um", "net"}),
    ("nmos", dict(GOOD_N, shape="strip"),                 {"closed", "contacts every 1 um", "net"}),
    ("nmos", dict(GOOD_N, contacts="none"),               {"contacts every 1 um", "net"}),
    ("nmos", dict(GOOD_N, contacts="three sides"),        {"contacts every 1 um"}),
    ("nmos", dict(GOOD_N, gap=1.01),                      {"contacts every 1 um"}),
    ("nmos", dict(GOOD_N, label="VDD"),                   {"contacts every 1 um", "net"}),
    ("nmos", dict(GOOD_N, label="X"),                     {"contacts every 1 um", "net"}),
    ("nmos", dict(GOOD_N, label=None),                    {"contacts every 1 um", "net"}),
    ("nmos", dict(GOOD_N, foreign=True),                  {"contacts every 1 um", "net"}),
    ("pmos", None,                                        {"closed", "contacts every 1 um", "net"}),
    ("pmos", dict(GOOD_P, shape="open"),                  {"closed", "contacts every 1 um", "net"}),
    ("pmos", dict(GOOD_P, shape="strip"),                 {"closed", "contacts every 1 um", "net"}),
    ("pmos", dict(GOOD_P, contacts="none"),               {"contacts every 1 um", "net"}),
    ("pmos", dict(GOOD_P, gap=1.01),                      {"contacts every 1 um"}),
    ("pmos", dict(GOOD_P, label="VSS"),                   {"contacts every 1 um", "net"}),
]
BROKEN_IDS = ["n-deleted", "n-open", "n-strip", "n-no-contacts", "n-three-sides", "n-gap-1.01", "n-on-VDD",
              "n-on-X", "n-floating", "n-side-on-X", "p-deleted", "p-open", "p-strip", "p-no-contacts",
              "p-gap-1.01", "p-on-VSS"]


@pytest.mark.parametrize("pair, options, failing", BROKEN, ids=BROKEN_IDS)
def test_broken_ring_fails(pair, options, failing, table, tmp_path):
    rings = {"nmos": GOOD_N, "pmos": GOOD_P, pair: options}
    report = ring.check(_draw(table, tmp_path, nmos=rings["nmos"], pmos=rings["pmos"]))
    assert not report["pass"]
    assert _failed(report) == {(pair, measure) for measure in failing}, "\n".join(report["lines"])


# -----------------------------------------------------------------------------
# Gaps around a corner
# -----------------------------------------------------------------------------

CORNERS = [
    # pair    width   short   passes
    ("nmos",  0.5,    0.8,    False),
    ("nmos",  0.5,    0.7,    False),
    ("nmos",  0.5,    0.3,    True),
    ("nmos",  1.0,    0.8,    False),
    ("nmos",  1.0,    0.3,    True),
    ("pmos",  1.0,    0.8,    False),
    ("pmos",  1.0,    0.3,    True),
    ("pmos",  0.5,    0.8,    False),
    ("pmos",  0.5,    0.7,    False),
    ("pmos",  0.5,    0.3,    True),
]
CORNER_IDS = [f"{pair[0]}-band-{width}-short-{short}" for pair, width, short, _ in CORNERS]


@pytest.mark.parametrize("pair, width, short, passes", CORNERS, ids=CORNER_IDS)
def test_gap_around_a_corner(pair, width, short, passes, table, tmp_path):
    """Contacts stop short of the top right corner on both sides, so twice that
    much of the centre line has no contact."""
    rings = {"nmos": GOOD_N, "pmos": GOOD_P}
    rings[pair] = dict(rings[pair], width=width, corner=("top right", short))
    report = ring.check(_draw(table, tmp_path, **rings))
    assert report["pass"] is passes, "\n".join(report["lines"])
    if not passes:
        assert _failed(report) == {(pair, "contacts every 1 um")}


@pytest.mark.parametrize("place", ["bottom left", "bottom right", "top right", "top left"])
@pytest.mark.parametrize("width", [0.5, 1.0])
@pytest.mark.parametrize("short, passes", [(0.505, False), (0.495, True)], ids=["1.01", "0.99"])
def test_corner_gap_just_past_and_inside(short, passes, width, place, table, tmp_path):
    report = ring.check(_draw(table, tmp_path, nmos=dict(GOOD_N, width=width, corner=(place, short))))
    assert report["pass"] is passes, "\n".join(report["lines"])
    assert report["measured"]["nmos"]["gap"] == pytest.approx(2 * short, abs=0.001)


@pytest.mark.parametrize("gap, short", [(1.01, 0.3), (0.6, 0.505)], ids=["side-wider", "corner-wider"])
def test_largest_gap_is_judged(gap, short, table, tmp_path):
    report = ring.check(_draw(table, tmp_path, nmos=dict(GOOD_N, gap=gap, corner=("top left", short))))
    assert _failed(report) == {("nmos", "contacts every 1 um")}, "\n".join(report["lines"])
    assert report["measured"]["nmos"]["gap"] == pytest.approx(1.01, abs=0.001)


def test_largest_gap_by_hand(table, tmp_path):
    """The p+ ring's contacts step 5.0 um / 14 along x and 5.1 um / 15 along y,
    so the widest space is 0.357 - 0.16 = 0.197 um. The n-tap ring's contacts
    step 5.5 um / 16 and 5.6 um / 16, so 0.35 - 0.16 = 0.19 um."""
    report = ring.check(_draw(table, tmp_path))
    assert report["measured"]["nmos"]["gap"] == pytest.approx(5.0 / 14 - CONTACT, abs=0.001)
    assert report["measured"]["pmos"]["gap"] == pytest.approx(5.6 / 16 - CONTACT, abs=0.001)


@pytest.mark.parametrize("pair", ["nmos", "pmos"])
def test_contact_gap_just_inside_passes(pair, table, tmp_path):
    rings = {"nmos": GOOD_N, "pmos": GOOD_P}
    rings[pair] = dict(rings[pair], gap=0.99)
    report = ring.check(_draw(table, tmp_path, **rings))
    assert report["pass"], "\n".join(report["lines"])


def test_net_is_named(table, tmp_path):
    found = ring.check(_draw(table, tmp_path, nmos=dict(GOOD_N, label="X"), pmos=dict(GOOD_P, label=None)))
    assert found["measured"]["nmos"]["nets"] == "X"
    assert found["measured"]["pmos"]["nets"] == "unlabelled"
    found = ring.check(_draw(table, tmp_path, nmos=dict(GOOD_N, foreign=True)))
    assert found["measured"]["nmos"]["nets"] == "VSS/X"


@pytest.mark.parametrize("pair", ["nmos", "pmos"])
def test_gate_outside_the_ring_fails(pair, table, tmp_path):
    report = ring.check(_draw(table, tmp_path, outside=pair))
    assert report["measured"][pair]["gates"] == 4
    assert _failed(report) == {(pair, "closed"), (pair, "contacts every 1 um"), (pair, "net")}
    assert any("3 of 4 gates in a hole" in line for line in report["lines"])


# -----------------------------------------------------------------------------
# Labels and hierarchy
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("upper, passes", [("via", True), ("no via", False)], ids=["via", "no-via"])
def test_label_on_metal2(upper, passes, table, tmp_path):
    report = ring.check(_draw(table, tmp_path, nmos=dict(GOOD_N, upper=upper)))
    assert report["pass"] is passes, "\n".join(report["lines"])
    assert report["measured"]["nmos"]["nets"] == ("VSS" if passes else "unlabelled")


def _into_subcell(path, moved_labels):
    """Every shape of vco_gm, and the labels named, moved into one placed subcell."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("vco_gm")
    part = layout.create_cell("vco_gm_devices")
    for index in layout.layer_indexes():
        kept = []
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string not in moved_labels:
                kept.append(shape.text)
            else:
                part.shapes(index).insert(shape)
        top.shapes(index).clear()
        for text in kept:
            top.shapes(index).insert(text)
    top.insert(db.CellInstArray(part.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("moved, passes", [((), True), (("VSS",), False)], ids=["labels-on-top", "VSS-below"])
def test_devices_in_a_subcell(moved, passes, table, tmp_path):
    report = ring.check(_into_subcell(_draw(table, tmp_path), moved))
    assert report["pass"] is passes, "\n".join(report["lines"])
    if not passes:
        assert _failed(report) == {("nmos", "contacts every 1 um"), ("nmos", "net")}


# -----------------------------------------------------------------------------
# Floating Metal1 over the band
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("pair, counted", [("nmos", 58 - 9), ("pmos", 64 - 11)])
def test_floating_metal1_islands_fail(pair, counted, table, tmp_path):
    """The tap band still joins the islands' contacts to the rail, but their
    Metal1 does not, so the 9 (NMOS) or 11 (PMOS) contacts under the islands
    are not counted."""
    rings = {"nmos": GOOD_N, "pmos": GOOD_P}
    rings[pair] = dict(rings[pair], islands="floating")
    report = ring.check(_draw(table, tmp_path, **rings))
    assert _failed(report) == {(pair, "contacts every 1 um")}, "\n".join(report["lines"])
    assert report["measured"][pair]["contacts"] == counted
    assert report["measured"][pair]["nets"] == rings[pair]["label"]


def test_islands_strapped_on_metal2_pass(table, tmp_path):
    report = ring.check(_draw(table, tmp_path, nmos=dict(GOOD_N, islands="strapped")))
    assert report["pass"], "\n".join(report["lines"])
    assert report["measured"]["nmos"]["contacts"] == 58


# -----------------------------------------------------------------------------
# One ring against the other
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("nmos, pmos, failing", [
    (dict(GOOD_N, contacts="none"), GOOD_P,                         "nmos"),
    (GOOD_N,                        dict(GOOD_P, contacts="none"),  "pmos"),
], ids=["nmos-fails", "pmos-fails"])
def test_failing_pair_is_not_hidden(nmos, pmos, failing, table, tmp_path):
    report = ring.check(_draw(table, tmp_path, nmos=nmos, pmos=pmos))
    assert not report["pass"]
    assert {pair for pair, _ in _failed(report)} == {failing}


def test_ring_beside_another_passes(table, tmp_path):
    report = ring.check(_draw(table, tmp_path, beside=1.0))
    assert report["pass"], "\n".join(report["lines"])
    assert report["measured"]["nmos"]["contacts"] == 58


@pytest.mark.parametrize("options", [dict(beside=0.0), dict(spur=(0.5, -3.3, 1.0, -2.3)),
                                     dict(spur=(1.0, -1.8, 1.5, -1.2))],
                         ids=["rings-merged", "spur-outside", "spur-inside"])
def test_band_of_other_shape_is_refused(options, table, tmp_path, capsys):
    path = _draw(table, tmp_path, **options)
    with pytest.raises(FouvoError, match="NMOS ring: the band .* is not one rectangle with one rectangular hole"):
        ring.check(path)
    assert cli.main(["check-ring", str(path)]) == 2
    assert "RING PASS" not in capsys.readouterr().out


@pytest.mark.parametrize("inner, outer, passes", [
    ("all",  "none", True),
    ("none", "all",  True),
    ("none", "none", False),
], ids=["inner-contacted", "outer-contacted", "neither"])
def test_nested_rings(inner, outer, passes, table, tmp_path):
    report = ring.check(_draw(table, tmp_path, nmos=dict(GOOD_N, contacts=inner),
                              nested=("nmos", dict(GOOD_N, contacts=outer))))
    assert report["pass"] is passes, "\n".join(report["lines"])


# -----------------------------------------------------------------------------
# Inputs the check cannot judge
# -----------------------------------------------------------------------------

def _bad_input(kind, table, tmp_path):
    """Path and cell of one input that the check cannot judge."""
    path = tmp_path / "vco_gm.gds"
    if kind == "random bytes":
        path.write_bytes(random.Random(7).randbytes(4096))
    elif kind == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(7).randbytes(4096))
    elif kind == "no labels":
        _draw(table, tmp_path, labels=False)
    elif kind == "no nmos gates":
        _draw(table, tmp_path, gates=("pmos",))
    elif kind == "no pmos gates":
        _draw(table, tmp_path, gates=("nmos",))
    elif kind == "slanted contact":
        drawing = _Drawing(table)
        drawing.layout.read(str(_draw(table, tmp_path)))
        drawing.cell = drawing.layout.cell("vco_gm")
        corners = [(-1.25, -1.94), (-1.19, -1.88), (-1.25, -1.82), (-1.31, -1.88)]
        drawing.add("Cont.drawing", db.Polygon([db.Point(_nm(x), _nm(y)) for x, y in corners]))
        drawing.write(path)
    elif kind != "missing":
        _draw(table, tmp_path)
    return path, "vco_core" if kind == "wrong cell" else "vco_gm"


BAD = [
    ("missing",          "is missing"),
    ("random bytes",     "not a GDS stream"),
    ("garbled",          "cannot be read"),
    ("wrong cell",       "no cell 'vco_core'"),
    ("no labels",        "no NMOS pair found; .*no label LA or LB"),
    ("no nmos gates",    "no NMOS pair found; no NMOS gate"),
    ("no pmos gates",    "no PMOS pair found; no PMOS gate"),
    ("slanted contact",  "NMOS ring: the contact at .* is not rectangular"),
]


@pytest.mark.parametrize("kind, message", BAD, ids=[kind.replace(" ", "-") for kind, _ in BAD])
def test_bad_input_raises(kind, message, table, tmp_path, capsys):
    path, cell = _bad_input(kind, table, tmp_path)
    with pytest.raises(FouvoError, match=message):
        ring.check(path, cell=cell)
    assert cli.main(["check-ring", str(path), "--cell", cell]) == 2
    assert "RING PASS" not in capsys.readouterr().out


def test_failing_ring_exits_one(table, tmp_path, capsys):
    assert cli.main(["check-ring", str(_draw(table, tmp_path, nmos=None))]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "RING FAIL"
