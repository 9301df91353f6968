from pathlib import Path

import pytest

from ophelin import batch, cli, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_passing_bench_leaves_no_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "RUNS", tmp_path / "runs")
    assert cli.main(["sim", str(ROOT / "benches" / "integrator_op.sp")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "tt at 27 C"
    assert any(line.startswith("iout_na = ") for line in lines)
    assert list((tmp_path / "runs").iterdir()) == []


def test_failing_bench_keeps_its_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "RUNS", tmp_path / "runs")
    assert cli.main(["sim", str(CASES / "integrator_outside_sweep.sp")]) == 1
    logs = list((tmp_path / "runs").rglob("run.log"))
    assert len(logs) == 1
    assert logs[0].parent.name == "tt_27"
    assert str(logs[0].parent) in capsys.readouterr().err


def test_corners_run_as_one_batch(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "RUNS", tmp_path / "runs")
    arguments = ["sim", str(ROOT / "benches" / "integrator_op.sp"), "--corner", "tt", "--corner", "ss", "--workers", "2"]
    assert cli.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    headings = [line for line in lines if " = " not in line]
    assert headings == ["tt at 27 C", "ss at 27 C"]
    assert sum(line.startswith("iout_na = ") for line in lines) == 2


def test_runs_are_named_by_corner_and_temperature(monkeypatch, capsys):
    given = []

    def record(runs, **options):
        given.extend(runs)
        return {run.name: {"level": 1.0} for run in runs}

    monkeypatch.setattr(batch, "run", record)
    arguments = ["sim", str(ROOT / "benches" / "integrator_op.sp"), "--corner", "ff", "--corner", "ss",
                 "--temp", "-40", "--temp", "27.5"]
    assert cli.main(arguments) == 0
    assert [run.name for run in given] == ["ff_m40", "ff_27p5", "ss_m40", "ss_27p5"]
    assert ".temp -40" in given[0].deck
    assert capsys.readouterr().out.splitlines()[:2] == ["ff at -40 C", "level = 1"]


def test_garbled_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "RUNS", tmp_path / "runs")
    assert cli.main(["sim", str(ROOT / "benches" / "integrator_op.sp"), "--corner", "tt", "--corner", "t/t"]) == 1
    assert "'t/t' is not a section" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_bad_worker_count_is_refused(capsys):
    assert cli.main(["sim", str(ROOT / "benches" / "integrator_op.sp"), "--workers", "0"]) == 2
    assert "--workers" in capsys.readouterr().err


@pytest.mark.parametrize("option", ["--temp=nan", "--temp=inf", "--temp=-inf", "--vdd=nan", "--vdd=inf", "--vdd=0",
                                    "--vdd=-3.3"])
def test_temperature_or_supply_out_of_range_is_refused(option, monkeypatch, capsys):
    monkeypatch.setattr(batch, "run", lambda runs, **options: pytest.fail("a run started"))
    assert cli.main(["sim", str(ROOT / "benches" / "integrator_op.sp"), "--temp", "27", option]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and option.split("=")[0] in error
