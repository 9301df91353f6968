"""Layouts of the lognotch cells, written as Magic Tcl and built with the kit's device generators."""

import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ophelin import layout_plans
from ophelin.layout_plans import Capacitor

KIT = "sky130A"

# all lengths are integer nanometres on the 5 nm grid
MAG_UNIT = 5
DEVICE_GAP = 600
TAP_WIDTH = 410
TAP_CONTACT = 170
TAP_GAP = 600
SEGMENT_GAP = 1000
WELL_MARGIN = 500
TRACK_WIDTH = 300
TRACK_PITCH = 700
CHANNEL_CLEAR = 700
CHANNEL_EDGE = 500
TRUNK_WIDTH = 400
TRUNK_PITCH = 900
TRUNK_LENGTH = 1000
BAND_GAP = 2000
RING_WIDTH = 600
RING_CLEAR = 1200
CAP_CLEAR = 2000
CAP_GAP = 1200
CAP_BUS = 800
CAP_BRIDGE = 8000
GATE_STUB = 300

VIA_SIZE = {"via1": 260, "via2": 280, "via3": 320}


def um(value):
    return f"{value / 1000:.3f}um"


def snap(value):
    return int(round(value / MAG_UNIT)) * MAG_UNIT


def union(*boxes):
    boxes = [box for box in boxes if box]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def moved(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def centre(box):
    return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


def around(x, y, width, height):
    return (x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


def in_um(box):
    return [round(value / 1000, 3) for value in box]


@dataclass
class Shape:
    """A generated cell as the probe found it, in its own coordinates."""

    core: tuple
    gate: tuple = None
    diffusion: tuple = None
    nwell: tuple = None
    terminals: dict = field(default_factory=dict)
    plate: tuple = None
    bottom: tuple = None


@dataclass
class Placed:
    name: str
    variant: object
    x: int
    y: int
    nets: dict
    dummy: bool = False

    def box(self, shape):
        return moved(shape.core, self.x, self.y)


class Script:
    def __init__(self):
        self.lines = []

    def add(self, line):
        self.lines.append(line)

    def box(self, box):
        self.add("box values " + " ".join(um(value) for value in box))

    def paint(self, layer, box):
        self.box(box)
        self.add(f"paint {layer}")

    def via(self, kind, x, y):
        size = VIA_SIZE[kind]
        self.box(around(x, y, size, size))
        self.add(f"sky130::{kind}_draw")

    def label(self, text, layer, box):
        self.box(box)
        self.add(f"label {text} c {layer}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def generator_call(part):
    if isinstance(part, Capacitor):
        # a narrow top-plate strip keeps metal4 off the bottom plate; Magic counts metal4 over
        # metal3 inside a MIM as wiring capacitance on top of the device (79 fF a 30 x 30 unit)
        settings = f"w {part.w} l {part.l} ccov {part.cover}"
    else:
        # half-length poly contacts leave room for the drain wire to pass the gate contact
        settings = f"w {part.w} l {part.l} guard 0 botc 0 topc 1 polycov 50 viagate 50"
    return (f"sky130::{part.generator}_draw [dict merge [sky130::{part.generator}_defaults] {{{settings}}}]")


def draw_cells(script, parts, prefix):
    for part in parts:
        name = f"{prefix}_{part.name}"
        script.add(f"cellname create {name}")
        script.add(f"load {name}")
        script.add("box values 0 0 0 0")
        script.add(generator_call(part))


# probe

def read_mag(path):
    layers, current = {}, None
    for line in path.read_text().splitlines():
        if match := re.match(r"<< (\S+) >>", line):
            current = match[1]
        elif line.startswith("rect ") and current:
            layers.setdefault(current, []).append(tuple(int(value) * MAG_UNIT for value in line.split()[1:5]))
    return layers


def touching(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def pieces(rects):
    groups = []
    for rect in rects:
        joined = [group for group in groups if any(touching(rect, other) for other in group)]
        merged = [rect] + [other for group in joined for other in group]
        groups = [group for group in groups if group not in joined] + [merged]
    return [union(*group) for group in groups]


def shape_of(part, layers):
    drawn = [rect for name, rects in layers.items() if name not in ("checkpaint", "nwell") for rect in rects]
    core = union(*drawn)
    if isinstance(part, Capacitor):
        plates = sorted(pieces(layers["metal4"]), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        return Shape(core=core, plate=plates[-1], bottom=plates[0], gate=union(*layers["mimcap"]))
    gate = union(*layers["mvnmos" if part.kind == "nfet" else "mvpmos"])
    diffusion = union(*[rect for name in layers if re.match(r"mv[np]diff", name) for rect in layers[name]])
    metal = pieces(layers["metal1"])
    middle = (gate[0] + gate[2]) // 2
    top = next(box for box in metal if box[0] < middle < box[2])
    sides = sorted((box for box in metal if box is not top), key=lambda box: box[0])
    # the generator puts the drain on the left of a single finger
    terminals = {"d": sides[0], "g": top, "s": sides[-1]}
    nwell = union(*layers["nwell"]) if "nwell" in layers else None
    return Shape(core=core, gate=gate, diffusion=diffusion, nwell=nwell, terminals=terminals)


def run_magic(script_path, folder, log_path, rcfile):
    if not Path(rcfile).exists():
        raise SystemExit(f"layout: the kit's Magic startup file {rcfile} is missing")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script_path)], cwd=folder,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit("layout: magic is not installed or not on PATH")
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise SystemExit(f"layout: magic failed with status {result.returncode}; see {log_path}")
    return result.stdout


def probe(parts, folder, prefix, rcfile):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.mag"):
        old.unlink()
    script = Script()
    script.add("drc off")
    draw_cells(script, parts, prefix)
    for part in parts:
        script.add(f"load {prefix}_{part.name}")
        script.add(f"save {prefix}_{part.name}")
    script.add("quit -noprompt")
    path = folder / "probe.tcl"
    path.write_text(script.text())
    run_magic(path, folder, folder / "probe.log", rcfile)
    shapes = {}
    for part in parts:
        mag = folder / f"{prefix}_{part.name}.mag"
        if not mag.exists():
            raise SystemExit(f"layout: the probe did not draw {part.name}; see {folder / 'probe.log'}")
        shapes[part] = shape_of(part, read_mag(mag))
    return shapes


# placement and routing

@dataclass
class Terminal:
    net: str
    x0: int
    x1: int
    y: int
    up: bool
    wide: bool = False


@dataclass
class Band:
    segments: list
    ring: bool = False
    axis: int = 0
    placed: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    wells: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    footprint: tuple = None
    ring_box: tuple = None


class Builder:
    def __init__(self, plan, shapes, script):
        self.plan, self.shapes, self.script = plan, shapes, script
        self.trunks, self.attachments = {}, {}
        self.rows, self.rings = [], []

    def shape(self, variant):
        return self.shapes[variant]

    def place_band(self, band, x_start):
        """Place a band's segments along y = 0 and collect their terminals, taps and wells."""
        x = x_start
        for segment in band.segments:
            units = [self.plan.devices[name] for name in segment.units]
            slots = [("dummy", segment.dummies[0])] + [("unit", unit) for unit in units] + [("dummy", segment.dummies[1])]
            tap_left = x
            x += TAP_WIDTH + TAP_GAP
            placed = []
            for index, (role, item) in enumerate(slots):
                variant = item if role == "dummy" else item.variant
                shape = self.shape(variant)
                gate_y = (shape.gate[1] + shape.gate[3]) // 2
                origin_x = x - shape.diffusion[0]
                if role == "dummy":
                    name = f"{segment.name}_dummy_{'left' if index == 0 else 'right'}"
                    unit = Placed(name, variant, origin_x, -gate_y, {}, dummy=True)
                else:
                    unit = Placed(item.name, variant, origin_x, -gate_y, {"d": item.drain, "g": item.gate, "s": item.source})
                placed.append(unit)
                x += shape.diffusion[2] - shape.diffusion[0] + DEVICE_GAP
            x += TAP_GAP - DEVICE_GAP
            tap_right = x
            x += TAP_WIDTH + SEGMENT_GAP
            band.placed.append((segment, placed, tap_left, tap_right))

        bottom = min(moved(self.shape(unit.variant).diffusion, unit.x, unit.y)[1] for _, placed, *_ in band.placed for unit in placed)
        top = max(moved(self.shape(unit.variant).diffusion, unit.x, unit.y)[3] for _, placed, *_ in band.placed for unit in placed)
        strip = bottom - TAP_GAP
        for segment, placed, tap_left, tap_right in band.placed:
            well = segment.well
            kind = "n" if self.plan.well_kind(well) == "pfet" else "p"
            columns = [(tap_left, strip - TAP_WIDTH, tap_left + TAP_WIDTH, top),
                       (tap_right, strip - TAP_WIDTH, tap_right + TAP_WIDTH, top)]
            floor = (tap_left, strip - TAP_WIDTH, tap_right + TAP_WIDTH, strip)
            band.taps.append((kind, well, columns, floor))
            for column in columns:
                band.terminals.append(Terminal(well, column[0] + 90, column[2] - 90, column[1] + 100, False, wide=True))
            for unit in placed:
                shape = self.shape(unit.variant)
                if unit.dummy:
                    continue
                for role, net in unit.nets.items():
                    box = moved(shape.terminals[role], unit.x, unit.y)
                    up = net != well
                    if role == "g":
                        mid = (box[0] + box[2]) // 2
                        band.terminals.append(Terminal(net, mid - GATE_STUB // 2, mid + GATE_STUB // 2, box[3] - 100, True))
                    else:
                        band.terminals.append(Terminal(net, box[0], box[2], box[3] - 100 if up else box[1] + 100, up))
            if kind == "n":
                devices = [moved(self.shape(unit.variant).diffusion, unit.x, unit.y) for unit in placed]
                wells = [moved(self.shape(unit.variant).nwell, unit.x, unit.y) for unit in placed if self.shape(unit.variant).nwell]
                box = union(grown(union(*devices, *columns, floor), WELL_MARGIN), *wells)
                if band.wells and band.wells[-1][0] == well:
                    band.wells[-1] = (well, union(band.wells[-1][1], box))
                else:
                    band.wells.append((well, box))

        core_top = max(max(moved(self.shape(unit.variant).core, unit.x, unit.y)[3] for unit in placed) for _, placed, *_ in band.placed)
        core_bottom = strip - TAP_WIDTH
        for up, edge, sign in ((True, core_top, 1), (False, core_bottom, -1)):
            nets = list(dict.fromkeys(term.net for term in band.terminals if term.up == up))
            band.tracks[up] = {net: edge + sign * (CHANNEL_CLEAR + index * TRACK_PITCH) for index, net in enumerate(nets)}
        top_edge = max([core_top, *band.tracks[True].values()]) + CHANNEL_EDGE
        bottom_edge = min([core_bottom, *band.tracks[False].values()]) - CHANNEL_EDGE
        right = max(tap_right + TAP_WIDTH for *_, tap_right in band.placed)
        footprint = union((x_start, bottom_edge, right, top_edge), *(box for _, box in band.wells))
        if band.ring:
            band.ring_box = grown(footprint, RING_CLEAR + RING_WIDTH)
            footprint = band.ring_box
        band.footprint = footprint

    def shift_band(self, band, dy):
        band.axis += dy
        band.placed = [(segment, [Placed(u.name, u.variant, u.x, u.y + dy, u.nets, u.dummy) for u in placed], left, right)
                       for segment, placed, left, right in band.placed]
        band.taps = [(kind, well, [moved(c, 0, dy) for c in columns], moved(floor, 0, dy)) for kind, well, columns, floor in band.taps]
        band.wells = [(well, moved(box, 0, dy)) for well, box in band.wells]
        for term in band.terminals:
            term.y += dy
        band.tracks = {up: {net: y + dy for net, y in tracks.items()} for up, tracks in band.tracks.items()}
        band.footprint = moved(band.footprint, 0, dy)
        band.ring_box = band.ring_box and moved(band.ring_box, 0, dy)

    def draw_band(self, band):
        script = self.script
        for segment, placed, *_ in band.placed:
            row = {"name": segment.name, "well": segment.well, "dummies": [], "units": []}
            for unit in placed:
                shape = self.shape(unit.variant)
                script.add("box values 0 0 0 0")
                script.add(f"getcell {self.plan.prefix}_{unit.variant.name} child 0 0 parent {um(unit.x)} {um(unit.y)}")
                script.add(f"identify {unit.name}")
                entry = {"instance": unit.name, "box": in_um(unit.box(shape))}
                (row["dummies"] if unit.dummy else row["units"]).append(entry)
                if unit.dummy:
                    terms = [moved(box, unit.x, unit.y) for box in shape.terminals.values()]
                    script.paint("metal1", union(*terms))
            self.rows.append(row)

        for kind, well, columns, floor in band.taps:
            for column in columns:
                self.tap(kind, column, vertical=True)
            self.tap(kind, floor, vertical=False, metal=False)
        for segment, placed, left, right in band.placed:
            for unit, column in ((placed[0], left), (placed[-1], right)):
                plate = union(*[moved(box, unit.x, unit.y) for box in self.shape(unit.variant).terminals.values()])
                tap_x = column + TAP_WIDTH // 2
                script.paint("metal1", (min(tap_x, plate[0]), plate[1], max(tap_x, plate[2]), plate[1] + 400))
        for well, box in band.wells:
            script.paint("nwell", box)

        for term in band.terminals:
            y = band.tracks[term.up][term.net]
            mid = (term.x0 + term.x1) // 2
            low, high = sorted((term.y, y))
            script.paint("metal1", (term.x0, low, term.x1, high))
            script.via("via1", mid, y)
        for up, tracks in band.tracks.items():
            for net, y in tracks.items():
                xs = [(term.x0 + term.x1) // 2 for term in band.terminals if term.up == up and term.net == net]
                if net in self.trunks:
                    xs.append(self.trunks[net])
                    self.attach(net, y)
                    script.via("via2", self.trunks[net], y)
                if len(xs) < 2:
                    raise SystemExit(f"layout: net {net} reaches only one terminal in its channel and has no trunk")
                script.paint("metal2", (min(xs) - 200, y - TRACK_WIDTH // 2, max(xs) + 200, y + TRACK_WIDTH // 2))

        if band.ring_box:
            self.ring(band.ring_box)
            x = band.ring_box[0] + RING_WIDTH // 2
            self.script.via("via1", x, band.axis)
            self.script.via("via2", self.trunks["VSS"], band.axis)
            self.script.paint("metal2", (self.trunks["VSS"] - 200, band.axis - TRACK_WIDTH // 2, x + 200, band.axis + TRACK_WIDTH // 2))
            self.attach("VSS", band.axis)

    def attach(self, net, y):
        self.attachments.setdefault(net, []).append(y)

    def tap(self, kind, box, vertical, metal=True):
        script = self.script
        x, y = centre(box)
        inset = (TAP_WIDTH - TAP_CONTACT) // 2
        if vertical:
            contact = (x - TAP_CONTACT // 2, box[1] + inset, x - TAP_CONTACT // 2 + TAP_CONTACT, box[3] - inset)
        else:
            contact = (box[0] + inset, y - TAP_CONTACT // 2, box[2] - inset, y - TAP_CONTACT // 2 + TAP_CONTACT)
        script.paint(f"mv{kind}sc", contact)
        script.paint(f"mv{kind}sd", box)
        script.paint("li", (contact[0], contact[1] - 80, contact[2], contact[3] + 80) if vertical
                     else (contact[0] - 80, contact[1], contact[2] + 80, contact[3]))
        if metal:
            script.box(contact)
            script.add("sky130::mcon_draw vert" if vertical else "sky130::mcon_draw horz")

    def ring(self, outer):
        inner = grown(outer, -RING_WIDTH)
        sides = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
                 (outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3])]
        for index, side in enumerate(sides):
            self.tap("p", side, vertical=index >= 2)
        points = [(outer[0], outer[1]), (outer[2], outer[1]), (outer[2], outer[3]), (outer[0], outer[3])]
        self.rings.append({"net": "VSS", "outer": in_um(outer), "inner": in_um(inner),
                           "polygon": [[round(x / 1000, 3), round(y / 1000, 3)] for x, y in points]})

    def capacitors(self, origin, capacitor, columns, rows):
        """The MIM array: top plates joined on metal4 to a bus below it, bottom plates to a bus above it."""
        script, shape = self.script, self.shapes[capacitor]
        width, height = shape.core[2] - shape.core[0], shape.core[3] - shape.core[1]
        bridge = min(CAP_BRIDGE, shape.plate[2] - shape.plate[0]) // 10 * 10
        places = {}
        for column in range(columns):
            for row in range(rows):
                x = origin[0] + column * (width + CAP_GAP) - shape.core[0]
                y = origin[1] + row * (height + CAP_GAP) - shape.core[1]
                name = f"C{column * rows + row}"
                script.add("box values 0 0 0 0")
                script.add(f"getcell {self.plan.prefix}_{capacitor.name} child 0 0 parent {um(x)} {um(y)}")
                script.add(f"identify {name}")
                places[column, row] = (x, y)
        low = origin[1] - CAP_CLEAR // 2 - CAP_BUS
        high = origin[1] + rows * (height + CAP_GAP) - CAP_GAP + CAP_CLEAR // 2
        right = origin[0] + columns * (width + CAP_GAP)
        for column in range(columns):
            for row in range(rows):
                x, y = places[column, row]
                plate, bottom = moved(shape.plate, x, y), moved(shape.bottom, x, y)
                mid = (plate[0] + plate[2]) // 2
                above = places.get((column, row + 1))
                reach = moved(shape.plate, *above)[1] if above else None
                if row == 0:
                    script.paint("metal4", (mid - bridge // 2, low + CAP_BUS - 10, mid + bridge // 2, plate[1] + 10))
                if above:
                    script.paint("metal4", (mid - bridge // 2, plate[3] - 10, mid + bridge // 2, reach + 10))
                    script.paint("metal4", (bottom[0], bottom[3] - 10, bottom[2], moved(shape.bottom, *above)[1] + 10))
                else:
                    script.paint("metal4", (bottom[0], bottom[3] - 10, bottom[2], high + 10))
        for net, y in (("c", low + CAP_BUS // 2), ("vr", high + CAP_BUS // 2)):
            x = self.trunks[net]
            script.paint("metal4", (x - 300, y - CAP_BUS // 2, right, y + CAP_BUS // 2))
            script.via("via3", x, y)
            self.attach(net, y)
        return (origin[0], low, right, high + CAP_BUS)

    def draw_trunks(self):
        for net, x in self.trunks.items():
            ys = self.attachments.get(net, [])
            if not ys:
                raise SystemExit(f"layout: the trunk of {net} reaches nothing")
            low, high = min(ys), max(ys)
            if high - low < TRUNK_LENGTH:
                high = low + TRUNK_LENGTH
            self.script.paint("metal3", (x - TRUNK_WIDTH // 2, low - 250, x + TRUNK_WIDTH // 2, high + 250))


def build_cell(plan, root, rcfile):
    matrices = {}
    for index, band in enumerate(plan.bands):
        if band.matrix:
            matrices.setdefault(band.matrix, []).append(index)
    for name, indices in matrices.items():
        if indices != list(range(indices[0], indices[-1] + 1)):
            raise SystemExit(f"layout: the rows of matrix {name} are not in consecutive bands")

    folder = root / "build" / "layout"
    # every cell has its own Magic folder (script, log and probe), so that make -j builds cells side by side
    work = folder / plan.cell
    gds = root / "build" / "gds" / f"{plan.cell}.gds"
    work.mkdir(parents=True, exist_ok=True)
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)

    parts = list(dict.fromkeys([device.variant for device in plan.devices.values()]
                               + [variant for band in plan.bands for segment in band.segments for variant in segment.dummies]))
    if plan.capacitor:
        parts.append(plan.capacitor)
    shapes = probe(parts, work / "probe", plan.prefix, rcfile)

    script = Script()
    script.add("drc off")
    script.add("snap internal")
    draw_cells(script, parts, plan.prefix)
    script.add(f"cellname create {plan.cell}")
    script.add(f"load {plan.cell}")

    builder = Builder(plan, shapes, script)
    bands = [Band(band.segments, ring=band.ring) for band in plan.bands]
    channels = {}
    for index, band in enumerate(bands):
        for segment in band.segments:
            channels.setdefault(segment.well, set()).add((index, False))
        for name in (name for segment in band.segments for name in segment.units):
            device = plan.devices[name]
            for net in (device.drain, device.gate, device.source):
                well = next(segment.well for segment in band.segments if name in segment.units)
                channels.setdefault(net, set()).add((index, net != well))
    # vr and c also meet the capacitor buses; VSS also meets the rings
    trunk_nets = [net for net in dict.fromkeys([*plan.ports, "c", "vr", *channels])
                  if net in plan.ports or (net in channels and (len(channels[net]) > 1 or net in ("c", "vr")))]
    bus_left = RING_WIDTH + RING_CLEAR
    for index, net in enumerate(trunk_nets):
        builder.trunks[net] = bus_left + TRUNK_WIDTH // 2 + index * TRUNK_PITCH
    bus_right = bus_left + len(trunk_nets) * TRUNK_PITCH
    rows_left = bus_right + 2 * RING_WIDTH + 2 * RING_CLEAR

    for band in bands:
        builder.place_band(band, rows_left)

    # the rows of a matrix take the height of its tallest row, so they stack at one pitch with their devices at one
    # height in each band, and a point-symmetric fill keeps every member's centroid at the centre
    for indices in matrices.values():
        low = min(bands[index].footprint[1] for index in indices)
        high = max(bands[index].footprint[3] for index in indices)
        for index in indices:
            footprint = bands[index].footprint
            bands[index].footprint = (footprint[0], low, footprint[2], high)

    top = 0
    for band in bands:
        builder.shift_band(band, snap(top - band.footprint[1]))
        top = band.footprint[3] + BAND_GAP
    for band in bands:
        builder.draw_band(band)

    array = plan.capacitor and builder.capacitors((bus_right + CAP_CLEAR, bands[0].footprint[1] + CAP_CLEAR),
                                                  plan.capacitor, *plan.capacitor_array)
    extent = union(array, *(band.footprint for band in bands), (bus_left, 0, bus_right, 0))
    outer = (0, extent[1] - RING_CLEAR - RING_WIDTH, extent[2] + RING_CLEAR + RING_WIDTH, extent[3] + RING_CLEAR + RING_WIDTH)
    builder.ring(outer)
    vss = builder.trunks["VSS"]
    y = outer[1] + RING_WIDTH // 2
    script.paint("metal1", (vss - 300, outer[1], vss + 300, outer[1] + RING_WIDTH))
    script.via("via1", vss, y)
    script.via("via2", vss, y)
    builder.attach("VSS", y)
    builder.draw_trunks()

    for port in plan.ports:
        x, ys = builder.trunks[port], builder.attachments[port]
        y = (min(ys) + max(ys)) // 2
        script.label(port, "metal3", (x - 150, y - 150, x + 150, y + 150))

    script.add("select top cell")
    script.add("units microns")
    script.add('puts "CELL [box values]"')
    script.add(f"gds write {gds}")
    script.add("quit -noprompt")
    tcl = work / f"{plan.cell}.tcl"
    tcl.write_text(script.text())
    output = run_magic(tcl, work, work / f"{plan.cell}.log", rcfile)
    if not gds.exists():
        raise SystemExit(f"layout: magic wrote no {gds}; see {work / (plan.cell + '.log')}")

    groups = {
        "cell": plan.cell,
        "units": "um",
        "groups": [{"name": name, "members": {member: [next(unit for row in builder.rows for unit in row["units"] if unit["instance"] == instance)
                                                       for instance in instances] for member, instances in members.items()}}
                   for name, members in plan.groups.items()],
        "rows": builder.rows,
        "guard_ring": builder.rings[-1]["polygon"],
        "rings": [{"encloses": f"the whole cell: wells, capacitor array if any, and every wire of {', '.join(plan.guarded)}"
                   if plan.guarded else "the whole cell"} | builder.rings[-1]]
                 + [{"encloses": "the well of c"} | ring for ring in builder.rings[:-1]],
        "outline": in_um(outer),
        "guarded": [{"net": net, "layer": "met3", "point": [round(builder.trunks[net] / 1000, 3), round(min(builder.attachments[net]) / 1000, 3)]}
                    for net in plan.guarded],
    }
    (folder / f"{plan.cell}.groups.json").write_text(json.dumps(groups, indent=1) + "\n")
    size = re.search(r"^CELL (\S+) (\S+) (\S+) (\S+)", output, re.M)
    return gds, size and [float(value.rstrip("um")) for value in size.groups()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ophelin.layout", description="write and run the Magic layout script of a cell")
    parser.add_argument("cells", nargs="+", choices=sorted(layout_plans.PLANS))
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="project folder (default: the current one)")
    args = parser.parse_args(argv)
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("layout: PDK_ROOT is not set, so the kit's Magic startup file cannot be found")
    rcfile = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    for cell in args.cells:
        gds, size = build_cell(layout_plans.PLANS[cell](), args.root.resolve(), rcfile)
        extent = f"{size[2] - size[0]:.2f} um by {size[3] - size[1]:.2f} um" if size else "size unknown"
        print(f"wrote {gds.relative_to(args.root.resolve()) if gds.is_relative_to(args.root.resolve()) else gds} ({extent})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
