"""Analog blocks, each placed from a sized design's arrays by a floorplan of two rows, routed on met1 to met3,
and pinned.

The NMOS arrays sit in a bottom row on the VSS rail and the PMOS arrays in a top row under the VDD rail, each with
its own ring and, for the PMOS, its own well. Every signal leaves its array on met2 over the ring from the array's
met1 column to a terminal in the gap beside the array, climbs or drops on met3 to a met2 track in the channel
between the rows, and so reaches the other arrays on its net. The amplifier (ota) and the bias reference
(bias_ref) each have a floorplan of their own.
"""

from dataclasses import dataclass, field

import klayout.db as db

from diggmid import design as design_file
from diggmid import netlist as spice
from diggmid.layout import arrays, leaf, lef, resistor
from diggmid.layout.leaf import Drawing, Shape, snap
from diggmid.layout.resistor import BAR, BODY
from diggmid.layout.tiler import PAD, RING, RING_GAP, TRACK, VIA, VIA_END, TilerError
from diggmid.pdk import resistor as resistor_model
from diggmid.topology import BIAS_REF, BIAS_REF_RESISTOR, OTA, TERMINALS

PORTS = OTA.ports
BOTTOM = ("ota_mirror_c", "ota_pair", "ota_bias")
TOP = ("ota_mirror_a", "ota_mirror_b")

# routing in um
VIA2 = 0.2
VIA2_END = 0.085            # via2.4a and m2 enclosure, on the long side of every landing
TERMINAL_PITCH = 1.0        # met3 verticals 0.4 wide, so 0.6 apart against m3.2's 0.3
MARGIN = 1.0                # array's outer edge to its first terminal
M3_WIDTH = 0.4
CHANNEL_TRACK = 0.4
CHANNEL_PITCH = 1.0
RAIL = 1.6                  # width of the VDD and VSS rails beyond the rings they touch
PIN_LENGTH = 1.0
SHIFT = 0.5                 # top row steps right by this until no two met3 verticals clash
M3_SPACE = 0.3
METALS = ("li1", "met1", "met2", "met3")
METAL_SPACE = {"met2.drawing": 0.14, "met3.drawing": 0.3}

@dataclass(frozen=True)
class Floorplan:
    name: str
    ports: tuple
    bottom: tuple
    top: tuple
    title: str


OTA_PLAN = Floorplan("ota", PORTS, BOTTOM, TOP, "the amplifier of {source} as drawn, one line per unit finger with "
                     "the arrays' dummies on their rails")
BIAS_REF_PLAN = Floorplan("bias_ref", BIAS_REF.ports, ("bias_ref_core", "bias_ref_startup", "bias_ref_resistor"),
                          ("bias_ref_mirror", "bias_ref_pullup"),
                          "the reference of {source} as drawn, one line per unit finger and resistor segment with "
                          "the arrays' dummies on their rails")
PLANS = {plan.name: plan for plan in (OTA_PLAN, BIAS_REF_PLAN)}


@dataclass
class Array:
    name: str
    topology: object
    layout: object
    cell: object
    placement: object
    nets: dict
    offset: tuple = (0.0, 0.0)

    def moved(self, box):
        dx, dy = self.offset
        return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)

    @property
    def ring(self):
        """Outer edges of the guard ring, from the rail's met1, in the array's own coordinates."""
        rail = self.topology.rail
        boxes = [shape.box for shape in self.placement.shapes if shape.layer == "met1.drawing" and shape.net == rail]
        return (min(box[0] for box in boxes), min(box[1] for box in boxes), max(box[2] for box in boxes),
                max(box[3] for box in boxes))

    @property
    def bbox(self):
        return self.placement.bbox

    def columns(self):
        found = {}
        for shape in self.placement.shapes:
            if shape.layer == "met1.pin" and shape.net != self.topology.rail:
                x0, _, x1, _ = shape.box
                side = "left" if x1 <= 0 else "right"
                found[shape.net] = (shape.box, side)
        return found

    def exit_height(self, net, column, side, reach):
        """The lowest via on the column from which met2 can run out over the ring without touching another net,
        and whether the block must drill that via itself.

        The single-device tiler's gate column is met1 from end to end and has no via, so the block drills one
        at its top end, where the gate track joins it.
        """
        x0, y0, x1, y1 = column
        vias = sorted((shape.box[1] + shape.box[3]) / 2 for shape in self.placement.shapes
                      if shape.layer == "via.drawing" and shape.net == net and shape.box[0] >= x0 and shape.box[2] <= x1)
        drilled = not vias
        if drilled:
            vias = [snap(y1 - TRACK / 2)]
        return first_clear(self, net, vias, column, side, reach, drilled), drilled

    def ties(self, pen, row):
        """Metal of the block that ties the array's ports to the rail of its row; a ringed array needs none."""

    def lines(self):
        def nets_of(unit):
            nets = self.topology.nets(unit.device)
            return [self.nets.get(nets[terminal], nets[terminal]) for terminal in TERMINALS]

        return spice.placement_lines(self.placement, nets_of, leaf.DIFFUSION, prefix=f"{self.name}_")


