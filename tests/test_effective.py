# -----------------------------------------------------------------------------
# test_effective.py   Effective figures of the pi model against ngspice
# -----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from fouvo import ngspice, tank, twoport
from fouvo.spiral import geometry

BENCH = Path(__file__).parents[1] / "benches" / "tank.sp"
CHOSEN = {"shape": "octagon", "d_um": 345.96, "w_um": 3.86, "s_um": 2.0, "n": 19}
OMEGA = 2 * math.pi * 433e6


def _bench(values, folder):
    """benches/tank.sp on spiral_pi, standing in for the sign-off spiral."""
    title, body = BENCH.read_text().split("\n", 1)
    wrapper = ".subckt spiral LA LB VSS\nX1 LA LB VSS spiral_pi\n.ends spiral\n"
    deck = "\n".join([title, ".param vdd=1.2", tank.pi_model(values, "a test"), wrapper, body])
    return ngspice.figures(ngspice.run(deck, folder, "tank"), ["srf_mhz", "rp_ohm", "l_nh"])


def _y11(values, folder):
    path = folder / "spiral_pi.spice"
    path.write_text(tank.pi_model(values, "a test"))
    return twoport.y11(path, "spiral_pi", 10e6, 5e9)


# -----------------------------------------------------------------------------
# Hand calculations
# -----------------------------------------------------------------------------

def test_without_capacitance_the_lumped_figures_stand():
    values = {"l_h": 50e-9, "rs_ohm": 10.0, "cox_f": 0.0, "cacross_f": 0.0, "tc1": 0.004, "tnom_c": 27.0}
    effective = tank.effective(values)
    assert effective["leff_nh"] == pytest.approx(50.0, rel=1e-9)
    assert effective["q"] == pytest.approx(OMEGA * 50e-9 / 10.0, rel=1e-9)
    assert effective["l_diff_nh"] == pytest.approx(50.0, rel=1e-9)
    assert effective["rp_diff_ohm"] == pytest.approx(10.0 * (1 + (OMEGA * 50e-9 / 10.0) ** 2), rel=1e-9)
    assert effective["srf_y11_mhz"] is None and effective["srf_diff_mhz"] is None

    # resistors warm by 1 + tc1 (T - tnom)
    hot = tank.effective(values, temperature=85.0)
    assert hot["q"] == pytest.approx(OMEGA * 50e-9 / (10.0 * (1 + 0.004 * 58)), rel=1e-9)


def test_across_capacitance_alone_by_hand():
    """Both sections' 2 C in series give C across the whole R-L, so
    SRF = sqrt(1/LC - (R/L)^2) / 2 pi both ways."""
    values = {"l_h": 50e-9, "rs_ohm": 10.0, "cox_f": 0.0, "cacross_f": 200e-15, "tc1": 0.0, "tnom_c": 27.0}
    effective = tank.effective(values)
    srf = math.sqrt(1 / (50e-9 * 200e-15) - (10.0 / 50e-9) ** 2) / (2 * math.pi) / 1e6
    assert effective["srf_diff_mhz"] == pytest.approx(srf, rel=1e-6)
    assert effective["srf_y11_mhz"] == pytest.approx(srf, rel=1e-6)
    impedance = 1 / (1 / (10.0 + 1j * OMEGA * 50e-9) + 1j * OMEGA * 200e-15)
    assert effective["l_diff_nh"] == pytest.approx(impedance.imag / OMEGA * 1e9, rel=1e-9)


def test_tank_json_carries_effective(tmp_path, stack):
    paths = tank.write({"best": CHOSEN}, stack, tmp_path)
    written = json.loads(paths[-1].read_text())
    _, values = tank.elements(CHOSEN, stack)
    assert written["effective"] == pytest.approx(tank.effective(values))
    assert {"l_nh", "q", "rp_ohm", "srf_mhz", "elements"} <= set(written)


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

def test_balanced_bench_agrees(tmp_path, stack):
    """benches/tank.sp gives the differential L, Rp and SRF of effective() within 3 %."""
    _, values = tank.elements(CHOSEN, stack)
    effective = tank.effective(values)
    bench = _bench(values, tmp_path)
    assert bench["l_nh"] == pytest.approx(effective["l_diff_nh"], rel=0.03)
    assert bench["rp_ohm"] == pytest.approx(effective["rp_diff_ohm"], rel=0.03)
    assert bench["srf_mhz"] == pytest.approx(effective["srf_diff_mhz"], rel=0.03)


def test_finding_8_lumped_l_below_effective(tmp_path, stack):
    """Design review, finding 8: octagon d 500 um, w 5 um, 15 turns, spacing from
    the kit rules. The review saw lumped L 131.5 nH against 152.3 nH from Y11.
    With the turn-to-turn capacitance now in the model the lumped L is still
    131.5 nH, but the pi model's Leff at 433 MHz is 269.4 nH with LB grounded
    and 207.4 nH driven balanced, SRF 558.8 MHz and 687.2 MHz; ngspice and
    scikit-rf agree with those within 0.1 %."""
    spiral = {"shape": "octagon", "d_um": 500.0, "w_um": 5.0, "n": 15,
              "s_um": float(geometry.spacing(5.0, stack["rules"]))}
    figures, values = tank.elements(spiral, stack)
    effective = tank.effective(values)
    assert effective["leff_nh"] > 1.15 * figures["l_nh"]
    assert effective["l_diff_nh"] > 1.15 * figures["l_nh"]

    result = _y11(values, tmp_path)
    assert result["leff_nh"] == pytest.approx(effective["leff_nh"], rel=0.03)
    assert result["ngspice_leff_nh"] == pytest.approx(effective["leff_nh"], rel=0.03)
    assert result["q"] == pytest.approx(effective["q"], rel=0.03)
    assert result["srf_mhz"] == pytest.approx(effective["srf_y11_mhz"], rel=0.03)

    bench = _bench(values, tmp_path)
    assert bench["l_nh"] == pytest.approx(effective["l_diff_nh"], rel=0.03)
    assert bench["srf_mhz"] == pytest.approx(effective["srf_diff_mhz"], rel=0.03)
