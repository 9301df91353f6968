"""Sizing of a cell's devices from their threshold weights: signal devices from the phase budget, bias devices
for the sigma targets at least total area.

The sizing source designs/CELL.sizing.toml holds the cell's design at its starting sizes, the targets and
the device groups. A group is a key of the design file whose units all take one size. ``ophelin size``
weighs a netlist of the starting sizes (ophelin.weights) and scales each group's variance as its unit area
changes, which holds while the devices stay in weak inversion (dI/I = dVt / (n UT) whatever their size):

- a signal group has its gates on signal nodes, whose capacitance to C_int sets the excess phase. The
  signal groups share the phase budget so that their variance is least, each at an area proportional to
  sqrt(variance coefficient / phase per area).
- a bias group has static gates. The bias groups take the least total area that holds every figure's
  variance, less the signal and fixed groups' part, within its target (one Lagrange multiplier a figure).
- a fixed group keeps its size; its variance is counted.

A source may size several cells of one design file (cells = [...]), each with its own targets and phase
budget and its own groups (a group's cell), where a group key may name a table inside another (cells.X.loop).
Such a cell's signal nodes carry the I_f of the integrator named as the phase reference, whose C_int and n
the hand phase takes, and a group's phase_weight counts its gate area at the ratio of I_f to the current of
the node that it loads. The design file written keeps the sizes of the source's other cells from the file
it replaces, so each cell is sized by a command of its own.

A unit wider than the layout's max_width is split into equal units of the same length. Two steps are made,
the second from the weights of the first one's sizes, and every transistor of the result must lie below an
inversion coefficient of IC_LIMIT at tt, ss and ff and at 0 C, 27 C and 70 C. The result goes to
build/design/CELL.sizing.json and the generated design file designs/CELL.toml.
"""

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ophelin import batch, characterise, devices, integrator, netlist, spice, weights

ROLES = ("signal", "bias", "fixed")
GRID = 0.05
ITERATIONS = 2000
PASSES = 2
# every device stays in weak inversion
IC_LIMIT = 0.1


class SizingError(ValueError):
    pass


@dataclass
class Group:
    key: str
    role: str
    device: str
    members: list          # device paths of the weight run
    units: int             # units of the group
    w: float
    l: float
    length: float          # length of the sized unit
    variance: dict         # figure -> variance at the starting size, in %^2
    phase_deg: float = 0.0  # hand estimate at the starting size

    @property
    def area(self):
        return self.w * self.l


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def lookup(design, key):
    """The table of a design that a dotted key names, or None."""
    table = design
    for part in key.split("."):
        table = table.get(part) if isinstance(table, dict) else None
    return table


def for_cell(source, path, cell):
    """A source of several cells narrowed to one: its targets, phase budget and groups."""
    cells = source["cells"]
    if not isinstance(cells, list) or not cells or not all(isinstance(name, str) for name in cells):
        raise SizingError(f"{path}: cells must be a list of cell names, not {cells!r}")
    if cell is None:
        raise SizingError(f"{path} sizes {', '.join(cells)}, so the cell must be named")
    if cell not in cells:
        raise SizingError(f"{path} sizes {', '.join(cells)}, not {cell}")
    narrowed = dict(source, cell=cell)
    for key in ("targets", "phase"):
        table = source.get(key)
        if not isinstance(table, dict) or not isinstance(table.get(cell), dict):
            raise SizingError(f"{path} has no {key}.{cell}")
        narrowed[key] = {name: value for name, value in table.items() if name not in cells} | table[cell]
    groups = source.get("group")
    if not isinstance(groups, list) or not all(isinstance(item, dict) for item in groups):
        raise SizingError(f"{path}: the groups must be an array of tables, [[group]]")
    for item in groups:
        if item.get("cell") not in cells:
            raise SizingError(f"{path}: group {item.get('key')!r} names the cell {item.get('cell')!r}, not one of {', '.join(cells)}")
    narrowed["group"] = [item for item in groups if item["cell"] == cell]
    narrowed["others"] = [item["key"] for item in groups if item["cell"] != cell and item.get("role") != "fixed"]
    return narrowed


