# -----------------------------------------------------------------------------
# test_review_cases.py   Cases of the second plan review, simulated
# -----------------------------------------------------------------------------

from fouvo import kit, ngspice, tank
from fouvo.spiral import model

DECK = """case of the second review
{subcircuit}
* balanced drive
Vp     la    0     dc 0  ac 0.5
Vn     lb    0     dc 0  ac 0.5 180
X1     la lb 0     spiral_pi

.control
ac dec 400 10meg 20g
let zim = imag((v(la) - v(lb)) / ((i(vn) - i(vp)) / 2))
meas ac srf when zim=0 fall=1
echo "srf = $&srf"
.endc
.end
"""


def _srf_mhz(stack, figures, across_ff, folder, name):
    values = {"l_h": figures["l_nh"] * 1e-9, "rs_ohm": figures["rs_ohm"], "cox_f": figures["cox_ff"] * 1e-15,
              "cacross_f": across_ff * 1e-15, "tc1": stack["wiring_tc1"], "tnom_c": model.TNOM}
    output = ngspice.run(DECK.format(subcircuit=tank.pi_model(values, "a test")), folder, name)
    return ngspice.figures(output, ["srf"])["srf"] / 1e6


def test_turn_capacitance_moves_the_srf(tmp_path):
    """Second review, case 1: octagon d 600 um, w 6 um, s 2.1 um, 14 turns. The
    pi model without turn-to-turn capacitance resonates above 1.1 GHz, and
    with it under the 866 MHz floor, which the search now applies."""
    stack = kit.read_stack()
    figures = model.scalar(model.evaluate("octagon", 600.0, 6.0, 14, stack, s=2.1))
    without = _srf_mhz(stack, figures, figures["ccross_ff"], tmp_path, "without")
    with_turns = _srf_mhz(stack, figures, figures["cacross_ff"], tmp_path, "with")
    assert without > 1100
    assert with_turns < 866
    assert figures["srf_mhz"] < 866
