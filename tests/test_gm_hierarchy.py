# -----------------------------------------------------------------------------
# test_gm_hierarchy.py   Start-up ratio of the core built from vco_gm
# -----------------------------------------------------------------------------

import re

import pytest

from fouvo import benches

TOLERANCE = 0.005

# The flat vco_core of commit b20500b, without vco_gm and its dummies, gave
# these figures in benches/startup.sp, run by fouvo.benches.startup with one
# ngspice thread on build/netlists/vco_core.spice and build/spiral/spiral_pi.spice
# as make built them at that commit. Each code used holds its ratio at VTUNE
# 0.3 V and 0.9 V.
FLAT = {
    "tt": {"gm_ratio": 3.01901,
           "ratios":   {5: (3.90712, 3.60188), 6: (3.65198, 3.38493), 7: (3.44125, 3.20375),
                        8: (3.22871, 3.01901)}},
    "ss": {"gm_ratio": 2.24011,
           "ratios":   {5: (2.75080, 2.54288), 6: (2.55841, 2.37826), 7: (2.39880, 2.24011)}},
}


@pytest.fixture(scope="module")
def cells(built_core):
    """spiral_pi and the built vco_core, which must instantiate vco_gm."""
    core = built_core[2].read_text()
    found = re.search(r"^\.subckt\s+vco_core\b.*?^\.ends\b", core, re.M | re.S)
    if not found or not re.search(r"^XGM\s.*\svco_gm\s*$", found.group(0), re.M):
        pytest.fail(f"{built_core[2]} holds no vco_gm instance in vco_core; run make netlists")
    return built_core[1:]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_ratio_holds_through_the_hierarchy(cells, tmp_path, corner):
    """gm_ratio and the ratio of every code used at each VTUNE end, within
    0.5 % of the flat core's."""
    found = benches.startup(corner, cells, tmp_path)
    flat = FLAT[corner]
    print(f"gm_ratio at {corner}: {found['gm_ratio']:.6g} against {flat['gm_ratio']:.6g} flat, "
          f"{100 * (found['gm_ratio'] / flat['gm_ratio'] - 1):+.4f} %")
    assert found["codes_used"] == sorted(flat["ratios"])
    assert found["gm_ratio"] == pytest.approx(flat["gm_ratio"], rel=TOLERANCE)
    for code, ends in flat["ratios"].items():
        assert found["ratios"][code] == pytest.approx(ends, rel=TOLERANCE), code
