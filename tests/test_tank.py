# -----------------------------------------------------------------------------
# test_tank.py   Pi model, sign-off view and spiral netlists
# -----------------------------------------------------------------------------

import json
import re
import sys

import numpy as np
import pytest

from fouvo import FouvoError, cli, netlist, tank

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


# -----------------------------------------------------------------------------
# tank.png
# -----------------------------------------------------------------------------

CHOSEN = {"shape": "octagon", "d_um": 555.28, "w_um": 7.78, "s_um": 5.0, "n": 15}
BALANCED, GROUNDED = "balanced, LA against LB", "LB grounded, driven at LA"


def _lines(drawing):
    """{(y label, line label): (x, y)} of every labelled line of a figure."""
    lines = {(axis.get_ylabel(), line.get_label()): (np.asarray(line.get_xdata(), dtype=float),
                                                     np.asarray(line.get_ydata(), dtype=float))
             for axis in drawing.axes for line in axis.get_lines() if not line.get_label().startswith("_")}
    tank.pyplot().close(drawing)
    return lines


@pytest.fixture()
def chosen(tmp_path, stack):
    paths = tank.write({"best": CHOSEN}, stack, tmp_path)
    return json.loads(paths[-1].read_text())


def test_plot_draws_the_effective_figures(chosen, tmp_path):
    """At 433 MHz each curve holds the tank.json figure of its own label, and the
    balanced and grounded figures differ, so a swapped curve fails."""
    path = tank.plot(chosen, tmp_path / "tank.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    effective = chosen["effective"]
    lines = _lines(tank.figure(chosen))
    expected = {("L (nH)", BALANCED): "l_diff_nh", ("L (nH)", GROUNDED): "leff_nh",
                ("Q", BALANCED): "q_diff", ("Q", GROUNDED): "q"}
    for key, name in expected.items():
        frequency, value = lines[key]
        at = np.flatnonzero(frequency == effective["frequency_mhz"])
        assert at.size == 1, key
        assert value[at[0]] == pytest.approx(effective[name], rel=1e-9), key
    assert effective["l_diff_nh"] < 0.9 * effective["leff_nh"]
    assert effective["q_diff"] > 1.1 * effective["q"]


def test_plot_marks_the_carrier_and_both_srfs(chosen):
    effective = chosen["effective"]
    lines = _lines(tank.figure(chosen))
    marks = {label: frequency[0] for (axis, label), (frequency, _) in lines.items() if axis == "L (nH)"}
    assert marks["433 MHz"] == 433.0
    assert marks[f"SRF balanced, {effective['srf_diff_mhz']:.1f} MHz"] == effective["srf_diff_mhz"]
    assert marks[f"SRF LB grounded, {effective['srf_y11_mhz']:.1f} MHz"] == effective["srf_y11_mhz"]


def test_plot_marks_the_design_srf_and_rp(chosen):
    """The design SRF is tank.json's srf_mhz at its own temperature, not
    either SRF of spiral_pi at 27 C, and L and Rp are the balanced ones."""
    effective = chosen["effective"]
    drawing = tank.figure(chosen)
    notes = [text.get_text() for axis in drawing.axes for text in axis.texts]
    lines = _lines(drawing)
    marks = {label: frequency[0] for (axis, label), (frequency, _) in lines.items() if axis == "L (nH)"}
    label = f"design SRF at {chosen['srf_temperature_c']:g} C, plate C at the ports, {chosen['srf_mhz']:.1f} MHz"
    assert marks[label] == chosen["srf_mhz"]
    assert chosen["srf_mhz"] not in (effective["srf_diff_mhz"], effective["srf_y11_mhz"])
    assert notes == [f"balanced at 433 MHz: L {effective['l_diff_nh']:.2f} nH, Rp {effective['rp_diff_ohm']:.0f} ohm"]


def test_plot_refuses_a_garbled_tank(chosen, tmp_path):
    with pytest.raises(FouvoError, match="effective"):
        tank.plot({key: value for key, value in chosen.items() if key != "effective"}, tmp_path / "tank.png")
    with pytest.raises(FouvoError, match="srf_mhz"):
        tank.plot({key: value for key, value in chosen.items() if key != "srf_mhz"}, tmp_path / "tank.png")
    elements = {key: value for key, value in chosen["elements"].items() if key != "cox_f"}
    with pytest.raises(FouvoError, match="cox_f"):
        tank.plot({**chosen, "elements": elements}, tmp_path / "tank.png")
    assert not (tmp_path / "tank.png").exists()


def test_tank_command_writes_the_plot(tmp_path):
    best = tmp_path / "best.json"
    best.write_text(json.dumps({"best": CHOSEN}))
    assert cli.main(["tank", "--best", str(best), "--out", str(tmp_path / "spiral")]) == 0
    assert (tmp_path / "spiral" / "tank.png").stat().st_size > 0


def test_tank_command_without_matplotlib_writes_nothing(tmp_path, monkeypatch, capsys):
    best = tmp_path / "best.json"
    best.write_text(json.dumps({"best": CHOSEN}))
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    monkeypatch.setitem(sys.modules, "matplotlib.pyplot", None)
    assert cli.main(["tank", "--best", str(best), "--out", str(tmp_path / "spiral")]) == 2
    assert "matplotlib" in capsys.readouterr().err
    assert not (tmp_path / "spiral").exists()
