# -----------------------------------------------------------------------------
# test_gmid.py   Device tables against direct ngspice runs
# -----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from fouvo import FouvoError, cli, gmid, ngspice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vco.limits.toml"
TARGETS = ROOT / "targets" / "vco.toml"
SMALL = ROOT / "tests" / "cases" / "gmid_small.toml"

BOLTZMANN_OVER_Q = 8.617333262e-5

# one device at one bias, read from the PSP operating-point variables
DIRECT = """direct operating point of {model}
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
Vg   g  0  dc {vg}
Vd   d  0  dc {vd}
Vb   b  0  dc {vb}
Xm   d g 0 b  {model} w={width}u l={length}u ng={fingers}

.control
op
let id  = abs(@n.xm.n{model}[ids])
let gm  = @n.xm.n{model}[gm]
let gds = @n.xm.n{model}[gds]
let cgg_op    = @n.xm.n{model}[cgg]
let cgg_total = @n.xm.n{model}[cgg] + @n.xm.n{model}[cgsol] + @n.xm.n{model}[cgdol]
let cdd_op    = @n.xm.n{model}[cdd]
let cdd_total = @n.xm.n{model}[cdd] + @n.xm.n{model}[cgdol] + @n.xm.n{model}[cjd]
echo "id = $&id"
echo "gm = $&gm"
echo "gds = $&gds"
echo "cgg_op = $&cgg_op"
echo "cgg_total = $&cgg_total"
echo "cdd_op = $&cdd_op"
echo "cdd_total = $&cdd_total"
.endc
.end
"""


def _direct(device, corner, length, vds, vgs, folder, width=None, fingers=None, vsb=0.0):
    """Operating point of the tables' own reference device, per um of width."""
    grid = gmid.load_grid(TARGETS)
    width = grid["width_um"] if width is None else width
    fingers = grid["fingers"] if fingers is None else fingers
    sign = 1 if device == "nmos" else -1
    deck = DIRECT.format(model=gmid.DEVICES[device], process=corner["process"], temp=f"{corner['temp']:g}",
                         vg=sign * vgs, vd=sign * vds, vb=-sign * vsb, width=width, length=length, fingers=fingers)
    env = ngspice.kit_folder(folder)
    output = ngspice.run(deck, folder, f"direct_{device}", env=env)
    found = ngspice.figures(output, ["id", "gm", "gds", "cgg_op", "cgg_total", "cdd_op", "cdd_total"])
    return {name: value / width for name, value in found.items()}


@pytest.fixture(scope="module")
def tt_table(tmp_path_factory):
    """The tt table as `fouvo gmid` builds it, on the project's own grid."""
    folder = tmp_path_factory.mktemp("gmid")
    status = cli.main(["gmid", "--limits", str(LIMITS), "--targets", str(TARGETS), "--corner", "tt",
                       "--out", str(folder)])
    assert status == 0
    return gmid.load(folder / "tt.npz")


@pytest.fixture(scope="module")
def tt_corner():
    return next(corner for corner in gmid.corners(LIMITS, TARGETS) if corner["name"] == "tt")


# -----------------------------------------------------------------------------
# Against ngspice
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("device, length, vds, vgs", [("nmos", 0.15, 0.6, 0.6), ("pmos", 0.15, 0.6, 0.8)])
def test_table_point_against_direct_op(tt_table, tt_corner, tmp_path, device, length, vds, vgs):
    """A grid point of the table (AC currents of three driven copies) against
    the PSP operating-point variables of one device at the same bias, within
    1 %. The op's cgg leaves out the overlap, so cgsol and cgdol are added."""
    direct = _direct(device, tt_corner, length, vds, vgs, tmp_path)
    look = lambda name: tt_table.lookup(device, name, length, vds, vgs)
    assert look("gm_id") == pytest.approx(direct["gm"] / direct["id"], rel=0.01)
    assert look("id") == pytest.approx(direct["id"], rel=0.01)
    assert look("gds") == pytest.approx(direct["gds"], rel=0.01)
    assert look("cgg") == pytest.approx(direct["cgg_total"], rel=0.01)


