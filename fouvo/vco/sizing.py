# -----------------------------------------------------------------------------
# sizing.py   Core sizing of the VCO on the spiral's own admittance
# -----------------------------------------------------------------------------

import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from fouvo import FouvoError, files, gmid, tank
from fouvo.vco import cells, core, settings as vco_settings, swing

NMOS, PMOS = gmid.DEVICES["nmos"], gmid.DEVICES["pmos"]
ELEMENTS = ("l_h", "rs_ohm", "cox_f", "cacross_f", "tc1", "tnom_c")
EFFECTIVE = ("l_diff_nh", "rp_diff_ohm")
GRID_UM = 0.005

# rounds of the choice of pairs and tail, and the choices that each round settles at most
CHOICE_ROUNDS = 3
CANDIDATES = 6

# rounds of the large-signal placement of the middle code
LARGE_ROUNDS = 4

# fine grid of the spiral's resonant capacitance, and fixed-point steps of a resonance
SPECTRUM_POINTS = 8001
SOLVE_STEPS = 30

# amplitude steps of an oscillation
AMPLITUDE_STEPS = 20


def _grid(value, step=GRID_UM):
    return round(round(value / step) * step, 6)


def _device(model, w_um, l_um, ng):
    return {"model": model, "w_um": _grid(w_um), "l_um": _grid(l_um), "ng": int(ng)}


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def read_tank(path):
    """Element values of spiral_pi from tank.json, checked."""
    found = files.read_json(path, "'fouvo tank' (make tank)")
    values = found.get("elements")
    if not isinstance(values, dict):
        raise FouvoError(f"{path}: key elements is missing or not an object")
    for key in ELEMENTS:
        value = values.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FouvoError(f"{path}: elements.{key} is missing or not a number")
    for key in ("l_h", "rs_ohm", "cox_f", "cacross_f"):
        if not values[key] > 0:
            raise FouvoError(f"{path}: elements.{key} is {values[key]!r}, not above zero")
    effective = found.get("effective")
    if not isinstance(effective, dict):
        raise FouvoError(f"{path}: key effective is missing or not an object; rerun 'fouvo tank' (make tank)")
    for key in EFFECTIVE:
        if key not in effective:
            raise FouvoError(f"{path}: key effective.{key} is missing; rerun 'fouvo tank' (make tank)")
        value = effective[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or not value > 0:
            raise FouvoError(f"{path}: effective.{key} is {value!r}, not a number above zero")
    return {key: float(values[key]) for key in ELEMENTS}, effective


def read_tables(folder, corners):
    """The device table of each corner and crossing, held to its corner."""
    tables = {}
    for corner in corners:
        table = gmid.load(Path(folder) / f"{corner['name']}.npz")
        meta = table.meta
        expected = {"process": corner["process"], "temp_c": corner["temp"], "vdd_v": corner["vdd"]}
        wrong = [key for key, value in expected.items() if meta.get(key) != value]
        if wrong:
            raise FouvoError(f"device table {table.path} was built for another {', '.join(wrong)} than corner "
                             f"{corner['name']}; rebuild it with 'fouvo gmid' (make gmid)")
        if len(table.body["nmos"]) < 2:
            raise FouvoError(f"device table {table.path} holds no NMOS source-bulk axis, which the pair needs; "
                             f"rebuild it with 'fouvo gmid' (make gmid)")
        tables[corner["name"]] = table
    return tables


# -----------------------------------------------------------------------------
# Bank and varactor
# -----------------------------------------------------------------------------

def _vtunes(corner, step):
    count = int(math.floor(corner["vdd"] / step + 1e-9))
    points = [round(k * step, 6) for k in range(count + 1)]
    if points[-1] < corner["vdd"] - 1e-9:
        points.append(round(corner["vdd"], 6))
    return points


def _band(config):
    low, high = config["band_mhz"]
    return (low * 1e6, high * 1e6, config["band_points"])


def _square_side(capacitance, area, edge):
    """Side of a square cap_cmim of the given capacitance."""
    return (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * capacitance)) / (2 * area)


def _bias_geometry(length, width, segment):
    bends = max(0, math.ceil(length / segment) - 1)
    return {"w_um": _grid(width), "l_um": _grid(length / (bends + 1)), "b": bends}


