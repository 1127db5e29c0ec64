# -----------------------------------------------------------------------------
# crossings.py   Shortest benches of each block at the crossings
# -----------------------------------------------------------------------------

import math
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fouvo import FouvoError, benches, files
from fouvo import corners as corner_entries

ROOT = benches.ROOT
LIMITS = benches.LIMITS
TARGETS = ROOT / "targets" / "vco.toml"

KEYS = ("name", "process", "vdd", "temp", "res", "cap")

# -----------------------------------------------------------------------------
# Crossings and rows
# -----------------------------------------------------------------------------


def load(targets=TARGETS):
    """Crossing runs of the targets file, each a corner as benches.header takes
    it. An entry that gives a name alone takes the [[crossing]] of that name."""
    table = files.read_toml(targets, "targets file")
    listed = table.get("crossing", [])
    if not isinstance(listed, list):
        raise FouvoError(f"{targets}: crossing is {listed!r}, not a list of [[crossing]] tables")
    known = {entry["name"]: entry for entry in listed if isinstance(entry, dict) and isinstance(entry.get("name"), str)}
    runs = table.get("crossing_run", [])
    if not isinstance(runs, list) or not runs:
        raise FouvoError(f"{targets}: no [[crossing_run]] entries")
    section = table.get("crossings", {})
    names = section.get("benches") if isinstance(section, dict) else None
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise FouvoError(f"{targets}: [crossings] benches is not a list of bench names")
    found = []
    for entry in runs:
        kind = "crossing run"
        if isinstance(entry, dict) and set(entry) == {"name"}:
            if entry["name"] not in known:
                raise FouvoError(f"{targets}: crossing run {entry['name']!r} names no [[crossing]]")
            entry, kind = known[entry["name"]], "crossing"
        corner = corner_entries.check(entry, targets, kind, needed=KEYS)
        corner = {key: corner[key] for key in KEYS}
        corner["bench"] = list(names)
        found.append(corner)
    names = [corner["name"] for corner in found]
    if len(set(names)) != len(names):
        raise FouvoError(f"{targets}: a crossing run is named twice")
    return found


def rows(limits=LIMITS):
    """Rows of the locked limits as {bench: [(row, figure, min, max, stretch)]},
    each checked before any bench runs."""
    table = files.read_toml(limits, "limits file")
    specs = table.get("spec", [])
    if not isinstance(specs, list):
        raise FouvoError(f"{limits}: spec is {specs!r}, not a list of [[spec]] tables")
    found = {}
    for spec in specs:
        name = spec.get("name") if isinstance(spec, dict) else None
        if not isinstance(name, str) or not name:
            raise FouvoError(f"{limits}: a [[spec]] row has name {name!r}, not a name")
        figure = spec.get("figure", "")
        bench, _, short = figure.partition(".") if isinstance(figure, str) else ("", "", "")
        if not bench or not short:
            raise FouvoError(f"{limits}: row {name!r} has figure {figure!r}, not BENCH.NAME")
        bounds = {}
        for key in ("min", "max"):
            value = spec.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                      or not math.isfinite(value)):
                raise FouvoError(f"{limits}: row {name!r} has {key} {value!r}, not a finite number")
            bounds[key] = None if value is None else float(value)
        if bounds["min"] is None and bounds["max"] is None:
            raise FouvoError(f"{limits}: row {name!r} has neither min nor max")
        if bounds["min"] is not None and bounds["max"] is not None and bounds["min"] > bounds["max"]:
            raise FouvoError(f"{limits}: row {name!r} has min {bounds['min']:g} above max {bounds['max']:g}")
        stretch = spec.get("stretch", False)
        if not isinstance(stretch, bool):
            raise FouvoError(f"{limits}: row {name!r} has stretch {stretch!r}, not true or false")
        found.setdefault(bench, []).append((name, short, bounds["min"], bounds["max"], stretch))
    return found


# -----------------------------------------------------------------------------
# Judging
# -----------------------------------------------------------------------------


def worst(values, low, high):
    """The value of a list that lies nearest or furthest past its bound."""
    if not values:
        raise FouvoError("no value to judge")
    if low is not None and high is None:
        return min(values)
    if high is not None and low is None:
        return max(values)
    if low is None:
        raise FouvoError("a row with neither min nor max")
    return max(values, key=lambda value: max(low - value, value - high))


def judge(printed, bench_rows):
    """Each row of one bench against what a run printed; a row whose figure
    the run did not print fails."""
    judged = []
    for name, figure, low, high, stretch in bench_rows:
        values = printed.get(figure)
        if not values:
            judged.append({"row": name, "figure": figure, "value": None, "pass": False, "stretch": stretch,
                           "note": "not printed"})
            continue
        value = worst(values, low, high)
        inside = (low is None or value >= low) and (high is None or value <= high)
        judged.append({"row": name, "figure": figure, "value": value, "pass": inside, "stretch": stretch,
                       "min": low, "max": high})
    return judged


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------


def cells(build):
    """Netlists the benches take: the spiral's sign-off view, spiral_pi and the core."""
    return benches.cells(build)


def run_one(corner, bench, paths, folder):
    folder = files.folder(folder, "crossing run folder")
    output = benches.run(benches.BENCHES / f"{bench}.sp", corner, benches.netlists(bench, paths, folder), folder)
    return benches.printed(output)


def run(crossings, paths, folder, workers=2, limits=LIMITS, progress=None):
    """Every bench of every crossing run, one ngspice thread a run, and the
    rows of the locked limits judged on each. progress, if given, takes a
    line as each run ends."""
    table = rows(limits)
    jobs = [(corner, bench) for corner in crossings for bench in corner["bench"]]
    if not jobs:
        raise FouvoError("no bench is named in any crossing run")
    unknown = sorted({bench for _, bench in jobs if not (benches.BENCHES / f"{bench}.sp").is_file()})
    if unknown:
        raise FouvoError(f"no bench deck for {', '.join(unknown)}")

    done, started = [0], time.monotonic()
    guard = threading.Lock()

    def one(job):
        corner, bench = job
        printed = run_one(corner, bench, paths, Path(folder) / corner["name"] / bench)
        judged = judge(printed, table.get(bench, []))
        if progress:
            missed = sum(1 for row in judged if not row["pass"])
            with guard:
                done[0] += 1
                progress(f"run {done[0]} of {len(jobs)}: {bench} at {corner['name']}, "
                         f"{len(judged) - missed} of {len(judged)} rows met, "
                         f"{time.monotonic() - started:.0f} s")
        return {"crossing": corner["name"], "bench": bench, "judged": judged, "printed": printed}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def report(results, crossings):
    """Lines of a plain table: crossing, row, figure, value, bound and verdict."""
    settings = {corner["name"]: corner for corner in crossings}
    lines = []
    for result in results:
        corner = settings[result["crossing"]]
        where = (f"{corner['process']} {corner['temp']:g} C {corner['vdd']:g} V res {corner['res']} "
                 f"cap {corner['cap']}")
        for row in result["judged"]:
            bound = " ".join(text for text in (
                None if row.get("min") is None else f">= {row['min']:g}",
                None if row.get("max") is None else f"<= {row['max']:g}") if text)
            value = "not printed" if row["value"] is None else f"{row['value']:.4g}"
            verdict = "pass" if row["pass"] else ("stretch, missed" if row["stretch"] else "FAIL")
            lines.append(f"{result['crossing']:<14} {where:<38} {row['row']:<18} {result['bench']}.{row['figure']:<14} "
                         f"{value:>12} {bound:<12} {verdict}")
    return lines
