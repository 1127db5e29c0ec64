# -----------------------------------------------------------------------------
# ngspice.py   Batch ngspice runs and their printed figures
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from fouvo import FouvoError

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run(deck, folder, name="deck"):
    """Run one deck in batch mode, one thread, and return its standard output."""
    if not shutil.which("ngspice"):
        raise FouvoError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise FouvoError(f"ngspice did not finish {path} within its 600 s bound") from None
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    failed = re.search(r"^(Error|.*\berror\b.*|.*fatal.*)$", result.stdout + result.stderr, re.I | re.M)
    if result.returncode != 0 or failed:
        line = failed.group(0).strip() if failed else f"exit code {result.returncode}"
        raise FouvoError(f"ngspice failed on {path}: {line}")
    return result.stdout


def figures(output, names):
    """The values printed as 'name = number' for each of names."""
    found = {}
    for line in output.splitlines():
        match = _FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FouvoError(f"ngspice printed no {', '.join(missing)}")
    return {name: found[name] for name in names}
