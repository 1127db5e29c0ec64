# -----------------------------------------------------------------------------
# ngspice.py   Batch ngspice runs and their printed figures
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from fouvo import FouvoError

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run(deck, folder, name="deck", env=None):
    """Run one deck in batch mode, one thread, and return its standard output."""
    if not shutil.which("ngspice"):
        raise FouvoError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1", **(env or {})})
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


# -----------------------------------------------------------------------------
# Kit models
# -----------------------------------------------------------------------------

def kit_folder(folder, kit="ihp-sg13g2"):
    """Put the kit's .spiceinit into folder and return the environment that
    its model paths need. Pass it to run()."""
    from fouvo.kit import kit_files

    source = kit_files(kit)["models"].parent.parent / ".spiceinit"
    if not source.is_file():
        raise FouvoError(f"the kit's ngspice set-up {source} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice runs the OSDI models on two OpenMP threads whatever
    # OMP_NUM_THREADS says, so the thread count is added to the kit's file.
    (folder / ".spiceinit").write_text(source.read_text() + "\n* one thread a run\nset num_threads=1\n")
    # The shell's PDK can name another kit, so it is set here.
    return {"PDK": kit}


def version():
    """ngspice's version line, such as 'ngspice-45'."""
    if not shutil.which("ngspice"):
        raise FouvoError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    found = re.search(r"ngspice-\S+", result.stdout)
    if not found:
        raise FouvoError("ngspice -v printed no version")
    return found.group(0)


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------

def read_raw(path):
    """Plots of a binary raw file, appended ones included, as a list of
    {name, names, data}; data holds one row a point, complex in AC plots."""
    path = Path(path)
    if not path.is_file():
        raise FouvoError(f"ngspice wrote no {path}")
    blob = path.read_bytes()
    plots, offset = [], 0
    while offset < len(blob):
        start = blob.find(b"Binary:\n", offset)
        if start < 0:
            raise FouvoError(f"{path}: a plot at byte {offset} has no binary data")
        header = blob[offset:start].decode(errors="replace").splitlines()
        fields = {}
        names = []
        listing = False
        for line in header:
            if listing and line.startswith(("\t", " ")):
                parts = line.split()
                if len(parts) < 3:
                    raise FouvoError(f"{path}: cannot read variable line {line!r}")
                names.append(parts[1])
                continue
            listing = line.startswith("Variables:")
            if ":" in line and not listing:
                key, value = line.split(":", 1)
                fields[key.strip()] = value.strip()
        try:
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError):
            raise FouvoError(f"{path}: a plot header has no variable or point count") from None
        if len(names) != count:
            raise FouvoError(f"{path}: plot {fields.get('Plotname')!r} lists {len(names)} of {count} variables")
        complex_data = "complex" in fields.get("Flags", "")
        width = count * (2 if complex_data else 1)
        begin = start + len(b"Binary:\n")
        end = begin + 8 * width * points
        if end > len(blob):
            raise FouvoError(f"{path}: plot {fields.get('Plotname')!r} is cut short")
        data = np.frombuffer(blob[begin:end], dtype="<f8").reshape(points, width)
        if complex_data:
            data = data[:, 0::2] + 1j * data[:, 1::2]
        plots.append({"name": fields.get("Plotname", ""), "names": names, "data": data})
        offset = end
    return plots
