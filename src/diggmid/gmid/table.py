"""Lookups in the gm/ID tables: values at a point and inverse lookups by gm/ID or current density."""

import bisect
import json
import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

from diggmid.gmid.sweep import FORMAT, QUANTITIES, TableError, table_path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# spanning decades, so interpolated as logarithms between grid lines of L, VDS and VSB
LOGARITHMIC = ("id", "gm", "gds", "gmbs", "cgg", "noise_low", "noise_high")
NOISE = ("noise_low", "noise_high")


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def interpolate(x, xs, ys):
    """np.interp of one value over lists, with numpy's own slope, product and sum, so the same float results."""
    if x < xs[0]:
        return ys[0]
    if x > xs[-1]:
        return ys[-1]
    j = bisect.bisect_right(xs, x) - 1
    if j == len(xs) - 1 or xs[j] == x:
        return ys[j]
    slope = (ys[j + 1] - ys[j]) / (xs[j + 1] - xs[j])
    value = slope * (x - xs[j]) + ys[j]
    if math.isnan(value):
        value = slope * (x - xs[j + 1]) + ys[j + 1]
        if math.isnan(value) and ys[j] == ys[j + 1]:
            value = ys[j]
    return value


@dataclass(frozen=True)
class Point:
    """One operating point of the unit finger, found by a lookup."""

    corner: str
    temp: float
    l: float
    vds: float
    vsb: float
    vgs: float
    id: float
    gm: float
    gds: float
    gmbs: float
    cgg: float
    vth: float
    vdsat: float
    noise: tuple
    w: float

    # drain noise current of the unit finger (A/rtHz) at the table's two frequencies
    @property
    def noise_low(self):
        return self._noise(0)

    @property
    def noise_high(self):
        return self._noise(1)

    def _noise(self, index):
        value = self.noise[index]
        if not math.isfinite(value):
            raise TableError(f"ngspice gave no drain noise at this point (L = {self.l:g} um, VDS = {self.vds:g} V, "
                             f"VGS = {self.vgs:g} V, {self.corner} {self.temp:g} C)")
        return value

    @property
    def gmid(self):
        return self.gm / self.id

    @property
    def id_per_w(self):
        return self.id / self.w

    @property
    def gain(self):
        return self.gm / self.gds

    @property
    def ft(self):
        return self.gm / (2 * math.pi * self.cgg)


