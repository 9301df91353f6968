"""Hdl21 generator of the translinear scaler cells.

Runs in .venv-hdl21: python generators/tl_scaler.py DESIGN OUTPUT CELL, or in any Python with --writer plain.
"""

import sys

from parts import NMOS, PMOS, main


def section(design, cell, key):
    """A cell's own size of key where the design gives one, else the size that both cells share."""
    own = design["cells"][cell]
    return own[key] if key in own else design[key]


def half(size, count):
    """Devices of count half units, each half unit drawn as size's units in parallel (one if not given)."""
    return count * size.get("units", 1)


def loop_units(design, cell):
    first, second = design["cells"][cell]["gain"]
    units = design["input"]["units"]
    if (units * first) % second:
        raise ValueError(f"{cell}: an output of {units} x {first}/{second} half units is not whole")
    return {"D1": units, "M3": second, "D2": first, "M4": units * first // second}


def tl_scaler(design, name, Cell):
    if name not in design.get("cells", {}):
        sys.exit(f"tl_scaler.py: the design has no cell {name}")
    return scaler(Cell(name, ["VDD", "VSS", "IREF", "IIN", "IOUT"]), design, name)


def scaler(cell, design, name, a="a", e="e"):
    """The scaler's devices in cell, with the gain of the design's cell name. With the loop input a given as a
    port, the input mirror from IIN is left out, and with node e given as a port, so is the sink of I_DC1,
    which the block then draws from e itself."""
    mirror, sink = a == "a", e == "e"
    first, second = design["cells"][name]["gain"]
    nunit, iunit, loop = (section(design, name, key) for key in ("nmos_unit", "input_unit", "loop"))
    pcas, ncas = design["pmos_cascode"], design["nmos_cascode"]
    punit, lcas = design["pmos_unit"], design["loop_cascode"]
    units = design["input"]["units"]
    feed = first + second + design["follower"]["spare"]

    # nmos reference bank on IREF, in half units
    cell.units("NREF", NMOS, "nr", "IREF", "VSS", "VSS", nunit, half(nunit, units))
    if sink:
        cell.units("NE", NMOS, "ne", "IREF", "VSS", "VSS", nunit, half(nunit, first))
    cell.units("NS", NMOS, "ns", "IREF", "VSS", "VSS", nunit, half(nunit, second))
    cell.units("NP", NMOS, "np", "IREF", "VSS", "VSS", nunit, half(nunit, units))
    for index in range(design["cascode_bias"]["sinks"]):
        cell.units(f"NVB{index + 1}", NMOS, "vb", "IREF", "VSS", "VSS", nunit, half(nunit, units))
    cell.units("NBP", NMOS, "vcp", "IREF", "VSS", "VSS", nunit, half(nunit, units))

    # input mirror
    if mirror:
        cell.units("NIN", NMOS, "ni", "IIN", "VSS", "VSS", iunit, half(iunit, units))
        cell.units("NO", NMOS, "no", "IIN", "VSS", "VSS", iunit, half(iunit, units))

    # a cascode unit on every half unit, so that every unit drain sits at one voltage
    cascoded = [("NREF", "IREF", "nr", units)] + ([("NE", "e", "ne", first)] if sink else [])
    cascoded += [("NS", "f", "ns", second), ("NP", "gp", "np", units)]
    cascoded += [("NIN", "IIN", "ni", units), ("NO", "a", "no", units)] if mirror else []
    for device, drain, source, count in cascoded:
        cell.units(f"{device}CAS", NMOS, drain, "vcn", source, "VSS", ncas, count)
    bias = design["nmos_cascode_bias"]
    cell.mos("NBN", NMOS, "vcn", "vcn", "VSS", "VSS", bias["w"], bias["l"])

    # M3 is held at I_DC2 by its own sink at f, and the follower on f takes the rest of node c's feed.
    # The diode under the follower lifts f towards the drains of the other loop cascodes.
    follower = design["follower"]
    cell.mos("MF", NMOS, "c", "f", "sf", "VSS", follower["w"], follower["l"])
    cell.mos("MFD", NMOS, "sf", "sf", "VSS", "VSS", follower["w"], follower["l"])
    cell.units("CF", NMOS, "VSS", "f", "VSS", "VSS", design["follower_cap"])

    # pmos bank on VDD
    cell.units("PREF", PMOS, "pr", "gp", "VDD", "VDD", punit, units)
    cell.units("PS", PMOS, "ps", "gp", "VDD", "VDD", punit, feed)
    cell.mos("PBN", PMOS, "vcn", "gp", "VDD", "VDD", punit["w"] * units, punit["l"])
    for device, drain, source in [("PREF", "gp", "pr"), ("PS", "c", "ps")]:
        cell.mos(f"{device}CAS", PMOS, drain, "vcp", source, "VDD", pcas["w"], pcas["l"])
    bias = design["pmos_cascode_bias"]
    cell.mos("PBP", PMOS, "vcp", "vcp", "VDD", "VDD", bias["w"], bias["l"])

    # rail
    rail = design["rail"]
    for index in range(rail["units"]):
        cell.mos(f"R{index + 1}", PMOS, "vr", "vr", "VDD", "VDD", rail["w"], rail["l"])

    # translinear loop at one current density, and a cascode unit on every half unit of the loop
    count = loop_units(design, name)
    cell.units("D1", PMOS, "d1", a, "vr", "vr", loop, half(loop, count["D1"]))
    cell.units("M4", PMOS, "d4", e, "vr", "vr", loop, half(loop, count["M4"]))
    cell.units("M3", PMOS, "d3", a, "c", "c", loop, half(loop, count["M3"]))
    cell.units("D2", PMOS, "d2", e, "c", "c", loop, half(loop, count["D2"]))
    for device, drain, source in [("D1", a, "d1"), ("M3", "f", "d3"), ("D2", e, "d2"), ("M4", "IOUT", "d4")]:
        cell.units(f"{device}CAS", PMOS, drain, "vb", source, "vr", lcas, count[device])

    # cascode gate, a stack of long devices below the rail
    stack = design["cascode_bias"]
    nodes = ["vr"] + [f"vb{index + 1}" for index in range(stack["stack"] - 1)] + ["vb"]
    for index in range(stack["stack"]):
        cell.mos(f"VB{index + 1}", PMOS, nodes[index + 1], "vb", nodes[index], "vr", stack["w"], stack["l"])
    return cell


if __name__ == "__main__":
    main(sys.argv, tl_scaler, "tl_scaler.py")
