# -----------------------------------------------------------------------------
# test_twoport.py   Y11 figures through ngspice and scikit-rf
# -----------------------------------------------------------------------------

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from fouvo import FouvoError, kit, tank, twoport

ROOT = Path(__file__).parents[1]
GARBLED = ROOT / "tests" / "cases" / "garbled.s2p"
CHOSEN = {"shape": "octagon", "d_um": 345.96, "w_um": 3.86, "s_um": 2.0, "n": 19}
OMEGA = 2 * math.pi * 433e6

SERIES = """* series R-L between the ports
.subckt series P1 P2 REF
L1  P1  n1  10n
R1  n1  P2  5
.ends series
"""

CAPACITOR = """* lone capacitor between the ports
.subckt capacitor P1 P2 REF
C1  P1  P2  1p
.ends capacitor
"""

TWO_PINS = ".subckt two A B\nR1 A B 1\n.ends two\n"
FOUR_PINS = ".subckt four A B C D\nR1 A B 1\nR2 C D 1\n.ends four\n"


@pytest.fixture(scope="module")
def chosen(tmp_path_factory):
    """spiral_pi of the chosen spiral, its effective figures and its Y11 run."""
    _, values = tank.elements(CHOSEN, kit.read_stack())
    path = tmp_path_factory.mktemp("chosen") / "spiral_pi.spice"
    path.write_text(tank.pi_model(values, "a test"))
    return path, tank.effective(values), twoport.y11(path, "spiral_pi", 10e6, 5e9)


def _write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# Pi model
# -----------------------------------------------------------------------------

def test_scikit_rf_agrees_with_effective(chosen):
    _, effective, result = chosen
    assert result["leff_nh"] == pytest.approx(effective["leff_nh"], rel=0.03)
    assert result["q"] == pytest.approx(effective["q"], rel=0.03)
    assert result["srf_mhz"] == pytest.approx(effective["srf_y11_mhz"], rel=0.03)
    assert result["ngspice_leff_nh"] == pytest.approx(effective["leff_nh"], rel=0.03)
    assert result["ngspice_q"] == pytest.approx(effective["q"], rel=0.03)
    assert result["q_peak"] >= result["q"]


# -----------------------------------------------------------------------------
# Hand calculations
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """y11 results of the series R-L, the kit-style parallel R-L-C and the capacitor."""
    folder = tmp_path_factory.mktemp("hand")
    values = {"l_h": 10e-9, "rs_ohm": 5.0, "cox_f": 0.0, "cacross_f": 1e-12, "tc1": 0.0, "tnom_c": 27.0}
    cases = {"series": SERIES, "inductor2": tank.inductor2_view(values, "a test"), "capacitor": CAPACITOR}
    return {cell: twoport.y11(_write(folder, f"{cell}.spice", text), cell, 10e6, 5e9)
            for cell, text in cases.items()}


@pytest.mark.parametrize("source", ["scikit-rf", "ngspice"])
def test_series_rl_by_hand(hand, source):
    """Port 2 grounded leaves 10 nH with 5 ohm: Leff 10 nH, Q = omega L / R = 5.441."""
    prefix = "ngspice_" if source == "ngspice" else ""
    assert hand["series"][f"{prefix}leff_nh"] == pytest.approx(10.0, rel=1e-3)
    assert hand["series"][f"{prefix}q"] == pytest.approx(OMEGA * 10e-9 / 5.0, rel=1e-3)


def test_parallel_rlc_srf_by_hand(hand):
    """inductor2 with 10 nH, 5 ohm and 1 pF across: SRF = sqrt(1/LC - (R/L)^2) / 2 pi = 1589.6 MHz."""
    srf = math.sqrt(1 / (10e-9 * 1e-12) - (5.0 / 10e-9) ** 2) / (2 * math.pi) / 1e6
    assert hand["inductor2"]["srf_mhz"] == pytest.approx(srf, rel=1e-3)

    # below the SRF the capacitance raises Leff to about L / (1 - omega^2 L C)
    impedance = 1 / (1 / (5.0 + 1j * OMEGA * 10e-9) + 1j * OMEGA * 1e-12)
    assert hand["inductor2"]["leff_nh"] == pytest.approx(impedance.imag / OMEGA * 1e9, rel=1e-3)
    assert hand["inductor2"]["ngspice_leff_nh"] == pytest.approx(impedance.imag / OMEGA * 1e9, rel=1e-3)
    assert hand["inductor2"]["q"] == pytest.approx(impedance.imag / impedance.real, rel=1e-3)


