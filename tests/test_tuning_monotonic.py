# -----------------------------------------------------------------------------
# test_tuning_monotonic.py   Small-signal resonance falls over VTUNE
# -----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import pytest

from fouvo import FouvoError, benches

ROOT = Path(__file__).resolve().parents[1]
DECK = benches.BENCHES / "tuning_ac.sp"
SIZES = ROOT / "build" / "vco" / "sizes.json"
TANK = ROOT / "build" / "spiral" / "spiral_pi.spice"

# Cores whose tuning is held. The extracted core is added here once it is
# built, and every test below then runs on it as well.
CORES = {"schematic": ROOT / "build" / "netlists" / "vco_core.spice"}

POINTS_MV = (0, 300, 450, 600, 750, 900)
# the benches pick codes against 424 MHz shifted down by the oscillation's rise
WINDOW = (424.0 / 1.03, 442.0)

_RESONANCE = re.compile(r"^fr_mhz_c(\d+)_v(\d+)$")

# Stand-in of ideal elements for spiral_pi and vco_core. The bank and the
# varactor are capacitors switched by behavioural conductances, the
# varactor's at VTUNE levels between the scan's points, so that each point
# has its own resonance. The steps named in rising switch off, not on, as
# VTUNE rises.
STAND_IN = """* spiral_pi and vco_core stand-ins of ideal elements
.subckt spiral_pi LA LB VSS
L1    LA    LB    {inductance:.9g}
Rp    LA    LB    10k
.ends spiral_pi

.subckt vco_core VDD VSS LA LB VTUNE B3 B2 B1 B0 EN IREF
Rref  IREF  VSS   1k
Rca   LA    cm    1meg
Rcb   LB    cm    1meg
Vcm   cm    VSS   0.6
Cd    LA    LB    {fixed:.9g}
{switched}
.ends vco_core
"""
INDUCTANCE = 100e-9
LOADS_F = 25e-15
UNIT_F = 40e-15
STEP_F = 13.5e-15
THRESHOLDS = (0.15, 0.375, 0.525, 0.675, 0.825, 1.05)


# -----------------------------------------------------------------------------
# Scan and check
# -----------------------------------------------------------------------------

def read_scan(output):
    """Resonances in MHz of the codes used at each VTUNE point in mV, as
    {code: {mV: MHz}}, from a run of tuning_ac.sp. Each code used must have
    the six fixed points and VDD."""
    found = benches.printed(output)
    used = sorted(int(value) for value in found.get("code_used", []))
    if benches.single(found, "codes_used") != len(used):
        raise FouvoError(f"the scan printed codes_used = {benches.single(found, 'codes_used'):g} "
                         f"but named {len(used)} codes")
    resonances = {}
    for name, values in found.items():
        match = _RESONANCE.match(name)
        if match:
            if len(values) != 1:
                raise FouvoError(f"the scan printed {name} {len(values)} times")
            resonances.setdefault(int(match.group(1)), {})[int(match.group(2))] = values[0]
    if sorted(resonances) != used:
        raise FouvoError(f"the scan printed resonances of codes {sorted(resonances)}, but used {used}")
    for code, points in resonances.items():
        top = [volts for volts in points if volts > POINTS_MV[-1]]
        if sorted(points) != [*POINTS_MV, *top] or len(top) != 1:
            raise FouvoError(f"code {code} was scanned at VTUNE {sorted(points)} mV, not at "
                             f"{', '.join(map(str, POINTS_MV))} mV and VDD")
    return resonances


def rises(resonances):
    """Steps of VTUNE, as (code, from mV, to mV), over which a code's
    resonance does not fall. A resonance outside the sweep is printed as 0
    and counts as a step that does not fall."""
    found = []
    for code, points in sorted(resonances.items()):
        ordered = sorted(points.items())
        if not benches.falls(ordered) or not all(value > 0 for _, value in ordered):
            found += [(code, before[0], after[0]) for before, after in zip(ordered, ordered[1:])
                      if not (0 < after[1] < before[1])]
    return found


