# -----------------------------------------------------------------------------
# twoport.py   Y11 Leff, Q and SRF of a two-port
# -----------------------------------------------------------------------------

import re
import tempfile
import warnings
from pathlib import Path

import numpy as np

from fouvo import FouvoError, ngspice

Z0 = 50.0

UNITS = {"": 1.0, "hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
_FREQUENCY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([a-zA-Z]*)\s*$")

# A SPICE number: mantissa, exponent, scale factor, then unit letters only.
# ngspice reads the leading number of anything else and drops the rest, so
# 4.3x4e-08 would be taken as 4.3.
_MANTISSA = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SPICE_NUMBER = re.compile(rf"^{_MANTISSA}(?:meg|mil|[fpnumkgt])?[a-z]*$", re.I)
_LEADING = re.compile(rf"^{_MANTISSA}")
_LOOKS_NUMERIC = re.compile(r"^[-+]?\.?\d")

# elements whose fourth token is their value
VALUED = {"r": "resistor", "l": "inductor", "c": "capacitor", "k": "coupling"}

# ngspice 45 has the sp analysis with portnum and z0 on the port sources, and
# wrs2p writes its Touchstone file. wrs2p takes the reference impedance from a
# vector Rbase, which the sp analysis does not make, so the deck sets it.
SP_DECK = """two-port of {cell}
.include "{path}"
V1     p1    0     dc 0  ac 1  portnum 1  z0 {z0}
V2     p2    0     dc 0  ac 1  portnum 2  z0 {z0}
X1     p1 p2 0     {cell}

.control
sp dec {points} {start} {stop}
let Rbase = {z0}
wrs2p {name}.s2p
.endc
.end
"""

Y11_DECK = """Y11 of {cell}, port 2 grounded
.include "{path}"
V1     p1    0     dc 0  ac 1
X1     p1 0 0      {cell}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec {points} {start} {stop}
let y11    = -i(v1) / v(p1)
let y11_re = real(y11)
let y11_im = imag(y11)
wrdata {name}.dat y11_re y11_im
.endc
.end
"""


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def frequency(text):
    """Frequency in Hz from '433MHz', '5 GHz', '1e7' and the like."""
    match = _FREQUENCY.match(str(text))
    if not match or match.group(2).lower() not in UNITS:
        raise FouvoError(f"cannot read frequency {text!r}; give a number with Hz, kHz, MHz or GHz")
    value = float(match.group(1)) * UNITS[match.group(2).lower()]
    if not value > 0:
        raise FouvoError(f"frequency {text!r} is not above zero")
    return value


def _logical_lines(text):
    """(line number, line) of SPICE lines with comments dropped and '+' continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1][1] += " " + line.lstrip()[1:]
        else:
            lines.append([number, line.strip()])
    return [tuple(line) for line in lines]


def check_values(path):
    """Refuse element values that ngspice would read only in part."""
    path = Path(path)
    if not path.is_file():
        raise FouvoError(f"{path}: no such file")
    control = False
    for number, line in _logical_lines(path.read_text(errors="replace")):
        head = line.split()[0].lower()
        if head in (".control", ".endc"):
            control = head == ".control"
        if control or head.startswith("."):
            continue
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        values = [(f"{tokens[0]} {key}", value) for key, _, value in
                  (token.partition("=") for token in tokens[1:] if "=" in token)]
        if head[0] in VALUED and len(tokens) > 3 and "=" not in tokens[3]:
            values.insert(0, (f"{VALUED[head[0]]} {tokens[0]} value", tokens[3]))
        for what, value in values:
            if _LOOKS_NUMERIC.match(value) and not _SPICE_NUMBER.match(value):
                read = _LEADING.match(value)
                raise FouvoError(f"{path}:{number}: {what} {value!r} is not a SPICE number "
                                 f"(ngspice would read {read.group(0) if read else 'nothing'})")


def pins(path, cell):
    """Pins of .subckt cell in a SPICE file; parameters after them are left out."""
    path = Path(path)
    if not path.is_file():
        raise FouvoError(f"{path}: no such file")
    found = []
    for _, line in _logical_lines(path.read_text(errors="replace")):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        if len(tokens) < 2 or tokens[0].lower() != ".subckt":
            continue
        found.append(tokens[1])
        if tokens[1].lower() == cell.lower():
            return [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
    known = ", ".join(found) or "none"
    raise FouvoError(f"{path}: no .subckt {cell} (subcircuits found: {known})")


def read_touchstone(path):
    """Two-port network of a Touchstone file, checked for port count and NaN."""
    import skrf

    path = Path(path)
    if not path.is_file():
        raise FouvoError(f"{path}: no such file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise FouvoError(f"{path}: scikit-rf cannot read it as Touchstone ({type(error).__name__}: {error})") \
            from None
    if network.nports != 2:
        raise FouvoError(f"{path}: is a {network.nports}-port, not a two-port")
    if len(network.f) < 2:
        raise FouvoError(f"{path}: holds {len(network.f)} frequency points, fewer than two")
    if not (np.all(np.isfinite(network.s)) and np.all(np.isfinite(network.f))):
        raise FouvoError(f"{path}: holds NaN or infinite values")
    return network


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------

def simulate(path, cell, start, stop, points, folder):
    """Touchstone file of the sp run and (frequency, Y11) of the direct AC run."""
    path = Path(path).resolve()
    found = pins(path, cell)
    if len(found) != 3:
        raise FouvoError(f"{path}: .subckt {cell} has {len(found)} pins ({' '.join(found) or 'none'}); "
                         f"a two-port needs three, port 1, port 2 and the reference")
    # The sp sweep of ngspice ends at the last whole step below its stop, where
    # ac ends at the stop itself. Both runs get a stop half a step past the
    # first whole step that reaches the asked one.
    steps = np.ceil(np.log10(stop / start) * points - 1e-6)
    run_stop = start * 10 ** ((steps + 0.5) / points)
    sweep = {"cell": cell, "path": path, "points": points, "start": f"{start:.9g}", "stop": f"{run_stop:.9g}",
             "z0": f"{Z0:g}"}

    # S-parameters
    ngspice.run(SP_DECK.format(name="sp", **sweep), folder, "sp")
    touchstone = Path(folder) / "sp.s2p"
    if not touchstone.is_file():
        raise FouvoError(f"ngspice wrote no {touchstone}")

    # Y11 with port 2 grounded
    ngspice.run(Y11_DECK.format(name="y11", **sweep), folder, "y11")
    table = Path(folder) / "y11.dat"
    try:
        rows = np.loadtxt(table, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise FouvoError(f"cannot read ngspice's Y11 table {table}: {error}") from None
    if rows.shape[1] != 3 or len(rows) < 2 or not np.all(np.isfinite(rows)):
        raise FouvoError(f"ngspice's Y11 table {table} is not frequency, Re and Im of Y11 in finite numbers")
    return touchstone, rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def _at(frequencies, impedance, at):
    """Leff in nH and Q at one frequency, Z11 interpolated linearly in frequency."""
    # Touchstone keeps seven digits of each frequency
    if not frequencies[0] * (1 - 1e-6) <= at <= frequencies[-1] * (1 + 1e-6):
        raise FouvoError(f"{at / 1e6:g} MHz lies outside the sweep, "
                         f"{frequencies[0] / 1e6:g} MHz to {frequencies[-1] / 1e6:g} MHz")
    z = np.interp(at, frequencies, impedance.real) + 1j * np.interp(at, frequencies, impedance.imag)
    with np.errstate(divide="ignore", invalid="ignore"):
        return float(z.imag / (2 * np.pi * at) * 1e9), float(z.imag / z.real)


def srf(frequencies, impedance):
    """First frequency where Im(Z11) falls from positive to zero or below, None if none."""
    reactance = impedance.imag
    falling = np.nonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))[0]
    if not falling.size:
        return None
    k = falling[0]
    return float(frequencies[k] + (frequencies[k + 1] - frequencies[k])
                 * reactance[k] / (reactance[k] - reactance[k + 1]))


def figures(frequencies, y11, at):
    """Leff and Q at one frequency, peak Q and SRF of a Y11 sweep."""
    frequencies = np.asarray(frequencies, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        impedance = 1 / np.asarray(y11, dtype=complex)
        q = impedance.imag / impedance.real
    leff, q_at = _at(frequencies, impedance, at)
    ranked = np.where(np.isfinite(q), q, -np.inf)
    peak = int(np.argmax(ranked)) if np.isfinite(ranked).any() else None
    resonance = srf(frequencies, impedance)
    return {
        "leff_nh":    leff,
        "q":          q_at,
        "q_peak":     None if peak is None else float(q[peak]),
        "q_peak_mhz": None if peak is None else float(frequencies[peak] / 1e6),
        "srf_mhz":    None if resonance is None else resonance / 1e6,
    }


def _difference_pct(value, reference):
    if value is None or reference is None or reference == 0 or not np.isfinite(reference):
        return None
    return float((value - reference) / abs(reference) * 100)


def _finite(value):
    if isinstance(value, float) and not np.isfinite(value):
        return None
    return value


def y11(path, cell=None, start=None, stop=None, at=433e6, points=200, folder=None):
    """Leff, Q, peak Q and SRF from scikit-rf's Y11 of a subcircuit or a Touchstone
    file, with Leff and Q of ngspice's direct Y11 beside them for a subcircuit."""
    path = Path(path)
    touchstone_input = re.fullmatch(r"\.s\d+p", path.suffix.lower()) is not None
    if touchstone_input and cell:
        raise FouvoError(f"{path}: a Touchstone file takes no --cell")
    if not touchstone_input and not cell:
        raise FouvoError(f"{path}: a SPICE file needs --cell, the two-port subcircuit")
    if points < 1:
        raise FouvoError(f"points per decade must be at least 1, not {points}")
    if start is not None and stop is not None and not start < stop:
        raise FouvoError(f"the sweep must rise: {start / 1e6:g} MHz to {stop / 1e6:g} MHz")

    if touchstone_input:
        network = read_touchstone(path)
        if start is not None or stop is not None:
            inside = (network.f >= (start or 0)) & (network.f <= (stop or np.inf))
            if inside.sum() < 2:
                raise FouvoError(f"{path}: fewer than two points lie in the asked sweep")
            network = network[inside]
        direct = None
    else:
        start = 10e6 if start is None else start
        stop = 5e9 if stop is None else stop
        if not start <= at <= stop:
            raise FouvoError(f"{at / 1e6:g} MHz lies outside the sweep, {start / 1e6:g} MHz to {stop / 1e6:g} MHz")
        check_values(path)
        with tempfile.TemporaryDirectory(prefix="fouvo_y11_") as scratch:
            touchstone, direct_f, direct_y11 = simulate(path, cell, start, stop, points, folder or scratch)
            network = read_touchstone(touchstone)
        direct = figures(direct_f, direct_y11, at)

    result = {
        "source":            str(path),
        "cell":              cell,
        "from_mhz":          float(network.f[0] / 1e6),
        "to_mhz":            float(network.f[-1] / 1e6),
        "points":            int(len(network.f)),
        "points_per_decade": None if touchstone_input else points,
        "at_mhz":            at / 1e6,
        **figures(network.f, network.y[:, 0, 0], at),
        "ngspice_leff_nh":   None,
        "ngspice_q":         None,
    }
    result["above_srf"] = result["srf_mhz"] is not None and result["at_mhz"] > result["srf_mhz"]
    if direct is not None:
        result["ngspice_leff_nh"], result["ngspice_q"] = direct["leff_nh"], direct["q"]
    result["leff_difference_pct"] = _difference_pct(result["ngspice_leff_nh"], result["leff_nh"])
    result["q_difference_pct"] = _difference_pct(result["ngspice_q"], result["q"])
    return {key: _finite(value) for key, value in result.items()}
