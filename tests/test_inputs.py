# -----------------------------------------------------------------------------
# test_inputs.py   Bad inputs refused, outputs written whole
# -----------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fouvo import FouvoError, cli, kit, netlist, tank, twoport
from fouvo.layout import spiral as drawing
from fouvo.spiral import search, study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL = {"shape": "octagon", "d_um": 200.0, "w_um": 4.0, "s_um": 2.0, "n": 4}


def _run(capsys, *argv):
    """Exit code, standard output and the lines of standard error of one command."""
    try:
        code = cli.main([str(arg) for arg in argv])
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err.strip().splitlines()


def _refused(capsys, *argv):
    """The one line that a refused command prints."""
    code, _, lines = _run(capsys, *argv)
    assert code == 2, lines
    assert len(lines) == 1, lines
    return lines[0]


# -----------------------------------------------------------------------------
# Kit, on a copy of the kit's files
# -----------------------------------------------------------------------------

def _dielectrics():
    text = kit.kit_files("ihp-sg13g2")["itf"].read_text()
    names = re.findall(r"^DIELECTRIC\s+(\S+)", text, re.M)
    return [pytest.param(index, name, id=f"{index}-{name}") for index, name in enumerate(names)]


@pytest.fixture()
def kit_copy(tmp_path, monkeypatch):
    """$PDK_ROOT with a copy of the three kit files that the stack reads; returns the ITF."""
    source = kit.kit_files("ihp-sg13g2")
    root = tmp_path / "pdk"
    for key, relative in kit.KITS["ihp-sg13g2"].items():
        copy = root / "ihp-sg13g2" / relative
        copy.parent.mkdir(parents=True)
        shutil.copyfile(source[key], copy)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root / "ihp-sg13g2" / kit.KITS["ihp-sg13g2"]["itf"]


def _set_field(itf, layer, key, value):
    pattern = re.compile(rf"^((?:DIELECTRIC|CONDUCTOR|VIA)\s+{layer}\s*\{{.*?\b{key}=)\S+?(\s|\}})", re.M)
    text, count = pattern.subn(rf"\g<1>{value}\g<2>", itf.read_text(), count=1)
    assert count == 1, (layer, key)
    itf.write_text(text)


def _stack_refused(capsys, tmp_path, itf):
    out = tmp_path / "build" / "stack.json"
    line = _refused(capsys, "stack", "--out", out)
    assert str(itf) in line
    assert not out.exists()
    return line


@pytest.mark.parametrize("layer, key, value", [
    ("oxTopMetal1", "ER",        "-4.1"),
    ("oxTopMetal1", "ER",        "0"),
    ("TopMetal2",   "THICKNESS", "-3.0"),
    ("TopMetal2",   "RPSQ",      "1e999"),
    ("TopMetal2",   "RPSQ",      "inf"),
    ("ox5",         "THICKNESS", "nan"),
    ("TopVia2",     "RPV",       "0"),
], ids=["er-negative", "er-zero", "thickness-negative", "rpsq-1e999", "rpsq-inf", "thickness-nan", "rpv-zero"])
def test_itf_value_out_of_range_is_refused(kit_copy, capsys, tmp_path, layer, key, value):
    _set_field(kit_copy, layer, key, value)
    line = _stack_refused(capsys, tmp_path, kit_copy)
    assert f"{layer} {key}" in line and value in line


@pytest.mark.parametrize("index, name", _dielectrics())
def test_itf_without_one_dielectric_is_refused(kit_copy, capsys, tmp_path, index, name):
    lines = kit_copy.read_text().splitlines(keepends=True)
    where = [number for number, line in enumerate(lines) if line.startswith("DIELECTRIC")][index]
    kit_copy.write_text("".join(lines[:where] + lines[where + 1:]))
    line = _stack_refused(capsys, tmp_path, kit_copy)
    assert f"layer {name} is missing" in line


def test_itf_conductor_thicker_than_its_oxide_is_refused(kit_copy, capsys, tmp_path):
    """TopMetal1 of 6 um reaches past the bottom of TopMetal2 at 4.8 um."""
    _set_field(kit_copy, "TopMetal1", "THICKNESS", "6.0")
    line = _stack_refused(capsys, tmp_path, kit_copy)
    assert "TopVia2 has no height" in line


