# -----------------------------------------------------------------------------
# settings.py   Sizing settings, corners and kit rules of the VCO
# -----------------------------------------------------------------------------

import json
import math
from pathlib import Path

from fouvo import FouvoError, files, gmid, kit

CAP_CORNERS = ("typ", "wcs", "bcs")

# kit rule values that bound the bank's and varactor's passives
RULES = {"Mim_a": "least cap_cmim side", "Mim_g": "largest cap_cmim area", "Rppd_a": "least rppd width"}

# Kind, least and largest value and unit of every key. A largest value of
# None stands for the least VDD of the corners and crossings.
SCHEMA = {
    "vco": {
        "carrier_mhz":           ("number", 100.0, 1000.0, "MHz"),
        "window_mhz":            ("pair", 100.0, 1000.0, "MHz"),
        "bench_shift":           ("number", 1.0, 1.1, ""),
        "prediction_rise_pct":   ("pair", 0.0, 5.0, "%"),
        "spec_bounds_only":      ("names", 0, 8, ""),
        "vtune_v":               ("pair", 0.0, None, "V"),
        "vtune_middle_v":        ("number", 0.0, None, "V"),
        "vtune_step_v":          ("number", 0.01, 0.1, "V"),
        "middle_code":           ("count", 0, 15, ""),
        "carrier_tolerance_pct": ("number", 0.01, 5.0, "%"),
        "max_codes":             ("count", 1, 16, "codes"),
        "iref_ua":               ("number", 1.0, 100.0, "uA"),
        "load_ff":               ("number", 1.0, 1000.0, "fF"),
        "margin":                ("number", 1.0, 5.0, ""),
        "startup_margin":        ("number", 1.0, 5.0, ""),
        "core_current_aim_ma":   ("number", 0.01, 5.0, "mA"),
        "headroom_min_mv":       ("number", 10.0, 500.0, "mV"),
        "ratio_corners":         ("names", 1, 16, ""),
        "band_mhz":              ("pair", 100.0, 2000.0, "MHz"),
        "band_points":           ("count", 8, 500, "points"),
        "max_ratio":             ("count", 1, 500, ""),
        "overlap_min":           ("number", 0.01, 1.0, ""),
        "l_scale":               ("pair", 0.5, 1.5, ""),
    },
    "pair": {
        "l_n_um":       ("number", 0.13, 10.0, "um"),
        "l_p_um":       ("number", 0.13, 10.0, "um"),
        "gm_id":        ("pair", 1.0, 40.0, "/V"),
        "gm_id_step":   ("number", 0.1, 5.0, "/V"),
        "finger_um":    ("number", 0.5, 10.0, "um"),
        "budget_share": ("number", 0.5, 1.0, ""),
    },
    "tail": {
        "l_um":       ("list", 0.13, 10.0, "um"),
        "gm_id":      ("pair", 1.0, 40.0, "/V"),
        "gm_id_step": ("number", 0.1, 5.0, "/V"),
        "finger_um":  ("number", 0.5, 10.0, "um"),
    },
    "enable": {
        "switch":     ("device", None, None, ""),
        "pulldown":   ("device", None, None, ""),
        "inverter_n": ("device", None, None, ""),
        "inverter_p": ("device", None, None, ""),
    },
    "bank": {
        "bits":              ("count", 1, 8, "bits"),
        "step_pct":          ("number", 0.1, 20.0, "%"),
        "switch_l_um":       ("number", 0.13, 10.0, "um"),
        "switch_q":          ("number", 1.0, 1000.0, ""),
        "switch_finger_um":  ("number", 0.15, 10.0, "um"),
        "pullup":            ("device", None, None, ""),
        "fixed_side_max_um": ("number", 1.0, 500.0, "um"),
        "passes":            ("count", 1, 10, "passes"),
    },
    "varactor": {
        "overlap":         ("number", 0.5, 4.0, "code steps"),
        "l_um":            ("number", 0.13, 10.0, "um"),
        "finger_um":       ("number", 0.15, 10.0, "um"),
        "coupling":        ("number", 1.0, 20.0, ""),
        "bias_kohm":       ("number", 1.0, 1000.0, "kohm"),
        "bias_w_um":       ("number", 0.1, 10.0, "um"),
        "bias_segment_um": ("number", 1.0, 200.0, "um"),
        "step_aim_v":      ("number", 0.0, None, "V"),
        "step_margin_v":   ("number", 0.0, 0.3, "V"),
        "divider_units":   ("count", 2, 100, "units"),
        "divider_kohm":    ("number", 1.0, 1000.0, "kohm"),
        "decoupling":      ("number", 1.0, 100.0, ""),
    },
    "large": {
        "amplitudes_v": ("list", 0.01, 2.4, "V"),
    },
}

