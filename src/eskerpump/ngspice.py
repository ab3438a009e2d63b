"""ngspice runs"""

import hashlib
import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from eskerpump.target import shown

FAILURE = re.compile(r"aborted|Timestep too small|^\s*Error|could not find", re.I)


@dataclass(frozen=True)
class Run:
    output: str
    seconds: float
    folder: Path


def key(*parts):
    """Cache key of a run from its deck, the kit's models and anything else that changes its result."""
    return hashlib.sha256("".join(parts).encode()).hexdigest()[:16]


def failure(text):
    """The first line of an ngspice output that says the run failed, or None."""
    for line in text.splitlines():
        if FAILURE.search(line):
            return line.strip()
    return None


def run(folder, deck, init, time_limit, error):
    """Run one deck in batch mode in a fresh folder and return its output and processor time.

    error is the exception class that the caller raises."""
    if shutil.which("ngspice") is None:
        raise error("ngspice is not on PATH")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(init)
    # Wait for ngspice by wait4, which gives its own processor time, since runs that share
    # the cores would each read long on a wall clock
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env={**os.environ, "OMP_NUM_THREADS": "1"})
        timer = threading.Timer(time_limit, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode < 0:
        raise error(f"{shown(folder)}: ngspice stopped by signal {-process.returncode}, "
                    f"killed past {time_limit} s or from outside")
    output = (folder / "ngspice.log").read_text(errors="replace")
    if process.returncode != 0:
        reason = failure(output) or "no line of its output says why"
        raise error(f"{shown(folder)}: ngspice failed ({reason}), exit status {process.returncode}")
    return Run(output, usage.ru_utime + usage.ru_stime, folder)
