# -----------------------------------------------------------------------------
# benches.py   Bench decks run at a corner outside sign-off
# -----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from fouvo import FouvoError, files, ngspice
from fouvo import corners as corner_entries

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "vco.limits.toml"

PROCESSES = corner_entries.PROCESSES
EXTREMES  = corner_entries.EXTREMES
CORNER    = ("name", "process", "vdd", "temp", "res", "cap")

# 'name = number' as the benches print them; names may repeat
_PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
_CODE = re.compile(r"^(fr_v0[39]_mhz|ratio_v0[39])_c(\d+)$")

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------


def corners(limits=LIMITS):
    """Corners of the locked limits, with the MIM and resistor extremes that
    signoff loads with each."""
    found = corner_entries.read(limits, "limits file", needed=(*corner_entries.REQUIRED, "res", "cap"))
    if not found:
        raise FouvoError(f"{limits}: no [[corner]] entries")
    corner_entries.once(found, limits)
    return {entry["name"]: {key: entry[key] for key in CORNER} for entry in found}


def corner(name, limits=LIMITS):
    found = corners(limits)
    if name not in found:
        raise FouvoError(f"no corner {name!r} in {limits}; known: {', '.join(found)}")
    return found[name]


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------


def header(corner):
    """Model sections, temperature and supply of a corner, as signoff sets them.
    The corner is checked again, because a caller may build it by hand."""
    corner = corner_entries.check(corner, "bench header", needed=CORNER)
    return "\n".join([
        f"* run at {corner['name']}, {corner['vdd']:g} V, {corner['temp']:g} C, res {corner['res']}, "
        f"cap {corner['cap']}",
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".lib cornerRES.lib res_{corner['res']}",
        f".lib cornerCAP.lib cap_{corner['cap']}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ])


def includes(cells):
    """.include lines of the cells' netlists, each of which must exist."""
    lines = []
    for cell in cells:
        cell = Path(cell).resolve()
        if not cell.is_file():
            raise FouvoError(f"netlist {cell} is missing")
        lines.append(f'.include "{cell}"')
    return lines


def deck(bench, corner, cells, replace=()):
    """A bench deck with the corner's header and the cells' netlists after its
    title line. replace holds (old, new) pairs of bench lines, each of which
    must match exactly one line."""
    path = Path(bench)
    if not path.is_file():
        raise FouvoError(f"bench {path} is missing")
    title, body = path.read_text().split("\n", 1)
    for old, new in replace:
        pattern = re.compile(rf"^{re.escape(old)}$", re.M)
        if len(pattern.findall(body)) != 1:
            raise FouvoError(f"{path}: the line {old!r} is not there exactly once")
        body = pattern.sub(lambda _: new, body)
    return "\n".join([title, header(corner), *includes(cells), body])


def run(bench, corner, cells, folder, name=None, replace=()):
    """Standard output of one ngspice run of a bench at a corner, one thread."""
    folder = Path(folder)
    env = ngspice.kit_folder(folder)
    # the settings that signoff adds to the kit's
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("set ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
    return ngspice.run(deck(bench, corner, cells, replace), folder, name or Path(bench).stem, env=env)


def lines(output):
    """Every 'name = number' line of a run, as (name, value) pairs in the
    order printed."""
    found = []
    for line in output.splitlines():
        match = _PRINTED.match(line)
        if not match:
            continue
        name, text = match.groups()
        if not _NUMBER.match(text):
            raise FouvoError(f"the bench printed {name} = {text!r}, which is not a number")
        found.append((name, float(text)))
    return found


def printed(output):
    """Every 'name = number' line of a run, as lists of values by name."""
    found = {}
    for name, value in lines(output):
        found.setdefault(name, []).append(value)
    return found


def single(found, name):
    values = found.get(name)
    if not values:
        raise FouvoError(f"the bench printed no {name}")
    if len(values) > 1:
        raise FouvoError(f"the bench printed {name} {len(values)} times")
    return values[0]


# -----------------------------------------------------------------------------
# Start-up bench
# -----------------------------------------------------------------------------


def startup_figures(output):
    """gm_ratio, the codes used with their resonances and ratios at VTUNE
    0.3 V and 0.9 V, and the resonances of every code, from a startup run."""
    found = printed(output)
    codes = {}
    for name, values in found.items():
        match = _CODE.match(name)
        if match:
            if len(values) != 1:
                raise FouvoError(f"the bench printed {name} {len(values)} times")
            codes.setdefault(int(match.group(2)), {})[match.group(1)] = values[0]
    used = [int(value) for value in found.get("code_used", [])]
    count = single(found, "codes_used")
    if count != len(used):
        raise FouvoError(f"the bench printed codes_used = {count:g} but named {len(used)} codes")
    for code in used:
        missing = [key for key in ("ratio_v03", "ratio_v09") if key not in codes.get(code, {})]
        if missing:
            raise FouvoError(f"the bench printed no {missing[0]}_c{code}")
    resonances = {code: (values["fr_v03_mhz"], values["fr_v09_mhz"]) for code, values in codes.items()
                  if "fr_v03_mhz" in values and "fr_v09_mhz" in values}
    if sorted(resonances) != list(range(16)):
        raise FouvoError(f"the bench printed the resonances of {len(resonances)} codes, not 16")
    return {
        "gm_ratio":    single(found, "gm_ratio"),
        "vcm_v":       single(found, "vcm_v"),
        "resonances":  resonances,
        "codes_used":  used,
        "ratios":      {code: (codes[code]["ratio_v03"], codes[code]["ratio_v09"]) for code in used},
    }


def startup(corner_name, cells, folder, limits=LIMITS):
    """Run benches/startup.sp at a corner on the cells given (spiral_pi and
    vco_core netlists) and return startup_figures() of it."""
    output = run(BENCHES / "startup.sp", corner(corner_name, limits), cells, folder)
    return startup_figures(output)


# -----------------------------------------------------------------------------
# Tuning bench
# -----------------------------------------------------------------------------

CENTRE_MHZ = 433.0
BAND_MV = (300, 900)
COVER_TOLERANCE_PCT = 1e-3

_FREQUENCY = re.compile(r"^fosc_mhz_c(\d+)_v(\d+)$")
_FLAG = re.compile(r"^monotonic(_c\d+)?$")


def cover(bands, centre=CENTRE_MHZ):
    """Band around centre reached without a gap, in percent of centre on the
    nearer side, with the lowest and highest frequency of that reach. bands
    holds (low, top) pairs in MHz; bands that overlap or touch join. A centre
    outside every band gives 0 and no reach."""
    if not _finite(centre):
        raise FouvoError(f"the centre of the cover is {centre!r} MHz, not a finite number")
    bands = [(float(low), float(top)) for low, top in bands]
    if not all(math.isfinite(low) and math.isfinite(top) for low, top in bands):
        raise FouvoError(f"a band has an end that is not a finite number: {bands}")
    if any(not (low <= top) for low, top in bands):
        raise FouvoError(f"a band's low end lies above its top: {bands}")
    if not any(low <= centre <= top for low, top in bands):
        return 0.0, None, None
    low = top = centre
    grown = True
    while grown:
        grown = False
        for band_low, band_top in bands:
            if band_low <= top and band_top >= low and (band_low < low or band_top > top):
                low, top = min(low, band_low), max(top, band_top)
                grown = True
    return 100.0 * min(centre - low, top - centre) / centre, low, top


def falls(points):
    """Whether the frequency falls strictly from each VTUNE point to the next;
    points holds (VTUNE, frequency) pairs."""
    ordered = [frequency for _, frequency in sorted(points)]
    return all(later < earlier for earlier, later in zip(ordered, ordered[1:]))


def tuning_figures(output):
    """Frequencies of every code measured at both ends of the band, VTUNE
    0.3 V and 0.9 V, and cover_pct recomputed from them. The bench's own
    cover_pct must agree with the recomputed one. Two points tell nothing of
    monotonic tuning, so a run that still prints monotonic flags is refused."""
    found = printed(output)
    frequencies = {}
    for name, values in found.items():
        if _FLAG.match(name):
            raise FouvoError(f"the bench printed {name}, but two VTUNE points cannot show monotonic tuning")
        match = _FREQUENCY.match(name)
        if not match:
            continue
        if len(values) != 1:
            raise FouvoError(f"the bench printed {name} {len(values)} times")
        frequencies.setdefault(int(match.group(1)), {})[int(match.group(2))] = values[0]

    count = single(found, "codes_used")
    if count != len(frequencies):
        raise FouvoError(f"the bench printed codes_used = {count:g} but the frequencies of {len(frequencies)} codes")
    for code, points in sorted(frequencies.items()):
        if sorted(points) != list(BAND_MV):
            raise FouvoError(f"code {code} was measured at VTUNE {sorted(points)} mV, not at "
                             f"{' and '.join(map(str, BAND_MV))} mV")
        if not all(value > 0 for value in points.values()):
            raise FouvoError(f"code {code} has a frequency that is not positive: {points}")

    bands = {code: (min(points.values()), max(points.values())) for code, points in frequencies.items()}
    percent, low, top = cover(bands.values())
    printed_cover = single(found, "cover_pct")
    if abs(printed_cover - percent) > COVER_TOLERANCE_PCT:
        raise FouvoError(f"the bench printed cover_pct = {printed_cover:g}, but its frequencies give {percent:.6g}")
    return {
        "cover_pct":    percent,
        "reach_mhz":    (low, top),
        "codes":        sorted(frequencies),
        "frequencies":  {code: {volts / 1000: value for volts, value in sorted(points.items())}
                         for code, points in frequencies.items()},
        "bands":        bands,
    }


# -----------------------------------------------------------------------------
# Monte Carlo and enable benches
# -----------------------------------------------------------------------------

ASYMMETRY_TOLERANCE_PCT = 1e-3


def asymmetry(swing_p, swing_n):
    """200 (A_P - A_N) / (A_P + A_N) in percent, of the single-ended swings."""
    if not (_finite(swing_p) and _finite(swing_n) and swing_p > 0 and swing_n > 0):
        raise FouvoError(f"swings of {swing_p!r} and {swing_n!r} leave no asymmetry to take")
    return 200.0 * (swing_p - swing_n) / (swing_p + swing_n)


def montecarlo_figures(output):
    """asym_pct of a montecarlo run, held to the swings printed beside it."""
    found = printed(output)
    swings = [single(found, name) for name in ("swing_la_mvpp", "swing_lb_mvpp")]
    percent = single(found, "asym_pct")
    expected = asymmetry(*swings)
    if abs(percent - expected) > ASYMMETRY_TOLERANCE_PCT:
        raise FouvoError(f"the bench printed asym_pct = {percent:g}, but its swings give {expected:.6g}")
    return {"asym_pct": percent, "swing_la_mvpp": swings[0], "swing_lb_mvpp": swings[1],
            "code": int(single(found, "code_measured"))}


def enable_figures(output):
    """settle_ns of an enable run, with the final amplitude and the code."""
    found = printed(output)
    return {"settle_ns": single(found, "settle_ns"), "code": int(single(found, "code_measured")),
            "amplitude_final_mv": single(found, "amplitude_final_mv")}


# -----------------------------------------------------------------------------
# Noise bench
# -----------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
NOISE_FIGURES = ("code_measured", "fr_mhz", "ceff_pf", "in_device_pa", "in_device_100k_pa", "flicker_alpha",
                 "in_spiral_pa", "noise_step_ps", "cycles_counted", "fosc_mhz", "swing_mvpp", "jitter_fs",
                 "pn_600k_dbc")


def noise_figures(output):
    """The figures of a noise run, one value each."""
    found = printed(output)
    return {name: single(found, name) for name in NOISE_FIGURES}


def leeson_dbc(frequency, offset, q, noise_factor, power, temperature):
    """Leeson's phase noise in dBc/Hz at an offset in the 1/f^2 region:
    10 log10(2 F k T / P (f0 / (2 Q fm))^2), with P the carrier power in the
    tank's loss and T in C."""
    values = {"frequency": frequency, "offset": offset, "Q": q, "noise factor": noise_factor, "power": power}
    for name, value in values.items():
        if not _finite(value) or not value > 0:
            raise FouvoError(f"Leeson's expression needs a finite {name} above zero, not {value!r}")
    if not _finite(temperature) or not temperature + 273.15 > 0:
        raise FouvoError(f"Leeson's expression needs a finite temperature above absolute zero, not {temperature!r} C")
    kelvin = temperature + 273.15
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * kelvin / power * (frequency / (2 * q * offset)) ** 2)


# -----------------------------------------------------------------------------
# Benches by name
# -----------------------------------------------------------------------------

# netlists under the build folder, as make writes them
CELLS = {
    "inductor2": Path("spiral") / "inductor2.spice",
    "extracted": Path("extracted") / "spiral.spice",
    "spiral_pi": Path("spiral") / "spiral_pi.spice",
    "vco_core":  Path("netlists") / "vco_core.spice",
}

# benches whose figures are held to each other by a reader of their own
READERS = {"startup": startup_figures, "tuning": tuning_figures, "montecarlo": montecarlo_figures,
           "enable": enable_figures, "noise": noise_figures}


def names():
    """Benches that a run can name, one a deck in benches/."""
    return sorted(path.stem for path in BENCHES.glob("*.sp"))


def needs(bench):
    """Keys of CELLS that a bench takes."""
    return ("inductor2", "extracted") if bench == "tank" else ("spiral_pi", "vco_core")


def cells(build, needed=tuple(CELLS)):
    """Paths of the netlists needed under a build folder, each of which must exist."""
    paths = {key: Path(build) / CELLS[key] for key in needed}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise FouvoError(f"run make first; missing {', '.join(missing)}")
    return paths


def spiral_view(paths, folder):
    """The spiral cell as signoff places it: the inductor2 view, and the own
    extraction with its kit device line turned into an instance of that view."""
    device = re.sub(r"^L1\b", "XL1", paths["extracted"].read_text(), flags=re.M)
    view = Path(folder) / "spiral_view.spice"
    files.write_text(view, paths["inductor2"].read_text() + device)
    return view


def netlists(bench, paths, folder):
    """The netlists that one bench includes, the tank's view written into folder."""
    if bench == "tank":
        return [spiral_view(paths, folder)]
    return [paths["spiral_pi"], paths["vco_core"]]


def bench(name, corner, build, folder):
    """Run one bench by name at a corner on the netlists of a build folder and
    return what it printed, as (name, value) pairs in order. A bench with a
    reader of its own has its figures checked by it."""
    if name not in names():
        raise FouvoError(f"no bench {name!r} in {BENCHES}; known: {', '.join(names())}")
    header(corner)
    paths = cells(build, needs(name))
    folder = files.folder(folder, "bench run folder")
    output = run(BENCHES / f"{name}.sp", corner, netlists(name, paths, folder), folder)
    if name in READERS:
        READERS[name](output)
    found = lines(output)
    if not found:
        raise FouvoError(f"the {name} bench printed no figures; see {folder / name}.out")
    return found
