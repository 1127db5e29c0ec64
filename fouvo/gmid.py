# -----------------------------------------------------------------------------
# gmid.py   Device tables of the thin-oxide MOS devices
# -----------------------------------------------------------------------------

import json
import math
import os
import zipfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from fouvo import FouvoError, files, ngspice
from fouvo import corners as corner_entries

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PROCESSES = corner_entries.PROCESSES

# stored quantities, per um of width where a unit says so
UNITS = {
    "id":    "A/um",
    "gm":    "S/um",
    "gds":   "S/um",
    "cgg":   "F/um",
    "cgs":   "F/um",
    "cgd":   "F/um",
    "cdg":   "F/um",
    "cdd":   "F/um",
    "vth":   "V",
    "vdsat": "V",
}
QUANTITIES = tuple(UNITS) + ("gm_id",)
AXES = ("l_um", "vds_v", "vgs_v")
BODY = "vsb_v"

# interpolated as logarithms, because they span decades over Vgs
_LOGARITHMIC = ("id", "gds")

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

# Kind and bounds of each [gmid] key, in the key's own unit. The lengths and
# the width of a finger are the models' own range, and the capacitances are
# read at a frequency low enough to be quasi-static at the longest length.
# The bounds also catch a value in the wrong unit (a width in nm, a voltage
# in mV, a frequency in Hz).
GRID = {
    "width_um":      ("number", 0.15,  1000.0, "um"),
    "fingers":       ("count",  1,     100,    ""),
    "l_um":          ("points", 0.13,  10.0,   "um"),
    "vds_v":         ("points", 0.0,   2.0,    "V"),
    "vgs_v":         ("pair",   0.0,   2.0,    "V"),
    "vgs_points":    ("count",  2,     1000,   ""),
    "frequency_mhz": ("number", 0.001, 10.0,   "MHz"),
    "nmos_vsb_v":    ("body",   0.0,   1.0,    "V"),
}
FINGER_UM = (0.15, 10.0)


