import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "runs"

OPTIONS = "gmin=1e-15 abstol=1e-16 reltol=1e-5"

# ngspice bounds its own iterations at each point, while the length of a transient is capped here
TIME_POINTS = 10_000_000

# the kit's combined models need the hsa compatibility mode
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")
FAILURE = re.compile(
    r"^\s*error\b|failed!|checkvalid|interrupted|aborted|no simulations run"
    r"|not a valid|can't find model|timestep too small|singular matrix|dc solution failed",
    re.IGNORECASE,
)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SpiceError(RuntimeError):
    pass


class KitError(RuntimeError):
    pass


class TableError(SpiceError):
    pass


def kit_file(kit, relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's model files cannot be found")
    path = Path(root) / kit / relative
    if not path.is_file():
        raise KitError(f"kit file {path} does not exist (kit {kit!r} under PDK_ROOT={root})")
    return path


def model_library(kit, corner, library=None):
    """The lines of the kit's library section of a corner, with its includes as absolute paths.

    ngspice took 5 s to read a block's models through `.lib FILE SECTION`, and 0.7 s through the section's
    own parameters and includes, which is how sign-off reads them."""
    library = Path(library) if library else kit_file(kit, "libs.tech/combined/sky130.lib.spice")
    found = re.search(rf"^\.lib\s+{re.escape(corner)}\s*\n(.*?)^\.endl\b[^\n]*$", library.read_text(),
                      re.MULTILINE | re.DOTALL)
    if not found:
        raise KitError(f"corner {corner!r} is not a section of {library}")
    lines = []
    for line in found.group(1).splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include" and len(words) == 2:
            path = Path(words[1].strip("'\""))
            lines.append(f".include {path if path.is_absolute() else library.parent / path}")
        elif keyword == ".param":
            lines.append(line.strip())
        else:
            raise KitError(f"section {corner} of {library} holds a line that is neither .param nor one .include: {line.strip()!r}")
    if not any(line.startswith(".include") for line in lines):
        raise KitError(f"section {corner} of {library} includes no model file")
    return "\n".join(lines)


def value(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def deck_params(text):
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, setting in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                params[name] = setting
    return params


def parse_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def time_points(deck):
    largest = 0.0
    for line in deck.splitlines():
        words = line.split()
        if not words or words[0].lower() not in ("tran", ".tran"):
            continue
        arguments = words[1:]
        if arguments and arguments[-1].lower() == "uic":
            arguments.pop()
        try:
            numbers = [value(word) for word in arguments]
        except ValueError:
            numbers = []
        if not 2 <= len(numbers) <= 4 or min(numbers[:2]) <= 0:
            raise SpiceError(f"cannot read the step and stop time of {line.strip()!r}")
        step, stop = numbers[:2]
        if len(numbers) == 4 and numbers[3] > 0:
            step = min(step, numbers[3])
        largest = max(largest, stop / step)
    return largest


def write_whole(path, text):
    """Write a file that another command may be reading at the time, so the reader sees the old text or the new."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(scratch, path)


def check_seed(seed, what="seed"):
    # ngspice ignores a seed of 0 or less and keeps its own default
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed < 2**31:
        raise ValueError(f"{what} must be a whole number from 1 to {2**31 - 1}, not {seed!r}")


def run(deck, folder=None, need=(), seed=None, files=()):
    """The figures that a deck prints, and with files the text of each named file it writes."""
    if seed is not None:
        check_seed(seed)

    points = time_points(deck)
    if points > TIME_POINTS:
        raise SpiceError(
            f"the transient asks for {points:.3g} time points, more than the {TIME_POINTS:.0e} allowed"
        )

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice not found on PATH")

    # a folder made here is removed after success and kept for a failed run
    own = folder is None
    if own:
        RUNS.mkdir(parents=True, exist_ok=True)
        folder = tempfile.mkdtemp(prefix="run-", dir=RUNS)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = SPICEINIT if seed is None else SPICEINIT + f"set rndseed={seed}\n"
    (folder / ".spiceinit").write_text(init)
    # rndseed reaches the draws of the control section only, and .option seed those of .param
    if seed is not None:
        title, _, body = deck.partition("\n")
        deck = f"{title}\n.option seed={seed}\n{body}"
    (folder / "run.sp").write_text(deck)

    # benches include the design step's parameters as $ROOT/build/design/..., as signoff runs them
    environment = os.environ | {"OMP_NUM_THREADS": "1", "ROOT": str(ROOT)}
    result = subprocess.run(
        [ngspice, "-b", "run.sp"], cwd=folder, env=environment,
        stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )

    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    problems = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode < 0:
        problems.insert(0, f"ended by signal {-result.returncode}")
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit status {result.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {detail}")

    figures = parse_figures(result.stdout)
    missing = [name for name in need if name not in figures]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)} in {folder}/run.log")

    texts = {}
    for name in files:
        path = folder / name
        if not path.is_file():
            raise SpiceError(f"ngspice wrote no {name} in {folder}")
        texts[name] = path.read_text()

    if own:
        shutil.rmtree(folder)
    return (figures, texts) if files else figures


def cell_deck(bench, netlist, kit="sky130A", corner="tt", temp=27.0, vdd=3.3,
              params=None, options=OPTIONS):
    lines = Path(bench).read_text().splitlines()
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if body and body[-1].strip().lower() == ".end":
        body.pop()

    # overrides follow the body, because the last .param of a name wins
    overrides = {"vdd": vdd} | (params or {})
    # a bench of ideal devices declares its own models and takes no kit
    header = [
        f"* {Path(bench).stem} at {corner or 'its own models'}, {vdd:g} V, {temp:g} C",
        *([model_library(kit, corner)] if kit else []),
        f".option {options}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        *(f".include {Path(path).resolve()}" for path in ([netlist] if isinstance(netlist, (str, Path)) else netlist)),
    ]
    tail = [f".param {name}={setting}" for name, setting in overrides.items()]
    return "\n".join(header + body + tail + [".end"]) + "\n"


def read_wrdata(text, columns, where):
    """Columns of a file that wrdata wrote with wr_vecnames and wr_singlescale, as arrays."""
    if text is None or not text.strip():
        raise TableError(f"{where} is missing or empty")
    lines = text.strip().splitlines()
    names = lines[0].split()
    if names != list(columns):
        raise TableError(f"{where}: columns are {names}, expected {list(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(columns) or not all(math.isfinite(value) for value in row):
            raise TableError(f"{where}, line {number}: cannot read {line.strip()!r}")
        rows.append(row)
    if len(rows) < 3:
        raise TableError(f"{where} holds {len(rows)} rows, too few to measure")
    table = numpy.array(rows).T
    if numpy.any(numpy.diff(table[0]) <= 0):
        raise TableError(f"{where}: {columns[0]} does not rise from row to row")
    return table
