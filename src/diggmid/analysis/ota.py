"""Hand analysis of the OTA from the gm/ID tables: bias points, gm, noise, offset, THD, supply and headroom."""

import functools
import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from diggmid.analysis import ekv
from diggmid.gmid.sweep import TableError
from diggmid.gmid.table import Table

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

# device, role and flavour, in the order of every report
DEVICES = (
    ("M1", "pair", NFET), ("M2", "pair", NFET),
    ("MT1", "tail", NFET), ("MT2", "tail", NFET),
    ("MA1", "mirror_a", PFET), ("MA2", "mirror_a", PFET),
    ("MB1", "mirror_b", PFET), ("MB2", "mirror_b", PFET),
    ("MC1", "mirror_c", NFET), ("MC2", "mirror_c", NFET),
)
# the tail's noise and mismatch are common to both sides of the pair and leave the output
DIFFERENTIAL = ("pair", "mirror_a", "mirror_b", "mirror_c")


class HeadroomError(TableError):
    """The pair cannot carry its tail's current with the tail's drain inside the table."""


@dataclass(frozen=True)
class Mirror:
    """Two devices on one gate line, in unit fingers: the diode first, then the output device."""

    first: int
    second: int
    l: float


@dataclass(frozen=True)
class Size:
    pair: int
    pair_l: float
    tail: Mirror
    mirror_a: Mirror
    mirror_b: Mirror
    mirror_c: Mirror

    @property
    def t(self):
        return self.tail.second / self.tail.first

    def units(self, name):
        role = dict((device, role) for device, role, _ in DEVICES)[name]
        if role == "pair":
            return self.pair
        mirror = getattr(self, role)
        return mirror.first if name.endswith("1") else mirror.second

    def length(self, name):
        role = dict((device, role) for device, role, _ in DEVICES)[name]
        return self.pair_l if role == "pair" else getattr(self, role).l


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


@dataclass(frozen=True)
class Conditions:
    vdd: float = 1.2
    vcm: float = 0.6
    vout: float = 0.6


@dataclass(frozen=True)
class Bias:
    """One device at its operating point; currents, gm and noise are the whole device's."""

    name: str
    device: str
    units: int
    w: float
    l: float
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    vdsat: float
    noise: float

    @property
    def gmid(self):
        return self.gm / self.id

    @property
    def margin(self):
        return self.vds - self.vdsat


@dataclass(frozen=True)
class Analysis:
    corner: Corner
    iabc: float
    size: Size
    bias: dict
    gm: float
    gm_closed: float
    noise: float
    noise_shares: dict
    offset: float
    offset_shares: dict
    supply: float
    thd: float = float("nan")

    @property
    def margin(self):
        """The least saturation margin of any device, and that device."""
        name = min(self.bias, key=lambda key: self.bias[key].margin)
        return self.bias[name].margin, name

    @property
    def systematic_offset(self):
        """Input offset from the mirrors' unequal drain voltages, with the pair balanced.

        Each mirror's copy ratio is its output device's current at its own VDS over its diode's current, both at
        the diode's gate voltage. Mirror C's diode carries mirror A's copy, so the two ratios multiply on the
        sinking side. The offset is the input that cancels the output current I_B2 - I_C2.
        """
        def ratio(output, diode):
            return self.bias[output].id / self.bias[diode].id

        half = (self.bias["M1"].id + self.bias["M2"].id) / 2
        sourced = half * ratio("MB2", "MB1")
        sunk = half * ratio("MA2", "MA1") * ratio("MC2", "MC1")
        return (sunk - sourced) / self.gm


