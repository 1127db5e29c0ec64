# -----------------------------------------------------------------------------
# layermap.py   laygo2 layer map written from the kit's layers
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from fouvo.layout import tech  # noqa: E402

LAYERMAP = HERE / "sg13g2.layermap"

# layers and purposes that the templates and routes draw
LAYERS = (
    "Activ", "GatPoly", "Cont", "pSD", "NWell", "EXTBlock", "PolyRes", "SalBlock", "MIM", "Vmim",
    "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
    "TopVia1", "TopMetal1", "TopVia2", "TopMetal2", "prBoundary", "TEXT",
)
PURPOSES = ("drawing", "pin", "text")


def text(table):
    lines = [
        "# " + "-" * 77,
        "# sg13g2.layermap   laygo2 layer map of SG13G2",
        "# " + "-" * 77,
        "# Written by tech/sg13g2/layermap.py from the kit's KLayout layer table; do not edit.",
        "# laygo2 writes every label on 0/0, so the post-step moves it onto a text layer.",
        "",
        "#name        purpose  layer  datatype",
    ]
    for layer in LAYERS:
        for purpose in PURPOSES:
            key = f"{layer}.{purpose}"
            if key in table:
                number, datatype = table[key]
                lines.append(f"{layer:<12} {purpose:<8} {number:>5}  {datatype:>8}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    LAYERMAP.write_text(text(tech.read_table()))
    print(f"wrote {LAYERMAP}")
