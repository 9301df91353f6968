"""Bias currents and capacitors for every term of a system that meets the realization conditions."""

import json
import math
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ophelin import characterise, conditions, devices, khn, spice, trims
from ophelin.system import DesignError, entry, number, read_system, section

OUTPUT = spice.ROOT / "build" / "design"

# every bias current is a whole number of units of I_REF0/D, with D at most this
MAX_DENOMINATOR = 8
WHOLE = 1e-6


@dataclass(frozen=True)
class Setting:
    block: str
    temp: float
    c_int: float
    kind: str
    pmos: str
    nmos: str
    capacitor: str
    vdd: float
    kit: str = None
    corner: str = None
    unit_w: float = None
    unit_l: float = None
    unit_count: int = None
    unit_vsd: float = None
    cap_w: float = None
    cap_l: float = None
    # a device of fixed law (the ideal bipolar case) gives n, and a MOS loop finds it by its slope run
    n: float = None
    bf: float = None


def read_setting(design):
    table, path = design.table, design.path
    block = table.get("block")
    if not isinstance(block, str) or not block.isidentifier():
        raise DesignError(f"design file {path} lacks block, the name of the cell it designs")
    target = section(table, "target", path)
    temp = number(entry(target, "temp", "target", path), "target.temp", path)
    if "c_int" in target:
        c_int = number(target["c_int"], "target.c_int", path, positive=True)
    elif "c_int_range" in target:
        span = target["c_int_range"]
        if not isinstance(span, list) or len(span) != 2:
            raise DesignError(f"{path}: target.c_int_range is not a pair of capacitances")
        low, high = (number(value, "target.c_int_range", path, positive=True) for value in span)
        if low > high:
            raise DesignError(f"{path}: target.c_int_range runs from {low:g} down to {high:g}")
        c_int = low
    else:
        raise DesignError(f"design file {path} lacks target.c_int or target.c_int_range")

    parts, supply = section(table, "devices", path), section(table, "supply", path)
    vdd = number(entry(supply, "vdd", "supply", path), "supply.vdd", path, positive=True)

    def name(part, key, where):
        value = entry(part, key, where, path)
        if not isinstance(value, str) or not value:
            raise DesignError(f"{path}: {where}.{key} is not a name")
        return value

    def size(part, key, where):
        return number(entry(part, key, where, path), f"{where}.{key}", path, positive=True)

    kind = parts.get("kind", "mos")
    if kind == "bipolar":
        # an ideal capacitor of exactly c_int, on models that the bench declares
        return Setting(block, temp, c_int, kind, name(parts, "pnp", "devices"), name(parts, "npn", "devices"),
                       "ideal", vdd, n=size(parts, "n", "devices"), bf=size(parts, "bf", "devices"))
    if kind != "mos":
        raise DesignError(f"{path}: devices.kind is {kind!r}, not mos or bipolar")
    if "n" in parts:
        raise DesignError(f"{path}: devices.n belongs to a device of fixed law; a MOS loop finds n by its slope run")

    kit, unit, capacitor = (section(table, part, path) for part in ("kit", "unit", "capacitor"))
    count = entry(unit, "units", "unit", path)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise DesignError(f"{path}: unit.units is not a whole number of devices: {count!r}")
    return Setting(
        block, temp, c_int, kind, name(parts, "pmos", "devices"), name(parts, "nmos", "devices"),
        name(parts, "capacitor", "devices"), vdd, kit=name(kit, "name", "kit"), corner=name(kit, "corner", "kit"),
        unit_w=size(unit, "w", "unit"), unit_l=size(unit, "l", "unit"), unit_count=count,
        unit_vsd=size(unit, "vsd", "unit"), cap_w=size(capacitor, "w", "capacitor"),
        cap_l=size(capacitor, "l", "capacitor"),
    )


def term_current(value, capacitance, n, ut):
    """Equations 10 to 12 of the ELIN synthesis, with n UT for the thermal voltage."""
    return n * ut * capacitance * abs(value)


def unit_current(f0, capacitance, n, ut):
    return term_current(2 * math.pi * f0, capacitance, n, ut)


