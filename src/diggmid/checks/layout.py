"""Layout check of common-centroid pairs and mirrors, from the drawn geometry of their GDS."""

import math
import sys
import tempfile
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from diggmid import design as design_file
from diggmid.design import DesignError
from diggmid.layout import lef
from diggmid.pdk import Pdk, PdkError, device
from diggmid.topology import RAILS, topology

PAIR = (("M1", "INN", None), ("M2", "INP", None))
LIMIT = 0.005
RING_LAYERS = ("tap", "li1", "met1")
RING_CUTS = (("licon1", "tap", "li1"), ("mcon", "li1", "met1"))
SIDES = ("left", "right", "bottom", "top")
LABEL_LAYERS = ("met1", "met2")
CONDUCTORS = ("poly", "diff", "tap", "licon1", "li1", "mcon", "met1", "via", "met2")
RECORD_CUTS = ("licon1", "mcon", "via", "via2")
RECORD_METALS = ("li1", "met1", "met2", "met3")


class LayoutInputError(Exception):
    pass


@dataclass
class DeviceFigures:
    name: str
    gate_net: str
    drain_net: str | None = None
    gates: int = 0
    area: float = 0.0
    centroid: tuple | None = None

    @property
    def nets(self):
        return self.gate_net if self.drain_net is None else f"{self.gate_net}, drain {self.drain_net}"


@dataclass
class RingLayer:
    layer: str
    polygons: int = 0
    holes: int = 0
    enclosed: int = 0


