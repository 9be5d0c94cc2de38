import klayout.db as db
import pytest

from diggmid import netlist
from diggmid.checks.layout import check_pair
from diggmid.layout import leaf, tiler
from diggmid.pdk import PdkError
from diggmid.topology import PAIR

TRIAL = dict(device="nfet_01v8_lvt", w=4.0, l=2.0, units=10, rows=2)


@pytest.fixture(scope="module")
def pair(pdk, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    layout, cell, placement = tiler.tile_pair("ota_pair", PAIR, pdk=pdk, **TRIAL)
    leaf.write(placement, layout, cell, folder / "ota_pair.gds", folder / "ota_pair.json")
    netlist.write_array(placement, PAIR, leaf.DIFFUSION, folder / "ota_pair.spice")
    read = db.Layout()
    read.read(str(folder / "ota_pair.gds"))
    return read, read.top_cell(), placement, folder


def flat_region(layout, cell, pdk, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer(name)))).merged()


def test_trial_pattern_is_abba_over_baab():
    assert tiler.centred_pattern(10, 2) == ["ABBAABBAAB", "BAABBAABBA"]


@pytest.mark.parametrize("units", range(2, 42, 2))
def test_every_even_count_is_centred(units):
    for rows in range(1, 9):
        if (2 * units) % rows:
            continue
        pattern = tiler.centred_pattern(units, rows)
        cells = [(row, column, letter) for row, line in enumerate(pattern) for column, letter in enumerate(line)]
        for letter in "AB":
            mine = [(row, column) for row, column, found in cells if found == letter]
            assert len(mine) == units
            assert sum(row for row, _ in mine) * 2 == units * (rows - 1)
            assert sum(column for _, column in mine) * 2 == units * (len(pattern[0]) - 1)


@pytest.mark.parametrize("units, rows, message", [
    (5, 2, "must be even"),
    (0, 1, "must be even"),
    (10, 3, "do not fill 3 rows"),
])
def test_counts_that_cannot_be_centred_are_refused(units, rows, message):
    with pytest.raises(tiler.TilerError, match=message):
        tiler.centred_pattern(units, rows)


def test_dummies_at_every_row_end(pair):
    *_, placement, _ = pair
    columns = max(unit.column for unit in placement.units)
    for unit in placement.units:
        at_end = unit.column in (0, columns)
        assert (unit.device == "dummy") == at_end
        if at_end:
            assert set(unit.nets.values()) == {"VSS"}
    assert sum(unit.device == "M1" for unit in placement.units) == 10
    assert sum(unit.device == "M2" for unit in placement.units) == 10


def test_record_holds_every_drawn_shape(pair, pdk):
    layout, cell, placement, _ = pair
    for name in ("diff.drawing", "poly.drawing", "tap.drawing", "li1.drawing", "met1.drawing",
                 "via.drawing", "met2.drawing", "licon1.drawing", "mcon.drawing"):
        recorded = db.Region()
        for shape in placement.shapes:
            if shape.layer == name:
                recorded.insert(db.DBox(*shape.box).to_itype(layout.dbu))
        drawn = flat_region(layout, cell, pdk, name)
        assert not drawn.is_empty(), name
        assert (recorded.merged() ^ drawn).is_empty(), name


def test_every_routed_shape_names_its_net(pair):
    *_, placement, _ = pair
    nets = set(PAIR.ports)
    for shape in placement.shapes:
        if shape.layer in ("met2.drawing", "via.drawing", "met1.pin"):
            assert shape.net in nets


def test_pins_are_the_ports_on_metal(pair, pdk):
    layout, cell, placement, _ = pair
    metal = flat_region(layout, cell, pdk, "met1.drawing")
    found = {}
    for shape in cell.shapes(layout.layer(*pdk.layer("met1.label"))).each():
        found[shape.text_string] = shape.text_dpos
    assert set(found) == set(PAIR.ports)
    for point in found.values():
        probe = db.DBox(point.x - 0.005, point.y - 0.005, point.x + 0.005, point.y + 0.005).to_itype(layout.dbu)
        assert metal.interacting(db.Region(probe)).count() == 1
    for child in cell.each_child_cell():
        texts = layout.cell(child).shapes(layout.layer(*pdk.layer("met1.label")))
        assert texts.is_empty()


def test_netlist_follows_the_topology(pair):
    *_, placement, folder = pair
    lines = (folder / "ota_pair.spice").read_text().splitlines()
    header = next(line for line in lines if line.startswith(".subckt"))
    assert header.split()[2:] == list(PAIR.ports)
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == len(placement.units) == 24
    terminals = {line[0]: tuple(line[1:5]) for line in devices}
    assert sum(nets == ("D1", "INN", "TAIL", "VSS") for nets in terminals.values()) == 10
    assert sum(nets == ("D2", "INP", "TAIL", "VSS") for nets in terminals.values()) == 10
    assert sum(nets == ("VSS",) * 4 for nets in terminals.values()) == 4
    assert all("sky130_fd_pr__nfet_01v8_lvt" in line and "W=4" in line and "L=2" in line for line in devices)


