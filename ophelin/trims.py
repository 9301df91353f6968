import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from ophelin import batch, spice

DESIGN = spice.ROOT / "designs" / "trims.toml"
# the block's design, whose [trims] holds the committed default codes
BLOCK = spice.ROOT / "designs" / "notch50.toml"
TOLERANCE = 0.03
CORNER = "tt"
TEMP = 27.0

CELLS = ("ftrim", "ktrim")
KEYWORDS = ("trim_code", "trim_double")
COUNTS = ("reference", "base", "copy", "sub")
FIGURES = ("centre_ratio", "low_pct", "high_pct", "step_max_pct", "step_min_pct", "top_ratio", "leak_lsb")


class TrimError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    bits: int
    reference: int
    base: int
    copy: int
    turn: tuple
    sub: int
    centre: int

    @property
    def top(self):
        return 2 ** self.bits - 1

    def ratio(self, code):
        """The hand count of the output over the input at a code."""
        gain = Fraction(self.copy, self.reference) * Fraction(self.turn[1], self.turn[0]) / self.sub
        return float(Fraction(self.base, self.reference) + code * gain)


@dataclass(frozen=True)
class Figures:
    values: dict
    least_step: tuple
    largest_step: tuple


@dataclass(frozen=True)
class Comparison:
    name: str
    simulated: float
    hand: float

    @property
    def error(self):
        return self.simulated / self.hand - 1

    @property
    def passed(self):
        return abs(self.error) <= TOLERANCE


def count(value):
    return isinstance(value, int) and not isinstance(value, bool)


