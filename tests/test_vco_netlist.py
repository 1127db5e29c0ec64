# -----------------------------------------------------------------------------
# test_vco_netlist.py   vco_core rendered from sizes.json
# -----------------------------------------------------------------------------

import copy
import json
import re
from pathlib import Path

import pytest

from fouvo import FouvoError, benches, cli, netlist, ngspice, tank

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = CASES / "vco_sizes.json"
CHOSEN = CASES / "chosen_spiral.json"

PORTS = {
    "vco_gm":       "VDD VSS LA LB EN IREF",
    "vco_core":     "VDD VSS LA LB VTUNE B3 B2 B1 B0 EN IREF",
    "vco_bank":     "LA LB B3 B2 B1 B0 VDD VSS",
    "vco_varactor": "LA LB VTUNE VDD VSS",
}


def _subcircuits(text):
    """Port lists and instance lines of each subcircuit of a netlist."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends\b", text, re.M | re.S):
        lines = [line.split() for line in match.group(3).splitlines() if line.strip() and not line.startswith("*")]
        found[match.group(1)] = {"ports": match.group(2).strip(), "lines": lines}
    return found


def _instances(lines, prefix):
    return [line for line in lines if re.fullmatch(prefix, line[0])]


def _value(line, key):
    found = [part.split("=", 1)[1] for part in line if part.startswith(f"{key}=")]
    assert len(found) == 1, line
    return found[0]


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    folder = tmp_path_factory.mktemp("render")
    path = netlist.write_core(netlist.read_sizes(SIZES), folder, source="the test case")
    return path, _subcircuits(path.read_text())


# -----------------------------------------------------------------------------
# Rendered netlist
# -----------------------------------------------------------------------------

def test_ports_of_each_subcircuit(rendered):
    _, found = rendered
    assert {name: cell["ports"] for name, cell in found.items()} == PORTS


def test_binary_bank_and_device_counts(rendered):
    _, found = rendered
    sizes = json.loads(SIZES.read_text())
    unit = sizes["bank"]["switch_unit"]
    bank = found["vco_bank"]["lines"]
    for k in range(4):
        for side, node in (("A", "LA"), ("B", "LB")):
            capacitors = _instances(bank, rf"XC{k}{side}\d+")
            assert len(capacitors) == 2 ** k
            assert {tuple(line[1:4]) for line in capacitors} == {(node, f"N{k}{side}", "cap_cmim")}
            [switch] = _instances(bank, rf"XS{k}{side}")
            assert switch[1:6] == [f"N{k}{side}", f"B{k}", "VSS", "VSS", "sg13_lv_nmos"]
            assert float(_value(switch, "w").rstrip("u")) == pytest.approx(unit["w_um"] * 2 ** k)
            assert int(_value(switch, "ng")) == unit["ng"] * 2 ** k
            [pullup] = _instances(bank, rf"XU{k}{side}")
            assert pullup[1:6] == [f"N{k}{side}", f"B{k}", "VDD", "VDD", "sg13_lv_pmos"]
    assert len(_instances(bank, r"XF\d+")) == sizes["bank"]["fixed"]["count"]
    assert len(bank) == 2 * (1 + 2 + 4 + 8) + 16 + sizes["bank"]["fixed"]["count"]

    varactor = found["vco_varactor"]["lines"]
    assert sorted(line[0] for line in varactor) == ["XCCA", "XCCB", "XRBA", "XRBB", "XVA", "XVB"]
    assert _instances(varactor, "XVA")[0][1:6] == ["VTUNE", "GA", "VTUNE", "VDD", "sg13_lv_pmos"]
    assert _instances(varactor, "XRBB")[0][1:5] == ["GB", "VSS", "VSS", "rppd"]

    assert found["vco_core"]["lines"] == [
        ["XGM", "VDD", "VSS", "LA", "LB", "EN", "IREF", "vco_gm"],
        ["XBANK", "LA", "LB", "B3", "B2", "B1", "B0", "VDD", "VSS", "vco_bank"],
        ["XVAR", "LA", "LB", "VTUNE", "VDD", "VSS", "vco_varactor"],
    ]
    gm = found["vco_gm"]["lines"]
    ratio = sizes["ratio"]
    [tail], [reference] = _instances(gm, "XT"), _instances(gm, "XR")
    assert float(_value(tail, "w").rstrip("u")) == pytest.approx(ratio * float(_value(reference, "w").rstrip("u")))
    assert reference[1:3] == ["REF", "REF"] and tail[2] == "REF"


DIVIDED = {"divider":    {"w_um": 0.5, "l_um": 24.0, "b": 7, "upper": 13, "lower": 3},
           "decoupling": {"w_um": 70.0, "l_um": 70.0, "count": 2}}


def test_gate_bias_divider_and_its_capacitor(tmp_path):
    """With a divider in the sizes, each gate resistor runs to VB, which 13
    upper and 3 lower rppd units in one string set from VDD, and two
    cap_cmim hold VB to VSS; the simulator's own model names stay kit ones."""
    sizes = json.loads(SIZES.read_text())
    sizes["varactor"].update(copy.deepcopy(DIVIDED))
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    text = netlist.write_core(netlist.read_sizes(path), tmp_path, source="the test case").read_text()
    varactor = _subcircuits(text)["vco_varactor"]["lines"]
    assert _instances(varactor, "XRBA")[0][1:5] == ["GA", "VB", "VSS", "rppd"]
    assert _instances(varactor, "XRBB")[0][1:5] == ["GB", "VB", "VSS", "rppd"]
    string = _instances(varactor, r"XRD\d+")
    assert len(string) == 16 and all(line[3:5] == ["VSS", "rppd"] for line in string)
    chain = [string[0][1]] + [line[2] for line in string]
    assert chain[0] == "VDD" and chain[-1] == "VSS" and chain.index("VB") == 13 and len(set(chain)) == 17
    held = _instances(varactor, r"XCB\d+")
    assert len(held) == 2 and all(line[1:4] == ["VB", "VSS", "cap_cmim"] for line in held)
    assert not re.search(r"\bm\s*=", text, re.I)


