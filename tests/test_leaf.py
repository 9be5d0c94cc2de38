import time

import klayout.db as db
import pytest

from diggmid import netlist
from diggmid.layout import leaf
from diggmid.pdk import PdkError

UNITS = [("unit_nlvt", "nfet_01v8_lvt"), ("unit_plvt", "pfet_01v8_lvt")]


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, cell, pdk, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer(name))))


def labels(layout, cell, pdk, name):
    found = {}
    for shape in cell.shapes(layout.layer(*pdk.layer(name))).each():
        if shape.is_text():
            found[shape.text_string] = shape.text_dpos
    return found


@pytest.fixture
def drawn(pdk, tmp_path):
    def make(name, device, w, l):
        layout, cell, record = leaf.draw(name, device, w, l, pdk)
        leaf.write(record, layout, cell, tmp_path / f"{name}.gds")
        return (*read_gds(tmp_path / f"{name}.gds"), record)

    return make


@pytest.mark.parametrize("name, device", UNITS)
@pytest.mark.parametrize("w, l", [(4.0, 2.0), (1.0, 3.5), (0.42, 0.35)])
def test_gate_area_and_orientation(drawn, pdk, name, device, w, l):
    layout, cell, _ = drawn(name, device, w, l)
    dbu = layout.dbu
    gate = region(layout, cell, pdk, "poly.drawing") & region(layout, cell, pdk, "diff.drawing")
    assert gate.count() == 1
    assert gate.area() * dbu * dbu == pytest.approx(w * l, abs=1e-6)

    # channel runs along x: the poly crosses the diffusion over L, and diffusion shows on both sides
    box = gate.bbox()
    assert box.width() * dbu == pytest.approx(l, abs=1e-6)
    assert box.height() * dbu == pytest.approx(w, abs=1e-6)
    source_drain = region(layout, cell, pdk, "diff.drawing") - region(layout, cell, pdk, "poly.drawing")
    assert source_drain.count() == 2


@pytest.mark.parametrize("name, device", UNITS)
def test_threshold_and_well_layers(drawn, pdk, name, device):
    layout, cell, _ = drawn(name, device, 4.0, 2.0)
    gate = region(layout, cell, pdk, "poly.drawing") & region(layout, cell, pdk, "diff.drawing")
    assert (gate - region(layout, cell, pdk, "lvtn.drawing")).is_empty()
    well = region(layout, cell, pdk, "nwell.drawing")
    if device.startswith("pfet"):
        assert (gate - well).is_empty()
        assert (region(layout, cell, pdk, "tap.drawing") - well).is_empty()
    else:
        assert well.is_empty()


@pytest.mark.parametrize("name, device", UNITS)
def test_pitch_by_hand(drawn, name, device):
    # across: source and drain take 0.06 + 0.17 + 0.08 um each, and neighbours keep 0.27 um of space
    # up: tap of 0.41 um, 0.46 um to the diffusion, W, then 0.25 + 0.17 + 0.08 um of gate head
    *_, record = drawn(name, device, 4.0, 2.0)
    assert record.pitch[0] == pytest.approx(2 * 0.31 + 2.0 + 0.27)
    assert record.pitch[1] == pytest.approx(0.41 + 0.46 + 4.0 + 0.5 + 0.27)


def probe(layout, point):
    return db.Region(db.DBox(point.x - 0.005, point.y - 0.005, point.x + 0.005, point.y + 0.005).to_itype(layout.dbu))


@pytest.mark.parametrize("name, device", UNITS)
def test_labels_sit_on_their_terminals(drawn, pdk, name, device):
    layout, cell, record = drawn(name, device, 4.0, 2.0)
    found = labels(layout, cell, pdk, "met1.label")
    assert set(found) == set(record.ports)
    metal = region(layout, cell, pdk, "met1.drawing")
    for point in found.values():
        assert metal.interacting(probe(layout, point)).count() == 1

    gate_x0, gate_y0, gate_x1, gate_y1 = record.gate
    assert found["S"].x < gate_x0 and gate_y0 < found["S"].y < gate_y1
    assert found["D"].x > gate_x1 and gate_y0 < found["D"].y < gate_y1
    assert found["G"].y > gate_y1
    assert region(layout, cell, pdk, "tap.drawing").interacting(probe(layout, found["B"])).count() == 1