def read_source(path, cell=None):
    try:
        with open(path, "rb") as file:
            source = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the sizing source {path}: {error}") from None
    if "cells" in source:
        source = for_cell(source, path, cell)
    elif cell is not None and source.get("cell") != cell:
        raise SizingError(f"{path} sizes {source.get('cell')!r}, not {cell}")
    for key in ("cell", "design", "targets", "phase", "layout", "group"):
        if key not in source:
            raise SizingError(f"the sizing source {path} has no {key}")
    targets = source["targets"]
    if not isinstance(targets, dict) or not isinstance(targets.get("figures"), dict) or not targets["figures"]:
        raise SizingError(f"{path}: targets need figures, as a table of limits")
    margin = targets.get("margin")
    if not number(margin) or not 0 < margin <= 1:
        raise SizingError(f"{path}: targets need a margin in (0, 1], not {margin!r}")
    for figure, limit in targets["figures"].items():
        if not number(limit) or limit <= 0:
            raise SizingError(f"{path}: the target of {figure} must be a positive number, not {limit!r}")
    for section, key in (("phase", "budget_deg"), ("layout", "max_width")):
        value = source[section].get(key) if isinstance(source[section], dict) else None
        if not number(value) or value <= 0:
            raise SizingError(f"{path}: {section}.{key} must be a positive number, not {value!r}")
    reference = source["phase"].get("reference")
    if reference is not None and not isinstance(reference, str):
        raise SizingError(f"{path}: phase.reference must name a design file, not {reference!r}")
    if not isinstance(source["group"], list) or not all(isinstance(item, dict) for item in source["group"]):
        raise SizingError(f"{path}: the groups must be an array of tables, [[group]]")
    for item in source["group"]:
        key = item.get("key")
        if item.get("role") not in ROLES:
            raise SizingError(f"{path}: group {key!r} has role {item.get('role')!r}, not one of {', '.join(ROLES)}")
        size = lookup(source["design"], key) if isinstance(key, str) else None
        if not isinstance(size, dict):
            raise SizingError(f"{path}: group {key!r} is no section of the design")
        if not all(number(size.get(side)) and size[side] > 0 for side in ("w", "l")):
            raise SizingError(f"{path}: the design's {key} has no positive w and l")
        if "units" in size and (not isinstance(size["units"], int) or isinstance(size["units"], bool) or size["units"] < 1):
            raise SizingError(f"{path}: the design's {key} has {size['units']!r} units")
        if not isinstance(item.get("members"), str) or not item["members"]:
            raise SizingError(f"{path}: group {key} names no members")
        try:
            re.compile(item["members"])
        except re.error as error:
            raise SizingError(f"{path}: group {key} has a members pattern that does not read: {error}") from None
        length = item.get("length", size["l"])
        if not number(length) or length <= 0:
            raise SizingError(f"{path}: group {key} has a length of {length!r}")
        weight = item.get("phase_weight", 1.0)
        if not number(weight) or weight <= 0:
            raise SizingError(f"{path}: group {key} has a phase weight of {weight!r}")
        if item.get("gate_capacitor") and item["role"] != "fixed":
            raise SizingError(f"{path}: group {key} is a gate capacitor, so it must keep its size")
        if item["role"] != "fixed" and "units" not in size:
            raise SizingError(f"{path}: group {key} is sized, so the design's {key} needs a count of units")
    return source


