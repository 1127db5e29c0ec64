# -----------------------------------------------------------------------------
# test_sizing_inputs.py   Sizing inputs refused in range, lossy tank bounded
# -----------------------------------------------------------------------------

import contextlib
import io
import json
import math
import re
import tomllib
from pathlib import Path

import pytest

from fouvo import cli, vco
from fouvo.vco import settings, sizing

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "targets" / "vco.toml"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
BUILD = ROOT / "build"
LOSSY = ROOT / "tests" / "cases" / "lossy_tank.json"

TABLES = ("vco", "vco.pair", "vco.tail", "vco.enable", "vco.bank", "vco.varactor", "vco.large")
DEVICES = (("vco.enable", "switch"), ("vco.enable", "pulldown"), ("vco.enable", "inverter_n"),
           ("vco.enable", "inverter_p"), ("vco.bank", "pullup"))
SPAN = re.compile(r"^(?:code )?(-?\d+(?:\.\d+)?) to (\d+(?:\.\d+)?)\b")


# -----------------------------------------------------------------------------
# Targets and limits files with one change
# -----------------------------------------------------------------------------

def _keys(text=None):
    """(table, key, value text, bound comment) of every key of the [vco] tables."""
    found, table = [], None
    for line in (text or TARGETS.read_text()).splitlines():
        header = re.match(r"^\[([a-z.]+)\]\s*$", line)
        if header or line.startswith("[["):
            table = header.group(1) if header else None
            continue
        entry = re.match(r"^([a-z_0-9]+)\s*=\s*(.+?)\s*(?:#\s*(.*))?$", line)
        if table in TABLES and entry:
            found.append((table, entry.group(1), entry.group(2), entry.group(3)))
    return found


def _value(table, key):
    section = tomllib.loads(TARGETS.read_text())
    for part in table.split("."):
        section = section[part]
    return section[key]


def _with(path, table, key, text):
    """targets/vco.toml with key of [table] set to the TOML text given."""
    lines, inside, done = TARGETS.read_text().splitlines(), False, False
    for index, line in enumerate(lines):
        if line.startswith("["):
            inside = line.strip() == f"[{table}]"
        elif inside and not done and re.match(rf"^{key}\s*=", line):
            lines[index] = re.sub(rf"^({key}\s*=\s*)(.+?)(\s*#.*)?$", lambda m: m.group(1) + text + (m.group(3) or ""),
                                  line)
            done = True
    assert done, (table, key)
    path.write_text("\n".join(lines) + "\n")
    return path


def _run(capsys, tmp_path, targets=TARGETS, limits=LIMITS, tank=LOSSY, gmid=BUILD / "gmid"):
    code = cli.main(["size-vco", "--tank", str(tank), "--gmid", str(gmid), "--targets", str(targets),
                     "--limits", str(limits), "--workers", "2", "--out", str(tmp_path / "out")])
    out, err = capsys.readouterr()
    return code, out, err.strip().splitlines()


def _refused(capsys, tmp_path, **paths):
    """The one line of a refused size-vco, which did no sizing work."""
    code, _, lines = _run(capsys, tmp_path, **paths)
    assert code == 2, lines
    assert len(lines) == 1, lines
    assert not (tmp_path / "out" / "cells").exists()
    return lines[0]


def _limits_without(path, pattern):
    text, count = re.subn(pattern, "", LIMITS.read_text(), flags=re.M)
    assert count == 1
    path.write_text(text)
    return path


def _past(bound, side):
    return bound - side * max(abs(bound), 1.0) * 1e-3


# -----------------------------------------------------------------------------
# Every key has a bound, and values just past it are refused
# -----------------------------------------------------------------------------

def test_every_sizing_key_states_its_bound():
    keys = _keys()
    assert len(keys) == sum(len(table) for table in settings.SCHEMA.values())
    missing = [f"[{table}] {key}" for table, key, _, comment in keys if not comment]
    assert not missing


def test_shipped_settings_are_accepted():
    config, corners = settings.load(TARGETS, LIMITS)
    assert config["iref_ua"] == 10.0 and config["max_ratio"] == 150
    assert [corner["name"] for corner in corners][:3] == ["tt", "ss", "ff"]