def test_placement_centroids_by_hand(pair):
    # Active units sit in columns 1 to 10 at 2.89 um, so both devices centre on column 5.5 (15.895 um).
    # The row pitch is the gate strap centre (4.335 um), the INP track above it (0.32 + 0.2 um) and half a
    # track (0.16 um), 0.3 um of space and the tap metal 0.81 um under the next row: 6.125 um, centred at half.
    *_, placement, _ = pair
    for device in ("M1", "M2"):
        origins = [unit.origin for unit in placement.units if unit.device == device]
        assert sum(x for x, _ in origins) / len(origins) == pytest.approx(15.895, abs=1e-9)
        assert sum(y for _, y in origins) / len(origins) == pytest.approx(6.125 / 2, abs=1e-9)


def test_pmos_units_are_refused(pdk):
    with pytest.raises(tiler.TilerError, match="pfet_01v8_lvt"):
        tiler.tile_pair("ota_pair", PAIR, "pfet_01v8_lvt", 4.0, 2.0, 10, 2, pdk)


def test_widths_under_the_model_bins_are_refused(pdk):
    with pytest.raises(PdkError, match="outside the model bins"):
        tiler.tile_pair("ota_pair", PAIR, "nfet_01v8_lvt", 0.36, 2.0, 10, 2, pdk)


def test_wide_units_keep_their_tracks_on_met2(pair):
    *_, placement, _ = pair
    assert not [shape for shape in placement.shapes if shape.layer in ("via2.drawing", "met3.drawing")]


def test_one_micron_units_pass_the_layout_check(pdk, tmp_path):
    layout, cell, placement = tiler.tile_pair("ota_pair", PAIR, "nfet_01v8_lvt", 1.0, 2.0, 10, 2, pdk)
    leaf.write(placement, layout, cell, tmp_path / "ota_pair.gds")
    report = check_pair(tmp_path / "ota_pair.gds", pdk)
    assert report.passed, report.failures
    assert [figures.gates for figures in report.devices] == [10, 10]
    assert any(shape.layer == "met3.drawing" for shape in placement.shapes)


def test_drawn_pair_passes_the_layout_check(pair, pdk):
    *_, folder = pair
    report = check_pair(folder / "ota_pair.gds", pdk)
    assert report.passed, report.failures
    assert report.distance_nm == pytest.approx(0.0, abs=1e-6)
    assert [figures.gates for figures in report.devices] == [10, 10]


@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_drawn_ring_cut_by_one_grid_step_fails(pair, pdk, tmp_path, layer):
    # a slit of 5 nm across the ring's left side, between the two rows' rungs
    layout, cell, placement, folder = pair
    copy = db.Layout()
    copy.read(str(folder / "ota_pair.gds"))
    top = copy.top_cell()
    top.flatten(-1, True)
    index = copy.layer(*pdk.layer(f"{layer}.drawing"))
    left = min(shape.box[0] for shape in placement.shapes if shape.layer == "tap.drawing")
    slit = db.Region(db.DBox(left - 0.1, 3.0, left + 0.45, 3.005).to_itype(copy.dbu))
    kept = db.Region(top.shapes(index)) - slit
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
    copy.write(str(tmp_path / "cut.gds"))
    report = check_pair(tmp_path / "cut.gds", pdk)
    assert not report.passed
    assert any(f"no closed guard ring in {layer}" in failure for failure in report.failures)



def test_rungs_keep_their_implant_off_the_diffusion(pdk):
    # a 20 um finger has tap columns whose psdm runs the full height, beside the row's own tap implant
    layout, cell, _ = tiler.tile_pair("ota_pair", PAIR, "nfet_01v8_lvt", 20.0, 2.0, 2, 2, pdk)
    implant = flat_region(layout, cell, pdk, "psdm.drawing")
    assert (implant & flat_region(layout, cell, pdk, "diff.drawing")).is_empty()
    assert (flat_region(layout, cell, pdk, "tap.drawing") - implant).is_empty()

def test_minimum_area_units_can_be_tiled(pdk, tmp_path):
    layout, cell, placement = tiler.tile_pair("ota_pair", PAIR, "nfet_01v8_lvt", 0.42, 0.35, 2, 2, pdk)
    leaf.write(placement, layout, cell, tmp_path / "ota_pair.gds")
    devices = [unit.device for unit in placement.units]
    assert (devices.count("M1"), devices.count("M2"), devices.count("dummy")) == (2, 2, 4)

    # source and drain on met3, every via2 and met3 shape in the record with its net
    read = db.Layout()
    read.read(str(tmp_path / "ota_pair.gds"))
    for name in ("via2.drawing", "met3.drawing", "met2.drawing"):
        recorded = db.Region()
        for shape in placement.shapes:
            if shape.layer == name:
                assert shape.net in ("D1", "D2", "TAIL", "INN", "INP"), shape
                recorded.insert(db.DBox(*shape.box).to_itype(read.dbu))
        drawn = flat_region(read, read.top_cell(), pdk, name)
        assert not drawn.is_empty(), name
        assert (recorded.merged() ^ drawn).is_empty(), name
    tracks = {shape.net for shape in placement.shapes if shape.layer == "met3.drawing"}
    assert tracks == {"D1", "D2", "TAIL"}

    # The row pitch is the INP track's top (1.435 um), a track gap of 0.2 um and the D2 stub's reach under the
    # next row's origin (1.235 um), 2.87 um.
    assert sorted({unit.origin[1] for unit in placement.units}) == [0.0, 2.87]

    report = check_pair(tmp_path / "ota_pair.gds", pdk)
    assert report.passed, report.failures
    assert [figures.gates for figures in report.devices] == [2, 2]
