# -----------------------------------------------------------------------------
# test_model.py   Lumped spiral model against hand calculations
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from fouvo.spiral import geometry, model

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12


def figures(stack, shape, d, w, n, s=None, **options):
    return model.scalar(model.evaluate(shape, d, w, n, stack, s=s, **options))


# -----------------------------------------------------------------------------
# Inductance
# -----------------------------------------------------------------------------

def test_square_inductance_by_hand(stack):
    """The paper's max-Rp square spiral: d 435.3 um, w 9.9 um, s 2.4 um, 10.9 turns.

    d_in = 435.3 - 2(10.9)(9.9) - 2(9.9)(2.4) = 171.96 um
    rho  = (435.3 - 171.96) / (435.3 + 171.96) = 0.43365
    L    = mu0 n^2 d_avg c1/2 (ln(c2/rho) + c3 rho + c4 rho^2)
         = 1.2566e-6 * 118.81 * 303.63e-6 * 0.635 * (1.56621 + 0.07806 + 0.02445)
         = 47.95 nH, against 48.0 nH in the paper's Table I
    """
    d_in = 435.3 - 2 * 10.9 * 9.9 - 2 * 9.9 * 2.4
    rho = (435.3 - d_in) / (435.3 + d_in)
    hand = MU0 * 10.9**2 * (435.3 + d_in) / 2 * 1e-6 * 1.27 / 2 * (math.log(2.07 / rho) + 0.18 * rho + 0.13 * rho**2)
    found = figures(stack, "square", 435.3, 9.9, 10.9, s=2.4)
    assert found["d_in_um"] == pytest.approx(171.96, abs=1e-6)
    assert found["l_nh"] == pytest.approx(hand * 1e9, rel=1e-6)
    assert found["l_nh"] == pytest.approx(48.0, rel=0.01)


def test_octagon_inductance_by_hand(stack):
    """Octagon d 500 um, w 5 um, s 2 um, 15 turns: d_in 294 um, rho 0.2593,
    c = (1.07, 2.29, 0, 0.19), L = 131.5 nH as in design review finding 8."""
    d_in = 500 - 2 * 15 * 5 - 2 * 14 * 2
    rho = (500 - d_in) / (500 + d_in)
    hand = MU0 * 15**2 * (500 + d_in) / 2 * 1e-6 * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho**2)
    found = figures(stack, "octagon", 500.0, 5.0, 15)
    assert found["l_nh"] == pytest.approx(hand * 1e9, rel=1e-6)
    assert found["l_nh"] == pytest.approx(131.5, rel=0.005)


# -----------------------------------------------------------------------------
# Resistance and capacitance
# -----------------------------------------------------------------------------

def test_octagon_resistance_by_hand(stack):
    """Octagon d 200 um, w 4 um, s 2 um, 4 turns, at 433 MHz and 27 C.

    TopMetal2: 0.011 ohm/sq, 3 um. TopMetal1: 0.018 ohm/sq, 2 um.
    length  = 8 tan(22.5) * 4 * (196 - 3 * 6)          = 2359.4 um
    R_top   = 0.011 * 2359.4 / 4                       = 6.488 ohm
    delta   = sqrt(rho / (pi f mu0)), rho = R_sq t
    skin    = (t/delta) / (1 - exp(-t/delta))
    eddy    = 1 + 0.1 (omega / omega_c)^2, omega_c = 3.1/mu0 (w+s)/w^2 R_sq
    jumper  = 2 (4 + 3 + 4 - 3) + sqrt(2) 6            = 24.49 um of TopMetal1
    vias    = 2 x 2 squares of 1.1 ohm a landing       = 0.275 ohm, two a jumper
    """
    f, w, s = 433e6, 4e-6, 2e-6
    length = 8 * math.tan(math.pi / 8) * 4 * (196 - 3 * 6)
    assert length == pytest.approx(2359.4, abs=0.1)

    def skin(sheet, thickness):
        depth = math.sqrt(sheet * thickness / (math.pi * f * MU0))
        return (thickness / depth) / (1 - math.exp(-thickness / depth))

    omega_c = 3.1 / MU0 * (w + s) / w**2 * 0.011
    top = 0.011 * length / 4 * skin(0.011, 3e-6) * (1 + 0.1 * (2 * math.pi * f / omega_c) ** 2)
    jumper = 0.018 * (2 * (4 + 3 + 4 - 3) + math.sqrt(2) * 6) / 4 * skin(0.018, 2e-6) + 2 * 1.1 / 4
    hand = top + 3 * jumper
    found = figures(stack, "octagon", 200.0, 4.0, 4)
    assert found["length_um"] == pytest.approx(length, rel=1e-9)
    assert found["rdc_ohm"] == pytest.approx(6.488 + 3 * (0.018 * 24.485 / 4 + 0.55), rel=1e-3)
    assert found["rs_ohm"] == pytest.approx(hand, rel=1e-6)


