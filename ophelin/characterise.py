import argparse
import datetime
import fcntl
import hashlib
import json
import math
import os
import re
import statistics
import sys
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy

from ophelin import batch, devices, netlist, spice

TABLE = spice.ROOT / "build" / "devices" / "table.json"
KINDS = ("pfet_g5v0d10v5", "nfet_g5v0d10v5")
CORNERS = ("tt", "ss", "ff")
TEMPS = (0.0, 27.0, 70.0)

# the op bench of each cell, whose stimulus sets the devices' bias
OP_BENCHES = {
    "lossy_integrator": "benches/integrator_op.sp",
    "tl_scaler_k": "benches/scaler_op.sp",
    "tl_scaler_a": "benches/scaler_op.sp",
}

SUPPLY = 3.3

# a transistor below this carries leakage only, such as a gate used as a capacitor
BIAS_FLOOR = 1e-12
SWEEP_STEP = 1e-3
NOISE_SWEEP = "dec 10 0.001 1e7"
WHITE_BAND = (1e5, 1e6)
WHITE_FLATNESS = 0.02
FLICKER_ABOVE_WHITE = 4.0
FLICKER_POINTS = 5

# EKV charge-based interpolation, gm n UT / I_D = 2 / (1 + sqrt(1 + 4 IC)), at IC = 1
SPECIFIC_RATIO = 2 / (1 + math.sqrt(5))
SPECIFIC_STEPS = 20

EPSILON_OX = 3.9 * 8.8541878128e-12
MISMATCH_SAMPLES = 40
MISMATCH_TOLERANCE = 0.2


@dataclass(frozen=True, order=True)
class Case:
    device: str
    w: float
    l: float
    bias: float
    vds: float

    def __post_init__(self):
        if self.device not in KINDS:
            raise ValueError(f"no characterisation of {self.device}; it covers {', '.join(KINDS)}")
        for name in ("w", "l", "bias", "vds"):
            number = getattr(self, name)
            if not isinstance(number, (int, float)) or not math.isfinite(number) or number <= 0:
                raise ValueError(f"{name} of a device case must be a positive number, not {number!r}")

    def key(self, kit, corner, temp):
        return f"{kit}|{self.device}|w={self.w:g}|l={self.l:g}|i={self.bias:.3e}|vds={self.vds:.2f}|{corner}|t={temp:g}"

    def label(self):
        return f"{self.device[:4]} {self.w:g}/{self.l:g} at {self.bias * 1e9:.3g} nA, {self.vds:.2f} V"


def case(device, w, l, bias, vds):
    """A case with its bias to three figures and V_DS to 10 mV, so that devices alike share it."""
    return Case(device, float(w), float(l), float(f"{abs(bias):.3g}"), max(round(abs(vds), 2), 0.01))


# kit

def kit_digest(kit):
    digest = hashlib.sha256()
    combined = spice.kit_file(kit, "libs.tech/combined/sky130.lib.spice").parent
    for path in [combined / "sky130.lib.spice", *sorted((combined / "continuous").glob("*.spice"))]:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def method_digest():
    return hashlib.sha256(Path(__file__).read_bytes()).hexdigest()[:16]


