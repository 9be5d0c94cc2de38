"""The reference's predicted output current and its noise against ngspice on the sized schematic."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from diggmid import spice
from diggmid.analysis.reference import output_noise
from diggmid.sizing.startup import corner_lines

CURRENT_LIMIT = 0.25
NOISE_LIMIT = 0.35
FREQUENCY = 1e4

# The output current flows through vsense into the load, and hsense turns it into a voltage of 1 V per A, so
# that .noise gives the current noise as the noise voltage of nout.
DECK = """\
* bias_ref at {corner}: output current and its noise at {frequency:g} Hz into the load
{models}
.temp {temp:g}
.include {reference}
.include {load}
xdut vdd 0 iabc bias_ref
xload sense 0 bias_ref_load
vsense iabc sense 0
hsense nout 0 vsense 1
vdd vdd 0 dc 1.2 ac 1
.control
op
let iout_a = i(vsense)
print iout_a
noise v(nout) vdd lin 1 {frequency:g} {frequency:g}
let inoise_a = onoise_spectrum
print inoise_a
.endc
.end
"""


class PredictionError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    corner: str
    figure: str
    predicted: float
    simulated: float
    limit: float

    @property
    def error(self):
        return self.predicted / self.simulated - 1

    @property
    def inside(self):
        return abs(self.error) <= self.limit


def compare(corner, figure, predicted, simulated, limit):
    for name, value in (("predicted", predicted), ("simulated", simulated)):
        if not (math.isfinite(value) and value > 0):
            raise PredictionError(f"{corner}: the {name} {figure} is {value:g}, not a value above zero")
    return Comparison(corner, figure, predicted, simulated, limit)


def read_run(log, where):
    try:
        return spice.printed(log, "iout_a"), spice.printed(log, "inoise_a")
    except spice.SpiceError as error:
        raise PredictionError(f"{where}: {error}") from None


def simulate(corner, lib_file, reference, load, folder):
    deck = DECK.format(corner=corner.name, frequency=FREQUENCY, models="\n".join(corner_lines(lib_file, corner)),
                       temp=corner.temp, reference=Path(reference).resolve(), load=Path(load).resolve())
    try:
        log = spice.run(deck, Path(folder) / corner.name, name="prediction").log
    except spice.SpiceError as error:
        raise PredictionError(f"{corner.name}: {error}") from None
    return read_run(log, corner.name)


def run(analysis, size, corners, lib_file, reference, load, folder, jobs=1):
    """Predicted and simulated output current and noise at every corner."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        simulated = list(pool.map(lambda corner: simulate(corner, lib_file, reference, load, folder), corners))
    comparisons = []
    for corner, (current, noise) in zip(corners, simulated):
        point = analysis.at(size, corner)
        comparisons.append(compare(corner.name, "output current", point.output, current, CURRENT_LIMIT))
        comparisons.append(compare(corner.name, "output noise", output_noise(analysis, size, corner, point), noise,
                                   NOISE_LIMIT))
    return comparisons


def worst(comparisons, figure):
    chosen = [item for item in comparisons if item.figure == figure]
    if not chosen:
        raise PredictionError(f"no {figure} was compared")
    return max(chosen, key=lambda item: abs(item.error))


def misses(comparisons):
    return [f"prediction misses the {item.figure} at {item.corner} by {item.error:+.1%} "
            f"(limit {item.limit:.0%})" for item in comparisons if not item.inside]


def report(comparisons):
    lines = [f"{'corner':<8}{'figure':<16}{'predicted':>12}{'ngspice':>12}{'error':>9}",
             f"{'':<8}{'':<16}{'uA, pA/rtHz':>12}{'':>12}{'%':>9}"]
    for item in comparisons:
        scale = 1e6 if item.figure == "output current" else 1e12
        lines.append(f"{item.corner:<8}{item.figure:<16}{item.predicted * scale:12.4g}{item.simulated * scale:12.4g}"
                     f"{item.error * 100:+9.1f}")
    for figure in ("output current", "output noise"):
        item = worst(comparisons, figure)
        lines.append(f"worst {figure}: {item.error:+.1%} at {item.corner} against {item.limit:.0%}")
    return "\n".join(lines)