def test_shield_capacitance_by_hand(stack):
    """Same octagon: band 4*4 + 3*2 = 22 um over 9.73 um of oxide of er 4.1, on a
    centre-line perimeter of 8 tan(22.5) (200 - 22) = 589.8 um.
    Cox = eps0 4.1 (1.15 * 22/9.73 + 2.80 (3/9.73)^0.222) 589.8 um = 101.8 fF."""
    band = 4 * 4 + 3 * 2
    perimeter = 8 * math.tan(math.pi / 8) * (200 - band)
    hand = EPS0 * 4.1 * (1.15 * band / 9.73 + 2.80 * (3 / 9.73) ** 0.222) * perimeter * 1e-6
    found = figures(stack, "octagon", 200.0, 4.0, 4)
    assert found["cox_ff"] == pytest.approx(hand * 1e15, rel=1e-6)
    assert found["cox_ff"] == pytest.approx(101.8, abs=0.1)


def test_turn_capacitance_by_hand(stack):
    """Second review, case 1: octagon d 600 um, w 6 um, s 2.1 um, 14 turns.

    Each gap's facing sidewalls give eps0 4.1 t/s per length. From LA the
    winding takes ring k's left half when k is even and its right half when k
    is odd, down to the centre, and comes back out on the other halves, so
    neighbours sit near opposite ends of the winding. Each half gap counts
    with the square of the difference of its two rings' positions.
    """
    d, w, s, n = 600.0, 6.0, 2.1, 14
    pitch = w + s
    rings = [d - w - 2 * k * pitch for k in range(n)]
    total = 2 * sum(rings)
    order = [(k, "L" if k % 2 == 0 else "R") for k in range(n)]
    order += [(k, "R" if k % 2 == 0 else "L") for k in reversed(range(n))]
    position, run = {}, 0.0
    for ring, side in order:
        position[ring, side] = (run + rings[ring] / 2) / total
        run += rings[ring]
    per_um = EPS0 * 4.1 * 3.0 / s * 1e-6
    hand = sum(per_um * 4 * math.tan(math.pi / 8) * (rings[k] - pitch) * (position[k, side] - position[k + 1, side]) ** 2
               for k in range(n - 1) for side in "LR")
    found = figures(stack, "octagon", d, w, n, s=s)
    assert found["cturn_ff"] == pytest.approx(hand * 1e15, rel=1e-9)
    assert found["l_nh"] == pytest.approx(149, rel=0.01)
    assert 320 < found["cturn_ff"] < 380
    assert found["srf_mhz"] < 866


def test_square_turns_are_weakly_coupled(stack):
    """Neighbouring turns of a square spiral differ by about one turn of the
    port voltage, so their capacitance counts far less than the octagon's."""
    square = figures(stack, "square", 400.0, 5.0, 10)
    octagon = figures(stack, "octagon", 400.0, 5.0, 10)
    assert square["cturn_ff"] < octagon["cturn_ff"] / 10