class ChainArray(Array):
    """The reference's resistor chain, which has no ring, no column and no via of its own.

    Its end ports are the met1 heads of the outer segments. A head whose net leaves the chain gets a via and a
    met2 exit from the block, and a head on the rail is joined at its outer end to the dummy beside it. Every
    dummy's lower head drops on met1 to the rail, which ties B there on metal as well as through the substrate.
    """

    @property
    def rail(self):
        return self.nets[BODY]

    @property
    def ring(self):
        """The chain's outline, reaching one ring's width and a ring gap below its lowest met1, so that the rail
        along the row keeps clear of the heads."""
        lowest = min(shape.box[1] for shape in self.placement.shapes if shape.layer == "met1.drawing")
        x0, _, x1, y1 = self.placement.bbox
        return (x0, snap(lowest - RING_GAP - RING), x1, y1)

    def heads(self):
        return {shape.net: shape.box for shape in self.placement.shapes if shape.layer == "met1.pin"}

    def columns(self):
        centre = (self.bbox[0] + self.bbox[2]) / 2
        found = {}
        for net, box in self.heads().items():
            if net != BODY and self.nets[net] != self.rail:
                found[net] = (box, "left" if box[2] <= centre else "right")
        return found

    def exit_height(self, net, column, side, reach):
        y = snap((column[1] + column[3]) / 2)
        return first_clear(self, net, [y], column, side, reach, True), True

    def ties(self, pen, row):
        if self.rail != "VSS":
            raise TilerError(f"{self.name} has its bodies on {self.rail}, where the substrate is VSS")
        heads = self.heads()
        if len(self.placement.dummies) != 2:
            raise TilerError(f"{self.name} has {len(self.placement.dummies)} dummies, not one at each end")
        left, right = (x for x, _ in self.placement.dummies)
        first, last = self.placement.origins[0][0], self.placement.origins[-1][0]

        # end heads on the rail, joined at their outer end to the dummy beside them
        middle = (self.placement.bodies[0][1] + self.placement.bodies[0][3]) / 2
        for net, dummy, origin in (("R1", left, first), ("R2", right, last)):
            if self.nets[net] != self.rail:
                continue
            head = heads[net]
            other = shifted(head, dummy - origin)
            y0, y1 = (head[3] - BAR, head[3]) if head[1] > middle else (head[1], head[1] + BAR)
            pen.box("met1.drawing", *self.moved((min(head[0], other[0]), y0, max(head[2], other[2]), y1)),
                    net=self.rail)

        # each dummy's lower head down to the rail
        for dummy in (left, right):
            head = self.moved(shifted(heads["R1"], dummy - first))
            pen.box("met1.drawing", head[0], row, head[2], head[3], self.rail)

    def lines(self):
        record = self.placement
        model = resistor_model(record.model).model(record.w)
        size = spice.resistor_size(record)
        nodes = [self.nets.get(node, f"{self.name}_{node}") for node in spice.series_nodes(record.segments)]
        body = self.nets[BODY]
        lines = [f"X{self.name}_R{index} {nodes[index - 1]} {nodes[index]} {body} {model} {size}"
                 for index in range(1, record.segments + 1)]
        lines += [f"X{self.name}_D{index} {body} {body} {body} {model} {size}"
                  for index in range(1, len(record.dummies) + 1)]
        return lines


def shifted(box, dx):
    return (snap(box[0] + dx), box[1], snap(box[2] + dx), box[3])


def first_clear(array, net, heights, column, side, reach, drilled):
    """The first of the heights at which met2 runs from the column to reach clear of the array's other nets."""
    x0, _, x1, _ = column
    centre = (x0 + x1) / 2
    if drilled:
        x0, x1 = min(x0, centre - VIA / 2 - VIA_END), max(x1, centre + VIA / 2 + VIA_END)
    others = [shape.box for shape in array.placement.shapes
              if shape.layer == "met2.drawing" and shape.net not in (net, None)]
    start, stop = (reach, x1) if side == "left" else (x0, reach)
    for y in heights:
        low, high = y - TRACK / 2 - METAL_SPACE["met2.drawing"], y + TRACK / 2 + METAL_SPACE["met2.drawing"]
        if not any(box[0] < stop and box[2] > start and box[1] < high and box[3] > low for box in others):
            return y
    raise TilerError(f"no via on the {net} column of {array.name} lets met2 leave the array clear of other nets")


