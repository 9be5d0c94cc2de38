"""gm/ID sizing and layout of a current-programmed OTA on sky130A."""

import os

__version__ = "0.1.0"


def usable_cores():
    """Cores that this process may run on. A CI runner or taskset can hold it to fewer than the machine has."""
    return len(os.sched_getaffinity(0))
