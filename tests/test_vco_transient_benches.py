# -----------------------------------------------------------------------------
# test_vco_transient_benches.py   Tuning, Monte Carlo and enable benches
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from fouvo import FouvoError, benches, netlist

# the benches pick codes against 424 MHz shifted down by the oscillation's rise
WINDOW = (424.0 / 1.03, 442.0)

# Stand-ins of ideal elements for spiral_pi and vco_core. A negative
# conductance limited by a cubic term (a van der Pol oscillator) sets a known
# amplitude and growth rate, and EN scales it. The bank and the varactor are
# capacitors switched by behavioural conductances, the varactor's at VTUNE
# levels between the bench's points, so that every point has its own
# frequency. Every path to ground but the bench's loads and the extra
# capacitors is a 1 Mohm bias resistor.
STAND_IN = """* spiral_pi and vco_core stand-ins of ideal elements
.subckt spiral_pi LA LB VSS
L1    LA    LB    {inductance:.9g}
Rp    LA    LB    {rp:.9g}
.ends spiral_pi

.subckt vco_core VDD VSS LA LB VTUNE B3 B2 B1 B0 EN IREF
Rref  IREF  VSS   1k
Rca   LA    cm    1meg
Rcb   LB    cm    1meg
Vcm   cm    VSS   0.6
Bneg  LA    LB    i = -{g1:.9g} * v(LA, LB) * v(EN) / v(VDD) + {g3:.9g} * v(LA, LB) * v(LA, LB) * v(LA, LB)
Cd    LA    LB    {cd:.9g}
{extra}
C0    LA    n0    {c0:.9g}
Bs0   n0    LB    i = v(n0, LB) * (v(B0) > 0.6 ? 1e3 : 1e-12)
C1    LA    n1    {c1:.9g}
Bs1   n1    LB    i = v(n1, LB) * (v(B1) > 0.6 ? 1e3 : 1e-12)
C2    LA    n2    {c2:.9g}
Bs2   n2    LB    i = v(n2, LB) * (v(B2) > 0.6 ? 1e3 : 1e-12)
C3    LA    n3    {c3:.9g}
Bs3   n3    LB    i = v(n3, LB) * (v(B3) > 0.6 ? 1e3 : 1e-12)
{varactor}
.ends vco_core
"""
THRESHOLDS = (0.15, 0.375, 0.525, 0.675, 0.825, 1.05)
INDUCTANCE = 100e-9
RP = 10e3
LOADS_F = 25e-15
BIAS_S = 0.5e-6


def _stand_in(folder, g1=3e-4, amplitude=0.4, c0=40e-15, cv=13.5e-15, centre=7.5, extra="", rising=()):
    """Stand-in netlist at 433 MHz at code centre and VTUNE 0.6 V, with the
    cubic term set for a differential amplitude in V. The varactor steps
    listed in rising switch off, not on, as VTUNE rises."""
    total = 1 / ((2 * math.pi * 433e6) ** 2 * INDUCTANCE)
    values = {"inductance": INDUCTANCE, "rp": RP, "g1": g1, "c0": c0, "cv": cv, "extra": extra,
              "g3": 4 * abs(g1 - 1 / RP - BIAS_S) / (3 * amplitude ** 2),
              "cd": total - LOADS_F - centre * c0 - 3 * cv, "c1": 2 * c0, "c2": 4 * c0, "c3": 8 * c0}
    lines = []
    for k, level in enumerate(THRESHOLDS):
        sense = "<" if k in rising else ">"
        lines.append(f"Cv{k}   LA    m{k}    {cv:.9g}")
        lines.append(f"Bv{k}   m{k}    LB    i = v(m{k}, LB) * (v(VTUNE) {sense} {level} ? 1e3 : 1e-12)")
    values["varactor"] = "\n".join(lines)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "stand_in.spice"
    path.write_text(STAND_IN.format(**values))
    return path, values


