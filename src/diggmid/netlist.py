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
    """One device line per segment, from R1 through the inner nodes to R2, and one per dummy with every end on B."""
    names = series_nodes(record.segments)
    body = record.ports[-1]
    model = resistor(record.model).model(record.w)
    lines = [f".subckt {record.name} {' '.join(record.ports)}"]
    for index in range(1, record.segments + 1):
        lines.append(f"XR{index} {names[index - 1]} {names[index]} {body} {model} {resistor_size(record)}")
    for index in range(1, len(record.dummies) + 1):
        lines.append(f"XD{index} {body} {body} {body} {model} {resistor_size(record)}")
    lines.append(f".ends {record.name}")
    return "\n".join(lines) + "\n"


def write_resistor(record, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    if record.segments == 1:
        title = f"* {record.name}: one segment of {record.model}"
    else:
        title = f"* {record.name}: {record.segments} segments of {record.model} in series, {record.pitch:g} um apart"
    if record.dummies:
        title += f", and {len(record.dummies)} dummies on B"
    path.write_text(f"{title}, written by diggmid.netlist\n\n" + resistor_subckt(record))


REFERENCE_MODELS = {"MN1": "nfet_01v8_lvt", "MN2": "nfet_01v8_lvt", "MP1": "pfet_01v8_lvt", "MP2": "pfet_01v8_lvt",
                    "MP3": "pfet_01v8_lvt", "MS": "nfet_03v3_nvt", "MSP": "pfet_01v8_lvt", "MSN": "nfet_01v8_lvt"}


def reference_fingers(size, unit_w):
    """Finger width and L in um of each device of the reference; MSN is a unit finger of the core."""
    lengths = {"MN1": size.core_l, "MN2": size.core_l, "MP1": size.mirror_l, "MP2": size.mirror_l,
               "MP3": size.mirror_l, "MS": size.startup_l, "MSP": size.pullup_l, "MSN": size.core_l}
    widths = {name: unit_w for name in lengths}
    widths["MS"] = size.startup_w
    widths["MSP"] = size.pullup_w
    return {name: (widths[name], lengths[name]) for name in lengths}


def reference_subckt(size, unit_w, topology, resistor_nets):
    """The bias reference as one line per unit finger of each device of the topology and per resistor segment."""
    fingers = reference_fingers(size, unit_w)
    lines = [f".subckt {topology.name} {' '.join(topology.ports)}"]
    for name in topology.devices:
        nets = topology.nets(name)
        terminals = " ".join(nets[terminal] for terminal in TERMINALS)
        w, l = fingers[name]
        for index in range(1, size.units(name) + 1):
            lines.append(f"X{name}_{index} {terminals} {device(REFERENCE_MODELS[name]).model} "
                         f"W={format_size(w)} L={format_size(l)} nf=1 m=1")
    top, bottom, body = resistor_nets
    nodes = [top, *(f"R{index}" for index in range(1, size.segments)), bottom]
    model = resistor(size.resistor)
    sizes = (f"L={format_um(size.segment_l)}" if model.widths
             else f"W={format_um(size.segment_w)} L={format_um(size.segment_l)}")
    for index in range(1, size.segments + 1):
        lines.append(f"XR{index} {nodes[index - 1]} {nodes[index]} {body} {model.model(size.segment_w)} {sizes}")
    lines.append(f".ends {topology.name}")
    return "\n".join(lines) + "\n"


def load_subckt(units, w, l):
    """The bench load of the reference's output: the amplifier's MT1 diode at its sized units."""
    lines = [".subckt bias_ref_load IABC VSS"]
    for index in range(1, units + 1):
        lines.append(f"XMT1_{index} IABC IABC VSS VSS {device('nfet_01v8_lvt').model} "
                     f"W={format_size(w)} L={format_size(l)} nf=1 m=1")
    lines.append(".ends bias_ref_load")
    return "\n".join(lines) + "\n"


def write_reference(size, unit_w, topology, resistor_nets, source, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {topology.name}: the sized reference of {source}, one line per unit finger and resistor "
                    "segment, written by diggmid.netlist\n\n" + reference_subckt(size, unit_w, topology, resistor_nets))


def write_load(units, w, l, source, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* bias_ref_load: MT1 of {source}, {units} fingers of {w:g}/{l:g}, written by diggmid.netlist\n\n"
                    + load_subckt(units, w, l))
