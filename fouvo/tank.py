# -----------------------------------------------------------------------------
# tank.py   Pi model, sign-off view and plot of the chosen spiral
# -----------------------------------------------------------------------------

import numpy as np
from scipy.optimize import brentq

from fouvo import FouvoError, files
from fouvo.spiral import model

FIELDS = ("shape", "d_um", "w_um", "s_um", "n")

# nodes of spiral_pi, VSS as ground
LA, MID, LB = 0, 1, 2


# -----------------------------------------------------------------------------
# Element values
# -----------------------------------------------------------------------------

def elements(spiral, stack):
    """Element values of both views, from the lumped model alone."""
    missing = [key for key in FIELDS if key not in spiral]
    if missing:
        raise FouvoError(f"the chosen spiral has no {', '.join(missing)}")
    figures = model.scalar(model.evaluate(spiral["shape"], spiral["d_um"], spiral["w_um"], spiral["n"], stack,
                                          s=spiral["s_um"], srf_temperature=spiral.get("srf_temperature_c")))
    broken = model.broken(spiral["shape"], spiral["d_um"], spiral["w_um"], spiral["n"], stack, s=spiral["s_um"])
    if broken:
        raise FouvoError(f"the chosen spiral breaks {', '.join(broken)}")
    values = {
        "l_h":       figures["l_nh"] * 1e-9,
        "rs_ohm":    figures["rs_ohm"],
        "cox_f":     figures["cox_ff"] * 1e-15,
        "cacross_f": figures["cacross_ff"] * 1e-15,
        "tc1":       stack["wiring_tc1"],
        "tnom_c":    model.TNOM,
    }
    return figures, values


# -----------------------------------------------------------------------------
# Views
# -----------------------------------------------------------------------------

def _number(value):
    return f"{value:.6g}"


def pi_model(values, source):
    """Two sections of half L and half Rs, Cox split a quarter, a half and a
    quarter, and twice the across capacitance over each section so that the
    two in series give it once."""
    half_l, half_r = _number(values["l_h"] / 2), _number(values["rs_ohm"] / 2)
    section_c, tc1 = _number(2 * values["cacross_f"]), _number(values["tc1"])
    quarter, half = _number(values["cox_f"] / 4), _number(values["cox_f"] / 2)
    return f"""* spiral_pi: two-section pi model of the chosen spiral
* Written by fouvo tank from {source}; do not edit.
.subckt spiral_pi LA LB VSS
L1  LA   n1   {half_l}
R1  n1   MID  {half_r} tc1={tc1}
L2  MID  n2   {half_l}
R2  n2   LB   {half_r} tc1={tc1}
C1  LA   MID  {section_c}
C2  MID  LB   {section_c}
C3  LA   VSS  {quarter}
C4  MID  VSS  {half}
C5  LB   VSS  {quarter}
.ends spiral_pi
"""


def inductor2_view(values, source):
    """Series branch and across capacitance; the plate capacitance comes with the
    own extraction, because Magic counts the spiral's metal as wiring."""
    return f"""* inductor2: sign-off view of the chosen spiral
* Written by fouvo tank from {source}; do not edit.
.subckt inductor2 LA LB SUB w=1u s=1u d=1u nr_r=1
L1  LA   n1   {_number(values["l_h"])}
R1  n1   LB   {_number(values["rs_ohm"])} tc1={_number(values["tc1"])}
C1  LA   LB   {_number(values["cacross_f"])}
.ends inductor2
"""


# -----------------------------------------------------------------------------
# Effective figures
# -----------------------------------------------------------------------------

def pi_admittance(values, frequency, temperature=27.0):
    """Two-port Y of spiral_pi, ports LA and LB against VSS, one 2 x 2 matrix a frequency."""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    warm = 1 + values["tc1"] * (temperature - values["tnom_c"])
    section = 1 / (values["rs_ohm"] * warm / 2 + 1j * omega * values["l_h"] / 2)
    across = 1j * omega * 2 * values["cacross_f"]
    plate = 1j * omega * values["cox_f"]
    branches = [(LA, MID, section + across), (MID, LB, section + across),
                (LA, None, plate / 4), (MID, None, plate / 2), (LB, None, plate / 4)]

    # nodal matrix
    nodal = np.zeros(omega.shape + (3, 3), dtype=complex)
    for one, other, admittance in branches:
        nodal[:, one, one] += admittance
        if other is not None:
            nodal[:, other, other] += admittance
            nodal[:, one, other] -= admittance
            nodal[:, other, one] -= admittance

    # MID eliminated
    ports = [LA, LB]
    return (nodal[:, ports][:, :, ports]
            - nodal[:, ports, MID][:, :, None] * nodal[:, MID, ports][:, None, :] / nodal[:, MID, MID][:, None, None])


def _single_impedance(values, frequency, temperature):
    return 1 / pi_admittance(values, frequency, temperature)[:, 0, 0]


def _differential_impedance(values, frequency, temperature):
    y = pi_admittance(values, frequency, temperature)
    return 4 / (y[:, 0, 0] - y[:, 0, 1] - y[:, 1, 0] + y[:, 1, 1])