def groups_of(source, result, c_int, c_ox, n):
    """The groups with their members, starting sizes, variances and hand phase."""
    design, figures = source["design"], source["targets"]["figures"]
    for figure in figures:
        if any(figure not in weight.per_volt for weight in result["weights"]):
            raise SizingError(f"the target {figure} is not a figure of the weight run")
    groups, taken = [], {}
    for item in source["group"]:
        pattern = re.compile(item["members"])
        members = [weight for weight in result["weights"] if pattern.fullmatch(weight.path.split(".")[-1])]
        if not members:
            raise SizingError(f"group {item['key']}: no transistor matches {item['members']!r}")
        for weight in members:
            if weight.path in taken:
                raise SizingError(f"{weight.path} is in both {taken[weight.path]} and {item['key']}")
            taken[weight.path] = item["key"]
        kinds = {weight.device for weight in members}
        if len(kinds) != 1:
            raise SizingError(f"group {item['key']} mixes {', '.join(sorted(kinds))}")
        size = lookup(design, item["key"])
        unit_area = size["w"] * size["l"]
        # a member may be several units wide, as a bias copy drawn as one device, but not part of one
        count = 0
        for weight in members:
            share = weight.w * weight.l * weight.mult / unit_area
            if share < 1 - 1e-6 or abs(share - round(share)) > 1e-6:
                raise SizingError(f"{weight.path} is {share:.4g} units of {item['key']}, not a whole number")
            count += round(share)
        variance = {figure: sum(weight.share(figure) for weight in members) for figure in figures}
        group = Group(item["key"], item["role"], kinds.pop(), [weight.path for weight in members], count,
                      size["w"], size["l"], float(item.get("length", size["l"])), variance)
        if group.role == "signal":
            # each signal node of current I_f has its pole at C_int / C_node times f0
            group.phase_deg = math.degrees(item.get("phase_weight", 1.0) * count * unit_area * 1e-12 * c_ox[group.device]
                                           * (1 - 1 / n) / c_int)
        groups.append(group)
    left = sorted(weight.path for weight in result["weights"] if weight.path not in taken)
    if left:
        raise SizingError(f"no group holds {', '.join(left)}")
    return groups


def targets_of(source):
    margin = source["targets"]["margin"]
    return {figure: (limit * margin) ** 2 for figure, limit in source["targets"]["figures"].items()}


def signal_areas(groups, figures_budget, budget_deg):
    """Unit areas of the signal groups that spend the phase budget for the least summed variance."""
    signal = [group for group in groups if group.role == "signal"]
    if not signal:
        return {}
    weight = {group.key: sum(group.variance[figure] * group.area / figures_budget[figure] for figure in figures_budget)
              for group in signal}
    phase = {group.key: group.phase_deg / group.area for group in signal}
    if any(value <= 0 for value in phase.values()):
        raise SizingError("a signal group has no gate capacitance to spend the phase budget on")
    # a group that moves no figure would take no area at all
    idle = sorted(key for key, value in weight.items() if not value > 0)
    if idle:
        raise SizingError(f"the signal group {', '.join(idle)} carries no variance of any figure")
    scale = {key: math.sqrt(weight[key] / phase[key]) for key in weight}
    spend = sum(phase[key] * scale[key] for key in scale)
    return {key: scale[key] * budget_deg / spend for key in scale}


def bias_areas(groups, remaining):
    """Unit areas of the bias groups at least total area with each figure's variance within its remainder.

    The unit area of a group is sqrt(sum over figures of multiplier times variance coefficient / units). Each
    multiplier in turn is set to the value that spends its figure's remainder exactly, or to 0 where the
    others already hold it, until no multiplier moves (coordinate ascent of the dual).
    """
    # a bias group that carries no variance keeps its size
    bias = [group for group in groups if group.role == "bias" and any(group.variance[figure] > 0 for figure in remaining)]
    kept = {group.key: group.area for group in groups if group.role == "bias" and group not in bias}
    for figure, left in remaining.items():
        if left <= 0:
            raise SizingError(f"the signal and fixed groups alone spend the variance budget of {figure}")
    if not bias:
        return kept
    figures = list(remaining)
    coefficient = {group.key: {figure: group.variance[figure] * group.area for figure in figures} for group in bias}
    units = {group.key: group.units for group in bias}

    def areas(multiplier):
        return {key: math.sqrt(sum(multiplier[figure] * coefficient[key][figure] for figure in figures) / units[key])
                for key in coefficient}

    def spent(multiplier, figure):
        found = areas(multiplier)
        if any(area <= 0 for area in found.values()):
            return math.inf if any(coefficient[key][figure] > 0 for key in found) else 0.0
        return sum(coefficient[key][figure] / found[key] for key in found)

    multiplier = {figure: 0.0 for figure in figures}
    for _ in range(ITERATIONS):
        moved = 0.0
        for figure in figures:
            trial = dict(multiplier, **{figure: 0.0})
            if spent(trial, figure) <= remaining[figure]:
                value = 0.0
            else:
                low, high = 0.0, 1.0
                while spent(dict(multiplier, **{figure: high}), figure) > remaining[figure]:
                    high *= 4
                for _ in range(200):
                    middle = 0.5 * (low + high)
                    if spent(dict(multiplier, **{figure: middle}), figure) > remaining[figure]:
                        low = middle
                    else:
                        high = middle
                value = high
            moved = max(moved, abs(value - multiplier[figure]) / max(value, multiplier[figure], 1e-300))
            multiplier[figure] = value
        if moved < 1e-12:
            found = areas(multiplier)
            over = [figure for figure in figures if spent(multiplier, figure) > remaining[figure] * (1 + 1e-9)]
            if over or any(area <= 0 for area in found.values()):
                break
            return found | kept
    raise SizingError(f"the bias areas did not settle in {ITERATIONS} sweeps")


