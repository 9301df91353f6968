"""Small synthetic cells for the layout check, written as GDS and side file by klayout.db."""

import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, LABEL, NSDM, PSDM = (69, 44), (70, 20), (70, 5), (93, 44), (94, 20)
CAPM = (89, 44)

# the gate of the unit sits off its origin, at (300, 100) nm
GATE = (300, 100)

# rows of (instance, gate x in nm, mirrored); the bank row has its gates at y = 0, the rail row at y = 4000
BANK = [("bank_dummy_left", -8750, False), ("A1", -6250, False), ("B1", -3750, False), ("C1", -1250, False),
        ("C2", 1250, True), ("B2", 3750, True), ("A2", 6250, True), ("bank_dummy_right", 8750, True)]
SPARES = [("spare_left", -14000, False), ("spare_right", 14000, True)]
RAIL = [("rail_dummy_left", -5000, False), ("R1", -2500, False), ("P1", 0, False), ("R2", 2500, True),
        ("rail_dummy_right", 5000, True)]

OUTER_RING = (-5000, 7000, 5000, 15000)
INNER_RING = (-3800, 8300, 3800, 12700)
RING_WIDTH = 600
WELL = (-3000, 9000, 3000, 12000)
FOREIGN_WELL = (3900, 13000, 4300, 14000)
SEED = (2.05, 12.5)
# a MIM of one grid step square, in a cell of its own as the kit's generator draws it
MIM = (-4000, 13500, -3995, 13505)


@dataclass
class Case:
    cell: str = "toy"
    shifts: dict = field(default_factory=dict)
    absent: set = field(default_factory=set)
    ring: str = "closed"
    inner: str = ""
    foreign_well: bool = False
    wire_out: bool = False
    label: bool = True
    mim: bool = False

    def write(self, folder):
        """Writes folder/gds/CELL.gds and folder/layout/CELL.groups.json; returns the GDS path."""
        gds = Path(folder) / "gds" / f"{self.cell}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        self.layout().write(str(gds))
        write_side(gds, side_file(self.cell))
        return gds

    def layout(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.cell)
        unit = layout.create_cell("unit")
        paint(layout, unit, DIFF, (-1000, -500, 1000, 700))
        paint(layout, unit, POLY, (100, -700, 500, 900))

        for row, y in ((BANK + SPARES, 0), (RAIL, 4000)):
            for name, x, mirrored in row:
                if name in self.absent:
                    continue
                dx, dy = (round(value * 1000) for value in self.shifts.get(name, (0, 0)))
                if mirrored:
                    trans = db.Trans(db.Trans.M90, x + dx + GATE[0], y + dy - GATE[1])
                else:
                    trans = db.Trans(0, False, x + dx - GATE[0], y + dy - GATE[1])
                instance = top.insert(db.CellInstArray(unit.cell_index(), trans))
                instance.set_property(61, name)

        self.capacitor_node(layout, top)
        if self.ring != "missing":
            gap = (4400, 10500, 5000, 11500) if self.ring == "gap" else None
            ring(layout, top, OUTER_RING, gap, tied=self.ring != "untied")
        if self.inner:
            gap = (3200, 10000, 3800, 11000) if self.inner == "gap" else None
            ring(layout, top, INNER_RING, gap, tied=True)
            paint(layout, top, MET1, (-300, OUTER_RING[1], 300, INNER_RING[1] + RING_WIDTH))
        if self.foreign_well:
            paint(layout, top, NWELL, FOREIGN_WELL)
        if self.mim:
            capacitor = layout.create_cell("mim")
            paint(layout, capacitor, CAPM, MIM)
            top.insert(db.CellInstArray(capacitor.cell_index(), db.Trans()))

        # VSS reaches the bottom side of the outer ring through via, met2 and via2
        x, y = 0, OUTER_RING[1] + RING_WIDTH // 2
        paint(layout, top, MET1, (x - 300, OUTER_RING[1], x + 300, OUTER_RING[1] + RING_WIDTH))
        paint(layout, top, VIA, (x - 75, y - 75, x + 75, y + 75))
        paint(layout, top, MET2, (x - 300, 5800, x + 300, OUTER_RING[1] + RING_WIDTH))
        paint(layout, top, VIA2, (x - 100, 6100, x + 100, 6300))
        paint(layout, top, MET3, (x - 300, 5800, x + 300, 6600))
        if self.label:
            top.shapes(layout.layer(*LABEL)).insert(db.Text("VSS", db.Trans(x, 6200)))
        return layout

    def capacitor_node(self, layout, top):
        paint(layout, top, NWELL, WELL)
        paint(layout, top, TAP, (-2500, 9500, -1500, 10000))
        paint(layout, top, NSDM, (-2625, 9375, -1375, 10125))
        paint(layout, top, LICON, (-2085, 9665, -1915, 9835))
        paint(layout, top, LI, (-2300, 9500, -1700, 10000))
        paint(layout, top, MCON, (-2085, 9665, -1915, 9835))
        paint(layout, top, MET1, (-2300, 9500, 2300, 10000))
        paint(layout, top, VIA, (1975, 9675, 2125, 9825))
        paint(layout, top, MET2, (1800, 9500, 2300, 10000))
        paint(layout, top, VIA2, (1950, 9650, 2150, 9850))
        paint(layout, top, MET3, (1800, 9500, 2300, 16000 if self.wire_out else 13000))


def paint(layout, cell, layer, box):
    cell.shapes(layout.layer(*layer)).insert(db.Box(*box))


def ring(layout, top, outer, gap, tied):
    frame = db.Region(db.Box(*outer)) - db.Region(db.Box(*outer).enlarged(-RING_WIDTH, -RING_WIDTH))
    top.shapes(layout.layer(*PSDM)).insert(frame.sized(125))
    top.shapes(layout.layer(*TAP)).insert(frame - db.Region(db.Box(*gap)) if gap else frame)
    x, y = 0, outer[1] + RING_WIDTH // 2
    if tied:
        paint(layout, top, LICON, (x - 85, y - 85, x + 85, y + 85))
    paint(layout, top, LI, (x - 300, outer[1], x + 300, outer[1] + RING_WIDTH))
    paint(layout, top, MCON, (x - 85, y - 85, x + 85, y + 85))


def side_file(cell):
    """The side file of the synthetic cell, with boxes that are deliberately wrong to show they are not read."""
    def units(*names):
        return [{"instance": name, "box": [0, 0, 0, 0]} for name in names]

    return {
        "cell": cell,
        "units": "um",
        "groups": [
            {"name": "bank", "members": {"A": units("A1", "A2"), "B": units("B1", "B2"), "C": units("C1", "C2")}},
            {"name": "rail", "members": {"R": units("R1", "R2"), "P": units("P1")}},
        ],
        "rows": [
            {"name": "bank", "well": "VSS", "dummies": units("bank_dummy_left", "bank_dummy_right"),
             "units": units("A1", "B1", "C1", "C2", "B2", "A2")},
            {"name": "rail", "well": "VSS", "dummies": units("rail_dummy_left", "rail_dummy_right"),
             "units": units("R1", "P1", "R2")},
        ],
        "guarded": [{"net": "c", "layer": "met3", "point": list(SEED)}],
    }


def side_path(gds):
    gds = Path(gds)
    return gds.parent.parent / "layout" / f"{gds.stem}.groups.json"


def write_side(gds, side):
    path = side_path(gds)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(side, indent=1) + "\n")
    return path
