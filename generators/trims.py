"""Hdl21 generator of the trim cells ftrim and ktrim, binary current DACs on the bias paths.

Runs in .venv-hdl21: python generators/trims.py DESIGN OUTPUT CELL, or in any Python with --writer plain.
"""

import sys

from parts import NMOS, PMOS, main


def leg_cascode(design, units):
    """The cascode of a leg or the sub-reference, near one current density in each, on the 50 nm grid."""
    size = design["nmos_cascode"]
    width = min(max(units * size["leg_w_per_unit"], size["leg_w_min"]), size["leg_w_max"])
    return round(round(width / 0.05) * 0.05, 3), size["l"]


def trim(design, name, Cell):
    if name not in design.get("cells", {}):
        sys.exit(f"trims.py: the design has no cell {name}")
    spec = design["cells"][name]
    bits, outputs = spec["bits"], spec["outputs"]
    pins = [f"{spec['pin']}{bit}" for bit in range(bits)]
    cell = Cell(name, ["VDD", "VSS", "IREF", *pins, *(outputs or ["IOUT"])])
    # every PMOS bank takes the output unit
    nunit, punit = design["nmos_unit"], design["output_unit"]
    total = "gs" if outputs else "IOUT"

    def shift(name, top, bottom):
        """Diodes in series above an NMOS diode, which carry its current and hold the PMOS cascode that feeds it
        below the drain voltage at which its bulk current grows."""
        size = design["level_shift"]
        nodes = [top] + [f"{name.lower()}{index + 1}" for index in range(size["diodes"] - 1)] + [bottom]
        for index in range(size["diodes"]):
            cell.mos(f"{name}{index + 1}", NMOS, nodes[index], nodes[index], nodes[index + 1], "VSS", size["w"], size["l"])

    def bank(prefix, kind, drain, gate, count, top, cascode_gate, unit=None):
        """count units from drain to the rail under a cascode whose drain is top: one cascode device for every
        unit, so that every bank's cascodes sit in one model bin at one current density"""
        rail = "VSS" if kind == NMOS else "VDD"
        cell.units(prefix, kind, drain, gate, rail, rail, unit or (nunit if kind == NMOS else punit), count)
        size = design["nmos_cascode" if kind == NMOS else "pmos_cascode"]
        for index in range(count):
            cell.mos(f"{prefix}CAS{index + 1}", kind, top, cascode_gate, drain, rail, size["w"], size["l"])

    def leg(prefix, drain, count, top):
        """the sub-reference and the legs: units of their own size under one cascode in proportion to them"""
        cell.units(prefix, NMOS, drain, "gl", "VSS", "VSS", design["leg_unit"], count)
        w, l = leg_cascode(design, count)
        cell.mos(f"{prefix}CAS", NMOS, top, "vcn", drain, "VSS", w, l)

    # reference diode on IREF, the base of the output, and the copy that feeds the turnaround
    bank("NR", NMOS, "nr", "IREF", spec["reference"], "IREF", "vcn")
    bank("NB", NMOS, "nb", "IREF", spec["base"], total, "vcn")
    bank("NC", NMOS, "nc", "IREF", spec["copy"], "gq", "vcn")

    # pmos turnaround, which sources the sub-reference current
    diode, copy = spec["turn"]
    bank("PQ", PMOS, "pq", "gq", diode, "gq", "vcp")
    bank("PP", PMOS, "pp", "gq", copy, "tl", "vcp")

    # sub-reference diode and the binary legs on its gate, each steered by its code pin:
    # high, the NMOS switch passes the leg to the sum; low, the PMOS switch takes it from VDD
    leg("NS", "ns", spec["sub"], "gl")
    shift("SHIFTL", "tl", "gl")
    on, off = design["switch_on"], design["switch_off"]
    for bit, pin in enumerate(pins):
        leg(f"NL{bit}", f"nl{bit}", 2 ** bit, f"sw{bit}")
        cell.mos(f"SON{bit}", NMOS, total, pin, f"sw{bit}", "VSS", on["w"], on["l"])
        cell.mos(f"SOFF{bit}", PMOS, f"sw{bit}", pin, "VDD", "VDD", off["w"], off["l"])

    # cascode gates: a diode of one unit under a diode of one unit's cascode, each stack fed by a device narrower
    # than a unit, so that the units' drains sit a little below their gates and the diodes' cascodes stay saturated
    feed = design["cascode_bias"]
    cell.mos("FEEDP", NMOS, "vcp", "IREF", "VSS", "VSS", feed["pmos_feed_w"], nunit["l"])
    cell.mos("FEEDN", PMOS, "vcn", "gq", "VDD", "VDD", feed["nmos_feed_w"], punit["l"])
    size = design["nmos_cascode"]
    cell.mos("STACKN1", NMOS, "vbn", "vbn", "VSS", "VSS", nunit["w"], nunit["l"])
    cell.mos("STACKN2", NMOS, "vcn", "vcn", "vbn", "VSS", size["w"], size["l"])
    size = design["pmos_cascode"]
    cell.mos("STACKP1", PMOS, "vbp", "vbp", "VDD", "VDD", punit["w"], punit["l"])
    cell.mos("STACKP2", PMOS, "vcp", "vcp", "vbp", "VDD", size["w"], size["l"])

    # ktrim: the sum's PMOS diode, its copy into an NMOS diode, and the equal NMOS outputs
    if outputs:
        units = spec["output_units"]
        bank("PG", PMOS, "pg", "gs", units, "gs", "vcp")
        bank("PC", PMOS, "pc", "gs", units, "to", "vcp")
        bank("NG", NMOS, "ng", "go", units, "go", "vcn", design["output_unit"])
        shift("SHIFTO", "to", "go")
        for index, pin in enumerate(outputs):
            bank(f"NO{index + 1}", NMOS, f"no{index + 1}", "go", units, pin, "vcn", design["output_unit"])
    return cell


if __name__ == "__main__":
    main(sys.argv, trim, "trims.py")