def shape(group, area, bins, max_width, units):
    """W, L and units of a device of the given unit area: the group's length, a width on a 0.05 um grid, off the
    bin edges, and the unit split into as many equal units as keep each within max_width.

    units is the count of units of a device that the design file gives; the area is that of one such unit.
    """
    length = group.length
    parts = max(1, math.ceil(area / length / max_width - 1e-9))
    width = max(GRID, math.ceil(area / length / parts / GRID - 1e-9) * GRID)
    for _ in range(40):
        if width > max_width + 1e-9:
            break
        if devices.bin_edge(width, length, bins) is None:
            return round(width, 2), length, units * parts
        width = round(width + GRID, 2)
    raise SizingError(f"{group.key}: no width near {area / length / parts:.2f} um at l = {length:g} um lies inside a bin "
                      f"and within {max_width:g} um")


def sized_variance(group, area):
    return {figure: value * group.area / area for figure, value in group.variance.items()}


def weigh_design(cell, design, label, header, kit, workers, echo, reference=None):
    """The weights of a netlist drawn from a design, with the hand calculation of that design, or of the
    reference design whose I_f the cell carries."""
    folder = spice.ROOT / "build" / "size"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}_{label}.toml"
    path.write_text(dump(design, header))
    drawn = netlist.generate(cell, design=path, output=folder / f"{cell}_{label}.spice")
    result = weights.weigh(cell, kit=kit, source=drawn, workers=workers, echo=echo)
    try:
        hand = integrator.hand_calculation(integrator.read_design(reference or path))
    except integrator.DesignError as error:
        raise SizingError(f"no hand calculation of {reference or path}: {error}") from None
    return result, hand


def size_once(source, design, result, hand, kit):
    """One sizing step from the weights of a design: the sized design and a row for each group."""
    c_ox = {kind: characterise.oxide_capacitance(kind, kit) for kind in characterise.KINDS}
    step = dict(source, design=design)
    groups = groups_of(step, result, hand.c_int, c_ox, hand.n)
    budget = targets_of(source)

    areas = {group.key: group.area for group in groups}
    areas |= signal_areas(groups, budget, source["phase"]["budget_deg"])
    used = {figure: sum(sized_variance(group, areas[group.key])[figure] for group in groups if group.role != "bias")
            for figure in budget}
    areas |= bias_areas(groups, {figure: budget[figure] - used[figure] for figure in budget})

    sized = json.loads(json.dumps(design))
    rows = []
    for group in groups:
        size = lookup(design, group.key)
        if group.role == "fixed":
            w, l, units = group.w, group.l, size.get("units")
        else:
            # the area is reckoned per unit of the source, so a split made in one step is made afresh in the next
            first = lookup(source["design"], group.key)["units"]
            w, l, units = shape(group, areas[group.key] * size["units"] / first,
                                devices.model_bins(group.device, kit), source["layout"]["max_width"], first)
            lookup(sized, group.key)["units"] = units
        lookup(sized, group.key)["w"], lookup(sized, group.key)["l"] = w, l
        split = units / size["units"] if units else 1
        rows.append({"key": group.key, "role": group.role, "device": group.device,
                     "from_units": group.units, "units": round(group.units * split),
                     "from_w_um": group.w, "from_l_um": group.l, "w_um": w, "l_um": l,
                     "from_area_um2": group.units * group.area, "area_um2": group.units * split * w * l,
                     "from_variance": group.variance, "variance": sized_variance(group, split * w * l),
                     "phase_deg": group.phase_deg * split * w * l / group.area})
    return sized, rows


