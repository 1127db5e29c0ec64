# -----------------------------------------------------------------------------
# test_layout_post.py   Scaling and relabelling of laygo2's GDS export
# -----------------------------------------------------------------------------

import importlib.util
import random
from pathlib import Path

import gdspy
import klayout.db as db
import pytest
from laygo2.interface import gds
from laygo2.object.database import Design, Library
from laygo2.object.physical import Pin, Rect

from fouvo import FouvoError
from fouvo.checks.geometry import GDS_HEADER
from fouvo.layout import post, tech

ROOT     = Path(__file__).resolve().parents[1]
TECH     = ROOT / "tech" / "sg13g2"
LAYERMAP = TECH / "sg13g2.layermap"


@pytest.fixture(scope="module")
def table():
    return tech.read_table()


@pytest.fixture(autouse=True)
def own_gdspy_library(monkeypatch):
    # gdspy also files every new cell in its global library, so a second export
    # of a cell name in one process fails unless that is switched off.
    monkeypatch.setattr(gdspy.library, "use_current_library", False)


def _export(folder, *objects, name="probe"):
    library = Library(name="fouvo_test")
    design = Design(name=name, libname="fouvo_test")
    for item in objects:
        design.append(item)
    library.append(design)
    path = Path(folder) / f"{name}.gds"
    gds.export(library, str(path), cellname=name, layermapfile=str(LAYERMAP))
    return path


def _finish(folder, *objects, name="probe"):
    source = _export(folder, *objects, name=name)
    target = Path(folder) / f"{name}_finished.gds"
    post.finish(source, target)
    layout = db.Layout()
    layout.read(str(target))
    return layout


def _texts(layout, number):
    index = layout.find_layer(*number)
    if index is None:
        return []
    return [(shape.text.string, (shape.text.x, shape.text.y), shape.text.size)
            for shape in layout.top_cell().shapes(index).each() if shape.is_text()]


def _pin(xy, layer, net):
    return Pin(xy=xy, layer=layer, name=net, netname=net)


# -----------------------------------------------------------------------------
# Scaling and labels
# -----------------------------------------------------------------------------

def test_laygo2_cell_is_scaled_and_labelled(tmp_path, table):
    layout = _finish(tmp_path,
                     Rect(xy=[[0, 0], [1000, 2000]], layer=["Metal1", "drawing"]),
                     _pin([[0, 0], [1000, 2000]], ["Metal1", "pin"], "A"),
                     _pin([[3000, 0], [4000, 500]], ["Metal2", "pin"], "B"))

    assert layout.dbu == pytest.approx(0.001)
    assert [cell.name for cell in layout.top_cells()] == ["probe"]
    metal1 = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*table["Metal1.drawing"])))
    assert metal1.bbox() == db.Box(0, 0, 1000, 2000)
    assert _texts(layout, table["Metal1.text"]) == [("A", (500, 1000), 500)]
    assert _texts(layout, table["Metal2.text"]) == [("B", (3500, 250), 500)]
    zero = layout.find_layer(0, 0)
    assert zero is None or layout.top_cell().shapes(zero).is_empty()


def test_label_between_grid_points_moves_onto_the_pin(tmp_path, table):
    layout = _finish(tmp_path, _pin([[3000, 0], [4005, 500]], ["Metal2", "pin"], "B"))
    assert _texts(layout, table["Metal2.text"]) == [("B", (3505, 250), 500)]


@pytest.mark.parametrize("upper, lower", [("Metal1", "Metal2"), ("Metal2", "Metal1")])
def test_pin_wins_over_drawing(tmp_path, table, upper, lower):
    layout = _finish(tmp_path,
                     Rect(xy=[[0, 0], [2000, 2000]], layer=[lower, "drawing"]),
                     _pin([[500, 500], [1500, 1500]], [upper, "pin"], "A"))
    assert [name for name, _, _ in _texts(layout, table[f"{upper}.text"])] == ["A"]
    assert _texts(layout, table[f"{lower}.text"]) == []


def test_label_off_pins_takes_the_drawn_metal(tmp_path, table):
    layout = _finish(tmp_path,
                     Rect(xy=[[0, 0], [2000, 2000]], layer=["Metal3", "drawing"]),
                     _pin([[500, 500], [1500, 1500]], ["Activ", "pin"], "A"))
    assert [name for name, _, _ in _texts(layout, table["Metal3.text"])] == ["A"]


def test_label_in_a_subcell_and_the_instance_are_scaled(tmp_path, table):
    # gdspy's scale: a laygo2 nm is 1000 database units of 0.001 um
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("top"), layout.create_cell("leaf")
    child.shapes(layout.layer(*table["Metal1.pin"])).insert(db.Box(0, 0, 1000000, 1000000))
    child.shapes(layout.layer(0, 0)).insert(db.Text("A", db.Trans(500000, 500000)))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(10000000, 0))))
    source, target = tmp_path / "tree.gds", tmp_path / "tree_finished.gds"
    layout.write(str(source))

    post.finish(source, target)
    finished = db.Layout()
    finished.read(str(target))
    leaf = finished.cell("leaf")
    texts = [(shape.text.string, shape.text.x, shape.text.y)
             for shape in leaf.shapes(finished.find_layer(*table["Metal1.text"])).each()]
    assert texts == [("A", 500, 500)]
    assert [instance.trans.disp for instance in finished.cell("top").each_inst()] == [db.Vector(10000, 0)]


# -----------------------------------------------------------------------------
# Refused labels
# -----------------------------------------------------------------------------