def _falling_zero(impedance, values, temperature, low=1e6, high=1e12):
    """First frequency where Im(Z) falls through zero, None if it does not below high."""
    grid = np.geomspace(low, high, 4001)
    reactance = impedance(values, grid, temperature).imag
    falling = np.nonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))[0]
    if not falling.size:
        return None
    k = falling[0]
    return brentq(lambda f: impedance(values, f, temperature).imag[0], grid[k], grid[k + 1], xtol=1e-3, rtol=1e-12)


def effective(values, frequency=433e6, temperature=27.0):
    """Leff, Q and SRF that a two-port sees of spiral_pi, single-ended with LB
    grounded and driven balanced as in benches/tank.sp."""
    omega = 2 * np.pi * frequency
    single = _single_impedance(values, frequency, temperature)[0]
    differential = _differential_impedance(values, frequency, temperature)[0]
    srf_single = _falling_zero(_single_impedance, values, temperature)
    srf_differential = _falling_zero(_differential_impedance, values, temperature)
    return {
        "frequency_mhz": frequency / 1e6,
        "temperature_c": temperature,
        "leff_nh":       float(single.imag / omega * 1e9),
        "q":             float(single.imag / single.real),
        "srf_y11_mhz":   None if srf_single is None else float(srf_single / 1e6),
        "l_diff_nh":     float(differential.imag / omega * 1e9),
        "rp_diff_ohm":   float(1 / (1 / differential).real),
        "q_diff":        float(differential.imag / differential.real),
        "srf_diff_mhz":  None if srf_differential is None else float(srf_differential / 1e6),
    }


def curves(values, frequency, temperature=27.0):
    """L in nH and Q of spiral_pi against frequency, with the keys of effective()."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2 * np.pi * frequency
    single = _single_impedance(values, frequency, temperature)
    differential = _differential_impedance(values, frequency, temperature)
    return {
        "leff_nh":   single.imag / omega * 1e9,
        "q":         single.imag / single.real,
        "l_diff_nh": differential.imag / omega * 1e9,
        "q_diff":    differential.imag / differential.real,
    }


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

def pyplot():
    """matplotlib's pyplot on the file backend, or an error naming the extra."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise FouvoError("matplotlib is not installed, and tank.png needs it; "
                         "install the plot extra (pip install -e '.[plot]')") from None
    return plt


def figure(tank):
    """L and Q of spiral_pi against frequency, balanced and with LB grounded,
    with the carrier, both SRFs of spiral_pi, the design SRF at its
    temperature and the balanced L and Rp at the carrier marked."""
    plt = pyplot()
    try:
        values, effective = tank["elements"], tank["effective"]
        carrier, temperature = effective["frequency_mhz"], effective["temperature_c"]
        marks = [(effective["srf_diff_mhz"], "balanced"), (effective["srf_y11_mhz"], "LB grounded")]
        design = (tank["srf_mhz"], tank["srf_temperature_c"])
        at_carrier = (effective["l_diff_nh"], effective["rp_diff_ohm"])
        title = (f"spiral_pi of the {tank['shape']}, d {tank['d_um']:g} um, w {tank['w_um']:g} um, "
                 f"{tank['n']:g} turns, at {temperature:g} C")
    except (KeyError, TypeError) as error:
        raise FouvoError(f"tank.json has no {error}") from None
    missing = [key for key in ("l_h", "rs_ohm", "cox_f", "cacross_f", "tc1", "tnom_c") if key not in values]
    if missing:
        raise FouvoError(f"tank.json has no elements {', '.join(missing)}")

    # sweep to past the higher SRF, through the carrier
    highest = max([carrier * 2, design[0]] + [srf for srf, _ in marks if srf is not None])
    frequency_mhz = np.union1d(np.linspace(10.0, 1.4 * highest, 1400), [carrier])
    found = curves(values, frequency_mhz * 1e6, temperature)

    drawing, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7.0, 6.0), constrained_layout=True)
    for axis, (balanced, grounded, label) in ((upper, ("l_diff_nh", "leff_nh", "L (nH)")),
                                              (lower, ("q_diff", "q", "Q"))):
        axis.plot(frequency_mhz, found[balanced], color="tab:blue", label="balanced, LA against LB")
        axis.plot(frequency_mhz, found[grounded], color="tab:red", label="LB grounded, driven at LA")
        axis.axhline(0.0, color="0.6", linewidth=0.8)
        axis.axvline(carrier, color="black", linestyle=":", label=f"{carrier:g} MHz")
        for (srf, name), color in zip(marks, ("tab:blue", "tab:red")):
            if srf is not None:
                axis.axvline(srf, color=color, linestyle="--", label=f"SRF {name}, {srf:.1f} MHz")
        axis.axvline(design[0], color="tab:green", linestyle="-.",
                     label=f"design SRF at {design[1]:g} C, plate C at the ports, {design[0]:.1f} MHz")
        axis.set_ylabel(label)
        axis.grid(True, color="0.9")

    # L runs off to large values around the SRFs, and Q far below zero above them
    span = 3 * max(abs(effective["leff_nh"]), abs(effective["l_diff_nh"]))
    upper.set_ylim(-span, span)
    peak = max(float(np.max(found["q_diff"])), float(np.max(found["q"])), 1.0)
    lower.set_ylim(-1.5 * peak, 1.5 * peak)
    upper.legend(fontsize=8, loc="lower left")
    upper.annotate(f"balanced at {carrier:g} MHz: L {at_carrier[0]:.2f} nH, Rp {at_carrier[1]:.0f} ohm",
                   xy=(carrier, at_carrier[0]), xytext=(8, 8), textcoords="offset points", fontsize=8)
    upper.plot([carrier], [at_carrier[0]], marker="o", color="tab:blue")
    lower.set_xlabel("frequency (MHz)")
    upper.set_title(title, fontsize=10)
    return drawing


