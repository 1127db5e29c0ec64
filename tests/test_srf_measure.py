# -----------------------------------------------------------------------------
# test_srf_measure.py   Search SRF against the tank bench, finding 14
# -----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import pytest

from fouvo import FouvoError, netlist, ngspice, tank
from fouvo.spiral import model, search

BENCH = Path(__file__).parents[1] / "benches" / "tank.sp"
HOT = 85.0

# the pick of the vco goal at 2,000 generations, the seed 1 pick of one
# search before restarts, and the octagon that the paper's max-Rp goal reaches
PICKS = [
    pytest.param({"shape": "octagon", "d_um": 592.89, "w_um": 9.74, "n": 14}, id="d593"),
    pytest.param({"shape": "octagon", "d_um": 555.28, "w_um": 7.78, "n": 15}, id="d555"),
    pytest.param({"shape": "octagon", "d_um": 345.96, "w_um": 3.86, "n": 19}, id="d346"),
]


def _run(cells, folder, temperature=HOT, vdd=1.14):
    """benches/tank.sp with the cells given, at one temperature, as one ngspice run."""
    title, body = BENCH.read_text().split("\n", 1)
    deck = "\n".join([title, f".temp {temperature:g}", f".param vdd={vdd:g}", cells, body])
    output = ngspice.run(deck, folder, "tank")
    return ngspice.figures(output, ["srf_mhz", "srf_single_mhz", "rp_ohm", "l_nh"])


def _signoff_view(spiral, stack, folder):
    """inductor2.spice and the own extraction of the spiral, as tank and netlists write them."""
    paths = tank.write({"best": spiral}, stack, folder)
    written = json.loads(paths[-1].read_text())
    _, extracted = netlist.write_spiral(written, folder / "build")
    # The kit's device line becomes an instance of the inductor2 view, as signoff places it.
    device = re.sub(r"^L1\b", "XL1", extracted.read_text(), flags=re.M)
    return written, paths[1].read_text() + device


def _judged(spiral, stack, targets):
    """Figures of one spiral as the search judges it."""
    bounds = search.limits(spiral["shape"], targets, targets["goal"])
    figures, _, rejected = search.judge(spiral["shape"], spiral["d_um"], spiral["w_um"], spiral["n"], stack, bounds)
    assert not bool(rejected)
    return model.scalar(figures), bounds


# -----------------------------------------------------------------------------
# Search constraint against the bench
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("pick", PICKS)
def test_search_srf_is_the_bench_srf(pick, stack, targets, tmp_path):
    """The search's SRF (lumped model, Rs at 85 C) and benches/tank.sp on the
    sign-off view at 85 C measure one thing, within 1 %. The single-ended SRF
    lies more than 10 % lower, so a swapped convention fails here."""
    judged, bounds = _judged(pick, stack, targets)
    assert bounds["srf_temperature_c"] == HOT
    spiral = {**pick, "s_um": judged["s_um"], "srf_temperature_c": bounds["srf_temperature_c"]}
    written, cells = _signoff_view(spiral, stack, tmp_path)
    assert written["srf_mhz"] == pytest.approx(judged["srf_mhz"], rel=1e-9)

    bench = _run(cells, tmp_path)
    assert bench["srf_mhz"] == pytest.approx(judged["srf_mhz"], rel=0.01)
    assert bench["srf_mhz"] >= bounds["srf_min_mhz"] * 0.99
    assert bench["srf_single_mhz"] < 0.9 * bench["srf_mhz"]


@pytest.mark.parametrize("pick", PICKS)
def test_single_ended_srf_of_the_signoff_view(pick, stack, targets, tmp_path):
    """With LB grounded the sign-off view has the whole plate capacitance of LA
    across the spiral, against a quarter of it balanced, so its single-ended
    SRF is sqrt(1/(L (Cacross + Cox/2)) - (Rs/L)^2) / 2 pi with Rs at 85 C. The
    tool's own single-ended figure (srf_y11_mhz) is that of spiral_pi, whose
    plate capacitance is spread over the middle node, and is held to the bench
    in the test below."""
    judged, bounds = _judged(pick, stack, targets)
    spiral = {**pick, "s_um": judged["s_um"], "srf_temperature_c": bounds["srf_temperature_c"]}
    written, cells = _signoff_view(spiral, stack, tmp_path)
    bench = _run(cells, tmp_path)

    values = written["elements"]
    hot_rs = values["rs_ohm"] * (1 + values["tc1"] * (HOT - values["tnom_c"]))
    across = values["cacross_f"] + values["cox_f"] / 2
    single = math.sqrt(1 / (values["l_h"] * across) - (hot_rs / values["l_h"]) ** 2) / (2 * math.pi) / 1e6
    assert bench["srf_single_mhz"] == pytest.approx(single, rel=0.01)


@pytest.mark.parametrize("pick", PICKS)
def test_bench_on_spiral_pi_gives_the_tool_figures(pick, stack, targets, tmp_path):
    """On spiral_pi both of the bench's SRFs measure the network of the tool's
    effective figures, so they agree within 1 % at 85 C."""
    judged, _ = _judged(pick, stack, targets)
    _, values = tank.elements({**pick, "s_um": judged["s_um"]}, stack)
    effective = tank.effective(values, temperature=HOT)
    wrapper = ".subckt spiral LA LB VSS\nX1 LA LB VSS spiral_pi\n.ends spiral\n"
    bench = _run(tank.pi_model(values, "a test") + wrapper, tmp_path)
    assert bench["srf_mhz"] == pytest.approx(effective["srf_diff_mhz"], rel=0.01)
    assert bench["srf_single_mhz"] == pytest.approx(effective["srf_y11_mhz"], rel=0.01)


def test_no_resonance_in_the_sweep_fails(tmp_path):
    """A spiral that does not resonate below the bench's 20 GHz voids the run."""
    cells = ".subckt spiral LA LB VSS\nL1 LA n1 1n\nR1 n1 LB 1\nC1 LA LB 1f\n.ends spiral\n"
    with pytest.raises(FouvoError, match="srf"):
        _run(cells, tmp_path)


def test_missing_single_ended_resonance_fails(tmp_path):
    """10 pH from LA to VSS (blocked at DC) pushes the LB-grounded resonance far
    past 20 GHz, while 400 pF from LB to VSS keeps a balanced one at 2.5 GHz.
    The missing srf_single_mhz fails the run rather than leaving it out."""
    cells = (".subckt spiral LA LB VSS\nL1 LA n1 100n\nR1 n1 LB 1\nC1 LA LB 10f\n"
             "L2 LA n2 10p\nR2 n2 n3 0.01\nC2 n3 VSS 1\nC3 LB VSS 400p\n.ends spiral\n")
    with pytest.raises(FouvoError, match="srf_single"):
        _run(cells, tmp_path)
