"""Hand analysis of the OTA from the gm/ID tables: bias points, gm, noise, offset, THD, supply and headroom."""

import functools
import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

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
# the cascoded amplifier's further devices: a cascode over each mirror device (3 over the diode, 4 over the
# output device), and the bias branch, where MK1 copies I_ABC from MT1's gate line into the PMOS stack MK2 that
# sets the PMOS cascodes' gate, and MK3, a copy of MK2, feeds the NMOS stack MK4 that sets the NMOS cascodes' gate
CASCODE_DEVICES = (
    ("MA3", "cascode_a", PFET), ("MA4", "cascode_a", PFET),
    ("MB3", "cascode_b", PFET), ("MB4", "cascode_b", PFET),
    ("MC3", "cascode_c", NFET), ("MC4", "cascode_c", NFET),
    ("MK1", "bias_copy", NFET), ("MK2", "bias_p", PFET), ("MK3", "bias_p", PFET), ("MK4", "bias_n", NFET),
)
ROLES = {name: role for name, role, _ in DEVICES + CASCODE_DEVICES}
# the tail's noise and mismatch are common to both sides of the pair and leave the output; the cascodes' own
# noise and mismatch reach the output through the conductance of the mirror device under them, which the
# analysis leaves out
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
class Cascode:
    """The cascodes and their bias branch, in unit fingers.

    Each mirror's cascodes share a gate line and L, the one over the diode first: a holds MA3 and MA4, b MB3 and
    MB4, c MC3 and MC4. MK1 has copy_units fingers at the tail's L. MK2 and MK3 are each p_series fingers in
    series with their gates joined, MK4 n_series, all at bias_l: a stack of s fingers of L acts as one finger of
    s L.
    """

    a: Mirror
    b: Mirror
    c: Mirror
    copy_units: int
    p_series: int
    n_series: int
    bias_l: float


@dataclass(frozen=True)
class Size:
    pair: int
    pair_l: float
    tail: Mirror
    mirror_a: Mirror
    mirror_b: Mirror
    mirror_c: Mirror
    cascode: Cascode | None = None

    @property
    def t(self):
        return self.tail.second / self.tail.first

    @property
    def devices(self):
        """Device, role and flavour of every device of this size, in the order of every report."""
        return DEVICES + CASCODE_DEVICES if self.cascode else DEVICES

    @property
    def bias_fraction(self):
        """The current of each leg of the bias branch over I_ABC (zero with simple mirrors)."""
        return self.cascode.copy_units / self.tail.first if self.cascode else 0.0

    def _role(self, name):
        if not any(name == device for device, _, _ in self.devices):
            raise KeyError(f"this size has no device {name}")
        return ROLES[name]

    def units(self, name):
        """Fingers in parallel."""
        role = self._role(name)
        if role == "pair":
            return self.pair
        if role.startswith("cascode_"):
            cascode = getattr(self.cascode, role[-1])
            return cascode.first if name.endswith("3") else cascode.second
        if role == "bias_copy":
            return self.cascode.copy_units
        if role in ("bias_p", "bias_n"):
            return 1
        mirror = getattr(self, role)
        return mirror.first if name.endswith("1") else mirror.second

    def series(self, name):
        """Fingers in series with their gates joined (one but for the bias stacks)."""
        role = self._role(name)
        if role == "bias_p":
            return self.cascode.p_series
        if role == "bias_n":
            return self.cascode.n_series
        return 1

    def length(self, name):
        """L of one finger."""
        role = self._role(name)
        if role == "pair":
            return self.pair_l
        if role.startswith("cascode_"):
            return getattr(self.cascode, role[-1]).l
        if role == "bias_copy":
            return self.tail.l
        if role in ("bias_p", "bias_n"):
            return self.cascode.bias_l
        return getattr(self, role).l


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
    gmbs: float = 0.0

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
    def output_resistance(self):
        """Resistance at OUT: MB2 and MC2 in parallel, each multiplied by its cascode's gain where it has one."""
        def stack(device, cascode):
            below = 1 / self.bias[device].gds
            if self.size.cascode is None:
                return below
            top = self.bias[cascode]
            return below + 1 / top.gds + (top.gm + top.gmbs) * below / top.gds
        return 1 / (1 / stack("MB2", "MB4") + 1 / stack("MC2", "MC4"))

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
                    noise=units * noise**2, gmbs=units * abs(value["gmbs"]))

    @functools.lru_cache(maxsize=None)
    def stack(self, name, device, corner, l, series, vgs, vds):
        """A stack of `series` fingers of L in series, gates joined, as one finger of series L: at the same
        terminal voltages it carries 1 / series of one finger's current (long-channel scaling)."""
        table_slice = self.slice(device, corner, l)
        value = table_slice.point(max(vds, table_slice.axes[0][0]), 0.0, vgs)
        return Bias(name, device, 1, self.unit_w, series * l, vgs, vds, 0.0, id=value["id"] / series,
                    gm=value["gm"] / series, gds=value["gds"] / series, vdsat=abs(value["vdsat"]),
                    noise=value["noise_low"] ** 2 / series, gmbs=abs(value["gmbs"]) / series)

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


