"""Hdl21 generator of lognotch: two lossy integrators and four translinear scalers in a KHN loop, with the two
trims, the bias banks and the signal mirrors that join them.

Runs in .venv-hdl21: python generators/lognotch.py DESIGN OUTPUT lognotch, or in any Python with --writer plain.
"""

import sys
from pathlib import Path

from lossy_integrator import integrator
from parts import NMOS, PMOS, load, main
from tl_scaler import scaler
from trims import trim

ROOT = Path(__file__).resolve().parent.parent
KTRIM = [f"KTRIM{bit}" for bit in range(7)]
FTRIM = [f"FTRIM{bit}" for bit in range(6)]


def lognotch(design, name, Cell):
    if name != "lognotch":
        sys.exit(f"lognotch.py builds lognotch, not {name}")
    parts = {key: load(ROOT / path) for key, path in design["cells"].items()}
    cell = Cell(name, ["VDD", "VSS", "IREF", "IIN", "IOUT", *KTRIM, *FTRIM])

    # the cells, each drawn once: the integrator and the scalers without their input mirrors, and the scalers
    # also without the sink of I_DC1 at node e, which the damping trim gives for k and the block's bank for a
    core = integrator(Cell("lognotch_integrator", ["VDD", "VSS", "IREF", "A", "IOUT"]), parts["integrator"], a="A")
    scaler_k, scaler_a = (scaler(Cell(f"lognotch_scaler_{gain}", ["VDD", "VSS", "IREF", "A", "E", "IOUT"]),
                                 parts["scaler"], f"tl_scaler_{gain}", a="A", e="E") for gain in "ka")
    ftrim, ktrim = (trim(parts["trims"], trimmed, Cell) for trimmed in ("ftrim", "ktrim"))

    def bank(prefix, kind, gate, top, count, unit, cascode, cascode_gate):
        """count units from the rail to one node, each under its own cascode unit, whose drains are top"""
        rail = "VSS" if kind == NMOS else "VDD"
        node = prefix.lower()
        cell.units(prefix, kind, node, gate, rail, rail, unit, count)
        cell.units(f"{prefix}CAS", kind, top, cascode_gate, node, rail, cascode, count)

    def signal(prefix, kind, gate, top, half_units):
        cascode, gate_bias = ("signal_nmos_cascode", "vcn") if kind == NMOS else ("signal_pmos_cascode", "vcp")
        bank(prefix, kind, gate, top, half_units, design[f"signal_{kind}"], design[cascode], gate_bias)

    def bias(prefix, top, count=None):
        bank(prefix, PMOS, "gb", top, count or design["bias"]["copy"], design["bias_unit"], design["bias_cascode"], "vcp")

    # internal reference: the notch-frequency trim sinks r(code) I_REF from the master diode gb
    cell.instance("XFTRIM", ftrim, ["VDD", "VSS", "IREF", *FTRIM, "gb"])
    bias("PB", "gb", design["bias"]["reference"])

    # I_f into the reference pin of every cell
    for target in ("ri1", "ri2", "rk1", "rk2", "ra1", "ra2", "rkt"):
        bias(f"P{target.upper()}", target)

    # cascode gates of the block's mirrors
    unit = design["bias_unit"]
    cell.units("PBN", PMOS, "vcn", "gb", "VDD", "VDD", unit, design["bias"]["copy"])
    size = design["nmos_cascode_bias"]
    cell.mos("NBN", NMOS, "vcn", "vcn", "VSS", "VSS", size["w"], size["l"])
    # the vcp diode is fed from the vcn diode, whose own feed has no cascode, and not from a copy under the
    # cascodes that vcp biases, where the block would have a second operating point with no current at all
    cell.mos("NBP", NMOS, "vcp", "vcn", "VSS", "VSS", size["w"], size["l"])
    bias("PGN", "gn")
    nunit, ncascode = design["nmos_bank"], design["nmos_bank_cascode"]
    bank("NGN", NMOS, "gn", "gn", 2, nunit, ncascode, "vcn")
    size = design["pmos_cascode_bias"]
    cell.mos("PBP", PMOS, "vcp", "vcp", "VDD", "VDD", size["w"], size["l"])

    # input u: a cascoded diode on IIN, whose copies sink u from the first loop input and from the output's
    # PMOS diode, and that diode's copy sources u into IOUT
    signal("NUD", NMOS, "IIN", "IIN", 2)
    signal("NUE", NMOS, "IIN", "a1", 2)
    signal("NUY", NMOS, "IIN", "gu", 2)
    signal("PUD", PMOS, "gu", "gu", 2)
    signal("PUY", PMOS, "gu", "IOUT", 2)

    # the integrators; each state leaves its M4 into a diode whose copies draw it out of the loop inputs
    cell.instance("XI1", core, ["VDD", "VSS", "ri1", "a1", "x1"])
    signal("NX1D", NMOS, "x1", "x1", 2)
    signal("NX1I", NMOS, "x1", "a2", 2)
    signal("NX1K", NMOS, "x1", "ak1", 2)
    signal("NX1A", NMOS, "x1", "aa1", 2)
    cell.instance("XI2", core, ["VDD", "VSS", "ri2", "a2", "x2"])
    signal("NX2D", NMOS, "x2", "x2", 2)
    signal("NX2K", NMOS, "x2", "ak2", 2)
    signal("NX2A", NMOS, "x2", "aa2", 2)

    # e1 = u + k1 x1 - k2 x2: k1 x1 turned round to be drawn out of a1, k2 x2 sourced into it
    cell.instance("XKTRIM", ktrim, ["VDD", "VSS", "rkt", *KTRIM, "ek1", "ek2"])
    cell.instance("XK1", scaler_k, ["VDD", "VSS", "rk1", "ak1", "ek1", "k1"])
    signal("NK1D", NMOS, "k1", "k1", 3)
    signal("NK1E", NMOS, "k1", "a1", 3)
    cell.instance("XK2", scaler_k, ["VDD", "VSS", "rk2", "ak2", "ek2", "a1"])

    # y = u - a1 x1 + a2 x2 at IOUT: a1 x1 turned round to be sunk, a2 x2 sourced
    bank("NEA1", NMOS, "gn", "ea1", 1, nunit, ncascode, "vcn")
    cell.instance("XA1", scaler_a, ["VDD", "VSS", "ra1", "aa1", "ea1", "o1"])
    signal("NA1D", NMOS, "o1", "o1", 1)
    signal("NA1Y", NMOS, "o1", "IOUT", 1)
    bank("NEA2", NMOS, "gn", "ea2", 1, nunit, ncascode, "vcn")
    cell.instance("XA2", scaler_a, ["VDD", "VSS", "ra2", "aa2", "ea2", "IOUT"])
    return cell


if __name__ == "__main__":
    main(sys.argv, lognotch, "lognotch.py")
