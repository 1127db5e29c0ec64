# -----------------------------------------------------------------------------
# test_noise_bench.py   trnoise sizing, jitter floor and Leeson comparison
# -----------------------------------------------------------------------------

import json
import math
import textwrap
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import welch

from fouvo import FouvoError, benches, netlist, ngspice, startup_check, tank

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = CASES / "vco_sizes.json"
CHOSEN = CASES / "chosen_spiral.json"
BENCH = benches.BENCHES / "noise.sp"

# Leeson's expression holds the transient's figure within this many dB
LEESON_DB = 2.0

# static check: trnoise step, record and the density bound over each decade
STATIC_CODE = 7
STATIC_CARRIER = 433e6
STATIC_STEP = 10e-9
STATIC_RECORD = 600e-6
STATIC_SEGMENT = 40e-6
STATIC_DB = 1.0
DECADES = ((1e5, 1e6), (1e6, 1e7))

# jitter of the same run with the sources off, over fewer periods
FLOOR_PERIODS = 300
FLOOR_DB = 10.0

STATIC = """static core with sized trnoise
{supplies}
* core held off by a noiseless load across the tank, bias unchanged
Xdut    vdd 0 la lb vtune b3 b2 b1 b0 en iref   vco_core
{hold}
Cla     la     0     50f
Clb     lb     0     50f
Idrive  lb     la    dc 0  ac 1
Idevice lb     la    dc 0  trnoise(0 1n 0 0)
Ispiral lb     la    dc 0  trnoise(0 1n 0 0)

.control
setplot new
set results = $curplot
{spiral}

* densities at the carrier, at 100 kHz and at 1 MHz, as the bench takes them
let carrier = {carrier:.9g}
let carrier2 = carrier * 1.01
noise v(la, lb) idrive lin 3 $&carrier $&carrier2
setplot previous
set noiseplot = $curplot
let density = inoise_spectrum[0]^2
setplot $results
let sdevice = {{$noiseplot}}.density
let value = sqrt(sdevice) * 1e12
echo "in_device_pa = $&value"
noise v(la, lb) idrive dec 10 100k 1meg
setplot previous
set noiseplot = $curplot
let last = length(frequency) - 1
let f1 = frequency[0]
let f2 = frequency[last]
let s1 = inoise_spectrum[0]^2
let s2 = inoise_spectrum[last]^2
setplot $results
let f1 = {{$noiseplot}}.f1
let f2 = {{$noiseplot}}.f2
let s1 = {{$noiseplot}}.s1 - sdevice
let s2 = {{$noiseplot}}.s2 - sdevice
let sspiral = 0

* the bench's own lines, with a trnoise step of 20 / fr
let fr = {rate:.9g}
{amplitudes}

* output density of the same network, then the transient
noise v(la, lb) idrive dec 50 100k 10meg
setplot previous
set filetype = binary
write noise.raw frequency onoise_spectrum
setplot $results
{transient}
.endc
.end
"""


def _supplies(code, vdd=1.2):
    """The supplies and controls of a core deck at a code, 10 uA into IREF and
    VTUNE 0.6 V."""
    levels = {f"b{bit}": vdd * ((code >> bit) & 1) for bit in range(4)}
    return startup_check.SUPPLIES.format(iref_ua=10, vtune=0.6, **levels)


def _amplitude_lines():
    """The lines of benches/noise.sp that turn densities into trnoise
    amplitudes, from its label down to the second alter."""
    lines = BENCH.read_text().splitlines()
    start = lines.index("  * trnoise amplitudes")
    end = next(k for k in range(start, len(lines)) if lines[k].startswith("  alter @ispiral[trnoise]"))
    return textwrap.dedent("\n".join(lines[start:end + 1]))


@pytest.fixture(scope="module")
def hand(tmp_path_factory, stack):
    """spiral_pi of the chosen spiral and the hand-sized core."""
    folder = tmp_path_factory.mktemp("noise")
    paths = tank.write(json.loads(CHOSEN.read_text()), stack, folder / "spiral")
    core = netlist.write_core(netlist.read_sizes(SIZES), folder / "core", source="the test case")
    return {"cells": [paths[0], core], "values": json.loads(paths[-1].read_text())["elements"], "folder": folder}


@pytest.fixture(scope="module")
def hand_noise(hand):
    output = benches.run(BENCH, benches.corner("tt"), hand["cells"], hand["folder"] / "bench")
    return benches.noise_figures(output)