def load(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise TrimError(f"cannot read the {what} {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise TrimError(f"{path} is not valid TOML: {error}") from None


def read_design(name, path=DESIGN):
    path = Path(path)
    design = load(path, "trim design")

    cells = design.get("cells")
    if not isinstance(cells, dict) or not isinstance(cells.get(name), dict):
        raise TrimError(f"{path} has no cell {name!r} under [cells]")
    spec = cells[name]
    where = f"{path}, [cells.{name}]"

    missing = [key for key in ("bits", *COUNTS, "turn", "centre") if key not in spec]
    if missing:
        raise TrimError(f"{where} lacks {', '.join(missing)}")
    if not count(spec["bits"]) or not 1 <= spec["bits"] <= 16:
        raise TrimError(f"{where}: bits must be a whole number from 1 to 16, not {spec['bits']!r}")
    for key in COUNTS:
        least = 0 if key == "base" else 1
        if not count(spec[key]) or spec[key] < least:
            raise TrimError(f"{where}: {key} must be a whole count of at least {least}, not {spec[key]!r}")
    turn = spec["turn"]
    if not isinstance(turn, list) or len(turn) != 2 or not all(count(item) and item >= 1 for item in turn):
        raise TrimError(f"{where}: turn must be two whole counts [diode, copy] of at least 1, not {turn!r}")
    top = 2 ** spec["bits"] - 1
    if not count(spec["centre"]) or not 0 <= spec["centre"] <= top:
        raise TrimError(f"{where}: centre must be a code from 0 to {top}, not {spec['centre']!r}")

    return Cell(name=name, bits=spec["bits"], reference=spec["reference"], base=spec["base"], copy=spec["copy"],
                turn=tuple(turn), sub=spec["sub"], centre=spec["centre"])


def default_codes(table, where, design=DESIGN, names=CELLS):
    """The default code of each trim cell named from a design's [trims] table, each checked against its range."""
    if not isinstance(table, dict):
        raise TrimError(f"{where} has no [trims] table of default codes")
    if names == CELLS:
        unknown = sorted(set(table) - set(CELLS))
        if unknown:
            raise TrimError(f"{where}: [trims] names no trim cell {', '.join(unknown)}")
    codes = {}
    for name in names:
        top = read_design(name, design).top
        code = table.get(name)
        if not count(code) or not 0 <= code <= top:
            raise TrimError(f"{where}: trims.{name} must be a code from 0 to {top}, not {code!r}")
        codes[name] = code
    return codes


def default_code(name, block=BLOCK, design=DESIGN):
    table = load(block, "block design")
    return default_codes(table.get("trims"), str(block), design, names=(name,))[name]


def codes_text(codes):
    codes = sorted(codes)
    shown = ", ".join(str(code) for code in codes[:12])
    return shown + (f" and {len(codes) - 12} more" if len(codes) > 12 else "")


def parse_log(text, bits, where):
    """The ratios by code and the ratios at twice the input by code, from the lines trim_code and trim_double."""
    top = 2 ** bits - 1
    found = {keyword: {} for keyword in KEYWORDS}

    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or not words[0].startswith(KEYWORDS):
            continue
        keyword = words[0]
        if keyword not in KEYWORDS or len(words) != 3:
            raise TrimError(f"{where}, line {number}: cannot read {line.strip()!r}")
        if not re.fullmatch(r"[-+]?\d+", words[1]):
            raise TrimError(f"{where}, line {number}: the code of {line.strip()!r} is not a whole number")
        if not re.fullmatch(spice.NUMBER, words[2]) or not math.isfinite(float(words[2])):
            raise TrimError(f"{where}, line {number}: the ratio of {line.strip()!r} is not a finite number")
        code, ratio = int(words[1]), float(words[2])
        if not 0 <= code <= top:
            raise TrimError(f"{where}, line {number}: {keyword} code {code} is outside 0 to {top}")
        if code in found[keyword]:
            raise TrimError(f"{where}, line {number}: {keyword} code {code} is given twice")
        found[keyword][code] = ratio

    ratios, doubled = found["trim_code"], found["trim_double"]
    if not ratios and not doubled:
        raise TrimError(f"{where} holds no trim_code or trim_double lines")
    missing = set(range(top + 1)) - set(ratios)
    if missing:
        raise TrimError(f"{where} lacks trim_code {codes_text(missing)}")
    legs = {0} | {2 ** bit for bit in range(bits)}
    if set(doubled) != legs:
        problems = []
        if legs - set(doubled):
            problems.append(f"lacks trim_double {codes_text(legs - set(doubled))}")
        if set(doubled) - legs:
            problems.append(f"holds trim_double {codes_text(set(doubled) - legs)}, which are not code 0 or one leg")
        raise TrimError(f"{where} {' and '.join(problems)}")

    return dict(sorted(ratios.items())), dict(sorted(doubled.items()))


def read_log(path, bits):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"cannot read the trim log {path}: {error}") from None
    return parse_log(text, bits, str(path))


def figures(ratios, doubled, centre, bits):
    """The figures about the code centre, which is the block's default code in sign-off."""
    top = 2 ** bits - 1
    centre_ratio = ratios[centre]
    if centre_ratio <= 0:
        raise TrimError(f"the ratio at the centre code {centre} is {centre_ratio:g}, so no figure relative to it exists")
    span = ratios[top] - ratios[0]
    if span == 0:
        raise TrimError(f"the ratio at code {top} equals that at code 0, so the trim has no range")
    direction = math.copysign(1.0, span)

    steps = [ratios[code + 1] - ratios[code] for code in range(top)]
    largest = max(range(top), key=lambda code: abs(steps[code]))
    least = min(range(top), key=lambda code: steps[code] * direction)

    # a current that does not follow the input shows as twice the change of the ratio when the input doubles
    leaks = [
        2 * ((ratios[2 ** bit] - ratios[0]) - (doubled[2 ** bit] - doubled[0]))
        for bit in range(bits)
    ]
    mean_step = abs(span) / top

    values = {
        "centre_ratio": centre_ratio,
        "low_pct": 100 * (1 - ratios[0] / centre_ratio),
        "high_pct": 100 * (ratios[top] / centre_ratio - 1),
        "step_max_pct": 100 * abs(steps[largest]) / centre_ratio,
        "step_min_pct": 100 * steps[least] * direction / centre_ratio,
        "top_ratio": ratios[top],
        "leak_lsb": max(abs(leak) for leak in leaks) / mean_step,
    }
    return Figures(values, (least, least + 1), (largest, largest + 1))


def hand_check(cell, ratios):
    top = cell.top
    return [
        Comparison(f"ratio at code {cell.centre}", ratios[cell.centre], cell.ratio(cell.centre)),
        Comparison("ratio at code 0", ratios[0], cell.ratio(0)),
        Comparison("mean step", (ratios[top] - ratios[0]) / top, (cell.ratio(top) - cell.ratio(0)) / top),
    ]


def simulate(cell):
    netlist = spice.ROOT / "build" / "netlist" / f"{cell.name}.spice"
    bench = spice.ROOT / "benches" / f"{cell.name}.sp"
    for path in (netlist, bench):
        if not path.is_file():
            raise TrimError(f"{path} is missing; run make netlist first")
    deck = spice.cell_deck(bench, [netlist], corner=CORNER, temp=TEMP)
    label = batch.condition_label(CORNER, TEMP)

    # run.log is written beside the deck before the named files are collected
    results = batch.run([batch.Run(label, deck, files=("run.log",))], workers=1, name=f"trims-{cell.name}")
    _, texts = results[label]
    return texts["run.log"]


def report(comparisons, result):
    lines = [f"{'figure':<18} {'simulated':>11} {'hand':>11} {'error':>9}"]
    for item in comparisons:
        verdict = "within" if item.passed else "outside"
        lines.append(f"{item.name:<18} {item.simulated:>11.6g} {item.hand:>11.6g} {100 * item.error:>+8.2f} %"
                     f"  {verdict} {100 * TOLERANCE:g} %")
    lines += [f"{name} = {result.values[name]:.6g}" for name in FIGURES]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ophelin trims", description="figures of a trim cell and its hand count")
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("figures", help="print a bench log's figures as name = number")
    post.add_argument("cell")
    post.add_argument("--log", default=None, help="ngspice log of the bench (default $SIGNOFF_DIR/run.log)")
    post.add_argument("--design", default=str(DESIGN))
    post.add_argument("--block", default=str(BLOCK), help="design whose [trims] gives the default code")
    check = commands.add_parser("check", help=f"run the bench at {CORNER} and {TEMP:g} C and compare it with the hand count")
    check.add_argument("cell")
    check.add_argument("--log", default=None, help="compare this ngspice log of the bench instead of running it")
    check.add_argument("--design", default=str(DESIGN))
    args = parser.parse_args(argv)
    prefix = f"ophelin trims {args.command}"

    if args.command == "figures":
        folder = os.environ.get("SIGNOFF_DIR")
        if args.log is None and not folder:
            print(f"{prefix}: SIGNOFF_DIR is not set and no --log is given", file=sys.stderr)
            return 2
        try:
            cell = read_design(args.cell, args.design)
            ratios, doubled = read_log(args.log or Path(folder) / "run.log", cell.bits)
            code = default_code(cell.name, args.block, args.design)
            result = figures(ratios, doubled, code, cell.bits)
        except TrimError as error:
            print(f"{prefix}: {error}", file=sys.stderr)
            return 2
        for name in FIGURES:
            print(f"{name} = {result.values[name]:.6g}")
        return 0

    try:
        cell = read_design(args.cell, args.design)
        if args.log is None:
            ratios, doubled = parse_log(simulate(cell), cell.bits,
                                        f"the log of {cell.name} at {CORNER}, {TEMP:g} C")
        else:
            ratios, doubled = read_log(args.log, cell.bits)
        result = figures(ratios, doubled, cell.centre, cell.bits)
    except (spice.SpiceError, spice.KitError, OSError, ValueError) as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 2
    comparisons = hand_check(cell, ratios)
    print(report(comparisons, result))
    failed = [item.name for item in comparisons if not item.passed]
    if failed:
        print(f"{prefix}: {', '.join(failed)} of {cell.name} miss the hand count by more than {100 * TOLERANCE:g} %",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
