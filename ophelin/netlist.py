"""Schematics from the cell generators, written by Hdl21 in its own venv or as plain SPICE."""

import os
import re
import subprocess
import sys
from pathlib import Path

from ophelin import devices, spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = {
    "lossy_integrator": ["VDD", "VSS", "IREF", "IIN", "IOUT"],
    "tl_scaler_k": ["VDD", "VSS", "IREF", "IIN", "IOUT"],
    "tl_scaler_a": ["VDD", "VSS", "IREF", "IIN", "IOUT"],
    "paper_notch": ["VCC", "VSS", "IIN", "IOUT"],
    "ftrim": ["VDD", "VSS", "IREF", *(f"FTRIM{bit}" for bit in range(6)), "IOUT"],
    "ktrim": ["VDD", "VSS", "IREF", *(f"KTRIM{bit}" for bit in range(7)), "IOUT1", "IOUT2"],
    "lognotch": ["VDD", "VSS", "IREF", "IIN", "IOUT", *(f"KTRIM{bit}" for bit in range(7)),
                 *(f"FTRIM{bit}" for bit in range(6))],
}
# one generator and design file can hold several cells
GENERATORS = {"tl_scaler_k": "tl_scaler", "tl_scaler_a": "tl_scaler", "ftrim": "trims", "ktrim": "trims"}
# a cell whose design is the mapped result of ophelin design, not a size file
MAPPED = {"paper_notch": "paper_notch.json"}
WRITERS = ("hdl21", "plain")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class NetlistError(RuntimeError):
    pass


def writer_of(name=None):
    name = name or os.environ.get("OPHELIN_WRITER") or "hdl21"
    if name not in WRITERS:
        raise NetlistError(f"no netlist writer {name!r}; OPHELIN_WRITER takes {' or '.join(WRITERS)}")
    return name


