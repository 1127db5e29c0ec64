# -----------------------------------------------------------------------------
# netlist.py   SPICE netlists rendered from the Jinja2 templates
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import jinja2

from fouvo import FouvoError, files
from fouvo.vco import cells

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


def environment(folder=TEMPLATES):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(name, values, folder=TEMPLATES):
    try:
        return environment(folder).get_template(name).render(**values)
    except jinja2.TemplateNotFound:
        raise FouvoError(f"template {name} is missing from {folder}") from None
    except jinja2.UndefinedError as error:
        raise FouvoError(f"template {name}: {error.message}") from None


def spiral_values(tank):
    """Drawn sizes as the kit's deck measures them, and half the plate capacitance."""
    missing = [key for key in ("w_um", "s_um", "d_in_um", "n", "cox_ff") if key not in tank]
    if missing:
        raise FouvoError(f"tank.json has no {', '.join(missing)}")
    return {"w": f"{tank['w_um']:.6g}", "s": f"{tank['s_um']:.6g}", "d_inner": f"{tank['d_in_um']:.6g}",
            "turns": f"{int(round(tank['n']))}", "plate_half": f"{tank['cox_ff'] / 2:.6g}f"}


def write_spiral(tank, build="build"):
    values = spiral_values(tank)
    build = Path(build)
    paths = [build / "netlists" / "spiral.spice", build / "extracted" / "spiral.spice"]
    texts = [render(name, values) for name in ("spiral.spice.j2", "spiral_extracted.spice.j2")]
    for path, text in zip(paths, texts):
        files.write_text(path, text)
    return paths


# -----------------------------------------------------------------------------
# VCO core
# -----------------------------------------------------------------------------

SIZES_WRITER = "'fouvo size-vco'"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
CORE_DEVICES = {
    "pair_n":          NMOS,
    "pair_p":          PMOS,
    "tail":            NMOS,
    "reference":       NMOS,
    "enable":          NMOS,
    "enable_pulldown": NMOS,
    "inverter_n":      NMOS,
    "inverter_p":      PMOS,
}
BITS = 4

# Each vco_gm device as the template connects it, given as the dummy prefix,
# the row count, the source and the drain. A pair's rows end on its source at
# both sides, so it names no drain.
GM_ROWS = {
    "pair_n":          ("XDN",  2, "TAIL", None),
    "pair_p":          ("XDP",  2, "VDD",  None),
    "tail":            ("XDT",  1, "VSS",  "TAIL"),
    "reference":       ("XDR",  1, "VSS",  "REF"),
    "enable":          ("XDE",  1, "REF",  "IREF"),
    "enable_pulldown": ("XDD",  1, "VSS",  "REF"),
    "inverter_p":      ("XDIP", 1, "VDD",  "ENB"),
    "inverter_n":      ("XDIN", 1, "VSS",  "ENB"),
}
RAILS = {NMOS: "VSS", PMOS: "VDD"}

# the kit's thin-oxide MOS models hold from L 0.13 um and a finger of 0.15 um
MOS_L_MIN_UM = 0.13
MOS_FINGER_MIN_UM = 0.15


def _um(value):
    return f"{value:.6g}u"


def _key(where, key):
    return f"{where}.{key}" if where else key