def step_position(vtunes, capacitance):
    """Where the varactor's capacitance steps: the VTUNE points at which it
    first passes 10 % and 90 % of its rise from its least to its largest
    value over the grid, their midpoint, and the VTUNE of steepest rise."""
    vtunes = np.asarray(vtunes, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if vtunes.ndim != 1 or vtunes.shape != capacitance.shape or vtunes.size < 3:
        raise FouvoError("the varactor's C(V) needs three or more VTUNE points")
    if not np.all(np.isfinite(capacitance)) or np.any(np.diff(vtunes) <= 0):
        raise FouvoError("the varactor's C(V) holds values that are not finite or VTUNE points that do not rise")
    low, high = float(capacitance.min()), float(capacitance.max())
    if not high > low * (1 + 1e-6):
        raise FouvoError("the varactor's capacitance does not step over the VTUNE grid")
    start = int(np.argmin(capacitance))

    def passing(share):
        level = low + share * (high - low)
        k = start + int(np.nonzero(capacitance[start:] >= level)[0][0])
        a, b = capacitance[k - 1], capacitance[k]
        return float(vtunes[k - 1] + (vtunes[k] - vtunes[k - 1]) * (level - a) / (b - a))

    slope = np.diff(capacitance) / np.diff(vtunes)
    steepest = int(np.argmax(slope))
    first, last = passing(0.1), passing(0.9)
    return {"v10_v": first, "v90_v": last, "middle_v": (first + last) / 2,
            "steepest_v": float((vtunes[steepest] + vtunes[steepest + 1]) / 2),
            "rise_ff": (high - low) * 1e15}


def _divider(bias_v, vdd, units):
    """Upper and lower rppd unit counts, at most units in all, whose divider
    from VDD comes nearest to bias_v; (0, 0), the gate held at VSS, when
    that is nearer."""
    best, error = (0, 0), abs(bias_v)
    # the most units at the least error draw the least current
    for total in range(units, 1, -1):
        for lower in range(1, total):
            found = abs(vdd * lower / total - bias_v)
            if found < error - 1e-9:
                best, error = (total - lower, lower), found
    return best


def size_passives(config, spiral, tt, tables, rules, folder, kit, progress=None):
    """Unit capacitor and switch of the bank and the varactor with its gate
    bias, from a few AC runs at tt that scale a first guess onto the
    targets: one code step of step_pct at the carrier, an on unit of Q
    switch_q, a varactor band over VTUNE of overlap code steps, and the
    middle of the varactor's step at step_aim_v. The step moves with the
    gate's bias at a slope that the first two passes measure."""
    bank_config, varactor_config = config["bank"], config["varactor"]
    carrier = config["carrier_mhz"] * 1e6
    step = bank_config["step_pct"] / 100
    temperature = tt["temp"]
    unit_step = (tank.capacitance_for(spiral, carrier * (1 - step / 2), temperature)
                 - tank.capacitance_for(spiral, carrier * (1 + step / 2), temperature))
    varactor_step = varactor_config["overlap"] * unit_step
    low, high = config["vtune_v"]
    least = rules["Mim_a"]
    grid = _vtunes(tt, config["vtune_step_v"])

    # largest C a um of a strongly inverted varactor, from the PMOS table
    table = tables["tt"]
    strong = table.lookup("pmos", "cgg", varactor_config["l_um"], table.axes[1][0], min(tt["vdd"], table.axes[2][-1]))

    # first guess, scaled on each pass
    unit_side, switch_width, varactor_width, bias_length, divider_length = 10.0, 10.0, 10.0, 40.0, 40.0
    coupling_side = 10.0
    divider = (0, 0)
    decoupling = {"w_um": _grid(least), "l_um": _grid(least), "count": 0}
    seen = []
    omega = 2 * math.pi * carrier
    history = []
    for index in range(bank_config["passes"]):
        fingers = max(1, math.ceil(switch_width / bank_config["switch_finger_um"]))
        varactor_fingers = max(1, math.ceil(varactor_width / varactor_config["finger_um"]))
        bank = {
            "unit":        {"w_um": _grid(unit_side), "l_um": _grid(unit_side)},
            "switch_unit": _device(NMOS, switch_width, bank_config["switch_l_um"], fingers),
            "pullup":      _device(PMOS, **bank_config["pullup"]),
            "bits":        bank_config["bits"],
            "fixed":       {"w_um": _grid(least), "l_um": _grid(least), "count": 0},
        }
        width = max(varactor_config["bias_w_um"], rules["Rppd_a"])
        bias = _bias_geometry(bias_length, width, varactor_config["bias_segment_um"])
        unit = _bias_geometry(divider_length, width, varactor_config["bias_segment_um"])
        varactor = {
            "device":     _device(PMOS, varactor_width, varactor_config["l_um"], varactor_fingers),
            "coupling":   {"w_um": _grid(coupling_side), "l_um": _grid(coupling_side)},
            "bias":       bias,
            "divider":    {**unit, "upper": divider[0], "lower": divider[1]},
            "decoupling": decoupling,
        }
        found = cells.characterise(bank, varactor, tt, [0, 1], grid, _band(config),
                                   Path(folder) / f"pass{index}", kit)
        at = lambda admittance: cells.Admittance(found["frequency_hz"], admittance, "tt pass")
        off, on = at(found["bank_y"][0]), at(found["bank_y"][1])
        measured_step = float(on.c(carrier) - off.c(carrier))
        measured_q = float(omega * measured_step / max(on.g(carrier) - off.g(carrier), 1e-15))
        curve = [float(at(y).c(carrier)) for y in found["varactor_y"]]
        tuning = curve[grid.index(high)] - curve[grid.index(low)]
        position = step_position(grid, curve)
        gate_v = _gate_bias(varactor, tt["vdd"])
        seen.append((gate_v, position["middle_v"]))
        bias_ohm, divider_ohm = found["bias_ohm"], found["divider_ohm"]
        history.append({"pass": index, "unit_step_ff": measured_step * 1e15, "unit_q": measured_q,
                        "varactor_step_ff": tuning * 1e15, "bias_kohm": bias_ohm / 1e3,
                        "divider_kohm": divider_ohm / 1e3, "gate_bias_v": gate_v,
                        "step_middle_v": position["middle_v"]})
        if progress:
            progress(f"bank and varactor pass {index}: code step {measured_step * 1e15:.2f} fF "
                     f"(aim {unit_step * 1e15:.2f}), unit Q {measured_q:.1f}, varactor step {tuning * 1e15:.2f} fF "
                     f"(aim {varactor_step * 1e15:.2f}), bias {bias_ohm / 1e3:.1f} kohm, gate at {gate_v:.3f} V, "
                     f"C(V) step at {position['middle_v']:.3f} V (aim {varactor_config['step_aim_v']:g})")
        if index == bank_config["passes"] - 1:
            break

        # scale onto the targets
        scale = unit_step / measured_step
        unit_area = unit_side ** 2 * scale
        switch_width *= scale * bank_config["switch_q"] / measured_q
        unit_side = max(least, math.sqrt(unit_area))
        if tuning <= 0:
            raise FouvoError("the varactor's capacitance does not rise from VTUNE "
                             f"{low:g} V to {high:g} V at tt")
        varactor_width *= varactor_step / tuning
        coupling = varactor_config["coupling"] * strong * varactor_width
        coupling_side = max(least, _square_side(coupling, found["cmim_area"], found["cmim_edge"]))
        bias_length *= varactor_config["bias_kohm"] * 1e3 / bias_ohm

        # VB's capacitor holds many times both gates' coupling and strong capacitance
        held = varactor_config["decoupling"] * 2 * (coupling + strong * varactor_width)
        side_max = math.sqrt(rules["Mim_g"])
        largest = found["cmim_area"] * side_max ** 2 + found["cmim_edge"] * 4 * side_max
        count = max(1, math.ceil(held / largest))
        side = max(least, _square_side(held / count, found["cmim_area"], found["cmim_edge"]))
        decoupling = {"w_um": _grid(min(side, side_max)), "l_um": _grid(min(side, side_max)), "count": count}
        divider_length *= varactor_config["divider_kohm"] * 1e3 / divider_ohm

        # the step follows the gate's bias at the slope of the last two passes, or one at first
        slope = 1.0
        distinct = [(a, b) for a, b in zip(seen, seen[1:]) if abs(a[0] - b[0]) > 1e-3]
        if distinct:
            (v0, m0), (v1, m1) = distinct[-1]
            slope = min(max((m1 - m0) / (v1 - v0), 0.3), 1.5)
        wanted = gate_v + (varactor_config["step_aim_v"] - position["middle_v"]) / slope
        divider = _divider(wanted, tt["vdd"], varactor_config["divider_units"])
    if unit_side ** 2 > rules["Mim_g"] or coupling_side ** 2 > rules["Mim_g"]:
        raise FouvoError(f"a bank unit of {unit_side:.2f} um or coupling capacitor of {coupling_side:.2f} um a side "
                         f"exceeds the kit's largest cap_cmim of {rules['Mim_g']:g} um^2")
    targets = {"unit_step_ff": unit_step * 1e15, "unit_q": bank_config["switch_q"],
               "varactor_step_ff": varactor_step * 1e15, "bias_kohm": varactor_config["bias_kohm"],
               "divider_kohm": varactor_config["divider_kohm"],
               "step_middle_v": varactor_config["step_aim_v"]}
    return bank, varactor, {"aim": targets, "passes": history}


def _gate_bias(varactor, vdd):
    """Mean gate voltage of the varactor: the divider's tap, VSS without one."""
    upper, lower = cells.divider_of(varactor)
    return vdd * lower / (upper + lower) if upper and lower else 0.0


# -----------------------------------------------------------------------------
# Evaluation at a corner
# -----------------------------------------------------------------------------

class Passives:
    """Characterised bank and varactor at one corner, with the fixed part."""

    def __init__(self, found, config):
        self.found = found
        self.frequency = found["frequency_hz"]
        self.bank = [cells.Admittance(self.frequency, y, f"bank code {code} at {found['corner']}")
                     for code, y in zip(found["codes"], found["bank_y"])]
        self.varactor = {vtune: cells.Admittance(self.frequency, y, f"varactor at {vtune:g} V at {found['corner']}")
                         for vtune, y in zip(found["vtunes"], found["varactor_y"])}
        self.load = config["load_ff"] * 1e-15 / 2
        self.fixed_c = 0.0
        self.fixed_count = 0
        self.fixed_r = found["cmim_series"]
        self.vtunes = sorted(self.varactor)
        self.bank_c = np.array([admittance.capacitance for admittance in self.bank])
        self.bank_l = np.array([admittance.loss for admittance in self.bank])
        self.varactor_c = np.array([self.varactor[vtune].capacitance for vtune in self.vtunes])
        self.varactor_l = np.array([self.varactor[vtune].loss for vtune in self.vtunes])

    def states(self, codes, rows, frequency):
        """Capacitance of the bank, varactor, fixed part and loads, and the
        loss of the bank, fixed part and varactor, of each state (code, row
        of vtunes) at its own frequency."""
        grid = self.frequency
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency < grid[0] * (1 - 1e-9)) or np.any(frequency > grid[-1] * (1 + 1e-9)):
            raise FouvoError(f"a resonance lies outside the characterised {grid[0] / 1e6:g} MHz to "
                             f"{grid[-1] / 1e6:g} MHz at {self.found['corner']}")
        k = np.clip(np.searchsorted(grid, frequency), 1, len(grid) - 1)
        weight = (frequency - grid[k - 1]) / (grid[k] - grid[k - 1])

        def pick(table, index):
            return table[index, k - 1] * (1 - weight) + table[index, k] * weight

        capacitance = pick(self.bank_c, codes) + pick(self.varactor_c, rows) + self.load + self.fixed_c
        loss = (pick(self.bank_l, codes) + pick(self.varactor_l, rows)) * frequency ** 2 + self.fixed_g(frequency)
        return capacitance, loss

    def cmim(self, width, length):
        return self.found["cmim_area"] * width * length + self.found["cmim_edge"] * 2 * (width + length)

    def set_fixed(self, fixed):
        self.fixed_count = fixed["count"]
        self.fixed_c = fixed["count"] * self.cmim(fixed["w_um"], fixed["l_um"])

    def fixed_g(self, frequency):
        # count equal capacitors, each through the model's series resistance
        if not self.fixed_count:
            return 0.0
        omega = 2 * math.pi * frequency
        return omega ** 2 * self.fixed_c ** 2 * self.fixed_r / self.fixed_count


def _vtune_key(passives, vtune):
    for key in passives.varactor:
        if abs(key - vtune) < 1e-6:
            return key
    raise FouvoError(f"VTUNE {vtune:g} V is not a characterised point of the varactor")


def resonate(spiral, corner, passives, pairs_c, code, vtune, band):
    """Resonance of spiral_pi with the core at one code and VTUNE point, and
    the tank loss there: spiral, bank (with the fixed part) and varactor."""
    bank, varactor = passives.bank[code], passives.varactor[_vtune_key(passives, vtune)]

    def capacitance(frequency):
        return pairs_c + passives.load + passives.fixed_c + bank.c(frequency) + varactor.c(frequency)

    found = tank.resonance(spiral, corner["temp"], capacitance, low=band[0], high=band[1], points=81)
    frequency = found["frequency_mhz"] * 1e6
    losses = {"spiral": found["g_loss_s"], "bank": float(bank.g(frequency)) + passives.fixed_g(frequency),
              "varactor": float(varactor.g(frequency))}
    return {"frequency_mhz": found["frequency_mhz"], "losses": losses, "g_tank": sum(losses.values())}