def terms(core):
    """Every non-zero term of A and b, in rad/s, with its label and the states it joins."""
    found = []
    for row in range(core.order):
        for column in range(core.order):
            value = core.a[row, column]
            if value != 0:
                label = f"A[{row + 1},{column + 1}]"
                found.append((label, core.states[column], core.states[row], value))
        if core.b[row] != 0:
            found.append((f"b[{row + 1}]", core.input, core.states[row], core.b[row]))
    return found


def fits(counts):
    return all(abs(count - round(count)) <= WHOLE * max(1.0, count) and round(count) >= 1
               for count in counts)


def whole_units(ratios):
    """The least D for which every ratio is a whole number of units of 1/D, and those numbers."""
    for denominator in range(1, MAX_DENOMINATOR + 1):
        counts = {name: ratio * denominator for name, ratio in ratios.items()}
        if fits(counts.values()):
            return denominator, {name: round(count) for name, count in counts.items()}

    # name the ratios that no unit fits on their own, or else all of them
    alone = [name for name, ratio in ratios.items()
             if not any(fits([ratio * denominator]) for denominator in range(1, MAX_DENOMINATOR + 1))]
    named = ", ".join(f"{name} = {ratios[name]:.6g} I_REF0" for name in sorted(alone or ratios))
    raise DesignError(f"no unit of I_REF0/D with D up to {MAX_DENOMINATOR} makes a whole number of {named}")


def capacitors(setting, core):
    if setting.kind == "bipolar":
        return {state: {"target_f": setting.c_int, "units": 1, "unit_f": setting.c_int, "c_f": setting.c_int}
                for state in core.states}
    unit_c = devices.mim_capacitance(setting.kit, setting.capacitor, setting.cap_w, setting.cap_l, 1)
    count = math.ceil(setting.c_int / unit_c - 1e-9)
    return {state: {"target_f": setting.c_int, "units": count, "unit_f": unit_c, "c_f": count * unit_c}
            for state in core.states}


def map_terms(design, setting, capacitance, n, ut):
    core = design.core
    found = terms(core)
    currents = {label: term_current(value * core.scale, capacitance[to]["c_f"], n, ut)
                for label, _, to, value in found}
    # the first state's own term sets the reference, and the conditions hold it non-zero
    iref0 = currents["A[1,1]"]

    ratios = {label: current / iref0 for label, current in currents.items()}
    scalers = design.network.scalers.values() if design.network else ()
    for scaler in scalers:
        ratios[f"{scaler.name} I_DC1"] = scaler.gain
    ratios["I_DC2"] = 1.0
    denominator, counts = whole_units(ratios)

    mapped = [{"term": label, "from": source, "to": to, "value": float(value), "unit": core.unit,
               "current_a": currents[label], "units": counts[label]} for label, source, to, value in found]
    scaled = [{"name": scaler.name, "input": scaler.input, "gain": scaler.gain,
               "idc1_units": counts[f"{scaler.name} I_DC1"], "idc2_units": counts["I_DC2"]}
              for scaler in scalers]
    return iref0, denominator, mapped, scaled


def default_codes(design, trim_design=trims.DESIGN):
    """The committed default code of each trim cell, from the design's [trims]; none for a design without it."""
    if "trims" not in design.table:
        return {}
    try:
        return trims.default_codes(design.table["trims"], str(design.path), trim_design)
    except trims.TrimError as error:
        raise DesignError(str(error)) from None


def units(count):
    return f"{count} unit" if count == 1 else f"{count} units"


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    return scratch