@pytest.mark.parametrize("device, length, vds, vgs", [("nmos", 0.17, 0.37, 0.47), ("nmos", 0.63, 0.62, 0.33),
                                                     ("pmos", 0.24, 0.55, 0.71), ("pmos", 0.45, 0.13, 0.95)])
def test_between_grid_points_against_direct_op(tt_table, tt_corner, tmp_path, device, length, vds, vgs):
    """Between grid points in L, Vds and Vgs the interpolation stays within
    1 % for gm/Id and Cgg, 2 % for Id/W and 3 % for gds."""
    direct = _direct(device, tt_corner, length, vds, vgs, tmp_path)
    look = lambda name: tt_table.lookup(device, name, length, vds, vgs)
    assert look("gm_id") == pytest.approx(direct["gm"] / direct["id"], rel=0.01)
    assert look("cgg") == pytest.approx(direct["cgg_total"], rel=0.01)
    assert look("id") == pytest.approx(direct["id"], rel=0.02)
    assert look("gds") == pytest.approx(direct["gds"], rel=0.03)


@pytest.mark.parametrize("vsb, vgs", [(0.3, 0.45), (0.7, 0.5)])
def test_source_bulk_bias_against_direct_op(tt_table, tt_corner, tmp_path, vsb, vgs):
    """The NMOS table between its source-bulk points against a device with its
    bulk below its source: gm/Id within 1 %, Id within 2 %, and the body
    effect itself (Id against Vsb = 0) far larger than that."""
    direct = _direct("nmos", tt_corner, 0.15, 0.4, vgs, tmp_path, vsb=vsb)
    look = lambda name, body: tt_table.lookup("nmos", name, 0.15, 0.4, vgs, body)
    assert look("gm_id", vsb) == pytest.approx(direct["gm"] / direct["id"], rel=0.01)
    assert look("id", vsb) == pytest.approx(direct["id"], rel=0.02)
    assert look("id", 0.0) > 1.3 * direct["id"]


def test_pmos_has_no_source_bulk_axis(tt_table):
    assert tt_table.lookup("pmos", "id", 0.15, 0.4, 0.4, 0.0) > 0
    with pytest.raises(FouvoError, match="Vsb .* outside"):
        tt_table.lookup("pmos", "id", 0.15, 0.4, 0.4, 0.1)


def test_local_pchip_is_scipys(tt_table):
    """The four-node interpolation gives scipy's tensor-product PCHIP at random
    points, on the three axes of the PMOS and the four of the NMOS."""
    rng = np.random.default_rng(7)
    count = 300
    points = [np.exp(rng.uniform(np.log(0.13), np.log(1.0), count)), rng.uniform(0.05, 0.8, count),
              rng.uniform(0.0, 1.26, count)]
    for device, body in (("pmos", None), ("nmos", rng.uniform(0.0, 0.8, count))):
        values = tt_table.data[(device, "cgg")]
        axes = [np.log(tt_table.axes[0]), tt_table.axes[1], tt_table.axes[2]]
        columns = [np.log(points[0]), points[1], points[2]]
        if body is None:
            values = values[..., 0]
        else:
            axes.append(tt_table.body[device])
            columns.append(body)
        scipy = RegularGridInterpolator(axes, values, method="pchip")(np.stack(columns, axis=-1))
        ours = tt_table.lookup(device, "cgg", *points, 0.0 if body is None else body)
        assert np.max(np.abs(ours / scipy - 1)) < 1e-9


