"""Hand analysis of the beta-multiplier reference from the gm/ID tables and the kit's resistor constants."""

import math
from dataclasses import dataclass

from diggmid.analysis import resistor
from diggmid.analysis.ota import NFET, PFET
from diggmid.gmid.table import TableError
from diggmid.pdk import PdkError

NATIVE = "nfet_03v3_nvt"
RESISTORS = {"res_generic_nd": resistor.GENERIC_ND, "res_xhigh_po": resistor.XHIGH_PO}
# res_xhigh_po's own mismatch, sw_mm_sky130_fd_pr__res_xhigh_po of models_global.spice, over the root of W L
# in um; the diffusion card draws none
XHIGH_PO_MISMATCH = 0.0464


class ReferenceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str = "nom"


@dataclass(frozen=True)
class Size:
    """Unit fingers of the table's width; MN2 has k times the units of MN1, MP1 and MP2 are alike."""

    k: int
    core_units: int
    core_l: float
    mirror_units: int
    mirror_l: float
    output_units: int
    resistor: str
    segments: int
    segment_w: float
    segment_l: float
    startup_units: int = 1
    startup_w: float = 0.42
    startup_l: float = 0.9
    # the turn-off branch: MSP of pullup_units fingers of pullup_w/pullup_l, MSN of the core's unit finger
    pullup_units: int = 1
    pullup_w: float = 0.42
    pullup_l: float = 20.0
    pulldown_units: int = 1

    def units(self, name):
        return {"MN1": self.core_units, "MN2": self.k * self.core_units, "MP1": self.mirror_units,
                "MP2": self.mirror_units, "MP3": self.output_units, "MS": self.startup_units,
                "MSP": self.pullup_units, "MSN": self.pulldown_units}[name]

    def gate_area(self, unit_w):
        nmos = (1 + self.k) * self.core_units * unit_w * self.core_l
        pmos = (2 * self.mirror_units + self.output_units) * unit_w * self.mirror_l
        return nmos + pmos


@dataclass(frozen=True)
class Point:
    """The reference at one corner: currents in A, voltages in V, resistance in Ohm."""

    corner: str
    core: float
    output: float
    resistance: float
    vgs_core: float
    vsg_mirror: float
    source: float
    iabc_v: float
    spread: float  # sigma over mean of the output current over mismatch

    @property
    def output_ua(self):
        return self.output * 1e6