def corners(limits, targets):
    """Corners of the locked limits, then the crossings of the targets file,
    each with its name, process, vdd, temp and kind."""
    found = [dict(entry, kind="corner") for entry in corner_entries.read(limits, "limits file")]
    if not found:
        raise FouvoError(f"{limits}: no [[corner]] entries")
    found += [dict(entry, kind="crossing")
              for entry in corner_entries.read(targets, "targets file", key="crossing", kind="crossing")]
    names = [corner["name"] for corner in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise FouvoError(f"corner names given twice: {', '.join(twice)}")
    return [{key: corner[key] for key in ("name", "process", "vdd", "temp", "kind")} for corner in found]


def _bounded(value, title, low, high, unit, verb="is"):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FouvoError(f"{title} {verb} {value!r}, not a number")
    if not math.isfinite(value):
        raise FouvoError(f"{title} {verb} {value!r}, not a finite number")
    if not low <= value <= high:
        raise FouvoError(f"{title} {verb} {value!r}, outside {low:g}{unit} to {high:g}{unit}")
    return value


def _grid_value(section, key, where):
    kind, low, high, unit = GRID[key]
    value = section[key]
    title = f"{where}: [gmid] {key}"
    unit = f" {unit}" if unit else ""
    if kind == "count":
        if isinstance(value, bool) or not isinstance(value, int):
            raise FouvoError(f"{title} is {value!r}, not a whole number")
        return _bounded(value, title, low, high, unit)
    if kind == "number":
        return float(_bounded(value, title, low, high, unit))
    if not isinstance(value, list) or not value:
        raise FouvoError(f"{title} is {value!r}, not a list of numbers")
    points = [float(_bounded(item, title, low, high, unit, verb="holds")) for item in value]
    if kind == "pair" and len(points) != 2:
        raise FouvoError(f"{title} is {value!r}, not a start and a stop")
    if kind == "points" and len(points) < 2:
        raise FouvoError(f"{title} is {value!r}, not two points or more")
    if np.any(np.diff(points) <= 0):
        raise FouvoError(f"{title} {value!r} does not rise strictly")
    return points


def load_grid(targets):
    """Sweep grid and reference device of the [gmid] table of the targets file,
    each key held to its bounds in GRID."""
    section = files.read_toml(targets, "targets file").get("gmid")
    if not isinstance(section, dict):
        raise FouvoError(f"{targets}: no [gmid] table")
    missing = [key for key in GRID if key not in section and key != "nmos_vsb_v"]
    if missing:
        raise FouvoError(f"{targets}: [gmid] has no {', '.join(missing)}")
    found = {key: _grid_value({"nmos_vsb_v": [0.0], **section}, key, targets) for key in GRID}

    per_finger = found["width_um"] / found["fingers"]
    if not FINGER_UM[0] <= per_finger <= FINGER_UM[1]:
        raise FouvoError(f"{targets}: [gmid] width_um {found['width_um']:g} over fingers {found['fingers']} gives "
                         f"{per_finger:g} um a finger, outside the models' {FINGER_UM[0]:g} um to "
                         f"{FINGER_UM[1]:g} um")
    body = found["nmos_vsb_v"]
    if body[0] != 0:
        raise FouvoError(f"{targets}: [gmid] nmos_vsb_v starts at {body[0]:g} V, not at 0 V")
    start, stop = found["vgs_v"]
    return {
        "width_um":      found["width_um"],
        "fingers":       found["fingers"],
        "l_um":          found["l_um"],
        "vds_v":         found["vds_v"],
        "vgs_v":         [float(value) for value in np.linspace(start, stop, found["vgs_points"])],
        "frequency_mhz": found["frequency_mhz"],
        "vsb_v":         {"nmos": body, "pmos": [0.0]},
    }


# -----------------------------------------------------------------------------
# Sweep deck
# -----------------------------------------------------------------------------


def _cell(i, j):
    return f"{i}_{j}"


def deck(device, corner, grid, vsb=0.0):
    """ngspice deck of one device at one corner and source-bulk bias. Each
    length and Vds gets three copies of the device: one driven at the gate
    (Id, gm, Cgg, Cdg), one at the drain (gds, Cdd, Cgd) and one at the source
    (Cgs), each terminal read through its own 0 V source. A DC sweep of Vgs
    gives Id, Vth and Vdsat, and an AC point at every Vgs the small-signal
    figures."""
    model = DEVICES[device]
    sign = 1 if device == "nmos" else -1
    width, fingers = grid["width_um"], grid["fingers"]
    lines = [f"gmid sweep of {model} at {corner['name']}",
             f".lib cornerMOSlv.lib mos_{corner['process']}",
             f".temp {corner['temp']:g}",
             # The DC sweep starts each point from the last, so the default
             # reltol would leave Id about 0.05 % off a fresh operating point.
             ".options reltol=1e-6",
             "",
             "* gate and source drives",
             "Vgate  gdc  0    dc 0" if sign > 0 else "Vgate  0    gdc  dc 0",
             "Vgg    gg   gdc  dc 0  ac 1",
             "Vgd    gd   gdc  dc 0",
             "Vgs    gs   gdc  dc 0",
             "Vsrc   ss   0    dc 0  ac 1",
             f"Vbulk  bb   0    dc {-sign * vsb:g}",
             "",
             "* drain bias and drive, one pair a Vds point"]
    for j, vds in enumerate(grid["vds_v"]):
        lines += [f"Vdg{j}  dg{j}  0  dc {sign * vds:g}",
                  f"Vdd{j}  dd{j}  0  dc {sign * vds:g}  ac 1"]
    lines += ["", "* three copies a length and Vds"]
    saved = []
    for i, length in enumerate(grid["l_um"]):
        for j in range(len(grid["vds_v"])):
            k = _cell(i, j)
            size = f"w={width:g}u l={length:g}u ng={fingers}"
            lines += [f"Vigg{k}  gg    ggg{k}  0",
                      f"Vidg{k}  dg{j}  dgg{k}  0",
                      f"Xg{k}  dgg{k} ggg{k} 0 bb  {model} {size}",
                      f"Vigd{k}  gd    ggd{k}  0",
                      f"Vidd{k}  dd{j}  ddd{k}  0",
                      f"Xd{k}  ddd{k} ggd{k} 0 bb  {model} {size}",
                      f"Vigs{k}  gs    ggs{k}  0",
                      f"Xs{k}  dg{j} ggs{k} ss bb  {model} {size}"]
            saved += [f"i(vigg{k})", f"i(vidg{k})", f"i(vigd{k})", f"i(vidd{k})", f"i(vigs{k})",
                      f"@n.xg{k}.n{model}[vth]", f"@n.xg{k}.n{model}[vdss]"]
    vgs = grid["vgs_v"]
    step = (vgs[-1] - vgs[0]) / (len(vgs) - 1)
    frequency = grid["frequency_mhz"] * 1e6
    lines += ["", ".save " + " ".join(saved), "",
              ".control",
              "set filetype=binary",
              f"dc vgate {vgs[0]:.9g} {vgs[-1]:.9g} {step:.9g}",
              "write sweep.raw",
              "set appendwrite",
              "foreach v " + " ".join(f"{value:.9g}" for value in vgs),
              "alter vgate dc = $v",
              f"ac lin 1 {frequency:.9g} {frequency:.9g}",
              "write sweep.raw",
              "end",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Sweeps
# -----------------------------------------------------------------------------


def _column(plot, name, where):
    if "index" not in plot:
        plot["index"] = {found: k for k, found in enumerate(plot["names"])}
    if name not in plot["index"]:
        raise FouvoError(f"{where}: ngspice wrote no {name}")
    return plot["data"][:, plot["index"][name]]


def _read_sweep(path, device, grid):
    """Arrays of UNITS, each (lengths, Vds points, Vgs points), from a sweep's raw file."""
    model = DEVICES[device]
    plots = ngspice.read_raw(path)
    vgs = np.array(grid["vgs_v"])
    if len(plots) != len(vgs) + 1 or not plots[0]["name"].startswith("DC"):
        raise FouvoError(f"{path}: holds {len(plots)} plots, not a DC sweep and {len(vgs)} AC points")
    sweep = plots[0]
    swept = np.abs(_column(sweep, "v(v-sweep)", path).real)
    if len(swept) != len(vgs) or np.max(np.abs(swept - vgs)) > 1e-6:
        raise FouvoError(f"{path}: the DC sweep's {len(swept)} gate points are not the table's {len(vgs)}")
    for plot in plots[1:]:
        if not plot["name"].startswith("AC") or plot["data"].shape[0] != 1 or plot["names"] != plots[1]["names"]:
            raise FouvoError(f"{path}: plot {plot['name']!r} is not a one-point AC analysis of the saved currents")
    points = {"name": "AC", "names": plots[1]["names"], "data": np.vstack([plot["data"] for plot in plots[1:]])}

    omega = 2 * math.pi * grid["frequency_mhz"] * 1e6
    shape = (len(grid["l_um"]), len(grid["vds_v"]), len(vgs))
    found = {name: np.empty(shape) for name in UNITS}
    for i in range(shape[0]):
        for j in range(shape[1]):
            k = _cell(i, j)
            found["id"][i, j] = np.abs(_column(sweep, f"i(vidg{k})", path).real)
            found["vth"][i, j] = np.abs(_column(sweep, f"v(@n.xg{k}.n{model}[vth])", path).real)
            found["vdsat"][i, j] = np.abs(_column(sweep, f"v(@n.xg{k}.n{model}[vdss])", path).real)
            small = {name: _column(points, f"i({name}{k})", path) for name in ("vigg", "vidg", "vigd", "vidd", "vigs")}
            found["gm"][i, j] = small["vidg"].real
            found["cgg"][i, j] = small["vigg"].imag / omega
            found["cdg"][i, j] = -small["vidg"].imag / omega
            found["gds"][i, j] = small["vidd"].real
            found["cdd"][i, j] = small["vidd"].imag / omega
            found["cgd"][i, j] = -small["vigd"].imag / omega
            found["cgs"][i, j] = -small["vigs"].imag / omega
    for name in ("id", "gm", "gds", "cgg", "cgs", "cgd", "cdg", "cdd"):
        found[name] /= grid["width_um"]
    bad = [name for name, values in found.items() if not np.all(np.isfinite(values))]
    if bad:
        raise FouvoError(f"{path}: {', '.join(bad)} hold values that are not finite")
    return found


def sweep(device, corner, grid, folder, kit="ihp-sg13g2", vsb=0.0):
    """Run the sweep of one device at one corner and source-bulk bias and return its arrays."""
    folder = Path(folder)
    env = ngspice.kit_folder(folder, kit)
    raw = folder / "sweep.raw"
    raw.unlink(missing_ok=True)
    ngspice.run(deck(device, corner, grid, vsb), folder, "sweep", env=env)
    found = _read_sweep(raw, device, grid)
    raw.unlink()
    return found


def _save(path, arrays):
    """npz written beside its place and moved there, so a stopped run leaves no half table."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    with open(part, "wb") as stream:
        np.savez(stream, **arrays)
    os.replace(part, path)
    return path


def build(corners_to_build, grid, folder, workers=2, kit="ihp-sg13g2", progress=None):
    """One table a corner, folder/NAME.npz, with the runs spread over workers,
    and index.json listing them last. Each source-bulk point is a run of its own,
    because one deck holding them all runs several times longer than the runs
    apart."""
    if workers < 1:
        raise FouvoError(f"workers must be 1 or more, not {workers}")
    folder = Path(folder)
    version = ngspice.version()
    body = grid.get("vsb_v", {device: [0.0] for device in DEVICES})
    jobs = [(corner, device, k) for corner in corners_to_build for device in DEVICES
            for k in range(len(body[device]))]

    def one(job):
        corner, device, k = job
        vsb = body[device][k]
        name = f"{corner['name']}_{device}" + (f"_vsb{k}" if len(body[device]) > 1 else "")
        found = sweep(device, corner, grid, folder / "runs" / name, kit, vsb)
        if progress:
            progress(f"swept {DEVICES[device]} at {corner['name']}, Vsb {vsb:g} V")
        return found

    # threads are enough, because each waits on its own ngspice process
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(one, jobs))
    results = {}
    for (corner, device, k), arrays in zip(jobs, found):
        results.setdefault((corner["name"], device), []).append(arrays)
    results = {key: {name: np.stack([arrays[name] for arrays in runs], axis=-1) for name in UNITS}
               for key, runs in results.items()}

    written = []
    for corner in corners_to_build:
        meta = {
            "corner":        corner["name"],
            "kind":          corner["kind"],
            "process":       corner["process"],
            "temp_c":        corner["temp"],
            "vdd_v":         corner["vdd"],
            "kit":           kit,
            "devices":       DEVICES,
            "width_um":      grid["width_um"],
            "fingers":       grid["fingers"],
            "frequency_mhz": grid["frequency_mhz"],
            "grid":          {"l_um": grid["l_um"], "vds_v": grid["vds_v"],
                              "vgs_v": [grid["vgs_v"][0], grid["vgs_v"][-1], len(grid["vgs_v"])],
                              "vsb_v": body},
            "bias":          "source at 0 V, bulk at -Vsb (NMOS); Vgs, Vds, Vsb and currents as magnitudes",
            "units":         UNITS,
            "ngspice":       version,
        }
        arrays = {"meta": np.array(json.dumps(meta))}
        arrays.update({axis: np.array(grid[axis]) for axis in AXES})
        for device in DEVICES:
            arrays[f"{device}_{BODY}"] = np.array(body[device])
            for name, values in results[(corner["name"], device)].items():
                arrays[f"{device}_{name}"] = values
        written.append(_save(folder / f"{corner['name']}.npz", arrays))

    index = folder / "index.json"
    part = index.with_name(index.name + ".part")
    part.write_text(json.dumps({"tables": {path.stem: path.name for path in written}, "grid": grid,
                                "ngspice": version}, indent=2) + "\n")
    os.replace(part, index)
    return written


# -----------------------------------------------------------------------------
# Interpolation
# -----------------------------------------------------------------------------

def _pchip_slopes(x, y):
    """Slopes of scipy's PchipInterpolator at four nodes, along the last axis
    of y, with x of shape (points, 4)."""
    x = x.reshape(x.shape[:1] + (1,) * (y.ndim - 2) + (4,))
    h = np.diff(x, axis=-1)
    m = np.diff(y, axis=-1) / h
    sign = np.sign(m)
    flat = (sign[..., 1:] != sign[..., :-1]) | (m[..., 1:] == 0) | (m[..., :-1] == 0)
    w1 = 2 * h[..., 1:] + h[..., :-1]
    w2 = h[..., 1:] + 2 * h[..., :-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        inner = (w1 + w2) / (w1 / m[..., :-1] + w2 / m[..., 1:])
    inner = np.where(flat, 0.0, inner)

    def edge(h0, h1, m0, m1):
        d = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
        d = np.where(np.sign(d) != np.sign(m0), 0.0, d)
        steep = (np.sign(m0) != np.sign(m1)) & (np.abs(d) > 3 * np.abs(m0))
        return np.where(steep, 3 * m0, d)

    first = edge(h[..., 0], h[..., 1], m[..., 0], m[..., 1])
    last = edge(h[..., 2], h[..., 1], m[..., 2], m[..., 1])
    return np.concatenate([first[..., None], inner, last[..., None]], axis=-1)


class _Pchip:
    """Tensor-product PCHIP on a regular grid, reduced from the last axis to
    the first as scipy's RegularGridInterpolator does, but from the four nodes
    around each point only. A slope of PCHIP depends on its two neighbours
    alone, so the result is scipy's, at a small part of its cost."""

    def __init__(self, axes, values):
        self.axes = [np.asarray(axis, dtype=float) for axis in axes]
        self.values = np.asarray(values, dtype=float)

    def __call__(self, points):
        points = np.atleast_2d(points)
        count = len(points)
        starts, intervals = [], []
        for axis, column in zip(self.axes, points.T):
            k = np.clip(np.searchsorted(axis, column, side="right") - 1, 0, len(axis) - 2)
            start = np.clip(k - 1, 0, len(axis) - 4)
            starts.append(start)
            intervals.append(k - start)

        # the 4 x 4 x ... block of nodes around each point
        offsets = np.arange(4)
        index = []
        for a, start in enumerate(starts):
            shape = [count] + [1] * len(self.axes)
            shape[a + 1] = 4
            index.append((start[:, None] + offsets).reshape(shape))
        block = self.values[tuple(index)]

        # one axis at a time, last first
        for a in range(len(self.axes) - 1, -1, -1):
            nodes = self.axes[a][starts[a][:, None] + offsets]
            slopes = _pchip_slopes(nodes, block)
            j = intervals[a]
            rows = np.arange(count)
            x0, x1 = nodes[rows, j], nodes[rows, j + 1]
            width = (x1 - x0).reshape((count,) + (1,) * (block.ndim - 2))
            t = ((points[:, a] - x0) / (x1 - x0)).reshape(width.shape)
            pick = lambda array, shift: np.take_along_axis(
                array, (j + shift).reshape((count,) + (1,) * (array.ndim - 1)), axis=-1)[..., 0]
            y0, y1, d0, d1 = pick(block, 0), pick(block, 1), pick(slopes, 0), pick(slopes, 1)
            block = ((2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * width * d0
                     + (-2 * t**3 + 3 * t**2) * y1 + (t**3 - t**2) * width * d1)
        return block


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------


class Table:
    """Device table of one corner, read from CORNER.npz."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise FouvoError(f"device table {self.path} is missing; build it with 'fouvo gmid' (make gmid)")
        try:
            with np.load(self.path, allow_pickle=False) as stored:
                arrays = {key: stored[key] for key in stored.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise FouvoError(f"device table {self.path} cannot be read: {type(error).__name__}: {error}") from None
        needed = ["meta", *AXES] + [f"{device}_{name}" for device in DEVICES for name in (BODY, *UNITS)]
        missing = [key for key in needed if key not in arrays]
        if missing:
            raise FouvoError(f"device table {self.path} has no {', '.join(missing)}; "
                             f"rebuild it with 'fouvo gmid' (make gmid)")
        try:
            self.meta = json.loads(str(arrays["meta"]))
        except json.JSONDecodeError as error:
            raise FouvoError(f"device table {self.path}: its metadata is not JSON ({error})") from None
        if not isinstance(self.meta, dict):
            raise FouvoError(f"device table {self.path}: its metadata is not a record")
        self.axes = []
        for axis in AXES:
            values = np.asarray(arrays[axis], dtype=float)
            if values.ndim != 1 or len(values) < 2 or not np.all(np.diff(values) > 0):
                raise FouvoError(f"device table {self.path}: axis {axis} does not rise strictly")
            self.axes.append(values)
        self.body = {}
        for device in DEVICES:
            values = np.asarray(arrays[f"{device}_{BODY}"], dtype=float)
            if values.ndim != 1 or len(values) < 1 or values[0] != 0 or not np.all(np.diff(values) > 0):
                raise FouvoError(f"device table {self.path}: axis {device}_{BODY} does not rise strictly from 0")
            self.body[device] = values
        self.data = {}
        for device in DEVICES:
            shape = tuple(len(values) for values in self.axes) + (len(self.body[device]),)
            for name in UNITS:
                values = np.asarray(arrays[f"{device}_{name}"], dtype=float)
                if values.shape != shape:
                    raise FouvoError(f"device table {self.path}: {device}_{name} has shape {values.shape}, "
                                     f"not {shape}")
                if not np.all(np.isfinite(values)):
                    raise FouvoError(f"device table {self.path}: {device}_{name} holds values that are not finite")
                self.data[(device, name)] = values
            with np.errstate(divide="ignore", invalid="ignore"):
                self.data[(device, "gm_id")] = self.data[(device, "gm")] / self.data[(device, "id")]
        self._interpolators = {}

    @property
    def corner(self):
        return self.meta.get("corner", self.path.stem)

    def _device(self, device):
        for key, model in DEVICES.items():
            if device in (key, model):
                return key
        raise FouvoError(f"no device {device!r} in the tables; known: {', '.join(DEVICES)}")

    def _interpolator(self, device, quantity):
        key = (device, quantity)
        if key not in self._interpolators:
            values = self.data[key]
            logarithmic = quantity in _LOGARITHMIC and np.all(values > 0)
            points = (np.log(self.axes[0]), self.axes[1], self.axes[2])
            axes = list(self.axes)
            if len(self.body[device]) > 1:
                points += (self.body[device],)
                axes.append(self.body[device])
            else:
                values = values[..., 0]
            values = np.log(values) if logarithmic else values
            if min(len(axis) for axis in axes) >= 4:
                table = _Pchip(points, values)
            else:
                table = RegularGridInterpolator(points, values, method="linear")
            self._interpolators[key] = (table, logarithmic)
        return self._interpolators[key]

    def _check(self, l, vds, vgs, vsb=0.0, device="nmos"):
        axes = (*self.axes, self.body[device])
        for value, axis, label in zip((l, vds, vgs, vsb), axes, ("L", "Vds", "Vgs", "Vsb")):
            value = np.asarray(value, dtype=float)
            unit = "um" if label == "L" else "V"
            slack = 1e-9 * max(1.0, abs(axis[-1]))
            if not np.all(np.isfinite(value)) or np.any(value < axis[0] - slack) or np.any(value > axis[-1] + slack):
                shown = value if value.ndim == 0 else value[(value < axis[0]) | (value > axis[-1])]
                raise FouvoError(f"{label} {np.round(shown, 6)} {unit} lies outside the table's {axis[0]:g} {unit} "
                                 f"to {axis[-1]:g} {unit} (corner {self.corner})")

    def lookup(self, device, quantity, l, vds, vgs, vsb=0.0):
        """One quantity at L (um), |Vds|, |Vgs| and |Vsb| (V), interpolated in
        log L, Vds, Vgs and Vsb, monotone cubic where every axis has four
        points or more; Id and gds as logarithms. Arrays broadcast. Only the
        NMOS tables hold a source-bulk axis."""
        device = self._device(device)
        if quantity not in QUANTITIES:
            raise FouvoError(f"no quantity {quantity!r} in the tables; known: {', '.join(QUANTITIES)}")
        self._check(l, vds, vgs, vsb, device)
        if quantity == "gm":
            return self.lookup(device, "gm_id", l, vds, vgs, vsb) * self.lookup(device, "id", l, vds, vgs, vsb)
        axes = (*self.axes, self.body[device])
        l, vds, vgs, vsb = np.broadcast_arrays(*(np.clip(np.asarray(value, dtype=float), axis[0], axis[-1])
                                                 for value, axis in zip((l, vds, vgs, vsb), axes)))
        columns = [np.log(l), vds, vgs] + ([vsb] if len(self.body[device]) > 1 else [])
        table, logarithmic = self._interpolator(device, quantity)
        found = table(np.stack(columns, axis=-1).reshape(-1, len(columns))).reshape(l.shape)
        found = np.exp(found) if logarithmic else found
        return float(found) if found.ndim == 0 else found

    def vgs_at(self, device, gm_id, l, vds, vsb=0.0):
        """|Vgs| at which gm/Id equals gm_id (1/V), on the side of the peak
        towards strong inversion, where gm/Id falls with Vgs."""
        device = self._device(device)
        self._check(l, vds, self.axes[2][0], vsb, device)
        vgs = self.axes[2]
        curve = np.asarray(self.lookup(device, "gm_id", np.full_like(vgs, l), np.full_like(vgs, vds), vgs, vsb))
        peak = int(np.argmax(curve))
        if not gm_id <= curve[peak]:
            raise FouvoError(f"gm/Id {gm_id:g} /V lies above the highest {curve[peak]:.4g} /V of {device} at "
                             f"L {l:g} um and Vds {vds:g} V (corner {self.corner})")
        if gm_id < curve[-1]:
            raise FouvoError(f"gm/Id {gm_id:g} /V lies below the lowest {curve[-1]:.4g} /V of {device} at "
                             f"L {l:g} um and Vds {vds:g} V, reached at Vgs {vgs[-1]:g} V (corner {self.corner})")
        k = peak + int(np.nonzero(curve[peak:] <= gm_id)[0][0])
        if k == peak:
            return float(vgs[peak])
        return float(brentq(lambda value: self.lookup(device, "gm_id", l, vds, value, vsb) - gm_id,
                            vgs[k - 1], vgs[k], xtol=1e-9))

    def at_gm_id(self, device, gm_id, l, vds, vsb=0.0):
        """Every quantity at the |Vgs| that gives gm_id, with that Vgs."""
        vgs = self.vgs_at(device, gm_id, l, vds, vsb)
        found = {name: self.lookup(device, name, l, vds, vgs, vsb) for name in QUANTITIES}
        found["vgs"] = vgs
        return found


def load(path):
    return Table(path)


def lookup(table, device, quantity, l, vds, vgs, vsb=0.0):
    """table.lookup, with table a Table or the path of CORNER.npz."""
    table = table if isinstance(table, Table) else Table(table)
    return table.lookup(device, quantity, l, vds, vgs, vsb)


def vgs_at(table, device, gm_id, l, vds, vsb=0.0):
    table = table if isinstance(table, Table) else Table(table)
    return table.vgs_at(device, gm_id, l, vds, vsb)