def test_capacitor_gives_negative_leff(hand):
    """1 pF alone: Leff = -1 / (omega^2 C) = -135.1 nH, and no SRF in the sweep."""
    leff = -1 / (OMEGA**2 * 1e-12) * 1e9
    assert hand["capacitor"]["leff_nh"] == pytest.approx(leff, rel=1e-3)
    assert hand["capacitor"]["ngspice_leff_nh"] == pytest.approx(leff, rel=1e-3)
    assert hand["capacitor"]["srf_mhz"] is None


@pytest.mark.parametrize("text, hertz", [("433MHz", 433e6), ("5 ghz", 5e9), ("10kHz", 1e4), ("2e7", 2e7),
                                         ("100hz", 100.0)])
def test_frequency_units(text, hertz):
    assert twoport.frequency(text) == pytest.approx(hertz, rel=1e-12)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_ngspice_missing(chosen, tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(FouvoError, match="ngspice is not on PATH"):
        twoport.y11(chosen[0], "spiral_pi", 10e6, 5e9)


@pytest.mark.parametrize("cell, text, pins", [("two", TWO_PINS, "2 pins \\(A B\\)"),
                                              ("four", FOUR_PINS, "4 pins \\(A B C D\\)")])
def test_pin_count_other_than_three(tmp_path, cell, text, pins):
    with pytest.raises(FouvoError, match=f"subckt {cell} has {pins}"):
        twoport.y11(_write(tmp_path, "cell.spice", text), cell, 10e6, 5e9)


@pytest.mark.parametrize("name, text, message", [
    ("garbled.s2p", GARBLED.read_text(), "cannot read it as Touchstone"),
    ("nan.s2p", "# Hz S RI R 50\n1e7 0 0 1 0 1 0 nan 0\n2e7 0 0 1 0 1 0 0 0\n", "NaN"),
    ("one.s1p", "# Hz S RI R 50\n1e7 0.1 0.2\n2e7 0.1 0.2\n", "1-port, not a two-port"),
])
def test_bad_touchstone(tmp_path, name, text, message):
    path = _write(tmp_path, name, text)
    with pytest.raises(FouvoError, match=f"{name}.*{message}"):
        twoport.y11(path)


def test_missing_file_cell_and_frequency(chosen, tmp_path):
    with pytest.raises(FouvoError, match="none.spice: no such file"):
        twoport.y11(tmp_path / "none.spice", "spiral_pi", 10e6, 5e9)
    with pytest.raises(FouvoError, match="no .subckt nocell"):
        twoport.y11(chosen[0], "nocell", 10e6, 5e9)
    with pytest.raises(FouvoError, match="6000 MHz lies outside the sweep"):
        twoport.y11(chosen[0], "spiral_pi", 10e6, 5e9, at=6e9)
    with pytest.raises(FouvoError, match="cannot read frequency"):
        twoport.frequency("433 MHZZ")


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def _fouvo(*arguments):
    return subprocess.run([sys.executable, "-m", "fouvo", "y11", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_command_line_json(chosen):
    done = _fouvo(chosen[0], "--cell", "spiral_pi", "--from", "10MHz", "--to", "5GHz", "--json")
    assert done.returncode == 0, done.stderr
    result = json.loads(done.stdout)
    assert result["cell"] == "spiral_pi" and result["at_mhz"] == 433.0
    assert result["leff_nh"] == pytest.approx(chosen[2]["leff_nh"], rel=1e-6)


def test_command_line_garbled():
    done = _fouvo(GARBLED)
    assert done.returncode != 0
    assert "garbled.s2p: scikit-rf cannot read it" in done.stderr + done.stdout
