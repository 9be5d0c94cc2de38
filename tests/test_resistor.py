import json
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from diggmid import netlist
from diggmid.cli import main
from diggmid.design import DesignError
from diggmid.layout import arrays, resistor
from diggmid.layout.tiler import TilerError
from diggmid.pdk import PdkError

CASES = Path(__file__).parent / "cases"
DESIGN = Path(__file__).parents[1] / "designs" / "bias_ref.toml"
SEGMENTS = tomllib.loads(DESIGN.read_text())["resistor"]
MATERIAL = {"res_xhigh_po": ("poly.drawing", "poly.res"), "res_generic_nd": ("diff.drawing", "diff.res")}


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, cell, pdk, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer(name))))


def labels(layout, cell, pdk):
    found = {}
    for shape in cell.shapes(layout.layer(*pdk.layer("met1.label"))).each():
        if shape.is_text():
            found[shape.text_string] = shape.text_dpos
    return found


def probe(layout, point):
    return db.Region(db.DBox(point.x - 0.005, point.y - 0.005, point.x + 0.005, point.y + 0.005).to_itype(layout.dbu))


def microns(box, layout):
    return tuple(round(value * layout.dbu, 4) for value in (box.left, box.bottom, box.right, box.top))


@pytest.fixture(scope="module", params=sorted(SEGMENTS))
def segment(request, pdk, tmp_path_factory):
    name = request.param
    entry = SEGMENTS[name]
    out = tmp_path_factory.mktemp(name)
    layout, cell, record = resistor.draw(name, entry["model"], entry["w"], entry["l"], pdk)
    resistor.write(record, layout, cell, out)
    return (*read_gds(out / "gds" / f"{name}.gds"), record, out)


@pytest.fixture(scope="module", params=sorted(SEGMENTS))
def series(request, pdk, tmp_path_factory):
    name = resistor.series_name(request.param)
    entry = SEGMENTS[request.param]
    out = tmp_path_factory.mktemp(name)
    layout, top, record = resistor.draw_series(name, entry["model"], entry["w"], entry["l"], pdk)
    resistor.write(record, layout, top, out)
    return (*read_gds(out / "gds" / f"{name}.gds"), record, out)


# one segment
def test_marker_is_the_body(segment, pdk):
    layout, cell, record, _ = segment
    material, marker = MATERIAL[record.model]
    body = region(layout, cell, pdk, marker)
    assert body.count() == 1
    box = body.bbox()
    assert (box.width() * layout.dbu, box.height() * layout.dbu) == pytest.approx((record.w, record.l), abs=1e-6)
    assert (body - region(layout, cell, pdk, material)).is_empty()
    assert list(record.bodies[0]) == list(microns(box, layout))


def test_heads_carry_the_implant_of_their_model(segment, pdk):
    layout, cell, record, _ = segment
    material, marker = MATERIAL[record.model]
    heads = region(layout, cell, pdk, material) - region(layout, cell, pdk, marker)
    assert heads.count() == 2
    implant, other = ("psdm.drawing", "nsdm.drawing") if record.model == "res_xhigh_po" else ("nsdm.drawing", "psdm.drawing")
    assert (heads - region(layout, cell, pdk, implant)).is_empty()
    assert (region(layout, cell, pdk, material) & region(layout, cell, pdk, other)).is_empty()

    # every head holds its own contacts
    cuts = region(layout, cell, pdk, "licon1.drawing")
    for head in heads.each():
        assert cuts.interacting(db.Region(head)).count() >= 1


def test_poly_body_sits_in_urpm_and_npc(segment, pdk):
    layout, cell, record, _ = segment
    urpm = region(layout, cell, pdk, "urpm")
    if record.model != "res_xhigh_po":
        assert urpm.is_empty()
        return
    poly = region(layout, cell, pdk, "poly.drawing")
    assert (poly - urpm).is_empty()
    assert (poly - region(layout, cell, pdk, "npc.drawing")).is_empty()
    assert urpm.bbox().width() * layout.dbu >= resistor.URPM_WIDTH - 1e-6
    assert region(layout, cell, pdk, "rpm.drawing").is_empty()


