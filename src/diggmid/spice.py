"""ngspice batch runs through spicelib, one thread and one folder each."""

import math
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

# Inside a .control loop ngspice answers a bad point by re-running the previous circuit and still
# exits 0, so a run is judged by its printed text as well as by its exit code.
FAILURES = re.compile(
    r"\berror\b|could not find a valid modelname|not parsed|\bfailed\b|\baborted\b"
    r"|timestep too small|singular matrix|no such (?:vector|plot|variable)|is not available",
    re.I,
)

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed={seed}
"""


class SpiceError(Exception):
    pass


@dataclass
class Run:
    folder: Path
    deck: Path
    log: str


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURES.search(line)]


def simulator():
    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceError("ngspice is not on PATH")
    runner = NGspiceSimulator.create_from(exe)
    runner.set_compatibility_mode("hsa")
    return runner


def run(deck, folder, name="run", seed=1):
    """Run one deck in its own folder and return its log; any failure text fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(seed=seed))
    path = folder / f"{name}.spice"
    path.write_text(deck)

    # one thread each, so that parallel runs share the cores
    os.environ["OMP_NUM_THREADS"] = "1"
    # spicelib names its console log after the deck path it is given, relative to this process, so the path
    # is absolute to keep each run's console log in its own folder
    code = simulator().run(str(path.resolve()), cwd=folder, exe_log=True)

    log = ""
    for part in (f"{name}.log", f"{name}.exe.log"):
        if (folder / part).is_file():
            log += (folder / part).read_text(errors="replace")
    found = failures(log)
    if code != 0 or found:
        shown = "; ".join(found[:3]) if found else "no error text in the log"
        raise SpiceError(f"ngspice run {path} failed (exit {code}): {shown}")
    if not log.strip():
        raise SpiceError(f"ngspice run {path} wrote no log")
    return Run(folder, path, log)


def printed(log, name):
    """The one value that a deck printed as 'name = value'."""
    lines = re.findall(rf"(?m)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(.*)$", log)
    if len(lines) != 1:
        raise SpiceError(f"ngspice printed {name} {len(lines)} times where once was expected")
    words = lines[0].split()
    try:
        value = float(words[0]) if words else float("nan")
    except ValueError:
        raise SpiceError(f"cannot read '{name} = {lines[0].strip()}'") from None
    if not math.isfinite(value):
        raise SpiceError(f"{name} = {lines[0].strip()} is not a number")
    return value
