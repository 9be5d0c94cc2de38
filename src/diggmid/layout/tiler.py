"""Arrays of leaf units: common-centroid placement, dummies, guard ring and routing."""

import json
import math
from dataclasses import asdict, dataclass, field

import klayout.db as db

from diggmid.layout import leaf
from diggmid.layout.leaf import CUT, NWELL_DIFF, TAP_CUT, Drawing, Shape, cut_row, snap
from diggmid.pdk import GRID, device

# routing in um
VIA = 0.15
VIA_END = 0.085             # via.5a and m2.5, on the long side of every landing
VIA_SIDE = 0.055            # via.4a and m2.4
TRACK = VIA + 2 * VIA_END   # met2 track height, and the met1 pad height under a via
PAD = VIA + 2 * VIA_SIDE    # met1 pad and stub width
TRACK_GAP = 0.2             # m2.2 asks 0.14
COLUMN = 0.3                # met1 column width
COLUMN_GAP = 0.3            # m1.2 asks 0.14
CHANNEL_GAP = 0.3           # gate stub top to the next row's tap metal
RING = CUT + 2 * TAP_CUT    # tap ring width, as the leaf's tap
RING_GAP = 0.5              # difftap.3, li.3 and m1.2 ask 0.27 at most
IMPLANT_TAP = 0.125         # psdm.5a

# met3 source and drain tracks of narrow pair units
VIA2 = 0.2                  # via2.1a
VIA2_END = 0.085            # via2.5, on the ends of every landing
VIA2_SIDE = 0.04            # via2.4
LANDING = VIA2 + 2 * VIA2_SIDE      # met2 stub and landing width
MET3_END = 0.065            # m3.4
MET3_TRACK = VIA2 + 2 * MET3_END    # met3 track height, wider than m3.1 asks
MET3_PITCH = MET3_TRACK + 0.3       # m3.2

# pattern letters of the two devices of a pair
FIRST, SECOND = "A", "B"


class TilerError(Exception):
    pass


@dataclass
class Unit:
    name: str
    device: str
    nets: dict
    row: int
    column: int
    origin: tuple


@dataclass
class Placement:
    name: str
    topology: str
    leaf: str
    model: str
    w: float
    l: float
    ports: tuple
    pattern: list
    units: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    bbox: tuple = (0.0, 0.0, 0.0, 0.0)

    def to_json(self):
        return json.dumps(asdict(self), indent=1)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


def centred_pattern(units, rows):
    """Rows of A and B for two devices of `units` each, invariant under a half turn.

    A pattern that a half turn about the array's centre maps onto itself puts both centroids on that centre.
    We fill the lower half in ABBA order, shifted by two in every other row, and take the upper half from the
    half turn. Positions pair off under the half turn, so we centre any even count a device in any row count
    that divides the units, and refuse odd counts.
    """
    if units < 2 or units % 2:
        raise TilerError(f"a pair of {units} units a device cannot share one centroid: the count must be even")
    if rows < 1 or (2 * units) % rows:
        raise TilerError(f"{2 * units} units do not fill {rows} rows")
    columns = 2 * units // rows
    grid = [[None] * columns for _ in range(rows)]
    for row in range(rows):
        for column in range(columns):
            if grid[row][column] is None:
                letter = FIRST if (column + 2 * row) % 4 in (0, 3) else SECOND
                grid[row][column] = letter
                grid[rows - 1 - row][columns - 1 - column] = letter
    return ["".join(row) for row in grid]