@pytest.mark.parametrize("name, device", UNITS)
def test_netlist_port_order_matches_layout(drawn, pdk, tmp_path, name, device):
    layout, cell, record = drawn(name, device, 4.0, 2.0)
    path = tmp_path / f"{name}.spice"
    netlist.write_leaf(record, leaf.diffusion(record), path)
    header = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
    ports = header.split()[2:]
    assert ports == list(record.ports) == ["D", "G", "S", "B"]
    assert set(ports) == set(labels(layout, cell, pdk, "met1.label"))
    device_line = next(line for line in path.read_text().splitlines() if line.startswith("XM1"))
    assert device_line.split()[1:5] == ports
    assert f"sky130_fd_pr__{device}" in device_line
    assert "W=4 L=2" in device_line


def test_same_drawing_writes_same_bytes(pdk, tmp_path):
    # the header's time has whole seconds, so the second copy is written in a later second
    paths = [tmp_path / "first.gds", tmp_path / "second.gds"]
    for path in paths:
        layout, cell, record = leaf.draw("unit_nlvt", "nfet_01v8_lvt", 4.0, 2.0, pdk)
        leaf.write(record, layout, cell, path)
        time.sleep(1.1)
    assert paths[0].read_bytes() == paths[1].read_bytes()


@pytest.mark.parametrize("l", [0.5, 0.9])
def test_native_layers(drawn, pdk, l):
    layout, cell, _ = drawn("unit_nnvt", "nfet_03v3_nvt", 0.42, l)
    dbu = layout.dbu
    diffusion = region(layout, cell, pdk, "diff.drawing")
    tap = region(layout, cell, pdk, "tap.drawing")
    gate = region(layout, cell, pdk, "poly.drawing") & diffusion
    assert gate.area() * dbu * dbu == pytest.approx(0.42 * l, abs=1e-6)
    for name in ("lvtn.drawing", "areaid.lvNative", "hvi.drawing", "hvntm.drawing"):
        assert (gate - region(layout, cell, pdk, name)).is_empty(), name

    # thick oxide 0.18 um round every diffusion, the tip implant 0.185 um round the n+ diffusion only
    margin = round(0.18 / dbu)
    assert ((diffusion + tap).sized(margin) - region(layout, cell, pdk, "hvi.drawing")).is_empty()
    tip = region(layout, cell, pdk, "hvntm.drawing")
    assert (diffusion.sized(round(0.185 / dbu)) - tip).is_empty()
    assert (tip & tap.sized(round(0.185 / dbu))).is_empty()
    assert region(layout, cell, pdk, "nwell.drawing").is_empty()


def test_thin_oxide_leaf_has_no_native_layers(drawn, pdk):
    layout, cell, _ = drawn("unit_nlvt", "nfet_01v8_lvt", 4.0, 2.0)
    for name in ("areaid.lvNative", "hvi.drawing", "hvntm.drawing"):
        assert region(layout, cell, pdk, name).is_empty(), name


def test_native_pitch_by_hand(drawn):
    # as the lvt finger, with 0.30 um between thick-oxide diffusions instead of 0.27 um
    *_, record = drawn("unit_nnvt", "nfet_03v3_nvt", 0.42, 0.9)
    assert record.pitch[0] == pytest.approx(2 * 0.31 + 0.9 + 0.30)
    assert record.pitch[1] == pytest.approx(0.41 + 0.46 + 0.42 + 0.5 + 0.30)


@pytest.mark.parametrize("l", [0.45, 0.95])
def test_native_outside_its_bins_refused(pdk, l):
    with pytest.raises(PdkError, match="outside the model bins"):
        leaf.draw("unit_nnvt", "nfet_03v3_nvt", 0.42, l, pdk)


def test_short_lvt_refused(pdk):
    with pytest.raises(PdkError, match="L = 0.3 um"):
        leaf.draw("unit_nlvt", "nfet_01v8_lvt", 4.0, 0.3, pdk)


@pytest.mark.parametrize("start, stop", [(0.06, 1.175), (0.06, 2.285), (0.355, 0.725), (0.12, 20.5)])
def test_cut_row_keeps_pitch_grid_and_enclosure(start, stop):
    centres = leaf.cut_row(start, stop)
    steps = [round(b - a, 4) for a, b in zip(centres, centres[1:])]
    assert set(steps) <= {leaf.CUT_PITCH}
    assert all(abs(c / 0.005 - round(c / 0.005)) < 1e-6 for c in centres)
    assert centres[0] - leaf.CUT / 2 >= start - 1e-9
    assert centres[-1] + leaf.CUT / 2 <= stop + 1e-9