class Kit:
    """The gm/ID tables of both lvt flavours and the kit's threshold mismatch, with cached slices."""

    def __init__(self, tables, mismatch):
        self.tables = tables
        self.mismatch = mismatch
        widths = {table.w for table in tables.values()}
        if len(widths) != 1:
            raise TableError(f"the tables of {', '.join(tables)} are swept at different widths ({widths})")
        self.unit_w = widths.pop()
        self._slices = {}

    @classmethod
    def load(cls, folder, pdk):
        tables = {name: Table.load(name, folder, pdk) for name in (NFET, PFET)}
        return cls(tables, {name: pdk.threshold_mismatch(name) for name in (NFET, PFET)})

    def slice(self, device, corner, l):
        key = (device, corner.process, corner.temp, l)
        if key not in self._slices:
            self._slices[key] = self.tables[device].slice(corner.process, corner.temp, l)
        return self._slices[key]

    @functools.lru_cache(maxsize=None)
    def diode(self, device, corner, l, current):
        return self.slice(device, corner, l).diode(current)

    @functools.lru_cache(maxsize=None)
    def source(self, corner, l, units, vg, vd1, vd2, tail_l, tail_units, tail_vgs):
        return pair_source(self.slice(NFET, corner, l), units, vg, vd1, vd2, self.slice(NFET, corner, tail_l),
                           tail_units, tail_vgs)

    @functools.lru_cache(maxsize=None)
    def bias(self, name, device, corner, l, units, vgs, vds, vsb):
        # A drain below the table's lowest VDS is looked up at that VDS. Such a device sits at the edge of
        # saturation, and its margin, with the true VDS, is what refuses it.
        table_slice = self.slice(device, corner, l)
        value = table_slice.point(max(vds, table_slice.axes[0][0]), vsb, vgs)
        noise = value["noise_low"]
        if not math.isfinite(noise):
            raise TableError(f"the table of {device} holds no drain noise at {name}'s bias")
        return Bias(name, device, units, units * self.unit_w, l, vgs, vds, vsb, id=units * value["id"],
                    gm=units * value["gm"], gds=units * value["gds"], vdsat=abs(value["vdsat"]),
                    noise=units * noise**2)

    @functools.lru_cache(maxsize=None)
    def thd(self, corner, l, units, current, vcm, vd, vs, amplitude):
        return pair_thd(self.slice(NFET, corner, l), units, current, vcm, vd, vs, amplitude)


def pair_source(pair_slice, units, vg, vd1, vd2, tail_slice, tail_units, tail_vgs):
    """Common-source voltage and current of the pair (gates at vg, drains at vd1 and vd2) on its tail.

    The tail is MT2 at the gate voltage of its diode, so its current follows its own VDS, the pair's source.
    """
    vds_axis, vsb_axis, vgs_axis = pair_slice.axes
    floor = max(vsb_axis[0], tail_slice.axes[0][0])
    low = max(floor, vg - vgs_axis[-1], max(vd1, vd2) - vds_axis[-1])
    high = min(vsb_axis[-1], vg - vgs_axis[0], min(vd1, vd2) - vds_axis[0], tail_slice.axes[0][-1])
    if high <= low:
        raise TableError(f"the pair's source has no room inside the table (drains at {vd1:.3f} and {vd2:.3f} V)")
    # log currents are smooth in VS, so a 2 mV grid interpolates them well inside the tables' own accuracy
    vs = np.append(np.arange(low, high, 0.002), high)
    if vd1 == vd2:
        pair = 2 * units * pair_slice.at(vd1 - vs, vs, vg - vs, ("id",))["id"]
    else:
        pair = units * sum(pair_slice.at(vd - vs, vs, vg - vs, ("id",))["id"] for vd in (vd1, vd2))
    tail = tail_units * tail_slice.at(vs, 0.0, tail_vgs, ("id",))["id"]
    excess = np.log(pair) - np.log(tail)
    if excess[0] < 0:
        if low <= floor:
            raise HeadroomError(f"the pair of {units} units at L = {pair_slice.l:g} um cannot carry its tail's "
                                f"current with the tail's drain above {floor * 1e3:.0f} mV "
                                f"({pair_slice.corner} {pair_slice.temp:g} C)")
        raise TableError(f"the pair of {units} units at L = {pair_slice.l:g} um needs its source below the table")
    if excess[-1] > 0:
        raise TableError(f"the pair of {units} units at L = {pair_slice.l:g} um needs its source above "
                         f"{high:.3g} V, outside the table ({pair_slice.corner} {pair_slice.temp:g} C)")
    source = float(np.interp(0.0, excess[::-1], vs[::-1]))
    return source, float(np.exp(np.interp(source, vs, np.log(tail))))


def pair_thd(table_slice, units, current, vcm, vd, vs, amplitude, samples=64, harmonics=9):
    """THD of the pair's output current I2 - I1 for a sine of `amplitude` peak between the gates, in percent.

    The source follows the input so that the tail current stays constant. The drain current is a smooth
    spline along VGS at the bias's VDS and VSB, because straight lines between the 10 mV grid points would
    add harmonics of their own.
    """
    vgs_axis = table_slice.axes[2]
    log_current = np.log(units * table_slice.at(vd - vs, vs, vgs_axis, ("id",))["id"])
    spline = CubicSpline(vgs_axis, log_current)
    phase = 2 * math.pi * np.arange(samples) / samples
    difference = amplitude * np.sin(phase)
    gate1, gate2 = vcm - difference / 2, vcm + difference / 2
    source = np.full(samples, vs)
    for _ in range(50):
        current1, current2 = np.exp(spline(gate1 - source)), np.exp(spline(gate2 - source))
        error = current1 + current2 - current
        slope = -(current1 * spline(gate1 - source, 1) + current2 * spline(gate2 - source, 1))
        step = error / slope
        source = source - step
        if np.max(np.abs(step)) < 1e-10:
            break
    else:
        raise TableError("the pair's large-signal transfer did not converge")
    current1, current2 = np.exp(spline(gate1 - source)), np.exp(spline(gate2 - source))
    spectrum = np.abs(np.fft.rfft(current2 - current1))
    return 100 * math.sqrt(np.sum(spectrum[2:harmonics + 1] ** 2)) / spectrum[1]