@pytest.mark.parametrize("change, message", [
    (lambda varactor: varactor["divider"].update(lower=0), "both or neither"),
    (lambda varactor: varactor["divider"].update(upper=1.5), "divider.upper"),
    (lambda varactor: varactor.pop("decoupling"), "decoupling is missing"),
    (lambda varactor: varactor["decoupling"].update(count=-1), "decoupling.count"),
])
def test_garbled_divider_is_refused(tmp_path, change, message):
    sizes = json.loads(SIZES.read_text())
    sizes["varactor"].update(copy.deepcopy(DIVIDED))
    change(sizes["varactor"])
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    with pytest.raises(FouvoError, match=message):
        netlist.read_sizes(path)


def test_kit_devices_only_and_no_multiplier(rendered):
    path, found = rendered
    text = path.read_text()
    assert not re.search(r"\bm\s*=", text, re.I)
    kit = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}
    for name, cell in found.items():
        for line in cell["lines"]:
            assert line[0][0] == "X", f"{name}: {line[0]} is not a subcircuit instance"
            model = [part for part in line[1:] if "=" not in part][-1]
            assert model in kit | {"vco_gm", "vco_bank", "vco_varactor"}, f"{name}: {line[0]} is a {model}"


def test_netlist_loads_in_ngspice(rendered, tmp_path, stack):
    """An operating point of the rendered core with spiral_pi at tt: the
    outputs sit between the rails and the supply carries about the tail."""
    path, _ = rendered
    spiral = tank.write(json.loads(CHOSEN.read_text()), stack, tmp_path)[0]
    sizes = json.loads(SIZES.read_text())
    deck = "\n".join([
        "operating point of vco_core", benches.header(benches.corner("tt")),
        f'.include "{spiral}"', f'.include "{path}"',
        "Vdd vdd 0 {vdd}", "Iref vdd iref 10u", "Ven en 0 {vdd}", "Vtune vtune 0 0.6",
        "Vb3 b3 0 {vdd}", "Vb2 b2 0 0", "Vb1 b1 0 0", "Vb0 b0 0 0",
        "Xdut vdd 0 la lb vtune b3 b2 b1 b0 en iref vco_core", "Xtank la lb 0 spiral_pi",
        ".control", "op", "let supply_ua = -i(vdd) * 1e6", "let la_v = v(la)",
        'echo "supply_ua = $&supply_ua"', 'echo "la_v = $&la_v"', ".endc", ".end", ""])
    folder = tmp_path / "op"
    output = ngspice.run(deck, folder, "op", env=ngspice.kit_folder(folder))
    found = ngspice.figures(output, ["supply_ua", "la_v"])
    assert 0.2 < found["la_v"] < 1.0
    assert found["supply_ua"] == pytest.approx(sizes["tail_ua"] + sizes["iref_ua"], rel=0.2)


