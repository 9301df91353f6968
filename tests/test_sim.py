from pathlib import Path

from ophelin import cli, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_passing_bench_leaves_no_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "RUNS", tmp_path / "runs")
    assert cli.main(["sim", str(ROOT / "benches" / "integrator_op.sp")]) == 0
    assert "iout_na = " in capsys.readouterr().out
    assert list((tmp_path / "runs").iterdir()) == []


def test_failing_bench_keeps_its_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "RUNS", tmp_path / "runs")
    assert cli.main(["sim", str(CASES / "integrator_outside_sweep.sp")]) == 1
    folders = list((tmp_path / "runs").iterdir())
    assert len(folders) == 1
    assert (folders[0] / "run.log").is_file()
    assert str(folders[0]) in capsys.readouterr().err