def operating_point(size, kit, corner, iabc, conditions):
    """Every device's bias at one corner and I_ABC, with the pair balanced and the output held at vout."""
    vdd = conditions.vdd
    a, b, c, tail = size.mirror_a, size.mirror_b, size.mirror_c, size.tail
    vgs_t = kit.diode(NFET, corner, tail.l, iabc / tail.first)

    # The diodes carry half the tail's current, and the tail's current follows the pair's source through
    # its VDS. Two passes settle both to well under a millivolt.
    current = size.t * iabc
    for _ in range(2):
        half = current / 2
        vsg_a = kit.diode(PFET, corner, a.l, half / a.first)
        vsg_b = kit.diode(PFET, corner, b.l, half / b.first)
        vgs_c = kit.diode(NFET, corner, c.l, half / c.first)
        vd1, vd2 = vdd - vsg_a, vdd - vsg_b
        vs, current = kit.source(corner, size.pair_l, size.pair, conditions.vcm, vd1, vd2, tail.l, tail.second,
                                 vgs_t)

    rows = (
        ("M1", NFET, size.pair_l, size.pair, conditions.vcm - vs, vd1 - vs, vs),
        ("M2", NFET, size.pair_l, size.pair, conditions.vcm - vs, vd2 - vs, vs),
        ("MT1", NFET, tail.l, tail.first, vgs_t, vgs_t, 0.0),
        ("MT2", NFET, tail.l, tail.second, vgs_t, vs, 0.0),
        ("MA1", PFET, a.l, a.first, vsg_a, vsg_a, 0.0),
        ("MA2", PFET, a.l, a.second, vsg_a, vdd - vgs_c, 0.0),
        ("MB1", PFET, b.l, b.first, vsg_b, vsg_b, 0.0),
        ("MB2", PFET, b.l, b.second, vsg_b, vdd - conditions.vout, 0.0),
        ("MC1", NFET, c.l, c.first, vgs_c, vgs_c, 0.0),
        ("MC2", NFET, c.l, c.second, vgs_c, conditions.vout, 0.0),
    )
    return {name: kit.bias(name, device, corner, l, units, vgs, vds, vsb)
            for name, device, l, units, vgs, vds, vsb in rows}


def analyse(size, kit, corner, iabc, conditions=Conditions(), amplitude=None, closed_form=False):
    bias = operating_point(size, kit, corner, iabc, conditions)
    pair = (bias["M1"], bias["M2"])
    gmid_pair = (pair[0].gmid + pair[1].gmid) / 2
    tail = bias["MT2"].id
    gm = tail * gmid_pair / 2

    # closed form of the same gm, from the slope factor and the inversion coefficient
    gm_closed = float("nan")
    if closed_form:
        gm_closed = ekv.gm(kit.tables[NFET], corner.process, corner.temp, size.pair_l, size.pair, pair[1].vds,
                           pair[1].vsb, tail / 2)

    # output noise current of every device that the differential path carries, referred through gm
    roles = dict((device, role) for device, role, _ in DEVICES)
    carried = {name: item.noise for name, item in bias.items() if roles[name] in DIFFERENTIAL}
    total = sum(carried.values())
    noise = math.sqrt(total) / gm
    noise_shares = {name: value / total for name, value in carried.items()}

    # threshold mismatch of each device pair, scaled by its gm over the pair's
    variances = {}
    for role in DIFFERENTIAL:
        first, second = (bias[name] for name, item, _ in DEVICES if item == role)
        spread = kit.mismatch[first.device]
        variance = spread**2 / (first.w * first.l) + spread**2 / (second.w * second.l)
        gain = 1.0 if role == "pair" else first.gmid / gmid_pair
        variances[role] = variance * gain**2
    offset = math.sqrt(sum(variances.values()))
    offset_shares = {role: value / offset**2 for role, value in variances.items()}

    thd = float("nan")
    if amplitude is not None:
        vd = (pair[0].vds + pair[1].vds) / 2 + pair[0].vsb
        thd = kit.thd(corner, size.pair_l, size.pair, tail, conditions.vcm, vd, pair[0].vsb, amplitude)

    return Analysis(corner, iabc, size, bias, gm, gm_closed, noise, noise_shares, offset, offset_shares,
                    supply=(1 + 2 * size.t) * iabc, thd=thd)
