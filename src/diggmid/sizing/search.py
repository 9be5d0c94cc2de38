"""Sizing search of the OTA: every admitted size judged against the binding rows at every corner."""

import itertools
import math
import time
from dataclasses import dataclass, field, replace

from diggmid.analysis.ota import DEVICES, HeadroomError, Mirror, Size, analyse
from diggmid.gmid.sweep import TableError
from diggmid.layout.tiler import centrable
from diggmid.sizing.targets import SizingError


@dataclass(frozen=True)
class Figures:
    """Predicted figures of one size at one corner, in the units of the specification's rows."""

    corner: str
    gm_us: float
    gm_closed_us: float
    fault_us: float
    gm_ratio_db: float
    noise_nv: float
    offset_mv: float
    thd_pct: float
    supply_ua: float
    margin_v: float
    margin_device: str
    margin_high_v: float
    margin_high_device: str


@dataclass(frozen=True)
class Refusal:
    row: str
    corner: str
    value: float
    bound: float

    def __str__(self):
        return f"{self.row} at {self.corner}: {self.value:.4g} against {self.bound:.4g}"


@dataclass
class Result:
    size: Size
    figures: dict
    analyses: dict
    candidates: int
    admitted_out: int
    refused: dict = field(default_factory=dict)
    feasible: int = 0
    seconds: float = 0.0


# row limits with the design's margins

def bounds(row, targets):
    """The band that a predicted figure must stay inside for one row, margins included."""
    margin = targets.margin
    if row.name in ("gm_tt", "gm_corners"):
        return row.low * (1 + margin["gm"]), row.high * (1 - margin["gm"])
    if row.name == "gm_ratio":
        return row.low + margin["gm_ratio_db"], math.inf
    if row.name == "offset":
        return -math.inf, targets.offset_sigma_mv
    return -math.inf, row.high * (1 - margin[row.name])


def refusals(figures, targets, first_only=False, partial=False):
    """Every row, corner and figure that a size's predictions leave outside their band.

    With partial, only the corners present are judged, so that a search can stop at the first corner that fails.
    """
    found = []
    for row in targets.rows.values():
        low, high = bounds(row, targets)
        for corner in row.corners:
            if corner not in figures:
                if partial:
                    continue
                raise SizingError(f"no predicted figures at corner {corner}")
            value = getattr(figures[corner], row.figure)
            if math.isnan(value) and partial:
                continue
            if math.isnan(value):
                raise SizingError(f"the predicted {row.figure} at {corner} is not a number")
            if value < low:
                found.append(Refusal(row.name, corner, value, low))
            elif value > high:
                found.append(Refusal(row.name, corner, value, high))
            if found and first_only:
                return found

    # the 1:2 output mirror must push gm over the gm_tt row's top, so that the fault is caught
    fault_floor = targets.gm_tt.high * (1 + targets.margin["fault"])
    for corner in targets.gm_tt.corners:
        if corner not in figures and partial:
            continue
        if not figures[corner].fault_us > fault_floor:
            found.append(Refusal("fault", corner, figures[corner].fault_us, fault_floor))

    saturation = targets.margin["saturation_v"]
    for corner, item in figures.items():
        for label, value in (("saturation", item.margin_v), ("saturation_high", item.margin_high_v)):
            if math.isnan(value) and partial:
                continue
            if not value >= saturation:
                found.append(Refusal(label, corner, value, saturation))
    return found[:1] if first_only else found


def worst(figures, name, sense):
    """The corner where a figure is worst: greatest for sense 'max', least for 'min'."""
    if not figures:
        raise SizingError("no corners to pick a worst from")
    values = {corner: getattr(item, name) for corner, item in figures.items()}
    if any(math.isnan(value) for value in values.values()):
        raise SizingError(f"a predicted {name} is not a number")
    pick = max if sense == "max" else min
    corner = pick(values, key=values.get)
    return corner, values[corner]


# sizes

def space(targets, unit_w):
    """Every size of the search space in a fixed order, and the number that the tiler or the rules turn away."""
    box = targets.space
    sizes, turned_away = [], 0
    tails = [Mirror(ratio.first, ratio.second, l) for ratio in box.tail_units for l in box.tail_lengths]
    pmos = [Mirror(units, units, l) for units in box.pmos_units for l in box.pmos_lengths]
    nmos = [Mirror(units, units, l) for units in box.nmos_units for l in box.nmos_lengths]
    pairs = [(units, l) for units in box.pair_units for l in box.pair_lengths]
    for (pair, pair_l), tail, mirror_p, mirror_n in itertools.product(pairs, tails, pmos, nmos):
        size = Size(pair, pair_l, tail, mirror_p, mirror_p, mirror_n)
        if admitted(size, targets, unit_w):
            sizes.append(size)
        else:
            turned_away += 1
    return sizes, turned_away