def _positive(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        shown = "missing" if not isinstance(table, dict) or key not in table else f"{value!r}, not a positive number"
        raise FouvoError(f"{_key(where, key)} is {shown}")
    return float(value)


def _whole(table, key, where, least):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value != int(value) or value < least:
        shown = "missing" if not isinstance(table, dict) or key not in table else f"{value!r}"
        raise FouvoError(f"{_key(where, key)} is {shown}, not a whole number of {least} or more")
    return int(value)


def _table(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if not isinstance(value, dict):
        raise FouvoError(f"{_key(where, key)} is missing or not an object")
    return value


def _mos(table, key, where, model):
    device = _table(table, key, where)
    where = _key(where, key)
    if device.get("model") != model:
        raise FouvoError(f"{where}.model is {device.get('model')!r}, not {model}")
    width, length = _positive(device, "w_um", where), _positive(device, "l_um", where)
    fingers = _whole(device, "ng", where, 1)
    if length < MOS_L_MIN_UM:
        raise FouvoError(f"{where}.l_um is {length:g}, below the model's {MOS_L_MIN_UM:g} um")
    if width / fingers < MOS_FINGER_MIN_UM - 1e-9:
        raise FouvoError(f"{where} has fingers of {width / fingers:.4g} um, below the model's "
                         f"{MOS_FINGER_MIN_UM:g} um")
    return {"w_um": width, "l_um": length, "ng": fingers}


def _plate(table, key, where):
    plate = _table(table, key, where)
    where = _key(where, key)
    return {"w_um": _positive(plate, "w_um", where), "l_um": _positive(plate, "l_um", where)}


def _shown(device):
    shown = {"w": _um(device["w_um"]), "l": _um(device["l_um"])}
    if "ng" in device:
        shown["ng"] = str(device["ng"])
    return shown


def read_sizes(path, complete=False):
    """sizes.json of 'fouvo size-vco', with every value that vco_core needs
    checked. complete asks for every block of the template, the gate bias
    divider too, where a hand-made case may leave it out."""
    sizes = files.read_json(path, SIZES_WRITER)
    try:
        checked = _checked(sizes, complete)
    except FouvoError as error:
        raise FouvoError(f"{path}: {error}") from None
    return {**sizes, "ratio": int(sizes["ratio"]), "checked": checked}


def _checked(sizes, complete=False):
    for key in ("iref_ua", "tail_ua", "startup_ua"):
        _positive(sizes, key, "")
    ratio = _whole(sizes, "ratio", "", 1)
    devices = _table(sizes, "devices", "")
    found = {name: _mos(devices, name, "devices", model) for name, model in CORE_DEVICES.items()}

    # half of a pair's fingers go in each of its two rows
    for name in ("pair_n", "pair_p"):
        if found[name]["ng"] % 2:
            raise FouvoError(f"devices.{name}.ng is {found[name]['ng']}, but a pair drawn in two rows needs an "
                             f"even count")

    # the tail is ratio copies of the reference unit
    tail, unit = found["tail"], found["reference"]
    if not (math.isclose(tail["w_um"], ratio * unit["w_um"], rel_tol=1e-6) and tail["ng"] == ratio * unit["ng"]
            and math.isclose(tail["l_um"], unit["l_um"], rel_tol=1e-9)):
        raise FouvoError(f"the tail ({tail['w_um']:g}/{tail['l_um']:g} um, ng {tail['ng']}) is not ratio {ratio} "
                         f"times the reference ({unit['w_um']:g}/{unit['l_um']:g} um, ng {unit['ng']})")
    if not math.isclose(sizes["tail_ua"], ratio * sizes["iref_ua"], rel_tol=1e-6):
        raise FouvoError(f"tail_ua {sizes['tail_ua']:g} is not ratio {ratio} times iref_ua {sizes['iref_ua']:g}")

    bank = _table(sizes, "bank", "")
    bits = _whole(bank, "bits", "bank", 1)
    if bits != BITS:
        raise FouvoError(f"bank.bits is {bits}, but vco_core has the {BITS} band inputs B3 to B0")
    count = _whole(_table(bank, "fixed", "bank"), "count", "bank.fixed", 0)
    found["bank"] = {
        "unit":        _plate(bank, "unit", "bank"),
        "switch_unit": _mos(bank, "switch_unit", "bank", NMOS),
        "pullup":      _mos(bank, "pullup", "bank", PMOS),
        "fixed":       {"count": count, **(_plate(bank, "fixed", "bank") if count else {})},
    }

    varactor = _table(sizes, "varactor", "")
    bias = _plate(varactor, "bias", "varactor")
    bias["b"] = _whole(_table(varactor, "bias", "varactor"), "b", "varactor.bias", 0)
    found["varactor"] = {
        "device":   _mos(varactor, "device", "varactor", PMOS),
        "coupling": _plate(varactor, "coupling", "varactor"),
        "bias":     bias,
        "divider":  None,
    }

    # The sizing always writes the divider, with no units when the gates are
    # held at VSS. Only a hand-made case may leave it out.
    if complete and "divider" not in varactor:
        raise FouvoError("varactor.divider is missing, and vco_core needs it to bias the varactor gates "
                         "(0 upper and 0 lower units hold them at VSS)")
    if "divider" in varactor:
        table = _table(varactor, "divider", "varactor")
        upper = _whole(table, "upper", "varactor.divider", 0)
        lower = _whole(table, "lower", "varactor.divider", 0)
        if bool(upper) != bool(lower):
            raise FouvoError(f"varactor.divider has {upper} upper and {lower} lower units; both or neither must be "
                             f"above zero")
        if upper:
            unit = _plate(varactor, "divider", "varactor")
            unit["b"] = _whole(table, "b", "varactor.divider", 0)
            found["varactor"]["divider"] = {**unit, "upper": upper, "lower": lower}
            held = _table(varactor, "decoupling", "varactor")
            count = _whole(held, "count", "varactor.decoupling", 0)
            found["varactor"]["decoupling"] = {"count": count,
                                               **(_plate(varactor, "decoupling", "varactor") if count else {})}
    return found


# -----------------------------------------------------------------------------
# Run of the sizing
# -----------------------------------------------------------------------------

VERDICT_KINDS = ("min", "max", "above", "within")
HEX = set("0123456789abcdef")


def _hex(value, length):
    return isinstance(value, str) and len(value) == length and set(value) <= HEX


def _identity(run, path):
    """The run identity that size-vco writes into sizes.json and verdict.json."""
    if not isinstance(run, dict) or not _hex(run.get("id"), 16):
        raise FouvoError(f"{path} carries no run identity (key run.id), so it cannot be matched to its run; "
                         f"run {SIZES_WRITER} again")
    inputs = run.get("inputs")
    if not isinstance(inputs, dict) or not _hex(inputs.get("tank"), 64) or not isinstance(run.get("tank"), dict):
        raise FouvoError(f"{path}: key run.inputs.tank or run.tank is missing or garbled; run {SIZES_WRITER} again")
    return run


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _judged_row(row, where):
    if not isinstance(row, dict):
        raise FouvoError(f"{where} is not an object")
    for key in ("name", "corner", "unit"):
        if not isinstance(row.get(key), str):
            raise FouvoError(f"{where}.{key} is missing or not a name")
    kind = row.get("kind")
    if kind not in VERDICT_KINDS:
        raise FouvoError(f"{where}.kind is {kind!r}, not one of {', '.join(VERDICT_KINDS)}")
    if not isinstance(row.get("pass"), bool):
        raise FouvoError(f"{where}.pass is missing or not true or false")
    missing = [key for key in ("value", "limit") if key not in row]
    if missing:
        raise FouvoError(f"{where}.{missing[0]} is missing")
    value, limit = row["value"], row["limit"]
    if value is not None and not _number(value):
        raise FouvoError(f"{where}.value is {value!r}, not a number or null")
    bound = (isinstance(limit, list) and len(limit) == 2 and all(_number(end) for end in limit)) if kind == "within" \
        else _number(limit)
    if limit is not None and not bound:
        raise FouvoError(f"{where}.limit is {limit!r}, not the bound of a {kind} row")


def _judged(verdict):
    """verdict.json's rows and aims, each row whole, and pass as the rows give it."""
    rows, aims = verdict.get("rows"), verdict.get("aims")
    if not isinstance(verdict.get("pass"), bool):
        raise FouvoError("key pass is missing or not true or false")
    if not isinstance(rows, list) or not rows:
        raise FouvoError("key rows is missing or empty, and a sizing judges every corner")
    if not isinstance(aims, list):
        raise FouvoError("key aims is missing or not a list")
    for label, found in (("rows", rows), ("aims", aims)):
        for index, row in enumerate(found):
            _judged_row(row, f"{label}[{index}]")
    failed = sum(not row["pass"] for row in rows)
    if verdict["pass"] != (failed == 0):
        raise FouvoError(f"pass is {str(verdict['pass']).lower()}, but {failed} of {len(rows)} rows fail")


def _inductance(figures):
    value = figures.get("l_diff_nh") if isinstance(figures, dict) else None
    return f"L {value:.2f} nH" if _number(value) else "no differential L"


def read_run(sizes_path, tank_path):
    """sizes.json for vco_core, with every block of the template, held to the
    verdict.json beside it and to the tank.json that it was sized for."""
    sizes = read_sizes(sizes_path, complete=True)
    run = _identity(sizes.get("run"), sizes_path)

    # verdict.json of the same run
    verdict_path = Path(sizes_path).with_name("verdict.json")
    verdict = files.read_json(verdict_path, SIZES_WRITER)
    try:
        _judged(verdict)
    except FouvoError as error:
        raise FouvoError(f"{verdict_path}: {error}; run {SIZES_WRITER} again") from None
    other = _identity(verdict.get("run"), verdict_path)
    if other["id"] != run["id"]:
        raise FouvoError(f"{verdict_path} is of run {other['id']}, but {sizes_path} is of run {run['id']}; "
                         f"run {SIZES_WRITER} again")

    # the tank that was sized
    if files.digest(tank_path) != run["inputs"]["tank"]:
        given = _inductance(files.read_json(tank_path, "'fouvo tank'").get("effective"))
        sized = _inductance(run["tank"])
        shown = f"although both give {given}" if given == sized else f"{given} against {sized}"
        raise FouvoError(f"{tank_path} is not the tank.json that {sizes_path} was sized for "
                         f"({run['tank'].get('path')}), {shown}; run {SIZES_WRITER} on it first")
    return sizes


def gm_dummies(found):
    """One dummy finger at each end of every MOS row of vco_gm, its gate and
    bulk on the rail and both diffusions on the net of the end it shares."""
    dummies = []
    for name, (prefix, rows, source, drain) in GM_ROWS.items():
        device, model = found[name], CORE_DEVICES[name]

        # the leftmost diffusion is a source, and they alternate from there
        right = drain if drain and device["ng"] % 2 else source
        finger = _shown({"w_um": device["w_um"] / device["ng"], "l_um": device["l_um"]})
        dummies += [{"name": f"{prefix}{k}", "drain": net, "gate": RAILS[model], "source": net,
                     "bulk": RAILS[model], "model": model, **finger}
                    for k, net in enumerate([source, right] * rows, 1)]
    return dummies


def core_values(sizes, source="sizes.json"):
    """Template values of vco_core from the checked sizes of read_sizes()."""
    found = sizes["checked"]
    bank = found["bank"]
    divider = found["varactor"]["divider"]
    unit = bank["switch_unit"]
    bits = [{"k": k, "units": 2 ** k,
             "switch": _shown({"w_um": unit["w_um"] * 2 ** k, "l_um": unit["l_um"], "ng": unit["ng"] * 2 ** k})}
            for k in range(BITS)]
    fixed = {"count": bank["fixed"]["count"]}
    if fixed["count"]:
        fixed.update(_shown(bank["fixed"]))
    values = {name: _shown(found[name]) for name in CORE_DEVICES}
    values.update(
        source=source, ratio=sizes["ratio"], bits=bits, dummies=gm_dummies(found),
        bank={"unit": _shown(bank["unit"]), "pullup": _shown(bank["pullup"]), "fixed": fixed},
        varactor={"device": _shown(found["varactor"]["device"]), "coupling": _shown(found["varactor"]["coupling"]),
                  "bias": {**_shown(found["varactor"]["bias"]), "b": str(found["varactor"]["bias"]["b"])},
                  "held": "VB" if divider else "VSS", "divider": None},
    )
    if divider:
        upper, lower = divider["upper"], divider["lower"]
        values["varactor"]["divider"] = {**_shown(divider), "b": str(divider["b"]), "lower": lower,
                                         "nodes": cells.divider_nodes(upper, lower)}
        held = found["varactor"]["decoupling"]
        values["varactor"]["decoupling"] = {"count": held["count"], **(_shown(held) if held["count"] else {})}
    return values


def write_core(sizes, build="build", source="sizes.json"):
    path = Path(build) / "netlists" / "vco_core.spice"
    files.write_text(path, render("vco_core.spice.j2", core_values(sizes, source)))
    return path
