import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")
HDL21_NEED = "ophelin's venvs need Python 3.11 or 3.12"
NEED = "ophelin needs Python 3.11 or a later 3.x, and 3.11 or 3.12 for the Hdl21 writer"
PLAIN = "make builds with the plain SPICE writer on"
CHECK_NEED = "compares the Hdl21 and plain writers and needs both"


def stand_in(folder, name, version, other=0):
    """A stand-in interpreter: it answers --version with the version given (or exits 127
    without one, as a pyenv shim of a missing version does) and exits with other to anything else."""
    folder.mkdir(exist_ok=True)
    reply = f'echo "Python {version}"; exit 0' if version else "exit 127"
    path = folder / name
    path.write_text(f'#!/bin/sh\ncase "$1" in --version) {reply};; esac\nexit {other}\n')
    path.chmod(0o755)


def environment(folder, home):
    # only the stand-ins are on the PATH, and nothing of the caller's Python setting
    settings = {name: value for name, value in os.environ.items()
                if name not in ("PYTHON", "PATH", "HOME", "MAKEFLAGS", "MAKELEVEL")}
    return {**settings, "PATH": str(folder), "HOME": str(home)}


def choose(tmp_path, *arguments):
    return make(tmp_path, ROOT, "python", *arguments)


def make(tmp_path, folder, *arguments):
    (tmp_path / "bin").mkdir(exist_ok=True)
    return subprocess.run([MAKE, "-s", "-C", str(folder), *arguments], env=environment(tmp_path / "bin", tmp_path),
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


def copy_of_tree(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", ".venv", ".venv-hdl21", "__pycache__",
                                                              ".pytest_cache", "*.egg-info"))
    return copy


