import copy
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from diggmid.layout import leaf
from diggmid import netlist
from diggmid.layout import block
from diggmid.layout.leaf import Shape
from diggmid.layout.tiler import TilerError
from diggmid.sizing import sized
from diggmid.topology import OTA, topology

ROOT = Path(__file__).parent.parent
SIZED = ROOT / "designs" / "ota.sized.toml"
DESIGN = tomllib.loads(SIZED.read_text())


@pytest.fixture(scope="module")
def drawn(pdk, tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    tiled, record = block.draw(DESIGN, pdk)
    block.write(tiled, record, folder, "designs/ota.sized.toml")
    return tiled, record, folder


def devices(text):
    """Device lines as (drain, gate, source, body, model, W, L), dummies with every terminal on one net left out."""
    found = Counter()
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            if len(set(words[1:5])) > 1:
                found[tuple(words[1:8])] += 1
    return found


def test_netlist_is_the_schematic_with_dummies(drawn, pdk):
    tiled, record, folder = drawn
    text = (folder / "spice" / "ota.spice").read_text()
    assert ".subckt ota VDD VSS INP INN OUT IABC" in text
    schematic = netlist.ota_subckt(sized.read(SIZED), sized.unit_widths(SIZED, pdk), topology("ota"), leaf.DIFFUSION)
    assert devices(text) == devices(schematic)
    dummies = [line for line in text.splitlines() if line.startswith("X") and len(set(line.split()[1:5])) == 1]
    assert {line.split()[1] for line in dummies} == {"VDD", "VSS"}
    # two a row: the pair in four rows, the other four arrays in two each
    assert len(dummies) == 2 * (4 + 2 + 2 + 2 + 2)


def test_pins_are_labelled_on_metal_in_the_top_cell_only(drawn, pdk):
    tiled, record, folder = drawn
    layout = db.Layout()
    layout.read(str(folder / "gds" / "ota.gds"))
    top = layout.cell("ota")
    labels = {}
    for metal in ("met1", "met2", "met3"):
        index = layout.layer(*pdk.layer(f"{metal}.label"))
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels[shape.text_string] = metal
            point = shape.text_dpos
            drawing = db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer(f"{metal}.drawing"))))
            probe = db.DBox(point.x - 0.005, point.y - 0.005, point.x + 0.005, point.y + 0.005).to_itype(layout.dbu)
            assert not drawing.interacting(db.Region(probe)).is_empty(), shape.text_string
        for child in top.each_child_cell():
            assert layout.cell(child).shapes(index).is_empty()
    assert set(labels) == set(OTA.ports)


def test_arrays_sit_in_their_rows(drawn):
    tiled, record, _ = drawn
    rows = {name: tiled.arrays[name].moved(tiled.arrays[name].ring) for name in block.BOTTOM + block.TOP}
    assert len({round(rows[name][1], 3) for name in block.BOTTOM}) == 1
    assert len({round(rows[name][3], 3) for name in block.TOP}) == 1
    assert min(rows[name][1] for name in block.TOP) > max(rows[name][3] for name in block.BOTTOM)


def test_shared_nets_meet_in_the_channel(drawn):
    tiled, *_ = drawn
    assert tiled.channel_nets == ["D1", "D2", "DC", "OUT", "TAIL"]


def test_floorplan_grows_with_a_patched_count(pdk):
    # mirror B at 1:2, as the 1:2 mirror fault makes it
    design = copy.deepcopy(DESIGN)
    design["device"]["MB2"]["units"] = 8
    design["device"]["MB2"]["w"] = 32.0
    tiled, record = block.draw(design, pdk)
    text = block.netlist(tiled)
    assert sum(1 for line in text.splitlines() if line.startswith("X") and line.split()[1:3] == ["OUT", "D2"]) == 8
    assert not tiled.clashes()


def test_missing_array_is_refused(pdk):
    design = copy.deepcopy(DESIGN)
    del design["array"]["ota_bias"]
    with pytest.raises(TilerError, match="no array ota_bias"):
        block.draw(design, pdk)


@pytest.mark.parametrize("second, net, clash", [
    ((0.7, 0.0, 1.1, 5.0), "B", False),      # 0.3 um apart
    ((0.695, 0.0, 1.095, 5.0), "B", True),   # 0.295 um apart
    ((0.0, 5.295, 0.4, 8.0), "B", True),     # 0.295 um apart, above
    ((0.695, 0.0, 1.095, 5.0), "A", True),   # one net, apart but too close
    ((0.3, 0.0, 0.7, 5.0), "A", False),      # one net, overlapping
])
def test_met3_clashes(pdk, second, net, clash):
    tiled = block.BlockTiler(DESIGN, pdk)
    tiled.pen.shapes = [Shape("met3.drawing", (0.0, 0.0, 0.4, 5.0), "A"), Shape("met3.drawing", second, net)]
    assert bool(tiled.clashes()) is clash
