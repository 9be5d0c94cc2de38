"""Mean and sigma of the offset bench's mismatch samples, and the systematic offset of the schematic."""

import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from diggmid import spice
from diggmid.checks import bench

SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<index>[0-9]+)$")

# the bench's own search for zero output current: Newton steps on the slope at zero input
NEWTON = """\
let slope = 0
let vos = 0
dc vinp -1m 1m 1m
let slope = (i(vout)[2] - i(vout)[0]) / 2e-3
let vos = -i(vout)[1] / slope
destroy all
let step = 0
while step < 3
  alter vinp dc = $&vos
  op
  let vos = vos - i(vout) / slope
  destroy all
  let step = step + 1
end
let vos_mv = vos * 1e3
print vos_mv
"""

# signoff's sigma and ours are the same sum over the same printed values
SIGMA_TOLERANCE = 1e-6


class OffsetError(Exception):
    pass


def sample_values(folder, corners, count):
    """vos_mv of every sample at every corner, read from the run logs that signoff leaves in the bench folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise OffsetError(f"{folder} is missing; make signoff writes the offset bench's samples there")
    found = {}
    for path in folder.iterdir():
        match = SAMPLE.match(path.name)
        if match and path.is_dir():
            found.setdefault(match["corner"], set()).add(int(match["index"]))
    values = {}
    for corner in corners:
        indices = found.get(corner, set())
        if indices != set(range(1, count + 1)):
            raise OffsetError(f"{folder} holds samples {sorted(indices)} at {corner}, where the row asks for 1 to "
                              f"{count}")
        values[corner] = [sample_value(folder / f"{corner}_sample_{index}" / "run.log")
                          for index in range(1, count + 1)]
    return values


def sample_value(path):
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise OffsetError(f"{path} is missing") from None
    try:
        return spice.printed(text, "vos_mv")
    except spice.SpiceError as error:
        raise OffsetError(f"{path}: {error}") from None


def spread(values):
    """Mean and sample standard deviation, as signoff takes the sigma of a row with samples."""
    if len(values) < 2:
        raise OffsetError(f"a mean and a sigma need two samples or more, not {len(values)}")
    return statistics.fmean(values), statistics.stdev(values)


def summary(folder, corners, count, sigmas):
    """Mean and sigma at each corner, with our sigma held against the one signoff reported for the same run."""
    found = {}
    for corner, values in sample_values(folder, corners, count).items():
        mean, sigma = spread(values)
        if corner not in sigmas:
            raise OffsetError(f"signoff reported no offset sigma at {corner}")
        reported = sigmas[corner]
        if not math.isclose(sigma, reported, rel_tol=SIGMA_TOLERANCE, abs_tol=0):
            raise OffsetError(f"the samples in {folder} give a sigma of {sigma:.6g} mV at {corner}, where signoff "
                              f"reported {reported:.6g} mV; they are not the run that signoff judged")
        found[corner] = (mean, sigma)
    return found


def systematic(subckt, corners, lib_file, iabc, conditions, folder, jobs=1):
    """The offset of the schematic with the typical models of each corner and no mismatch, in mV."""
    def one(corner):
        deck = bench.deck("systematic input offset of the sized OTA", subckt, corner, lib_file, iabc, conditions,
                          NEWTON)
        try:
            result = spice.run(deck, Path(folder) / corner.name, name="offset")
            return corner.name, spice.printed(result.log, "vos_mv")
        except spice.SpiceError as error:
            raise OffsetError(f"{corner.name}: {error}") from None

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return dict(pool.map(one, corners))
