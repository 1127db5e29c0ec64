# -----------------------------------------------------------------------------
# test_vco_oscillation.py   Predicted oscillation against kick transients
# -----------------------------------------------------------------------------

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from fouvo import FouvoError, benches, startup_check, vco

# prediction against transient, finding 12
TOLERANCE = 0.01
VTUNES = (0.3, 0.6, 0.9)


@pytest.fixture(scope="module")
def built(built_core):
    paths = built_core
    return vco.load(paths[0]), paths[1:]


def _picked(used):
    """Lowest, middle and highest code used, each once."""
    if not used:
        raise FouvoError("no code is used")
    return sorted({used[0], used[(len(used) - 1) // 2], used[-1]})


def test_oscillation_against_transient_at_tt(built, tmp_path):
    """Finding 12: at tt, the lowest, middle and highest code used at VTUNE
    0.3 V, 0.6 V and 0.9 V, each a 50-cycle transient of the built core and
    spiral_pi kicked near the predicted swing; the tool's oscillation
    frequency within 1 % of the frequency over the last 20 cycles."""
    sizes, cells = built
    corner = benches.corner("tt")
    predicted, swings = vco.frequencies(sizes, "tt"), vco.swings(sizes, "tt")
    points = [(code, vtune) for code in _picked(vco.codes_used(sizes, "tt")) for vtune in VTUNES]

    def run(point):
        code, vtune = point
        kick = swings[point] / 2e3
        return startup_check.oscillation(corner, cells, sizes, code, vtune, kick, tmp_path / f"c{code}_{vtune:g}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(run, points))
    rows = []
    for point, result in zip(points, found):
        difference = predicted[point] / result["fosc_mhz"] - 1
        rows.append((point, difference))
        print(f"code {point[0]:2d} VTUNE {point[1]:.1f} V: transient {result['fosc_mhz']:.3f} MHz, tool "
              f"{predicted[point]:.3f} MHz ({100 * difference:+.2f} %), swing {result['swing_mvpp']:.0f} mVpp "
              f"against {swings[point]:.0f}")
    outside = [(point, difference) for point, difference in rows if abs(difference) > TOLERANCE]
    assert not outside, outside


def test_codes_picked_once_each():
    assert _picked([5, 6, 7, 8]) == [5, 6, 8]
    assert _picked([7]) == [7]
    with pytest.raises(FouvoError, match="no code"):
        _picked([])


# -----------------------------------------------------------------------------
# Frequency from zero crossings
# -----------------------------------------------------------------------------

def _sine(frequency, cycles, points=100, phase=0.3):
    time = np.arange(cycles * points + 1) / (frequency * points)
    return time, 0.4 * np.sin(2 * math.pi * frequency * time + phase)


def test_cycle_frequency_of_a_sine():
    time, difference = _sine(433e6, 30)
    assert startup_check.cycle_frequency(time, difference, 20) == pytest.approx(433e6, rel=1e-5)


def test_cycle_frequency_reads_the_last_cycles():
    early, late = _sine(420e6, 12), _sine(440e6, 25)
    time = np.concatenate([early[0], early[0][-1] + late[0][1:]])
    difference = np.concatenate([early[1], late[1][1:]])
    assert startup_check.cycle_frequency(time, difference, 20) == pytest.approx(440e6, rel=1e-3)


def test_cycle_frequency_with_too_few_cycles_fails():
    time, difference = _sine(433e6, 20)
    assert startup_check.cycle_frequency(time, difference, 19) > 0
    with pytest.raises(FouvoError, match="fewer than the 21"):
        startup_check.cycle_frequency(time, difference, 21)


@pytest.mark.parametrize("change, message", [
    (lambda time, value: (time, np.where(np.arange(value.size) == 40, np.nan, value)), "not finite"),
    (lambda time, value: (time[::-1], value), "does not rise"),
    (lambda time, value: (time[:2], value[:2]), "no usable"),
    (lambda time, value: (time, value[:-1]), "no usable"),
])
def test_cycle_frequency_of_a_garbled_run_fails(change, message):
    time, difference = change(*_sine(433e6, 30))
    with pytest.raises(FouvoError, match=message):
        startup_check.cycle_frequency(time, difference, 20)
