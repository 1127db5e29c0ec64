# -----------------------------------------------------------------------------
# test_vco.py   Core sizing against hand sums and ngspice
# -----------------------------------------------------------------------------

import copy
import json
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from fouvo import FouvoError, cli, kit, ngspice, tank, vco
from fouvo.vco import cells, core, settings, sizing

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vco.limits.toml"
TARGETS = ROOT / "targets" / "vco.toml"
CHOSEN = ROOT / "tests" / "cases" / "chosen_spiral.json"

# The sizing's own lengths on a shorter Vds axis, about a fifth of the runs of
# the project's grid. On the spiral of the flow it sizes the same mirror ratio.
SHORT_L = "l_um          = [0.13, 0.15, 0.5, 1.0]"
SHORT_VDS = "vds_v         = [0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8]"


def _short_targets(path):
    text = TARGETS.read_text()
    text = re.sub(r"^l_um          = \[.*\]$", SHORT_L, text, count=1, flags=re.M)
    text = re.sub(r"^vds_v         = \[.*\]$", SHORT_VDS, text, count=1, flags=re.M)
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """Tank of the chosen spiral, short device tables at every corner and
    crossing, and one run of fouvo size-vco on them."""
    folder = tmp_path_factory.mktemp("vco")
    tank.write(json.loads(CHOSEN.read_text()), kit.read_stack(), folder / "spiral")
    targets = _short_targets(folder / "vco.toml")
    assert cli.main(["gmid", "--limits", str(LIMITS), "--targets", str(targets), "--workers", "2",
                     "--out", str(folder / "gmid")]) == 0
    assert cli.main(["size-vco", "--tank", str(folder / "spiral" / "tank.json"), "--gmid", str(folder / "gmid"),
                     "--targets", str(targets), "--limits", str(LIMITS), "--workers", "2",
                     "--out", str(folder / "out")]) == 0
    config, corners = settings.load(targets, LIMITS)
    tables = sizing.read_tables(folder / "gmid", corners)
    return {
        "folder":  folder,
        "targets": targets,
        "sizes":   vco.load(folder / "out" / "sizes.json"),
        "verdict": json.loads((folder / "out" / "verdict.json").read_text()),
        "config":  config,
        "corners": {corner["name"]: corner for corner in corners},
        "devices": {corner["name"]: core.Devices(tables[corner["name"]], corner) for corner in corners},
        "spiral":  sizing.read_tank(folder / "spiral" / "tank.json")[0],
    }


def _rows(verdict, name):
    return {row["corner"]: row for row in verdict["rows"] if row["name"] == name}


# -----------------------------------------------------------------------------
# Headroom at slow and cold (design review, finding 10)
# -----------------------------------------------------------------------------

def test_headroom_holds_at_slow_cold_low_supply(sized):
    """At ss, 0 C and 1.14 V the tail keeps the headroom limit over its Vdsat,
    and the check's own row says so."""
    corner = sized["corners"]["ss_cold"]
    assert (corner["vdd"], corner["temp"], corner["process"]) == (1.14, 0.0, "ss")
    row = _rows(sized["verdict"], "headroom")["ss_cold"]
    assert row["pass"] and row["value"] >= sized["config"]["headroom_min_mv"]
    found = sized["sizes"]["corners"]["ss_cold"]
    assert found["headroom_mv"] == pytest.approx((found["tail_v"] - found["tail_vdsat_v"]) * 1e3, abs=0.01)


def test_headroom_just_past_the_limit_fails(sized):
    """The supply at ss and 0 C at which the headroom meets its limit lies
    under 1.14 V; 2 mV under that supply the row fails and 2 mV over it passes."""
    design = sizing.design_of(sized["sizes"])
    config, corner = sized["config"], sized["corners"]["ss_cold"]
    table = sized["devices"]["ss_cold"].table

    def row(vdd):
        return sizing.headroom_row(core.Devices(table, {**corner, "vdd": vdd}), design, config)

    edge = brentq(lambda vdd: row(vdd)["value"] - config["headroom_min_mv"], 1.0, 1.14, xtol=1e-5)
    assert edge < 1.14
    assert not row(edge - 0.002)["pass"]
    assert row(edge + 0.002)["pass"]


# -----------------------------------------------------------------------------
# The ratio rule
# -----------------------------------------------------------------------------

