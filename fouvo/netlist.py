# -----------------------------------------------------------------------------
# netlist.py   SPICE netlists rendered from the Jinja2 templates
# -----------------------------------------------------------------------------

from pathlib import Path

import jinja2

from fouvo import FouvoError, files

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
