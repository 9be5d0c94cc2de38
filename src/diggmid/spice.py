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


class NetlistError(Exception):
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


# netlist files
def logical_lines(path, text):
    """Lines with their continuations joined, each with the number of its first line."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not found:
                raise NetlistError(f"{path} line {number}: the continuation continues no line")
            found[-1] = (found[-1][0], found[-1][1] + " " + stripped[1:].strip())
        else:
            found.append((number, stripped))
    return found


def subckt(path, name, outside_allowed=True):
    """The ports and the numbered lines of one subckt of a netlist file, comments and blank lines left out.

    With outside_allowed False, a line outside every subckt fails, as for a cell's own reference SPICE.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path} is missing") from None
    except IsADirectoryError:
        raise NetlistError(f"{path} is a folder, not a netlist") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path} is not a text file") from None

    cells = {}
    current = None
    for number, line in logical_lines(path, text):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path} line {number}: .subckt inside {current[0]}")
            if len(words) < 2:
                raise NetlistError(f"{path} line {number}: .subckt without a name")
            current = (words[1], words[2:], [], number)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path} line {number}: .ends outside a subckt")
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != current[0].lower()):
                raise NetlistError(f"{path} line {number}: '{line}' does not end {current[0]}")
            cells.setdefault(current[0].lower(), []).append(current)
            current = None
        elif current is not None:
            current[2].append((number, line))
        elif not outside_allowed:
            raise NetlistError(f"{path} line {number}: '{line}' is not understood")
    if current is not None:
        raise NetlistError(f"{path} line {current[3]}: {current[0]} has no .ends")

    found = cells.get(name.lower(), [])
    if not found:
        names = ", ".join(entry[0] for entries in cells.values() for entry in entries) or "none"
        raise NetlistError(f"{path} holds no subckt {name} (subckts: {names})")
    if len(found) > 1:
        raise NetlistError(f"{path} holds subckt {name} {len(found)} times")
    cell_name, ports, body, _ = found[0]
    return cell_name, ports, body