@dataclass
class LayoutReport:
    path: str
    cell: str
    devices: list
    ring_net: str
    limit_nm: float
    distance_nm: float | None = None
    rings: list = field(default_factory=list)
    cuts: dict = field(default_factory=dict)
    ring_net_found: str | None = None
    failures: list = field(default_factory=list)
    centred: bool = True  # whether the first two devices must share a centroid

    @property
    def passed(self):
        measured = (self.distance_nm is not None or not self.centred) and self.ring_net_found is not None
        return measured and not self.failures


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def read(gds_path, cell=None):
    path = Path(gds_path)
    if not path.is_file():
        raise LayoutInputError(f"GDS file {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutInputError(f"GDS file {path} cannot be read: {error}") from None

    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise LayoutInputError(f"GDS file {path} has no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise LayoutInputError(f"GDS file {path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise LayoutInputError(f"GDS file {path} has {len(tops)} top cells ({names}); name the one to check")
    return layout, tops[0]


def moments(polygon):
    """Twice the area and six times the first moments of a polygon in dbu, by the shoelace formula."""
    totals = [0, 0, 0]
    contours = [polygon.each_point_hull()] + [polygon.each_point_hole(n) for n in range(polygon.holes())]
    for index, contour in enumerate(contours):
        points = [(point.x, point.y) for point in contour]
        area = moment_x = moment_y = 0
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            cross = x0 * y1 - x1 * y0
            area += cross
            moment_x += (x0 + x1) * cross
            moment_y += (y0 + y1) * cross
        # klayout runs hulls clockwise and holes the other way, so take the orientation from the sum
        sign = (1 if area > 0 else -1) * (1 if index == 0 else -1)
        for slot, value in enumerate((area, moment_x, moment_y)):
            totals[slot] += sign * value
    return totals


class Extraction:
    def __init__(self, layout, top, pdk):
        self.layout = layout
        self.top = top
        self.pdk = pdk

        # labels of the top cell, read before the hierarchy is flattened
        self.labels = []
        for metal in LABEL_LAYERS:
            for shape in top.shapes(self.index(f"{metal}.label")).each(db.Shapes.STexts):
                position = shape.text_dpos
                self.labels.append((shape.text_string, metal, db.DPoint(position.x, position.y)))
        top.flatten(-1, True)

        # connectivity
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        deep = {name: self.l2n.make_layer(self.index(f"{name}.drawing"), name) for name in CONDUCTORS}
        deep["sd"] = deep["diff"] - deep["poly"]
        self.l2n.register(deep["sd"], "sd")
        stack = [("poly", "licon1"), ("sd", "licon1"), ("tap", "licon1"), ("licon1", "li1"),
                 ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")]
        for name in dict.fromkeys(name for pair in stack for name in pair):
            self.l2n.connect(deep[name])
        for lower, upper in stack:
            self.l2n.connect(deep[lower], deep[upper])
        self.l2n.extract_netlist()
        self.deep = deep

        self.gates = self.flat("poly") & self.flat("diff")

    def index(self, name):
        return self.layout.layer(*self.pdk.layer(name))

    def flat(self, name):
        return db.Region(self.top.begin_shapes_rec(self.index(f"{name}.drawing")))

    def nets(self, name, failures):
        """Nets carrying a label; missing or stray labels go to failures."""
        found = {}
        placed = [(metal, point) for text, metal, point in self.labels if text == name]
        if not placed:
            failures.append(f"no {name} label on met1 or met2")
        for metal, point in placed:
            net = self.l2n.probe_net(self.deep[metal], point)
            if net is None:
                failures.append(f"label {name} at ({point.x:.3f}, {point.y:.3f}) um sits on no {metal}")
            else:
                found[net.cluster_id] = net
        if len(found) > 1:
            failures.append(f"label {name} is on {len(found)} separate nets")
        return list(found.values())

    def shapes(self, nets, layer):
        region = db.Region()
        for net in nets:
            region += self.l2n.shapes_of_net(net, self.deep[layer], True)
        return region

    def names(self, net):
        found = set()
        for text, metal, point in self.labels:
            probed = self.l2n.probe_net(self.deep[metal], point)
            if probed is not None and probed.cluster_id == net.cluster_id:
                found.add(text)
        return sorted(found)


def select(extraction, figures, failures):
    gate_nets = extraction.nets(figures.gate_net, failures)
    if not gate_nets:
        return db.Region()
    chosen = extraction.gates.interacting(extraction.shapes(gate_nets, "poly"))

    if figures.drain_net is not None:
        drain_nets = extraction.nets(figures.drain_net, failures)
        if not drain_nets:
            return db.Region()
        chosen = chosen.interacting(extraction.shapes(drain_nets, "sd"))
    if chosen.is_empty():
        failures.append(f"no gate of {figures.name} on net {figures.nets}")
    return chosen


def measure(figures, gates, dbu):
    totals = [0, 0, 0]
    for polygon in gates.each_merged():
        figures.gates += 1
        totals = [total + value for total, value in zip(totals, moments(polygon))]
    if figures.gates == 0:
        return None
    area, moment_x, moment_y = totals
    figures.area = area / 2 * dbu * dbu
    centroid = (Fraction(moment_x, 3 * area), Fraction(moment_y, 3 * area))
    figures.centroid = tuple(float(value) * dbu for value in centroid)
    return centroid


def find_ring(region, gates):
    """The polygon whose holes hold the most gates clear of its edges, with the gates it holds."""
    best = None
    candidates = 0
    total = gates.count()
    for polygon in region.each_merged():
        if polygon.holes() == 0:
            continue
        holes = db.Region()
        for n in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(n))))
        enclosed = gates.inside(holes).not_interacting(db.Region(polygon))
        count = enclosed.count()
        if count == total:
            candidates += 1
        if count and (best is None or count > best[1].count()
                      or count == best[1].count() and polygon.bbox().area() < best[0].bbox().area()):
            best = (polygon, enclosed)
    return best, candidates


def check_ring(extraction, gates, report):
    rings = {}
    outside = db.Region()
    for layer in RING_LAYERS:
        best, candidates = find_ring(extraction.flat(layer), gates)
        if best is None:
            report.rings.append(RingLayer(layer))
            report.failures.append(f"no closed guard ring in {layer}")
            continue
        polygon, enclosed = best
        report.rings.append(RingLayer(layer, candidates, polygon.holes(), enclosed.count()))
        rings[layer] = polygon

        loose = gates.not_in(enclosed)
        frame = db.Region(polygon.bbox())
        open_gates = loose.inside(frame).count()
        if open_gates:
            report.failures.append(f"no closed guard ring in {layer} around {plural(open_gates, 'gate')}")
        outside += loose.not_inside(frame)

    outside.merge()
    if not outside.is_empty():
        first = min(outside.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        corner = first.bbox().to_dtype(extraction.layout.dbu)
        report.failures.append(
            f"{plural(outside.count(), 'gate')} outside the guard ring, first at ({corner.left:.3f}, {corner.bottom:.3f}) um"
        )
    if len(rings) < len(RING_LAYERS):
        return

    # layers of the ring
    regions = {layer: db.Region(polygon) for layer, polygon in rings.items()}
    for index, lower in enumerate(RING_LAYERS):
        for upper in RING_LAYERS[index + 1:]:
            if (regions[lower] & regions[upper]).is_empty():
                report.failures.append(f"guard ring in {lower} does not overlap the one in {upper}")

    # cuts on each side
    for cut, lower, upper in RING_CUTS:
        inner = None
        for layer in (lower, upper):
            for n in range(rings[layer].holes()):
                box = db.Polygon(list(rings[layer].each_point_hole(n))).bbox()
                inner = box if inner is None else inner + box
        counts = dict.fromkeys(SIDES, 0)
        for polygon in extraction.flat(cut).inside(regions[lower] & regions[upper]).each_merged():
            centre = polygon.bbox().center()
            across = inner.bottom <= centre.y <= inner.top
            along = inner.left <= centre.x <= inner.right
            counts["left"] += centre.x < inner.left and across
            counts["right"] += centre.x > inner.right and across
            counts["bottom"] += centre.y < inner.bottom and along
            counts["top"] += centre.y > inner.top and along
        report.cuts[cut] = counts
        bare = [side for side in SIDES if counts[side] == 0]
        if bare:
            sides = " and ".join(bare)
            report.failures.append(f"guard ring has no {cut} cuts on the {sides} {'side' if len(bare) == 1 else 'sides'}")

    # net of the metal ring
    corner = next(iter(rings["met1"].each_point_hull()))
    net = extraction.l2n.probe_net(extraction.deep["met1"], corner)
    names = extraction.names(net) if net is not None else []
    report.ring_net_found = report.ring_net if report.ring_net in names else ", ".join(names) or "an unlabelled net"
    if report.ring_net not in names:
        report.failures.append(f"met1 guard ring is on {report.ring_net_found}, not {report.ring_net}")


def check_pair(gds_path, pdk, cell=None, devices=PAIR, ring_net="VSS", limit_um=LIMIT):
    if len(devices) != 2:
        raise ValueError(f"a pair has two devices, not {len(devices)}")
    return check_devices(gds_path, pdk, devices, ring_net, cell=cell, limit_um=limit_um)


def check_devices(gds_path, pdk, devices, ring_net, cell=None, limit_um=LIMIT, centred=True):
    """Gates, centroids and guard ring of one or more devices told apart by their gate and drain nets.

    With centred, the first two devices must share a centroid within limit_um; any others are counted and
    ringed only.
    """
    if not devices:
        raise ValueError("no device to check")
    centred = centred and len(devices) >= 2
    pdk = pdk or Pdk()
    layout, top = read(gds_path, cell)
    dbu = layout.dbu
    report = LayoutReport(
        path=str(gds_path),
        cell=top.name,
        devices=[DeviceFigures(name, gate_net, drain_net) for name, gate_net, drain_net in devices],
        ring_net=ring_net,
        limit_nm=limit_um * 1000,
        centred=centred,
    )
    extraction = Extraction(layout, top, pdk)

    # devices and centroids
    chosen = [select(extraction, figures, report.failures) for figures in report.devices]
    centroids = [measure(figures, gates, dbu) for figures, gates in zip(report.devices, chosen)]
    for index, first in enumerate(report.devices):
        for offset, second in enumerate(report.devices[index + 1:], index + 1):
            shared = chosen[index] & chosen[offset]
            if not shared.is_empty():
                report.failures.append(f"{first.name} and {second.name} share {plural(shared.count(), 'gate')}")
    if len(centroids) >= 2 and None not in centroids[:2]:
        dx, dy = (a - b for a, b in zip(*centroids[:2]))
        squared = dx * dx + dy * dy
        report.distance_nm = math.sqrt(squared) * dbu * 1000
        # Squared distances are compared as exact fractions of a dbu, because a float sum can put
        # a distance of exactly the limit a hair above it.
        limit = Fraction(str(limit_um)) / Fraction(str(dbu))
        if centred and squared > limit * limit:
            report.failures.append(f"centroids apart by {nanometres(report.distance_nm, report.limit_nm)} nm")

    # guard ring
    gates = db.Region()
    for region in chosen:
        gates += region
    if not gates.is_empty():
        check_ring(extraction, gates.merged(), report)
    return report


def nanometres(value, limit):
    text = f"{value:.1f}"
    return text if float(text) > limit else f"{value:.4f}"


def lines(report):
    name = report.cell
    out = []
    for figures in report.devices:
        if figures.centroid is None:
            out.append(f"{name}: {figures.name} ({figures.nets}) no gates")
        else:
            x, y = figures.centroid
            out.append(
                f"{name}: {figures.name} ({figures.nets}) {plural(figures.gates, 'gate')}, "
                f"{figures.area:.3f} um2, centroid ({x:.3f}, {y:.3f}) um"
            )
    first_two = " and ".join(figures.name for figures in report.devices[:2])
    if len(report.devices) < 2:
        out.append(f"{name}: one device, no centroid to compare")
    elif not report.centred:
        measured = "not measured" if report.distance_nm is None else f"{report.distance_nm:.1f} nm"
        out.append(f"{name}: centroid distance of {first_two} {measured}, not judged (interdigitated)")
    elif report.distance_nm is None:
        out.append(f"{name}: centroid distance not measured (limit {report.limit_nm:.1f} nm)")
    else:
        out.append(f"{name}: centroid distance {report.distance_nm:.1f} nm (limit {report.limit_nm:.1f} nm)")

    if report.rings:
        found = "; ".join(
            f"{ring.layer} {plural(ring.polygons, 'polygon')}, {plural(ring.holes, 'hole')}" if ring.holes
            else f"{ring.layer} none"
            for ring in report.rings
        )
        text = f"{name}: guard ring {found}"
        if report.cuts:
            totals = ", ".join(f"{cut} {sum(counts.values())}" for cut, counts in report.cuts.items())
            sides = sum(all(counts[side] for counts in report.cuts.values()) for side in SIDES)
            text += f"; {totals} on {sides} sides"
        if report.ring_net_found:
            text += f"; net {report.ring_net_found}"
        out.append(text)

    if report.passed:
        out.append(f"{name}: layout check PASS")
    else:
        out.extend(f"{name}: layout check FAIL: {failure}" for failure in report.failures or ["not measured"])
    return out


def print_report(report, file=None):
    for line in report.lines() if isinstance(report, ChainReport) else lines(report):
        print(line, file=file or sys.stdout)


def check_array(gds_path, pdk, devices, units, ring_net, cell=None, record=None, centred=True):
    """An array against the unit counts that the sized design gives its devices and, with a placement
    record, against every cut and metal shape that the record holds."""
    if len(units) != len(devices):
        raise LayoutInputError(f"{len(devices)} devices but {len(units)} unit counts")
    report = check_devices(gds_path, pdk, devices, ring_net, cell=cell, centred=centred)
    for figures, count in zip(report.devices, units):
        if figures.centroid is not None and figures.gates != count:
            report.failures.append(f"{figures.name} has {plural(figures.gates, 'gate')} where the sized design "
                                   f"gives {plural(count, 'unit')}")
    if record is not None:
        layout, top = read(gds_path, cell)
        report.failures += against_record(layout, top, read_shapes(record), pdk)
    return report


def read_shapes(path, nets=False):
    """The (layer, box) pairs, or (layer, box, net) triples, of a placement record written by the tiler."""
    path = Path(path)
    if not path.is_file():
        raise LayoutInputError(f"placement record {path} does not exist")
    try:
        record = lef.read_record(path)
    except lef.LefError as error:
        raise LayoutInputError(f"placement record {path} cannot be read: {error}") from None
    found = [(shape.layer, tuple(shape.box), shape.net) for shape in record.shapes]
    return found if nets else [(layer, box) for layer, box, _ in found]


def against_record(layout, top, shapes, pdk):
    """Every cut where the record puts one, none elsewhere, and every metal layer as the record draws it."""
    dbu = layout.dbu
    failures = []

    def drawn(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer(f"{layer}.drawing"))))

    def where(box):
        return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um"

    for layer in RECORD_CUTS:
        wanted = {db.DBox(*box).to_itype(dbu) for name, box in shapes if name == f"{layer}.drawing"}
        found = {polygon.bbox() for polygon in drawn(layer).each_merged()}
        missing, extra = sorted(wanted - found, key=str), sorted(found - wanted, key=str)
        if missing:
            failures.append(f"{plural(len(missing), f'{layer} cut')} of the placement record missing, "
                            f"first at {where(missing[0])}")
        if extra:
            failures.append(f"{plural(len(extra), f'{layer} cut')} where the placement record has none, "
                            f"first at {where(extra[0])}")
    for layer in RECORD_METALS:
        wanted = db.Region()
        for name, box in shapes:
            if name == f"{layer}.drawing":
                wanted.insert(db.DBox(*box).to_itype(dbu))
        differs = (wanted.merged() ^ drawn(layer).merged())
        if not differs.is_empty():
            failures.append(f"{layer} differs from the placement record at {where(differs.bbox())}")
    return failures