def _past_cases():
    cases = []
    for table, key, text, comment in _keys():
        span = SPAN.match(comment or "")
        if not span or key == "amplitudes_v":
            continue
        low, high = float(span.group(1)), float(span.group(2))
        value = _value(table, key)
        if isinstance(value, list) and any(isinstance(item, str) for item in value):
            continue
        if isinstance(value, int):
            shown = [int(low) - 1, int(high) + 1]
        elif isinstance(value, float):
            shown = [_past(low, 1), _past(high, -1)]
        elif len(value) == 2 and table != "vco.tail":
            shown = [[_past(low, 1), value[1]], [value[0], _past(high, -1)]]
        else:
            shown = [[_past(low, 1)] + value[1:], value[:-1] + [_past(high, -1)]]
        cases += [pytest.param(table, key, repr(item), id=f"{table}.{key}={item!r}") for item in shown]
    return cases


@pytest.mark.parametrize("table, key, text", _past_cases())
def test_value_just_past_its_bound_is_refused(capsys, tmp_path, table, key, text):
    path = _with(tmp_path / "vco.toml", table, key, text)
    line = _refused(capsys, tmp_path, targets=path)
    assert line.startswith(f"fouvo size-vco: {path}: [{table}] {key} ")
    assert repr(tomllib.loads(f"x = {text}")["x"]) in line


@pytest.mark.parametrize("table, key, text, shown", [
    ("vco", "vtune_v", "[-0.001, 0.9]", "[-0.001, 0.9]"),
    ("vco", "vtune_v", "[0.3, 1.15]", "above VDD 1.14 V"),
    ("vco", "vtune_middle_v", "0.3", "0.3, outside vtune_v"),
    ("vco", "vtune_middle_v", "0.9", "0.9, outside vtune_v"),
    ("vco.varactor", "step_aim_v", "0.35", "0.35, outside vtune_v"),
    ("vco.varactor", "step_aim_v", "0.85", "0.85, outside vtune_v"),
    ("vco.bank", "bits", "3", "bits is 3, but vco_bank has B3 to B0"),
    ("vco.bank", "bits", "5", "bits is 5, but vco_bank has B3 to B0"),
    ("vco.large", "amplitudes_v", "[0.009, 0.1, 0.2]", "[0.009, 0.1, 0.2]"),
    ("vco.large", "amplitudes_v", "[0.1, 0.2, 2.401]", "[0.1, 0.2, 2.401]"),
    ("vco.large", "amplitudes_v", "[0.1, 0.2]", "three or more"),
    ("vco.large", "amplitudes_v", repr([round(0.02 * k, 2) for k in range(1, 34)]), "33 numbers, more than 32"),
    ("vco.pair", "gm_id_step", "0.1", "0.1 /V takes 131 steps"),
    ("vco.tail", "l_um", repr([0.5] * 33), "33 numbers, more than 32"),
    ("vco.tail", "l_um", repr([round(0.5 + 0.05 * k, 2) for k in range(10)]), "109350 choices, more than 100000"),
    ("vco", "ratio_corners", "[]", "0 names"),
    ("vco", "ratio_corners", '["tt", "sf"]', "names sf, which is no corner"),
    ("vco", "spec_bounds_only", '["nokit"]', "names nokit, which is no corner"),
    ("vco", "spec_bounds_only", repr(["tt"] * 9), "9 names"),
    ("vco", "carrier_mhz", "445.0", "445 lies outside window_mhz"),
])
def test_value_past_a_bound_of_its_own_is_refused(capsys, tmp_path, table, key, text, shown):
    path = _with(tmp_path / "vco.toml", table, key, text)
    line = _refused(capsys, tmp_path, targets=path)
    assert line.startswith(f"fouvo size-vco: {path}: [{table}] {key} ")
    assert shown in line


@pytest.mark.parametrize("table, key", DEVICES)
@pytest.mark.parametrize("field, past", [("w_um", 0.149), ("w_um", 100.1), ("l_um", 0.129), ("l_um", 10.01),
                                         ("ng", 0), ("ng", 65)])
