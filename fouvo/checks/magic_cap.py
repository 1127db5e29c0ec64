# -----------------------------------------------------------------------------
# magic_cap.py   Capacitance of a drawn net found by Magic
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from fouvo import FouvoError

RC_FILE = "libs.tech/magic/ihp-sg13g2.magicrc"

SCRIPT = """\
crashbackups stop
if {{[catch {{
    drc off
    gds read "{gds}"
    load "{cell}"
    select top cell
    extract do local
    extract no resistance
    extract all
    ext2spice cthresh 0
    ext2spice -o "{spice}"
}} problem]}} {{ puts "MAGIC ERROR: $problem" }} else {{ puts "MAGIC DONE" }}
quit -noprompt
"""

_SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def _farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnu]?)f?", text.lower())
    if not match:
        raise FouvoError(f"cannot read the capacitance {text!r}")
    return float(match.group(1)) * _SCALE[match.group(2)]


def read_capacitance(spice, net, other):
    """Sum of the capacitors between the nets labelled net and other, in fF.

    Magic names a net after its labels, joined with a bar where a net holds
    several (LA|LB for the spiral, whose metal it cannot tell from wiring).
    """
    def holds(node, label):
        return label.lower() in {part.lower() for part in re.split(r"[|]", node)}

    total, found = 0.0, False
    for line in Path(spice).read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc" or words[0].startswith("*"):
            continue
        if len(words) < 4:
            raise FouvoError(f"{spice}: cannot read {line!r}")
        a, b = words[1], words[2]
        if (holds(a, net) and holds(b, other)) or (holds(a, other) and holds(b, net)):
            total += _farads(words[3])
            found = True
    if not found:
        raise FouvoError(f"{spice}: no capacitor between {net} and {other}")
    return total * 1e15


def extract(gds, cell, folder, pdk_root=None):
    """Run Magic on one GDS cell and return the SPICE file it wrote."""
    if not shutil.which("magic"):
        raise FouvoError("magic is not on PATH")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise FouvoError("PDK_ROOT is not set")
    rc_file = Path(root) / "ihp-sg13g2" / RC_FILE
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FouvoError(f"{gds} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice = (folder / f"{cell}.magic.spice").resolve()
    script = folder / "extract.tcl"
    script.write_text(SCRIPT.format(gds=gds, cell=cell, spice=spice))
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file), str(script.resolve())],
                             cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise FouvoError("Magic did not finish within its 600 s bound") from None
    (folder / "extract.log").write_text(run.stdout + run.stderr)
    if "MAGIC DONE" not in run.stdout or not spice.is_file():
        raise FouvoError(f"Magic failed on {gds}; see {folder / 'extract.log'}")
    return spice
