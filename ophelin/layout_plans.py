"""Row plans of the drawn cells: devices, their nets, and their order in each row."""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "designs"
NETLISTS = ROOT / "build" / "netlist"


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
    capacitor: Capacitor = None
    capacitor_array: tuple = None
    wells: dict = field(default_factory=dict)
    guarded: tuple = ("c",)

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


def read_devices(path):
    """The MOS devices of a generated schematic, by instance name."""
    text = Path(path).read_text()
    devices = {}
    for block in re.split(r"\n(?=x)", re.sub(r"\n\+", " ", text)):
        match = re.match(r"x(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet)_g5v0d10v5\s+w='?([\d.]+)'?\s+l='?([\d.]+)'?", block)
        if match:
            name, drain, gate, source, bulk, kind, w, l = match.groups()
            devices[name] = Device(name, Variant(kind, float(w), float(l)), drain, gate, source, bulk)
        elif block.startswith("x"):
            raise ValueError(f"{path}: cannot read the device {block.split()[0]}")
    if not devices:
        raise ValueError(f"{path} holds no device")
    return devices


def centred(counts):
    """Unit order of a row whose members share one centroid; at most one member may have an odd count."""
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"members {', '.join(odd)} each have an odd number of units, so no common centroid exists")
    side = [name for name, count in counts.items() for _ in range(count // 2)]
    middle = odd * (counts[odd[0]] % 2) if odd else []
    order = side + middle + side[::-1]
    seen = {}
    names = []
    for name in order:
        seen[name] = seen.get(name, 0) + 1
        names.append(f"{name}{chr(ord('A') + seen[name] - 1)}")
    return names


def units_of(devices, prefix):
    return [name for name in devices if re.fullmatch(rf"{prefix}[A-Z]", name)]


def tl_scaler(cell, netlist=None):
    devices = read_devices(netlist or NETLISTS / f"{cell}.spice")
    count = {prefix: len(units_of(devices, prefix)) for prefix in
             ("NREF", "NE", "NS", "NP", "NVB1", "NVB2", "NBP", "NIN", "NO", "PREF", "PS", "D1", "M3", "D2", "M4")}

    def segment(name, well, units, ends=None):
        ends = ends or (devices[units[0]].variant, devices[units[-1]].variant)
        return Segment(name, well, tuple(units), ends)

    def grouped(counts, order=None):
        names = centred({prefix: counts[prefix] for prefix in (order or counts)})
        return names, {prefix: [name for name in names if re.fullmatch(rf"{prefix}[A-Z]", name)] for prefix in (order or counts)}

    bank, bank_groups = grouped(count, ["NREF", "NS", "NE", "NP"])
    single, single_groups = grouped(count, ["NVB1", "NBP", "NVB2"])
    mirror, mirror_groups = grouped(count, ["NIN", "NO"])
    vr_loop, vr_groups = grouped(count, ["M4", "D1"])
    c_loop, c_groups = grouped(count, ["D2", "M3"])
    p_bank, p_groups = grouped(count, ["PS", "PREF"])
    ncas = [name for name in devices if re.fullmatch(r"N\w+CAS[A-Z]", name)]
    lcas = [name for name in devices if re.fullmatch(r"(D1|M3|D2|M4)CAS[A-Z]", name)]
    ncas_variant, lcas_variant = devices[ncas[0]].variant, devices[lcas[0]].variant
    rail = sorted(name for name in devices if re.fullmatch(r"R\d+", name))
    pcas = [name for name in devices if re.fullmatch(r"P\w+CAS", name)]
    stack = sorted(name for name in devices if re.fullmatch(r"VB\d+", name))

    bands = [
        BandPlan((segment("iref_bank", "VSS", bank), segment("iin_mirror", "VSS", mirror))),
        BandPlan((segment("iref_single", "VSS", single), segment("n_cascode", "VSS", ncas, (ncas_variant, ncas_variant)),
                  segment("n_bias", "VSS", ["NBN", "MF", "MFD", *units_of(devices, "CF")]))),
        BandPlan((segment("vr_loop", "vr", vr_loop),
                  segment("vr_cascode", "vr", lcas + stack, (lcas_variant, lcas_variant)))),
        BandPlan((segment("c_loop", "c", c_loop),), ring=True),
        BandPlan((segment("p_bank", "VDD", p_bank),
                  segment("p_rail", "VDD", [rail[0], "PBN", *rail[1:]], (devices[rail[0]].variant,) * 2),
                  segment("p_cascode", "VDD", pcas + ["PBP"], (devices[pcas[0]].variant,) * 2))),
    ]
    groups = {
        "iref_bank": bank_groups, "iref_single": single_groups, "iin_mirror": mirror_groups,
        "p_bank": p_groups, "p_rail": {"R": [rail[0], *rail[1:]], "PBN": ["PBN"]},
        "vr_loop": vr_groups, "c_loop": c_groups,
    }
    placed = [name for band in bands for part in band.segments for name in part.units]
    missing = sorted(set(devices) - set(placed))
    if missing or len(placed) != len(set(placed)):
        raise ValueError(f"{cell}: the row plan leaves out {', '.join(missing) or 'nothing'} or places a device twice")
    for band in bands:
        for part in band.segments:
            for name in part.units:
                if devices[name].bulk != part.well:
                    raise ValueError(f"{name} has its bulk on {devices[name].bulk} but sits in the {part.well} row")
    return Plan(cell, ("VDD", "VSS", "IREF", "IIN", "IOUT"), devices, bands, groups,
                wells={"VSS": "nfet", "VDD": "pfet", "vr": "pfet", "c": "pfet"})


PLANS = {
    "lossy_integrator": lossy_integrator,
    "tl_scaler_k": lambda: tl_scaler("tl_scaler_k"),
    "tl_scaler_a": lambda: tl_scaler("tl_scaler_a"),
}