def test_two_conductors_in_one_dielectric_are_refused(tmp_path):
    itf = tmp_path / "shared.itf"
    itf.write_text("DIELECTRIC top {THICKNESS=2.0 ER=4.0}\n"
                   "CONDUCTOR upper {THICKNESS=0.5 RPSQ=0.01}\n"
                   "CONDUCTOR lower {THICKNESS=0.5 RPSQ=0.01}\n"
                   "DIELECTRIC bottom {THICKNESS=1.0 ER=4.0}\n")
    with pytest.raises(FouvoError, match=r"shared.itf:3: lower sits in top with upper"):
        kit.place_layers(kit.read_itf(itf), itf)


def test_stack_file_never_holds_infinity(tmp_path, stack):
    path = tmp_path / "stack.json"
    with pytest.raises(FouvoError, match="wiring_tc1"):
        kit.write_stack({**stack, "wiring_tc1": math.inf}, path)
    assert not path.exists()
    path.write_text(json.dumps({**stack, "wiring_tc1": math.nan}))
    with pytest.raises(FouvoError, match="NaN"):
        kit.load_stack(path)


# -----------------------------------------------------------------------------
# fouvo spiral
# -----------------------------------------------------------------------------

SPIRAL = ("spiral", "--shape", "octagon", "--diameter", "300", "--width", "4", "--turns", "5")


@pytest.mark.parametrize("option, value", [
    ("--width", "nan"), ("--diameter", "inf"), ("--frequency", "-433"), ("--temperature", "nan"),
    ("--diameter", "-300"), ("--turns", "0"), ("--spacing", "0"), ("--width", "1e999"),
])
def test_spiral_refuses_unphysical_option(capsys, option, value):
    line = _refused(capsys, *SPIRAL, option, value, "--json")
    assert f"argument {option}: '{value}'" in line


def test_spiral_refuses_negative_inner_diameter(capsys):
    """40 um turns, 5 um apart, five times: 300 - 400 - 40 = -140 um inside."""
    line = _refused(capsys, *SPIRAL, "--width", "40")
    assert "inner diameter of -140 um" in line and "--width 40" in line


def test_spiral_prints_the_rules_that_a_physical_spiral_breaks(capsys):
    """The square of Table I of the paper, with its 2.4 um spacing."""
    code, out, _ = _run(capsys, "spiral", "--shape", "square", "--diameter", "300", "--width", "10",
                        "--turns", "4.5", "--spacing", "2.4", "--json")
    assert code == 0
    figures = json.loads(out)
    assert "TM2.bR wide-line spacing" in figures["breaks"]
    assert figures["l_nh"] > 0 and figures["q"] > 0


# -----------------------------------------------------------------------------
# fouvo search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("option, value", [("--seed", "-1"), ("--generations", "0")])
def test_search_refuses_bad_count(capsys, tmp_path, option, value):
    line = _refused(capsys, "search", "--shape", "octagon", "--out", tmp_path, option, value)
    assert f"argument {option}: '{value}'" in line


def test_search_refuses_out_that_is_a_file_before_it_starts(capsys, tmp_path):
    taken = tmp_path / "taken"
    taken.write_text("a file\n")
    code, out, lines = _run(capsys, "search", "--shape", "octagon", "--generations", "2", "--out", taken)
    assert code == 2 and len(lines) == 1
    assert f"--out {taken} is a file" in lines[0]
    assert "search:" not in out


# -----------------------------------------------------------------------------
# best.json and tank.json
# -----------------------------------------------------------------------------