class Spectrum:
    """Capacitance across LA-LB that resonates spiral_pi, and the spiral's
    loss, on a fine frequency grid over the band at one temperature."""

    def __init__(self, spiral, temperature, band, points=SPECTRUM_POINTS):
        frequency = np.linspace(band[0], band[1], points)
        admittance = tank.differential_admittance(spiral, frequency, temperature)
        needed = -admittance.imag / (2 * math.pi * frequency)
        if np.any(np.diff(needed) >= 0) or not needed[-1] > 0:
            raise FouvoError(f"spiral_pi is not inductive all over {band[0] / 1e6:g} MHz to {band[1] / 1e6:g} MHz "
                             f"at {temperature:g} C")
        self.frequency, self.needed, self.loss = frequency, needed, admittance.real

    def resonance(self, capacitance):
        """Resonance of each capacitance. A state that resonates outside the
        band is held at the band's nearer edge, far from the window, so it is
        never a code used. A lossy spiral (the fault spiral_narrow_turns) has
        no resonance at all for the largest codes, because its needed
        capacitance peaks where omega L equals its resistance."""
        capacitance = np.asarray(capacitance, dtype=float)
        return np.interp(capacitance, self.needed[::-1], self.frequency[::-1])

    def g(self, frequency):
        return np.interp(frequency, self.frequency, self.loss)


_SPECTRA = {}

# drive runs of the pairs by corner and devices, which later rounds reuse
_DRIVES = {}


def spectrum(spiral, temperature, band):
    key = (tuple(sorted(spiral.items())), float(temperature), tuple(band))
    if key not in _SPECTRA:
        _SPECTRA[key] = Spectrum(spiral, temperature, band)
    return _SPECTRA[key]


def solve(found, passives, pairs_c, codes, rows, shift=0.0, start=None):
    """Resonance (Hz) of each state, the core's capacitance at its own
    frequency, by fixed-point steps from start (or the middle of the band)."""
    codes, rows = np.asarray(codes), np.asarray(rows)
    frequency = np.full(codes.shape, np.median(found.frequency)) if start is None else np.asarray(start, float)
    for _ in range(SOLVE_STEPS):
        capacitance, _ = passives.states(codes, rows, frequency)
        following = found.resonance(pairs_c + capacitance + shift)
        if np.all(np.abs(following - frequency) < 1.0):
            return following
        frequency = following
    raise FouvoError(f"the resonance did not settle to 1 Hz in {SOLVE_STEPS} steps")


def _keys(passives, vtunes):
    keys = [(code, vtune) for code in range(len(passives.bank)) for vtune in vtunes]
    codes = np.array([code for code, _ in keys])
    rows = np.array([passives.vtunes.index(vtune) for _, vtune in keys])
    return keys, codes, rows


def bands(spiral, corner, passives, pairs_c, config, full=True):
    """Frequency of every code at every characterised VTUNE point, or at the
    ends and middle of the VTUNE range alone."""
    low, high = config["vtune_v"]
    points = list(passives.vtunes) if full else \
        [_vtune_key(passives, vtune) for vtune in (low, config["vtune_middle_v"], high)]
    keys, codes, rows = _keys(passives, points)
    found = solve(spectrum(spiral, corner["temp"], _band(config)[:2]), passives, pairs_c, codes, rows)
    return {key: float(value) / 1e6 for key, value in zip(keys, found)}


def guarded(config):
    """The settings with the window moved by the range of the oscillation's
    rise over the tool's prediction, against which the codes used are counted:
    a code whose predicted band ends just under 424 MHz can still reach it."""
    low, high = config["window_mhz"]
    least, most = config["prediction_rise_pct"]
    return dict(config, window_mhz=[low / (1 + most / 100), high / (1 + least / 100)])


def codes_used(frequencies, config, codes):
    """Codes whose band over the VTUNE range reaches into the window."""
    low, high = config["vtune_v"]
    window_low, window_high = config["window_mhz"]
    used = []
    for code in range(codes):
        inside = [value for (found, vtune), value in frequencies.items()
                  if found == code and low - 1e-9 <= vtune <= high + 1e-9]
        if max(inside) >= window_low and min(inside) <= window_high:
            used.append(code)
    return used


def _trim_fixed(spiral, tt, passives, pairs_c, config, rules, shift=0.0):
    """Fixed cap_cmim across LA-LB that puts the middle code at the carrier at
    tt, as count equal squares no larger than fixed_side_max_um. shift is
    the large-signal change of the core's capacitance there, so that the
    oscillation rather than the small-signal resonance lands on the carrier."""
    carrier = config["carrier_mhz"] * 1e6
    vtune = _vtune_key(passives, config["vtune_middle_v"])
    needed = (tank.capacitance_for(spiral, carrier, tt["temp"]) - pairs_c - passives.load - shift
              - float(passives.bank[config["middle_code"]].c(carrier)) - float(passives.varactor[vtune].c(carrier)))
    least = rules["Mim_a"]
    area, edge = passives.found["cmim_area"], passives.found["cmim_edge"]
    smallest = area * least ** 2 + edge * 4 * least
    if needed < smallest / 2:
        return {"w_um": _grid(least), "l_um": _grid(least), "count": 0}, needed
    side_max = min(config["bank"]["fixed_side_max_um"], math.sqrt(rules["Mim_g"]))
    largest = area * side_max ** 2 + edge * 4 * side_max
    count = max(1, math.ceil(needed / largest))
    side = max(least, _square_side(needed / count, area, edge))
    return {"w_um": _grid(side), "l_um": _grid(side), "count": count}, needed


# -----------------------------------------------------------------------------
# Design evaluation
# -----------------------------------------------------------------------------

def ratio(active, losses):
    """Negative conductance of the pairs over the whole tank loss. Loss in the
    bank or varactor is added to the spiral's, never taken off the pairs'
    conductance, which would overstate the ratio."""
    tank_loss = sum(losses.values())
    if not tank_loss > 0:
        raise FouvoError(f"the tank loss {tank_loss:g} S is not above zero")
    return active / tank_loss


def worst(rows):
    """The row of least ratio."""
    if not rows:
        raise FouvoError("no code reaches the window, so there is no ratio to hold")
    return min(rows, key=lambda row: row["ratio"])


def ratio_rows(spiral, corner, passives, point, config, rows):
    """Resonance, tank loss and ratio at each (code, VTUNE) of rows."""
    band = _band(config)
    conductance, capacitance = core.pair_admittance(point)
    found = []
    for code, vtune in rows:
        state = resonate(spiral, corner, passives, capacitance, code, vtune, band)
        losses = state["losses"]
        found.append({"code": code, "vtune_v": vtune, "frequency_mhz": state["frequency_mhz"],
                      "g_spiral_us": losses["spiral"] * 1e6, "g_bank_us": losses["bank"] * 1e6,
                      "g_varactor_us": losses["varactor"] * 1e6, "g_tank_us": state["g_tank"] * 1e6,
                      "g_active_us": -conductance * 1e6, "ratio": ratio(-conductance, losses)})
    return found


def current_for(spiral, corner, devices, passives, design, config, factor, rows, hint):
    """Ideal tail current at which the pairs' negative conductance is factor
    times the tank loss at the worst of rows, with the sizes held; None when
    no current from a thirty-second to sixteen times hint gives it, or a
    state of rows has no resonance in the characterisation band."""
    iref = config["iref_ua"] * 1e-6

    def short(current):
        point = core.operating_point(devices, design, iref, tail_current=current)
        return worst(ratio_rows(spiral, corner, passives, point, config, rows))["ratio"] - factor

    try:
        low, high = hint / 2, hint * 2
        for _ in range(4):
            if short(low) < 0:
                break
            low /= 2
        for _ in range(3):
            if short(high) > 0:
                break
            high *= 2
        if short(low) > 0 or short(high) < 0:
            return None
        return float(brentq(short, low, high, xtol=1e-9, rtol=1e-5))
    except FouvoError:
        return None


