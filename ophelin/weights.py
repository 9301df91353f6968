"""Sensitivity weights of a cell's bench figures to each transistor's threshold, and the sigmas they predict.

Every transistor of the cell gets a voltage source in series with its gate in a copy of the netlist. The
sources are shared among ngspice sessions, one a worker, and each session runs the bench's own control
block at the nominal point and then with each of its sources at plus and minus one step, so the weight of
a device is a central difference. A threshold shift dVt is
taken as a rise of the threshold's magnitude: the gate source is +dVt for a PMOS and -dVt for an NMOS.
The kit draws each transistor's threshold as sw_mm_vth0 / sqrt(W L mult) times a unit normal
(ophelin.characterise.mismatch_coefficient), so weight times that sigma is the device's share.
"""

import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from ophelin import batch, characterise, netlist, nodeset, spice

STEP = 1e-3
# devices weighed in one ngspice session at the least, against the library's load of about 4 s
SESSION_DEVICES = 8
MARKER = "weights_run"
MC_SAMPLES = 40
# the kit's section of a process corner with mismatch only
MC_SECTION = "{corner}_mm"
TOLERANCE = 0.25

# the bench of each cell, the instance of the cell in it, the other cells that the bench places, and the
# figures weighed; a relative figure is weighed in per cent of its nominal value
BENCHES = {
    "lossy_integrator": {"bench": "benches/integrator_ac.sp", "instance": "xdut", "others": (),
                         "figures": {"pole_hz": True, "gain_err_pct": False}},
    "tl_scaler_k": {"bench": "benches/scaler_ac.sp", "instance": "xk", "others": ("tl_scaler_a",),
                    "figures": {"k_gain_err_pct": False}},
    "tl_scaler_a": {"bench": "benches/scaler_ac.sp", "instance": "xa", "others": ("tl_scaler_k",),
                    "figures": {"a_gain_err_pct": False}},
}


class WeightError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Weight:
    path: str
    device: str
    w: float
    l: float
    mult: float
    sigma_vt: float                 # V
    per_volt: dict                  # figure -> change per volt of threshold rise, in the figure's unit or %

    def share(self, figure):
        """The device's variance of a figure, in the figure's unit (or %) squared."""
        return (self.per_volt[figure] * self.sigma_vt) ** 2