@dataclass(frozen=True)
class ArraySpec:
    """One array of a sized design: its devices as (name, gate net, drain net), their units and its ring."""

    name: str
    devices: tuple
    units: tuple
    ring_net: str
    centred: bool = True


@dataclass(frozen=True)
class ChainSpec:
    """A resistor chain of a sized design: its segments, and a dummy segment at each end."""

    name: str
    model: str
    segments: int

    @property
    def bodies(self):
        return self.segments + 2


def design_arrays(sized_path):
    """Every array of a sized design, as an ArraySpec or, for a resistor chain, a ChainSpec."""
    path = Path(sized_path)
    design = design_file.read(path, "sized design")
    arrays = design.get("array")
    devices = design.get("device", {})
    if not isinstance(arrays, dict) or not arrays:
        raise LayoutInputError(f"sized design {path} lists no [array.*] cells")
    found = []
    for name, entry in arrays.items():
        try:
            kind = entry["topology"]
            if kind == "pair":
                found.append(ArraySpec(name, PAIR, (entry["units"], entry["units"]), "VSS"))
            elif kind == "mirror":
                first, second = entry["devices"]
                counts = (devices[first]["units"], devices[second]["units"])
                rail = RAILS[device(devices[first]["model"]).polarity]
                found.append(ArraySpec(name, ((first, "IN", "IN"), (second, "IN", "OUT")), counts, rail))
            elif kind == "resistor":
                resistor = design["resistor"][entry["resistor"]]
                found.append(ChainSpec(name, resistor["model"], int(resistor["segments"])))
            else:
                circuit = topology(kind)
                names = list(entry["devices"])
                if names != list(circuit.devices):
                    raise ValueError(f"devices {', '.join(names)} are not those of topology {kind}")
                counts = tuple(int(devices[device_name]["units"]) for device_name in names)
                nets = tuple((device_name, circuit.nets(device_name)["G"], circuit.nets(device_name)["D"])
                             for device_name in names)
                centred = sum(count % 2 for count in counts) <= 1
                found.append(ArraySpec(name, nets, counts, circuit.rail, centred))
        except (KeyError, TypeError, ValueError, PdkError) as error:
            raise LayoutInputError(f"array {name} of {path} cannot be read: {error}") from None
    return found