def test_device_just_past_its_bound_is_refused(capsys, tmp_path, table, key, field, past):
    device = dict(_value(table, key), **{field: past})
    text = "{" + ", ".join(f"{name} = {value!r}" for name, value in device.items()) + "}"
    line = _refused(capsys, tmp_path, targets=_with(tmp_path / "vco.toml", table, key, text))
    assert f"[{table}] {key} {field} is {past!r}, outside" in line


# -----------------------------------------------------------------------------
# Unit slips and counts that are not whole
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("table, key, text", [
    ("vco", "iref_ua", "10000.0"),                 # nA
    ("vco", "iref_ua", "1e-05"),                   # A
    ("vco", "carrier_mhz", "433000000.0"),         # Hz
    ("vco", "window_mhz", "[0.424, 0.442]"),       # GHz
    ("vco", "band_mhz", "[250000000.0, 800000000.0]"),
    ("vco", "vtune_v", "[300.0, 900.0]"),          # mV
    ("vco", "vtune_middle_v", "600.0"),
    ("vco", "vtune_step_v", "50.0"),
    ("vco", "load_ff", "5e-14"),                   # F
    ("vco", "core_current_aim_ma", "200.0"),       # uA
    ("vco", "headroom_min_mv", "0.05"),            # V
    ("vco", "carrier_tolerance_pct", "0.001"),     # a fraction
    ("vco", "overlap_min", "25.0"),                # percent
    ("vco.pair", "l_n_um", "150.0"),               # nm
    ("vco.pair", "l_p_um", "150.0"),
    ("vco.pair", "finger_um", "5000.0"),
    ("vco.pair", "budget_share", "98.0"),
    ("vco.tail", "l_um", "[500.0, 1000.0]"),
    ("vco.tail", "finger_um", "5000.0"),
    ("vco.bank", "step_pct", "0.03"),
    ("vco.bank", "switch_l_um", "130.0"),
    ("vco.bank", "switch_finger_um", "5000.0"),
    ("vco.bank", "fixed_side_max_um", "40000.0"),
    ("vco.varactor", "l_um", "500.0"),
    ("vco.varactor", "finger_um", "5000.0"),
    ("vco.varactor", "bias_kohm", "30000.0"),      # ohm
    ("vco.varactor", "divider_kohm", "100000.0"),
    ("vco.varactor", "bias_w_um", "500.0"),
    ("vco.varactor", "bias_segment_um", "25000.0"),
    ("vco.varactor", "step_aim_v", "690.0"),
    ("vco.varactor", "step_margin_v", "50.0"),
    ("vco.large", "amplitudes_v", "[20.0, 100.0, 200.0, 800.0]"),
])
def test_unit_slip_is_refused(capsys, tmp_path, table, key, text):
    line = _refused(capsys, tmp_path, targets=_with(tmp_path / "vco.toml", table, key, text))
    assert line.startswith(f"fouvo size-vco: {tmp_path / 'vco.toml'}: [{table}] {key} ")
    value = tomllib.loads(f"x = {text}")["x"]
    assert repr(value) in line or f"{value:g}" in line


def _counts():
    found = [(table, key) for table, key, _, _ in _keys() if type(_value(table, key)) is int]
    return [pytest.param(table, key, id=f"{table}.{key}") for table, key in found]


@pytest.mark.parametrize("table, key", _counts())
def test_count_that_is_not_whole_is_refused(capsys, tmp_path, table, key):
    text = repr(_value(table, key) + 0.5)
    line = _refused(capsys, tmp_path, targets=_with(tmp_path / "vco.toml", table, key, text))
    assert f"[{table}] {key} is {text}, not a whole number" in line


def test_every_count_is_tested_as_not_whole():
    assert {(table, key) for table, key in (case.values for case in _counts())} == {
        ("vco", "middle_code"), ("vco", "max_codes"), ("vco", "band_points"), ("vco", "max_ratio"),
        ("vco.bank", "bits"), ("vco.bank", "passes"), ("vco.varactor", "divider_units")}


@pytest.mark.parametrize("table, key", DEVICES)
def test_device_finger_count_that_is_not_whole_is_refused(capsys, tmp_path, table, key):
    device = dict(_value(table, key), ng=1.5)
    text = "{" + ", ".join(f"{name} = {value!r}" for name, value in device.items()) + "}"
    line = _refused(capsys, tmp_path, targets=_with(tmp_path / "vco.toml", table, key, text))
    assert f"[{table}] {key} ng is 1.5, not a whole number" in line