def evaluate(spiral, corners, devices, passives, design, config, rules, full=True, shift=0.0, scale=None):
    """Every figure of one design at every corner: operating point, headroom,
    the small-signal resonance of each code, the codes used and the ratio at
    each of them at both ends of the VTUNE range. The fixed part is trimmed
    at tt first, with shift the large-signal change of capacitance there.
    scale holds, by corner, the oscillation over the resonance at each
    (code, VTUNE) of an earlier large-signal run; the codes that then reach
    the window join the codes used by resonance, and the ratio is held over
    both. Without full, codes are placed from the ends and middle of the
    VTUNE range alone."""
    iref = config["iref_ua"] * 1e-6
    tt = next(corner for corner in corners if corner["name"] == "tt")
    points = {}
    for corner in corners:
        points[corner["name"]] = core.operating_point(devices[corner["name"]], design, iref)
    _, tt_c = core.pair_admittance(points["tt"])
    fixed, needed = _trim_fixed(spiral, tt, passives["tt"], tt_c, config, rules, shift)
    for found in passives.values():
        found.set_fixed(fixed)

    results = {}
    for corner in corners:
        name = corner["name"]
        point = points[name]
        _, capacitance = core.pair_admittance(point)
        table = bands(spiral, corner, passives[name], capacitance, config, full)
        small = codes_used(table, config, len(passives[name].bank))
        large = small
        if scale:
            shifted = {key: value * scale[name][key] for key, value in table.items() if key in scale[name]}
            large = codes_used(shifted, guarded(config), len(passives[name].bank))
        judged = sorted(set(small) | set(large))
        rows = [(code, vtune) for code in judged for vtune in config["vtune_v"]]
        ratios = ratio_rows(spiral, corner, passives[name], point, config, rows)
        results[name] = {"point": point, "frequencies": table, "used": large, "used_small": small,
                         "judged": judged, "ratios": ratios,
                         "ratio": worst(ratios)["ratio"] if ratios else 0.0}
    return {"fixed": fixed, "fixed_needed_f": needed, "corners": results}


# -----------------------------------------------------------------------------
# Oscillation
# -----------------------------------------------------------------------------

def core_devices(design, config):
    """Every device of the core outside the bank and varactor."""
    enable = config["enable"]
    reference = design["reference"]
    return {
        "pair_n":          design["pair_n"],
        "pair_p":          design["pair_p"],
        "tail":            {**reference, "w_um": _grid(reference["w_um"] * design["ratio"]),
                            "ng": reference["ng"] * design["ratio"]},
        "reference":       reference,
        "enable":          _device(NMOS, **enable["switch"]),
        "enable_pulldown": _device(NMOS, **enable["pulldown"]),
        "inverter_n":      _device(NMOS, **enable["inverter_n"]),
        "inverter_p":      _device(PMOS, **enable["inverter_p"]),
    }


def oscillations(spiral, corner, passives, pairs_c, large, config, table):
    """Oscillation frequency (MHz) and differential peak amplitude (V) of
    each (code, VTUNE) of the small-signal table: the pairs' and varactor's
    large-signal shifts at the amplitude join the capacitance, and the
    amplitude is where the pairs' drive conductance cancels the tank loss
    (spiral, bank, varactor). A state that does not oscillate keeps its
    resonance and an amplitude of 0."""
    keys = list(table)
    codes = np.array([code for code, _ in keys])
    rows = np.array([passives.vtunes.index(vtune) for _, vtune in keys])
    found = spectrum(spiral, corner["temp"], _band(config)[:2])
    start = np.array([table[key] for key in keys]) * 1e6
    _, loss = passives.states(codes, rows, start)
    amplitude = large.amplitude(found.g(start) + loss)
    frequency = start
    for _ in range(AMPLITUDE_STEPS):
        shift = large.pairs_shift(amplitude) + large.varactor(rows, amplitude)
        frequency = solve(found, passives, pairs_c, codes, rows, shift, frequency)
        _, loss = passives.states(codes, rows, frequency)
        following = large.amplitude(found.g(frequency) + loss)
        if np.all(np.abs(following - amplitude) < 1e-5):
            amplitude = following
            break
        amplitude = following
    else:
        raise FouvoError(f"the amplitude at {corner['name']} did not settle in {AMPLITUDE_STEPS} steps")
    frequency = np.where(amplitude > 0, frequency, start)
    return {key: (float(f) / 1e6, float(a)) for key, f, a in zip(keys, frequency, amplitude)}


def _window(config, table):
    low, high = config["vtune_v"]
    return {key: value for key, value in table.items() if low - 1e-9 <= key[1] <= high + 1e-9}


def spans(table, config, codes):
    """Lowest and highest frequency of each code over the VTUNE range."""
    inside = _window(config, table)
    return [(min(value for (found, _), value in inside.items() if found == code),
             max(value for (found, _), value in inside.items() if found == code)) for code in range(codes)]


def overlaps(bands_mhz):
    """Overlap of each code's band with the next code's, in MHz and as a
    share of the narrower of the two."""
    found = []
    for (low, high), (next_low, next_high) in zip(bands_mhz, bands_mhz[1:]):
        # a higher code holds more capacitance, so its band lies lower
        overlap = next_high - low
        narrower = min(high - low, next_high - next_low)
        found.append((overlap, overlap / narrower if narrower > 0 else -math.inf))
    return found


def large_signal(spiral, corners, passives, design, result, config, varactor, folder, workers, kit, gates=None):
    """Drive runs of the pairs at every corner (and the varactor's gate table
    when gates is None), the oscillation at every code and VTUNE point, and
    at the ends of the VTUNE range with the spiral's inductance at each end
    of l_scale."""
    amplitudes = config["large"]["amplitudes_v"]
    frequency = config["carrier_mhz"] * 1e6
    devices = core_devices(design, config)
    folder = Path(folder)

    def figures(corner):
        name = corner["name"]
        key = (name, repr(sorted((part, tuple(sorted(device.items()))) for part, device in devices.items())))
        if key not in _DRIVES:
            _DRIVES[key] = swing.drive(devices, corner, amplitudes, frequency, folder / name, kit)
        drive = _DRIVES[key]
        gate = gates[name] if gates else swing.varactor_figures(
            varactor, passives[name].cmim(varactor["coupling"]["w_um"], varactor["coupling"]["l_um"]),
            _gate_bias(varactor, corner["vdd"]), corner, sorted(passives[name].varactor), amplitudes, frequency,
            folder / name, kit)
        return drive, gate

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        found = dict(zip([corner["name"] for corner in corners], pool.map(figures, corners)))

    records = {}
    for corner in corners:
        name = corner["name"]
        (conductance, capacitance), gate = found[name]
        large = swing.LargeSignal(amplitudes, conductance, capacitance, sorted(passives[name].varactor), *gate)
        _, pairs_c = core.pair_admittance(result["corners"][name]["point"])
        table = result["corners"][name]["frequencies"]
        states = oscillations(spiral, corner, passives[name], pairs_c, large, config, table)
        low, high = config["vtune_v"]
        ends = [(code, vtune) for code in range(len(passives[name].bank)) for vtune in (low, high)]
        scaled = {}
        for factor in config["l_scale"]:
            values = {**spiral, "l_h": spiral["l_h"] * factor}
            start = bands(values, corner, passives[name], pairs_c, config, full=False)
            start = {key: value for key, value in start.items() if key in ends}
            scaled[factor] = {key: value[0] for key, value in
                              oscillations(values, corner, passives[name], pairs_c, large, config, start).items()}
        records[name] = {"large": large, "states": states, "scaled": scaled,
                         "gate": gate, "drive": (conductance, capacitance)}
    return records, {name: record["gate"] for name, record in records.items()}


def shift_and_scale(spiral, corners, result, records, config):
    """Change of the core's capacitance that moves the middle code at tt from
    its resonance to its oscillation, taken from the spiral's resonant
    capacitance at both, and the oscillation over the resonance at each
    (code, VTUNE) of every corner, for the next evaluation."""
    tt = next(corner for corner in corners if corner["name"] == "tt")
    key = (config["middle_code"], _nearest(records["tt"]["states"], config["vtune_middle_v"]))
    resonant = spectrum(spiral, tt["temp"], _band(config)[:2])
    both = [result["corners"]["tt"]["frequencies"][key] * 1e6, records["tt"]["states"][key][0] * 1e6]
    before, after = np.interp(both, resonant.frequency, resonant.needed)
    scale = {name: {key: record["states"][key][0] / result["corners"][name]["frequencies"][key]
                    for key in record["states"]} for name, record in records.items()}
    return float(after - before), scale


def _nearest(states, vtune):
    for _, point in states:
        if abs(point - vtune) < 1e-6:
            return point
    raise FouvoError(f"VTUNE {vtune:g} V has no oscillation figure")


def settle_codes(spiral, corners, passives, result, records, config):
    """Codes used by oscillation at each corner, with the ratio held over
    them and the codes used by resonance together."""
    for corner in corners:
        name = corner["name"]
        found = result["corners"][name]
        frequencies = {key: value[0] for key, value in records[name]["states"].items()}
        found["used"] = codes_used(frequencies, guarded(config), len(passives[name].bank))
        found["judged"] = sorted(set(found["used"]) | set(found["used_small"]))
        rows = [(code, vtune) for code in found["judged"] for vtune in config["vtune_v"]]
        found["ratios"] = ratio_rows(spiral, corner, passives[name], found["point"], config, rows)
        found["ratio"] = worst(found["ratios"])["ratio"] if found["ratios"] else 0.0

        # the benches' own pick, from the small-signal band against the shifted window
        shifted = dict(config, window_mhz=[config["window_mhz"][0] / config["bench_shift"], config["window_mhz"][1]])
        found["benched"] = codes_used(found["frequencies"], shifted, len(passives[name].bank))
        rows = [(code, vtune) for code in found["benched"] for vtune in config["vtune_v"]]
        found["ratios_benched"] = ratio_rows(spiral, corner, passives[name], found["point"], config, rows)
        found["ratio_benched"] = worst(found["ratios_benched"])["ratio"] if found["ratios_benched"] else 0.0
    return result


