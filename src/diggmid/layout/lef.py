"""LEF abstracts of drawn cells, written from their placement records.

    python -m diggmid.layout.lef build/cells/NAME.json [...] [--out build/lef] [--power VDD] [--ground VSS]
"""

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from diggmid.layout.leaf import Shape

# routing layers of the kit's LEF, from the bottom up
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
MICRONS = 1000


class LefError(Exception):
    pass


@dataclass
class Record:
    name: str
    bbox: tuple
    ports: tuple
    shapes: list = field(default_factory=list)


def nm(value):
    return round(value * MICRONS)


def um(value):
    return f"{value / MICRONS:.3f}"


def rect(box):
    return " ".join(um(value) for value in (box.left, box.bottom, box.right, box.top))


# records
def read_record(path):
    """The placement record that the tiler or the leaf writer left in build/cells/NAME.json."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise LefError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LefError(f"{path} cannot be read: {error}") from None
    return as_record(data, str(path))


def as_record(record, source=None):
    """A Record from a Placement, a LeafCell, a Record or the dict of a JSON record."""
    if isinstance(record, Record):
        return record
    where = source or "the placement record"
    if isinstance(record, dict):
        data = record
    else:
        data = {key: getattr(record, key, None) for key in ("name", "bbox", "ports", "shapes")}

    name = data.get("name")
    if not isinstance(name, str) or not name:
        raise LefError(f"{where} has no cell name")
    bbox = numbers(data.get("bbox"), f"{where} has no bounding box of four numbers")
    ports = data.get("ports")
    if not isinstance(ports, (list, tuple)) or not all(isinstance(port, str) for port in ports):
        raise LefError(f"{where} has no list of ports")
    shapes = data.get("shapes")
    if not isinstance(shapes, (list, tuple)):
        raise LefError(f"{where} has no list of shapes")

    read = []
    for index, shape in enumerate(shapes):
        if isinstance(shape, dict):
            layer, box, net = shape.get("layer"), shape.get("box"), shape.get("net")
        else:
            layer, box, net = (getattr(shape, key, None) for key in ("layer", "box", "net"))
        if not isinstance(layer, str) or not (net is None or isinstance(net, str)):
            raise LefError(f"{where}: shape {index} has no layer name or a net that is no name")
        read.append(Shape(layer, numbers(box, f"{where}: shape {index} on {layer} has no box of four numbers"), net))
    return Record(name, bbox, tuple(ports), read)


def numbers(values, message):
    try:
        values = tuple(float(value) for value in values)
    except (TypeError, ValueError):
        raise LefError(message) from None
    if len(values) != 4:
        raise LefError(message)
    return values


# pins and obstructions
def pin_boxes(record):
    """{port: [(metal, box in nm)]} in the order of the record's ports."""
    found = {}
    for shape in record.shapes:
        metal, _, purpose = shape.layer.partition(".")
        if purpose != "pin":
            continue
        where = f"{record.name}: the {shape.layer} box at {shape.box}"
        if metal not in METALS:
            raise LefError(f"{where} is on no routing metal ({', '.join(METALS)})")
        if not shape.net:
            raise LefError(f"{where} has no net")
        if shape.net not in record.ports:
            raise LefError(f"{where} is on {shape.net}, which is no port ({' '.join(record.ports) or 'none'})")
        found.setdefault(shape.net, []).append((metal, db.Box(*(nm(value) for value in shape.box))))
    if not found:
        raise LefError(f"{record.name} has no pin shapes")
    missing = [port for port in record.ports if port not in found]
    if missing:
        raise LefError(f"{record.name} has no pin shape for {' '.join(missing)}")
    return {port: found[port] for port in record.ports}


def obstructions(record, pins):
    """{metal: rectangles in nm} of all drawn metal outside the pin boxes, merged."""
    pinned = {metal: db.Region() for metal in METALS}
    for boxes in pins.values():
        for metal, box in boxes:
            pinned[metal].insert(box)

    drawn = {metal: db.Region() for metal in METALS}
    for shape in record.shapes:
        metal, _, purpose = shape.layer.partition(".")
        if purpose != "drawing" or metal not in drawn:
            continue
        box = db.Box(*(nm(value) for value in shape.box))
        drawn[metal].insert(box)
        # Metal of another net that touches a pin box would hand that net's metal to the pin.
        for net, boxes in pins.items():
            if shape.net and shape.net != net and any(metal == own and box.touches(pin) for own, pin in boxes):
                raise LefError(f"{record.name}: the {shape.layer} box at {shape.box} on {shape.net} "
                               f"touches the pin box of {net}")

    # Pin boxes are cut out of the obstructions, so that no router finds its pins blocked.
    found = {}
    for metal in METALS:
        rest = (drawn[metal] - pinned[metal]).decompose_convex_to_region(db.Polygon.PO_any)
        boxes = sorted((polygon.bbox() for polygon in rest.each()), key=lambda box: (box.bottom, box.left))
        if boxes:
            found[metal] = boxes
    return found


# LEF text
def text(record, power=("VDD",), ground=("VSS",)):
    """The LEF 5.8 abstract of a record (Placement, LeafCell or the dict of its JSON) as a string."""
    record = as_record(record)
    power, ground = set(power), set(ground)
    if power & ground:
        raise LefError(f"{' '.join(sorted(power & ground))} cannot be both power and ground")
    x0, y0, x1, y1 = (nm(value) for value in record.bbox)
    if x1 <= x0 or y1 <= y0:
        raise LefError(f"{record.name} has an empty bounding box {record.bbox}")
    pins = pin_boxes(record)
    blocked = obstructions(record, pins)

    # header and outline
    name = record.name
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        f"  DATABASE MICRONS {MICRONS} ;",
        "END UNITS",
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        # The shapes keep the GDS cell's own coordinates and ORIGIN puts the lower left at 0 0. FOREIGN
        # repeats that lower left because KLayout places the GDS cell at the DEF point minus this offset.
        f"  FOREIGN {name} {um(x0)} {um(y0)} ;",
        f"  ORIGIN {um(-x0)} {um(-y0)} ;",
        f"  SIZE {um(x1 - x0)} BY {um(y1 - y0)} ;",
        "  SYMMETRY X Y ;",
    ]

    # pins
    for net, boxes in pins.items():
        use = "POWER" if net in power else "GROUND" if net in ground else "SIGNAL"
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for metal in METALS:
            on_metal = [box for own, box in boxes if own == metal]
            if on_metal:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        RECT {rect(box)} ;" for box in on_metal]
        lines += ["    END", f"  END {net}"]

    # obstructions
    if blocked:
        lines.append("  OBS")
        for metal, boxes in blocked.items():
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      RECT {rect(box)} ;" for box in boxes]
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(record, path, power=("VDD",), ground=("VSS",)):
    path = Path(path)
    abstract = text(record, power, ground)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(abstract)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m diggmid.layout.lef",
                                     description="write the LEF abstract of built cells from their placement records")
    parser.add_argument("records", nargs="+", help="placement records, build/cells/NAME.json")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("--power", default="VDD", help="power nets, separated by commas")
    parser.add_argument("--ground", default="VSS", help="ground nets, separated by commas")
    args = parser.parse_args(argv)
    power = [net for net in args.power.split(",") if net]
    ground = [net for net in args.ground.split(",") if net]
    try:
        for path in args.records:
            record = read_record(path)
            written = write(record, Path(args.out) / f"{record.name}.lef", power, ground)
            print(f"{record.name}: wrote {written}")
    except LefError as error:
        print(f"diggmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
