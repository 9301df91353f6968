"""Row plans of the drawn cells: devices, their nets, and their order in each row."""

import importlib.util
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ophelin.netlist import CELLS, check

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "designs"
NETLISTS = ROOT / "build" / "netlist"

# most units in a matched row. Units of 20 um length sit at a 21 um pitch, so the integrator's banks of 12 and
# 16 units a member come out in rows of 12, about 300 um, where its capacitor array is about 230 um wide.
ROW_UNITS = 16

# most units in a row of a trim cell's matrix. A bank of 17 units, a prime, can then still take a single row.
TRIM_ROW_UNITS = 17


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
    matrix: str = None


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
    size = lambda kind, key: Variant(kind, sizes[key]["w"], sizes[key]["l"])
    nunit, ncas, nbias = size("nfet", "nmos_unit"), size("nfet", "nmos_cascode"), size("nfet", "nmos_cascode_bias")
    iunit = size("nfet", "input_unit")
    punit, pcas, pbias = size("pfet", "pmos_unit"), size("pfet", "pmos_cascode"), size("pfet", "pmos_cascode_bias")
    rail, loop, lcas, stack = size("pfet", "rail"), size("pfet", "loop"), size("pfet", "loop_cascode"), size("pfet", "cascode_bias")
    sinks = [f"NVB{index + 1}" for index in range(sizes["cascode_bias"]["sinks"])]
    rails = [f"R{index + 1}" for index in range(sizes["rail"]["units"])]
    stack_names = [f"VB{index + 1}" for index in range(sizes["cascode_bias"]["stack"])]
    nodes = ["vr"] + [f"vb{index + 1}" for index in range(len(stack_names) - 1)] + ["vb"]

    # unit banks: prefix, unit, drain, gate, source, bulk, units
    banks = [(prefix, nunit, drain, "IREF", "VSS", "VSS", sizes["nmos_unit"]["units"])
             for prefix, drain in [("NREF", "nr"), ("NE", "ne"), ("NP", "np"), *((sink, "vb") for sink in sinks), ("NBP", "vcp")]]
    banks += [(prefix, iunit, drain, "IIN", "VSS", "VSS", sizes["input_unit"]["units"]) for prefix, drain in [("NIN", "ni"), ("NO", "no")]]
    banks += [(prefix, punit, drain, "gp", "VDD", "VDD", sizes["pmos_unit"]["units"])
              for prefix, drain in [("PREF", "pr"), ("PS1", "ps1"), ("PS2", "ps2"), ("PBN", "vcn")]]
    banks += [(prefix, loop, drain, gate, source, source, sizes["loop"]["units"])
              for prefix, drain, gate, source in [("D1", "d1", "a", "vr"), ("M4", "d4", "e", "vr"), ("M3", "d3", "a", "c"), ("D2", "d2", "e", "c")]]
    count = {bank[0]: bank[-1] for bank in banks}

    # name, variant, drain, gate, source, bulk
    table = []
    for prefix, variant, drain, gate, source, bulk, units in banks:
        table += [(f"{prefix}{chr(ord('A') + index)}", variant, drain, gate, source, bulk) for index in range(units)]
    table += [(f"{prefix}CAS", ncas, drain, "vcn", source, "VSS") for prefix, drain, source in
              [("NREF", "IREF", "nr"), ("NE", "e", "ne"), ("NP", "gp", "np"), ("NIN", "IIN", "ni"), ("NO", "a", "no")]]
    table += [("NBN", nbias, "vcn", "vcn", "VSS", "VSS")]
    table += [(f"{prefix}CAS", pcas, drain, "vcp", source, "VDD") for prefix, drain, source in
              [("PREF", "gp", "pr"), ("PS1", "c", "ps1"), ("PS2", "c", "ps2")]]
    table += [("PBP", pbias, "vcp", "vcp", "VDD", "VDD")]
    table += [(name, rail, "vr", "vr", "VDD", "VDD") for name in rails]
    table += [(f"{prefix}CAS", lcas, drain, "vb", source, "vr") for prefix, drain, source in
              [("D1", "a", "d1"), ("M3", "VSS", "d3"), ("D2", "e", "d2"), ("M4", "IOUT", "d4")]]
    table += [(name, stack, nodes[index + 1], "vb", nodes[index], "vr") for index, name in enumerate(stack_names)]
    devices = {row[0]: Device(*row) for row in table}

    def segment(name, well, units, left=None, right=None):
        return Segment(name, well, tuple(units), (left or devices[units[0]].variant, right or devices[units[-1]].variant))

    # matched banks, each in rows of equal shares
    members = {"iref_bank": ["NREF", "NE", "NP"], "iref_single": [*sinks[:1], "NBP", *sinks[1:]], "iin_mirror": ["NIN", "NO"],
               "p_bank": ["PS1", "PREF", "PS2"], "vr_loop": ["D1", "M4"], "c_loop": ["M3", "D2"]}
    rows = {bank: banded({prefix: count[prefix] for prefix in prefixes}) for bank, prefixes in members.items()}
    groups = {bank: {prefix: [name for row in rows[bank] for name in row if re.fullmatch(rf"{prefix}[A-Z]", name)]
                     for prefix in prefixes} for bank, prefixes in members.items()}

    # the rail devices sit at the centre of the PBN units, one in each row
    rows["p_rail"] = [[re.sub(r"^R([A-Z])$", lambda match: f"R{ord(match[1]) - ord('A') + 1}", name) for name in row]
                      for row in banded({"R": len(rails), "PBN": count["PBN"]})]
    groups["p_rail"] = {"R": rails, "PBN": [name for row in rows["p_rail"] for name in row if name.startswith("PBN")]}

    def matched(bank, well):
        named = lambda index: bank if len(rows[bank]) == 1 else f"{bank}_{index + 1}"
        return [segment(named(index), well, row) for index, row in enumerate(rows[bank])]

    n_cascode = segment("n_cascode", "VSS", ["NREFCAS", "NECAS", "NPCAS", "NINCAS", "NOCAS", "NBN"], ncas, ncas)
    vr_cascode = segment("vr_cascode", "vr", ["D1CAS", "M3CAS", "D2CAS", "M4CAS", *stack_names], lcas, lcas)
    p_cascode = segment("p_cascode", "VDD", ["PREFCAS", "PS1CAS", "PS2CAS", "PBP"], pcas, pcas)
    p_rail = matched("p_rail", "VDD")

    # each row of a split bank takes a band of its own, and a short row shares one with the cascodes of its well
    bands = [
        *(BandPlan((part,)) for part in matched("iref_bank", "VSS")),
        *(BandPlan((part,)) for part in matched("iref_single", "VSS")),
        BandPlan((*matched("iin_mirror", "VSS"), n_cascode)),
        BandPlan((*matched("vr_loop", "vr"), vr_cascode)),
        BandPlan(tuple(matched("c_loop", "c")), ring=True),
        *(BandPlan((part,)) for part in matched("p_bank", "VDD")),
        *(BandPlan((part,)) for part in p_rail[:-1]),
        BandPlan((p_rail[-1], p_cascode)),
    ]
    wells = {"VSS": "nfet", "VDD": "pfet", "vr": "pfet", "c": "pfet"}

    placed = [name for band in bands for part in band.segments for name in part.units]
    missing = sorted(set(devices) - set(placed))
    if missing or len(placed) != len(set(placed)):
        raise ValueError(f"lossy_integrator: the row plan leaves out {', '.join(missing) or 'nothing'} or places a device twice")
    for band in bands:
        for part in band.segments:
            for name in part.units:
                if devices[name].bulk != part.well:
                    raise ValueError(f"{name} has its bulk on {devices[name].bulk} but sits in the {part.well} row")

    # the array is seven columns wide and grows in rows
    units = sizes["capacitor"]["units"]
    if units <= 0 or units % 7:
        raise ValueError(f"the 7-column capacitor array does not hold {units} units")
    capacitor = Capacitor(sizes["capacitor"]["w"], sizes["capacitor"]["l"], cover=12)
    return Plan("lossy_integrator", ("VDD", "VSS", "IREF", "IIN", "IOUT"), devices, bands, groups,
                capacitor, (7, units // 7), wells)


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


def generator_parts():
    """The generators' own builder module, whose unit names the plans must follow."""
    spec = importlib.util.spec_from_file_location("parts", ROOT / "generators" / "parts.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


letters = generator_parts().letters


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


def banded(counts, limit=ROW_UNITS):
    """Rows of a matched bank: the fewest rows of at most limit units, each holding an equal share of every
    member in centred order, with the unit letters of a member running on from row to row."""
    total = sum(counts.values())
    for split in range(1, min(counts.values()) + 1):
        if any(count % split for count in counts.values()) or total > split * limit:
            continue
        shares = {name: count // split for name, count in counts.items()}
        if sum(share % 2 for share in shares.values()) <= 1:
            break
    else:
        raise ValueError(f"members {', '.join(counts)} cannot be split into rows of at most {limit} units "
                         f"with an equal share of each and one centroid")

    used = dict.fromkeys(counts, 0)
    rows = []
    for _ in range(split):
        row = []
        for name in centred(shares):
            member = name[:-1]
            row.append(f"{member}{chr(ord('A') + used[member])}")
            used[member] += 1
        rows.append(row)
    return rows


def matrix(counts, rows, columns):
    """Unit names of a point-symmetric array, row by row. The units at (r, c) and (rows - 1 - r, columns - 1 - c)
    belong to one member, the single unit of the one member with an odd count sits at the centre, and the pairs of
    every member are spread evenly over the array."""
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ValueError(f"members {', '.join(odd)} each have an odd number of units, so no common centroid exists")
    total = sum(counts.values())
    if total != rows * columns:
        raise ValueError(f"members {', '.join(counts)} have {total} units, which do not fill {rows} x {columns}")

    # pairs at even steps along the first half, in row order; the second half mirrors it through the centre
    half = total // 2
    steps = sorted(((index + 0.5) * half / (count // 2), order, name)
                   for order, (name, count) in enumerate(counts.items()) for index in range(count // 2))
    first = [name for *_, name in steps]
    places = first + odd + first[::-1]

    seen = dict.fromkeys(counts, 0)
    names = []
    for name in places:
        names.append(f"{name}{letters(seen[name])}")
        seen[name] += 1
    return [names[row * columns:(row + 1) * columns] for row in range(rows)]


def matrix_shape(total, limit=TRIM_ROW_UNITS):
    """Rows and columns of the array that total units fill: the fewest rows of at most limit units, no more rows
    than columns."""
    for rows in range(1, total + 1):
        columns = total // rows
        if rows > columns:
            break
        if total % rows == 0 and columns <= limit:
            return rows, columns
    raise ValueError(f"{total} units fill no array of rows of at most {limit} units with no more rows than columns")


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


def trim(cell, netlist=None):
    """ftrim and ktrim: matched banks in point-symmetric arrays, the other devices in rows of their own well."""
    path = netlist or NETLISTS / f"{cell}.spice"
    check(path, cell)
    devices, ports = read_devices(path), tuple(CELLS[cell])
    for name, device in devices.items():
        if device.bulk != ("VSS" if device.variant.kind == "nfet" else "VDD"):
            raise ValueError(f"{name} has its bulk on {device.bulk}, but a trim cell has its nfets on VSS and its pfets on VDD")

    # banks: the units PREFIX + A, B, ... under the cascode PREFIXCAS or the cascodes PREFIXCAS1, PREFIXCAS2, ...
    def alike(name):
        device = devices[name]
        return device.variant, device.drain, device.gate, device.source

    cascodes = {name: re.fullmatch(r"(\w+?)CAS\d*", name) for name in devices}
    banks = {}
    for name in devices:
        if not cascodes[name] or cascodes[name][1] in banks:
            continue
        prefix = cascodes[name][1]
        if f"{prefix}A" not in devices:
            raise ValueError(f"{cell}: the cascode {name} has no units {prefix}A, {prefix}B, ...")
        # the walk stops at a device unlike the first unit, because a long bank's suffix can spell the name of a
        # single (NB and P make NBP)
        units = [f"{prefix}A"]
        while f"{prefix}{letters(len(units))}" in devices and alike(f"{prefix}{letters(len(units))}") == alike(units[0]):
            units.append(f"{prefix}{letters(len(units))}")
        stray = [other for other in devices if other not in units and alike(other) == alike(units[0])]
        if stray:
            raise ValueError(f"{cell}: {', '.join(stray)} match the units of {prefix} but do not follow on from {units[-1]}")
        banks[prefix] = units

    # matched groups: the banks on one gate
    gates = {}
    for prefix, units in banks.items():
        gates.setdefault(devices[units[0]].gate, []).append(prefix)
    arrays = {}
    for gate, prefixes in gates.items():
        if len({devices[banks[prefix][0]].variant for prefix in prefixes}) > 1:
            raise ValueError(f"{cell}: the banks {', '.join(prefixes)} on gate {gate} differ in unit size")
        counts = {prefix: len(banks[prefix]) for prefix in prefixes}
        arrays[gate] = matrix(counts, *matrix_shape(sum(counts.values())))

    def segment(name, well, units):
        return Segment(name, well, tuple(units), (devices[units[0]].variant, devices[units[-1]].variant))

    def rows_of(gate):
        group = f"{gate.lower()}_bank"
        well = devices[arrays[gate][0][0]].bulk
        if len(arrays[gate]) == 1:
            return [segment(group, well, arrays[gate][0])]
        return [segment(f"{group}_{index + 1}", well, row) for index, row in enumerate(arrays[gate])]

    # the input and legs banks take a band a row, and a smaller bank of one row shares a band with others of its well
    large = ("IREF", "gl")
    absent = [gate for gate in large if gate not in arrays]
    if absent:
        raise ValueError(f"{cell}: no bank has its units on {' or '.join(absent)}")
    small = {well: [gate for gate in arrays if gate not in large and devices[arrays[gate][0][0]].bulk == well]
             for well in ("VSS", "VDD")}
    banked = {unit for rows in arrays.values() for row in rows for unit in row}
    singles = [name for name in devices if name not in banked]
    single_rows = {(well, cascode): [name for name in singles if devices[name].bulk == well and bool(cascodes[name]) == cascode]
                   for well in ("VSS", "VDD") for cascode in (True, False)}

    def matrix_bands(*gates):
        bands = []
        for gate in gates:
            rows = rows_of(gate)
            bands += [BandPlan((part,), matrix=gate if len(rows) > 1 else None) for part in rows]
        return bands

    def shared(well):
        return tuple(rows_of(gate)[0] for gate in small[well] if len(arrays[gate]) == 1)

    def stacked(well):
        return matrix_bands(*(gate for gate in small[well] if len(arrays[gate]) > 1))

    def single_segments(well, prefix):
        return [segment(f"{prefix}_{role}", well, single_rows[well, cascode])
                for role, cascode in (("cascode", True), ("single", False)) if single_rows[well, cascode]]

    bands = [
        *matrix_bands("IREF"),
        BandPlan((*shared("VSS"), *single_segments("VSS", "n"))),
        *stacked("VSS"),
        *matrix_bands("gl"),
        BandPlan(shared("VDD")),
        *stacked("VDD"),
        BandPlan(tuple(single_segments("VDD", "p"))),
    ]
    bands = [band for band in bands if band.segments]

    placed = [name for band in bands for part in band.segments for name in part.units]
    missing = sorted(set(devices) - set(placed))
    if missing or len(placed) != len(set(placed)):
        raise ValueError(f"{cell}: the row plan leaves out {', '.join(missing) or 'nothing'} or places a device twice")

    groups = {f"{gate.lower()}_bank": {prefix: [unit for row in arrays[gate] for unit in row if unit in banks[prefix]]
                                       for prefix in gates[gate]}
              for gate in arrays if len(gates[gate]) > 1}
    return Plan(cell, ports, devices, bands, groups, wells={"VSS": "nfet", "VDD": "pfet"}, guarded=())


PLANS = {
    "lossy_integrator": lossy_integrator,
    "tl_scaler_k": lambda: tl_scaler("tl_scaler_k"),
    "tl_scaler_a": lambda: tl_scaler("tl_scaler_a"),
    "ftrim": lambda: trim("ftrim"),
    "ktrim": lambda: trim("ktrim"),
}
