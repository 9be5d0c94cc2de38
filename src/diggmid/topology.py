"""Circuit connections of each array, kept apart from anything drawn."""

from dataclasses import dataclass

TERMINALS = ("D", "G", "S", "B")


@dataclass(frozen=True)
class Topology:
    name: str
    ports: tuple
    rail: str | None
    devices: dict

    def nets(self, device):
        if device == "dummy":
            if self.rail is None:
                raise KeyError(f"topology {self.name} has no dummies")
            return {terminal: self.rail for terminal in TERMINALS}
        try:
            return dict(self.devices[device])
        except KeyError:
            raise KeyError(f"topology {self.name} has no device {device}") from None


# input pair: INN drives M1 and INP drives M2, both sources on the tail
PAIR = Topology(
    name="pair",
    ports=("INN", "INP", "D1", "D2", "TAIL", "VSS"),
    rail="VSS",
    devices={
        "M1": {"D": "D1", "G": "INN", "S": "TAIL", "B": "VSS"},
        "M2": {"D": "D2", "G": "INP", "S": "TAIL", "B": "VSS"},
    },
)

# whole amplifier: mirror A turns M1's current into mirror C's diode, mirror B sources M2's current
# into OUT and mirror C sinks the copy of M1's, so OUT carries I2 - I1
OTA = Topology(
    name="ota",
    ports=("VDD", "VSS", "INP", "INN", "OUT", "IABC"),
    rail=None,
    devices={
        "M1": {"D": "D1", "G": "INN", "S": "TAIL", "B": "VSS"},
        "M2": {"D": "D2", "G": "INP", "S": "TAIL", "B": "VSS"},
        "MT1": {"D": "IABC", "G": "IABC", "S": "VSS", "B": "VSS"},
        "MT2": {"D": "TAIL", "G": "IABC", "S": "VSS", "B": "VSS"},
        "MA1": {"D": "D1", "G": "D1", "S": "VDD", "B": "VDD"},
        "MA2": {"D": "DC", "G": "D1", "S": "VDD", "B": "VDD"},
        "MB1": {"D": "D2", "G": "D2", "S": "VDD", "B": "VDD"},
        "MB2": {"D": "OUT", "G": "D2", "S": "VDD", "B": "VDD"},
        "MC1": {"D": "DC", "G": "DC", "S": "VSS", "B": "VSS"},
        "MC2": {"D": "OUT", "G": "DC", "S": "VSS", "B": "VSS"},
    },
)

# the cascoded amplifier: each mirror device sits under a cascode, 3 over the diode and 4 over the output
# device, with the diode's gate on the input node above its cascode (a wide-swing mirror, one gate-source drop
# on the input side). The PMOS cascodes' gates are on PG and the NMOS cascodes' on NG. MK1, on MT1's gate line,
# draws a copy of I_ABC through MK2, a PMOS stack whose gate and drain are PG; MK3, MK2's twin on PG, feeds
# MK4, an NMOS stack whose gate and drain are NG. The stacks' fingers in series are written out by the netlister.
OTA_CASCODE = Topology(
    name="ota",
    ports=("VDD", "VSS", "INP", "INN", "OUT", "IABC"),
    rail=None,
    devices={
        **{name: OTA.devices[name] for name in ("M1", "M2", "MT1", "MT2")},
        "MA1": {"D": "XA1", "G": "D1", "S": "VDD", "B": "VDD"},
        "MA2": {"D": "XA2", "G": "D1", "S": "VDD", "B": "VDD"},
        "MB1": {"D": "XB1", "G": "D2", "S": "VDD", "B": "VDD"},
        "MB2": {"D": "XB2", "G": "D2", "S": "VDD", "B": "VDD"},
        "MC1": {"D": "XC1", "G": "DC", "S": "VSS", "B": "VSS"},
        "MC2": {"D": "XC2", "G": "DC", "S": "VSS", "B": "VSS"},
        "MA3": {"D": "D1", "G": "PG", "S": "XA1", "B": "VDD"},
        "MA4": {"D": "DC", "G": "PG", "S": "XA2", "B": "VDD"},
        "MB3": {"D": "D2", "G": "PG", "S": "XB1", "B": "VDD"},
        "MB4": {"D": "OUT", "G": "PG", "S": "XB2", "B": "VDD"},
        "MC3": {"D": "DC", "G": "NG", "S": "XC1", "B": "VSS"},
        "MC4": {"D": "OUT", "G": "NG", "S": "XC2", "B": "VSS"},
        "MK1": {"D": "PG", "G": "IABC", "S": "VSS", "B": "VSS"},
        "MK2": {"D": "PG", "G": "PG", "S": "VDD", "B": "VDD"},
        "MK3": {"D": "NG", "G": "PG", "S": "VDD", "B": "VDD"},
        "MK4": {"D": "NG", "G": "NG", "S": "VSS", "B": "VSS"},
    },
)

