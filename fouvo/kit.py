# -----------------------------------------------------------------------------
# kit.py   Metal stack and rule values read from the kit
# -----------------------------------------------------------------------------

import difflib
import json
import math
import os
import re
from pathlib import Path

from fouvo import FouvoError, files

# -----------------------------------------------------------------------------
# Kit files
# -----------------------------------------------------------------------------

# Paths inside $PDK_ROOT/<kit>. Only the kit on this machine is known.
KITS = {
    "ihp-sg13g2": {
        "itf":    "libs.tech/parasitics/itf/sg13g2_typ.itf",
        "rules":  "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        "models": "libs.tech/ngspice/models/resistors_mod.lib",
    },
}

# Dielectrics and conductors of each kit's ITF, top to bottom. Some dielectrics
# can be dropped without leaving any conductor out of place (the passivation,
# either of the two oxTopMetal2 entries, nitride, Trench), so the ITF is held
# to the whole list.
LAYERS = {
    "ihp-sg13g2": (
        "air", "nitTop", "oxTopMetal2", "oxTopMetal2", "TopMetal2",
        "oxTopMetal1", "TopMetal1", "ox5", "Metal5", "ox4", "Metal4", "ox3", "Metal3",
        "ox2", "Metal2", "ox1", "Metal1",
        "dummyOx", "nitride", "GatPoly", "fox", "Activ", "Trench",
    ),
}

# ITF fields that hold a positive size, resistance or permittivity
POSITIVE = {
    "DIELECTRIC": ("THICKNESS", "ER"),
    "CONDUCTOR":  ("THICKNESS", "RPSQ"),
    "VIA":        ("AREA", "RPV"),
}

METALS = ("TopMetal2", "TopMetal1", "Metal1")

# rule values the spiral, its crossovers, the shield and the substrate tie use
RULES = (
    "grid",
    "TM2_a", "TM2_b", "TM2_bR", "TM2_bR_w", "TM2_bR_cr",
    "TM1_a", "TM1_b",
    "TV2_a", "TV2_b", "TV2_c", "TV2_d",
    "M1_a", "M1_b", "M1_c1",
    "Act_a", "Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_c", "pSD_c1",
)

EPSILON0 = 8.8541878128e-12

_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def kit_files(kit, pdk_root=None):
    if kit not in KITS:
        raise FouvoError(f"kit {kit!r} is not on this machine; known kits: {', '.join(KITS)}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise FouvoError("PDK_ROOT is not set, so the kit's files cannot be found")
    return {key: Path(root) / kit / path for key, path in KITS[kit].items()}


def _number(text, where):
    if not _NUMBER.match(text.strip()):
        raise FouvoError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FouvoError(f"{where}: {text!r} is not a finite number")
    return value


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise FouvoError(f"{what} {path} is missing")
    return path.read_text(errors="replace")


# -----------------------------------------------------------------------------
# ITF
# -----------------------------------------------------------------------------

_ITF_ENTRY = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^}]*)\}\s*$")


def read_itf(path):
    """Layers from top to bottom, each {kind, name, line, fields}."""
    layers = []
    for number, line in enumerate(_read(path, "ITF").splitlines(), 1):
        body = line.split("$", 1)[0].strip()
        if not body or body.startswith("TECHNOLOGY"):
            continue
        found = _ITF_ENTRY.match(body)
        if not found:
            raise FouvoError(f"{path}:{number}: cannot read {body!r}")
        kind, name, text = found.groups()
        fields = {}
        for item in text.split():
            key, _, value = item.partition("=")
            if not value or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", key):
                raise FouvoError(f"{path}:{number}: field {item!r} has no value")
            fields[key] = value
        layers.append({"kind": kind, "name": name, "line": number, "fields": fields})
    if not layers:
        raise FouvoError(f"{path}: no layers")
    return layers


