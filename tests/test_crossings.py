# -----------------------------------------------------------------------------
# test_crossings.py   Crossing runs: settings, judging and one real run
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from fouvo import FouvoError, crossings

ROOT = Path(__file__).resolve().parents[1]

ROWS = [("startup_margin", "gm_ratio", 2.0, None, False),
        ("core_current", "core_ma", None, 1.5, False),
        ("asymmetry", "asym_pct", -5.0, 5.0, False),
        ("phase_noise", "pn_600k_dbc", None, -100.0, True)]


def _targets(tmp_path, text):
    path = tmp_path / "vco.toml"
    path.write_text(text)
    return path


BASE = """
[crossings]
benches = ["startup"]

[[crossing]]
name    = "ss_cold"
process = "ss"
vdd     = 1.14
temp    = 0
res     = "wcs"
cap     = "wcs"

[[crossing_run]]
name = "ss_cold"
"""

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------


def test_project_crossings_cover_the_asked_cases():
    """Slow and cold, fast and hot at low supply, passives against
    transistors both ways, and the skewed processes."""
    runs = {corner["name"]: corner for corner in crossings.load()}
    assert (runs["ss_cold"]["process"], runs["ss_cold"]["temp"], runs["ss_cold"]["vdd"]) == ("ss", 0.0, 1.14)
    assert (runs["ff_hot"]["process"], runs["ff_hot"]["temp"], runs["ff_hot"]["vdd"]) == ("ff", 85.0, 1.14)
    assert any(corner["process"] == "ss" and corner["cap"] == corner["res"] == "bcs" for corner in runs.values())
    assert any(corner["process"] == "ff" and corner["cap"] == corner["res"] == "wcs" for corner in runs.values())
    assert {"sf", "fs"} <= {corner["process"] for corner in runs.values()}


def test_a_name_alone_takes_its_crossing(tmp_path):
    [corner] = crossings.load(_targets(tmp_path, BASE))
    assert corner == {"name": "ss_cold", "process": "ss", "vdd": 1.14, "temp": 0.0, "res": "wcs", "cap": "wcs",
                      "bench": ["startup"]}


@pytest.mark.parametrize("old, new, message", [
    ('[[crossing_run]]\nname = "ss_cold"', '[[crossing_run]]\nname = "nokit"', "names no"),
    ('benches = ["startup"]', 'benches = []', "not a list of bench names"),
    ('process = "ss"', 'process = "xx"', "has process"),
    ('cap     = "wcs"', 'cap     = "high"', "has cap"),
    ('vdd     = 1.14', 'vdd     = "low"', "has vdd"),
    ('name = "ss_cold"\n', '', "has no name"),
])
def test_garbled_crossings_are_refused(tmp_path, old, new, message):
    assert old in BASE
    with pytest.raises(FouvoError, match=message):
        crossings.load(_targets(tmp_path, BASE.replace(old, new)))


def test_missing_and_unreadable_files_fail(tmp_path):
    with pytest.raises(FouvoError, match="is missing"):
        crossings.load(tmp_path / "none.toml")
    with pytest.raises(FouvoError, match="is not TOML"):
        crossings.load(_targets(tmp_path, "[crossings\n"))
    with pytest.raises(FouvoError, match="no \\[\\[crossing_run\\]\\]"):
        crossings.load(_targets(tmp_path, '[crossings]\nbenches = ["startup"]\n'))


def test_rows_come_from_the_locked_limits():
    rows = crossings.rows()
    assert ("startup_margin", "gm_ratio", 2.0, None, False) in rows["startup"]
    assert ("core_current", "core_ma", None, 1.5, False) in rows["amplitude"]
    assert any(row[0] == "phase_noise" and row[4] for row in rows["noise"])


# -----------------------------------------------------------------------------
# Judging
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values, low, high, expected", [
    ([2.3, 2.1], 2.0, None, 2.1),
    ([2.1, 2.3], 2.0, None, 2.1),
    ([0.2, 0.3], None, 1.5, 0.3),
    ([0.3, 0.2], None, 1.5, 0.3),
    ([-4.0, 4.5], -5.0, 5.0, 4.5),
    ([4.5, -4.0], -5.0, 5.0, 4.5),
    ([-5.5, 4.9], -5.0, 5.0, -5.5),
])
def test_worst_value_in_both_orders(values, low, high, expected):
    assert crossings.worst(values, low, high) == expected


@pytest.mark.parametrize("printed, passes", [
    ({"gm_ratio": [2.001], "core_ma": [1.499], "asym_pct": [4.99], "pn_600k_dbc": [-99.0]}, True),
    ({"gm_ratio": [1.999], "core_ma": [1.499], "asym_pct": [4.99], "pn_600k_dbc": [-101.0]}, False),
    ({"gm_ratio": [2.001], "core_ma": [1.501], "asym_pct": [4.99], "pn_600k_dbc": [-101.0]}, False),
    ({"gm_ratio": [2.001], "core_ma": [1.499], "asym_pct": [-5.01], "pn_600k_dbc": [-101.0]}, False),
])
def test_rows_just_inside_and_past_their_limits(printed, passes):
    judged = crossings.judge(printed, ROWS)
    binding = [row["pass"] for row in judged if not row["stretch"]]
    assert all(binding) is passes
    stretch = next(row for row in judged if row["stretch"])
    assert stretch["pass"] is (printed["pn_600k_dbc"][0] <= -100.0)


def test_a_figure_not_printed_fails():
    judged = crossings.judge({"gm_ratio": [2.5]}, ROWS[:2])
    assert judged[1] == {"row": "core_current", "figure": "core_ma", "value": None, "pass": False,
                         "stretch": False, "note": "not printed"}
    with pytest.raises(FouvoError, match="no value"):
        crossings.worst([], 2.0, None)


def test_missing_build_fails(tmp_path):
    with pytest.raises(FouvoError, match="run make first"):
        crossings.cells(tmp_path)


# -----------------------------------------------------------------------------
# One real run
# -----------------------------------------------------------------------------

def test_startup_bench_at_a_crossing(tmp_path):
    """The start-up bench of the built core at slow and cold, with the rows of
    the locked limits judged on what it printed."""
    build = ROOT / "build"
    try:
        paths = crossings.cells(build)
    except FouvoError as error:
        pytest.fail(str(error))
    [corner] = [dict(one, bench=["startup"]) for one in crossings.load() if one["name"] == "ss_cold"]
    lines = []
    [result] = crossings.run([corner], paths, tmp_path, workers=1, progress=lines.append)
    [row] = result["judged"]
    assert row["row"] == "startup_margin" and row["value"] is not None
    assert row["pass"], row
    assert len(lines) == 1 and lines[0].startswith("run 1 of 1: startup at ss_cold, 1 of 1 rows met, "), lines
