# -----------------------------------------------------------------------------
# canvas.py   laygo2 design with nm coordinates and a turned copy
# -----------------------------------------------------------------------------

import copy
import itertools
from pathlib import Path

import laygo2.interface
import laygo2.object.database as database
import numpy as np
from laygo2.object.physical import Pin, Rect

from fouvo import FouvoError, files
from fouvo.layout import post, technology

# gdspy keeps every cell in one library of the process, so a second export of
# a cell name would be refused.
import gdspy

gdspy.library.use_current_library = False

TRANSFORMS = {
    "R0":   lambda u, v, w, h: (u, v),
    "MX":   lambda u, v, w, h: (u, h - v),
    "MY":   lambda u, v, w, h: (w - u, v),
    "R180": lambda u, v, w, h: (w - u, h - v),
}


# -----------------------------------------------------------------------------
# Placed MOS row
# -----------------------------------------------------------------------------

class Unit:
    def __init__(self, owner, fingers, metal):
        self.owner, self.fingers, self.metal = owner, fingers, metal


class Row:
    """A placed MOS row, with its diffusions, gates and dummies in the design's nm."""

    def __init__(self, info, bbox, origin, transform):
        low = np.array(bbox[0])
        self.width, self.height = (np.array(bbox[1]) - low).tolist()
        mapping = TRANSFORMS[transform]

        def point(u, v):
            x, y = mapping(u - low[0], v - low[1], self.width, self.height)
            return origin[0] + int(x), origin[1] + int(y)

        def box(x0, y0, x1, y1):
            (a, b), (c, d) = point(x0, y0), point(x1, y1)
            return (min(a, c), min(b, d), max(a, c), max(b, d))

        self.point, self.box = point, box
        self.bbox = (origin[0], origin[1], origin[0] + self.width, origin[1] + self.height)
        (ax0, ay0), (ax1, ay1) = info["active"]
        self.active = box(ax0, ay0, ax1, ay1)
        strap = info["strap"]
        self.straps = [(point(x, 0)[0], role) for x, role in zip(info["centres"], info["roles"])]
        self.strap_span = (box(0, strap[0], 0, strap[1])[1], box(0, strap[0], 0, strap[1])[3])
        metal_low, metal_high = info["gate_metal"]
        self.gate_span = (box(0, metal_low, 0, metal_high)[1], box(0, metal_low, 0, metal_high)[3])
        self.units, self.dummies = [], []
        for owner, fingers, (left, right) in info["units"]:
            region = box(left, metal_low, right, metal_high)
            xs = sorted(point(x, 0)[0] for x in fingers)
            if owner == "dummy":
                self.dummies.append(Unit(owner, xs, region))
            else:
                self.units.append(Unit(owner, xs, region))
        self.units.sort(key=lambda unit: unit.fingers[0])
        self.dummies.sort(key=lambda unit: unit.fingers[0])


# -----------------------------------------------------------------------------
# Canvas
# -----------------------------------------------------------------------------

