"""Sizing search of the OTA: every admitted size judged against the binding rows at every corner."""

import itertools
import math
import time
from dataclasses import dataclass, field, replace

from diggmid.analysis.ota import Cascode, HeadroomError, Mirror, Size, analyse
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
    # output resistance and systematic offset at the nominal I_ABC, reported and not judged
    ro_mohm: float = math.nan
    systematic_mv: float = math.nan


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
    # the cascoded search: the cores that got cascodes, the last of them kept
    tried: int = 0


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


def judged_space(targets, unit_w):
    """The sizes that a search judges and the count turned away, refusing a space too large or left empty."""
    sizes, turned_away = space(targets, unit_w)
    if len(sizes) > targets.max_candidates:
        raise SizingError(f"the search space holds {len(sizes)} candidates, more than max_candidates "
                          f"({targets.max_candidates})")
    if not sizes:
        raise SizingError("the search space admits no size that the tiler can centre")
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


# the devices whose saturation the first stage of the cascoded search judges: the mirrors' drains move
# once cascodes stand over them
CORE_ROLES = ("pair", "tail")


def least_margin(analysis, core_only):
    if not core_only:
        return analysis.margin
    roles = {name: role for name, role, _ in analysis.size.devices}
    name = min((name for name in analysis.bias if roles[name] in CORE_ROLES),
               key=lambda key: analysis.bias[key].margin)
    return analysis.bias[name].margin, name


def predict(size, kit, targets, full=True, stop_early=False, core_only=False, bias_fraction=None):
    """Figures at every corner, and with stop_early the first refusal as soon as one corner has one.

    Stopping early, the rows at the nominal I_ABC are judged before the ends of the gm sweep are analysed.
    With core_only the saturation margins are those of the pair and the tail alone, and bias_fraction adds a
    cascode bias branch's two legs to the supply current of a size that has none yet.
    """
    figures, analyses = {}, {}
    order = sorted(targets.corners, key=lambda corner: corner.name not in targets.gm_tt.corners)
    for corner in order:
        nominal = analyse(size, kit, corner, targets.iabc, targets.conditions, amplitude=targets.amplitude,
                          closed_form=full)
        margin, device = least_margin(nominal, core_only)
        supply = nominal.supply
        if bias_fraction is not None:
            supply += 2 * bias_fraction * targets.iabc
        item = Figures(
            corner=corner.name,
            gm_us=nominal.gm * 1e6,
            gm_closed_us=nominal.gm_closed * 1e6,
            fault_us=targets.fault_gain * nominal.gm * 1e6,
            gm_ratio_db=math.nan,
            noise_nv=nominal.noise * 1e9,
            offset_mv=nominal.offset * 1e3,
            thd_pct=nominal.thd,
            supply_ua=supply * 1e6,
            margin_v=margin,
            margin_device=device,
            margin_high_v=math.nan,
            margin_high_device="",
            ro_mohm=nominal.output_resistance * 1e-6,
            systematic_mv=nominal.systematic_offset * 1e3,
        )
        if stop_early:
            found = refusals({corner.name: item}, targets, first_only=True, partial=True)
            if found:
                return figures, analyses, found
        high = analyse(size, kit, corner, targets.iabc_high, targets.conditions)
        low = analyse(size, kit, corner, targets.iabc_low, targets.conditions)
        margin_high, device_high = least_margin(high, core_only)
        figures[corner.name] = replace(item, gm_ratio_db=20 * math.log10(high.gm / low.gm),
                                       margin_high_v=margin_high, margin_high_device=device_high)
        analyses[corner.name] = (nominal, high, low)
        if stop_early:
            found = refusals({corner.name: figures[corner.name]}, targets, first_only=True, partial=True)
            if found:
                return figures, analyses, found
    return figures, analyses, refusals(figures, targets, first_only=stop_early)


def gate_area(size, unit_w):
    return sum(size.units(name) * size.series(name) * unit_w * size.length(name) for name, _, _ in size.devices)


def judged_early(size, kit, targets, refused, **options):
    """A size's figures where every row admits it, else None with the first refusal counted in refused."""
    try:
        figures, _, found = predict(size, kit, targets, full=False, stop_early=True, **options)
    except HeadroomError:
        reason = "headroom"
    except TableError:
        reason = "outside the tables"
    else:
        if not found:
            return figures
        reason = found[0].row
    refused[reason] = refused.get(reason, 0) + 1
    return None


# cascoded search

# the devices of each side of the cascoded amplifier, whose least margin picks that side's cascode option
PMOS_SIDE = ("MA1", "MA2", "MA3", "MA4", "MB1", "MB2", "MB3", "MB4", "MK1", "MK2", "MK3")
NMOS_SIDE = ("MC1", "MC2", "MC3", "MC4", "MK4")


def cascode_options(box):
    """The PMOS side's options (cascode units and L, MK1's units, the PMOS stack, the stacks' L) and the NMOS
    side's (cascode units and L, the NMOS stack), each in a fixed order."""
    pmos = list(itertools.product(box.cascode_p_units, box.cascode_p_lengths, box.bias_copy_units,
                                  box.bias_p_series, box.bias_lengths))
    nmos = list(itertools.product(box.cascode_n_units, box.cascode_n_lengths, box.bias_n_series))
    return pmos, nmos


def cascode_of(pmos, nmos):
    """All four PMOS cascodes alike, both NMOS cascodes alike."""
    p_units, p_l, copy_units, p_series, bias_l = pmos
    n_units, n_l, n_series = nmos
    over_p, over_n = Mirror(p_units, p_units, p_l), Mirror(n_units, n_units, n_l)
    return Cascode(over_p, over_p, over_n, copy_units, p_series, n_series, bias_l)


