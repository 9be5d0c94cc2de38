"""Design-window study of the sized OTA: docs/ota-sizing.md and its plots."""

import hashlib
import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from diggmid import values as signoff_values
from diggmid.analysis import ekv
from diggmid.analysis.ota import (DEVICES, DIFFERENTIAL, NFET, PFET, HeadroomError, Mirror, analyse, bias_branch,
                                  margin_lines, margins, operating_point)
from diggmid.gmid.sweep import TableError
from diggmid.layout.tiler import centrable
from diggmid.sizing.search import admitted, bounds, gate_area, predict, worst
from diggmid.sizing.targets import SizingError

# rows drawn in the window
WINDOW_ROWS = ("gm_tt", "gm_corners", "fault", "gm_ratio", "noise", "offset", "thd", "supply", "saturation",
               "saturation_high")
COLOURS = {
    "gm_tt": "tab:blue", "gm_corners": "tab:cyan", "fault": "tab:purple", "gm_ratio": "tab:olive",
    "noise": "tab:gray", "offset": "tab:brown", "thd": "tab:red", "supply": "tab:green", "saturation": "tab:pink",
    "saturation_high": "tab:orange",
}
NOISE_LEVELS = (60, 70, 80, 90, 100, 110, 120, 140)

# inversion regions by IC, and the region that the use case asks of each role (the tail's is left open)
WEAK_BELOW = 0.1
STRONG_ABOVE = 10.0
WANTED = {"pair": "weak", "mirror_a": "strong", "mirror_b": "strong", "mirror_c": "strong"}

# figures set side by side for the chosen and the deepest mirrors: label, key, unit, worst sense
COMPARED = (
    ("Input noise at 10 kHz", "noise_nv", "nV/rtHz", "max"),
    ("Offset sigma", "offset_mv", "mV", "max"),
    ("gm ratio 10 uA / 100 nA", "gm_ratio_db", "dB", "min"),
    ("Least saturation margin at 10 uA", "margin_high_v", "mV", "min"),
)


def slack(figures, name, targets, margins=True):
    """How far one row's worst corner sits inside its band, as a fraction of the limit (below zero: outside).

    With margins the band is the search's, limits narrowed by the design's margins; without, the row's own.
    Saturation margins are in volts.
    """
    rows = targets.rows
    if name == "fault":
        limit = rows["gm_tt"].high
        floor = limit * (1 + targets.margin["fault"]) if margins else limit
        return min((figures[corner].fault_us - floor) / limit for corner in rows["gm_tt"].corners)
    if name in ("saturation", "saturation_high"):
        attribute = "margin_v" if name == "saturation" else "margin_high_v"
        floor = targets.margin["saturation_v"] if margins else 0.0
        return min(getattr(item, attribute) for item in figures.values()) - floor
    row = rows[name]
    low, high = bounds(row, targets) if margins else (row.low, row.high)
    found = math.inf
    for corner in row.corners:
        value = getattr(figures[corner], row.figure)
        if math.isfinite(low):
            found = min(found, (value - low) / abs(row.low))
        if math.isfinite(high):
            found = min(found, (high - value) / abs(row.high))
    return found


def window(size, kit, targets, units, ratios):
    """Slack of every window row and the worst-corner noise over pair units and tail ratio t."""
    shape = (len(ratios), len(units))
    slacks = {name: np.full(shape, np.nan) for name in WINDOW_ROWS}
    noise = np.full(shape, np.nan)
    for i, t in enumerate(ratios):
        for j, count in enumerate(units):
            trial = replace(size, pair=count, tail=Mirror(size.tail.first, size.tail.first * t, size.tail.l))
            try:
                figures, _, _ = predict(trial, kit, targets, full=False)
            except TableError:
                slacks["saturation_high"][i, j] = -1.0
                continue
            for name in WINDOW_ROWS:
                slacks[name][i, j] = slack(figures, name, targets)
            noise[i, j] = worst(figures, "noise_nv", "max")[1]
    return slacks, noise


