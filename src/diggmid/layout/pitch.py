"""Pitch cells: four copies of a leaf placed two by two at its recorded pitch, for DRC and LVS of neighbours."""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db

from diggmid import design as design_file
from diggmid.layout import leaf
from diggmid.layout.leaf import Drawing, Shape, snap
from diggmid.netlist import format_junctions, format_size, junctions
from diggmid.pdk import Pdk, device

COLUMNS = 2
ROWS = 2
TERMINALS = ("D", "G", "S")
BODY = "B"


class PitchError(Exception):
    pass


@dataclass
class PitchCell:
    name: str
    unit: str
    device: str
    w: float
    l: float
    pitch: tuple
    ports: tuple
    origins: list = field(default_factory=list)
    bbox: tuple = (0.0, 0.0, 0.0, 0.0)
    shapes: list = field(default_factory=list)

    def to_json(self):
        return json.dumps(asdict(self), indent=1)


def cell_name(leaf_name):
    return f"{leaf_name}_2x2"


def ports(units):
    names = [f"{terminal}{unit}" for unit in range(1, units + 1) for terminal in TERMINALS]
    return tuple(names) + (BODY,)


def terminal_metal(record):
    """The leaf's first met1 box of every terminal, relative to the leaf's origin."""
    found = {}
    for shape in record.shapes:
        if shape.layer == "met1.drawing" and shape.net in TERMINALS + (BODY,):
            found.setdefault(shape.net, shape.box)
    missing = [net for net in TERMINALS + (BODY,) if net not in found]
    if missing:
        raise PitchError(f"leaf {record.name} has no met1 on {', '.join(missing)}")
    return found


def moved(box, origin):
    x, y = origin
    return tuple(snap(value) for value in (box[0] + x, box[1] + y, box[2] + x, box[3] + y))


def tile_two_by_two(name, device_name, w, l, pdk):
    """Place four unpinned copies of the leaf at its pitch, numbered row by row from the lower left.

    We label B once, on the first unit's tap, and draw no metal between the taps. The NMOS taps share the
    substrate and the PMOS wells merge at the pitch, so the extraction already finds one body net.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    _, unit_cell, record = leaf.draw(f"{name}_unit", device_name, w, l, pdk, layout=layout, pins=False)
    metal = terminal_metal(record)
    top = layout.create_cell(name)
    pen = Drawing(pdk, layout, top)

    # placement at the recorded pitch
    pitch_x, pitch_y = record.pitch
    origins = [(snap(column * pitch_x), snap(row * pitch_y)) for row in range(ROWS) for column in range(COLUMNS)]
    unit_shapes = []
    for number, origin in enumerate(origins, start=1):
        top.insert(db.DCellInstArray(unit_cell.cell_index(), db.DTrans(db.DVector(*origin))))
        for shape in record.shapes:
            net = None
            if shape.net in TERMINALS:
                net = f"{shape.net}{number}"
            elif shape.net == BODY:
                net = BODY
            unit_shapes.append(Shape(shape.layer, moved(shape.box, origin), net))

    # pins on each unit's met1
    for number, origin in enumerate(origins, start=1):
        for terminal in TERMINALS:
            pen.pin(f"{terminal}{number}", moved(metal[terminal], origin))
    pen.pin(BODY, moved(metal[BODY], origins[0]))

    bbox = top.dbbox()
    cell = PitchCell(
        name=name,
        unit=record.name,
        device=device_name,
        w=w,
        l=l,
        pitch=record.pitch,
        ports=ports(len(origins)),
        origins=origins,
        bbox=(bbox.left, bbox.bottom, bbox.right, bbox.top),
        shapes=unit_shapes + pen.shapes,
    )
    return layout, top, cell


def subckt(cell):
    model = device(cell.device).model
    size = f"W={format_size(cell.w)} L={format_size(cell.l)} nf=1 m=1"
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    found = junctions([tuple(origin) for origin in cell.origins], cell.w, cell.l, leaf.DIFFUSION)
    for number, values in enumerate(found, start=1):
        terminals = " ".join(f"{terminal}{number}" for terminal in TERMINALS)
        lines.append(f"XM{number} {terminals} {BODY} {model} {size} {format_junctions(values)}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def write_netlist(cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    pitch_x, pitch_y = cell.pitch
    title = f"* {cell.name}: four fingers of {cell.device} at the leaf's pitch of {pitch_x:g} x {pitch_y:g} um"
    path.write_text(f"{title}, written by diggmid.layout.pitch\n\n{subckt(cell)}")


def write(cell, layout, top, out):
    out = Path(out)
    leaf.write(cell, layout, top, out / "gds" / f"{cell.name}.gds", out / "cells" / f"{cell.name}.json")
    write_netlist(cell, out / "spice" / f"{cell.name}.spice")


# design file
def read_leaves(design_path):
    """Device, W and L of every [leaf.NAME] cell of a design file."""
    cells = design_file.tables(design_file.read(design_path), "leaf", str(design_path))
    leaves = {}
    for name, entry in cells.items():
        where = f"leaf {name} in {design_path}"
        leaves[name] = (design_file.text(entry, "device", where), design_file.number(entry, "w", where),
                        design_file.number(entry, "l", where))
    return leaves


def build(design_path, out, pdk=None):
    """Draw and write the pitch cell of every leaf in a design file; returns their records."""
    leaves = read_leaves(design_path)
    pdk = pdk or Pdk()
    cells = []
    for leaf_name, (device_name, w, l) in leaves.items():
        try:
            layout, top, cell = tile_two_by_two(cell_name(leaf_name), device_name, w, l, pdk)
        except ValueError as error:
            raise PitchError(f"leaf {leaf_name}: {error}") from None
        write(cell, layout, top, out)
        x0, y0, x1, y1 = cell.bbox
        print(f"{cell.name}: {device_name} W={w:g} L={l:g} pitch {cell.pitch[0]:g} x {cell.pitch[1]:g} um, "
              f"{x1 - x0:.3f} x {y1 - y0:.3f} um")
        cells.append(cell)
    return cells