# -----------------------------------------------------------------------------
# Cases seen by a new user
# -----------------------------------------------------------------------------

def test_iref_written_in_na_is_refused_before_sizing(capsys, tmp_path):
    """iref_ua = 10000 (nA written as uA) ran the ratio search for over 20
    minutes; it is refused where it is read."""
    line = _refused(capsys, tmp_path, targets=_with(tmp_path / "vco.toml", "vco", "iref_ua", "10000"),
                    tank=BUILD / "spiral" / "tank.json")
    assert "[vco] iref_ua is 10000, outside 1 to 100 uA" in line


def test_ratio_search_is_bounded_whatever_the_tank(monkeypatch):
    """A ratio search on a tank where no ratio meets the margin, and one with
    IREF at 10 mA (past the settings' check), each evaluate at most
    2 log2(max_ratio) designs and end on the design at max_ratio."""
    config, _ = settings.load(TARGETS, LIMITS)
    evaluated = []
    monkeypatch.setattr(sizing, "build", lambda choice, ratio, config: {"ratio": ratio})
    monkeypatch.setattr(sizing, "evaluate", lambda *arguments, **options: (
        evaluated.append(arguments[4]["ratio"]) or {"corners": {name: {"ratio": 0.0} for name in ["tt", "ss", "ff"]}}))
    bound = 2 * math.ceil(math.log2(config["max_ratio"]))
    for iref_ua, current in ((10.0, 580e-6), (10000.0, 1e-3), (10.0, 0.0)):
        evaluated.clear()
        design, _ = sizing.settle(None, [], None, None, {"current": current}, dict(config, iref_ua=iref_ua), None)
        assert design["ratio"] == config["max_ratio"]
        assert len(evaluated) <= bound == 16
    assert sizing.settle_bound(config["max_ratio"]) == bound


def test_ratio_search_finds_the_least_ratio_that_meets_the_margin(monkeypatch):
    """The doubling and halving search ends on the same ratio as a walk one
    step at a time would, from an estimate under or over it."""
    config, _ = settings.load(TARGETS, LIMITS)
    evaluated = []
    monkeypatch.setattr(sizing, "build", lambda choice, ratio, config: {"ratio": ratio})
    for least in (1, 2, 21, 22, 97, 149, 150):
        def evaluate(*arguments, **options):
            ratio = arguments[4]["ratio"]
            evaluated.append(ratio)
            return {"corners": {name: {"ratio": 2.2 + 0.01 * (ratio - least)} for name in ["tt", "ss", "ff"]}}
        monkeypatch.setattr(sizing, "evaluate", evaluate)
        for estimate in (1, 5, 21, 22, 40, 150):
            evaluated.clear()
            design, _ = sizing.settle(None, [], None, None, {"current": estimate * 1e-5}, config, None)
            assert design["ratio"] == least, (least, estimate)
            assert len(evaluated) <= sizing.settle_bound(150)


def test_tank_without_its_effective_block_is_refused(capsys, tmp_path):
    """A tank.json without effective said SIZING PASS and wrote null
    l_diff_nh and rp_diff_ohm into sizes.json."""
    tank = json.loads((BUILD / "spiral" / "tank.json").read_text())
    cases = {"no block": {key: value for key, value in tank.items() if key != "effective"},
             "no l_diff_nh": {**tank, "effective": {key: value for key, value in tank["effective"].items()
                                                    if key != "l_diff_nh"}},
             "null rp_diff_ohm": {**tank, "effective": {**tank["effective"], "rp_diff_ohm": None}}}
    for label, record in cases.items():
        path = tmp_path / f"{label.replace(' ', '_')}.json"
        path.write_text(json.dumps(record))
        line = _refused(capsys, tmp_path, tank=path)
        assert line.startswith(f"fouvo size-vco: {path}: "), label
        assert "effective" in line, label
        assert not (tmp_path / "out" / "sizes.json").exists(), label


