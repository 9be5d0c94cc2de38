"""gm of a device in closed form (EKV), with the slope factor and the inversion coefficient from the tables."""

import math

import numpy as np

from diggmid.gmid.sweep import TableError
from diggmid.gmid.table import thermal_voltage

# gm/ID over its weak-inversion value at an inversion coefficient of 1, from 2 / (1 + sqrt(1 + 4 IC))
AT_SPECIFIC_CURRENT = 2 / (1 + math.sqrt(5))


def slope_factor(table, corner, temp, l, vds, vsb):
    return table.slope_factor(corner, temp, l, vds, vsb)


def specific_current(table, corner, temp, l, vds, vsb):
    """Specific current of the unit finger: where gm/ID has fallen to 0.618 of its weak-inversion peak."""
    curve = table.gmid_curve(corner, temp, l, vds, vsb)
    current = table.curve("id", corner, temp, l, vds, vsb)
    peak = int(np.argmax(curve))
    target = AT_SPECIFIC_CURRENT * curve[peak]
    falling = curve[peak:]
    below = np.flatnonzero(falling < target)
    if not below.size:
        raise TableError(f"gm/ID of {table.device} at L = {l:g} um never falls to {target:.3g} /V inside the table")
    upper = peak + int(below[0])
    lower = upper - 1
    fraction = (curve[lower] - target) / (curve[lower] - curve[upper])
    return math.exp(math.log(current[lower]) + fraction * math.log(current[upper] / current[lower]))


def inversion_coefficient(current, specific):
    return current / specific


def gm(table, corner, temp, l, units, vds, vsb, current):
    """gm of a device of `units` unit fingers that carries `current`, in the EKV form."""
    n = slope_factor(table, corner, temp, l, vds, vsb)
    ic = inversion_coefficient(current / units, specific_current(table, corner, temp, l, vds, vsb))
    return current / (n * thermal_voltage(temp)) * 2 / (1 + math.sqrt(1 + 4 * ic))
