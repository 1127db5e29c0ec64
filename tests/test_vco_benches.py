# -----------------------------------------------------------------------------
# test_vco_benches.py   Start-up and amplitude benches outside sign-off
# -----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from fouvo import FouvoError, benches, netlist, tank

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = CASES / "vco_sizes.json"
CHOSEN = CASES / "chosen_spiral.json"
# the benches pick codes against 424 MHz shifted down by the oscillation's rise
WINDOW = (424.0 / 1.03, 442.0)

# A stand-in of ideal elements: a negative resistor across LA-LB, and a bank
# and varactor of known capacitance and loss. One switched resistor adds loss
# with bit 3 set or clear, another at one end of VTUNE, so that the lowest
# ratio falls at either end of the codes used and of VTUNE. The switches are
# behavioural conductances, because ngspice's SW switch keeps its initial
# state in an AC analysis.
FAKE = """* vco_core stand-in of ideal elements
.subckt vco_bank LA LB B3 B2 B1 B0 VDD VSS
Rb    LA    LB    {rb:.9g}
Cf    LA    LB    {cfix:.9g}
C0    LA    n0    {c0:.9g}
B0    n0    LB    i = v(n0, LB) * (v(B0) > 0.6 ? 1e3 : 1e-12)
C1    LA    n1    {c1:.9g}
B1    n1    LB    i = v(n1, LB) * (v(B1) > 0.6 ? 1e3 : 1e-12)
C2    LA    n2    {c2:.9g}
B2    n2    LB    i = v(n2, LB) * (v(B2) > 0.6 ? 1e3 : 1e-12)
C3    LA    n3    {c3:.9g}
B3    n3    LB    i = v(n3, LB) * (v(B3) > 0.6 ? 1e3 : 1e-12)
R3    LA    n4    {r3:.9g}
B4    n4    LB    i = v(n4, LB) * (v(B3) {bit3} 0.6 ? 1e3 : 1e-12)
.ends vco_bank

.subckt vco_varactor LA LB VTUNE VDD VSS
Rv    LA    LB    {rv:.9g}
Cv    LA    LB    {cv:.9g}
Cx    LA    nx    {cx:.9g}
Bx    nx    LB    i = v(nx, LB) * (v(VTUNE) > 0.6 ? 1e3 : 1e-12)
Rx    LA    ny    {rx:.9g}
By    ny    LB    i = v(ny, LB) * (v(VTUNE) {end} 0.6 ? 1e3 : 1e-12)
.ends vco_varactor

.subckt vco_core VDD VSS LA LB VTUNE B3 B2 B1 B0 EN IREF
Rneg  LA    LB    {rneg:.9g}
Rla   LA    VSS   1g
Rlb   LB    VSS   1g
Rref  IREF  VSS   1k
XBANK LA LB B3 B2 B1 B0 VDD VSS  vco_bank
XVAR  LA LB VTUNE VDD VSS        vco_varactor
.ends vco_core
"""
LOADS_F = 25e-15


@pytest.fixture(scope="module")
def spiral(tmp_path_factory, stack):
    """spiral_pi of the chosen spiral, and its element values."""
    folder = tmp_path_factory.mktemp("spiral")
    paths = tank.write(json.loads(CHOSEN.read_text()), stack, folder)
    return paths[0], json.loads(paths[-1].read_text())["elements"]


def _fake(values, bit3=">", end=">", cfix=None, c0=40e-15):
    """Stand-in parameters, by default centred on 433 MHz at code 7.5, and its netlist."""
    cv, cx = 100e-15, 50e-15
    if cfix is None:
        cfix = tank.capacitance_for(values, 433e6, 27.0) - LOADS_F - 7.5 * c0 - cv - cx / 2
    fake = {"rb": 50e3, "cfix": cfix, "c0": c0, "c1": 2 * c0, "c2": 4 * c0, "c3": 8 * c0, "r3": 10e3,
            "rv": 100e3, "cv": cv, "cx": cx, "rx": 25e3, "rneg": -400.0, "bit3": bit3, "end": end}
    return fake, FAKE.format(**fake)