def sigma_vt(coefficient, w, l, mult=1.0):
    """Threshold sigma in V from the kit's coefficient in V um and a size in um."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in (w, l, mult)):
        raise WeightError(f"a transistor of w = {w!r} um, l = {l!r} um and mult {mult!r} has no area")
    return coefficient / math.sqrt(w * l * mult)


def gate_sources(text, found, cell):
    """The cell's netlist with a zero voltage source in series with every transistor's gate."""
    joined = re.sub(r"\n\+", " ", text)
    ends = list(re.finditer(r"^\.ends\b.*$", joined, re.IGNORECASE | re.MULTILINE))
    if len(ends) != 1:
        raise WeightError(f"the netlist of {cell} must close one subcircuit, not {len(ends)}")
    names = {path.split(".")[-1]: item for path, item in found.items()}
    lines, done = [], set()
    for line in joined[:ends[0].start()].splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if name in names:
            gate = names[name]["nets"][1]
            if len(words) < 5 or words[2] != gate:
                raise WeightError(f"cannot find the gate {gate} of {name} in the netlist of {cell}")
            words[2] = f"dvt_{name}"
            line = " ".join(words)
            lines.append(f"vdvt_{name} dvt_{name} {gate} dc 0")
            done.add(name)
        lines.append(line)
    missing = sorted(set(names) - done)
    if missing:
        raise WeightError(f"the netlist of {cell} has no instance line of {', '.join(missing)}")
    return "\n".join(lines) + "\n" + joined[ends[0].start():]


def control_body(bench):
    found = re.findall(r"(?ims)^\.control\b[^\n]*\n(.*?)^\.endc\b", Path(bench).read_text())
    if len(found) != 1:
        raise WeightError(f"{bench} must hold one control block, not {len(found)}")
    return found[0].rstrip("\n")


def sign(device):
    return 1.0 if device.startswith("pfet") else -1.0


def weight_deck(bench, copy, instance, devices, kit, corner, temp, step=STEP, others=(), start=()):
    """One session: the bench at the nominal point, then each gate source at plus and minus a step. The
    netlists of others are included beside the copy, for a bench that places more cells than the one weighed,
    and every op starts from the nodeset lines of start."""
    deck = characterise.without_control(spice.cell_deck(bench, [copy, *others], kit=kit, corner=corner, temp=temp),
                                        bench)
    body = control_body(bench)
    lines = [".control", f"echo {MARKER} nominal", body]
    for path, device in devices.items():
        source = f"@v.{instance}.vdvt_{path.split('.')[-1]}[dc]"
        for direction, factor in (("up", 1), ("down", -1)):
            lines += [f"alter {source} = {sign(device) * factor * step:.6g}", f"echo {MARKER} {path} {direction}", body]
        lines.append(f"alter {source} = 0")
    lines.append(".endc")
    return deck.replace("\n.end\n", "\n" + "\n".join([*start, *lines]) + "\n.end\n")


def start_of(deck, kit_corner, echo, workers=None):
    """.nodeset lines of every node at the deck's own operating point, from one op of the deck without its
    control. ngspice reaches the op of a scaler from its own start only by gmin stepping, about 0.8 s each
    time, and each stepped solve of a session starts from scratch."""
    body = characterise.without_control(deck, "the weights' deck")
    body = body.replace("\n.end\n", "\n.control\nop\nprint all > op_all.txt\n.endc\n.end\n")
    run = batch.Run("start", body, files=("op_all.txt", "run.log"))
    _, texts = batch.run([run], workers=workers, name=f"weights_start_{kit_corner}", echo=echo)["start"]
    found = nodeset.UNSETTLED.search(texts["run.log"])
    if found:
        raise WeightError(f"the op that starts the weight runs was not settled: ngspice's log says {found.group(0)!r}")
    nodes = nodeset.read_nodes(texts["op_all.txt"], "the op that starts the weight runs")
    return [f".nodeset v({node})={volts:.6g}" for node, volts in sorted(nodes.items())]


def started(deck, lines):
    """The deck with the nodeset lines ahead of its control."""
    if not lines:
        return deck
    if deck.count("\n.control\n") != 1:
        raise WeightError("a deck to start from a nodeset must hold one control block")
    return deck.replace("\n.control\n", "\n" + "\n".join(lines) + "\n.control\n")


def split_runs(log):
    """The figures printed after each marker, by the marker's label."""
    runs, label = {}, None
    for line in log.splitlines():
        if line.startswith(MARKER + " "):
            label = line[len(MARKER) + 1:].strip()
            if label in runs:
                raise WeightError(f"the run {label} appears twice in the log")
            runs[label] = {}
        elif label is not None:
            runs[label].update(spice.parse_figures(line))
    return runs


def locate_failure(bench, copy, instance, devices, kit, corner, temp, step, workers, echo, others=(), start=()):
    """The first device, in netlist order, whose stepped runs fail when run alone, or the nominal run."""
    runs = [batch.Run("nominal", weight_deck(bench, copy, instance, {}, kit, corner, temp, step, others, start))]
    runs += [batch.Run(f"device{index:03d}", weight_deck(bench, copy, instance, {path: device}, kit, corner, temp, step,
                                                         others, start))
             for index, (path, device) in enumerate(devices.items())]
    try:
        batch.run(runs, workers=workers, name="weights_failure", echo=echo)
    except batch.BatchError as error:
        text = str(error)
        names = re.findall(r"^(nominal|device\d{3}) \(", text, re.MULTILINE)
        if "nominal" in names:
            return f"the nominal run of {Path(bench).name} failed: {text}"
        numbers = sorted(int(name[6:]) for name in names)
        if numbers:
            path = list(devices)[numbers[0]]
            return f"the stepped runs of {path} fail: {text}"
    return None


