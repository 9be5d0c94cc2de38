"""Drain and source junction areas of a schematic against signoff's extracted netlist, net by net."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from diggmid import spice

LIMIT = 0.01
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")
JUNCTIONS = ("ad", "as", "pd", "ps")
FORM = "a MOSFET is 'X<name> D G S B <model> ad=... as=... pd=... ps=...'"


class JunctionError(Exception):
    pass


@dataclass
class Totals:
    area: float = 0.0
    perimeter: float = 0.0
    terminals: int = 0


@dataclass
class Junctions:
    path: Path
    cell: str
    nets: dict
    rails: frozenset


@dataclass(frozen=True)
class Row:
    cell: str
    net: str
    schematic: Totals | None
    extracted: Totals | None

    @property
    def area_error(self):
        return error(self.schematic.area, self.extracted.area)

    @property
    def perimeter_error(self):
        return error(self.schematic.perimeter, self.extracted.perimeter)


@dataclass
class Comparison:
    cell: str
    rows: list
    rails: list
    uneven_rails: dict = field(default_factory=dict)


def error(schematic, extracted):
    if extracted == 0:
        return 0.0 if schematic == 0 else math.inf
    return schematic / extracted - 1


def net_name(word):
    # An rc-extracted net comes in pieces named NET__suffix, and Magic writes inner nets in lower case.
    return word.split("__")[0].upper()


# netlist

def subckt(path, cell):
    """The numbered lines of one subckt of a netlist file."""
    try:
        return spice.subckt(path, cell)[2]
    except spice.NetlistError as error:
        raise JunctionError(str(error)) from None


def device(path, number, line):
    """Drain, source and body net of one MOSFET line with its junctions, times its multiplier."""
    where = f"{path} line {number}"
    words = re.sub(r"\s*=\s*", "=", line).split()
    named = [word for word in words if "=" not in word]
    if (words[0][0] not in "xXmM" or len(named) != 6 or words[:6] != named
            or MOSFET.fullmatch(named[5]) is None):
        raise JunctionError(f"{where}: '{line}' is not understood ({FORM})")

    values = {}
    for word in words[6:]:
        key, _, text = word.partition("=")
        key = key.lower()
        if key in values:
            raise JunctionError(f"{where}: {named[0]} gives {key} twice")
        if key not in JUNCTIONS and key != "m":
            values[key] = None
            continue
        if NUMBER.fullmatch(text) is None:
            raise JunctionError(f"{where}: {named[0]} has {key}={text}, which is not a plain number")
        value = float(text)
        if not (math.isfinite(value) and value >= 0):
            raise JunctionError(f"{where}: {named[0]} has {key}={text}, which is below zero")
        values[key] = value

    missing = [key for key in JUNCTIONS if key not in values]
    if missing:
        raise JunctionError(f"{where}: {named[0]} has no junction area ({', '.join(missing)} missing)")
    multiplier = values.get("m", 1.0)
    if multiplier != int(multiplier) or multiplier < 1:
        raise JunctionError(f"{where}: {named[0]} has m={multiplier:g}, which is not a whole number of at least 1")

    drain, _, source, body = (net_name(word) for word in named[1:5])
    return (((drain, values["ad"] * multiplier, values["pd"] * multiplier),
             (source, values["as"] * multiplier, values["ps"] * multiplier)), body, int(multiplier))


def read(path, cell):
    """Every drain and source net of a cell with its summed junction area and perimeter."""
    nets = {}
    rails = set()
    for number, line in subckt(path, cell):
        if MOSFET.search(line) is None:
            continue
        terminals, body, multiplier = device(path, number, line)
        for net, area, perimeter in terminals:
            totals = nets.setdefault(net, Totals())
            totals.area += area
            totals.perimeter += perimeter
            totals.terminals += multiplier
            if net == body:
                rails.add(net)
    return Junctions(Path(path), cell, nets, frozenset(rails))


# comparison

def compare(schematic, extracted):
    """Both sides' totals net by net, rails left out."""
    # A junction between a rail and its own body carries no voltage, and Magic lumps those areas unevenly: an
    # array gets the whole rail's area again on one dummy's source, an rc-extracted block 0 on every dummy's
    # source. The rails are left out for that reason.
    rails = schematic.rails | extracted.rails
    uneven = {net: "schematic" if net in schematic.rails else "extraction"
              for net in schematic.rails ^ extracted.rails}
    rows = [Row(schematic.cell, net, schematic.nets.get(net), extracted.nets.get(net))
            for net in sorted((schematic.nets.keys() | extracted.nets.keys()) - rails)]
    return Comparison(schematic.cell, rows, sorted(rails), uneven)


def check(cell, schematic_folder, extracted_folder):
    schematic = read(Path(schematic_folder) / f"{cell}.spice", cell)
    extracted = read(Path(extracted_folder) / f"{cell}.spice", cell)
    return compare(schematic, extracted)


def misses(comparisons):
    found = []
    for comparison in comparisons:
        if not comparison.rows:
            found.append(f"{comparison.cell}: no drain or source net to compare")
        for net, side in sorted(comparison.uneven_rails.items()):
            found.append(f"{comparison.cell} {net}: a rail in the {side} only")
        for row in comparison.rows:
            if row.extracted is None:
                found.append(f"{row.cell} {row.net}: drain or source net in the schematic only")
                continue
            if row.schematic is None:
                found.append(f"{row.cell} {row.net}: drain or source net in the extraction only")
                continue
            for label, unit, schematic, extracted, off in (
                    ("area", "um2", row.schematic.area, row.extracted.area, row.area_error),
                    ("perimeter", "um", row.schematic.perimeter, row.extracted.perimeter, row.perimeter_error)):
                if abs(off) > LIMIT:
                    found.append(f"{row.cell} {row.net}: junction {label} {schematic:.6g} {unit} in the schematic "
                                 f"against {extracted:.6g} {unit} extracted, {off * 100:+.2f} % "
                                 f"(limit {LIMIT * 100:g} %)")
    return found


def report(comparisons):
    lines = [f"{'cell':<18}{'net':<8}{'schematic':>11}{'extracted':>11}{'error':>9}{'schematic':>11}"
             f"{'extracted':>11}{'error':>9}",
             f"{'':<26}{'area um2':>11}{'area um2':>11}{'%':>9}{'perim. um':>11}{'perim. um':>11}{'%':>9}"]
    for comparison in comparisons:
        for row in comparison.rows:
            sides = (row.schematic, row.extracted)
            areas = [f"{'-':>11}" if totals is None else f"{totals.area:11.4f}" for totals in sides]
            perimeters = [f"{'-':>11}" if totals is None else f"{totals.perimeter:11.4f}" for totals in sides]
            errors = [f"{'-':>9}"] * 2
            if None not in sides:
                errors = [f"{row.area_error * 100:+9.3f}", f"{row.perimeter_error * 100:+9.3f}"]
            lines.append(f"{row.cell:<18}{row.net:<8}{''.join(areas)}{errors[0]}{''.join(perimeters)}{errors[1]}")
    for comparison in comparisons:
        if comparison.rails:
            lines.append(f"{comparison.cell}: rails left out (the body of devices on them): "
                         f"{', '.join(comparison.rails)}")
    return "\n".join(lines)
