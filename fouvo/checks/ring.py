# -----------------------------------------------------------------------------
# ring.py   Guard rings around the cross-coupled pairs
# -----------------------------------------------------------------------------

import klayout.db as db

from fouvo import FouvoError
from fouvo.checks.geometry import named_cell, read_layout
from fouvo.layout import tech

PORTS         = ("LA", "LB")
CONTACT_REACH = 0.5      # um each side of a ring contact, so contacts more than 1 um apart leave a gap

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

class _Nets:
    """Flat nets of the cell from poly and diffusion up to TopMetal2, named by
    the cell's own labels."""

    def __init__(self, layout, cell, table, labels):
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.flat = {}

        def layer(name):
            index = layout.layer(*table[name])
            self.flat[name] = db.Region(cell.begin_shapes_rec(index)).merged()
            return self.extractor.make_layer(index, name)

        # devices
        activ, poly, contact = layer("Activ.drawing"), layer("GatPoly.drawing"), layer("Cont.drawing")
        diffusion = activ - poly
        self.extractor.register(diffusion, "diffusion")
        self.poly, self.contact = poly, contact
        for name in ("pSD.drawing", "NWell.drawing"):
            layer(name)

        # metal stack, pins counted as metal
        self.metal = {}
        below = None
        for metal, via in METALS:
            conductor = layer(f"{metal}.drawing") + layer(f"{metal}.pin")
            self.extractor.register(conductor, metal)
            self.metal[metal] = conductor
            self.flat[metal] = self.flat[f"{metal}.drawing"] + self.flat[f"{metal}.pin"]
            self.extractor.connect(conductor)
            if below is not None:
                self.extractor.connect(below, conductor)
            if via:
                below = layer(f"{via}.drawing")
                self.extractor.connect(below)
                self.extractor.connect(conductor, below)

        for one in (diffusion, poly, contact):
            self.extractor.connect(one)
        self.extractor.connect(contact, diffusion)
        self.extractor.connect(contact, poly)
        self.extractor.connect(contact, self.metal["Metal1"])
        self.extractor.extract_netlist()

        # names from labels on metal
        self.names = {}
        for metal, text, point in labels:
            net = self.extractor.probe_net(self.metal[metal], point)
            if net is not None:
                self.names.setdefault(net.cluster_id, set()).add(text)

    def _net(self, layer, polygon):
        return self.extractor.probe_net(layer, _inside_point(polygon))

    def labels(self, net):
        return set() if net is None else self.names.get(net.cluster_id, set())

    def on_poly(self, polygon):
        return self.labels(self._net(self.poly, polygon))

    def on_contact(self, polygon):
        return self._net(self.contact, polygon)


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
# One ring
# -----------------------------------------------------------------------------

def _net_text(nets, found):
    if not found:
        return "none"
    texts = ["/".join(sorted(nets.labels(net))) or "unlabelled" for net in found]
    return ", ".join(sorted(texts))


def _judge(nets, band, gates, rail, reach):
    """Contact and net verdicts of one closed band around the gates."""
    contacts = nets.flat["Cont.drawing"].inside(band)
    covered = contacts.inside(nets.flat["Metal1"])
    found, counted = {}, db.Region()
    for contact in covered.each():
        net = nets.on_contact(contact)
        if net is not None:
            found[net.cluster_id] = net
        if nets.labels(net) == {rail}:
            counted.insert(contact)
    loop = (counted.sized(reach) & band).merged()
    contacted = _held(loop, gates) == gates.count()
    found = [found[key] for key in sorted(found)]
    on_rail = len(found) == 1 and nets.labels(found[0]) == {rail}
    return {"contacted": contacted, "contacts": counted.count(), "nets": _net_text(nets, found),
            "on_rail": on_rail}


def _ring(nets, pair, tap, rail, gates, band, reach):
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
        measured.update(contacted=False, contacts=0, nets="none", on_rail=False)
        return rows, measured

    # Nested rings are allowed, so the ring with the most verdicts met is judged.
    judged = [_judge(nets, db.Region(polygon), gates, rail, reach) for polygon in candidates]
    areas = [polygon.area() for polygon in candidates]
    order = sorted(range(len(judged)),
                   key=lambda index: (-(judged[index]["contacted"] + judged[index]["on_rail"]), areas[index]))
    best = judged[order[0]]
    measured.update(best)
    rows.append((f"{pair} ring", "closed", "yes", True))
    rows.append((f"{pair} ring", "contacts every 1 um",
                 f"{'yes' if best['contacted'] else 'no'}, {best['contacts']} contacts on {rail}",
                 best["contacted"]))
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
    reach = round(CONTACT_REACH / layout.dbu)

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
        found, measured[pair] = _ring(nets, pair, tap, rail, pair_gates.merged(), bands[tap], reach)
        rows += found

    return {
        "pass":     all(row[3] for row in rows),
        "lines":    _format(rows),
        "measured": measured,
    }