def _capacitance(values, code, vtune, rising=()):
    """Differential tank capacitance of the stand-in, loads included."""
    steps = sum((vtune > level) != (k in rising) for k, level in enumerate(THRESHOLDS))
    return values["cd"] + LOADS_F + code * values["c0"] + steps * values["cv"]


def _frequency_mhz(capacitance):
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance)) / 1e6


def _run(bench, folder, **options):
    cell, values = _stand_in(folder, **options)
    output = benches.run(benches.BENCHES / f"{bench}.sp", benches.corner("tt"), [cell], folder / "run")
    return output, values


# -----------------------------------------------------------------------------
# Cover and monotonic flag
# -----------------------------------------------------------------------------

def _around(below_pct, above_pct):
    """Two overlapping bands that reach below_pct under and above_pct over 433 MHz."""
    return [(433 * (1 - below_pct / 100), 434.0), (432.0, 433 * (1 + above_pct / 100))]


@pytest.mark.parametrize("below, above, meets", [
    (2.001, 2.5, True), (1.999, 2.5, False), (2.5, 2.001, True), (2.5, 1.999, False),
], ids=["low-just-past", "low-just-short", "high-just-past", "high-just-short"])
def test_cover_just_past_two_percent_on_each_side(below, above, meets):
    percent, low, top = benches.cover(_around(below, above))
    assert percent == pytest.approx(min(below, above), abs=1e-9)
    assert (percent >= 2.0) == meets
    assert low == pytest.approx(433 * (1 - below / 100)) and top == pytest.approx(433 * (1 + above / 100))


@pytest.mark.parametrize("gap, reach", [(0.001, (430.001, 445.0)), (0.0, (420.0, 445.0)), (-0.001, (420.0, 445.0))],
                         ids=["just-open", "touching", "just-closed"])
def test_cover_stops_at_a_gap(gap, reach):
    """A band 420 to 430 MHz beside one from 430 MHz plus gap to 445 MHz."""
    percent, low, top = benches.cover([(420.0, 430.0), (430.0 + gap, 445.0)])
    assert (low, top) == pytest.approx(reach)
    assert percent == pytest.approx(100 * min(433 - reach[0], reach[1] - 433) / 433)


def test_cover_beyond_a_gap_on_the_far_side_does_not_count():
    """A band past a gap above and another below count for nothing, in either order."""
    bands = [(428.0, 438.0), (438.5, 460.0), (400.0, 427.9)]
    for order in (bands, bands[::-1]):
        assert benches.cover(order) == pytest.approx((100 * 5 / 433, 428.0, 438.0))


@pytest.mark.parametrize("bands, reach", [
    ([(420.0, 436.0), (435.0, 438.0)], (420.0, 438.0)), ([(428.0, 431.0), (430.0, 442.0)], (428.0, 442.0)),
], ids=["low-side-wider", "high-side-wider"])
def test_cover_takes_the_nearer_side(bands, reach):
    for order in (bands, bands[::-1]):
        assert benches.cover(order) == pytest.approx((100 * 5 / 433, *reach))


@pytest.mark.parametrize("bands", [[], [(400.0, 432.9)], [(433.1, 450.0), (420.0, 432.9)]],
                         ids=["none", "below", "astride"])
def test_cover_without_433_mhz_is_zero(bands):
    assert benches.cover(bands) == (0.0, None, None)


def test_cover_refuses_a_reversed_band():
    with pytest.raises(FouvoError, match="low end"):
        benches.cover([(440.0, 430.0)])


@pytest.mark.parametrize("frequencies, expected", [
    ([450, 449, 445, 440, 436, 434, 433.9], True),
    ([450, 450, 445, 440, 436, 434, 433.9], False),
    ([450, 449, 445, 440, 436, 434, 434.1], False),
    ([449, 450, 445, 440, 436, 434, 433.9], False),
], ids=["falling", "flat-at-0v", "rising-at-vdd", "rising-at-0v"])
def test_falls_in_every_step(frequencies, expected):
    volts = (0, 0.3, 0.45, 0.6, 0.75, 0.9, 1.2)
    assert benches.falls(zip(volts, frequencies)) == expected
    assert benches.falls(reversed(list(zip(volts, frequencies)))) == expected


