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

# keys of each table, with the kind of value
SCHEMA = {
    "vco": {
        "carrier_mhz": "positive", "window_mhz": "pair", "vtune_v": "pair", "vtune_middle_v": "positive",
        "vtune_step_v": "positive", "middle_code": "whole", "carrier_tolerance_pct": "positive",
        "max_codes": "count", "iref_ua": "positive", "load_ff": "number", "margin": "positive",
        "startup_margin": "positive", "core_current_aim_ma": "positive", "headroom_min_mv": "number",
        "ratio_corners": "names", "band_mhz": "pair", "band_points": "count", "max_ratio": "count",
        "overlap_min": "positive", "l_scale": "pair", "bench_shift": "positive", "prediction_rise_pct": "pair", "spec_bounds_only": "names",
    },
    "pair": {"l_n_um": "positive", "l_p_um": "positive", "gm_id": "pair", "gm_id_step": "positive",
             "finger_um": "positive", "budget_share": "positive"},
    "tail": {"l_um": "lengths", "gm_id": "pair", "gm_id_step": "positive", "finger_um": "positive"},
    "enable": {"switch": "device", "pulldown": "device", "inverter_n": "device", "inverter_p": "device"},
    "bank": {"bits": "count", "step_pct": "positive", "switch_l_um": "positive", "switch_q": "positive",
             "switch_finger_um": "positive", "pullup": "device", "fixed_side_max_um": "positive",
             "passes": "count"},
    "varactor": {"overlap": "positive", "l_um": "positive", "finger_um": "positive", "coupling": "positive",
                 "bias_kohm": "positive", "bias_w_um": "positive", "bias_segment_um": "positive",
                 "step_aim_v": "positive", "step_margin_v": "number", "divider_units": "count",
                 "divider_kohm": "positive", "decoupling": "positive"},
    "large": {"amplitudes_v": "lengths"},
}


def _check(value, kind, where):
    number = lambda item: isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
    if kind == "number" and number(value) and value >= 0:
        return float(value)
    if kind == "positive" and number(value) and value > 0:
        return float(value)
    if kind in ("count", "whole") and isinstance(value, int) and not isinstance(value, bool) \
            and value >= (1 if kind == "count" else 0):
        return value
    if kind == "pair" and isinstance(value, list) and len(value) == 2 and all(number(item) for item in value) \
            and 0 <= value[0] < value[1]:
        return [float(item) for item in value]
    if kind == "lengths" and isinstance(value, list) and value and all(number(item) and item > 0 for item in value):
        return [float(item) for item in value]
    if kind == "names" and isinstance(value, list) and value and all(isinstance(item, str) for item in value):
        return list(value)
    if kind == "device" and isinstance(value, dict) and set(value) == {"w_um", "l_um", "ng"} \
            and number(value["w_um"]) and number(value["l_um"]) and value["w_um"] > 0 and value["l_um"] > 0 \
            and isinstance(value["ng"], int) and value["ng"] >= 1:
        return {"w_um": float(value["w_um"]), "l_um": float(value["l_um"]), "ng": value["ng"]}
    wanted = {"number": "a number of zero or more", "positive": "a number above zero",
              "count": "a whole number of 1 or more", "whole": "a whole number of 0 or more",
              "pair": "two rising numbers", "names": "a list of names", "lengths": "a list of lengths above zero",
              "device": "a table of w_um, l_um and ng"}[kind]
    raise FouvoError(f"{where} is {value!r}, not {wanted}")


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
        found[name] = {key: _check(section[key], kind, f"{targets}: {title} {key}") for key, kind in keys.items()}

    settings = found.pop("vco")
    settings.update(found)
    if settings["bank"]["bits"] != 4:
        raise FouvoError(f"{targets}: [vco.bank] bits is {settings['bank']['bits']}, but vco_bank has B3 to B0")
    if not 0 <= settings["middle_code"] < 2 ** settings["bank"]["bits"]:
        raise FouvoError(f"{targets}: [vco] middle_code {settings['middle_code']} is not a code of the bank")
    low, high = settings["vtune_v"]
    if not low < settings["vtune_middle_v"] < high:
        raise FouvoError(f"{targets}: [vco] vtune_middle_v lies outside vtune_v")
    if not settings["band_mhz"][0] < settings["window_mhz"][0] < settings["window_mhz"][1] < settings["band_mhz"][1]:
        raise FouvoError(f"{targets}: [vco] band_mhz must hold window_mhz")
    if not settings["l_scale"][0] < 1 <= settings["l_scale"][1]:
        raise FouvoError(f"{targets}: [vco] l_scale must run from under 1 to 1 or more")
    if not low + settings["varactor"]["step_margin_v"] < settings["varactor"]["step_aim_v"] \
            < high - settings["varactor"]["step_margin_v"]:
        raise FouvoError(f"{targets}: [vco.varactor] step_aim_v lies outside vtune_v less step_margin_v")
    amplitudes = settings["large"]["amplitudes_v"]
    if len(amplitudes) < 3 or any(b <= a for a, b in zip(amplitudes, amplitudes[1:])):
        raise FouvoError(f"{targets}: [vco.large] amplitudes_v must hold three or more rising amplitudes")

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
    unknown = [name for name in settings["ratio_corners"] if name not in names]
    if unknown:
        raise FouvoError(f"{targets}: [vco] ratio_corners names {', '.join(unknown)}, which is no corner")
    if "tt" not in names:
        raise FouvoError(f"{limits}: has no corner tt, where the middle code is placed")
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
