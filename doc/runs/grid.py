# -----------------------------------------------------------------------------
# grid.py   One bench over the full grid of crossings
# -----------------------------------------------------------------------------

import itertools
import json
import resource
import sys
import time
from pathlib import Path

from fouvo import FouvoError, benches

BUILD = Path("build")

# grid
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES  = (1.14, 1.26)
TEMPS     = (0.0, 85.0)
PASSIVES  = ("wcs", "bcs")


def grid():
    for process, vdd, temp, passive in itertools.product(PROCESSES, SUPPLIES, TEMPS, PASSIVES):
        name = f"{process}_{vdd:.2f}_{temp:g}_{passive}"
        yield {"name": name, "process": process, "vdd": vdd, "temp": temp, "res": passive, "cap": passive}


def main(argv):
    """grid.py BENCH OUT [DECK] [--only NAME ...], from the project's root;
    one ngspice thread a run, in turn, each appended to OUT/grid.jsonl."""
    bench, out = argv[0], Path(argv[1])
    deck = Path(argv[2]) if len(argv) > 2 and not argv[2].startswith("--") else benches.BENCHES / f"{bench}.sp"
    only = argv[argv.index("--only") + 1:] if "--only" in argv else None
    paths = benches.cells(BUILD, benches.needs(bench))
    out.mkdir(parents=True, exist_ok=True)
    for corner in grid():
        if only and corner["name"] not in only:
            continue
        folder = out / corner["name"]
        folder.mkdir(parents=True, exist_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.time()
        record = {"corner": corner["name"], "bench": bench, "deck": str(deck)}
        try:
            output = benches.run(deck, corner, benches.netlists(bench, paths, folder), folder, name=bench)
            found = benches.lines(output)
            record["figures"] = dict(found)
            record["printed"] = found
        except FouvoError as error:
            record["error"] = str(error)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        record["cpu_s"] = round(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, 2)
        record["wall_s"] = round(time.time() - start, 1)
        print(json.dumps(record), flush=True)
        with open(out / "grid.jsonl", "a") as stream:
            stream.write(json.dumps(record) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