def read_weights(runs, devices, figures, step=STEP):
    """Central differences per volt, with a relative figure in per cent of its nominal value."""
    nominal = runs.get("nominal")
    if nominal is None:
        raise WeightError("the weight session printed no nominal run")
    missing = [figure for figure in figures if figure not in nominal]
    if missing:
        raise WeightError(f"the nominal run printed no {', '.join(missing)}")
    for figure, relative in figures.items():
        if relative and nominal[figure] == 0:
            raise WeightError(f"{figure} is 0 at the nominal point, so it cannot be weighed relative to it")
    found = {}
    for path in devices:
        ends = []
        for direction in ("up", "down"):
            label = f"{path} {direction}"
            if label not in runs:
                raise WeightError(f"the run of {path} stepped {direction} is missing")
            lost = [figure for figure in figures if figure not in runs[label]]
            if lost:
                raise WeightError(f"{path} stepped {direction} printed no {', '.join(lost)}")
            ends.append(runs[label])
        found[path] = {}
        for figure, relative in figures.items():
            change = (ends[0][figure] - ends[1][figure]) / (2 * step)
            found[path][figure] = 100 * change / nominal[figure] if relative else change
    return nominal, found


def other_netlists(setup):
    """The built netlists of the other cells that a cell's bench places."""
    paths = [spice.ROOT / "build" / "netlist" / f"{other}.spice" for other in setup.get("others", ())]
    for path in paths:
        if not path.is_file():
            raise WeightError(f"{path} is missing; run make first")
    return paths


def parallel_sets(found):
    """Each transistor's representative: the first, in netlist order, of the transistors that share its model,
    nets and parameters. Such units in parallel move every figure alike, so only one of each set is stepped."""
    first, representative = {}, {}
    for path, item in found.items():
        key = (str(item["model"]), tuple(item["nets"]), tuple(sorted((name, str(value)) for name, value in item["params"].items())))
        representative[path] = first.setdefault(key, path)
    return representative


def weigh(cell="lossy_integrator", corner="tt", temp=27.0, kit="sky130A", step=STEP, source=None, workers=None,
          echo=batch.to_stderr):
    if cell not in BENCHES:
        raise WeightError(f"no weight bench for {cell}; known cells are {', '.join(BENCHES)}")
    setup = BENCHES[cell]
    bench, instance, figures = spice.ROOT / setup["bench"], setup["instance"], setup["figures"]
    source = Path(source) if source else spice.ROOT / "build" / "netlist" / f"{cell}.spice"
    if not source.is_file():
        raise WeightError(f"{source} is missing; run make first")
    others = other_netlists(setup)
    found = characterise.transistors({instance: cell}, {cell: netlist.read_instances(source)})
    if not found:
        raise WeightError(f"{source} holds no transistor of the characterised kinds")
    devices = {path: str(item["model"]).removeprefix("sky130_fd_pr__") for path, item in found.items()}

    # named after the source, since ophelin size weighs its own drawings of a cell while make -j weighs the built one
    copy = spice.ROOT / "build" / "weights" / f"{source.stem}_gate_sources.spice"
    spice.write_whole(copy, gate_sources(source.read_text(), found, cell))
    # the devices are shared among sessions, one a worker, each with its own nominal run
    representative = parallel_sets(found)
    stepped = {path: devices[path] for path in devices if representative[path] == path}
    workers = batch.default_workers() if workers is None else workers
    paths = list(stepped)
    start = start_of(spice.cell_deck(bench, [copy, *others], kit=kit, corner=corner, temp=temp), corner, echo, workers)
    count = max(1, min(workers, math.ceil(len(paths) / SESSION_DEVICES)))
    chunks = [paths[index::count] for index in range(count)]
    runs = [batch.Run(f"weights{index:02d}", weight_deck(bench, copy, instance, {path: devices[path] for path in chunk},
                                                         kit, corner, temp, step, others, start), files=("run.log",))
            for index, chunk in enumerate(chunks)]
    echo(f"weights of {cell}: {2 * len(stepped) + count} solves of {setup['bench']} in {count} sessions, "
         f"for {len(stepped)} parallel sets of its {len(devices)} transistors")
    try:
        results = batch.run(runs, workers=workers, name=f"weights_{cell}", echo=echo)
    except spice.SpiceError as error:
        # ngspice writes its own errors to stderr, out of order with the markers, so each device runs alone
        failed = locate_failure(bench, copy, instance, stepped, kit, corner, temp, step, workers, echo, others, start)
        raise WeightError(failed or f"the weight sessions of {cell} failed: {error}") from None
    merged, nominals = {}, []
    for item in runs:
        found_runs = split_runs(results[item.name][1]["run.log"])
        nominals.append(found_runs.pop("nominal", None))
        merged.update(found_runs)
    if any(nominal != nominals[0] for nominal in nominals):
        raise WeightError("the sessions' nominal runs disagree")
    merged["nominal"] = nominals[0]
    nominal, per_volt = read_weights(merged, stepped, figures, step)
    per_volt = {path: per_volt[representative[path]] for path in devices}

    coefficients = {device: characterise.mismatch_coefficient(device, kit) for device in set(devices.values())}
    weights = []
    for path, item in found.items():
        params = item["params"]
        w, l, mult = (params.get(key, 1.0 if key == "mult" else None) for key in ("w", "l", "mult"))
        if not all(isinstance(value, float) for value in (w, l, mult)):
            raise WeightError(f"{path} has a size that is not a plain number (w {w!r}, l {l!r}, mult {mult!r})")
        weights.append(Weight(path, devices[path], w, l, mult,
                              sigma_vt(coefficients[devices[path]], w, l, mult), per_volt[path]))
    return {"cell": cell, "corner": corner, "temp": temp, "bench": setup["bench"], "figures": figures,
            "nominal": nominal, "weights": weights}


