from pathlib import Path

import klayout.db as db
import pytest

from diggmid.checks.layout import Extraction, LayoutReport, check_ring
from diggmid.design import DesignError
from diggmid.layout import arrays, leaf, single, tiler
from diggmid.topology import BIAS_REF_PULLUP, BIAS_REF_STARTUP, PAIR, TERMINALS, mirror

CASES = Path(__file__).parent / "cases"
SIZED = Path(__file__).parent.parent / "designs" / "bias_ref.sized.toml"
CELLS = {"bias_ref_startup": BIAS_REF_STARTUP, "bias_ref_pullup": BIAS_REF_PULLUP}


@pytest.fixture(scope="module")
def built(pdk, tmp_path_factory):
    folder = tmp_path_factory.mktemp("single")
    drawn = arrays.build(SIZED, folder, pdk, list(CELLS))
    return {item.name: item.placement for item in drawn}, folder


def read_gds(folder, name):
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{name}.gds"))
    return layout, layout.top_cell()


def flat_region(layout, cell, pdk, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer(name)))).merged()


def terminal_points(placement, unit, pdk):
    """The centre of each terminal's met1 on the unit, from a fresh leaf of the same size."""
    *_, record = leaf.draw("probe", placement.model, placement.w, placement.l, pdk)
    x0, y0 = unit.origin
    points = {}
    for terminal in TERMINALS:
        box = next(shape.box for shape in record.shapes if shape.layer == "met1.drawing" and shape.net == terminal)
        points[terminal] = db.DPoint(x0 + (box[0] + box[2]) / 2, y0 + (box[1] + box[3]) / 2)
    return points


def probed_names(extraction, point):
    net = extraction.l2n.probe_net(extraction.deep["met1"], point)
    return [] if net is None else extraction.names(net)


def labels(layout, cell, pdk):
    return {shape.text_string: shape.text_dpos
            for shape in cell.shapes(layout.layer(*pdk.layer("met1.label"))).each(db.Shapes.STexts)}


# the reference's two cells

def test_both_cells_are_written(built):
    placements, folder = built
    assert set(placements) == set(CELLS)
    for name in CELLS:
        for path in (folder / "gds" / f"{name}.gds", folder / "cells" / f"{name}.json",
                     folder / "spice" / f"{name}.spice"):
            assert path.is_file() and path.stat().st_size > 0, path


@pytest.mark.parametrize("name, model, w, l", [
    ("bias_ref_startup", "nfet_03v3_nvt", 0.42, 0.9),
    ("bias_ref_pullup", "pfet_01v8_lvt", 0.42, 20.0),
])
def test_one_unit_between_two_dummies(built, name, model, w, l):
    placements, _ = built
    placement = placements[name]
    assert (placement.model, placement.w, placement.l) == (model, w, l)
    assert placement.pattern == ["A"]
    assert [unit.device for unit in placement.units] == ["dummy", list(CELLS[name].devices)[0], "dummy"]
    assert [unit.column for unit in placement.units] == [0, 1, 2]
    assert {unit.row for unit in placement.units} == {0}


def test_every_unit_has_its_nets(built):
    placements, _ = built
    startup = {unit.name: unit.nets for unit in placements["bias_ref_startup"].units}
    assert startup == {
        "DUMMY_1": dict.fromkeys(TERMINALS, "VSS"),
        "MS_1": {"D": "PG", "G": "SG", "S": "NG", "B": "VSS"},
        "DUMMY_2": dict.fromkeys(TERMINALS, "VSS"),
    }
    pullup = {unit.name: unit.nets for unit in placements["bias_ref_pullup"].units}
    assert pullup == {
        "DUMMY_1": dict.fromkeys(TERMINALS, "VDD"),
        "MSP_1": {"D": "SG", "G": "NG", "S": "VDD", "B": "VDD"},
        "DUMMY_2": dict.fromkeys(TERMINALS, "VDD"),
    }


@pytest.mark.parametrize("name", list(CELLS))
def test_record_holds_every_drawn_shape(built, pdk, name):
    placements, folder = built
    layout, cell = read_gds(folder, name)
    for layer in ("diff.drawing", "poly.drawing", "tap.drawing", "li1.drawing", "met1.drawing", "via.drawing",
                  "met2.drawing", "licon1.drawing", "mcon.drawing"):
        recorded = db.Region()
        for shape in placements[name].shapes:
            if shape.layer == layer:
                recorded.insert(db.DBox(*shape.box).to_itype(layout.dbu))
        drawn = flat_region(layout, cell, pdk, layer)
        assert not drawn.is_empty(), layer
        assert (recorded.merged() ^ drawn).is_empty(), layer


@pytest.mark.parametrize("name", list(CELLS))
def test_pins_are_the_ports_on_their_own_columns(built, pdk, name):
    placements, folder = built
    topology = CELLS[name]
    layout, cell = read_gds(folder, name)
    found = labels(layout, cell, pdk)
    assert set(found) == set(topology.ports)

    # one met1 column for each port off the rail, each holding exactly one pin
    columns = [shape for shape in placements[name].shapes if shape.layer == "met1.pin"]
    assert sorted(shape.net for shape in columns) == sorted(topology.ports)
    signals = [shape for shape in columns if shape.net != topology.rail]
    assert len({shape.box for shape in signals}) == len(topology.ports) - 1
    for shape in signals:
        point = found[shape.net]
        assert shape.box[0] <= point.x <= shape.box[2] and shape.box[1] <= point.y <= shape.box[3]

    for child in cell.each_child_cell():
        assert layout.cell(child).shapes(layout.layer(*pdk.layer("met1.label"))).is_empty()


