# -----------------------------------------------------------------------------
# test_run_identity.py   Run identity of the sizing and build folder locks
# -----------------------------------------------------------------------------

import fcntl
import hashlib
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from fouvo import cli, files, tank
from fouvo.vco import sizing

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CHOSEN = ROOT / "tests" / "cases" / "chosen_spiral.json"
BUILT = [BUILD / "spiral" / "tank.json", BUILD / "vco" / "sizes.json", BUILD / "vco" / "verdict.json"]
LOCK = ".fouvo.lock"
RUN_ID = "0123456789abcdef"


def _run(capsys, *argv):
    try:
        code = cli.main([str(arg) for arg in argv])
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err.strip().splitlines()


def _built():
    missing = [str(path.relative_to(ROOT)) for path in BUILT if not path.is_file()]
    if missing:
        pytest.fail(f"run make first; missing {', '.join(missing)}")
    return [json.loads(path.read_text()) for path in BUILT]


@pytest.fixture()
def sized(tmp_path):
    """Copies of the built tank.json, sizes.json and verdict.json, the last two
    stamped with one run identity for the copied tank."""
    record, sizes, verdict = _built()
    tank_path = tmp_path / "spiral" / "tank.json"
    tank_path.parent.mkdir()
    shutil.copyfile(BUILT[0], tank_path)
    run = {"id": RUN_ID, "inputs": {"tank": hashlib.sha256(tank_path.read_bytes()).hexdigest()},
           "tank": {"path": str(tank_path), "l_diff_nh": record["effective"]["l_diff_nh"]}}
    folder = tmp_path / "vco"
    folder.mkdir()
    (folder / "sizes.json").write_text(json.dumps({**sizes, "run": {**run, "cpu_s": 1.0, "wall_s": 1.0}}))
    (folder / "verdict.json").write_text(json.dumps({**verdict, "run": run}))
    return {"tank": tank_path, "sizes": folder / "sizes.json", "verdict": folder / "verdict.json",
            "out": tmp_path / "build"}


def _netlists(capsys, sized, **change):
    paths = {**sized, **change}
    return _run(capsys, "netlists", "--tank", paths["tank"], "--sizes", paths["sizes"], "--out", paths["out"])


def _refused(capsys, sized, naming, **change):
    """One line naming the file, and no build folder made."""
    code, _, lines = _netlists(capsys, sized, **change)
    assert code == 2 and len(lines) == 1, lines
    assert lines[0].startswith("fouvo netlists: ") and str(naming) in lines[0], lines[0]
    assert not sized["out"].exists()
    return lines[0]


def _edit(path, change):
    value = json.loads(path.read_text())
    change(value)
    path.write_text(json.dumps(value))


# -----------------------------------------------------------------------------
# sizes.json and verdict.json of one run
# -----------------------------------------------------------------------------

def test_stamped_run_renders_the_core(capsys, sized):
    code, printed, lines = _netlists(capsys, sized)
    assert code == 0 and not lines
    core = sized["out"] / "netlists" / "vco_core.spice"
    assert f"wrote {core}" in printed
    resistors = [line.split() for line in core.read_text().splitlines() if line.startswith("XRB")]
    assert [line[2] for line in resistors] == ["VB", "VB"]


def _forged(verdict):
    verdict["rows"][0]["pass"] = False
    verdict["pass"] = True


VERDICTS = {
    "cut short":     lambda path: path.write_text('{"pass": tru'),
    "empty rows":    lambda path: path.write_text('{"pass": true, "rows": []}'),
    "row unjudged":  lambda path: _edit(path, lambda verdict: verdict["rows"][3].pop("pass")),
    "row unbounded": lambda path: _edit(path, lambda verdict: verdict["rows"][0].pop("limit")),
    "pass forged":   lambda path: _edit(path, _forged),
    "no identity":   lambda path: _edit(path, lambda verdict: verdict.pop("run")),
}


@pytest.mark.parametrize("case", VERDICTS)
def test_damaged_verdict_is_refused(capsys, sized, case):
    """A verdict.json cut short or emptied, and other damage
    to its rows, pass or identity."""
    VERDICTS[case](sized["verdict"])
    _refused(capsys, sized, sized["verdict"])


