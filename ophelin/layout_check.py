"""Layout check of a built cell: matched centroids, end dummies and guard rings of the capacitor nodes."""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

CENTROID_LIMIT = 0.1
END_GAP_SLACK = 0.1
GAP_REACH = (0.5, 1.0, 2.0, 5.0, 10.0)
NAME_PROPERTY = 61
GDS_HEADER = b"\x00\x06\x00\x02"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "label": (70, 5),
}
GUARDED_LAYERS = ("nwell", "li", "met1", "met2", "met3", "met4", "capm")
SEED_LAYERS = ("nwell", "poly", "li", "met1", "met2", "met3", "met4", "capm")
KINDS = {list: "list", dict: "object", str: "string"}


class InputError(Exception):
    pass


def default_groups(gds):
    gds = Path(gds)
    return gds.parent.parent / "layout" / f"{gds.stem}.groups.json"


# side file

def field(record, key, kind, where):
    if not isinstance(record, dict) or key not in record:
        raise InputError(f"{where} has no key '{key}'")
    if not isinstance(record[key], kind):
        raise InputError(f"{where}: '{key}' is not a {KINDS[kind]}")
    return record[key]


def instances(units, where):
    if not units:
        raise InputError(f"{where} names no instance")
    return [field(unit, "instance", str, f"{where}[{index}]") for index, unit in enumerate(units)]


def read_side(path):
    path = Path(path)
    try:
        side = json.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"cannot read side file {path}: no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"cannot read side file {path}: {error}") from None
    if not isinstance(side, dict):
        raise InputError(f"cannot read side file {path}: not a JSON object")
    where = f"side file {path}"

    groups = []
    for index, group in enumerate(field(side, "groups", list, where)):
        label = f"{where}, groups[{index}]"
        name = field(group, "name", str, label)
        members = field(group, "members", dict, label)
        if len(members) < 2:
            raise InputError(f"{label} ({name}) has fewer than two members")
        groups.append((name, {member: instances(field(members, member, list, label), f"{label}.{member}")
                              for member in members}))

    rows = []
    for index, row in enumerate(field(side, "rows", list, where)):
        label = f"{where}, rows[{index}]"
        rows.append((field(row, "name", str, label),
                     instances(field(row, "units", list, label), f"{label}.units"),
                     instances(field(row, "dummies", list, label), f"{label}.dummies")))

    guarded = []
    for index, node in enumerate(field(side, "guarded", list, where)):
        label = f"{where}, guarded[{index}]"
        net = field(node, "net", str, label)
        layer = field(node, "layer", str, label)
        if layer not in SEED_LAYERS:
            raise InputError(f"{label}: layer '{layer}' is not one of {', '.join(SEED_LAYERS)}")
        point = field(node, "point", list, label)
        if len(point) != 2 or not all(isinstance(value, (int, float)) for value in point):
            raise InputError(f"{label}: point is not [x, y] in um")
        guarded.append((net, layer, db.DPoint(*point)))

    # an empty list would pass its rule with nothing judged; an empty guarded list is judged against the GDS
    for key, found in (("groups", groups), ("rows", rows)):
        if not found:
            raise InputError(f"{where}: '{key}' is empty, so nothing can be checked")
    return field(side, "cell", str, where), groups, rows, guarded


# layout

def read_layout(path):
    path = Path(path)
    try:
        with open(path, "rb") as file:
            header = file.read(4)
    except FileNotFoundError:
        raise InputError(f"cannot read GDS {path}: no such file") from None
    except OSError as error:
        raise InputError(f"cannot read GDS {path}: {error.strerror}") from None
    if header != GDS_HEADER:
        raise InputError(f"cannot read GDS {path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read GDS {path}: {error}") from None
    return layout


def centroid(region):
    # hulls and holes run in opposite senses, so the signed sums already take the holes out
    area = moment_x = moment_y = 0.0
    for polygon in region.each_merged():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for points in contours:
            for first, second in zip(points, points[1:] + points[:1]):
                cross = first.x * second.y - second.x * first.y
                area += cross / 2
                moment_x += (first.x + second.x) * cross / 6
                moment_y += (first.y + second.y) * cross / 6
    return db.DPoint(moment_x / area, moment_y / area)


class Device:
    def __init__(self, name, gate, dbu):
        self.name = name
        self.centre = centroid(gate) * dbu
        box = gate.bbox()
        self.bottom, self.top = box.bottom * dbu, box.top * dbu
        self.left, self.right = box.left * dbu, box.right * dbu


class Placement:
    """The transistors placed in the top cell, each at the centre of its gate."""

    def __init__(self, layout, top, path):
        self.path = path
        self.devices, self.names = [], set()
        gates = {}
        for instance in top.each_inst():
            cell = instance.cell
            if cell.cell_index() not in gates:
                poly = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
                diff = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
                gates[cell.cell_index()] = poly & diff
            name = instance.property(NAME_PROPERTY)
            name = None if name is None else str(name)
            self.names.add(name)
            if not gates[cell.cell_index()].is_empty():
                for trans in instance.cell_inst.each_cplx_trans():
                    self.devices.append(Device(name, gates[cell.cell_index()].transformed(trans), layout.dbu))

    def __getitem__(self, name):
        copies = [device for device in self.devices if device.name == name]
        if name not in self.names:
            raise InputError(f"cannot check: instance {name} named in the side file is not in {self.path}")
        if not copies:
            raise InputError(f"cannot check: instance {name} in {self.path} holds no gate (poly over diff)")
        if len(copies) > 1:
            raise InputError(f"cannot check: instance {name} is placed {len(copies)} times in {self.path}")
        return copies[0]