# -----------------------------------------------------------------------------
# vco_gm and its dummies
# -----------------------------------------------------------------------------

GM_DEVICES = [
    ["XN1", "LA",   "LB",  "TAIL", "VSS", "sg13_lv_nmos"],
    ["XN2", "LB",   "LA",  "TAIL", "VSS", "sg13_lv_nmos"],
    ["XP1", "LA",   "LB",  "VDD",  "VDD", "sg13_lv_pmos"],
    ["XP2", "LB",   "LA",  "VDD",  "VDD", "sg13_lv_pmos"],
    ["XT",  "TAIL", "REF", "VSS",  "VSS", "sg13_lv_nmos"],
    ["XR",  "REF",  "REF", "VSS",  "VSS", "sg13_lv_nmos"],
    ["XE",  "IREF", "EN",  "REF",  "VSS", "sg13_lv_nmos"],
    ["XD",  "REF",  "ENB", "VSS",  "VSS", "sg13_lv_nmos"],
    ["XIP", "ENB",  "EN",  "VDD",  "VDD", "sg13_lv_pmos"],
    ["XIN", "ENB",  "EN",  "VSS",  "VSS", "sg13_lv_nmos"],
]

# dummy prefix of each device row; the pairs are drawn in two rows each
ROWS = {"XN1": ("XDN", 2), "XP1": ("XDP", 2), "XT": ("XDT", 1), "XR": ("XDR", 1), "XE": ("XDE", 1),
        "XD": ("XDD", 1), "XIP": ("XDIP", 1), "XIN": ("XDIN", 1)}

# dummies of the test case, each as name, drain, gate, source, bulk, model, w and l
CASE_DUMMIES = [
    ["XDN1",  "TAIL", "VSS", "TAIL", "VSS", "sg13_lv_nmos", "w=2u",   "l=0.15u"],
    ["XDN2",  "TAIL", "VSS", "TAIL", "VSS", "sg13_lv_nmos", "w=2u",   "l=0.15u"],
    ["XDN3",  "TAIL", "VSS", "TAIL", "VSS", "sg13_lv_nmos", "w=2u",   "l=0.15u"],
    ["XDN4",  "TAIL", "VSS", "TAIL", "VSS", "sg13_lv_nmos", "w=2u",   "l=0.15u"],
    ["XDP1",  "VDD",  "VDD", "VDD",  "VDD", "sg13_lv_pmos", "w=2.5u", "l=0.15u"],
    ["XDP2",  "VDD",  "VDD", "VDD",  "VDD", "sg13_lv_pmos", "w=2.5u", "l=0.15u"],
    ["XDP3",  "VDD",  "VDD", "VDD",  "VDD", "sg13_lv_pmos", "w=2.5u", "l=0.15u"],
    ["XDP4",  "VDD",  "VDD", "VDD",  "VDD", "sg13_lv_pmos", "w=2.5u", "l=0.15u"],
    ["XDT1",  "VSS",  "VSS", "VSS",  "VSS", "sg13_lv_nmos", "w=2u",   "l=0.5u"],
    ["XDT2",  "VSS",  "VSS", "VSS",  "VSS", "sg13_lv_nmos", "w=2u",   "l=0.5u"],
    ["XDR1",  "VSS",  "VSS", "VSS",  "VSS", "sg13_lv_nmos", "w=2u",   "l=0.5u"],
    ["XDR2",  "REF",  "VSS", "REF",  "VSS", "sg13_lv_nmos", "w=2u",   "l=0.5u"],
    ["XDE1",  "REF",  "VSS", "REF",  "VSS", "sg13_lv_nmos", "w=2u",   "l=0.13u"],
    ["XDE2",  "IREF", "VSS", "IREF", "VSS", "sg13_lv_nmos", "w=2u",   "l=0.13u"],
    ["XDD1",  "VSS",  "VSS", "VSS",  "VSS", "sg13_lv_nmos", "w=1u",   "l=0.13u"],
    ["XDD2",  "REF",  "VSS", "REF",  "VSS", "sg13_lv_nmos", "w=1u",   "l=0.13u"],
    ["XDIP1", "VDD",  "VDD", "VDD",  "VDD", "sg13_lv_pmos", "w=1u",   "l=0.13u"],
    ["XDIP2", "ENB",  "VDD", "ENB",  "VDD", "sg13_lv_pmos", "w=1u",   "l=0.13u"],
    ["XDIN1", "VSS",  "VSS", "VSS",  "VSS", "sg13_lv_nmos", "w=0.5u", "l=0.13u"],
    ["XDIN2", "ENB",  "VSS", "ENB",  "VSS", "sg13_lv_nmos", "w=0.5u", "l=0.13u"],
]