def _row(code, vtune, ratio):
    return {"code": code, "vtune_v": vtune, "ratio": ratio}


def test_ratio_takes_the_worst_code_and_end_in_both_orders():
    rows = [_row(6, 0.3, 2.61), _row(8, 0.9, 2.27), _row(7, 0.9, 2.40)]
    for ordered in (rows, rows[::-1]):
        assert sizing.worst(ordered) == _row(8, 0.9, 2.27)


def test_ratio_takes_the_worst_corner_in_both_orders():
    for values in ((3.1, 2.26), (2.26, 3.1)):
        result = {"corners": {"tt": {"ratio": values[0]}, "ss": {"ratio": values[1]}, "ss_cold": {"ratio": 1.0}}}
        assert sizing.least_ratio(result, ["tt", "ss"]) == 2.26


def test_bank_loss_is_added_to_the_tank_never_taken_off_the_pairs():
    """0.55 mS of negative conductance over 0.25 mS of spiral and 0.05 mS of
    bank is 1.83, where taking the bank off the pairs would show 2.0."""
    found = sizing.ratio(0.55e-3, {"spiral": 0.25e-3, "bank": 0.05e-3, "varactor": 0.0})
    assert found == pytest.approx(0.55 / 0.30)
    assert found < (0.55e-3 - 0.05e-3) / 0.25e-3
    with pytest.raises(FouvoError, match="tank loss"):
        sizing.ratio(1e-3, {"spiral": 0.0})


def test_ratio_row_just_under_the_margin_fails():
    assert not sizing._row("ratio", "ss", 2.199, 2.2, "min")["pass"]
    assert sizing._row("ratio", "ss", 2.201, 2.2, "min")["pass"]


def _table(first, step=4.5, slope=9.0, reverse=False):
    """Codes stepping down by step MHz from first, each falling slope MHz a volt."""
    table = {(code, vtune): first - step * code - slope * (vtune - 0.3)
             for code in range(16) for vtune in (0.3, 0.6, 0.9)}
    return dict(reversed(list(table.items()))) if reverse else table


@pytest.mark.parametrize("reverse", [False, True])
def test_codes_used_above_four_fail(sized, reverse):
    """Design review, finding 16: five codes reaching 424 MHz to 442 MHz fail
    the row and four pass, whichever order the table holds. Codes step by
    4.5 MHz, each band 5.4 MHz wide."""
    config = sized["config"]
    used = sizing.codes_used(_table(470.0, reverse=reverse), config, 16)
    assert used == [6, 7, 8, 9, 10]
    assert not sizing.codes_row("ss", used, config)["pass"]
    assert sizing.codes_row("ss", used[:4], config)["pass"]
    # a step of 5.4 MHz leaves four codes in the window
    assert sizing.codes_used(_table(470.0, step=5.4, reverse=reverse), config, 16) == [5, 6, 7, 8]


@pytest.mark.parametrize("oscillating, small, fails", [
    (5, 4, ["codes_used"]),
    (4, 5, ["codes_used_small_signal"]),
    (4, 4, []),
])
def test_codes_rule_holds_oscillation_and_resonance_alike(sized, oscillating, small, fails):
    """Finding 16 on the final rule: the codes that oscillate in the window
    and the codes whose small-signal resonance reaches it are each held to
    four, so five of either fails the verdict."""
    sizes = copy.deepcopy(sized["sizes"])
    sizes["corners"]["ff"]["codes_used"] = list(range(5, 5 + oscillating))
    sizes["corners"]["ff"]["codes_used_small_signal"] = list(range(4, 4 + small))
    config, corners = sized["config"], list(sized["corners"].values())
    judged = sizing.verdict(config, corners, LIMITS, sizes)
    failed = sorted(row["name"] for row in judged["rows"] if not row["pass"] and row["corner"] == "ff")
    assert failed == fails
    assert judged["pass"] is (not fails and sized["verdict"]["pass"])


def test_design_meets_the_margin_at_every_ratio_corner(sized):
    rows = _rows(sized["verdict"], "ratio")
    for name in sized["config"]["ratio_corners"]:
        assert rows[name]["pass"] and rows[name]["limit"] == sized["config"]["margin"]
        assert rows[name]["value"] == min(vco.ratios(sized["sizes"], name).values())
    # the operating tail current against the current the margin needs with these widths
    tail = _rows(sized["verdict"], "tail_current")
    assert all(row["pass"] and row["value"] >= row["limit"] for row in tail.values())