def mirror_pattern(first, second, rows):
    """Rows of A and B for `first` units of A and `second` of B, invariant under a half turn.

    Slots pair off under the half turn, and the pairs of the lower half are dealt to A and B in proportion
    to their counts, so that the two devices interleave. An array with an odd number of slots has a slot on
    its centre, which takes the device of odd count.
    """
    if not centrable(first, second):
        raise TilerError(f"a mirror of {first} and {second} units cannot share one centroid: both counts must "
                         "be even, or their sum odd")
    total = first + second
    if rows < 1 or total % rows:
        raise TilerError(f"{total} units do not fill {rows} rows")
    columns = total // rows
    grid = [[None] * columns for _ in range(rows)]
    left = {FIRST: first, SECOND: second}
    if total % 2:
        odd = FIRST if first % 2 else SECOND
        grid[rows // 2][columns // 2] = odd
        left[odd] -= 1
    wanted = {letter: count // 2 for letter, count in left.items()}
    dealt = dict.fromkeys(wanted, 0)
    for row in range(rows):
        for column in range(columns):
            if grid[row][column] is not None:
                continue
            letter = min((letter for letter in wanted if dealt[letter] < wanted[letter]),
                         key=lambda letter: ((dealt[letter] + 0.5) / wanted[letter], letter))
            dealt[letter] += 1
            grid[row][column] = letter
            grid[rows - 1 - row][columns - 1 - column] = letter
    return ["".join(row) for row in grid]


class Leaf:
    """The leaf record's terminals, as boxes relative to the unit's origin."""

    def __init__(self, record):
        self.record = record
        self.polarity = device(record.device).polarity
        self.tap_implant_layer = "psdm" if self.polarity == "n" else "nsdm"

        def first(layer, net):
            for shape in record.shapes:
                if shape.layer == layer and shape.net == net:
                    return shape.box
            raise TilerError(f"leaf {record.name} has no {layer} on {net}")

        self.source = first("met1.drawing", "S")
        self.drain = first("met1.drawing", "D")
        self.strap = first("met1.drawing", "G")
        self.body_metal = first("met1.drawing", "B")
        self.body_li = first("li1.drawing", "B")
        self.tap = first("tap.drawing", "B")
        # a leaf with tap columns has taller psdm boxes over its columns, so take the lowest box over the tap
        self.tap_implant = min(
            (shape.box for shape in record.shapes
             if shape.layer == f"{self.tap_implant_layer}.drawing" and shape.box[1] <= self.tap[1]
             and shape.box[3] >= self.tap[3]),
            key=lambda box: box[3],
        )
        self.diffusion = next(shape.box for shape in record.shapes if shape.layer == "diff.drawing")
        self.gate_x = (record.gate[0] + record.gate[2]) / 2

    @staticmethod
    def centre_x(box):
        return (box[0] + box[2]) / 2


class ArrayTiler:
    """Units of one leaf on a grid of rows, a dummy at each row end, a guard ring and pins.

    A subclass sets the track heights and the pitch, and routes the units to its met1 columns.
    """

    def __init__(self, name, topology, leaf_record, leaf_layout, leaf_cell, pattern, roles, pdk):
        self.name = name
        self.topology = topology
        self.leaf = Leaf(leaf_record)
        self.record = leaf_record
        self.layout = leaf_layout
        self.unit_cell = leaf_cell
        self.pdk = pdk
        self.pattern = pattern
        self.roles = dict(roles, D="dummy")
        self.rows = len(pattern)
        self.columns = len(self.pattern[0]) + 2
        self.top = self.layout.create_cell(name)
        self.pen = Drawing(pdk, self.layout, self.top)
        self.units = []
        self.unit_shapes = []
        self.pitch_x = leaf_record.pitch[0]
        self.array_right = snap((self.columns - 1) * self.pitch_x + self.leaf.diffusion[2])

    # placement
    def place(self):
        counts = dict.fromkeys(self.roles.values(), 0)
        for row in range(self.rows):
            letters = "D" + self.pattern[row] + "D"
            for column, letter in enumerate(letters):
                role = self.roles[letter]
                counts[role] += 1
                origin = (snap(column * self.pitch_x), snap(row * self.pitch_y))
                unit = Unit(f"{role.upper()}_{counts[role]}", role, self.topology.nets(role), row, column, origin)
                self.units.append(unit)
                self.top.insert(db.DCellInstArray(self.unit_cell.cell_index(), db.DTrans(db.DVector(*origin))))
                for shape in self.record.shapes:
                    box = (shape.box[0] + origin[0], shape.box[1] + origin[1],
                           shape.box[2] + origin[0], shape.box[3] + origin[1])
                    net = unit.nets[shape.net] if shape.net else None
                    self.unit_shapes.append(Shape(shape.layer, tuple(snap(value) for value in box), net))

    # routing
    def via(self, x, y, net):
        self.pen.box("via.drawing", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2, net)

    def pad(self, x, y, net):
        self.pen.box("met1.drawing", x - PAD / 2, y - TRACK / 2, x + PAD / 2, y + TRACK / 2, net)
        self.via(x, y, net)

    # guard ring and the body rungs that tie every row's taps to it
    def ring(self):
        leaf = self.leaf
        rail = self.topology.rail
        implant = f"{leaf.tap_implant_layer}.drawing"
        left = min([0.0] + [box[0] for box in self.column_boxes.values()]) - RING_GAP
        right = max([self.array_right] + [box[2] for box in self.column_boxes.values()]) + RING_GAP
        bottom = leaf.tap[1] - RING_GAP
        top = (self.rows - 1) * self.pitch_y + self.top_track + TRACK / 2 + RING_GAP
        top = max(top, (self.rows - 1) * self.pitch_y + leaf.record.bbox[3] + RING_GAP)
        left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))

        for row in range(self.rows):
            y0 = row * self.pitch_y
            self.pen.box("tap.drawing", left, y0 + leaf.tap[1], right, y0 + leaf.tap[3], rail)
            self.pen.box("li1.drawing", left, y0 + leaf.body_li[1], right, y0 + leaf.body_li[3], rail)
            self.pen.box("met1.drawing", 0.0, y0 + leaf.body_metal[1], self.array_right, y0 + leaf.body_metal[3], rail)
            self.pen.box(implant, left, y0 + leaf.tap_implant[1], right, y0 + leaf.tap_implant[3])

        sides = {
            "left": (left - RING, bottom - RING, left, top + RING),
            "right": (right, bottom - RING, right + RING, top + RING),
            "bottom": (left, bottom - RING, right, bottom),
            "top": (left, top, right, top + RING),
        }
        for side, box in sides.items():
            for layer in ("tap.drawing", "li1.drawing", "met1.drawing"):
                self.pen.box(layer, *box, net=rail)
            # the bottom side's implant runs up to the first row's, to leave no gap under the implant space
            implant_top = leaf.tap_implant[1] if side == "bottom" else box[3] + IMPLANT_TAP
            self.pen.box(implant, box[0] - IMPLANT_TAP, box[1] - IMPLANT_TAP, box[2] + IMPLANT_TAP, implant_top)
            if side in ("left", "right"):
                xs = [(box[0] + box[2]) / 2]
                ys = cut_row(box[1] + TAP_CUT, box[3] - TAP_CUT)
            else:
                xs = cut_row(left + RING_GAP, right - RING_GAP)
                ys = [(box[1] + box[3]) / 2]
            for layer in ("licon1.drawing", "mcon.drawing"):
                self.pen.cuts(layer, xs, ys, rail)
        self.ring_box = sides["bottom"]
        self.ring_bounds = (left, bottom, right, top)

        # one well under the PMOS units and their n-tap ring
        if leaf.polarity == "p":
            self.pen.box("nwell.drawing", left - RING - NWELL_DIFF, bottom - RING - NWELL_DIFF,
                         right + RING + NWELL_DIFF, top + RING + NWELL_DIFF, rail)

    # pins on metal in the top cell
    def pins(self):
        for net, box in self.column_boxes.items():
            self.pen.pin(net, box)
        self.pen.pin(self.topology.rail, self.ring_box)

    def build(self):
        self.place()
        self.route()
        self.ring()
        self.pins()
        bbox = self.top.dbbox()
        return Placement(
            name=self.name,
            topology=self.topology.name,
            leaf=self.record.name,
            model=self.record.device,
            w=self.record.w,
            l=self.record.l,
            ports=self.topology.ports,
            pattern=self.pattern,
            units=self.units,
            shapes=self.unit_shapes + self.pen.shapes,
            bbox=(bbox.left, bbox.bottom, bbox.right, bbox.top),
        )