def test_missing_verdict_is_refused(capsys, sized):
    sized["verdict"].unlink()
    line = _refused(capsys, sized, sized["verdict"])
    assert "is missing" in line and "fouvo size-vco" in line


SIZES = {
    "cut short":    lambda path: path.write_text(path.read_text()[:400]),
    "no identity":  lambda path: _edit(path, lambda sizes: sizes.pop("run")),
    "garbled id":   lambda path: _edit(path, lambda sizes: sizes["run"].update(id="run one")),
    "no tank hash": lambda path: _edit(path, lambda sizes: sizes["run"]["inputs"].pop("tank")),
}


@pytest.mark.parametrize("case", SIZES)
def test_garbled_sizes_are_refused(capsys, sized, case):
    SIZES[case](sized["sizes"])
    _refused(capsys, sized, sized["sizes"])


def test_sizes_and_verdict_of_two_runs_are_refused(capsys, sized):
    _edit(sized["verdict"], lambda verdict: verdict["run"].update(id="fedcba9876543210"))
    line = _refused(capsys, sized, sized["verdict"])
    assert "fedcba9876543210" in line and RUN_ID in line


def test_sizes_without_the_divider_are_refused(capsys, sized):
    """Without the divider the template held the varactor gates' resistors at VSS."""
    _edit(sized["sizes"], lambda sizes: sizes["varactor"].pop("divider"))
    line = _refused(capsys, sized, sized["sizes"])
    assert "varactor.divider is missing" in line


def test_sizes_of_another_tank_are_refused(capsys, sized, stack, tmp_path):
    """The chosen spiral of the test cases (102.8 nH) against the core sized
    on the built spiral."""
    other = tank.write(json.loads(CHOSEN.read_text()), stack, tmp_path / "other")[-1]
    line = _refused(capsys, sized, other, tank=other)
    given = json.loads(other.read_text())["effective"]["l_diff_nh"]
    built = json.loads(sized["tank"].read_text())["effective"]["l_diff_nh"]
    assert f"L {given:.2f} nH against L {built:.2f} nH" in line


def test_tank_of_other_contents_is_refused(capsys, sized, tmp_path):
    copy = tmp_path / "copy" / "tank.json"
    copy.parent.mkdir()
    copy.write_text(json.dumps({**json.loads(sized["tank"].read_text()), "q": 1.0}))
    line = _refused(capsys, sized, copy, tank=copy)
    assert "although both give L" in line


