"""Resistor segments of res_xhigh_po and res_generic_nd, alone, in series and as the reference's chain."""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db

from diggmid import design as design_file
from diggmid import netlist
from diggmid.layout import leaf
from diggmid.layout.leaf import (CUT, CUT_PITCH, DIFF_CUT_END, DIFF_SPACE, IMPLANT_DIFF, LI_CUT_END, M1_CUT,
                                 M1_CUT_END, TAP_CUT, Drawing, Shape, cut_row, snap)
from diggmid.pdk import Pdk, PdkError, check_resistor

PORTS = ("R1", "R2", "B")
BODY = "B"
CHAIN = "bias_ref_resistor"

# drawing rules in um
SLOT = 0.19                 # licon.1b, the poly resistor's contact
SLOT_LENGTH = 2.0           # licon.1c
SLOT_BORDER = 0.08          # li.5, so that the head is 0.35 um wide
SLOT_SPACE = 0.52           # Magic's slots keep this apart where licon.2b asks 0.35
NPC_POLY = 0.095            # Magic's npc around a precision resistor
PSDM_POLY = 0.11            # Magic's psdm around a precision resistor
URPM_POLY = 0.20
URPM_WIDTH = 1.27           # urpm.1a
URPM_SPACE = 0.84           # urpm.2
IMPLANT_SPACE = 0.38        # nsd.1, psd.1
POLY_RES_DIFF = 0.48        # poly.9
HEAD_CUTS = 2               # cuts along each diffusion head, for the met1 area of m1.6
TAP_WIDTH = CUT + 2 * TAP_CUT
BAR = CUT + 2 * M1_CUT_END


class ResistorError(Exception):
    pass


@dataclass
class ResistorCell:
    name: str
    model: str
    w: float
    l: float
    device: str
    segments: int = 1
    ports: tuple = PORTS
    pitch: float = 0.0
    origins: list = field(default_factory=list)
    bodies: list = field(default_factory=list)
    dummies: list = field(default_factory=list)
    bbox: tuple = (0.0, 0.0, 0.0, 0.0)
    shapes: list = field(default_factory=list)

    def to_json(self):
        return json.dumps(asdict(self), indent=1)


def series_name(name):
    return f"{name}_series"


# one segment
def contact_metal(pen, xs, ys, net, li_side=0.0):
    pen.cuts("licon1.drawing", xs, ys, net)
    pen.box("li1.drawing", xs[0] - CUT / 2 - li_side, ys[0] - CUT / 2 - LI_CUT_END,
            xs[-1] + CUT / 2 + li_side, ys[-1] + CUT / 2 + LI_CUT_END, net)
    pen.cuts("mcon.drawing", xs, ys, net)


def draw_tap(pen, gap, l):
    """A substrate tap along the body, gap from its left edge; returns the tap's left edge and its met1."""
    x1 = -gap
    x0 = x1 - TAP_WIDTH
    pen.box("tap.drawing", x0, 0, x1, l, BODY)
    x = (x0 + x1) / 2
    ys = cut_row(TAP_CUT, l - TAP_CUT)
    contact_metal(pen, [x], ys, BODY, li_side=LI_CUT_END)
    metal = pen.box("met1.drawing", x0, ys[0] - CUT / 2 - M1_CUT_END, x1, ys[-1] + CUT / 2 + M1_CUT_END, BODY)
    return x0, metal


def slot_centres(w):
    count = max(1, int(math.floor((w - 2 * SLOT_BORDER + SLOT_SPACE) / (SLOT + SLOT_SPACE) + 1e-9)))
    span = count * SLOT + (count - 1) * SLOT_SPACE
    first = (w - span) / 2 + SLOT / 2
    return [snap(first + index * (SLOT + SLOT_SPACE)) for index in range(count)]


