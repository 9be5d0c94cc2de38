"""Unit-finger leaf cell of an lvt MOS device, drawn with klayout.db."""

import json
import math
from dataclasses import asdict, dataclass, field

import klayout.db as db

from diggmid.netlist import Diffusion
from diggmid.pdk import GRID, Pdk, device

PORTS = ("D", "G", "S", "B")

# drawing rules in um, from the sky130 periphery rules
CUT = 0.17                  # licon and mcon size
CUT_PITCH = 0.36            # mcon space 0.19 sets the pitch of stacked cuts
DIFF_CUT_END = 0.06         # licon.5c
CUT_GATE = 0.08             # licon.11 asks 0.055
POLY_ENDCAP = 0.13          # poly.8
POLY_CUT = 0.05             # licon.8
POLY_CUT_END = 0.08         # licon.8a
POLY_CUT_DIFF = 0.25        # licon.14 asks 0.19
NPC_CUT = 0.10              # licon.15
TAP_CUT = 0.12              # licon.7
LI_CUT_END = 0.08           # li.5
M1_CUT = 0.03               # m1.4
M1_CUT_END = 0.06           # m1.5
IMPLANT_DIFF = 0.125        # nsd.5a, psd.5a
DIFF_TAP_SPACE = 0.46       # difftap.3 asks 0.27, the implant edges and the poly end take the rest
LVTN_GATE = 0.18            # lvtn.4b
HV_DIFF_SPACE = 0.30        # difftap.15a, between thick-oxide diffusions
HV_ENCLOSURE = 0.185        # hvi and hvntm around thick-oxide diffusion, as Magic writes them
NATIVE_ID_GATE = 0.10       # areaid.lvNative around the gate, as Magic writes it
NWELL_DIFF = 0.18           # difftap.8, difftap.10
DIFF_SPACE = 0.27           # difftap.3
LATCHUP = 14.0              # LU.2 and LU.3 allow 15 um from diffusion to a tap

# diffusion beyond the gate on each side: the contact column and its spaces
SOURCE_DRAIN = DIFF_CUT_END + CUT + CUT_GATE
DIFFUSION = Diffusion(source=round(SOURCE_DRAIN, 4), drain=round(SOURCE_DRAIN, 4))


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


def cut_row(start, stop):
    """Centres of as many cuts as fit between start and stop, on CUT_PITCH and on the grid."""
    span = stop - start
    count = max(1, int(math.floor((span - CUT) / CUT_PITCH + 1e-9)) + 1)
    first = start + CUT / 2 + snap_down((span - CUT - (count - 1) * CUT_PITCH) / 2)
    return [snap(first + index * CUT_PITCH) for index in range(count)]


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str | None = None


@dataclass
class LeafCell:
    name: str
    device: str
    w: float
    l: float
    ports: tuple = PORTS
    pitch: tuple = (0.0, 0.0)
    bbox: tuple = (0.0, 0.0, 0.0, 0.0)
    gate: tuple = (0.0, 0.0, 0.0, 0.0)
    shapes: list = field(default_factory=list)

    def to_json(self):
        data = asdict(self)
        data["shapes"] = [asdict(shape) for shape in self.shapes]
        return json.dumps(data, indent=1)