def _static(hand, folder, hold, spiral="", transient=""):
    text = STATIC.format(hold=hold, spiral=spiral, carrier=STATIC_CARRIER, rate=1 / (20 * STATIC_STEP),
                         amplitudes=_amplitude_lines(), transient=transient, supplies=_supplies(STATIC_CODE))
    path = folder / "static.sp"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return benches.run(path, benches.corner("tt"), hand["cells"], folder / "run")


# -----------------------------------------------------------------------------
# trnoise against .noise on the static core
# -----------------------------------------------------------------------------

def test_referred_density_does_not_depend_on_the_hold(hand, tmp_path):
    """The device density across LA-LB is the same with a noiseless resistor
    across the tank as with the noiseless spiral, which the bench relies on."""
    held = _static(hand, tmp_path / "resistor", "Rhold   la     lb    100  noisy=0")
    spiral = _static(hand, tmp_path / "spiral", "Xtank   la lb 0                                 spiral_pi",
                     spiral="alter @r.xtank.r1[noisy] = 0\nalter @r.xtank.r2[noisy] = 0")
    first, second = (benches.single(benches.printed(output), "in_device_pa") for output in (held, spiral))
    assert first > 0 and second == pytest.approx(first, rel=0.01)


def test_trnoise_density_matches_noise_on_the_static_core(hand, tmp_path, record_property):
    """The sized trnoise sources drive the static core in a transient of
    600 us. The PSD of V(LA) - V(LB), averaged over each decade from 100 kHz
    to 10 MHz, lies within 1 dB of the .noise output density averaged over
    the same frequencies. A decade holds some 500 and 5,000 independent
    estimates, which keeps the spread of the unseeded trnoise near 0.2 dB;
    trnoise's linear interpolation every 10 ns lowers the density by 0.3 dB
    at 10 MHz."""
    transient = (f"save la lb\ntran {STATIC_STEP:.9g} {STATIC_RECORD:.9g}\n"
                 "write static.raw v(la) v(lb)")
    _static(hand, tmp_path, "Rhold   la     lb    100  noisy=0", transient=transient)
    run = tmp_path / "run"

    spectrum = ngspice.read_raw(run / "noise.raw")[0]
    frequency = np.real(spectrum["data"][:, 0])
    density = np.real(spectrum["data"][:, 1]) ** 2

    plot = [found for found in ngspice.read_raw(run / "static.raw") if found["names"][0].lower() == "time"][-1]
    time = np.real(plot["data"][:, 0])
    difference = np.real(plot["data"][:, 1] - plot["data"][:, 2])
    step = STATIC_STEP / 2
    uniform = np.arange(0.0, time[-1], step)
    bins, psd = welch(np.interp(uniform, time, difference), fs=1 / step, nperseg=int(STATIC_SEGMENT / step))
    assert np.max(np.abs(difference)) < 1e-3, "the static core oscillated"

    for low, high in DECADES:
        inside = (bins >= low) & (bins < high)
        expected = np.exp(np.interp(np.log(bins[inside]), np.log(frequency), np.log(density)))
        error = 10 * math.log10(psd[inside].mean() / expected.mean())
        record_property(f"error_db_{low:.0e}", error)
        print(f"trnoise against .noise from {low:.0e} Hz to {high:.0e} Hz: {error:+.2f} dB")
        assert abs(error) <= STATIC_DB


# -----------------------------------------------------------------------------
# Bench on the hand-sized core
# -----------------------------------------------------------------------------

def test_bench_figures_on_the_hand_case(hand_noise):
    found = hand_noise
    assert found["cycles_counted"] == 1000
    assert found["noise_step_ps"] == pytest.approx(1e6 / found["fr_mhz"] / 20, rel=1e-4)
    assert found["fosc_mhz"] == pytest.approx(found["fr_mhz"], rel=0.05)
    assert found["swing_mvpp"] > 200.0
    assert 0 < found["flicker_alpha"] <= 2
    assert found["in_device_100k_pa"] > found["in_device_pa"] > 0 and found["in_spiral_pa"] > 0
    pn = 10 * math.log10((found["fosc_mhz"] * 1e6) ** 3 * (found["jitter_fs"] * 1e-15) ** 2 / 600e3 ** 2)
    assert found["pn_600k_dbc"] == pytest.approx(pn, abs=0.01)


