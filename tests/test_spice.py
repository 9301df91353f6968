import os
import shutil
from pathlib import Path

import pytest

from ophelin import spice

CASES = Path(__file__).parent / "cases"


def deck(name):
    return (CASES / name).read_text()


def test_figures_are_parsed(tmp_path):
    figures = spice.run(deck("divider.sp"), tmp_path / "run", need=("half",))
    assert figures["half"] == pytest.approx(1.0)
    assert (tmp_path / "run" / "run.log").is_file()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.run(deck("divider.sp"), tmp_path / "run")


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="nomodel"):
        spice.run(deck("bad_element.sp"), tmp_path / "run")


def test_failed_measure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="level"):
        spice.run(deck("failed_measure.sp"), tmp_path / "run", need=("level",))


def test_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="printed no gain"):
        spice.run(deck("divider.sp"), tmp_path / "run", need=("half", "gain"))


def test_long_transient_fails_by_count(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"1e\+10 time points"):
        spice.run(deck("long_transient.sp"), tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_short_transient_runs(tmp_path):
    figures = spice.run(deck("short_transient.sp"), tmp_path / "run", need=("settled",))
    assert figures["settled"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("line", ["tran 1n 10m", ".tran 1u 10 0 1u uic", "TRAN 1u 100m 0 10n"])
def test_transient_at_limit_is_allowed(line):
    points = spice.time_points(f"title\n{line}\n")
    assert points == pytest.approx(spice.TIME_POINTS)
    assert points <= spice.TIME_POINTS


@pytest.mark.parametrize("line", ["tran 1n 10.001m", ".tran 1u 10.001 0 1u", "tran 1u 1 0 0.1n"])
def test_transient_past_limit_fails_before_ngspice(tmp_path, monkeypatch, line):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(spice.SpiceError, match="time points"):
        spice.run(f"title\n{line}\n.end\n", tmp_path / "run")


@pytest.mark.parametrize("line", ["tran {tstep} 10m", "tran 1n", ".tran 1n 0", "tran 0 10m", "tran 1n 10m 0 1n 5"])
def test_unreadable_transient_fails(tmp_path, line):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.run(f"title\n{line}\n.end\n", tmp_path / "run")


@pytest.mark.parametrize("script, end", [
    ("ngspice_killed.sh", "ended by signal 9"),
    ("ngspice_exit.sh", "exit status 3"),
])
def test_ngspice_ending_early_fails(tmp_path, monkeypatch, script, end):
    tools = tmp_path / "bin"
    tools.mkdir()
    shutil.copy(CASES / script, tools / "ngspice")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    folder = tmp_path / "run"
    with pytest.raises(spice.SpiceError, match=end) as failure:
        spice.run(deck("divider.sp"), folder, need=("half",))
    assert str(folder) in str(failure.value)


def test_dc_iteration_limit_fails(tmp_path):
    text = deck("iteration_limit.sp")
    with pytest.raises(spice.SpiceError, match="DC solution failed"):
        spice.run(text, tmp_path / "limited")

    # the same deck settles once ngspice may iterate past its count
    figures = spice.run(text.replace("itl1=100", "itl1=1000"), tmp_path / "free", need=("vd",))
    assert figures["vd"] == pytest.approx(0.693, abs=1e-3)


def test_given_parameter_overrides_deck_default(tmp_path):
    text = spice.cell_deck(CASES / "param_bench.sp", CASES / "empty.spice", params={"vout": 0.4})
    figures = spice.run(text, tmp_path / "run", need=("held",))
    assert figures["held"] == pytest.approx(0.4)


def test_cell_deck_includes_every_netlist(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    for path in (first, second):
        path.write_text("* empty\n")
    kit = spice.model_library("sky130A", "tt").splitlines()

    def netlists(text):
        return [line for line in text.splitlines() if line.startswith(".include ") and line not in kit]

    text = spice.cell_deck(CASES / "param_bench.sp", [first, second])
    assert netlists(text) == [f".include {first.resolve()}", f".include {second.resolve()}"]
    assert netlists(spice.cell_deck(CASES / "param_bench.sp", first)) == [f".include {first.resolve()}"]


def test_spice_numbers():
    assert spice.value("0.7823n") == pytest.approx(7.823e-10)
    assert spice.value("2meg") == pytest.approx(2e6)
    assert spice.value("1e-15") == pytest.approx(1e-15)
    with pytest.raises(ValueError):
        spice.value("{iref0}")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.KitError, match="PDK_ROOT"):
        spice.model_library("sky130A", "tt")


def test_unknown_kit_fails():
    with pytest.raises(spice.KitError, match="nokit"):
        spice.model_library("nokit", "tt")


def test_library_section_comes_with_absolute_includes():
    library = CASES / "kit_library.spice"
    assert spice.model_library(None, "tt", library=library).splitlines() == [
        ".param MC_MM_SWITCH=0", ".param corner_factor=1",
        f".include {CASES / 'continuous' / 'models_fet.spice'}", f".include {CASES / 'corners' / 'tt.spice'}"]
    assert spice.model_library(None, "tt_mm", library=library).splitlines() == [
        ".param MC_MM_SWITCH=1", ".include /elsewhere/models_fet.spice"]


@pytest.mark.parametrize("corner, message", [
    ("ss", "is not a section"), ("open", "is not a section"), ("t", "is not a section"),
    ("nested", "neither .param nor one .include"), ("bare", "includes no model file"),
])
def test_library_section_missing_or_garbled_fails(corner, message):
    with pytest.raises(spice.KitError, match=message):
        spice.model_library(None, corner, library=CASES / "kit_library.spice")


def test_section_of_the_kit_names_its_corner_files():
    lines = spice.model_library("sky130A", "ss_mm").splitlines()
    assert ".param MC_MM_SWITCH=1" in lines
    assert any(line.endswith("/continuous/parameters_fet_ss.spice") for line in lines)
    assert all(Path(line.split()[1]).is_file() for line in lines if line.startswith(".include"))


def test_whole_write_replaces_the_file_and_leaves_no_scratch(tmp_path):
    path = tmp_path / "noise" / "copy.spice"
    spice.write_whole(path, "old\n")
    spice.write_whole(path, "new\n")
    assert path.read_text() == "new\n"
    assert [item.name for item in path.parent.iterdir()] == ["copy.spice"]
