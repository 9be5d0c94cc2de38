"""Two signoff runs of the same rows, sample by sample: how far each figure moved, and whether any crossed its limit.

Each run is signoff's values.csv (row, where, value, unit, netlist). The comparison is used where a bench's
numerics change and its conditions do not, so every figure of one run must have its twin in the other.
"""

import math
from dataclasses import dataclass

from diggmid import values


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Moved:
    row: str
    corner: str
    samples: int
    greatest: float  # the greatest of |new - old| / |old| over the samples
    where: str  # the sample where it is greatest
    least_old: float
    least_new: float
    crossed: int  # samples that meet the limit in one run and miss it in the other
    greatest_meeting: float  # the greatest change over the samples that meet the limit in both runs, nan if none
    beyond: int = 0  # samples that meet the limit in both runs and moved by more than the tolerance


def read_values(path, known):
    """{(row, where): value} of one run, whose rows must all be in known. A figure given twice fails."""
    found = {}
    for record in values.read(path, known):
        key = (record.row, record.where)
        if key in found:
            raise CompareError(f"{path}, line {record.line}: {record.row} at {record.where} is given twice")
        found[key] = record.value
    return found


def corner_of(where):
    """'ss_m40 sample 21' gives ss_m40."""
    return where.split(" sample ")[0]


def compare(old, new, rows, least, within=None):
    """A Moved for every row and corner, in the order of rows and of the corners' first samples in old.

    With within, a sample that meets the least limit in both runs counts as beyond when its relative change is
    larger. A sample under the limit in both runs, such as a reference that has not started, may move freely.
    """
    if within is not None and not (math.isfinite(within) and within >= 0):
        raise CompareError(f"the tolerance {within!r} is not a finite fraction of at least 0")
    if not math.isfinite(least):
        raise CompareError(f"the least limit {least!r} is not a finite number")
    summaries = []
    for row in rows:
        keys = [key for key in old if key[0] == row]
        if not keys:
            raise CompareError(f"the first run has no figure of row {row}")
        missing = [where for name, where in keys if (name, where) not in new]
        extra = [where for name, where in new if name == row and (name, where) not in old]
        if missing or extra:
            raise CompareError(f"row {row}: the runs differ in their samples "
                               f"({', '.join(missing[:3] + extra[:3])})")
        corners = list(dict.fromkeys(corner_of(where) for _, where in keys))
        for corner in corners:
            mine = [key for key in keys if corner_of(key[1]) == corner]
            moved = []
            for key in mine:
                if old[key] == 0:
                    raise CompareError(f"row {row} at {key[1]}: the first run's figure is 0, so no relative change")
                moved.append((abs(new[key] - old[key]) / abs(old[key]), key[1]))
            greatest, where = max(moved)
            crossed = sum((old[key] >= least) != (new[key] >= least) for key in mine)
            meeting = [change for (change, _), key in zip(moved, mine) if old[key] >= least and new[key] >= least]
            beyond = sum(change > within for change in meeting) if within is not None else 0
            summaries.append(Moved(row, corner, len(mine), greatest, where, min(old[key] for key in mine),
                                   min(new[key] for key in mine), crossed, max(meeting, default=math.nan), beyond))
    return summaries


def report(summaries, least, unit, old_name, new_name):
    lines = [f"| Row | Corner | Samples | Greatest change | Where | Greatest change at or above {least:g} {unit} | "
             f"Least, {old_name} ({unit}) | Least, {new_name} ({unit}) | Samples across {least:g} {unit} |",
             "|---|---|---|---|---|---|---|---|---|"]
    for item in summaries:
        meeting = "none" if math.isnan(item.greatest_meeting) else f"{item.greatest_meeting * 100:.2g} %"
        lines.append(f"| {item.row} | {item.corner} | {item.samples} | {item.greatest * 100:.2g} % | {item.where} | "
                     f"{meeting} | {item.least_old:.5g} | {item.least_new:.5g} | {item.crossed} |")
    return "\n".join(lines) + "\n"
