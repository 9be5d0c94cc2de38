"""The arrays of a sized design, each drawn from its [array.NAME] entry and the devices or resistor it names."""

from dataclasses import dataclass
from pathlib import Path

from diggmid import design as design_file
from diggmid import netlist
from diggmid.layout import leaf, resistor, single, tiler
from diggmid.layout.tiler import TilerError
from diggmid.pdk import PdkError, device
from diggmid.topology import mirror, topology

SHARED_GATE = ("bias_ref_core", "bias_ref_mirror")
SINGLE = ("bias_ref_startup", "bias_ref_pullup")


@dataclass
class Drawn:
    name: str
    topology: object  # None for a resistor chain
    layout: object
    cell: object
    placement: object


def fingers(name, entry, sized, where):
    """The devices that an array names, each as (model, units, finger width, L), from the sized design."""
    names = entry.get("devices")
    if not isinstance(names, list) or not names:
        raise TilerError(f"array {name} names no devices")
    devices = sized.get("device", {})
    found = []
    for device_name in names:
        item = devices.get(device_name) if isinstance(devices, dict) else None
        if not isinstance(item, dict):
            raise TilerError(f"array {name} names device {device_name}, which the sized design does not hold")
        at = f"device {device_name} of {where}"
        units = design_file.whole(item, "units", at, least=1)
        found.append((design_file.text(item, "model", at), units,
                      round(design_file.number(item, "w", at, above=0) / units, 6),
                      design_file.number(item, "l", at, above=0)))
    return names, found


def shared(name, names, found):
    """Model, finger width and L of devices that share them."""
    if len({(model, w, l) for model, _, w, l in found}) != 1:
        raise TilerError(f"array {name}: {', '.join(names)} must share model, finger width and L")
    model, _, w, l = found[0]
    return model, w, l


def named(name, entry, names):
    circuit = topology(entry["topology"])
    if list(circuit.devices) != names:
        raise TilerError(f"array {name} names {', '.join(names)}, where topology {circuit.name} holds "
                         f"{', '.join(circuit.devices)}")
    return circuit


def draw(name, sized, pdk, where="the sized design"):
    """One array of a sized design; a resistor chain comes back with no topology."""
    arrays = design_file.tables(sized, "array", where)
    if name not in arrays:
        raise TilerError(f"{where} has no array {name}")
    entry = arrays[name]
    kind = design_file.text(entry, "topology", f"array {name} of {where}")

    if kind == "pair":
        for key in ("leaf", "units", "rows"):
            if key not in entry:
                raise TilerError(f"array {name} has no {key}")
        unit = sized.get("leaf", {}).get(entry["leaf"])
        if not isinstance(unit, dict):
            raise TilerError(f"array {name} names leaf {entry['leaf']}, which the design file does not hold")
        at = f"leaf {entry['leaf']} of {where}"
        circuit = topology(kind)
        layout, cell, placement = tiler.tile_pair(
            name, circuit, design_file.text(unit, "device", at), design_file.number(unit, "w", at, above=0),
            design_file.number(unit, "l", at, above=0), design_file.whole(entry, "units", f"array {name}"),
            design_file.whole(entry, "rows", f"array {name}"), pdk)

    elif kind == "mirror":
        names, found = fingers(name, entry, sized, where)
        if len(names) != 2:
            raise TilerError(f"array {name} must name its two devices, the diode first")
        model, w, l = shared(name, names, found)
        circuit = mirror(name, names[0], names[1], device(model).polarity)
        layout, cell, placement = tiler.tile_mirror(name, circuit, model, w, l, found[0][1], found[1][1], pdk)

    elif kind in SHARED_GATE:
        names, found = fingers(name, entry, sized, where)
        model, w, l = shared(name, names, found)
        circuit = named(name, entry, names)
        layout, cell, placement = tiler.tile_shared_gate(name, circuit, model, w, l,
                                                         [units for _, units, _, _ in found], pdk)

    elif kind in SINGLE:
        names, found = fingers(name, entry, sized, where)
        circuit = named(name, entry, names)
        model, units, w, l = found[0]
        layout, cell, placement = single.tile_single(name, circuit, model, w, l, units, pdk)

    elif kind == "resistor":
        if name != resistor.CHAIN:
            raise TilerError(f"array {name}: the reference's resistor chain is drawn as {resistor.CHAIN}")
        item = sized.get("resistor", {}).get(entry.get("resistor"))
        if not isinstance(item, dict):
            raise TilerError(f"array {name} names resistor {entry.get('resistor')}, which the sized design does "
                             "not hold")
        at = f"resistor {entry['resistor']} of {where}"
        try:
            layout, cell, placement = resistor.draw_chain(
                name, design_file.text(item, "model", at), design_file.number(item, "w", at, above=0),
                design_file.number(item, "l", at, above=0), design_file.whole(item, "segments", at, least=1), pdk)
        except (PdkError, resistor.ResistorError) as error:
            raise TilerError(f"array {name}: {error}") from None
        return Drawn(name, None, layout, cell, placement)

    else:
        raise TilerError(f"array {name} has an unknown topology {kind!r}")
    return Drawn(name, circuit, layout, cell, placement)


def write(drawn, out):
    """The array's GDS, placement record and reference SPICE under out."""
    out = Path(out)
    if drawn.topology is None:
        resistor.write(drawn.placement, drawn.layout, drawn.cell, out)
        return
    leaf.write(drawn.placement, drawn.layout, drawn.cell, out / "gds" / f"{drawn.name}.gds",
               out / "cells" / f"{drawn.name}.json")
    netlist.write_array(drawn.placement, drawn.topology, leaf.DIFFUSION, out / "spice" / f"{drawn.name}.spice")


def build(sized_path, out, pdk, names=None):
    """Draw and write the named arrays of a sized design file (every array by default); returns them drawn.

    Every array is drawn before any file is written, so a design that fails leaves nothing behind.
    """
    sized = design_file.read(sized_path, "sized design")
    where = str(sized_path)
    wanted = list(design_file.tables(sized, "array", where)) if names is None else list(names)
    drawn = [draw(name, sized, pdk, where) for name in wanted]
    for item in drawn:
        write(item, out)
    return drawn
