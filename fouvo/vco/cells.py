# -----------------------------------------------------------------------------
# cells.py   Bank, varactor and core subcircuits and their AC runs
# -----------------------------------------------------------------------------

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fouvo import FouvoError, ngspice

SIDES = (("A", "LA"), ("B", "LB"))
BITS = ("B3", "B2", "B1", "B0")


def _um(value):
    return f"{value:.6g}u"


def _mos(name, drain, gate, source, bulk, device):
    return (f"{name:<8} {drain} {gate} {source} {bulk}  {device['model']} "
            f"w={_um(device['w_um'])} l={_um(device['l_um'])} ng={int(device['ng'])}")


def _scaled(device, factor):
    return {**device, "w_um": device["w_um"] * factor, "ng": int(device["ng"]) * factor}


# -----------------------------------------------------------------------------
# Subcircuits of the contract topology
# -----------------------------------------------------------------------------

def bank_subcircuit(bank):
    """vco_bank: bit k holds 2^k unit capacitors a side and a switch 2^k units
    wide, with a weak pull-up that sets the node when the bit is low."""
    unit, bits = bank["unit"], int(bank["bits"])
    if bits != len(BITS):
        raise FouvoError(f"the bank has {bits} bits, but vco_bank has the ports {', '.join(BITS)}")
    lines = [".subckt vco_bank LA LB B3 B2 B1 B0 VDD VSS"]
    for k in range(bits):
        lines.append(f"* bit {k}")
        for side, port in SIDES:
            node = f"N{k}{side}"
            for copy in range(2 ** k):
                lines.append(f"XC{k}{side}{copy:<3} {port} {node} cap_cmim w={_um(unit['w_um'])} l={_um(unit['l_um'])}")
            lines.append(_mos(f"XS{k}{side}", node, f"B{k}", "VSS", "VSS", _scaled(bank["switch_unit"], 2 ** k)))
            lines.append(_mos(f"XU{k}{side}", node, f"B{k}", "VDD", "VDD", bank["pullup"]))
    fixed = bank["fixed"]
    if int(fixed["count"]):
        lines.append("* fixed part")
    for i in range(int(fixed["count"])):
        lines.append(f"XF{i:<6} LA LB cap_cmim w={_um(fixed['w_um'])} l={_um(fixed['l_um'])}")
    lines.append(".ends vco_bank")
    return "\n".join(lines) + "\n"


def _rppd(name, plus, minus, bias, bulk="VSS"):
    return f"{name:<8} {plus} {minus} {bulk} rppd w={_um(bias['w_um'])} l={_um(bias['l_um'])} b={int(bias['b'])}"


def divider_of(varactor):
    """Upper and lower unit counts of the gate bias divider, (0, 0) without one."""
    divider = varactor.get("divider") or {}
    return int(divider.get("upper", 0)), int(divider.get("lower", 0))


def divider_nodes(upper, lower):
    """Nodes of the divider's string from VDD through VB to VSS."""
    return ["VDD"] + [f"DU{k}" for k in range(1, upper)] + ["VB"] + [f"DL{k}" for k in range(1, lower)] + ["VSS"]


def varactor_subcircuit(varactor):
    """vco_varactor: a PMOS a side with drain and source at VTUNE and its
    n-well at VDD, its gate coupled to the tank and held through rppd at VB,
    which a divider of rppd units sets from VDD, or at VSS without one."""
    device, coupling, bias = varactor["device"], varactor["coupling"], varactor["bias"]
    upper, lower = divider_of(varactor)
    held = "VB" if upper and lower else "VSS"
    lines = [".subckt vco_varactor LA LB VTUNE VDD VSS"]
    for side, port in SIDES:
        gate = f"G{side}"
        lines += [f"XCC{side}     {port} {gate} cap_cmim w={_um(coupling['w_um'])} l={_um(coupling['l_um'])}",
                  _mos(f"XV{side}", "VTUNE", gate, "VTUNE", "VDD", device),
                  _rppd(f"XRB{side}", gate, held, bias)]
    if upper and lower:
        unit = varactor["divider"]
        nodes = divider_nodes(upper, lower)
        lines.append(f"* gate bias, {lower} of {upper + lower} units from VSS")
        lines += [_rppd(f"XRD{k}", nodes[k], nodes[k + 1], unit) for k in range(upper + lower)]
        held = varactor.get("decoupling") or {"count": 0}
        lines += [f"XCB{k:<6} VB VSS cap_cmim w={_um(held['w_um'])} l={_um(held['l_um'])}"
                  for k in range(int(held["count"]))]
    lines.append(".ends vco_varactor")
    return "\n".join(lines) + "\n"


