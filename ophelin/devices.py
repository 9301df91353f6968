import re
from pathlib import Path

from ophelin import spice

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


# MIM capacitors

# kit parameter prefix of each capacitor model
CAPACITORS = {"cap_mim_m3_1": "sw_cap_mim"}


def kit_parameter(text, name, source):
    number = spice.NUMBER
    pattern = rf"^\.param\s+{name}\s*=\s*\{{\s*({number})\s*\+\s*corner_factor\s*\*\s*({number})\s*\}}"
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise spice.KitError(f"{name} not found in {source}")
    # corner_factor is 1 in every section of the library
    return float(match.group(1)) + float(match.group(2))


def mim_capacitance(kit, device, w, l, count):
    if device not in CAPACITORS:
        raise spice.KitError(f"capacitor {device} is not one of {', '.join(CAPACITORS)}")
    source = spice.kit_file(kit, "libs.tech/combined/continuous/parameters_cap_nom.spice")
    text = source.read_text()
    density = kit_parameter(text, CAPACITORS[device] + "_ca", source)
    shrink = kit_parameter(text, CAPACITORS[device] + "_dw", source)
    return count * density * (w + shrink * 1e6) * (l + shrink * 1e6)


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