# keys of a device of the enable or the bank's pull-up, with their bounds
DEVICE = {"w_um": ("number", 0.15, 100.0, "um"), "l_um": ("number", 0.13, 10.0, "um"), "ng": ("count", 1, 64, "")}

# steps of gm/Id that the pair and tail search may take, the choices of
# both together, and the lengths and amplitudes that a list may hold
MOST_STEPS   = 64
MOST_CHOICES = 100000
MOST_ITEMS   = 32


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _span(low, high, unit):
    unit = f" {unit}" if unit else ""
    return f"{low:g} to {high:g}{unit}" if high is not None else f"{low:g}{unit} or more"


def _check(value, rule, where):
    """value held to its kind and bounds, or refused in one line that names
    where it is read and the value."""
    kind, low, high, unit = rule
    within = lambda item: low <= item and (high is None or item <= high)
    outside = lambda: f"{where} is {value!r}, outside {_span(low, high, unit)}"
    if kind == "number":
        if not _number(value):
            raise FouvoError(f"{where} is {value!r}, not a number")
        if not within(value):
            raise FouvoError(outside())
        return float(value)
    if kind == "count":
        if isinstance(value, bool) or not isinstance(value, int):
            raise FouvoError(f"{where} is {value!r}, not a whole number")
        if not within(value):
            raise FouvoError(outside())
        return value
    if kind in ("pair", "list"):
        if not isinstance(value, list) or not value or not all(_number(item) for item in value):
            raise FouvoError(f"{where} is {value!r}, not a list of numbers")
        if kind == "pair" and (len(value) != 2 or not value[0] < value[1]):
            raise FouvoError(f"{where} is {value!r}, not two rising numbers")
        if len(value) > MOST_ITEMS:
            raise FouvoError(f"{where} holds {len(value)} numbers, more than {MOST_ITEMS}")
        if not all(within(item) for item in value):
            raise FouvoError(outside())
        return [float(item) for item in value]
    if kind == "names":
        if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
            raise FouvoError(f"{where} is {value!r}, not a list of names")
        if not low <= len(value) <= high:
            raise FouvoError(f"{where} holds {len(value)} names, not {low} to {high}")
        return list(value)
    if not isinstance(value, dict) or set(value) != set(DEVICE):
        raise FouvoError(f"{where} is {value!r}, not a table of w_um, l_um and ng")
    return {key: _check(value[key], DEVICE[key], f"{where} {key}") for key in DEVICE}


def _steps(span, step, where):
    count = int(math.floor((span[1] - span[0]) / step + 1e-9)) + 1
    if count > MOST_STEPS:
        raise FouvoError(f"{where} gm_id_step {step:g} /V takes {count} steps over gm_id {span}, more than "
                         f"{MOST_STEPS}")
    return count