def _active_lines(devices):
    return ["* pairs",
            _mos("XN1", "LA", "LB", "TAIL", "VSS", devices["pair_n"]),
            _mos("XN2", "LB", "LA", "TAIL", "VSS", devices["pair_n"]),
            _mos("XP1", "LA", "LB", "VDD", "VDD", devices["pair_p"]),
            _mos("XP2", "LB", "LA", "VDD", "VDD", devices["pair_p"]),
            "* tail and reference",
            _mos("XT", "TAIL", "REF", "VSS", "VSS", devices["tail"]),
            _mos("XR", "REF", "REF", "VSS", "VSS", devices["reference"]),
            _mos("XE", "IREF", "EN", "REF", "VSS", devices["enable"]),
            _mos("XD", "REF", "ENB", "VSS", "VSS", devices["enable_pulldown"]),
            _mos("XIP", "ENB", "EN", "VDD", "VDD", devices["inverter_p"]),
            _mos("XIN", "ENB", "EN", "VSS", "VSS", devices["inverter_n"])]


def core_subcircuit(sizes):
    """vco_core with its bank and varactor, for the tool's own operating-point
    check. The netlist that sign-off reads comes from templates/."""
    lines = [".subckt vco_core VDD VSS LA LB VTUNE B3 B2 B1 B0 EN IREF",
             *_active_lines(sizes["devices"]),
             "* bank and varactor",
             "XBANK    LA LB B3 B2 B1 B0 VDD VSS  vco_bank",
             "XVAR     LA LB VTUNE VDD VSS  vco_varactor",
             ".ends vco_core"]
    return "\n".join(lines) + "\n" + bank_subcircuit(sizes["bank"]) + varactor_subcircuit(sizes["varactor"])


def active_subcircuit(devices):
    """vco_active: the core without its bank and varactor, for the drive runs
    of the large-signal figures."""
    lines = [".subckt vco_active VDD VSS LA LB EN IREF", *_active_lines(devices), ".ends vco_active"]
    return "\n".join(lines) + "\n"


def corner_libraries(corner):
    return "\n".join([f".lib cornerMOSlv.lib mos_{corner['process']}",
                      f".lib cornerCAP.lib cap_{corner['cap']}",
                      f".lib cornerRES.lib res_{corner['res']}",
                      f".temp {corner['temp']:g}"])


# -----------------------------------------------------------------------------
# Characterisation
# -----------------------------------------------------------------------------

# cap_cmim sizes whose two admittances give the area and edge capacitance
REFERENCE_CAPS = ((10.0, 10.0), (20.0, 40.0))


def deck(bank, varactor, corner, codes, vtunes, band):
    """AC run of one bank a code and one varactor a VTUNE point, each driven
    balanced at LA-LB, with two reference cap_cmim and the varactor's bias
    resistor alone."""
    bits = int(bank["bits"])
    lines = [f"bank and varactor of the VCO at {corner['name']}", corner_libraries(corner), "",
             bank_subcircuit(bank), varactor_subcircuit(varactor),
             "* supply", f"Vdd  vdd  0  dc {corner['vdd']:g}", ""]
    for k, code in enumerate(codes):
        levels = " ".join("vdd" if code >> bit & 1 else "0" for bit in reversed(range(bits)))
        lines += [f"* bank at code {code}",
                  f"Vba{k}  ba{k}  0  dc 0.6  ac 0.5",
                  f"Vbb{k}  bb{k}  0  dc 0.6  ac 0.5 180",
                  f"Xbank{k}  ba{k} bb{k} {levels} vdd 0  vco_bank"]
    for k, vtune in enumerate(vtunes):
        lines += [f"* varactor at VTUNE {vtune:g} V",
                  f"Vva{k}  va{k}  0  dc 0.6  ac 0.5",
                  f"Vvb{k}  vb{k}  0  dc 0.6  ac 0.5 180",
                  f"Vvt{k}  vt{k}  0  dc {vtune:g}",
                  f"Xvar{k}  va{k} vb{k} vt{k} vdd 0  vco_varactor"]
    lines += ["* reference capacitors"]
    for k, (width, length) in enumerate(REFERENCE_CAPS):
        lines += [f"Vcr{k}  cr{k}  0  dc 0  ac 1", f"Xcr{k}  cr{k} 0  cap_cmim w={_um(width)} l={_um(length)}"]
    bias = varactor["bias"]
    unit = varactor.get("divider") or bias
    lines += ["* bias resistor and divider unit alone",
              "Vres  rb  0  dc 1", _rppd("Xres", "rb", "0", bias, "0"),
              "Vdiv  rd  0  dc 1", _rppd("Xdiv", "rd", "0", unit, "0"), ""]
    saved = ([f"i(vba{k})" for k in range(len(codes))] + [f"i(vbb{k})" for k in range(len(codes))]
             + [f"i(vva{k})" for k in range(len(vtunes))] + [f"i(vvb{k})" for k in range(len(vtunes))]
             + [f"i(vcr{k})" for k in range(len(REFERENCE_CAPS))])
    low, high, points = band
    lines += [".save " + " ".join(saved + ["i(vres)", "i(vdiv)"]), "",
              ".control", "set filetype=binary",
              "op", "write cells.raw", "set appendwrite",
              f"ac lin {int(points)} {low:.9g} {high:.9g}", "write cells.raw",
              ".endc", ".end", ""]
    return "\n".join(lines)


