import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def run_ci(tmp_path, pdk_root):
    # apt-get is replaced by a script that logs its call and fails
    tools = tmp_path / "bin"
    tools.mkdir()
    shutil.copy(CASES / "apt-get.sh", tools / "apt-get")
    (tools / "apt-get").chmod(0o755)

    environment = {name: setting for name, setting in os.environ.items() if name != "PDK_ROOT"}
    environment["PATH"] = f"{tools}{os.pathsep}{os.environ['PATH']}"
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    result = subprocess.run(
        ["bash", ".ci/run"], cwd=ROOT, env=environment,
        stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    return result, (tools / "apt-get.calls").exists()


@pytest.mark.parametrize("pdk_root, message", [
    (None, "PDK_ROOT is not set"),
    ("", "PDK_ROOT is not set"),
    ("empty", "missing kit sky130A under PDK_ROOT="),
])
def test_ci_without_kit_stops_before_apt_get(tmp_path, pdk_root, message):
    if pdk_root == "empty":
        pdk_root = tmp_path / "pdk"
        pdk_root.mkdir()
    result, installed = run_ci(tmp_path, pdk_root)
    assert result.returncode != 0
    assert message in result.stderr
    assert not installed


def test_ci_with_kit_goes_on_to_apt_get(tmp_path):
    (tmp_path / "pdk" / "sky130A").mkdir(parents=True)
    result, installed = run_ci(tmp_path, tmp_path / "pdk")
    assert result.returncode != 0
    assert installed
    assert "PDK_ROOT" not in result.stderr