def _expected(values, fake, code, vtune):
    """Resonance and ratio of the fake core by the tool's admittance of spiral_pi."""
    capacitance = fake["cfix"] + fake["c0"] * code + fake["cv"] + LOADS_F + (fake["cx"] if vtune > 0.6 else 0.0)
    found = tank.resonance(values, 27.0, capacitance)
    bit3 = bool(code & 8) == (fake["bit3"] == ">")
    high = (vtune > 0.6) == (fake["end"] == ">")
    loss = found["g_loss_s"] + 1 / fake["rb"] + 1 / fake["rv"] + bit3 / fake["r3"] + high / fake["rx"]
    return found["frequency_mhz"], -1 / fake["rneg"] / loss


def _startup(spiral, text, folder):
    core = folder / "fake_core.spice"
    folder.mkdir(parents=True, exist_ok=True)
    core.write_text(text)
    return benches.startup("tt", [spiral[0], core], folder / "run")


# -----------------------------------------------------------------------------
# Bench arithmetic on the stand-in
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("bit3, end", [(">", ">"), ("<", "<")], ids=["loss-high", "loss-low"])
def test_startup_bench_against_the_tool(spiral, tmp_path, bit3, end):
    """Every code's resonance within 0.3 % and each used code's ratio within
    1 % of the tool's; the codes used are those whose band reaches the
    window, and gm_ratio is the lowest of their ratios, at either end."""
    fake, text = _fake(spiral[1], bit3, end)
    found = _startup(spiral, text, tmp_path)

    used = []
    for code in range(16):
        ends = [_expected(spiral[1], fake, code, vtune) for vtune in (0.3, 0.9)]
        for (frequency, _), printed in zip(ends, found["resonances"][code]):
            assert printed == pytest.approx(frequency, rel=0.003)
        if min(ends)[0] <= WINDOW[1] and max(ends)[0] >= WINDOW[0]:
            used.append(code)
            for (_, ratio), printed in zip(ends, found["ratios"][code]):
                assert printed == pytest.approx(ratio, rel=0.01)
    assert found["codes_used"] == used
    assert 8 in used and 7 in used

    lowest = min((ratio, code, vtune) for code in used for ratio, vtune in zip(found["ratios"][code], (0.3, 0.9)))
    assert found["gm_ratio"] == lowest[0]
    if bit3 == ">":
        assert lowest[1] == used[-1] and lowest[2] == 0.9
    else:
        assert lowest[1] < 8 < used[-1] and lowest[2] == 0.3


@pytest.mark.parametrize("cfix, c0, printed", [(5e-12, 40e-15, 0.0), (1e-15, 1e-15, 1e6)], ids=["below", "above"])
def test_no_code_in_the_window_fails_the_row(spiral, tmp_path, cfix, c0, printed):
    """Every code resonating below or above the 250 MHz to 750 MHz sweep
    (printed as 0 and 1e6 MHz) leaves gm_ratio at 0, under the row's 2."""
    _, text = _fake(spiral[1], cfix=cfix, c0=c0)
    found = _startup(spiral, text, tmp_path)
    assert found["codes_used"] == [] and found["gm_ratio"] == 0.0
    assert all(value == printed for ends in found["resonances"].values() for value in ends)


def test_amplitude_bench_without_a_code_prints_a_failing_swing(spiral, tmp_path):
    _, text = _fake(spiral[1], cfix=5e-12)
    core = tmp_path / "fake_core.spice"
    core.write_text(text)
    output = benches.run(benches.BENCHES / "amplitude.sp", benches.corner("tt"), [spiral[0], core], tmp_path / "run")
    found = benches.printed(output)
    assert found["codes_used"] == [0.0] and found["swing_mvpp"] == [0.0]
    assert "core_ma" not in found


# -----------------------------------------------------------------------------
# Hand-sized core
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hand_core(tmp_path_factory, spiral):
    folder = tmp_path_factory.mktemp("hand")
    core = netlist.write_core(netlist.read_sizes(SIZES), folder, source="the test case")
    return [spiral[0], core], folder


