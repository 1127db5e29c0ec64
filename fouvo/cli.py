# -----------------------------------------------------------------------------
# cli.py   Command line of the Fouvo flow
# -----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from fouvo import FouvoError, kit

# -----------------------------------------------------------------------------
# Shared options
# -----------------------------------------------------------------------------


def _stack_options(parser):
    parser.add_argument("--stack", help="stack.json written by 'fouvo stack' (default: read the kit)")
    parser.add_argument("--kit", default="ihp-sg13g2", help="kit under $PDK_ROOT (default ihp-sg13g2)")


def _search_options(parser, generations):
    parser.add_argument("--generations", type=int, default=generations)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--targets", default="targets/spiral.toml")
    _stack_options(parser)


def _stack(args):
    return kit.load_stack(args.stack) if args.stack else kit.read_stack(args.kit)


def _print_json(value):
    print(json.dumps(value, indent=2))


# -----------------------------------------------------------------------------
# Commands
# -----------------------------------------------------------------------------


def cmd_stack(args):
    stack = kit.read_stack(args.kit)
    path = kit.write_stack(stack, args.out)
    heights = stack["heights"]
    print(f"stack: {path}")
    print(f"  TopMetal2 to Metal1    {heights['tm2_to_m1_um']:.3f} um")
    print(f"  TopMetal2 to TopMetal1 {heights['tm2_to_tm1_um']:.3f} um")
    return 0


def cmd_spiral(args):
    from fouvo.spiral import model
    stack = _stack(args)
    figures = model.scalar(model.evaluate(args.shape, args.diameter, args.width, args.turns, stack, s=args.spacing,
                                          frequency=args.frequency * 1e6, temperature=args.temperature))
    figures["breaks"] = model.broken(args.shape, args.diameter, args.width, args.turns, stack, s=args.spacing)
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
    stack = _stack(args)
    written = tank.write(json.loads(Path(args.best).read_text()), stack, args.out)
    for path in written:
        print(f"wrote {path}")
    effective = json.loads(written[-1].read_text())["effective"]
    srf = lambda value: "none below 1 THz" if value is None else f"{value:.1f} MHz"
    print(f"pi model as a two-port at {effective['frequency_mhz']:g} MHz and {effective['temperature_c']:g} C")
    print(f"  LB grounded    Leff {effective['leff_nh']:8.2f} nH   Q {effective['q']:6.3f}   "
          f"SRF {srf(effective['srf_y11_mhz'])}")
    print(f"  differential   L    {effective['l_diff_nh']:8.2f} nH   Q {effective['q_diff']:6.3f}   "
          f"SRF {srf(effective['srf_diff_mhz'])}   Rp {effective['rp_diff_ohm']:.0f} ohm")
    return 0


def cmd_layout(args):
    from fouvo.layout import spiral
    stack = _stack(args)
    path = spiral.write(json.loads(Path(args.tank).read_text()), stack, args.out)
    print(f"wrote {path}")
    return 0


def cmd_netlists(args):
    from fouvo import netlist
    for path in netlist.write_spiral(json.loads(Path(args.tank).read_text()), args.out):
        print(f"wrote {path}")
    return 0


def cmd_check_geometry(args):
    from fouvo.checks import geometry
    stack = _stack(args)
    report = geometry.check(args.gds, json.loads(Path(args.tank).read_text()), cell=args.cell, grid_um=stack["grid_um"])
    for line in report["lines"]:
        print(line)
    print("GEOMETRY PASS" if report["pass"] else "GEOMETRY FAIL")
    return 0 if report["pass"] else 1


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
    if result["ngspice_leff_nh"] is not None:
        print(f"  ngspice Y11, port 2 grounded, at {result['at_mhz']:g} MHz")
        print(f"    Leff     {number(result['ngspice_leff_nh'], '12.4f')} nH  "
              f"{number(result['leff_difference_pct'], '+.4f')} % from scikit-rf")
        print(f"    Q        {number(result['ngspice_q'], '12.4f')}     "
              f"{number(result['q_difference_pct'], '+.4f')} % from scikit-rf")
    return 0


def cmd_study(args):
    from fouvo.spiral import plots, search, study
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


# -----------------------------------------------------------------------------
# Parser
# -----------------------------------------------------------------------------