def plot(tank, path):
    """tank.png from the figures of tank.json, written beside it and renamed into place."""
    plt = pyplot()
    drawing = figure(tank)
    try:
        with files.replacing(path, "tank plot") as temporary:
            drawing.savefig(temporary, dpi=100, format="png")
    finally:
        plt.close(drawing)
    return path


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def write(best, stack, folder):
    """spiral_pi.spice, inductor2.spice and tank.json of the best spiral."""
    spiral = best.get("best", best)
    figures, values = elements(spiral, stack)
    folder = files.folder(folder)
    source = "the search's best.json"
    paths = [folder / "spiral_pi.spice", folder / "inductor2.spice", folder / "tank.json"]
    texts = [pi_model(values, source), inductor2_view(values, source),
             files.json_text({**figures, "elements": values, "effective": effective(values)}, paths[2])]

    # tank.json, the make target, goes last
    for path, text in zip(paths, texts):
        files.write_text(path, text)
    return paths


# -----------------------------------------------------------------------------
# Balanced admittance and resonance
# -----------------------------------------------------------------------------

def differential_admittance(values, frequency, temperature=27.0):
    """Admittance of spiral_pi between LA and LB driven balanced, one value a
    frequency. With LA at +V/2, LB at -V/2 and the differential current taken
    as (I_LA - I_LB) / 2, Y_diff = (Y11 - Y12 - Y21 + Y22) / 4. A capacitor C
    across LA-LB adds j omega C to it, and C from each of LA and LB to VSS adds
    j omega C / 2. This is the reciprocal of the impedance that effective()
    reports as l_diff_nh and rp_diff_ohm."""
    y = pi_admittance(values, frequency, temperature)
    return (y[:, 0, 0] - y[:, 0, 1] - y[:, 1, 0] + y[:, 1, 1]) / 4


def _core_capacitance(core, frequency):
    found = np.asarray(core(frequency) if callable(core) else core, dtype=float)
    bad = ~np.isfinite(found) | (found < 0)
    if np.any(bad):
        where = np.broadcast_to(np.asarray(frequency, dtype=float), found.shape)[bad].flat[0] if found.ndim else None
        at = "" if where is None else f" at {where / 1e6:g} MHz"
        raise FouvoError(f"the core's differential capacitance {found[bad].flat[0]:g} F{at} is not a finite "
                         f"value of zero or more")
    return found


def capacitance_for(values, frequency, temperature=27.0):
    """Differential capacitance across LA-LB that resonates spiral_pi at frequency."""
    omega = 2 * np.pi * frequency
    capacitance = -differential_admittance(values, frequency, temperature)[0].imag / omega
    if not capacitance > 0:
        raise FouvoError(f"spiral_pi is not inductive at {frequency / 1e6:g} MHz and {temperature:g} C, "
                         f"so no capacitance across it resonates there")
    return float(capacitance)


def resonance(values, temperature, core, low=1e6, high=1e11, points=4001):
    """Resonance of spiral_pi with the core's differential capacitance across
    LA-LB, a value in F or a callable C(f). The spiral's own capacitance is in
    its admittance already. Returns the frequency where Im(Y_diff) + omega C
    rises through zero, and the spiral's loss conductance Re(Y_diff) there.
    The first rise is sought on points frequencies from low to high."""
    def susceptance(frequency):
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        total = differential_admittance(values, frequency, temperature).imag
        return total + 2 * np.pi * frequency * _core_capacitance(core, frequency)

    grid = np.geomspace(low, high, points)
    found = susceptance(grid)
    rising = np.nonzero((found[:-1] < 0) & (found[1:] >= 0))[0]
    if not rising.size:
        raise FouvoError(f"spiral_pi with the core's capacitance does not resonate between {low / 1e6:g} MHz "
                         f"and {high / 1e6:g} MHz at {temperature:g} C")
    k = rising[0]
    frequency = brentq(lambda f: susceptance(f)[0], grid[k], grid[k + 1], xtol=1e-6, rtol=1e-13)
    conductance = float(differential_admittance(values, frequency, temperature)[0].real)
    return {
        "frequency_mhz": float(frequency / 1e6),
        "temperature_c": float(temperature),
        "c_core_ff":     float(np.ravel(_core_capacitance(core, np.array([frequency])))[0] * 1e15),
        "g_loss_s":      conductance,
        "rp_ohm":        1 / conductance,
    }