class Drawing:
    def __init__(self, pdk, layout, cell):
        self.pdk = pdk
        self.layout = layout
        self.cell = cell
        self.shapes = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        box = tuple(snap(value) for value in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        index = self.layout.layer(*self.pdk.layer(layer))
        self.cell.shapes(index).insert(db.DBox(*box))
        self.shapes.append(Shape(layer, box, net))
        return box

    def label(self, layer, text, x, y):
        index = self.layout.layer(*self.pdk.layer(layer))
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def cuts(self, cut_layer, xs, ys, net):
        for x in xs:
            for y in ys:
                self.box(cut_layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2, net)

    def pin(self, net, box):
        self.box("met1.pin", *box, net=net)
        self.label("met1.label", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def draw(name, device_name, w, l, pdk=None, layout=None, pins=True):
    """Draw one finger of W x L with its own body tap; returns the layout, the cell and its record.

    An array draws its units with pins=False, so that no port of a unit shows up as a pin of the array.
    """
    pdk = pdk or Pdk()
    dev = device(device_name)
    if dev.flavour not in ("lvt", "nvt"):
        raise ValueError(f"the leaf cell draws lvt and native devices only, not {device_name}")
    pdk.check_size(device_name, w, l)
    native = dev.flavour == "nvt"
    space = HV_DIFF_SPACE if native else DIFF_SPACE

    layout = layout or db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    pen = Drawing(pdk, layout, cell)

    # diffusion and gate
    source_drain = SOURCE_DRAIN
    width = 2 * source_drain + l
    diff_implant, tap_implant = ("nsdm", "psdm") if dev.polarity == "n" else ("psdm", "nsdm")
    pen.box("diff.drawing", 0, 0, width, w)
    gate_x0, gate_x1 = source_drain, source_drain + l
    head_cut_y = w + POLY_CUT_DIFF + CUT / 2
    head_top = head_cut_y + CUT / 2 + POLY_CUT_END
    pen.box("poly.drawing", gate_x0, -POLY_ENDCAP, gate_x1, head_top, "G")

    # source and drain columns
    column_ys = cut_row(DIFF_CUT_END, w - DIFF_CUT_END)
    sd_boxes = {}
    for net, x in (("S", DIFF_CUT_END + CUT / 2), ("D", width - DIFF_CUT_END - CUT / 2)):
        pen.cuts("licon1.drawing", [x], column_ys, net)
        pen.box("li1.drawing", x - CUT / 2, column_ys[0] - CUT / 2 - LI_CUT_END,
                x + CUT / 2, column_ys[-1] + CUT / 2 + LI_CUT_END, net)
        pen.cuts("mcon.drawing", [x], column_ys, net)
        sd_boxes[net] = pen.box("met1.drawing", x - CUT / 2 - M1_CUT, min(0, column_ys[0] - CUT / 2 - M1_CUT_END),
                                x + CUT / 2 + M1_CUT, max(w, column_ys[-1] + CUT / 2 + M1_CUT_END), net)

    # gate contact on the poly head
    head_xs = cut_row(gate_x0 + POLY_CUT, gate_x1 - POLY_CUT)
    pen.cuts("licon1.drawing", head_xs, [head_cut_y], "G")
    pen.box("npc.drawing", head_xs[0] - CUT / 2 - NPC_CUT, head_cut_y - CUT / 2 - NPC_CUT,
            head_xs[-1] + CUT / 2 + NPC_CUT, head_cut_y + CUT / 2 + NPC_CUT)
    pen.box("li1.drawing", head_xs[0] - CUT / 2 - LI_CUT_END, head_cut_y - CUT / 2,
            head_xs[-1] + CUT / 2 + LI_CUT_END, head_cut_y + CUT / 2, "G")
    pen.cuts("mcon.drawing", head_xs, [head_cut_y], "G")
    gate_metal = pen.box("met1.drawing", 0, head_cut_y - CUT / 2 - M1_CUT_END,
                         width, head_cut_y + CUT / 2 + M1_CUT_END, "G")

    # body tap below the device, with columns at both sides once the top is too far from it
    tap_width = CUT + 2 * TAP_CUT
    tap_top = -DIFF_TAP_SPACE
    tap_bottom = tap_top - tap_width
    tap_y = (tap_top + tap_bottom) / 2
    columns = w + DIFF_TAP_SPACE > LATCHUP
    tap_x0, tap_x1 = (-DIFF_TAP_SPACE - tap_width, width + DIFF_TAP_SPACE + tap_width) if columns else (0, width)
    pen.box("tap.drawing", tap_x0, tap_bottom, tap_x1, tap_top, "B")
    tap_xs = cut_row(tap_x0 + TAP_CUT, tap_x1 - TAP_CUT)
    pen.cuts("licon1.drawing", tap_xs, [tap_y], "B")
    pen.box("li1.drawing", tap_xs[0] - CUT / 2 - LI_CUT_END, tap_y - CUT / 2,
            tap_xs[-1] + CUT / 2 + LI_CUT_END, tap_y + CUT / 2, "B")
    pen.cuts("mcon.drawing", tap_xs, [tap_y], "B")
    body_metal = pen.box("met1.drawing", tap_x0, tap_y - CUT / 2 - M1_CUT_END, tap_x1, tap_y + CUT / 2 + M1_CUT_END, "B")
    if columns:
        column_taps = cut_row(tap_top + TAP_CUT, w - TAP_CUT)
        for x0 in (tap_x0, tap_x1 - tap_width):
            x = x0 + tap_width / 2
            pen.box("tap.drawing", x0, tap_bottom, x0 + tap_width, w, "B")
            pen.cuts("licon1.drawing", [x], column_taps, "B")
            pen.box("li1.drawing", x - CUT / 2, tap_y - CUT / 2, x + CUT / 2, column_taps[-1] + CUT / 2 + LI_CUT_END, "B")
            pen.cuts("mcon.drawing", [x], column_taps, "B")
            pen.box("met1.drawing", x - CUT / 2 - M1_CUT, tap_y, x + CUT / 2 + M1_CUT,
                    column_taps[-1] + CUT / 2 + M1_CUT_END, "B")

    # implants, threshold adjust and well
    # Implants run out to half the diffusion space at the sides, so that copies placed at the pitch
    # abut there instead of leaving a gap under the 0.38 um nsdm and psdm space.
    left, right = min(tap_x0, 0), max(tap_x1, width)
    top = max(head_top, gate_metal[3])
    edge = space / 2
    if columns:
        pen.box(f"{diff_implant}.drawing", -IMPLANT_DIFF, -IMPLANT_DIFF, width + IMPLANT_DIFF, w + IMPLANT_DIFF)
        pen.box(f"{tap_implant}.drawing", left - edge, tap_bottom - IMPLANT_DIFF,
                tap_x0 + tap_width + IMPLANT_DIFF, w + IMPLANT_DIFF)
        pen.box(f"{tap_implant}.drawing", tap_x1 - tap_width - IMPLANT_DIFF, tap_bottom - IMPLANT_DIFF,
                right + edge, w + IMPLANT_DIFF)
    else:
        pen.box(f"{diff_implant}.drawing", left - edge, -IMPLANT_DIFF, right + edge, w + IMPLANT_DIFF)
    pen.box(f"{tap_implant}.drawing", left - edge, tap_bottom - IMPLANT_DIFF, right + edge, tap_top + IMPLANT_DIFF)
    pen.box("lvtn.drawing", -LVTN_GATE, -LVTN_GATE, width + LVTN_GATE, w + LVTN_GATE)
    if native:
        # Thick oxide over the whole finger, tap included, so that no diffusion crosses its edge; hvi and hvntm
        # of copies at the pitch overlap at the sides, and lvNative makes Magic read the 3.3 V native device
        # rather than the 5 V one.
        pen.box("hvi.drawing", left - HV_ENCLOSURE, tap_bottom - HV_ENCLOSURE, right + HV_ENCLOSURE,
                top + HV_ENCLOSURE)
        pen.box("hvntm.drawing", -HV_ENCLOSURE, -HV_ENCLOSURE, width + HV_ENCLOSURE, w + HV_ENCLOSURE)
        pen.box("areaid.lvNative", gate_x0 - NATIVE_ID_GATE, -POLY_ENDCAP - NATIVE_ID_GATE,
                gate_x1 + NATIVE_ID_GATE, w + NATIVE_ID_GATE)
    if dev.polarity == "p":
        # the well covers the gate head too, so that copies stacked at the pitch share one well
        pen.box("nwell.drawing", left - NWELL_DIFF, tap_bottom - NWELL_DIFF, right + NWELL_DIFF, top + NWELL_DIFF, "B")

    # pins on met1
    if pins:
        for net, box in (("D", sd_boxes["D"]), ("G", gate_metal), ("S", sd_boxes["S"]), ("B", body_metal)):
            pen.pin(net, box)

    bbox = cell.dbbox()
    record = LeafCell(
        name=name,
        device=device_name,
        w=w,
        l=l,
        pitch=(snap(right - left + space), snap(top - tap_bottom + space)),
        bbox=(bbox.left, bbox.bottom, bbox.right, bbox.top),
        gate=(snap(gate_x0), 0.0, snap(gate_x1), snap(w)),
        shapes=pen.shapes,
    )
    return layout, cell, record


def write(record, layout, cell, gds_path, json_path=None):
    gds_path.parent.mkdir(parents=True, exist_ok=True)

    # GDS headers carry the time of writing by default; without it the same drawing hashes the same,
    # and the study names a signoff run by its block's hash
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(gds_path), options)
    if json_path is not None:
        json_path.parent.mkdir(parents=True, exist_ok=True)
        json_path.write_text(record.to_json() + "\n")


def diffusion(record):
    """The diffusion beyond the gate on each side of a drawn leaf, measured from its record."""
    boxes = [shape.box for shape in record.shapes if shape.layer == "diff.drawing"]
    if len(boxes) != 1:
        raise ValueError(f"leaf {record.name} has {len(boxes)} diffusion boxes, not one")
    x0, _, x1, _ = boxes[0]
    return Diffusion(source=round(record.gate[0] - x0, 4), drain=round(x1 - record.gate[2], 4))