# -----------------------------------------------------------------------------
# Loss at each code's own frequency (design review, findings 12 and 13)
# -----------------------------------------------------------------------------

def test_spiral_loss_at_the_lowest_code_end(sized):
    """A code resonating at 407 MHz at ss and 85 C is charged the spiral's loss
    at 407 MHz (Rp about 1058 ohm), not the 1192 ohm of 433 MHz."""
    spiral, corner = sized["spiral"], sized["corners"]["ss"]
    frequency = np.linspace(sized["config"]["band_mhz"][0] * 1e6, sized["config"]["band_mhz"][1] * 1e6,
                            sized["config"]["band_points"])
    found = {"corner": "ss", "frequency_hz": frequency, "codes": [0], "vtunes": [0.6],
             "bank_y": [np.zeros(frequency.size, complex)], "varactor_y": [np.zeros(frequency.size, complex)],
             "cmim_area": 1.5e-15, "cmim_edge": 4e-17, "cmim_series": 0.0}
    passives = sizing.Passives(found, sized["config"])
    across = tank.capacitance_for(spiral, 407e6, 85.0) - passives.load
    state = sizing.resonate(spiral, corner, passives, across, 0, 0.6, (300e6, 700e6, 41))
    assert state["frequency_mhz"] == pytest.approx(407.0, abs=0.01)
    assert 1 / state["losses"]["spiral"] == pytest.approx(1058, rel=0.01)
    assert 1 / tank.differential_admittance(spiral, 433e6, 85.0)[0].real == pytest.approx(1192, rel=0.01)


def test_middle_code_lands_on_the_carrier(sized):
    """Code 7 at VTUNE 0.6 V at tt oscillates within 0.1 % of 433 MHz by the
    tool's large-signal prediction on spiral_pi."""
    config = sized["config"]
    found = vco.frequencies(sized["sizes"], "tt")[(config["middle_code"], config["vtune_middle_v"])]
    assert found == pytest.approx(config["carrier_mhz"], rel=config["carrier_tolerance_pct"] / 100)
    assert _rows(sized["verdict"], "middle_frequency")["tt"]["pass"]


def test_ratios_and_frequencies_by_code_and_vtune(sized):
    """The figures the start-up and tuning benches are held to: a ratio at each
    code used and VTUNE end, a frequency at each code and VTUNE point, falling
    with VTUNE and with the code."""
    sizes = sized["sizes"]
    for name in sized["corners"]:
        ratios = vco.ratios(sizes, name)
        judged = set(vco.codes_used(sizes, name)) | set(vco.codes_used_small_signal(sizes, name))
        assert set(ratios) == {(code, vtune) for code in judged for vtune in (0.3, 0.9)}
        frequencies = vco.resonances(sizes, name)
        for (code, vtune), ratio in ratios.items():
            row = next(row for row in sizes["corners"][name]["ratios"]
                       if (row["code"], row["vtune_v"]) == (code, vtune))
            assert row["frequency_mhz"] == pytest.approx(frequencies[(code, vtune)], abs=1e-3)
            assert ratio == pytest.approx(row["g_active_us"] / row["g_tank_us"], rel=1e-4)
        assert frequencies[(7, 0.3)] > frequencies[(7, 0.9)] > frequencies[(8, 0.9)]
        oscillating = vco.frequencies(sizes, name)
        assert oscillating[(7, 0.3)] > oscillating[(7, 0.9)] > oscillating[(8, 0.9)]
    with pytest.raises(FouvoError, match="no corner"):
        vco.ratios(sizes, "nokit")


def test_varactor_tunes_one_way_over_the_pump_range(sized):
    """Design review, finding 5: with the n-well at VDD and the gate coupled and
    biased from the divider, every code falls in frequency from VTUNE 0.3 V
    to 0.9 V and from 0 V to VDD at every corner, by resonance and by
    oscillation, the band of each code reaches the next by overlap_min of
    the narrower band, and the varactor's step lies inside 0.3 V to 0.9 V."""
    names = ("tuning_fall", "oscillation_fall", "monotonic", "oscillation_monotonic", "band_overlap",
             "varactor_step_low", "varactor_step_high", "window_gap", "window_gap_l0.94", "window_gap_l1")
    for name in names:
        rows = _rows(sized["verdict"], name)
        assert set(rows) == set(sized["corners"]), name
        for corner, row in rows.items():
            assert row["pass"], (name, corner)