# cascoded mirrors

# root finding to well under a microvolt; brentq keeps each root inside its bracket
XTOL = 1e-7


def root(function, low, high):
    return brentq(function, low, high, xtol=XTOL)


def gate_voltage(table_slice, current, vds, vsb=0.0, beyond=None):
    """VGS at which one finger carries `current` at the given VDS and VSB (a drain under the table's lowest
    VDS is looked up there, as Kit.bias does). A current beyond the table's highest VGS gives `beyond` where
    that is not None."""
    vds = max(vds, table_slice.axes[0][0])
    low, high = table_slice.axes[2][0], table_slice.axes[2][-1]
    target = math.log(current)

    def excess(vgs):
        return math.log(table_slice.value("id", vds, vsb, vgs)) - target

    if beyond is not None and excess(high) < 0:
        return beyond
    if not excess(low) <= 0 <= excess(high):
        raise TableError(f"one finger of {table_slice.device} at L = {table_slice.l:g} um cannot carry "
                         f"{current * 1e6:.4g} uA inside the table ({table_slice.corner} {table_slice.temp:g} C)")
    return root(excess, low, high)


def cascode_current(table_slice, units, gate, source, drain):
    """Current of a cascode whose gate, source and drain sit `gate`, `source` and `drain` from its rail, with
    its body on the rail. A drain under the table's lowest VDS is looked up there; below the lowest VGS it is off."""
    vgs, vds, vsb = gate - source, drain - source, source
    axes = table_slice.axes
    if vgs <= axes[2][0]:
        return 0.0
    if vsb > axes[1][-1]:
        raise TableError(f"the cascode's source sits {vsb:.3f} V from its rail, above the table's VSB "
                         f"({table_slice.device} {table_slice.corner} {table_slice.temp:g} C)")
    return units * table_slice.value("id", min(max(vds, axes[0][0]), axes[0][-1]), vsb, min(vgs, axes[2][-1]))


def diode_side(mirror_slice, mirror_units, cascode_slice, cascode_units, current, bias):
    """The input side of a wide-swing cascoded mirror: the mirror device, gate on the input node, under its
    cascode, whose gate sits `bias` from the rail. Returns the mirror device's VGS and VDS, from the rail.

    The cascode's current falls as the node between them rises, so one root on that node settles both.
    """
    unit = current / mirror_units

    def excess(node):
        # a drain too low for the mirror device to carry the current at any VGS of the table: the node must rise
        vgs = gate_voltage(mirror_slice, unit, node, beyond=math.inf)
        if vgs == math.inf:
            return current
        return cascode_current(cascode_slice, cascode_units, bias, node, vgs) - current

    low, high = 0.0, min(bias - cascode_slice.axes[2][0], cascode_slice.axes[1][-1])
    if high <= low or excess(low) < 0:
        raise HeadroomError(f"the input cascode of {cascode_units} units cannot carry {current * 1e6:.4g} uA "
                            f"with its gate {bias:.3f} V from the rail ({cascode_slice.corner} "
                            f"{cascode_slice.temp:g} C)")
    if excess(high) > 0:
        raise TableError(f"the input cascode's source would sit above the table's VSB ({cascode_slice.corner} "
                         f"{cascode_slice.temp:g} C)")
    node = root(excess, low, high)
    return gate_voltage(mirror_slice, unit, node), node