def test_jitter_floor_without_noise(hand, hand_noise, record_property):
    """With both sources at zero amplitude, and the same trnoise step, the
    period jitter of 300 periods lies at least 10 dB under the noisy run's."""
    quiet = [("  alter @idevice[trnoise] = [ $&na $&nt $&alpha $&namp ]", "  alter @idevice[trnoise] = [ 0 $&nt 0 0 ]"),
             ("  alter @ispiral[trnoise] = [ $&nsp $&nt 0 0 ]", "  alter @ispiral[trnoise] = [ 0 $&nt 0 0 ]"),
             ("let counted = 1000", f"let counted = {FLOOR_PERIODS}")]
    output = benches.run(BENCH, benches.corner("tt"), hand["cells"], hand["folder"] / "floor", replace=quiet)
    floor = benches.single(benches.printed(output), "jitter_fs")
    margin = 20 * math.log10(hand_noise["jitter_fs"] / floor)
    record_property("floor_fs", floor)
    record_property("floor_margin_db", margin)
    print(f"jitter {hand_noise['jitter_fs']:.1f} fs with noise, {floor:.1f} fs without, {margin:.1f} dB apart")
    assert margin >= FLOOR_DB


LOSS = """tank loss of the bank and varactor
{supplies}
* core for the common mode, bank and varactor driven balanced there
Xdut    vdd 0 la lb vtune b3 b2 b1 b0 en iref   vco_core
Xtank   la lb 0                                 spiral_pi
Cla     la     0     50f
Clb     lb     0     50f
Vka     ka     0     dc 0.6  ac 0.5
Vkb     kb     0     dc 0.6  ac 0.5 180
Xbank   ka kb b3 b2 b1 b0 vdd 0                 vco_bank
Vva     va     0     dc 0.6  ac 0.5
Vvb     vb     0     dc 0.6  ac 0.5 180
Xvar    va vb vtune vdd 0                       vco_varactor

.control
op
let vcm = v(la)
alter @vka[dc] = $&vcm
alter @vkb[dc] = $&vcm
alter @vva[dc] = $&vcm
alter @vvb[dc] = $&vcm
ac lin 3 {frequency:.9g} {upper:.9g}
let gbank = real((vkb#branch - vka#branch) / 2)
let gvar = real((vvb#branch - vva#branch) / 2)
let value = (gbank[0] + gvar[0]) * 1e6
echo "g_core_us = $&value"
.endc
.end
"""


def test_leeson_at_600_khz(hand, hand_noise, record_property):
    """Leeson's expression from the loaded Q (spiral_pi, bank and varactor at
    the oscillation frequency, with the bench's tank capacitance), the noise
    factor of the sized sources over the tank's own loss and the measured
    swing, against the transient's figure."""
    found = hand_noise
    frequency = found["fosc_mhz"] * 1e6
    deck = hand["folder"] / "loss.sp"
    deck.write_text(LOSS.format(frequency=frequency, upper=frequency * 1.01, supplies=_supplies(int(found["code_measured"]))))
    output = benches.run(deck, benches.corner("tt"), hand["cells"], hand["folder"] / "loss")
    conductance = (tank.differential_admittance(hand["values"], frequency, 27.0)[0].real
                   + benches.single(benches.printed(output), "g_core_us") * 1e-6)

    temperature = benches.corner("tt")["temp"]
    density = ((found["in_device_pa"] * 1e-12) ** 2 + (found["in_spiral_pa"] * 1e-12) ** 2)
    q = 2 * math.pi * frequency * found["ceff_pf"] * 1e-12 / conductance
    factor = density / (4 * benches.BOLTZMANN * (temperature + 273.15) * conductance)
    amplitude = found["swing_mvpp"] / 2e3
    power = amplitude ** 2 * conductance / 2
    expected = benches.leeson_dbc(frequency, 600e3, q, factor, power, temperature)
    for name, value in (("q_loaded", q), ("noise_factor", factor), ("leeson_dbc", expected),
                        ("pn_600k_dbc", found["pn_600k_dbc"])):
        record_property(name, value)
    print(f"Leeson at 600 kHz: Q {q:.2f}, F {factor:.2f}, swing {found['swing_mvpp']:.0f} mVpp, "
          f"{expected:.2f} dBc/Hz against {found['pn_600k_dbc']:.2f} dBc/Hz from the jitter")
    assert abs(found["pn_600k_dbc"] - expected) <= LEESON_DB


