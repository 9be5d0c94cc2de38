"""One device of narrow fingers in a row, with a dummy at each end and its own guard ring."""

import klayout.db as db

from diggmid.layout import leaf
from diggmid.layout.leaf import HV_ENCLOSURE, snap
from diggmid.layout.tiler import (COLUMN, COLUMN_GAP, PAD, RING, TRACK, TRACK_GAP, VIA, VIA_END, ArrayTiler,
                                  TilerError)
from diggmid.pdk import device
from diggmid.topology import RAILS

# Columns are placed in this order from the array outwards, because the gate's track is met1 and must reach
# its column without crossing another.
ORDER = ("G", "D", "S")


def only_device(topology):
    names = list(topology.devices)
    if len(names) != 1:
        raise TilerError(f"the single-device tiler draws one device, not {len(names)} ({', '.join(names)})")
    return names[0]


class SingleTiler(ArrayTiler):
    """Drains on a met2 track over the gate straps, sources on one over the row's tap metal, gates on a met1
    track above the straps, and a met1 column for each net on the left. A terminal on the rail drops onto the
    tap metal instead.

    No track runs over the diffusion, so a finger of the kit's least W (0.42 um) routes like a wider one.
    """

    def __init__(self, name, topology, leaf_record, leaf_layout, leaf_cell, units, pdk):
        only = only_device(topology)
        if units < 1:
            raise TilerError(f"{name} needs at least one unit, not {units}")
        rail = topology.rail
        nets = topology.nets(only)
        if rail is None:
            raise TilerError(f"topology {topology.name} has no rail for the dummies and the ring")
        if nets["B"] != rail:
            raise TilerError(f"{only} has its body on {nets['B']}, not on the ring's rail {rail}")
        if nets["G"] == rail:
            raise TilerError(f"{only} has its gate on the rail {rail}, which would make it a dummy")
        wanted = RAILS[device(leaf_record.device).polarity]
        if rail != wanted:
            raise TilerError(f"{leaf_record.device} units need a ring on {wanted}, not on {rail}")
        super().__init__(name, topology, leaf_record, leaf_layout, leaf_cell, ["A" * units], {"A": only}, pdk)
        self.nets = nets

        # track centres in the unit's frame
        leaf = self.leaf
        self.track_y = {
            "D": snap((leaf.strap[1] + leaf.strap[3]) / 2),
            "G": snap(leaf.strap[3] + TRACK_GAP + TRACK / 2),
            "S": snap((leaf.body_metal[1] + leaf.body_metal[3]) / 2),
        }
        self.top_track = self.track_y["G"]
        self.pitch_y = leaf_record.pitch[1]

        # vias at the top of the drain strip and the bottom of the source strip, to keep the stubs short
        self.via_y = {"D": snap(leaf.drain[3] - TRACK / 2), "S": snap(leaf.source[1] + TRACK / 2)}

    def track(self, net, terminal, left, right):
        y = self.track_y[terminal]
        layer = "met1.drawing" if terminal == "G" else "met2.drawing"
        self.pen.box(layer, left, y - TRACK / 2, right, y + TRACK / 2, net)

    def route(self):
        leaf = self.leaf
        rail = self.topology.rail
        reach = {}
        for unit in self.units:
            x0, y0 = unit.origin
            if unit.device == "dummy":
                for strip in (leaf.source, leaf.drain):
                    self.pen.box("met1.drawing", x0 + strip[0], y0 + leaf.body_metal[1],
                                 x0 + strip[2], y0 + leaf.strap[3], rail)
                continue

            # source and drain: a met2 stub from the strip's via, or met1 straight down to the tap
            for terminal, strip in (("S", leaf.source), ("D", leaf.drain)):
                net = unit.nets[terminal]
                if net == rail:
                    self.pen.box("met1.drawing", x0 + strip[0], y0 + leaf.body_metal[1], x0 + strip[2],
                                 y0 + strip[3], rail)
                    continue
                x = x0 + leaf.centre_x(strip)
                via_y = y0 + self.via_y[terminal]
                track_y = y0 + self.track_y[terminal]
                self.pad(x, via_y, net)
                self.pen.box("met2.drawing", x - PAD / 2, min(via_y, track_y) - TRACK / 2, x + PAD / 2,
                             max(via_y, track_y) + TRACK / 2, net)
                reach[terminal] = max(reach.get(terminal, 0.0), x + PAD / 2)

            # gate: a met1 stub from the strap up to the gate track
            x = x0 + leaf.gate_x
            self.pen.box("met1.drawing", x - PAD / 2, y0 + leaf.strap[1], x + PAD / 2,
                         y0 + self.track_y["G"] + TRACK / 2, unit.nets["G"])
            reach["G"] = max(reach.get("G", 0.0), x + PAD / 2)

        # met1 columns on the left, each as tall as all the tracks
        routed = [terminal for terminal in ORDER if self.nets[terminal] != rail]
        columns = list(dict.fromkeys(self.nets[terminal] for terminal in routed))
        bottom = min(self.track_y[terminal] for terminal in routed) - TRACK / 2
        top = max(self.track_y[terminal] for terminal in routed) + TRACK / 2
        self.column_boxes = {}
        for index, net in enumerate(columns):
            right = snap(-COLUMN_GAP - index * (COLUMN + COLUMN_GAP))
            left = snap(right - COLUMN)
            self.column_boxes[net] = self.pen.box("met1.drawing", left, bottom, right, top, net)

        # tracks from each column to the last unit's stub
        for terminal in routed:
            net = self.nets[terminal]
            left, right = self.column_boxes[net][0], self.column_boxes[net][2]
            centre = (left + right) / 2
            if terminal == "G":
                self.track(net, terminal, right, reach[terminal])
            else:
                self.via(centre, self.track_y[terminal], net)
                self.track(net, terminal, centre - VIA / 2 - VIA_END, reach[terminal])

    def ring(self):
        super().ring()
        leaf = self.leaf
        rail = self.topology.rail

        # Run the tap metal on into the ring's right side, as the mirrors do, so that a source on the rail
        # does not hang on the tap's li1.
        self.pen.box("met1.drawing", self.array_right, leaf.body_metal[1], self.ring_bounds[2],
                     leaf.body_metal[3], rail)

        # Thick oxide over the whole cell, ring included. The leaf's hvi ends 0.185 um past its own tap, so the
        # row's tap strip would run on into the ring as thin-oxide tap, and Magic flags thin against thick
        # diffusion (difftap.3).
        if device(self.record.device).flavour == "nvt":
            left, bottom, right, top = self.ring_bounds
            margin = RING + HV_ENCLOSURE
            self.pen.box("hvi.drawing", left - margin, bottom - margin, right + margin, top + margin)


def tile_single(name, topology, device, w, l, units, pdk):
    """Draw `units` fingers of one device in a row; returns the layout, the top cell and the placement."""
    only_device(topology)
    layout = db.Layout()
    layout.dbu = 0.001
    _, unit_cell, record = leaf.draw(f"{name}_unit", device, w, l, pdk, layout=layout, pins=False)
    tiler = SingleTiler(name, topology, record, layout, unit_cell, units, pdk)
    placement = tiler.build()
    return layout, tiler.top, placement