def predicted(weights, figure):
    """Sigma of a figure, and the PMOS and NMOS shares of its variance."""
    if not weights:
        raise WeightError("no weights to sum")
    total = sum(weight.share(figure) for weight in weights)
    pmos = sum(weight.share(figure) for weight in weights if weight.device.startswith("pfet"))
    if total <= 0:
        return 0.0, 0.0, 0.0
    return math.sqrt(total), pmos / total, 1 - pmos / total


def ranked(weights, figure):
    return sorted(weights, key=lambda weight: (-weight.share(figure), weight.path))


# what the cells imply for the notch

# weights of each copy's relative errors in the real part of the numerator at f0, the residual
# -2 e_w1 + 2 e_w2 - 4 e_g1 - 3 e_k1 - e_a1, and in the relative error of the notch frequency
# 0.5 (e_w1 + e_w2) + e_g2 + 0.75 (e_k2 - e_k1) + 0.25 (e_a2 - e_a1), the zero of
# 1 - (k1 + a1) H1 + (k2 + a2) H1 H2 with H = g w / (s + w); the first copy of each cell is the one on x1.
# The damping trim moves k1 and k2 together, so the f0 after the k trim keeps e_k2 - e_k1.
NOTCH_TERMS = {
    "residual": {
        "lossy_integrator": ({"pole_hz": -2.0, "gain_err_pct": -4.0}, {"pole_hz": 2.0, "gain_err_pct": 0.0}),
        "tl_scaler_k": ({"k_gain_err_pct": -3.0}, {"k_gain_err_pct": 0.0}),
        "tl_scaler_a": ({"a_gain_err_pct": -1.0}, {"a_gain_err_pct": 0.0}),
    },
    "f0": {
        "lossy_integrator": ({"pole_hz": 0.5, "gain_err_pct": 0.0}, {"pole_hz": 0.5, "gain_err_pct": 1.0}),
        "tl_scaler_k": ({"k_gain_err_pct": -0.75}, {"k_gain_err_pct": 0.75}),
        "tl_scaler_a": ({"a_gain_err_pct": -0.25}, {"a_gain_err_pct": 0.25}),
    },
}
# the damping trim nulls the residual by moving k1, whose weight in it is 3
K_WEIGHT = 3.0