def inversion_of(source, design, kit, workers, echo):
    """The highest inversion coefficient of every transistor of the sized design over the kit's tt, ss and ff
    corners at 0 C, 27 C and 70 C, by group; a device at IC_LIMIT or above stops the sizing with its name."""
    cell = source["cell"]
    folder = spice.ROOT / "build" / "size"
    path = folder / f"{cell}_sized.toml"
    path.write_text(dump(design, f"sizes of {cell} from ophelin size, for its check of the inversion coefficients"))
    drawn = netlist.generate(cell, design=path, output=folder / f"{cell}_sized.spice")
    conditions = [(corner, temp) for corner in characterise.CORNERS for temp in characterise.TEMPS]
    biased = characterise.cell_bias([cell], conditions, kit, workers, echo, sources={cell: drawn})
    # a transistor drawn as a gate capacitor carries no current, so it has no inversion coefficient
    capacitors = [re.compile(item["members"]) for item in source["group"] if item.get("gate_capacitor")]
    groups = [item for item in source["group"] if not item.get("gate_capacitor")]
    for condition in conditions:
        if condition not in biased:
            raise SizingError(f"the op bench gave no bias at {condition[0]} and {condition[1]:g} C")
        biased[condition] = {path: device for path, device in biased[condition].items()
                             if not any(pattern.fullmatch(path.split(".")[-1]) for pattern in capacitors)}
        if characterise.unbiased(biased[condition]):
            raise SizingError(f"no bias current in {', '.join(characterise.unbiased(biased[condition]))}")
    results = characterise.characterise({condition: characterise.cases_of(biased[condition]) for condition in conditions},
                                        kit, workers=workers, run="ophelin size, check of the inversion coefficients",
                                        echo=echo)
    found, high = {}, []
    for item in groups:
        pattern = re.compile(item["members"])
        for condition in conditions:
            for path_name, device in biased[condition].items():
                if not pattern.fullmatch(path_name.split(".")[-1]):
                    continue
                ic = results[condition][characterise.case(device.device, device.w, device.l, device.current,
                                                          device.vds)]["ic"]
                members = found.setdefault(item["key"], {})
                members[path_name] = max(members.get(path_name, 0.0), ic)
                if not ic < IC_LIMIT:
                    high.append(f"{path_name} ({item['key']}) at IC {ic:.3g} at {condition[0]} and {condition[1]:g} C")
    missing = sorted(set(group["key"] for group in groups) - set(found))
    if missing:
        raise SizingError(f"the op bench shows no transistor of {', '.join(missing)}")
    if high:
        raise SizingError(f"outside weak inversion (IC {IC_LIMIT:g} or more): " + ", ".join(high))
    return found


def size(source_path, kit="sky130A", workers=None, echo=batch.to_stderr, cell=None):
    """PASSES sizing steps, each from the weights of the last step's sizes, since n moves with the size."""
    source = read_source(source_path, cell)
    cell = source["cell"]
    reference = source["phase"].get("reference")
    reference = spice.ROOT / reference if reference else None
    design, steps = source["design"], []
    for number in range(PASSES):
        label = "start" if number == 0 else f"pass{number}"
        result, hand = weigh_design(cell, design, label, f"sizes of {cell} weighed in step {number + 1} of "
                                    f"ophelin size, from {source_path}", kit, workers, echo, reference)
        design, rows = size_once(source, design, result, hand, kit)
        steps.append(rows)
    inversion = inversion_of(source, design, kit, workers, echo)
    for row in steps[-1]:
        row["ic"] = max(inversion[row["key"]].values()) if row["key"] in inversion else math.nan
    figures = list(source["targets"]["figures"])
    return {"cell": cell, "source": str(source_path), "design": design, "others": source.get("others", []),
            "groups": steps[-1], "steps": steps,
            "inversion": inversion,
            "targets": source["targets"], "phase_budget_deg": source["phase"]["budget_deg"],
            "start": {figure: math.sqrt(sum(row["from_variance"][figure] for row in steps[0])) for figure in figures},
            "start_area_um2": sum(row["from_area_um2"] for row in steps[0]),
            "predicted": {figure: math.sqrt(sum(row["variance"][figure] for row in steps[-1])) for figure in figures},
            "c_int_f": hand.c_int, "n": hand.n}


