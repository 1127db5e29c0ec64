# -----------------------------------------------------------------------------
# ring.py   Guard rings around the cross-coupled pairs
# -----------------------------------------------------------------------------

from fractions import Fraction

import klayout.db as db

from fouvo import FouvoError
from fouvo.checks.geometry import named_cell, read_layout
from fouvo.layout import tech

PORTS     = ("LA", "LB")
GAP_LIMIT = 1.0      # um of centre line between neighbouring contacts, edge to edge

METALS = (
    ("Metal1",    "Via1"),
    ("Metal2",    "Via2"),
    ("Metal3",    "Via3"),
    ("Metal4",    "Via4"),
    ("Metal5",    "TopVia1"),
    ("TopMetal1", "TopVia2"),
    ("TopMetal2", None),
)
DEVICES = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing")

RINGS = (
    # pair    tap        rail
    ("nmos",  "p-tap",   "VSS"),
    ("pmos",  "n-tap",   "VDD"),
)


# -----------------------------------------------------------------------------
# Layers and labels
# -----------------------------------------------------------------------------

def _names():
    names = list(DEVICES)
    for metal, via in METALS:
        names += [f"{metal}.drawing", f"{metal}.pin", f"{metal}.text"]
        if via:
            names.append(f"{via}.drawing")
    return names


def _table(table):
    table = tech.read_table() if table is None else table
    missing = [name for name in _names() if name not in table]
    if missing:
        raise FouvoError(f"the layer table has no {', '.join(missing)}")
    return table


def _top_labels(layout, cell, table):
    """(metal, text, point) of every label on a metal text layer of the cell itself."""
    labels = []
    for metal, _ in METALS:
        index = layout.find_layer(*table[f"{metal}.text"])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.append((metal, shape.text.string, db.Point(shape.text.x, shape.text.y)))
    return labels


def _inside_point(polygon):
    """A point inside the polygon: the box centre of its first trapezoid."""
    return polygon.decompose_trapezoids()[0].bbox().center()


# -----------------------------------------------------------------------------
# Connectivity
# -----------------------------------------------------------------------------

def _stack(extractor, layer):
    """Metal1 up to TopMetal2 joined through the vias, pins counted as metal."""
    metals, below = {}, None
    for metal, via in METALS:
        conductor = layer(extractor, f"{metal}.drawing") + layer(extractor, f"{metal}.pin")
        extractor.register(conductor, metal)
        metals[metal] = conductor
        extractor.connect(conductor)
        if below is not None:
            extractor.connect(below, conductor)
        if via:
            below = layer(extractor, f"{via}.drawing")
            extractor.connect(below)
            extractor.connect(conductor, below)
    return metals


def _named(extractor, metals, labels):
    names = {}
    for metal, text, point in labels:
        net = extractor.probe_net(metals[metal], point)
        if net is not None:
            names.setdefault(net.cluster_id, set()).add(text)
    return names