@pytest.fixture(scope="module")
def hand_startup(hand_core):
    cells, folder = hand_core
    return benches.startup("tt", cells, folder / "startup")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_startup_bench_on_the_hand_case(hand_core, hand_startup, corner):
    cells, folder = hand_core
    found = hand_startup if corner == "tt" else benches.startup(corner, cells, folder / corner)
    used = [code for code, ends in sorted(found["resonances"].items())
            if min(ends) <= WINDOW[1] and max(ends) >= WINDOW[0]]
    # at most four codes reach the window, and the shifted window may take one more below
    assert found["codes_used"] == used and 1 <= len(used) <= 5
    assert found["gm_ratio"] == min(min(ends) for ends in found["ratios"].values())
    assert found["gm_ratio"] >= 2.0

    # frequency falls as the code and VTUNE rise
    for code, (high, low) in found["resonances"].items():
        assert low < high
        if code:
            assert high < found["resonances"][code - 1][0]


def test_amplitude_bench_on_the_hand_case(hand_core, hand_startup):
    """Lowest, middle and highest code used, each with a swing and a current."""
    cells, folder = hand_core
    output = benches.run(benches.BENCHES / "amplitude.sp", benches.corner("tt"), cells, folder / "amplitude")
    found = benches.printed(output)
    used = hand_startup["codes_used"]
    chosen = sorted({used[0], used[(len(used) - 1) // 2], used[-1]})
    assert [int(code) for code in found["code_measured"]] == chosen
    assert len(found["swing_mvpp"]) == len(found["core_ma"]) == len(chosen)
    assert all(value > 200.0 for value in found["swing_mvpp"])
    assert all(0.1 < value < 1.5 for value in found["core_ma"])
    for code in chosen:
        assert benches.single(found, f"fosc_mhz_c{code}") == pytest.approx(
            benches.single(found, f"fr_mhz_c{code}"), rel=0.05)


# -----------------------------------------------------------------------------
# Output and corners that cannot be read
# -----------------------------------------------------------------------------

def _output(**changes):
    lines = {"vcm_v": "0.8", "gm_ratio": "2.5", "codes_used": "1", "code_used": "7",
             "ratio_v03_c7": "2.6", "ratio_v09_c7": "2.5"}
    lines.update(changes)
    text = [f"{name} = {value}" for name, value in lines.items() if value is not None]
    text += [f"fr_v0{end}_mhz_c{code} = {500 - 5 * code - end}" for code in range(16) for end in (3, 9)]
    return "\n".join(text)


def test_startup_figures_read_back():
    found = benches.startup_figures(_output())
    assert found["gm_ratio"] == 2.5 and found["codes_used"] == [7] and found["ratios"] == {7: (2.6, 2.5)}
    assert found["resonances"][7] == (462.0, 456.0)


@pytest.mark.parametrize("changes, message", [
    ({"gm_ratio": None}, "printed no gm_ratio"),
    ({"gm_ratio": "nan"}, "not a number"),
    ({"gm_ratio": "2.5x"}, "not a number"),
    ({"codes_used": "2"}, "codes_used = 2 but named 1"),
    ({"ratio_v09_c7": None}, "no ratio_v09_c7"),
    ({"vcm_v": None}, "printed no vcm_v"),
])
def test_garbled_startup_output_fails(changes, message):
    with pytest.raises(FouvoError, match=message):
        benches.startup_figures(_output(**changes))


def test_missing_resonance_fails():
    text = "\n".join(line for line in _output().splitlines() if not line.startswith("fr_v09_mhz_c15"))
    with pytest.raises(FouvoError, match="resonances of 15 codes"):
        benches.startup_figures(text)


def test_corners_must_name_their_extremes(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nres = "typ"\n')
    with pytest.raises(FouvoError, match="has no cap"):
        benches.corners(limits)
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nres = "typ"\ncap = "hot"\n')
    with pytest.raises(FouvoError, match="cap 'hot'"):
        benches.corners(limits)
    with pytest.raises(FouvoError, match="is missing"):
        benches.corners(tmp_path / "none.toml")
    assert benches.corner("ss")["cap"] == "wcs" and benches.corner("ff")["res"] == "bcs"