# -----------------------------------------------------------------------------
# Pairs, tail and current
# -----------------------------------------------------------------------------

def _steps(span, step):
    low, high = span
    return np.round(np.arange(low, high + step / 2, step), 6)


def search(spiral, corners, devices, config, losses, budget):
    """Pair and tail densities of least tail current. For each pair of gm/Id
    values at tt the widths scale with the current, so each corner's ratio
    scales with it too, and the current that meets the margin at the worst
    corner follows from one operating point a corner. A choice is kept when
    the pairs' capacitance at tt fits the budget left by the bank, varactor,
    loads and spiral, and the headroom holds at every corner and crossing."""
    pair, tail = config["pair"], config["tail"]
    length_n, length_p = pair["l_n_um"], pair["l_p_um"]
    pair_steps = _steps(pair["gm_id"], pair["gm_id_step"])
    tails = [(length, gm_id) for length in tail["l_um"] for gm_id in _steps(tail["gm_id"], tail["gm_id_step"])]
    tt = devices["tt"]
    density_n = tt.diode_density("nmos", length_n, pair_steps)
    density_p = tt.diode_density("pmos", length_p, pair_steps)
    density_t = np.array([tt.diode_density("nmos", length, gm_id)[0] for length, gm_id in tails])
    body = np.round(np.arange(0.0, devices["tt"].table.body["nmos"][-1] + 1e-9, 0.05), 6)
    nodes = np.round(np.arange(devices["tt"].grid[0], body[-1] + 1e-9, 0.01), 6)

    per_corner = {}
    for corner in corners:
        found = devices[corner["name"]]
        vdd = corner["vdd"]

        # NMOS pair at each source-bulk row, PMOS pair at its bulk
        rows = np.array([found.diode_v("nmos", length_n, density_n, vsb) for vsb in body])
        vsb = np.broadcast_to(body[:, None], rows.shape)
        quantities = {}
        for name in ("gm_id", "gds", "cgg", "cdd", "cgd", "cdg", "id"):
            quantities[name] = found.lookup("nmos", name, length_n, rows, rows, vsb)
        n_net = quantities["gm_id"] - quantities["gds"] / quantities["id"]
        n_cap = (quantities["cgg"] + quantities["cdd"] + quantities["cgd"] + quantities["cdg"]) / quantities["id"]
        drive_p = found.diode_v("pmos", length_p, density_p)
        quantities = {name: found.lookup("pmos", name, length_p, drive_p, drive_p)
                      for name in ("gm_id", "gds", "cgg", "cdd", "cgd", "cdg", "id")}
        p_net = quantities["gm_id"] - quantities["gds"] / quantities["id"]
        p_cap = (quantities["cgg"] + quantities["cdd"] + quantities["cgd"] + quantities["cdg"]) / quantities["id"]

        # tail node of each pair choice, the NMOS source-bulk bias found by iteration
        node = np.full((len(pair_steps), len(pair_steps)), 0.3)
        for _ in range(4):
            drive_n = np.array([[np.interp(node[i, j], body, rows[:, i]) for j in range(len(pair_steps))]
                                for i in range(len(pair_steps))])
            node = np.clip(vdd - drive_p[None, :] - drive_n, body[0], body[-1])
        net = np.array([[np.interp(node[i, j], body, n_net[:, i]) for j in range(len(pair_steps))]
                        for i in range(len(pair_steps))]) + p_net[None, :]
        capacitance = np.array([[np.interp(node[i, j], body, n_cap[:, i]) for j in range(len(pair_steps))]
                                for i in range(len(pair_steps))]) + p_cap[None, :]

        # tail unit at each tail choice: mirror gain and Vdsat against the tail node
        lengths = np.array([length for length, _ in tails])
        gate = np.array([found.diode_v("nmos", length, density) for length, density in zip(lengths, density_t)])
        grid_gate, grid_node = np.meshgrid(gate, nodes, indexing="ij")
        grid_length = np.broadcast_to(lengths[:, None], grid_gate.shape)
        mirror = found.lookup("nmos", "id", grid_length, grid_node, grid_gate) / density_t[:, None]
        saturation = found.lookup("nmos", "vdsat", grid_length, grid_node, grid_gate)
        per_corner[corner["name"]] = {"node": node, "net": net, "capacitance": capacitance, "mirror": mirror,
                                      "saturation": saturation}

    # choices: current, capacitance and headroom
    choices = []
    for t, (length_t, gm_id_t) in enumerate(tails):
        needed = np.zeros_like(per_corner["tt"]["net"])
        headroom = np.full_like(needed, np.inf)
        gains = []
        for corner in corners:
            name = corner["name"]
            found = per_corner[name]
            mirror = np.interp(found["node"], nodes, found["mirror"][t])
            gains.append(mirror)
            saturation = np.interp(found["node"], nodes, found["saturation"][t])
            headroom = np.minimum(headroom, found["node"] - saturation)
            if name in config["ratio_corners"]:
                # G_neg = I (net_n + net_p) / 4 for a tail current I
                needed = np.maximum(needed, config["margin"] * losses[name] * 4 / (mirror * found["net"]))
        largest = needed * np.max(gains, axis=0)
        tt_found = per_corner["tt"]
        mirror_tt = np.interp(tt_found["node"], nodes, tt_found["mirror"][t])
        capacitance = needed * mirror_tt * tt_found["capacitance"] / 4
        for i, gm_n in enumerate(pair_steps):
            for j, gm_p in enumerate(pair_steps):
                choices.append({"gm_id_n": float(gm_n), "gm_id_p": float(gm_p), "gm_id_t": float(gm_id_t),
                                "l_t": float(length_t), "density_n": float(density_n[i]),
                                "density_p": float(density_p[j]), "density_t": float(density_t[t]),
                                "current": float(needed[i, j]), "largest": float(largest[i, j]),
                                "capacitance": float(capacitance[i, j]), "headroom": float(headroom[i, j])})
    headroom_min = config["headroom_min_mv"] / 1e3
    room = budget * config["pair"]["budget_share"]
    fits = [choice for choice in choices if choice["capacitance"] <= room and choice["headroom"] >= headroom_min]
    # least current at the corner that draws most, then the smallest tail
    fits.sort(key=lambda choice: (round(choice["largest"] * 1e9), choice["l_t"], choice["gm_id_t"]))
    # with no choice in the room, the one that needs the least capacitance
    # for the margin comes nearest to it
    if not fits:
        choices.sort(key=lambda choice: (choice["headroom"] < headroom_min, choice["capacitance"]))
    return fits, choices


def build(choice, ratio, config):
    """Device sizes of one choice at one mirror ratio: the pair widths carry
    half of ratio x IREF at their density, in an even number of fingers."""
    pair, tail = config["pair"], config["tail"]
    current = ratio * config["iref_ua"] * 1e-6

    # The tables hold per-um figures of fingers finger_um wide, so the pairs
    # take whole fingers of that width; narrower fingers read 2 % to 3 % off.
    def paired(model, density, length):
        width = current / 2 / density
        fingers = 2 * max(1, math.ceil(width / (2 * pair["finger_um"])))
        return _device(model, fingers * pair["finger_um"], length, fingers)

    unit = config["iref_ua"] * 1e-6 / choice["density_t"]
    unit_fingers = max(1, math.ceil(unit / tail["finger_um"]))
    return {
        "pair_n":    paired(NMOS, choice["density_n"], pair["l_n_um"]),
        "pair_p":    paired(PMOS, choice["density_p"], pair["l_p_um"]),
        "reference": _device(NMOS, unit, choice["l_t"], unit_fingers),
        "ratio":     int(ratio),
    }


def least_ratio(result, names):
    """Least ratio over the named corners."""
    return min(result["corners"][name]["ratio"] for name in names)


def settle_bound(top):
    """Most designs that settle() evaluates with max_ratio top."""
    return max(1, 2 * math.ceil(math.log2(top)))