def _column(plot, name, path):
    names = [found.lower() for found in plot["names"]]
    if name not in names:
        raise FouvoError(f"{path}: ngspice wrote no {name}")
    return plot["data"][:, names.index(name)]


def characterise(bank, varactor, corner, codes, vtunes, band, folder, kit="ihp-sg13g2"):
    """Differential admittance of the bank at each code and of the varactor at
    each VTUNE point over the band, the cap_cmim area and edge capacitance and
    series resistance, and the bias resistor's value, at one corner."""
    folder = Path(folder)
    env = ngspice.kit_folder(folder, kit)
    raw = folder / "cells.raw"
    raw.unlink(missing_ok=True)
    ngspice.run(deck(bank, varactor, corner, codes, vtunes, band), folder, "cells", env=env)
    plots = ngspice.read_raw(raw)
    if len(plots) != 2 or not plots[1]["name"].startswith("AC"):
        raise FouvoError(f"{raw}: holds {len(plots)} plots, not an operating point and an AC sweep")
    op, ac = plots
    frequency = _column(ac, "frequency", raw).real
    if len(frequency) != int(band[2]):
        raise FouvoError(f"{raw}: the AC sweep holds {len(frequency)} points, not {int(band[2])}")
    omega = 2 * math.pi * frequency

    # Y_diff = (I_LA - I_LB) / 2 for 1 V across LA-LB; i(v) flows into the source
    def differential(a, b):
        return (_column(ac, b, raw) - _column(ac, a, raw)) / 2

    bank_y = np.array([differential(f"i(vba{k})", f"i(vbb{k})") for k in range(len(codes))])
    varactor_y = np.array([differential(f"i(vva{k})", f"i(vvb{k})") for k in range(len(vtunes))])
    caps = [-_column(ac, f"i(vcr{k})", raw) for k in range(len(REFERENCE_CAPS))]

    # C = area x w l + edge x 2 (w + l), from the two reference sizes
    at = int(np.argmin(np.abs(frequency - np.median(frequency))))
    impedance = [1 / y[at] for y in caps]
    capacitance = [-1 / (omega[at] * z.imag) for z in impedance]
    (w1, l1), (w2, l2) = REFERENCE_CAPS
    matrix = np.array([[w1 * l1, 2 * (w1 + l1)], [w2 * l2, 2 * (w2 + l2)]])
    area, edge = np.linalg.solve(matrix, np.array(capacitance))
    series = float(np.mean([z.real for z in impedance]))

    resistance = 1 / abs(float(_column(op, "i(vres)", raw).real[0]))
    divider = 1 / abs(float(_column(op, "i(vdiv)", raw).real[0]))
    bad = [name for name, values in (("bank", bank_y), ("varactor", varactor_y)) if not np.all(np.isfinite(values))]
    if bad or not (area > 0 and resistance > 0 and divider > 0):
        raise FouvoError(f"{raw}: the {' and '.join(bad) or 'reference'} admittances are not physical")
    raw.unlink()
    return {
        "corner":        corner["name"],
        "frequency_hz":  frequency,
        "codes":         list(codes),
        "vtunes":        list(vtunes),
        "bank_y":        bank_y,
        "varactor_y":    varactor_y,
        "cmim_area":     float(area),
        "cmim_edge":     float(edge),
        "cmim_series":   series,
        "bias_ohm":      float(resistance),
        "divider_ohm":   float(divider),
    }


def characterise_all(bank, varactor, corners, codes, vtunes, band, folder, workers=2, kit="ihp-sg13g2"):
    """characterise() at each corner, one ngspice run a worker; vtunes holds
    the VTUNE points of each corner by name."""
    folder = Path(folder)

    def one(corner):
        return characterise(bank, varactor, corner, codes, vtunes[corner["name"]], band, folder / corner["name"], kit)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        found = list(pool.map(one, corners))
    return {corner["name"]: result for corner, result in zip(corners, found)}


# -----------------------------------------------------------------------------
# Admittance against frequency
# -----------------------------------------------------------------------------

class Admittance:
    """Differential admittance of one state, as C = Im(Y) / omega and
    G / f^2, each linear in frequency between the characterised points."""

    def __init__(self, frequency, y, label):
        self.frequency = np.asarray(frequency, dtype=float)
        omega = 2 * math.pi * self.frequency
        self.capacitance = np.asarray(y).imag / omega
        self.loss = np.asarray(y).real / self.frequency ** 2
        self.label = label

    def _inside(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        low, high = self.frequency[0], self.frequency[-1]
        if np.any(frequency < low * (1 - 1e-9)) or np.any(frequency > high * (1 + 1e-9)):
            outside = frequency[(frequency < low) | (frequency > high)]
            raise FouvoError(f"{self.label}: {np.ravel(outside)[0] / 1e6:.1f} MHz lies outside the characterised "
                             f"{low / 1e6:g} MHz to {high / 1e6:g} MHz")
        return frequency

    def c(self, frequency):
        return np.interp(self._inside(frequency), self.frequency, self.capacitance)

    def g(self, frequency):
        frequency = self._inside(frequency)
        return np.interp(frequency, self.frequency, self.loss) * frequency ** 2
