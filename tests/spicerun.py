# ------------------------------------------------------------------------
# spicerun.py  ngspice runs of the cross-check decks
# ------------------------------------------------------------------------
import os
import re
import shutil
import string
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor

import pytest

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
PROBLEM = re.compile(r"error|failed|too small|aborted|not found|unknown|undefined|"
                     r"could not|no such", re.I)
# Runs share the cores that this process may use, one ngspice each, so a
# run's time does not depend on how many the tests start together. The
# time-out only guards against a hung run.
SLOTS = threading.BoundedSemaphore(max(1, len(os.sched_getaffinity(0))))
TIMEOUT_S = 1800
RAMP_PER_SLEW = 1 / 0.6          # 0 to 100 % ramp per 20 to 80 % slew


def measure_names(deck):
    return re.findall(r"^\.meas\s+tran\s+(\w+)", open(deck).read(), re.M | re.I)


def parse(run, log, names):
    problems = [line.strip() for line in log.splitlines() if PROBLEM.search(line)]
    if problems:
        raise AssertionError(f"ngspice {run} run reported: " + " | ".join(problems[:3]))
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)(?:\s+(?:targ|from|at)=.*)?$", log, re.M)
        if len(found) != 1:
            raise AssertionError(f"ngspice {run} run printed {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise AssertionError(f"ngspice {run} run printed {name} as {found[0]!r}") from None
    return values


def kit_models():
    """Path of the kit's MOS corner library, after checking the plug-ins."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise AssertionError("PDK_ROOT is not set")
    ngspice_dir = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice")
    models = os.path.join(ngspice_dir, "models", "cornerMOSlv.lib")
    plugins = [os.path.join(ngspice_dir, "osdi", name) for name in OSDI]
    for path in [models] + plugins:
        if not os.path.isfile(path):
            raise AssertionError(f"kit file {path} is missing")
    return models, plugins


def simulate(folder, deck, netlist, runs, root):
    """Every run of deck, as many at a time as this process has cores, one thread each.

    runs maps a run's name to the values that fill the deck's template,
    besides models and netlist. Returns {run: {measure: value}}.
    """
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not on the PATH")
    for path, what in ((netlist, "the extracted netlist"), (deck, "the deck")):
        if not os.path.isfile(path):
            raise AssertionError(f"{what} {os.path.relpath(path, root)} is missing")
    models, plugins = kit_models()

    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in plugins))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")

    template = string.Template(open(deck).read())
    paths = {}
    for run, fields in runs.items():
        paths[run] = os.path.join(folder, f"{run}.sp")
        with open(paths[run], "w") as handle:
            handle.write(template.substitute(models=models, netlist=netlist, **fields))

    def one(run):
        with SLOTS, open(os.path.join(folder, f"{run}.log"), "w") as log:
            process = subprocess.Popen(["ngspice", "-b", paths[run]], cwd=folder, env=environment,
                                       stdout=log, stderr=subprocess.STDOUT)
            try:
                process.wait(timeout=TIMEOUT_S)
            except subprocess.TimeoutExpired:
                process.kill()
                raise AssertionError(f"ngspice {run} run hung for {TIMEOUT_S} s") from None
        if process.returncode != 0:
            raise AssertionError(f"ngspice {run} run ended with code {process.returncode}")

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        for done in [pool.submit(one, run) for run in runs]:
            done.result()

    names = measure_names(deck)
    figures = {}
    for run in runs:
        log = open(os.path.join(folder, f"{run}.log")).read().replace("\r", "\n")
        figures[run] = parse(run, log, names)
    return figures


def ramp_runs(runs):
    """Template fields of runs given as (input slew ns, load pF, window ns,
    step), with an optional dict of further fields last."""
    fields = {}
    for run, (slew, load, window, step, *more) in runs.items():
        fields[run] = {"ramp": f"{slew * RAMP_PER_SLEW:.6g}n", "window": f"{window}n",
                       "load": f"{load}p", "step": step}
        for extra in more:
            fields[run].update(extra)
    return fields


def kept(folder, deck, netlist, runs, root):
    """simulate(), with a failure returned rather than raised, so that a
    module fixture can hand it to each test and the tests fail rather than
    error in setup."""
    try:
        return simulate(folder, deck, netlist, ramp_runs(runs), root)
    except AssertionError as error:
        return error


def figures(result, run):
    if isinstance(result, AssertionError):
        pytest.fail(str(result))
    return result[run]