@dataclass
class ChainReport:
    path: str
    cell: str
    model: str
    wanted: int
    bodies: int | None = None
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return self.bodies is not None and not self.failures

    def lines(self):
        found = ("not counted" if self.bodies is None
                 else f"{self.bodies} {self.model} {'body' if self.bodies == 1 else 'bodies'}")
        out = [f"{self.cell}: {found}, {self.wanted} with the two dummies in the sized design"]
        if self.passed:
            out.append(f"{self.cell}: layout check PASS")
        else:
            out.extend(f"{self.cell}: layout check FAIL: {failure}" for failure in self.failures or ["not counted"])
        return out


CHAIN_MARKERS = {"res_generic_nd": "diff.res", "res_xhigh_po": "poly.res"}


def check_chain(gds_path, pdk, spec, cell=None):
    """The bodies of a resistor chain, counted by the kit's resistor marker, against the sized design."""
    if spec.model not in CHAIN_MARKERS:
        raise LayoutInputError(f"no body marker is known for resistor model {spec.model}")
    layout, top = read(gds_path, cell)
    report = ChainReport(str(gds_path), top.name, spec.model, spec.bodies)
    marker = layout.layer(*pdk.layer(CHAIN_MARKERS[spec.model]))
    report.bodies = db.Region(top.begin_shapes_rec(marker)).merged().count()
    if report.bodies != spec.bodies:
        report.failures.append(f"{report.bodies} bodies where the sized design gives {spec.segments} segments and "
                               "two dummies")
    return report


