# -----------------------------------------------------------------------------
# startup_check.py   Kick transients of the core at a tail current
# -----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from fouvo import FouvoError, benches, ngspice

KICK_V = 1e-3
CYCLES = 40
SKIP = 2
WINDOW = 5
STEPS = 6

# oscillation runs: cycles run and whole cycles read at their end
OSCILLATION_CYCLES = 50
OSCILLATION_READ = 20

# lines of benches/startup.sp that a run at another tail current replaces
IREF_LINE = "Iref    vdd    iref  10u"

# supplies, reference and controls of a core deck, filled in per run; the
# doubled braces leave {vdd} for the corner's header
SUPPLIES = """* supplies and controls
Vdd     vdd    0     {{vdd}}
Iref    vdd    iref  {iref_ua:.9g}u
Ven     en     0     {{vdd}}
Vtune   vtune  0     {vtune:g}
Vb3     b3     0     {b3:g}
Vb2     b2     0     {b2:g}
Vb1     b1     0     {b1:g}
Vb0     b0     0     {b0:g}
"""

DECK = """start-up check of the VCO core
{header}
{includes}

{supplies}
* core with its tank and loads; the source finds the resonance, then kicks
Xdut    vdd 0 la lb vtune b3 b2 b1 b0 en iref   vco_core
Xtank   la lb 0                                 spiral_pi
Cla     la     0     50f
Clb     lb     0     50f
Ikick   lb     la    dc 0  ac 1  pulse(0 1u 50p 10p 10p 200p 1)

.control
save la lb
ac lin 2001 250meg 750meg
let b = imag(1 / (v(la) - v(lb)))
let f = real(frequency)
let n = floor(mean(b lt 0) * length(b) + 0.5)
if (n eq 0) | (n eq length(b))
  echo "error: no resonance between 250 MHz and 750 MHz"
  quit 1
end
let lo = n - 1
let fr = f[lo] - b[lo] * (f[n] - f[lo]) / (b[n] - b[lo])

* dB/domega is twice the tank capacitance at resonance
let ceff = (b[n] - b[lo]) / (2 * pi * (f[n] - f[lo])) / 2
let peak = {kick:g} * ceff / 210p
alter @ikick[pulse] = [ 0 $&peak 50p 10p 10p 200p 1 ]
let frmhz = fr / 1e6
let ceffpf = ceff * 1e12
echo "fr_mhz = $&frmhz"
echo "ceff_pf = $&ceffpf"
let tstep = 1 / fr / 100
let tstop = {cycles} / fr
tran $&tstep $&tstop
set filetype = binary
write kick.raw v(la) v(lb)
.endc
.end
"""

# -----------------------------------------------------------------------------
# Envelope
# -----------------------------------------------------------------------------


def waveform(time, difference):
    """Time and V(LA) - V(LB) as float vectors, refused when they differ in
    length, hold fewer than three points or values that are not finite, or
    when the time does not rise."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.shape != difference.shape or time.ndim != 1 or time.size < 3:
        raise FouvoError("the transient holds no usable time and voltage vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(difference))):
        raise FouvoError("the transient holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise FouvoError("the transient's time does not rise")
    return time, difference


def cycle_amplitudes(time, difference):
    """Half the peak-to-peak of the differential voltage in each whole cycle,
    a cycle running from one rising zero crossing to the next."""
    time, difference = waveform(time, difference)
    rising = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0] + 1
    return np.array([(difference[a:b].max() - difference[a:b].min()) / 2 for a, b in zip(rising[:-1], rising[1:])])


def growth(amplitudes, cycles=CYCLES, skip=SKIP, window=WINDOW):
    """Mean amplitude of the last window cycles over that of the window cycles
    after the first skip. A run with fewer whole cycles than three quarters of
    cycles cannot be judged and fails."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    least = max(int(0.75 * cycles), skip + 2 * window)
    if amplitudes.size < least:
        raise FouvoError(f"the transient holds {amplitudes.size} whole cycles, fewer than the {least} "
                         f"needed to judge growth")
    first = amplitudes[skip:skip + window].mean()
    if not first > 0:
        raise FouvoError("the kick left no amplitude to compare with")
    return float(amplitudes[-window:].mean() / first)


def cycle_frequency(time, difference, cycles=OSCILLATION_READ):
    """Frequency in Hz over the last whole cycles of V(LA) - V(LB), from its
    rising zero crossings, each placed by linear interpolation."""
    time, difference = waveform(time, difference)
    rising = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0]
    if rising.size < cycles + 1:
        raise FouvoError(f"the transient holds {max(rising.size - 1, 0)} whole cycles, fewer than the {cycles} read")
    a, b = difference[rising], difference[rising + 1]
    crossings = time[rising] + (time[rising + 1] - time[rising]) * -a / (b - a)
    return float(cycles / (crossings[-1] - crossings[-1 - cycles]))


