"""Row plans of the drawn cells: devices, their nets, and their order in each row."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DESIGNS = Path(__file__).resolve().parent.parent / "designs"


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


def lossy_integrator(design=DESIGNS / "lossy_integrator.toml"):
    with open(design, "rb") as file:
        sizes = tomllib.load(file)
    size = lambda kind, key, units=1: Variant(kind, sizes[key]["w"] * units, sizes[key]["l"])
    nunit, ncas, nbias = size("nfet", "nmos_unit"), size("nfet", "nmos_cascode"), size("nfet", "nmos_cascode_bias")
    punit, pcas, pbias = size("pfet", "pmos_unit"), size("pfet", "pmos_cascode"), size("pfet", "pmos_cascode_bias")
    pwide = size("pfet", "pmos_unit", sizes["pmos_unit"]["units"])
    rail, loop, lcas, stack = size("pfet", "rail"), size("pfet", "loop"), size("pfet", "loop_cascode"), size("pfet", "cascode_bias")
    table = [
        # name, variant, drain, gate, source, bulk
        ("NREFA", nunit, "nr", "IREF", "VSS", "VSS"),
        ("NREFB", nunit, "nr", "IREF", "VSS", "VSS"),
        ("NEA", nunit, "ne", "IREF", "VSS", "VSS"),
        ("NEB", nunit, "ne", "IREF", "VSS", "VSS"),
        ("NPA", nunit, "np", "IREF", "VSS", "VSS"),
        ("NPB", nunit, "np", "IREF", "VSS", "VSS"),
        ("NVB1A", nunit, "vb", "IREF", "VSS", "VSS"),
        ("NVB1B", nunit, "vb", "IREF", "VSS", "VSS"),
        ("NVB2A", nunit, "vb", "IREF", "VSS", "VSS"),
        ("NVB2B", nunit, "vb", "IREF", "VSS", "VSS"),
        ("NBPA", nunit, "vcp", "IREF", "VSS", "VSS"),
        ("NBPB", nunit, "vcp", "IREF", "VSS", "VSS"),
        ("NINA", nunit, "ni", "IIN", "VSS", "VSS"),
        ("NINB", nunit, "ni", "IIN", "VSS", "VSS"),
        ("NOA", nunit, "no", "IIN", "VSS", "VSS"),
        ("NOB", nunit, "no", "IIN", "VSS", "VSS"),
        ("NREFC", ncas, "IREF", "vcn", "nr", "VSS"),
        ("NEC", ncas, "e", "vcn", "ne", "VSS"),
        ("NPC", ncas, "gp", "vcn", "np", "VSS"),
        ("NINC", ncas, "IIN", "vcn", "ni", "VSS"),
        ("NOC", ncas, "a", "vcn", "no", "VSS"),
        ("NBN", nbias, "vcn", "vcn", "VSS", "VSS"),
        ("PREFA", punit, "pr", "gp", "VDD", "VDD"),
        ("PREFB", punit, "pr", "gp", "VDD", "VDD"),
        ("PS1A", punit, "ps1", "gp", "VDD", "VDD"),
        ("PS1B", punit, "ps1", "gp", "VDD", "VDD"),
        ("PS2A", punit, "ps2", "gp", "VDD", "VDD"),
        ("PS2B", punit, "ps2", "gp", "VDD", "VDD"),
        ("PBN", pwide, "vcn", "gp", "VDD", "VDD"),
        ("PREFC", pcas, "gp", "vcp", "pr", "VDD"),
        ("PS1C", pcas, "c", "vcp", "ps1", "VDD"),
        ("PS2C", pcas, "c", "vcp", "ps2", "VDD"),
        ("PBP", pbias, "vcp", "vcp", "VDD", "VDD"),
        ("R1", rail, "vr", "vr", "VDD", "VDD"),
        ("R2", rail, "vr", "vr", "VDD", "VDD"),
        ("D1A", loop, "d1", "a", "vr", "vr"),
        ("D1B", loop, "d1", "a", "vr", "vr"),
        ("M4A", loop, "d4", "e", "vr", "vr"),
        ("M4B", loop, "d4", "e", "vr", "vr"),
        ("M3A", loop, "d3", "a", "c", "c"),
        ("M3B", loop, "d3", "a", "c", "c"),
        ("D2A", loop, "d2", "e", "c", "c"),
        ("D2B", loop, "d2", "e", "c", "c"),
        ("D1C", lcas, "a", "vb", "d1", "vr"),
        ("M3C", lcas, "VSS", "vb", "d3", "vr"),
        ("D2C", lcas, "e", "vb", "d2", "vr"),
        ("M4C", lcas, "IOUT", "vb", "d4", "vr"),
        ("VB1", stack, "vb1", "vb", "vr", "vr"),
        ("VB2", stack, "vb2", "vb", "vb1", "vr"),
        ("VB3", stack, "vb", "vb", "vb2", "vr"),
    ]
    devices = {row[0]: Device(*row) for row in table}

    def segment(name, well, units, left=None, right=None):
        return Segment(name, well, tuple(units), (left or devices[units[0]].variant, right or devices[units[-1]].variant))

    bands = [
        BandPlan((segment("iref_bank", "VSS", ["NREFA", "NEA", "NPA", "NPB", "NEB", "NREFB"]),
                  segment("iin_mirror", "VSS", ["NINA", "NOA", "NOB", "NINB"]))),
        BandPlan((segment("iref_single", "VSS", ["NVB1A", "NBPA", "NVB2A", "NVB2B", "NBPB", "NVB1B"]),
                  segment("n_cascode", "VSS", ["NREFC", "NEC", "NPC", "NINC", "NOC", "NBN"], ncas, ncas))),
        BandPlan((segment("vr_loop", "vr", ["D1A", "M4A", "M4B", "D1B"]),
                  segment("vr_cascode", "vr", ["D1C", "M3C", "D2C", "M4C", "VB1", "VB2", "VB3"], lcas, lcas))),
        BandPlan((segment("c_loop", "c", ["M3A", "D2A", "D2B", "M3B"]),), ring=True),
        BandPlan((segment("p_bank", "VDD", ["PS1A", "PREFA", "PS2A", "PS2B", "PREFB", "PS1B"]),
                  segment("p_rail", "VDD", ["R1", "PBN", "R2"], rail, rail),
                  segment("p_cascode", "VDD", ["PREFC", "PS1C", "PS2C", "PBP"], pcas, pcas))),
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
    capacitor, array = Capacitor(sizes["capacitor"]["w"], sizes["capacitor"]["l"], cover=12), (7, 4)
    if array[0] * array[1] != sizes["capacitor"]["units"]:
        raise ValueError(f"the {array[0]} x {array[1]} capacitor array does not hold {sizes['capacitor']['units']} units")
    return Plan("lossy_integrator", ("VDD", "VSS", "IREF", "IIN", "IOUT"), devices, bands, groups,
                capacitor, array, wells)


PLANS = {"lossy_integrator": lossy_integrator}
