"""Hdl21 generator of the lossy_integrator cell.

Runs in .venv-hdl21: python generators/lossy_integrator.py DESIGN OUTPUT lossy_integrator,
or in any Python with --writer plain.
"""

import sys

from parts import NMOS, PMOS, main


def lossy_integrator(design, name, Cell):
    if name != "lossy_integrator":
        sys.exit(f"lossy_integrator.py builds lossy_integrator, not {name}")
    return integrator(Cell(name, ["VDD", "VSS", "IREF", "IIN", "IOUT"]), design)


def integrator(cell, design, a="a"):
    """The integrator's devices in cell. With the loop input a given as a port, the input mirror from IIN is
    left out, because the block draws the input current out of that port with mirrors of its own."""
    mirror = a == "a"
    nunit, pcas, ncas = design["nmos_unit"], design["pmos_cascode"], design["nmos_cascode"]
    punit, loop, lcas = design["pmos_unit"], design["loop"], design["loop_cascode"]

    # nmos reference bank on IREF
    cell.units("NREF", NMOS, "nr", "IREF", "VSS", "VSS", nunit)
    cell.units("NE", NMOS, "ne", "IREF", "VSS", "VSS", nunit)
    cell.units("NP", NMOS, "np", "IREF", "VSS", "VSS", nunit)
    for index in range(design["cascode_bias"]["sinks"]):
        cell.units(f"NVB{index + 1}", NMOS, "vb", "IREF", "VSS", "VSS", nunit)
    cell.units("NBP", NMOS, "vcp", "IREF", "VSS", "VSS", nunit)

    # input mirror, whose gates sit on the signal pin IIN
    if mirror:
        iunit = design["input_unit"]
        cell.units("NIN", NMOS, "ni", "IIN", "VSS", "VSS", iunit)
        cell.units("NO", NMOS, "no", "IIN", "VSS", "VSS", iunit)

    # nmos cascodes and their gate bias
    cascoded = [("NREF", "IREF", "nr"), ("NE", "e", "ne"), ("NP", "gp", "np")]
    for device, drain, source in cascoded + ([("NIN", "IIN", "ni"), ("NO", "a", "no")] if mirror else []):
        cell.mos(f"{device}CAS", NMOS, drain, "vcn", source, "VSS", ncas["w"], ncas["l"])
    bias = design["nmos_cascode_bias"]
    cell.mos("NBN", NMOS, "vcn", "vcn", "VSS", "VSS", bias["w"], bias["l"])

    # pmos bank on VDD
    cell.units("PREF", PMOS, "pr", "gp", "VDD", "VDD", punit)
    cell.units("PS1", PMOS, "ps1", "gp", "VDD", "VDD", punit)
    cell.units("PS2", PMOS, "ps2", "gp", "VDD", "VDD", punit)
    cell.units("PBN", PMOS, "vcn", "gp", "VDD", "VDD", punit)
    for device, drain, source in [("PREF", "gp", "pr"), ("PS1", "c", "ps1"), ("PS2", "c", "ps2")]:
        cell.mos(f"{device}CAS", PMOS, drain, "vcp", source, "VDD", pcas["w"], pcas["l"])
    bias = design["pmos_cascode_bias"]
    cell.mos("PBP", PMOS, "vcp", "vcp", "VDD", "VDD", bias["w"], bias["l"])

    # rail
    rail = design["rail"]
    for index in range(rail["units"]):
        cell.mos(f"R{index + 1}", PMOS, "vr", "vr", "VDD", "VDD", rail["w"], rail["l"])

    # translinear loop
    cell.units("D1", PMOS, "d1", a, "vr", "vr", loop)
    cell.units("M4", PMOS, "d4", "e", "vr", "vr", loop)
    cell.units("M3", PMOS, "d3", a, "c", "c", loop)
    cell.units("D2", PMOS, "d2", "e", "c", "c", loop)

    # loop cascodes on one gate
    for device, drain, source in [("D1", a, "d1"), ("M3", "VSS", "d3"), ("D2", "e", "d2"), ("M4", "IOUT", "d4")]:
        cell.mos(f"{device}CAS", PMOS, drain, "vb", source, "vr", lcas["w"], lcas["l"])

    # cascode gate, a stack of long devices below the rail
    stack = design["cascode_bias"]
    nodes = ["vr"] + [f"vb{index + 1}" for index in range(stack["stack"] - 1)] + ["vb"]
    for index in range(stack["stack"]):
        cell.mos(f"VB{index + 1}", PMOS, nodes[index + 1], "vb", nodes[index], "vr", stack["w"], stack["l"])

    # integrating capacitor, top plate on c
    capacitor = design["capacitor"]
    for index in range(capacitor["units"]):
        cell.cap(f"C{index}", "c", "vr", capacitor["w"], capacitor["l"])
    return cell


if __name__ == "__main__":
    main(sys.argv, lossy_integrator, "lossy_integrator.py")
