# -----------------------------------------------------------------------------
# corners.py   Corner entries of the limits and targets files
# -----------------------------------------------------------------------------

import math
import re

from fouvo import FouvoError, files

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
EXTREMES  = ("typ", "wcs", "bcs")

# The models are qualified over these, so a supply in mV or a temperature in
# K is refused here rather than written into a deck.
VDD_V  = (0.5, 2.0)
TEMP_C = (-55.0, 175.0)

KEYS     = ("name", "process", "vdd", "temp", "res", "cap", "hbt")
REQUIRED = ("name", "process", "vdd", "temp")

# names become folder names and deck titles
_NAME = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.+-]*$")

# -----------------------------------------------------------------------------
# Values
# -----------------------------------------------------------------------------


def _number(value, bounds, unit):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return "not a number"
    if not math.isfinite(value):
        return "not a finite number"
    if not bounds[0] <= value <= bounds[1]:
        return f"outside {bounds[0]:g} {unit} to {bounds[1]:g} {unit}"
    return None


def _fault(key, value):
    """Why value does not serve as key, None if it does."""
    if key == "name":
        if not isinstance(value, str) or not _NAME.match(value):
            return "not a name of letters, digits, '_', '.', '+' and '-'"
        return None
    if key == "vdd":
        return _number(value, VDD_V, "V")
    if key == "temp":
        return _number(value, TEMP_C, "C")
    choices = PROCESSES if key == "process" else EXTREMES
    if not isinstance(value, str) or value not in choices:
        return f"not one of {', '.join(choices)}"
    return None


# -----------------------------------------------------------------------------
# Entries
# -----------------------------------------------------------------------------


def check(entry, where, kind="corner", needed=REQUIRED):
    """One corner entry with each key of KEYS that it holds checked, and vdd
    and temp as floats. Other keys are left out."""
    if not isinstance(entry, dict):
        raise FouvoError(f"{where}: a {kind} is {entry!r}, not a table")
    label = f"{kind} {entry['name']!r}" if isinstance(entry.get("name"), str) else f"a {kind}"
    missing = [key for key in needed if key not in entry]
    if missing:
        raise FouvoError(f"{where}: {label} has no {', '.join(missing)}")
    found = {}
    for key in KEYS:
        if key not in entry:
            continue
        fault = _fault(key, entry[key])
        if fault:
            raise FouvoError(f"{where}: {label} has {key} {entry[key]!r}, {fault}")
        found[key] = float(entry[key]) if key in ("vdd", "temp") else entry[key]
    return found


def entries(table, key, where, kind="corner", needed=REQUIRED):
    """The [[key]] entries of a TOML table read from where, each checked."""
    listed = table.get(key, [])
    if not isinstance(listed, list):
        raise FouvoError(f"{where}: {key} is {listed!r}, not a list of [[{key}]] tables")
    return [check(entry, where, kind, needed) for entry in listed]


def read(path, what, key="corner", kind="corner", needed=REQUIRED):
    """The [[key]] entries of a TOML file, each checked; what names the file
    in messages ('limits file' and the like)."""
    return entries(files.read_toml(path, what), key, path, kind, needed)


def once(found, where, kind="corner"):
    """found, a list of checked entries, refused if a name is given twice."""
    names = [entry["name"] for entry in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise FouvoError(f"{where}: {kind} names given twice: {', '.join(twice)}")
    return found
