# -----------------------------------------------------------------------------
# test_geometry_check.py   Own geometry check on drawn and broken spirals
# -----------------------------------------------------------------------------

import json
import math
import random

import klayout.db as db
import pytest

from fouvo import FouvoError, cli
from fouvo.checks import geometry
from fouvo.layout import spiral, tech
from fouvo.spiral import geometry as outline

SMALL = {"shape": "octagon", "d_um": 200.0, "w_um": 4.0, "s_um": 2.0, "n": 4}
WIDE  = {"shape": "octagon", "d_um": 160.0, "w_um": 6.0, "s_um": 5.0, "n": 3}
FLAT  = 10.0     # um either side of the scan line, well inside every flat

LINES = ("outer diameter", "inner diameter", "turns left", "turns right",
         "width least", "width most", "gap least", "gap most", "width anywhere", "space anywhere",
         "crossovers", "leads", "continuity")


@pytest.fixture(scope="module")
def layers():
    return tech.read_layers()


def _nm(layout, value_um):
    return int(round(value_um / layout.dbu))


def _rings(tank):
    """Centre line of ring k across flats, k = 0 from outside."""
    d, w, s = tank["d_um"], tank["w_um"], tank["s_um"]
    return [(d - w) / 2 - k * (w + s) for k in range(tank["n"])]


def _edit(layout, cell, layers, name, change):
    index = layout.layer(*layers[name])
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    cell.shapes(index).clear()
    cell.shapes(index).insert(change(region))