def _curve(middle, width=0.2, low=40.0, high=120.0):
    grid = np.round(np.arange(0, 1.2001, 0.05), 6)
    return grid, low + (high - low) / (1 + np.exp(-(grid - middle) / (width / 4.4)))


def test_step_position_of_a_logistic_step():
    """A logistic C(V) centred at 0.62 V with a 10 % to 90 % width of 0.2 V."""
    grid, curve = _curve(0.62)
    found = sizing.step_position(grid, curve)
    assert found["middle_v"] == pytest.approx(0.62, abs=0.01)
    assert found["v90_v"] - found["v10_v"] == pytest.approx(0.2, abs=0.02)
    assert found["steepest_v"] == pytest.approx(0.625, abs=0.03)


@pytest.mark.parametrize("middle, failed", [(0.44, "varactor_step_low"), (0.46, None),
                                            (0.74, None), (0.76, "varactor_step_high")])
def test_step_rows_just_inside_and_past_the_margin(sized, middle, failed):
    """With a margin of 0.05 V, 10 % points at 0.34 V and 0.36 V and 90 %
    points at 0.84 V and 0.86 V."""
    step = {"v10_v": middle - 0.1, "v90_v": middle + 0.1}
    rows = {row["name"]: row["pass"] for row in sizing.step_rows("tt", step, sized["config"])}
    assert [name for name, passed in rows.items() if not passed] == ([failed] if failed else [])


def test_step_position_of_a_garbled_curve_fails():
    grid, curve = _curve(0.6)
    with pytest.raises(FouvoError, match="does not step"):
        sizing.step_position(grid, np.full(grid.shape, 80e-15))
    with pytest.raises(FouvoError, match="not finite"):
        sizing.step_position(grid, np.where(grid == 0.5, np.nan, curve))
    with pytest.raises(FouvoError, match="three or more"):
        sizing.step_position(grid[:2], curve[:2])


@pytest.mark.parametrize("bias, vdd, expected", [(0.225, 1.2, (13, 3)), (0.12, 1.2, (18, 2)), (0.0, 1.2, (0, 0))])
def test_divider_nearest_tap_with_the_most_units(bias, vdd, expected):
    assert sizing._divider(bias, vdd, 20) == expected


def test_overlaps_of_neighbouring_bands():
    """A band of 10 MHz over the next, 8 MHz lower, overlaps by 2 MHz, a fifth
    of the narrower band; a gap shows as a negative overlap."""
    found = sizing.overlaps([(440.0, 450.0), (432.0, 442.0), (420.0, 430.0)])
    assert found[0] == pytest.approx((2.0, 0.2))
    assert found[1] == pytest.approx((-2.0, -0.2))


