import os
import queue
import re
import shutil
import sys
import tempfile
import threading
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ophelin import spice

SEED = 1
ERROR_LINES = 5

# progress is printed only for batches longer than this
QUIET_RUNS = 4

SAFE_NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.-]{0,99}")


class BatchError(spice.SpiceError):
    pass


def check_name(name, what):
    if not isinstance(name, str) or not SAFE_NAME.fullmatch(name):
        raise ValueError(
            f"{what} {name!r} is not a safe folder name "
            "(letters, digits, _ . and -, not starting with . or -, at most 100 characters)"
        )


@dataclass(frozen=True)
class Run:
    name: str
    deck: str
    need: tuple = ()
    seed: int | None = None
    # files the deck writes, whose text comes back beside the figures
    files: tuple = ()

    def __post_init__(self):
        check_name(self.name, "run name")
        if self.seed is not None:
            spice.check_seed(self.seed, f"the seed of run {self.name}")
        object.__setattr__(self, "need", tuple(self.need))
        object.__setattr__(self, "files", tuple(self.files))


def condition_label(corner, temp):
    """A run name for a corner and temperature, such as ss_m40 or tt_27p5."""
    return f"{corner}_{temp:g}".replace("-", "m").replace(".", "p").replace("+", "")


def to_stderr(line):
    print(line, file=sys.stderr, flush=True)


def default_workers():
    # every core this process may run on, so that taskset or a container's share is respected
    return max(1, len(os.sched_getaffinity(0)))


def run(runs, workers=None, name="batch", seed=SEED, echo=to_stderr):
    check_name(name, "batch name")
    runs = list(runs)
    if not runs:
        raise ValueError(f"batch {name}: no runs given")
    for item in runs:
        if not isinstance(item, Run):
            raise ValueError(f"batch {name}: {item!r} is not a Run")
    repeated = [run_name for run_name, count in Counter(item.name for item in runs).items() if count > 1]
    if repeated:
        raise ValueError(f"batch {name}: run names {', '.join(repeated)} are repeated")

    if workers is None:
        workers = default_workers()
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ValueError(f"workers must be a whole number of at least 1, not {workers!r}")
    workers = min(workers, len(runs))

    spice.check_seed(seed, "the batch seed")
    seeds = [seed + index if item.seed is None else item.seed for index, item in enumerate(runs)]
    for item, number in zip(runs, seeds):
        spice.check_seed(number, f"the seed of run {item.name}")

    spice.RUNS.mkdir(parents=True, exist_ok=True)
    batch = Path(tempfile.mkdtemp(prefix=f"{name}-", dir=spice.RUNS))

    # work queue and shared results
    pending = queue.Queue()
    for index, item in enumerate(runs):
        pending.put((index, item))
    figures = {}
    failures = {}
    folders = {}
    lock = threading.Lock()
    stop = threading.Event()

    def work(number):
        own = batch / f"worker-{number}"
        while not stop.is_set():
            try:
                index, item = pending.get_nowait()
            except queue.Empty:
                return
            folder = own / item.name
            with lock:
                folders[item.name] = folder

            try:
                result = spice.run(item.deck, folder=folder, need=item.need, seed=seeds[index], files=item.files)
            except Exception as error:
                failed = True
                text = str(error) if isinstance(error, spice.SpiceError) else f"{type(error).__name__}: {error}"
            else:
                failed = False
                shutil.rmtree(folder, ignore_errors=True)

            with lock:
                if failed:
                    failures[item.name] = text
                else:
                    figures[item.name] = result
                done = len(figures) + len(failures)
                if len(runs) > QUIET_RUNS:
                    echo(f"batch {name}: {done} of {len(runs)} runs done ({item.name}{' failed' if failed else ''})")

    threads = [threading.Thread(target=work, args=(number,), name=f"{name}-worker-{number}") for number in range(workers)]
    for thread in threads:
        thread.start()

    # on an interrupt the workers take no new run, and the running ones are waited for
    try:
        for thread in threads:
            thread.join()
    except BaseException:
        stop.set()
        for thread in threads:
            thread.join()
        raise

    # a worker that died early must not drop its runs
    for item in runs:
        if item.name not in figures and item.name not in failures:
            failures[item.name] = "the batch ended before this run did"

    if not failures:
        shutil.rmtree(batch, ignore_errors=True)
        return {item.name: figures[item.name] for item in runs}

    # empty worker folders
    for number in range(workers):
        try:
            (batch / f"worker-{number}").rmdir()
        except OSError:
            pass

    lines = [f"batch {name}: {len(failures)} of {len(runs)} runs failed"]
    for item in runs:
        if item.name not in failures:
            continue
        folder = folders.get(item.name)
        kept = f"folder {folder}" if folder and folder.exists() else "no folder written"
        lines.append(f"{item.name} ({kept}):")
        lines += [f"    {line}" for line in failures[item.name].splitlines()[:ERROR_LINES]]
    raise BatchError("\n".join(lines))