def scan(corner, folder, core, tank=TANK):
    """tuning_ac.sp at a corner of the locked limits on a core netlist and
    its tank, read by read_scan."""
    missing = [str(path) for path in (core, tank) if not Path(path).is_file()]
    if missing:
        pytest.fail(f"run make first; missing {', '.join(missing)}")
    output = benches.run(DECK, benches.corner(corner), [tank, core], folder)
    return read_scan(output)


# -----------------------------------------------------------------------------
# The check itself
# -----------------------------------------------------------------------------

def _output(tables, codes=None):
    lines = [f"code_used = {code}" for code in (tables if codes is None else codes)]
    lines.append(f"codes_used = {len(lines)}")
    for code, values in tables.items():
        for volts, value in zip((*POINTS_MV, 1200), values):
            lines.append(f"fr_mhz_c{code}_v{volts} = {value:g}")
    return "\n".join(lines)


FALLING = {7: [434.0, 433.7, 433.5, 430.3, 416.8, 414.2, 413.4], 8: [420.6, 420.4, 420.2, 417.1, 404.0, 401.5, 400.7]}


def test_falling_table_passes():
    resonances = read_scan(_output(FALLING))
    assert rises(resonances) == []
    assert resonances[8][1200] == 400.7


@pytest.mark.parametrize("step", [1, 3, 6], ids=["at-0.3v", "at-0.6v", "at-vdd"])
def test_rising_table_fails(step):
    table = {code: list(values) for code, values in FALLING.items()}
    table[8][step] = table[8][step - 1] + 0.01
    resonances = read_scan(_output(table))
    volts = (*POINTS_MV, 1200)
    assert rises(resonances) == [(8, volts[step - 1], volts[step])]


def test_flat_step_fails():
    table = {7: list(FALLING[7])}
    table[7][5] = table[7][4]
    assert rises(read_scan(_output(table))) == [(7, 750, 900)]


def test_swapped_vtune_order_fails():
    """The rail points printed under each other's names: the table read in
    print order falls, but by VTUNE it rises at both ends."""
    table = {7: list(FALLING[7])}
    table[7][0], table[7][6] = table[7][6], table[7][0]
    assert rises(read_scan(_output(table))) == [(7, 0, 300), (7, 900, 1200)]


def test_print_order_does_not_matter():
    lines = _output(FALLING).splitlines()
    assert rises(read_scan("\n".join(reversed(lines)))) == []


def test_resonance_outside_the_sweep_fails():
    table = {7: list(FALLING[7])}
    table[7][6] = 0
    assert rises(read_scan(_output(table))) == [(7, 900, 1200)]


@pytest.mark.parametrize("text, message", [
    (_output(FALLING, codes=[7]), "resonances of codes \\[7, 8\\], but used \\[7\\]"),
    (_output(FALLING).replace("fr_mhz_c7_v450", "fr_mhz_c7_v500"), "not at 0, 300, 450"),
    (_output(FALLING).replace("fr_mhz_c7_v1200 = 413.4\n", ""), "not at 0, 300, 450"),
    (_output(FALLING) + "\nfr_mhz_c8_v600 = 417", "fr_mhz_c8_v600 2 times"),
    (_output(FALLING).replace("codes_used = 2", "codes_used = 3"), "codes_used = 3 but named 2"),
], ids=["code-missing", "point-moved", "vdd-missing", "repeated", "count"])
def test_garbled_scan_fails(text, message):
    with pytest.raises(FouvoError, match=message):
        read_scan(text)


# -----------------------------------------------------------------------------
# Deck on the stand-in
# -----------------------------------------------------------------------------