# bias reference: MN1 and MN2 share the gate line NG, MN2 of k times the units sits on the resistor, MP1 is the
# PMOS diode on PG, MP2 feeds MN1 and MP3 sources the output. The native MS pulls PG towards NG while its gate
# SG is high. The turn-off branch drives SG: MSP pulls it up while NG is low, and MSN, a copy of MN1, pulls it
# down once the core runs, which leaves MS with a gate-source voltage of minus NG.
BIAS_REF_DEVICES = {
    "MN1": {"D": "NG", "G": "NG", "S": "VSS", "B": "VSS"},
    "MN2": {"D": "PG", "G": "NG", "S": "NR", "B": "VSS"},
    "MP1": {"D": "PG", "G": "PG", "S": "VDD", "B": "VDD"},
    "MP2": {"D": "NG", "G": "PG", "S": "VDD", "B": "VDD"},
    "MP3": {"D": "IOUT", "G": "PG", "S": "VDD", "B": "VDD"},
    "MS": {"D": "PG", "G": "SG", "S": "NG", "B": "VSS"},
    "MSP": {"D": "SG", "G": "NG", "S": "VDD", "B": "VDD"},
    "MSN": {"D": "SG", "G": "NG", "S": "VSS", "B": "VSS"},
}
BIAS_REF = Topology(name="bias_ref", ports=("VDD", "VSS", "IOUT"), rail=None, devices=BIAS_REF_DEVICES)
# the start-up study's reference without the turn-off branch: MS's gate sits on VSS
BIAS_REF_GATE_ON_VSS = Topology(
    name="bias_ref",
    ports=("VDD", "VSS", "IOUT"),
    rail=None,
    devices={**{name: nets for name, nets in BIAS_REF_DEVICES.items() if name not in ("MSP", "MSN")},
             "MS": {"D": "PG", "G": "VSS", "S": "NG", "B": "VSS"}},
)
# the resistor runs from NR down to VSS, its bodies on VSS
BIAS_REF_RESISTOR = ("NR", "VSS", "VSS")


def part(name, names, ports, rail):
    """Some devices of the reference, drawn as one array whose dummies and ring sit on rail."""
    return Topology(name=name, ports=ports, rail=rail, devices={device: BIAS_REF_DEVICES[device] for device in names})


# arrays of the reference
BIAS_REF_CORE = part("bias_ref_core", ("MN1", "MN2", "MSN"), ("NG", "PG", "NR", "SG", "VSS"), "VSS")
BIAS_REF_MIRROR = part("bias_ref_mirror", ("MP1", "MP2", "MP3"), ("PG", "NG", "IOUT", "VDD"), "VDD")
BIAS_REF_STARTUP = part("bias_ref_startup", ("MS",), ("PG", "SG", "NG", "VSS"), "VSS")
BIAS_REF_PULLUP = part("bias_ref_pullup", ("MSP",), ("SG", "NG", "VDD"), "VDD")

TOPOLOGIES = {"pair": PAIR, "ota": OTA, "ota_cascode": OTA_CASCODE, "bias_ref": BIAS_REF, "bias_ref_core": BIAS_REF_CORE,
              "bias_ref_mirror": BIAS_REF_MIRROR, "bias_ref_startup": BIAS_REF_STARTUP,
              "bias_ref_pullup": BIAS_REF_PULLUP}
RAILS = {"n": "VSS", "p": "VDD"}


def mirror(name, first, second, polarity):
    """A current mirror: the diode `first` takes IN, the output device `second` drives OUT."""
    rail = RAILS[polarity]
    return Topology(
        name=name,
        ports=("IN", "OUT", rail),
        rail=rail,
        devices={
            first: {"D": "IN", "G": "IN", "S": rail, "B": rail},
            second: {"D": "OUT", "G": "IN", "S": rail, "B": rail},
        },
    )


def topology(name):
    try:
        return TOPOLOGIES[name]
    except KeyError:
        raise KeyError(f"unknown topology '{name}' (known: {', '.join(TOPOLOGIES)})") from None
