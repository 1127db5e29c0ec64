# -----------------------------------------------------------------------------
# test_resonance.py   Resonance of spiral_pi against ngspice AC
# -----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from fouvo import FouvoError, ngspice, tank

CHOSEN = Path(__file__).resolve().parent / "cases" / "chosen_spiral.json"
SCALES = (0.8, 1.0, 1.2)

# one balanced drive and one spiral a tank capacitance; node names carry k
COPY = """Vp{k}   la{k}  0  dc 0.6  ac 0.5
Vn{k}   lb{k}  0  dc 0.6  ac 0.5 180
X{k}    la{k} lb{k} 0  spiral_pi
Cc{k}   la{k} lb{k}  {c_core}
{loads}"""

MEASURE = """let y{k} = ((i(vn{k}) - i(vp{k})) / 2) / (v(la{k}) - v(lb{k}))
let b{k} = imag(y{k})
let g{k} = real(y{k})
meas ac f{k} when b{k}=0 rise=1
meas ac gl{k} find g{k} at=f{k}
echo "f{k} = $&f{k}"
echo "g{k} = $&gl{k}"
"""


@pytest.fixture(scope="module")
def chosen(tmp_path_factory, stack):
    """spiral_pi of the chosen spiral as `fouvo tank` writes it, and its element values."""
    folder = tmp_path_factory.mktemp("tank")
    paths = tank.write(json.loads(CHOSEN.read_text()), stack, folder)
    return paths[0], json.loads(paths[-1].read_text())["elements"]


def _ngspice(spice, cases, temperature, folder):
    """Resonance and Re(Y_diff) there of spiral_pi with each (C across, C to VSS) case."""
    copies, measures = [], []
    for k, (across, load) in enumerate(cases):
        loads = f"Cla{k}  la{k} 0  {load:.9g}\nClb{k}  lb{k} 0  {load:.9g}\n" if load else ""
        copies.append(COPY.format(k=k, c_core=f"{across:.9g}", loads=loads))
        measures.append(MEASURE.format(k=k))
    deck = "\n".join([f"resonance of spiral_pi at {temperature:g} C", f'.include "{spice}"',
                      f".temp {temperature:g}", *copies, ".control",
                      "ac lin 40001 250meg 650meg", *measures, ".endc", ".end", ""])
    output = ngspice.run(deck, folder, "resonance")
    found = ngspice.figures(output, [f"{kind}{k}" for k in range(len(cases)) for kind in ("f", "g")])
    return [(found[f"f{k}"] / 1e6, found[f"g{k}"]) for k in range(len(cases))]


# -----------------------------------------------------------------------------
# Against ngspice
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("temperature", [27.0, 85.0])
def test_resonance_against_ngspice(chosen, tmp_path, temperature):
    """Plain capacitor across LA-LB at the nominal capacitance (433 MHz at
    27 C) and at -20 % and +20 %: frequency within 0.3 % and the spiral's
    Re(Y_diff) there within 1 %."""
    spice, values = chosen
    nominal = tank.capacitance_for(values, 433e6, 27.0)
    cases = [(scale * nominal, 0.0) for scale in SCALES]
    bench = _ngspice(spice, cases, temperature, tmp_path)
    for (across, _), (frequency, conductance) in zip(cases, bench):
        tool = tank.resonance(values, temperature, across)
        assert tool["frequency_mhz"] == pytest.approx(frequency, rel=0.003)
        assert tool["g_loss_s"] == pytest.approx(conductance, rel=0.01)


def test_loads_to_vss_count_half(chosen, tmp_path):
    """50 fF from each of LA and LB to VSS is 25 fF across LA-LB to the tool."""
    spice, values = chosen
    nominal = tank.capacitance_for(values, 433e6, 27.0)
    [(frequency, conductance)] = _ngspice(spice, [(nominal, 50e-15)], 27.0, tmp_path)
    tool = tank.resonance(values, 27.0, nominal + 25e-15)
    assert tool["frequency_mhz"] == pytest.approx(frequency, rel=0.003)
    assert tool["g_loss_s"] == pytest.approx(conductance, rel=0.01)
    assert tool["frequency_mhz"] < 433.0