def test_op_capacitances_leave_out_overlap_and_junction(tt_table, tt_corner, tmp_path):
    """NMOS 100/0.15 um in 20 fingers, Vds 0.6 V, Vgs 0.6 V at tt: the op's
    cgg holds about a third of the AC gate capacitance and its cdd almost none
    of the AC drain capacitance. With cgsol and cgdol added the gate agrees
    within 0.1 %; with cgdol and cjd added the drain still lies 1.6 % under
    AC, so the table takes every capacitance from AC."""
    direct = _direct("nmos", tt_corner, 0.15, 0.6, 0.6, tmp_path)
    cgg = tt_table.lookup("nmos", "cgg", 0.15, 0.6, 0.6)
    cdd = tt_table.lookup("nmos", "cdd", 0.15, 0.6, 0.6)
    assert direct["cgg_op"] < 0.4 * cgg
    assert direct["cdd_op"] < 0.05 * cdd
    assert direct["cgg_total"] == pytest.approx(cgg, rel=1e-3)
    assert direct["cdd_total"] == pytest.approx(cdd, rel=0.03)
    assert direct["cdd_total"] < cdd


# -----------------------------------------------------------------------------
# Hand checks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("length", [0.15, 1.0])
def test_weak_inversion_slope(tt_table, tt_corner, device, length):
    """The peak gm/Id in weak inversion is 1 / (n kT/q), with n from 1.1 to
    1.6, so a gm or an Id off by a factor of 2 cannot pass."""
    thermal = BOLTZMANN_OVER_Q * (tt_corner["temp"] + 273.15)
    vgs = tt_table.axes[2]
    peak = np.max(tt_table.lookup(device, "gm_id", np.full_like(vgs, length), np.full_like(vgs, 0.6), vgs))
    assert 1.1 <= 1 / (peak * thermal) <= 1.6


@pytest.mark.parametrize("length", [0.13, 0.15, 0.5])
@pytest.mark.parametrize("vgs", [0.6, 0.9, 1.2])
def test_pmos_carries_less_than_nmos(tt_table, length, vgs):
    """At the same |Vgs|, |Vds| and L the PMOS carries well under the NMOS's
    current a width, which a swapped pair of tables would reverse."""
    nmos = tt_table.lookup("nmos", "id", length, 0.6, vgs)
    pmos = tt_table.lookup("pmos", "id", length, 0.6, vgs)
    assert pmos < nmos / 1.5


def test_gm_id_inverse_round_trip(tt_table):
    vgs = tt_table.vgs_at("pmos", 15.0, 0.15, 0.6)
    assert tt_table.lookup("pmos", "gm_id", 0.15, 0.6, vgs) == pytest.approx(15.0, rel=1e-6)
    found = tt_table.at_gm_id("nmos", 10.0, 0.2, 0.45)
    assert found["gm"] / found["id"] == pytest.approx(10.0, rel=1e-3)
    assert found["vgs"] > tt_table.vgs_at("nmos", 20.0, 0.2, 0.45)


def test_table_records_its_corner(tt_table, tt_corner):
    meta = tt_table.meta
    assert (meta["corner"], meta["temp_c"], meta["vdd_v"]) == ("tt", tt_corner["temp"], tt_corner["vdd"])
    grid = gmid.load_grid(TARGETS)
    assert (meta["width_um"], meta["fingers"]) == (grid["width_um"], grid["fingers"])
    assert meta["ngspice"].startswith("ngspice-")


def test_crossing_temperature_reaches_ngspice(tmp_path):
    """A cold crossing of the short grid against the hot ss corner: the weak
    inversion slope follows each one's own temperature."""
    status = cli.main(["gmid", "--limits", str(LIMITS), "--targets", str(SMALL), "--corner", "ss_0c", "ss",
                       "--out", str(tmp_path)])
    assert status == 0
    peaks = {}
    for name in ("ss_0c", "ss"):
        table = gmid.load(tmp_path / f"{name}.npz")
        thermal = BOLTZMANN_OVER_Q * (table.meta["temp_c"] + 273.15)
        peaks[name] = table.data[("nmos", "gm_id")][1, 1].max()
        assert 1.1 <= 1 / (peaks[name] * thermal) <= 1.6
    assert gmid.load(tmp_path / "ss_0c.npz").meta["temp_c"] == 0.0
    assert peaks["ss_0c"] > 1.15 * peaks["ss"]