def implied(weights):
    """Sigma and PMOS variance share of the notch residual and of the relative f0 error that two copies of each
    cell imply, each device drawn independently in each copy; both in per cent. weights maps a cell to its
    weights, and a bare list is the integrator's."""
    by_cell = {"lossy_integrator": weights} if isinstance(weights, list) else weights
    if not by_cell or not all(by_cell.values()):
        raise WeightError("no weights to sum into the notch terms")
    unknown = sorted(set(by_cell) - set(NOTCH_TERMS["residual"]))
    if unknown:
        raise WeightError(f"no notch terms for {', '.join(unknown)}")
    found = {}
    for name, cells in NOTCH_TERMS.items():
        total = pmos = 0.0
        for cell, cell_weights in by_cell.items():
            for terms in cells[cell]:
                for weight in cell_weights:
                    try:
                        part = sum(factor * weight.per_volt[figure] for figure, factor in terms.items()) * weight.sigma_vt
                    except KeyError as error:
                        raise WeightError(f"the notch terms need the figure {error.args[0]} of {cell}") from None
                    total += part ** 2
                    pmos += part ** 2 if weight.device.startswith("pfet") else 0.0
        found[name] = (math.sqrt(total), pmos / total if total else 0.0)
    return found


def block_report(results):
    """The k of the deepest notch and the f0 after the k trim that two integrators and four scalers imply."""
    missing = [cell for cell in NOTCH_TERMS["residual"] if cell not in results]
    if missing:
        raise WeightError(f"the block's terms need the weights of {', '.join(missing)}")
    notch = implied({cell: result["weights"] for cell, result in results.items()})
    residual, pmos = notch["residual"]
    return (f"two integrators and four scalers: residual sigma {residual / 100:.4f} (PMOS share of its variance "
            f"{pmos:.3f}); k of the deepest notch sigma {residual / K_WEIGHT:.3f} % of k; f0 after the k trim "
            f"sigma {notch['f0'][0]:.3f} % (PMOS share of its variance {notch['f0'][1]:.3f})")


# the mismatch run that the prediction is held to

def mc_run(cell="lossy_integrator", samples=MC_SAMPLES, corner="tt", temp=27.0, kit="sky130A", seed=1, workers=None,
           echo=batch.to_stderr):
    """The cell's bench on fixed-seed samples of the kit's mismatch-only section of the corner the weights took."""
    setup = BENCHES[cell]
    bench = spice.ROOT / setup["bench"]
    source = spice.ROOT / "build" / "netlist" / f"{cell}.spice"
    if not source.is_file():
        raise WeightError(f"{source} is missing; run make first")
    netlists = [source, *other_netlists(setup)]
    # every sample's op starts from the cell's nominal op at the corner
    start = start_of(spice.cell_deck(bench, netlists, kit=kit, corner=corner, temp=temp), corner, echo, workers)
    deck = started(spice.cell_deck(bench, netlists, kit=kit, corner=MC_SECTION.format(corner=corner), temp=temp), start)
    runs = [batch.Run(f"sample{index:02d}", deck, need=tuple(setup["figures"]), seed=seed + index)
            for index in range(samples)]
    results = batch.run(runs, workers=workers, name=f"mc_{cell}", echo=echo)
    return {figure: [results[item.name][figure] for item in runs] for figure in setup["figures"]}


