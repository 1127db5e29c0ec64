# -----------------------------------------------------------------------------
# tank.py   Pi model and sign-off view of the chosen spiral
# -----------------------------------------------------------------------------

import json
from pathlib import Path

from fouvo import FouvoError
from fouvo.spiral import model

FIELDS = ("shape", "d_um", "w_um", "s_um", "n")


# -----------------------------------------------------------------------------
# Element values
# -----------------------------------------------------------------------------

def elements(spiral, stack):
    """Element values of both views, from the lumped model alone."""
    missing = [key for key in FIELDS if key not in spiral]
    if missing:
        raise FouvoError(f"the chosen spiral has no {', '.join(missing)}")
    figures = model.scalar(model.evaluate(spiral["shape"], spiral["d_um"], spiral["w_um"], spiral["n"], stack,
                                          s=spiral["s_um"], srf_temperature=spiral.get("srf_temperature_c")))
    broken = model.broken(spiral["shape"], spiral["d_um"], spiral["w_um"], spiral["n"], stack, s=spiral["s_um"])
    if broken:
        raise FouvoError(f"the chosen spiral breaks {', '.join(broken)}")
    values = {
        "l_h":       figures["l_nh"] * 1e-9,
        "rs_ohm":    figures["rs_ohm"],
        "cox_f":     figures["cox_ff"] * 1e-15,
        "cacross_f": figures["cacross_ff"] * 1e-15,
        "tc1":       stack["wiring_tc1"],
        "tnom_c":    model.TNOM,
    }
    return figures, values


# -----------------------------------------------------------------------------
# Views
# -----------------------------------------------------------------------------

def _number(value):
    return f"{value:.6g}"


def pi_model(values, source):
    """Two sections of half L and half Rs, Cox split a quarter, a half and a
    quarter, and twice the across capacitance over each section so that the
    two in series give it once."""
    half_l, half_r = _number(values["l_h"] / 2), _number(values["rs_ohm"] / 2)
    section_c, tc1 = _number(2 * values["cacross_f"]), _number(values["tc1"])
    quarter, half = _number(values["cox_f"] / 4), _number(values["cox_f"] / 2)
    return f"""* spiral_pi: two-section pi model of the chosen spiral
* Written by fouvo tank from {source}; do not edit.
.subckt spiral_pi LA LB VSS
L1  LA   n1   {half_l}
R1  n1   MID  {half_r} tc1={tc1}
L2  MID  n2   {half_l}
R2  n2   LB   {half_r} tc1={tc1}
C1  LA   MID  {section_c}
C2  MID  LB   {section_c}
C3  LA   VSS  {quarter}
C4  MID  VSS  {half}
C5  LB   VSS  {quarter}
.ends spiral_pi
"""


def inductor2_view(values, source):
    """Series branch and across capacitance; the plate capacitance comes with the
    own extraction, because Magic counts the spiral's metal as wiring."""
    return f"""* inductor2: sign-off view of the chosen spiral
* Written by fouvo tank from {source}; do not edit.
.subckt inductor2 LA LB SUB w=1u s=1u d=1u nr_r=1
L1  LA   n1   {_number(values["l_h"])}
R1  n1   LB   {_number(values["rs_ohm"])} tc1={_number(values["tc1"])}
C1  LA   LB   {_number(values["cacross_f"])}
.ends inductor2
"""


def write(best, stack, folder):
    """spiral_pi.spice, inductor2.spice and tank.json of the best spiral."""
    spiral = best.get("best", best)
    figures, values = elements(spiral, stack)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = "the search's best.json"
    paths = [folder / "spiral_pi.spice", folder / "inductor2.spice", folder / "tank.json"]
    paths[0].write_text(pi_model(values, source))
    paths[1].write_text(inductor2_view(values, source))
    paths[2].write_text(json.dumps({**figures, "elements": values}, indent=2) + "\n")
    return paths