class Table:
    def __init__(self, meta, arrays):
        missing = [name for name in QUANTITIES if name not in arrays]
        if missing:
            raise TableError(f"table of {meta.get('device')} has no {', '.join(missing)}")
        self.meta = meta
        self.device = meta["device"]
        self.w = float(meta["w"])
        grid = meta["grid"]
        self.corners = tuple(grid["corners"])
        self.temperatures = tuple(float(value) for value in grid["temperatures"])
        self.lengths = np.array(meta["lengths"], dtype=float)
        self.vds = np.array(grid["vds"], dtype=float)
        self.vsb = np.array(grid["vsb"], dtype=float)
        self.vgs = np.array(grid["vgs"], dtype=float)
        self.frequencies = tuple(grid["noise_frequencies"])
        shape = (len(self.corners), len(self.temperatures), len(self.lengths), len(self.vds), len(self.vsb), len(self.vgs))
        for name in QUANTITIES:
            if arrays[name].shape != shape:
                raise TableError(f"table of {self.device}: {name} has shape {arrays[name].shape}, the grid {shape}")
            # the noise may be undefined where ngspice printed nan; every other value must be a number
            if name not in NOISE and not np.all(np.isfinite(arrays[name])):
                raise TableError(f"table of {self.device}: {name} holds values that are not finite")
        self.arrays = {name: np.asarray(arrays[name], dtype=float) for name in QUANTITIES}
        self._interpolators = {}

    @classmethod
    def load(cls, device, folder="build/tables", pdk=None):
        data, meta_path = table_path(folder, device)
        if not data.is_file() or not meta_path.is_file():
            raise TableError(f"no table of {device} in {folder}; build it with make tables")
        try:
            meta = json.loads(meta_path.read_text())
        except json.JSONDecodeError as error:
            raise TableError(f"{meta_path} cannot be read: {error}") from None
        if meta.get("format") != FORMAT or meta.get("device") != device:
            raise TableError(f"{meta_path} is not a format {FORMAT} table of {device}; rebuild it with make tables")
        if pdk is not None and meta.get("model_hash") != pdk.model_hash:
            raise TableError(f"table of {device} was swept with another model file than {pdk.model_file}; "
                             f"rebuild it with make tables")
        with np.load(data) as stored:
            arrays = {name: stored[name] for name in stored.files}
        return cls(meta, arrays)

    # grid checks
    def _index(self, corner, temp):
        if corner not in self.corners:
            raise TableError(f"corner {corner} is not in the table of {self.device} ({', '.join(self.corners)})")
        matches = [index for index, value in enumerate(self.temperatures) if abs(value - temp) < 1e-9]
        if not matches:
            raise TableError(f"{temp} C is not in the table of {self.device} "
                             f"({', '.join(f'{value:g}' for value in self.temperatures)} C)")
        return self.corners.index(corner), matches[0]

    def inside(self, name, value, axis, unit):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise TableError(f"{name} = {value:g} {unit} is outside the table of {self.device} "
                             f"({axis[0]:g} to {axis[-1]:g} {unit}); the lookup does not extrapolate")
        return min(max(value, axis[0]), axis[-1])

    # interpolation
    def _interpolator(self, quantity, corner, temp):
        key = (quantity, corner, temp)
        if key not in self._interpolators:
            ci, ti = self._index(corner, temp)
            values = self.arrays[quantity][ci, ti]
            logarithmic = quantity in LOGARITHMIC and np.all(values[np.isfinite(values)] > 0)
            stored = np.log(values) if logarithmic else values
            axes = (np.log(self.lengths), self.vds, self.vsb)
            self._interpolators[key] = (RegularGridInterpolator(axes, stored, method="linear"), logarithmic)
        return self._interpolators[key]

    def curve(self, quantity, corner, temp, l, vds, vsb):
        """Values of a quantity over the VGS grid at one L, VDS and VSB."""
        if quantity not in QUANTITIES:
            raise TableError(f"{quantity} is not a table quantity ({', '.join(QUANTITIES)})")
        l = self.inside("L", l, self.lengths, "um")
        vds = self.inside("VDS", vds, self.vds, "V")
        vsb = self.inside("VSB", vsb, self.vsb, "V")
        interpolator, logarithmic = self._interpolator(quantity, corner, temp)
        values = interpolator([[math.log(l), vds, vsb]])[0]
        return np.exp(values) if logarithmic else values

    def point(self, corner, temp, l, vds, vsb, vgs):
        vgs = self.inside("VGS", vgs, self.vgs, "V")
        values = {}
        for name in ("id", "gm", "gds", "gmbs", "cgg", "vth", "vdsat") + NOISE:
            curve = self.curve(name, corner, temp, l, vds, vsb)
            logarithmic = name in LOGARITHMIC and np.all(curve[np.isfinite(curve)] > 0)
            stored = np.log(curve) if logarithmic else curve
            if np.all(np.isfinite(stored)):
                value = float(PchipInterpolator(self.vgs, stored)(vgs))
            else:
                # straight lines, so that an undefined point spoils only its own two intervals
                value = float(np.interp(vgs, self.vgs, stored))
            values[name] = math.exp(value) if logarithmic else value
        noise = (values.pop("noise_low"), values.pop("noise_high"))
        return Point(corner, temp, l, vds, vsb, vgs, noise=noise, w=self.w, **values)

    def value(self, quantity, corner, temp, l, vds, vsb, vgs):
        return getattr(self.point(corner, temp, l, vds, vsb, vgs), quantity)

    # inverse lookups
    def gmid_curve(self, corner, temp, l, vds, vsb):
        return self.curve("gm", corner, temp, l, vds, vsb) / self.curve("id", corner, temp, l, vds, vsb)

    def by_gmid(self, gmid, corner, temp, l, vds, vsb):
        """The point on the falling side of the gm/ID curve where gm/ID takes the given value."""
        curve = self.gmid_curve(corner, temp, l, vds, vsb)
        peak = int(np.argmax(curve))
        branch = curve[peak:]
        if np.any(np.diff(branch) >= 0):
            raise TableError(f"gm/ID of {self.device} at L = {l:g} um does not fall steadily above its peak")
        low, high = branch[-1], branch[0]
        if not low <= gmid <= high:
            raise TableError(f"gm/ID = {gmid:g} /V is outside what {self.device} reaches at L = {l:g} um, "
                             f"VDS = {vds:g} V, VSB = {vsb:g} V, {corner} {temp:g} C ({low:.3g} to {high:.3g} /V)")
        vgs = float(np.interp(gmid, branch[::-1], self.vgs[peak:][::-1]))
        return self.point(corner, temp, l, vds, vsb, vgs)

    def by_current_density(self, id_per_w, corner, temp, l, vds, vsb):
        """The point where the drain current over the unit width takes the given value (A/um)."""
        current = self.curve("id", corner, temp, l, vds, vsb) / self.w
        if np.any(np.diff(current) <= 0):
            raise TableError(f"ID of {self.device} at L = {l:g} um does not rise steadily with VGS")
        if not current[0] <= id_per_w <= current[-1]:
            raise TableError(f"ID/W = {id_per_w:g} A/um is outside what {self.device} reaches at L = {l:g} um, "
                             f"VDS = {vds:g} V, VSB = {vsb:g} V, {corner} {temp:g} C "
                             f"({current[0]:.3g} to {current[-1]:.3g} A/um)")
        fine = PchipInterpolator(np.log(current), self.vgs)
        return self.point(corner, temp, l, vds, vsb, float(fine(math.log(id_per_w))))

    def slope_factor(self, corner, temp, l, vds, vsb):
        """n from the steepest subthreshold slope of the table's own ID curve."""
        current = self.curve("id", corner, temp, l, vds, vsb)
        slope = np.max(np.diff(np.log(current)) / np.diff(self.vgs))
        return 1.0 / (slope * thermal_voltage(temp))

    def slice(self, corner, temp, l):
        return Slice(self, corner, temp, l)


