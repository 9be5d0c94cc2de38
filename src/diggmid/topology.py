"""Circuit connections of each array, kept apart from anything drawn."""

from dataclasses import dataclass

TERMINALS = ("D", "G", "S", "B")


@dataclass(frozen=True)
class Topology:
    name: str
    ports: tuple
    rail: str
    devices: dict

    def nets(self, device):
        if device == "dummy":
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

TOPOLOGIES = {"pair": PAIR}


def topology(name):
    try:
        return TOPOLOGIES[name]
    except KeyError:
        raise KeyError(f"unknown topology '{name}' (known: {', '.join(TOPOLOGIES)})") from None