# -----------------------------------------------------------------------------
# Printed tuning figures
# -----------------------------------------------------------------------------

def _tuning_output(codes=None, **changes):
    """A tuning run's printed figures: two codes whose bands over VTUNE 0.3 V
    to 0.9 V overlap by 1 MHz and reach 427 MHz to 442 MHz, so
    cover_pct = 100 * 6 / 433."""
    codes = codes or {7: 444.0, 8: 437.0}
    lines = {"codes_used": str(len(codes))}
    for code, start in codes.items():
        lines[f"fosc_mhz_c{code}_v300"] = f"{start - 2:g}"
        lines[f"fosc_mhz_c{code}_v900"] = f"{start - 10:g}"
    bands = [(start - 10, start - 2) for start in codes.values()]
    lines["cover_pct"] = f"{benches.cover(bands)[0]:.6g}"
    lines.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in lines.items() if value is not None)


def test_tuning_figures_read_back():
    found = benches.tuning_figures(_tuning_output())
    assert found["cover_pct"] == pytest.approx(100 * 6 / 433)
    assert found["reach_mhz"] == (427.0, 442.0) and found["bands"] == {7: (434.0, 442.0), 8: (427.0, 435.0)}
    assert found["frequencies"][8] == {0.3: 435.0, 0.9: 427.0} and found["codes"] == [7, 8]


def test_tuning_figures_of_a_rising_band():
    """A code that rises from 0.3 V to 0.9 V still spans its two ends."""
    found = benches.tuning_figures(_tuning_output(fosc_mhz_c8_v300="427", fosc_mhz_c8_v900="435"))
    assert found["bands"][8] == (427.0, 435.0) and found["cover_pct"] == pytest.approx(100 * 6 / 433)


def test_tuning_figures_without_a_code_fail_the_row():
    found = benches.tuning_figures("codes_used = 0\ncover_pct = 0")
    assert found["cover_pct"] == 0.0 and found["codes"] == []


@pytest.mark.parametrize("changes, message", [
    ({"fosc_mhz_c8_v300": None}, "not at 300 and 900"),
    ({"fosc_mhz_c8_v900": None}, "not at 300 and 900"),
    ({"fosc_mhz_c8_v900": "nan"}, "not a number"),
    ({"fosc_mhz_c8_v900": "433.1.2"}, "not a number"),
    ({"fosc_mhz_c8_v900": "-1"}, "not positive"),
    ({"fosc_mhz_c8_v600": "430"}, "not at 300 and 900"),
    ({"fosc_mhz_c8_v1200": "420"}, "not at 300 and 900"),
    ({"codes_used": "3"}, "codes_used = 3 but the frequencies of 2"),
    ({"cover_pct": None}, "printed no cover_pct"),
    ({"cover_pct": "2.5"}, "frequencies give 1.38"),
    ({"monotonic": "1"}, "printed monotonic, but two VTUNE points"),
    ({"monotonic_c7": "1"}, "printed monotonic_c7, but two VTUNE points"),
], ids=["low-end-missing", "top-end-missing", "nan", "garbled", "negative", "middle-point", "vdd-point", "count",
        "no-cover", "wrong-cover", "flag", "code-flag"])
def test_garbled_tuning_output_fails(changes, message):
    with pytest.raises(FouvoError, match=message):
        benches.tuning_figures(_tuning_output(**changes))


def test_repeated_tuning_figure_fails():
    with pytest.raises(FouvoError, match="fosc_mhz_c8_v900 2 times"):
        benches.tuning_figures(_tuning_output() + "\nfosc_mhz_c8_v900 = 431")


# -----------------------------------------------------------------------------
# Benches on the stand-in
# -----------------------------------------------------------------------------

