import os
import shutil
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")
VENVS = (".venv", ".venv-hdl21")
LEFT_OUT = {"build", ".git", ".pytest_cache", *VENVS}
COMPARED = ("design", "gds", "netlist", "nodeset")
BGNLIB, ENDLIB, BGNSTR = 0x01, 0x04, 0x05


def stable_records(path):
    """The records of a GDS file, with the modification date of the library and of every structure set to zero.
    Magic stamps those with the time of writing, and no setting of it changes that."""
    data = Path(path).read_bytes()
    records, offset = [], 0
    while offset < len(data):
        if offset + 4 > len(data):
            raise ValueError(f"{path} ends inside a record at byte {offset}")
        size, kind = struct.unpack_from(">HB", data, offset)
        if size < 4 or offset + size > len(data):
            raise ValueError(f"{path} has a garbled record at byte {offset}")
        body = data[offset + 4:offset + size]
        if kind in (BGNLIB, BGNSTR):
            body = body[:12] + bytes(len(body) - 12)
        records.append((kind, body))
        offset += size
        if kind == ENDLIB:
            if data[offset:].strip(b"\0"):
                raise ValueError(f"{path} holds more than padding after its end")
            return records
    raise ValueError(f"{path} has no end of library")


def outputs(build):
    found = [path for folder in COMPARED for path in (build / folder).rglob("*") if path.is_file()]
    return sorted(path.relative_to(build) for path in found + list((build / "layout").glob("*.groups.json")))


def settings(**extra):
    # nothing of a calling make (its jobserver, its variables) reaches these runs
    inherited = {name: value for name, value in os.environ.items()
                 if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "PYTHONPATH")}
    return {**inherited, **extra}


def make(folder, *arguments, environment):
    return subprocess.run([MAKE, "-C", str(folder), *arguments], env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)


def tail(result):
    return "\n".join((result.stdout + result.stderr).splitlines()[-20:])


def left_out(folder, names):
    top = Path(folder) == ROOT
    return [name for name in names if name == "__pycache__" or (top and (name in LEFT_OUT or name.endswith(".egg-info")))]


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """The tree's own serial build and a make -j4 of a copy without build/, which shares the tree's venvs."""
    stamp = ROOT / "build" / "netlist" / ".writer"
    writer = stamp.read_text().strip() if stamp.is_file() else os.environ.get("OPHELIN_WRITER") or "hdl21"
    serial = make(ROOT, f"WRITER={writer}", "all", environment=settings())
    assert serial.returncode == 0, f"make in {ROOT} failed:\n{tail(serial)}"

    copy = tmp_path_factory.mktemp("parallel") / "tree"
    shutil.copytree(ROOT, copy, symlinks=True, ignore=left_out)
    for venv in VENVS:
        if (ROOT / venv).is_dir():
            (copy / venv).symlink_to(ROOT / venv)
    environment = settings(PYTHONPATH=str(copy))

    # a stale venv would be installed again through the link, into the tree's own venv
    done = [f"{venv}/.done" for venv in VENVS if (copy / venv).is_dir()]
    fresh = make(copy, "-q", *done, environment=environment)
    assert fresh.returncode == 0, f"the venvs of {ROOT} are not up to date with the tree; run make first"

    # the venvs hold an editable install of the tree, so the copy's code must come first on the path
    modules = subprocess.run([str(copy / ".venv" / "bin" / "python"), "-c",
                              "import importlib, pkgutil, ophelin\n"
                              "print(ophelin.__file__)\n"
                              "for module in pkgutil.iter_modules(ophelin.__path__):\n"
                              "    print(importlib.import_module('ophelin.' + module.name).__file__)"],
                             cwd=copy.parent, env=environment, capture_output=True, text=True)
    assert modules.returncode == 0, modules.stderr
    files = [Path(line) for line in modules.stdout.split()]
    assert len(files) > 10
    strays = [str(path) for path in files if not path.resolve().is_relative_to(copy)]
    assert not strays, f"the copy's venv imports modules from outside the copy: {', '.join(strays)}"

    before = {path: (ROOT / "build" / path).stat().st_mtime_ns for path in outputs(ROOT / "build")}
    parallel = make(copy, "-j4", f"WRITER={writer}", "all", environment=environment)
    assert parallel.returncode == 0, f"make -j4 in the copy failed:\n{tail(parallel)}"
    shutil.copytree(copy / "build", copy / "parallel")

    # a nodeset starts from the one it replaces, so the tree's own can differ from a clean build's in the last
    # digit; the serial nodeset is made again in the copy, from none
    shutil.rmtree(copy / "build" / "nodeset")
    again = make(copy, f"WRITER={writer}", "nodeset", environment=environment)
    assert again.returncode == 0, f"make nodeset in the copy failed:\n{tail(again)}"

    listed = make(copy, "-s", "--eval", "listed: ; @echo $(NETLISTS) $(LAYOUTS)", "listed", environment=environment)
    assert listed.returncode == 0, listed.stderr
    return {"copy": copy, "before": before,
            "listed": [Path(name).relative_to("build") for name in listed.stdout.split()]}


def serial_of(builds, path):
    return (builds["copy"] / "build" if path.parts[0] == "nodeset" else ROOT / "build") / path


def test_parallel_build_leaves_the_tree_alone(builds):
    after = {path: (ROOT / "build" / path).stat().st_mtime_ns for path in builds["before"]}
    assert after == builds["before"]


def test_parallel_build_makes_every_output(builds):
    made = outputs(builds["copy"] / "parallel")
    assert set(builds["listed"]) <= set(made)
    assert any(path.parts[0] == "nodeset" for path in made)
    assert any(path.parts[0] == "design" for path in made)
    assert all(Path("layout", f"{path.stem}.groups.json") in made for path in made if path.suffix == ".gds")


def test_parallel_build_is_the_serial_build(builds):
    differing = []
    for path in outputs(builds["copy"] / "parallel"):
        serial, parallel = serial_of(builds, path), builds["copy"] / "parallel" / path
        if not serial.is_file():
            differing.append(f"{path} (no serial build)")
        elif path.suffix == ".gds":
            if stable_records(serial) != stable_records(parallel):
                differing.append(str(path))
        elif serial.read_bytes() != parallel.read_bytes():
            differing.append(str(path))
    assert not differing, f"make -j4 and make differ in {', '.join(differing)}"


def gds(path, *records):
    data = b"".join(struct.pack(">HBB", 4 + len(body), kind, 2) + body for kind, body in records)
    path.write_bytes(data)
    return path


def test_gds_dates_of_writing_are_set_aside(tmp_path):
    first = gds(tmp_path / "first.gds", (BGNLIB, bytes(12) + bytes(range(12))), (ENDLIB, b""))
    second = gds(tmp_path / "second.gds", (BGNLIB, bytes(12) + bytes(range(1, 13))), (ENDLIB, b""))
    assert stable_records(first) == stable_records(second)
    created = gds(tmp_path / "created.gds", (BGNLIB, bytes(range(1, 13)) + bytes(range(12))), (ENDLIB, b""))
    assert stable_records(first) != stable_records(created)


@pytest.mark.parametrize("data, message", [
    (b"\x00\x06\x01", "ends inside a record"),
    (b"\x00\x02\x01\x02", "garbled record"),
    (b"\x00\x04\x00\x02", "no end of library"),
    (b"\x00\x04\x04\x00junk", "more than padding"),
])
def test_garbled_gds_fails(tmp_path, data, message):
    path = tmp_path / "cell.gds"
    path.write_bytes(data)
    with pytest.raises(ValueError, match=message):
        stable_records(path)