def test_label_on_no_metal_is_refused(tmp_path):
    source = _export(tmp_path, _pin([[0, 0], [1000, 1000]], ["Activ", "pin"], "A"))
    target = tmp_path / "finished.gds"
    with pytest.raises(FouvoError, match=r"label 'A' of cell probe at \(0\.5, 0\.5\) um lies on no metal"):
        post.finish(source, target)
    assert not target.exists()


def test_label_over_pins_of_two_metals_is_refused(tmp_path):
    source = _export(tmp_path,
                     _pin([[0, 0], [1000, 1000]], ["Metal1", "pin"], "A"),
                     _pin([[0, 0], [1000, 1000]], ["Metal2", "pin"], "B"))
    with pytest.raises(FouvoError, match="at .* um lies on pin shapes of Metal1 and Metal2"):
        post.finish(source, tmp_path / "finished.gds")


def test_label_over_two_drawn_metals_is_refused(tmp_path):
    source = _export(tmp_path,
                     Rect(xy=[[0, 0], [2000, 2000]], layer=["Metal1", "drawing"]),
                     Rect(xy=[[0, 0], [2000, 2000]], layer=["Metal2", "drawing"]),
                     _pin([[500, 500], [1500, 1500]], ["Activ", "pin"], "A"))
    with pytest.raises(FouvoError, match="drawing shapes of Metal1 and Metal2"):
        post.finish(source, tmp_path / "finished.gds")


def test_finished_gds_is_not_finished_again(tmp_path):
    source = _export(tmp_path, _pin([[0, 0], [5000, 5000]], ["Metal1", "pin"], "A"))
    once, twice = tmp_path / "once.gds", tmp_path / "twice.gds"
    post.finish(source, once)
    with pytest.raises(FouvoError, match="label 'A' of cell probe lies on Metal1.text already"):
        post.finish(once, twice)
    assert not twice.exists()


# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

def test_one_nm_rectangle_is_refused(tmp_path, table):
    source = _export(tmp_path, Rect(xy=[[1, 1], [1001, 2001]], layer=["Metal1", "drawing"]))
    number, datatype = table["Metal1.drawing"]
    with pytest.raises(FouvoError, match=rf"Metal1\.drawing {number}/{datatype} shape at \(0\.001, 0\.001\) um "
                                         r"lies off the kit's 0\.005 um grid"):
        post.finish(source, tmp_path / "finished.gds")


@pytest.mark.parametrize("right, accepted", [(1005, True), (1006, False), (1004, False)])
def test_grid_step_edges(tmp_path, table, right, accepted):
    rectangle = Rect(xy=[[0, 0], [right, 1000]], layer=["Metal1", "drawing"])
    if accepted:
        layout = _finish(tmp_path, rectangle)
        index = layout.find_layer(*table["Metal1.drawing"])
        assert db.Region(layout.top_cell().begin_shapes_rec(index)).bbox() == db.Box(0, 0, right, 1000)
    else:
        with pytest.raises(FouvoError, match="off the kit's 0.005 um grid"):
            post.finish(_export(tmp_path, rectangle), tmp_path / "finished.gds")


def test_instance_off_the_grid_is_refused(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("top"), layout.create_cell("leaf")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(1000, 0))))
    source = tmp_path / "tree.gds"
    layout.write(str(source))
    with pytest.raises(FouvoError, match=r"instance of leaf at \(0\.001, 0\) um"):
        post.finish(source, tmp_path / "finished.gds")


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

def _bytes(path, data):
    path.write_bytes(data)
    return path


def test_bad_files_are_refused(tmp_path):
    noise = random.Random(1).randbytes(4096)
    whole = _export(tmp_path, _pin([[0, 0], [1000, 1000]], ["Metal1", "pin"], "A")).read_bytes()
    cases = {
        "missing":   (tmp_path / "missing.gds", "missing"),
        "random":    (_bytes(tmp_path / "random.gds", noise), "not a GDS stream"),
        "garbage":   (_bytes(tmp_path / "garbage.gds", GDS_HEADER + noise), "cannot be read"),
        "empty":     (_bytes(tmp_path / "empty.gds", b""), "not a GDS stream"),
        "truncated": (_bytes(tmp_path / "truncated.gds", whole[:len(whole) // 2]), "cannot be read"),
    }
    for path, message in cases.values():
        target = tmp_path / "finished.gds"
        with pytest.raises(FouvoError, match=message):
            post.finish(path, target)
        assert not target.exists()


def test_top_cells_must_be_one_or_named(tmp_path, table):
    empty = tmp_path / "empty_library.gds"
    db.Layout().write(str(empty))
    with pytest.raises(FouvoError, match="holds no top cell"):
        post.finish(empty, tmp_path / "finished.gds")

    layout = db.Layout()
    for name in ("second", "first"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*table["Metal1.drawing"])).insert(db.Box(0, 0, 1000000, 1000000))
    several = tmp_path / "several.gds"
    layout.write(str(several))
    with pytest.raises(FouvoError, match=r"several top cells \(first, second\)"):
        post.finish(several, tmp_path / "finished.gds")
    with pytest.raises(FouvoError, match="no cell 'third'"):
        post.finish(several, tmp_path / "finished.gds", cell="third")

    post.finish(several, tmp_path / "finished.gds", cell="first")
    finished = db.Layout()
    finished.read(str(tmp_path / "finished.gds"))
    assert [cell.name for cell in finished.top_cells()] == ["first"]


# -----------------------------------------------------------------------------
# Layer map
# -----------------------------------------------------------------------------

def test_layermap_is_written_from_the_kit(table):
    spec = importlib.util.spec_from_file_location("sg13g2_layermap", TECH / "layermap.py")
    layermap = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(layermap)
    assert LAYERMAP.read_text() == layermap.text(table)