def side_margin(size, kit, targets, names, floor=-math.inf):
    """The least saturation margin of some devices over every corner at the nominal I_ABC and the top of the
    sweep, or minus infinity where the tables cannot bias the size. It returns as soon as one margin is under
    floor."""
    least = math.inf
    for iabc in (targets.iabc, targets.iabc_high):
        for corner in targets.corners:
            try:
                analysis = analyse(size, kit, corner, iabc, targets.conditions)
            except (HeadroomError, TableError):
                return -math.inf
            least = min(least, min(analysis.bias[name].margin for name in names))
            if least < floor:
                return least
    return least


def fits(size, kit, targets):
    """Inside the gate area cap, with the hand supply current (1 + 2t + 2 f) I_ABC inside the supply row's band."""
    _, high = bounds(targets.rows["supply"], targets)
    supply = (1 + 2 * size.t + 2 * size.bias_fraction) * targets.iabc * 1e6
    return gate_area(size, kit.unit_w) <= targets.gate_area_max and supply <= high


def first_passing(options, build, names, kit, targets):
    """The option of least gate area (the space's order among equals) that fits the gate area and the supply
    current and whose devices `names` keep the design's saturation margin at every corner, at the nominal I_ABC
    and the top of the sweep; None if none does."""
    floor = targets.margin["saturation_v"]
    for option in sorted(options, key=lambda item: gate_area(build(item), kit.unit_w)):
        size = build(option)
        if fits(size, kit, targets) and side_margin(size, kit, targets, names, floor) >= floor:
            return option
    return None


def choose_cascode(core, kit, targets):
    """The cascode and bias options for one core: first the PMOS side's, with the NMOS side's middle option,
    then the NMOS side's with that choice, each the smallest that keeps its own side's devices saturated.
    Returns the size, or None where one side has no such option, and the number of options judged."""
    pmos, nmos = cascode_options(targets.cascode)
    middle = nmos[len(nmos) // 2]
    best_p = first_passing(pmos, lambda option: replace(core, cascode=cascode_of(option, middle)), PMOS_SIDE, kit,
                           targets)
    if best_p is None:
        return None, len(pmos)
    best_n = first_passing(nmos, lambda option: replace(core, cascode=cascode_of(best_p, option)), NMOS_SIDE, kit,
                           targets)
    if best_n is None:
        return None, len(pmos) + len(nmos)
    return replace(core, cascode=cascode_of(best_p, best_n)), len(pmos) + len(nmos)


def cascoded_search(kit, targets, log=print):
    """The cascoded design in two stages.

    First every admitted core (pair, tail and mirrors) is judged with its mirrors simple, on every row, with
    the bias branch's least current in the supply and the saturation of the pair and the tail alone, since the
    mirrors' drains move once cascodes stand over them. Then the cores that pass, in order of their least
    worst-corner noise, get their cascode and bias options (choose_cascode) and are judged again whole, every
    device's saturation included; the first that every row admits is kept.
    """
    started = time.process_time()
    sizes, turned_away = judged_space(targets, kit.unit_w)
    least_copy = min(targets.cascode.bias_copy_units)
    refused, passed = {}, []
    for index, size in enumerate(sizes, 1):
        if index % 5000 == 0:
            log(f"size: {index} of {len(sizes)} cores judged, {len(passed)} inside every row")
        figures = judged_early(size, kit, targets, refused, core_only=True,
                               bias_fraction=least_copy / size.tail.first)
        if figures is None:
            continue
        passed.append(((worst(figures, "noise_nv", "max")[1], gate_area(size, kit.unit_w)), size))
    if not passed:
        raise SizingError(f"none of {len(sizes)} cores keeps every row inside its margins with simple mirrors")
    passed.sort(key=lambda item: item[0])
    judged = 0
    for rank, (_, core) in enumerate(passed[:targets.max_cores], 1):
        size, options = choose_cascode(core, kit, targets)
        judged += options
        if size is None:
            log(f"size: core {rank} of {len(passed)}: no cascode and bias option keeps every device saturated")
            continue
        try:
            figures, analyses, found = predict(size, kit, targets, full=True)
        except (HeadroomError, TableError) as error:
            log(f"size: core {rank} of {len(passed)}: {error}")
            continue
        if found:
            log(f"size: core {rank} of {len(passed)} with its best cascodes: {found[0]}")
            continue
        log(f"size: core {rank} of {len(passed)} keeps every row with its cascodes")
        return Result(size, figures, analyses, len(sizes) + judged, turned_away, refused, len(passed),
                      time.process_time() - started, tried=rank)
    raise SizingError(f"none of the first {min(len(passed), targets.max_cores)} of {len(passed)} cores that pass "
                      f"with simple mirrors keeps every row with its best cascode and bias options")


def search(kit, targets, log=print):
    """The admitted size with the least input noise at its worst corner, among those that every row admits."""
    if targets.cascode is not None:
        return cascoded_search(kit, targets, log)
    started = time.process_time()
    sizes, turned_away = judged_space(targets, kit.unit_w)
    best, best_key = None, None
    refused = {}
    feasible = 0
    for index, size in enumerate(sizes, 1):
        if index % 5000 == 0:
            log(f"size: {index} of {len(sizes)} candidates judged, {feasible} inside every row")
        figures = judged_early(size, kit, targets, refused)
        if figures is None:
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