@pytest.mark.parametrize("name", list(CELLS))
def test_every_terminal_reaches_its_pin(built, pdk, name):
    placements, folder = built
    placement = placements[name]
    layout, cell = read_gds(folder, name)
    extraction = Extraction(layout, cell, pdk)
    for unit in placement.units:
        for terminal, point in terminal_points(placement, unit, pdk).items():
            assert probed_names(extraction, point) == [unit.nets[terminal]], (unit.name, terminal)


@pytest.mark.parametrize("name", list(CELLS))
def test_ring_is_closed_and_on_the_rail(built, pdk, name):
    placements, folder = built
    rail = CELLS[name].rail
    layout, cell = read_gds(folder, name)
    extraction = Extraction(layout, cell, pdk)
    report = LayoutReport(path=name, cell=name, devices=[], ring_net=rail, limit_nm=0.0)
    check_ring(extraction, extraction.gates, report)
    assert not report.failures, report.failures
    assert report.ring_net_found == rail
    assert [ring.enclosed for ring in report.rings] == [3, 3, 3]
    assert all(min(counts.values()) > 0 for counts in report.cuts.values())


def test_native_cell_sits_in_one_thick_oxide_region(built, pdk):
    # the ring's tap must be as thick as the leaf's, or Magic sees thin-oxide tap against thick
    _, folder = built
    layout, cell = read_gds(folder, "bias_ref_startup")
    thick = flat_region(layout, cell, pdk, "hvi.drawing")
    assert thick.count() == 1
    for layer in ("tap.drawing", "diff.drawing"):
        assert (flat_region(layout, cell, pdk, layer) - thick).is_empty(), layer
    assert flat_region(layout, cell, pdk, "areaid.lvNative").count() == 3


def test_pullup_has_one_well_and_an_ntap_ring(built, pdk):
    _, folder = built
    layout, cell = read_gds(folder, "bias_ref_pullup")
    well, tap = flat_region(layout, cell, pdk, "nwell.drawing"), flat_region(layout, cell, pdk, "tap.drawing")
    assert well.count() == 1
    assert (tap - well).is_empty() and (flat_region(layout, cell, pdk, "diff.drawing") - well).is_empty()
    assert (tap & flat_region(layout, cell, pdk, "psdm.drawing")).is_empty()
    assert (tap - flat_region(layout, cell, pdk, "nsdm.drawing")).is_empty()


@pytest.mark.parametrize("name", list(CELLS))
def test_netlist_follows_the_topology(built, name):
    placements, folder = built
    topology = CELLS[name]
    device = list(topology.devices)[0]
    lines = (folder / "spice" / f"{name}.spice").read_text().splitlines()
    assert next(line for line in lines if line.startswith(".subckt")).split()[2:] == list(topology.ports)
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == len(placements[name].units) == 3
    terminals = [tuple(line[1:5]) for line in devices]
    assert terminals.count(tuple(topology.devices[device][terminal] for terminal in TERMINALS)) == 1
    assert terminals.count((topology.rail,) * 4) == 2
    placement = placements[name]
    assert all(f"W={placement.w:g}" in line and f"L={placement.l:g}" in line for line in map(" ".join, devices))


# sizes from the sized design

def test_unit_counts_follow_the_sized_design(pdk, tmp_path):
    placements = {item.name: item.placement
                  for item in arrays.build(CASES / "single_sized_more_units.toml", tmp_path, pdk, list(CELLS))}
    startup, pullup = placements["bias_ref_startup"], placements["bias_ref_pullup"]
    assert [unit.device for unit in startup.units] == ["dummy", "MS", "MS", "dummy"]
    assert (startup.w, startup.l) == (0.42, 0.9)
    assert [unit.device for unit in pullup.units] == ["dummy", "MSP", "MSP", "MSP", "dummy"]
    assert (pullup.w, pullup.l) == (0.5, 4.0)
    assert all(unit.nets == {"D": "PG", "G": "SG", "S": "NG", "B": "VSS"}
               for unit in startup.units if unit.device == "MS")

    # every finger on the pins of its nets
    for name, placement in placements.items():
        layout, cell = read_gds(tmp_path, name)
        extraction = Extraction(layout, cell, pdk)
        for unit in placement.units:
            for terminal, point in terminal_points(placement, unit, pdk).items():
                assert probed_names(extraction, point) == [unit.nets[terminal]], (name, unit.name, terminal)


@pytest.mark.parametrize("case, error, message", [
    ("single_sized_missing.toml", DesignError, "is missing"),
    ("single_sized_garbled.toml", DesignError, "cannot be read"),
    ("single_sized_without_ms.toml", tiler.TilerError, "names device MS, which the sized design does not hold"),
])
def test_sized_design_that_cannot_be_read_fails(pdk, tmp_path, case, error, message):
    with pytest.raises(error, match=message):
        arrays.build(CASES / case, tmp_path, pdk, list(CELLS))
    assert not list(tmp_path.iterdir())


# refusals

@pytest.mark.parametrize("topology", [PAIR, mirror("two_mirror", "MA", "MB", "n")])
def test_two_devices_are_refused(pdk, topology):
    with pytest.raises(tiler.TilerError, match="draws one device, not 2"):
        single.tile_single("two", topology, "nfet_01v8_lvt", 0.42, 1.0, 1, pdk)


def test_no_units_are_refused(pdk):
    with pytest.raises(tiler.TilerError, match="at least one unit"):
        single.tile_single("bias_ref_startup", BIAS_REF_STARTUP, "nfet_03v3_nvt", 0.42, 0.9, 0, pdk)


def test_pmos_on_the_ground_rail_is_refused(pdk):
    with pytest.raises(tiler.TilerError, match="ring on VDD"):
        single.tile_single("bias_ref_startup", BIAS_REF_STARTUP, "pfet_01v8_lvt", 0.42, 1.0, 1, pdk)
