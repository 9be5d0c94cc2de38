"""gm of a device in closed form (EKV), with the slope factor and the inversion coefficient from the tables."""

import math

import numpy as np
from scipy.optimize import minimize_scalar

from diggmid.gmid.sweep import TableError
from diggmid.gmid.table import thermal_voltage

# gm/ID over its weak-inversion value at an inversion coefficient of 1, from 2 / (1 + sqrt(1 + 4 IC))
AT_SPECIFIC_CURRENT = 2 / (1 + math.sqrt(5))

# A curve that never falls to half its plateau (IC = 2) has no moderate inversion to fit.
LEAST_FALL = 0.5

# rms of ln(gm/ID) about the fitted curve; the kit's lvt devices stay under 0.2 at FIT_VDS
FIT_LIMIT = 0.3

# The specific current is a property of the device in saturation, so every device is fitted at half the
# 1.2 V supply, whatever its own VDS. Near VDS = 0 the strong-inversion points sit in triode, their gm/ID
# falls faster than the saturated EKV form, and a fit there reads the specific current up to five times low.
FIT_VDS = 0.6


def slope_factor(table, corner, temp, l, vds, vsb):
    return table.slope_factor(corner, temp, l, vds, vsb)


def normalised_gmid(ic):
    """gm/ID over its weak-inversion plateau at inversion coefficient ic, in the EKV form."""
    return 2 / (1 + np.sqrt(1 + 4 * np.asarray(ic, dtype=float)))


def fit_specific_current(current, gmid, label="the curve"):
    """Specific current that fits the EKV gm/ID to a swept curve, with its rms error in ln(gm/ID).

    Every point of the sweep counts, in the logarithm of gm/ID over the curve's own plateau. The plateau is
    the curve's peak, so the fit does not depend on the slope factor that the gm formula uses.
    """
    current = np.asarray(current, dtype=float)
    gmid = np.asarray(gmid, dtype=float)
    if current.shape != gmid.shape or current.ndim != 1 or current.size < 8:
        raise TableError(f"{label}: needs one gm/ID value for each of at least 8 currents")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(gmid))):
        raise TableError(f"{label}: the gm/ID curve holds values that are not finite")
    if np.any(current <= 0) or np.any(gmid <= 0):
        raise TableError(f"{label}: the gm/ID curve holds a current or a gm/ID that is not above zero")
    if np.any(np.diff(current) <= 0):
        raise TableError(f"{label}: the current does not rise steadily along the sweep")

    level = gmid / gmid.max()
    if level.min() > LEAST_FALL:
        raise TableError(f"{label}: gm/ID falls only to {level.min():.3g} of its peak inside the sweep, "
                         f"never to {LEAST_FALL:g}, so the curve has no moderate inversion to fit")
    measured = np.log(level)

    def cost(log_specific):
        return float(np.sum((measured - np.log(normalised_gmid(current / math.exp(log_specific)))) ** 2))

    # coarse grid over the swept currents and two decades either side, then Brent inside the best cell
    low, high = math.log(current[0]) - 2 * math.log(10), math.log(current[-1]) + 2 * math.log(10)
    grid = np.linspace(low, high, 241)
    costs = [cost(value) for value in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise TableError(f"{label}: the EKV fit runs to the edge of its search, two decades beyond the sweep")
    found = minimize_scalar(cost, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                            options={"xatol": 1e-7})
    rms = math.sqrt(found.fun / current.size)
    if rms > FIT_LIMIT:
        raise TableError(f"{label}: the EKV gm/ID misses the curve by {rms:.3g} rms in ln(gm/ID), "
                         f"more than {FIT_LIMIT:g}")
    return math.exp(found.x), rms


def specific_current(table, corner, temp, l, vsb):
    """Specific current of the unit finger at L and VSB, from the EKV fit of gm/ID against ID in saturation."""
    label = f"{table.device} at L = {l:g} um, VDS = {FIT_VDS:g} V, VSB = {vsb:g} V, {corner} {temp:g} C"
    current = table.curve("id", corner, temp, l, FIT_VDS, vsb)
    gmid = table.gmid_curve(corner, temp, l, FIT_VDS, vsb)
    saturated = np.abs(table.curve("vdsat", corner, temp, l, FIT_VDS, vsb)) <= FIT_VDS
    specific, _ = fit_specific_current(current[saturated], gmid[saturated], label)
    return specific


def inversion_coefficient(current, specific):
    return current / specific


def gm(table, corner, temp, l, units, vds, vsb, current):
    """gm of a device of `units` unit fingers that carries `current`, in the EKV form."""
    n = slope_factor(table, corner, temp, l, vds, vsb)
    ic = inversion_coefficient(current / units, specific_current(table, corner, temp, l, vsb))
    return current / (n * thermal_voltage(temp)) * 2 / (1 + math.sqrt(1 + 4 * ic))