def test_lowest_code_from_424_to_407_mhz_is_charged_its_own_loss(sized):
    """Finding 13, on the case tests/cases/vco_low_code.json: at ss the lowest
    code used runs from 424 MHz at VTUNE 0.3 V to 407 MHz at 0.9 V. It is a
    code used, the tool charges the spiral's loss at 407 MHz there (Rp under
    that at 433 MHz), and the ratio is judged at that code end, where it is
    lowest."""
    case = json.loads((ROOT / "tests" / "cases" / "vco_low_code.json").read_text())
    spiral, corner, config = sized["spiral"], sized["corners"][case["corner"]], sized["config"]
    temperature, lowest = corner["temp"], case["lowest_code"]
    pairs_c = case["pairs"]["c_ff"] * 1e-15
    load = config["load_ff"] * 1e-15 / 2
    frequency = np.linspace(config["band_mhz"][0] * 1e6, config["band_mhz"][1] * 1e6, config["band_points"])
    omega = 2 * np.pi * frequency

    # bank codes 11 MHz apart at VTUNE 0.3 V, and a varactor that moves the lowest code to 407 MHz
    tops = [case["top_mhz"] + case["code_step_mhz"] * (lowest - code) for code in range(16)]
    bank = [tank.capacitance_for(spiral, top * 1e6, temperature) - pairs_c - load for top in tops]
    swing = (tank.capacitance_for(spiral, case["bottom_mhz"] * 1e6, temperature)
             - tank.capacitance_for(spiral, case["top_mhz"] * 1e6, temperature))
    vtunes = [0.3, 0.6, 0.9]
    found = {"corner": case["corner"], "frequency_hz": frequency, "codes": list(range(16)), "vtunes": vtunes,
             "bank_y": [1j * omega * c for c in bank],
             "varactor_y": [1j * omega * swing * (vtune - 0.3) / 0.6 for vtune in vtunes],
             "cmim_area": 1.5e-15, "cmim_edge": 4e-17, "cmim_series": 0.0}
    passives = sizing.Passives(found, config)
    table = sizing.bands(spiral, corner, passives, pairs_c, config, full=True)
    assert table[(lowest, 0.3)] == pytest.approx(case["top_mhz"], abs=0.01)
    assert table[(lowest, 0.9)] == pytest.approx(case["bottom_mhz"], abs=0.01)
    used = sizing.codes_used(table, config, 16)
    assert max(used) == lowest and len(used) <= config["max_codes"]

    # pairs of the case's conductance and capacitance, all in the NMOS pair; each pair counts half
    idle = {"w_um": 1.0, "gds": 0.0, "gm": 0.0, "cgg": 0.0, "cdd": 0.0, "cgd": 0.0, "cdg": 0.0}
    point = {"pair_n": {**idle, "gm": 2 * case["pairs"]["g_active_us"] * 1e-6, "cgg": 2 * pairs_c}, "pair_p": idle}
    rows = sizing.ratio_rows(spiral, corner, passives, point, config,
                             [(code, vtune) for code in used for vtune in (0.3, 0.9)])
    low_end = next(row for row in rows if (row["code"], row["vtune_v"]) == (lowest, 0.9))
    assert low_end["frequency_mhz"] == pytest.approx(case["bottom_mhz"], abs=0.01)
    at_407 = tank.differential_admittance(spiral, case["bottom_mhz"] * 1e6, temperature)[0].real
    at_433 = tank.differential_admittance(spiral, 433e6, temperature)[0].real
    assert low_end["g_spiral_us"] == pytest.approx(at_407 * 1e6, rel=1e-3)
    assert 1 / at_407 < 1 / at_433
    assert (sizing.worst(rows)["code"], sizing.worst(rows)["vtune_v"]) == (lowest, 0.9)
    assert sizing.worst(rows)["ratio"] < case["pairs"]["g_active_us"] * 1e-6 / at_433


# -----------------------------------------------------------------------------
# Start-up current
# -----------------------------------------------------------------------------

def test_startup_current_against_hand_calculation(sized):
    """At the start-up current each pair device carries I/2, so the negative
    conductance is I/4 (gm/Id_n + gm/Id_p - gds/Id_n - gds/Id_p), read from
    the tt table at that density; it equals 1.2 times the tank loss, the
    spiral's taken afresh at the start-up frequency. Within 3 %."""
    sizes = sized["sizes"]
    startup = sizes["startup"]
    devices = sized["devices"]["tt"]
    pair_n, pair_p = sizes["devices"]["pair_n"], sizes["devices"]["pair_p"]
    body = sizes["corners"]["tt"]["pair_n"]["vsb_v"]
    spiral = tank.differential_admittance(sized["spiral"], startup["frequency_mhz"] * 1e6, 27.0)[0].real
    loss = spiral + (startup["g_bank_us"] + startup["g_varactor_us"]) * 1e-6
    assert spiral == pytest.approx(startup["g_spiral_us"] * 1e-6, rel=1e-3)

    def net(device, size, vsb, density):
        """gm/Id less gds/Id of a diode-connected device at density (A/um)."""
        grid = np.linspace(0.1, 0.8, 1401)
        current = devices.table.lookup(device, "id", size["l_um"], grid, grid, vsb)
        v = float(np.interp(np.log(density), np.log(current), grid))
        look = lambda name: devices.table.lookup(device, name, size["l_um"], v, v, vsb)
        return look("gm_id") - look("gds") / look("id")

    current = sizes["corners"]["tt"]["tail_ua"] * 1e-6
    for _ in range(20):
        total = net("nmos", pair_n, body, current / 2 / pair_n["w_um"]) + \
            net("pmos", pair_p, 0.0, current / 2 / pair_p["w_um"])
        current = 4 * 1.2 * loss / total
    assert sizes["startup_ua"] == pytest.approx(current * 1e6, rel=0.03)
    assert sizes["startup_ua"] < sizes["corners"]["tt"]["tail_ua"] / 2