def test_tap_beside_the_body(segment, pdk):
    layout, cell, record, _ = segment
    material, _ = MATERIAL[record.model]
    tap = region(layout, cell, pdk, "tap.drawing")
    assert tap.count() == 1
    assert (tap - region(layout, cell, pdk, "psdm.drawing")).is_empty()
    assert (tap & region(layout, cell, pdk, "nsdm.drawing")).is_empty()
    assert (tap & region(layout, cell, pdk, "urpm")).is_empty()
    gap = resistor.POLY_RES_DIFF if record.model == "res_xhigh_po" else resistor.DIFF_SPACE
    body = region(layout, cell, pdk, material).bbox()
    assert (body.left - tap.bbox().right) * layout.dbu == pytest.approx(gap, abs=1e-6)


def test_pins_sit_on_their_nets(segment, pdk):
    layout, cell, record, _ = segment
    found = labels(layout, cell, pdk)
    assert set(found) == set(record.ports) == {"R1", "R2", "B"}
    metal = region(layout, cell, pdk, "met1.drawing")
    pins = region(layout, cell, pdk, "met1.pin")
    for net, point in found.items():
        assert metal.interacting(probe(layout, point)).count() == 1
        assert pins.interacting(probe(layout, point)).count() == 1
        nets = {shape.net for shape in record.shapes if shape.layer == "met1.drawing"
                and shape.box[0] <= point.x <= shape.box[2] and shape.box[1] <= point.y <= shape.box[3]}
        assert nets == {net}

    # R1 below the body, R2 above it and B on the tap
    x0, y0, x1, y1 = record.bodies[0]
    assert found["R1"].y < y0 and found["R2"].y > y1
    assert region(layout, cell, pdk, "tap.drawing").interacting(probe(layout, found["B"])).count() == 1


def test_pitch_by_hand(segment):
    # xhigh_po: two urpm of 1.27 um and their space of 0.84 um
    # generic_nd: the body, the next tap of 0.41 um and a diffusion space of 0.27 um at each side of it
    *_, record, _ = segment
    expected = {"res_xhigh_po": 1.27 + 0.84, "res_generic_nd": 0.42 + 0.41 + 2 * 0.27}[record.model]
    assert record.pitch == pytest.approx(expected)


def test_record_holds_the_pitch(segment):
    *_, record, out = segment
    data = json.loads((out / "cells" / f"{record.name}.json").read_text())
    assert data["pitch"] == record.pitch
    assert data["device"] == record.device


# netlist
FORMS = {
    "unit_rxpo": [
        "* unit_rxpo: one segment of res_xhigh_po, written by diggmid.netlist",
        "",
        ".subckt unit_rxpo R1 R2 B",
        "XR1 R1 R2 B sky130_fd_pr__res_xhigh_po_0p35 L=4",
        ".ends unit_rxpo",
    ],
    "unit_rnd": [
        "* unit_rnd: one segment of res_generic_nd, written by diggmid.netlist",
        "",
        ".subckt unit_rnd R1 R2 B",
        "XR1 R1 R2 B sky130_fd_pr__res_generic_nd W=0.42 L=20",
        ".ends unit_rnd",
    ],
}


@pytest.mark.parametrize("name", sorted(FORMS))
def test_netlist_form(pdk, tmp_path, name):
    entry = SEGMENTS[name]
    _, _, record = resistor.draw(name, entry["model"], entry["w"], entry["l"], pdk)
    netlist.write_resistor(record, tmp_path / f"{name}.spice")
    assert (tmp_path / f"{name}.spice").read_text() == "\n".join(FORMS[name]) + "\n"


def test_netlist_port_order_matches_layout(segment, pdk):
    layout, cell, record, out = segment
    lines = (out / "spice" / f"{record.name}.spice").read_text().splitlines()
    header = next(line for line in lines if line.startswith(".subckt"))
    assert header.split()[2:] == ["R1", "R2", "B"]
    assert set(header.split()[2:]) == set(labels(layout, cell, pdk))


