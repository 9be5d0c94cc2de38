"""Saturation margins of the sized schematic in ngspice, at one corner and I_ABC, beside the hand analysis.

Device probes are renumbered after extraction, so this run reads the schematic only. A bias stack's fingers
each sit at a fraction of the stack's VDS, which no single probe gives, so the stacks are left out.
"""

from dataclasses import dataclass

from diggmid import spice
from diggmid.analysis.ota import DEVICES, analyse
from diggmid.checks import bench
from diggmid.pdk import device


class HeadroomError(Exception):
    pass


@dataclass(frozen=True)
class Margin:
    name: str
    vds: float
    vdsat: float

    @property
    def margin(self):
        return self.vds - self.vdsat


def probe(name, model, value):
    """The first unit finger of a device; every finger of a device sits at the same bias."""
    return f"@m.xdut.x{name.lower()}_1.m{device(model).model}[{value}]"


def probed(size):
    """Device, role and model of every device that one probe can judge: all but the bias stacks."""
    return tuple(item for item in size.devices if size.series(item[0]) == 1)


def deck(subckt, corner, lib_file, iabc, conditions, devices=DEVICES):
    probes, printed = [], []
    for name, _, model in devices:
        for value in ("vds", "vdsat"):
            probes.append(f"let {name.lower()}_{value} = {probe(name, model, value)}")
            printed.append(f"{name.lower()}_{value}")
    control = "\n".join(["op", *probes, "let tail = v(xdut.tail)", f"print {' '.join(printed)} tail"])
    return bench.deck("saturation margins of the sized OTA", subckt, corner, lib_file, iabc, conditions, control)


def value(log, name, where):
    try:
        return spice.printed(log, name)
    except spice.SpiceError as error:
        raise HeadroomError(f"{where}: {error}") from None


def read_margins(log, where, devices=DEVICES):
    """Each device's VDS and VDSAT as magnitudes, so that PMOS and NMOS read alike."""
    return {name: Margin(name, abs(value(log, f"{name.lower()}_vds", where)),
                         abs(value(log, f"{name.lower()}_vdsat", where)))
            for name, _, _ in devices}


def least(margins):
    if not margins:
        raise HeadroomError("no device margin was read")
    return min(margins.values(), key=lambda item: item.margin)


def simulate(subckt, corner, lib_file, iabc, conditions, folder, seed=1, devices=DEVICES):
    try:
        result = spice.run(deck(subckt, corner, lib_file, iabc, conditions, devices), folder, name="headroom",
                           seed=seed)
    except spice.SpiceError as error:
        raise HeadroomError(f"{corner.name}: {error}") from None
    where = f"{corner.name} ({folder})"
    return read_margins(result.log, where, devices), value(result.log, "tail", where)


def compare(size, kit, subckt, corner, lib_file, iabc, conditions, folder):
    """The schematic's margins and the hand analysis's, device by device."""
    devices = probed(size)
    simulated, _ = simulate(subckt, corner, lib_file, iabc, conditions, folder, devices=devices)
    bias = analyse(size, kit, corner, iabc, conditions).bias
    predicted = {name: Margin(name, bias[name].vds, bias[name].vdsat) for name, _, _ in devices}
    return predicted, simulated
