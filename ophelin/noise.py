import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from ophelin import batch, characterise, devices, netlist, spice

BAND = (0.5, 150.0)
SWEEP = "lin 300 0.5 150"
TOLERANCE = 0.2

# the .noise bench of each cell and the instance of the cell in it
BENCHES = {"lossy_integrator": ("benches/integrator_noise.sp", "xdut")}


class NoiseError(ValueError):
    pass


def band_power(frequency, density, low=BAND[0], high=BAND[1]):
    """Integral of a power density over the band, exact where the density is a power law between points."""
    if not (isinstance(low, (int, float)) and isinstance(high, (int, float))):
        raise NoiseError(f"the band edges must be numbers, not {low!r} and {high!r}")
    if not (math.isfinite(low) and math.isfinite(high)) or low <= 0:
        raise NoiseError(f"the band must start above 0 Hz, not at {low!r} Hz")
    if not high > low:
        raise NoiseError(f"the band from {low:g} Hz to {high:g} Hz is empty or in the wrong order")
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("frequency and density must be equal rows of at least two points")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(density))):
        raise NoiseError("the spectrum holds a number that is not finite")
    if numpy.any(density < 0) or numpy.any(frequency <= 0) or not numpy.all(numpy.diff(frequency) > 0):
        raise NoiseError("the spectrum needs rising positive frequencies and no negative density")
    slack = 1e-9
    if frequency[0] > low * (1 + slack) or frequency[-1] < high * (1 - slack):
        raise NoiseError(f"the spectrum from {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not cover "
                         f"{low:g} Hz to {high:g} Hz")

    total = 0.0
    for index in range(len(frequency) - 1):
        start, stop = frequency[index], frequency[index + 1]
        left, right = max(start, low), min(stop, high)
        if right <= left:
            continue
        total += power_law_segment(start, stop, density[index], density[index + 1], left, right)
    return total


def power_law_segment(start, stop, first, second, left, right):
    if first <= 0 or second <= 0:
        # a zero end takes the straight line
        def line(frequency):
            return first + (second - first) * (frequency - start) / (stop - start)
        return 0.5 * (line(left) + line(right)) * (right - left)
    exponent = math.log(second / first) / math.log(stop / start)
    level = first / start ** exponent
    if abs(exponent + 1) < 1e-12:
        return level * math.log(right / left)
    return level * (right ** (exponent + 1) - left ** (exponent + 1)) / (exponent + 1)


def drain_density(result, current, frequency, white=None):
    """A device's drain noise in A^2/Hz at its own current, from its case of the device table."""
    scale = current / result["id_a"]
    level = result["white_a2_hz"] * scale if white is None else white(current)
    return level + result["flicker_1hz_a2_hz"] * scale * numpy.asarray(frequency) ** -result["flicker_exponent"]


def shot(current):
    return 2 * devices.CHARGE * current


# decks

def test_sources(text, found, cell):
    """The cell's netlist with a current source of no value across every transistor's channel."""
    ends = list(re.finditer(r"^\.ends\b.*$", text, re.IGNORECASE | re.MULTILINE))
    if len(ends) != 1:
        raise NoiseError(f"the netlist of {cell} must close one subcircuit, not {len(ends)}")
    lines = [f"itest_{name.split('.')[-1]} {item['nets'][0]} {item['nets'][2]} dc 0 ac 0"
             for name, item in found.items()]
    return text[:ends[0].start()] + "\n".join(lines) + "\n" + text[ends[0].start():]