# -----------------------------------------------------------------------------
# Limits and bad inputs
# -----------------------------------------------------------------------------

def test_point_just_outside_is_refused(tt_table):
    l_axis, vds_axis, vgs_axis = tt_table.axes
    assert tt_table.lookup("nmos", "id", l_axis[0], vds_axis[-1], vgs_axis[-1]) > 0
    with pytest.raises(FouvoError, match="Vgs .* outside"):
        tt_table.lookup("nmos", "id", 0.15, 0.6, vgs_axis[-1] + 1e-3)
    with pytest.raises(FouvoError, match="L .* outside"):
        tt_table.lookup("pmos", "gm", l_axis[0] - 1e-3, 0.6, 0.6)
    with pytest.raises(FouvoError, match="Vds .* outside"):
        tt_table.lookup("nmos", "cgg", 0.15, vds_axis[0] - 1e-3, 0.6)
    with pytest.raises(FouvoError, match="Vds .* outside"):
        tt_table.vgs_at("nmos", 10.0, 0.15, vds_axis[-1] + 1e-3)


def test_gm_id_beyond_the_curve_is_refused(tt_table):
    with pytest.raises(FouvoError, match="above the highest"):
        tt_table.vgs_at("nmos", 60.0, 0.15, 0.6)
    with pytest.raises(FouvoError, match="below the lowest"):
        tt_table.vgs_at("nmos", 0.5, 0.15, 0.6)


def test_unknown_device_and_quantity_are_refused(tt_table):
    with pytest.raises(FouvoError, match="no device"):
        tt_table.lookup("nokit_nmos", "id", 0.15, 0.6, 0.6)
    with pytest.raises(FouvoError, match="no quantity"):
        tt_table.lookup("nmos", "ft", 0.15, 0.6, 0.6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FouvoError, match="missing.*fouvo gmid"):
        gmid.load(tmp_path / "tt.npz")


def _arrays(table):
    with np.load(table.path) as stored:
        return {key: stored[key] for key in stored.files}


def test_garbled_tables_fail(tt_table, tmp_path):
    # cut short
    whole = tt_table.path.read_bytes()
    cut = tmp_path / "cut.npz"
    cut.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(FouvoError, match="cannot be read"):
        gmid.load(cut)

    # not an npz
    text = tmp_path / "text.npz"
    text.write_text("l_um, vds_v, vgs_v\n")
    with pytest.raises(FouvoError, match="cannot be read"):
        gmid.load(text)

    # wrong keys
    other = tmp_path / "other.npz"
    np.savez(other, gm=np.zeros(3))
    with pytest.raises(FouvoError, match="has no meta"):
        gmid.load(other)

    # one array of the wrong shape, one with NaN, metadata that is not JSON
    arrays = _arrays(tt_table)
    for key, value, message in [("nmos_gm", arrays["nmos_gm"][:, :, :-1], "shape"),
                                ("pmos_cgg", np.where(arrays["pmos_cgg"] > 0, np.nan, 0.0), "not finite"),
                                ("meta", np.array("{corner: tt"), "not JSON"),
                                ("vgs_v", arrays["vgs_v"][::-1].copy(), "does not rise")]:
        path = tmp_path / f"bad_{key}.npz"
        np.savez(path, **{**arrays, key: value})
        with pytest.raises(FouvoError, match=message):
            gmid.load(path)


