"""Schematics from the Hdl21 generators, run in their own venv."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = {"lossy_integrator": ["VDD", "VSS", "IREF", "IIN", "IOUT"]}


class NetlistError(RuntimeError):
    pass


def generate(cell, design=None, output=None, python=None, generator=None):
    if cell not in CELLS:
        raise NetlistError(f"no generator for cell {cell}")
    design = Path(design or ROOT / "designs" / f"{cell}.toml")
    output = Path(output or ROOT / "build" / "netlist" / f"{cell}.spice")
    python = Path(python or ROOT / ".venv-hdl21" / "bin" / "python")
    generator = Path(generator or ROOT / "generators" / f"{cell}.py")
    for path, what in [(design, "design file"), (python, "Hdl21 venv (run make)"), (generator, "generator")]:
        if not path.exists():
            raise NetlistError(f"{what} missing: {path}")

    # a stale netlist must not survive a failed run
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    result = subprocess.run([str(python), str(generator), str(design), str(output)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise NetlistError(f"generator {generator.name} failed:\n{result.stderr.strip()}")
    if not output.exists() or output.stat().st_size == 0:
        raise NetlistError(f"generator {generator.name} wrote no netlist to {output}")
    check(output, cell)
    return output


def check(path, cell):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s*\n?((?:\+.*\n|[^\n*.]+\n?)*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise NetlistError(f"{path} holds no subcircuit {cell}")
    header = re.sub(r"^\+", " ", match.group(1), flags=re.MULTILINE).split()
    ports = header[:len(CELLS[cell])]
    if ports != CELLS[cell]:
        raise NetlistError(f"{path}: ports of {cell} are {ports}, expected {CELLS[cell]}")
    if not re.search(rf"^\.ends", text, re.IGNORECASE | re.MULTILINE):
        raise NetlistError(f"{path}: subcircuit {cell} is not closed")