def test_vtune_above_vdd_says_so(capsys, tmp_path):
    """vtune_v = [0.3, 1.5] was refused as not a multiple of vtune_step_v."""
    line = _refused(capsys, tmp_path, targets=_with(tmp_path / "vco.toml", "vco", "vtune_v", "[0.3, 1.5]"))
    assert "[vco] vtune_v is [0.3, 1.5], above VDD 1.14 V" in line
    assert "vtune_step_v" not in line


def test_limits_without_tt_name_the_limits_file(capsys, tmp_path):
    """A limits file with no corner tt blamed targets/vco.toml."""
    limits = _limits_without(tmp_path / "limits.toml", r'^\[\[corner\]\]\nname    = "tt"\n(?:.+\n)*')
    line = _refused(capsys, tmp_path, limits=limits)
    assert line == f"fouvo size-vco: {limits}: has no corner tt, where the middle code is placed"


def test_limits_without_core_current_are_refused_before_sizing(capsys, tmp_path):
    """A limits file with no core_current row was refused only after 51 s of
    sizing; it is refused before the bank's first AC run."""
    limits = _limits_without(tmp_path / "limits.toml", r'^\[\[spec\]\]\nname   = "core_current"\n(?:.+\n)*')
    line = _refused(capsys, tmp_path, limits=limits, tank=BUILD / "spiral" / "tank.json")
    assert line == f"fouvo size-vco: {limits}: no spec core_current"


# -----------------------------------------------------------------------------
# Lossy tank, Q under 1
# -----------------------------------------------------------------------------

# Figures of the sizing on the lossy tank: the designs evaluated (the ratio
# searches and the full evaluations) and the rows that fail.
LOSSY_DESIGNS = 15
EVERY = ["tt", "ss", "ff", "ss_cold", "ss_cold_high", "ff_hot"]
LOSSY_FAILS = {
    "ratio": EVERY, "ratio_benched": EVERY, "tail_current": ["tt", "ss", "ff"],
    "core_current": ["tt", "ss", "ff", "ff_hot"], "band_overlap": EVERY, "window_gap": EVERY,
    "window_gap_l0.94": EVERY, "window_gap_l1": EVERY, "tuning_fall": EVERY, "oscillation_fall": EVERY,
    "monotonic": EVERY, "oscillation_monotonic": EVERY, "middle_frequency": ["tt"],
    "codes_used": EVERY, "codes_used_small_signal": EVERY,
}


@pytest.fixture(scope="module")
def lossy(tmp_path_factory):
    """fouvo size-vco on tests/cases/lossy_tank.json with the device tables
    that make built. The tank is the chosen spiral of build/spiral/best.json
    written by 'fouvo tank' from a copy of the package patched with
    tests/faults/spiral_least_width.patch: the model's resistance sees
    TopMetal2's least width of 2 um, and the balanced Q at 433 MHz is 0.91."""
    if not (BUILD / "gmid" / "index.json").is_file():
        pytest.fail("run make first; missing build/gmid/index.json")
    folder = tmp_path_factory.mktemp("lossy")
    counted, printed = [], io.StringIO()
    evaluate = sizing.evaluate
    patch = pytest.MonkeyPatch()
    patch.setattr(sizing, "evaluate", lambda *arguments, **options: counted.append(1) or
                  evaluate(*arguments, **options))
    try:
        with contextlib.redirect_stdout(printed):
            code = cli.main(["size-vco", "--tank", str(LOSSY), "--gmid", str(BUILD / "gmid"), "--targets",
                             str(TARGETS), "--limits", str(LIMITS), "--workers", "2", "--out", str(folder)])
    finally:
        patch.undo()
    return {"code": code, "designs": len(counted), "printed": printed.getvalue().splitlines(), "folder": folder,
            "sizes": vco.load(folder / "sizes.json"), "verdict": json.loads((folder / "verdict.json").read_text())}


def test_lossy_tank_is_lossy():
    effective = json.loads(LOSSY.read_text())["effective"]
    assert effective["q_diff"] < 1
    assert effective["q_diff"] == pytest.approx(0.914, abs=1e-3)


