"""Row plans of the drawn cells: devices, their nets, and their order in each row."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Variant:
    kind: str
    w: float
    l: float

    @property
    def generator(self):
        return f"sky130_fd_pr__{self.kind}_g5v0d10v5"

    @property
    def name(self):
        return f"{self.kind}_w{self.w:g}_l{self.l:g}".replace(".", "p")


@dataclass(frozen=True)
class Capacitor:
    w: float
    l: float
    cover: int = 100

    generator = "sky130_fd_pr__cap_mim_m3_1"

    @property
    def name(self):
        return f"mim_w{self.w:g}_l{self.l:g}_c{self.cover}".replace(".", "p")


@dataclass(frozen=True)
class Device:
    name: str
    variant: Variant
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Segment:
    name: str
    well: str
    units: tuple
    dummies: tuple


@dataclass(frozen=True)
class BandPlan:
    segments: tuple
    ring: bool = False


@dataclass
class Plan:
    cell: str
    ports: tuple
    devices: dict
    bands: list
    groups: dict
    capacitor: Capacitor
    capacitor_array: tuple
    wells: dict = field(default_factory=dict)

    @property
    def prefix(self):
        return self.cell

    def well_kind(self, net):
        return self.wells[net]


def lossy_integrator():
    n = lambda w, l: Variant("nfet", w, l)
    p = lambda w, l: Variant("pfet", w, l)
    table = [
        # name, variant, drain, gate, source, bulk
        ("NREFA", n(2.5, 10), "nr", "IREF", "VSS", "VSS"),
        ("NREFB", n(2.5, 10), "nr", "IREF", "VSS", "VSS"),
        ("NEA", n(2.5, 10), "ne", "IREF", "VSS", "VSS"),
        ("NEB", n(2.5, 10), "ne", "IREF", "VSS", "VSS"),
        ("NPA", n(2.5, 10), "np", "IREF", "VSS", "VSS"),
        ("NPB", n(2.5, 10), "np", "IREF", "VSS", "VSS"),
        ("NVB1A", n(2.5, 10), "vb", "IREF", "VSS", "VSS"),
        ("NVB1B", n(2.5, 10), "vb", "IREF", "VSS", "VSS"),
        ("NVB2A", n(2.5, 10), "vb", "IREF", "VSS", "VSS"),
        ("NVB2B", n(2.5, 10), "vb", "IREF", "VSS", "VSS"),
        ("NBPA", n(2.5, 10), "vcp", "IREF", "VSS", "VSS"),
        ("NBPB", n(2.5, 10), "vcp", "IREF", "VSS", "VSS"),
        ("NINA", n(2.5, 10), "ni", "IIN", "VSS", "VSS"),
        ("NINB", n(2.5, 10), "ni", "IIN", "VSS", "VSS"),
        ("NOA", n(2.5, 10), "no", "IIN", "VSS", "VSS"),
        ("NOB", n(2.5, 10), "no", "IIN", "VSS", "VSS"),
        ("NREFC", n(4, 2.5), "IREF", "vcn", "nr", "VSS"),
        ("NEC", n(4, 2.5), "e", "vcn", "ne", "VSS"),
        ("NPC", n(4, 2.5), "gp", "vcn", "np", "VSS"),
        ("NINC", n(4, 2.5), "IIN", "vcn", "ni", "VSS"),
        ("NOC", n(4, 2.5), "a", "vcn", "no", "VSS"),
        ("NBN", n(0.5, 20), "vcn", "vcn", "VSS", "VSS"),
        ("PREFA", p(2.5, 10), "pr", "gp", "VDD", "VDD"),
        ("PREFB", p(2.5, 10), "pr", "gp", "VDD", "VDD"),
        ("PS1A", p(2.5, 10), "ps1", "gp", "VDD", "VDD"),
        ("PS1B", p(2.5, 10), "ps1", "gp", "VDD", "VDD"),
        ("PS2A", p(2.5, 10), "ps2", "gp", "VDD", "VDD"),
        ("PS2B", p(2.5, 10), "ps2", "gp", "VDD", "VDD"),
        ("PBN", p(5, 10), "vcn", "gp", "VDD", "VDD"),
        ("PREFC", p(5, 2.5), "gp", "vcp", "pr", "VDD"),
        ("PS1C", p(5, 2.5), "c", "vcp", "ps1", "VDD"),
        ("PS2C", p(5, 2.5), "c", "vcp", "ps2", "VDD"),
        ("PBP", p(0.5, 20), "vcp", "vcp", "VDD", "VDD"),
        ("R1", p(10, 10), "vr", "vr", "VDD", "VDD"),
        ("R2", p(10, 10), "vr", "vr", "VDD", "VDD"),
        ("D1A", p(5, 10), "d1", "a", "vr", "vr"),
        ("D1B", p(5, 10), "d1", "a", "vr", "vr"),
        ("M4A", p(5, 10), "d4", "e", "vr", "vr"),
        ("M4B", p(5, 10), "d4", "e", "vr", "vr"),
        ("M3A", p(5, 10), "d3", "a", "c", "c"),
        ("M3B", p(5, 10), "d3", "a", "c", "c"),
        ("D2A", p(5, 10), "d2", "e", "c", "c"),
        ("D2B", p(5, 10), "d2", "e", "c", "c"),
        ("D1C", p(10, 5), "a", "vb", "d1", "vr"),
        ("M3C", p(10, 5), "VSS", "vb", "d3", "vr"),
        ("D2C", p(10, 5), "e", "vb", "d2", "vr"),
        ("M4C", p(10, 5), "IOUT", "vb", "d4", "vr"),
        ("VB1", p(0.5, 20), "vb1", "vb", "vr", "vr"),
        ("VB2", p(0.5, 20), "vb2", "vb", "vb1", "vr"),
        ("VB3", p(0.5, 20), "vb", "vb", "vb2", "vr"),
    ]
    devices = {row[0]: Device(*row) for row in table}

    def segment(name, well, units, left=None, right=None):
        return Segment(name, well, tuple(units), (left or devices[units[0]].variant, right or devices[units[-1]].variant))

    bands = [
        BandPlan((segment("iref_bank", "VSS", ["NREFA", "NEA", "NPA", "NPB", "NEB", "NREFB"]),
                  segment("iin_mirror", "VSS", ["NINA", "NOA", "NOB", "NINB"]))),
        BandPlan((segment("iref_single", "VSS", ["NVB1A", "NBPA", "NVB2A", "NVB2B", "NBPB", "NVB1B"]),
                  segment("n_cascode", "VSS", ["NREFC", "NEC", "NPC", "NINC", "NOC", "NBN"], n(4, 2.5), n(4, 2.5)))),
        BandPlan((segment("vr_loop", "vr", ["D1A", "M4A", "M4B", "D1B"]),
                  segment("vr_cascode", "vr", ["D1C", "M3C", "D2C", "M4C", "VB1", "VB2", "VB3"], p(10, 5), p(10, 5)))),
        BandPlan((segment("c_loop", "c", ["M3A", "D2A", "D2B", "M3B"]),), ring=True),
        BandPlan((segment("p_bank", "VDD", ["PS1A", "PREFA", "PS2A", "PS2B", "PREFB", "PS1B"]),
                  segment("p_rail", "VDD", ["R1", "PBN", "R2"], p(10, 10), p(10, 10)),
                  segment("p_cascode", "VDD", ["PREFC", "PS1C", "PS2C", "PBP"], p(5, 2.5), p(5, 2.5)))),
    ]
    groups = {
        "iref_bank": {"NREF": ["NREFA", "NREFB"], "NE": ["NEA", "NEB"], "NP": ["NPA", "NPB"]},
        "iref_single": {"NVB1": ["NVB1A", "NVB1B"], "NVB2": ["NVB2A", "NVB2B"], "NBP": ["NBPA", "NBPB"]},
        "iin_mirror": {"NIN": ["NINA", "NINB"], "NO": ["NOA", "NOB"]},
        "p_bank": {"PREF": ["PREFA", "PREFB"], "PS1": ["PS1A", "PS1B"], "PS2": ["PS2A", "PS2B"]},
        "p_rail": {"R": ["R1", "R2"], "PBN": ["PBN"]},
        "vr_loop": {"D1": ["D1A", "D1B"], "M4": ["M4A", "M4B"]},
        "c_loop": {"M3": ["M3A", "M3B"], "D2": ["D2A", "D2B"]},
    }
    wells = {"VSS": "nfet", "VDD": "pfet", "vr": "pfet", "c": "pfet"}
    for band in bands:
        for part in band.segments:
            for name in part.units:
                if devices[name].bulk != part.well:
                    raise ValueError(f"{name} has its bulk on {devices[name].bulk} but sits in the {part.well} row")
    return Plan("lossy_integrator", ("VDD", "VSS", "IREF", "IIN", "IOUT"), devices, bands, groups,
                Capacitor(30, 30, cover=12), (7, 4), wells)


PLANS = {"lossy_integrator": lossy_integrator}