def noise_analysis(bench):
    """The output node and the input source of the bench's one noise analysis."""
    found = re.findall(r"^\s*noise\s+v\((\w+)\)\s+(\w+)", Path(bench).read_text(), re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise NoiseError(f"{bench} must run one noise analysis of a node voltage, not {len(found)}")
    return found[0][0].lower(), found[0][1].lower()


def channels(found):
    """Each transistor's representative: the first, in netlist order, whose channel joins the same drain and
    source nets. A test source across a channel sees only those two nets, so units in parallel share one transfer."""
    first, representative = {}, {}
    for path, item in found.items():
        representative[path] = first.setdefault((item["nets"][0], item["nets"][2]), path)
    return representative


def transfer_deck(bench, netlist_copy, instance, found, tested, kit, corner, temp):
    deck = characterise.without_control(spice.cell_deck(bench, netlist_copy, kit=kit, corner=corner, temp=temp), bench)
    output, quiet = noise_analysis(bench)
    # the bench's own input must be quiet while each test source is driven
    lines = [".control", f"alter @{quiet}[acmag] = 0", "op", *characterise.probe_lines(found),
             "set wr_singlescale", "set wr_vecnames"]
    for index, path in enumerate(tested):
        source = f"@i.{instance}.itest_{path.split('.')[-1]}[acmag]"
        lines += [f"alter {source} = 1", f"ac {SWEEP}", f"let h{index} = mag(v({output}))",
                  f"wrdata transfer{index}.txt h{index}", f"alter {source} = 0"]
    lines.append(".endc")
    return deck.replace("\n.end\n", "\n" + "\n".join(lines) + "\n.end\n")


def read_spectrum(text, name, what):
    try:
        return spice.read_wrdata(text, ["frequency", name], what)
    except spice.TableError as error:
        raise NoiseError(str(error)) from None


def read_noise(figures, texts):
    """The .noise bench's spectrum in A/sqrt(Hz), its own total and I_f."""
    missing = [name for name in ("onoise_total", "i_f_a") if name not in figures]
    if missing:
        raise NoiseError(f"the .noise run printed no {', '.join(missing)}")
    if "noise.txt" not in texts:
        raise NoiseError("the .noise run wrote no noise.txt")
    frequency, density = read_spectrum(texts["noise.txt"], "onoise_spectrum", "noise.txt")
    return frequency, density, figures["onoise_total"], abs(figures["i_f_a"])


# the sum

@dataclass(frozen=True)
class Share:
    path: str
    device: str
    power: float


def hand_sum(biased, transfers, results, white=None):
    """Each transistor's noise power at the output over the band, from its density and its transfer."""
    shares = []
    for path, item in biased.items():
        if item.current < characterise.BIAS_FLOOR:
            continue
        found = characterise.case(item.device, item.w, item.l, item.current, item.vds)
        if found not in results:
            raise NoiseError(f"the device table has no case for {path} ({found.label()})")
        if path not in transfers:
            raise NoiseError(f"no transfer to the output was run for {path}")
        frequency, magnitude = transfers[path]
        density = drain_density(results[found], item.current, frequency, white) * numpy.asarray(magnitude) ** 2
        shares.append(Share(path, item.device, band_power(frequency, density)))
    if not shares:
        raise NoiseError("no biased transistor to sum")
    return sorted(shares, key=lambda share: -share.power)


def compare(cell="lossy_integrator", corner="tt", temp=27.0, kit="sky130A", table=None, workers=None,
            echo=batch.to_stderr):
    if cell not in BENCHES:
        raise NoiseError(f"no .noise bench for {cell}; known cells are {', '.join(BENCHES)}")
    bench, instance = BENCHES[cell]
    bench = spice.ROOT / bench
    source = spice.ROOT / "build" / "netlist" / f"{cell}.spice"
    if not source.is_file():
        raise spice.SpiceError(f"{source} is missing; run make first")
    found = characterise.transistors({instance: cell}, {cell: netlist.read_instances(source)})

    representative = channels(found)
    tested = {path: item for path, item in found.items() if representative[path] == path}
    # the tests and make noise write this copy side by side under make -j check
    copy = spice.ROOT / "build" / "noise" / f"{cell}_test_sources.spice"
    spice.write_whole(copy, test_sources(source.read_text(), tested, cell))

    runs = [
        batch.Run("noise", spice.cell_deck(bench, source, kit=kit, corner=corner, temp=temp), files=("noise.txt",)),
        batch.Run("transfers", transfer_deck(bench, copy, instance, found, tested, kit, corner, temp),
                  files=tuple(f"transfer{index}.txt" for index in range(len(tested)))),
    ]
    results = batch.run(runs, workers=workers, name="noise", echo=echo)
    frequency, density, own_total, i_f = read_noise(*results["noise"])
    figures, texts = results["transfers"]
    biased = characterise.read_operating(figures, found)
    transfers = {path: read_spectrum(texts[f"transfer{index}.txt"], f"h{index}", f"transfer{index}.txt")
                 for index, path in enumerate(tested)}
    transfers = {path: transfers[representative[path]] for path in found}

    cases = characterise.cases_of(biased)
    table_results = characterise.characterise({(corner, temp): cases}, kit, table, workers,
                                              run=f"ophelin noise --corner {corner} --temp {temp:g}", echo=echo)
    cases_found = table_results[(corner, temp)]
    return {
        "cell": cell, "corner": corner, "temp": temp, "i_f": i_f,
        "noise": math.sqrt(band_power(frequency, density ** 2)), "noise_own": own_total,
        "shares": hand_sum(biased, transfers, cases_found),
        "shot_shares": hand_sum(biased, transfers, cases_found, white=shot),
        "unbiased": characterise.unbiased(biased),
    }


def total(shares):
    return math.sqrt(sum(share.power for share in shares))


def matches(hand, reference):
    """Whether a hand sum lies within the tolerance of the .noise figure, both rms."""
    if not (math.isfinite(hand) and math.isfinite(reference)) or hand < 0 or reference <= 0:
        raise NoiseError(f"cannot compare a hand sum of {hand!r} with a .noise figure of {reference!r}")
    return abs(hand / reference - 1) <= TOLERANCE


def report(result, lines=12):
    shares, noise = result["shares"], result["noise"]
    hand = total(shares)
    power = hand ** 2
    text = [
        f"{result['cell']} at {result['corner']} and {result['temp']:g} C, input at I_f = {result['i_f'] * 1e9:.4f} nA, "
        f"{BAND[0]:g} Hz to {BAND[1]:g} Hz",
        f"hand sum: {hand * 1e12:.4f} pA rms ({100 * hand / result['i_f']:.4f} % of I_f)",
        f".noise:   {noise * 1e12:.4f} pA rms ({100 * noise / result['i_f']:.4f} % of I_f; ngspice's own integral "
        f"{result['noise_own'] * 1e12:.4f} pA)",
        f"hand sum / .noise = {hand / noise:.4f}",
        f"with 2qI for the white noise: {total(result['shot_shares']) * 1e12:.4f} pA rms, "
        f"{total(result['shot_shares']) / noise:.4f} of .noise",
    ]
    for kind in characterise.KINDS:
        part = sum(share.power for share in shares if share.device == kind) / power
        text.append(f"share of {kind}: {part:.4f}")
    text.append(f"largest shares of the output noise power ({len(shares)} transistors):")
    text += [f"  {share.path:<16} {share.device:<16} {share.power / power:.4f}" for share in shares[:lines]]
    if result["unbiased"]:
        text.append(f"no bias current, so left out of the sum: {', '.join(result['unbiased'])}")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ophelin noise", description="hand-formed output noise of a cell beside .noise")
    parser.add_argument("--cell", default="lossy_integrator")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--table", default=str(characterise.TABLE))
    parser.add_argument("--lines", type=int, default=12, help="transistors listed by share")
    args = parser.parse_args(argv)
    if not math.isfinite(args.temp):
        print(f"ophelin noise: --temp takes a temperature, not {args.temp}", file=sys.stderr)
        return 2

    try:
        result = compare(args.cell, args.corner, args.temp, table=args.table, workers=args.workers)
    except (NoiseError, spice.SpiceError, spice.KitError, OSError, ValueError) as error:
        print(f"ophelin noise: {error}", file=sys.stderr)
        return 1
    print(report(result, args.lines))
    if not matches(total(result["shares"]), result["noise"]):
        print(f"the hand sum misses .noise by more than {TOLERANCE:.0%}")
        return 1
    print(f"the hand sum is within {TOLERANCE:.0%} of .noise")
    return 0