class PairTiler(ArrayTiler):
    """The input pair: M1 and M2 on one centroid, gates on met2 tracks on and above the strap.

    A unit wide enough for three met2 tracks over its diffusion takes its source and drain there. A narrower
    unit takes them on met2 stubs down to three met3 tracks that run from its strips over the row's tap, and
    the row pitch grows where the stubs reach below the tap. The stubs are met2 because the leaf's met1 tap
    spans the whole unit.
    """

    def __init__(self, name, topology, leaf_record, leaf_layout, leaf_cell, units, rows, pdk):
        if set(topology.devices) != {"M1", "M2"}:
            raise TilerError(f"the pair tiler places M1 and M2, not {', '.join(topology.devices)}")
        if device(leaf_record.device).polarity != "n":
            raise TilerError(f"the pair tiler draws a substrate ring around NMOS units, not {leaf_record.device}")
        super().__init__(name, topology, leaf_record, leaf_layout, leaf_cell, centred_pattern(units, rows),
                         {FIRST: "M1", SECOND: "M2"}, pdk)

        # gate tracks on and above the strap
        leaf = self.leaf
        self.track_y = {"INN": snap((leaf.strap[1] + leaf.strap[3]) / 2)}
        self.track_y["INP"] = snap(self.track_y["INN"] + TRACK + TRACK_GAP)
        self.top_track = self.track_y["INP"]
        self.pitch_y = max(leaf_record.pitch[1], snap_up(self.top_track + TRACK / 2 + CHANNEL_GAP - leaf.body_metal[1]))

        # source and drain tracks, over the diffusion when a third of W holds one
        w = leaf.diffusion[3] - leaf.diffusion[1]
        lane = w / 3
        self.narrow = lane < TRACK + TRACK_GAP
        if self.narrow:
            self.lift_tracks()
        else:
            bottom = leaf.diffusion[1]
            self.track_y["D2"] = snap(bottom + lane / 2)
            self.track_y["TAIL"] = snap(bottom + 3 * lane / 2)
            self.track_y["D1"] = snap(bottom + 5 * lane / 2)

    def lift_tracks(self):
        # The strip vias sit as high as the INN track lets their stubs start, and TAIL's via2 stacks on them.
        # The ring's bottom side stays 0.5 um under the tap whatever the pitch, and starting high keeps D2's
        # column 0.16 um clear of it at W = 0.42 um (m1.2 asks 0.14).
        leaf = self.leaf
        stub_top = self.track_y["INN"] - TRACK / 2 - TRACK_GAP
        strip_top = min(leaf.source[3], leaf.drain[3]) - TRACK / 2
        self.strip_y = snap(min(strip_top, stub_top - VIA2_END - VIA2 / 2))
        for index, net in enumerate(("TAIL", "D1", "D2")):
            self.track_y[net] = snap(self.strip_y - index * MET3_PITCH)

        # the next row's deepest stub stays a track gap over this row's INP track
        deepest = self.track_y["D2"] - VIA2 / 2 - VIA2_END
        self.pitch_y = max(self.pitch_y, snap_up(self.top_track + TRACK / 2 + TRACK_GAP - deepest))

    # met2 under a via2, run up to a strip's via at top
    def landing(self, x, y, net, top=None):
        top = y if top is None else top
        self.pen.box("met2.drawing", x - LANDING / 2, y - VIA2 / 2 - VIA2_END, x + LANDING / 2,
                     top + VIA2 / 2 + VIA2_END, net)
        self.pen.box("via2.drawing", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2, net)

    def stub(self, x, y0, net):
        self.pad(x, y0 + self.strip_y, net)
        self.landing(x, y0 + self.track_y[net], net, top=y0 + self.strip_y)

    def route(self):
        leaf = self.leaf
        for unit in self.units:
            x0, y0 = unit.origin
            if unit.device == "dummy":
                # every terminal of a dummy on the rail: strips joined to the tap metal and the strap
                for strip in (leaf.source, leaf.drain):
                    self.pen.box("met1.drawing", x0 + strip[0], y0 + leaf.body_metal[1],
                                 x0 + strip[2], y0 + leaf.strap[3], self.topology.rail)
                continue
            nets = unit.nets
            if self.narrow:
                self.stub(x0 + leaf.centre_x(leaf.source), y0, nets["S"])
                self.stub(x0 + leaf.centre_x(leaf.drain), y0, nets["D"])
            else:
                self.pad(x0 + leaf.centre_x(leaf.source), y0 + self.track_y[nets["S"]], nets["S"])
                self.pad(x0 + leaf.centre_x(leaf.drain), y0 + self.track_y[nets["D"]], nets["D"])
            gate_x = x0 + leaf.gate_x
            gate_y = y0 + self.track_y[nets["G"]]
            if nets["G"] == "INN":
                self.via(gate_x, gate_y, "INN")
            else:
                self.pen.box("met1.drawing", gate_x - PAD / 2, y0 + leaf.strap[1],
                             gate_x + PAD / 2, gate_y + TRACK / 2, nets["G"])
                self.via(gate_x, gate_y, nets["G"])

        # met1 columns outside the dummies: drains and tail on the left, gates on the right
        columns = {}
        for index, net in enumerate(("D2", "TAIL", "D1")):
            right = -COLUMN_GAP - index * (COLUMN + COLUMN_GAP)
            columns[net] = (snap(right - COLUMN), snap(right))
        for index, net in enumerate(("INN", "INP")):
            left = self.array_right + COLUMN_GAP + index * (COLUMN + COLUMN_GAP)
            columns[net] = (snap(left), snap(left + COLUMN))
        self.column_boxes = {}
        for net, (left, right) in columns.items():
            ys = [row * self.pitch_y + self.track_y[net] for row in range(self.rows)]
            box = self.pen.box("met1.drawing", left, min(ys) - TRACK / 2, right, max(ys) + TRACK / 2, net)
            self.column_boxes[net] = box
            centre = (left + right) / 2
            for y in ys:
                self.via(centre, y, net)
                if net in ("INN", "INP"):
                    self.pen.box("met2.drawing", 0.0, y - TRACK / 2, centre + VIA / 2 + VIA_END, y + TRACK / 2, net)
                elif self.narrow:
                    self.landing(centre, y, net)
                    self.pen.box("met3.drawing", centre - VIA2 / 2 - MET3_END, y - MET3_TRACK / 2,
                                 self.array_right, y + MET3_TRACK / 2, net)
                else:
                    self.pen.box("met2.drawing", centre - VIA / 2 - VIA_END, y - TRACK / 2, self.array_right,
                                 y + TRACK / 2, net)


