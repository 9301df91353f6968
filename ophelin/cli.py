"""Command line of Ophelin."""

import argparse
import importlib
import math
import sys

# subcommands that parse their own arguments: module and help
DELEGATED = {
    "paper": ("paper", "reproduce the reference paper's ideal bipolar notch"),
    "characterise": ("characterise", "characterise the cells' transistors from the kit"),
    "noise": ("noise", "hand-formed output noise of a cell beside .noise"),
    "size": ("sizing", "size a cell's devices from their threshold weights"),
    "weights": ("weights", "threshold weights of a cell's figures and the sigmas they predict"),
    "trims": ("trims", "a trim cell's figures from its bench log, and its hand count at tt"),
    "nodeset": ("nodeset", "a .nodeset of lognotch's nodes for its benches"),
    "codes": ("codes", "choose lognotch's default trim codes from its schematic"),
}


def parser():
    top = argparse.ArgumentParser(prog="ophelin")
    commands = top.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="emit a cell's schematic with its generator")
    netlist.add_argument("cell", nargs="?", default="lossy_integrator")
    netlist.add_argument("--writer", choices=("hdl21", "plain"), default=None,
                         help="Hdl21 or plain SPICE (default $OPHELIN_WRITER, else hdl21)")
    for name, (_, text) in DELEGATED.items():
        commands.add_parser(name, help=f"{text} (see ophelin {name} -h)")
    layout = commands.add_parser("layout", help="write and run a cell's layout script")
    layout.add_argument("cell", nargs="?", default="lossy_integrator")
    sim = commands.add_parser("sim", help="run a cell bench at every corner and temperature given and print its figures")
    sim.add_argument("bench")
    sim.add_argument("--cell", action="append", help="a cell the bench holds (default lossy_integrator); may be repeated")
    sim.add_argument("--corner", action="append", help="a model corner (default tt); may be repeated")
    sim.add_argument("--temp", type=float, action="append", help="a temperature in C (default 27); may be repeated")
    sim.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default the cores this process may use)")
    sim.add_argument("--vdd", type=float, default=3.3)
    sim.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    check = commands.add_parser("check", help="report the realization conditions of a design's system")
    check.add_argument("design")
    design = commands.add_parser("design", help="check, synthesize and map a design to bias currents")
    design.add_argument("design")
    design.add_argument("--output", default=None, help="folder of the results (default build/design)")
    layout_check = commands.add_parser("layout-check", help="check the matched groups, end dummies and guard rings of a built GDS")
    layout_check.add_argument("gds")
    layout_check.add_argument("--groups", default=None, help="side file of the layout (default build/layout/CELL.groups.json)")
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] and argv[0] in DELEGATED:
        module = importlib.import_module(f"ophelin.{DELEGATED[argv[0]][0]}")
        return module.main(argv[1:])
    args = parser().parse_args(argv)

    if args.command == "check":
        from ophelin import conditions
        from ophelin.system import DesignError, read_system
        try:
            system = read_system(args.design)
        except DesignError as error:
            print(f"ophelin check: {error}", file=sys.stderr)
            return 2
        checked = conditions.check(system)
        for condition in checked:
            print(condition.line())
        if not conditions.passed(checked):
            failed = sum(not condition.passed for condition in checked)
            print(f"{args.design} is refused: {failed} of {len(checked)} conditions fail")
            return 1
        print(f"{args.design} meets every realization condition")
        return 0
    if args.command == "design":
        from ophelin import mapping, spice
        from ophelin.system import DesignError
        try:
            mapping.design(args.design, **({"output": args.output} if args.output else {}))
        except (DesignError, spice.SpiceError, spice.KitError, OSError) as error:
            print(f"ophelin design: {error}", file=sys.stderr)
            return 1
        return 0

    if args.command == "netlist":
        from ophelin.netlist import NetlistError, generate
        try:
            path = generate(args.cell, writer=args.writer)
        except NetlistError as error:
            print(f"ophelin netlist: {error}", file=sys.stderr)
            return 1
        print(f"netlist {path}")
    elif args.command == "sim":
        from ophelin import batch, spice
        from ophelin.netlist import ROOT
        try:
            params = dict(item.split("=", 1) for item in args.param)
        except ValueError:
            print(f"ophelin sim: --param takes NAME=VALUE, not {args.param}", file=sys.stderr)
            return 2
        if args.workers is not None and args.workers < 1:
            print(f"ophelin sim: --workers takes a count of at least 1, not {args.workers}", file=sys.stderr)
            return 2
        for temp in args.temp or []:
            if not math.isfinite(temp):
                print(f"ophelin sim: --temp takes a finite temperature in C, not {temp}", file=sys.stderr)
                return 2
        if not (math.isfinite(args.vdd) and args.vdd > 0):
            print(f"ophelin sim: --vdd takes a finite positive supply in V, not {args.vdd}", file=sys.stderr)
            return 2
        netlists = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in args.cell or ["lossy_integrator"]]

        # one run a corner and temperature, named like ss_m40 or tt_27p5
        conditions = {}
        for corner in args.corner or ["tt"]:
            for temp in args.temp or [27.0]:
                label = batch.condition_label(corner, temp)
                conditions.setdefault(label, (corner, temp))
        try:
            for netlist in netlists:
                if not netlist.is_file():
                    raise spice.SpiceError(f"{netlist} is missing; run make first")
            runs = [
                batch.Run(label, spice.cell_deck(args.bench, netlists, corner=corner, temp=temp, vdd=args.vdd, params=params))
                for label, (corner, temp) in conditions.items()
            ]
            results = batch.run(runs, workers=args.workers, name="sim")
        except (spice.SpiceError, spice.KitError, OSError, ValueError) as error:
            print(f"ophelin sim: {error}", file=sys.stderr)
            return 1
        for label, (corner, temp) in conditions.items():
            print(f"{corner} at {temp:g} C")
            for name, number in results[label].items():
                print(f"{name} = {number:.6g}")
    elif args.command == "layout":
        from ophelin import layout
        return layout.main([args.cell])
    elif args.command == "layout-check":
        try:
            from ophelin import layout_check
        except ImportError as error:
            print(f"ophelin layout-check: cannot load klayout ({error})", file=sys.stderr)
            return 2
        return layout_check.main([args.gds] + (["--groups", args.groups] if args.groups else []))
    return 0


if __name__ == "__main__":
    sys.exit(main())