def draw_xhigh_po(pen, w, l):
    """Poly body along y from 0 to l, with a contact head of 2.08 um below and above it.

    The heads have no licon of the usual size. Magic reads all of the poly under urpm and outside poly.res as
    one contact to li (xpc) and checks that it reaches 2.16 um past the body, counting the 0.08 um of it
    that lies under poly.res. The slots of 0.19 x 2 um start at the marker's edge, as Magic writes them.
    """
    head = SLOT_LENGTH + SLOT_BORDER
    pen.box("poly.drawing", 0, -head, w, l + head)
    pen.box("poly.res", 0, 0, w, l)

    # contact heads
    metal = {}
    for net, y0, y1 in (("R1", -head, SLOT_BORDER), ("R2", l - SLOT_BORDER, l + head)):
        slot_y0 = -SLOT_LENGTH if net == "R1" else l
        for x in slot_centres(w):
            pen.box("licon1.drawing", x - SLOT / 2, slot_y0, x + SLOT / 2, slot_y0 + SLOT_LENGTH, net)
        pen.box("li1.drawing", 0, y0, w, y1, net)
        pen.cuts("mcon.drawing", cut_row(M1_CUT, w - M1_CUT), cut_row(y0 + M1_CUT_END, y1 - M1_CUT_END), net)
        metal[net] = pen.box("met1.drawing", 0, y0, w, y1, net)

    tap_x0, metal[BODY] = draw_tap(pen, POLY_RES_DIFF, l)

    # implants
    urpm_width = max(w + 2 * URPM_POLY, URPM_WIDTH)
    pen.box("urpm", w / 2 - urpm_width / 2, -head - URPM_POLY, w / 2 + urpm_width / 2, l + head + URPM_POLY)
    pen.box("npc.drawing", -NPC_POLY, -head - NPC_POLY, w + NPC_POLY, l + head + NPC_POLY)
    pen.box("psdm.drawing", tap_x0 - IMPLANT_DIFF, -head - PSDM_POLY, w + PSDM_POLY, l + head + PSDM_POLY)

    # Neighbours keep their urpm apart rather than merged, so that it never covers the next segment's tap.
    pitch = max(w + 2 * POLY_RES_DIFF + TAP_WIDTH, urpm_width + URPM_SPACE,
                w + PSDM_POLY + IMPLANT_SPACE + POLY_RES_DIFF + TAP_WIDTH + IMPLANT_DIFF)
    return metal, snap(pitch)


def draw_generic_nd(pen, w, l):
    """Diffusion body along y from 0 to l, with a head of two rows of cuts below and above it."""
    head = 2 * DIFF_CUT_END + CUT + (HEAD_CUTS - 1) * CUT_PITCH
    pen.box("diff.drawing", 0, -head, w, l + head)
    pen.box("diff.res", 0, 0, w, l)

    # contact heads
    metal = {}
    xs = cut_row(DIFF_CUT_END, w - DIFF_CUT_END)
    for net, y0, y1 in (("R1", -head, 0), ("R2", l, l + head)):
        ys = cut_row(y0 + DIFF_CUT_END, y1 - DIFF_CUT_END)
        contact_metal(pen, xs, ys, net)
        metal[net] = pen.box("met1.drawing", xs[0] - CUT / 2 - M1_CUT, y0, xs[-1] + CUT / 2 + M1_CUT, y1, net)

    tap_x0, metal[BODY] = draw_tap(pen, DIFF_SPACE, l)

    # implants
    # Both implants stop halfway across the diffusion space, so that the next segment's tap abuts this
    # segment's nsdm at the pitch.
    edge = DIFF_SPACE / 2
    pen.box("nsdm.drawing", -edge, -head - IMPLANT_DIFF, w + edge, l + head + IMPLANT_DIFF)
    pen.box("psdm.drawing", tap_x0 - edge, -IMPLANT_DIFF, -edge, l + IMPLANT_DIFF)
    return metal, snap(w + 2 * DIFF_SPACE + TAP_WIDTH)


DRAWERS = {"res_xhigh_po": draw_xhigh_po, "res_generic_nd": draw_generic_nd}


def draw(name, model, w, l, pdk=None, layout=None, pins=True):
    """Draw one segment of W x L with its own substrate tap; returns the layout, the cell and its record.

    The series cell draws its segments with pins=False, so that no port of a segment shows up as its pin.
    """
    pdk = pdk or Pdk()
    kind = check_resistor(model, w, l)
    layout = layout or db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    pen = Drawing(pdk, layout, cell)
    metal, pitch = DRAWERS[model](pen, w, l)

    if pins:
        for net in PORTS:
            pen.pin(net, metal[net])

    bbox = cell.dbbox()
    record = ResistorCell(
        name=name,
        model=model,
        w=w,
        l=l,
        device=kind.model(w),
        pitch=pitch,
        origins=[(0.0, 0.0)],
        bodies=[(0.0, 0.0, snap(w), snap(l))],
        bbox=(bbox.left, bbox.bottom, bbox.right, bbox.top),
        shapes=pen.shapes,
    )
    return layout, cell, record