def read_kick(path):
    """Time and V(LA) - V(LB) of the transient plot that a kick run wrote."""
    for plot in ngspice.read_raw(path):
        names = [name.lower() for name in plot["names"]]
        if "time" not in names:
            continue
        columns = {}
        for key, choices in (("time", ("time",)), ("la", ("v(la)", "la")), ("lb", ("v(lb)", "lb"))):
            found = [names.index(choice) for choice in choices if choice in names]
            if not found:
                raise FouvoError(f"{path}: the transient plot has no {choices[0]}")
            columns[key] = np.real(plot["data"][:, found[0]])
        return columns["time"], columns["la"] - columns["lb"]
    raise FouvoError(f"{path} holds no transient plot")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------


def _run_kick(corner, cells, iref_ua, code, vtune, kick_v, cycles, folder, names):
    """One kick transient at a code and VTUNE: the printed figures of names,
    and time and V(LA) - V(LB) of the run."""
    if not 0 <= code < 16:
        raise FouvoError(f"code {code} is not one of 0 to 15")
    levels = {f"b{bit}": corner["vdd"] * ((code >> bit) & 1) for bit in range(4)}
    supplies = SUPPLIES.format(iref_ua=iref_ua, vtune=vtune, **levels)
    text = DECK.format(header=benches.header(corner), includes="\n".join(benches.includes(cells)), supplies=supplies,
                       kick=kick_v, cycles=cycles)
    folder = Path(folder)
    env = ngspice.kit_folder(folder)
    raw = folder / "kick.raw"
    raw.unlink(missing_ok=True)
    output = ngspice.run(text, folder, "kick", env=env)
    return ngspice.figures(output, names), read_kick(raw)


def kick(corner, cells, sizes, tail_ua, code, vtune, folder, cycles=CYCLES, kick_v=KICK_V):
    """Transient from a differential kick of kick_v at one code and VTUNE,
    with IREF set so that the tail carries tail_ua. Returns the growth of the
    envelope over the run and the resonance that set its length."""
    found, (time, difference) = _run_kick(corner, cells, tail_ua / sizes["ratio"], code, vtune, kick_v, cycles,
                                          folder, ["fr_mhz", "ceff_pf"])
    amplitudes = cycle_amplitudes(time, difference)
    return {"tail_ua": tail_ua, "code": code, "vtune": vtune, "fr_mhz": found["fr_mhz"],
            "ceff_pf": found["ceff_pf"], "cycles": int(amplitudes.size),
            "growth": growth(amplitudes, cycles)}


def oscillation(corner, cells, sizes, code, vtune, kick_v, folder, cycles=OSCILLATION_CYCLES):
    """Transient of the core at its own tail current, kicked to kick_v near
    its steady amplitude, at one code and VTUNE. Returns the frequency over
    the last whole cycles and the resonance that set the run's length."""
    found, (time, difference) = _run_kick(corner, cells, sizes["iref_ua"], code, vtune, kick_v, cycles, folder,
                                          ["fr_mhz"])
    read = min(OSCILLATION_READ, cycles // 2)
    swing = difference[time >= time[-1] - read / found["fr_mhz"] / 1e6]
    return {"code": code, "vtune": vtune, "fr_mhz": found["fr_mhz"],
            "fosc_mhz": cycle_frequency(time, difference, read) / 1e6,
            "swing_mvpp": float((swing.max() - swing.min()) * 1e3)}


def worst_point(figures):
    """Code and VTUNE of the lowest ratio among the codes used, from startup_figures()."""
    if not figures["codes_used"]:
        raise FouvoError("the startup bench found no code that reaches 424 MHz to 442 MHz")
    points = [(ratio, code, vtune) for code, ends in figures["ratios"].items()
              for ratio, vtune in zip(ends, (0.3, 0.9))]
    ratio, code, vtune = min(points)
    return {"code": code, "vtune": vtune, "ratio": ratio}


def startup_at(corner, cells, sizes, tail_ua, folder):
    """benches/startup.sp with IREF scaled so that the tail carries tail_ua."""
    iref = f"Iref    vdd    iref  {tail_ua / sizes['ratio']:.9g}u"
    output = benches.run(benches.BENCHES / "startup.sp", corner, cells, folder, replace=[(IREF_LINE, iref)])
    return benches.startup_figures(output)


def threshold(run, low, high, steps=STEPS):
    """Tail current at which the envelope turns from decay to growth, by
    bisection in a fixed number of steps. run(tail_ua) returns a growth;
    low must decay and high must grow."""
    below, above = run(low), run(high)
    if not below < 1:
        raise FouvoError(f"the kick grows at {low:g} uA (growth {below:.3g}), so the bisection has no lower bound")
    if not above > 1:
        raise FouvoError(f"the kick does not grow at {high:g} uA (growth {above:.3g}), so the bisection has no "
                         f"upper bound")
    for _ in range(steps):
        middle = (low + high) / 2
        if run(middle) > 1:
            high = middle
        else:
            low = middle
    return (low + high) / 2
