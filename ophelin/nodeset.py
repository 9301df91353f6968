import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from ophelin import batch, spice

BENCH = spice.ROOT / "benches" / "op.sp"
OUTPUT = spice.ROOT / "build" / "nodeset"
# ss at 0 C is the corner whose op ngspice reaches worst from its own start, and from its op every other
# corner's op converges directly, which the op at tt and 27 C does not do for ss at 0 C
CORNER, TEMP = "ss", 0.0
# the nodeset follows the supply between two operating points, since most nodes hang from VDD
SUPPLIES = (3.3, 3.0)
INCLUDE = re.compile(r"^\.include\s+\$ROOT/build/nodeset/\S+\s*$", re.MULTILINE)
CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.MULTILINE | re.DOTALL)
# a point that only ngspice's short transient fallback reached is not settled, and would seed every run wrongly
UNSETTLED = re.compile(r"transient op started|source stepping failed", re.IGNORECASE)


class NodesetError(spice.SpiceError):
    pass


def read_nodes(text, where):
    """Node voltages from an ngspice `print all`, without branch currents and device-internal nodes."""
    nodes = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, sign, value = line.partition("=")
        name = name.strip()
        try:
            volts = float(value)
        except ValueError:
            volts = math.nan
        if not sign or not name or not math.isfinite(volts):
            raise NodesetError(f"{where}, line {number}: cannot read {line.strip()!r}")
        if "#" in name or name.startswith(("@", "m.")):
            continue
        nodes[name] = volts
    if not nodes:
        raise NodesetError(f"{where} holds no node voltage")
    return nodes


def lines(points):
    """.nodeset lines, each node's voltage a straight line in the parameter vdd through the given points."""
    if len(points) != 2:
        raise NodesetError(f"a nodeset needs operating points at two supplies, not {len(points)}")
    (high, at_high), (low, at_low) = sorted(points.items(), reverse=True)
    if set(at_high) != set(at_low):
        differ = sorted(set(at_high) ^ set(at_low))
        raise NodesetError(f"the operating points at {high:g} V and {low:g} V hold different nodes: {', '.join(differ[:5])}")
    text = []
    for node in sorted(at_high):
        slope = (at_high[node] - at_low[node]) / (high - low)
        text.append(f".nodeset v({node})={{{at_high[node]:.6g}{slope:+.5f}*(vdd-{high:g})}}")
    return text


def deck(bench, netlist, vdd, start=False):
    """The bench with its control replaced by one op that prints every node. Its own nodeset is left out,
    unless an earlier one is there to start from, as it is when a changed netlist is run again."""
    text = Path(bench).read_text()
    if not start:
        text = INCLUDE.sub("", text)
    if not CONTROL.search(text):
        raise NodesetError(f"{bench} has no .control section")
    text = CONTROL.sub(".control\nop\nprint all > op_all.txt\n.endc", text)
    with tempfile.NamedTemporaryFile("w", suffix=".sp", delete=False) as scratch:
        scratch.write(text)
    try:
        return spice.cell_deck(scratch.name, [netlist], corner=CORNER, temp=TEMP, vdd=vdd)
    finally:
        Path(scratch.name).unlink()


def make(cell, bench=BENCH, output=OUTPUT, workers=None):
    netlist = spice.ROOT / "build" / "netlist" / f"{cell}.spice"
    for path in (netlist, bench):
        if not Path(path).is_file():
            raise NodesetError(f"{path} is missing; run make netlist first")
    path = Path(output) / f"{cell}.spice"
    start = path.is_file() and Path(output) == OUTPUT

    def ops(supplies, start):
        runs = {vdd: batch.Run(f"vdd_{vdd:g}".replace(".", "p"), deck(bench, netlist, vdd, start),
                               files=("op_all.txt", "run.log"))
                for vdd in supplies}
        results = batch.run(runs.values(), workers=workers, name=f"nodeset-{cell}")
        return {vdd: results[run.name][1] for vdd, run in runs.items()}

    # ngspice refuses a .nodeset expression on a node that the netlist no longer has, so an earlier nodeset
    # that names such a node is dropped and the ops start from ngspice's own start
    try:
        texts = ops(SUPPLIES, start)
    except batch.BatchError as error:
        if not start or ".nodeset" not in str(error):
            raise
        start = False
        texts = ops(SUPPLIES, start)
    # an earlier nodeset far from a changed netlist's point (a planted fault, say) can strand ngspice's
    # stepping at one supply, where its own start still gets there by gmin stepping
    stranded = [vdd for vdd in SUPPLIES if UNSETTLED.search(texts[vdd]["run.log"])]
    if start and stranded:
        texts |= ops(stranded, False)
    points = {}
    for vdd in SUPPLIES:
        found = UNSETTLED.search(texts[vdd]["run.log"])
        if found:
            raise NodesetError(f"the op of {cell} at {vdd:g} V was not settled: ngspice's log says {found.group(0)!r}")
        points[vdd] = read_nodes(texts[vdd]["op_all.txt"], f"the op of {cell} at {vdd:g} V")
    path.parent.mkdir(parents=True, exist_ok=True)
    note = (f"* generated by ophelin nodeset from {Path(bench).name} on build/netlist/{cell}.spice "
            f"at {CORNER}, {TEMP:g} C, {' V and '.join(f'{vdd:g}' for vdd in SUPPLIES)} V; do not edit")
    path.write_text("\n".join([note, *lines(points)]) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ophelin nodeset",
                                     description="a .nodeset of a block's nodes for its benches, from two ops of its op bench")
    parser.add_argument("cell", nargs="?", default="lognotch")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        path = make(args.cell, workers=args.workers)
    except (spice.SpiceError, spice.KitError, OSError, ValueError) as error:
        print(f"ophelin nodeset: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
