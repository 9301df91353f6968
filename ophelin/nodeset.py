import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ophelin import batch, spice, trims

BENCH = spice.ROOT / "benches" / "op.sp"
OUTPUT = spice.ROOT / "build" / "nodeset"
PARAMS = spice.ROOT / "build" / "design" / "lognotch_params.spice"
NETLIST = spice.ROOT / "build" / "netlist" / "lognotch.spice"
# ss at 0 C is the corner whose op ngspice reaches worst from its own start, and from its op every other
# corner's op converges directly, which the op at tt and 27 C does not do for ss at 0 C
CORNER, TEMP = "ss", 0.0
# the nodeset follows the supply between two operating points, since most nodes hang from VDD
SUPPLIES = (3.3, 3.0)
INCLUDE = re.compile(r"^\.include\s+\$ROOT/build/nodeset/\S+\s*$", re.MULTILINE)
CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.MULTILINE | re.DOTALL)
# a point that only ngspice's short transient fallback reached is not settled, and would seed every run wrongly
UNSETTLED = re.compile(r"transient op started|source stepping failed", re.IGNORECASE)

# the op bench drives the code pins from its code sources, and each leg of a trim cell steers its current
# through its switch node, which sits a V_GS below VDD while the leg's bit is high and at VDD while it is low
PIN = re.compile(r"^(?:[fk]code|[fk]trim\d+)$")
SWITCH = re.compile(r"^xdut\.xx(?P<cell>[fk]trim)\.sw(?P<bit>\d+)$")
CLOSED_DROP = 0.5

# a session deck marks each op with `echo session op: LABEL` ahead of it and `rusage totiter time` after it
SESSION_OP = re.compile(r"^session op: (\S.*?)\s*$")
ITERATIONS = re.compile(r"^Total iterations = (.*?)\s*$")
SECONDS = re.compile(r"^Total analysis time \(seconds\) = (.*?)\s*$")
RESET = "Reset re-loads circuit"
STEPPED = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)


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


def default_codes(params=PARAMS, design=trims.DESIGN):
    """The default code and the bit count of each trim cell, from the parameters that the benches include."""
    path = Path(params)
    try:
        settings = spice.deck_params(path.read_text())
    except OSError as error:
        raise NodesetError(f"cannot read {path}: {error}; run make design first") from None
    codes = {}
    for cell in trims.CELLS:
        bits = trims.read_design(cell, design).bits
        setting = settings.get(f"{cell}_code")
        try:
            code = int(setting)
        except (TypeError, ValueError):
            code = -1
        if not 0 <= code < 2 ** bits:
            raise NodesetError(f"{path}: {cell}_code must be a code from 0 to {2 ** bits - 1}, not {setting!r}")
        codes[cell] = (code, bits)
    return codes


def complement(codes):
    """The codes with every bit turned over, so that each switch closed at one is open at the other."""
    return {cell: (2 ** bits - 1 - code, bits) for cell, (code, bits) in codes.items()}


def trim_lines(points, turned, codes):
    """.nodeset lines for benches that change the codes in a session: every node of the default codes' points but
    the code pins, with each switch node at its value with the switch closed, taken from the points at the
    complement codes where the default code leaves the switch open."""
    if set(points) != set(turned):
        raise NodesetError("the points at the default and at the complement codes are at different supplies")
    kept = {vdd: {node: volts for node, volts in nodes.items() if not PIN.match(node)} for vdd, nodes in points.items()}
    found = set()
    for node in sorted(next(iter(kept.values()))):
        match = SWITCH.match(node)
        if not match:
            continue
        cell, bit = match["cell"], int(match["bit"])
        if cell not in codes or bit >= codes[cell][1]:
            raise NodesetError(f"switch node {node} has no bit {bit} in the codes {sorted(codes)}")
        found.add((cell, bit))
        high = codes[cell][0] >> bit & 1
        for vdd in kept:
            if node not in turned[vdd]:
                raise NodesetError(f"the op at the complement codes at {vdd:g} V lacks switch node {node}")
            closed, opened = (points[vdd][node], turned[vdd][node]) if high else (turned[vdd][node], points[vdd][node])
            if opened - closed < CLOSED_DROP:
                raise NodesetError(f"switch node {node} is at {closed:.4g} V closed and {opened:.4g} V open at {vdd:g} V, "
                                   f"less than {CLOSED_DROP} V apart, so it does not follow bit {bit} of {cell}")
            kept[vdd][node] = closed
    missing = [f"{cell} bit {bit}" for cell, (_, bits) in codes.items() for bit in range(bits) if (cell, bit) not in found]
    if missing:
        raise NodesetError(f"no switch node for {', '.join(missing)}")
    return lines(kept)