# -----------------------------------------------------------------------------
# Against ngspice
# -----------------------------------------------------------------------------

def _pairs_deck(sizes, corner):
    found = sizes["corners"][corner["name"]]
    devices = sizes["devices"]
    return "\n".join([
        f"pairs of the sized core at {corner['name']}", cells.corner_libraries(corner),
        f"Vdd   vdd  0  {corner['vdd']:g}",
        f"Vtail tail 0  {found['tail_v']:.9g}",
        f"Vla   la   0  dc {found['common_mode_v']:.9g}  ac 0.5",
        f"Vlb   lb   0  dc {found['common_mode_v']:.9g}  ac 0.5 180",
        cells._mos("XN1", "la", "lb", "tail", "0", devices["pair_n"]),
        cells._mos("XN2", "lb", "la", "tail", "0", devices["pair_n"]),
        cells._mos("XP1", "la", "lb", "vdd", "vdd", devices["pair_p"]),
        cells._mos("XP2", "lb", "la", "vdd", "vdd", devices["pair_p"]),
        ".control", "op",
        "let gm_n = @n.xn1.nsg13_lv_nmos[gm]", "let gm_p = @n.xp1.nsg13_lv_pmos[gm]",
        'echo "gm_n = $&gm_n"', 'echo "gm_p = $&gm_p"',
        "ac lin 1 433meg 433meg",
        "let y = (i(vlb) - i(vla)) / 2", "let g = real(y)", "let c = imag(y) / (2 * pi * 433e6)",
        'echo "g = $&g"', 'echo "c = $&c"', ".endc", ".end", ""])


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_pairs_against_ngspice(sized, tmp_path, name):
    """The four pair devices at the tool's operating point, driven balanced at
    LA-LB with the tail node and VDD held: each pair's gm from the op, and the
    admittance that the tank sees, within 2 %."""
    corner, found = sized["corners"][name], sized["sizes"]["corners"][name]
    output = ngspice.run(_pairs_deck(sized["sizes"], corner), tmp_path, "pairs", env=ngspice.kit_folder(tmp_path))
    direct = ngspice.figures(output, ["gm_n", "gm_p", "g", "c"])
    assert found["pair_n"]["gm_us"] == pytest.approx(direct["gm_n"] * 1e6, rel=0.02)
    assert found["pair_p"]["gm_us"] == pytest.approx(direct["gm_p"] * 1e6, rel=0.02)
    assert found["g_active_us"] == pytest.approx(-direct["g"] * 1e6, rel=0.02)
    assert found["c_pairs_ff"] == pytest.approx(direct["c"] * 1e15, rel=0.02)


def _core_deck(sizes, corner, spiral):
    code = 7
    bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in (3, 2, 1, 0))
    return "\n".join([
        f"operating point of the sized core at {corner['name']}", cells.corner_libraries(corner),
        f'.include "{spiral}"', cells.core_subcircuit(sizes),
        f"Vdd   vdd   0  {corner['vdd']:g}", "Iref  vdd   iref  10u", "Vt    vtune 0  0.6",
        f"Xdut  vdd 0 la lb vtune {bits} vdd iref  vco_core", "Xtank la lb 0  spiral_pi",
        "Cla   la 0  50f", "Clb   lb 0  50f",
        ".control", "op", "let core = -i(vdd)",
        'echo "core = $&core"', 'echo "common = $&v(la)"', 'echo "node = $&v(xdut.tail)"',
        ".endc", ".end", ""])


