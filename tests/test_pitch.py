import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from diggmid.design import DesignError
from diggmid.layout import leaf, pitch

CASES = Path(__file__).parent / "cases"
SIZES = Path(__file__).parents[1] / "designs" / "leaf_sizes.toml"
LEAVES = tomllib.loads(SIZES.read_text())["leaf"]
PORTS = "D1 G1 S1 D2 G2 S2 D3 G3 S3 D4 G4 S4 B".split()


@pytest.fixture(scope="module", params=sorted(LEAVES))
def tiled(request, pdk, tmp_path_factory):
    entry = LEAVES[request.param]
    name = pitch.cell_name(request.param)
    layout, top, cell = pitch.tile_two_by_two(name, entry["device"], entry["w"], entry["l"], pdk)
    out = tmp_path_factory.mktemp(name)
    pitch.write(cell, layout, top, out)
    read = db.Layout()
    read.read(str(out / "gds" / f"{name}.gds"))
    return read, read.top_cell(), cell, out


def in_dbu(value, layout):
    return round(value / layout.dbu)


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def test_units_sit_at_the_recorded_pitch(tiled, pdk):
    layout, top, cell, _ = tiled
    assert top.name == cell.name
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer("diff.drawing"))))
    boxes = sorted((box.bottom, box.left, box) for box in (polygon.bbox() for polygon in diffusion.each()))
    assert len(boxes) == 4

    # row by row from the lower left, at the pitch of the leaf drawn alone
    _, _, record = leaf.draw("alone", cell.device, cell.w, cell.l, pdk, pins=False)
    assert cell.pitch == record.pitch
    first = boxes[0][2]
    pitch_x, pitch_y = (in_dbu(value, layout) for value in cell.pitch)
    expected = [(0, 0), (pitch_x, 0), (0, pitch_y), (pitch_x, pitch_y)]
    offsets = [(box.left - first.left, box.bottom - first.bottom) for _, _, box in boxes]
    assert offsets == expected
    assert all(box.width() == first.width() and box.height() == first.height() for _, _, box in boxes)


def test_every_unit_has_its_own_labels(tiled, pdk):
    layout, top, cell, _ = tiled
    found = {}
    for shape in top.shapes(layout.layer(*pdk.layer("met1.label"))).each():
        if shape.is_text():
            found[shape.text_string] = (shape.text.x, shape.text.y)
    assert sorted(found) == sorted(PORTS)

    # every label lies on met1 of its own unit and of no other
    for port, (x, y) in found.items():
        point = (x * layout.dbu, y * layout.dbu)
        nets = {shape.net for shape in cell.shapes if shape.layer == "met1.drawing" and inside(point, shape.box)}
        assert nets == {port}


def test_netlist_has_four_devices(tiled):
    _, _, cell, out = tiled
    lines = (out / "spice" / f"{cell.name}.spice").read_text().splitlines()
    header = next(line for line in lines if line.startswith(".subckt"))
    assert header.split()[1:] == [cell.name] + PORTS
    devices = [line.split() for line in lines if line.startswith("XM")]
    assert len(devices) == 4
    for number, words in enumerate(devices, start=1):
        assert words[:5] == [f"XM{number}", f"D{number}", f"G{number}", f"S{number}", "B"]
        assert words[5] == f"sky130_fd_pr__{cell.device}"
        assert words[6:10] == [f"W={cell.w:.4g}", f"L={cell.l:.4g}", "nf=1", "m=1"]
        # each finger on diffusions of its own, 0.31 um beyond the gate on each side
        area, perimeter = f"{cell.w * 0.31:.6g}", f"{2 * (cell.w + 0.31):.6g}"
        assert words[10:] == [f"ad={area}", f"as={area}", f"pd={perimeter}", f"ps={perimeter}"]
    assert lines[-1] == f".ends {cell.name}"


def test_builds_every_leaf_size(pdk, tmp_path, capsys):
    cells = pitch.build(SIZES, tmp_path, pdk)
    assert [cell.name for cell in cells] == [f"{name}_2x2" for name in LEAVES]
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == len(LEAVES)
    for cell, line in zip(cells, printed):
        assert line.startswith(f"{cell.name}: {cell.device} ")
        assert (tmp_path / "gds" / f"{cell.name}.gds").stat().st_size > 0
        assert (tmp_path / "spice" / f"{cell.name}.spice").read_text().count(".subckt") == 1
        assert '"origins"' in (tmp_path / "cells" / f"{cell.name}.json").read_text()


@pytest.mark.parametrize(
    "design, message",
    [
        ("pitch_missing.toml", "is missing"),
        ("pitch_garbled.toml", "cannot be read"),
        ("pitch_without_length.toml", "size_nlvt_min .* has no l"),
    ],
)
def test_bad_design_file(tmp_path, design, message):
    with pytest.raises(DesignError, match=message):
        pitch.build(CASES / design, tmp_path)
    assert not any(tmp_path.iterdir())
