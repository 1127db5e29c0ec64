# -----------------------------------------------------------------------------
# tech.py   SG13G2 layer numbers read from the kit
# -----------------------------------------------------------------------------

import os
import re
from pathlib import Path

from fouvo import FouvoError

LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"

# layers the generators draw
USED = (
    "Activ.drawing", "pSD.drawing", "Cont.drawing",
    "Metal1.drawing", "Metal1.pin", "Metal1.text",
    "TopMetal1.drawing", "TopVia2.drawing",
    "TopMetal2.drawing", "TopMetal2.pin", "TopMetal2.text",
    "IND.drawing", "IND.pin", "IND.text", "TEXT.drawing",
)


def layer_file(kit="ihp-sg13g2", pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if kit != "ihp-sg13g2":
        raise FouvoError(f"kit {kit!r} has no layer table here")
    if not root:
        raise FouvoError("PDK_ROOT is not set, so the kit's layer table cannot be found")
    return Path(root) / kit / LAYER_FILE


def read_table(path=None):
    """{"TopMetal2.drawing": (134, 0), ...}: every layer of the kit's KLayout layer properties."""
    path = Path(path or layer_file())
    if not path.is_file():
        raise FouvoError(f"layer table {path} is missing")
    table = {}
    for name, source in re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", path.read_text(errors="replace")):
        found = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if found:
            table[name.strip()] = (int(found.group(1)), int(found.group(2)))
    return table


def read_layers(path=None):
    """The layers that the spiral generator and its check use."""
    path = Path(path or layer_file())
    table = read_table(path)
    missing = [name for name in USED if name not in table]
    if missing:
        raise FouvoError(f"{path}: no layer {', '.join(missing)}")
    return {name: table[name] for name in USED}
