"""Reference SPICE written from the topology, with each finger's junctions from where the placement puts it."""

from dataclasses import dataclass

from diggmid.pdk import device, resistor
from diggmid.topology import TERMINALS


def format_size(value):
    return f"{value:.4g}"


# junctions
@dataclass(frozen=True)
class Diffusion:
    """A leaf finger's diffusion beyond its gate on the source side and on the drain side, in um along the channel.

    The leaf draws the source from its origin up to the gate and the drain beyond the gate, both W high.
    """

    source: float
    drain: float

    def boxes(self, origin, w, l):
        x, y = origin
        gate = x + self.source
        return {"S": (x, y, gate, y + w), "D": (gate + l, y, gate + l + self.drain, y + w)}


def union(boxes):
    """Area and perimeter of the union of boxes, on the grid of their own edges."""
    xs = sorted({value for box in boxes for value in (box[0], box[2])})
    ys = sorted({value for box in boxes for value in (box[1], box[3])})

    def covered(column, row):
        if not (0 <= column < len(xs) - 1 and 0 <= row < len(ys) - 1):
            return False
        x, y = (xs[column] + xs[column + 1]) / 2, (ys[row] + ys[row + 1]) / 2
        return any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for box in boxes)

    area = perimeter = 0.0
    for column in range(len(xs) - 1):
        for row in range(len(ys) - 1):
            if not covered(column, row):
                continue
            width, height = xs[column + 1] - xs[column], ys[row + 1] - ys[row]
            area += width * height
            perimeter += width * ((not covered(column, row - 1)) + (not covered(column, row + 1)))
            perimeter += height * ((not covered(column - 1, row)) + (not covered(column + 1, row)))
    return area, perimeter