def plot_window(path, size, unit_w, units, ratios, slacks, noise):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.lines import Line2D

    x = np.array(units) * unit_w / size.pair_l
    grid_x, grid_y = np.meshgrid(x, ratios)
    figure, axes = pyplot.subplots(figsize=(7.5, 5.2), dpi=100)
    combined = np.nanmin(np.stack([value for value in slacks.values()]), axis=0)
    outside = np.ma.masked_where(~(np.isnan(combined) | (combined < 0)), np.ones_like(combined))
    axes.pcolormesh(grid_x, grid_y, outside, shading="nearest", cmap="Greys", vmin=0, vmax=8)
    labelled = axes.contour(grid_x, grid_y, noise, levels=NOISE_LEVELS, colors="0.45", linewidths=0.6,
                            linestyles="dotted")
    axes.clabel(labelled, fmt="%d nV", fontsize=7)
    handles = []
    for name in WINDOW_ROWS:
        field = slacks[name]
        if np.all(np.isnan(field)) or np.nanmin(field) > 0 or np.nanmax(field) < 0:
            continue
        axes.contour(grid_x, grid_y, field, levels=[0], colors=COLOURS[name], linewidths=1.4)
        handles.append(Line2D([], [], color=COLOURS[name], label=name))
    axes.plot([size.pair * unit_w / size.pair_l], [size.t], marker="*", markersize=14, color="black",
              linestyle="none")
    handles.append(Line2D([], [], marker="*", color="black", linestyle="none", markersize=10, label="chosen"))
    axes.set_xlabel(f"pair W/L (L = {size.pair_l:g} um)")
    axes.set_ylabel("tail ratio t")
    axes.set_title("Design window: each row's band at its worst corner, grey outside")
    axes.legend(handles=handles, fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def plot_shares(path, analyses):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corners = list(analyses)
    names = [name for name, role, _ in DEVICES if role in DIFFERENTIAL]
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8.5, 3.6), dpi=100)
    bottom = np.zeros(len(corners))
    for name in names:
        values = np.array([analyses[corner][0].noise_shares[name] * 100 for corner in corners])
        left.bar(corners, values, bottom=bottom, label=name)
        bottom += values
    left.set_ylabel("share of input noise power (%)")
    left.set_title("Noise at 10 kHz")
    left.legend(fontsize=6, ncol=2)
    bottom = np.zeros(len(corners))
    for role in DIFFERENTIAL:
        values = np.array([analyses[corner][0].offset_shares[role] * 100 for corner in corners])
        right.bar(corners, values, bottom=bottom, label=role)
        bottom += values
    right.set_ylabel("share of offset variance (%)")
    right.set_title("Offset")
    right.legend(fontsize=6)
    for axes in (left, right):
        axes.tick_params(axis="x", labelsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def figure_rows(targets):
    """Rows of the figure table: label, figure, unit, limit text, and the sense of the margin."""
    rows = targets.rows
    return [
        ("gm at 27 C", "gm_us", "uS", f"{rows['gm_tt'].low:g} to {rows['gm_tt'].high:g} (tt_27)", "gm_tt"),
        ("gm", "gm_us", "uS", f"{rows['gm_corners'].low:g} to {rows['gm_corners'].high:g}", "gm_corners"),
        ("gm under the 1:2 mirror", "fault_us", "uS", f"above {rows['gm_tt'].high:g} (tt_27)", "fault"),
        ("gm, EKV form", "gm_closed_us", "uS", "", None),
        ("gm ratio 10 uA / 100 nA", "gm_ratio_db", "dB", f"at least {rows['gm_ratio'].low:g}", "gm_ratio"),
        ("input noise at 10 kHz", "noise_nv", "nV/rtHz", f"at most {rows['noise'].high:g}", "noise"),
        ("offset sigma", "offset_mv", "mV", f"at most {rows['offset'].high:g}", "offset"),
        ("THD at 20 mV peak", "thd_pct", "%", f"at most {rows['thd'].high:g}", "thd"),
        ("supply", "supply_ua", "uA", f"at most {rows['supply'].high:g}", "supply"),
        ("saturation margin at 1 uA", "margin_v", "mV", "at least 0", "saturation"),
        ("saturation margin at 10 uA", "margin_high_v", "mV", "at least 0", "saturation_high"),
    ]


def shown(name, value, targets):
    """A row's slack in the unit that a designer reads it in."""
    if name in ("saturation", "saturation_high"):
        return f"{value * 1e3:.0f} mV"
    if name == "gm_ratio":
        return f"{value * abs(targets.rows['gm_ratio'].low):.1f} dB"
    return f"{value * 100:.0f} %"


def margin_text(name, figures, targets):
    if name is None:
        return ""
    return shown(name, slack(figures, name, targets, margins=False), targets)


def bench_values(path, row, corners, known, netlists=("layout", "schematic")):
    """One row's figure at each corner from the values file that signoff run leaves beside its report, on the
    first of `netlists` that has every corner, and the netlist it came from. known holds the specification's
    row names."""
    found = {}
    for record in signoff_values.read(path, known):
        if record.row != row:
            continue
        corner = record.where.split(",")[0].strip()
        figures = found.setdefault(record.netlist, {})
        if corner in figures:
            raise TableError(f"{path}, line {record.line}: {row} at {corner} on the {record.netlist} is given twice")
        figures[corner] = record.value
    for netlist in netlists:
        figures = found.get(netlist, {})
        if all(corner in figures for corner in corners):
            return {corner: figures[corner] for corner in corners}, netlist
    raise TableError(f"{path} holds no {row} at every one of {', '.join(corners)} on the {' or the '.join(netlists)}")


def run_label(values_path, cell="ota"):
    """The signoff run that wrote a values file, named by its report: version, verdict and the block's GDS hash.

    signoff sim writes no report, so its run is named by the hash of the schematic that it simulated.
    """
    path = Path(values_path).parent.parent / "report.json"
    simulated = path.parent / "netlists" / f"{cell}.schematic.spice"
    if not path.exists() and simulated.exists():
        digest = hashlib.sha256(simulated.read_bytes()).hexdigest()
        return f"signoff sim of the schematic, which signs nothing off, its netlist sha256 {digest[:12]}"
    try:
        report = json.loads(path.read_text())
        digest = next(value for key, value in report["inputs"].items() if key.endswith(f"/{cell}.gds"))
        return f"signoff {report['version']}, {report['verdict']}, {cell}.gds sha256 {digest[:12]}"
    except FileNotFoundError:
        raise TableError(f"{path} is missing; the values file has no report of its run beside it") from None
    except (json.JSONDecodeError, KeyError, TypeError, StopIteration, AttributeError):
        raise TableError(f"{path} does not name the run's version, verdict and {cell}.gds") from None


@dataclass(frozen=True)
class OffsetFigures:
    """The offset bench at one corner, with the schematic's own run beside it (mV)."""

    sigma: float
    mean: float
    systematic: float


def schematic_lines(headroom, offsets, figures, analyses, targets, values_path, netlist, cascoded=False):
    """The schematic's own runs beside the predictions: headroom at the top of the sweep, and offset."""
    corner, predicted, simulated = headroom
    lines = [
        "## Checked in ngspice",
        "",
        f"At I_ABC = {targets.iabc_high * 1e6:g} uA and {corner.name} every device must stay saturated. The "
        "project's own ngspice operating point of the sized schematic (`src/diggmid/checks/headroom.py`, run by "
        "`make study`) reads VDS and VDSAT of the first unit finger of each device, and the hand analysis gives "
        "the same from the tables. Device probes are renumbered after extraction, so this run stays on the "
        "schematic.",
        "",
        "| Device | VDS (mV) | VDSAT (mV) | Margin (mV) | VDS, ngspice (mV) | VDSAT, ngspice (mV) | Margin, ngspice (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name in predicted:
        hand, run = predicted[name], simulated[name]
        lines.append(f"| {name} | {hand.vds * 1e3:.0f} | {hand.vdsat * 1e3:.0f} | {hand.margin * 1e3:.0f} | "
                     f"{run.vds * 1e3:.0f} | {run.vdsat * 1e3:.0f} | {run.margin * 1e3:.0f} |")
    hand_least = min(predicted.values(), key=lambda item: item.margin)
    run_least = min(simulated.values(), key=lambda item: item.margin)
    lines += [
        "",
        f"The least margin is {hand_least.margin * 1e3:.0f} mV ({hand_least.name}) by hand and "
        f"{run_least.margin * 1e3:.0f} mV ({run_least.name}) in ngspice.",
        "",
        f"The offset row asks for a sigma of at most {targets.rows['offset'].high:g} mV over 40 fixed-seed "
        f"mismatch samples at each corner. The bench's sigma comes from `{values_path}`, which the last "
        + ("`signoff run signoff/ota.toml` wrote" if netlist == "layout" else "`make cascode-figures` wrote")
        + f" ({run_label(values_path)}), "
        f"{'on the extracted block' if netlist == 'layout' else 'on the schematic'}, "
        "and its mean from the same run's sample logs, whose sigma must equal the reported one "
        "(`src/diggmid/checks/offset.py`). A 40-sample sigma carries about 11 % sampling error.",
        "",
        "| Corner | Predicted sigma (mV) | Bench sigma (mV) | Bench over prediction |",
        "|---|---|---|---|",
    ]
    for name, bench in offsets.items():
        hand = figures[name].offset_mv
        lines.append(f"| {name} | {hand:.2f} | {bench.sigma:.2f} | {bench.sigma / hand:.2f} |")
    lines += [
        "",
        "The bench's mean estimates the systematic offset. "
        + ("Each mirror copies at unequal drain voltages, its diode at one gate-source drop and its output device at "
           "the drain that the next stage or the output sets, so each copy ratio differs from one by the output "
           "conductance. " if not cascoded else
           "With the cascodes both devices of each mirror sit at nearly one drain voltage, so each copy ratio "
           "differs from one only by what is left of the difference, a few millivolts. The tables' VDS grid "
           "(50 mV, 100 mV, then 300 mV) resolves the output conductance too coarsely for an offset this small, so "
           "the hand figure is an estimate, and ngspice's is the one to read. ")
        + "The hand analysis chains the three copy ratios "
        "at their own VDS (`Analysis.systematic_offset`), and the project's own ngspice run gives the bench's "
        "Newton steps on the schematic at each corner with no mismatch (`make study`). The samples of one index "
        "share their seed at every corner, so the bench's mean carries one sampling error, of about "
        "sigma / sqrt(40), common to all five corners.",
        "",
        "| Corner | Systematic offset by hand (mV) | Systematic offset, ngspice (mV) | Bench mean (mV) |",
        "|---|---|---|---|",
    ]
    for name, bench in offsets.items():
        hand = analyses[name][0].systematic_offset * 1e3
        lines.append(f"| {name} | {hand:.2f} | {bench.systematic:.2f} | {bench.mean:.2f} |")
    return lines + [""]


# inversion level

def region(ic):
    if ic < WEAK_BELOW:
        return "weak"
    if ic > STRONG_ABOVE:
        return "strong"
    return "moderate"


def specific_current(kit, corner, bias):
    """Specific current of one unit finger of a biased device, at the device's own L and VSB."""
    return ekv.specific_current(kit.tables[bias.device], corner.process, corner.temp, bias.l, bias.vsb)


def inversion(kit, corner, bias):
    return ekv.inversion_coefficient(bias.id / bias.units, specific_current(kit, corner, bias))


def inversion_levels(size, kit, targets, iabc):
    """IC of every device at every corner at one I_ABC, by corner name and then device."""
    levels = {}
    for corner in targets.corners:
        bias = operating_point(size, kit, corner, iabc, targets.conditions)
        levels[corner.name] = {name: inversion(kit, corner, bias[name]) for name, _, _ in DEVICES}
    return levels


def farthest(levels, name, role):
    """The corner where a device sits farthest from the region that its role wants, and its IC there.

    Mirrors that want strong inversion are worst at their lowest IC, every other device at its highest.
    """
    values = {corner: found[name] for corner, found in levels.items()}
    pick = min if WANTED.get(role) == "strong" else max
    corner = pick(values, key=values.get)
    return corner, values[corner]


def deepest_mirror(units, lengths, flavour):
    counts = sorted(count for count in units if centrable(count, count))
    if not counts:
        raise SizingError(f"the search space holds no {flavour} unit count that the tiler can centre")
    return Mirror(counts[0], counts[0], max(lengths))


def deepest(size, space):
    """The size with mirrors A, B and C at the least W/L of the search space: fewest centrable units, longest L."""
    pmos = deepest_mirror(space.pmos_units, space.pmos_lengths, "PMOS")
    nmos = deepest_mirror(space.nmos_units, space.nmos_lengths, "NMOS")
    return replace(size, mirror_a=pmos, mirror_b=pmos, mirror_c=nmos)


@dataclass(frozen=True)
class Unbiased:
    """A bias point that the analysis cannot find, standing in for the figures that need it."""

    corner: str
    iabc: float
    headroom: bool
    message: str

    def __str__(self):
        reason = "no headroom" if self.headroom else "no bias inside the tables"
        return f"{reason} at {self.iabc * 1e6:g} uA"


def biased(size, kit, corner, iabc, conditions):
    try:
        return analyse(size, kit, corner, iabc, conditions)
    except TableError as error:
        return Unbiased(corner.name, iabc, isinstance(error, HeadroomError), str(error))


def corner_figures(size, kit, targets):
    """Noise, offset, gm ratio and the least margin at the top of the sweep, for one size at every corner.

    A figure whose bias cannot be found holds the Unbiased record in place of a number.
    """
    found = {}
    for corner in targets.corners:
        nominal, high, low = (biased(size, kit, corner, iabc, targets.conditions)
                              for iabc in (targets.iabc, targets.iabc_high, targets.iabc_low))
        figures = {"margin_high_device": ""}
        if isinstance(nominal, Unbiased):
            figures["noise_nv"] = figures["offset_mv"] = nominal
        else:
            figures["noise_nv"], figures["offset_mv"] = nominal.noise * 1e9, nominal.offset * 1e3
        if isinstance(high, Unbiased):
            figures["gm_ratio_db"] = figures["margin_high_v"] = high
        else:
            figures["margin_high_v"], figures["margin_high_device"] = high.margin
            figures["gm_ratio_db"] = low if isinstance(low, Unbiased) else 20 * math.log10(high.gm / low.gm)
        found[corner.name] = figures
    return found


def worst_text(figures, key, sense):
    """One figure of corner_figures at its worst corner as a table cell. A missing bias is the worst of all."""
    missing = {}
    for corner, item in figures.items():
        if isinstance(item[key], Unbiased):
            missing.setdefault(str(item[key]), []).append(corner)
    if missing:
        return ", ".join(f"{reason} ({', '.join(corners)})" for reason, corners in missing.items())
    values = {corner: item[key] for corner, item in figures.items()}
    pick = max if sense == "max" else min
    corner = pick(values, key=values.get)
    value = values[corner]
    if key == "margin_high_v":
        text = f"{value * 1e3:.0f} ({figures[corner]['margin_high_device']}, {corner})"
        return f"{text}, out of saturation" if value < 0 else text
    return f"{value:.3g} ({corner})"


def drain_noise(kit, corner, device, mirror, current):
    """Drain noise at 10 kHz (A/rtHz) and IC of the diode of a mirror that carries `current`."""
    vgs = kit.diode(device, corner, mirror.l, current / mirror.first)
    item = kit.bias("diode", device, corner, mirror.l, mirror.first, vgs, vgs, 0.0)
    return math.sqrt(item.noise), inversion(kit, corner, item)


def listed(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def roles_named(roles):
    names = [f"the {role}" for role in roles if not role.startswith("mirror_")]
    letters = [role[-1].upper() for role in roles if role.startswith("mirror_")]
    if len(letters) == 1:
        names.append(f"mirror {letters[0]}")
    elif letters:
        names.append(f"mirrors {listed(letters)}")
    return listed(names)


def ic_text(value, corner=None):
    text = f"{value:.3g} {region(value)}"
    return f"{text} ({corner})" if corner else text


def inversion_lines(size, kit, targets):
    """The inversion level of every device, the chosen size against the deepest mirrors, and the drain noise
    of mirror C at both levels."""
    typical = next(corner for corner in targets.corners if corner.name == targets.gm_tt.corners[0])
    low, high = targets.iabc, targets.iabc_high
    levels = {iabc: inversion_levels(size, kit, targets, iabc) for iabc in (low, high)}
    at = {iabc: f"{iabc * 1e6:g} uA" for iabc in (low, high)}

    lines = [
        "## Inversion level",
        "",
        "The use case asks for the input pair in weak inversion and the mirrors in strong inversion. We judge "
        "the level by the inversion coefficient IC, the drain current of one unit finger over the specific "
        "current of that finger. The specific current is fitted to the tables at the device's own L and VSB "
        "(`ekv.specific_current`). The EKV form of gm/ID, 2 / (1 + sqrt(1 + 4 IC)) times its weak-inversion "
        f"plateau, is fitted in the least squares of ln(gm/ID) to every saturated point of the VGS sweep at "
        f"VDS = {ekv.FIT_VDS:g} V. IC under {WEAK_BELOW:g} is weak inversion, {WEAK_BELOW:g} to "
        f"{STRONG_ABOVE:g} moderate and over {STRONG_ABOVE:g} strong.",
        "",
    ]
    for iabc in (low, high):
        lines += [
            f"| IC at {at[iabc]} | Role | Wanted | {' | '.join(corner.name for corner in targets.corners)} |",
            "|---|---|---|" + "---|" * len(targets.corners),
        ]
        for name, role, _ in DEVICES:
            cells = [ic_text(levels[iabc][corner.name][name]) for corner in targets.corners]
            lines.append(f"| {name} | {role} | {WANTED.get(role, '-')} | {' | '.join(cells)} |")
        lines.append("")

    # regions at the typical corner, roles that read alike in one sentence
    def regions(iabc, role):
        found = []
        for name, item, _ in DEVICES:
            word = region(levels[iabc][typical.name][name])
            if item == role and word not in found:
                found.append(word)
        return " and ".join(found)

    groups = {}
    for role in ("pair", "tail", "mirror_a", "mirror_b", "mirror_c"):
        first, second = regions(low, role), regions(high, role)
        phrase = (f"in {first} inversion at both currents" if first == second else
                  f"in {first} inversion at {at[low]} and {second} at {at[high]}")
        groups.setdefault(phrase, []).append(role)
    sentences = []
    for phrase, roles in groups.items():
        subject = roles_named(roles)
        subject = f"At {typical.name} {subject}" if not sentences else f"{subject[0].upper()}{subject[1:]}"
        sentences.append(f"{subject} {'is' if len(roles) == 1 else 'are'} {phrase}.")
    lines.append(" ".join(sentences))

    # each role's worst corner against the region that it wants
    missed = []
    for role, wanted in WANTED.items():
        names = [name for name, item, _ in DEVICES if item == role]
        found = [(name, *farthest(levels[low], name, role)) for name in names]
        name, corner, value = (min if wanted == "strong" else max)(found, key=lambda item: item[2])
        if region(value) != wanted:
            missed.append(f"{name} at {corner} ({ic_text(value)})")
    lines += [
        "",
        "The worst corner is the one farthest from the wanted region, the lowest IC for mirrors A, B and C and "
        "the highest for the pair. The use case leaves the tail open. "
        + (f"At {at[low]} the worst corners miss the wanted region in {listed(missed)}." if missed else
           f"At {at[low]} every device is in its wanted region at its worst corner."),
        "",
        "The specific current of one finger is 2 n mu Cox (W/L) UT^2 in the EKV model, so it rises with UT^2 "
        "and falls with the mobility as the temperature rises. The fit gives it at each corner for the first "
        "device of each role, at its bias at "
        f"{at[low]}.",
        "",
        f"| Specific current (nA) | Type | L (um) | {' | '.join(corner.name for corner in targets.corners)} |",
        "|---|---|---|" + "---|" * len(targets.corners),
    ]
    biases = {corner.name: operating_point(size, kit, corner, low, targets.conditions) for corner in targets.corners}
    shown = []
    for name, role, device in DEVICES:
        if role in shown:
            continue
        shown.append(role)
        cells = [f"{specific_current(kit, corner, biases[corner.name][name]) * 1e9:.0f}"
                 for corner in targets.corners]
        lines.append(f"| {name} | {device} | {size.length(name):g} | {' | '.join(cells)} |")

    # the widest spread over the corners, split into drain current and specific current
    spreads = {name: max(values) / min(values) for name, values in
               ((name, [levels[low][corner][name] for corner in levels[low]]) for name, _, _ in DEVICES)}
    name = max(spreads, key=spreads.get)
    corners = {corner.name: corner for corner in targets.corners}
    by_ic = sorted(levels[low], key=lambda corner: levels[low][corner][name])
    ends = []
    for corner in (by_ic[0], by_ic[-1]):
        item = operating_point(size, kit, corners[corner], low, targets.conditions)[name]
        ends.append((corner, item.id / item.units, specific_current(kit, corners[corner], item)))
    (corner_least, current_least, specific_least), (corner_most, current_most, specific_most) = ends
    source = ("specific current" if abs(math.log(specific_least / specific_most)) >
              abs(math.log(current_most / current_least)) else "drain current")
    lines += [
        "",
        f"IC spreads most over the corners in {name}, from {levels[low][corner_least][name]:.3g} at "
        f"{corner_least} to {levels[low][corner_most][name]:.3g} at {corner_most} at {at[low]}. One finger "
        f"carries {current_least * 1e9:.3g} nA and {current_most * 1e9:.3g} nA there, and its specific current "
        f"is {specific_least * 1e9:.3g} nA and {specific_most * 1e9:.3g} nA, so most of the spread comes from "
        f"the {source}.",
        "",
    ]

    deep = deepest(size, targets.space)
    if deep == size:
        return lines + ["The chosen mirrors already have the fewest units that the tiler can centre at the "
                        "longest length of the search space, which is the deepest inversion it holds.", ""]

    joined = admitted(deep, targets, kit.unit_w)
    lines += [
        "The deepest inversion that the search space holds for the mirrors is the least W/L, that is the fewest "
        "units that the tiler can centre at the longest length. Mirrors A and B then take "
        f"{deep.mirror_a.first} units at L = {deep.mirror_a.l:g} um and mirror C {deep.mirror_c.first} units at "
        f"L = {deep.mirror_c.l:g} um, with the pair and the tail as chosen. "
        + ("It is one of the sizes that the search judged. " if joined else
           "The search turns this size away before judging it. ")
        + "The table sets it against the chosen size, each figure at its own worst corner (in parentheses).",
        "",
        "| Figure | Unit | Chosen | Deepest mirrors |",
        "|---|---|---|---|",
        f"| Mirrors A and B | units at L (um) | {size.mirror_a.first} at {size.mirror_a.l:g} | "
        f"{deep.mirror_a.first} at {deep.mirror_a.l:g} |",
        f"| Mirror C | units at L (um) | {size.mirror_c.first} at {size.mirror_c.l:g} | "
        f"{deep.mirror_c.first} at {deep.mirror_c.l:g} |",
        f"| Gate area of all devices | um2 | {gate_area(size, kit.unit_w):.0f} | "
        f"{gate_area(deep, kit.unit_w):.0f} |",
    ]
    nominal = {label: biased(item, kit, typical, low, targets.conditions)
               for label, item in (("chosen", size), ("deep", deep))}
    for name in ("MA1", "MC1"):
        cells = [str(found) if isinstance(found, Unbiased) else ic_text(inversion(kit, typical, found.bias[name]))
                 for found in nominal.values()]
        lines.append(f"| IC of {name} at {at[low]}, {typical.name} | - | {cells[0]} | {cells[1]} |")
    figures = {"chosen": corner_figures(size, kit, targets), "deep": corner_figures(deep, kit, targets)}
    for label, key, unit, sense in COMPARED:
        lines.append(f"| {label} | {unit} | {worst_text(figures['chosen'], key, sense)} | "
                     f"{worst_text(figures['deep'], key, sense)} |")
    lines.append("")

    # why a bias is missing, in the analysis's own words
    notes = []
    for label, found in figures.items():
        missing = {}
        for item in found.values():
            for value in item.values():
                if isinstance(value, Unbiased):
                    missing[(value.corner, value.iabc)] = value
        for value in missing.values():
            mirrors = "the deepest mirrors" if label == "deep" else "the chosen size"
            notes.append(f"With {mirrors} the hand analysis finds no bias at {value.corner} and "
                         f"{value.iabc * 1e6:g} uA. It reports that {value.message}.")
            if label != "deep":
                continue
            try:
                half = size.t * value.iabc / 2
                drops = [kit.diode(PFET, corners[value.corner], item.mirror_a.l, half / item.mirror_a.first)
                         for item in (deep, size)]
            except TableError:
                continue
            vdd = targets.conditions.vdd
            notes.append(f"Carrying half of t I_ABC there, the diode MA1 needs a VSG of {drops[0] * 1e3:.0f} mV "
                         f"against {drops[1] * 1e3:.0f} mV as chosen, which puts the pair's drains at "
                         f"{(vdd - drops[0]) * 1e3:.0f} mV instead of {(vdd - drops[1]) * 1e3:.0f} mV.")
    if not notes:
        notes.append("Both sizes find every bias at every corner.")
    lines += [" ".join(notes), ""]

    # drain noise of mirror C's diode at one current, at both inversion levels
    current = nominal["chosen"].bias["MC1"].id
    try:
        chosen_noise, chosen_ic = drain_noise(kit, typical, NFET, size.mirror_c, current)
        deep_noise, deep_ic = drain_noise(kit, typical, NFET, deep.mirror_c, current)
    except TableError as error:
        return lines + [f"The drain noise of MC1 at both levels cannot be read at {typical.name} ({error}).", ""]
    lines += [
        f"At {typical.name} and I_ABC = {at[low]} MC1 carries {current * 1e9:.0f} nA. Carrying that current as a "
        f"diode of {size.mirror_c.first} units at L = {size.mirror_c.l:g} um (IC = {chosen_ic:.3g}, "
        f"{region(chosen_ic)}), {NFET} has a drain noise of {chosen_noise * 1e15:.4g} fA/rtHz at 10 kHz. As "
        f"{deep.mirror_c.first} units at L = {deep.mirror_c.l:g} um (IC = {deep_ic:.3g}, {region(deep_ic)}) it "
        f"has {deep_noise * 1e15:.4g} fA/rtHz. The ratio, deep over chosen, is {deep_noise / chosen_noise:.3f}.",
        "",
    ]
    return lines


def units_text(size, name):
    series = size.series(name)
    return f"{series} in series" if series > 1 else f"{size.units(name):g}"


def margin_section(size, kit, targets, compared):
    """Every device's saturation margin at the nominal I_ABC and the top of the sweep at every corner, by hand
    and in the project's own ngspice operating points of the schematic."""
    corners = targets.corners
    currents = (targets.iabc_low, targets.iabc, targets.iabc_high)
    lines = [
        "## Saturation margins",
        "",
        f"Every device must keep VDS - VDSAT of at least {targets.margin['saturation_v'] * 1e3:.0f} mV in the hand "
        f"analysis at I_ABC = {targets.iabc * 1e6:g} uA and {targets.iabc_high * 1e6:g} uA at every corner, "
        f"which is what the search judges. The columns at {targets.iabc_low * 1e6:g} uA show the bottom of the gm "
        "sweep, which the search does not judge. The first table is the hand analysis (mV).",
        "",
    ]
    lines += margin_lines(size, margins(size, kit, corners, currents, targets.conditions), corners, currents)
    if not compared:
        return lines + [""]
    simulated = {key: {name: item.margin for name, item in found[1].items()} for key, found in compared.items()}
    hand = {key: {name: item.margin for name, item in found[0].items()} for key, found in compared.items()}
    differences = [(abs(hand[key][name] - simulated[key][name]), key, name) for key in hand for name in hand[key]]
    largest, (corner, iabc), device = max(differences)
    stacks = [name for name, _, _ in size.devices if size.series(name) > 1]
    lines += [
        "",
        "The second table is the same margin in ngspice, from an operating point of the sized schematic at each of "
        "these points (`src/diggmid/checks/headroom.py`, run by `make study`), read on the first unit finger of "
        "each device."
        + (f" The bias stacks ({', '.join(stacks)}) have no single finger that carries the stack's VDS, so they "
           "are left out there." if stacks else ""),
        "",
    ]
    lines += margin_lines(size, simulated, corners, currents)
    lines += [
        "",
        f"The hand margin and the ngspice margin differ by at most {largest * 1e3:.0f} mV, for {device} at {corner} "
        f"and {iabc * 1e6:g} uA.",
        "",
    ]
    return lines


def cascode_lines(size, kit, targets, analyses):
    """How the cascodes are biased, with the typical corner's voltages."""
    typical = next(corner for corner in targets.corners if corner.name == targets.gm_tt.corners[0])
    nominal = analyses[typical.name][0]
    bias = nominal.bias
    vdd = targets.conditions.vdd
    vgs_t = bias["MT1"].vgs
    bias_p, bias_n, leg_p, leg_n = bias_branch(size, kit, typical, targets.iabc, vgs_t, vdd)
    cascode = size.cascode
    ohms = {corner: analyses[corner][0].output_resistance for corner in analyses}
    least = min(ohms, key=ohms.get)
    return [
        "## The cascode bias",
        "",
        "Each mirror device sits under a cascode of the same flavour, the diode's cascode (MA3, MB3, MC3) as well "
        "as the output's (MA4, MB4, MC4). The diode's gate is tied to the top of its cascode, so the input side of "
        "each mirror still needs one gate-source drop and the pair keeps its drain headroom. Both devices of a "
        "mirror then sit at the same small drain voltage, which the cascodes' gate voltage sets, so they copy at "
        "equal VDS and the output sees the mirror device's resistance multiplied by the cascode's gain.",
        "",
        f"The gate voltages come from a bias branch that follows I_ABC. MK1 sits on MT1's gate line with "
        f"{cascode.copy_units} unit{'s' if cascode.copy_units > 1 else ''} against MT1's {size.tail.first}, so it "
        f"draws I_ABC / {size.tail.first / cascode.copy_units:g} ({leg_p * 1e9:.0f} nA at "
        f"{targets.iabc * 1e6:g} uA and {typical.name}) through MK2, a diode-connected stack of "
        f"{cascode.p_series} PMOS fingers of L = {cascode.bias_l:g} um in series. The stack behaves as one finger "
        f"of L = {cascode.p_series * cascode.bias_l:g} um, far narrower than a cascode, so its VSG is larger than "
        "a cascode's by about the VDS that the mirror devices need. Its gate, PG, drives the four PMOS cascodes. "
        f"MK3, a copy of MK2 on PG, feeds the same current into MK4, a stack of {cascode.n_series} NMOS fingers "
        "whose gate, NG, drives the two NMOS cascodes. The two legs add "
        f"2 I_ABC / {size.tail.first / cascode.copy_units:g} to the supply current.",
        "",
        f"At {typical.name} and {targets.iabc * 1e6:g} uA PG sits {bias_p * 1e3:.0f} mV under VDD and NG "
        f"{bias_n * 1e3:.0f} mV over VSS. MA1 and MA2 then have VSD of {bias['MA1'].vds * 1e3:.0f} and "
        f"{bias['MA2'].vds * 1e3:.0f} mV against a VDSAT of {bias['MA1'].vdsat * 1e3:.0f} mV, and MC1 and MC2 "
        f"VDS of {bias['MC1'].vds * 1e3:.0f} and {bias['MC2'].vds * 1e3:.0f} mV against "
        f"{bias['MC1'].vdsat * 1e3:.0f} mV.",
        "",
        "The window is narrow on the PMOS diode side. MA3 keeps VSD = VSG(MA1) - VSD(MA1), and at ff_125 the "
        "PMOS mirror's VSG is smallest, so a bias that leaves MA1 saturated at the slow corners and at the top of "
        "the sweep leaves little for MA3 there. The PMOS mirrors are long for this reason: L = 8 um raises their "
        "VSG. The search gives each side the smallest cascodes and stack that keep every device of that side "
        "saturated at every corner at both currents.",
        "",
        f"The hand analysis puts the output resistance at {ohms[least] * 1e-6:.0f} MOhm at {least}, its lowest "
        "corner, from each output stack's r_mirror + r_cascode + (gm + gmbs) r_mirror r_cascode. The tables' "
        "VDS grid (50 mV, 100 mV, then 300 mV) makes the output conductances rough, so this is an estimate.",
        "",
    ]


def write(size, kit, targets, sized_path, design, out, headroom, offsets, values_path, netlist, log=print,
          compared=None, design_path="designs/ota.toml"):
    out = Path(out)
    plots = out.with_suffix("")
    plots.mkdir(parents=True, exist_ok=True)
    figures, analyses, found = predict(size, kit, targets, full=True)
    unit_w = kit.unit_w

    units = list(range(4, 49))
    ratios = [round(1.0 + 0.01 * step, 2) for step in range(41)]
    log(f"study: window of {len(units)} pair sizes by {len(ratios)} tail ratios")
    slacks, noise = window(size, kit, targets, units, ratios)
    plot_window(plots / "window.png", size, unit_w, units, ratios, slacks, noise)
    plot_shares(plots / "shares.png", analyses)

    corners = list(figures)
    typical = analyses[targets.gm_tt.corners[0]][0]
    binding = sorted(((slack(figures, name, targets, margins=False), name) for name in WINDOW_ROWS
                      if name not in ("saturation", "saturation_high")))
    banded = sorted(((slack(figures, name, targets), name) for name in WINDOW_ROWS
                     if name not in ("saturation", "saturation_high")))
    high_corner, high_margin = worst(figures, "margin_high_v", "min")
    noise_corner, worst_noise = worst(figures, "noise_nv", "max")
    thd_corner, worst_thd = worst(figures, "thd_pct", "max")
    gmid_cold = analyses[thd_corner][0].bias["M1"].gmid

    lines = [
        "# OTA sizing" + (" with cascoded mirrors" if size.cascode is not None else ""),
        "",
        f"Generated by `make study` (diggmid study) from `{sized_path}`, `{design_path}` and the gm/ID tables "
        f"(model file hash {design.get('model_hash', 'unknown')}). Every figure here is a prediction of the hand analysis from those "
        "tables, except in the section Checked in ngspice. The benches of the specification judge the same size in ngspice.",
        "",
        "## The sized amplifier",
        "",
        f"The tail ratio is t = {size.t:.3g}, so the core draws "
        + (f"(1 + 2t) I_ABC = {figures[corners[0]].supply_ua:.2f} uA at I_ABC = {targets.iabc * 1e6:g} uA. "
           if size.cascode is None else
           f"(1 + 2t) I_ABC and the cascode bias 2 I_ABC / {size.tail.first / size.cascode.copy_units:g}, together "
           f"{figures[corners[0]].supply_ua:.2f} uA at I_ABC = {targets.iabc * 1e6:g} uA. ")
        + 
        f"Every device is drawn from {unit_w:g} um wide unit fingers. Mirrors A and B load the two drains of the "
        "pair and are sized alike, so that both drains sit at one voltage.",
        "",
        "| Device | Role | Type | Units | W (um) | L (um) | gm/ID at tt_27 (1/V) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, role, device in size.devices:
        item = typical.bias[name]
        lines.append(f"| {name} | {role} | {device} | {units_text(size, name)} | {item.w:g} | "
                     f"{size.length(name):g} | {item.gmid:.1f} |")

    lines += [
        "",
        "## Why the point is where it is",
        "",
        (f"The search judged {design.get('candidates', 'every')} sizes at all five corners, found "
         f"{design.get('inside_every_row', 'some')} inside every row with the margins of `{design_path}`, and "
         f"kept the one with the least input noise at its worst corner ({worst_noise:.1f} nV/rtHz at "
         f"{noise_corner}). " if size.cascode is None else
         f"The search judged {design.get('candidates', 'every')} sizes and options at all five corners in two "
         f"stages. First every core (pair, tail and mirrors) was judged with its mirrors simple, and "
         f"{design.get('cores_inside_with_simple_mirrors', 'some')} kept every row with the margins of "
         f"`{design_path}`, the saturation of the pair and the tail alone among the devices. Then the cores were "
         "given cascodes in order of their least worst-corner noise and judged whole, every device's saturation "
         f"included. The first to keep every row was number {design.get('cores_given_cascodes', 'unknown')} in "
         f"that order ({worst_noise:.1f} nV/rtHz at {noise_corner}, its worst corner). ")
        + "It admits only unit counts that the tiler can centre. Three constraints frame the point.",
        "",
        "Headroom at the top of the gm sweep sets the floor of the pair's W/L"
        + (", and with cascodes the window of the PMOS mirrors' drains. " if size.cascode is not None else ". ")
        + f"At I_ABC = "
        f"{targets.iabc_high * 1e6:g} uA the pair's source must stay high enough for the tail MT2 to remain "
        f"saturated, and a wide pair needs less VGS. The least margin at {targets.iabc_high * 1e6:g} uA is "
        f"{high_margin * 1e3:.0f} mV ({figures[high_corner].margin_high_device} at {high_corner}), against the "
        f"{targets.margin['saturation_v'] * 1e3:.0f} mV that the search keeps.",
        "",
        f"Distortion sets the ceiling. A tanh-like pair has HD3 near u^2 / 12 with u = vd (gm/ID) / 2, so the "
        f"pair's gm/ID at -40 C must stay low. It is {gmid_cold:.1f} /V at {thd_corner}, where THD reaches "
        f"{worst_thd:.2f} %. The tail ratio above 1 buys the gm that the pair's lower gm/ID gives up, and it "
        f"keeps gm at 27 C high enough that the planted 1:2 output mirror lifts gm above the gm_tt row "
        f"({figures[targets.gm_tt.corners[0]].fault_us:.1f} uS). The supply row caps t.",
        "",
        "Noise and offset pick the mirrors. Each mirror device adds its drain noise to the output, and its "
        "threshold mismatch reaches the input scaled by its gm/ID over the pair's, so the mirrors want low "
        "gm/ID and large area. Long PMOS devices lower their gm/ID, but their source-gate drop at "
        f"{targets.iabc_high * 1e6:g} uA eats the pair's drain headroom, and a long NMOS diode raises the drain "
        "of MA2 toward its source in the same way. The shares below show where the noise and the offset come from.",
        "",
        "Against the bands that the search keeps, the tightest rows are " + ", ".join(
            f"{name} ({shown(name, value, targets)})" for value, name in banded[:3]) + " inside their edges. "
        "Against the specification's own limits they are " + ", ".join(
            f"{name} ({shown(name, value, targets)})" for value, name in binding[:3]) + ".",
        "",
        "THD is the pair's own, from its large-signal transfer in the tables with the mirrors taken as linear. "
        + ("The supply current is the hand figure (1 + 2t) I_ABC." if size.cascode is None else
           "The supply current is the hand figure (1 + 2t + 2f) I_ABC, with f the bias branch's share of I_ABC "
           "in each leg."),
        "",
        f"The search space of `{design_path}` holds these choices, and its lengths are those of the tables, so "
        "that no figure rests on an interpolation between lengths.",
        "",
        "| Devices | Unit counts a device | L (um) |",
        "|---|---|---|",
        f"| M1, M2 | {', '.join(map(str, targets.space.pair_units))} | "
        f"{', '.join(f'{value:g}' for value in targets.space.pair_lengths)} |",
        f"| MT1 : MT2 | {', '.join(f'{item.first}:{item.second}' for item in targets.space.tail_units)} | "
        f"{', '.join(f'{value:g}' for value in targets.space.tail_lengths)} |",
        f"| MA1, MA2, MB1, MB2 | {', '.join(map(str, targets.space.pmos_units))} | "
        f"{', '.join(f'{value:g}' for value in targets.space.pmos_lengths)} |",
        f"| MC1, MC2 | {', '.join(map(str, targets.space.nmos_units))} | "
        f"{', '.join(f'{value:g}' for value in targets.space.nmos_lengths)} |",
    ]
    if targets.cascode is not None:
        box = targets.cascode
        lines += [
            f"| MA3, MA4, MB3, MB4 | {', '.join(map(str, box.cascode_p_units))} | "
            f"{', '.join(f'{value:g}' for value in box.cascode_p_lengths)} |",
            f"| MC3, MC4 | {', '.join(map(str, box.cascode_n_units))} | "
            f"{', '.join(f'{value:g}' for value in box.cascode_n_lengths)} |",
            f"| MK1 | {', '.join(map(str, box.bias_copy_units))} | the tail's |",
            f"| MK2, MK3 | one finger wide, {', '.join(map(str, box.bias_p_series))} in series | "
            f"{', '.join(f'{value:g}' for value in box.bias_lengths)} |",
            f"| MK4 | one finger wide, {', '.join(map(str, box.bias_n_series))} in series | "
            f"{', '.join(f'{value:g}' for value in box.bias_lengths)} |",
        ]
    lines += [
        "",
        f"Sizes whose counts the tiler cannot centre, whose PMOS mirror devices are under "
        f"{targets.pmos_area_min:g} um2, or whose devices together pass {targets.gate_area_max:g} um2 of gate "
        "are turned away before they are judged.",
        "",
        "## Predicted figures",
        "",
        "The margin is the worst corner's distance from the limit, as a fraction of the limit "
        "(saturation margins in mV). gm in the EKV form is the closed-form check of the same gm.",
        "",
        "| Figure | Unit | Limit | " + " | ".join(corners) + " | Margin |",
        "|---|---|---|" + "---|" * len(corners) + "---|",
    ]
    only = {"gm_tt": targets.gm_tt.corners, "fault": targets.gm_tt.corners}
    for label, name, unit, limit, row in figure_rows(targets):
        scale = 1e3 if unit == "mV" and name.startswith("margin") else 1
        values = " | ".join(f"{getattr(figures[corner], name) * scale:.3g}" if corner in only.get(row, corners)
                            else "-" for corner in corners)
        lines.append(f"| {label} | {unit} | {limit} | {values} | {margin_text(row, figures, targets)} |")

    lines += [
        "",
        "## Design window",
        "",
        f"The window spans the pair's W/L at L = {size.pair_l:g} um and the tail ratio t, with the mirrors and "
        "the tail's length as chosen. Each line is the edge of one row's band at its worst corner, where the band "
        "is the row's limit narrowed by the margin of `designs/ota.toml` that the search keeps. Grey marks sizes "
        "outside one or more bands, and the dotted lines are the worst-corner input noise. The tail ratio is "
        "continuous here, where the design takes it from unit counts.",
        "",
        "![Design window](ota-sizing/window.png)",
        "",
        "## Noise and offset shares",
        "",
        "| Device | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners),
    ]
    for name, role, _ in DEVICES:
        if role not in DIFFERENTIAL:
            continue
        values = " | ".join(f"{analyses[corner][0].noise_shares[name] * 100:.1f} %" for corner in corners)
        lines.append(f"| {name} | {values} |")
    lines += ["", "| Offset from | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for role in DIFFERENTIAL:
        values = " | ".join(f"{analyses[corner][0].offset_shares[role] * 100:.1f} %" for corner in corners)
        lines.append(f"| {role} | {values} |")
    lines += [
        "",
        "The tail's noise and mismatch are common to both sides of the pair and leave the output, so they do "
        "not appear.",
        "",
        "![Noise and offset shares](ota-sizing/shares.png)",
        "",
    ]
    if size.cascode is not None:
        lines += cascode_lines(size, kit, targets, analyses)
    else:
        lines += ["## Cascoded mirrors", "",
                  "A cascoded variant of this amplifier, with the same core and a bias branch fed from I_ABC, is "
                  "sized in [OTA sizing with cascoded mirrors](ota-cascode-sizing.md).", ""]
    lines += margin_section(size, kit, targets, compared)
    lines += schematic_lines(headroom, offsets, figures, analyses, targets, values_path, netlist,
                             cascoded=size.cascode is not None)
    log("study: inversion level of every device and the deepest mirrors")
    lines += inversion_lines(size, kit, targets)
    if found:
        lines += ["## Rows outside their margins", ""] + [f"- {item}" for item in found] + [""]
    out.write_text("\n".join(lines))
    log(f"study: wrote {out}, {plots / 'window.png'} and {plots / 'shares.png'}")