def _write(layout, tmp_path, name="spiral.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def _check(path, tank, stack, cell="spiral"):
    return geometry.check(path, tank, cell=cell, grid_um=stack["grid_um"])


def _failed(report):
    return {line.split("   ")[0].strip() for line in report["lines"] if line.endswith("fail")}


# -----------------------------------------------------------------------------
# Clean spirals
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("tank", [SMALL, WIDE], ids=["w4-s2-n4", "w6-s5-n3"])
def test_clean_spiral_passes(tank, stack, tmp_path):
    d_in = outline.inner_diameter(tank["d_um"], tank["w_um"], tank["s_um"], tank["n"])
    assert d_in >= outline.min_inner_diameter(tank["w_um"], tank["s_um"])
    layout, _ = spiral.draw(tank, stack)
    report = _check(_write(layout, tmp_path), tank, stack)
    assert report["pass"], "\n".join(report["lines"])
    names = {line.split("   ")[0].strip() for line in report["lines"]}
    assert names == set(LINES)


def test_hand_checked_figures(stack, tmp_path):
    """Outer edge of ring 0 at (200 - 4)/2 + 2 = 100 um, four rings of 4 um
    at a 6 um pitch, so the scan line reads 200 um, 4 um, 2 um and 4 turns."""
    layout, _ = spiral.draw(SMALL, stack)
    measured = _check(_write(layout, tmp_path), SMALL, stack)["measured"]
    assert measured["d_um"] == pytest.approx(200.000, abs=1e-9)
    assert measured["d_in_um"] == pytest.approx(200 - 2 * 4 * 4 - 2 * 3 * 2, abs=1e-9)
    assert measured["turns_left"] == measured["turns_right"] == 4
    assert measured["widths_left_um"] + measured["widths_right_um"] == pytest.approx([4.000] * 8, abs=1e-9)
    assert measured["gaps_left_um"] + measured["gaps_right_um"] == pytest.approx([2.000] * 6, abs=1e-9)
    assert measured["min_width_um"] == pytest.approx(4.000, abs=1e-9)
    assert measured["min_space_um"] == pytest.approx(2.000, abs=1e-9)
    assert measured["crossovers"] == 3


def test_command_line(stack, tmp_path, capsys):
    layout, _ = spiral.draw(SMALL, stack)
    tank = tmp_path / "tank.json"
    tank.write_text(json.dumps(SMALL))
    assert cli.main(["check-geometry", str(_write(layout, tmp_path)), "--tank", str(tank)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "GEOMETRY PASS"


# -----------------------------------------------------------------------------
# One grid step off
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("sign, rings, line", [
    (-1, [1], "width least"),
    (-1, [0, 1, 2, 3], "width least"),
    (+1, [1], "width most"),
    (+1, [0, 1, 2, 3], "width most"),
], ids=["narrow-one", "narrow-all", "wide-one", "wide-all"])
def test_flat_one_step_off_fails(sign, rings, line, stack, layers, tmp_path):
    layout, cell = spiral.draw(SMALL, stack)
    step = _nm(layout, stack["grid_um"])
    band = db.Region()
    for k in rings:
        edge = _nm(layout, _rings(SMALL)[k] + SMALL["w_um"] / 2)
        band.insert(db.Box(min(edge, edge + sign * step), -_nm(layout, FLAT),
                           max(edge, edge + sign * step), _nm(layout, FLAT)))
    _edit(layout, cell, layers, "TopMetal2.drawing", lambda region: region + band if sign > 0 else region - band)
    report = _check(_write(layout, tmp_path), SMALL, stack)
    assert not report["pass"]
    assert line in _failed(report)


@pytest.mark.parametrize("offset", [-1, +1], ids=["smaller", "larger"])
def test_diameter_one_step_off_fails(offset, stack, tmp_path):
    layout, _ = spiral.draw(SMALL, stack)
    tank = dict(SMALL, d_um=SMALL["d_um"] + offset * stack["grid_um"])
    report = _check(_write(layout, tmp_path), tank, stack)
    assert not report["pass"]
    assert {"outer diameter", "inner diameter"} <= _failed(report)


def test_narrowed_diagonal_fails(stack, layers, tmp_path):
    """The outer 45 degree side of ring 0 moves in by three grid steps along
    the axes, about two across: the flats still read true, the width check
    anywhere in the marker does not."""
    layout, cell = spiral.draw(SMALL, stack)
    step = _nm(layout, stack["grid_um"])

    def narrow(region):
        reach = max(point.x + point.y for polygon in region.each() for point in polygon.each_point_hull())
        edge = reach - 3 * step
        corner = db.Polygon([db.Point(edge, 0), db.Point(2 * reach, 0), db.Point(2 * reach, 2 * reach),
                             db.Point(0, 2 * reach), db.Point(0, edge)])
        return region - db.Region(corner)

    _edit(layout, cell, layers, "TopMetal2.drawing", narrow)
    report = _check(_write(layout, tmp_path), SMALL, stack)
    assert _failed(report) == {"width anywhere"}


# -----------------------------------------------------------------------------
# Missing turn and broken crossovers
# -----------------------------------------------------------------------------

def test_missing_turn_fails(stack, layers, tmp_path):
    layout, cell = spiral.draw(SMALL, stack)
    half = _nm(layout, _rings(SMALL)[-1] + SMALL["w_um"] / 2 + SMALL["s_um"] / 2)
    corner = int(half * math.tan(math.pi / 8))
    points = [(corner, half), (half, corner), (half, -corner), (corner, -half),
              (-corner, -half), (-half, -corner), (-half, corner), (-corner, half)]
    core = db.Region(db.Polygon([db.Point(x, y) for x, y in points]))
    _edit(layout, cell, layers, "TopMetal2.drawing", lambda region: region - core)
    report = _check(_write(layout, tmp_path), SMALL, stack)
    assert not report["pass"]
    assert report["measured"]["turns_left"] == report["measured"]["turns_right"] == 3
    assert {"turns left", "turns right", "continuity"} <= _failed(report)


def test_missing_jumper_fails(stack, layers, tmp_path):
    layout, cell = spiral.draw(SMALL, stack)
    _edit(layout, cell, layers, "TopMetal1.drawing",
          lambda region: region - db.Region(next(iter(region.each()))))
    report = _check(_write(layout, tmp_path), SMALL, stack)
    assert not report["pass"]
    assert report["measured"]["crossovers"] == 2
    assert {"crossovers", "continuity"} <= _failed(report)


def test_missing_via_array_fails(stack, layers, tmp_path):
    layout, cell = spiral.draw(SMALL, stack)

    def drop_one_array(vias):
        arrays = vias.sized(_nm(layout, stack["rules"]["TV2_b"])).merged()
        assert arrays.count() == 2 * (SMALL["n"] - 1)
        return vias.not_interacting(db.Region(next(iter(arrays.each()))))

    _edit(layout, cell, layers, "TopVia2.drawing", drop_one_array)
    report = _check(_write(layout, tmp_path), SMALL, stack)
    assert not report["pass"]
    assert _failed(report) == {"continuity"}
    assert report["measured"]["continuity"] == "open"


# -----------------------------------------------------------------------------
# Files the check cannot read
# -----------------------------------------------------------------------------

def test_random_bytes_raise(stack, tmp_path):
    path = tmp_path / "random.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(FouvoError, match="not a GDS stream"):
        _check(path, SMALL, stack)


@pytest.mark.parametrize("damage", ["truncated", "garbled body"])
def test_damaged_stream_raises(damage, stack, tmp_path):
    layout, _ = spiral.draw(SMALL, stack)
    data = _write(layout, tmp_path).read_bytes()
    if damage == "truncated":
        data = data[:len(data) // 2]
    else:
        data = data[:200] + random.Random(7).randbytes(len(data) - 200)
    path = tmp_path / "damaged.gds"
    path.write_bytes(data)
    with pytest.raises(FouvoError, match="cannot be read"):
        _check(path, SMALL, stack)


def test_missing_file_raises(stack, tmp_path):
    with pytest.raises(FouvoError, match="missing"):
        _check(tmp_path / "absent.gds", SMALL, stack)


def test_missing_cell_raises(stack, tmp_path):
    layout, _ = spiral.draw(SMALL, stack)
    with pytest.raises(FouvoError, match="no cell 'inductor'"):
        _check(_write(layout, tmp_path), SMALL, stack, cell="inductor")


@pytest.mark.parametrize("name", ["IND.drawing", "TopMetal2.drawing"])
def test_missing_layer_raises(name, stack, layers, tmp_path):
    layout, cell = spiral.draw(SMALL, stack)
    _edit(layout, cell, layers, name, lambda region: db.Region())
    with pytest.raises(FouvoError, match=name.split(".")[0]):
        _check(_write(layout, tmp_path), SMALL, stack)