# centroids

def check_groups(groups, placement):
    failures, worst = [], (0.0, None)
    for name, members in groups:
        centres = {}
        for member, units in members.items():
            points = [placement[unit].centre for unit in units]
            centres[member] = db.DPoint(sum(point.x for point in points) / len(points),
                                        sum(point.y for point in points) / len(points))
        order = list(centres)
        pairs = [(centres[first].distance(centres[second]), first, second)
                 for index, first in enumerate(order) for second in order[index + 1:]]
        distance, first, second = max(pairs, key=lambda pair: pair[0])
        # an offset of exactly the limit passes, so the rounding of the means must not fail it
        if distance > CENTROID_LIMIT + 1e-9:
            failures.append(f"group {name}: centroids of {first} and {second} are {distance:.3f} um apart, limit {CENTROID_LIMIT} um")
        if worst[1] is None or distance > worst[0]:
            worst = (distance, name)
    summary = f"centroid: {len(groups)} groups share their centroids within {CENTROID_LIMIT} um"
    if worst[1]:
        summary += f" (largest offset {worst[0]:.3f} um, {worst[1]})"
    return failures, summary


# end dummies

def check_rows(rows, placement):
    failures = []
    for name, units, dummies in rows:
        gates = sorted((placement[unit] for unit in units), key=lambda gate: gate.centre.x)
        bottom, top = min(gate.bottom for gate in gates), max(gate.top for gate in gates)
        left, right = gates[0].centre.x, gates[-1].centre.x
        # a one-unit row has no gap of its own, so its own gate width stands in
        widest = max([after.left - before.right for before, after in zip(gates, gates[1:])]
                     or [gates[0].right - gates[0].left])
        beside = [device for device in placement.devices
                  if device.name not in units and device.bottom < top and device.top > bottom]
        ends = (("left", [device for device in beside if device.centre.x < left], -1),
                ("right", [device for device in beside if device.centre.x > right], 1))
        for side, outside, direction in ends:
            if not outside:
                failures.append(f"row {name}: no dummy at its {side} end")
                continue
            nearest = min(outside, key=lambda device: direction * device.centre.x)
            if nearest.name not in dummies:
                failures.append(f"row {name}: {nearest.name or 'an unnamed device'} at its {side} end is not a named dummy")
                continue
            gap = nearest.left - gates[-1].right if direction > 0 else gates[0].left - nearest.right
            if gap > widest + END_GAP_SLACK + 1e-9:
                failures.append(f"row {name}: dummy {nearest.name} at its {side} end is {gap:.3f} um from the row, "
                                f"more than the row's widest gap of {widest:.3f} um and {END_GAP_SLACK} um")
        for dummy in dummies:
            if dummy not in placement.names:
                failures.append(f"row {name}: dummy {dummy} is not in the GDS")
    return failures, f"dummy: {len(rows)} rows end in a named dummy at both sides, each within the row's widest gap"


# guard rings