class Slice:
    """One swept length of a table at one corner and temperature, for fast lookups of many points at once.

    Values are linear between grid points in VDS, VSB and VGS, on the logarithm of the quantities that span
    decades. The VGS step of the tables (10 mV) keeps that within a fraction of a percent of the pchip lookups.
    """

    QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "vth", "vdsat", "noise_low", "noise_high")

    def __init__(self, table, corner, temp, l):
        ci, ti = table._index(corner, temp)
        matches = np.flatnonzero(np.abs(table.lengths - l) < 1e-9)
        if not matches.size:
            raise TableError(f"L = {l:g} um is not a swept length of {table.device} "
                             f"({', '.join(f'{value:g}' for value in table.lengths)} um)")
        li = int(matches[0])
        self.device = table.device
        self.corner = corner
        self.temp = temp
        self.l = float(table.lengths[li])
        self.w = table.w
        self.axes = (table.vds, table.vsb, table.vgs)
        self.values = {}
        for name in self.QUANTITIES:
            data = table.arrays[name][ci, ti, li]
            logarithmic = name in LOGARITHMIC and np.all(data[np.isfinite(data)] > 0)
            self.values[name] = (np.log(data) if logarithmic else data, logarithmic)
        self._stack = np.stack([self.values[name][0] for name in self.QUANTITIES])
        self._logarithmic = np.array([self.values[name][1] for name in self.QUANTITIES])
        self._axes = [axis.tolist() for axis in self.axes]
        self._positions = [[float(index) for index in range(len(axis))] for axis in self._axes]
        self._lists = {name: (data.tolist(), logarithmic) for name, (data, logarithmic) in self.values.items()}
        self._bias = (math.nan, math.nan)
        self._diodes = {}

    def _cells(self, values, axis, label):
        values = np.asarray(values, dtype=float)
        if np.any(values < axis[0] - 1e-9) or np.any(values > axis[-1] + 1e-9):
            outside = values[(values < axis[0] - 1e-9) | (values > axis[-1] + 1e-9)].flat[0]
            raise TableError(f"{label} = {outside:g} V is outside the table of {self.device} "
                             f"({axis[0]:g} to {axis[-1]:g} V); the lookup does not extrapolate")
        position = np.interp(values, axis, np.arange(len(axis), dtype=float))
        index = np.minimum(position.astype(int), len(axis) - 2)
        return index, position - index

    def at(self, vds, vsb, vgs, names=QUANTITIES):
        """Values of the unit finger at arrays of VDS, VSB and VGS (broadcast together)."""
        vds, vsb, vgs = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vds, vsb, vgs)))
        cells = [self._cells(value, axis, label) for value, axis, label in zip((vds, vsb, vgs), self.axes,
                                                                              ("VDS", "VSB", "VGS"))]
        (i, fi), (j, fj), (k, fk) = cells
        found = {}
        for name in names:
            data, logarithmic = self.values[name]
            total = 0.0
            for di, wi in ((0, 1 - fi), (1, fi)):
                for dj, wj in ((0, 1 - fj), (1, fj)):
                    for dk, wk in ((0, 1 - fk), (1, fk)):
                        total = total + wi * wj * wk * data[i + di, j + dj, k + dk]
            found[name] = np.exp(total) if logarithmic else total
        return found

    # one bias at a time
    # These repeat the arithmetic of _cells and at() step by step on plain floats. The exponential stays
    # numpy's, because math.exp can differ from it in the last bit.
    def _place(self, value, dimension, label):
        axis = self._axes[dimension]
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise TableError(f"{label} = {value:g} V is outside the table of {self.device} "
                             f"({axis[0]:g} to {axis[-1]:g} V); the lookup does not extrapolate")
        position = interpolate(value, axis, self._positions[dimension])
        index = min(int(position), len(axis) - 2)
        return index, position - index

    def value(self, name, vds, vsb, vgs):
        """One quantity of the unit finger at one bias, the same figure as at() gives, a good deal faster."""
        # a bisection over VGS asks for the same VDS and VSB many times over, so their cells are kept
        bias = self._bias
        if not (bias[0] == vds and bias[1] == vsb):
            bias = (vds, vsb, *self._place(vds, 0, "VDS"), *self._place(vsb, 1, "VSB"))
            self._bias = bias
        _, _, i, fi, j, fj = bias
        k, fk = self._place(vgs, 2, "VGS")
        data, logarithmic = self._lists[name]
        low, high = 1 - fk, fk
        total = 0.0
        for plane, wi in ((data[i], 1 - fi), (data[i + 1], fi)):
            for row, wj in ((plane[j], 1 - fj), (plane[j + 1], fj)):
                weight = wi * wj
                total = total + weight * low * row[k]
                total = total + weight * high * row[k + 1]
        return float(np.exp(total)) if logarithmic else total

    def _cell(self, value, axis, label):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise TableError(f"{label} = {value:g} V is outside the table of {self.device} "
                             f"({axis[0]:g} to {axis[-1]:g} V); the lookup does not extrapolate")
        index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    def point(self, vds, vsb, vgs):
        """Every quantity of the unit finger at one bias, as a dict."""
        (i, fi), (j, fj), (k, fk) = (self._cell(value, axis, label) for value, axis, label in
                                     zip((vds, vsb, vgs), self._axes, ("VDS", "VSB", "VGS")))
        weights = np.multiply.outer(np.multiply.outer((1 - fi, fi), (1 - fj, fj)), (1 - fk, fk))
        values = np.tensordot(self._stack[:, i:i + 2, j:j + 2, k:k + 2], weights, axes=3)
        values = np.where(self._logarithmic, np.exp(values), values)
        return dict(zip(self.QUANTITIES, values.tolist()))

    def diode(self, current, vsb=0.0):
        """VGS of a diode-connected unit (VDS = VGS) that carries the given current."""
        if vsb not in self._diodes:
            vgs = self.axes[2]
            vgs = vgs[(vgs >= self.axes[0][0]) & (vgs <= self.axes[0][-1])]
            log_current = np.log(self.at(vgs, vsb, vgs, ("id",))["id"])
            if np.any(np.diff(log_current) <= 0):
                raise TableError(f"the diode current of {self.device} does not rise steadily with VGS")
            self._diodes[vsb] = (vgs, log_current, bool(np.all(np.isfinite(log_current))),
                                 log_current.tolist(), vgs.tolist())
        vgs, log_current, finite, log_list, vgs_list = self._diodes[vsb]
        if not (math.isfinite(current) and current > 0):
            raise TableError(f"a diode of {self.device} cannot carry {current:g} A; the current must be above zero")
        target = math.log(current)
        if not log_current[0] <= target <= log_current[-1]:
            raise TableError(f"a diode of {self.device} at L = {self.l:g} um cannot carry {current * 1e6:.4g} uA "
                             f"a unit inside the table ({self.corner} {self.temp:g} C)")
        # np.interp stays for a curve that holds a nan, because bisect would not find numpy's interval in it
        if not finite:
            return float(np.interp(target, log_current, vgs))
        return float(interpolate(target, log_list, vgs_list))