def test_quality_and_parallel_resistance(stack):
    found = figures(stack, "octagon", 300.0, 6.0, 6, s=5.0)
    omega = 2 * math.pi * 433e6
    assert found["q"] == pytest.approx(omega * found["l_nh"] * 1e-9 / found["rs_ohm"], rel=1e-12)
    assert found["rp_ohm"] == pytest.approx(found["rs_ohm"] * (found["q"] ** 2 + 1), rel=1e-12)
    inductance = found["l_nh"] * 1e-9
    capacitance = (found["cacross_ff"] + found["cox_ff"] / 4) * 1e-15
    lossless = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    damped = math.sqrt(1 / (inductance * capacitance) - (found["rs_ohm"] / inductance) ** 2) / (2 * math.pi)
    assert found["srf_mhz"] == pytest.approx(damped / 1e6, rel=1e-12)
    assert found["srf_mhz"] < lossless / 1e6


def test_srf_falls_with_the_hot_resistance(stack):
    """The SRF row is judged at 85 C, where Rs is higher and the zero of Im(Z) lower."""
    cold = figures(stack, "octagon", 300.0, 6.0, 6, s=5.0)
    hot = figures(stack, "octagon", 300.0, 6.0, 6, s=5.0, srf_temperature=85.0)
    inductance = cold["l_nh"] * 1e-9
    capacitance = (cold["cacross_ff"] + cold["cox_ff"] / 4) * 1e-15
    rs_hot = cold["rs_ohm"] * (1 + stack["wiring_tc1"] * 58.0)
    hand = math.sqrt(1 / (inductance * capacitance) - (rs_hot / inductance) ** 2) / (2 * math.pi)
    assert hot["rs_ohm"] == cold["rs_ohm"]
    assert hot["srf_mhz"] == pytest.approx(hand / 1e6, rel=1e-12)
    assert hot["srf_mhz"] < cold["srf_mhz"]


def test_resistance_rises_with_temperature(stack):
    """Second review, case 2: aluminium wiring follows the kit's TC1."""
    cold = figures(stack, "octagon", 300.0, 6.0, 6, s=5.0)
    hot = figures(stack, "octagon", 300.0, 6.0, 6, s=5.0, temperature=85.0)
    rise = 1 + stack["wiring_tc1"] * (85.0 - 27.0)
    assert hot["rs_ohm"] == pytest.approx(cold["rs_ohm"] * rise, rel=1e-12)
    assert hot["rp_ohm"] < cold["rp_ohm"] / 1.1


# -----------------------------------------------------------------------------
# Rules
# -----------------------------------------------------------------------------

def test_width_one_step_under_the_rule(stack):
    limit = stack["rules"]["TM2_a"]
    below = model.broken("octagon", 300.0, limit - 0.005, 6, stack, s=2.0)
    at = model.broken("octagon", 300.0, limit, 6, stack, s=2.0)
    assert "TM2.a width" in below and "TM2.a width" not in at


def test_wide_line_spacing(stack):
    assert model.broken("octagon", 300.0, 6.0, 6, stack, s=2.0) == ["TM2.bR wide-line spacing"]
    assert model.broken("octagon", 300.0, 6.0, 6, stack) == []
    assert float(geometry.spacing(5.0, stack["rules"])) == stack["rules"]["TM2_b"]
    assert float(geometry.spacing(5.01, stack["rules"])) == stack["rules"]["TM2_bR"]


def test_turn_counts(stack):
    assert "turn count" in model.broken("octagon", 300.0, 4.0, 5.5, stack)
    assert "turn count" not in model.broken("square", 300.0, 4.0, 5.25, stack)
    assert "turn count" in model.broken("square", 300.0, 4.0, 5.1, stack)


def test_inner_diameter_limit(stack):
    w, s = 4.0, 2.0
    limit = float(geometry.min_inner_diameter(w, s))
    n = 4
    outer = np.ceil((limit + 2 * n * w + 2 * (n - 1) * s) * 100) / 100
    assert "inner diameter" not in model.broken("octagon", outer, w, n, stack)
    assert "inner diameter" in model.broken("octagon", outer - 0.02, w, n, stack)


def test_many_spirals_at_once(stack):
    d = np.array([200.0, 300.0, 400.0])
    single = [figures(stack, "octagon", value, 4.0, 5)["rp_ohm"] for value in d]
    vector = model.evaluate("octagon", d, 4.0, 5, stack)["rp_ohm"]
    assert np.allclose(vector, single, rtol=1e-12)