@pytest.mark.parametrize("name", ["tt", "ss", "ss_cold"])
def test_core_operating_point_against_ngspice(sized, tmp_path, name):
    """An ngspice op of the core in the contract's topology, with its mirror,
    enable, bank and varactor, on spiral_pi: the core current within 2 % and
    the common mode and tail node within 5 mV of the tool's."""
    corner, found = sized["corners"][name], sized["sizes"]["corners"][name]
    spiral = sized["folder"] / "spiral" / "spiral_pi.spice"
    output = ngspice.run(_core_deck(sized["sizes"], corner, spiral), tmp_path, "core",
                         env=ngspice.kit_folder(tmp_path))
    direct = ngspice.figures(output, ["core", "common", "node"])
    assert found["core_ua"] == pytest.approx(direct["core"] * 1e6, rel=0.02)
    assert found["common_mode_v"] == pytest.approx(direct["common"], abs=0.005)
    assert found["tail_v"] == pytest.approx(direct["node"], abs=0.005)


# -----------------------------------------------------------------------------
# Sizes and current
# -----------------------------------------------------------------------------

def test_sizes_follow_the_contract(sized):
    sizes = sized["sizes"]
    assert sizes["generator"] == "fouvo size-vco" and sizes["iref_ua"] == 10.0
    assert sizes["tail_ua"] == pytest.approx(sizes["ratio"] * sizes["iref_ua"])
    devices = sizes["devices"]
    assert set(devices) == {"pair_n", "pair_p", "tail", "reference", "enable", "enable_pulldown",
                            "inverter_n", "inverter_p"}
    assert devices["tail"]["ng"] == sizes["ratio"] * devices["reference"]["ng"]
    assert devices["tail"]["w_um"] == pytest.approx(sizes["ratio"] * devices["reference"]["w_um"], abs=0.01)
    assert devices["pair_n"]["ng"] % 2 == 0 and devices["pair_p"]["ng"] % 2 == 0
    assert {device["model"] for device in devices.values()} <= {"sg13_lv_nmos", "sg13_lv_pmos"}
    bank, varactor = sizes["bank"], sizes["varactor"]
    assert bank["bits"] == 4 and bank["fixed"]["count"] >= 0
    assert set(varactor) == {"device", "coupling", "bias", "divider", "decoupling"} and varactor["bias"]["b"] >= 0
    assert set(sizes["corners"]) == {"tt", "ss", "ff", "ss_cold", "ss_cold_high", "ff_hot"}
    for found in sizes["corners"].values():
        assert found["core_ua"] == pytest.approx(found["tail_ua"] + 10.0 + found["divider_ua"], abs=0.01)
        assert 0 < found["divider_ua"] < 2.0
        assert len(found["frequencies_mhz"]["codes"]) == 16
    text = cells.core_subcircuit(sizes)
    assert " m=" not in text
    assert text.count("cap_cmim") == 2 * 15 + bank["fixed"]["count"] + 2 + varactor["decoupling"]["count"]
    assert _complete(sized["verdict"])


def _complete(verdict):
    names = {(row["name"], row["corner"]) for row in verdict["rows"]}
    wanted = [("ratio", corner) for corner in ("tt", "ss", "ff", "ss_cold", "ss_cold_high", "ff_hot")]
    wanted += [("headroom", corner) for corner in ("tt", "ss", "ff", "ss_cold", "ss_cold_high", "ff_hot")]
    wanted += [("core_current", corner) for corner in ("tt", "ss", "ff")] + [("middle_frequency", "tt")]
    wanted += [("tail_current", corner) for corner in ("tt", "ss", "ff")]
    return all(key in names for key in wanted) and verdict["pass"] == all(row["pass"] for row in verdict["rows"])


def test_current_follows_the_margin_uncapped(sized):
    """With the margin raised to 2.6 the mirror ratio rises until the design
    meets it; with max_ratio below that ratio the design stops short of the
    margin and reports the ratio it has, so the row fails."""
    config = copy.deepcopy(sized["config"])
    sizes, design = sized["sizes"], sizing.design_of(sized["sizes"])
    corners = list(sized["corners"].values())
    nominal = sizes["tail_ua"] * 1e-6
    choice = {"density_n": nominal / 2 / design["pair_n"]["w_um"], "density_p": nominal / 2 / design["pair_p"]["w_um"],
              "density_t": config["iref_ua"] * 1e-6 / design["reference"]["w_um"],
              "l_t": design["reference"]["l_um"], "current": nominal}
    bank = {**sizes["bank"], "fixed": {**sizes["bank"]["fixed"], "count": 0}}
    found = cells.characterise_all(bank, sizes["varactor"], corners, list(range(16)),
                                   {corner["name"]: [0.3, 0.6, 0.9] for corner in corners}, sizing._band(config),
                                   sized["folder"] / "again", workers=2)
    passives = {name: sizing.Passives(result, config) for name, result in found.items()}
    rules = settings.kit_rules()

    same, _ = sizing.settle(sized["spiral"], corners, sized["devices"], passives, choice, config, rules)
    assert same["ratio"] == sizes["ratio"]
    config["margin"] = 2.6
    raised, result = sizing.settle(sized["spiral"], corners, sized["devices"], passives, choice, config, rules)
    assert raised["ratio"] > sizes["ratio"]
    assert sizing.least_ratio(result, config["ratio_corners"]) >= 2.6
    config["max_ratio"] = raised["ratio"] - 1
    short, result = sizing.settle(sized["spiral"], corners, sized["devices"], passives, choice, config, rules)
    assert short["ratio"] == raised["ratio"] - 1
    assert not sizing._row("ratio", "ss", sizing.least_ratio(result, config["ratio_corners"]), 2.6, "min")["pass"]


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