def deck(bench, netlist, vdd, start=False, codes=None):
    """The bench with its control replaced by one op that prints every node. Its own nodeset is left out, unless an
    earlier one is there to start from (start=True), as it is when a changed netlist is run again; start may also be
    the .nodeset lines to start from. codes sets the trim codes, as {cell: (code, bits)}."""
    text = Path(bench).read_text()
    if start is not True:
        text = INCLUDE.sub("", text)
    if not CONTROL.search(text):
        raise NodesetError(f"{bench} has no .control section")
    first = "" if isinstance(start, bool) else "\n".join(start) + "\n"
    text = CONTROL.sub(lambda _: first + ".control\nop\nprint all > op_all.txt\n.endc", text)
    params = {f"{cell}_code": code for cell, (code, _) in (codes or {}).items()}
    with tempfile.NamedTemporaryFile("w", suffix=".sp", delete=False) as scratch:
        scratch.write(text)
    try:
        return spice.cell_deck(scratch.name, [netlist], corner=CORNER, temp=TEMP, vdd=vdd, params=params)
    finally:
        Path(scratch.name).unlink()


def settled(cell, texts, what):
    points = {}
    for vdd in SUPPLIES:
        found = UNSETTLED.search(texts[vdd]["run.log"])
        if found:
            raise NodesetError(f"the op of {cell} {what} at {vdd:g} V was not settled: ngspice's log says {found.group(0)!r}")
        points[vdd] = read_nodes(texts[vdd]["op_all.txt"], f"the op of {cell} {what} at {vdd:g} V")
    return points


def make(cell, bench=BENCH, output=OUTPUT, workers=None, params=PARAMS):
    netlist = spice.ROOT / "build" / "netlist" / f"{cell}.spice"
    for path in (netlist, bench):
        if not Path(path).is_file():
            raise NodesetError(f"{path} is missing; run make netlist first")
    path = Path(output) / f"{cell}.spice"
    trim_path = Path(output) / f"{cell}_trim.spice"
    start = path.is_file() and Path(output) == OUTPUT
    codes = default_codes(params)

    def ops(name, supplies, start, codes=None):
        runs = {vdd: batch.Run(f"vdd_{vdd:g}".replace(".", "p"), deck(bench, netlist, vdd, start, codes),
                               files=("op_all.txt", "run.log"))
                for vdd in supplies}
        results = batch.run(runs.values(), workers=workers, name=name)
        return {vdd: results[run.name][1] for vdd, run in runs.items()}

    # ngspice refuses a .nodeset expression on a node that the netlist no longer has, so an earlier nodeset
    # that names such a node is dropped and the ops start from ngspice's own start
    try:
        texts = ops(f"nodeset-{cell}", SUPPLIES, start)
    except batch.BatchError as error:
        if not start or ".nodeset" not in str(error):
            raise
        start = False
        texts = ops(f"nodeset-{cell}", SUPPLIES, start)
    # an earlier nodeset far from a changed netlist's point (a planted fault, say) can strand ngspice's
    # stepping at one supply, where its own start still gets there by gmin stepping
    stranded = [vdd for vdd in SUPPLIES if UNSETTLED.search(texts[vdd]["run.log"])]
    if start and stranded:
        texts |= ops(f"nodeset-{cell}", stranded, False)
    points = settled(cell, texts, "at the default codes")

    # the ops at the complement codes start from the new nodeset without the pins and switch nodes, which
    # those codes turn over
    fixed = {vdd: {node: volts for node, volts in nodes.items() if not (PIN.match(node) or SWITCH.match(node))}
             for vdd, nodes in points.items()}
    turned = settled(cell, ops(f"nodeset-{cell}-complement", SUPPLIES, lines(fixed), complement(codes)),
                     "at the complement codes")

    closed = trim_lines(points, turned, codes)

    path.parent.mkdir(parents=True, exist_ok=True)
    made = f"from {Path(bench).name} on build/netlist/{cell}.spice at {CORNER}, {TEMP:g} C, " \
           f"{' V and '.join(f'{vdd:g}' for vdd in SUPPLIES)} V"
    path.write_text("\n".join([f"* generated by ophelin nodeset {made}; do not edit", *lines(points)]) + "\n")
    shown = ", ".join(f"{name} {code}" for name, (code, _) in complement(codes).items())
    trim_path.write_text("\n".join([
        f"* generated by ophelin nodeset {made}, with every trim switch closed (from the ops at {shown}) "
        f"and no code pins, for benches that change the codes in a session; do not edit", *closed]) + "\n")
    return path, trim_path