def parser():
    top = argparse.ArgumentParser(prog="fouvo", description="Spiral search and VCO sizing on IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True)

    one = commands.add_parser("stack", help="read the metal stack and rule values from the kit")
    one.add_argument("--kit", default="ihp-sg13g2")
    one.add_argument("--out", default="build/kit/stack.json")
    one.set_defaults(run=cmd_stack)

    one = commands.add_parser("spiral", help="lumped model of one spiral, with the rules it breaks")
    one.add_argument("--shape", required=True, choices=("octagon", "square"))
    one.add_argument("--diameter", type=float, required=True, help="outer diameter, um")
    one.add_argument("--width", type=float, required=True, help="turn width, um")
    one.add_argument("--spacing", type=float, help="turn spacing, um (default: the TopMetal2 rule)")
    one.add_argument("--turns", type=float, required=True)
    one.add_argument("--frequency", type=float, default=433.0, help="MHz")
    one.add_argument("--temperature", type=float, default=27.0, help="C")
    one.add_argument("--json", action="store_true")
    _stack_options(one)
    one.set_defaults(run=cmd_spiral)

    one = commands.add_parser("search", help="guided random search over spirals")
    one.add_argument("--shape", required=True, choices=("octagon", "square"))
    one.add_argument("--goal", help="named goal (default: the targets file's)")
    one.add_argument("--out", default="build/spiral")
    _search_options(one, 2000)
    one.set_defaults(run=cmd_search)

    one = commands.add_parser("study", help="max-Rp against max-Q picks at each cap, with the dense grid")
    one.add_argument("--shape", nargs="+", default=["square", "octagon"], choices=("octagon", "square"))
    one.add_argument("--out", default="build/study")
    one.add_argument("--figures", help="folder of the figures (default: beside study.json)")
    _search_options(one, 2000)
    one.set_defaults(run=cmd_study)

    one = commands.add_parser("benchmark", help="children a second, compiled against numpy and a per-child loop")
    one.add_argument("--shape", nargs="+", default=["octagon", "square"], choices=("octagon", "square"))
    one.add_argument("--loop-generations", type=int, default=2)
    one.add_argument("--search-generations", type=int, default=100_000)
    _search_options(one, 20)
    one.set_defaults(run=cmd_benchmark)

    one = commands.add_parser("tank", help="write spiral_pi, inductor2 and tank.json of the chosen spiral")
    one.add_argument("--best", default="build/spiral/best.json")
    one.add_argument("--out", default="build/spiral")
    _stack_options(one)
    one.set_defaults(run=cmd_tank)

    one = commands.add_parser("layout", help="draw the chosen spiral")
    one.add_argument("--tank", default="build/spiral/tank.json")
    one.add_argument("--out", default="build/gds/spiral.gds")
    _stack_options(one)
    one.set_defaults(run=cmd_layout)

    one = commands.add_parser("netlists", help="render the spiral's schematic and own extracted netlist")
    one.add_argument("--tank", default="build/spiral/tank.json")
    one.add_argument("--out", default="build")
    one.set_defaults(run=cmd_netlists)

    one = commands.add_parser("check-geometry", help="measure the drawn spiral against the model")
    one.add_argument("gds")
    one.add_argument("--tank", default="build/spiral/tank.json")
    one.add_argument("--cell", default="spiral")
    _stack_options(one)
    one.set_defaults(run=cmd_check_geometry)

    one = commands.add_parser("y11", help="Leff, Q and SRF from Y11 of a two-port subcircuit or Touchstone file")
    one.add_argument("file", help="SPICE file with the subcircuit, or a .s2p Touchstone file")
    one.add_argument("--cell", help="subcircuit with port 1, port 2 and reference pins")
    one.add_argument("--from", dest="start", help="sweep start, e.g. 10MHz (default 10MHz, or the file's)")
    one.add_argument("--to", dest="stop", help="sweep stop, e.g. 5GHz (default 5GHz, or the file's)")
    one.add_argument("--at", default="433MHz", help="frequency of Leff and Q (default 433MHz)")
    one.add_argument("--points", type=int, default=200, help="points a decade (default 200)")
    one.add_argument("--json", action="store_true")
    one.set_defaults(run=cmd_y11)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except FouvoError as error:
        print(f"fouvo {args.command}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