def load(targets, limits):
    """Settings of the [vco] tables of the targets file, checked, and the corners
    and crossings with their supply, temperature and MIM and resistor extremes."""
    text = files.read_toml(targets, "targets file")
    found = {}
    for name, keys in SCHEMA.items():
        section = text.get("vco", {}) if name == "vco" else text.get("vco", {}).get(name)
        title = "[vco]" if name == "vco" else f"[vco.{name}]"
        if not isinstance(section, dict):
            raise FouvoError(f"{targets}: no {title} table")
        missing = [key for key in keys if key not in section]
        if missing:
            raise FouvoError(f"{targets}: {title} has no {', '.join(missing)}")
        found[name] = {key: _check(section[key], rule, f"{targets}: {title} {key}") for key, rule in keys.items()}

    settings = found.pop("vco")
    settings.update(found)
    if settings["bank"]["bits"] != 4:
        raise FouvoError(f"{targets}: [vco.bank] bits is {settings['bank']['bits']}, but vco_bank has B3 to B0")
    if not 0 <= settings["middle_code"] < 2 ** settings["bank"]["bits"]:
        raise FouvoError(f"{targets}: [vco] middle_code {settings['middle_code']} is not a code of the bank")

    # corners of the limits file, then the crossings of the targets file
    everything = gmid.corners(limits, targets)
    entries = {entry["name"]: entry for entry in files.read_toml(limits, "limits file").get("corner", [])}
    entries.update({entry["name"]: entry for entry in text.get("crossing", [])})
    for corner in everything:
        entry = entries[corner["name"]]
        for key in ("cap", "res"):
            value = entry.get(key)
            if value not in CAP_CORNERS:
                where = limits if corner["kind"] == "corner" else targets
                raise FouvoError(f"{where}: {corner['kind']} {corner['name']} has {key} {value!r}, "
                                 f"not one of {', '.join(CAP_CORNERS)}")
            corner[key] = value
    names = [corner["name"] for corner in everything]
    if "tt" not in names:
        raise FouvoError(f"{limits}: has no corner tt, where the middle code is placed")
    for key in ("ratio_corners", "spec_bounds_only"):
        unknown = [name for name in settings[key] if name not in names]
        if unknown:
            raise FouvoError(f"{targets}: [vco] {key} names {', '.join(unknown)}, which is no corner of "
                             f"{limits} and no crossing of {targets}")

    # VTUNE and the varactor's step lie under the least supply
    low, high = settings["vtune_v"]
    lowest = min(everything, key=lambda corner: corner["vdd"])
    for title, key, value in (("[vco]", "vtune_v", high), ("[vco]", "vtune_middle_v", settings["vtune_middle_v"]),
                              ("[vco.varactor]", "step_aim_v", settings["varactor"]["step_aim_v"])):
        if value > lowest["vdd"]:
            shown = settings[key] if key in settings else value
            raise FouvoError(f"{targets}: {title} {key} is {shown!r}, above VDD {lowest['vdd']:g} V of "
                             f"{lowest['kind']} {lowest['name']}")

    # values held to one another
    if not low < settings["vtune_middle_v"] < high:
        raise FouvoError(f"{targets}: [vco] vtune_middle_v is {settings['vtune_middle_v']:g}, outside vtune_v "
                         f"{low:g} V to {high:g} V")
    window = settings["window_mhz"]
    if not window[0] < settings["carrier_mhz"] < window[1]:
        raise FouvoError(f"{targets}: [vco] carrier_mhz {settings['carrier_mhz']:g} lies outside window_mhz")
    if not settings["band_mhz"][0] < window[0] < window[1] < settings["band_mhz"][1]:
        raise FouvoError(f"{targets}: [vco] band_mhz must hold window_mhz")
    if not settings["l_scale"][0] < 1 <= settings["l_scale"][1]:
        raise FouvoError(f"{targets}: [vco] l_scale must run from under 1 to 1 or more")
    margin, aim = settings["varactor"]["step_margin_v"], settings["varactor"]["step_aim_v"]
    if not low + margin < aim < high - margin:
        raise FouvoError(f"{targets}: [vco.varactor] step_aim_v is {aim:g}, outside vtune_v {low:g} V to {high:g} V "
                         f"less step_margin_v {margin:g} V")
    pair, tail = (_steps(settings[name]["gm_id"], settings[name]["gm_id_step"], f"{targets}: [vco.{name}]")
                  for name in ("pair", "tail"))
    choices = pair ** 2 * tail * len(settings["tail"]["l_um"])
    if choices > MOST_CHOICES:
        raise FouvoError(f"{targets}: [vco.tail] l_um {settings['tail']['l_um']!r} with {pair} steps of the pairs' "
                         f"gm/Id and {tail} of the tail's gives {choices} choices, more than {MOST_CHOICES}")
    amplitudes = settings["large"]["amplitudes_v"]
    if len(amplitudes) < 3 or any(b <= a for a, b in zip(amplitudes, amplitudes[1:])):
        raise FouvoError(f"{targets}: [vco.large] amplitudes_v must hold three or more rising amplitudes")

    # the rows that the verdict holds the design to
    spec_limit(limits, "startup_margin", "min")
    spec_limit(limits, "core_current", "max")
    return settings, everything


def spec_limit(limits, name, key):
    """One limit of a [[spec]] row of the locked limits file."""
    for entry in files.read_toml(limits, "limits file").get("spec", []):
        if entry.get("name") == name:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise FouvoError(f"{limits}: spec {name} has no number {key}")
            return float(value)
    raise FouvoError(f"{limits}: no spec {name}")


def kit_rules(name="ihp-sg13g2"):
    """The cap_cmim and rppd rule values of the kit's DRC deck, in um and um^2."""
    path = kit.kit_files(name)["rules"]
    try:
        table = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FouvoError(f"the kit's rule values {path} cannot be read ({error})") from None
    found = {}
    for key, label in RULES.items():
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise FouvoError(f"{path}: rule {key} ({label}) is missing or not a positive number")
        found[key] = float(value)
    return found
