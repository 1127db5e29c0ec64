# -----------------------------------------------------------------------------
# test_startup_check.py   Kick transients at the predicted start-up current
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from fouvo import FouvoError, benches, netlist, ngspice, startup_check

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = CASES / "vco_sizes.json"


@pytest.fixture(scope="module")
def core(built_core, tmp_path_factory):
    """The core that make sized and rendered, with its spiral, at the code and
    VTUNE point where the tool predicts its start-up current at tt."""
    built = built_core
    sizes = netlist.read_sizes(built[0])
    point = sizes["startup"]
    return {"cells": built[1:], "sizes": sizes, "corner": benches.corner(point["corner"]),
            "worst": {"code": point["code"], "vtune": point["vtune_v"]},
            "folder": tmp_path_factory.mktemp("check")}


def _kick(core, tail_ua, name):
    worst = core["worst"]
    return startup_check.kick(core["corner"], core["cells"], core["sizes"], tail_ua, worst["code"], worst["vtune"],
                              core["folder"] / name)


# -----------------------------------------------------------------------------
# Core at tt
# -----------------------------------------------------------------------------

def test_predicted_current_grows_and_half_decays(core):
    """From a 1 mV kick over 40 cycles, at the code and VTUNE point of the
    prediction: the envelope at least doubles at the predicted start-up
    current and at least halves at half of it."""
    predicted = core["sizes"]["startup_ua"]
    grown = _kick(core, predicted, "predicted")
    decayed = _kick(core, predicted / 2, "half")
    assert grown["growth"] >= 2.0, grown
    assert decayed["growth"] <= 0.5, decayed


def test_threshold_by_bisection(core, record_property):
    """Six bisection steps between half the predicted current and the
    predicted current. The prediction holds 1.2 times the tank loss, so the
    threshold lies near 1/1.2 of it."""
    predicted = core["sizes"]["startup_ua"]
    runs = []

    def run(tail_ua):
        runs.append(_kick(core, tail_ua, f"bisection{len(runs)}"))
        return runs[-1]["growth"]

    found = startup_check.threshold(run, predicted / 2, predicted, steps=6)
    assert len(runs) == 8
    record_property("predicted_ua", predicted)
    record_property("threshold_ua", found)
    record_property("threshold_over_predicted", found / predicted)
    print(f"start-up at tt: predicted {predicted:g} uA, threshold {found:.2f} uA, ratio {found / predicted:.3f}, "
          f"code {core['worst']['code']} at VTUNE {core['worst']['vtune']:g} V")
    assert 0.6 < found / predicted < 1.0


# -----------------------------------------------------------------------------
# Judging the envelope
# -----------------------------------------------------------------------------

def _wave(rate_per_cycle, cycles=40, points=100, frequency=433e6):
    time = np.arange(cycles * points + 1) / (points * frequency)
    phase = 2 * math.pi * frequency * time
    return time, 1e-3 * np.exp(rate_per_cycle * frequency * time) * np.sin(phase + 0.3)


@pytest.mark.parametrize("rate", [0.1, -0.1, 0.01, -0.01])
def test_growth_of_a_synthetic_envelope(rate):
    amplitudes = startup_check.cycle_amplitudes(*_wave(rate))
    assert amplitudes.size == 39
    found = startup_check.growth(amplitudes)
    # windows of cycles 2 to 6 and 34 to 38 lie 32 cycles apart
    assert found == pytest.approx(math.exp(32 * rate), rel=0.02)
    assert (found > 1) == (rate > 0)


def test_too_few_cycles_cannot_be_judged():
    time, wave = _wave(0.1, cycles=20)
    with pytest.raises(FouvoError, match="fewer than the 30"):
        startup_check.growth(startup_check.cycle_amplitudes(time, wave))
    with pytest.raises(FouvoError, match="whole cycles"):
        startup_check.growth(startup_check.cycle_amplitudes(time, np.zeros_like(time)))


def test_bad_waveforms_fail():
    time, wave = _wave(0.1)
    wave[100] = np.nan
    with pytest.raises(FouvoError, match="not finite"):
        startup_check.cycle_amplitudes(time, wave)
    with pytest.raises(FouvoError, match="does not rise"):
        startup_check.cycle_amplitudes(time[::-1], _wave(0.1)[1])
    with pytest.raises(FouvoError, match="no usable"):
        startup_check.cycle_amplitudes(time[:10], wave[:11])


RLC = """kick of a plain tank
Rt  la lb  {resistance}
Lt  la lb  100n
Ct  la lb  1.35p
Rg  lb 0   1
Ik  lb la  pulse(0 5u 50p 10p 10p 200p 1)
.control
tran 23p 92n
set filetype = binary
write kick.raw v(la) v(lb)
.endc
.end
"""


@pytest.mark.parametrize("resistance, grows", [(-2000.0, True), (2000.0, False)])
def test_raw_file_of_a_plain_tank(tmp_path, resistance, grows):
    """A 433 MHz tank with a negative or positive resistor, written by ngspice."""
    ngspice.run(RLC.format(resistance=resistance), tmp_path, "rlc")
    time, difference = startup_check.read_kick(tmp_path / "kick.raw")
    found = startup_check.growth(startup_check.cycle_amplitudes(time, difference))
    assert (found > 2) if grows else (found < 0.5)


def test_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(FouvoError, match="wrote no"):
        startup_check.read_kick(tmp_path / "kick.raw")
    ngspice.run(RLC.format(resistance=-2000.0), tmp_path, "rlc")
    raw = tmp_path / "kick.raw"
    blob = raw.read_bytes()
    raw.write_bytes(blob[: len(blob) // 2])
    with pytest.raises(FouvoError, match="cut short"):
        startup_check.read_kick(raw)
    raw.write_bytes(blob.replace(b"v(lb)", b"v(xx)"))
    with pytest.raises(FouvoError, match="no v\\(lb\\)"):
        startup_check.read_kick(raw)


def test_missing_netlist_fails(tmp_path):
    sizes = netlist.read_sizes(SIZES)
    with pytest.raises(FouvoError, match="is missing"):
        startup_check.kick(benches.corner("tt"), [tmp_path / "none.spice"], sizes, 70.0, 7, 0.3, tmp_path)


# -----------------------------------------------------------------------------
# Picks and bisection
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("ratios, worst", [
    ({6: (2.6, 2.4), 7: (2.5, 2.3)}, {"code": 7, "vtune": 0.9, "ratio": 2.3}),
    ({6: (2.2, 2.4), 7: (2.5, 2.3)}, {"code": 6, "vtune": 0.3, "ratio": 2.2}),
])
def test_worst_point_in_both_orders(ratios, worst):
    figures = {"codes_used": sorted(ratios), "ratios": ratios}
    assert startup_check.worst_point(figures) == worst


def test_worst_point_without_codes_fails():
    with pytest.raises(FouvoError, match="no code"):
        startup_check.worst_point({"codes_used": [], "ratios": {}})


@pytest.mark.parametrize("true", [36.0, 41.0, 69.0])
def test_bisection_finds_a_known_threshold(true):
    run = lambda tail: math.exp((tail - true) / 10)
    assert startup_check.threshold(run, 35.0, 70.0, steps=6) == pytest.approx(true, abs=35.0 / 64)


def test_bisection_needs_a_bracket():
    with pytest.raises(FouvoError, match="no lower bound"):
        startup_check.threshold(lambda tail: 2.0, 35.0, 70.0)
    with pytest.raises(FouvoError, match="no upper bound"):
        startup_check.threshold(lambda tail: 0.5, 35.0, 70.0)
