import json
import math
import os
import re
import tempfile
from pathlib import Path

from ophelin import spice

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CACHE = spice.ROOT / "build" / "cache" / "slope_factor.json"


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def slope_deck(library, device, w, l, units, current, temp, vsd):
    low = math.log10(current) - 0.5
    instances = [
        f"x{index} d g s s sky130_fd_pr__{device} w={w:g} l={l:g}" for index in range(units)
    ]
    return "\n".join([
        f"slope factor of {device}, bulk tied to source",
        library,
        f".option {spice.OPTIONS}",
        f".temp {temp:g}",
        "vs s 0 3.3",
        "vg s g 0",
        f"vd s d {vsd:g}",
        *instances,
        ".control",
        "dc vg 0.1 1.6 0.001",
        "let lg = log10(abs(i(vd)) + 1e-30)",
        f"meas dc vsg_low find v-sweep when lg={low:.6f}",
        f"meas dc vsg_high find v-sweep when lg={low + 1:.6f}",
        ".endc",
        ".end",
    ]) + "\n"


def slope_factor(w, l, current, temp=27.0, corner="tt", units=1, vsd=0.2,
                 kit="sky130A", device="pfet_g5v0d10v5", cache=CACHE):
    if not device.startswith("pfet"):
        raise ValueError(f"the slope run drives a PMOS only, not {device}")
    library = spice.model_library(kit, corner)

    key = f"{kit}|{device}|w={w:g}|l={l:g}|units={units}|i={current:.6e}|t={temp:g}|{corner}|vsd={vsd:g}"
    cache = Path(cache)
    table = json.loads(cache.read_text()) if cache.is_file() else {}
    if key in table:
        return table[key]["n"]

    deck = slope_deck(library, device, w, l, units, current, temp, vsd)
    figures = spice.run(deck, need=("vsg_low", "vsg_high"))

    swing = figures["vsg_high"] - figures["vsg_low"]
    n = swing / (thermal_voltage(temp) * math.log(10))

    # reread before writing, since another worker may have added entries
    table = json.loads(cache.read_text()) if cache.is_file() else {}
    table[key] = {"n": n, "vsg_low": figures["vsg_low"], "vsg_high": figures["vsg_high"]}
    cache.parent.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(dir=cache.parent, suffix=".json")
    with os.fdopen(handle, "w") as stream:
        json.dump(table, stream, indent=1, sort_keys=True)
    os.replace(scratch, cache)
    return n


SEED_N = 2.0


def settled_slope_factor(current_of, w, l, temp=27.0, corner="tt", units=1, vsd=0.2,
                         kit="sky130A", device="pfet_g5v0d10v5", cache=CACHE):
    """n at the bias current that n itself sets, with the runs that led to it."""
    n, runs = SEED_N, []
    for _ in range(4):
        current = current_of(n)
        update = slope_factor(w, l, current, temp, corner, units=units, vsd=vsd,
                              kit=kit, device=device, cache=cache)
        runs.append((current, update))
        settled = abs(update - n) < 5e-3 * n
        n = update
        if settled:
            return n, tuple(runs)
    raise spice.SpiceError(f"slope factor did not settle: {runs}")


# model bins

BIN_TOLERANCE = 0.005


def model_bins(device, kit="sky130A", models=None):
    """Length and width ranges, in um, of every bin of a kit device's model."""
    path = Path(models) if models else spice.kit_file(kit, "libs.tech/combined/continuous/models_fet.spice")
    if not path.is_file():
        raise spice.KitError(f"model file {path} does not exist")
    text = path.read_text()
    subckt = re.search(rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not subckt:
        raise spice.KitError(f"{path} has no subcircuit sky130_fd_pr__{device}")
    element = re.search(r"^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)", subckt.group(0), re.MULTILINE)
    if not element:
        raise spice.KitError(f"sky130_fd_pr__{device} in {path} has no transistor")
    bins = []
    for model in re.finditer(rf"^\.model\s+{element[1]}\.\d+\s+\w+(.*?)(?=^\.model|^\.ends|\Z)", text, re.MULTILINE | re.DOTALL):
        limits = dict(re.findall(r"\b([lw]m(?:in|ax))\s*=\s*(\S+)", model.group(1)))
        if set(limits) != {"lmin", "lmax", "wmin", "wmax"}:
            raise spice.KitError(f"a bin of {element[1]} in {path} lacks its length or width range")
        bins.append({key: float(number) * 1e6 for key, number in limits.items()})
    if not bins:
        raise spice.KitError(f"{path} has no bins of {element[1]}")
    return bins


def bin_edge(w, l, bins):
    """Name the bin edge that a size sits on, or None when it lies inside one bin."""
    for size, low, high, name in ((l, "lmin", "lmax", "l"), (w, "wmin", "wmax", "w")):
        for edge in sorted({round(item[key], 6) for item in bins for key in (low, high)}):
            if abs(size - edge) < BIN_TOLERANCE:
                return f"{name} = {size:g} um is on the model bin edge at {edge:g} um"
    if not any(item["lmin"] <= l < item["lmax"] and item["wmin"] <= w < item["wmax"] for item in bins):
        return f"w = {w:g} um, l = {l:g} um lies in no model bin"
    return None