@pytest.mark.parametrize("l, written", [(12.345, "L=12.345"), (100.005, "L=100.005"), (0.51, "L=0.51")])
def test_length_keeps_every_grid_step(pdk, l, written):
    _, _, record = resistor.draw("long", "res_xhigh_po", 0.35, l, pdk)
    assert netlist.resistor_subckt(record).splitlines()[1].endswith(written)


# sizes refused
@pytest.mark.parametrize(
    "model, w, l, message",
    [
        ("res_xhigh_po", 0.35, 4.002, r"L = 4.002 um is off the 5 nm grid"),
        ("res_generic_nd", 0.423, 20.0, r"W = 0.423 um is off the 5 nm grid"),
        ("res_xhigh_po", 0.355, 4.0, r"W = 0.355 um is none of the kit's fixed widths"),
        ("res_xhigh_po", 0.685, 4.0, r"W = 0.685 um is none of the kit's fixed widths"),
        ("res_xhigh_po", 0.35, 0.505, r"L = 0.505 um is under the kit's least length of 0.51 um"),
        ("res_generic_nd", 0.42, 2.095, r"L = 2.095 um is under the kit's least length of 2.1 um"),
        ("res_generic_nd", 0.415, 20.0, r"W = 0.415 um is under the kit's least width of 0.42 um"),
        ("res_nokit_po", 0.35, 4.0, r"unknown resistor model 'res_nokit_po'"),
        ("res_high_po", 0.35, 4.0, r"unknown resistor model 'res_high_po'"),
    ],
)
def test_size_refused(pdk, model, w, l, message):
    with pytest.raises(PdkError, match=message):
        resistor.draw("refused", model, w, l, pdk)


@pytest.mark.parametrize(
    "model, w, l",
    [("res_xhigh_po", 0.35, 0.51), ("res_xhigh_po", 0.69, 4.0), ("res_xhigh_po", 5.73, 4.0), ("res_generic_nd", 0.42, 2.1)],
)
def test_size_at_the_limits_drawn(pdk, model, w, l):
    _, _, record = resistor.draw("edge", model, w, l, pdk)
    assert record.bodies == [(0.0, 0.0, w, l)]


# two in series
def test_series_bodies_one_pitch_apart(series, pdk):
    layout, top, record, _ = series
    _, marker = MATERIAL[record.model]
    bodies = sorted(db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer(marker)))).each(), key=lambda p: p.bbox().left)
    assert len(bodies) == 2
    first, second = (polygon.bbox() for polygon in bodies)
    assert (second.left - first.left) * layout.dbu == pytest.approx(record.pitch, abs=1e-6)
    assert (second.bottom, second.width(), second.height()) == (first.bottom, first.width(), first.height())
    assert record.origins == [(0.0, 0.0), (record.pitch, 0.0)]


def test_series_inner_node_is_one_metal_net(series, pdk):
    layout, top, record, _ = series
    metal = db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer("met1.drawing")))).merged()
    found = labels(layout, top, pdk)
    assert set(found) == {"R1", "R2", "B"}

    # the upper heads of both segments lie on one piece of met1 that holds no port
    (_, first_bottom, _, first_top), _ = record.bodies
    heads = [shape.box for shape in record.shapes if shape.layer == "met1.drawing" and shape.net == "MID"]
    joined = metal.interacting(db.Region(db.DBox(*heads[0]).to_itype(layout.dbu)))
    assert joined.count() == 1
    for box in heads:
        assert (db.Region(db.DBox(*box).to_itype(layout.dbu)) - joined).is_empty()
    assert all(joined.interacting(probe(layout, point)).is_empty() for point in found.values())
    assert joined.bbox().bottom * layout.dbu > (first_bottom + first_top) / 2

    # R1, R2, the inner node and the two taps
    assert metal.count() == 5


def test_series_keeps_urpm_apart(pdk):
    layout, top, _ = resistor.draw_series("apart", "res_xhigh_po", 0.35, 4.0, pdk)
    urpm = sorted(db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer("urpm")))).merged().each(),
                  key=lambda polygon: polygon.bbox().left)
    assert len(urpm) == 2
    assert (urpm[1].bbox().left - urpm[0].bbox().right) * layout.dbu == pytest.approx(resistor.URPM_SPACE)


