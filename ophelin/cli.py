"""Command line of Ophelin."""

import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ophelin")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="emit a cell's schematic with its Hdl21 generator")
    netlist.add_argument("cell", nargs="?", default="lossy_integrator")
    layout = commands.add_parser("layout", help="write and run a cell's layout script")
    layout.add_argument("cell", nargs="?", default="lossy_integrator")
    args = parser.parse_args(argv)

    if args.command == "netlist":
        from ophelin.netlist import NetlistError, generate
        try:
            path = generate(args.cell)
        except NetlistError as error:
            print(f"ophelin netlist: {error}", file=sys.stderr)
            return 1
        print(f"netlist {path}")
    elif args.command == "layout":
        from ophelin import layout
        return layout.main([args.cell])
    return 0


if __name__ == "__main__":
    sys.exit(main())