def test_corners_come_from_the_limits(tmp_path):
    found = gmid.corners(LIMITS, TARGETS)
    assert [corner["name"] for corner in found][:3] == ["tt", "ss", "ff"]
    assert [corner["kind"] for corner in found].count("crossing") >= 2

    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n')
    with pytest.raises(FouvoError, match="no temp"):
        gmid.corners(garbled, TARGETS)
    garbled.write_text('[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.14\ntemp = 0\n')
    with pytest.raises(FouvoError, match="given twice"):
        gmid.corners(garbled, TARGETS)
    garbled.write_text('[[corner]]\nname = "tt"\nprocess = "nokit"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(FouvoError, match="process"):
        gmid.corners(garbled, TARGETS)
    with pytest.raises(FouvoError, match="missing"):
        gmid.corners(tmp_path / "none.toml", TARGETS)


def test_grid_just_past_the_model_range_is_refused(tmp_path):
    text = SMALL.read_text()
    short = tmp_path / "short.toml"
    short.write_text(text.replace("l_um          = [0.15, 1.0]", "l_um          = [0.12, 1.0]"))
    with pytest.raises(FouvoError, match="0.13 um"):
        gmid.load_grid(short)
    short.write_text(text.replace("vds_v         = [0.1, 0.6]", "vds_v         = [0.6, 0.1]"))
    with pytest.raises(FouvoError, match="rise strictly"):
        gmid.load_grid(short)
    short.write_text(text.replace("[gmid]", "[table]"))
    with pytest.raises(FouvoError, match=r"no \[gmid\]"):
        gmid.load_grid(short)
    assert gmid.load_grid(SMALL)["l_um"] == [0.15, 1.0]


# -----------------------------------------------------------------------------
# Raw files and the kit's set-up
# -----------------------------------------------------------------------------

def _raw_plot(name, flags, names, rows):
    header = [f"Title: a test", f"Plotname: {name}", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{found}\tvoltage" for k, found in enumerate(names)]
    values = np.asarray(rows)
    if flags == "complex":
        values = np.stack([values.real, values.imag], axis=-1)
    return ("\n".join(header) + "\nBinary:\n").encode() + values.astype("<f8").tobytes()


def test_raw_reader(tmp_path):
    path = tmp_path / "two.raw"
    real = _raw_plot("DC transfer characteristic", "real", ["v(v-sweep)", "i(vx)"], [[0.0, 1.0], [0.5, 2.0]])
    ac = _raw_plot("AC Analysis", "complex", ["frequency", "i(vx)"], [[1e6 + 0j, 3 - 4j]])
    path.write_bytes(real + ac)
    plots = ngspice.read_raw(path)
    assert [plot["name"] for plot in plots] == ["DC transfer characteristic", "AC Analysis"]
    assert plots[0]["data"][:, 1].tolist() == [1.0, 2.0]
    assert plots[1]["data"][0, 1] == 3 - 4j

    path.write_bytes(real + ac[:-8])
    with pytest.raises(FouvoError, match="cut short"):
        ngspice.read_raw(path)
    path.write_bytes(real.replace(b"No. Points: 2", b"No. Points: two"))
    with pytest.raises(FouvoError, match="no variable or point count"):
        ngspice.read_raw(path)
    path.write_bytes(real + b"Title: no data\n")
    with pytest.raises(FouvoError, match="no binary data"):
        ngspice.read_raw(path)
    with pytest.raises(FouvoError, match="wrote no"):
        ngspice.read_raw(tmp_path / "none.raw")


def test_kit_runs_take_one_thread(tmp_path):
    env = ngspice.kit_folder(tmp_path)
    assert env == {"PDK": "ihp-sg13g2"}
    deck = "thread count\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"threads = $num_threads\"\n.endc\n.end\n"
    assert ngspice.figures(ngspice.run(deck, tmp_path, "threads", env=env), ["threads"]) == {"threads": 1.0}
    with pytest.raises(FouvoError, match="not on this machine"):
        ngspice.kit_folder(tmp_path, "nokit")


def test_command_refuses_unknown_corner_and_no_workers(tmp_path, capsys):
    common = ["gmid", "--limits", str(LIMITS), "--targets", str(SMALL), "--out", str(tmp_path)]
    assert cli.main(common + ["--corner", "nokit"]) == 2
    assert "no corner or crossing nokit" in capsys.readouterr().err
    with pytest.raises(SystemExit) as stopped:
        cli.main(common + ["--corner", "tt", "--workers", "0"])
    assert stopped.value.code == 2
    assert "--workers" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.npz"))
