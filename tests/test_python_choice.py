import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")
NEED = "ophelin's venvs need Python 3.11 or 3.12"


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
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    return subprocess.run([MAKE, "-s", "-C", str(ROOT), "python", *arguments], env=environment(folder, tmp_path),
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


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


@pytest.mark.parametrize("stand_ins, named", [
    ({"python3": "3.13.5"}, "python3 (3.13.5)"),
    ({"python3": "3.10.12"}, "python3 (3.10.12)"),
    ({"python3.12": None, "python3": "3.13.0"}, "python3.12 (does not report a version), python3 (3.13.0)"),
    ({"python3": "4.0.1"}, "python3 (4.0.1)"),
    ({}, "found on the PATH: none"),
])
def test_no_choice_names_need_and_versions(tmp_path, stand_ins, named):
    for name, version in stand_ins.items():
        stand_in(tmp_path / "bin", name, version)
    result = choose(tmp_path)
    assert result.returncode != 0
    assert NEED in result.stderr
    assert named in result.stderr


def test_garbled_reply_is_no_choice(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "python3").write_text("#!/bin/sh\necho 'Python three'\n")
    (folder / "python3").chmod(0o755)
    result = choose(tmp_path)
    assert result.returncode != 0
    assert "python3 (does not report a version)" in result.stderr


def test_override_is_taken(tmp_path):
    stand_in(tmp_path / "bin", "python3", "3.13.5")
    result = choose(tmp_path, "PYTHON=/opt/some/python")
    assert result.returncode == 0
    assert result.stdout.strip() == "/opt/some/python"


def test_no_choice_stops_before_a_venv(tmp_path):
    copy = tmp_path / "copy"
    (copy / "generators").mkdir(parents=True)
    for name in ("Makefile", "pyproject.toml", "generators/requirements.txt"):
        shutil.copy(ROOT / name, copy / name)
    shutil.copytree(ROOT / "tools", copy / "tools")
    stand_in(tmp_path / "bin", "python3", "3.13.5")
    result = subprocess.run([MAKE, "-s", "-C", str(copy), "venvs"], env=environment(tmp_path / "bin", tmp_path),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode != 0
    assert NEED in result.stderr
    assert not (copy / ".venv").exists()
    assert not (copy / ".venv-hdl21").exists()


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


def test_ci_without_choice_fails_with_the_message(tmp_path):
    stand_in(tmp_path / "bin", "python3", "3.13.5")
    result, calls = run_ci(tmp_path)
    assert result.returncode != 0
    assert NEED in result.stderr
    assert "venv" not in calls


def test_ci_installs_a_served_interpreter(tmp_path):
    stand_in(tmp_path / "bin", "python3", "3.13.5")
    result, calls = run_ci(tmp_path, served=("python3.12-venv",))
    # the stand-in apt-get installs nothing, so the chooser still stops the run
    assert "install -y -qq python3.12-venv" in calls
    assert result.returncode != 0
    assert NEED in result.stderr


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
