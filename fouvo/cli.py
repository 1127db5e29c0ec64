# -----------------------------------------------------------------------------
# cli.py   Command line of the Fouvo flow
# -----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from fouvo import FouvoError, files, kit
from fouvo.spiral.geometry import SHAPES
from fouvo.spiral.search import GOALS, VCO

SPIRAL       = ("d_um", "w_um", "s_um", "n")
LAYOUT_CELLS = ("spiral", "vco_gm")

# -----------------------------------------------------------------------------
# Option values
# -----------------------------------------------------------------------------


def _real(accept, wanted):
    def read(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
        if not math.isfinite(value) or not accept(value):
            raise argparse.ArgumentTypeError(f"{text!r} is not {wanted}")
        return value
    return read


def _whole(least):
    def read(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
        if value < least:
            raise argparse.ArgumentTypeError(f"{text!r} is below {least}")
        return value
    return read


POSITIVE    = _real(lambda value: value > 0, "a finite number above zero")
TEMPERATURE = _real(lambda value: value > -273.15, "a finite temperature above -273.15 C")
COUNT       = _whole(1)
SEED        = _whole(0)


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        # one line, as the flow's own errors
        self.exit(2, f"{self.prog}: {message} (see {self.prog} --help)\n")


class _Help(argparse.ArgumentDefaultsHelpFormatter):
    def _get_help_string(self, action):
        if action.default is None or isinstance(action.default, bool):
            return action.help
        return super()._get_help_string(action)


# -----------------------------------------------------------------------------
# Shared options and inputs
# -----------------------------------------------------------------------------


def _stack_options(parser):
    parser.add_argument("--stack", help="stack.json written by 'fouvo stack' (default: read the kit)")
    parser.add_argument("--kit", default="ihp-sg13g2", help="kit under $PDK_ROOT")


def _search_options(parser, generations):
    parser.add_argument("--generations", type=COUNT, default=generations, help="generations of each search")
    parser.add_argument("--seed", type=SEED, default=1, help="seed of the random draws, 0 or above")
    parser.add_argument("--targets", default="targets/spiral.toml", help="targets file of the search")
    _stack_options(parser)


def _stack(args):
    return kit.load_stack(args.stack) if args.stack else kit.read_stack(args.kit)


def _spiral(path, writer, inside=None, numbers=SPIRAL):
    """The spiral of a best.json or tank.json, checked before it is used."""
    spiral = files.record(files.read_json(path, writer), path, texts=("shape",), numbers=numbers, inside=inside)
    if spiral["shape"] not in SHAPES:
        raise FouvoError(f"{path}: shape {spiral['shape']!r} is not one of {', '.join(SHAPES)}")
    return spiral


def _print_json(value):
    print(files.json_text(value, "the JSON output"), end="")


# -----------------------------------------------------------------------------
# Commands
# -----------------------------------------------------------------------------


def cmd_stack(args):
    files.target(args.out, "--out")
    stack = kit.read_stack(args.kit)
    path = kit.write_stack(stack, args.out)
    heights = stack["heights"]
    print(f"stack: {path}")
    print(f"  TopMetal2 to Metal1    {heights['tm2_to_m1_um']:.3f} um")
    print(f"  TopMetal2 to TopMetal1 {heights['tm2_to_tm1_um']:.3f} um")
    return 0


def cmd_spiral(args):
    from fouvo.spiral import geometry, model
    stack = _stack(args)
    spacing = float(geometry.spacing(args.width, stack["rules"])) if args.spacing is None else args.spacing
    inner = geometry.inner_diameter(args.diameter, args.width, spacing, args.turns)
    if not 0 < inner < args.diameter:
        label = "spacing" if args.spacing is None else "--spacing"
        raise FouvoError(f"--diameter {args.diameter:g}, --width {args.width:g}, {label} {spacing:g} and "
                         f"--turns {args.turns:g} give an inner diameter of {inner:.4g} um, which is not between "
                         f"zero and the outer diameter")
    if 1 + stack["wiring_tc1"] * (args.temperature - model.TNOM) <= 0:
        raise FouvoError(f"--temperature {args.temperature:g} C takes the wiring resistance to zero or below "
                         f"(TC1 {stack['wiring_tc1']:g} /K)")
    figures = model.scalar(model.evaluate(args.shape, args.diameter, args.width, args.turns, stack, s=args.spacing,
                                          frequency=args.frequency * 1e6, temperature=args.temperature))
    figures["breaks"] = model.broken(args.shape, args.diameter, args.width, args.turns, stack, s=args.spacing)
    unphysical = [key for key in model.FIGURES if not math.isfinite(figures[key]) or figures[key] < 0]
    if unphysical:
        raise FouvoError(f"the model gives no physical {', '.join(unphysical)} for this spiral")
    if args.json:
        _print_json(figures)
        return 0
    rows = [("d", "d_um", "um"), ("w", "w_um", "um"), ("s", "s_um", "um"), ("turns", "n", ""),
            ("d inner", "d_in_um", "um"), ("fill", "fill", ""), ("length", "length_um", "um"),
            ("L", "l_nh", "nH"), ("Rdc", "rdc_ohm", "ohm"), ("Rs", "rs_ohm", "ohm"), ("Cox", "cox_ff", "fF"),
            ("Cturn", "cturn_ff", "fF"), ("Ccross", "ccross_ff", "fF"), ("Q", "q", ""), ("Rp", "rp_ohm", "ohm"),
            ("SRF", "srf_mhz", "MHz")]
    print(f"{args.shape} spiral at {args.frequency:g} MHz and {args.temperature:g} C")
    for label, key, unit in rows:
        print(f"  {label:<8} {figures[key]:>12.4g} {unit}")
    print(f"  breaks   {', '.join(figures['breaks']) or 'nothing'}")
    return 0


def cmd_search(args):
    from fouvo.spiral import search
    stack = _stack(args)
    targets = search.load_targets(args.targets)
    files.folder(args.out, "--out")
    result = search.search(args.shape, stack, targets, goal=args.goal, generations=args.generations,
                           seed=args.seed, progress=lambda line: print(line, flush=True))
    best, table = search.write(result, args.out)
    top = result["best"]
    print(f"best: d {top['d_um']:.2f} um, w {top['w_um']:.2f} um, n {top['n']:g}, L {top['l_nh']:.2f} nH, "
          f"Q {top['q']:.2f}, Rp {top['rp_ohm']:.0f} ohm, SRF {top['srf_mhz']:.0f} MHz")
    print(f"  implied core current {top['implied_ma']:.3f} mA, area {top['area_mm2']:.3f} mm2")
    print(f"wrote {best} and {table}")
    return 0


def cmd_tank(args):
    from fouvo import tank
    # tank.png is an output of the step, so a missing matplotlib fails before anything is written
    tank.pyplot()
    best = _spiral(args.best, "'fouvo search'", inside="best")
    files.folder(args.out, "--out")
    stack = _stack(args)
    written = tank.write(best, stack, args.out)
    figures = files.read_json(written[-1], "'fouvo tank'")
    written.append(tank.plot(figures, Path(args.out) / "tank.png"))
    for path in written:
        print(f"wrote {path}")
    effective = figures["effective"]
    srf = lambda value: "none below 1 THz" if value is None else f"{value:.1f} MHz"
    print(f"pi model as a two-port at {effective['frequency_mhz']:g} MHz and {effective['temperature_c']:g} C")
    print(f"  LB grounded    Leff {effective['leff_nh']:8.2f} nH   Q {effective['q']:6.3f}   "
          f"SRF {srf(effective['srf_y11_mhz'])}")
    print(f"  differential   L    {effective['l_diff_nh']:8.2f} nH   Q {effective['q_diff']:6.3f}   "
          f"SRF {srf(effective['srf_diff_mhz'])}   Rp {effective['rp_diff_ohm']:.0f} ohm")
    return 0


def cmd_layout(args):
    out = args.out or f"build/gds/{args.cell}.gds"
    if args.cell == "spiral":
        from fouvo.layout import spiral
        tank, stack = _spiral(args.tank, "'fouvo tank'"), _stack(args)
        path = spiral.write(tank, stack, files.target(out, "--out"))
    else:
        from fouvo.layout import gm
        path = gm.write(args.sizes, out)
    print(f"wrote {path}")
    return 0


def cmd_netlists(args):
    from fouvo import netlist
    tank = _spiral(args.tank, "'fouvo tank'", numbers=("w_um", "s_um", "d_in_um", "n", "cox_ff"))
    sizes = netlist.read_run(args.sizes, args.tank) if Path(args.sizes).exists() else None

    # the folder is held only once the inputs pass, so a refused run makes none
    with files.lock(args.out, "--out", "fouvo netlists"):
        for path in netlist.write_spiral(tank, args.out):
            print(f"wrote {path}")

        # The spiral's netlists do not need the sizing, so a missing sizes.json
        # is reported and not refused; sign-off fails on the missing schematic.
        core = Path(args.out) / "netlists" / "vco_core.spice"
        if sizes is None:
            stale = core.is_file()
            core.unlink(missing_ok=True)
            print(f"vco_core not rendered: {args.sizes} is missing; run 'fouvo size-vco' first"
                  + (f" (the old {core} was removed)" if stale else ""))
            return 0
        print(f"wrote {netlist.write_core(sizes, args.out, source=args.sizes)}")
    return 0


def cmd_check_geometry(args):
    from fouvo.checks import geometry
    tank = _spiral(args.tank, "'fouvo tank'")
    stack = _stack(args)
    report = geometry.check(args.gds, tank, cell=args.cell, grid_um=stack["grid_um"])
    for line in report["lines"]:
        print(line)
    print("GEOMETRY PASS" if report["pass"] else "GEOMETRY FAIL")
    return 0 if report["pass"] else 1


def cmd_check_ring(args):
    from fouvo.checks import ring
    report = ring.check(args.gds, cell=args.cell)
    for line in report["lines"]:
        print(line)
    print("RING PASS" if report["pass"] else "RING FAIL")
    return 0 if report["pass"] else 1


def cmd_picture(args):
    from fouvo.layout import picture
    print(f"wrote {picture.render(args.gds, args.out, cell=args.cell, width=args.width)}")
    return 0


def cmd_y11(args):
    from fouvo import twoport
    bound = lambda text: None if text is None else twoport.frequency(text)
    result = twoport.y11(args.file, cell=args.cell, start=bound(args.start), stop=bound(args.stop),
                         at=twoport.frequency(args.at), points=args.points)
    if args.json:
        _print_json(result)
        return 0
    number = lambda value, form: "none" if value is None else format(value, form)
    srf = "above the sweep" if result["srf_mhz"] is None else f"{result['srf_mhz']:12.4f} MHz"
    print(f"{result['cell'] or 'Touchstone'} of {result['source']}, "
          f"{result['from_mhz']:g} MHz to {result['to_mhz']:g} MHz, {result['points']} points")
    print(f"  scikit-rf Y11 at {result['at_mhz']:g} MHz")
    print(f"    Leff     {number(result['leff_nh'], '12.4f')} nH")
    print(f"    Q        {number(result['q'], '12.4f')}")
    print(f"    peak Q   {number(result['q_peak'], '12.4f')}     at {number(result['q_peak_mhz'], '.2f')} MHz")
    print(f"    SRF      {srf}")
    if result["above_srf"]:
        print(f"  note: {result['at_mhz']:g} MHz lies above the SRF, where the two-port is capacitive "
              f"and Leff is negative")
    elif result["leff_nh"] is not None and result["leff_nh"] < 0:
        print(f"  note: the two-port is capacitive at {result['at_mhz']:g} MHz, so Leff is negative")
    if result["ngspice_leff_nh"] is not None:
        print(f"  ngspice Y11, port 2 grounded, at {result['at_mhz']:g} MHz")
        print(f"    Leff     {number(result['ngspice_leff_nh'], '12.4f')} nH  "
              f"{number(result['leff_difference_pct'], '+.4f')} % from scikit-rf")
        print(f"    Q        {number(result['ngspice_q'], '12.4f')}     "
              f"{number(result['q_difference_pct'], '+.4f')} % from scikit-rf")
    return 0


def cmd_study(args):
    from fouvo.spiral import plots, search, study
    files.folder(args.out, "--out")
    if args.figures:
        files.folder(args.figures, "--figures")
    stack = _stack(args)
    targets = search.load_targets(args.targets)
    for shape in args.shape:
        part = study.run_shape(shape, stack, targets, generations=args.generations, seed=args.seed,
                               progress=lambda line: print(line, flush=True))
        result = {"generations": args.generations, "seed": args.seed, "shapes": {shape: part}}
        path = study.write(result, Path(args.out) / shape)
        figure = plots.shape_figure(shape, part, args.generations, Path(args.figures or path.parent) /
                                    f"study_{shape}.png")
        print(study.table(result))
        print(f"wrote {path} and {figure}")
    return 0


def cmd_benchmark(args):
    from fouvo.spiral import benchmark, search
    stack = _stack(args)
    targets = search.load_targets(args.targets)
    for shape in args.shape:
        found = benchmark.run(shape, stack, targets, generations=args.generations,
                              loop_generations=args.loop_generations, seed=args.seed,
                              search_generations=args.search_generations)
        how = {"compiled": "compiling the kernel", "cache": "loading the kernel from its cache",
               "memory": "kernel already loaded"}[found["kernel_from"]]
        print(f"{shape}: compiled   {found['compiled_per_s']:10.0f} children/s over {found['children']} children")
        print(f"{shape}: numpy      {found['numpy_per_s']:10.0f} children/s over {found['children']} children")
        print(f"{shape}: per-child  {found['loop_per_s']:10.0f} children/s over {found['loop_children']} children")
        print(f"{shape}: ratio      {found['ratio']:10.1f} compiled against per-child")
        print(f"{shape}: first call {found['first_call_s']:10.2f} s, {how}")
        print(f"{shape}: search     {found['search_s']:10.1f} s for {found['search_generations']} generations, "
              f"{found['search_ms_per_generation']:.3f} ms a generation")
    return 0


def cmd_bench(args):
    from fouvo import benches
    corner = benches.corner(args.corner, args.limits)
    out = args.out or Path(args.build) / "bench" / args.name / args.corner
    with files.lock(out, "--out", "fouvo bench"):
        found = benches.bench(args.name, corner, args.build, out)
    for name, value in found:
        print(f"{name} = {value:.10g}")
    print(f"wrote {Path(out) / args.name}.out")
    return 0


def cmd_crossings(args):
    from fouvo import crossings
    runs = crossings.load(args.targets)
    crossings.rows(args.limits)
    paths = crossings.cells(args.build)
    jobs = sum(len(run["bench"]) for run in runs)
    print(f"{jobs} bench runs at {len(runs)} crossings on {args.workers} workers", flush=True)
    results = crossings.run(runs, paths, args.out, workers=args.workers, limits=args.limits,
                            progress=lambda line: print(line, flush=True))
    lines = crossings.report(results, runs)
    for line in lines:
        print(line)
    path = files.write_json(Path(args.out) / "crossings.json",
                            {"crossings": runs, "results": [{key: value for key, value in result.items()}
                                                            for result in results]})
    print(f"wrote {path}")
    missed = [row for result in results for row in result["judged"] if not row["pass"] and not row["stretch"]]
    print("CROSSINGS PASS" if not missed else f"CROSSINGS FAIL: {len(missed)} binding rows missed")
    return 0 if not missed else 1


def cmd_gmid(args):
    import time
    from fouvo import gmid
    everything = gmid.corners(args.limits, args.targets)
    chosen = everything
    if args.corner:
        known = {corner["name"]: corner for corner in everything}
        unknown = [name for name in args.corner if name not in known]
        if unknown:
            raise FouvoError(f"no corner or crossing {', '.join(unknown)}; known: {', '.join(known)}")
        chosen = [known[name] for name in args.corner]
    grid = gmid.load_grid(args.targets)
    print(f"grid: L {', '.join(f'{value:g}' for value in grid['l_um'])} um; "
          f"Vds {', '.join(f'{value:g}' for value in grid['vds_v'])} V; "
          f"Vgs {grid['vgs_v'][0]:g} V to {grid['vgs_v'][-1]:g} V in {len(grid['vgs_v'])} points; "
          f"NMOS Vsb {', '.join(f'{value:g}' for value in grid['vsb_v']['nmos'])} V; "
          f"W {grid['width_um']:g} um in {grid['fingers']} fingers")
    started = time.monotonic()
    written = gmid.build(chosen, grid, args.out, workers=args.workers, kit=args.kit,
                         progress=lambda line: print(line, flush=True))
    elapsed = time.monotonic() - started
    for corner, path in zip(chosen, written):
        table = gmid.load(path)
        peaks = "   ".join(f"{device} gm/Id peak {table.data[(device, 'gm_id')].max():5.1f} /V" for device in gmid.DEVICES)
        print(f"wrote {str(path):<28} {corner['kind']:<8} {corner['process']} {corner['temp']:5g} C "
              f"{corner['vdd']:.2f} V   {peaks}")
    runs = len(chosen) * sum(len(points) for points in grid["vsb_v"].values())
    print(f"{runs} ngspice runs on {args.workers} workers in {elapsed:.1f} s")
    return 0


def cmd_size_vco(args):
    import time
    from fouvo.vco import sizing
    files.folder(args.out, "--out")
    started = time.process_time(), time.monotonic()
    sizes, verdict = sizing.size(args.tank, args.gmid, args.targets, args.limits, args.out, workers=args.workers,
                                 kit=args.kit, progress=lambda line: print(line, flush=True))
    paths = sizing.write(sizes, verdict, args.out)
    devices = sizes["devices"]
    print(f"pairs   n {devices['pair_n']['w_um']:g}/{devices['pair_n']['l_um']:g} um in {devices['pair_n']['ng']}, "
          f"p {devices['pair_p']['w_um']:g}/{devices['pair_p']['l_um']:g} um in {devices['pair_p']['ng']}; "
          f"tail {devices['tail']['w_um']:g}/{devices['tail']['l_um']:g} um, mirror ratio {sizes['ratio']}")
    # one column a figure, the corner column as wide as the longest name
    width = max(len("corner"), *(len(name) for name in sizes["corners"]))
    print(f"{'corner':<{width}}  {'tail current (uA)':>17}  {'core current (mA)':>17}  {'least ratio':>11}  "
          f"{'common mode (V)':>15}  {'headroom (mV)':>13}  codes used")
    for name, found in sizes["corners"].items():
        used = ", ".join(str(code) for code in found["codes_used"]) or "none"
        print(f"{name:<{width}}  {found['tail_ua']:17.1f}  {found['core_ua'] / 1e3:17.4f}  {found['ratio']:11.3f}  "
              f"{found['common_mode_v']:15.3f}  {found['headroom_mv']:13.1f}  {used}")
    print(f"start-up tail current at tt {sizes['startup_ua']:.1f} uA")
    for label, rows in (("missed", verdict["rows"]), ("aim missed", verdict["aims"])):
        for row in rows:
            if not row["pass"]:
                print(f"  {label}: {row['name']} at {row['corner']}: " + row.get(
                    "why", f"{row['value']} {row['unit']} against {row['kind']} {row['limit']}"))
    for path in paths:
        print(f"wrote {path}")
    print(f"run {sizes['run']['id']} on {sizes['run']['tank']['path']}")
    print(f"size-vco took {time.process_time() - started[0]:.1f} s of CPU in this process and "
          f"{time.monotonic() - started[1]:.1f} s of wall time")
    print("SIZING PASS" if verdict["pass"] else "SIZING FAIL")
    return 0


# -----------------------------------------------------------------------------
# Parser
# -----------------------------------------------------------------------------


def parser():
    top = _Parser(prog="fouvo", description="Spiral search and VCO sizing on IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True, title="commands", metavar="command")

    def command(name, text, run):
        one = commands.add_parser(name, help=text, description=text[0].upper() + text[1:] + ".",
                                  formatter_class=_Help)
        one.set_defaults(run=run)
        return one

    one = command("stack", "read the metal stack and rule values from the kit", cmd_stack)
    one.add_argument("--kit", default="ihp-sg13g2", help="kit under $PDK_ROOT")
    one.add_argument("--out", default="build/kit/stack.json", help="stack file written")

    one = command("spiral", "lumped model of one spiral, with the rules it breaks", cmd_spiral)
    one.add_argument("--shape", required=True, choices=SHAPES, help="spiral outline")
    one.add_argument("--diameter", type=POSITIVE, required=True, help="outer diameter, um")
    one.add_argument("--width", type=POSITIVE, required=True, help="turn width, um")
    one.add_argument("--spacing", type=POSITIVE, help="turn spacing, um (default: the TopMetal2 rule for the width)")
    one.add_argument("--turns", type=POSITIVE, required=True, help="number of turns")
    one.add_argument("--frequency", type=POSITIVE, default=433.0, help="frequency of L, Q and Rp, MHz")
    one.add_argument("--temperature", type=TEMPERATURE, default=27.0, help="wiring temperature, C")
    one.add_argument("--json", action="store_true", help="print the figures as JSON")
    _stack_options(one)

    one = command("search", "guided random search over spirals", cmd_search)
    one.add_argument("--shape", required=True, choices=SHAPES, help="spiral outline")
    one.add_argument("--goal", choices=(VCO, *GOALS), metavar="GOAL",
                     help=f"named goal, one of {', '.join((VCO, *GOALS))} (default: the goal of the targets file)")
    one.add_argument("--out", default="build/spiral", help="folder of best.json and generations.csv")
    _search_options(one, 2000)

    one = command("study", "max-Rp against max-Q picks at each cap, with the dense grid", cmd_study)
    one.add_argument("--shape", nargs="+", default=["square", "octagon"], choices=SHAPES, help="spiral outlines")
    one.add_argument("--out", default="build/study", help="folder that gets one folder of study.json a shape")
    one.add_argument("--figures", help="folder of the figures (default: beside study.json)")
    _search_options(one, 2000)

    one = command("benchmark", "children a second, compiled against numpy and a per-child loop", cmd_benchmark)
    one.add_argument("--shape", nargs="+", default=["octagon", "square"], choices=SHAPES, help="spiral outlines")
    one.add_argument("--loop-generations", type=COUNT, default=2, help="generations timed in the per-child loop")
    one.add_argument("--search-generations", type=COUNT, default=100_000,
                     help="generations of the whole search that is timed")
    _search_options(one, 20)

    one = command("tank", "write spiral_pi, inductor2 and tank.json of the chosen spiral", cmd_tank)
    one.add_argument("--best", default="build/spiral/best.json", help="best.json written by 'fouvo search'")
    one.add_argument("--out", default="build/spiral", help="folder of spiral_pi.spice, inductor2.spice, tank.json")
    _stack_options(one)

    one = command("layout", "draw the chosen spiral or a cell of the VCO core", cmd_layout)
    one.add_argument("--cell", default="spiral", choices=LAYOUT_CELLS, help="cell drawn")
    one.add_argument("--tank", default="build/spiral/tank.json", help="tank.json written by 'fouvo tank' (spiral)")
    one.add_argument("--sizes", default="build/vco/sizes.json",
                     help="sizes.json written by 'fouvo size-vco' (cells of the core)")
    one.add_argument("--out", help="GDS file written (default: build/gds/CELL.gds)")
    _stack_options(one)

    one = command("netlists", "render the spiral's and the VCO core's netlists", cmd_netlists)
    one.add_argument("--tank", default="build/spiral/tank.json", help="tank.json written by 'fouvo tank'")
    one.add_argument("--sizes", default="build/vco/sizes.json",
                     help="sizes.json written by 'fouvo size-vco'; if it is missing, vco_core is not rendered")
    one.add_argument("--out", default="build",
                     help="build folder, which gets netlists/spiral.spice, netlists/vco_core.spice and "
                          "extracted/spiral.spice")

    one = command("check-geometry", "measure the drawn spiral against the model", cmd_check_geometry)
    one.add_argument("gds", help="GDS file written by 'fouvo layout'")
    one.add_argument("--tank", default="build/spiral/tank.json", help="tank.json written by 'fouvo tank'")
    one.add_argument("--cell", default="spiral", help="cell that holds the spiral")
    _stack_options(one)

    one = command("check-ring", "hold the guard rings around the cross-coupled pairs", cmd_check_ring)
    one.add_argument("gds", help="GDS file written by 'fouvo layout'")
    one.add_argument("--cell", default="vco_gm", help="cell that holds both pairs")

    one = command("picture", "PNG of a layout in the kit's layer colours", cmd_picture)
    one.add_argument("gds", help="GDS file written by 'fouvo layout'")
    one.add_argument("--out", required=True, help="PNG file written")
    one.add_argument("--cell", help="cell drawn (default: the top cell)")
    one.add_argument("--width", type=COUNT, default=1600, help="picture width, pixels")

    one = command("y11", "Leff, Q and SRF from Y11 of a two-port subcircuit or Touchstone file", cmd_y11)
    one.add_argument("file", help="SPICE file with the subcircuit, or a .s2p Touchstone file")
    one.add_argument("--cell", help="subcircuit with port 1, port 2 and reference pins (SPICE file only)")
    one.add_argument("--from", dest="start", help="sweep start, e.g. 10MHz (default 10MHz, or the file's first)")
    one.add_argument("--to", dest="stop", help="sweep stop, e.g. 5GHz (default 5GHz, or the file's last)")
    one.add_argument("--at", default="433MHz", help="frequency of Leff and Q, with Hz, kHz, MHz or GHz")
    one.add_argument("--points", type=COUNT, default=200, help="points a decade of the ngspice sweep")
    one.add_argument("--json", action="store_true", help="print the figures as JSON")

    from fouvo import benches
    one = command("bench", "run one bench deck at a corner and print its figures", cmd_bench)
    one.add_argument("name", choices=benches.names(), metavar="NAME",
                     help=f"bench deck in benches/, one of {', '.join(benches.names())}")
    one.add_argument("--corner", required=True, help="corner of the limits file")
    one.add_argument("--limits", default="signoff/vco.limits.toml", help="locked limits with the corners")
    one.add_argument("--build", default="build", help="build folder that make filled")
    one.add_argument("--out", help="folder of the run (default: BUILD/bench/NAME/CORNER)")

    one = command("crossings", "shortest benches of each block at the crossings, outside CI", cmd_crossings)
    one.add_argument("--targets", default="targets/vco.toml", help="crossing runs and the benches they take")
    one.add_argument("--limits", default="signoff/vco.limits.toml", help="locked limits whose rows are judged")
    one.add_argument("--build", default="build", help="build folder that make filled")
    one.add_argument("--workers", type=COUNT, default=2, help="ngspice runs at once, one thread each")
    one.add_argument("--out", default="build/crossings", help="folder of the runs and crossings.json")

    one = command("gmid", "device tables of sg13_lv_nmos and sg13_lv_pmos at each corner and crossing", cmd_gmid)
    one.add_argument("--limits", default="signoff/vco.limits.toml", help="locked limits whose corners are swept")
    one.add_argument("--targets", default="targets/vco.toml", help="crossings and the table grid")
    one.add_argument("--corner", nargs="+", metavar="NAME",
                     help="build only these corners or crossings (default: every one)")
    one.add_argument("--workers", type=COUNT, default=2, help="ngspice runs at once, one thread each")
    one.add_argument("--out", default="build/gmid", help="folder of CORNER.npz and index.json")
    one.add_argument("--kit", default="ihp-sg13g2", help="kit under $PDK_ROOT")

    one = command("size-vco", "size the VCO core on the chosen spiral's own admittance", cmd_size_vco)
    one.add_argument("--tank", default="build/spiral/tank.json", help="tank.json written by 'fouvo tank'")
    one.add_argument("--gmid", default="build/gmid", help="folder of the device tables written by 'fouvo gmid'")
    one.add_argument("--targets", default="targets/vco.toml", help="sizing settings and crossings")
    one.add_argument("--limits", default="signoff/vco.limits.toml", help="locked limits with the corners")
    one.add_argument("--workers", type=COUNT, default=2, help="ngspice runs at once, one thread each")
    one.add_argument("--out", default="build/vco", help="folder of sizes.json and verdict.json")
    one.add_argument("--kit", default="ihp-sg13g2", help="kit under $PDK_ROOT")
    return top


# commands that hold their --out folder for the whole run; netlists holds its
# own once its inputs are checked
HOLDS_OUT = ("gmid", "size-vco", "crossings")


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.command not in HOLDS_OUT:
            return args.run(args)
        with files.lock(args.out, "--out", f"fouvo {args.command}"):
            return args.run(args)
    except FouvoError as error:
        print(f"fouvo {args.command}: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"fouvo {args.command}: {where}{error.strerror or error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