def _dummies(lines):
    return [line for line in lines if line[0] not in {device[0] for device in GM_DEVICES}]


def _expected_dummies(lines):
    """Dummies that the rendered device lines call for: both diffusions on the
    source at the left end, and at the right end on the source after an even
    finger count and on the drain after an odd one; a pair's four on its source."""
    expected = []
    for line in lines:
        if line[0] not in ROWS:
            continue
        prefix, rows = ROWS[line[0]]
        drain, source, model = line[1], line[3], line[5]
        fingers = int(_value(line, "ng"))
        rail = "VSS" if model == "sg13_lv_nmos" else "VDD"
        right = source if rows == 2 or fingers % 2 == 0 else drain
        width = f"w={float(_value(line, 'w').rstrip('u')) / fingers:.6g}u"
        for k, net in enumerate([source, right] * rows, 1):
            expected.append([f"{prefix}{k}", net, rail, net, rail, model, width, f"l={_value(line, 'l')}", "ng=1"])
    return expected


def test_gm_holds_the_devices_and_the_case_dummies(rendered):
    """The ten device lines as vco_core held them flat, then the dummies of
    the test case in the same order, each one finger with no multiplier."""
    _, found = rendered
    gm = found["vco_gm"]["lines"]
    sizes = json.loads(SIZES.read_text())["devices"]
    assert [line[:6] for line in gm[:len(GM_DEVICES)]] == GM_DEVICES
    for line, name in zip(gm, ["pair_n"] * 2 + ["pair_p"] * 2 + ["tail", "reference", "enable", "enable_pulldown",
                                                                   "inverter_p", "inverter_n"]):
        assert float(_value(line, "w").rstrip("u")) == pytest.approx(sizes[name]["w_um"])
        assert int(_value(line, "ng")) == sizes[name]["ng"]
    assert _dummies(gm) == [[*line, "ng=1"] for line in CASE_DUMMIES]
    assert len(gm) == len(GM_DEVICES) + len(CASE_DUMMIES)


def test_dummies_of_the_built_sizes(built_core, tmp_path):
    """The sizes that make built give the dummies that their own device lines
    call for: 4 on each pair's source, 2 on every other device."""
    path = netlist.write_core(netlist.read_sizes(built_core[0]), tmp_path, source="the built sizes")
    text = path.read_text()
    gm = _subcircuits(text)["vco_gm"]["lines"]
    assert [line[:6] for line in gm[:len(GM_DEVICES)]] == GM_DEVICES
    assert _dummies(gm) == _expected_dummies(gm)
    assert len(_dummies(gm)) == 2 * 4 + 6 * 2
    assert not re.search(r"\bm\s*=", text, re.I)


def test_odd_and_even_finger_counts(tmp_path):
    """The enable switch at 2 fingers ends on its source at both sides, and the
    PMOS inverter at 3 ends on ENB at the right, with fingers of w/3 shown to
    six digits."""
    sizes = json.loads(SIZES.read_text())
    sizes["devices"]["enable"].update(ng=2)
    sizes["devices"]["inverter_p"].update(w_um=1.0, ng=3)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    text = netlist.write_core(netlist.read_sizes(path), tmp_path, source="the test case").read_text()
    gm = _subcircuits(text)["vco_gm"]["lines"]
    assert _dummies(gm) == _expected_dummies(gm)
    dummies = {line[0]: line for line in _dummies(gm)}
    assert dummies["XDE1"][1:5] == ["REF", "VSS", "REF", "VSS"] and _value(dummies["XDE1"], "w") == "1u"
    assert dummies["XDE2"][1:5] == ["REF", "VSS", "REF", "VSS"]
    assert dummies["XDIP1"][1:5] == ["VDD", "VDD", "VDD", "VDD"]
    assert dummies["XDIP2"][1:5] == ["ENB", "VDD", "ENB", "VDD"] and _value(dummies["XDIP2"], "w") == "0.333333u"
    assert not re.search(r"\bm\s*=", text, re.I)


# -----------------------------------------------------------------------------
# Bad sizes.json
# -----------------------------------------------------------------------------

def _changed(change):
    sizes = json.loads(SIZES.read_text())
    change(sizes)
    return json.dumps(sizes)