@dataclass
class Terminal:
    net: str
    array: str
    x: float
    y: float
    column: tuple


@dataclass
class BlockRecord:
    name: str
    ports: tuple
    arrays: dict
    bbox: tuple = (0.0, 0.0, 0.0, 0.0)
    shapes: list = field(default_factory=list)


def block_nets(name, topology):
    """The amplifier's net on each port of an array."""
    if topology.name == "pair":
        return {port: port for port in topology.ports}
    first, second = topology.devices
    return {"IN": OTA.devices[first]["D"], "OUT": OTA.devices[second]["D"], topology.rail: topology.rail}


def draw_arrays(design, pdk, plan=OTA_PLAN):
    """Every array of the sized design, drawn on its own; the block needs every array of its floorplan."""
    entries = design_file.tables(design, "array", "the sized design")
    missing = [name for name in plan.bottom + plan.top if name not in entries]
    if missing:
        raise TilerError(f"the sized design has no array {', '.join(missing)}, so the block cannot be placed")

    found = {}
    for name, entry in entries.items():
        drawn = arrays.draw(name, design, pdk)
        if drawn.topology is None:
            found[name] = ChainArray(name, None, drawn.layout, drawn.cell, drawn.placement,
                                     dict(zip(resistor.PORTS, BIAS_REF_RESISTOR)))
            continue
        # the amplifier's arrays map their ports onto its nets; the reference's carry its own nets already
        if entry["topology"] in ("pair", "mirror"):
            nets = block_nets(name, drawn.topology)
        else:
            nets = {port: port for port in drawn.topology.ports}
        found[name] = Array(name, drawn.topology, drawn.layout, drawn.cell, drawn.placement, nets)
    return found


def choose_plan(design):
    """The floorplan whose arrays the sized design lists."""
    names = set(design.get("array", {}))
    for plan in PLANS.values():
        if names & set(plan.bottom + plan.top):
            return plan
    raise TilerError(f"the sized design lists no array of a known block ({', '.join(PLANS)})")


def columns(array):
    """The met1 column of every signal port, with the side of the array it lies on."""
    return array.columns()