def _stand_in(folder, rising=()):
    """Stand-in whose code 7.5 resonates at 433 MHz at VTUNE 0.6 V, and the
    differential capacitance of each code and VTUNE, loads included."""
    total = 1 / ((2 * math.pi * 433e6) ** 2 * INDUCTANCE)
    fixed = total - LOADS_F - 7.5 * UNIT_F - 3 * STEP_F
    lines = []
    for bit in range(4):
        lines.append(f"Cb{bit}   LA    n{bit}    {UNIT_F * 2 ** bit:.9g}")
        lines.append(f"Bb{bit}   n{bit}    LB    i = v(n{bit}, LB) * (v(B{bit}) > 0.6 ? 1e3 : 1e-12)")
    for step, level in enumerate(THRESHOLDS):
        sense = "<" if step in rising else ">"
        lines.append(f"Cv{step}   LA    m{step}    {STEP_F:.9g}")
        lines.append(f"Bv{step}   m{step}    LB    i = v(m{step}, LB) * (v(VTUNE) {sense} {level} ? 1e3 : 1e-12)")
    path = Path(folder) / "stand_in.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(STAND_IN.format(inductance=INDUCTANCE, fixed=fixed, switched="\n".join(lines)))

    def capacitance(code, vtune):
        steps = sum((vtune > level) != (step in rising) for step, level in enumerate(THRESHOLDS))
        return fixed + LOADS_F + code * UNIT_F + steps * STEP_F
    return path, capacitance


def _megahertz(capacitance):
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance)) / 1e6


@pytest.mark.parametrize("rising", [(), (5,), (0,)], ids=["falling", "rising-at-vdd", "rising-at-0v"])
def test_scan_on_the_stand_in(tmp_path, rising):
    """Each resonance within 0.1 % of the stand-in's LC resonance, the codes
    those of the window, and a varactor step that rises with VTUNE caught at
    its own step."""
    path, capacitance = _stand_in(tmp_path, rising)
    output = benches.run(DECK, benches.corner("tt"), [path], tmp_path / "run")
    resonances = read_scan(output)

    window = [code for code in range(16)
              if min(_megahertz(capacitance(code, vtune)) for vtune in (0.3, 0.9)) <= WINDOW[1]
              and max(_megahertz(capacitance(code, vtune)) for vtune in (0.3, 0.9)) >= WINDOW[0]]
    assert sorted(resonances) == window and window
    for code, points in resonances.items():
        for volts, measured in points.items():
            assert measured == pytest.approx(_megahertz(capacitance(code, volts / 1000)), rel=1e-3)

    found = rises(resonances)
    if not rising:
        assert found == []
    else:
        step = {(0,): (0, 300), (5,): (900, 1200)}[rising]
        assert found == [(code, *step) for code in window]


# -----------------------------------------------------------------------------
# Built core
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def scans(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tuning_ac")
    found = {}

    def run(core, corner):
        if (core, corner) not in found:
            found[core, corner] = scan(corner, folder / f"{core}_{corner}", CORES[core])
        return found[core, corner]
    return run


@pytest.mark.parametrize("core", sorted(CORES))
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_resonance_falls_over_vtune_in_every_code(scans, core, corner):
    """Small-signal resonance falls from each VTUNE point to the next, 0 V
    to VDD, in every code whose band reaches the window (design review,
    finding 5)."""
    resonances = scans(core, corner)
    assert 1 <= len(resonances) <= 5
    assert rises(resonances) == []


@pytest.mark.parametrize("core", sorted(CORES))
def test_resonance_against_the_sizing_at_tt(scans, core):
    """The middle judged code at VTUNE 0.6 V and tt within 1 % of the
    sizing's own LC resonance in sizes.json, so that a factor error in the
    scan's frequency shows."""
    if not SIZES.is_file():
        pytest.fail(f"run make first; missing {SIZES}")
    sizes = json.loads(SIZES.read_text())["corners"]["tt"]
    judged = sizes["codes_judged"]
    code = judged[(len(judged) - 1) // 2]
    predicted = sizes["frequencies_mhz"]["codes"][code][sizes["frequencies_mhz"]["vtune_v"].index(0.6)]

    resonances = scans(core, "tt")
    assert code in resonances
    assert resonances[code][600] == pytest.approx(predicted, rel=0.01)