# -----------------------------------------------------------------------------
# Output and inputs that cannot be read
# -----------------------------------------------------------------------------

FAKE = """* vco_core stand-in whose tank resonates far below every code's window
.subckt vco_bank LA LB B3 B2 B1 B0 VDD VSS
Cf    LA    LB    5p
Rb    LA    LB    50k
.ends vco_bank

.subckt vco_varactor LA LB VTUNE VDD VSS
Cv    LA    LB    100f
.ends vco_varactor

.subckt vco_core VDD VSS LA LB VTUNE B3 B2 B1 B0 EN IREF
Rla   LA    VSS   1g
Rlb   LB    VSS   1g
Rref  IREF  VSS   1k
XBANK LA LB B3 B2 B1 B0 VDD VSS  vco_bank
XVAR  LA LB VTUNE VDD VSS        vco_varactor
.ends vco_core
"""


def test_no_code_in_the_window_prints_a_failing_figure(hand, tmp_path):
    """Without a code in the window the bench prints 0 dBc/Hz, above the
    row's -100 dBc/Hz, and runs no transient."""
    core = tmp_path / "fake_core.spice"
    core.write_text(FAKE)
    output = benches.run(BENCH, benches.corner("tt"), [hand["cells"][0], core], tmp_path / "run")
    found = benches.printed(output)
    assert found["codes_used"] == [0.0] and found["pn_600k_dbc"] == [0.0]
    assert "jitter_fs" not in found
    with pytest.raises(FouvoError, match="printed no code_measured"):
        benches.noise_figures(output)


def _output(**changes):
    lines = {"code_measured": "7", "fr_mhz": "433.9", "ceff_pf": "1.62", "in_device_pa": "6.2",
             "in_device_100k_pa": "19.6", "flicker_alpha": "1.01", "in_spiral_pa": "3.3", "noise_step_ps": "115.2",
             "cycles_counted": "1000", "fosc_mhz": "441.2", "swing_mvpp": "934", "jitter_fs": "77",
             "pn_600k_dbc": "-118.4"}
    lines.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in lines.items() if value is not None)


def test_noise_figures_read_back():
    found = benches.noise_figures(_output())
    assert found["pn_600k_dbc"] == -118.4 and found["jitter_fs"] == 77.0 and found["code_measured"] == 7.0


@pytest.mark.parametrize("changes, message", [
    ({"pn_600k_dbc": None}, "printed no pn_600k_dbc"),
    ({"jitter_fs": "nan"}, "not a number"),
    ({"swing_mvpp": "934x"}, "not a number"),
])
def test_garbled_noise_output_fails(changes, message):
    with pytest.raises(FouvoError, match=message):
        benches.noise_figures(_output(**changes))


def test_repeated_figure_fails():
    with pytest.raises(FouvoError, match="printed pn_600k_dbc 2 times"):
        benches.noise_figures(_output() + "\npn_600k_dbc = -117.0")


def test_leeson_by_hand():
    """F = 2, 300.15 K, P = 100 uW, f0 = 433 MHz, Q = 5, fm = 600 kHz:
    2 F k T / P = 1.6576e-16 and (f0 / (2 Q fm))^2 = 5208.0, so
    8.6329e-13 or -120.64 dBc/Hz. A Q twice as high gives 6.02 dB less."""
    assert benches.leeson_dbc(433e6, 600e3, 5.0, 2.0, 100e-6, 27.0) == pytest.approx(-120.638, abs=0.001)
    assert (benches.leeson_dbc(433e6, 600e3, 5.0, 2.0, 100e-6, 27.0)
            - benches.leeson_dbc(433e6, 600e3, 10.0, 2.0, 100e-6, 27.0)) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("arguments", [
    (433e6, 600e3, 0.0, 2.0, 100e-6, 27.0),
    (433e6, 600e3, 5.0, float("nan"), 100e-6, 27.0),
    (433e6, 600e3, 5.0, 2.0, -1e-6, 27.0),
    (433e6, 600e3, 5.0, 2.0, 100e-6, -300.0),
])
def test_leeson_refuses_garbled_inputs(arguments):
    with pytest.raises(FouvoError, match="Leeson"):
        benches.leeson_dbc(*arguments)
