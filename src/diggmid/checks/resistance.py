"""A leaf resistor's reference SPICE in ngspice against a hand calculation from the kit's own constants."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from diggmid import spice
from diggmid.analysis.resistor import (GENERIC_ND, NGSPICE_TNOM, NUMBER, XHIGH_PO, Cell, Kit, ResistanceError,
                                       Segment, hand)
from diggmid.pdk import PdkError

LIMIT = 0.05
CORNER = "tt"
TEMPERATURES = (27.0, -40.0, 125.0)
PORTS = ("R1", "R2", "B")
CURRENT = 1e-6
SIZES = ("w", "l")

DECK = """\
* {cell} of {file} at {corner}, {temp:g} C, {microamps:g} uA from R1 to R2 with B at 0 V
.lib {lib} {corner}
.temp {temp:g}
.include {path}

xdut r1 r2 0 {cell}
iforce 0 r1 dc {current:g}
vsense r2 0 dc 0

.control
op
let r_ohm = v(r1) / i(vsense)
print r_ohm
.endc
.end
"""

ANALYSIS = re.compile(rf"Doing analysis at TEMP = ({NUMBER}) and TNOM = ({NUMBER})")


@dataclass(frozen=True)
class Row:
    cell: str
    temp: float
    hand: float
    simulated: float

    @property
    def error(self):
        return self.simulated / self.hand - 1


# cell netlist

def read_cell(path, name):
    try:
        cell_name, ports, body = spice.subckt(path, name, outside_allowed=False)
    except spice.NetlistError as error:
        raise ResistanceError(str(error)) from None
    if tuple(port.upper() for port in ports) != PORTS:
        raise ResistanceError(f"{path}: {cell_name} has ports {' '.join(ports) or 'none'}, where "
                              f"{' '.join(PORTS)} are expected")
    segments = tuple(segment(path, number, line) for number, line in body)
    if not segments:
        raise ResistanceError(f"{path}: {cell_name} holds no resistor")
    chain(path, cell_name, segments)
    return Cell(cell_name, path, segments)


def segment(path, number, line):
    """One device line, such as 'XR1 R1 R2 B sky130_fd_pr__res_xhigh_po_0p35 L=4'."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    where = f"{path} line {number}"
    if words[0][0] not in "xX" or len(words) < 5 or "=" in "".join(words[:5]):
        raise ResistanceError(f"{where}: '{line}' is not understood (a resistor is 'X<name> R1 R2 B <device> L=...')")
    sizes = {}
    for word in words[5:]:
        match = re.fullmatch(rf"([A-Za-z]+)=({NUMBER})", word)
        if match is None:
            raise ResistanceError(f"{where}: '{word}' is not understood (sizes are plain numbers in um)")
        key, value = match[1].lower(), float(match[2])
        if key not in SIZES:
            raise ResistanceError(f"{where}: parameter {match[1]} is not understood (only W and L are)")
        if key in sizes:
            raise ResistanceError(f"{where}: {match[1]} is given twice")
        if not (math.isfinite(value) and value > 0):
            raise ResistanceError(f"{where}: {match[1]} = {match[2]} must be above zero")
        sizes[key] = value

    device = words[4].lower()
    fixed = re.fullmatch(rf"{XHIGH_PO}_[0-9]+p[0-9]+", device)
    needed = ("l",) if fixed else ("w", "l")
    if device not in (XHIGH_PO, GENERIC_ND) and not fixed:
        raise ResistanceError(f"{where}: there is no hand calculation of {words[4]}")
    if fixed and "w" in sizes:
        raise ResistanceError(f"{where}: {words[4]} takes no W, because its name fixes the width")
    for key in needed:
        if key not in sizes:
            raise ResistanceError(f"{where}: {words[4]} needs {key.upper()}")
    return Segment(words[0], (words[1].upper(), words[2].upper()), words[3].upper(), device, sizes)


