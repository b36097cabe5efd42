# ------------------------------------------------------------------------
# run.py  ngspice runs in a pool, one folder a worker
# ------------------------------------------------------------------------
import multiprocessing
import os
import resource
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

from sg13dp.char import CharError, measure
from sg13dp.char.corners import KIT, spiceinit

_folder = None


@dataclass
class Job:
    key: str             # file stem of the deck, its log and its raw files
    deck: str
    names: list          # figures that the deck prints
    runs: int            # transients or operating points in the deck
    measures: list = field(default_factory=list)   # figures taken from raw files


@dataclass
class Result:
    key: str
    values: dict = field(default_factory=dict)
    cpu_s: float = 0.0


def cores():
    """Cores this process may use, which honours taskset."""
    return len(os.sched_getaffinity(0))


def _start(root, counter):
    global _folder
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    _folder = os.path.abspath(os.path.join(root, f"worker{index}"))
    os.makedirs(_folder, exist_ok=True)
    with open(os.path.join(_folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())


def simulate(job, folder):
    """Run one deck in folder; the parsed figures or CharError."""
    deck = os.path.join(folder, job.key + ".sp")
    log = os.path.join(folder, job.key + ".log")
    with open(deck, "w") as handle:
        handle.write(job.deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder, PDK=KIT, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as output:
            process = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                     stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CharError("ngspice is not on PATH") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = open(log, errors="replace").read()
    if process.returncode != 0:
        raise CharError(f"{log}: ngspice exited with {process.returncode}")
    try:
        values = measure.parse(text, job.names)
        values.update(measure.take(job.measures, folder))
    except CharError as error:
        raise CharError(f"{log}: {error}") from None
    # the waves of a whole corner would take hundreds of MB
    for raw in {item.raw for item in job.measures}:
        os.remove(os.path.join(folder, raw))
    return Result(job.key, values, cpu)


def _work(job):
    return simulate(job, _folder)


def run_all(jobs, root, workers=None):
    """{key: Result} of every job; the first failure stops the batch."""
    if not jobs:
        return {}
    keys = [job.key for job in jobs]
    if len(set(keys)) != len(keys):
        raise CharError("two jobs share a deck name")
    os.makedirs(root, exist_ok=True)
    workers = max(1, min(workers or cores(), len(jobs)))
    counter = multiprocessing.Value("i", 0)
    with ProcessPoolExecutor(max_workers=workers, initializer=_start,
                             initargs=(root, counter)) as pool:
        results = list(pool.map(_work, jobs))
    return {result.key: result for result in results}