def output_side(mirror_slice, mirror_units, vgs, cascode_slice, cascode_units, bias, output):
    """The output side: the mirror device at the input side's VGS under its cascode, whose drain sits `output`
    from the rail. Returns the node between them and the current that both carry."""
    floor = mirror_slice.axes[0][0]

    def below(node):
        return mirror_units * mirror_slice.value("id", max(node, floor), 0.0, vgs)

    def excess(node):
        return cascode_current(cascode_slice, cascode_units, bias, node, output) - below(node)

    low, high = 0.0, min(output, bias - cascode_slice.axes[2][0], cascode_slice.axes[1][-1])
    if high <= low or excess(low) < 0:
        raise HeadroomError(f"the output cascode of {cascode_units} units is off with its drain {output:.3f} V "
                            f"and its gate {bias:.3f} V from the rail ({cascode_slice.corner} "
                            f"{cascode_slice.temp:g} C)")
    if excess(high) > 0:
        raise TableError(f"the output cascode's source would sit above the table's VSB ({cascode_slice.corner} "
                         f"{cascode_slice.temp:g} C)")
    node = root(excess, low, high)
    return node, below(node)


def bias_branch(size, kit, corner, iabc, vgs_t, vdd):
    """Gate voltages of the PMOS and NMOS cascodes, each from its rail, and the currents of the two legs.

    MK1 copies I_ABC at MT1's gate with its drain on the PMOS stack MK2; MK3, MK2's twin on the same gate, feeds
    the NMOS stack MK4. A stack of s fingers carries at given voltages 1 / s of one finger's current.
    """
    cascode, tail = size.cascode, size.tail
    copy = kit.slice(NFET, corner, tail.l)
    stack_p = kit.slice(PFET, corner, cascode.bias_l)
    current = iabc * cascode.copy_units / tail.first
    for _ in range(3):
        bias_p = stack_p.diode(current * cascode.p_series)
        current = cascode.copy_units * copy.value("id", min(max(vdd - bias_p, copy.axes[0][0]), copy.axes[0][-1]),
                                                  0.0, vgs_t)
    bias_p = stack_p.diode(current * cascode.p_series)
    stack_n = kit.slice(NFET, corner, cascode.bias_l)
    mirrored = current
    for _ in range(3):
        bias_n = stack_n.diode(mirrored * cascode.n_series)
        mirrored = stack_p.value("id", min(max(vdd - bias_n, stack_p.axes[0][0]), stack_p.axes[0][-1]), 0.0,
                                 bias_p) / cascode.p_series
    bias_n = stack_n.diode(mirrored * cascode.n_series)
    return bias_p, bias_n, current, mirrored


def cascoded_point(size, kit, corner, iabc, conditions):
    """Every device's bias with wide-swing cascoded mirrors, the pair balanced and the output held at vout."""
    vdd, vout = conditions.vdd, conditions.vout
    a, b, c, tail, cascode = size.mirror_a, size.mirror_b, size.mirror_c, size.tail, size.cascode
    vgs_t = kit.diode(NFET, corner, tail.l, iabc / tail.first)
    bias_p, bias_n, _, _ = bias_branch(size, kit, corner, iabc, vgs_t, vdd)
    slice_a, slice_b = kit.slice(PFET, corner, a.l), kit.slice(PFET, corner, b.l)
    slice_c = kit.slice(NFET, corner, c.l)
    ca, cb, cc = cascode.a, cascode.b, cascode.c
    over_a, over_b = kit.slice(PFET, corner, ca.l), kit.slice(PFET, corner, cb.l)
    over_c = kit.slice(NFET, corner, cc.l)

    current = size.t * iabc
    copy_a = current / 2
    for _ in range(2):
        half = current / 2
        vsg_a, xa1 = diode_side(slice_a, a.first, over_a, ca.first, half, bias_p)
        vsg_b, xb1 = diode_side(slice_b, b.first, over_b, cb.first, half, bias_p)
        for _ in range(2):
            vgs_c, xc1 = diode_side(slice_c, c.first, over_c, cc.first, copy_a, bias_n)
            xa2, copy_a = output_side(slice_a, a.second, vsg_a, over_a, ca.second, bias_p, vdd - vgs_c)
        vd1, vd2 = vdd - vsg_a, vdd - vsg_b
        vs, current = kit.source(corner, size.pair_l, size.pair, conditions.vcm, vd1, vd2, tail.l, tail.second,
                                 vgs_t)
    xb2, _ = output_side(slice_b, b.second, vsg_b, over_b, cb.second, bias_p, vdd - vout)
    xc2, _ = output_side(slice_c, c.second, vgs_c, over_c, cc.second, bias_n, vout)

    rows = (
        ("M1", NFET, size.pair_l, size.pair, conditions.vcm - vs, vd1 - vs, vs),
        ("M2", NFET, size.pair_l, size.pair, conditions.vcm - vs, vd2 - vs, vs),
        ("MT1", NFET, tail.l, tail.first, vgs_t, vgs_t, 0.0),
        ("MT2", NFET, tail.l, tail.second, vgs_t, vs, 0.0),
        ("MA1", PFET, a.l, a.first, vsg_a, xa1, 0.0),
        ("MA2", PFET, a.l, a.second, vsg_a, xa2, 0.0),
        ("MB1", PFET, b.l, b.first, vsg_b, xb1, 0.0),
        ("MB2", PFET, b.l, b.second, vsg_b, xb2, 0.0),
        ("MC1", NFET, c.l, c.first, vgs_c, xc1, 0.0),
        ("MC2", NFET, c.l, c.second, vgs_c, xc2, 0.0),
        ("MA3", PFET, ca.l, ca.first, bias_p - xa1, vsg_a - xa1, xa1),
        ("MA4", PFET, ca.l, ca.second, bias_p - xa2, vdd - vgs_c - xa2, xa2),
        ("MB3", PFET, cb.l, cb.first, bias_p - xb1, vsg_b - xb1, xb1),
        ("MB4", PFET, cb.l, cb.second, bias_p - xb2, vdd - vout - xb2, xb2),
        ("MC3", NFET, cc.l, cc.first, bias_n - xc1, vgs_c - xc1, xc1),
        ("MC4", NFET, cc.l, cc.second, bias_n - xc2, vout - xc2, xc2),
        ("MK1", NFET, tail.l, cascode.copy_units, vgs_t, vdd - bias_p, 0.0),
    )
    bias = {name: kit.bias(name, device, corner, l, units, vgs, vds, vsb)
            for name, device, l, units, vgs, vds, vsb in rows}
    for name, device, series, vgs, vds in (("MK2", PFET, cascode.p_series, bias_p, bias_p),
                                           ("MK3", PFET, cascode.p_series, bias_p, vdd - bias_n),
                                           ("MK4", NFET, cascode.n_series, bias_n, bias_n)):
        bias[name] = kit.stack(name, device, corner, cascode.bias_l, series, vgs, vds)
    return bias