# segments in series
def terminal_metal(record):
    """The segment's first met1 box of each port, relative to its origin."""
    found = {}
    for shape in record.shapes:
        if shape.layer == "met1.drawing" and shape.net in PORTS:
            found.setdefault(shape.net, shape.box)
    return found


def moved(box, x):
    return (snap(box[0] + x), box[1], snap(box[2] + x), box[3])


def draw_series(name, model, w, l, pdk=None, segments=2):
    """Place unpinned segments side by side at their pitch, joined head to head in a meander.

    Segment k runs from node k - 1 at its lower head to node k at its upper head for odd k, and the other
    way for even k, so that every join lies between two heads at the same end. We label B once, on the
    first segment's tap, because every tap sits in the same substrate.
    """
    if segments < 2:
        raise ResistorError(f"a series cell needs at least two segments, not {segments}")
    pdk = pdk or Pdk()
    layout = db.Layout()
    layout.dbu = 0.001
    _, unit_cell, unit = draw(f"{name}_unit", model, w, l, pdk, layout=layout, pins=False)
    metal = terminal_metal(unit)
    top = layout.create_cell(name)
    pen = Drawing(pdk, layout, top)

    # placement at the recorded pitch
    names = netlist.series_nodes(segments)
    origins = [(snap(index * unit.pitch), 0.0) for index in range(segments)]
    shapes = []
    ends = []
    for index, (x, y) in enumerate(origins):
        top.insert(db.DCellInstArray(unit_cell.cell_index(), db.DTrans(db.DVector(x, y))))
        lower, upper = (names[index], names[index + 1]) if index % 2 == 0 else (names[index + 1], names[index])
        renamed = {"R1": lower, "R2": upper, BODY: BODY}
        for shape in unit.shapes:
            shapes.append(Shape(shape.layer, moved(shape.box, x), renamed.get(shape.net)))
        ends.append({lower: moved(metal["R1"], x), upper: moved(metal["R2"], x)})

    # joins on met1 at the outer end of both heads
    for index, node in enumerate(names[1:-1]):
        first, second = ends[index][node], ends[index + 1][node]
        y0, y1 = (first[3] - BAR, first[3]) if index % 2 == 0 else (first[1], first[1] + BAR)
        pen.box("met1.drawing", first[0], y0, second[2], y1, node)

    # pins
    pen.pin("R1", ends[0]["R1"])
    pen.pin("R2", ends[-1]["R2"])
    pen.pin(BODY, moved(metal[BODY], origins[0][0]))

    bbox = top.dbbox()
    record = ResistorCell(
        name=name,
        model=model,
        w=w,
        l=l,
        device=unit.device,
        segments=segments,
        pitch=unit.pitch,
        origins=origins,
        bodies=[moved(unit.bodies[0], x) for x, _ in origins],
        bbox=(bbox.left, bbox.bottom, bbox.right, bbox.top),
        shapes=shapes + pen.shapes,
    )
    return layout, top, record


