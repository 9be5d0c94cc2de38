"""The sizing's predicted gm and input noise against ngspice runs of the sized schematic, at every corner."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from diggmid import netlist, spice
from diggmid.analysis.ota import analyse
from diggmid.checks import bench
from diggmid.layout import leaf
from diggmid.topology import topology

# largest relative error of each prediction against ngspice
LIMITS = {"gm": 0.25, "noise": 0.35}
PRINTED = {"gm": "gm_us", "noise": "vn_10k_nv"}
SCALES = {"gm": 1e-6, "noise": 1e-9}

CONTROL = """
op
print i(vdd)
dc vinp -1m 1m 1m
let gm_us = (i(vout)[2] - i(vout)[0]) / 2e-3 * 1e6
print gm_us
destroy all
noise v(sense) vinp dec 1 10k 100k
setplot previous
let vn_10k_nv = inoise_spectrum[0] * 1e9
print vn_10k_nv
"""


class PredictionError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    corner: str
    predicted: dict
    simulated: dict

    def error(self, name):
        return self.predicted[name] / self.simulated[name] - 1


def deck(subckt, corner, lib_file, iabc, conditions):
    return bench.deck("prediction check of the sized OTA", subckt, corner, lib_file, iabc, conditions, CONTROL)


def read_figures(log, where):
    """gm in S and input noise in V/rtHz, from the lines that the deck prints."""
    found = {}
    for name, printed in PRINTED.items():
        try:
            value = spice.printed(log, printed)
        except spice.SpiceError as error:
            raise PredictionError(f"{where}: {error}") from None
        if value <= 0:
            raise PredictionError(f"{where}: {printed} = {value:g} is not a positive number")
        found[name] = value * SCALES[name]
    return found


def simulate(subckt, corner, lib_file, iabc, conditions, folder, seed=1):
    try:
        result = spice.run(deck(subckt, corner, lib_file, iabc, conditions), folder, name="prediction", seed=seed)
    except spice.SpiceError as error:
        raise PredictionError(f"{corner.name}: {error}") from None
    return read_figures(result.log, f"{corner.name} ({folder})")


def predict(size, kit, corner, iabc, conditions):
    result = analyse(size, kit, corner, iabc, conditions, closed_form=True)
    return {"gm": result.gm_closed, "noise": result.noise}


def worst(comparisons, name):
    """The corner whose prediction lies furthest from ngspice, in either direction."""
    if not comparisons:
        raise PredictionError("no corner was compared")
    return max(comparisons, key=lambda item: abs(item.error(name)))


def misses(comparisons):
    found = []
    for name, limit in LIMITS.items():
        for item in comparisons:
            error = item.error(name)
            if abs(error) > limit:
                found.append(f"prediction misses {name} at {item.corner}: {error * 100:+.1f} % against ngspice "
                             f"(limit {limit * 100:g} %)")
    return found


def compare(size, widths, targets, kit, lib_file, out, jobs=1):
    """Every corner of the specification: the prediction from the tables and ngspice on the same schematic."""
    for name, width in widths.items():
        if abs(width - kit.unit_w) > 1e-9:
            raise PredictionError(f"{name} is drawn of {width:g} um fingers, which the tables of {kit.unit_w:g} um "
                                  "fingers cannot predict")
    subckt = netlist.ota_subckt(size, widths, topology("ota"), leaf.DIFFUSION)

    def one(numbered):
        seed, corner = numbered
        simulated = simulate(subckt, corner, lib_file, targets.iabc, targets.conditions, Path(out) / corner.name,
                             seed)
        return Comparison(corner.name, predict(size, kit, corner, targets.iabc, targets.conditions), simulated)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, enumerate(targets.corners, 1)))


def report(comparisons):
    lines = [f"{'corner':<8}{'gm':>8}{'ngspice':>9}{'error':>8}{'noise':>9}{'ngspice':>9}{'error':>8}",
             f"{'':<8}{'uS':>8}{'uS':>9}{'%':>8}{'nV/rtHz':>9}{'nV/rtHz':>9}{'%':>8}"]
    for item in comparisons:
        lines.append(f"{item.corner:<8}{item.predicted['gm'] * 1e6:8.2f}{item.simulated['gm'] * 1e6:9.2f}"
                     f"{item.error('gm') * 100:+8.1f}{item.predicted['noise'] * 1e9:9.1f}"
                     f"{item.simulated['noise'] * 1e9:9.1f}{item.error('noise') * 100:+8.1f}")
    for name, limit in LIMITS.items():
        item = worst(comparisons, name)
        lines.append(f"worst {name}: {item.corner}, {item.error(name) * 100:+.1f} % (limit {limit * 100:g} %)")
    return "\n".join(lines)
