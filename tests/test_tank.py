# -----------------------------------------------------------------------------
# test_tank.py   Pi model, sign-off view and spiral netlists
# -----------------------------------------------------------------------------

import json
import re

import pytest

from fouvo import FouvoError, netlist, tank

SPIRAL = {"shape": "octagon", "d_um": 300.0, "w_um": 4.0, "s_um": 2.0, "n": 6}


@pytest.fixture()
def written(tmp_path, stack):
    paths = tank.write({"best": SPIRAL}, stack, tmp_path)
    return {path.name: path for path in paths}


def _values(text, prefix):
    """{element: value} of the two-node lines of one subcircuit."""
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}
    found = {}
    for line in text.splitlines():
        match = re.match(rf"({prefix}\d)\s+\S+\s+\S+\s+([-+0-9.e]+)([fpn]?)\b", line)
        if match:
            found[match.group(1)] = float(match.group(2)) * scale[match.group(3)]
    return found


def test_both_views_share_the_values(written):
    figures = json.loads(written["tank.json"].read_text())
    pi_text, view_text = written["spiral_pi.spice"].read_text(), written["inductor2.spice"].read_text()
    pi_l, view_l = _values(pi_text, "L"), _values(view_text, "L")
    pi_r, view_r = _values(pi_text, "R"), _values(view_text, "R")
    pi_c, view_c = _values(pi_text, "C"), _values(view_text, "C")
    assert sum(pi_l.values()) == pytest.approx(figures["l_nh"] * 1e-9, rel=1e-5)
    assert view_l["L1"] == pytest.approx(figures["l_nh"] * 1e-9, rel=1e-5)
    assert sum(pi_r.values()) == pytest.approx(view_r["R1"], rel=1e-5)
    assert view_r["R1"] == pytest.approx(figures["rs_ohm"], rel=1e-5)
    assert pi_c["C3"] + pi_c["C4"] + pi_c["C5"] == pytest.approx(figures["cox_ff"] * 1e-15, rel=1e-5)
    assert pi_c["C4"] == pytest.approx(2 * pi_c["C3"], rel=1e-5)
    # two sections in series give the across capacitance once
    series = 1 / (1 / pi_c["C1"] + 1 / pi_c["C2"])
    assert series == pytest.approx(view_c["C1"], rel=1e-5)
    assert view_c["C1"] == pytest.approx(figures["cacross_ff"] * 1e-15, rel=1e-5)


def test_resistors_carry_the_wiring_coefficient(written, stack):
    for name in ("spiral_pi.spice", "inductor2.spice"):
        text = written[name].read_text()
        assert re.search(rf"tc1={stack['wiring_tc1']:g}\b", text), name
        assert "do not edit" in text


def test_views_have_their_ports(written):
    assert ".subckt spiral_pi LA LB VSS" in written["spiral_pi.spice"].read_text()
    assert ".subckt inductor2 LA LB SUB" in written["inductor2.spice"].read_text()


def test_spiral_that_breaks_a_rule_is_refused(tmp_path, stack):
    with pytest.raises(FouvoError, match="TM2.bR"):
        tank.write({**SPIRAL, "w_um": 6.0}, stack, tmp_path)
    with pytest.raises(FouvoError, match="no n"):
        tank.write({key: value for key, value in SPIRAL.items() if key != "n"}, stack, tmp_path)


def test_schematic_carries_the_deck_sizes(written, tmp_path):
    figures = json.loads(written["tank.json"].read_text())
    schematic, extracted = netlist.write_spiral(figures, tmp_path / "build")
    line = next(line for line in schematic.read_text().splitlines() if line.startswith("L1"))
    inner = 300.0 - 2 * 6 * 4.0 - 2 * 5 * 2.0
    assert line.split()[1:5] == ["LA", "LB", "VSS", "inductor2"]
    assert f"d={inner:g}u" in line and "w=4u" in line and "s=2u" in line and "nr_r=6" in line
    plates = _values(extracted.read_text(), "C")
    assert sum(plates.values()) == pytest.approx(figures["cox_ff"] * 1e-15, rel=1e-5)


def test_netlist_needs_its_values(tmp_path):
    with pytest.raises(FouvoError, match="cox_ff"):
        netlist.write_spiral({"w_um": 4.0, "s_um": 2.0, "d_in_um": 100.0, "n": 3}, tmp_path)
    with pytest.raises(FouvoError, match="missing"):
        netlist.render("none.spice.j2", {})