def place_layers(layers, path):
    """Heights above the substrate in um.

    The ITF embeds each conductor in the dielectric listed above it, with the
    conductor's bottom on that dielectric's bottom, so a 4.8 um oxide above
    TopMetal1 holds TopMetal1 itself.
    """
    def field(layer, key):
        if key not in layer["fields"]:
            raise FouvoError(f"{path}:{layer['line']}: {layer['name']} has no {key}")
        where = f"{path}:{layer['line']} {layer['name']} {key}"
        value = _number(layer["fields"][key], where)
        if key in POSITIVE[layer["kind"]] and value <= 0:
            raise FouvoError(f"{where}: {layer['fields'][key]!r} is not above zero")
        return value

    dielectrics, conductors, vias = [], {}, {}
    stacked = [layer for layer in layers if layer["kind"] != "VIA"]
    bottom = 0.0
    placed = []
    for layer in reversed(stacked):
        if layer["kind"] == "DIELECTRIC":
            thickness = field(layer, "THICKNESS")
            placed.append((layer, bottom, bottom + thickness))
            dielectrics.append({"name": layer["name"], "bottom_um": round(bottom, 9), "top_um": round(bottom + thickness, 9),
                                "er": field(layer, "ER")})
            bottom += thickness

    # conductors: each on the bottom of its own dielectric, the one listed just above it
    hosts = {}
    for index, layer in enumerate(stacked):
        if layer["kind"] != "CONDUCTOR":
            continue
        above = [one for one in stacked[:index] if one["kind"] == "DIELECTRIC"]
        if not above:
            raise FouvoError(f"{path}:{layer['line']}: {layer['name']} has no dielectric above it")
        host = next(one for one in placed if one[0] is above[-1])
        if id(above[-1]) in hosts:
            raise FouvoError(f"{path}:{layer['line']}: {layer['name']} sits in {above[-1]['name']} with "
                             f"{hosts[id(above[-1])]}, so a dielectric between them is missing")
        hosts[id(above[-1])] = layer["name"]
        thickness = field(layer, "THICKNESS")
        conductors[layer["name"]] = {
            "bottom_um": round(host[1], 9), "top_um": round(host[1] + thickness, 9), "thickness_um": thickness,
            "sheet_ohm": field(layer, "RPSQ"), "host": host[0]["name"],
        }

    # vias: each rises from the top of one conductor to the bottom of another
    for layer in layers:
        if layer["kind"] != "VIA":
            continue
        for key in ("FROM", "TO"):
            if key not in layer["fields"]:
                raise FouvoError(f"{path}:{layer['line']}: via {layer['name']} has no {key}")
        ends = [layer["fields"][key] for key in ("FROM", "TO")]
        unknown = [name for name in ends if name not in conductors]
        if unknown:
            raise FouvoError(f"{path}:{layer['line']}: via {layer['name']} joins {unknown[0]}, "
                             f"which is not a conductor")
        low, high = (conductors[name] for name in ends)
        if high["bottom_um"] <= low["top_um"]:
            raise FouvoError(f"{path}:{layer['line']}: via {layer['name']} has no height, as {ends[1]} starts at "
                             f"{high['bottom_um']:g} um and {ends[0]} ends at {low['top_um']:g} um")
        vias[layer["name"]] = {"from": ends[0], "to": ends[1],
                               "area_um2": field(layer, "AREA"), "ohm": field(layer, "RPV")}
    return dielectrics, conductors, vias


def check_layers(layers, expected, path, kit):
    """Refuse an ITF whose dielectrics and conductors differ from the kit's list."""
    stacked = [layer for layer in layers if layer["kind"] != "VIA"]
    names = [layer["name"] for layer in stacked]
    for change, low, high, first, last in difflib.SequenceMatcher(a=expected, b=names, autojunk=False).get_opcodes():
        if change == "equal":
            continue
        if change == "delete":
            if not low:
                place = f"above {expected[high]}"
            elif high == len(expected):
                place = f"below {expected[low - 1]}"
            else:
                place = f"between {expected[low - 1]} and {expected[high]}"
            raise FouvoError(f"{path}: layer {expected[low]} is missing {place}, where the {kit} stack has it")
        layer = stacked[first]
        if change == "insert":
            raise FouvoError(f"{path}:{layer['line']}: layer {layer['name']} is not in the {kit} stack")
        raise FouvoError(f"{path}:{layer['line']}: layer {layer['name']} stands where the {kit} stack has "
                         f"{expected[low]}")