def _run(sized, capsys, tmp_path, **paths):
    arguments = {"tank": sized["folder"] / "spiral" / "tank.json", "gmid": sized["folder"] / "gmid",
                 "targets": sized["targets"], "limits": LIMITS, "out": tmp_path / "out"}
    arguments.update(paths)
    status = cli.main(["size-vco"] + [item for key, value in arguments.items() for item in (f"--{key}", str(value))])
    return status, capsys.readouterr().err.strip()


def test_missing_or_garbled_tank_fails(sized, tmp_path, capsys):
    cases = {"missing": None, "garbled": '{"elements": {"l_h": 8.6e-08,', "no elements": '{"shape": "octagon"}',
             "zero rs": json.dumps({"elements": {**sized["spiral"], "rs_ohm": 0.0}})}
    out = tmp_path / "out"
    out.mkdir()
    (out / "sizes.json").write_text("earlier\n")
    for label, text in cases.items():
        path = tmp_path / f"{label}.json"
        if text is not None:
            path.write_text(text)
        status, error = _run(sized, capsys, tmp_path, tank=path)
        assert status == 2, label
        assert error.startswith("fouvo size-vco: ") and "\n" not in error, label
        assert str(path) in error, label
    assert (out / "sizes.json").read_text() == "earlier\n"


def test_missing_or_garbled_table_fails(sized, tmp_path, capsys):
    folder = tmp_path / "gmid"
    folder.mkdir()
    for name in ("tt", "ss", "ff", "ss_cold", "ss_cold_high"):
        (folder / f"{name}.npz").write_bytes((sized["folder"] / "gmid" / f"{name}.npz").read_bytes())
    status, error = _run(sized, capsys, tmp_path, gmid=folder)
    assert status == 2 and "ff_hot.npz is missing" in error and "\n" not in error
    (folder / "ff_hot.npz").write_bytes((sized["folder"] / "gmid" / "ff_hot.npz").read_bytes()[:5000])
    status, error = _run(sized, capsys, tmp_path, gmid=folder)
    assert status == 2 and "cannot be read" in error and "\n" not in error
    (folder / "ff_hot.npz").write_bytes((sized["folder"] / "gmid" / "ss.npz").read_bytes())
    status, error = _run(sized, capsys, tmp_path, gmid=folder)
    assert status == 2 and "another" in error and "\n" not in error


@pytest.mark.parametrize("change, message", [
    (("margin                = 2.2", "margin                = -2.2"), "margin"),
    (("[vco.bank]", "[vco.banks]"), r"no \[vco.bank\]"),
    (("middle_code           = 7", "middle_code           = 16"), "middle_code"),
    (("vtune_middle_v        = 0.6", "vtune_middle_v        = 0.62"), "vtune_step_v"),
    (('ratio_corners         = ["tt", "ss", "ff"]', 'ratio_corners         = ["tt", "nokit"]'), "nokit"),
    (("[vco]", "[vco"), "not TOML"),
])
def test_garbled_targets_fail(sized, tmp_path, capsys, change, message):
    text = sized["targets"].read_text()
    assert change[0] in text
    path = tmp_path / "vco.toml"
    path.write_text(text.replace(change[0], change[1], 1))
    status, error = _run(sized, capsys, tmp_path, targets=path)
    assert status == 2 and re.search(message, error) and "\n" not in error