def test_series_netlist_has_two_devices(series):
    *_, record, out = series
    lines = (out / "spice" / f"{record.name}.spice").read_text().splitlines()
    assert lines[0].startswith(f"* {record.name}: 2 segments of {record.model} in series")
    devices = [line.split() for line in lines if line.startswith("XR")]
    assert [words[:4] for words in devices] == [["XR1", "R1", "MID", "B"], ["XR2", "MID", "R2", "B"]]
    assert {words[4] for words in devices} == {record.device}


def test_series_needs_two_segments(pdk):
    with pytest.raises(resistor.ResistorError, match="at least two segments"):
        resistor.draw_series("lonely", "res_generic_nd", 0.42, 20.0, pdk, segments=1)


# design file and command
def test_builds_every_segment_and_its_series(pdk, tmp_path, capsys):
    records = resistor.build(DESIGN, tmp_path, pdk)
    names = [record.name for record in records]
    assert names == [cell for name in SEGMENTS for cell in (name, resistor.series_name(name))]
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in printed] == names
    for name in names:
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "spice" / f"{name}.spice").read_text().count(".subckt") == 1
        assert '"pitch"' in (tmp_path / "cells" / f"{name}.json").read_text()


def test_command_writes_the_cells(pdk, tmp_path):
    assert main(["resistor", "--design", str(DESIGN), "--out", str(tmp_path)]) == 0
    assert sorted(path.stem for path in (tmp_path / "gds").iterdir()) == sorted(
        ["unit_rxpo", "unit_rxpo_series", "unit_rnd", "unit_rnd_series"])


@pytest.mark.parametrize(
    "design, message",
    [
        ("resistor_missing.toml", "is missing"),
        ("resistor_garbled.toml", "cannot be read"),
        ("resistor_without_length.toml", "unit_rnd .* has no l"),
        ("resistor_width_text.toml", "unit_rnd .* not a number"),
        ("resistor_unknown_model.toml", "unknown resistor model 'res_nokit_po'"),
        ("resistor_xhigh_width.toml", "W = 0.5 um is none of the kit's fixed widths"),
        ("pitch_garbled.toml", "cannot be read"),
        ("array_odd_units.toml", "lists no \\[resistor"),
    ],
)
def test_bad_design_file(pdk, tmp_path, design, message):
    with pytest.raises((resistor.ResistorError, DesignError), match=message):
        resistor.build(CASES / design, tmp_path, pdk)
    assert not any(tmp_path.iterdir())
    with pytest.raises(SystemExit, match=message):
        main(["resistor", "--design", str(CASES / design), "--out", str(tmp_path)])


# the reference's chain
SIZED = Path(__file__).parents[1] / "designs" / "bias_ref.sized.toml"
CHAIN = tomllib.loads(SIZED.read_text())["resistor"]["R"]


@pytest.fixture(scope="module")
def chain(pdk, tmp_path_factory):
    out = tmp_path_factory.mktemp("chain")
    record = arrays.build(SIZED, out, pdk, [resistor.CHAIN])[0].placement
    return (*read_gds(out / "gds" / f"{resistor.CHAIN}.gds"), record, out)


def test_chain_has_a_dummy_at_each_end(chain, pdk):
    layout, top, record, out = chain
    _, marker = MATERIAL[record.model]
    bodies = sorted((polygon.bbox() for polygon in region(layout, top, pdk, marker).each()), key=lambda box: box.left)
    assert len(bodies) == CHAIN["segments"] + 2 == record.segments + len(record.dummies)
    for first, second in zip(bodies, bodies[1:]):
        assert (second.left - first.left) * layout.dbu == pytest.approx(record.pitch, abs=1e-6)
        assert (second.bottom, second.width(), second.height()) == (first.bottom, first.width(), first.height())
    assert record.dummies == [(0.0, 0.0), (round((record.segments + 1) * record.pitch, 4), 0.0)]
    assert [x for x, _ in record.origins] == [box[0] for box in record.bodies]
    assert json.loads((out / "cells" / f"{record.name}.json").read_text())["dummies"] == [[0.0, 0.0], list(record.dummies[1])]