class BlockTiler:
    def __init__(self, design, pdk, name=None):
        if name is not None and name not in PLANS:
            raise TilerError(f"no floorplan is known for a block {name} ({', '.join(PLANS)})")
        self.plan = PLANS[name] if name else choose_plan(design)
        self.name = self.plan.name
        self.ports = self.plan.ports
        self.pdk = pdk
        self.arrays = draw_arrays(design, pdk, self.plan)
        self.bottom_row = self.plan.bottom
        self.top_row = self.plan.top
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(self.name)
        self.pen = Drawing(pdk, self.layout, self.top)
        self.terminals = []

    # floorplan
    def exits(self, array):
        """Terminals of an array's signal ports, in the gap on the side of their column, inner column nearest,
        in the array's own coordinates."""
        ring = array.ring
        found = []
        for side in ("left", "right"):
            chosen = sorted(((box, net) for net, (box, where) in columns(array).items() if where == side),
                            key=lambda item: abs(item[0][0] if side == "right" else item[0][2]))
            for index, (box, net) in enumerate(chosen):
                if side == "left":
                    x = ring[0] - MARGIN - index * TERMINAL_PITCH
                else:
                    x = ring[2] + MARGIN + index * TERMINAL_PITCH
                found.append((side, net, box, x))
        return found

    def gap(self, array, side):
        count = sum(1 for where, *_ in self.exits(array) if where == side)
        return count * TERMINAL_PITCH + MARGIN if count else 0.0

    def place_row(self, names, x, align, y):
        for name in names:
            array = self.arrays[name]
            ring = array.ring
            x += self.gap(array, "left")
            dx = x - ring[0]
            dy = y - (ring[1] if align == "bottom" else ring[3])
            array.offset = (snap(dx), snap(dy))
            x = ring[2] + dx + self.gap(array, "right") + MARGIN

    def floorplan(self, shift=0.0):
        bottom, top = self.bottom_row, self.top_row
        self.place_row(bottom, 0.0, "bottom", 0.0)
        bottom_top = max(self.arrays[name].moved(self.arrays[name].bbox)[3] for name in bottom)
        self.channel_nets = self.shared_nets()
        self.channel_y = {net: snap(bottom_top + MARGIN + CHANNEL_PITCH * (index + 0.5))
                          for index, net in enumerate(self.channel_nets)}
        channel_top = bottom_top + MARGIN + CHANNEL_PITCH * len(self.channel_nets) + MARGIN
        height = max(self.arrays[name].ring[3] - self.arrays[name].bbox[1] for name in top)
        self.place_row(top, shift, "top", channel_top + height)

    def shared_nets(self):
        counts = {}
        for array in self.arrays.values():
            for _, net, _, _ in self.exits(array):
                counts.setdefault(array.nets[net], set()).add(array.name)
        return sorted(net for net, names in counts.items() if len(names) > 1)

    # drawing
    def copy_arrays(self):
        """Each array as a cell of the block, without the labels and pin shapes that only its own sign-off needs."""
        for array in self.arrays.values():
            cell = self.layout.create_cell(array.name)
            cell.copy_tree(array.cell)
            for name in (f"{metal}.{purpose}" for metal in METALS for purpose in ("label", "pin")):
                index = self.layout.find_layer(*self.pdk.layer(name))
                if index is not None:
                    for child in [cell] + [self.layout.cell(c) for c in cell.called_cells()]:
                        child.shapes(index).clear()
            self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*array.offset))))

    def route_exits(self):
        for array in self.arrays.values():
            dx, dy = array.offset
            for side, net, box, local_x in self.exits(array):
                y, drilled = array.exit_height(net, box, side, local_x)
                centre = (box[0] + box[2]) / 2
                block_net = array.nets[net]
                end = VIA2 / 2 + VIA2_END
                x0, x1 = (local_x - end, centre) if side == "left" else (centre, local_x + end)
                if drilled:
                    self.pen.box("met1.drawing", centre - PAD / 2 + dx, y - TRACK / 2 + dy, centre + PAD / 2 + dx,
                                 y + TRACK / 2 + dy, block_net)
                    self.pen.box("via.drawing", centre - VIA / 2 + dx, y - VIA / 2 + dy, centre + VIA / 2 + dx,
                                 y + VIA / 2 + dy, block_net)
                    x0, x1 = min(x0, centre - VIA / 2 - VIA_END), max(x1, centre + VIA / 2 + VIA_END)
                self.pen.box("met2.drawing", x0 + dx, y - TRACK / 2 + dy, x1 + dx, y + TRACK / 2 + dy, block_net)
                self.terminals.append(Terminal(block_net, array.name, snap(local_x + dx), snap(y + dy), box))

    def via2(self, x, y, net):
        self.pen.box("via2.drawing", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2, net)

    def vertical(self, x, y0, y1, net):
        low, high = min(y0, y1), max(y0, y1)
        return self.pen.box("met3.drawing", x - M3_WIDTH / 2, low - M3_WIDTH / 2, x + M3_WIDTH / 2,
                            high + M3_WIDTH / 2, net)

    def route_channel(self, bottom_edge, top_edge):
        for terminal in self.terminals:
            self.via2(terminal.x, terminal.y, terminal.net)
            if terminal.net in self.channel_y:
                y = self.channel_y[terminal.net]
                self.vertical(terminal.x, terminal.y, y, terminal.net)
                self.via2(terminal.x, y, terminal.net)
            elif terminal.array in self.top_row:
                # a port with one terminal climbs from the top row to the top edge, where its pin sits
                box = self.vertical(terminal.x, terminal.y, top_edge - M3_WIDTH / 2, terminal.net)
                self.pin("met3", terminal.net, (box[0], box[3] - PIN_LENGTH, box[2], box[3]))
            else:
                # a port with one terminal drops to the bottom edge, where its pin sits
                box = self.vertical(terminal.x, terminal.y, bottom_edge + M3_WIDTH / 2, terminal.net)
                self.pin("met3", terminal.net, (box[0], box[1], box[2], box[1] + PIN_LENGTH))
        for net, y in self.channel_y.items():
            xs = [terminal.x for terminal in self.terminals if terminal.net == net]
            left = min(xs) - CHANNEL_TRACK
            if net in self.ports:
                left = self.left_edge
            box = self.pen.box("met2.drawing", left, y - CHANNEL_TRACK / 2, max(xs) + CHANNEL_TRACK, y + CHANNEL_TRACK / 2,
                               net)
            if net in self.ports:
                self.pin("met2", net, (box[0], box[1], box[0] + PIN_LENGTH, box[3]))

    def rails(self, left, right):
        """VSS along the bottom rings and VDD along the top rings, in met1 over each ring's outer side; returns
        the block's bottom and top edges."""
        bottom = min(self.arrays[name].moved(self.arrays[name].ring)[1] for name in self.bottom_row)
        top = max(self.arrays[name].moved(self.arrays[name].ring)[3] for name in self.top_row)
        vss = self.pen.box("met1.drawing", left, bottom - RAIL, right, bottom + RING, "VSS")
        vdd = self.pen.box("met1.drawing", left, top - RING, right, top + RAIL, "VDD")
        for name in self.bottom_row:
            self.arrays[name].ties(self.pen, bottom)
        for name in self.top_row:
            array = self.arrays[name]
            x0, _, x1, ring_top = array.moved(array.ring)
            if ring_top < top - RING:
                self.pen.box("met1.drawing", x0, ring_top - RING, x1, top, "VDD")
        self.pin("met1", "VSS", (vss[0], vss[1], vss[0] + 2 * PIN_LENGTH, vss[3]))
        self.pin("met1", "VDD", (vdd[0], vdd[1], vdd[0] + 2 * PIN_LENGTH, vdd[3]))
        return vss[1], vdd[3]

    def pin(self, metal, net, box):
        self.pen.box(f"{metal}.pin", *box, net=net)
        self.pen.label(f"{metal}.label", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    def clashes(self):
        """Pairs of met3 boxes closer than the met3 spacing, unless they are of one net and overlap."""
        boxes = [shape for shape in self.pen.shapes if shape.layer == "met3.drawing"]
        found = []
        for index, first in enumerate(boxes):
            for second in boxes[index + 1:]:
                a, b = first.box, second.box
                if first.net == second.net and a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                    continue
                # a tolerance well under the grid, so that exactly the spacing passes
                space = M3_SPACE - 1e-6
                if a[0] - space < b[2] and b[0] - space < a[2] and a[1] - space < b[3] and b[1] - space < a[3]:
                    found.append((first, second))
        return found

    def build(self):
        for attempt in range(40):
            self.pen = Drawing(self.pdk, self.layout, self.top)
            self.terminals = []
            self.floorplan(shift=attempt * SHIFT)
            self.route_exits()
            self.left_edge = min(terminal.x for terminal in self.terminals) - MARGIN - PIN_LENGTH
            right_edge = max(array.moved(array.bbox)[2] for array in self.arrays.values()) + MARGIN
            right_edge = max(right_edge, max(terminal.x for terminal in self.terminals) + MARGIN)
            self.route_channel(*self.rails(self.left_edge, right_edge))
            if not self.clashes():
                break
            for index in self.layout.layer_indexes():
                self.top.shapes(index).clear()
        else:
            raise TilerError("no shift of the top row keeps the met3 verticals of different nets apart")
        self.copy_arrays()
        return self.record()

    def record(self):
        shapes = []
        for array in self.arrays.values():
            for shape in array.placement.shapes:
                if shape.layer.endswith(".pin"):
                    continue
                net = array.nets.get(shape.net, f"{array.name}/{shape.net}") if shape.net else None
                shapes.append(Shape(shape.layer, tuple(snap(value) for value in array.moved(shape.box)), net))
        bbox = self.top.dbbox()
        return BlockRecord(self.name, self.ports, {name: array.offset for name, array in self.arrays.items()},
                           (bbox.left, bbox.bottom, bbox.right, bbox.top), shapes + self.pen.shapes)


def netlist(block):
    """The block's reference SPICE: every unit and resistor segment of every array, dummies on their rail, on
    the block's nets."""
    lines = [f".subckt {block.name} {' '.join(block.ports)}"]
    for array in block.arrays.values():
        lines += array.lines()
    lines.append(f".ends {block.name}")
    return "\n".join(lines) + "\n"


def draw(design, pdk, name=None):
    block = BlockTiler(design, pdk, name)
    record = block.build()
    return block, record


def write(block, record, out, source):
    leaf.write(record, block.layout, block.top, out / "gds" / f"{block.name}.gds")
    lef.write(record, out / "lef" / f"{block.name}.lef")
    path = out / "spice" / f"{block.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    title = block.plan.title.format(source=source)
    path.write_text(f"* {block.name}: {title}, written by diggmid.layout.block\n\n" + netlist(block))


def picture(gds_path, png_path, width=1400, height=700):
    """The block drawn from its GDS with KLayout's own layer colours, for the documents."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds_path), True)
    view.max_hier()
    view.zoom_fit()
    png_path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png_path), width, height)