def connectivity(layout, top):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name) for name in LAYERS if name != "label"}
    derived = {
        "sd": layers["diff"] - layers["poly"],
        "ptap": layers["tap"] & layers["psdm"],
        "ntap": layers["tap"] & layers["nsdm"],
        "platevia": layers["via3"] & layers["capm"],
        "metalvia": layers["via3"] - layers["capm"],
    }
    for name, region in derived.items():
        extractor.register(region, name)
        layers[name] = region

    # capm lies on its met3 bottom plate, so it is joined only upwards through the via3 over it
    joins = [("ntap", "nwell"), ("licon", "sd"), ("licon", "ptap"), ("licon", "ntap"), ("licon", "poly"),
             ("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
             ("met2", "via2"), ("via2", "met3"), ("met3", "metalvia"), ("metalvia", "met4"),
             ("capm", "platevia"), ("platevia", "met4")]
    for name in dict.fromkeys(name for pair in joins for name in pair):
        extractor.connect(layers[name])
    for first, second in joins:
        extractor.connect(layers[first], layers[second])
    extractor.extract_netlist()
    return extractor, layers


def where(polygon, dbu):
    point = polygon.bbox().center()
    if not polygon.inside(point):
        point = next(polygon.each_point_hull())
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def holes(rings):
    inner = db.Region()
    for ring in rings.each():
        for hole in range(ring.holes()):
            inner.insert(db.Polygon(list(ring.each_point_hole(hole))))
    # nested holes must stay apart to tell the ring of a well from the ring of the cell
    inner.merged_semantics = False
    return inner


def inside(polygon, region):
    return not db.Region(polygon).inside(region).is_empty()


def gap_around(polygon, taps, dbu):
    """The gap of the innermost open ring around a polygon, found by bridging each tap shape on its own."""
    box = polygon.bbox()
    around = [tap for tap in taps.each() if tap.bbox().contains(box.p1) and tap.bbox().contains(box.p2)]
    for tap in sorted(around, key=lambda tap: tap.bbox().area()):
        shape = db.Region(tap)
        if inside(polygon, holes(shape)):
            continue
        for reach in GAP_REACH:
            size = round(reach / dbu)
            bridged = shape.sized(size).sized(-size)
            if inside(polygon, holes(bridged)):
                return max((bridged - shape).merged().each(), key=lambda piece: piece.area())
    return None


def supply_taps(extractor, layers, layout, top, path):
    tied = db.Region()
    found = False
    iterator = top.begin_shapes_rec(layout.layer(*LAYERS["label"]))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text() and shape.text_string == "VSS":
            point = (iterator.trans() * shape.text.trans.disp.to_p()).to_dtype(layout.dbu)
            net = extractor.probe_net(layers["met3"], point)
            if net is None:
                raise InputError(f"cannot check: the VSS label at ({point.x:.3f}, {point.y:.3f}) is on no met3 shape in {path}")
            tied += extractor.shapes_of_net(net, layers["ptap"], True)
            found = True
        iterator.next()
    if not found:
        raise InputError(f"cannot check: {path} has no VSS label on met3 ({LAYERS['label'][0]}/{LAYERS['label'][1]})")
    return tied


def check_rings(guarded, layout, top, path):
    top.flatten(True)
    extractor, layers = connectivity(layout, top)
    dbu = layout.dbu
    tied = supply_taps(extractor, layers, layout, top, path)

    taps = layers["ptap"].merged()
    rings = taps.with_holes(1, None)
    closed = holes(rings.interacting(tied))
    untied = holes(rings.not_interacting(tied))
    wells = layers["nwell"].merged()

    failures, count = [], 0
    for net_name, layer, point in guarded:
        net = extractor.probe_net(layers[layer], point)
        if net is None:
            raise InputError(f"cannot check: the seed point ({point.x:.3f}, {point.y:.3f}) of net {net_name} hits no {layer} shape in {path}")
        for name in GUARDED_LAYERS:
            shapes = extractor.shapes_of_net(net, layers[name], True).merged()
            count += shapes.count()
            foreign = wells.not_interacting(shapes)
            limit = closed.not_interacting(foreign) if name == "nwell" else closed
            for polygon in shapes.not_inside(limit).each():
                message = f"net {net_name}: {name} at {where(polygon, dbu)} is not inside a closed guard ring"
                if inside(polygon, untied):
                    failures.append(f"{message}, the ring around it is not tied to VSS")
                    continue
                gap = gap_around(polygon, taps, dbu)
                shared = foreign.interacting(closed.interacting(db.Region(polygon)))
                if gap:
                    failures.append(f"{message}, the ring around it is open at {where(gap, dbu)}")
                elif inside(polygon, closed) and not shared.is_empty():
                    failures.append(f"{message} of its own, the ring around it also holds the nwell at {where(next(shared.each()), dbu)}")
                else:
                    failures.append(message)
    nets = ", ".join(dict.fromkeys(node[0] for node in guarded))
    return failures, f"guard ring: {count} wells and wires of {nets} lie inside closed guard rings on VSS, each well in a ring of its own"


def check_capacitor(layout, top, path):
    """A cell without guarded nodes passes only when it holds no MIM capacitor."""
    capacitor = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["capm"])))
    if not capacitor.is_empty():
        raise InputError(f"cannot check: {path} holds a MIM capacitor (capm {LAYERS['capm'][0]}/{LAYERS['capm'][1]}) "
                         f"at {where(next(capacitor.each()), layout.dbu)}, but the side file guards no node")
    return [], "guard ring: the cell has no capacitor, so no node needs a ring"


def check(gds, groups=None):
    """The failures and the summary of each rule; raises InputError when the check cannot run."""
    layout = read_layout(gds)
    cell, matched, rows, guarded = read_side(groups or default_groups(gds))
    top = layout.cell(cell)
    if top is None:
        raise InputError(f"cannot check: {gds} holds no cell {cell}")
    placement = Placement(layout, top, gds)
    failures, summaries = [], []
    for found, summary in (check_groups(matched, placement), check_rows(rows, placement),
                           check_rings(guarded, layout, top, gds) if guarded else check_capacitor(layout, top, gds)):
        failures += found
        summaries.append(summary)
    return failures, summaries


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ophelin layout-check", description="check the matched groups, end dummies and guard rings of a built cell")
    parser.add_argument("gds")
    parser.add_argument("--groups", default=None, help="side file of the layout (default: layout/CELL.groups.json beside the GDS folder)")
    args = parser.parse_args(argv)
    try:
        failures, summaries = check(args.gds, args.groups)
    except InputError as error:
        print(f"ophelin layout-check: {error}", file=sys.stderr)
        return 2
    for line in failures or summaries:
        print(line)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
