# -----------------------------------------------------------------------------
# swing.py   Large-signal capacitance, conductance and amplitude of the core
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from fouvo import FouvoError, ngspice
from fouvo.vco import cells

# drive runs of the pairs: cycles run and cycles read, points a cycle
DRIVE_CYCLES = 16
DRIVE_READ = 8
DRIVE_POINTS = 64

# The bank, varactor, spiral plate and loads hold LA and LB to VSS with some
# picofarads, so the common mode moves at DC but hardly at twice the carrier.
COMMON_F = 3e-12

# gate offsets of the varactor table, V about the gate's bias
GATE_SPAN_V = 0.5
GATE_STEP_V = 0.05

# samples of the describing function over one cycle
PHASES = 128


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def drive_deck(devices, corner, amplitudes, frequency):
    """The core without bank and varactor, one copy an amplitude, each driven
    across LA-LB by a sine of that differential peak amplitude. The two
    sources of a copy meet at a node of its own, held to VSS by COMMON_F, so
    the pairs set the common mode at DC as in the oscillator."""
    lines = [f"drive of the pairs at {corner['name']}", cells.corner_libraries(corner), "",
             cells.active_subcircuit(devices),
             f"Vdd  vdd  0  dc {corner['vdd']:g}", ""]
    for k, amplitude in enumerate(amplitudes):
        half = amplitude / 2
        lines += [f"* copy {k}, {amplitude:g} V peak across LA-LB",
                  f"Iref{k}  vdd  iref{k}  {10e-6:g}",
                  f"Va{k}  la{k}  m{k}  dc 0  sin(0 {half:.9g} {frequency:.9g})",
                  f"Vb{k}  m{k}  lb{k}  dc 0  sin(0 {half:.9g} {frequency:.9g})",
                  f"Cm{k}  m{k}  0  {COMMON_F:g}",
                  f"X{k}  vdd 0 la{k} lb{k} vdd iref{k}  vco_active"]
    period = 1 / frequency
    lines += ["", ".save " + " ".join(f"i(va{k})" for k in range(len(amplitudes))), "",
              ".control", "set filetype=binary",
              f"tran {period / DRIVE_POINTS:.9g} {DRIVE_CYCLES * period:.9g} 0 {period / DRIVE_POINTS:.9g}",
              "linearize", "write drive.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def gate_deck(varactor, corner, vtunes, gates, frequency):
    """The varactor's PMOS alone, drain and source at each VTUNE point and its
    n-well at VDD, its gate held at each gate voltage and driven by 1 V AC."""
    device = varactor["device"]
    lines = [f"gate capacitance of the varactor at {corner['name']}", cells.corner_libraries(corner), "",
             f"Vdd  vdd  0  dc {corner['vdd']:g}"]
    for i, vtune in enumerate(vtunes):
        lines.append(f"Vt{i}  t{i}  0  dc {vtune:.6g}")
        for j, gate in enumerate(gates):
            lines += [f"Vg{i}_{j}  g{i}_{j}  0  dc {gate:.6g}  ac 1",
                      cells._mos(f"XV{i}_{j}", f"t{i}", f"g{i}_{j}", f"t{i}", "vdd", device)]
    saved = [f"i(vg{i}_{j})" for i in range(len(vtunes)) for j in range(len(gates))]
    lines += ["", ".save " + " ".join(saved), "",
              ".control", "set filetype=binary",
              f"ac lin 1 {frequency:.9g} {frequency:.9g}", "write gate.raw", ".endc", ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Fundamentals
# -----------------------------------------------------------------------------

def fundamental(time, current, frequency, amplitude, cycles):
    """Conductance and capacitance of the fundamental of a current against a
    drive amplitude x sin(omega t), over the last whole cycles."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    period = 1 / frequency
    if time.ndim != 1 or time.shape != current.shape or time.size < 8:
        raise FouvoError("the drive run holds no usable time and current vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise FouvoError("the drive run holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise FouvoError("the drive run's time does not rise")
    if time[-1] - time[0] < cycles * period * (1 - 1e-6):
        raise FouvoError(f"the drive run spans {(time[-1] - time[0]) / period:.2f} cycles, fewer than the "
                         f"{cycles} read")
    inside = time >= time[-1] - cycles * period - period * 1e-6
    t, y = time[inside], current[inside]
    span = t[-1] - t[0]
    omega = 2 * math.pi * frequency
    sine = 2 * np.trapezoid(y * np.sin(omega * t), t) / span
    cosine = 2 * np.trapezoid(y * np.cos(omega * t), t) / span
    return sine / amplitude, cosine / (omega * amplitude)


def _plot(raw, kind):
    for plot in ngspice.read_raw(raw):
        names = [name.lower() for name in plot["names"]]
        if names and names[0] == kind:
            return names, plot["data"]
    raise FouvoError(f"{raw} holds no {kind} plot")


def drive(devices, corner, amplitudes, frequency, folder, kit="ihp-sg13g2"):
    """Conductance and capacitance across LA-LB of the pairs, tail and
    mirror at each drive amplitude, one ngspice run."""
    folder = Path(folder)
    env = ngspice.kit_folder(folder, kit)
    raw = folder / "drive.raw"
    raw.unlink(missing_ok=True)
    ngspice.run(drive_deck(devices, corner, amplitudes, frequency), folder, "drive", env=env)
    names, data = _plot(raw, "time")
    time = data[:, 0].real
    conductance, capacitance = [], []
    for k, amplitude in enumerate(amplitudes):
        name = f"i(va{k})"
        if name not in names:
            raise FouvoError(f"{raw}: ngspice wrote no {name}")
        # i(va) flows from LA into the source, so the pairs take its negative
        g, c = fundamental(time, -data[:, names.index(name)].real, frequency, amplitude, DRIVE_READ)
        conductance.append(g)
        capacitance.append(c)
    raw.unlink()
    return np.array(conductance), np.array(capacitance)


def gate_table(varactor, corner, vtunes, gates, frequency, folder, kit="ihp-sg13g2"):
    """Gate capacitance of the varactor's PMOS at each VTUNE point (rows) and
    gate voltage (columns), in F."""
    folder = Path(folder)
    env = ngspice.kit_folder(folder, kit)
    raw = folder / "gate.raw"
    raw.unlink(missing_ok=True)
    ngspice.run(gate_deck(varactor, corner, vtunes, gates, frequency), folder, "gate", env=env)
    names, data = _plot(raw, "frequency")
    omega = 2 * math.pi * frequency
    table = np.zeros((len(vtunes), len(gates)))
    for i in range(len(vtunes)):
        for j in range(len(gates)):
            name = f"i(vg{i}_{j})"
            if name not in names:
                raise FouvoError(f"{raw}: ngspice wrote no {name}")
            # the source's current flows in at its positive node, out of the gate
            table[i, j] = -data[0, names.index(name)].imag / omega
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise FouvoError(f"{raw}: the gate capacitances are not all positive")
    raw.unlink()
    return table


# -----------------------------------------------------------------------------
# Describing function of the coupled varactor
# -----------------------------------------------------------------------------

def coupled_capacitance(offsets, gate_c, coupling, amplitude, phases=PHASES):
    """Capacitance of the fundamental of one side of the varactor, a coupling
    capacitor in series with the gate's C(V), for a sine of amplitude
    (peak, V) on the tank side. The gate's mean stays at its bias, because
    the bias resistor carries no mean current. offsets are the gate voltages
    about that bias at which gate_c (F) is given."""
    offsets = np.asarray(offsets, dtype=float)
    gate_c = np.asarray(gate_c, dtype=float)
    if amplitude <= 0:
        still = np.interp(0.0, offsets, gate_c)
        return coupling * still / (coupling + still)

    # tank side against gate: u = F(g) + c, F rising with slope 1 + C(g) / Ccc
    charge = np.concatenate([[0.0], np.cumsum(np.diff(offsets) * (gate_c[1:] + gate_c[:-1]) / 2)])
    charge -= np.interp(0.0, offsets, charge)
    side = offsets + charge / coupling
    theta = 2 * math.pi * (np.arange(phases) + 0.5) / phases
    tank_side = amplitude * np.sin(theta)

    def gate(shift):
        return np.interp(tank_side + shift, side, offsets)

    # the tank side's offset keeps the whole swing inside the table
    low, high = max(side[0] + amplitude, -amplitude / 2), min(side[-1] - amplitude, amplitude / 2)
    if not (low < high and gate(low).mean() <= 0 <= gate(high).mean()):
        raise FouvoError(f"a swing of {amplitude:g} V on the varactor's tank side drives its gate past the "
                         f"{offsets[0]:g} V to {offsets[-1]:g} V of its table")
    shift = brentq(lambda value: gate(value).mean(), low, high, xtol=1e-7)
    charge_side = coupling * (tank_side - gate(shift))
    return float(2 * np.mean(charge_side * np.sin(theta)) / amplitude)


# -----------------------------------------------------------------------------
# Large-signal figures of one corner
# -----------------------------------------------------------------------------

class LargeSignal:
    """Drive figures of the pairs and the varactor's shift at one corner.
    The pairs' conductance and capacitance come from drive runs at a set of
    amplitudes; the varactor's shift is the describing function of its two
    coupled sides less its small-signal value, at each VTUNE point."""

    def __init__(self, amplitudes, conductance, capacitance, vtunes, amplitude_grid, varactor_shift):
        order = np.argsort(amplitudes)
        self.amplitudes = np.asarray(amplitudes, dtype=float)[order]
        self.conductance = np.asarray(conductance, dtype=float)[order]
        self.capacitance = np.asarray(capacitance, dtype=float)[order]
        self.vtunes = [round(float(vtune), 6) for vtune in vtunes]
        self.amplitude_grid = np.asarray(amplitude_grid, dtype=float)
        self.varactor_shift = np.asarray(varactor_shift, dtype=float)
        if np.any(np.diff(self.amplitudes) <= 0):
            raise FouvoError("the drive amplitudes repeat")
        if not self.conductance[0] < 0:
            raise FouvoError(f"the pairs show no negative conductance at {self.amplitudes[0]:g} V of drive")

    def pairs_shift(self, amplitude):
        """Pairs' capacitance at a differential peak amplitude less that at
        the least drive."""
        return np.interp(amplitude, self.amplitudes, self.capacitance) - self.capacitance[0]

    def amplitude(self, loss):
        """Differential peak amplitude at which the pairs' conductance cancels
        the tank loss: 0 where the least drive does not, and the largest
        drive amplitude where even that does."""
        loss = np.asarray(loss, dtype=float)
        if np.any(np.diff(self.conductance) <= 0):
            raise FouvoError("the pairs' drive conductance does not rise with the amplitude")
        found = np.interp(-loss, self.conductance, self.amplitudes)
        found = np.where(-loss <= self.conductance[0], 0.0, found)
        return np.where(-loss >= self.conductance[-1], self.amplitudes[-1], found)

    def varactor(self, rows, amplitude):
        """Varactor's shift at each state's VTUNE row and amplitude."""
        rows = np.asarray(rows)
        amplitude = np.broadcast_to(np.asarray(amplitude, dtype=float), rows.shape)
        found = np.zeros(rows.shape)
        for row in np.unique(rows):
            where = rows == row
            found[where] = np.interp(amplitude[where], self.amplitude_grid, self.varactor_shift[row])
        return found


def varactor_shifts(gate_c, offsets, coupling, amplitudes):
    """Differential capacitance shift of the varactor at each VTUNE row of
    gate_c and each differential peak amplitude: each side sees half of it,
    and the two sides in series across LA-LB give half of one side."""
    shifts = np.zeros((gate_c.shape[0], len(amplitudes)))
    for i, row in enumerate(gate_c):
        small = coupled_capacitance(offsets, row, coupling, 0.0)
        for k, amplitude in enumerate(amplitudes):
            shifts[i, k] = (coupled_capacitance(offsets, row, coupling, amplitude / 2) - small) / 2
    return shifts


def varactor_figures(varactor, coupling, bias_v, corner, vtunes, amplitudes, frequency, folder, kit="ihp-sg13g2"):
    """Amplitudes and the varactor's large-signal shift at each VTUNE point
    and amplitude, from one AC run of its gate. coupling is the coupling
    capacitor in F and bias_v the gate's mean voltage."""
    steps = int(round(GATE_SPAN_V / GATE_STEP_V))
    offsets = np.round(np.arange(-steps, steps + 1) * GATE_STEP_V, 6)
    gate_c = gate_table(varactor, corner, vtunes, bias_v + offsets, frequency, folder, kit)
    reach = [amplitude for amplitude in amplitudes if amplitude / 2 < GATE_SPAN_V * 0.9]
    return reach, varactor_shifts(gate_c, offsets, coupling, reach)
