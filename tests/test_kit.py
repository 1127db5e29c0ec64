# -----------------------------------------------------------------------------
# test_kit.py   Stack reader against the kit's files
# -----------------------------------------------------------------------------

import json

import pytest

from fouvo import FouvoError, kit


@pytest.fixture(scope="module")
def files():
    return kit.kit_files("ihp-sg13g2")


def _copy(source, target, old=None, new=None):
    text = source.read_text()
    if old is not None:
        assert old in text, f"{old!r} is not in {source}"
        text = text.replace(old, new, 1)
    target.write_text(text)
    return target


# -----------------------------------------------------------------------------
# Heights
# -----------------------------------------------------------------------------

def test_shield_height_is_hand_sum():
    """Design review, finding 11: TopMetal2 to the Metal1 shield.

    Read off the ITF by eye, bottom up: Metal1 (0.42) sits in ox1 (0.92), then
    ox2, ox3, ox4 (1.03 each), ox5 (1.34) and oxTopMetal1 (4.8), which holds
    TopMetal1 but leaves the gap of its own thickness as oxide where no
    TopMetal1 is drawn. TopMetal2 sits on the top of oxTopMetal1.
    """
    stack = kit.read_stack()
    hand = (0.92 - 0.42) + 1.03 + 1.03 + 1.03 + 1.34 + 4.8
    assert stack["heights"]["tm2_to_m1_um"] == pytest.approx(hand, abs=1e-9)
    assert hand == pytest.approx(9.73)


def test_crossover_gap_leaves_out_topmetal1():
    """Design review, finding 11: the 4.8 um oxide holds the 2.0 um TopMetal1,
    so the crossover gap is 2.8 um and not 4.8 um."""
    stack = kit.read_stack()
    assert stack["heights"]["tm2_to_tm1_um"] == pytest.approx(4.8 - 2.0, abs=1e-9)
    assert stack["metals"]["TopMetal1"]["top_um"] == pytest.approx(stack["metals"]["TopMetal2"]["bottom_um"] - 2.8)


def test_values_come_from_the_files(files):
    itf = files["itf"].read_text()
    stack = kit.read_stack()
    assert "RPSQ=0.011" in itf and stack["metals"]["TopMetal2"]["sheet_ohm"] == 0.011
    rules = json.loads(files["rules"].read_text())["drc_rules"]
    for key in ("TM2_a", "TM2_b", "TM2_bR", "TM1_a", "TV2_a", "TV2_b", "TV2_c"):
        assert stack["rules"][key] == rules[key]
    assert stack["wiring_tc1"] > 0


def test_gap_is_series_permittivity():
    layers = [{"name": "low", "bottom_um": 0.0, "top_um": 1.0, "er": 2.0},
              {"name": "high", "bottom_um": 1.0, "top_um": 3.0, "er": 4.0}]
    height, er = kit.gap(layers, 0.0, 3.0)
    assert height == 3.0
    assert er == pytest.approx(3.0 / (1.0 / 2.0 + 2.0 / 4.0))


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

def test_unknown_kit_fails():
    with pytest.raises(FouvoError, match="nokit"):
        kit.read_stack("nokit")


def test_missing_itf_fails(tmp_path):
    with pytest.raises(FouvoError, match="missing"):
        kit.read_stack(itf=tmp_path / "none.itf")


def test_missing_layer_fails(tmp_path, files):
    itf = _copy(files["itf"], tmp_path / "cut.itf", "CONDUCTOR TopMetal1", "$ CONDUCTOR TopMetal1")
    with pytest.raises(FouvoError, match="TopMetal1"):
        kit.read_stack(itf=itf)


def test_garbled_thickness_fails(tmp_path, files):
    itf = _copy(files["itf"], tmp_path / "garbled.itf", "THICKNESS=3.0 ", "THICKNESS=3.O ")
    with pytest.raises(FouvoError, match="not a number"):
        kit.read_stack(itf=itf)


def test_unreadable_line_fails(tmp_path, files):
    itf = _copy(files["itf"], tmp_path / "broken.itf", "RPSQ=0.011 }", "RPSQ=0.011")
    with pytest.raises(FouvoError, match="cannot read"):
        kit.read_stack(itf=itf)


def test_missing_rule_fails(tmp_path, files):
    rules = json.loads(files["rules"].read_text())
    del rules["drc_rules"]["TM2_b"]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(rules))
    with pytest.raises(FouvoError, match="TM2_b"):
        kit.read_stack(rules=path)


def test_garbled_rule_fails(tmp_path, files):
    rules = json.loads(files["rules"].read_text())
    rules["drc_rules"]["TV2_a"] = "0.9x"
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(rules))
    with pytest.raises(FouvoError, match="TV2_a"):
        kit.read_stack(rules=path)


def test_truncated_rule_file_fails(tmp_path, files):
    path = _copy(files["rules"], tmp_path / "rules.json")
    path.write_text(path.read_text()[:500])
    with pytest.raises(FouvoError, match="cannot read"):
        kit.read_stack(rules=path)


def test_garbled_temperature_coefficient_fails(tmp_path, files):
    models = _copy(files["models"], tmp_path / "resistors.lib", "TC1=0.00353", "TC1=0.0O353")
    with pytest.raises(FouvoError, match="TC1"):
        kit.read_stack(models=models)


def test_stack_file_round_trip(tmp_path):
    path = kit.write_stack(kit.read_stack(), tmp_path / "stack.json")
    assert kit.load_stack(path)["heights"]["tm2_to_m1_um"] == pytest.approx(9.73)
    path.write_text("{")
    with pytest.raises(FouvoError):
        kit.load_stack(path)
    with pytest.raises(FouvoError, match="missing"):
        kit.load_stack(tmp_path / "none.json")