def generate(cell, design=None, output=None, python=None, generator=None, writer=None):
    if cell not in CELLS:
        raise NetlistError(f"no generator for cell {cell}")
    writer = writer_of(writer)
    source = GENERATORS.get(cell, cell)
    default = ROOT / "build" / "design" / MAPPED[cell] if cell in MAPPED else ROOT / "designs" / f"{source}.toml"
    design = Path(design or default)
    output = Path(output or ROOT / "build" / "netlist" / f"{cell}.spice")
    # the plain writer needs no Hdl21, so it runs in Ophelin's own Python
    if python is None:
        python = ROOT / ".venv-hdl21" / "bin" / "python" if writer == "hdl21" else sys.executable
    python = Path(python)
    generator = Path(generator or ROOT / "generators" / f"{source}.py")
    venv = "Hdl21 venv (run make)" if writer == "hdl21" else "Python"
    for path, what in [(design, "design file"), (python, venv), (generator, "generator")]:
        if not path.exists():
            raise NetlistError(f"{what} missing: {path}")

    # a stale netlist must not survive a failed run
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    result = subprocess.run([str(python), str(generator), str(design), str(output), cell, "--writer", writer],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise NetlistError(f"generator {generator.name} failed:\n{result.stderr.strip()}")
    if not output.exists() or output.stat().st_size == 0:
        raise NetlistError(f"generator {generator.name} wrote no netlist to {output}")
    check(output, cell)
    check_numbers(output)
    return output


def check(path, cell, models=None):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{cell}(?!\S)\s*\n?((?:\+.*\n|[^\n*.]+\n?)*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise NetlistError(f"{path} holds no subcircuit {cell}")
    header = re.sub(r"^\+", " ", match.group(1), flags=re.MULTILINE).split()
    ports = header[:len(CELLS[cell])]
    if ports != CELLS[cell]:
        raise NetlistError(f"{path}: ports of {cell} are {ports}, expected {CELLS[cell]}")
    if not re.search(rf"^\.ends", text, re.IGNORECASE | re.MULTILINE):
        raise NetlistError(f"{path}: subcircuit {cell} is not closed")
    check_bins(path, text, models)


def check_numbers(path):
    """Every parameter of a kit device written as a plain number.

    The kit asks ngspice for the hsa compatibility mode, in which a quoted value or a formula is evaluated
    for each instance as the kit's subcircuits are expanded, and a block's load then takes ten times as long."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = []
    for line in text.splitlines():
        device = re.match(r"\s*(x\S*)\s.*?\bsky130_fd_pr__\w+(.*)", line, re.IGNORECASE)
        if not device:
            continue
        for key, value in re.findall(r"([^\s=]+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]*)", device[2]):
            if not NUMBER.fullmatch(value):
                found.append(f"{device[1]}: {key}={value}")
    if found:
        more = f" and {len(found) - 5} more" if len(found) > 5 else ""
        raise NetlistError(f"{path}: kit device parameters that are not plain numbers: {', '.join(found[:5])}{more}")


def read_subcircuits(path):
    """Every subcircuit of a netlist with its instances, each as its model, nets and parameters, by name."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    subcircuits, cell = {}, None
    for line in text.splitlines():
        words = re.findall(r"[^\s=]+='[^']*'|[^\s=]+=\S+|\S+", re.sub(r"\s*=\s*", "=", line))
        keyword = words[0].lower() if words else ""

        # subcircuit bounds
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: a .subckt line without a name")
            if cell is not None:
                raise NetlistError(f"{path}: subcircuit {words[1]} opens inside subcircuit {cell}")
            cell = words[1].lower()
            if cell in subcircuits:
                raise NetlistError(f"{path}: two subcircuits named {words[1]}")
            subcircuits[cell] = {}
            continue
        if keyword == ".ends":
            if cell is None:
                raise NetlistError(f"{path}: .ends outside any subcircuit")
            if len(words) > 1 and words[1].lower() != cell:
                raise NetlistError(f"{path}: .ends {words[1]} closes subcircuit {cell}")
            if not subcircuits[cell]:
                raise NetlistError(f"{path}: subcircuit {cell} holds no instance")
            cell = None
            continue
        if not words or words[0][0] in "*." or not words[0][0].isalpha():
            continue

        # one instance
        name, rest = words[0], words[1:]
        if cell is None:
            raise NetlistError(f"{path}: the instance {name} lies outside any subcircuit")
        # primitive devices carry their value or model last and positionally
        fields = [word for word in rest if "=" not in word]
        settings = [word for word in rest if "=" in word]
        if len(fields) < 3 or fields != rest[:len(fields)]:
            raise NetlistError(f"{path}: cannot read the instance {name}")
        params = {}
        for setting in settings:
            key, _, value = setting.partition("=")
            params[key.lower()] = normal(value)
        instances = subcircuits[cell]
        if name.lower() in instances:
            raise NetlistError(f"{path}: two instances named {name} in subcircuit {cell}")
        instances[name.lower()] = {"model": normal(fields[-1]), "nets": tuple(fields[:-1]), "params": params}
    if cell is not None:
        raise NetlistError(f"{path}: subcircuit {cell} is not closed")
    if not subcircuits:
        raise NetlistError(f"{path} holds no instance")
    return subcircuits


def read_instances(path, cell=None):
    """The instances of the subcircuit cell, or of the netlist's only subcircuit."""
    subcircuits = read_subcircuits(path)
    if cell is None:
        if len(subcircuits) > 1:
            raise NetlistError(f"{path} holds the subcircuits {', '.join(subcircuits)}; name one as cell")
        return next(iter(subcircuits.values()))
    if cell.lower() not in subcircuits:
        raise NetlistError(f"{path} holds no subcircuit {cell}")
    return subcircuits[cell.lower()]


def normal(value):
    value = value.strip("'\"")
    try:
        return float(spice.value(value))
    except ValueError:
        return re.sub(r"\s+", "", value).lower()


def check_bins(path, text, models=None):
    # a size on a bin edge takes either bin's model depending on how its number is written,
    # so the schematic and the extracted netlist can simulate different devices
    text = re.sub(r"\n\+", " ", text)
    bins, edges = {}, []
    for line in text.splitlines():
        if line[:1].lower() != "x" or "fet_g5v0d10v5" not in line:
            continue
        device = re.search(r"sky130_fd_pr__(\w+)", line)
        sizes = {key: re.search(rf"\b{key}\s*=\s*'?([-+.\deE]+)'?", line) for key in ("w", "l")}
        try:
            w, l = float(sizes["w"][1]), float(sizes["l"][1])
        except (TypeError, ValueError):
            device = None
        if not device:
            raise NetlistError(f"{path}: cannot read the device or size of {line.split()[0]}")
        try:
            if device[1] not in bins:
                bins[device[1]] = devices.model_bins(device[1], models=models)
        except spice.KitError as error:
            raise NetlistError(str(error)) from error
        edge = devices.bin_edge(w, l, bins[device[1]])
        if edge:
            edges.append(f"{line.split()[0]}: {edge}")
    if edges:
        raise NetlistError(f"{path}: devices on a model bin edge\n" + "\n".join(edges))
