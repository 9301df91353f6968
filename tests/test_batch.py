import threading
from pathlib import Path

import pytest

from ophelin import batch, spice

CASES = Path(__file__).parent / "cases"
DIVIDER = (CASES / "batch_divider.sp").read_text()
DRAW = (CASES / "batch_draw.sp").read_text()
PARAM_DRAW = (CASES / "batch_param_draw.sp").read_text()
BROKEN = (CASES / "bad_element.sp").read_text()


@pytest.fixture(autouse=True)
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RUNS", tmp_path / "runs")
    return tmp_path / "runs"


@pytest.fixture
def calls(monkeypatch):
    # each call's thread, folder, init file and figures, read before the batch removes the folder
    seen = []
    original = spice.run

    def recording(deck, folder=None, **options):
        folder = Path(folder)
        figures = original(deck, folder=folder, **options)
        seen.append((threading.get_ident(), folder, (folder / ".spiceinit").read_text(), figures))
        return figures

    monkeypatch.setattr(spice, "run", recording)
    return seen


def divider(name, supply):
    return batch.Run(name, DIVIDER.replace("supply=2", f"supply={supply}"), need=("half",))


def quiet(line):
    pass


def test_figures_come_back_in_order(runs, calls):
    given = [divider(f"d{supply}", supply) for supply in (6, 2, 4, 8, 10, 12)]
    figures = batch.run(given, workers=2, echo=quiet)

    assert list(figures) == [run.name for run in given]
    assert [figures[run.name]["half"] for run in given] == pytest.approx([3, 1, 2, 4, 5, 6])
    assert list(runs.iterdir()) == []

    # every run in a folder of its own, owned by exactly one worker thread
    folders = [folder for _, folder, _, _ in calls]
    assert sorted(folder.name for folder in folders) == sorted(run.name for run in given)
    assert {folder.parent.name for folder in folders} <= {"worker-0", "worker-1"}
    assert len({folder.parent.parent for folder in folders}) == 1
    owners = {}
    for thread, folder, _, _ in calls:
        owners.setdefault(folder.parent, set()).add(thread)
    assert all(len(threads) == 1 for threads in owners.values())
    assert len(set.union(*owners.values())) == len(owners)


def test_seeds_are_fixed_and_repeatable(calls):
    given = [batch.Run("a", DRAW, need=("draw",)), batch.Run("b", DRAW, need=("draw",)),
             batch.Run("own", DRAW, need=("draw",), seed=99)]
    first = batch.run(given, workers=2, seed=10)
    inits = {folder.name: init for _, folder, init, _ in calls}
    assert {name: init.count("set rndseed=") for name, init in inits.items()} == {"a": 1, "b": 1, "own": 1}
    assert "set rndseed=10\n" in inits["a"]
    assert "set rndseed=11\n" in inits["b"]
    assert "set rndseed=99\n" in inits["own"]

    assert batch.run(given, workers=2, seed=10) == first
    assert first["a"]["draw"] != first["b"]["draw"]
    assert batch.run(given, workers=2, seed=20)["a"]["draw"] != first["a"]["draw"]


def test_seed_reaches_a_draw_in_a_parameter():
    # the kit's mc corner draws in .param, which rndseed alone leaves to the process id
    given = [batch.Run("a", PARAM_DRAW, need=("level",)), batch.Run("b", PARAM_DRAW, need=("level",))]
    first = batch.run(given, workers=2, seed=5)
    assert batch.run(given, workers=2, seed=5) == first
    assert first["a"]["level"] != first["b"]["level"]


def test_files_come_back_and_a_missing_one_fails(runs):
    given = [batch.Run("deck", DIVIDER, need=("half",), files=("run.sp",))]
    figures, texts = batch.run(given, workers=1)["deck"]
    assert figures["half"] == pytest.approx(1)
    assert texts["run.sp"].startswith(DIVIDER.partition("\n")[0])

    with pytest.raises(batch.BatchError, match="wrote no table.txt"):
        batch.run([batch.Run("deck", DIVIDER, files=("table.txt",))], workers=1)


def test_default_run_sets_no_seed(tmp_path):
    spice.run(DRAW, tmp_path / "plain", need=("draw",))
    assert (tmp_path / "plain" / ".spiceinit").read_text() == spice.SPICEINIT


def test_failed_run_is_reported_and_kept(runs, calls):
    given = [batch.Run("broken", BROKEN), divider("first", 2), divider("last", 4)]
    with pytest.raises(batch.BatchError) as failure:
        batch.run(given, workers=2)
    message = str(failure.value)
    assert isinstance(failure.value, spice.SpiceError)
    assert "1 of 3 runs failed" in message
    assert "broken (folder " in message and "nomodel" in message

    kept = [log.parent for log in runs.rglob("run.log")]
    assert [folder.name for folder in kept] == ["broken"]
    assert str(kept[0]) in message
    assert sorted(folder.name for _, folder, _, _ in calls) == ["first", "last"]


def test_missing_ngspice_fails_the_batch(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(batch.BatchError, match="2 of 2 runs failed") as failure:
        batch.run([divider("one", 2), divider("two", 4)], workers=2)
    assert "ngspice not found" in str(failure.value)


@pytest.mark.parametrize("workers", [0, -1, 1.5, True, "2"])
def test_bad_worker_counts_are_refused(runs, workers):
    with pytest.raises(ValueError, match="workers"):
        batch.run([divider("one", 2)], workers=workers)
    assert not runs.exists()


def test_empty_and_repeated_are_refused(runs):
    with pytest.raises(ValueError, match="no runs"):
        batch.run([])
    with pytest.raises(ValueError, match="same are repeated"):
        batch.run([divider("same", 2), divider("other", 2), divider("same", 4)])
    assert not runs.exists()


@pytest.mark.parametrize("name", ["", ".", "..", "a/b", "-x", ".hidden", "tt 27"])
def test_unsafe_names_are_refused(name):
    with pytest.raises(ValueError, match="safe folder name"):
        batch.Run(name, DIVIDER)


@pytest.mark.parametrize("count, printed", [(5, 5), (4, 0)])
def test_progress_only_on_long_batches(capsys, count, printed):
    batch.run([divider(f"d{supply}", supply) for supply in range(count)], workers=2)
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == printed
    if printed:
        assert lines[-1].startswith("batch batch: 5 of 5 runs done (d")


def test_default_workers_follow_the_cores_allowed(monkeypatch):
    monkeypatch.setattr(batch.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(batch.os, "cpu_count", lambda: 8)
    assert batch.default_workers() == 2
    monkeypatch.setattr(batch.os, "sched_getaffinity", lambda pid: {3})
    assert batch.default_workers() == 1