def settle(spiral, corners, devices, passives, choice, config, rules, progress=None, shift=0.0, scale=None,
           start=None):
    """The least whole mirror ratio up to max_ratio whose design meets the
    margin at every ratio corner, searched from the choice's estimate in
    steps that double (1, 2, 4 and on) until the margin is met, or missed
    on the way down, and then halved between the last ratio that missed and
    the first that met it. The ratio is never held below what the margin
    needs; a design that misses the margin at max_ratio is returned as it
    is, with its failing ratio. At most settle_bound(max_ratio) designs are
    evaluated. start, when given, replaces the estimate."""
    iref = config["iref_ua"] * 1e-6
    top = config["max_ratio"]
    ratio = min(top, max(1, math.ceil(choice["current"] / iref) if start is None else start))
    tried = {}

    def run(ratio):
        if ratio not in tried:
            design = build(choice, ratio, config)
            tried[ratio] = (design, evaluate(spiral, corners, devices, passives, design, config, rules, full=False,
                                             shift=shift, scale=scale))
            if progress:
                least = least_ratio(tried[ratio][1], config["ratio_corners"])
                progress(f"mirror ratio {ratio}: least ratio {least:.3f}")
        return tried[ratio]

    def meets(ratio):
        return least_ratio(run(ratio)[1], config["ratio_corners"]) >= config["margin"]

    # bracket: low misses the margin (0 stands for none), high meets it
    step = 1
    if meets(ratio):
        low, high = 0, ratio
        while high > 1:
            below = max(1, high - step)
            if not meets(below):
                low = below
                break
            high, step = below, step * 2
    else:
        low, high = ratio, None
        while low < top:
            above = min(top, low + step)
            if meets(above):
                high = above
                break
            low, step = above, step * 2
        if high is None:
            if progress:
                progress(f"mirror ratio held at max_ratio {top}: least ratio "
                         f"{least_ratio(run(top)[1], config['ratio_corners']):.3f} misses the margin "
                         f"{config['margin']:g}")
            return run(top)

    # halve the bracket
    while high - low > 1 and low:
        middle = (low + high) // 2
        if meets(middle):
            high = middle
        else:
            low = middle
    return run(high)


# -----------------------------------------------------------------------------
# Whole sizing
# -----------------------------------------------------------------------------

def _provisional_losses(spiral, corners, passives, config, rules, pairs_c):
    """Worst tank loss of each corner over its codes used and VTUNE ends, with
    the pairs taken as one capacitance at every corner."""
    tt = next(corner for corner in corners if corner["name"] == "tt")
    fixed, _ = _trim_fixed(spiral, tt, passives["tt"], pairs_c, config, rules)
    losses = {}
    for corner in corners:
        found = passives[corner["name"]]
        found.set_fixed(fixed)
        table = bands(spiral, corner, found, pairs_c, config, full=False)
        used = codes_used(table, config, len(found.bank))
        band = _band(config)
        losses[corner["name"]] = max(
            (resonate(spiral, corner, found, pairs_c, code, vtune, band)["g_tank"]
             for code in used for vtune in config["vtune_v"]), default=0.0)
    return losses


def _losses(result, earlier):
    """Worst tank loss of each corner over its ratio rows; a corner where no
    code reaches the window keeps its earlier loss, since a loss of zero
    would ask for no current at all."""
    return {name: max((row["g_tank_us"] * 1e-6 for row in found["ratios"]), default=earlier[name])
            for name, found in result["corners"].items()}


def size(tank_path, gmid_folder, targets, limits, out, workers=2, kit="ihp-sg13g2", progress=None):
    """Size the core and return sizes.json and verdict.json as records."""
    started = time.process_time(), time.monotonic()
    say = progress or (lambda line: None)
    config, corners = vco_settings.load(targets, limits)
    spiral, effective = read_tank(tank_path)
    tables = read_tables(gmid_folder, corners)
    rules = vco_settings.kit_rules(kit)
    devices = {corner["name"]: core.Devices(tables[corner["name"]], corner) for corner in corners}
    tt = next(corner for corner in corners if corner["name"] == "tt")
    out = Path(out)

    vtunes = {corner["name"]: _vtunes(corner, config["vtune_step_v"]) for corner in corners}
    for name, points in vtunes.items():
        missing = [vtune for vtune in (*config["vtune_v"], config["vtune_middle_v"])
                   if not any(abs(vtune - point) < 1e-6 for point in points)]
        if missing:
            raise FouvoError(f"{targets}: VTUNE {missing[0]:g} V is not a multiple of vtune_step_v")

    # bank and varactor, then every state at every corner
    bank, varactor, passes = size_passives(config, spiral, tt, tables, rules, out / "cells", kit, say)
    found = cells.characterise_all(bank, varactor, corners, list(range(2 ** bank["bits"])), vtunes, _band(config),
                                   out / "cells", workers, kit)
    passives = {name: Passives(result, config) for name, result in found.items()}
    say(f"bank and varactor characterised at {', '.join(found)}")

    # capacitance left for the pairs at tt, with no fixed part
    carrier = config["carrier_mhz"] * 1e6
    middle = _vtune_key(passives["tt"], config["vtune_middle_v"])
    budget = (tank.capacitance_for(spiral, carrier, tt["temp"]) - passives["tt"].load
              - float(passives["tt"].bank[config["middle_code"]].c(carrier))
              - float(passives["tt"].varactor[middle].c(carrier)))
    if budget <= 0:
        raise FouvoError(f"the bank at code {config['middle_code']}, the varactor and the loads alone hold more "
                         f"than the {tank.capacitance_for(spiral, carrier, tt['temp']) * 1e15:.0f} fF that spiral_pi "
                         f"needs at {config['carrier_mhz']:g} MHz")

    # pairs, tail and current; the losses of the chosen design steer the next round
    losses = _provisional_losses(spiral, corners, passives, config, rules, budget / 2)
    chosen, seen = None, set()
    for _ in range(CHOICE_ROUNDS):
        fits, choices = search(spiral, corners, devices, config, losses, budget)
        candidates = fits[:CANDIDATES] if fits else choices[:1]
        for choice in candidates:
            design, result = settle(spiral, corners, devices, passives, choice, config, rules, say)
            if result["fixed_needed_f"] >= 0:
                break
        key = (choice["gm_id_n"], choice["gm_id_p"], choice["l_t"], choice["gm_id_t"], design["ratio"])
        chosen = (choice, design, result, len(fits), len(choices))
        say(f"choice: pairs at gm/Id {choice['gm_id_n']:g} and {choice['gm_id_p']:g} /V, tail L {choice['l_t']:g} um "
            f"at {choice['gm_id_t']:g} /V, mirror ratio {design['ratio']}; estimate {choice['largest'] * 1e6:.1f} uA "
            f"at most, pairs {choice['capacitance'] * 1e15:.0f} fF of {budget * 1e15:.0f} fF")
        if key in seen:
            break
        seen.add(key)
        following = _losses(result, losses)
        if following == losses:
            break
        losses = following
    choice, design, result, fitting, total = chosen
    result = evaluate(spiral, corners, devices, passives, design, config, rules)

    # Large-signal rounds: each puts the oscillation of the middle code at
    # the carrier and adds the codes that oscillate in the window to those
    # whose ratio is held, then the mirror ratio is settled again.
    carrier = config["carrier_mhz"]
    middle_key = (config["middle_code"], _vtune_key(passives["tt"], config["vtune_middle_v"]))
    gates, shift, scale = None, 0.0, None
    for index in range(LARGE_ROUNDS):
        records, gates = large_signal(spiral, corners, passives, design, result, config, varactor, out / "large",
                                      workers, kit, gates)
        middle = records["tt"]["states"][middle_key][0]
        say(f"large-signal round {index}: middle code oscillates at {middle:.3f} MHz at tt, mirror ratio "
            f"{design['ratio']}")
        if index and abs(middle / carrier - 1) < config["carrier_tolerance_pct"] / 200:
            break
        if index == LARGE_ROUNDS - 1:
            break
        shift, scale = shift_and_scale(spiral, corners, result, records, config)
        design, result = settle(spiral, corners, devices, passives, choice, config, rules, say, shift, scale,
                                start=design["ratio"])
        result = evaluate(spiral, corners, devices, passives, design, config, rules, shift=shift, scale=scale)
    result = settle_codes(spiral, corners, passives, result, records, config)

    # start-up current at tt, and the current each ratio corner needs
    middle_row = [(config["middle_code"], config["vtune_middle_v"])]
    operating = result["corners"]["tt"]["point"]["tail_a"]
    startup = current_for(spiral, tt, devices["tt"], passives["tt"], design, config, config["startup_margin"],
                          middle_row, operating)
    if startup is None:
        # The design's own current stands in, so that the start-up bench
        # still runs on it and fails; the record's ratio is then null.
        say(f"no tail current from a thirty-second to sixteen times the operating current gives the start-up "
            f"ratio {config['startup_margin']:g} at tt; the start-up current is the operating current")
        startup = operating
    point = core.operating_point(devices["tt"], design, config["iref_ua"] * 1e-6, tail_current=startup)
    try:
        startup_row = ratio_rows(spiral, tt, passives["tt"], point, config, middle_row)[0]
    except FouvoError:
        startup_row = dict.fromkeys(("frequency_mhz", "g_spiral_us", "g_bank_us", "g_varactor_us", "g_tank_us",
                                     "g_active_us", "ratio"))
    needed = {}
    for corner in corners:
        name = corner["name"]
        rows = [(row["code"], row["vtune_v"]) for row in result["corners"][name]["ratios"]]
        needed[name] = current_for(spiral, corner, devices[name], passives[name], design, config,
                                   config["margin"], rows, result["corners"][name]["point"]["tail_a"]) if rows else None

    sizes = _sizes(config, corners, tank_path, effective, spiral, bank, varactor, design, result, passives, passes,
                   choice, budget, (startup, startup_row), needed, (fitting, total), records)
    judged = verdict(config, corners, limits, sizes)
    index = Path(gmid_folder) / "index.json"
    read = [table.path for table in tables.values()]
    sizes["run"] = {**files.run_identity(tank_path, device_tables=[index, *read] if index.is_file() else read,
                                         targets=targets, limits=limits),
                    "cpu_s": round(time.process_time() - started[0], 1),
                    "wall_s": round(time.monotonic() - started[1], 1)}
    return sizes, judged


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def _round(value, digits=6):
    return float(f"{value:.{digits}g}")