class Analysis:
    """Solves the loop VGS(MN1) = VGS(MN2) + I R with the tables, at one corner."""

    def __init__(self, kit, resistors, load_units, load_l, vdd=1.2):
        self.kit = kit
        self.resistors = resistors
        self.load_units = load_units
        self.load_l = load_l
        self.vdd = vdd

    # resistor
    def resistance(self, size, corner):
        segment = resistor.Segment(name="XR", ends=("R1", "R2"), body="B", device=RESISTORS[size.resistor],
                                   sizes={"w": size.segment_w, "l": size.segment_l})
        cell = resistor.Cell(name="R", path="", segments=(segment,) * size.segments)
        return resistor.hand(cell, self.resistors[(corner.process, corner.res)], corner.temp)

    def resistor_spread(self, size):
        if size.resistor != "res_xhigh_po":
            return 0.0
        return XHIGH_PO_MISMATCH / math.sqrt(size.segments * size.segment_w * size.segment_l)

    # devices
    def slice(self, device, corner, l):
        return self.kit.slice(device, corner, l)

    def gate_for(self, device, corner, l, current, vds, vsb):
        """VGS at which one unit carries the current at the given VDS and VSB, by bisection."""
        table = self.slice(device, corner, l)
        low, high = table.axes[2][0], table.axes[2][-1]
        if not (table.value("id", vds, vsb, low) < current < table.value("id", vds, vsb, high)):
            raise TableError(f"{device} at L = {l:g} um cannot carry {current * 1e6:.4g} uA a unit "
                             f"at VDS = {vds:.3f} V inside the table ({corner.name})")
        for _ in range(30):
            middle = (low + high) / 2
            if table.value("id", vds, vsb, middle) < current:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def copy(self, device, corner, l, vgs, vds_from, vds_to):
        """Current ratio of a mirror output at vds_to over its diode at vds_from."""
        table = self.slice(device, corner, l)
        return float(table.value("id", vds_to, 0.0, vgs) / table.value("id", vds_from, 0.0, vgs))

    def loop(self, size, corner, core, resistance_ohm, offset=0.0, ratio=1.0):
        """VGS(MN1) - VGS(MN2) - I R for a current core in MN2, with an offset on MN1 and a copy error."""
        vsg = self.slice(PFET, corner, size.mirror_l).diode(core / size.mirror_units)
        small = core * ratio
        for _ in range(3):
            vgs_core = self.slice(NFET, corner, size.core_l).diode(small / size.core_units) + offset
            small = core * ratio * self.copy(PFET, corner, size.mirror_l, vsg, vsg, self.vdd - vgs_core)
        source = core * resistance_ohm
        drain = self.vdd - vsg - source
        vgs_large = self.gate_for(NFET, corner, size.core_l, core / size.units("MN2"), drain, source)
        return vgs_core - vgs_large - source, vgs_core, vsg, source

    def above(self, size, corner, core, resistance_ohm, offset, ratio):
        """True where the loop asks for more current than core.

        A current so high that MN2's drain leaves the table is past the operating point, so it counts as too much.
        """
        try:
            return self.loop(size, corner, core, resistance_ohm, offset, ratio)[0] > 0
        except TableError:
            return False

    def core_current(self, size, corner, resistance_ohm, offset=0.0, ratio=1.0):
        low, high = 2e-8, 4e-6
        try:
            start = self.loop(size, corner, low, resistance_ohm, offset, ratio)[0]
        except TableError as error:
            raise ReferenceError(f"{corner.name}: {error}") from None
        if start <= 0:
            raise ReferenceError(f"the loop has no operating point above {low:g} A at {corner.name}")
        if self.above(size, corner, high, resistance_ohm, offset, ratio):
            raise ReferenceError(f"the loop has no operating point under {high:g} A at {corner.name}")
        for _ in range(32):
            middle = math.sqrt(low * high)
            if self.above(size, corner, middle, resistance_ohm, offset, ratio):
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def output_current(self, size, corner, core, vsg, gain=1.0):
        """MP3's current into the load diode, MT1 of the amplifier."""
        load = self.slice(NFET, corner, self.load_l)
        output = core * size.output_units / size.mirror_units * gain
        for _ in range(4):
            iabc_v = load.diode(output / self.load_units)
            output = (core * size.output_units / size.mirror_units * gain
                      * self.copy(PFET, corner, size.mirror_l, vsg, vsg, self.vdd - iabc_v))
        return output, iabc_v

    def spread(self, size, corner, resistance_ohm, core):
        """Sigma over mean of the output current, from the sensitivity to each mismatch source."""
        unit_w = self.kit.unit_w
        nmos = self.kit.mismatch[NFET] * math.sqrt(
            1 / (size.core_units * unit_w * size.core_l) + 1 / (size.units("MN2") * unit_w * size.core_l))
        pmos_area = size.mirror_units * unit_w * size.mirror_l
        pmos = self.kit.mismatch[PFET] * math.sqrt(2 / pmos_area)
        output_area = size.output_units * unit_w * size.mirror_l
        pmos_output = self.kit.mismatch[PFET] * math.sqrt(1 / pmos_area + 1 / output_area)
        table = self.slice(PFET, corner, size.mirror_l)
        vsg = table.diode(core / size.mirror_units)
        point = table.point(vsg, 0.0, vsg)
        gmid = point["gm"] / point["id"]

        by_offset, by_ratio, by_resistor = (value / core for value in
                                            self.sensitivities(size, corner, resistance_ohm, core))
        terms = (by_offset * nmos, by_ratio * gmid * pmos, gmid * pmos_output,
                 by_resistor * self.resistor_spread(size))
        return math.sqrt(sum(term * term for term in terms))

    def sensitivities(self, size, corner, resistance_ohm, core):
        """The core current's change (A) per volt of offset on MN1's gate, per unit error of the mirror's copy
        and per unit change of R, by finite differences of 1 mV and 1 %."""
        step = 1e-3
        return ((self.core_current(size, corner, resistance_ohm, offset=step) - core) / step,
                (self.core_current(size, corner, resistance_ohm, ratio=1 + 0.01) - core) / 0.01,
                (self.core_current(size, corner, resistance_ohm * 1.01) - core) / 0.01)

    def at(self, size, corner):
        resistance_ohm = self.resistance(size, corner)
        core = self.core_current(size, corner, resistance_ohm)
        _, vgs_core, vsg, source = self.loop(size, corner, core, resistance_ohm)
        output, iabc_v = self.output_current(size, corner, core, vsg)
        return Point(corner=corner.name, core=core, output=output, resistance=resistance_ohm, vgs_core=vgs_core,
                     vsg_mirror=vsg, source=source, iabc_v=iabc_v,
                     spread=self.spread(size, corner, resistance_ohm, core))


