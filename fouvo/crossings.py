# -----------------------------------------------------------------------------
# crossings.py   Shortest benches of each block at the crossings
# -----------------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fouvo import FouvoError, benches, files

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
    known = {entry.get("name"): entry for entry in table.get("crossing", [])}
    runs = table.get("crossing_run", [])
    if not runs:
        raise FouvoError(f"{targets}: no [[crossing_run]] entries")
    names = table.get("crossings", {}).get("benches")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise FouvoError(f"{targets}: [crossings] benches is not a list of bench names")
    found = []
    for entry in runs:
        if set(entry) == {"name"}:
            if entry["name"] not in known:
                raise FouvoError(f"{targets}: crossing run {entry['name']!r} names no [[crossing]]")
            entry = known[entry["name"]]
        missing = [key for key in KEYS if key not in entry]
        if missing:
            raise FouvoError(f"{targets}: crossing run {entry.get('name')!r} has no {', '.join(missing)}")
        corner = {key: entry[key] for key in KEYS}
        if corner["process"] not in benches.PROCESSES:
            raise FouvoError(f"{targets}: crossing run {corner['name']!r} has process {corner['process']!r}")
        for key in ("res", "cap"):
            if corner[key] not in benches.EXTREMES:
                raise FouvoError(f"{targets}: crossing run {corner['name']!r} has {key} {corner[key]!r}")
        for key in ("vdd", "temp"):
            if isinstance(corner[key], bool) or not isinstance(corner[key], (int, float)):
                raise FouvoError(f"{targets}: crossing run {corner['name']!r} has {key} {corner[key]!r}")
            corner[key] = float(corner[key])
        corner["bench"] = list(names)
        found.append(corner)
    names = [corner["name"] for corner in found]
    if len(set(names)) != len(names):
        raise FouvoError(f"{targets}: a crossing run is named twice")
    return found


def rows(limits=LIMITS):
    """Rows of the locked limits as {bench: [(row, figure, min, max, stretch)]}."""
    table = files.read_toml(limits, "limits file")
    found = {}
    for spec in table.get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if not bench or not figure:
            raise FouvoError(f"{limits}: row {spec.get('name')!r} has no figure BENCH.NAME")
        found.setdefault(bench, []).append((spec["name"], figure, spec.get("min"), spec.get("max"),
                                            bool(spec.get("stretch", False))))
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
    build = Path(build)
    paths = {"inductor2": build / "spiral" / "inductor2.spice", "extracted": build / "extracted" / "spiral.spice",
             "spiral_pi": build / "spiral" / "spiral_pi.spice", "vco_core": build / "netlists" / "vco_core.spice"}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise FouvoError(f"run make first; missing {', '.join(missing)}")
    return paths


def _spiral_view(paths, folder):
    """The spiral cell as signoff places it: the inductor2 view, and the own
    extraction with its kit device line turned into an instance of that view."""
    device = re.sub(r"^L1\b", "XL1", paths["extracted"].read_text(), flags=re.M)
    view = Path(folder) / "spiral_view.spice"
    files.write_text(view, paths["inductor2"].read_text() + device)
    return view


def run_one(corner, bench, paths, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if bench == "tank":
        netlists = [_spiral_view(paths, folder)]
    else:
        netlists = [paths["spiral_pi"], paths["vco_core"]]
    output = benches.run(benches.BENCHES / f"{bench}.sp", corner, netlists, folder)
    return benches.printed(output)


def run(crossings, paths, folder, workers=2, limits=LIMITS):
    """Every bench of every crossing run, one ngspice thread a run, and the
    rows of the locked limits judged on each."""
    table = rows(limits)
    jobs = [(corner, bench) for corner in crossings for bench in corner["bench"]]
    if not jobs:
        raise FouvoError("no bench is named in any crossing run")
    unknown = sorted({bench for _, bench in jobs if not (benches.BENCHES / f"{bench}.sp").is_file()})
    if unknown:
        raise FouvoError(f"no bench deck for {', '.join(unknown)}")

    def one(job):
        corner, bench = job
        printed = run_one(corner, bench, paths, Path(folder) / corner["name"] / bench)
        return {"crossing": corner["name"], "bench": bench, "judged": judge(printed, table.get(bench, [])),
                "printed": printed}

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
