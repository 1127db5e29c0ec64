# -----------------------------------------------------------------------------
# test_bench_inputs.py   Corners, table grid and bench runs held to bounds
# -----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from fouvo import FouvoError, benches, cli, crossings, gmid

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vco.limits.toml"
SMALL = ROOT / "tests" / "cases" / "gmid_small.toml"
BUILD = ROOT / "build"

TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ", "hbt": "typ"}
READERS = ("benches", "gmid", "crossings")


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


def _toml(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    if isinstance(value, float) and not math.isfinite(value):
        return "nan" if math.isnan(value) else ("inf" if value > 0 else "-inf")
    return repr(value)


@pytest.fixture()
def no_ngspice(monkeypatch, tmp_path):
    """A PATH without ngspice, so that an input let through fails as 'not on
    PATH' at once, in place of running a sweep."""
    empty = tmp_path / "no_bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))


# -----------------------------------------------------------------------------
# Corner files
# -----------------------------------------------------------------------------

def _block(changes):
    entry = {key: value for key, value in {**TT, **changes}.items() if value is not None}
    return "\n".join(f"{key} = {_toml(value)}" for key, value in entry.items()) + "\n"


def _limits(tmp_path, **changes):
    """The locked limits with the tt corner changed; a value None drops the key."""
    text = LIMITS.read_text()
    old = re.search(r'\[\[corner\]\]\nname    = "tt"\n(?:.+\n)+?hbt     = "typ"\n', text).group(0)
    path = tmp_path / "vco.limits.toml"
    path.write_text(text.replace(old, "[[corner]]\n" + _block(changes)))
    return path


def _read(reader, tmp_path, **changes):
    """Corners as one of the three readers takes them, with the tt entry changed."""
    if reader == "crossings":
        path = tmp_path / "vco.toml"
        path.write_text('[crossings]\nbenches = ["tank"]\n\n[[crossing_run]]\n' + _block(changes))
        return path, lambda: crossings.load(path)
    path = _limits(tmp_path, **changes)
    if reader == "benches":
        return path, lambda: benches.corners(path)
    return path, lambda: gmid.corners(path, SMALL)


CORNER_CASES = [
    ("vdd", 0.5, True), ("vdd", 2.0, True), ("vdd", 0.499, False), ("vdd", 2.001, False),
    ("vdd", 1200, False), ("vdd", float("nan"), False), ("vdd", "1.2", False), ("vdd", True, False),
    ("temp", -55, True), ("temp", 175.0, True), ("temp", -55.001, False), ("temp", 175.001, False),
    ("temp", 300.15, False), ("temp", float("nan"), False), ("temp", float("inf"), False),
    ("process", "sf", True), ("process", "xx", False), ("process", 1, False),
    ("res", "wcs", True), ("res", "high", False), ("cap", "bcs", True), ("cap", "max", False),
    ("hbt", "bcs", True), ("hbt", "fast", False),
    ("name", "tt_cold.2", True), ("name", 5, False), ("name", "", False), ("name", "tt/cold", False),
]


@pytest.mark.parametrize("reader", READERS)
@pytest.mark.parametrize("key, value, accepted", CORNER_CASES,
                         ids=[f"{key}-{value!r}" for key, value, _ in CORNER_CASES])
def test_corner_values_at_and_past_their_bounds(tmp_path, reader, key, value, accepted):
    """Each reader of corners holds a value to the same bounds: vdd 0.5 V to
    2 V, temp -55 C to 175 C, a process and extremes from their lists. A
    supply in mV (1200) or a temperature in K (300.15) is refused."""
    path, read = _read(reader, tmp_path, **{key: value})
    if accepted:
        found = read()
        corner = found[value] if reader == "benches" and key == "name" else \
            (found["tt"] if reader == "benches" else found[0])
        if key in ("vdd", "temp"):
            assert corner[key] == float(value)
        return
    with pytest.raises(FouvoError) as refused:
        read()
    message = str(refused.value)
    assert "\n" not in message
    assert str(path) in message
    assert f"has {key} {value!r}," in message
    if key != "name":
        assert "'tt'" in message


@pytest.mark.parametrize("reader, accepted", [("benches", False), ("gmid", True), ("crossings", False)])
@pytest.mark.parametrize("key", ["res", "cap"])
def test_missing_extreme_where_the_reader_needs_it(tmp_path, reader, accepted, key):
    """The benches and the crossing runs load the resistor and MIM extremes,
    the device tables do not."""
    path, read = _read(reader, tmp_path, **{key: None})
    if accepted:
        read()
        return
    with pytest.raises(FouvoError, match=rf"^{re.escape(str(path))}: .*'tt' has no {key}$"):
        read()


def test_limits_vdd_in_mv_is_refused(tmp_path, capsys, no_ngspice):
    """vdd = 1200 was written as .param vdd=1200 by fouvo.benches, and a
    crossing run at 1200 V failed its rows without saying why."""
    limits = _limits(tmp_path, vdd=1200)
    with pytest.raises(FouvoError, match=re.escape(f"{limits}: corner 'tt' has vdd 1200, outside 0.5 V to 2 V")):
        benches.corners(limits)
    out = tmp_path / "run"
    line = _refused(capsys, "bench", "tank", "--corner", "tt", "--limits", limits, "--build", BUILD, "--out", out)
    assert line == f"fouvo bench: {limits}: corner 'tt' has vdd 1200, outside 0.5 V to 2 V"
    assert not out.exists()
    path, read = _read("crossings", tmp_path, vdd=1200)
    with pytest.raises(FouvoError, match="crossing run 'tt' has vdd 1200, outside 0.5 V to 2 V"):
        read()


def test_limits_temp_nan_is_refused(tmp_path):
    """temp = nan was written as .temp nan by fouvo.benches."""
    limits = _limits(tmp_path, temp=float("nan"))
    with pytest.raises(FouvoError, match=re.escape(f"{limits}: corner 'tt' has temp nan, not a finite number")):
        benches.corners(limits)


def test_gmid_temp_nan_is_refused_before_any_run(tmp_path, capsys, no_ngspice):
    """fouvo gmid with temp = nan ran each sweep to the 600 s ngspice bound."""
    limits = _limits(tmp_path, temp=float("nan"))
    line = _refused(capsys, "gmid", "--limits", limits, "--targets", SMALL, "--corner", "tt", "--out", tmp_path / "gmid")
    assert line == f"fouvo gmid: {limits}: corner 'tt' has temp nan, not a finite number"


def test_header_without_res_is_one_line():
    """header() on a corner with no res raised a KeyError."""
    corner = {key: value for key, value in TT.items() if key not in ("res", "hbt")}
    with pytest.raises(FouvoError, match="^bench header: corner 'tt' has no res$"):
        benches.header(corner)
    corner["res"] = "typ"
    assert ".lib cornerRES.lib res_typ" in benches.header(corner)


# -----------------------------------------------------------------------------
# Device table grid
# -----------------------------------------------------------------------------

def _grid(tmp_path, **changes):
    """The short grid of the tests with keys of [gmid] set."""
    text = SMALL.read_text()
    for key, value in changes.items():
        line = f"{key} = {_toml(value)}"
        text, count = re.subn(rf"^{key}\s*=.*$", line, text, flags=re.M)
        if not count:
            text += line + "\n"
    path = tmp_path / "gmid.toml"
    path.write_text(text)
    return path


GRID_CASES = [
    ({"width_um": 5000}, "width_um"),
    ({"width_um": 1000.0, "fingers": 100}, None),
    ({"width_um": 1000.5, "fingers": 100}, "width_um"),
    ({"width_um": 0.149, "fingers": 1}, "width_um"),
    ({"width_um": 0.3}, None),
    ({"width_um": 0.29}, "width_um"),
    ({"width_um": 20.0}, None),
    ({"width_um": 20.002}, "width_um"),
    ({"width_um": True}, "width_um"),
    ({"fingers": 2.5}, "fingers"),
    ({"fingers": 1}, None),
    ({"fingers": 0}, "fingers"),
    ({"fingers": 101, "width_um": 101.0}, "fingers"),
    ({"fingers": "2"}, "fingers"),
    ({"l_um": [0.13, 10.0]}, None),
    ({"l_um": [0.129, 1.0]}, "l_um"),
    ({"l_um": [0.15, 10.01]}, "l_um"),
    ({"l_um": [150, 1000]}, "l_um"),
    ({"l_um": [0.15]}, "l_um"),
    ({"l_um": [0.15, float("nan")]}, "l_um"),
    ({"l_um": 0.15}, "l_um"),
    ({"vds_v": [0.0, 2.0]}, None),
    ({"vds_v": [-0.001, 0.6]}, "vds_v"),
    ({"vds_v": [0.1, 2.001]}, "vds_v"),
    ({"vds_v": [100, 600]}, "vds_v"),
    ({"vds_v": [0.6, 0.1]}, "vds_v"),
    ({"vgs_v": [0.0, 2.0]}, None),
    ({"vgs_v": [0.0, 2.001]}, "vgs_v"),
    ({"vgs_v": [0, 1200]}, "vgs_v"),
    ({"vgs_v": [0.0, 0.6, 1.2]}, "vgs_v"),
    ({"vgs_points": 2}, None),
    ({"vgs_points": 1000}, None),
    ({"vgs_points": 1}, "vgs_points"),
    ({"vgs_points": 1001}, "vgs_points"),
    ({"vgs_points": -5}, "vgs_points"),
    ({"vgs_points": 40.5}, "vgs_points"),
    ({"vgs_points": "64"}, "vgs_points"),
    ({"frequency_mhz": 0.001}, None),
    ({"frequency_mhz": 10.0}, None),
    ({"frequency_mhz": 0.000999}, "frequency_mhz"),
    ({"frequency_mhz": 10.001}, "frequency_mhz"),
    ({"frequency_mhz": 1e6}, "frequency_mhz"),
    ({"frequency_mhz": float("nan")}, "frequency_mhz"),
    ({"frequency_mhz": float("inf")}, "frequency_mhz"),
    ({"nmos_vsb_v": [0.0, 1.0]}, None),
    ({"nmos_vsb_v": [0.0, 1.001]}, "nmos_vsb_v"),
    ({"nmos_vsb_v": [0, 200, 400]}, "nmos_vsb_v"),
    ({"nmos_vsb_v": [0.2, 0.4]}, "nmos_vsb_v"),
]


@pytest.mark.parametrize("changes, refused", GRID_CASES,
                         ids=["-".join(f"{key}={value!r}" for key, value in changes.items())
                              for changes, _ in GRID_CASES])
def test_grid_values_at_and_past_their_bounds(tmp_path, changes, refused):
    """Every [gmid] key is held to its kind and bounds: a width in nm, a
    voltage in mV or a frequency in Hz is refused, as is a count that is not
    whole, each with one line that names the file and the key."""
    path = _grid(tmp_path, **changes)
    if refused is None:
        grid = gmid.load_grid(path)
        if "vgs_points" in changes:
            assert len(grid["vgs_v"]) == changes["vgs_points"]
        return
    with pytest.raises(FouvoError) as error:
        gmid.load_grid(path)
    message = str(error.value)
    assert "\n" not in message
    assert message.startswith(f"{path}: [gmid] {refused} ")


@pytest.mark.parametrize("key, value, message", [
    ("width_um", "wide", "[gmid] width_um is 'wide', not a number"),
    ("vgs_points", -5, "[gmid] vgs_points is -5, outside 2 to 1000"),
    ("frequency_mhz", float("nan"), "[gmid] frequency_mhz is nan, not a finite number"),
], ids=["width-wide", "vgs-points-negative", "frequency-nan"])
def test_gmid_command_refuses_a_bad_grid_key(tmp_path, capsys, no_ngspice, key, value, message):
    """width_um = "wide" and vgs_points = -5 raised a ValueError, and
    frequency_mhz = nan was refused only by naming a raw file."""
    path = _grid(tmp_path, **{key: value})
    line = _refused(capsys, "gmid", "--limits", LIMITS, "--targets", path, "--corner", "tt", "--out", tmp_path / "gmid")
    assert line == f"fouvo gmid: {path}: {message}"


# -----------------------------------------------------------------------------
# Rows of the crossings
# -----------------------------------------------------------------------------

def _rows(tmp_path, old, new):
    text = LIMITS.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "rows.limits.toml"
    path.write_text(text.replace(old, new))
    return path


SRF_ROW = 'figure = "tank.srf_mhz"\ncell   = "spiral"\nmin    = 866.0\n'


@pytest.mark.parametrize("new, message", [
    ('figure = "tank.srf_mhz"\ncell   = "spiral"\nmin    = 866\n', None),
    ('figure = "tank.srf_mhz"\ncell   = "spiral"\nmin    = "866 MHz"\n', "has min '866 MHz', not a finite number"),
    ('figure = "tank.srf_mhz"\ncell   = "spiral"\nmin    = nan\n', "has min nan, not a finite number"),
    ('figure = "tank.srf_mhz"\ncell   = "spiral"\nmin    = true\n', "has min True, not a finite number"),
    ('figure = "tank.srf_mhz"\ncell   = "spiral"\n', "has neither min nor max"),
    ('figure = "tank.srf_mhz"\ncell   = "spiral"\nmin    = 866.0\nmax = 865.0\n', "has min 866 above max 865"),
    ('figure = "tank.srf_mhz"\ncell   = "spiral"\nmin    = 866.0\nstretch = "yes"\n', "has stretch 'yes'"),
    ('figure = "srf_mhz"\ncell   = "spiral"\nmin    = 866.0\n', "has figure 'srf_mhz', not BENCH.NAME"),
], ids=["whole", "unit", "nan", "bool", "neither", "crossed", "stretch", "figure"])
def test_limit_rows_are_checked_when_read(tmp_path, new, message):
    path = _rows(tmp_path, SRF_ROW, new)
    if message is None:
        assert ("spiral_srf", "srf_mhz", 866.0, None, False) in crossings.rows(path)["tank"]
        return
    with pytest.raises(FouvoError, match=re.escape(f"{path}: row 'spiral_srf' {message}")):
        crossings.rows(path)


def test_crossings_refuse_a_row_with_a_unit_before_any_bench(tmp_path, capsys, no_ngspice):
    """A row min = "866 MHz" gave a TypeError after the bench had run."""
    limits = _rows(tmp_path, SRF_ROW, SRF_ROW.replace("866.0", '"866 MHz"'))
    targets = tmp_path / "vco.toml"
    targets.write_text('[crossings]\nbenches = ["tank"]\n\n[[crossing_run]]\n' + _block({"name": "tt_run"}))
    out = tmp_path / "crossings"
    line = _refused(capsys, "crossings", "--targets", targets, "--limits", limits, "--build", BUILD,
                    "--workers", 1, "--out", out)
    assert line == f"fouvo crossings: {limits}: row 'spiral_srf' has min '866 MHz', not a finite number"
    assert not out.exists()


# -----------------------------------------------------------------------------
# Bench figures
# -----------------------------------------------------------------------------

def test_asymmetry_refuses_an_infinite_swing():
    """asymmetry(inf, 300) returned nan."""
    for swings in ((math.inf, 300.0), (300.0, math.nan), (-math.inf, 300.0)):
        with pytest.raises(FouvoError, match="no asymmetry"):
            benches.asymmetry(*swings)
    assert benches.asymmetry(330.0, 270.0) == pytest.approx(20.0)


def test_leeson_refuses_an_infinite_temperature():
    """leeson_dbc at an infinite temperature returned inf."""
    for temperature in (math.inf, math.nan, -273.15, True):
        with pytest.raises(FouvoError, match="Leeson's expression needs a finite temperature"):
            benches.leeson_dbc(433e6, 600e3, 5.0, 2.0, 100e-6, temperature)
    assert math.isfinite(benches.leeson_dbc(433e6, 600e3, 5.0, 2.0, 100e-6, 175.0))


def test_cover_refuses_a_nan_centre():
    """cover() with a NaN centre returned (0.0, None, None)."""
    bands = [(425.0, 441.0)]
    with pytest.raises(FouvoError, match="centre of the cover is nan MHz"):
        benches.cover(bands, centre=math.nan)
    with pytest.raises(FouvoError, match="not a finite number"):
        benches.cover([(425.0, math.inf)])
    assert benches.cover(bands) == pytest.approx((100 * 8 / 433, 425.0, 441.0))


# -----------------------------------------------------------------------------
# fouvo bench
# -----------------------------------------------------------------------------

def test_bench_errors_reach_the_user_as_one_line(tmp_path, capsys, no_ngspice):
    """fouvo.benches had no command line, so its FouvoErrors reached a caller
    as tracebacks: a missing netlist, an unknown corner or bench."""
    out = tmp_path / "run"
    line = _refused(capsys, "bench", "startup", "--corner", "tt", "--limits", LIMITS, "--build", tmp_path / "empty",
                    "--out", out)
    assert line == (f"fouvo bench: run make first; missing {tmp_path / 'empty' / 'spiral' / 'spiral_pi.spice'}, "
                    f"{tmp_path / 'empty' / 'netlists' / 'vco_core.spice'}")
    line = _refused(capsys, "bench", "tank", "--corner", "hot", "--limits", LIMITS, "--out", out)
    assert line == f"fouvo bench: no corner 'hot' in {LIMITS}; known: tt, ss, ff"
    line = _refused(capsys, "bench", "phase", "--corner", "tt")
    assert line.startswith("fouvo bench: argument NAME: invalid choice: 'phase'")
    assert not out.exists()


def test_bench_command_prints_the_tank_figures(tmp_path, capsys):
    """The shortest bench, run once at tt on the built spiral."""
    missing = [str(path) for path in (BUILD / "spiral" / "inductor2.spice", BUILD / "extracted" / "spiral.spice")
               if not path.is_file()]
    if missing:
        pytest.fail(f"run make first; missing {', '.join(missing)}")
    code, out, err = _run(capsys, "bench", "tank", "--corner", "tt", "--limits", LIMITS, "--build", BUILD,
                          "--out", tmp_path / "tank")
    assert code == 0, err
    lines = out.splitlines()
    assert lines[-1] == f"wrote {tmp_path / 'tank' / 'tank.out'}"
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines[:-1])
    assert {"srf_mhz", "rp_ohm", "l_nh", "srf_single_mhz"} <= set(figures)
    assert 866.0 <= float(figures["srf_mhz"]) < 2000.0
    assert float(figures["rp_ohm"]) > 0 and float(figures["l_nh"]) > 0
    assert "* run at tt, 1.2 V, 27 C, res typ, cap typ" in (tmp_path / "tank" / "tank.sp").read_text()