def _used(values, rising=()):
    """Codes of the stand-in whose band over VTUNE 0.3 V to 0.9 V reaches the window."""
    used = []
    for code in range(16):
        ends = [_frequency_mhz(_capacitance(values, code, vtune, rising)) for vtune in (0.3, 0.9)]
        if min(ends) <= WINDOW[1] and max(ends) >= WINDOW[0]:
            used.append(code)
    return used


@pytest.mark.parametrize("c0, centre", [(40e-15, 7.5), (80e-15, 7)], ids=["overlapping", "gaps"])
def test_tuning_bench_on_the_stand_in(tmp_path, c0, centre):
    """Each frequency within 0.3 % of the stand-in's LC resonance at both
    VTUNE ends, the codes those of the window, and cover_pct as recomputed
    from the printed frequencies (tuning_figures refuses any disagreement).
    A varactor that rises with VTUNE is caught by the small-signal scan in
    test_tuning_monotonic.py, not here."""
    output, values = _run("tuning", tmp_path, c0=c0, centre=centre)
    found = benches.tuning_figures(output)
    assert found["codes"] == _used(values)
    for code, points in found["frequencies"].items():
        assert sorted(points) == [0.3, 0.9]
        for vtune, measured in points.items():
            expected = _frequency_mhz(_capacitance(values, code, vtune))
            assert measured == pytest.approx(expected, rel=0.003)

    bands = {code: (_frequency_mhz(_capacitance(values, code, 0.9)),
                    _frequency_mhz(_capacitance(values, code, 0.3))) for code in found["codes"]}
    assert found["cover_pct"] == pytest.approx(benches.cover(bands.values())[0], abs=0.1)
    if c0 > 40e-15:
        low, top = found["reach_mhz"]
        assert sum(low <= 433 <= top for low, top in found["bands"].values()) == 1
        assert (low, top) in found["bands"].values()
    else:
        assert found["cover_pct"] > 2.0


@pytest.mark.parametrize("extra, sign", [("", 0), ("Cgb   LB    VSS   5f", 1), ("Cga   LA    VSS   5f", -1)],
                         ids=["balanced", "lb-loaded", "la-loaded"])