def _least_share(bands_mhz):
    """Least overlap share of neighbouring bands, null where a band has no
    width (every state of a code held at the band's edge), which fails its row."""
    least = min(share for _, share in overlaps(bands_mhz))
    return _round(least) if math.isfinite(least) else None


def _pair_record(device):
    return {"vgs_v": _round(device["vgs"]), "vds_v": _round(device["vds"]), "vsb_v": _round(device["vsb"]),
            "id_ua": _round(device["id"] * device["w_um"] * 1e6), "gm_us": _round(device["gm"] * device["w_um"] * 1e6),
            "gds_us": _round(device["gds"] * device["w_um"] * 1e6), "gm_id": _round(device["gm_id"]),
            "vth_v": _round(device["vth"]),
            "c_diff_ff": _round(device["w_um"] * (device["cgg"] + device["cdd"] + device["cgd"] + device["cdg"]) / 2
                                * 1e15)}


def _grid_record(table, grid, codes, digits=7, scale=1.0):
    return {"vtune_v": grid, "codes": [[_round(table[(code, vtune)] * scale, digits) for vtune in grid]
                                       for code in range(codes)]}


def _fall(table, grid, codes):
    """Least fall of frequency from one VTUNE point to the next, over every code."""
    return min(table[(code, grid[k])] - table[(code, grid[k + 1])] for code in range(codes)
               for k in range(len(grid) - 1))


def _sizes(config, corners, tank_path, effective, spiral, bank, varactor, design, result, passives, passes, choice,
           budget, startup, needed, counts, records):
    iref = config["iref_ua"]
    devices = core_devices(design, config)
    fixed = result["fixed"]
    bank = {**bank, "fixed": fixed}
    codes = 2 ** bank["bits"]
    low, high = config["vtune_v"]
    ends = [low, config["vtune_middle_v"], high]
    upper, lower = cells.divider_of(varactor)

    figures = {}
    for corner in corners:
        name = corner["name"]
        found = result["corners"][name]
        point = found["point"]
        conductance, capacitance = core.pair_admittance(point)
        table = found["frequencies"]
        grid = sorted(passives[name].varactor)
        inside = [vtune for vtune in grid if low - 1e-9 <= vtune <= high + 1e-9]
        least = worst(found["ratios"]) if found["ratios"] else None
        record = records[name]
        oscillating = {key: value[0] for key, value in record["states"].items()}
        amplitude = {key: value[1] for key, value in record["states"].items()}
        divider_ua = corner["vdd"] / ((upper + lower) * passives[name].found["divider_ohm"]) * 1e6 if upper else 0.0
        carrier = config["carrier_mhz"] * 1e6
        curve = [float(passives[name].varactor[vtune].c(carrier)) for vtune in grid]
        bands_large = spans(oscillating, config, codes)
        bands_small = spans(table, config, codes)
        scaled = {}
        for factor, values in record["scaled"].items():
            reach = spans(values, config, codes)
            scaled[f"{factor:g}"] = {"gap_mhz": _round(_uncovered(reach, config["window_mhz"])),
                                     "codes_used": codes_used(values, config, codes),
                                     "overlap_share": _least_share(reach)}
        conductance_drive, capacitance_drive = record["drive"]
        figures[name] = {
            "kind":            corner["kind"],
            "process":         corner["process"],
            "vdd_v":           corner["vdd"],
            "temp_c":          corner["temp"],
            "cap":             corner["cap"],
            "res":             corner["res"],
            "tail_ua":         _round(point["tail_a"] * 1e6),
            "core_ua":         _round(point["tail_a"] * 1e6 + iref + divider_ua),
            "needed_tail_ua":  None if needed.get(name) is None else _round(needed[name] * 1e6),
            "reference_v":     _round(point["reference_v"]),
            "tail_v":          _round(point["tail_v"]),
            "tail_vdsat_v":    _round(point["tail"]["vdsat"]),
            "common_mode_v":   _round(point["common_v"]),
            "headroom_mv":     _round(point["headroom_v"] * 1e3),
            "pair_n":          _pair_record(point["pair_n"]),
            "pair_p":          _pair_record(point["pair_p"]),
            "g_active_us":     _round(-conductance * 1e6),
            "c_pairs_ff":      _round(capacitance * 1e15),
            "c_loads_ff":      _round(passives[name].load * 1e15),
            "c_fixed_ff":      _round(passives[name].fixed_c * 1e15),
            "codes_used":      found["used"],
            "codes_used_small_signal": found["used_small"],
            "codes_judged":    found["judged"],
            "frequencies_mhz": {"vtune_v": ends,
                                "codes": [[_round(table[(code, _vtune_key(passives[name], vtune))], 7)
                                           for vtune in ends] for code in range(codes)]},
            "tuning_mhz":      _grid_record(table, grid, codes),
            "oscillation_mhz": _grid_record(oscillating, grid, codes),
            "swing_mvpp":      _grid_record(amplitude, grid, codes, 5, 2e3),
            "bands_mhz":       [[_round(a, 7), _round(b, 7)] for a, b in bands_large],
            "bands_small_signal_mhz": [[_round(a, 7), _round(b, 7)] for a, b in bands_small],
            "overlap_mhz":     _round(min(overlap for overlap, _ in overlaps(bands_large))),
            "overlap_share":   _least_share(bands_large),
            "overlap_small_signal_share": _least_share(bands_small),
            "window_gap_mhz":  _round(_uncovered(bands_large, config["window_mhz"])),
            "spiral_error":    scaled,
            "ratios":          [{key: (_round(value) if isinstance(value, float) else value)
                                 for key, value in row.items()} for row in found["ratios"]],
            "codes_benched":   found["benched"],
            "ratio_benched":   _round(found["ratio_benched"]),
            "ratios_benched":  [{key: (_round(value) if isinstance(value, float) else value)
                                 for key, value in row.items()} for row in found["ratios_benched"]],
            "tuning_fall_full_mhz": _round(_fall(table, grid, codes)),
            "tuning_fall_mhz": _round(_fall(table, inside, codes)),
            "oscillation_fall_full_mhz": _round(_fall(oscillating, grid, codes)),
            "oscillation_fall_mhz": _round(_fall(oscillating, inside, codes)),
            "varactor_step":   {key: _round(value) for key, value in step_position(grid, curve).items()},
            "varactor_c_ff":   {"vtune_v": grid, "c_ff": [_round(value * 1e15) for value in curve]},
            "gate_bias_v":     _round(_gate_bias(varactor, corner["vdd"])),
            "divider_ua":      _round(divider_ua),
            "pairs_drive":     {"amplitude_v": list(config["large"]["amplitudes_v"]),
                                "g_us": [_round(value * 1e6) for value in conductance_drive],
                                "c_ff": [_round(value * 1e15) for value in capacitance_drive]},
            "ratio":           _round(found["ratio"]),
            "worst":           None if least is None else {"code": least["code"], "vtune_v": least["vtune_v"]},
        }

    tt_point = result["corners"]["tt"]["point"]
    startup, startup_row = startup
    return {
        "generator":  "fouvo size-vco",
        "tank":       {"source": str(tank_path), "l_diff_nh": effective.get("l_diff_nh"),
                       "rp_diff_ohm": effective.get("rp_diff_ohm")},
        "iref_ua":    iref,
        "ratio":      design["ratio"],
        "tail_ua":    _round(design["ratio"] * iref),
        "startup_ua": _round(startup * 1e6),
        "startup":    {"corner": "tt", "code": config["middle_code"], "vtune_v": config["vtune_middle_v"],
                       "factor": config["startup_margin"], "tail_ua": _round(startup * 1e6),
                       "iref_ua": _round(startup / tt_point["tail_a"] * iref),
                       **{key: (_round(value) if isinstance(value, float) else value)
                          for key, value in startup_row.items() if key not in ("code", "vtune_v")}},
        "devices":    devices,
        "bank":       bank,
        "varactor":   varactor,
        "corners":    figures,
        "large_signal": {"drive_mhz": config["carrier_mhz"], "amplitudes_v": list(config["large"]["amplitudes_v"]),
                         "method": "oscillation where the pairs' drive conductance cancels the tank loss, with the "
                                   "pairs' drive capacitance and the varactor's describing function at that "
                                   "amplitude added to the small-signal capacitance"},
        "sizing":     {"gm_id_tt": {"pair_n": choice["gm_id_n"], "pair_p": choice["gm_id_p"],
                                    "reference": choice["gm_id_t"]},
                       "tail_l_um": choice["l_t"],
                       "pair_budget_ff": _round(budget * 1e15),
                       "fixed_needed_ff": _round(result["fixed_needed_f"] * 1e15),
                       "choices": {"fitting": counts[0], "searched": counts[1]},
                       "passives": passes},
    }


