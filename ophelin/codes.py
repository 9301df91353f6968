import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from ophelin import batch, spice, trims

DESIGN = spice.ROOT / "designs" / "notch50.toml"
BENCH = spice.ROOT / "benches" / "ac.sp"
NETLIST = spice.ROOT / "build" / "netlist" / "lognotch.spice"
LIMITS = spice.ROOT / "signoff" / "lognotch.limits.toml"
CORNER, TEMP, VDD = "tt", 27.0, 3.3
# the rows whose windows the ftrim code centres both notches in, by the bench's figure
NOTCH_ROWS = {"f0_hz": "f0_50", "f0_60_hz": "f0_60"}

# the ftrim codes about the one predicted for the target, and the ktrim codes of the coarse and fine scans
NEIGHBOURS = 2
KTRIM_STEP = 8
# above this ratio the damping 2 - k falls towards a/2, where the notch disappears
KTRIM_LARGEST = 1.7


class CodeError(spice.SpiceError):
    pass


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def checked(results, top, what):
    if not results:
        raise CodeError(f"no {what} results to choose from")
    for code, value in results.items():
        if not trims.count(code) or not 0 <= code <= top:
            raise CodeError(f"{what} result for code {code!r}, which is not a code from 0 to {top}")
        if not finite(value):
            raise CodeError(f"{what} result at code {code} is {value!r}, not a finite number")
    return results


def inside(code, top, what, evaluated):
    """A best code at an end of the range may have its true best beyond it, so it is refused."""
    if code in (0, top):
        raise CodeError(f"the best {what} code is {code}, at an end of the range 0 to {top}")
    missing = [neighbour for neighbour in (code - 1, code + 1) if neighbour not in evaluated]
    if missing:
        raise CodeError(f"the best {what} code {code} lacks a result at its neighbour {missing[0]}")
    return code


def deepest(depths, top):
    """The code of the deepest notch, from {code: depth in dB}."""
    checked(depths, top, "ktrim")
    code = max(depths, key=lambda code: (depths[code], -code))
    return inside(code, top, "ktrim", depths)


def windows(path=LIMITS):
    """The lower and upper limit of each notch frequency, by the bench's figure, from the specification."""
    try:
        with open(path, "rb") as file:
            rows = {row.get("name"): row for row in tomllib.load(file).get("spec", []) if isinstance(row, dict)}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CodeError(f"cannot read the notch windows from {path}: {error}") from None
    found = {}
    for figure, name in NOTCH_ROWS.items():
        row = rows.get(name, {})
        low, high = row.get("min"), row.get("max")
        if not (finite(low) and finite(high) and low < high):
            raise CodeError(f"{path}: the row {name} has no window of min and max, but {low!r} and {high!r}")
        found[figure] = (float(low), float(high))
    return found


def margin(values, limits):
    """The least distance, in Hz, of the notch frequencies to the ends of their windows."""
    return min(min(values[figure] - low, high - values[figure]) for figure, (low, high) in limits.items())


def centred(results, limits, top):
    """The ftrim code whose two notches lie farthest inside their windows, from {code: {figure: Hz}}."""
    checked({code: margin(values, limits) for code, values in results.items()}, top, "ftrim")
    code = max(results, key=lambda code: (margin(results[code], limits), -code))
    return inside(code, top, "ftrim", results)


def balanced(results, limits):
    """The 50 Hz notch frequency that leaves both notches equally far inside their windows, for the mean ratio
    of the two notch frequencies in the results."""
    ratio = sum(values["f0_60_hz"] / values["f0_hz"] for values in results.values()) / len(results)
    (low, high), (low_60, high_60) = limits["f0_hz"], limits["f0_60_hz"]
    points = [low + (high - low) * step / 3000 for step in range(3001)]
    return max(points, key=lambda f0: margin({"f0_hz": f0, "f0_60_hz": ratio * f0}, limits))


def predicted(frequencies, target, top):
    """The ftrim code that the straight line through the two outermost results puts at the target."""
    low, high = min(frequencies), max(frequencies)
    if low == high or frequencies[low] == frequencies[high]:
        raise CodeError(f"the ftrim results at codes {low} and {high} do not move f0")
    slope = (frequencies[high] - frequencies[low]) / (high - low)
    return min(max(round(low + (target - frequencies[low]) / slope), 0), top)


def read_figures(figures, where):
    values = []
    for name in ("f0_hz", "depth_db", "f0_60_hz"):
        value = figures.get(name)
        if not finite(value):
            raise CodeError(f"{where} printed no {name}")
        values.append(value)
    return tuple(values)