def chain(path, cell, segments):
    """The segments must run in series from R1 to R2, every body on B."""
    for item in segments:
        if item.body != "B":
            raise ResistanceError(f"{path}: {cell} {item.name} has its body on {item.body}, not B")
        if "B" in item.ends or item.ends[0] == item.ends[1]:
            raise ResistanceError(f"{path}: {cell} {item.name} joins {' and '.join(item.ends)}")
    node, left = "R1", list(segments)
    while left:
        touching = [item for item in left if node in item.ends]
        if not touching:
            raise ResistanceError(f"{path}: {cell} stops at {node}, short of R2")
        if len(touching) > 1:
            raise ResistanceError(f"{path}: {cell} is not one chain from R1 to R2 ({len(touching)} segments "
                                  f"meet at {node})")
        item = touching[0]
        left.remove(item)
        node = item.ends[1] if item.ends[0] == node else item.ends[0]
        if node == "R2" and left:
            raise ResistanceError(f"{path}: {cell} reaches R2 before {', '.join(item.name for item in left)}")
    if node != "R2":
        raise ResistanceError(f"{path}: {cell} ends at {node}, not R2")


# ngspice

def deck(cell, lib_file, temp):
    # the title names the file alone, so that no folder name in it can read as ngspice's failure text
    return DECK.format(cell=cell.name, path=Path(cell.path).resolve(), file=Path(cell.path).name, corner=CORNER,
                       temp=temp, lib=lib_file, current=CURRENT, microamps=CURRENT * 1e6)


def read_log(log, temp):
    """The resistance that a run printed, held to the temperature and TNOM that the log reports."""
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith("Doing analysis at")]
    if not lines:
        raise ResistanceError("the ngspice log names no analysis temperature")
    for line in lines:
        match = ANALYSIS.fullmatch(line)
        if match is None:
            raise ResistanceError(f"cannot read '{line}'")
        if not math.isclose(float(match[1]), temp, abs_tol=1e-6):
            raise ResistanceError(f"ngspice ran at {match[1]} C, where {temp:g} C was asked for")
        if not math.isclose(float(match[2]), NGSPICE_TNOM, abs_tol=1e-6):
            raise ResistanceError(f"ngspice ran with TNOM = {match[2]} C, where the hand calculation takes "
                                  f"{NGSPICE_TNOM:g} C")
    try:
        ohms = spice.printed(log, "r_ohm")
    except spice.SpiceError as error:
        raise ResistanceError(str(error)) from None
    if ohms <= 0:
        raise ResistanceError(f"ngspice gives r_ohm = {ohms:g}, not above zero")
    return ohms


def simulate(cell, lib_file, folder, temperatures):
    def one(temp):
        try:
            run = spice.run(deck(cell, lib_file, temp), Path(folder) / cell.name / f"t{temp:g}", name="resistance")
            return read_log(run.log, temp)
        except (spice.SpiceError, ResistanceError) as error:
            raise ResistanceError(f"{cell.name} at {temp:g} C: {error}") from None

    with ThreadPoolExecutor(max_workers=len(temperatures)) as pool:
        return dict(zip(temperatures, pool.map(one, temperatures)))


# comparison

def compare(cell, temp, hand_ohms, simulated_ohms):
    for label, ohms in (("hand", hand_ohms), ("ngspice", simulated_ohms)):
        if not (math.isfinite(ohms) and ohms > 0):
            raise ResistanceError(f"{cell} at {temp:g} C: the {label} resistance {ohms:g} Ohm is not above zero")
    return Row(cell, temp, hand_ohms, simulated_ohms)


def misses(rows):
    return [f"resistance of {row.cell} at {row.temp:g} C misses: ngspice {row.simulated:.6g} Ohm against "
            f"{row.hand:.6g} Ohm by hand, {row.error * 100:+.2f} % (limit {LIMIT * 100:g} %)"
            for row in rows if abs(row.error) > LIMIT]


def report(rows):
    lines = [f"{'cell':<18}{'temp':>6}{'hand':>12}{'ngspice':>12}{'error':>9}",
             f"{'':<18}{'C':>6}{'Ohm':>12}{'Ohm':>12}{'%':>9}"]
    for row in rows:
        lines.append(f"{row.cell:<18}{row.temp:>6g}{row.hand:12.1f}{row.simulated:12.1f}{row.error * 100:+9.4f}")
    return "\n".join(lines)


def check(path, name, pdk, folder, temperatures=TEMPERATURES):
    """Read the cell, work out every temperature by hand, then run ngspice; kit and netlist faults stop first."""
    cell = read_cell(path, name)
    try:
        kit = Kit(pdk, CORNER)
        hands = {temp: hand(cell, kit, temp) for temp in temperatures}
    except PdkError as error:
        raise ResistanceError(str(error)) from None
    simulated = simulate(cell, pdk.lib_file, folder, temperatures)
    return [compare(cell.name, temp, hands[temp], simulated[temp]) for temp in temperatures]