def resistor_kits(pdk, corners):
    """The kit's resistor constants at each corner's process and resistor corner."""
    kits = {}
    for corner in corners:
        key = (corner.process, corner.res)
        if key in kits:
            continue
        try:
            kits[key] = resistor.Kit(pdk, corner.process, corner.res)
        except (PdkError, resistor.ResistanceError) as error:
            raise ReferenceError(f"corner {corner.name}: {error}") from None
    return kits


BOLTZMANN = 1.380649e-23


def output_noise(analysis, size, corner, point):
    """Output current noise at the tables' low frequency (10 kHz), A/rtHz, summed over uncorrelated sources.

    The gate noise of MN1 and MN2 and the resistor's 4kTR act on the loop as an offset of MN1's gate, and the
    drain noise of MP1 and MP2 as an error of the mirror's copy, each through the loop's own sensitivity. MP3
    adds its own drain noise and MP1's, copied through PG.
    """
    vdd = analysis.vdd
    nmos = analysis.slice(NFET, corner, size.core_l)
    small = nmos.point(point.vgs_core, 0.0, point.vgs_core)
    large = nmos.point(vdd - point.vsg_mirror - point.source, point.source, point.vgs_core - point.source)
    gate_noise = ((small["noise_low"] / small["gm"]) ** 2 / size.units("MN1")
                  + (large["noise_low"] / large["gm"]) ** 2 / size.units("MN2")
                  + 4 * BOLTZMANN * (corner.temp + 273.15) * point.resistance)

    pmos = analysis.slice(PFET, corner, size.mirror_l)
    diode = pmos.point(point.vsg_mirror, 0.0, point.vsg_mirror)
    feed = pmos.point(vdd - point.vgs_core, 0.0, point.vsg_mirror)
    output = pmos.point(vdd - point.iabc_v, 0.0, point.vsg_mirror)
    diode_noise = diode["noise_low"] ** 2 * size.units("MP1")
    copy_noise = diode_noise + feed["noise_low"] ** 2 * size.units("MP2")

    by_offset, by_ratio, _ = analysis.sensitivities(size, corner, point.resistance, point.core)
    core_noise = by_offset ** 2 * gate_noise + by_ratio ** 2 * copy_noise / point.core ** 2
    gain = size.output_units / size.mirror_units
    own = output["noise_low"] ** 2 * size.units("MP3") + gain ** 2 * diode_noise
    return math.sqrt(gain ** 2 * core_noise + own)