def test_lossy_tank_gives_the_design_at_the_bound(lossy):
    """The sizing ends with exit 0, SIZING FAIL and the design at max_ratio,
    written whole, after a bounded count of designs."""
    config, _ = settings.load(TARGETS, LIMITS)
    assert lossy["code"] == 0
    assert lossy["printed"][-1] == "SIZING FAIL"
    assert lossy["sizes"]["ratio"] == config["max_ratio"]
    assert lossy["designs"] == LOSSY_DESIGNS
    searches = sizing.CHOICE_ROUNDS * sizing.CANDIDATES + sizing.LARGE_ROUNDS - 1
    assert lossy["designs"] <= searches * sizing.settle_bound(config["max_ratio"]) + sizing.LARGE_ROUNDS
    shipped = json.loads((BUILD / "vco" / "sizes.json").read_text())
    assert set(lossy["sizes"]) == set(shipped)
    for name in EVERY:
        assert set(lossy["sizes"]["corners"][name]) == set(shipped["corners"][name])
    assert lossy["sizes"]["startup_ua"] > 0 and lossy["sizes"]["startup"]["ratio"] is None


def test_lossy_tank_rows_fail_and_say_why(lossy):
    """No code reaches the window at any corner, so every ratio is 0 and the
    whole window is a gap; the tail at max_ratio draws more than 1.5 mA."""
    verdict = lossy["verdict"]
    assert verdict["pass"] is False
    failed = {}
    for row in verdict["rows"]:
        if not row["pass"]:
            failed.setdefault(row["name"], []).append(row["corner"])
    assert failed == LOSSY_FAILS
    rows = {(row["name"], row["corner"]): row for row in verdict["rows"]}
    for name in EVERY:
        assert rows[("ratio", name)]["value"] == 0.0
        assert rows[("window_gap", name)]["value"] == pytest.approx(18.0)
        assert lossy["sizes"]["corners"][name]["codes_used"] == []
    assert rows[("core_current", "tt")]["value"] > 1.5
    assert rows[("middle_frequency", "tt")]["value"] == 250.0
    for name, corners in LOSSY_FAILS.items():
        for corner in corners:
            assert any(line.startswith(f"  missed: {name} at {corner}: ") for line in lossy["printed"])
    assert rows[("ratio", "ss")]["why"] == ("0 is under the least 2.2; no code oscillates within 424 MHz to "
                                          "442 MHz at ss; the mirror ratio is held at its bound, max_ratio = 150")
    assert rows[("core_current", "tt")]["why"].endswith("the mirror ratio is held at its bound, max_ratio = 150")
    assert all("why" in row for row in verdict["rows"] if not row["pass"])
    assert not any("why" in row for row in verdict["rows"] if row["pass"])


def test_size_printout_names_and_aligns_every_column(lossy):
    """The corner table's header names each column with its unit, and every
    row, ss_cold_high too, puts its figures under the header's."""
    printed = lossy["printed"]
    start = next(index for index, line in enumerate(printed) if line.startswith("corner "))
    header, rows = printed[start], printed[start + 1:start + 1 + len(EVERY)]
    for label in ("tail current (uA)", "core current (mA)", "least ratio", "common mode (V)", "headroom (mV)",
                  "codes used"):
        assert label in header
    ends = [match.end() for match in re.finditer(r"\)|ratio", header)]
    assert [row.split()[0] for row in rows] == EVERY
    for row in rows:
        assert row[:len("ss_cold_high") + 1].rstrip() in EVERY
        for end in ends:
            assert row[end - 1] != " " and (end == len(row) or row[end] == " "), (row, end)
        assert row.index("none") == header.index("codes used")


@pytest.mark.parametrize("used, passes", [([], False), ([6], True), ([5, 6, 7, 8], True), ([5, 6, 7, 8, 9], False)],
                         ids=["none", "one", "four", "five"])
def test_codes_used_row_needs_one_code_and_at_most_four(used, passes):
    """A corner where no code reaches the window fails, and says so."""
    config, _ = settings.load(TARGETS, LIMITS)
    row = sizing.codes_row("ss", used, config)
    assert row["pass"] is passes
    if not used:
        sizes = {"ratio": 22, "corners": {"ss": {"codes_used": []}}}
        assert sizing._why(row, config, sizes) == ("0 lies outside 1 to 4; no code oscillates within 424 MHz "
                                                   "to 442 MHz at ss")