def test_montecarlo_bench_on_the_stand_in(tmp_path, extra, sign):
    """The swings divide as the capacitances to ground, because every other
    element of the stand-in is floating: A_P / A_N = C_LB / C_LA. With 5 fF
    more on one side, asym_pct = 200 * 5 / 105 = 9.524 % with that side's sign;
    the middle code used is measured."""
    output, values = _run("montecarlo", tmp_path, extra=extra)
    found = benches.montecarlo_figures(output)
    used = _used(values)
    assert found["code"] == used[(len(used) - 1) // 2]
    assert found["asym_pct"] == pytest.approx(sign * 200 * 5 / 105, abs=0.01)
    assert found["swing_la_mvpp"] + found["swing_lb_mvpp"] == pytest.approx(800, rel=0.02)


def test_montecarlo_figures_hold_the_formula():
    text = "swing_la_mvpp = 420\nswing_lb_mvpp = 380\ncode_measured = 7\nasym_pct = {}"
    assert benches.montecarlo_figures(text.format(10))["asym_pct"] == 10
    with pytest.raises(FouvoError, match="swings give 10"):
        benches.montecarlo_figures(text.format(-10))
    with pytest.raises(FouvoError, match="printed no swing_lb_mvpp"):
        benches.montecarlo_figures("swing_la_mvpp = 420\ncode_measured = 7\nasym_pct = 10")
    with pytest.raises(FouvoError, match="no asymmetry"):
        benches.montecarlo_figures("swing_la_mvpp = 420\nswing_lb_mvpp = 0\ncode_measured = 7\nasym_pct = 200")


def _settling_ns(values, kick_v, rate):
    """Time for a van der Pol envelope to grow from kick_v to 90 % of its
    steady amplitude: u = A^2 follows du/dt = rate u (1 - u / u_final)."""
    final = 4 * (values["g1"] - 1 / RP - BIAS_S) / (3 * values["g3"])
    return math.log((final / kick_v ** 2 - 1) / (1 / 0.81 - 1)) / rate * 1e9


@pytest.mark.parametrize("rate", [1e8, 2e7], ids=["fast", "slow"])
def test_enable_bench_on_the_stand_in(tmp_path, rate):
    """A capacitor from EN to LA kicks the tank by 1 mV as EN rises. The
    bench's settle_ns lies within one cycle (2.3 ns) and 2 % of the
    envelope's hand calculation."""
    total = 1 / ((2 * math.pi * 433e6) ** 2 * INDUCTANCE)
    g1 = 1 / RP + BIAS_S + rate * total
    kick = 2 * total * 1e-3 / benches.corner("tt")["vdd"]
    output, values = _run("enable", tmp_path, g1=g1, extra=f"Ck    EN    LA    {kick:.9g}")
    found = benches.enable_figures(output)
    capacitance = _capacitance(values, found["code"], 0.6)
    growth = (g1 - 1 / RP - BIAS_S) / capacitance
    start = kick * benches.corner("tt")["vdd"] / (2 * capacitance)
    expected = _settling_ns(values, start, growth)
    assert found["settle_ns"] == pytest.approx(expected, abs=2.3 + 0.02 * expected)
    assert found["amplitude_final_mv"] == pytest.approx(400, rel=0.02)


@pytest.mark.parametrize("g1", [1 / RP + BIAS_S + 1e7 * 1.35e-12, 0.5 / RP], ids=["too-slow", "no-start"])
def test_enable_bench_undecided_fails(tmp_path, g1):
    """A start that settles with fewer than 100 cycles of the run left, or
    none at all, prints 1e6 ns, far over the row's 1000 ns."""
    output, _ = _run("enable", tmp_path, g1=g1, extra="Ck    EN    LA    2.25f")
    assert benches.enable_figures(output)["settle_ns"] == 1e6


# -----------------------------------------------------------------------------
# Tuning bench on the built core
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(built_core):
    paths = built_core
    return {"sizes": netlist.read_sizes(paths[0]), "cells": paths[1:]}


@pytest.fixture(scope="module")
def tuning_runs(built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("tuning")
    found = {}

    def run(corner):
        if corner not in found:
            output = benches.run(benches.BENCHES / "tuning.sp", benches.corner(corner), built["cells"], folder / corner)
            found[corner] = benches.tuning_figures(output)
        return found[corner]
    return run


def test_tool_predictions_against_the_tuning_bench_at_tt(built, tuning_runs):
    """The tool's frequency of every code used at every VTUNE point of the
    bench within 1 % of the bench at tt (design review, finding 12)."""
    found = tuning_runs("tt")
    predicted = built["sizes"]["corners"]["tt"]["oscillation_mhz"]
    errors = {}
    for code, points in found["frequencies"].items():
        for vtune, measured in points.items():
            tool = float(np.interp(vtune, predicted["vtune_v"], predicted["codes"][code]))
            errors[code, vtune] = measured / tool - 1
    worst = max(errors, key=lambda key: abs(errors[key]))
    assert abs(errors[worst]) <= 0.01, f"code {worst[0]} at {worst[1]} V: {100 * errors[worst]:+.2f} %"


# -----------------------------------------------------------------------------
# Enable bench on the built core
# -----------------------------------------------------------------------------

HOT_HIGH = {"name": "ff_hot_high", "process": "ff", "vdd": 1.26, "temp": 85.0, "res": "bcs", "cap": "bcs"}


def test_enable_bench_converges_hot_at_the_high_supply(built, tmp_path):
    """Fast and hot at 1.26 V, where the transient was reported to stop with
    'Timestep too small' at IREF, runs through and decides in a single run
    of 150 cycles, which leaves the 100 settled windows that the rule needs."""
    output = benches.run(benches.BENCHES / "enable.sp", HOT_HIGH, built["cells"], tmp_path,
                         replace=[("compose cycles values 250 600", "compose cycles values 150 150")])
    assert "too small" not in (tmp_path / "enable.out").read_text().lower()
    assert benches.enable_figures(output)["settle_ns"] < 150
