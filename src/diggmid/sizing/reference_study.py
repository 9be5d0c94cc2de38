"""The reference's output current against temperature at each process corner, for each resistor attempt."""

from dataclasses import replace
from pathlib import Path

from diggmid import design as design_file
from diggmid.analysis.reference import Corner, ReferenceError

PROCESSES = (("tt", "nom"), ("ss", "high"), ("ff", "low"))
TEMPERATURES = (-40.0, 27.0, 125.0)


def attempts(path, size):
    """The best size of each resistor model that the search recorded, as Size objects."""
    design = design_file.read(path, "sized design")
    found = {}
    for model, entry in design.get("attempt", {}).items():
        try:
            found[model] = replace(size, resistor=model, k=int(entry["k"]), core_units=int(entry["core_units"]),
                                   core_l=float(entry["core_l"]), mirror_units=int(entry["mirror_units"]),
                                   output_units=int(entry["mirror_units"]), mirror_l=float(entry["mirror_l"]),
                                   segments=int(entry["segments"]))
        except (KeyError, TypeError, ValueError):
            raise ReferenceError(f"sized design {path}: attempt {model} lacks a size") from None
    if not found:
        raise ReferenceError(f"sized design {path} records no attempt")
    return found


def curves(analysis, size, segments_of):
    """Output current (uA) at each temperature of each process, the resistor at the process's own corner."""
    size = replace(size, segment_w=segments_of[size.resistor][0], segment_l=segments_of[size.resistor][1])
    found = {}
    for process, res in PROCESSES:
        found[process] = [analysis.at(size, Corner(f"{process}_{temp:g}", process, temp, res)).output_ua
                          for temp in TEMPERATURES]
    return found


def table(results):
    lines = ["| Resistor | Process | I at -40 C (uA) | I at 27 C (uA) | I at 125 C (uA) | 125 C over -40 C |",
             "|---|---|---|---|---|---|"]
    for model, found in results.items():
        for process, values in found.items():
            lines.append(f"| {model} | {process} | " + " | ".join(f"{value:.3f}" for value in values)
                         + f" | {values[-1] / values[0]:.3f} |")
    return "\n".join(lines)


def plot(path, results):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(results), figsize=(4.0 * len(results), 3.4), dpi=100, sharey=True)
    axes = axes if len(results) > 1 else [axes]
    for axis, (model, found) in zip(axes, results.items()):
        for process, values in found.items():
            axis.plot(TEMPERATURES, values, marker="o", label=process)
        axis.axhspan(0.7, 1.3, color="0.92", zorder=0)
        axis.set_title(model)
        axis.set_xlabel("temperature (C)")
        axis.legend(fontsize=8)
    axes[0].set_ylabel("output current (uA)")
    figure.suptitle("Hand analysis of each attempt, the iout row's band in grey", fontsize=9)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