# the generated design file

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)) and math.isfinite(value):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise SizingError(f"cannot write {value!r} to a design file")


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def dump(design, header):
    lines = [f"# {header}"]

    def table_lines(name, table):
        # a table that holds only tables needs no header of its own
        values = [f"{toml_key(key)} = {toml_value(value)}" for key, value in table.items() if not isinstance(value, dict)]
        if values or not table:
            lines.extend(["", f"[{name}]"] + values)
        for key, value in table.items():
            if isinstance(value, dict):
                table_lines(f"{name}.{toml_key(key)}", value)

    for section, table in design.items():
        if not isinstance(table, dict):
            raise SizingError(f"the design's {section} is not a table")
        table_lines(toml_key(section), table)
    return "\n".join(lines) + "\n"


def kept_from(design, output, others):
    """The design with the sized tables of the source's other cells taken from the design file it replaces."""
    if not others or not Path(output).is_file():
        return design
    try:
        with open(output, "rb") as file:
            earlier = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the sizes of the other cells from {output}: {error}") from None
    merged = json.loads(json.dumps(design))
    for key in others:
        table = lookup(earlier, key)
        if not isinstance(table, dict):
            raise SizingError(f"{output} has no {key}, so the other cells' sizes cannot be kept")
        *parents, last = key.split(".")
        holder = lookup(merged, ".".join(parents)) if parents else merged
        holder[last] = table
    return merged


def report(result):
    text = [f"{result['cell']}: sized from {result['source']}, C_int {result['c_int_f'] * 1e12:.3f} pF, "
            f"phase budget {result['phase_budget_deg']:g} deg (hand, gate load of the signal groups)"]
    text.append(f"  {'group':<18} {'role':<6} {'units':>5} {'from W/L':>10} {'W/L':>11} {'area um2':>9} "
                + " ".join(f"{figure + ' %2':>16}" for figure in result["predicted"]) + f" {'phase deg':>9} {'IC':>7}")
    for row in result["groups"]:
        start = f"{row['from_w_um']:g}/{row['from_l_um']:g}"
        sized = f"{row['w_um']:g}/{row['l_um']:g}"
        text.append(f"  {row['key']:<18} {row['role']:<6} {row['units']:>5} {start:>10} {sized:>11} "
                    f"{row['area_um2']:>9.0f} "
                    + " ".join(f"{row['variance'][figure]:>16.4f}" for figure in result["predicted"])
                    + f" {row['phase_deg']:>9.3f} {row.get('ic', math.nan):>7.3g}")
    area = sum(row["area_um2"] for row in result["groups"])
    text.append(f"gate area {result['start_area_um2']:.0f} um2 at the starting sizes, {area:.0f} um2 sized "
                f"(the table shows the last of {len(result['steps'])} steps)")
    for figure, sigma in result["predicted"].items():
        limit = result["targets"]["figures"][figure]
        text.append(f"{figure}: sigma {result['start'][figure]:.3f} % at the starting sizes, {sigma:.3f} % predicted sized "
                    f"(target {limit * result['targets']['margin']:.3f} %, limit {limit:g} %)")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ophelin size", description="size a cell's devices from their threshold weights")
    parser.add_argument("cell", nargs="?", default="lossy_integrator")
    parser.add_argument("--source", default=None, help="sizing source (default designs/CELL.sizing.toml)")
    parser.add_argument("--output", default=None, help="generated design file (default designs/CELL.toml)")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    stem = netlist.GENERATORS.get(args.cell, args.cell)
    source = Path(args.source or spice.ROOT / "designs" / f"{stem}.sizing.toml")
    output = Path(args.output or spice.ROOT / "designs" / f"{stem}.toml")
    try:
        result = size(source, workers=args.workers, cell=args.cell)
        design = kept_from(result["design"], output, result["others"])
    except (SizingError, spice.SpiceError, spice.KitError, netlist.NetlistError, OSError) as error:
        print(f"ophelin size: {error}", file=sys.stderr)
        return 1
    relative = source.resolve().relative_to(spice.ROOT) if source.resolve().is_relative_to(spice.ROOT) else source
    result["source"] = str(relative)
    output.write_text(dump(design, f"generated by ophelin size from {relative}; do not edit"))
    record = spice.ROOT / "build" / "design" / f"{args.cell}.sizing.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps(result, indent=1) + "\n")
    print(report(result))
    print(f"wrote {output} and {record}")
    return 0