def test_chain_sizes_from_the_sized_design(chain):
    *_, record, _ = chain
    assert (record.model, record.segments, record.w, record.l) == (CHAIN["model"], CHAIN["segments"], CHAIN["w"], CHAIN["l"])


def test_chain_pins_once_each(chain, pdk):
    layout, top, record, _ = chain
    found = labels(layout, top, pdk)
    assert set(found) == {"R1", "R2", "B"}
    assert region(layout, top, pdk, "met1.pin").count() == 3

    # R1 below the first segment of the chain, R2 at the far head of the last, B on the first dummy's tap
    first, last = record.bodies[0], record.bodies[-1]
    assert first[0] < found["R1"].x < first[2] and found["R1"].y < first[1]
    assert last[0] < found["R2"].x < last[2]
    assert (found["R2"].y > last[3]) == (record.segments % 2 == 1)
    taps = region(layout, top, pdk, "tap.drawing")
    assert taps.interacting(probe(layout, found["B"])).bbox().right * layout.dbu < record.bodies[0][0] - record.pitch


def test_chain_dummies_tied_to_body_on_metal(chain, pdk):
    layout, top, record, _ = chain
    metal = region(layout, top, pdk, "met1.drawing").merged()
    found = labels(layout, top, pdk)
    body_piece = metal.interacting(probe(layout, found["B"]))
    for x, _ in record.dummies:
        dummy = db.Region(db.DBox(x, -1.0, x + record.w, record.l + 1.0).to_itype(layout.dbu))
        pieces = metal.interacting(dummy)
        assert pieces.count() == 1
        assert not pieces.interacting(region(layout, top, pdk, "tap.drawing")).is_empty()
        for net in ("R1", "R2"):
            assert pieces.interacting(probe(layout, found[net])).is_empty()
    assert not (body_piece & metal.interacting(db.Region(db.DBox(0, -1.0, record.w, 0).to_itype(layout.dbu)))).is_empty()

    # R1, R2, the inner nodes, a tap for each segment of the chain and one piece for each dummy
    assert metal.count() == 2 + (record.segments - 1) + record.segments + len(record.dummies)


def test_chain_netlist_has_the_chain_and_its_dummies(chain):
    *_, record, out = chain
    lines = (out / "spice" / f"{record.name}.spice").read_text().splitlines()
    assert lines[0].startswith(f"* {record.name}: {record.segments} segments of {record.model} in series")
    assert lines[2] == f".subckt {record.name} R1 R2 B"
    devices = [line.split() for line in lines if line.startswith("X")]
    chained = [words for words in devices if words[0].startswith("XR")]
    dummies = [words for words in devices if words[0].startswith("XD")]
    nodes = ["R1", *(f"MID{index}" for index in range(1, record.segments)), "R2"]
    assert [words[1:4] for words in chained] == [[nodes[index], nodes[index + 1], "B"] for index in range(record.segments)]
    assert [words[:4] for words in dummies] == [["XD1", "B", "B", "B"], ["XD2", "B", "B", "B"]]
    assert {" ".join(words[4:]) for words in devices} == {f"{record.device} W=0.42 L=20"}
    assert len(devices) == record.segments + 2


def test_chain_needs_a_segment(pdk):
    with pytest.raises(resistor.ResistorError, match="at least one segment, not 0"):
        resistor.draw_chain("empty", "res_generic_nd", 0.42, 20.0, 0, pdk)


@pytest.mark.parametrize(
    "sized, message",
    [
        ("chain_zero_segments.toml", "resistor R of .*: segments = 0 must be at least 1"),
        ("chain_garbled.toml", "cannot be read"),
        ("chain_missing.toml", "is missing"),
        ("chain_without_resistor.toml", "names resistor R, which the sized design does not hold"),
        ("chain_length_off_grid.toml", "L = 20.002 um is off the 5 nm grid"),
    ],
)
def test_bad_sized_design(pdk, tmp_path, sized, message):
    with pytest.raises((TilerError, DesignError), match=message):
        arrays.build(CASES / sized, tmp_path, pdk, [resistor.CHAIN])
    assert not any(tmp_path.iterdir())
