# -----------------------------------------------------------------------------
# test_swing.py   Large-signal figures against hand cases
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from fouvo import FouvoError
from fouvo.vco import swing

FREQUENCY = 433e6


def _drive(conductance, capacitance, amplitude, cycles=16, points=64):
    time = np.arange(cycles * points + 1) / (FREQUENCY * points)
    omega = 2 * math.pi * FREQUENCY
    current = amplitude * (conductance * np.sin(omega * time) + capacitance * omega * np.cos(omega * time))
    return time, current + 0.2 * amplitude * conductance * np.sin(3 * omega * time)


def test_fundamental_of_a_known_current():
    """A current of -600 uS and 650 fF at 0.4 V, with a third harmonic that
    the fundamental must not see."""
    time, current = _drive(-600e-6, 650e-15, 0.4)
    conductance, capacitance = swing.fundamental(time, current, FREQUENCY, 0.4, 8)
    assert conductance == pytest.approx(-600e-6, rel=1e-3)
    assert capacitance == pytest.approx(650e-15, rel=1e-3)


def test_fundamental_with_too_few_cycles_or_garbled_values_fails():
    time, current = _drive(-600e-6, 650e-15, 0.4, cycles=8)
    assert swing.fundamental(time, current, FREQUENCY, 0.4, 7)[0] < 0
    with pytest.raises(FouvoError, match="fewer than the 9"):
        swing.fundamental(time, current, FREQUENCY, 0.4, 9)
    with pytest.raises(FouvoError, match="not finite"):
        swing.fundamental(time, np.where(time == time[30], np.inf, current), FREQUENCY, 0.4, 4)
    with pytest.raises(FouvoError, match="does not rise"):
        swing.fundamental(time[::-1], current, FREQUENCY, 0.4, 4)


def test_coupled_capacitance_of_a_linear_gate_is_the_series_pair():
    """With a constant gate capacitance the describing function is the
    series pair at any amplitude."""
    offsets = np.round(np.arange(-0.5, 0.5001, 0.05), 6)
    gate = np.full(offsets.shape, 120e-15)
    series = 360e-15 * 120e-15 / 480e-15
    for amplitude in (0.0, 0.1, 0.25):
        assert swing.coupled_capacitance(offsets, gate, 360e-15, amplitude) == pytest.approx(series, rel=1e-6)


def test_coupled_capacitance_averages_a_step():
    """A gate that steps from 40 fF to 120 fF at its bias shows the small-signal
    value of the step's middle alone, and about the mean of both sides for a
    swing well past the step."""
    offsets = np.round(np.arange(-0.5, 0.5001, 0.025), 6)
    gate = 40e-15 + 80e-15 / (1 + np.exp(-offsets / 0.01))
    small = swing.coupled_capacitance(offsets, gate, 1e-9, 0.0)
    large = swing.coupled_capacitance(offsets, gate, 1e-9, 0.3)
    assert small == pytest.approx(80e-15, rel=0.01)
    assert large == pytest.approx(80e-15, rel=0.05)
    with pytest.raises(FouvoError, match="past the"):
        swing.coupled_capacitance(offsets, gate, 1e-9, 0.6)


def _large(conductance=(-2400e-6, -1300e-6, -780e-6, -500e-6)):
    return swing.LargeSignal([0.02, 0.2, 0.4, 0.6], conductance, [700e-15, 630e-15, 615e-15, 710e-15],
                             [0.3, 0.6], [0.0, 0.4], [[0.0, 0.0], [0.0, -5e-15]])


def test_amplitude_where_the_pairs_cancel_the_loss():
    """Losses between drive points interpolate; a loss above the least drive's
    conductance leaves no oscillation, and one below the largest drive's
    the largest amplitude, in either order of the losses."""
    large = _large()
    for losses, expected in (([780e-6, 2500e-6, 400e-6], [0.4, 0.0, 0.6]),
                             ([400e-6, 2500e-6, 780e-6], [0.6, 0.0, 0.4])):
        assert large.amplitude(np.array(losses)) == pytest.approx(expected)
    assert large.amplitude(np.array([1040e-6]))[0] == pytest.approx(0.3)
    assert large.pairs_shift(0.4) == pytest.approx(-85e-15)
    assert large.varactor(np.array([1, 0]), np.array([0.2, 0.4])) == pytest.approx([-2.5e-15, 0.0])


def test_garbled_drive_figures_fail():
    with pytest.raises(FouvoError, match="does not rise"):
        _large((-2400e-6, -1300e-6, -1500e-6, -500e-6)).amplitude(np.array([1000e-6]))
    with pytest.raises(FouvoError, match="no negative conductance"):
        _large((100e-6, 200e-6, 300e-6, 400e-6))