SPIRAL_TEXT = json.dumps(SMALL)
BAD_JSON = {
    "missing":  None,
    "empty":    "",
    "garbled":  SPIRAL_TEXT[:30],
    "no-key":   json.dumps({"shape": "octagon", "w_um": 4.0}),
    "shape":    json.dumps({**SMALL, "shape": "hexagon"}),
    "nan":      SPIRAL_TEXT.replace("200.0", "NaN"),
    "negative": SPIRAL_TEXT.replace("200.0", "-200.0"),
    "list":     "[1, 2]",
}
COMMANDS = {
    "tank":           ("tank", "--best", "{file}", "--out", "{out}"),
    "layout":         ("layout", "--tank", "{file}", "--out", "{out}/spiral.gds"),
    "netlists":       ("netlists", "--tank", "{file}", "--out", "{out}"),
    "check-geometry": ("check-geometry", "{out}/spiral.gds", "--tank", "{file}"),
}


@pytest.mark.parametrize("case", BAD_JSON)
@pytest.mark.parametrize("command", COMMANDS)
def test_missing_or_garbled_json_input_is_refused(capsys, tmp_path, command, case):
    path = tmp_path / ("best.json" if command == "tank" else "tank.json")
    text = BAD_JSON[case]
    if text is not None:
        # best.json holds the spiral under "best"
        path.write_text(text if command != "tank" or case in ("empty", "garbled", "list")
                        else f'{{"best": {text}}}')
    argv = [part.format(file=path, out=tmp_path / "out") for part in COMMANDS[command]]
    line = _refused(capsys, *argv)
    assert str(path) in line
    assert not (tmp_path / "out").exists()


def test_empty_best_json_names_it(capsys, tmp_path):
    best = tmp_path / "build" / "spiral" / "best.json"
    best.parent.mkdir(parents=True)
    best.write_text("")
    line = _refused(capsys, "tank", "--best", best, "--out", best.parent)
    assert line == f"fouvo tank: {best} is empty; delete it and run 'fouvo search' again"


# -----------------------------------------------------------------------------
# Output files
# -----------------------------------------------------------------------------

def _result(rp_ohm):
    row = {key: 1.0 for key in search.ROW}
    row.update(generation=1, redraws=0, rp_ohm=rp_ohm)
    return {"settings": {"seed": 1}, "best": {"rp_ohm": rp_ohm}, "generations": [row]}


@pytest.fixture()
def interrupted_replace(monkeypatch):
    """os.replace that stops like ^C on the names given, and the names it was asked for."""
    real = os.replace
    seen, stops = [], set()

    def replace(source, target):
        seen.append(Path(target).name)
        if Path(target).name in stops:
            raise KeyboardInterrupt
        real(source, target)

    monkeypatch.setattr(os, "replace", replace)
    return seen, stops


def test_search_writes_best_json_after_generations(tmp_path, interrupted_replace):
    seen, _ = interrupted_replace
    search.write(_result(1418.0), tmp_path)
    assert seen == ["generations.csv", "best.json"]


def test_interrupted_search_write_keeps_the_old_best_json(tmp_path, interrupted_replace):
    _, stops = interrupted_replace
    search.write(_result(1418.0), tmp_path)
    stops.add("best.json")
    with pytest.raises(KeyboardInterrupt):
        search.write(_result(993.0), tmp_path)
    assert json.loads((tmp_path / "best.json").read_text())["best"]["rp_ohm"] == 1418.0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["best.json", "generations.csv"]


@pytest.mark.parametrize("writer", ["stack", "tank", "netlists", "layout", "study"])
def test_interrupted_writer_keeps_old_files(tmp_path, interrupted_replace, stack, writer):
    seen, stops = interrupted_replace
    write = {
        "stack":    lambda: [kit.write_stack(stack, tmp_path / "stack.json")],
        "tank":     lambda: tank.write({"best": SMALL}, stack, tmp_path),
        "netlists": lambda: netlist.write_spiral({**SMALL, "d_in_um": 156.0, "cox_ff": 100.0}, tmp_path),
        "layout":   lambda: [drawing.write(SMALL, stack, tmp_path / "spiral.gds")],
        "study":    lambda: [study.write({"generations": 1, "seed": 1, "shapes": {}}, tmp_path)],
    }[writer]
    paths = write()
    for path in paths:
        path.write_text("old\n")
    stops.update(path.name for path in paths)
    with pytest.raises(KeyboardInterrupt):
        write()
    assert all(path.read_text() == "old\n" for path in paths)
    assert sorted(tmp_path.rglob("*")) == sorted({*paths, *(path.parent for path in paths)} - {tmp_path})
    assert seen


