"""Sizing targets of the OTA: the specification's binding rows, the design's margins and its search space."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from diggmid.analysis.ota import Conditions, Corner, Mirror
from diggmid.pdk import MIN_LVT_LENGTH


class SizingError(Exception):
    pass


# binding rows of the specification that the sizing predicts, with the figure that it compares
ROWS = {
    "gm_tt": "gm_us",
    "gm_corners": "gm_us",
    "gm_ratio": "gm_ratio_db",
    "noise": "noise_nv",
    "offset": "offset_mv",
    "thd": "thd_pct",
    "supply": "supply_ua",
}
MARGINS = ("gm", "gm_ratio_db", "noise", "thd", "supply", "fault", "saturation_v")
SPACE = ("pair_units", "pair_lengths", "tail_units", "tail_lengths", "pmos_units", "pmos_lengths",
         "nmos_units", "nmos_lengths")


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float
    high: float
    corners: tuple
    samples: int = 0


@dataclass(frozen=True)
class Space:
    pair_units: tuple
    pair_lengths: tuple
    tail_units: tuple
    tail_lengths: tuple
    pmos_units: tuple
    pmos_lengths: tuple
    nmos_units: tuple
    nmos_lengths: tuple


@dataclass(frozen=True)
class Targets:
    corners: tuple
    rows: dict
    conditions: Conditions
    iabc: float
    iabc_low: float
    iabc_high: float
    amplitude: float
    offset_sigma_mv: float
    fault_gain: float
    pmos_area_min: float
    gate_area_max: float
    max_candidates: int
    margin: dict
    space: Space
    spec_rows: frozenset

    @property
    def gm_tt(self):
        return self.rows["gm_tt"]


def load(path, what, hint=""):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{what} {path} is missing{hint}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{what} {path} cannot be read: {error}") from None


def _number(table, key, where, positive=True):
    if key not in table:
        raise SizingError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} = {value!r} is not a number")
    if positive and value <= 0:
        raise SizingError(f"{where}: {key} = {value} must be above zero")
    return float(value)


def _list(table, key, where, kind):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise SizingError(f"{where} has no list {key}")
    try:
        if kind == "units":
            found = tuple(int(value) for value in values if not isinstance(value, bool) and value == int(value))
        elif kind == "ratio":
            found = tuple(Mirror(int(first), int(second), 0.0) for first, second in values)
        else:
            found = tuple(float(value) for value in values)
    except (TypeError, ValueError):
        raise SizingError(f"{where}: {key} holds an entry that is not a number") from None
    if len(found) != len(values):
        raise SizingError(f"{where}: {key} holds a unit count that is not a whole number")
    if kind == "lengths":
        short = [value for value in found if value < MIN_LVT_LENGTH]
        if short:
            raise SizingError(f"{where}: {key} holds L = {short[0]:g} um, under the {MIN_LVT_LENGTH} um "
                              f"that every lvt device keeps")
    if kind == "units" and min(found) < 1:
        raise SizingError(f"{where}: {key} holds a count under one unit")
    return found


def row_names(spec):
    """Every row that a loaded limits file defines, binding or not."""
    return frozenset(entry["name"] for entry in spec.get("spec", []) if isinstance(entry.get("name"), str))


def read_spec(path):
    spec = load(path, "specification")
    corners = []
    for entry in spec.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["temp"])))
        except KeyError as error:
            raise SizingError(f"a corner of {path} has no {error.args[0]}") from None
    if not corners:
        raise SizingError(f"specification {path} names no corners")
    supplies = {float(entry.get("vdd", math.nan)) for entry in spec["corner"]}
    if len(supplies) != 1 or not all(math.isfinite(value) for value in supplies):
        raise SizingError(f"the corners of {path} must share one vdd")
    names = [corner.name for corner in corners]
    rows = {}
    for entry in spec.get("spec", []):
        if entry.get("name") not in ROWS:
            continue
        name = entry["name"]
        if "min" not in entry and "max" not in entry:
            raise SizingError(f"row {name} of {path} has no limit")
        unknown = [corner for corner in entry.get("corners", names) if corner not in names]
        if unknown:
            raise SizingError(f"row {name} of {path} names corner {unknown[0]}, which the file does not define")
        rows[name] = Row(name, ROWS[name], float(entry.get("min", -math.inf)), float(entry.get("max", math.inf)),
                         tuple(entry.get("corners", names)), int(entry.get("samples", 0)))
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise SizingError(f"specification {path} has no row {', '.join(missing)}")
    return tuple(corners), rows, supplies.pop(), row_names(spec)


def read(path, root=None):
    """Targets from the design file's [sizing] table and the specification that it names."""
    path = Path(path)
    design = load(path, "target file")
    sizing = design.get("sizing")
    if not isinstance(sizing, dict):
        raise SizingError(f"target file {path} has no [sizing] table")
    where = f"[sizing] of {path}"
    if "spec" not in sizing:
        raise SizingError(f"{where} has no spec")
    spec_path = Path(root or ".") / sizing["spec"]
    corners, rows, vdd, spec_rows = read_spec(spec_path)

    margin = sizing.get("margin")
    if not isinstance(margin, dict):
        raise SizingError(f"target file {path} has no [sizing.margin] table")
    margins = {key: _number(margin, key, f"[sizing.margin] of {path}", positive=False) for key in MARGINS}
    negative = [key for key, value in margins.items() if value < 0]
    if negative:
        raise SizingError(f"[sizing.margin] of {path}: {negative[0]} is below zero")

    space = sizing.get("space")
    if not isinstance(space, dict):
        raise SizingError(f"target file {path} has no [sizing.space] table")
    kinds = {"tail_units": "ratio"}
    found = {}
    for key in SPACE:
        kind = kinds.get(key, "lengths" if key.endswith("lengths") else "units")
        found[key] = _list(space, key, f"[sizing.space] of {path}", kind)

    offset = _number(sizing, "offset_sigma_mv", where)
    if offset > rows["offset"].high:
        raise SizingError(f"{where}: offset_sigma_mv = {offset:g} is above the offset row's {rows['offset'].high:g} mV")
    count = _number(sizing, "max_candidates", where)
    return Targets(
        corners=corners,
        rows=rows,
        conditions=Conditions(vdd, _number(sizing, "vcm", where),
                              _number(sizing, "vout", where)),
        iabc=_number(sizing, "iabc_ua", where) * 1e-6,
        iabc_low=_number(sizing, "iabc_low_ua", where) * 1e-6,
        iabc_high=_number(sizing, "iabc_high_ua", where) * 1e-6,
        amplitude=_number(sizing, "amplitude_mv", where) * 1e-3,
        offset_sigma_mv=offset,
        fault_gain=_number(sizing, "fault_gain", where),
        pmos_area_min=_number(sizing, "pmos_area_min_um2", where),
        gate_area_max=_number(sizing, "gate_area_max_um2", where),
        max_candidates=int(count),
        margin=margins,
        space=Space(**found),
        spec_rows=spec_rows,
    )
