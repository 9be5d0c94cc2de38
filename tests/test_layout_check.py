import random

import klayout.db as db
import pytest

from diggmid.checks import layout
from diggmid.checks.layout import LayoutInputError, check_pair

CUT = 0.17
PATTERN = "ABBABAAB"
INNER = (-0.5, -1.5, 16.5, 3.5)
WALL = 0.6
GAP = 0.005


class Sketch:
    """A layout in um on the kit's layers, with geometry in a child cell when asked."""

    def __init__(self, pdk, name="ota_pair", child=False):
        self.pdk = pdk
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cell = self.top
        if child:
            self.cell = self.layout.create_cell(f"{name}_core")
            self.top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans()))

    def index(self, layer):
        return self.layout.layer(*self.pdk.layer(layer))

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index(f"{layer}.drawing")).insert(db.DBox(x0, y0, x1, y1))

    def polygon(self, layer, points):
        shape = db.DPolygon([db.DPoint(x, y) for x, y in points])
        self.cell.shapes(self.index(f"{layer}.drawing")).insert(shape)

    def region(self, layer, region):
        self.cell.shapes(self.index(f"{layer}.drawing")).insert(region)

    def cut(self, layer, x, y):
        self.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def stack(self, x, y, pad=0.17):
        """licon1, li1, mcon and a met1 pad over one point."""
        self.cut("licon1", x, y)
        self.box("li1", x - pad, y - pad, x + pad, y + pad)
        self.cut("mcon", x, y)
        self.box("met1", x - pad, y - pad, x + pad, y + pad)

    def label(self, text, x, y, metal="met1", cell=None):
        shapes = (cell or self.top).shapes(self.index(f"{metal}.label"))
        shapes.insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(str(path))
        return path


def ring(sketch, inner=INNER, label="VSS", gap=None, bare=None, rung=None):
    """Tap, li1 and met1 ring around inner, with licon1 and mcon cuts along the middle of each side."""
    left, bottom, right, top = inner
    outer = db.DBox(left - WALL, bottom - WALL, right + WALL, top + WALL)
    wall = db.Region(outer.to_itype(0.001)) - db.Region(db.DBox(*inner).to_itype(0.001))
    for layer in ("tap", "li1", "met1"):
        shape = wall
        if layer == gap:
            shape = wall - db.Region(db.DBox(outer.left, 1.0, left, 1.0 + GAP).to_itype(0.001))
        if rung and layer in ("tap", "li1"):
            shape = shape + db.Region(db.DBox(rung, bottom, rung + 0.5, top).to_itype(0.001))
        sketch.region(layer, shape)

    middle = WALL / 2
    places = {
        "left": [(left - middle, y / 10) for y in range(round(bottom * 10) + 3, round(top * 10) - 1, 5)],
        "right": [(right + middle, y / 10) for y in range(round(bottom * 10) + 3, round(top * 10) - 1, 5)],
        "bottom": [(x / 10, bottom - middle) for x in range(round(left * 10) + 3, round(right * 10) - 1, 5)],
        "top": [(x / 10, top + middle) for x in range(round(left * 10) + 3, round(right * 10) - 1, 5)],
    }
    for side, points in places.items():
        for cut in ("licon1", "mcon"):
            if bare != (cut, side):
                for x, y in points:
                    sketch.cut(cut, x, y)
    if rung:
        for y in (0.0, 1.0, 2.0):
            sketch.cut("licon1", rung + 0.25, y)
    if label:
        sketch.label(label, left - middle, 2.0)


