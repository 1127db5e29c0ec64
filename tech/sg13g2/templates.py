# -----------------------------------------------------------------------------
# templates.py   User-defined laygo2 templates of SG13G2
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import laygo2.object.database as database
import numpy as np
import yaml
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

HERE = Path(__file__).resolve().parent
TECHNOLOGY = HERE / "sg13g2.yaml"

# metal and via layers from bottom to top, and the rule keys of each via
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = {
    "Via1":    {"size": "V1_a",  "space": "V1_b",  "below": ("V1_c1", "V1_c"), "above": ("Vn_c1", "Vn_c")},
    "Via2":    {"size": "Vn_a",  "space": "Vn_b",  "below": ("Vn_c1", "Vn_c"), "above": ("Vn_c1", "Vn_c")},
    "Via3":    {"size": "Vn_a",  "space": "Vn_b",  "below": ("Vn_c1", "Vn_c"), "above": ("Vn_c1", "Vn_c")},
    "Via4":    {"size": "Vn_a",  "space": "Vn_b",  "below": ("Vn_c1", "Vn_c"), "above": ("Vn_c1", "Vn_c")},
    "TopVia1": {"size": "TV1_a", "space": "TV1_b", "below": ("TV1_c", "TV1_c"), "above": ("TV1_d", "TV1_d")},
    "TopVia2": {"size": "TV2_a", "space": "TV2_b", "below": ("TV2_c", "TV2_c"), "above": ("TV2_d", "TV2_d")},
}
CUTS = tuple(VIAS)

# least width and area of each metal plate, rule keys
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
# Technology values
# -----------------------------------------------------------------------------

def load_technology(path=TECHNOLOGY):
    with open(path) as stream:
        return yaml.safe_load(stream)


class Rules:
    """Rule values of the technology file in nm, each on the kit's grid."""

    def __init__(self, technology):
        self.values = technology["rules"]
        self.drawing = technology["drawing"]
        self.grid = self.nm("grid")

    def nm(self, key):
        return int(round(self.values[key] * 1000))

    def up(self, value):
        return int(math.ceil(value / self.grid - 1e-9)) * self.grid

    def down(self, value):
        return int(math.floor(value / self.grid + 1e-9)) * self.grid


def _rect(layer, x0, y0, x1, y1, purpose="drawing"):
    return Rect(xy=[[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]], layer=[layer, purpose])


def _pin(name, layer, x0, y0, x1, y1):
    return Pin(xy=[[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]], layer=[layer, "pin"], netname=name)


def _instance(cellname, elements, pins, bbox, name, shape, pitch, transform, params):
    """A VirtualInstance whose own origin is the lower left of its bounding box, as laygo2 places it."""
    low = np.array(bbox[0])
    size = np.array(bbox[1]) - low
    for item in list(elements) + list(pins.values()):
        item.xy = np.asarray(item.xy) - low
    return VirtualInstance(name=name, libname="sg13g2", cellname=cellname, xy=np.array([0, 0]),
                           native_elements={f"e{index}": shape_ for index, shape_ in enumerate(elements)},
                           shape=shape, pitch=pitch if pitch is not None else size, unit_size=size,
                           pins=pins, transform=transform, params=params)


def _row(count, size, space, low, high, rules):
    """Start positions of count cuts of size at space, centred in [low, high]."""
    span = count * size + (count - 1) * space
    start = low + rules.down((high - low - span) / 2)
    return [start + index * (size + space) for index in range(count)]