class MirrorTiler(ArrayTiler):
    """A current mirror: drains of the diode and the output on two tracks over the diffusion, the shared
    gate on the strap, sources dropped straight onto the row's tap metal, all columns on the left.
    """

    def __init__(self, name, topology, leaf_record, leaf_layout, leaf_cell, first, second, rows, pdk):
        names = list(topology.devices)
        if len(names) != 2:
            raise TilerError(f"a mirror has two devices, not {', '.join(names)}")
        super().__init__(name, topology, leaf_record, leaf_layout, leaf_cell, mirror_pattern(first, second, rows),
                         {FIRST: names[0], SECOND: names[1]}, pdk)
        leaf = self.leaf
        w = leaf.diffusion[3] - leaf.diffusion[1]
        lane = w / 2
        if lane < TRACK + TRACK_GAP:
            raise TilerError(f"W = {w} um leaves no room for two drain tracks ({2 * (TRACK + TRACK_GAP):.2f} um needed)")
        bottom = leaf.diffusion[1]
        self.track_y = {
            "OUT": snap(bottom + lane / 2),
            "IN": snap(bottom + 3 * lane / 2),
            "GATE": snap((leaf.strap[1] + leaf.strap[3]) / 2),
        }
        self.top_track = self.track_y["GATE"]
        self.pitch_y = max(leaf_record.pitch[1], snap_up(self.top_track + TRACK / 2 + CHANNEL_GAP - leaf.body_metal[1]))

    def route(self):
        leaf = self.leaf
        rail = self.topology.rail
        for unit in self.units:
            x0, y0 = unit.origin
            if unit.device == "dummy":
                for strip in (leaf.source, leaf.drain):
                    self.pen.box("met1.drawing", x0 + strip[0], y0 + leaf.body_metal[1],
                                 x0 + strip[2], y0 + leaf.strap[3], rail)
                continue
            nets = unit.nets
            self.pen.box("met1.drawing", x0 + leaf.source[0], y0 + leaf.body_metal[1], x0 + leaf.source[2],
                         y0 + leaf.source[3], rail)
            self.pad(x0 + leaf.centre_x(leaf.drain), y0 + self.track_y[nets["D"]], nets["D"])
            self.via(x0 + leaf.gate_x, y0 + self.track_y["GATE"], "IN")

        # met1 columns on the left, OUT nearest the array
        self.column_boxes = {}
        for index, net in enumerate(("OUT", "IN")):
            right = -COLUMN_GAP - index * (COLUMN + COLUMN_GAP)
            left = snap(right - COLUMN)
            right = snap(right)
            tracks = ("OUT",) if net == "OUT" else ("IN", "GATE")
            ys = sorted(row * self.pitch_y + self.track_y[track] for row in range(self.rows) for track in tracks)
            self.column_boxes[net] = self.pen.box("met1.drawing", left, ys[0] - TRACK / 2, right, ys[-1] + TRACK / 2, net)
            centre = (left + right) / 2
            for y in ys:
                self.via(centre, y, net)
                self.pen.box("met2.drawing", centre - VIA / 2 - VIA_END, y - TRACK / 2, self.array_right,
                             y + TRACK / 2, net)


    def ring(self):
        super().ring()

        # Every row's tap metal runs on to the right side of the ring, because the sources sit on it and
        # the tap's li1 alone would drop millivolts along the row.
        leaf = self.leaf
        for row in range(self.rows):
            y0 = row * self.pitch_y
            self.pen.box("met1.drawing", self.array_right, y0 + leaf.body_metal[1], self.ring_bounds[2],
                         y0 + leaf.body_metal[3], self.topology.rail)


