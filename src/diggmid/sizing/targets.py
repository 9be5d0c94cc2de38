"""Sizing targets of the OTA: the specification's binding rows, the design's margins and its search space."""

import math
from dataclasses import dataclass
from pathlib import Path

from diggmid import design as design_file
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
# the cascoded design's further choices: units and L of the PMOS and NMOS cascodes, MK1's units (the bias
# branch's ratio to MT1), the fingers in series of the PMOS and NMOS bias stacks, and the stacks' finger L
CASCODE_SPACE = ("cascode_p_units", "cascode_p_lengths", "cascode_n_units", "cascode_n_lengths", "bias_copy_units",
                 "bias_p_series", "bias_n_series", "bias_lengths")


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
class CascodeSpace:
    cascode_p_units: tuple
    cascode_p_lengths: tuple
    cascode_n_units: tuple
    cascode_n_lengths: tuple
    bias_copy_units: tuple
    bias_p_series: tuple
    bias_n_series: tuple
    bias_lengths: tuple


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
    cascode: CascodeSpace | None = None
    # the cores, taken in order of their noise, that the cascoded search tries before it gives up
    max_cores: int = 0

    @property
    def gm_tt(self):
        return self.rows["gm_tt"]


def _list(table, key, where, kind):
    values = design_file.listing(table, key, where)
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


def row_names(spec, path):
    """Every row that a loaded limits file defines, binding or not."""
    entries = spec.get("spec", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SizingError(f"the [[spec]] rows of {path} are not a list of tables")
    return frozenset(design_file.text(entry, "name", f"a row of {path}") for entry in entries)


def read_spec(path):
    spec = design_file.read(path, "specification")
    corners = []
    entries = spec.get("corner", [])
    for entry in entries if isinstance(entries, list) else []:
        where = f"a corner of {path}"
        corners.append(Corner(design_file.text(entry, "name", where), design_file.text(entry, "process", where),
                              design_file.number(entry, "temp", where)))
    if not corners:
        raise SizingError(f"specification {path} names no corners")
    supplies = {design_file.number(entry, "vdd", f"corner {entry['name']} of {path}") for entry in entries}
    if len(supplies) != 1:
        raise SizingError(f"the corners of {path} must share one vdd")
    names = [corner.name for corner in corners]
    rows = {}
    for entry in spec.get("spec", []):
        if entry.get("name") not in ROWS:
            continue
        name = entry["name"]
        where = f"row {name} of {path}"
        if "min" not in entry and "max" not in entry:
            raise SizingError(f"{where} has no limit")
        unknown = [corner for corner in entry.get("corners", names) if corner not in names]
        if unknown:
            raise SizingError(f"{where} names corner {unknown[0]}, which the file does not define")
        low = design_file.number(entry, "min", where) if "min" in entry else -math.inf
        high = design_file.number(entry, "max", where) if "max" in entry else math.inf
        samples = design_file.whole(entry, "samples", where, least=0) if "samples" in entry else 0
        rows[name] = Row(name, ROWS[name], low, high, tuple(entry.get("corners", names)), samples)
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise SizingError(f"specification {path} has no row {', '.join(missing)}")
    return tuple(corners), rows, supplies.pop(), row_names(spec, path)


def read(path, root=None):
    """Targets from the design file's [sizing] table and the specification that it names."""
    path = Path(path)
    design = design_file.read(path, "target file")
    sizing = design_file.table(design, "sizing", f"target file {path}")
    where = f"[sizing] of {path}"
    if "spec" not in sizing:
        raise SizingError(f"{where} has no spec")
    spec_path = Path(root or ".") / sizing["spec"]
    corners, rows, vdd, spec_rows = read_spec(spec_path)

    margin = design_file.table(sizing, "margin", f"[sizing] of {path}")
    margins = {key: design_file.number(margin, key, f"[sizing.margin] of {path}") for key in MARGINS}
    negative = [key for key, value in margins.items() if value < 0]
    if negative:
        raise SizingError(f"[sizing.margin] of {path}: {negative[0]} is below zero")

    space = design_file.table(sizing, "space", f"[sizing] of {path}")
    kinds = {"tail_units": "ratio"}
    found = {}
    for key in SPACE:
        kind = kinds.get(key, "lengths" if key.endswith("lengths") else "units")
        found[key] = _list(space, key, f"[sizing.space] of {path}", kind)

    cascode = None
    named = [key for key in CASCODE_SPACE if key in space]
    if named:
        missing = [key for key in CASCODE_SPACE if key not in space]
        if missing:
            raise SizingError(f"[sizing.space] of {path} names {named[0]} but not {missing[0]}; a cascoded design "
                              f"names all of {', '.join(CASCODE_SPACE)}")
        cascode = CascodeSpace(**{key: _list(space, key, f"[sizing.space] of {path}",
                                             "lengths" if key.endswith("lengths") else "units")
                                  for key in CASCODE_SPACE})
    max_cores = 0
    if cascode is not None:
        max_cores = design_file.whole(sizing, "max_cores", where, least=1)
    elif "max_cores" in sizing:
        raise SizingError(f"{where}: max_cores is only for a cascoded design")

    offset = design_file.number(sizing, "offset_sigma_mv", where, above=0)
    if offset > rows["offset"].high:
        raise SizingError(f"{where}: offset_sigma_mv = {offset:g} is above the offset row's {rows['offset'].high:g} mV")
    count = design_file.number(sizing, "max_candidates", where, above=0)
    return Targets(
        corners=corners,
        rows=rows,
        conditions=Conditions(vdd, design_file.number(sizing, "vcm", where, above=0),
                              design_file.number(sizing, "vout", where, above=0)),
        iabc=design_file.number(sizing, "iabc_ua", where, above=0) * 1e-6,
        iabc_low=design_file.number(sizing, "iabc_low_ua", where, above=0) * 1e-6,
        iabc_high=design_file.number(sizing, "iabc_high_ua", where, above=0) * 1e-6,
        amplitude=design_file.number(sizing, "amplitude_mv", where, above=0) * 1e-3,
        offset_sigma_mv=offset,
        fault_gain=design_file.number(sizing, "fault_gain", where, above=0),
        pmos_area_min=design_file.number(sizing, "pmos_area_min_um2", where, above=0),
        gate_area_max=design_file.number(sizing, "gate_area_max_um2", where, above=0),
        max_candidates=int(count),
        margin=margins,
        space=Space(**found),
        spec_rows=spec_rows,
        cascode=cascode,
        max_cores=max_cores,
    )