def evaluate(pairs, netlist=NETLIST, bench=BENCH, workers=None):
    """f0 and depth at each (ftrim, ktrim) pair, from the ac bench on the schematic at tt, 27 C and 3.3 V."""
    for path in (netlist, bench):
        if not Path(path).is_file():
            raise CodeError(f"{path} is missing; run make first")
    runs = [batch.Run(f"f{ftrim}_k{ktrim}",
                      spice.cell_deck(bench, [netlist], corner=CORNER, temp=TEMP, vdd=VDD,
                                      params={"ftrim_code": ftrim, "ktrim_code": ktrim}))
            for ftrim, ktrim in pairs]
    results = batch.run(runs, workers=workers, name="codes")
    return {pair: read_figures(results[run.name], f"the ac bench at codes {pair}") for pair, run in zip(pairs, runs)}


def choose(start, evaluate=evaluate, limits=None):
    """The ftrim code that centres the 50 Hz and 60 Hz notches in their windows at the starting ktrim code, then
    the ktrim code of the deepest notch."""
    ftrim, ktrim = (trims.read_design(name) for name in trims.CELLS)
    limits = windows() if limits is None else limits
    log = []

    def notches(wanted):
        return {code: {"f0_hz": f0, "f0_60_hz": f0_60}
                for (code, _), (f0, _, f0_60) in evaluate([(code, start["ktrim"]) for code in wanted]).items()}

    # ftrim: two codes either side of the start, then the code predicted for the balanced f0 and its
    # neighbours, and more neighbours while the best code lacks one
    first = sorted({max(start["ftrim"] - 4, 0), min(start["ftrim"] + 4, ftrim.top)})
    found = notches(first)
    target = balanced(found, limits)
    guess = predicted({code: values["f0_hz"] for code, values in found.items()}, target, ftrim.top)
    found |= notches([code for code in range(guess - NEIGHBOURS, guess + NEIGHBOURS + 1)
                      if 0 <= code <= ftrim.top and code not in found])
    for _ in range(ftrim.top):
        best = max(found, key=lambda code: (margin(found[code], limits), -code))
        missing = [code for code in (best - 1, best + 1) if 0 <= code <= ftrim.top and code not in found]
        if not missing:
            break
        found |= notches(missing)
    log += [f"ftrim {code} at ktrim {start['ktrim']}: f0 = {found[code]['f0_hz']:.4f} Hz, "
            f"f0_60 = {found[code]['f0_60_hz']:.4f} Hz, {margin(found[code], limits):.3f} Hz inside the windows"
            for code in sorted(found)]
    chosen_f = centred(found, limits, ftrim.top)

    # ktrim: a coarse scan where a notch exists, then every code about the deepest
    largest = max(code for code in range(ktrim.top + 1) if ktrim.ratio(code) <= KTRIM_LARGEST)
    coarse = list(range(0, largest + 1, KTRIM_STEP))
    depths = {code: depth for (_, code), (_, depth, _) in evaluate([(chosen_f, code) for code in coarse]).items()}
    best = max(depths, key=depths.get)
    fine = [code for code in range(best - KTRIM_STEP + 1, best + KTRIM_STEP)
            if 0 <= code <= ktrim.top and code not in depths]
    depths |= {code: depth for (_, code), (_, depth, _) in evaluate([(chosen_f, code) for code in fine]).items()}
    log += [f"ktrim {code} at ftrim {chosen_f}: depth = {depths[code]:.2f} dB" for code in sorted(depths)]
    return {"ftrim": chosen_f, "ktrim": deepest(depths, ktrim.top)}, log


def write_codes(path, codes):
    """The design file with its [trims] codes replaced, every other line kept."""
    path = Path(path)
    text = path.read_text()
    section = re.search(r"^\[trims\]\n((?:(?!\[).*\n?)*)", text, re.MULTILINE)
    if not section:
        raise CodeError(f"{path} has no [trims] section to write the codes into")
    body = section.group(1)
    for name, code in codes.items():
        body, count = re.subn(rf"^{name}\s*=.*$", f"{name} = {code}", body, count=1, flags=re.MULTILINE)
        if count != 1:
            raise CodeError(f"{path}: [trims] has no line {name} = ...")
    path.write_text(text[:section.start(1)] + body + text[section.end(1):])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="ophelin codes",
        description=f"choose the default trim codes of lognotch from its schematic at {CORNER}, {TEMP:g} C and {VDD:g} V")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--write", action="store_true", help="write the chosen codes into the design's [trims]")
    args = parser.parse_args(argv)

    from ophelin import mapping
    from ophelin.system import DesignError, read_system
    try:
        start = mapping.default_codes(read_system(args.design))
        if not start:
            raise CodeError(f"{args.design} has no [trims] with the codes to start from")
        codes, log = choose(start, evaluate=lambda pairs: evaluate(pairs, workers=args.workers))
        if args.write:
            write_codes(args.design, codes)
    except (DesignError, spice.SpiceError, spice.KitError, trims.TrimError, OSError, ValueError) as error:
        print(f"ophelin codes: {error}", file=sys.stderr)
        return 1
    print("\n".join(log))
    print(f"ftrim = {codes['ftrim']}")
    print(f"ktrim = {codes['ktrim']}")
    if args.write:
        print(f"wrote the codes into {args.design}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
