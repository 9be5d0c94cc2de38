"""Design-window study of the sized OTA: docs/ota-sizing.md and its plots."""

import csv
import math
from dataclasses import replace
from pathlib import Path

import numpy as np

from diggmid.analysis.ota import DEVICES, DIFFERENTIAL, Mirror
from diggmid.gmid.sweep import TableError
from diggmid.sizing.search import bounds, predict, worst

# rows drawn in the window
WINDOW_ROWS = ("gm_tt", "gm_corners", "fault", "gm_ratio", "noise", "offset", "thd", "supply", "saturation",
               "saturation_high")
COLOURS = {
    "gm_tt": "tab:blue", "gm_corners": "tab:cyan", "fault": "tab:purple", "gm_ratio": "tab:olive",
    "noise": "tab:gray", "offset": "tab:brown", "thd": "tab:red", "supply": "tab:green", "saturation": "tab:pink",
    "saturation_high": "tab:orange",
}
NOISE_LEVELS = (60, 70, 80, 90, 100, 110, 120, 140)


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


def bench_values(path, row, corners, netlists=("layout", "schematic")):
    """One row's figure at each corner from the values file that signoff run leaves beside its report, on the
    first of `netlists` that has every corner, and the netlist it came from."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise TableError(f"{path} is missing; make signoff writes it") from None
    found = {}
    for number, record in enumerate(records, 2):
        if record.get("row") != row:
            continue
        corner = (record.get("where") or "").split(",")[0].strip()
        try:
            value = float(record.get("value") or "nan")
        except ValueError:
            raise TableError(f"{path} line {number}: {row} at {corner} reads '{record.get('value')}'") from None
        if not math.isfinite(value):
            raise TableError(f"{path} line {number}: {row} at {corner} is not a number")
        found.setdefault(record.get("netlist"), {})[corner] = value
    for netlist in netlists:
        values = found.get(netlist, {})
        if all(corner in values for corner in corners):
            return {corner: values[corner] for corner in corners}, netlist
    raise TableError(f"{path} holds no {row} at every one of {', '.join(corners)} on the {' or the '.join(netlists)}")


def schematic_lines(headroom, offsets, figures, targets, values_path, netlist):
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
    for name, _, _ in DEVICES:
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
        f"`signoff run signoff/ota.toml` wrote, {'on the extracted block' if netlist == 'layout' else 'on the schematic'}. "
        "A 40-sample sigma carries about 11 % sampling error.",
        "",
        "| Corner | Predicted sigma (mV) | Bench sigma (mV) | Bench over prediction |",
        "|---|---|---|---|",
    ]
    for name, bench in offsets.items():
        hand = figures[name].offset_mv
        lines.append(f"| {name} | {hand:.2f} | {bench:.2f} | {bench / hand:.2f} |")
    return lines + [""]


def write(size, kit, targets, sized_path, design, out, headroom, offsets, values_path, netlist, log=print):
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
        "# OTA sizing",
        "",
        f"Generated by `make study` (diggmid study) from `{sized_path}`, `designs/ota.toml` and the gm/ID tables "
        f"(model file hash {design.get('model_hash', 'unknown')}). Every figure here is a prediction of the hand analysis from those "
        "tables, not a simulation. The benches of the specification judge the same size in ngspice.",
        "",
        "## The sized amplifier",
        "",
        f"The tail ratio is t = {size.t:.3g}, so the core draws "
        f"(1 + 2t) I_ABC = {figures[corners[0]].supply_ua:.2f} uA at I_ABC = {targets.iabc * 1e6:g} uA. "
        f"Every device is drawn from {unit_w:g} um wide unit fingers. Mirrors A and B load the two drains of the "
        "pair and are sized alike, so that both drains sit at one voltage.",
        "",
        "| Device | Role | Type | Units | W (um) | L (um) | gm/ID at tt_27 (1/V) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, role, device in DEVICES:
        item = typical.bias[name]
        lines.append(f"| {name} | {role} | {device} | {size.units(name):g} | {item.w:g} | {item.l:g} | "
                     f"{item.gmid:.1f} |")

    lines += [
        "",
        "## Why the point is where it is",
        "",
        f"The search judged {design.get('candidates', 'every')} sizes at all five corners, found "
        f"{design.get('inside_every_row', 'some')} inside every row with the margins of `designs/ota.toml`, and "
        f"kept the one with the least input noise at its worst corner ({worst_noise:.1f} nV/rtHz at "
        f"{noise_corner}). It admits only unit counts that the tiler can centre. Three constraints frame the point.",
        "",
        f"Headroom at the top of the gm sweep sets the floor of the pair's W/L. At I_ABC = "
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
        "The supply current is the hand figure (1 + 2t) I_ABC.",
        "",
        "The search space of `designs/ota.toml` holds these choices, and its lengths are those of the tables, so "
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
        "",
        f"Sizes whose counts the tiler cannot centre, whose PMOS mirror devices are under "
        f"{targets.pmos_area_min:g} um2, or whose ten devices together pass {targets.gate_area_max:g} um2 of gate "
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
    lines += schematic_lines(headroom, offsets, figures, targets, values_path, netlist)
    if found:
        lines += ["## Rows outside their margins", ""] + [f"- {item}" for item in found] + [""]
    out.write_text("\n".join(lines))
    log(f"study: wrote {out}, {plots / 'window.png'} and {plots / 'shares.png'}")