def operating_point(size, kit, corner, iabc, conditions):
    """Every device's bias at one corner and I_ABC, with the pair balanced and the output held at vout."""
    if size.cascode is not None:
        return cascoded_point(size, kit, corner, iabc, conditions)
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
    carried = {name: item.noise for name, item in bias.items() if ROLES[name] in DIFFERENTIAL}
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

    # the core draws I_ABC and twice the tail's current; each leg of a cascode bias branch a fraction of I_ABC
    supply = (1 + 2 * size.t + 2 * size.bias_fraction) * iabc
    return Analysis(corner, iabc, size, bias, gm, gm_closed, noise, noise_shares, offset, offset_shares,
                    supply=supply, thd=thd)


def margins(size, kit, corners, currents, conditions):
    """Every device's saturation margin (VDS - VDSAT, V) at each corner and I_ABC, keyed (corner name, I_ABC).

    A corner and current where the tables cannot bias the size holds the error's text in place of the margins.
    """
    found = {}
    for iabc in currents:
        for corner in corners:
            try:
                bias = operating_point(size, kit, corner, iabc, conditions)
            except TableError as error:
                found[(corner.name, iabc)] = str(error)
                continue
            found[(corner.name, iabc)] = {name: bias[name].margin for name, _, _ in size.devices}
    return found


def margin_lines(size, table, corners, currents):
    """The margins of margins() as a Markdown table in mV: a row a device, a column a corner and I_ABC, and a
    last row with each column's least margin and its device. A device whose margin is None prints "-"."""
    columns = [(corner.name, iabc) for iabc in currents for corner in corners]
    head = [f"{name} {iabc * 1e6:g} uA" for name, iabc in columns]
    lines = ["| Device | " + " | ".join(head) + " |", "|---|" + "---|" * len(columns)]
    for name, _, _ in size.devices:
        cells = ["-" if not isinstance(table[key], dict) or table[key].get(name) is None
                 else f"{table[key][name] * 1e3:.0f}" for key in columns]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    least = []
    for key in columns:
        found = {name: value for name, value in table[key].items() if value is not None} \
            if isinstance(table[key], dict) else {}
        if found:
            device = min(found, key=found.get)
            least.append(f"{found[device] * 1e3:.0f} ({device})")
        else:
            least.append("not biased")
    lines.append("| least | " + " | ".join(least) + " |")
    return lines
