# -----------------------------------------------------------------------------
# test_layout.py   Device recognition layers of the drawn spiral
# -----------------------------------------------------------------------------

import klayout.db as db
import pytest

from fouvo import FouvoError, kit
from fouvo.layout import spiral, tech

CHOSEN = {"shape": "octagon", "d_um": 200.0, "w_um": 4.0, "s_um": 2.0, "n": 4}


@pytest.fixture(scope="module")
def drawn():
    layout, cell = spiral.draw(CHOSEN, kit.read_stack())
    layers = tech.read_layers()

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layers[name])))

    def texts(name):
        found = []
        for shape in cell.each_shape(layout.layer(*layers[name])):
            if shape.is_text():
                found.append((shape.text.string, db.Point(shape.text.x, shape.text.y)))
        return found

    return region, texts


def test_marker_holds_the_device_label(drawn):
    """Design review, finding 1: the kit's deck extracts an inductor2 only from
    an IND marker with a TEXT label inductor2 inside it."""
    region, texts = drawn
    marker = region("IND.drawing")
    assert marker.count() == 1
    labels = texts("TEXT.drawing")
    assert [name for name, _ in labels] == ["inductor2"]
    assert marker.bbox().contains(labels[0][1])


def test_pins_sit_on_the_marker_edge(drawn):
    """Design review, finding 1: LA and LB are IND pins on the leads at the
    marker's edge, named by IND texts; without them LA shorts to LB."""
    region, texts = drawn
    marker = region("IND.drawing")
    pins = region("IND.pin") & region("TopMetal2.drawing") & marker
    assert pins.count() == 2
    assert (pins.interacting(marker.edges())).count() == 2
    names = sorted(name for name, _ in texts("IND.text"))
    assert names == ["LA", "LB"]
    for _, point in texts("IND.text"):
        assert pins.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1


def test_ports_are_labelled_outside_the_marker(drawn):
    region, texts = drawn
    box = region("IND.drawing").bbox()
    top = texts("TopMetal2.text")
    assert sorted(name for name, _ in top) == ["LA", "LB"]
    assert [name for name, _ in texts("Metal1.text")] == ["VSS"]
    for _, point in top + texts("Metal1.text"):
        assert not box.contains(point)


def test_square_spiral_is_not_drawn():
    """Design review, finding 1: the standard square spiral is studied, not drawn."""
    with pytest.raises(FouvoError, match="octagon"):
        spiral.draw({**CHOSEN, "shape": "square"}, kit.read_stack())


def test_undrawable_spirals_are_refused():
    stack = kit.read_stack()
    with pytest.raises(FouvoError, match="whole turns"):
        spiral.draw({**CHOSEN, "n": 4.5}, stack)
    with pytest.raises(FouvoError, match="grid"):
        spiral.draw({**CHOSEN, "w_um": 4.005}, stack)
    with pytest.raises(FouvoError, match="crossover"):
        spiral.draw({**CHOSEN, "d_um": 90.0}, stack)