def touch(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def junctions(origins, w, l, diffusion):
    """ad, as, pd and ps of each finger placed at the origins, in um2 and um.

    Diffusions that touch form one region. Its area and perimeter go to the first finger on it and the others
    get zero there, so each region counts once on its net, as Magic writes a shared diffusion.
    """
    terminals = [(index, terminal, box) for index, origin in enumerate(origins)
                 for terminal, box in sorted(diffusion.boxes(origin, w, l).items())]
    regions = []
    for item in terminals:
        joined = [region for region in regions if any(touch(item[2], other[2]) for other in region)]
        merged = [item] + [other for region in joined for other in region]
        regions = [region for region in regions if region not in joined] + [merged]

    found = [{"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0} for _ in origins]
    for region in regions:
        index, terminal, _ = min(region, key=lambda item: (item[0], item[1]))
        area, perimeter = union([box for _, _, box in region])
        found[index]["ad" if terminal == "D" else "as"] = area
        found[index]["pd" if terminal == "D" else "ps"] = perimeter
    return found


def format_junctions(values):
    return " ".join(f"{key}={values[key]:.6g}" for key in ("ad", "as", "pd", "ps"))


def lone_junctions(w, l, diffusion):
    """The junctions of a finger on diffusions of its own."""
    return format_junctions(junctions([(0.0, 0.0)], w, l, diffusion)[0])


def leaf_subckt(record, diffusion):
    dev = device(record.device)
    ports = " ".join(record.ports)
    terminals = " ".join(record.ports)
    lines = [
        f".subckt {record.name} {ports}",
        f"XM1 {terminals} {dev.model} W={format_size(record.w)} L={format_size(record.l)} nf=1 m=1 "
        + lone_junctions(record.w, record.l, diffusion),
        f".ends {record.name}",
    ]
    return "\n".join(lines) + "\n"


def write_leaf(record, diffusion, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {record.name}: one finger of {record.device}, written by diggmid.netlist\n\n"
                    + leaf_subckt(record, diffusion))


def placement_lines(placement, nets_of, diffusion, prefix=""):
    """One device line per placed unit, with the junctions of its place in the array."""
    model = device(placement.model).model
    found = junctions([tuple(unit.origin) for unit in placement.units], placement.w, placement.l, diffusion)
    lines = []
    for unit, values in zip(placement.units, found):
        terminals = " ".join(nets_of(unit))
        lines.append(f"X{prefix}{unit.name} {terminals} {model} W={format_size(placement.w)} "
                     f"L={format_size(placement.l)} nf=1 m=1 {format_junctions(values)}")
    return lines


def array_subckt(placement, topology, diffusion):
    """One device line per placed unit, its connections taken from the topology by the unit's device."""
    lines = [f".subckt {placement.name} {' '.join(topology.ports)}"]
    lines += placement_lines(placement, lambda unit: [topology.nets(unit.device)[terminal] for terminal in TERMINALS],
                             diffusion)
    lines.append(f".ends {placement.name}")
    return "\n".join(lines) + "\n"


def write_array(placement, topology, diffusion, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {placement.name}: {topology.name} of {placement.model} units, dummies on {topology.rail}, "
                    "written by diggmid.netlist\n\n" + array_subckt(placement, topology, diffusion))


def stack_nodes(name, nets, series):
    """Drain and source of each finger of a stack, from the source's end to the drain's: fingers in series
    meet on nodes NAME_S1, NAME_S2 and on."""
    nodes = [nets["S"]] + [f"{name}_S{index}" for index in range(1, series)] + [nets["D"]]
    return [(nodes[index + 1], nodes[index]) for index in range(series)]


def ota_subckt(size, widths, topology, diffusion):
    """The amplifier as one device line per unit finger, in the order of the hand analysis, each finger on
    diffusions of its own as the arrays place them. A bias stack's fingers are in series, gates joined."""
    lines = [f".subckt {topology.name} {' '.join(topology.ports)}"]
    for name, _, model in size.devices:
        nets = topology.nets(name)
        junction = lone_junctions(widths[name], size.length(name), diffusion)
        size_text = f"W={format_size(widths[name])} L={format_size(size.length(name))} nf=1 m=1 {junction}"
        series = size.series(name)
        if series > 1:
            for index, (drain, source) in enumerate(stack_nodes(name, nets, series), 1):
                lines.append(f"X{name}_{index} {drain} {nets['G']} {source} {nets['B']} {device(model).model} "
                             f"{size_text}")
            continue
        terminals = " ".join(nets[terminal] for terminal in TERMINALS)
        for index in range(1, size.units(name) + 1):
            lines.append(f"X{name}_{index} {terminals} {device(model).model} {size_text}")
    lines.append(f".ends {topology.name}")
    return "\n".join(lines) + "\n"


def write_ota(size, widths, topology, diffusion, source, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {topology.name}: the sized amplifier of {source}, one line per unit finger, "
                    "written by diggmid.netlist\n\n" + ota_subckt(size, widths, topology, diffusion))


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


def reference_subckt(size, unit_w, topology, resistor_nets, diffusion):
    """The bias reference as one line per unit finger of each device of the topology and per resistor segment,
    each finger on diffusions of its own as the arrays place them."""
    fingers = reference_fingers(size, unit_w)
    lines = [f".subckt {topology.name} {' '.join(topology.ports)}"]
    for name in topology.devices:
        nets = topology.nets(name)
        terminals = " ".join(nets[terminal] for terminal in TERMINALS)
        w, l = fingers[name]
        junction = lone_junctions(w, l, diffusion)
        for index in range(1, size.units(name) + 1):
            lines.append(f"X{name}_{index} {terminals} {device(REFERENCE_MODELS[name]).model} "
                         f"W={format_size(w)} L={format_size(l)} nf=1 m=1 {junction}")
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


def write_reference(size, unit_w, topology, resistor_nets, diffusion, source, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {topology.name}: the sized reference of {source}, one line per unit finger and resistor "
                    "segment, written by diggmid.netlist\n\n"
                    + reference_subckt(size, unit_w, topology, resistor_nets, diffusion))


def write_load(units, w, l, source, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* bias_ref_load: MT1 of {source}, {units} fingers of {w:g}/{l:g}, written by diggmid.netlist\n\n"
                    + load_subckt(units, w, l))