class Canvas:
    """A laygo2 design drawn in nm, with an optional half turn about a point."""

    def __init__(self, name):
        self.values, self.rules, self.templates, self.grids = technology.load()
        self.tech = technology.module()
        self.name = name
        self.library = database.Library(name="fouvo")
        self.design = database.Design(name=name, libname="fouvo")
        self.library.append(self.design)
        self.centre = None
        self.count = itertools.count(1)
        self.band = self.values["drawing"]["tap_width"]

    def turned(self, centre):
        """The same canvas, with every shape turned half a turn about centre."""
        other = copy.copy(self)
        other.centre = centre
        return other

    def _point(self, x, y):
        if self.centre is None:
            return int(x), int(y)
        return int(self.centre[0] - x), int(self.centre[1] - y)

    def _box(self, x0, y0, x1, y1):
        (a, b), (c, d) = self._point(x0, y0), self._point(x1, y1)
        return [[min(a, c), min(b, d)], [max(a, c), max(b, d)]]

    def _name(self, stem):
        return f"{stem}{next(self.count)}"

    # shapes
    def rect(self, layer, x0, y0, x1, y1):
        box = self._box(x0, y0, x1, y1)
        if box[0][0] == box[1][0] or box[0][1] == box[1][1]:
            raise FouvoError(f"empty {layer} shape at {box}")
        self.design.append(Rect(xy=box, layer=[layer, "drawing"], name=self._name("r")))

    def wire(self, layer, x0, y0, x1, y1, width):
        """A wire of width along a horizontal or vertical centre line."""
        half = width // 2
        if y0 == y1:
            self.rect(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        elif x0 == x1:
            self.rect(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        else:
            raise FouvoError(f"a {layer} wire from ({x0}, {y0}) to ({x1}, {y1}) is neither horizontal nor vertical")

    def route(self, grid, x0, y0, x1, y1):
        """A wire on one of the technology's routing grids."""
        routing = self.grids[grid]
        pitch = int(routing.vgrid.range[1] - routing.vgrid.range[0])
        points = [np.array(self._point(x, y)) for x, y in ((x0, y0), (x1, y1))]
        if any(value % pitch for point in points for value in point):
            raise FouvoError(f"a route on {grid} from {points[0]} to {points[1]} is off its {pitch} nm grid")
        self.design.route(grid=routing, mn=[point // pitch for point in points])

    def width(self, grid, direction):
        routing = self.grids[grid]
        return int((routing.vwidth if direction == "vertical" else routing.hwidth)[0])

    def via(self, name, x, y, columns=1, rows=1, endcaps=("x", "x")):
        """A via template centred on (x, y), its plates' endcaps along the axes that endcaps names."""
        template = self.templates[name]
        params = {"columns": columns, "rows": rows, "endcaps": tuple(endcaps)}
        low = template.bbox(params)[0]
        cx, cy = self._point(x, y)
        instance = template.generate(name=self._name("v"), params=params)
        self.design.place(instance, self.grids["placement_basic"], self._grid(cx + low[0], cy + low[1]))
        return instance

    def _grid(self, x, y):
        pitch = int(self.grids["placement_basic"].vgrid.range[1])
        if x % pitch or y % pitch:
            raise FouvoError(f"placement at ({x}, {y}) nm is off the {pitch} nm grid")
        return [x // pitch, y // pitch]

    def place(self, template, params, x, y, transform="R0", name=None):
        """An instance whose bounding box has its lower left at (x, y)."""
        if self.centre is not None:
            raise FouvoError("instances are placed on the canvas itself, not on its turned copy")
        source = self.templates[template]
        low, high = np.array(source.bbox(params))
        width, height = (high - low).tolist()
        anchor = {"R0": (0, 0), "MX": (0, height), "MY": (width, 0), "R180": (width, height)}[transform]
        instance = source.generate(name=name or self._name("i"), params=params, transform=transform)
        self.design.place(instance, self.grids["placement_basic"], self._grid(x + anchor[0], y + anchor[1]))
        return instance

    def row(self, kind, params, x, y, transform="R0", name=None):
        """A MOS row placed with its bounding box's lower left at (x, y)."""
        bbox, info = self.row_size(kind, params)
        self.place(kind, params, x, y, transform, name)
        return Row(info, bbox, (x, y), transform)

    def row_size(self, kind, params):
        try:
            _, _, bbox, info = self.tech.templates.mos_row(params, self.rules, kind)
        except ValueError as error:
            raise FouvoError(f"{kind} row: {error}") from None
        return bbox, info

    def pin(self, net, layer, x0, y0, x1, y1):
        self.design.append(Pin(xy=self._box(x0, y0, x1, y1), layer=[layer, "pin"], netname=net,
                               name=self._name(f"pin_{net}_")))
        self.rect(layer, x0, y0, x1, y1)

    # output
    def write(self, path):
        """Export through laygo2, then scale and relabel with the post-step."""
        path = Path(path)
        files.target(path, "GDS file")
        raw = path.with_name(f".{path.stem}.laygo2.gds")
        try:
            laygo2.interface.gds.export(self.library, filename=str(raw), cellname=self.name,
                                        layermapfile=str(technology.layermap()))
            post.finish(raw, path, cell=self.name)
        finally:
            raw.unlink(missing_ok=True)
        return path