def pair(sketch, shift=None, mover="M2", labels=("INN", "INP"), floating=None, outside=False):
    """Eight gates of 0.5 x 2 um in the order ABBABAAB, A on INN above and B on INP below."""
    buses = {"A": (0.8, 2.4, 13.7, 2.8), "B": (2.8, -0.8, 15.7, -0.4)}
    for kind, net, device in (("A", "INN", "M1"), ("B", "INP", "M2")):
        dx, dy = shift if shift and device == mover else (0.0, 0.0)
        for index, letter in enumerate(PATTERN):
            if letter != kind:
                continue
            x0 = 1.0 + 2 * index + dx
            sketch.box("diff", x0 - 0.3, dy, x0 + 0.8, 2.0 + dy)
            if kind == "A":
                sketch.box("poly", x0, -0.13 + dy, x0 + 0.5, 2.85 + dy)
                head = 2.6 + dy
            else:
                sketch.box("poly", x0, -0.85 + dy, x0 + 0.5, 2.13 + dy)
                head = -0.6 + dy
            sketch.cut("licon1", x0 + 0.25, head)
            sketch.box("li1", x0 + 0.08, head - 0.17, x0 + 0.42, head + 0.17)
            if floating != net:
                sketch.cut("mcon", x0 + 0.25, head)
        x0, y0, x1, y1 = buses[kind]
        sketch.box("met1", x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        if net in labels:
            sketch.label(net, x0 + 0.45 + dx, (y0 + y1) / 2 + dy)

    if outside:
        # one more INN gate right of the ring, reached over it on met2
        sketch.box("diff", 18.7, 0.0, 19.8, 2.0)
        sketch.box("poly", 19.0, -0.13, 19.5, 2.85)
        sketch.stack(19.25, 2.6)
        sketch.cut("via", 19.25, 2.6)
        sketch.cut("via", 13.5, 2.6)
        sketch.box("met2", 13.3, 2.45, 19.45, 2.75)


@pytest.fixture
def build(pdk, tmp_path):
    def make(name="pair", ring_options=None, child=False, **options):
        sketch = Sketch(pdk, child=child)
        pair(sketch, **options)
        ring(sketch, **(ring_options or {}))
        return sketch.write(tmp_path / f"{name}.gds")

    return make


def failures(report, start):
    return [failure for failure in report.failures if failure.startswith(start)]


# centroids


def test_common_centroid_pair_passes(pdk, build):
    report = check_pair(build(), pdk)
    assert report.failures == []
    assert report.passed
    first, second = report.devices
    assert (first.gates, second.gates) == (4, 4)
    assert first.area == pytest.approx(4.0) and second.area == pytest.approx(4.0)
    assert first.centroid == pytest.approx((8.25, 1.0), abs=1e-9)
    assert second.centroid == pytest.approx((8.25, 1.0), abs=1e-9)
    assert report.distance_nm == pytest.approx(0.0)
    assert [(ring.layer, ring.polygons, ring.holes) for ring in report.rings] == [
        ("tap", 1, 1), ("li1", 1, 1), ("met1", 1, 1)
    ]
    assert report.cuts["licon1"] == {"left": 10, "right": 10, "bottom": 34, "top": 34}
    assert report.cuts["mcon"] == report.cuts["licon1"]
    assert report.ring_net_found == "VSS"


@pytest.mark.parametrize(
    "shift, passed",
    [((0.004, 0.0), True), ((0.005, 0.0), True), ((0.003, 0.004), True), ((0.006, 0.0), False), ((0.0, 0.006), False)],
)
def test_centroid_limit(pdk, build, shift, passed):
    report = check_pair(build(shift=shift), pdk)
    assert report.passed is passed
    assert report.distance_nm == pytest.approx(1000 * (shift[0] ** 2 + shift[1] ** 2) ** 0.5, abs=1e-6)
    assert bool(failures(report, "centroids apart")) is not passed


@pytest.mark.parametrize("mover", ["M1", "M2"])
def test_offset_fails_whichever_device_moves(pdk, build, mover):
    report = check_pair(build(shift=(0.006, 0.0), mover=mover), pdk)
    assert not report.passed
    assert report.failures == ["centroids apart by 6.0 nm"]


def test_limit_is_a_parameter(pdk, build):
    path = build(shift=(0.006, 0.0))
    assert check_pair(path, pdk, limit_um=0.006).passed
    assert not check_pair(path, pdk, limit_um=0.0059).passed


def test_centroid_by_hand(pdk, tmp_path):
    # M1 gates, in um:
    #   1 x 2 at (0, 0)              area 2, centroid (0.5, 1.0)
    #   2 x 2 at (3, 0)              area 4, centroid (4.0, 1.0)
    #   L of 3 x 1 at (7, 0) and 1 x 2 at (7, 1)
    #                                area 5, centroid ((3 * 8.5 + 2 * 7.5) / 5, (3 * 0.5 + 2 * 2.0) / 5) = (8.1, 1.1)
    # so x = (2 * 0.5 + 4 * 4.0 + 5 * 8.1) / 11 = 57.5 / 11 and y = (2 + 4 + 5 * 1.1) / 11 = 11.5 / 11,
    # where the centres of the bounding boxes would give (8.5, 1.5) for the L
    sketch = Sketch(pdk)
    sketch.box("diff", 0, 0, 1, 2)
    sketch.box("diff", 3, 0, 5, 2)
    sketch.polygon("diff", [(7, 0), (10, 0), (10, 1), (8, 1), (8, 3), (7, 3)])
    for x0, x1 in ((-0.2, 1.2), (2.8, 5.2), (6.8, 10.2)):
        sketch.box("poly", x0, -0.2, x1, 4.0)
    sketch.box("poly", -0.2, 3.5, 10.2, 4.0)
    sketch.stack(0.5, 3.75)
    sketch.label("INN", 0.5, 3.75)
    sketch.box("diff", 12, 0, 13, 1)
    sketch.box("poly", 11.8, -0.2, 13.2, 2.0)
    sketch.stack(12.5, 1.6)
    sketch.label("INP", 12.5, 1.6)

    report = check_pair(sketch.write(tmp_path / "hand.gds"), pdk)
    first, second = report.devices
    assert first.gates == 3
    assert first.area == pytest.approx(11.0, abs=1e-9)
    assert first.centroid == pytest.approx((57.5 / 11, 11.5 / 11), abs=1e-6)
    assert second.centroid == pytest.approx((12.5, 0.5), abs=1e-6)
    assert not report.passed


def test_hierarchy_and_child_labels(pdk, build):
    report = check_pair(build(child=True), pdk)
    assert report.passed, report.failures


def test_child_labels_are_ignored(pdk, tmp_path):
    sketch = Sketch(pdk, child=True)
    pair(sketch, labels=("INN",))
    ring(sketch)
    sketch.label("INP", 3.25, -0.6, cell=sketch.cell)
    report = check_pair(sketch.write(tmp_path / "child.gds"), pdk)
    assert "no INP label on met1 or met2" in report.failures


# guard ring


@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_ring_with_a_gap_fails(pdk, build, layer):
    report = check_pair(build(ring_options={"gap": layer}), pdk)
    assert not report.passed
    assert report.failures == [f"no closed guard ring in {layer}"]
    assert layout.lines(report)[-1] == f"ota_pair: layout check FAIL: no closed guard ring in {layer}"


@pytest.mark.parametrize("cut", ["licon1", "mcon"])
@pytest.mark.parametrize("side", ["left", "top"])
def test_ring_without_cuts_on_one_side_fails(pdk, build, cut, side):
    report = check_pair(build(ring_options={"bare": (cut, side)}), pdk)
    assert report.failures == [f"guard ring has no {cut} cuts on the {side} side"]
    assert report.cuts[cut][side] == 0


def test_ring_on_another_net_fails(pdk, build):
    report = check_pair(build(ring_options={"label": "GND"}), pdk)
    assert report.failures == ["met1 guard ring is on GND, not VSS"]


def test_unlabelled_ring_fails(pdk, build):
    report = check_pair(build(ring_options={"label": None}), pdk)
    assert report.failures == ["met1 guard ring is on an unlabelled net, not VSS"]


def test_gate_outside_ring_fails(pdk, build):
    report = check_pair(build(outside=True), pdk)
    assert report.devices[0].gates == 5
    assert "1 gate outside the guard ring, first at (19.000, 0.000) um" in report.failures
    assert not report.passed


@pytest.mark.parametrize("loop", [(0.6, 2.0), (14.5, 16.1)], ids=["first_gate", "last_gate"])
def test_small_loop_inside_the_ring_is_not_taken_for_it(pdk, tmp_path, loop):
    sketch = Sketch(pdk)
    pair(sketch)
    ring(sketch)
    left, right = loop
    outer = db.DBox(left, -0.3, right, 2.3).to_itype(0.001)
    sketch.region("met1", db.Region(outer) - db.Region(outer.enlarged(-100, -100)))
    report = check_pair(sketch.write(tmp_path / "loop.gds"), pdk)
    assert report.passed, report.failures
    assert report.rings[2].enclosed == 8


def test_ladder_ring_passes(pdk, build):
    report = check_pair(build(ring_options={"rung": 8.0}), pdk)
    assert report.passed, report.failures
    assert [ring.holes for ring in report.rings] == [2, 2, 1]


def test_ladder_ring_with_a_gap_fails(pdk, build):
    report = check_pair(build(ring_options={"rung": 8.0, "gap": "tap"}), pdk)
    assert report.failures == ["no closed guard ring in tap around 4 gates"]


# missing pair


def test_missing_label_fails(pdk, build):
    report = check_pair(build(labels=("INN",)), pdk)
    assert not report.passed
    assert "no INP label on met1 or met2" in report.failures
    assert report.distance_nm is None


def test_label_off_metal_fails(pdk, build, tmp_path):
    sketch = Sketch(pdk)
    pair(sketch, labels=("INN",))
    ring(sketch)
    sketch.label("INP", 3.25, 1.0)
    report = check_pair(sketch.write(tmp_path / "stray.gds"), pdk)
    assert "label INP at (3.250, 1.000) um sits on no met1" in report.failures
    assert not report.passed


def test_net_without_gates_fails(pdk, build):
    report = check_pair(build(floating="INP"), pdk)
    assert "no gate of M2 on net INP" in report.failures
    assert report.devices[1].gates == 0
    assert not report.passed


# unreadable input


def test_missing_gds(pdk, tmp_path):
    with pytest.raises(LayoutInputError, match="does not exist"):
        check_pair(tmp_path / "missing.gds", pdk)


@pytest.mark.parametrize("content", [random.Random(1).randbytes(512), b""], ids=["random", "empty"])
def test_garbled_gds(pdk, tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(LayoutInputError, match="cannot be read"):
        check_pair(path, pdk)


def test_truncated_gds(pdk, build, tmp_path):
    data = build().read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(LayoutInputError, match="cannot be read"):
        check_pair(path, pdk)


def test_gds_without_cells(pdk, tmp_path):
    path = tmp_path / "blank.gds"
    db.Layout().write(str(path))
    with pytest.raises(LayoutInputError, match="no top cell"):
        check_pair(path, pdk)


def test_several_top_cells(pdk, tmp_path):
    sketch = Sketch(pdk)
    pair(sketch)
    ring(sketch)
    sketch.layout.create_cell("stray")
    path = sketch.write(tmp_path / "two.gds")
    with pytest.raises(LayoutInputError, match="2 top cells"):
        check_pair(path, pdk)
    assert check_pair(path, pdk, cell="ota_pair").passed
    with pytest.raises(LayoutInputError, match="no cell nokit"):
        check_pair(path, pdk, cell="nokit")


# mirror selected by drain


def mirror(sketch, shift=0.0, mover="B"):
    """Gates ABBA on one gate net G, with drains D1 (A) and D2 (B) on met2; `mover` units shift right."""
    for index, letter in enumerate("ABBA"):
        x0 = 1.0 + 2 * index + (shift if letter == mover else 0.0)
        sketch.box("diff", x0 - 0.3, 0.0, x0 + 0.8, 2.0)
        sketch.box("poly", x0, -0.13, x0 + 0.5, 2.85)
        sketch.cut("licon1", x0 + 0.25, 2.6)
        sketch.box("li1", x0 + 0.08, 2.43, x0 + 0.42, 2.77)
        sketch.cut("mcon", x0 + 0.25, 2.6)
        sketch.cut("licon1", x0 + 0.65, 1.0)
        sketch.box("li1", x0 + 0.56, 0.2, x0 + 0.74, 1.8)
        sketch.cut("mcon", x0 + 0.65, 1.0)
        sketch.box("met1", x0 + 0.55, 0.1, x0 + 0.75, 1.9)
        sketch.cut("via", x0 + 0.65, 1.45 if letter == "A" else 0.55)
    sketch.box("met1", 0.8, 2.4, 7.7, 2.8)
    sketch.label("G", 1.25, 2.6)
    sketch.box("met2", 1.55, 1.35, 7.75, 1.55)
    sketch.label("D1", 1.65, 1.45, metal="met2")
    sketch.box("met2", 3.55, 0.45, 5.75, 0.65)
    sketch.label("D2", 3.65, 0.55, metal="met2")
    ring(sketch, inner=(-0.5, -1.0, 9.0, 3.5))


def test_mirror_devices_split_by_drain(pdk, tmp_path):
    sketch = Sketch(pdk, name="ota_mirror")
    mirror(sketch)
    path = sketch.write(tmp_path / "mirror.gds")

    report = check_pair(path, pdk, devices=(("M1", "G", "D1"), ("M2", "G", "D2")))
    assert report.passed, report.failures
    assert [figures.gates for figures in report.devices] == [2, 2]
    assert report.devices[0].centroid == pytest.approx((4.25, 1.0), abs=1e-9)
    assert "ota_mirror: M1 (G, drain D1) 2 gates, 2.000 um2, centroid (4.250, 1.000) um" in layout.lines(report)

    shared = check_pair(path, pdk, devices=(("M1", "G", None), ("M2", "G", None)))
    assert "M1 and M2 share 4 gates" in shared.failures

    unlabelled = check_pair(path, pdk, devices=(("M1", "G", "D1"), ("M2", "G", "D3")))
    assert "no D3 label on met1 or met2" in unlabelled.failures
    assert not unlabelled.passed


@pytest.mark.parametrize("mover", ["A", "B"])
@pytest.mark.parametrize("shift, passed", [(0.004, True), (0.006, False)])
def test_mirror_centroid_limit_whichever_device_moves(pdk, tmp_path, mover, shift, passed):
    sketch = Sketch(pdk, name="ota_mirror")
    mirror(sketch, shift=shift, mover=mover)
    report = check_pair(sketch.write(tmp_path / "mirror.gds"), pdk, devices=(("M1", "G", "D1"), ("M2", "G", "D2")))
    assert report.passed is passed
    assert report.distance_nm == pytest.approx(shift * 1000, abs=1e-6)
    assert bool(failures(report, "centroids apart")) is not passed


# report and entry point


def test_report_lines(pdk, build):
    text = layout.lines(check_pair(build(), pdk))
    assert text == [
        "ota_pair: M1 (INN) 4 gates, 4.000 um2, centroid (8.250, 1.000) um",
        "ota_pair: M2 (INP) 4 gates, 4.000 um2, centroid (8.250, 1.000) um",
        "ota_pair: centroid distance 0.0 nm (limit 5.0 nm)",
        "ota_pair: guard ring tap 1 polygon, 1 hole; li1 1 polygon, 1 hole; met1 1 polygon, 1 hole; "
        "licon1 88, mcon 88 on 4 sides; net VSS",
        "ota_pair: layout check PASS",
    ]
    failed = layout.lines(check_pair(build(name="apart", shift=(0.006, 0.0)), pdk))
    assert failed[-1] == "ota_pair: layout check FAIL: centroids apart by 6.0 nm"


def test_run(pdk, build, tmp_path, capsys):
    good = build()
    assert layout.run([good], pdk) == 0
    assert layout.run([good, tmp_path / "missing.gds"], pdk) == 1
    assert "missing.gds: layout check FAIL: GDS file" in capsys.readouterr().out
    assert layout.run([build(name="apart", shift=(0.006, 0.0))], pdk) == 1
    assert layout.run([], pdk) == 1
