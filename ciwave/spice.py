import logging
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator
from tqdm import tqdm

logging.getLogger("spicelib").setLevel(logging.ERROR)

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# Lines that ngspice prints on a failure while still exiting 0 in batch mode
FAILURE = re.compile(
    r"^(error|.*\berror:|.*timestep too small|.*singular matrix|.*no such vector|"
    r".*could not find a valid modelname|.*unknown subckt|.*gmin stepping failed|"
    r".*source stepping failed|.*simulation\(s\) aborted)",
    re.IGNORECASE | re.MULTILINE,
)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    label: str
    deck: str
    outputs: tuple = ()
    files: dict = field(default_factory=dict)


@dataclass
class Result:
    label: str
    arrays: dict
    log: str
    seconds: float = 0.0


def template(name):
    return Template(resources.files("ciwave").joinpath("decks", name).read_text())


def read_raw(path):
    raw = RawRead(str(path), dialect="ngspice", verbose=False)
    arrays = {}
    for name in raw.get_trace_names():
        wave = raw.get_trace(name).get_wave(0)
        arrays[name.lower()] = np.asarray(wave)
    return arrays


def run(job):
    """Run one deck in a fresh run folder and return its raw files as arrays.

    The folder is removed after a clean run and kept after a failure, so that
    the error can name the deck and its log.
    """
    folder = Path(tempfile.mkdtemp(prefix="ciwave-run-"))
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name, text in job.files.items():
        (folder / name).write_text(text)
    deck = folder / "deck.sp"
    deck.write_text(job.deck)

    NGspiceSimulator.set_compatibility_mode("")
    started = time.perf_counter()
    with open(folder / "console.txt", "w") as console:
        code = NGspiceSimulator.run(
            deck, stdout=console, stderr=subprocess.STDOUT, cwd=folder
        )
    log = ""
    for name in ("deck.log", "console.txt"):
        if (folder / name).exists():
            log += (folder / name).read_text(errors="replace")

    problem = None
    if code != 0:
        problem = f"ngspice exited with {code}"
    elif FAILURE.search(log):
        problem = f"ngspice reported: {FAILURE.search(log).group(0).strip()}"
    else:
        missing = [name for name in job.outputs if not (folder / name).exists()]
        if missing:
            problem = f"ngspice wrote no {', '.join(missing)}"
    if problem:
        raise SpiceError(
            f"{job.label}: {problem}; deck {deck}, log {folder / 'deck.log'}\n"
            + "\n".join(log.splitlines()[-15:])
        )

    arrays = {}
    for name in job.outputs:
        try:
            arrays[name] = read_raw(folder / name)
        except Exception as error:
            raise SpiceError(
                f"{job.label}: unreadable {name} ({error}); deck {deck}"
            ) from None
    shutil.rmtree(folder, ignore_errors=True)
    return Result(job.label, arrays, log, time.perf_counter() - started)


def workers():
    return int(os.environ.get("CIWAVE_JOBS", len(os.sched_getaffinity(0))))


def on_terminal():
    return sys.stderr.isatty()


def progress(items, total, description):
    """A tqdm bar over items on a terminal; the items alone otherwise."""
    if not on_terminal():
        return items
    return tqdm(items, total=total, desc=description, leave=False, file=sys.stderr)


def run_all(jobs, executor=None):
    """Run jobs on a process pool sized to the cores; results keep the jobs' order.

    On a terminal a bar counts the finished runs, named by the labels' common start.
    """
    jobs = list(jobs)
    description = os.path.commonprefix([job.label for job in jobs]).strip() or "ngspice"
    if executor is not None:
        return list(progress(executor.map(run, jobs), len(jobs), description))
    if len(jobs) <= 1 or workers() == 1:
        return [run(job) for job in progress(jobs, len(jobs), description)]
    with ProcessPoolExecutor(max_workers=min(workers(), len(jobs))) as pool:
        return list(progress(pool.map(run, jobs), len(jobs), description))
