import json
import random

import klayout.db as db
import pytest

from diggmid.checks.layout import LayoutInputError, check_array, check_in_block, read_shapes
from diggmid.cli import main

SIZED = "designs/ota.sized.toml"
PAIR_DEVICES = (("M1", "INN", None), ("M2", "INP", None))
SEEDS = range(7301, 7341)


@pytest.fixture(scope="module")
def built(pdk, tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    assert main(["array", "--design", SIZED, "--out", str(out)]) == 0
    assert main(["block", "--design", SIZED, "--out", str(out)]) == 0
    return out


def check(pdk, gds, record):
    return check_array(gds, pdk, PAIR_DEVICES, (16, 16), "VSS", record=record)


def mutated(pdk, built, tmp_path, change):
    """A flat copy of the pair's GDS with one change made to it."""
    layout = db.Layout()
    layout.read(str(built / "gds" / "ota_pair.gds"))
    top = layout.top_cell()
    top.flatten(-1, True)
    change(layout, top)
    path = tmp_path / "mutant.gds"
    layout.write(str(path))
    return path


def recorded(built, layer, net):
    record = json.loads((built / "cells" / "ota_pair.json").read_text())
    return [shape["box"] for shape in record["shapes"] if shape["layer"] == f"{layer}.drawing" and shape["net"] == net]


def replace_box(pdk, layer, old, new=None):
    def change(layout, top):
        shapes = top.shapes(layout.layer(*pdk.layer(f"{layer}.drawing")))
        target = db.DBox(*old).to_itype(layout.dbu)
        for shape in shapes.each():
            if shape.bbox() == target:
                shapes.erase(shape)
                break
        else:
            raise AssertionError(f"no {layer} box at {old}")
        if new is not None:
            shapes.insert(db.DBox(*new))
    return change


def test_clean_pair_passes(pdk, built):
    report = check(pdk, built / "gds" / "ota_pair.gds", built / "cells" / "ota_pair.json")
    assert report.passed, report.failures


def test_cut_deleted_from_a_drain_strip_fails(pdk, built, tmp_path):
    box = recorded(built, "mcon", "D1")[3]
    report = check(pdk, mutated(pdk, built, tmp_path, replace_box(pdk, "mcon", box)), built / "cells" / "ota_pair.json")
    assert "1 mcon cut of the placement record missing" in " ".join(report.failures)


@pytest.mark.parametrize("shift", [0.005, 0.15])
def test_cut_moved_fails(pdk, built, tmp_path, shift):
    box = recorded(built, "licon1", "TAIL")[2]
    moved = (box[0], box[1] + shift, box[2], box[3] + shift)
    report = check(pdk, mutated(pdk, built, tmp_path, replace_box(pdk, "licon1", box, moved)),
                   built / "cells" / "ota_pair.json")
    text = " ".join(report.failures)
    assert "licon1 cut of the placement record missing" in text
    assert "licon1 cut where the placement record has none" in text


def test_metal_moved_within_the_rules_fails(pdk, built, tmp_path):
    box = recorded(built, "met2", "D1")[0]
    moved = (box[0] + 0.1, box[1], box[2] + 0.1, box[3])
    report = check(pdk, mutated(pdk, built, tmp_path, replace_box(pdk, "met2", box, moved)),
                   built / "cells" / "ota_pair.json")
    assert any(failure.startswith("met2 differs from the placement record") for failure in report.failures)


@pytest.mark.parametrize("content", ["", "{not json", '{"shapes": [{"layer": "mcon.drawing", "box": [1, 2]}]}'])
def test_garbled_record_fails(pdk, built, tmp_path, content):
    path = tmp_path / "record.json"
    path.write_text(content)
    with pytest.raises(LayoutInputError, match="cannot be read"):
        check(pdk, built / "gds" / "ota_pair.gds", path)


def test_missing_record_fails(pdk, built, tmp_path):
    with pytest.raises(LayoutInputError, match="does not exist"):
        read_shapes(tmp_path / "missing.json")


def merged(path, pdk, layer):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*pdk.layer(f"{layer}.drawing")))).merged()


def test_mutant_draw(pdk, built, tmp_path):
    """Single-shape mutations of the pair, one a seed: every one on a cut or metal layer that the record
    holds is caught, whether it deletes, moves or resizes the shape. A mutation that leaves the merged layer
    as it was (a leaf's tap metal under the row's own strip, say) changes nothing and is not counted."""
    layers = ("licon1", "mcon", "via", "li1", "met1", "met2")
    record = json.loads((built / "cells" / "ota_pair.json").read_text())
    candidates = [shape for shape in record["shapes"] if shape["layer"] in {f"{name}.drawing" for name in layers}]
    missed, unchanged = [], []
    clean = {name: merged(built / "gds" / "ota_pair.gds", pdk, name) for name in layers}
    for seed in SEEDS:
        draw = random.Random(seed)
        shape = draw.choice(candidates)
        layer = shape["layer"].split(".")[0]
        box = shape["box"]
        kind = draw.choice(("delete", "move", "resize"))
        step = draw.choice((0.005, 0.05, 0.15))
        new = {"delete": None,
               "move": (box[0] + step, box[1], box[2] + step, box[3]),
               "resize": (box[0], box[1], box[2] + step, box[3])}[kind]
        path = mutated(pdk, built, tmp_path, replace_box(pdk, layer, box, new))
        if (merged(path, pdk, layer) ^ clean[layer]).is_empty():
            unchanged.append(seed)
        elif check(pdk, path, built / "cells" / "ota_pair.json").passed:
            missed.append((seed, kind, layer, box))
    assert missed == [], missed
    assert len(unchanged) < len(SEEDS) // 4


def test_block_pair_passes_in_place(pdk, built):
    report = check_in_block(built / "gds" / "ota.gds", "ota_pair", pdk, PAIR_DEVICES, (16, 16), "VSS",
                            built / "cells" / "ota_pair.json")
    assert report.passed, report.failures
    assert report.cell == "ota/ota_pair"


def test_block_without_the_array_fails(pdk, built):
    with pytest.raises(LayoutInputError, match="holds no cell ota_nothing"):
        check_in_block(built / "gds" / "ota.gds", "ota_nothing", pdk, PAIR_DEVICES, (16, 16), "VSS",
                       built / "cells" / "ota_pair.json")
