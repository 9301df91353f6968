"""Generator of the ideal bipolar notch of the reference paper, from the mapped design of ophelin design.

Runs in .venv-hdl21: python generators/paper_notch.py build/design/paper_notch.json OUTPUT paper_notch,
or in any Python with --writer plain.
"""

import sys

from parts import NPN, PNP, main


def integrator_units(design, state, index):
    """The loop's own current, which must equal the current of every input term of the state."""
    terms = [term for term in design["terms"] if term["to"] == state]
    own = [term["units"] for term in terms if term["from"] == state]
    inputs = {term["term"]: term["units"] for term in terms if term["from"] != state}
    if len(own) != 1 or any(units != own[0] for units in inputs.values()):
        sys.exit(f"paper_notch.py: integrator {index} of {state} takes {inputs} against its own {own}; "
                 "a lossy integrator realizes equal terms only")
    return own[0]


def paper_notch(design, name, Cell):
    if name != "paper_notch":
        sys.exit(f"paper_notch.py builds paper_notch, not {name}")
    if design.get("devices", {}).get("kind") != "bipolar":
        sys.exit("paper_notch.py: the design is not of bipolar devices")
    cell = Cell(name, ["VCC", "VSS", "IIN", "IOUT"])
    unit = design["reference"]["unit_a"]
    states = list(design["capacitors"])
    scalers = {scaler["name"]: scaler for scaler in design["scalers"]}
    if set(scalers) != {"k1", "k2", "a1", "a2"} or len(states) != 2:
        sys.exit("paper_notch.py: the KHN notch needs two states and the scalers k1, k2, a1 and a2")

    def mirror(prefix, kind, source, outputs, rail):
        """A diode fed from source and one copy into each output."""
        cell.bjt(f"{prefix}D", kind, source, source, rail)
        for index, output in enumerate(outputs):
            cell.bjt(f"{prefix}{chr(ord('A') + index)}", kind, output, source, rail)

    def loop(prefix, feed, sink, outputs):
        """Translinear loop of four PNP on VCC: D1 on a, M3 and D2 on c, M4 and its copies on e."""
        cell.bjt(f"{prefix}D1", PNP, f"{prefix.lower()}a", f"{prefix.lower()}a", "VCC")
        cell.bjt(f"{prefix}M3", PNP, "VSS", f"{prefix.lower()}a", f"{prefix.lower()}c")
        cell.bjt(f"{prefix}D2", PNP, f"{prefix.lower()}e", f"{prefix.lower()}e", f"{prefix.lower()}c")
        for index, output in enumerate(outputs):
            cell.bjt(f"{prefix}M4{chr(ord('A') + index)}", PNP, output, f"{prefix.lower()}e", "VCC")
        cell.current(f"{prefix}FEED", "VCC", f"{prefix.lower()}c", feed * unit)
        cell.current(f"{prefix}SINK", f"{prefix.lower()}e", "VSS", sink * unit)

    # integrators: a source of twice I_f on c, I_f sunk through D2, and C_int from c to VCC
    for index, state in enumerate(states, start=1):
        units = integrator_units(design, state, index)
        copies = ["nx1"] if index == 1 else ["nx2"]
        loop(f"INT{index}", 2 * units, units, copies)
        cell.capacitor(f"INT{index}C", f"int{index}c", "VCC", design["capacitors"][state]["c_f"])

    # scalers: D2 carries I_DC1 and M3 the rest of the feed, I_DC2
    outputs = {"k1": "nk1", "k2": "int1a", "a1": "na1", "a2": "IOUT"}
    for scaler, output in outputs.items():
        idc1, idc2 = scalers[scaler]["idc1_units"], scalers[scaler]["idc2_units"]
        loop(scaler.upper(), idc1 + idc2, idc1, [output])

    # every loop input is drawn out of its diode's node, so a positive term comes through an npn mirror
    # and a negative term is a pnp copy wired in; at IOUT the signs are the other way round
    mirror("QU", NPN, "IIN", ["int1a", "pu"], "VSS")
    mirror("PU", PNP, "pu", ["IOUT"], "VCC")
    mirror("QX1", NPN, "nx1", ["int2a", "k1a", "a1a"], "VSS")
    mirror("QX2", NPN, "nx2", ["k2a", "a2a"], "VSS")
    mirror("QK1", NPN, "nk1", ["int1a"], "VSS")
    mirror("QA1", NPN, "na1", ["IOUT"], "VSS")
    return cell


if __name__ == "__main__":
    main(sys.argv, paper_notch, "paper_notch.py")