def design(path, output=OUTPUT, table=None, echo=print):
    path = Path(path)
    system = read_system(path)
    setting = read_setting(system)
    echo(f"read {path}: {system.core.order} states, core input {system.core.input}, "
         + (f"{len(system.network.scalers)} scalers and {len(system.network.sums)} sums"
            if system.network else "no network"))

    checked = conditions.check(system)
    if not conditions.passed(checked):
        raise DesignError("the system fails the realization conditions:\n"
                          + "\n".join(condition.line() for condition in checked if not condition.passed))
    echo("check: every realization condition holds")

    synthesis = None
    if system.network is not None:
        notch, problems = khn.check(system)
        if problems:
            raise DesignError("the network is not the KHN notch of its target:\n" + "\n".join(problems))
        f0, q = khn.realized(system)
        synthesis = {"k": notch.k, "a": notch.a, "f0_hz": f0, "q": q}
        echo(f"synthesis: KHN notch at f0 = {notch.f0:g} Hz, Q = {notch.q:g}, so k = {notch.k:g} and "
             f"a = {notch.a:g}; the closed loop has f0 = {f0:.6g} Hz, Q = {q:.6g}")

    capacitance = capacitors(setting, system.core)
    first = capacitance[system.core.states[0]]
    ut = devices.thermal_voltage(setting.temp)
    if setting.kind == "bipolar":
        echo(f"capacitor: ideal, {first['c_f'] * 1e12:.4f} pF a state")
        n, runs = setting.n, ()
        echo(f"slope: {setting.nmos} and {setting.pmos} of fixed law at {setting.temp:g} C: "
             f"n = {n:g}, n UT = {n * ut * 1e3:.3f} mV")
    else:
        echo(f"capacitor: {first['units']} units of {setting.capacitor} {setting.cap_w:g} by {setting.cap_l:g} um, "
             f"{first['c_f'] * 1e12:.4f} pF a state, for a target of {setting.c_int * 1e12:g} pF")
        diagonal = abs(system.core.a[0, 0]) * system.core.scale
        n, runs = characterise.settled_slope_factor(
            lambda n: term_current(diagonal, first["c_f"], n, ut), setting.unit_w, setting.unit_l,
            setting.temp, setting.corner, units=setting.unit_count, vsd=setting.unit_vsd,
            kit=setting.kit, device=setting.pmos, table=table,
        )
        echo(f"slope: {setting.pmos} {setting.unit_w:g}/{setting.unit_l:g} um, {setting.unit_count} units, "
             f"at {runs[-1][0] * 1e9:.4f} nA and {setting.temp:g} C: n = {n:.5f}, n UT = {n * ut * 1e3:.3f} mV")

    codes = default_codes(system)
    iref0, denominator, mapped, scaled = map_terms(system, setting, capacitance, n, ut)
    echo(f"map: I_REF0 = {iref0 * 1e9:.5f} nA, unit current I_REF0/{denominator} = {iref0 / denominator * 1e9:.5f} nA")
    for term in mapped:
        echo(f"  {term['term']} = {system.core.term(term['value'])}, {term['from']} to {term['to']}: "
             f"{term['current_a'] * 1e9:.5f} nA, {units(term['units'])}")
    for scaler in scaled:
        echo(f"  scaler {scaler['name']} on {scaler['input']}: I_DC1 {units(scaler['idc1_units'])}, "
             f"I_DC2 {units(scaler['idc2_units'])}, gain {scaler['gain']:g}")

    note = f"generated by ophelin design from {path.name}; do not edit"
    result = {
        "note": note, "block": setting.block, "design": path.name,
        "f0_hz": system.f0, "q": system.q, "temp_c": setting.temp, "vdd_v": setting.vdd,
        "kit": setting.kit, "corner": setting.corner,
        "devices": {"kind": setting.kind, "pmos": setting.pmos, "nmos": setting.nmos,
                    "capacitor": setting.capacitor, "bf": setting.bf},
        "slope": {"device": setting.pmos, "w_um": setting.unit_w, "l_um": setting.unit_l,
                  "units": setting.unit_count, "vsd_v": setting.unit_vsd, "n": n, "ut_v": ut,
                  "runs": [list(run) for run in runs]},
        "capacitors": capacitance, "synthesis": synthesis,
        "reference": {"iref0_a": iref0, "i_f_a": iref0, "denominator": denominator,
                      "unit_a": iref0 / denominator},
        "terms": mapped, "scalers": scaled, "codes": codes,
    }
    params = f"* {note}\n.param iref0={iref0:.6e} i_f={iref0:.6e}\n"
    if codes:
        echo("codes: " + ", ".join(f"{name} {code}" for name, code in codes.items()))
        params += ".param " + " ".join(f"{name}_code={code}" for name, code in codes.items()) + "\n"

    output = Path(output)
    report = output / f"{setting.block}.json"
    deck = output / f"{setting.block}_params.spice"
    scratch = [(write_atomic(report, json.dumps(result, indent=1) + "\n"), report),
               (write_atomic(deck, params), deck)]
    for temporary, final in scratch:
        os.replace(temporary, final)
    echo(f"wrote {report} and {deck}")
    return result