def report_each(checks):
    """Run each (label, check) and print its report; a check that cannot read its input fails."""
    status = 0
    for label, check in checks:
        try:
            report = check()
        except LayoutInputError as error:
            print(f"{label}: layout check FAIL: {error}")
            status = 1
            continue
        print_report(report)
        if not report.passed:
            status = 1
    return status


def check_in_block(block_gds, name, pdk, devices, units, ring_net, record, centred=True):
    """An array as it sits in the block: its own cell's tree, apart from the block's rails and neighbours, with
    its ports labelled where its placement record has its pins, so that only its own ring can close."""
    layout, top = read(block_gds)
    cell = layout.cell(name)
    if cell is None or cell.cell_index() not in set(top.each_child_cell()):
        raise LayoutInputError(f"block {top.name} in {block_gds} holds no cell {name}")
    alone = db.Layout()
    alone.dbu = layout.dbu
    copy = alone.create_cell(name)
    copy.copy_tree(cell)
    labels = alone.layer(*pdk.layer("met1.label"))
    for layer, box, net in read_shapes(record, nets=True):
        if layer == "met1.pin" and net:
            copy.shapes(labels).insert(db.DText(net, db.DTrans(db.DVector((box[0] + box[2]) / 2, (box[1] + box[3]) / 2))))
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{name}.gds"
        alone.write(str(path))
        report = check_array(path, pdk, devices, units, ring_net, record=record, centred=centred)
    report.path = str(block_gds)
    report.cell = f"{top.name}/{name}"
    return report