def admitted(size, targets, unit_w):
    if not centrable(size.pair, size.pair):
        return False
    for mirror in (size.tail, size.mirror_a, size.mirror_b, size.mirror_c):
        if not centrable(mirror.first, mirror.second):
            return False
    for mirror in (size.mirror_a, size.mirror_b):
        if min(mirror.first, mirror.second) * unit_w * mirror.l < targets.pmos_area_min:
            return False
    return gate_area(size, unit_w) <= targets.gate_area_max


def predict(size, kit, targets, full=True, stop_early=False):
    """Figures at every corner, and with stop_early the first refusal as soon as one corner has one.

    Stopping early, the rows at the nominal I_ABC are judged before the ends of the gm sweep are analysed.
    """
    figures, analyses = {}, {}
    order = sorted(targets.corners, key=lambda corner: corner.name not in targets.gm_tt.corners)
    for corner in order:
        nominal = analyse(size, kit, corner, targets.iabc, targets.conditions, amplitude=targets.amplitude,
                          closed_form=full)
        margin, device = nominal.margin
        item = Figures(
            corner=corner.name,
            gm_us=nominal.gm * 1e6,
            gm_closed_us=nominal.gm_closed * 1e6,
            fault_us=targets.fault_gain * nominal.gm * 1e6,
            gm_ratio_db=math.nan,
            noise_nv=nominal.noise * 1e9,
            offset_mv=nominal.offset * 1e3,
            thd_pct=nominal.thd,
            supply_ua=nominal.supply * 1e6,
            margin_v=margin,
            margin_device=device,
            margin_high_v=math.nan,
            margin_high_device="",
        )
        if stop_early:
            found = refusals({corner.name: item}, targets, first_only=True, partial=True)
            if found:
                return figures, analyses, found
        high = analyse(size, kit, corner, targets.iabc_high, targets.conditions)
        low = analyse(size, kit, corner, targets.iabc_low, targets.conditions)
        margin_high, device_high = high.margin
        figures[corner.name] = replace(item, gm_ratio_db=20 * math.log10(high.gm / low.gm),
                                       margin_high_v=margin_high, margin_high_device=device_high)
        analyses[corner.name] = (nominal, high, low)
        if stop_early:
            found = refusals({corner.name: figures[corner.name]}, targets, first_only=True, partial=True)
            if found:
                return figures, analyses, found
    return figures, analyses, refusals(figures, targets, first_only=stop_early)


def gate_area(size, unit_w):
    return sum(size.units(name) * unit_w * size.length(name) for name, _, _ in DEVICES)


def search(kit, targets, log=print):
    """The admitted size with the least input noise at its worst corner, among those that every row admits."""
    started = time.process_time()
    sizes, turned_away = space(targets, kit.unit_w)
    if len(sizes) > targets.max_candidates:
        raise SizingError(f"the search space holds {len(sizes)} candidates, more than max_candidates "
                          f"({targets.max_candidates})")
    if not sizes:
        raise SizingError("the search space admits no size that the tiler can centre")
    best, best_key = None, None
    refused = {}
    feasible = 0
    for index, size in enumerate(sizes, 1):
        if index % 5000 == 0:
            log(f"size: {index} of {len(sizes)} candidates judged, {feasible} inside every row")
        try:
            figures, _, found = predict(size, kit, targets, full=False, stop_early=True)
        except HeadroomError:
            refused["headroom"] = refused.get("headroom", 0) + 1
            continue
        except TableError:
            refused["outside the tables"] = refused.get("outside the tables", 0) + 1
            continue
        if found:
            refused[found[0].row] = refused.get(found[0].row, 0) + 1
            continue
        feasible += 1
        key = (worst(figures, "noise_nv", "max")[1], gate_area(size, kit.unit_w))
        if best_key is None or key < best_key:
            best, best_key = size, key
    if best is None:
        raise SizingError(f"none of {len(sizes)} candidates keeps every row inside its margins")
    figures, analyses, _ = predict(best, kit, targets, full=True)
    return Result(best, figures, analyses, len(sizes), turned_away, refused, feasible,
                  time.process_time() - started)