class SharedGateTiler(MirrorTiler):
    """Any number of devices on one gate line: each drain, and each source off the rail, on its own met2 track
    over the diffusion, the gate on the strap, rail sources dropped onto the row's tap metal, all columns on
    the left in the order of their tracks.
    """

    def __init__(self, name, topology, leaf_record, leaf_layout, leaf_cell, pattern, pdk):
        names = list(topology.devices)
        gates = {topology.nets(device_name)["G"] for device_name in names}
        if len(gates) != 1:
            raise TilerError(f"the devices of {name} sit on {len(gates)} gate lines, not one")
        letters = [chr(ord(FIRST) + index) for index in range(len(names))]
        ArrayTiler.__init__(self, name, topology, leaf_record, leaf_layout, leaf_cell, pattern,
                            dict(zip(letters, names)), pdk)
        self.gate = gates.pop()

        # tracks over the diffusion, bottom up
        self.nets = []
        for device_name in names:
            for terminal in ("D", "S"):
                net = topology.nets(device_name)[terminal]
                if net != topology.rail and net not in self.nets:
                    self.nets.append(net)
        leaf = self.leaf
        w = leaf.diffusion[3] - leaf.diffusion[1]
        lane = w / len(self.nets)
        if lane < TRACK + TRACK_GAP:
            raise TilerError(f"W = {w} um leaves no room for {len(self.nets)} tracks "
                             f"({len(self.nets) * (TRACK + TRACK_GAP):.2f} um needed)")
        self.track_y = {net: snap(leaf.diffusion[1] + (index + 0.5) * lane) for index, net in enumerate(self.nets)}
        self.track_y["GATE"] = snap((leaf.strap[1] + leaf.strap[3]) / 2)
        self.top_track = self.track_y["GATE"]
        self.pitch_y = max(leaf_record.pitch[1], snap_up(self.top_track + TRACK / 2 + CHANNEL_GAP - leaf.body_metal[1]))

    def route(self):
        leaf = self.leaf
        rail = self.topology.rail
        for unit in self.units:
            x0, y0 = unit.origin
            if unit.device == "dummy":
                for strip in (leaf.source, leaf.drain):
                    self.pen.box("met1.drawing", x0 + strip[0], y0 + leaf.body_metal[1],
                                 x0 + strip[2], y0 + leaf.strap[3], rail)
                continue
            nets = unit.nets
            if nets["S"] == rail:
                self.pen.box("met1.drawing", x0 + leaf.source[0], y0 + leaf.body_metal[1], x0 + leaf.source[2],
                             y0 + leaf.source[3], rail)
            else:
                self.pad(x0 + leaf.centre_x(leaf.source), y0 + self.track_y[nets["S"]], nets["S"])
            self.pad(x0 + leaf.centre_x(leaf.drain), y0 + self.track_y[nets["D"]], nets["D"])
            self.via(x0 + leaf.gate_x, y0 + self.track_y["GATE"], self.gate)

        # met1 columns on the left, the first track's nearest the array; the gate's column takes the strap too
        columns = list(self.nets) + ([] if self.gate in self.nets else [self.gate])
        self.column_boxes = {}
        for index, net in enumerate(columns):
            right = -COLUMN_GAP - index * (COLUMN + COLUMN_GAP)
            left = snap(right - COLUMN)
            right = snap(right)
            tracks = [net] if net in self.nets else []
            if net == self.gate:
                tracks.append("GATE")
            ys = sorted(row * self.pitch_y + self.track_y[track] for row in range(self.rows) for track in tracks)
            self.column_boxes[net] = self.pen.box("met1.drawing", left, ys[0] - TRACK / 2, right, ys[-1] + TRACK / 2,
                                                  net)
            centre = (left + right) / 2
            for y in ys:
                self.via(centre, y, net)
                self.pen.box("met2.drawing", centre - VIA / 2 - VIA_END, y - TRACK / 2, self.array_right,
                             y + TRACK / 2, net)