def mismatch_coefficient(device, kit="sky130A"):
    """The kit's threshold mismatch of one device, in V um, and the check that its model divides it by sqrt(W L)."""
    global_file = spice.kit_file(kit, "libs.tech/combined/continuous/models_global.spice")
    name = f"sw_mm_vth0_sky130_fd_pr__{device}"
    found = re.findall(rf"^\+\s*{name}\s*=\s*({spice.NUMBER})\b", global_file.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise spice.KitError(f"{global_file} gives {name} {len(found)} times, not once")

    models = spice.kit_file(kit, "libs.tech/combined/continuous/models_fet.spice")
    subckt = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.ends", models.read_text(), re.MULTILINE | re.DOTALL)
    if not subckt:
        raise spice.KitError(f"{models} has no subcircuit sky130_fd_pr__{device}")
    form = rf"{name}\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)"
    if not re.search(form, re.sub(r"\s+", "", subckt.group(0))):
        raise spice.KitError(f"the mismatch of sky130_fd_pr__{device} in {models} is not {name}/sqrt(l w mult)")
    return float(found[0])


def oxide_capacitance(device, kit="sky130A"):
    """C_ox in F/m^2 from the toxe of every bin of the device's model."""
    models = spice.kit_file(kit, "libs.tech/combined/continuous/models_fet.spice")
    text = models.read_text()
    subckt = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not subckt:
        raise spice.KitError(f"{models} has no subcircuit sky130_fd_pr__{device}")
    values = {float(item) for item in re.findall(rf"\btoxe\s*=\s*({spice.NUMBER})", subckt.group(0))}
    if len(values) != 1:
        raise spice.KitError(f"the bins of sky130_fd_pr__{device} give {len(values)} values of toxe, not one")
    return EPSILON_OX / values.pop()


# bias of the cells' devices

@dataclass(frozen=True)
class Device:
    path: str
    device: str
    w: float
    l: float
    current: float
    vds: float


def bench_instances(bench, cells):
    """Each instance of a cell in a bench, by instance name."""
    found = {}
    for line in Path(bench).read_text().splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1] in cells:
            found[words[0].lower()] = words[-1]
    return found


def probe_name(path, quantity):
    return re.sub(r"\W", "_", path) + "_" + quantity


def transistors(instances, cells):
    """Each transistor of the cells' instances in a bench, by its path, with its netlist entry."""
    return {f"{instance}.{name}": item for instance, cell in instances.items()
            for name, item in cells[cell].items() if "fet_g5v0d10v5" in str(item["model"])}


def probe_lines(found):
    lines = []
    for path, item in found.items():
        element = f"@m.{path}.m{item['model']}"
        for quantity in ("id", "vds"):
            lines += [f"let {probe_name(path, quantity)} = {element}[{quantity}]", f"print {probe_name(path, quantity)}"]
    return lines


def read_operating(figures, found):
    biased = {}
    for path, item in found.items():
        try:
            current, vds = (figures[probe_name(path, quantity)] for quantity in ("id", "vds"))
        except KeyError:
            raise spice.SpiceError(f"the operating point printed no bias of {path}") from None
        biased[path] = Device(path, str(item["model"]).removeprefix("sky130_fd_pr__"),
                              float(item["params"]["w"]), float(item["params"]["l"]), abs(current), abs(vds))
    return biased


