# -----------------------------------------------------------------------------
# core.py   Operating point and small-signal figures of the core
# -----------------------------------------------------------------------------

import numpy as np
from scipy.optimize import brentq

from fouvo import FouvoError

# Small-signal quantities per um that the pairs need from the tables
PAIR = ("id", "gm", "gds", "cgg", "cdd", "cgd", "cdg", "vth", "vdsat")

# diode curves: |Vgs| = |Vds| on a fine grid across the tables' drain range
STEP_V = 0.0005


class Devices:
    """Device tables of one corner, with cached diode curves for inverting
    Id/W into |Vgs| where Vds = Vgs."""

    def __init__(self, table, corner):
        self.table = table
        self.corner = corner
        low, high = table.axes[1][0], table.axes[1][-1]
        self.grid = np.arange(low, high + STEP_V / 2, STEP_V)
        self._curves = {}
        self._densities = {}

    def lookup(self, device, quantity, l, vds, vgs, vsb=0.0):
        return self.table.lookup(device, quantity, l, vds, vgs, vsb)

    def _curve(self, device, l, vsb):
        key = (device, round(l, 6), round(vsb, 6))
        if key not in self._curves:
            current = self.table.lookup(device, "id", l, self.grid, self.grid, vsb)
            self._curves[key] = np.log(current)
        return self._curves[key]

    def diode_v(self, device, l, density, vsb=0.0):
        """|Vgs| = |Vds| at which the device carries density (A/um)."""
        curve = self._curve(device, l, vsb)
        wanted = np.log(np.asarray(density, dtype=float))
        if np.any(wanted < curve[0]) or np.any(wanted > curve[-1]) or np.any(np.diff(curve) <= 0):
            raise FouvoError(f"{device} at L {l:g} um carries {np.max(density) * 1e6:.4g} uA/um only outside the "
                             f"tables' diode range {self.grid[0]:g} V to {self.grid[-1]:g} V "
                             f"(corner {self.corner['name']})")
        return np.interp(wanted, curve, self.grid)

    def diode_density(self, device, l, gm_id):
        """Id/W (A/um) of the diode-connected device at gm_id on its
        strong-inversion side, source at bulk."""
        key = (device, round(l, 6))
        if key not in self._densities:
            current = np.exp(self._curve(device, l, 0.0))
            ratio = self.lookup(device, "gm_id", l, self.grid, self.grid)
            peak = int(np.argmax(ratio))
            self._densities[key] = (ratio[peak:], current[peak:])
        falling, densities = self._densities[key]
        gm_id = np.atleast_1d(np.asarray(gm_id, dtype=float))
        if np.any(gm_id > falling[0]) or np.any(gm_id < falling[-1]):
            raise FouvoError(f"gm/Id {gm_id.min():g} to {gm_id.max():g} /V lies outside the {falling[-1]:.3g} to "
                             f"{falling[0]:.3g} /V that {device} of L {l:g} um reaches as a diode at "
                             f"{self.corner['name']}")
        return np.exp(np.interp(-gm_id, -falling, np.log(densities)))

    def figures(self, device, l, vds, vgs, vsb=0.0):
        found = {name: float(self.lookup(device, name, l, vds, vgs, vsb)) for name in PAIR}
        found["gm_id"] = found["gm"] / found["id"]
        return found


# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------

def reference(devices, design, iref):
    """Gate voltage of the diode-connected reference unit at IREF."""
    unit = design["reference"]
    return float(devices.diode_v("nmos", unit["l_um"], iref / unit["w_um"]))


def operating_point(devices, design, iref, tail_current=None):
    """DC state of the core with LA = LB: the reference sets the tail gate,
    the PMOS pair sets the common mode from VDD, and the NMOS pair, with its
    source at the tail node and its bulk at VSS, sets the tail node. With
    tail_current given, the tail is an ideal source of that current."""
    corner = devices.corner
    vdd = corner["vdd"]
    n, p, unit = design["pair_n"], design["pair_p"], design["reference"]
    gate = reference(devices, design, iref)
    body_top = devices.table.body["nmos"][-1]
    lowest, highest = devices.table.axes[1][0], devices.table.axes[1][-1]

    def tail(node):
        if tail_current is not None:
            return tail_current
        return design["ratio"] * unit["w_um"] * devices.lookup("nmos", "id", unit["l_um"], node, gate)

    def state(node):
        current = tail(node)
        common = vdd - float(devices.diode_v("pmos", p["l_um"], current / 2 / p["w_um"]))
        return current, common

    def excess(node):
        current, common = state(node)
        drive = common - node
        if drive < lowest:
            return -current
        if drive > highest:
            return current
        return n["w_um"] * devices.lookup("nmos", "id", n["l_um"], drive, drive, node) - current / 2

    top = min(body_top, devices.table.axes[1][-1])
    if excess(lowest) < 0:
        raise FouvoError(f"at {corner['name']} the NMOS pair cannot carry the tail current with the tail node at "
                         f"{lowest:g} V or above, so the tail has no headroom")
    if excess(top) > 0:
        raise FouvoError(f"at {corner['name']} the tail node lies above {top:g} V, outside the NMOS tables' "
                         f"source-bulk range")
    node = brentq(excess, lowest, top, xtol=1e-7)
    current, common = state(node)
    drive = common - node
    found = {
        "reference_v": gate,
        "tail_v":      node,
        "common_v":    common,
        "tail_a":      current,
        "pair_n":      {**devices.figures("nmos", n["l_um"], drive, drive, node), "vgs": drive, "vds": drive,
                        "vsb": node, "w_um": n["w_um"]},
        "pair_p":      {**devices.figures("pmos", p["l_um"], vdd - common, vdd - common), "vgs": vdd - common,
                        "vds": vdd - common, "vsb": 0.0, "w_um": p["w_um"]},
    }
    if tail_current is None:
        width = design["ratio"] * unit["w_um"]
        found["tail"] = {**devices.figures("nmos", unit["l_um"], node, gate), "vgs": gate, "vds": node,
                         "w_um": width}
        found["headroom_v"] = node - found["tail"]["vdsat"]
    return found


def pair_admittance(point):
    """Conductance and capacitance of both pairs across LA-LB, driven balanced
    with the tail node and VDD as AC ground: G = (gds - gm) / 2 for each pair
    and C = (Cgg + Cdd + Cgd + Cdg) / 2, each summed over both pairs."""
    conductance, capacitance = 0.0, 0.0
    for name in ("pair_n", "pair_p"):
        device = point[name]
        width = device["w_um"]
        conductance += width * (device["gds"] - device["gm"]) / 2
        capacitance += width * (device["cgg"] + device["cdd"] + device["cgd"] + device["cdg"]) / 2
    return conductance, capacitance
