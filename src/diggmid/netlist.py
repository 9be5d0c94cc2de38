"""Reference SPICE written from the topology, never from drawn geometry."""

from diggmid.analysis.ota import DEVICES
from diggmid.pdk import device, resistor
from diggmid.topology import TERMINALS


def format_size(value):
    return f"{value:.4g}"


def leaf_subckt(record):
    dev = device(record.device)
    ports = " ".join(record.ports)
    terminals = " ".join(record.ports)
    lines = [
        f".subckt {record.name} {ports}",
        f"XM1 {terminals} {dev.model} W={format_size(record.w)} L={format_size(record.l)} nf=1 m=1",
        f".ends {record.name}",
    ]
    return "\n".join(lines) + "\n"


def write_leaf(record, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {record.name}: one finger of {record.device}, written by diggmid.netlist\n\n"
                    + leaf_subckt(record))


def array_subckt(placement, topology):
    """One device line per placed unit, its connections taken from the topology by the unit's device."""
    dev = device(placement.model)
    lines = [f".subckt {placement.name} {' '.join(topology.ports)}"]
    for unit in placement.units:
        nets = topology.nets(unit.device)
        terminals = " ".join(nets[terminal] for terminal in TERMINALS)
        lines.append(f"X{unit.name} {terminals} {dev.model} "
                     f"W={format_size(placement.w)} L={format_size(placement.l)} nf=1 m=1")
    lines.append(f".ends {placement.name}")
    return "\n".join(lines) + "\n"


def write_array(placement, topology, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {placement.name}: {topology.name} of {placement.model} units, dummies on {topology.rail}, "
                    "written by diggmid.netlist\n\n" + array_subckt(placement, topology))


def ota_subckt(size, widths, topology):
    """The amplifier as one device line per unit finger, in the order of the hand analysis."""
    lines = [f".subckt {topology.name} {' '.join(topology.ports)}"]
    for name, _, model in DEVICES:
        nets = topology.nets(name)
        terminals = " ".join(nets[terminal] for terminal in TERMINALS)
        for index in range(1, size.units(name) + 1):
            lines.append(f"X{name}_{index} {terminals} {device(model).model} "
                         f"W={format_size(widths[name])} L={format_size(size.length(name))} nf=1 m=1")
    lines.append(f".ends {topology.name}")
    return "\n".join(lines) + "\n"


def write_ota(size, widths, topology, source, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {topology.name}: the sized amplifier of {source}, one line per unit finger, "
                    "written by diggmid.netlist\n\n" + ota_subckt(size, widths, topology))


def format_um(value):
    """A size on the 5 nm grid, without the rounding of format_size (L = 12.345 stays 12.345)."""
    return f"{value:.4f}".rstrip("0").rstrip(".")


def resistor_size(record):
    """The sizes that the kit's LVS set-up compares: L alone where the model's name fixes W."""
    if resistor(record.model).widths:
        return f"L={format_um(record.l)}"
    return f"W={format_um(record.w)} L={format_um(record.l)}"


def series_nodes(segments):
    """R1, the nodes between segments in order, and R2."""
    inner = ["MID"] if segments == 2 else [f"MID{index}" for index in range(1, segments)]
    return ["R1", *inner, "R2"]


def resistor_subckt(record):
    """One device line per segment, from R1 through the inner nodes to R2."""
    names = series_nodes(record.segments)
    body = record.ports[-1]
    lines = [f".subckt {record.name} {' '.join(record.ports)}"]
    for index in range(1, record.segments + 1):
        lines.append(f"XR{index} {names[index - 1]} {names[index]} {body} {resistor(record.model).model(record.w)} "
                     f"{resistor_size(record)}")
    lines.append(f".ends {record.name}")
    return "\n".join(lines) + "\n"


def write_resistor(record, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    if record.segments == 1:
        title = f"* {record.name}: one segment of {record.model}"
    else:
        title = f"* {record.name}: {record.segments} segments of {record.model} in series, {record.pitch:g} um apart"
    path.write_text(f"{title}, written by diggmid.netlist\n\n" + resistor_subckt(record))