def test_netlists_rule_runs_once_under_two_jobs(tmp_path):
    build = tmp_path / "build"
    run = subprocess.run(["make", "-n", "-j2", "-o", ".venv/.installed", "-o", f"{build}/spiral/tank.json",
                          f"BUILD={build}", "netlists"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.count("fouvo netlists") == 1, run.stdout


# -----------------------------------------------------------------------------
# fouvo y11
# -----------------------------------------------------------------------------

def test_y11_refuses_a_value_that_ngspice_reads_in_part(capsys):
    path = CASES / "garbled_inductor.spice"
    line = _refused(capsys, "y11", path, "--cell", "garbled")
    assert f"{path}:7:" in line and "'4.3x4e-08'" in line and "4.3" in line


@pytest.mark.parametrize("value, good", [
    ("10n", True), ("1e-9", True), ("4.7Meg", True), ("2.2uF", True), ("1mil", True), (".5p", True),
    ("-3", True), ("4.3x4e-08", False), ("1.2.3", False), ("10n5", False), ("1e-9+", False),
])
def test_spice_number_pattern(tmp_path, value, good):
    path = tmp_path / "one.spice"
    path.write_text(f".subckt one A B C\nC1 A B {value}\nR1 A C 5 tc1=0.003\n.ends one\n")
    if good:
        twoport.check_values(path)
    else:
        with pytest.raises(FouvoError, match=re.escape(f"{path}:2: capacitor C1 value {value!r}")):
            twoport.check_values(path)


def test_spice_parameter_is_held_to_the_same_pattern(tmp_path):
    path = tmp_path / "one.spice"
    path.write_text(".subckt one A B C\nR1 A B 5\n+ tc1 = 0.0O353\nL1 B C 1n\n.ends one\n")
    with pytest.raises(FouvoError, match=re.escape(f"{path}:2: R1 tc1 '0.0O353'")):
        twoport.check_values(path)


@pytest.mark.parametrize("at, above", [("10MHz", False), ("433MHz", True)])
def test_y11_says_when_the_frequency_lies_above_the_srf(capsys, at, above):
    """10 nH and 0.5 ohm across 1 nF: Im(Z) is zero at sqrt(1/LC - (R/L)^2) / 2 pi = 49.69 MHz."""
    path = CASES / "parallel_tank.spice"
    code, out, _ = _run(capsys, "y11", path, "--cell", "tank", "--at", at, "--json")
    assert code == 0
    result = json.loads(out)
    assert result["srf_mhz"] == pytest.approx(49.69, rel=0.005)
    assert result["above_srf"] is above
    assert (result["leff_nh"] < 0) is above
    code, out, _ = _run(capsys, "y11", path, "--cell", "tank", "--at", at)
    assert ("lies above the SRF" in out) is above


# -----------------------------------------------------------------------------
# Help
# -----------------------------------------------------------------------------

def _commands():
    top = cli.parser()
    return top, next(action for action in top._actions if action.choices and action.dest == "command").choices


def test_top_help_lists_every_command(capsys):
    top, commands = _commands()
    text = top.format_help()
    for name, command in commands.items():
        assert re.search(rf"^\s+{re.escape(name)}\s+\S", text, re.M) or re.search(
            rf"^\s+{re.escape(name)}\n\s+\S", text, re.M), name
        assert command.description


def test_every_option_has_help_with_its_default():
    _, commands = _commands()
    for name, command in commands.items():
        text = " ".join(command.format_help().split())
        for action in command._actions:
            assert action.help, f"{name} {action.dest}"
            if action.option_strings and action.default not in (None, False, "==SUPPRESS=="):
                assert f"(default: {action.default})" in text or "default" in action.help, f"{name} {action.dest}"


def test_goal_help_names_every_goal():
    _, commands = _commands()
    text = " ".join(commands["search"].format_help().split())
    for goal in (search.VCO, *search.GOALS):
        assert goal in text