def gap(dielectrics, low, high, where="the stack"):
    """Height and series permittivity of the oxide between two heights."""
    if high <= low:
        raise FouvoError(f"{where}: no gap between {low:g} um and {high:g} um")
    inverse = 0.0
    for layer in dielectrics:
        overlap = min(high, layer["top_um"]) - max(low, layer["bottom_um"])
        if overlap > 0:
            inverse += overlap / layer["er"]
    height = high - low
    return round(height, 9), round(height / inverse, 9)


# -----------------------------------------------------------------------------
# Rule values and the wiring temperature coefficient
# -----------------------------------------------------------------------------

def read_rules(path):
    text = _read(path, "DRC rule file")
    try:
        table = json.loads(text)["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise FouvoError(f"{path}: cannot read the rule values ({error})") from None
    rules = {}
    for key in RULES:
        if key not in table:
            raise FouvoError(f"{path}: rule {key} is missing")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise FouvoError(f"{path}: rule {key} = {value!r} is not a number")
        rules[key] = float(value)
    return rules


def read_wiring_tc(path):
    """TC1 of the kit's aluminium wiring model (subcircuit Rparasitic)."""
    text = _read(path, "resistor model file")
    found = re.search(r"\.subckt\s+Rparasitic\b.*?\n\.param\s+([^\n]*)", text, re.I | re.S)
    if not found:
        raise FouvoError(f"{path}: no .subckt Rparasitic with a .param line")
    value = re.search(r"\bTC1\s*=\s*(\S+)", found.group(1), re.I)
    if not value:
        raise FouvoError(f"{path}: Rparasitic has no TC1")
    return _number(value.group(1), f"{path} Rparasitic TC1")


# -----------------------------------------------------------------------------
# Stack
# -----------------------------------------------------------------------------

def read_stack(kit="ihp-sg13g2", pdk_root=None, itf=None, rules=None, models=None):
    found = kit_files(kit, pdk_root)
    paths = {"itf": Path(itf or found["itf"]), "rules": Path(rules or found["rules"]),
             "models": Path(models or found["models"])}
    layers = read_itf(paths["itf"])
    check_layers(layers, LAYERS[kit], paths["itf"], kit)
    dielectrics, conductors, vias = place_layers(layers, paths["itf"])
    for name in METALS:
        if name not in conductors:
            raise FouvoError(f"{paths['itf']}: conductor {name} is missing")
    if "TopVia2" not in vias:
        raise FouvoError(f"{paths['itf']}: via TopVia2 is missing")
    values = read_rules(paths["rules"])

    top2, top1, metal1 = (conductors[name] for name in METALS)
    shield_height, shield_er = gap(dielectrics, metal1["top_um"], top2["bottom_um"],
                                   f"{paths['itf']}: Metal1 to TopMetal2")
    cross_height, cross_er = gap(dielectrics, top1["top_um"], top2["bottom_um"],
                                 f"{paths['itf']}: TopMetal1 to TopMetal2")
    metals = {name: {key: conductors[name][key] for key in ("bottom_um", "top_um", "thickness_um", "sheet_ohm")}
              for name in METALS}
    host = next(layer for layer in dielectrics if layer["name"] == conductors["TopMetal2"]["host"])
    return {
        "kit": kit,
        "files": {key: str(path) for key, path in paths.items()},
        "grid_um": values["grid"],
        "metals": metals,
        "topvia2": {"ohm": vias["TopVia2"]["ohm"], "area_um2": vias["TopVia2"]["area_um2"]},
        "heights": {
            "tm2_to_m1_um": shield_height, "tm2_to_m1_er": shield_er,
            "tm2_to_tm1_um": cross_height, "tm2_to_tm1_er": cross_er,
            "tm2_side_er": host["er"],
        },
        "dielectrics": [{key: layer[key] for key in ("name", "bottom_um", "top_um", "er")} for layer in dielectrics],
        "wiring_tc1": read_wiring_tc(paths["models"]),
        "rules": values,
    }


def load_stack(path):
    stack = files.read_json(path, "'fouvo stack'")
    for key in ("metals", "heights", "rules", "topvia2", "wiring_tc1", "grid_um"):
        if key not in stack:
            raise FouvoError(f"{path}: the stack has no {key}")
    return stack


def write_stack(stack, path):
    return files.write_json(path, stack)
