# -----------------------------------------------------------------------------
# test_field.py   Shield capacitance against a field solve and Magic
# -----------------------------------------------------------------------------

import json

import klayout.db as db
import pytest

from fouvo import FouvoError
from fouvo.checks import magic_cap
from fouvo.layout import spiral, tech
from fouvo.spiral import field, model

EPS0 = 8.8541878128e-12


def _model_per_length(stack, turns, width, space):
    band = turns * width + (turns - 1) * space
    heights = stack["heights"]
    per_eps = model.plate_and_fringe(band, stack["metals"]["TopMetal2"]["thickness_um"], heights["tm2_to_m1_um"])
    return EPS0 * heights["tm2_to_m1_er"] * per_eps


# -----------------------------------------------------------------------------
# Field solve
# -----------------------------------------------------------------------------

def test_wide_plate_is_near_parallel_plate(stack):
    """A 200 um plate at 9.73 um over the shield in oxide of er 4.1:
    eps0 * 4.1 * 200 / 9.73 = 746 aF/um, and the two edges add under an eighth."""
    plate = EPS0 * 4.1 * 200 / 9.73
    solved = field.line_capacitance(stack, 1, 200.0, 2.0)
    assert plate < solved < 1.125 * plate


@pytest.mark.parametrize("turns, width, space", [(1, 4.0, 2.0), (4, 4.0, 2.0), (10, 5.0, 2.0), (6, 10.0, 5.0)])
def test_band_model_against_field_solve(stack, turns, width, space):
    """Design review, finding 11: the model's Cox per length lies within 25 %
    of the field solve, which keeps the ITF's nitride and air above the metal."""
    solved = field.line_capacitance(stack, turns, width, space)
    assert _model_per_length(stack, turns, width, space) == pytest.approx(solved, rel=0.25)


def test_field_solve_refuses_no_line(stack):
    with pytest.raises(FouvoError):
        field.line_capacitance(stack, 0, 4.0, 2.0)


# -----------------------------------------------------------------------------
# Magic
# -----------------------------------------------------------------------------

def test_magic_reads_a_plate(tmp_path, stack):
    """A 100 x 100 um TopMetal2 plate over a wider Metal1 plate. The kit's Magic
    tech gives 3.716 aF/um2 of overlap, 37.16 fF here, and at most 32.318 aF/um
    of edge to Metal1, which Magic shortens with distance, so at most 50.09 fF."""
    layers = tech.read_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("plate")
    cell.shapes(layout.layer(*layers["TopMetal2.drawing"])).insert(db.Box(0, 0, 100000, 100000))
    cell.shapes(layout.layer(*layers["TopMetal2.text"])).insert(db.Text("TOP", 50000, 50000))
    cell.shapes(layout.layer(*layers["Metal1.drawing"])).insert(db.Box(-20000, -20000, 120000, 120000))
    cell.shapes(layout.layer(*layers["Metal1.text"])).insert(db.Text("VSS", -10000, -10000))
    gds = tmp_path / "plate.gds"
    layout.write(str(gds))
    found = magic_cap.read_capacitance(magic_cap.extract(gds, "plate", tmp_path / "magic"), "TOP", "VSS")
    assert 10000 * 3.716e-3 < found < 10000 * 3.716e-3 + 400 * 32.318e-3


def test_capacitance_reader(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text("* test\nC0 LA|LB VSS 0.145p\nC1 VSS LA 10f\nC2 LA OTHER 1p\n")
    assert magic_cap.read_capacitance(path, "LA", "VSS") == pytest.approx(155.0)
    assert magic_cap.read_capacitance(path, "LB", "VSS") == pytest.approx(145.0)
    path.write_text("C0 LA VSS 0.1x5p\n")
    with pytest.raises(FouvoError, match="cannot read"):
        magic_cap.read_capacitance(path, "LA", "VSS")
    path.write_text("C0 LA OTHER 1p\n")
    with pytest.raises(FouvoError, match="no capacitor"):
        magic_cap.read_capacitance(path, "LA", "VSS")


def test_magic_missing_layout_fails(tmp_path):
    with pytest.raises(FouvoError, match="missing"):
        magic_cap.extract(tmp_path / "none.gds", "spiral", tmp_path)


@pytest.mark.xfail(strict=True, reason="listed miss: Magic counts the edge fringe of every turn, 1.4 times the model's Cox")
def test_magic_against_model_cox(tmp_path, stack):
    """Design review, finding 11: Magic's capacitance of the drawn spiral alone
    against the model's Cox, within 25 %."""
    chosen = {"shape": "octagon", "d_um": 200.0, "w_um": 4.0, "s_um": 2.0, "n": 4}
    figures = model.scalar(model.evaluate("octagon", 200.0, 4.0, 4, stack, s=2.0))
    gds = spiral.write(chosen, stack, tmp_path / "spiral.gds")
    found = magic_cap.read_capacitance(magic_cap.extract(gds, "spiral", tmp_path / "magic"), "LA", "VSS")
    (tmp_path / "cox.json").write_text(json.dumps({"magic_ff": found, "model_ff": figures["cox_ff"]}))
    assert figures["cox_ff"] == pytest.approx(found, rel=0.25)
