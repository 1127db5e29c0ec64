# -----------------------------------------------------------------------------
# picture.py   PNG of a layout in the kit's layer colours
# -----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from fouvo import FouvoError, files
from fouvo.checks.geometry import named_cell, read_layout
from fouvo.layout import tech


def render(gds, png, cell=None, width=1600, height=None, window=None, hidden=()):
    """Write png of cell (the top cell if None), fitted or over window (um box)."""
    layout = read_layout(gds)
    top = named_cell(layout, cell, gds) if cell else layout.top_cell()
    if top is None:
        raise FouvoError(f"{gds} has no single top cell")
    box = top.dbbox() if window is None else db.DBox(*window)
    height = height or max(200, int(width * box.height() / max(box.width(), 1e-9)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(tech.layer_file()))
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    for node in view.each_layer():
        if any(name in node.source for name in hidden):
            node.visible = False
    view.zoom_box(box)
    with files.replacing(png) as temporary:
        view.save_image(str(temporary), width, height)
    return Path(png)
