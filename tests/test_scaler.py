import re
from pathlib import Path

import pytest

from ophelin import spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "tl_scaler_k.spice"
PMOS = "msky130_fd_pr__pfet_g5v0d10v5"
NMOS = "msky130_fd_pr__nfet_g5v0d10v5"


def blocks(text):
    return re.split(r"\n(?=x)", text)


def letters(index):
    text, index = "", index + 1
    while index:
        index, rest = divmod(index - 1, 26)
        text = chr(ord("A") + rest) + text
    return text


def number(suffix):
    value = 0
    for letter in suffix:
        value = 26 * value + ord(letter) - ord("A") + 1
    return value - 1


def parts_of(text, device):
    """Devices of the cell's D2 in each of its three half units."""
    count = len(re.findall(rf"\nx{device}[A-Z]{{1,2}}\n", text))
    assert count and count % 3 == 0, f"{device} has {count} units, not three half units"
    return count // 3


def variant(text, name, units):
    """tl_scaler_k with D2 and M4 (and their cascodes) of another count of half units, so the loop density
    changes; every half unit keeps its devices in parallel and its own cascode."""
    text = re.sub(r"(?im)^\.subckt tl_scaler_k\b", f".SUBCKT {name}", text)
    parts = {False: parts_of(text, "D2"), True: 1}
    kept, extra = [], []
    for part in blocks(text):
        match = re.match(r"x(D2|M4)(CAS)?([A-Z]+)\n", part)
        if match:
            index, size = number(match[3]), parts[bool(match[2])]
            if index >= units * size:
                continue
            if index == 0:
                for more in range(3 * size, units * size):
                    extra.append(re.sub(r"^x(\w+?)A\n", lambda found: f"x{found[1]}{letters(more)}\n", part))
        kept.append(part)
    body = "\n".join(kept)
    return body.replace("\n.ENDS", "\n" + "\n".join(extra) + "\n.ENDS") if extra else body


# the reference current of the benches
CURRENT = spice.deck_params((ROOT / "benches" / "scaler_ac.sp").read_text())["iref0"]


def deck(netlist):
    cells = {"equal": "tl_scaler_k", "dense": "tl_scaler_dense", "sparse": "tl_scaler_sparse"}
    lines = ["tl_scaler_k against unequal loop densities", spice.model_library("sky130A", "tt"),
             f".option {spice.OPTIONS}", ".temp 27", f".include {netlist}", "vdd VDD 0 3.3"]
    for key, cell in cells.items():
        lines += [f"bref{key} 0 IREF{key} i={CURRENT}", f"bin{key} 0 IIN{key} i={CURRENT}",
                  f"iac{key} 0 IIN{key} dc 0 ac 1", f"vout{key} IOUT{key} 0 0.7",
                  f"x{key} VDD 0 IREF{key} IIN{key} IOUT{key} {cell}"]
    lines += [".control", "op"]
    text = NETLIST.read_text()
    sinks = {name: [letters(index).lower() for index in range(len(re.findall(rf"\nx{name}[A-Z]{{1,2}}\n", text)))]
             for name in ("NE", "NS")}
    for key in cells:
        first = " + ".join(f"@m.x{key}.xne{unit}.{NMOS}[id]" for unit in sinks["NE"])
        second = " + ".join(f"@m.x{key}.xns{unit}.{NMOS}[id]" for unit in sinks["NS"])
        lines += [f"let ratio_{key} = ({first})/({second})", f"print ratio_{key}"]
    lines += ["ac lin 1 10 10"]
    for key in cells:
        lines += [f"let gain_{key} = abs(i(vout{key}))", f"print gain_{key}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make first")
    text = NETLIST.read_text()
    folder = tmp_path_factory.mktemp("density")
    netlist = folder / "cells.spice"
    netlist.write_text(text + variant(text, "tl_scaler_dense", 2) + variant(text, "tl_scaler_sparse", 4))
    return spice.run(deck(netlist), folder=folder / "run",
                     need=[f"{figure}_{key}" for figure in ("ratio", "gain") for key in ("equal", "dense", "sparse")])


def test_gain_at_equal_density_is_the_bias_ratio(figures):
    assert figures["gain_equal"] / figures["ratio_equal"] == pytest.approx(1, abs=0.003)
    assert figures["ratio_equal"] == pytest.approx(1.5, abs=0.003)


def test_denser_output_side_lowers_the_gain(figures):
    # D2 and M4 of two units run at 1.5 times the density of D1 and M3, where n is higher
    assert figures["gain_dense"] / figures["ratio_dense"] < 1 - 0.004


def test_sparser_output_side_raises_the_gain(figures):
    assert figures["gain_sparse"] / figures["ratio_sparse"] > 1 + 0.004


def test_variants_keep_the_loop_product():
    text = NETLIST.read_text() if NETLIST.is_file() else pytest.fail(f"{NETLIST} is missing; run make first")
    for name, units in (("tl_scaler_dense", 2), ("tl_scaler_sparse", 4)):
        cell = variant(text, name, units)
        size = parts_of(text, "D2")
        for device in ("D1", "M3", "D2", "M4"):
            count = len(re.findall(rf"\nx{device}[A-Z]{{1,2}}\n", cell))
            assert count == size * (units if device in ("D2", "M4") else 2), (name, device)
            cascodes = len(re.findall(rf"\nx{device}CAS[A-Z]+\n", cell))
            assert cascodes == (units if device in ("D2", "M4") else 2), (name, device)