def _fit(size, space, low, high, least=1):
    return max(least, (high - low + space) // (size + space))


# -----------------------------------------------------------------------------
# Vias
# -----------------------------------------------------------------------------

def via_plates(cut, columns, rows, rules, area=(False, False), endcaps=("x", "x")):
    """Cut boxes and the plates below and above them, centred on the origin.

    Each plate has its endcap enclosure along the axis that endcaps names for
    it and the side enclosure across. A plate grows to its metal's least area
    only where area says so, because a via's plates usually join a wire that
    holds the area.
    """
    spec = VIAS[cut]
    size, space = rules.nm(spec["size"]), rules.nm(spec["space"])
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    x0, y0 = -rules.down(width / 2), -rules.down(height / 2)
    cuts = [(x0 + i * (size + space), y0 + j * (size + space)) for i in range(columns) for j in range(rows)]
    index = CUTS.index(cut)
    plates = []
    for (metal, enclosure), grow, axis in zip(((METALS[index], spec["below"]), (METALS[index + 1], spec["above"])),
                                              area, endcaps):
        along, side = (rules.nm(key) for key in enclosure)
        margin_x, margin_y = (along, side) if axis == "x" else (side, along)
        least, least_area = PLATES[metal]
        plate_w = max(width + 2 * margin_x, rules.nm(least))
        plate_h = max(height + 2 * margin_y, rules.nm(least))
        if grow and least_area:
            side = rules.up(math.sqrt(rules.values[least_area]) * 1000)
            plate_w, plate_h = max(plate_w, side), max(plate_h, side)
        plate_w, plate_h = rules.up(plate_w), rules.up(plate_h)
        plates.append((metal, -plate_w // 2 // rules.grid * rules.grid, -plate_h // 2 // rules.grid * rules.grid))
    return [(cut, x, y, x + size, y + size) for x, y in cuts], \
        [(metal, x, y, -x, -y) for metal, x, y in plates]


def via_template(bottom, top, rules, columns=1, rows=1):
    """Via stack from metal bottom to metal top (indices into METALS)."""
    levels = range(bottom, top)

    def shapes(params):
        cols, rws = params.get("columns", columns), params.get("rows", rows)
        below, above = params.get("endcaps", ("x", "x"))
        elements, plates = [], {}
        for level in levels:
            axes = (below if level == bottom else "x", above if level + 1 == top else "x")
            cuts, pair = via_plates(CUTS[level], cols, rws, rules, (level > bottom, level + 1 < top), axes)
            elements += [_rect(*cut) for cut in cuts]
            for metal, *box in pair:
                old = plates.get(metal, box)
                plates[metal] = [min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3])]
        elements += [_rect(metal, *box) for metal, box in plates.items()]
        return elements, plates

    def bbox(params):
        _, plates = shapes(params or {})
        boxes = np.array(list(plates.values()))
        return np.array([[boxes[:, 0].min(), boxes[:, 1].min()], [boxes[:, 2].max(), boxes[:, 3].max()]])

    def pins(params):
        _, plates = shapes(params or {})
        return {metal: _pin(metal, metal, *box) for metal, box in plates.items()}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        params = params or {}
        elements, _ = shapes(params)
        return _instance(f"via_{bottom + 1}_{top + 1}", elements, pins(params), bbox(params), name, shape, pitch,
                         transform, params)

    name = f"via_{_short(METALS[bottom])}_{_short(METALS[top])}"
    return UserDefinedTemplate(name=name, bbox_func=bbox, pins_func=pins, generate_func=generate)


def _short(metal):
    return {"TopMetal1": "t1", "TopMetal2": "t2"}.get(metal, metal[-1])


# -----------------------------------------------------------------------------
# MOS rows
# -----------------------------------------------------------------------------

def mos_row(params, rules, kind):
    """Shapes, pins, bounding box and diffusion roles of one MOS row.

    params: w and l of a finger (nm), units [[name, fingers], ...] sharing
    one source net, dummies (a dummy finger at each end, default True).
    The leftmost diffusion of the first unit is a source, and every unit but
    the last has an even count, so neighbouring units share a source.
    """
    width, length = int(params["w"]), int(params["l"])
    units = [(str(name), int(count)) for name, count in params["units"]]
    dummies = bool(params.get("dummies", True))
    for index, (name, count) in enumerate(units):
        if count < 1 or (count % 2 and index < len(units) - 1):
            raise ValueError(f"unit {name} has {count} fingers; only the last unit may have an odd count")
    if width % rules.grid or length % rules.grid:
        raise ValueError(f"finger {width} x {length} nm is off the {rules.grid} nm grid")

    contact, to_gate = rules.nm("Cnt_a"), rules.nm("Cnt_f")
    to_edge = rules.nm("Cnt_c")
    if width < contact + 2 * to_edge:
        raise ValueError(f"finger {width} nm is narrower than a contact in its Activ ({contact + 2 * to_edge} nm)")
    pitch = length + 2 * to_gate + contact
    owners = ["dummy"] * dummies + [name for name, count in units for _ in range(count)] + ["dummy"] * dummies
    fingers = len(owners)
    centre = [to_edge + contact // 2 + index * pitch for index in range(fingers + 1)]
    active_right = centre[-1] + contact // 2 + to_edge

    # diffusion roles
    roles = []
    first = 1 if dummies else 0
    for index in range(fingers + 1):
        step = min(max(index, first), fingers - first) - first
        owner = None
        for name, count in units:
            if step <= count:
                owner = name
                break
            step -= count
        roles.append("S" if step % 2 == 0 else f"D_{owner}")

    elements = [_rect("Activ", 0, 0, active_right, width)]

    # contacts and straps
    columns = _fit(contact, rules.nm("Cnt_b"), to_edge, width - to_edge)
    rows_y = _row(columns, contact, rules.nm("Cnt_b"), 0, width, rules)
    strap_half = rules.drawing["strap"] // 2
    strap_low, strap_high = rows_y[0] - rules.nm("M1_c1"), rows_y[-1] + contact + rules.nm("M1_c1")
    least = rules.up(rules.values["M1_d"] * 1e6 / rules.drawing["strap"])
    if strap_high - strap_low < least:
        grow = rules.up((least - (strap_high - strap_low)) / 2)
        strap_low, strap_high = strap_low - grow, strap_high + grow
    pins = {}
    for index, x in enumerate(centre):
        for y in rows_y:
            elements.append(_rect("Cont", x - contact // 2, y, x + contact // 2, y + contact))
        elements.append(_rect("Metal1", x - strap_half, strap_low, x + strap_half, strap_high))
        pins[f"SD{index}"] = _pin(roles[index], "Metal1", x - strap_half, strap_low, x + strap_half, strap_high)

    # A dummy's outer diffusion is joined to the diffusion that it shares, so
    # that both of its diffusions sit on one net.
    if dummies:
        bridge = rules.drawing["strap"]
        for outer, inner in ((0, 1), (fingers, fingers - 1)):
            left, right = sorted((centre[outer], centre[inner]))
            elements.append(_rect("Metal1", left - strap_half, strap_low, right + strap_half, strap_low + bridge))

    # gates and their bars
    enclosure = rules.nm("Cnt_d")
    metal_extra = (rules.drawing["gate_metal"] - contact) // 2
    gate_contact = max(strap_high + rules.nm("M1_b") + metal_extra, width + rules.nm("Cnt_e"))
    bar_low, bar_high = gate_contact - enclosure, gate_contact + contact + enclosure
    metal_low, metal_high = gate_contact - metal_extra, gate_contact + contact + metal_extra
    gate_x = [centre[index] + contact // 2 + to_gate for index in range(fingers)]
    middles = [rules.down(x + length / 2) for x in gate_x]
    for x in gate_x:
        elements.append(_rect("GatPoly", x, -rules.nm("Gat_c"), x + length, bar_low))

    groups, start = [], 0
    for owner in owners:
        if groups and groups[-1][0] == owner and owner != "dummy":
            groups[-1][2] = start
        else:
            groups.append([owner, start, start])
        start += 1
    least_metal = rules.up(rules.values["M1_d"] * 1e6 / rules.drawing["gate_metal"])
    gate_count, units_drawn = 0, []
    for owner, low, high in groups:
        cuts = [middles[index] - contact // 2 for index in range(low, high + 1)]
        poly_left = min(cuts[0] - enclosure, gate_x[low])
        poly_right = max(cuts[-1] + contact + enclosure, gate_x[high] + length)
        elements.append(_rect("GatPoly", poly_left, bar_low, poly_right, bar_high))
        for x in cuts:
            elements.append(_rect("Cont", x, gate_contact, x + contact, gate_contact + contact))
        left, right = cuts[0] - metal_extra, cuts[-1] + contact + metal_extra
        if owner == "dummy":
            # The dummy's gate metal runs out to the row's end, where the rail is joined.
            if low == 0:
                left = 0
                pins["DL"] = _pin("DUMMY", "Metal1", left, metal_low, right, metal_high)
            else:
                right = active_right
                pins["DR"] = _pin("DUMMY", "Metal1", left, metal_low, right, metal_high)
        else:
            if right - left < least_metal:
                grow = rules.up((least_metal - (right - left)) / 2)
                left, right = left - grow, right + grow
            pins[f"G{gate_count}"] = _pin(f"G_{owner}", "Metal1", left, metal_low, right, metal_high)
            gate_count += 1
        elements.append(_rect("Metal1", left, metal_low, right, metal_high))
        units_drawn.append((owner, middles[low:high + 1], (left, right)))

    low_edge, high_edge = -rules.nm("Gat_c"), max(bar_high, metal_high)
    if kind == "pmos":
        implant = rules.drawing["implant"]
        elements.append(_rect("pSD", -implant, -implant, active_right + implant, width + implant))
        well = rules.drawing["well_margin"]
        elements.append(_rect("NWell", -well, -well, active_right + well, high_edge + well))
        low_edge = -well
    bbox = [[0, low_edge], [active_right, high_edge]]
    info = {"pitch": pitch, "roles": roles, "centres": centre, "gates": gate_x, "owners": owners,
            "active": [[0, 0], [active_right, width]], "gate_metal": [metal_low, metal_high],
            "strap": [strap_low, strap_high], "units": units_drawn}
    return elements, pins, bbox, info


def mos_template(kind, rules):
    def bbox(params):
        return np.array(mos_row(params, rules, kind)[2])

    def pins(params):
        return mos_row(params, rules, kind)[1]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements, pins_, box, _ = mos_row(params, rules, kind)
        return _instance(kind, elements, pins_, box, name, shape, pitch, transform, params)

    return UserDefinedTemplate(name=kind, bbox_func=bbox, pins_func=pins, generate_func=generate)


# -----------------------------------------------------------------------------
# Taps and rings
# -----------------------------------------------------------------------------

def _tap_line(x0, y0, x1, y1, rules):
    """Contacts along the middle of a tap band, at most one tap pitch apart."""
    contact = rules.nm("Cnt_a")
    pitch = rules.drawing["tap_pitch"]
    margin = rules.nm("Cnt_c")
    horizontal = (x1 - x0) >= (y1 - y0)
    low, high = (x0, x1) if horizontal else (y0, y1)
    count = _fit(contact, pitch - contact, low + margin, high - margin)
    positions = _row(count, contact, pitch - contact, low, high, rules)
    across = rules.down(((y0 + y1) if horizontal else (x0 + x1)) / 2 - contact / 2)
    boxes = [(p, across, p + contact, across + contact) if horizontal else (across, p, across + contact, p + contact)
             for p in positions]
    return [_rect("Cont", *box) for box in boxes]


def _tap_implant(kind, box, rules, hole=None):
    """pSD over a p-tap; NWell under an n-tap and over all that it holds."""
    x0, y0, x1, y1 = box
    if kind == "p":
        margin = rules.nm("pSD_c1")
        return [_rect("pSD", x0 - margin, y0 - margin, x1 + margin, y1 + margin)]
    margin = rules.nm("NW_e")
    return [_rect("NWell", x0 - margin, y0 - margin, x1 + margin, y1 + margin)]


def tap_strip(params, rules, kind):
    """A straight tap of length (x) by the band width, contacted along its middle."""
    length, band = int(params["length"]), int(params.get("band", rules.drawing["tap_width"]))
    box = (0, 0, length, band)
    elements = [_rect("Activ", *box), _rect("Metal1", *box)] + _tap_line(*box, rules) + _tap_implant(kind, box, rules)
    pins = {"TAP": _pin("TAP", "Metal1", *box)}
    return elements, pins, [[0, 0], [length, band]]


def ring(params, rules, kind):
    """A closed tap band around a hole of width by height, origin at the hole's lower left."""
    width, height = int(params["width"]), int(params["height"])
    band = int(params.get("band", rules.drawing["tap_width"]))
    sides = {
        "bottom": (-band, -band, width + band, 0),
        "top":    (-band, height, width + band, height + band),
        "left":   (-band, 0, 0, height),
        "right":  (width, 0, width + band, height),
    }
    # Contacts of the top and bottom run between the sides, whose contacts
    # take the corners.
    elements = []
    for side, box in sides.items():
        elements += [_rect("Activ", *box), _rect("Metal1", *box)]
        if side in ("bottom", "top"):
            elements += _tap_line(0, box[1], width, box[3], rules)
        else:
            elements += _tap_line(box[0], -band, box[2], height + band, rules)
    outer = (-band, -band, width + band, height + band)
    if kind == "p":
        margin = rules.nm("pSD_c1")
        for box in sides.values():
            elements.append(_rect("pSD", box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin))
    else:
        elements += _tap_implant(kind, outer, rules)
    pins = {side: _pin("RING", "Metal1", *box) for side, box in sides.items()}
    low = -band - (rules.nm("pSD_c1") if kind == "p" else rules.nm("NW_e"))
    bbox = [[low, low], [width - low, height - low]]
    return elements, pins, bbox


def shape_template(name, function, rules, kind):
    def bbox(params):
        return np.array(function(params, rules, kind)[2])

    def pins(params):
        return function(params, rules, kind)[1]

    def generate(name_=None, shape=None, pitch=None, transform="R0", params=None):
        elements, pins_, box = function(params, rules, kind)
        return _instance(name, elements, pins_, box, name_, shape, pitch, transform, params)

    return UserDefinedTemplate(name=name, bbox_func=bbox, pins_func=pins,
                               generate_func=lambda name=None, **rest: generate(name, **rest))


# -----------------------------------------------------------------------------
# Library
# -----------------------------------------------------------------------------

def load_templates(technology=None):
    technology = technology or load_technology()
    rules = Rules(technology)
    library = database.TemplateLibrary(name=technology["libname"])
    library.append(mos_template("nmos", rules))
    library.append(mos_template("pmos", rules))
    library.append(shape_template("ptap", tap_strip, rules, "p"))
    library.append(shape_template("ntap", tap_strip, rules, "n"))
    library.append(shape_template("ring_p", ring, rules, "p"))
    library.append(shape_template("ring_n", ring, rules, "n"))
    for bottom in range(len(METALS) - 1):
        for top in range(bottom + 1, len(METALS)):
            library.append(via_template(bottom, top, rules))
    return library