def chain_in_block(block_gds, pdk, spec, label):
    """A resistor chain's bodies, counted in its own cell of the block."""
    report = check_chain(block_gds, pdk, spec, cell=spec.name)
    report.cell = label
    return report


def run_design(sized_path, gds_folder, pdk=None, cells_folder=None, block="ota"):
    """The layout check of every array that the sized design lists, from its own GDS and, with a block,
    from the block's."""
    pdk = pdk or Pdk()
    try:
        arrays = design_arrays(sized_path)
    except (LayoutInputError, DesignError) as error:
        print(f"layout check FAIL: {error}")
        return 1
    checks = []
    for spec in arrays:
        gds = Path(gds_folder) / f"{spec.name}.gds"
        if isinstance(spec, ChainSpec):
            checks.append((spec.name, lambda gds=gds, spec=spec: check_chain(gds, pdk, spec)))
            continue
        record = Path(cells_folder) / f"{spec.name}.json" if cells_folder else None
        checks.append((spec.name, lambda gds=gds, spec=spec, record=record:
                       check_array(gds, pdk, spec.devices, spec.units, spec.ring_net, record=record,
                                   centred=spec.centred)))
    if block:
        block_gds = Path(gds_folder) / f"{block}.gds"
        for spec in arrays:
            label = f"{block}/{spec.name}"
            if isinstance(spec, ChainSpec):
                checks.append((label, lambda spec=spec, label=label: chain_in_block(block_gds, pdk, spec, label)))
                continue
            record = Path(cells_folder or gds_folder) / f"{spec.name}.json"
            checks.append((label, lambda spec=spec, record=record:
                           check_in_block(block_gds, spec.name, pdk, spec.devices, spec.units, spec.ring_net, record,
                                          centred=spec.centred)))
    return report_each(checks)


def run(paths, pdk=None):
    if not paths:
        print("layout check FAIL: no GDS file given")
        return 1
    pdk = pdk or Pdk()
    return report_each((path, lambda path=path: check_pair(path, pdk)) for path in paths)