# the reference's chain
def draw_chain(name, model, w, l, segments, pdk=None):
    """Place segments in series as draw_series does, with one dummy segment more at each end of the row.

    The dummies sit at the same pitch and give the outer segments of the chain the neighbours that the inner
    ones have. Each head of a dummy is joined on met1 to the dummy's own tap, so it carries no current. The
    record lists the dummies' origins, and the netlister writes each as a resistor with every end on B.
    """
    if segments < 1:
        raise ResistorError(f"a chain needs at least one segment, not {segments}")
    pdk = pdk or Pdk()
    layout = db.Layout()
    layout.dbu = 0.001
    _, unit_cell, unit = draw(f"{name}_unit", model, w, l, pdk, layout=layout, pins=False)
    metal = terminal_metal(unit)
    top = layout.create_cell(name)
    pen = Drawing(pdk, layout, top)

    # placement at the recorded pitch, the chain between the dummies
    slots = [(snap(index * unit.pitch), 0.0) for index in range(segments + 2)]
    dummies, origins = [slots[0], slots[-1]], slots[1:-1]
    for x, y in slots:
        top.insert(db.DCellInstArray(unit_cell.cell_index(), db.DTrans(db.DVector(x, y))))

    names = netlist.series_nodes(segments)
    shapes = []
    ends = []
    for index, (x, _) in enumerate(origins):
        lower, upper = (names[index], names[index + 1]) if index % 2 == 0 else (names[index + 1], names[index])
        renamed = {"R1": lower, "R2": upper, BODY: BODY}
        for shape in unit.shapes:
            shapes.append(Shape(shape.layer, moved(shape.box, x), renamed.get(shape.net)))
        ends.append({lower: moved(metal["R1"], x), upper: moved(metal["R2"], x)})
    for x, _ in dummies:
        for shape in unit.shapes:
            shapes.append(Shape(shape.layer, moved(shape.box, x), BODY if shape.net else None))

    # joins on met1 at the outer end of both heads
    for index, node in enumerate(names[1:-1]):
        first, second = ends[index][node], ends[index + 1][node]
        y0, y1 = (first[3] - BAR, first[3]) if index % 2 == 0 else (first[1], first[1] + BAR)
        pen.box("met1.drawing", first[0], y0, second[2], y1, node)

    # dummy heads to their tap
    for x, _ in dummies:
        tap, lower, upper = moved(metal[BODY], x), moved(metal["R1"], x), moved(metal["R2"], x)
        for head, y0, y1 in ((lower, lower[1], tap[1]), (upper, tap[3], upper[3])):
            pen.box("met1.drawing", tap[0], head[1], head[2], head[3], BODY)
            pen.box("met1.drawing", tap[0], y0, tap[2], y1, BODY)

    # pins
    pen.pin("R1", ends[0]["R1"])
    pen.pin("R2", ends[-1]["R2"])
    pen.pin(BODY, moved(metal[BODY], dummies[0][0]))

    bbox = top.dbbox()
    record = ResistorCell(
        name=name,
        model=model,
        w=w,
        l=l,
        device=unit.device,
        segments=segments,
        pitch=unit.pitch,
        origins=origins,
        bodies=[moved(unit.bodies[0], x) for x, _ in origins],
        dummies=dummies,
        bbox=(bbox.left, bbox.bottom, bbox.right, bbox.top),
        shapes=shapes + pen.shapes,
    )
    return layout, top, record


def write(record, layout, cell, out):
    out = Path(out)
    leaf.write(record, layout, cell, out / "gds" / f"{record.name}.gds", out / "cells" / f"{record.name}.json")
    netlist.write_resistor(record, out / "spice" / f"{record.name}.spice")


# design file
def read_resistors(design_path):
    """Model, W and L of every [resistor.NAME] segment of a design file."""
    entries = design_file.tables(design_file.read(design_path), "resistor", str(design_path))
    found = {}
    for name, entry in entries.items():
        where = f"resistor {name} in {design_path}"
        model, w, l = design_file.text(entry, "model", where), design_file.number(entry, "w", where), \
            design_file.number(entry, "l", where)
        try:
            check_resistor(model, w, l)
        except PdkError as error:
            raise ResistorError(f"{where}: {error}") from None
        found[name] = (model, w, l)
    return found


def build(design_path, out, pdk=None):
    """Draw and write every resistor segment of a design file and its series cell; returns their records."""
    resistors = read_resistors(design_path)
    pdk = pdk or Pdk()
    records = []
    for name, (model, w, l) in resistors.items():
        for layout, cell, record in (draw(name, model, w, l, pdk), draw_series(series_name(name), model, w, l, pdk)):
            write(record, layout, cell, out)
            x0, y0, x1, y1 = record.bbox
            print(f"{record.name}: {record.segments} x {record.device} W={w:g} L={l:g}, pitch {record.pitch:g} um, "
                  f"{x1 - x0:.3f} x {y1 - y0:.3f} um")
            records.append(record)
    return records