BAD = {
    "empty":       "",
    "not-json":    SIZES.read_text()[:200],
    "list":        "[1, 2]",
    "no-devices":  _changed(lambda sizes: sizes.pop("devices")),
    "no-pair":     _changed(lambda sizes: sizes["devices"].pop("pair_n")),
    "wrong-model": _changed(lambda sizes: sizes["devices"]["pair_p"].update(model="sg13_lv_nmos")),
    "nan-width":   _changed(lambda sizes: sizes["devices"]["tail"].update(w_um=float("nan"))),
    "negative":    _changed(lambda sizes: sizes["bank"]["unit"].update(w_um=-8.9)),
    "short":       _changed(lambda sizes: sizes["devices"]["pair_n"].update(l_um=0.1)),
    "fingers":     _changed(lambda sizes: sizes["devices"]["pair_n"].update(ng=2.5)),
    "odd-pair":    _changed(lambda sizes: sizes["devices"]["pair_p"].update(ng=95)),
    "thin-finger": _changed(lambda sizes: sizes["devices"]["inverter_n"].update(ng=8)),
    "bits":        _changed(lambda sizes: sizes["bank"].update(bits=3)),
    "ratio":       _changed(lambda sizes: sizes.update(ratio=25)),
    "tail":        _changed(lambda sizes: sizes.update(tail_ua=250.0)),
    "no-startup":  _changed(lambda sizes: sizes.pop("startup_ua")),
    "bends":       _changed(lambda sizes: sizes["varactor"]["bias"].update(b=-1)),
    "fixed":       _changed(lambda sizes: sizes["bank"]["fixed"].update(count="one")),
}


def _run(capsys, *argv):
    try:
        code = cli.main([str(arg) for arg in argv])
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err.strip().splitlines()


@pytest.fixture()
def tank_json(tmp_path, stack):
    return tank.write(json.loads(CHOSEN.read_text()), stack, tmp_path / "spiral")[-1]


@pytest.mark.parametrize("case", BAD)
def test_bad_sizes_are_refused_with_one_line(capsys, tmp_path, tank_json, case):
    sizes = tmp_path / "sizes.json"
    sizes.write_text(BAD[case])
    out = tmp_path / "out"
    code, _, lines = _run(capsys, "netlists", "--tank", tank_json, "--sizes", sizes, "--out", out)
    assert code == 2 and len(lines) == 1, lines
    assert lines[0].startswith("fouvo netlists: ") and str(sizes) in lines[0]
    assert not out.exists()


def test_read_sizes_names_the_key(tmp_path):
    sizes = tmp_path / "sizes.json"
    sizes.write_text(BAD["wrong-model"])
    with pytest.raises(FouvoError, match=r": devices\.pair_p\.model is 'sg13_lv_nmos', not sg13_lv_pmos$"):
        netlist.read_sizes(sizes)
    sizes.write_text(BAD["ratio"])
    with pytest.raises(FouvoError, match="not ratio 25 times the reference"):
        netlist.read_sizes(sizes)
    sizes.write_text(BAD["odd-pair"])
    with pytest.raises(FouvoError, match=r": devices\.pair_p\.ng is 95, but a pair drawn in two rows needs an even"):
        netlist.read_sizes(sizes)


def test_missing_sizes_render_the_spiral_and_say_so(capsys, tmp_path, tank_json):
    out = tmp_path / "out"
    stale = out / "netlists" / "vco_core.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text("* old\n")
    missing = tmp_path / "vco" / "sizes.json"
    code, printed, lines = _run(capsys, "netlists", "--tank", tank_json, "--sizes", missing, "--out", out)
    assert code == 0 and not lines
    assert (out / "netlists" / "spiral.spice").is_file() and (out / "extracted" / "spiral.spice").is_file()
    assert not stale.exists()
    assert f"vco_core not rendered: {missing} is missing; run 'fouvo size-vco' first" in printed
    assert "was removed" in printed


def test_hand_made_sizes_are_not_rendered_by_the_command(capsys, tmp_path, tank_json):
    """The command renders only the sizes of a run, with its divider, verdict
    and tank (tests/test_run_identity.py); the hand-made case has none."""
    out = tmp_path / "out"
    code, _, lines = _run(capsys, "netlists", "--tank", tank_json, "--sizes", SIZES, "--out", out)
    assert code == 2 and len(lines) == 1 and "varactor.divider is missing" in lines[0]
    assert not out.exists()
