"""THD of the output current from a transient record of whole periods: the thd bench's post script.

    python -m diggmid.checks.thd [FILE]     FILE defaults to $SIGNOFF_DIR/thd.txt
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

FUNDAMENTAL = 1e3
HARMONICS = 9
# a record's span may miss a whole number of periods by this fraction of one period
PERIOD_TOLERANCE = 1e-6


class ThdError(Exception):
    pass


def read_record(path):
    """Time and current from a two-column wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ThdError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ThdError(f"{path} line {number} cannot be read: {line.strip()}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise ThdError(f"{path} line {number} does not hold a time and a current: {line.strip()}")
        rows.append(values)
    if len(rows) < 2:
        raise ThdError(f"{path} holds {len(rows)} samples")
    record = np.array(rows)
    return record[:, 0], record[:, 1]


def thd_percent(time, current, frequency=FUNDAMENTAL, harmonics=HARMONICS):
    """sqrt(sum of harmonics 2..N squared) over the fundamental, from one FFT over the whole periods."""
    steps = np.diff(time)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise ThdError("the record is not sampled at one fixed step")
    periods = (time[-1] - time[0]) * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE:
        raise ThdError(f"the record spans {periods:.6f} periods of {frequency:g} Hz, not a whole number")

    # the last sample repeats the first of the next period, so it is left out
    samples = current[:-1]
    if len(samples) / whole <= 2 * harmonics:
        raise ThdError(f"{len(samples) / whole:.0f} samples a period cannot resolve harmonic {harmonics}")
    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[whole]
    if fundamental == 0:
        raise ThdError("the record holds no fundamental")
    higher = spectrum[[whole * order for order in range(2, harmonics + 1)]]
    return 100 * math.sqrt(float(np.sum(higher**2))) / fundamental


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "thd.txt"
    else:
        print("thd: give the record's path, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        value = thd_percent(*read_record(path))
    except ThdError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"thd_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