# -----------------------------------------------------------------------------
# Hand checks and convention
# -----------------------------------------------------------------------------

def test_lossless_inductor_by_hand():
    """No capacitance in the spiral: resonance at 1 / (2 pi sqrt(L C)), and
    Re(Y_diff) = Rs / (Rs^2 + (omega L)^2) there."""
    values = {"l_h": 100e-9, "rs_ohm": 20.0, "cox_f": 0.0, "cacross_f": 0.0, "tc1": 0.004, "tnom_c": 27.0}
    found = tank.resonance(values, 27.0, 1.3e-12)
    # Im(Y) + omega C = 0 for a series R-L gives omega^2 = 1/(L C) - (R/L)^2
    omega = math.sqrt(1 / (100e-9 * 1.3e-12) - (20.0 / 100e-9) ** 2)
    assert found["frequency_mhz"] == pytest.approx(omega / (2 * math.pi) / 1e6, rel=1e-9)
    assert found["g_loss_s"] == pytest.approx(20.0 / (20.0 ** 2 + (omega * 100e-9) ** 2), rel=1e-9)

    hot = tank.resonance(values, 85.0, 1.3e-12)
    assert hot["g_loss_s"] > found["g_loss_s"] * 1.2


def test_convention_matches_effective(chosen):
    """1 / Y_diff is the impedance behind l_diff_nh and rp_diff_ohm."""
    _, values = chosen
    for temperature in (27.0, 85.0):
        effective = tank.effective(values, 433e6, temperature)
        y = tank.differential_admittance(values, 433e6, temperature)[0]
        assert 1 / y.real == pytest.approx(effective["rp_diff_ohm"], rel=1e-9)
        assert (1 / y).imag / (2 * math.pi * 433e6) * 1e9 == pytest.approx(effective["l_diff_nh"], rel=1e-9)


def test_spiral_capacitance_is_not_added_again(chosen):
    """With no core capacitance the spiral resonates at its own differential
    SRF, and the nominal capacitance lies under what the lumped L asks for."""
    _, values = chosen
    alone = tank.resonance(values, 85.0, 0.0)
    assert alone["frequency_mhz"] == pytest.approx(tank.effective(values, 433e6, 85.0)["srf_diff_mhz"], rel=1e-6)
    lumped = 1 / ((2 * math.pi * 433e6) ** 2 * values["l_h"])
    assert tank.capacitance_for(values, 433e6) < lumped


def test_capacitance_as_a_function_of_frequency(chosen):
    _, values = chosen
    nominal = tank.capacitance_for(values, 433e6)
    plain = tank.resonance(values, 27.0, nominal)
    same = tank.resonance(values, 27.0, lambda frequency: np.full_like(frequency, nominal))
    assert same["frequency_mhz"] == pytest.approx(plain["frequency_mhz"], rel=1e-9)
    assert plain["frequency_mhz"] == pytest.approx(433.0, rel=1e-6)

    # falls with frequency, as a varactor's share of a swing might
    falling = lambda frequency: nominal * np.clip(1.1 - 0.2 * (frequency / 433e6 - 1), 0.5, 1.5)
    found = tank.resonance(values, 27.0, falling)
    at = found["frequency_mhz"] * 1e6
    y = tank.differential_admittance(values, at)[0]
    assert y.imag + 2 * math.pi * at * falling(at) == pytest.approx(0.0, abs=1e-12)
    assert found["c_core_ff"] == pytest.approx(falling(at) * 1e15, rel=1e-9)


def test_bad_capacitance_fails(chosen):
    _, values = chosen
    with pytest.raises(FouvoError, match="not a finite value"):
        tank.resonance(values, 27.0, -1e-15)
    with pytest.raises(FouvoError, match="not a finite value"):
        tank.resonance(values, 27.0, lambda frequency: np.full_like(frequency, np.nan))
    with pytest.raises(FouvoError, match="does not resonate"):
        tank.resonance(values, 27.0, 1e-12, high=300e6)
    with pytest.raises(FouvoError, match="not inductive"):
        tank.capacitance_for(values, 2e9)