def without_control(deck, bench):
    deck, count = re.subn(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n", "", deck)
    if count != 1:
        raise spice.SpiceError(f"{bench} must hold one control block, not {count}")
    return deck


def operating_deck(bench, found, netlists, kit, corner, temp):
    """The bench's stimulus with a control block that prints each transistor's bias."""
    deck = without_control(spice.cell_deck(bench, netlists, kit=kit, corner=corner, temp=temp), bench)
    lines = [".control", "op", *probe_lines(found), ".endc"]
    return deck.replace("\n.end\n", "\n" + "\n".join(lines) + "\n.end\n")


def cell_bias(cells, conditions, kit="sky130A", workers=None, echo=batch.to_stderr, sources=None):
    """Every transistor of the cells with its current and V_DS, by condition, from the cells' op benches.

    sources maps a cell to a netlist other than its built one, such as a sizing step's.
    """
    sources = sources or {}
    netlists = [Path(sources.get(cell, spice.ROOT / "build" / "netlist" / f"{cell}.spice")) for cell in OP_BENCHES]
    for path in netlists:
        if not path.is_file():
            raise spice.SpiceError(f"{path} is missing; run make first")
    read = {cell: netlist.read_instances(path) for cell, path in zip(OP_BENCHES, netlists)}

    benches = {}
    for cell in cells:
        if cell not in OP_BENCHES:
            raise ValueError(f"no op bench for cell {cell}; known cells are {', '.join(OP_BENCHES)}")
        benches.setdefault(OP_BENCHES[cell], []).append(cell)

    runs, plans = [], {}
    for corner, temp in conditions:
        for bench, wanted in benches.items():
            instances = {name: cell for name, cell in bench_instances(spice.ROOT / bench, read).items() if cell in wanted}
            missing = sorted(set(wanted) - set(instances.values()))
            if missing:
                raise spice.SpiceError(f"{bench} holds no instance of {', '.join(missing)}")
            label = f"op_{Path(bench).stem}_{batch.condition_label(corner, temp)}"
            found = transistors(instances, read)
            plans[label] = (corner, temp, found)
            runs.append(batch.Run(label, operating_deck(spice.ROOT / bench, found, netlists, kit, corner, temp)))
    results = batch.run(runs, workers=workers, name="bias", echo=echo)

    biased = {}
    for label, (corner, temp, found) in plans.items():
        biased.setdefault((corner, temp), {}).update(read_operating(results[label], found))
    return biased


def cases_of(biased):
    return sorted({case(item.device, item.w, item.l, item.current, item.vds)
                   for item in biased.values() if item.current >= BIAS_FLOOR})


def unbiased(biased):
    return sorted(path for path, item in biased.items() if item.current < BIAS_FLOOR)


# the characterisation deck of one condition

def device_line(name, drain, gate, source, device, w, l):
    # the source and drain areas that the cells' netlists give every transistor
    return (f"x{name} {drain} {gate} {source} {source} sky130_fd_pr__{device} w={w:g} l={l:g} nf=1 "
            f"ad={w * 0.29:g} as={w * 0.29:g} pd={2 * (w + 0.29):g} ps={2 * (w + 0.29):g} "
            f"nrd={0.29 / w:g} nrs={0.29 / w:g}")


def sizes_of(cases):
    return sorted({(item.device, item.w, item.l) for item in cases})


def condition_deck(cases, kit, corner, temp):
    """All cases of one condition: one DC sweep of V_GS, then each case at its bias for op and .noise."""
    sizes = sizes_of(cases)
    lines = [
        f"device characterisation at {corner}, {temp:g} C",
        spice.model_library(kit, corner),
        f".option {spice.OPTIONS}",
        f".temp {temp:g}",
        f"vdd top 0 {SUPPLY:g}",
        "* gsw sits vsw below the supply and gn vsw above ground",
        "vsw top gsw 0 ac 1",
        "egn gn 0 top gsw 1",
    ]
    for index, item in enumerate(cases):
        if item.device.startswith("pfet"):
            lines += [f"vg{index} gsw g{index} 0", f"vd{index} top d{index} {item.vds:g}",
                      device_line(f"c{index}", f"d{index}", f"g{index}", "top", item.device, item.w, item.l)]
        else:
            lines += [f"vg{index} g{index} gn 0", f"vd{index} d{index} 0 {item.vds:g}",
                      device_line(f"c{index}", f"d{index}", f"g{index}", "0", item.device, item.w, item.l)]
        lines.append(f"h{index} out{index} 0 vd{index} 1")
    for index, (device, w, l) in enumerate(sizes):
        node = "gsw" if device.startswith("pfet") else "gn"
        lines += [f"vk{index} {node} k{index} 0",
                  device_line(f"k{index}", f"k{index}", f"k{index}", "top" if device.startswith("pfet") else "0", device, w, l)]

    lines += [".control", f"dc vsw 0 {SUPPLY:g} {SWEEP_STEP:g}", "set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.txt " + " ".join([f"i(vd{index})" for index in range(len(cases))]
                                             + [f"i(vk{index})" for index in range(len(sizes))])]
    for index, item in enumerate(cases):
        lines += [f"let lg{index} = log10(abs(i(vd{index})) + 1e-30)",
                  f"meas dc vgs{index} find v-sweep when lg{index}={math.log10(item.bias):.6f}"]
    lines += [f"alter vg{index} dc = vgs{index}" for index in range(len(cases))]
    lines.append("op")
    for index, item in enumerate(cases):
        element = f"@m.xc{index}.msky130_fd_pr__{item.device}"
        for quantity in ("id", "vds", "gm", "cgg"):
            lines += [f"let c{index}_{quantity} = {element}[{quantity}]", f"print c{index}_{quantity}"]
        # the drain source's current, which the sweep measured, holds the drain junction's leakage too
        lines += [f"let c{index}_drain = i(vd{index})", f"print c{index}_drain"]
    # the gate capacitance with the overlaps, which the op's cgg leaves out
    lines.append("ac lin 1 1e3 1e3")
    for index in range(len(cases)):
        lines += [f"let c{index}_cgate = abs(imag(i(vg{index})))/(2*pi*1e3)", f"print c{index}_cgate"]
    for index in range(len(cases)):
        # each noise analysis makes two plots, the spectrum first
        lines += [f"noise v(out{index}) vsw {NOISE_SWEEP}",
                  f"wrdata noise{index}.txt noise{2 * index + 1}.onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# measurements

def voltage_at(voltage, current, level):
    """The gate voltage where log |I| first reaches log level, by linear interpolation."""
    logs = numpy.log10(numpy.abs(current) + 1e-30)
    target = math.log10(level)
    above = numpy.nonzero(logs >= target)[0]
    if not len(above) or above[0] == 0:
        raise spice.SpiceError(f"the sweep does not cross {level:.3e} A from below")
    high = above[0]
    low = high - 1
    return voltage[low] + (target - logs[low]) * (voltage[high] - voltage[low]) / (logs[high] - logs[low])


def slope(voltage, current, bias, temp):
    """n over the decade of drain current centred on the bias."""
    low = voltage_at(voltage, current, bias / math.sqrt(10))
    high = voltage_at(voltage, current, bias * math.sqrt(10))
    if not high > low:
        raise spice.SpiceError(f"the current does not rise through the decade around {bias:.3e} A")
    return (high - low) / (devices.thermal_voltage(temp) * math.log(10))


def specific_current(voltage, current, bias, temp):
    """I_spec of a diode-connected device, where gm n UT / I_D falls to 0.618 for the last time, with n read at
    I_spec / 300.

    The first n is read a decade below the bias, and the reading is repeated until I_spec settles.
    """
    magnitude = numpy.abs(current)
    logs = numpy.log(numpy.maximum(magnitude, 1e-30))
    ratio = numpy.gradient(logs, voltage)
    level, found = bias / 10, None
    # a first reading of n in the nfet's hump is far off, and the readings may take nine or ten steps to settle
    for _ in range(SPECIFIC_STEPS):
        n = slope(voltage, current, level, temp)
        target = SPECIFIC_RATIO / (n * devices.thermal_voltage(temp))
        start = numpy.nonzero(magnitude >= level)[0][0]
        if not ratio[start] > target:
            raise spice.SpiceError(f"gm/I_D of the diode is below 0.618/(n UT) already at {level:.3e} A")
        # the kit's nfet_g5v0d10v5 has a hump in gm/I_D below moderate inversion, which can dip under the
        # target and rise again, so the crossing taken is the last one, after which gm/I_D stays below
        crossings = [index for index in range(start + 1, len(ratio)) if ratio[index - 1] > target >= ratio[index]]
        if not crossings:
            raise spice.SpiceError("gm/I_D of the diode sweep never falls to 0.618/(n UT)")
        high = crossings[-1]
        low = high - 1
        share = (ratio[low] - target) / (ratio[low] - ratio[high])
        update = float(math.exp(logs[low] + share * (logs[high] - logs[low])))
        if found is not None and abs(update / found - 1) < 2e-3:
            return update, n
        found, level = update, update / 300
    raise spice.SpiceError(f"the specific current of the diode did not settle, last at {found:.3e} A")


def noise_fit(frequency, density, bias):
    """White level, flicker level at 1 Hz and flicker exponent of a drain noise spectrum in A/sqrt(Hz)."""
    power = numpy.asarray(density) ** 2
    frequency = numpy.asarray(frequency)
    band = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    if band.sum() < 3:
        raise spice.SpiceError(f"the noise spectrum has too few points from {WHITE_BAND[0]:g} Hz to {WHITE_BAND[1]:g} Hz")
    white = float(numpy.median(power[band]))
    if not white > 0 or numpy.ptp(power[band]) > WHITE_FLATNESS * white:
        raise spice.SpiceError(f"the drain noise is not flat from {WHITE_BAND[0]:g} Hz to {WHITE_BAND[1]:g} Hz, so no white level can be read")

    flicker = power - white
    used = power >= FLICKER_ABOVE_WHITE * white
    if used.sum() < FLICKER_POINTS:
        raise spice.SpiceError(f"fewer than {FLICKER_POINTS} points of the spectrum lie {FLICKER_ABOVE_WHITE:g} times "
                               "above the white level, so the flicker noise cannot be fitted")
    gradient, intercept = numpy.polyfit(numpy.log(frequency[used]), numpy.log(flicker[used]), 1)
    level = math.exp(intercept)
    exponent = -float(gradient)
    if not exponent > 0:
        raise spice.SpiceError("the fitted flicker noise does not fall with frequency")
    return {
        "white_a2_hz": white,
        "white_share": white / (2 * devices.CHARGE * bias),
        "flicker_1hz_a2_hz": level,
        "flicker_exponent": exponent,
        "flicker_corner_hz": (level / white) ** (1 / exponent),
    }


def read_condition(cases, figures, texts, temp, kit="sky130A"):
    sizes = sizes_of(cases)
    missing = [name for name in ["sweep.txt", *(f"noise{index}.txt" for index in range(len(cases)))] if name not in texts]
    if missing:
        raise spice.SpiceError(f"the characterisation run wrote no {', '.join(missing)}")
    names = ["v-sweep"] + [f"i(vd{index})" for index in range(len(cases))] + [f"i(vk{index})" for index in range(len(sizes))]
    sweep = spice.read_wrdata(texts["sweep.txt"], names, "sweep.txt")
    voltage = sweep[0]
    diodes = {size: sweep[1 + len(cases) + index] for index, size in enumerate(sizes)}
    oxide = {device: oxide_capacitance(device, kit) for device in {item.device for item in cases}}

    results = {}
    for index, item in enumerate(cases):
        try:
            current, vds, gm, cgg, cgate, drain = (figures[f"c{index}_{quantity}"]
                                                   for quantity in ("id", "vds", "gm", "cgg", "cgate", "drain"))
            vgs = figures[f"vgs{index}"]
        except KeyError:
            raise spice.SpiceError(f"the characterisation run printed no operating point of {item.label()}") from None
        current = abs(current)
        # the gate voltage was found on the drain source's current, so that is the current it must give back;
        # the op's id leaves out the junction leakage, 0.2 % of a large nfet's 0.15 nA at 70 C
        if abs(abs(drain) / item.bias - 1) > 1e-3:
            raise spice.SpiceError(f"{item.label()} carries {abs(drain):.4e} A at its measured gate voltage")

        n = slope(voltage, sweep[1 + index], item.bias, temp)
        i_spec, diode_n = specific_current(voltage, diodes[(item.device, item.w, item.l)], item.bias, temp)
        frequency, density = spice.read_wrdata(texts[f"noise{index}.txt"],
                                               ["frequency", f"noise{2 * index + 1}.onoise_spectrum"], f"noise{index}.txt")
        area = item.w * item.l * 1e-12
        results[item] = {
            "n": n,
            "vgs_v": abs(vgs),
            "id_a": current,
            "vds_v": abs(vds),
            "gm_s": abs(gm),
            "gm_n_ut_over_id": abs(gm) * n * devices.thermal_voltage(temp) / current,
            "diode_n": diode_n,
            "i_spec_a": i_spec,
            "i_spec_square_a": i_spec * item.l / item.w,
            "ic": item.bias / i_spec,
            "cgg_f": abs(cgg),
            "c_gate_f": cgate,
            "cox_wl_f": oxide[item.device] * area,
            "c_gate_over_hand": cgate / ((1 - 1 / n) * oxide[item.device] * area),
            **noise_fit(frequency, density, current),
        }
    return results


# the table

class Table:
    def __init__(self, path=TABLE, kit="sky130A"):
        self.path = Path(path)
        self.kit = kit
        self.stamp = {"kit": kit_digest(kit), "method": method_digest()}
        self.entries = self.load()

    def load(self):
        if not self.path.is_file():
            return {}
        try:
            data = json.loads(self.path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise spice.SpiceError(f"cannot read the device table {self.path}: {error}") from None
        if not isinstance(data, dict) or not isinstance(data.get("cases"), dict):
            raise spice.SpiceError(f"the device table {self.path} holds no cases")
        # a table of another kit or method is stale as a whole
        return data["cases"] if data.get("stamp") == self.stamp else {}

    def get(self, item, corner, temp):
        return self.entries.get(item.key(self.kit, corner, temp))

    @property
    def lock(self):
        return self.path.with_name(f".{self.path.name}.lock")

    def put(self, found, run):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        # make -j runs commands that characterise side by side, so the reread and the write hold a lock
        # to avoid one command dropping the entries that another has just added
        with open(self.lock, "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            self.entries = self.load() | {
                item.key(self.kit, corner, temp): {"case": asdict(item), "corner": corner, "temp_c": temp, "run": run, **result}
                for (corner, temp), results in found.items() for item, result in results.items()
            }
            note = "generated by ophelin characterise (and the slope case of ophelin design); do not edit"
            handle, scratch = tempfile.mkstemp(dir=self.path.parent, suffix=".json")
            with os.fdopen(handle, "w") as stream:
                json.dump({"note": note, "stamp": self.stamp, "cases": self.entries}, stream, indent=1, sort_keys=True)
            os.replace(scratch, self.path)


def characterise(wanted, kit="sky130A", table=None, workers=None, run="ophelin characterise", echo=batch.to_stderr):
    """Results of every case, by condition, from the table or from one ngspice run a condition."""
    table = table if isinstance(table, Table) else Table(table or TABLE, kit)
    missing = {condition: sorted(item for item in cases if table.get(item, *condition) is None)
               for condition, cases in wanted.items()}
    missing = {condition: cases for condition, cases in missing.items() if cases}

    if missing:
        runs = [batch.Run(f"devices_{batch.condition_label(corner, temp)}", condition_deck(cases, kit, corner, temp),
                          files=("sweep.txt", *(f"noise{index}.txt" for index in range(len(cases)))))
                for (corner, temp), cases in missing.items()]
        results = batch.run(runs, workers=workers, name="devices", echo=echo)
        stamp = f"{run}, {datetime.date.today().isoformat()}"
        found = {}
        for (corner, temp), cases in missing.items():
            figures, texts = results[f"devices_{batch.condition_label(corner, temp)}"]
            found[(corner, temp)] = read_condition(cases, figures, texts, temp, kit)
        table.put(found, stamp)

    return {condition: {item: table.get(item, *condition) for item in cases} for condition, cases in wanted.items()}


# the slope case of the design step

def slope_factor(w, l, current, temp=27.0, corner="tt", units=1, vsd=0.2,
                 kit="sky130A", device="pfet_g5v0d10v5", table=None):
    """n of a loop of units in parallel that carries current, as one case of the table."""
    item = case(device, w, l, current / units, vsd)
    found = characterise({(corner, temp): [item]}, kit, table, workers=1, run="ophelin design, slope case",
                         echo=lambda line: None)
    return found[(corner, temp)][item]["n"]


SEED_N = 2.0


def settled_slope_factor(current_of, w, l, temp=27.0, corner="tt", units=1, vsd=0.2,
                         kit="sky130A", device="pfet_g5v0d10v5", table=None):
    """n at the bias current that n itself sets, with the runs that led to it."""
    n, runs = SEED_N, []
    for _ in range(4):
        current = current_of(n)
        update = slope_factor(w, l, current, temp, corner, units=units, vsd=vsd, kit=kit, device=device, table=table)
        runs.append((current, update))
        settled = abs(update - n) < 5e-3 * n
        n = update
        if settled:
            return n, tuple(runs)
    raise spice.SpiceError(f"slope factor did not settle: {runs}")


# mismatch of a unit pair

def mismatch_deck(item, vgs, kit, samples=MISMATCH_SAMPLES):
    pmos = item.device.startswith("pfet")
    rail = "top" if pmos else "0"
    lines = [f"threshold mismatch of {samples} pairs of {item.device} {item.w:g}/{item.l:g}",
             spice.model_library(kit, "tt_mm"), f".option {spice.OPTIONS}", ".temp 27",
             f"vdd top 0 {SUPPLY:g}", f"vg {'top g' if pmos else 'g 0'} {vgs:.7f}"]
    for index in range(samples):
        for side in "ab":
            name = f"{side}{index}"
            lines += [f"vd{name} {'top d' + name if pmos else 'd' + name + ' 0'} {item.vds:g}",
                      device_line(name, f"d{name}", "g", rail, item.device, item.w, item.l)]
    lines += [".control", "op"]
    lines += [f"let ratio{index} = i(vda{index})/i(vdb{index})\nprint ratio{index}" for index in range(samples)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_figures(ratios, coefficient, w, l, n, temp=27.0):
    """Sigma of the current ratios against sqrt(2) A_Vt / (sqrt(W L) n UT), the weak-inversion prediction."""
    ratios = [float(ratio) for ratio in ratios]
    if len(ratios) < 2 or not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise spice.SpiceError(f"the mismatch run gave {len(ratios)} ratios, not all of them positive numbers")
    measured = statistics.stdev(ratios) / statistics.mean(ratios)
    predicted = math.sqrt(2) * coefficient / math.sqrt(w * l) / (n * devices.thermal_voltage(temp))
    return {"coefficient_v_um": coefficient, "measured": measured, "predicted": predicted,
            "ratio": measured / predicted, "passed": abs(measured / predicted - 1) <= MISMATCH_TOLERANCE}


def mismatch_check(item, result, kit="sky130A", samples=MISMATCH_SAMPLES, seed=1):
    figures = spice.run(mismatch_deck(item, result["vgs_v"], kit, samples), seed=seed,
                        need=tuple(f"ratio{index}" for index in range(samples)))
    ratios = [figures[f"ratio{index}"] for index in range(samples)]
    return mismatch_figures(ratios, mismatch_coefficient(item.device, kit), item.w, item.l, result["n"])


def design_unit(path=spice.ROOT / "build" / "design" / "lognotch.json"):
    """The loop unit of the design step, with the current of its settled slope run."""
    try:
        design = json.loads(Path(path).read_text())
        unit = design["slope"]
        return case(unit["device"], unit["w_um"], unit["l_um"], unit["runs"][-1][0] / unit["units"], unit["vsd_v"])
    except (OSError, json.JSONDecodeError, KeyError, IndexError, TypeError, ValueError) as error:
        raise spice.SpiceError(f"cannot read the loop unit from {path} ({error}); run make design first") from None


# report

COLUMNS = [
    ("device", lambda item, result: item.device[:4]),
    ("W/L um", lambda item, result: f"{item.w:g}/{item.l:g}"),
    ("I nA", lambda item, result: f"{item.bias * 1e9:.3g}"),
    ("V_DS V", lambda item, result: f"{item.vds:.2f}"),
    ("n", lambda item, result: f"{result['n']:.3f}"),
    ("I_spec nA", lambda item, result: f"{result['i_spec_a'] * 1e9:.3g}"),
    ("IC", lambda item, result: f"{result['ic']:.2g}"),
    ("white / 2qI", lambda item, result: f"{result['white_share']:.3f}"),
    ("flicker corner Hz", lambda item, result: f"{result['flicker_corner_hz']:.3g}"),
    ("flicker exponent", lambda item, result: f"{result['flicker_exponent']:.3f}"),
    ("C_gate fF", lambda item, result: f"{result['c_gate_f'] * 1e15:.3g}"),
    ("C_gate / (1 - 1/n) C_ox WL", lambda item, result: f"{result['c_gate_over_hand']:.3f}"),
]


def text_table(results):
    rows = [[name for name, _ in COLUMNS]] + [[cell(item, result) for _, cell in COLUMNS] for item, result in sorted(results.items())]
    widths = [max(len(row[index]) for row in rows) for index in range(len(COLUMNS))]
    return "\n".join("  ".join(word.rjust(width) for word, width in zip(row, widths)) for row in rows)


def rst_table(results, title, made):
    runs = sorted({result["run"] for result in results.values()})
    header = ", ".join(f'"{name}"' for name, _ in COLUMNS)
    lines = [title, "~" * len(title), "", f"Written by ``{made}`` from the device table, whose cases come from "
             + " and ".join(f"``{run}``" for run in runs) + ".", "", ".. csv-table::", f"   :header: {header}", ""]
    lines += ["   " + ", ".join(cell(item, result) for _, cell in COLUMNS) for item, result in sorted(results.items())]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ophelin characterise",
                                     description="characterise the cells' transistors at their bias from the kit")
    parser.add_argument("--cell", action="append", help="a cell whose devices are characterised (default every cell); may be repeated")
    parser.add_argument("--corner", action="append", help="tt, ss or ff (default all three); may be repeated")
    parser.add_argument("--temp", type=float, action="append", help="temperature in C (default 0, 27 and 70); may be repeated")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--rst", default=None, help="also write the tables as reStructuredText to this file")
    args = parser.parse_args(argv)

    corners = args.corner or list(CORNERS)
    temps = args.temp or list(TEMPS)
    for temp in temps:
        if not math.isfinite(temp) or not -60 <= temp <= 200:
            print(f"ophelin characterise: --temp takes a temperature from -60 C to 200 C, not {temp}", file=sys.stderr)
            return 2
    if args.workers is not None and args.workers < 1:
        print(f"ophelin characterise: --workers takes a count of at least 1, not {args.workers}", file=sys.stderr)
        return 2
    conditions = [(corner, temp) for corner in corners for temp in temps]
    command = " ".join(["ophelin characterise"] + [f"--cell {cell}" for cell in args.cell or []]
                       + [f"--corner {corner}" for corner in args.corner or []]
                       + [f"--temp {temp:g}" for temp in args.temp or []]
                       + ([f"--rst {args.rst}"] if args.rst else []))

    try:
        table = Table(args.table, args.kit)
        biased = cell_bias(args.cell or list(OP_BENCHES), conditions, args.kit, args.workers)
        wanted = {condition: cases_of(found) for condition, found in biased.items()}
        empty = [f"{corner} at {temp:g} C" for (corner, temp), cases in wanted.items() if not cases]
        if empty:
            raise spice.SpiceError(f"no biased transistor to characterise at {', '.join(empty)}")
        results = characterise(wanted, args.kit, table, args.workers, run=command)
        coefficients = {device: mismatch_coefficient(device, args.kit) for device in KINDS}
        unit = design_unit()
        unit_result = characterise({("tt", 27.0): [unit]}, args.kit, table, args.workers, run=command)[("tt", 27.0)][unit]
        checked = mismatch_check(unit, unit_result, args.kit)
    except (spice.SpiceError, spice.KitError, OSError, ValueError) as error:
        print(f"ophelin characterise: {error}", file=sys.stderr)
        return 1

    sections = []
    for (corner, temp), found in results.items():
        print(f"{corner} at {temp:g} C, {len(found)} cases")
        print(text_table(found))
        quiet = unbiased(biased[(corner, temp)])
        if quiet:
            print(f"below {BIAS_FLOOR:g} A, so not characterised: {', '.join(quiet)}")
        print()
        sections.append(rst_table(found, f"{corner} at {temp:g} C", command))
    for device, coefficient in coefficients.items():
        print(f"threshold mismatch of {device}: {coefficient * 1e3:g} mV um per sqrt(W L) a device (kit)")
    print(f"mismatch check, {MISMATCH_SAMPLES} pairs of {unit.label()} at tt_mm and 27 C: "
          f"sigma of the current ratio {checked['measured'] * 100:.3f} %, predicted {checked['predicted'] * 100:.3f} %, "
          f"ratio {checked['ratio']:.3f} ({'within' if checked['passed'] else 'outside'} {MISMATCH_TOLERANCE:.0%})")
    if args.rst:
        header = f".. generated by {command}; do not edit\n\n"
        Path(args.rst).write_text(header + "\n".join(sections))
        print(f"wrote {args.rst}")
    return 0 if checked["passed"] else 1