def centre_out(rows, columns, pitch):
    """Slots in the order of their distance from the array's centre, with their half-turn partners."""
    centre = ((rows - 1) / 2, (columns - 1) / 2)

    def distance(slot):
        return math.hypot((slot[0] - centre[0]) * pitch[1], (slot[1] - centre[1]) * pitch[0])

    slots = [(row, column) for row in range(rows) for column in range(columns)]
    return sorted(slots, key=lambda slot: (round(distance(slot), 6), slot))


def branch_pattern(counts, rows, pitch=(1.0, 1.0)):
    """Rows of letters A, B, C ... for devices of `counts` units, the smallest devices nearest the centre.

    With at most one odd count the pattern is invariant under a half turn, so every centroid falls on the
    array's centre: the device of odd count takes the centre slot, and the others take pairs of slots in
    order of their distance from it, the device of fewest units first. Devices with more than one odd count
    cannot share a centroid and are interdigitated in one row from the middle out, in their given order.
    `pitch` is the unit's (x, y) pitch, so that distances are taken in um.
    """
    letters = [chr(ord(FIRST) + index) for index in range(len(counts))]
    if not counts or min(counts) < 1:
        raise TilerError(f"every device needs at least one unit, not {list(counts)}")
    total = sum(counts)
    if rows < 1 or total % rows:
        raise TilerError(f"{total} units do not fill {rows} rows")
    columns = total // rows
    grid = [[None] * columns for _ in range(rows)]
    odd = [letter for letter, count in zip(letters, counts) if count % 2]

    if len(odd) > 1:
        if rows != 1:
            raise TilerError(f"devices of {list(counts)} units cannot share a centroid and are drawn in one row, "
                             f"not {rows}")
        left = dict(zip(letters, counts))
        turn = 0
        for _, column in centre_out(1, columns, pitch):
            while not left[letters[turn % len(letters)]]:
                turn += 1
            letter = letters[turn % len(letters)]
            grid[0][column] = letter
            left[letter] -= 1
            turn += 1
        return ["".join(row) for row in grid]

    order = sorted(zip(counts, range(len(counts)), letters))
    pairs = []
    for count, _, letter in order:
        pairs += [letter] * (count // 2)
    slots = iter(centre_out(rows, columns, pitch))
    if odd:
        row, column = next(slots)
        grid[row][column] = odd[0]
    for letter in pairs:
        row, column = next(slot for slot in slots if grid[slot[0]][slot[1]] is None)
        grid[row][column] = letter
        grid[rows - 1 - row][columns - 1 - column] = letter
    return ["".join(row) for row in grid]


def mirror_rows(total, pitch_x, pitch_y, most_aspect=4.0):
    """The row count that gives the smallest array no more than `most_aspect` times as wide as tall."""
    best = None
    for rows in range(1, total + 1):
        if total % rows:
            continue
        width = (total // rows + 2) * pitch_x
        height = rows * pitch_y
        aspect = max(width / height, height / width)
        key = (aspect > most_aspect, width * height if aspect <= most_aspect else aspect)
        if best is None or key < best[0]:
            best = (key, rows)
    return best[1]


def tile_mirror(name, topology, device, w, l, first, second, pdk, rows=None):
    """Draw a mirror of `first` diode units and `second` output units on one centroid."""
    layout = db.Layout()
    layout.dbu = 0.001
    _, unit_cell, record = leaf.draw(f"{name}_unit", device, w, l, pdk, layout=layout, pins=False)
    if rows is None:
        rows = mirror_rows(first + second, record.pitch[0], record.pitch[1])
    tiler = MirrorTiler(name, topology, record, layout, unit_cell, first, second, rows, pdk)
    placement = tiler.build()
    return layout, tiler.top, placement


def tile_shared_gate(name, topology, device, w, l, counts, pdk):
    """Draw the devices of a topology, of `counts` units each, on one gate line with the smallest at the centre."""
    layout = db.Layout()
    layout.dbu = 0.001
    _, unit_cell, record = leaf.draw(f"{name}_unit", device, w, l, pdk, layout=layout, pins=False)
    odd = sum(count % 2 for count in counts)
    rows = 1 if odd > 1 else mirror_rows(sum(counts), record.pitch[0], record.pitch[1])
    pattern = branch_pattern(counts, rows, record.pitch)
    tiler = SharedGateTiler(name, topology, record, layout, unit_cell, pattern, pdk)
    placement = tiler.build()
    return layout, tiler.top, placement


def tile_pair(name, topology, device, w, l, units, rows, pdk):
    """Draw a common-centroid pair of `units` leaf units a device; returns the layout, top cell and placement."""
    layout = db.Layout()
    layout.dbu = 0.001
    _, unit_cell, record = leaf.draw(f"{name}_unit", device, w, l, pdk, layout=layout, pins=False)
    tiler = PairTiler(name, topology, record, layout, unit_cell, units, rows, pdk)
    placement = tiler.build()
    return layout, tiler.top, placement



def centrable(first, second):
    """Whether two devices of `first` and `second` units can share one centroid in a half-turn pattern.

    Positions pair off under the half turn, except the centre slot of an array with an odd number of slots.
    Each device therefore needs an even count, or the one odd count of an odd total, which takes the centre.
    The pair and the 1:1 mirrors thus need an even count a device, and a tail of 5 and 6 units can be
    centred where 7 and 9 cannot.
    """
    if first < 1 or second < 1:
        return False
    return first % 2 == 0 and second % 2 == 0 or (first + second) % 2 == 1