@pytest.mark.parametrize("stand_ins, chosen", [
    ({"python3": "3.13.5", "python3.11": "3.11.2"}, "python3.11"),
    ({"python3.12": "3.12.3", "python3.11": "3.11.2"}, "python3.12"),
    ({"python3.11": "3.11.2", "python3.12": "3.12.3"}, "python3.12"),
    ({"python3.12": None, "python3": "3.12.3"}, "python3"),
    ({"python3": "3.11.9"}, "python3"),
])
def test_choice(tmp_path, stand_ins, chosen):
    for name, version in stand_ins.items():
        stand_in(tmp_path / "bin", name, version)
    result = choose(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == chosen
    assert PLAIN not in result.stderr


@pytest.mark.parametrize("stand_ins, named", [
    ({"python3": "3.13.5"}, "python3 (3.13.5)"),
    ({"python3": "3.10.12"}, "python3 (3.10.12)"),
    ({"python3.12": None, "python3": "3.13.0"}, "python3.12 (does not report a version), python3 (3.13.0)"),
    ({"python3": "4.0.1"}, "python3 (4.0.1)"),
    ({}, "found on the PATH: none"),
])
def test_hdl21_writer_without_choice_names_need_and_versions(tmp_path, stand_ins, named):
    for name, version in stand_ins.items():
        stand_in(tmp_path / "bin", name, version)
    result = choose(tmp_path, "WRITER=hdl21")
    assert result.returncode != 0
    assert HDL21_NEED in result.stderr
    assert named in result.stderr
    assert PLAIN not in result.stderr


@pytest.mark.parametrize("stand_ins, named", [
    ({"python3": "3.13.0"}, "python3 (3.13.0)"),
    ({"python3": "3.14.2"}, "python3 (3.14.2)"),
    ({"python3.12": None, "python3": "3.13.5"}, "python3.12 (does not report a version), python3 (3.13.5)"),
])
@pytest.mark.parametrize("writer", [[], ["WRITER=plain"]])
def test_without_hdl21_python3_takes_the_plain_writer(tmp_path, stand_ins, named, writer):
    for name, version in stand_ins.items():
        stand_in(tmp_path / "bin", name, version)
    result = choose(tmp_path, *writer)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "python3"
    assert result.stderr.count(PLAIN) == 1
    assert f"found on the PATH: {named}" in result.stderr


@pytest.mark.parametrize("stand_ins, named", [
    ({"python3": "3.10.12"}, "python3 (3.10.12)"),
    ({"python3": "3.1x.0"}, "python3 (3.1x.0)"),
    ({"python3": "4.0.1"}, "python3 (4.0.1)"),
    ({"python3.13": "3.13.5"}, "found on the PATH: none"),
    ({}, "found on the PATH: none"),
])
def test_no_interpreter_names_need_and_versions(tmp_path, stand_ins, named):
    for name, version in stand_ins.items():
        stand_in(tmp_path / "bin", name, version)
    result = choose(tmp_path)
    assert result.returncode != 0
    assert result.stderr.count(NEED) == 1
    assert named in result.stderr
    assert PLAIN not in result.stderr


def test_garbled_reply_is_no_choice(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "python3").write_text("#!/bin/sh\necho 'Python three'\n")
    (folder / "python3").chmod(0o755)
    result = choose(tmp_path)
    assert result.returncode != 0
    assert NEED in result.stderr
    assert "python3 (does not report a version)" in result.stderr


def test_unknown_writer_without_choice_fails(tmp_path):
    stand_in(tmp_path / "bin", "python3", "3.13.5")
    result = choose(tmp_path, "WRITER=nokit")
    assert result.returncode != 0
    assert "unknown writer 'nokit'" in result.stderr


def test_override_is_taken(tmp_path):
    stand_in(tmp_path / "bin", "python3", "3.13.5")
    result = choose(tmp_path, "PYTHON=/opt/some/python")
    assert result.returncode == 0
    assert result.stdout.strip() == "/opt/some/python"


@pytest.mark.parametrize("version, arguments, need", [
    ("3.13.5", ["WRITER=hdl21"], HDL21_NEED),
    ("3.10.12", [], NEED),
])
def test_no_choice_stops_before_a_venv(tmp_path, version, arguments, need):
    copy = tmp_path / "copy"
    (copy / "generators").mkdir(parents=True)
    for name in ("Makefile", "pyproject.toml", "generators/requirements.txt"):
        shutil.copy(ROOT / name, copy / name)
    shutil.copytree(ROOT / "tools", copy / "tools")
    stand_in(tmp_path / "bin", "python3", version)
    result = make(tmp_path, copy, "venvs", *arguments)
    assert result.returncode != 0
    assert need in result.stderr
    assert f"python3 ({version})" in result.stderr
    assert not (copy / ".venv").exists()
    assert not (copy / ".venv-hdl21").exists()


# a dry run of make in a copy of the tree without build/ or venvs shows every step of the build
@pytest.mark.parametrize("stand_ins, python, writer", [
    ({"python3": "3.13.5"}, "python3", "plain"),
    ({"python3.12": "3.12.3", "python3": "3.13.5"}, "python3.12", "hdl21"),
])
def test_build_plan_follows_the_interpreter(tmp_path, stand_ins, python, writer):
    for name, version in stand_ins.items():
        stand_in(tmp_path / "bin", name, version)
    result = make(tmp_path, copy_of_tree(tmp_path), "-n")
    assert result.returncode == 0, result.stderr
    steps = result.stdout.splitlines()
    assert f"{python} -m venv .venv" in steps
    assert f"echo {writer} | cmp -s - build/netlist/.writer || echo {writer} > build/netlist/.writer" in steps
    assert ".venv/bin/ophelin netlist lognotch" in steps
    if writer == "plain":
        assert ".venv-hdl21" not in result.stdout
        assert result.stderr.count(PLAIN) == 1
        assert "found on the PATH: python3 (3.13.5)" in result.stderr
    else:
        assert f"{python} -m venv .venv-hdl21" in steps
        assert PLAIN not in result.stderr


# check and test stop when make reads the Makefile, so nothing is built and no test runs
@pytest.mark.parametrize("goal", ["check", "test"])
@pytest.mark.parametrize("arguments", [[], ["WRITER=plain"], ["WRITER=hdl21"], ["-n"]])
def test_check_without_hdl21_stops_before_the_tests(tmp_path, goal, arguments):
    stand_in(tmp_path / "bin", "python3", "3.13.5")
    copy = copy_of_tree(tmp_path)
    result = make(tmp_path, copy, goal, *arguments)
    assert result.returncode != 0
    assert f"make {goal} {CHECK_NEED}" in result.stderr
    assert HDL21_NEED in result.stderr
    assert "found on the PATH: python3 (3.13.5)" in result.stderr
    assert "pytest" not in result.stdout + result.stderr
    assert not (copy / ".venv").exists()
    assert not (copy / "build").exists()


def test_check_with_hdl21_goes_on(tmp_path):
    stand_in(tmp_path / "bin", "python3.11", "3.11.2")
    result = make(tmp_path, copy_of_tree(tmp_path), "-n", "check")
    assert result.returncode == 0, result.stderr
    steps = result.stdout.splitlines()
    assert steps.index("python3.11 -m venv .venv-hdl21") < steps.index(".venv/bin/python -m pytest -q")


# .ci/run against stand-ins: apt-get logs its calls and succeeds without installing,
# apt-cache serves only the packages named, and no EDA tool is on the PATH, so a run
# that gets past the interpreter stops at the tool check before make
def run_ci(tmp_path, served=()):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    (folder / "apt-get").write_text(f'#!/bin/sh\necho "$*" >> {tmp_path}/apt-get.calls\n')
    packages = " ".join(served)
    (folder / "apt-cache").write_text(
        f'#!/bin/sh\nfor package in {packages}; do [ "$2" = "$package" ] && exit 0; done\nexit 100\n')
    for name in ("apt-get", "apt-cache"):
        (folder / name).chmod(0o755)
    (folder / "dirname").symlink_to(shutil.which("dirname"))
    (tmp_path / "pdk" / "sky130A").mkdir(parents=True)
    settings = {**environment(folder, tmp_path), "PDK_ROOT": str(tmp_path / "pdk")}
    result = subprocess.run([shutil.which("bash"), ".ci/run"], cwd=ROOT, env=settings,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    calls = tmp_path / "apt-get.calls"
    return result, calls.read_text() if calls.exists() else ""


def test_ci_without_interpreter_fails_with_the_message(tmp_path):
    stand_in(tmp_path / "bin", "python3", "3.10.12")
    result, calls = run_ci(tmp_path)
    assert result.returncode != 0
    assert NEED in result.stderr
    assert "venv" not in calls
    assert "missing tool" not in result.stderr


def test_ci_installs_a_served_interpreter(tmp_path):
    stand_in(tmp_path / "bin", "python3", "3.13.5")
    result, calls = run_ci(tmp_path, served=("python3.12-venv",))
    # the stand-in apt-get installs nothing, so python3 stays the only interpreter
    assert "install -y -qq python3.12-venv" in calls
    assert "python3.13-venv" not in calls
    assert "venvs' interpreter: python3 (Python 3.13.5)" in result.stdout
    assert result.returncode != 0


# a Debian python3.13 makes a venv only with python3.13-venv, which Debian 13 serves
def test_ci_installs_the_venv_package_of_the_plain_writers_python(tmp_path):
    stand_in(tmp_path / "bin", "python3", "3.13.5", other=1)
    result, calls = run_ci(tmp_path, served=("python3.13-venv", "python3-venv"))
    assert "install -y -qq python3.13-venv" in calls
    assert "python3.12-venv" not in calls and "python3.11-venv" not in calls
    assert PLAIN in result.stderr
    assert "venvs' interpreter: python3 (Python 3.13.5)" in result.stdout
    assert "missing tool: ngspice" in result.stderr
    assert result.returncode != 0


def test_ci_takes_python3_with_its_venv_module(tmp_path):
    stand_in(tmp_path / "bin", "python3", "3.13.5")
    result, calls = run_ci(tmp_path)
    assert "venv" not in calls
    assert "venvs' interpreter: python3 (Python 3.13.5)" in result.stdout
    assert "missing tool: ngspice" in result.stderr
    assert result.returncode != 0


def test_ci_installs_the_venv_package_of_the_choice(tmp_path):
    stand_in(tmp_path / "bin", "python3", "3.11.2", other=1)
    result, calls = run_ci(tmp_path)
    assert "install -y -qq python3.11-venv" in calls
    assert "venvs' interpreter: python3 (Python 3.11.2)" in result.stdout
    assert "missing tool: ngspice" in result.stderr
    assert result.returncode != 0


def test_ci_takes_a_choice_with_its_venv_module(tmp_path):
    stand_in(tmp_path / "bin", "python3.11", "3.11.7")
    result, calls = run_ci(tmp_path)
    assert "venv" not in calls
    assert "venvs' interpreter: python3.11 (Python 3.11.7)" in result.stdout
    assert result.returncode != 0