def spread(values, relative):
    """Sigma of samples, over their mean for a relative figure, in per cent."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise WeightError(f"a spread needs at least two finite samples, not {values!r}")
    sigma = statistics.stdev(values)
    if relative:
        mean = statistics.mean(values)
        if mean == 0:
            raise WeightError("the samples have a mean of 0, so no relative spread exists")
        return 100 * sigma / abs(mean)
    return sigma


def agrees(prediction, measured, tolerance=TOLERANCE):
    if not (math.isfinite(prediction) and math.isfinite(measured)) or prediction <= 0 or measured <= 0:
        raise WeightError(f"cannot compare a predicted sigma of {prediction!r} with a measured {measured!r}")
    return abs(prediction / measured - 1) <= tolerance


# report

def unit_of(figure, relative):
    return "% of nominal" if relative else ("%" if figure.endswith("_pct") else "")


def report(result, lines=10):
    weights, text = result["weights"], []
    text.append(f"{result['cell']}: {len(weights)} transistors, {result['bench']} at {result['corner']} and "
                f"{result['temp']:g} C, steps of {1e3 * STEP:g} mV")
    for figure, relative in result["figures"].items():
        sigma, pmos, nmos = predicted(weights, figure)
        unit = unit_of(figure, relative)
        text.append(f"{figure}: nominal {result['nominal'][figure]:.6g}, predicted sigma {sigma:.4g} {unit}; "
                    f"variance shares PMOS {pmos:.3f}, NMOS {nmos:.3f}; PMOS share of the sigma {math.sqrt(pmos):.3f}")
        total = sigma ** 2
        text.append(f"  {'device':<16} {'kind':<15} {'W/L um':>10} {'sigma Vt mV':>11} {'per mV':>10} {'share':>6}")
        for weight in ranked(weights, figure)[:lines]:
            text.append(f"  {weight.path:<16} {weight.device:<15} {f'{weight.w:g}/{weight.l:g}':>10} "
                        f"{1e3 * weight.sigma_vt:>11.4f} {weight.per_volt[figure] * 1e-3:>10.4f} "
                        f"{weight.share(figure) / total if total else 0:>6.3f}")
    if set(result["figures"]) >= {"pole_hz", "gain_err_pct"}:
        notch = implied(weights)
        sigma, pmos = notch["residual"]
        text.append(f"two such integrators, scalers left out: residual sigma {sigma / 100:.4f} "
                    f"(PMOS share of its variance {pmos:.3f}, of its sigma {math.sqrt(pmos):.3f}); "
                    f"f0 sigma {notch['f0'][0]:.3f} % (PMOS share of its variance {notch['f0'][1]:.3f})")
    return "\n".join(text)


def check(result, samples, args):
    """Each figure's predicted sigma against the samples' own; the figures that miss."""
    failed = []
    for figure, relative in result["figures"].items():
        sigma = predicted(result["weights"], figure)[0]
        measured = spread(samples[figure], relative)
        good = agrees(sigma, measured)
        print(f"{figure}: predicted sigma {sigma:.4g}, {args.samples} samples at {MC_SECTION.format(corner=args.corner)} "
              f"(seeds {args.seed} to {args.seed + args.samples - 1}) give {measured:.4g} "
              f"{unit_of(figure, relative)}, ratio {sigma / measured:.3f} "
              f"({'within' if good else 'outside'} {100 * TOLERANCE:g} %)")
        if not good:
            failed.append(figure)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ophelin weights",
                                     description="threshold weights of cells' bench figures and the sigmas they predict; "
                                                 "with every cell, also what two integrators and four scalers imply")
    parser.add_argument("cells", nargs="*", default=list(BENCHES), metavar="cell",
                        help=f"cells to weigh (default all: {', '.join(BENCHES)})")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--lines", type=int, default=10, help="devices listed for each figure")
    parser.add_argument("--check", action="store_true",
                        help=f"hold the predicted sigmas to fixed-seed samples of the corner's mismatch section, such as "
                             f"{MC_SECTION.format(corner='tt')}, within {100 * TOLERANCE:g} %%")
    parser.add_argument("--samples", type=int, default=MC_SAMPLES, help=f"samples of --check (default {MC_SAMPLES})")
    parser.add_argument("--seed", type=int, default=1, help="seed of the first sample; sample i takes seed + i (default 1)")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    results, failed = {}, []
    try:
        if args.check and args.samples < 2:
            raise WeightError(f"--check needs at least 2 samples, not {args.samples}")
        for cell in args.cells:
            result = weigh(cell, args.corner, args.temp, workers=args.workers)
            results[cell] = result
            print(report(result, args.lines))
            if args.check:
                samples = mc_run(cell, samples=args.samples, corner=args.corner, temp=args.temp, seed=args.seed,
                                 workers=args.workers)
                failed += [f"{cell} {figure}" for figure in check(result, samples, args)]
        if all(cell in results for cell in NOTCH_TERMS["residual"]):
            print(block_report(results))
    except (spice.SpiceError, spice.KitError, netlist.NetlistError, OSError) as error:
        print(f"ophelin weights: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"ophelin weights: the prediction of {', '.join(failed)} misses the mismatch run", file=sys.stderr)
        return 1
    return 0