class _Nets:
    """Flat nets of the cell from poly and diffusion up to TopMetal2, named by
    the cell's own labels, and the nets of the metal stack alone."""

    def __init__(self, layout, cell, table, labels):
        self.flat = {}

        def layer(extractor, name):
            index = layout.layer(*table[name])
            if name not in self.flat:
                self.flat[name] = db.Region(cell.begin_shapes_rec(index)).merged()
            return extractor.make_layer(index, name)

        # devices
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        activ, poly, contact = (layer(self.extractor, name)
                                for name in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing"))
        diffusion = activ - poly
        self.extractor.register(diffusion, "diffusion")
        self.poly, self.contact = poly, contact
        for name in ("pSD.drawing", "NWell.drawing"):
            layer(self.extractor, name)

        # metal stack
        self.metal = _stack(self.extractor, layer)
        for metal, _ in METALS:
            self.flat[metal] = self.flat[f"{metal}.drawing"] + self.flat[f"{metal}.pin"]

        for one in (diffusion, poly, contact):
            self.extractor.connect(one)
        self.extractor.connect(contact, diffusion)
        self.extractor.connect(contact, poly)
        self.extractor.connect(contact, self.metal["Metal1"])
        self.extractor.extract_netlist()
        self.names = _named(self.extractor, self.metal, labels)

        # The tap band joins every contact on it, so the Metal1 over a ring
        # contact is traced again through metal and vias only.
        self.wiring = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.wiring_metal = _stack(self.wiring, layer)
        self.wiring.extract_netlist()
        self.wiring_names = _named(self.wiring, self.wiring_metal, labels)

    def _net(self, layer, polygon):
        return self.extractor.probe_net(layer, _inside_point(polygon))

    def labels(self, net):
        return set() if net is None else self.names.get(net.cluster_id, set())

    def on_poly(self, polygon):
        return self.labels(self._net(self.poly, polygon))

    def on_contact(self, polygon):
        return self._net(self.contact, polygon)

    def on_metal(self, polygon):
        """Labels of the Metal1 over a contact, through metal and vias only."""
        net = self.wiring.probe_net(self.wiring_metal["Metal1"], _inside_point(polygon))
        return set() if net is None else self.wiring_names.get(net.cluster_id, set())


# -----------------------------------------------------------------------------
# Holes
# -----------------------------------------------------------------------------

def _holes(polygon):
    holes = db.Region()
    for index in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return holes.merged()


def _held(region, gates):
    """Most gates that the holes of any one polygon of region hold."""
    return max((gates.inside(_holes(polygon)).count() for polygon in region.each() if polygon.holes()), default=0)


# -----------------------------------------------------------------------------
# Centre line
# -----------------------------------------------------------------------------

# bottom, right, top and left side turned onto the bottom, counter-clockwise
TURNS = (db.Trans.R0, db.Trans.R270, db.Trans.R180, db.Trans.R90)


def _frame(polygon):
    """Outer and inner box of a band that is one rectangle with one rectangular hole, else None."""
    if polygon.holes() != 1:
        return None
    outer = db.Polygon(list(polygon.each_point_hull()))
    inner = db.Polygon(list(polygon.each_point_hole(0)))
    if not (outer.is_box() and inner.is_box()):
        return None
    outer, inner = outer.bbox(), inner.bbox()
    if not (outer.left < inner.left and outer.bottom < inner.bottom and inner.right < outer.right
            and inner.top < outer.top):
        return None
    return outer, inner


def _boxes(contacts, dbu, where):
    boxes = []
    for contact in contacts.each():
        for piece in contact.decompose_trapezoids():
            if not piece.is_box():
                centre = piece.bbox().center()
                raise FouvoError(f"{where}: the contact at ({centre.x * dbu:g}, {centre.y * dbu:g}) um is not "
                                 f"rectangular, so its place on the ring cannot be measured")
            boxes.append(piece.bbox())
    return boxes


def _under(outer, inner, box):
    """x extent of box within the band's lower side, which the mitres from the
    outer to the inner corners bound, or None."""
    bottom = max(box.bottom, outer.bottom)
    if bottom >= min(box.top, inner.bottom):
        return None
    rise = Fraction(bottom - outer.bottom, inner.bottom - outer.bottom)
    left = max(box.left, outer.left + rise * (inner.left - outer.left))
    right = min(box.right, outer.right - rise * (outer.right - inner.right))
    return (left, right) if left < right else None


def _largest_gap(outer, inner, boxes):
    """Longest stretch of the centre line (dbu) between neighbouring contacts, edge to edge."""
    spans, start = [], Fraction(0)
    for rotate in TURNS:
        big, small = rotate * outer, rotate * inner
        first, last = Fraction(big.left + small.left, 2), Fraction(big.right + small.right, 2)
        for box in boxes:
            extent = _under(big, small, rotate * box)
            if extent is not None:
                low, high = (min(max(end, first), last) - first + start for end in extent)
                spans.append((low, high))
        start += last - first
    if not spans:
        return start

    # sorted spans, wrapping around
    spans.sort()
    gaps, reach = [], spans[0][1]
    for low, high in spans[1:]:
        gaps.append(low - reach)
        reach = max(reach, high)
    gaps.append(spans[0][0] + start - reach)
    return max(max(gaps), Fraction(0))


# -----------------------------------------------------------------------------
# One ring
# -----------------------------------------------------------------------------

def _net_text(nets, found):
    if not found:
        return "none"
    texts = ["/".join(sorted(nets.labels(net))) or "unlabelled" for net in found]
    return ", ".join(sorted(texts))


def _judge(nets, band, rail, dbu, where):
    """Contact and net verdicts of one closed band around the gates."""
    frame = _frame(band)
    if frame is None:
        box = band.bbox().to_dtype(dbu)
        raise FouvoError(f"{where}: the band from ({box.left:g}, {box.bottom:g}) to ({box.right:g}, "
                         f"{box.top:g}) um around the pair is not one rectangle with one rectangular hole "
                         f"({band.holes()} holes, {band.num_points_hull()} outer corners), "
                         f"so the gaps between its contacts cannot be measured")
    band = db.Region(band)
    contacts = nets.flat["Cont.drawing"].inside(band)
    covered = contacts.inside(nets.flat["Metal1"])
    found, counted = {}, db.Region()
    for contact in covered.each():
        net = nets.on_contact(contact)
        if net is not None:
            found[net.cluster_id] = net
        if nets.labels(net) == {rail} and rail in nets.on_metal(contact):
            counted.insert(contact)
    gap = _largest_gap(*frame, _boxes(counted, dbu, where))
    contacted = not counted.is_empty() and gap <= round(GAP_LIMIT / dbu)
    found = [found[key] for key in sorted(found)]
    on_rail = len(found) == 1 and nets.labels(found[0]) == {rail}
    return {"contacted": contacted, "contacts": counted.count(), "gap": float(gap) * dbu,
            "nets": _net_text(nets, found), "on_rail": on_rail}


def _ring(nets, pair, tap, rail, gates, band, dbu, where):
    rows, measured = [], {"gates": gates.count()}
    rows.append((f"{pair} pair", "gates", str(gates.count()), True))

    candidates = []
    for polygon in band.each():
        if polygon.holes() and (gates - _holes(polygon)).is_empty():
            candidates.append(polygon)
    measured["closed"] = bool(candidates)
    if not candidates:
        held = _held(band, gates)
        text = f"no, no {tap} band" if band.is_empty() else f"no, {held} of {gates.count()} gates in a hole"
        rows.append((f"{pair} ring", "closed", text, False))
        rows.append((f"{pair} ring", "contacts every 1 um", "no, no closed ring", False))
        rows.append((f"{pair} ring", "net", "none, no closed ring", False))
        measured.update(contacted=False, contacts=0, gap=None, nets="none", on_rail=False)
        return rows, measured

    # Nested rings are allowed, so the ring with the most verdicts met is judged.
    judged = [_judge(nets, polygon, rail, dbu, where) for polygon in candidates]
    areas = [polygon.area() for polygon in candidates]
    order = sorted(range(len(judged)),
                   key=lambda index: (-(judged[index]["contacted"] + judged[index]["on_rail"]), areas[index]))
    best = judged[order[0]]
    measured.update(best)
    rows.append((f"{pair} ring", "closed", "yes", True))
    rows.append((f"{pair} ring", "contacts every 1 um",
                 f"{'yes' if best['contacted'] else 'no'}, {best['contacts']} contacts on {rail}, "
                 f"gaps up to {best['gap']:.3f} um", best["contacted"]))
    rows.append((f"{pair} ring", "net", best["nets"], best["on_rail"]))
    return rows, measured


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def _format(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(3)]
    return [f"{subject:<{widths[0]}}   {measure:<{widths[1]}}   {value:<{widths[2]}}   "
            f"{'pass' if ok else 'fail'}" for subject, measure, value, ok in rows]


def check(gds_path, cell="vco_gm", table=None):
    """Hold the guard rings of both cross-coupled pairs in cell of gds_path."""
    table = _table(table)
    layout = read_layout(gds_path)
    top = named_cell(layout, cell, gds_path)
    labels = _top_labels(layout, top, table)

    # Only the cell's own labels name nets, so they are read before flattening
    # and the copies that flattening brings up from subcells are dropped.
    top.flatten(True)
    for metal, _ in METALS:
        index = layout.find_layer(*table[f"{metal}.text"])
        if index is not None:
            top.shapes(index).clear()
    nets = _Nets(layout, top, table, labels)
    flat = nets.flat

    # devices as the kit's deck reads them
    gates = flat["GatPoly.drawing"] & flat["Activ.drawing"]
    nwell = flat["NWell.drawing"]
    plus = flat["Activ.drawing"] & flat["pSD.drawing"]
    bands = {
        "p-tap": (plus - nwell - flat["GatPoly.drawing"]).merged(),
        "n-tap": ((flat["Activ.drawing"] & nwell) - flat["pSD.drawing"] - flat["GatPoly.drawing"]).merged(),
    }
    sides = {"nmos": gates - nwell, "pmos": gates & nwell}
    named = set().union(*nets.names.values())

    rows, measured = [], {}
    for pair, tap, rail in RINGS:
        pair_gates = db.Region()
        for gate in sides[pair].each():
            if nets.on_poly(gate) & set(PORTS):
                pair_gates.insert(gate)
        if pair_gates.is_empty():
            why = (f"cell {cell} has no label {' or '.join(PORTS)} on metal" if not named & set(PORTS)
                   else f"no {pair.upper()} gate in cell {cell} has its poly on {' or '.join(PORTS)}")
            raise FouvoError(f"{gds_path}: no {pair.upper()} pair found; {why}")
        where = f"{gds_path}: {pair.upper()} ring"
        found, measured[pair] = _ring(nets, pair, tap, rail, pair_gates.merged(), bands[tap], layout.dbu, where)
        rows += found

    return {
        "pass":     all(row[3] for row in rows),
        "lines":    _format(rows),
        "measured": measured,
    }