def test_damaged_verdict_reruns_netlists_under_make(tmp_path):
    """verdict.json newer than the netlists makes make run netlists, which reads it."""
    build = tmp_path / "build"
    for relative in ("kit/stack.json", "spiral/best.json", "spiral/tank.json", "spiral/tank.png", "gmid/index.json",
                     "vco/sizes.json", "vco/verdict.json", "netlists/spiral.spice", "extracted/spiral.spice",
                     "netlists/vco_core.spice"):
        (build / relative).parent.mkdir(parents=True, exist_ok=True)
        (build / relative).write_text("\n")
    stamp = (build / "netlists" / "vco_core.spice").stat().st_mtime
    os.utime(build / "vco" / "verdict.json", (stamp + 10, stamp + 10))
    run = subprocess.run(["make", "-n", "-o", ".venv/.installed", f"BUILD={build}", "netlists"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.count("fouvo netlists") == 1 and "fouvo size-vco" not in run.stdout, run.stdout


# -----------------------------------------------------------------------------
# Identity as size-vco writes it
# -----------------------------------------------------------------------------

def test_run_identity_follows_the_inputs(tmp_path):
    """The same inputs give the same id in any folder; one changed byte of
    one input gives another id."""
    inputs = {"tank": BUILT[0], "targets": ROOT / "targets" / "vco.toml",
              "limits": ROOT / "signoff" / "vco.limits.toml"}
    copies = {}
    for name, path in inputs.items():
        copies[name] = tmp_path / "copy" / name / path.name
        copies[name].parent.mkdir(parents=True)
        shutil.copyfile(path, copies[name])
    first = files.run_identity(inputs["tank"], targets=inputs["targets"], limits=inputs["limits"])
    again = files.run_identity(copies["tank"], targets=copies["targets"], limits=copies["limits"])
    assert len(first["id"]) == 16 and first["id"] == again["id"] and first["inputs"] == again["inputs"]
    assert first["tank"]["l_diff_nh"] == json.loads(BUILT[0].read_text())["effective"]["l_diff_nh"]
    copies["limits"].write_text(copies["limits"].read_text() + "\n")
    changed = files.run_identity(copies["tank"], targets=copies["targets"], limits=copies["limits"])
    assert changed["id"] != first["id"]
    assert [name for name in first["inputs"] if first["inputs"][name] != changed["inputs"][name]] == ["limits"]


def test_written_pair_carries_one_identity(capsys, tmp_path):
    """sizing.write gives verdict.json the identity of sizes.json, and
    netlists takes the pair with the tank that was sized."""
    _, sizes, verdict = _built()
    tank_path = tmp_path / "tank.json"
    shutil.copyfile(BUILT[0], tank_path)
    run = files.run_identity(tank_path, targets=ROOT / "targets" / "vco.toml")
    sizes = {**sizes, "run": {**run, "cpu_s": 1.0, "wall_s": 1.0}}
    verdict = {key: value for key, value in verdict.items() if key != "run"}
    written = sizing.write(sizes, verdict, tmp_path / "vco")
    stored = json.loads(written[1].read_text())
    assert stored["run"] == run and stored["rows"] == verdict["rows"]
    code, _, lines = _run(capsys, "netlists", "--tank", tank_path, "--sizes", written[0], "--out", tmp_path / "build")
    assert code == 0 and not lines


# -----------------------------------------------------------------------------
# Build folder locks
# -----------------------------------------------------------------------------

@pytest.fixture()
def held(tmp_path):
    """A build folder whose lock this test process holds."""
    out = tmp_path / "held"
    out.mkdir()
    handle = os.open(out / LOCK, os.O_RDWR | os.O_CREAT, 0o644)
    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    os.write(handle, f"pytest, pid {os.getpid()}\n".encode())
    yield out
    os.close(handle)


# Each command is given an input that would fail at once, so a run that does
# not look at the lock ends quickly too.
HELD = {
    "gmid":      ["gmid", "--corner", "nosuch"],
    "size-vco":  ["size-vco", "--tank", "{missing}"],
    "crossings": ["crossings", "--targets", "{missing}"],
    "netlists":  ["netlists", "--tank", "{tank}", "--sizes", "{sizes}"],
}


@pytest.mark.parametrize("command", HELD)
def test_held_folder_is_refused(capsys, sized, held, tmp_path, command):
    """Two runs on one folder: the second is refused with one line that
    names the holder, and writes nothing."""
    names = {"missing": tmp_path / "missing.toml", "tank": sized["tank"], "sizes": sized["sizes"]}
    argv = [part.format(**names) for part in HELD[command]] + ["--out", held]
    code, _, lines = _run(capsys, *argv)
    assert code == 2 and len(lines) == 1, lines
    assert lines[0] == (f"fouvo {command}: another run (pytest, pid {os.getpid()}) holds --out {held}; "
                        f"wait for it to end or give another folder")
    assert [path.name for path in held.iterdir()] == [LOCK]


def test_lock_is_let_go_and_never_stale(capsys, sized):
    """A lock file left by a run that ended holds nothing, and a run lets go
    of its lock when it ends."""
    out = sized["out"]
    out.mkdir()
    (out / LOCK).write_text("fouvo netlists, pid 999999\n")
    code, _, lines = _netlists(capsys, sized)
    assert code == 0 and not lines
    assert (out / LOCK).read_text().startswith("fouvo netlists, pid ")
    handle = os.open(out / LOCK, os.O_RDWR)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    finally:
        os.close(handle)


def test_refused_run_leaves_no_folder(capsys, tmp_path):
    out = tmp_path / "new" / "gmid"
    code, _, lines = _run(capsys, "gmid", "--corner", "nosuch", "--out", out)
    assert code == 2 and len(lines) == 1 and "nosuch" in lines[0]
    assert not (tmp_path / "new").exists()
