"""Design files of Ophelin: a log-domain core as a state-space system, the network around it and the target."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from ophelin import devices

MATRIX_UNITS = ("w0", "1/s")


class DesignError(RuntimeError):
    pass


def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DesignError(f"design file {path} does not exist") from None
    except IsADirectoryError:
        raise DesignError(f"design file {path} is a folder") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path} is not valid TOML: {error}") from None


@dataclass(frozen=True)
class Core:
    unit: str
    scale: float
    states: tuple
    input: str
    a: numpy.ndarray
    b: numpy.ndarray
    outputs: tuple
    c: numpy.ndarray

    @property
    def order(self):
        return len(self.states)

    def term(self, value):
        """A coefficient as written in the file, with its unit."""
        if value == 0:
            return "0"
        text = f"{value:+.6g}" if value > 0 else f"{value:.6g}"
        return text if self.unit == "1/s" else f"{text} {self.unit}"


@dataclass(frozen=True)
class Scaler:
    name: str
    input: str
    gain: float


@dataclass(frozen=True)
class Network:
    scalers: dict
    sums: dict
    output: str


@dataclass(frozen=True)
class System:
    path: Path
    table: dict
    f0: float
    q: float
    input: str
    input_dc: float
    core: Core
    network: Network = None
    currents: dict = field(default_factory=dict)


def section(table, name, path):
    value = table.get(name)
    if not isinstance(value, dict):
        raise DesignError(f"design file {path} lacks section [{name}]")
    return value


def entry(table, name, where, path):
    if name not in table:
        raise DesignError(f"design file {path} lacks {where}.{name}")
    return table[name]


def number(value, where, path, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{path}: {where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise DesignError(f"{path}: {where} is {value}, not a finite number")
    if positive and value <= 0:
        raise DesignError(f"{path}: {where} = {value:g} must be positive")
    return float(value)


def names(value, where, path):
    if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
        raise DesignError(f"{path}: {where} is not a list of names")
    if len(set(value)) != len(value):
        raise DesignError(f"{path}: {where} names a current twice")
    return tuple(value)


def matrix(value, where, path):
    if not isinstance(value, list) or not value or not all(isinstance(row, list) for row in value):
        raise DesignError(f"{path}: {where} is not a list of rows")
    width = len(value[0])
    if width == 0 or any(len(row) != width for row in value):
        raise DesignError(f"{path}: the rows of {where} differ in length")
    return numpy.array([[number(item, f"{where}[{i + 1},{j + 1}]", path) for j, item in enumerate(row)]
                        for i, row in enumerate(value)])


def vector(value, where, path):
    if not isinstance(value, list) or not value:
        raise DesignError(f"{path}: {where} is not a list of numbers")
    return numpy.array([number(item, f"{where}[{i + 1}]", path) for i, item in enumerate(value)])


def read_core(table, f0, path):
    core = section(table, "core", path)
    unit = entry(core, "unit", "core", path)
    if unit not in MATRIX_UNITS:
        raise DesignError(f"{path}: core.unit is {unit!r}, not one of {', '.join(MATRIX_UNITS)}")
    states = names(entry(core, "states", "core", path), "core.states", path)
    a = matrix(entry(core, "a", "core", path), "A", path)
    b = vector(entry(core, "b", "core", path), "b", path)
    rows, columns = a.shape
    if rows != columns:
        raise DesignError(f"{path}: A is {rows} by {columns}, not square")
    if len(b) != rows:
        raise DesignError(f"{path}: b has {len(b)} terms, A has {rows} rows")
    if len(states) != rows:
        raise DesignError(f"{path}: core.states names {len(states)} states, A has {rows} rows")

    outputs = names(entry(core, "outputs", "core", path), "core.outputs", path)
    c = matrix(entry(core, "c", "core", path), "C", path)
    if c.shape != (len(outputs), rows):
        raise DesignError(f"{path}: C is {c.shape[0]} by {c.shape[1]}, but core.outputs names "
                          f"{len(outputs)} outputs of {rows} states")
    source = entry(core, "input", "core", path)
    if not isinstance(source, str) or not source:
        raise DesignError(f"{path}: core.input is not a name")
    if unit == "w0" and f0 is None:
        raise DesignError(f"{path}: core.unit is w0, but the design lacks target.f0")
    scale = 2 * math.pi * f0 if unit == "w0" else 1.0
    return Core(unit, scale, states, source, a, b, outputs, c)


def read_network(table, path):
    network = section(table, "network", path)
    scalers = {}
    for name, setting in section(network, "scalers", path).items():
        if not isinstance(setting, dict):
            raise DesignError(f"{path}: scaler {name} is not a table of input and gain")
        source = entry(setting, "input", f"network.scalers.{name}", path)
        gain = number(entry(setting, "gain", f"network.scalers.{name}", path), f"gain of scaler {name}", path)
        scalers[name] = Scaler(name, source, gain)
    sums = {}
    for name, terms in section(network, "sums", path).items():
        terms = names(terms, f"network.sums.{name}", path)
        sums[name] = tuple((-1.0, term[1:]) if term.startswith("-") else (1.0, term.lstrip("+")) for term in terms)
    output = entry(network, "output", "network", path)
    return Network(scalers, sums, output)


def forms(core, network, source):
    """Each named current as a linear form (coefficients on the states, coefficient on the input)."""
    order = core.order
    known = {source: (numpy.zeros(order), 1.0)}
    for index, name in enumerate(core.outputs):
        known[name] = (core.c[index].copy(), 0.0)
    if network is None:
        return known

    for scaler in network.scalers.values():
        if scaler.name in known:
            raise DesignError(f"scaler {scaler.name} has the name of another current")
        if scaler.input not in known:
            raise DesignError(f"scaler {scaler.name} takes {scaler.input}, which is neither the input nor a core output")
        rows, constant = known[scaler.input]
        known[scaler.name] = (scaler.gain * rows, scaler.gain * constant)
    for name, terms in network.sums.items():
        if name in known:
            raise DesignError(f"sum {name} has the name of another current")
        rows, constant = numpy.zeros(order), 0.0
        for sign, term in terms:
            if term not in known:
                raise DesignError(f"sum {name} takes {term}, which is not the input, a core output or a scaler")
            rows = rows + sign * known[term][0]
            constant += sign * known[term][1]
        known[name] = (rows, constant)
    return known


def target_f0(table, target, path):
    """target.f0, or the f0 that a given unit current sets through I_f = w0 C n UT."""
    if "f0" in target:
        if "i_f" in target:
            raise DesignError(f"{path}: target gives both f0 and i_f, and one sets the other")
        return number(target["f0"], "target.f0", path, positive=True)
    if "i_f" not in target:
        return None
    i_f = number(target["i_f"], "target.i_f", path, positive=True)
    c_int = number(entry(target, "c_int", "target", path), "target.c_int", path, positive=True)
    temp = number(entry(target, "temp", "target", path), "target.temp", path)
    parts = section(table, "devices", path)
    # a MOS loop finds n by its slope run at the current that f0 sets, so it must start from f0
    if parts.get("kind") != "bipolar" or "n" not in parts:
        raise DesignError(f"{path}: target.i_f needs devices.kind = bipolar and devices.n, the slope factor "
                          "of a device of fixed law; a MOS design gives target.f0")
    n = number(parts["n"], "devices.n", path, positive=True)
    return i_f / (2 * math.pi * c_int * n * devices.thermal_voltage(temp))


def read_system(path):
    path = Path(path)
    table = load_toml(path)
    target = table.get("target", {})
    if not isinstance(target, dict):
        raise DesignError(f"{path}: target is not a section")
    f0 = target_f0(table, target, path)
    q = target.get("q")
    q = None if q is None else number(q, "target.q", path, positive=True)
    drive = section(table, "input", path)
    source = entry(drive, "name", "input", path)
    if not isinstance(source, str) or not source:
        raise DesignError(f"{path}: input.name is not a name")
    input_dc = number(entry(drive, "dc", "input", path), "input.dc", path)
    core = read_core(table, f0, path)
    network = read_network(table, path) if "network" in table else None

    try:
        currents = forms(core, network, source)
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None
    if core.input not in currents:
        raise DesignError(f"{path}: core.input {core.input} is neither input.name nor a sum of the network")
    if network is not None and network.output not in currents:
        raise DesignError(f"{path}: network.output {network.output} is not a current of the network")
    return System(path, table, f0, q, source, input_dc, core, network, currents)


def closed_loop(system):
    """The state matrix and input column with the network closed around the core, in rad/s."""
    core = system.core
    rows, constant = system.currents[core.input]
    a = core.scale * (core.a + numpy.outer(core.b, rows))
    b = core.scale * core.b * constant
    return a, b