@dataclass(frozen=True)
class Op:
    label: str
    iterations: int
    seconds: float | None = None


def read_session(text, where):
    """Each op of a session's log with its Newton iterations, and its analysis time where rusage printed it, from
    the marks that the session deck prints."""
    ops = []
    label = None
    iterations = seconds = 0
    timed = False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith(RESET):
            iterations = seconds = 0
            continue
        match = SESSION_OP.match(line)
        if match:
            if label is not None:
                raise NodesetError(f"{where}, line {number}: op {label!r} has no iteration count")
            label, timed = match.group(1), False
            continue
        match = ITERATIONS.match(line) or SECONDS.match(line)
        if not match:
            continue
        what = "iteration count" if match.re is ITERATIONS else "analysis time"
        try:
            value = int(match.group(1)) if match.re is ITERATIONS else float(match.group(1))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise NodesetError(f"{where}, line {number}: cannot read {line!r}")
        if match.re is ITERATIONS:
            if label is None:
                raise NodesetError(f"{where}, line {number}: an iteration count with no op ahead of it")
            # rusage counts from the circuit's load, so every op adds at least one iteration
            if value <= iterations:
                raise NodesetError(f"{where}, line {number}: the {what} of op {label!r} is {value}, "
                                   f"not above the {iterations} before it")
            ops.append(Op(label, value - iterations))
            iterations, label, timed = value, None, True
        elif timed:
            if value < seconds:
                raise NodesetError(f"{where}, line {number}: the {what} fell from {seconds} s to {value} s")
            ops[-1] = Op(ops[-1].label, ops[-1].iterations, value - seconds)
            seconds, timed = value, False
    if label is not None:
        raise NodesetError(f"{where}: op {label!r} has no iteration count")
    if not ops:
        raise NodesetError(f"{where} holds no marked op")
    return ops


def check_session(text, where, limit):
    """The ops of a session's log, each of which must converge directly in at most limit iterations."""
    ops = read_session(text, where)
    problems = []
    stepped = STEPPED.search(text)
    if stepped:
        problems.append(f"ngspice's log says {stepped.group(0)!r}")
    over = [f"{op.label} ({op.iterations})" for op in ops if op.iterations > limit]
    if over:
        problems.append(f"more than {limit} iterations in {', '.join(over)}")
    if problems:
        raise NodesetError(f"{where}: {'; '.join(problems)}")
    return ops


def run_session(session, corner, temp, vdd=3.3, netlist=NETLIST, folder=None):
    """The figures and the log of a session deck run on the block's schematic."""
    for path in (netlist, session):
        if not Path(path).is_file():
            raise NodesetError(f"{path} is missing; run make first")
    text = spice.cell_deck(session, [netlist], corner=corner, temp=temp, vdd=vdd)
    figures, texts = spice.run(text, folder=folder, files=("run.log",))
    return figures, texts["run.log"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ophelin nodeset",
                                     description="a .nodeset of a block's nodes for its benches, from ops of its op bench")
    parser.add_argument("cell", nargs="?", default="lognotch")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--session", metavar="DECK",
                        help="run a session deck on lognotch and print the Newton iterations of each of its ops")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--temp", type=float, default=TEMP)
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--limit", type=int, default=None, help="the most iterations an op of the session may take")
    args = parser.parse_args(argv)
    try:
        if args.session:
            _, log = run_session(args.session, args.corner, args.temp, args.vdd)
            for op in read_session(log, args.session):
                print(f"{op.label}: {op.iterations} iterations" + ("" if op.seconds is None else f", {op.seconds:.2f} s"))
            check_session(log, args.session, math.inf if args.limit is None else args.limit)
            return 0
        for path in make(args.cell, workers=args.workers):
            print(f"wrote {path}")
    except (spice.SpiceError, spice.KitError, OSError, ValueError) as error:
        print(f"ophelin nodeset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