# -----------------------------------------------------------------------------
# Verdict
# -----------------------------------------------------------------------------

def _row(name, corner, value, limit, kind, unit=""):
    if value is None or limit is None:
        passed = False
    elif kind == "min":
        passed = value >= limit
    elif kind == "max":
        passed = value <= limit
    elif kind == "above":
        passed = value > limit
    else:
        passed = limit[0] <= value <= limit[1]
    return {"name": name, "corner": corner, "value": value, "limit": limit, "kind": kind, "unit": unit,
            "pass": bool(passed)}


def _uncovered(bands_mhz, window):
    """Widest stretch of the window that no band reaches, in MHz."""
    low, high = window
    edges = sorted((max(low, a), min(high, b)) for a, b in bands_mhz if b >= low and a <= high)
    widest, reached = 0.0, low
    for a, b in edges:
        widest = max(widest, a - reached)
        reached = max(reached, b)
    return max(widest, high - reached)


def headroom_row(devices, design, config, corner=None):
    """Headroom row of one corner: the tail's Vds over its Vdsat at the
    operating point, which is VDD less Vsg,p, Vgs,n and Vdsat of the tail.
    A corner without an operating point fails the row."""
    corner = corner or devices.corner
    try:
        point = core.operating_point(devices, design, config["iref_ua"] * 1e-6)
    except FouvoError:
        return _row("headroom", corner["name"], None, config["headroom_min_mv"], "min", "mV")
    return _row("headroom", corner["name"], _round(point["headroom_v"] * 1e3), config["headroom_min_mv"], "min", "mV")


def codes_row(name, used, config, label="codes_used"):
    """At least one code and at most max_codes reach the window."""
    return _row(label, name, len(used), [1, config["max_codes"]], "within")


def step_rows(name, step, config):
    """The varactor's 10 % and 90 % points inside the VTUNE range, each with
    step_margin_v to spare."""
    low, high = config["vtune_v"]
    margin = config["varactor"]["step_margin_v"]
    return [_row("varactor_step_low", name, step["v10_v"], _round(low + margin), "min", "V"),
            _row("varactor_step_high", name, step["v90_v"], _round(high - margin), "max", "V")]


def verdict(config, corners, limits, sizes):
    """Rows that the design must meet, and the aims it is measured against."""
    spec_ratio = vco_settings.spec_limit(limits, "startup_margin", "min")
    spec_current = vco_settings.spec_limit(limits, "core_current", "max")
    rows, aims = [], []
    for corner in corners:
        name = corner["name"]
        found = sizes["corners"][name]
        held = name in config["ratio_corners"]
        rows.append(_row("ratio", name, found["ratio"], config["margin"] if held else spec_ratio, "min"))
        rows.append(_row("ratio_benched", name, found["ratio_benched"], spec_ratio, "min"))
        if held:
            rows.append(_row("tail_current", name, found["tail_ua"], found["needed_tail_ua"], "min", "uA"))
        rows.append(_row("core_current", name, _round(found["core_ua"] / 1e3), spec_current, "max", "mA"))
        aims.append(_row("core_current_aim", name, _round(found["core_ua"] / 1e3), config["core_current_aim_ma"],
                         "max", "mA"))
        rows.append(_row("headroom", name, found["headroom_mv"], config["headroom_min_mv"], "min", "mV"))

        # codes, bands and cover, by oscillation, with the spiral's inductance at each end of l_scale
        rows.append(codes_row(name, found["codes_used"], config))
        rows.append(codes_row(name, found["codes_used_small_signal"], config, "codes_used_small_signal"))
        bounds_only = name in config["spec_bounds_only"]
        rows.append(_row("band_overlap", name, found["overlap_share"], 0.0 if bounds_only else config["overlap_min"],
                         "min"))
        rows.append(_row("window_gap", name, found["window_gap_mhz"], 0.0, "max", "MHz"))
        for factor, scaled in found["spiral_error"].items():
            rows.append(_row(f"window_gap_l{factor}", name, scaled["gap_mhz"], 0.0, "max", "MHz"))

        # tuning one way, over the pump's range and over 0 V to VDD
        rows.append(_row("tuning_fall", name, found["tuning_fall_mhz"], 0.0, "above", "MHz"))
        rows.append(_row("oscillation_fall", name, found["oscillation_fall_mhz"], 0.0, "above", "MHz"))
        rows.append(_row("monotonic", name, found["tuning_fall_full_mhz"], 0.0, "above", "MHz"))
        rows.append(_row("oscillation_monotonic", name, found["oscillation_fall_full_mhz"], 0.0, "above", "MHz"))
        rows += step_rows(name, found["varactor_step"], dict(config, varactor=dict(config["varactor"], step_margin_v=0.0))
                          if bounds_only else config)

    tolerance = config["carrier_tolerance_pct"] / 100 * config["carrier_mhz"]
    middle = sizes["corners"]["tt"]["oscillation_mhz"]
    where = [k for k, vtune in enumerate(middle["vtune_v"]) if abs(vtune - config["vtune_middle_v"]) < 1e-6][0]
    rows.append(_row("middle_frequency", "tt", middle["codes"][config["middle_code"]][where],
                     [config["carrier_mhz"] - tolerance, config["carrier_mhz"] + tolerance], "within", "MHz"))
    for row in rows:
        if not row["pass"]:
            row["why"] = _why(row, config, sizes)
    return {"pass": all(row["pass"] for row in rows), "rows": rows, "aims": aims}


# rows that every code used takes part in
CODE_ROWS = ("ratio", "ratio_benched", "tail_current", "codes_used", "codes_used_small_signal", "band_overlap",
             "window_gap", "tuning_fall", "oscillation_fall", "monotonic", "oscillation_monotonic",
             "middle_frequency")


def _why(row, config, sizes):
    """One sentence on a failing row: the comparison, then the causes that
    the sizing knows of."""
    value, limit, unit = row["value"], row["limit"], f" {row['unit']}" if row["unit"] else ""
    if value is None or limit is None:
        reasons = [f"no {'value' if value is None else 'limit'} could be computed"]
    elif row["kind"] == "within":
        reasons = [f"{value:g}{unit} lies outside {limit[0]:g}{unit} to {limit[1]:g}{unit}"]
    else:
        relation = {"min": "under the least", "max": "over the most", "above": "not above"}[row["kind"]]
        reasons = [f"{value:g}{unit} is {relation} {limit:g}{unit}"]

    found = sizes["corners"].get(row["corner"], {})
    low, high = config["window_mhz"]
    if row["name"].split("_l")[0] in CODE_ROWS and not found.get("codes_used"):
        reasons.append(f"no code oscillates within {low:g} MHz to {high:g} MHz at {row['corner']}")
    if row["name"] in ("ratio", "ratio_benched", "tail_current", "core_current") \
            and sizes["ratio"] >= config["max_ratio"]:
        reasons.append(f"the mirror ratio is held at its bound, max_ratio = {config['max_ratio']}")
    return "; ".join(reasons)


def design_of(sizes):
    """The pairs, reference unit and mirror ratio of a sizes record, as the
    operating point takes them."""
    devices = sizes["devices"]
    return {"pair_n": devices["pair_n"], "pair_p": devices["pair_p"], "reference": devices["reference"],
            "ratio": int(sizes["ratio"])}


def write(sizes, verdict, folder):
    """sizes.json then verdict.json, each written whole, and both with the
    identity of the run, so a reader can tell that they belong together."""
    folder = files.folder(folder)
    paths = [folder / "sizes.json", folder / "verdict.json"]
    identity = {key: sizes["run"][key] for key in files.RUN_KEYS}
    files.write_json(paths[0], sizes)
    files.write_json(paths[1], {"run": identity, **verdict})
    return paths
