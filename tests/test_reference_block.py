import copy
import hashlib
import os
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from diggmid.layout import leaf
from diggmid import netlist
from diggmid.checks.layout import run_design
from diggmid.cli import main
from diggmid.layout import block
from diggmid.layout.tiler import TilerError
from diggmid.sizing import reference
from diggmid.topology import BIAS_REF, BIAS_REF_RESISTOR

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SIZED = ROOT / "designs" / "bias_ref.sized.toml"
DESIGN = tomllib.loads(SIZED.read_text())
INNER = {"NG", "PG", "NR", "SG"}


@pytest.fixture(scope="module")
def drawn(pdk, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_ref")
    tiled, record = block.draw(DESIGN, pdk)
    block.write(tiled, record, folder, "designs/bias_ref.sized.toml")
    return tiled, record, folder


def device_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def transistors(lines):
    return [words for words in lines if "fet" in words[5]]


def resistors(lines):
    return [words for words in lines if "res_" in words[4]]


def real(lines, terminals):
    """(nets, model and sizes) of every line whose terminals are not all on one net."""
    return Counter(tuple(words[1:]) for words in lines if len(set(words[1:terminals + 1])) > 1)


def test_floorplan_is_picked_by_the_sized_design(drawn):
    tiled, record, _ = drawn
    assert tiled.name == record.name == "bias_ref"
    assert record.ports == BIAS_REF.ports


def test_netlist_holds_every_unit_and_segment(drawn):
    tiled, record, folder = drawn
    text = (folder / "spice" / "bias_ref.spice").read_text()
    assert ".subckt bias_ref VDD VSS IOUT" in text
    size, unit_w = reference.read(SIZED)
    schematic = netlist.reference_subckt(size, unit_w, BIAS_REF, BIAS_REF_RESISTOR, leaf.DIFFUSION)
    drawn_lines, schematic_lines = device_lines(text), device_lines(schematic)
    assert real(transistors(drawn_lines), 4) == real(transistors(schematic_lines), 4)

    # the chain: every segment in series from NR to VSS, bodies on VSS, at the schematic's size
    chain = [words for words in resistors(drawn_lines) if len(set(words[1:4])) > 1]
    assert len(chain) == size.segments
    assert {tuple(words[3:]) for words in chain} == {tuple(words[3:]) for words in resistors(schematic_lines)}
    ends = Counter(node for words in chain for node in words[1:3])
    assert ends.pop("NR") == 1 and ends.pop("VSS") == 1
    assert set(ends.values()) == {2}

    # dummies on their rails: two a row of every MOS array, and one at each end of the chain
    mos_dummies = [words[1] for words in transistors(drawn_lines) if len(set(words[1:5])) == 1]
    assert Counter(mos_dummies) == {"VSS": 2 * (3 + 1), "VDD": 2 * (1 + 1)}
    chain_dummies = [words[1] for words in resistors(drawn_lines) if len(set(words[1:4])) == 1]
    assert chain_dummies == ["VSS", "VSS"]


def test_every_net_is_a_port_or_a_net_of_the_reference(drawn):
    tiled, *_ = drawn
    nets = {word for words in device_lines(block.netlist(tiled)) for word in words[1:5] if "=" not in word
            and not word.startswith("sky130")}
    inner = {net for net in nets if net.startswith("bias_ref_resistor_MID")}
    assert nets - inner == set(BIAS_REF.ports) | INNER
    assert len(inner) == DESIGN["resistor"]["R"]["segments"] - 1


def test_pins_are_labelled_on_metal_in_the_top_cell_only(drawn, pdk):
    tiled, record, folder = drawn
    layout = db.Layout()
    layout.read(str(folder / "gds" / "bias_ref.gds"))
    top = layout.cell("bias_ref")
    labels = {}
    for metal in ("met1", "met2", "met3"):
        index = layout.layer(*pdk.layer(f"{metal}.label"))
        drawing = db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer(f"{metal}.drawing"))))
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels[shape.text_string] = metal
            point = shape.text_dpos
            probe = db.DBox(point.x - 0.005, point.y - 0.005, point.x + 0.005, point.y + 0.005).to_itype(layout.dbu)
            assert not drawing.interacting(db.Region(probe)).is_empty(), shape.text_string
        for child in top.each_child_cell():
            assert layout.cell(child).shapes(index).is_empty()
    assert labels == {"VDD": "met1", "VSS": "met1", "IOUT": "met3"}


def test_resistor_ends_reach_vss_on_metal(drawn, pdk):
    # R2 joins the right dummy at its upper head, and both dummies drop onto the VSS rail
    tiled, record, folder = drawn
    layout = db.Layout()
    layout.read(str(folder / "gds" / "bias_ref.gds"))
    top = layout.cell("bias_ref")
    met1 = db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer("met1.drawing")))).merged()
    pin = next(shape for shape in record.shapes if shape.layer == "met1.pin" and shape.net == "VSS")
    vss = met1.interacting(db.Region(db.DBox(*pin.box).to_itype(layout.dbu)))
    chain = tiled.arrays["bias_ref_resistor"]
    heads = {shape.net: chain.moved(shape.box) for shape in chain.placement.shapes if shape.layer == "met1.pin"}
    for port in ("R2", "B"):
        assert not vss.interacting(db.Region(db.DBox(*heads[port]).to_itype(layout.dbu))).is_empty(), port
    assert vss.interacting(db.Region(db.DBox(*heads["R1"]).to_itype(layout.dbu))).is_empty()


def test_shared_nets_meet_in_the_channel(drawn):
    tiled, *_ = drawn
    assert tiled.channel_nets == ["NG", "NR", "PG", "SG"]
    joined = {net: {terminal.array for terminal in tiled.terminals if terminal.net == net} for net in tiled.channel_nets}
    assert joined == {
        "NG": {"bias_ref_core", "bias_ref_mirror", "bias_ref_startup", "bias_ref_pullup"},
        "NR": {"bias_ref_core", "bias_ref_resistor"},
        "PG": {"bias_ref_core", "bias_ref_mirror", "bias_ref_startup"},
        "SG": {"bias_ref_core", "bias_ref_startup", "bias_ref_pullup"},
    }
    assert [terminal.array for terminal in tiled.terminals if terminal.net == "IOUT"] == ["bias_ref_mirror"]
    assert not tiled.clashes()


def test_arrays_sit_in_their_rows(drawn):
    tiled, *_ = drawn
    plan = tiled.plan
    rows = {name: tiled.arrays[name].moved(tiled.arrays[name].ring) for name in plan.bottom + plan.top}
    assert len({round(rows[name][1], 3) for name in plan.bottom}) == 1
    assert len({round(rows[name][3], 3) for name in plan.top}) == 1
    assert min(rows[name][1] for name in plan.top) > max(rows[name][3] for name in plan.bottom)


def test_arrays_pass_the_layout_check_in_the_block(pdk, tmp_path, capsys):
    sized = str(SIZED)
    assert main(["array", "--design", sized, "--out", str(tmp_path)]) == 0
    assert main(["block", "--design", sized, "--out", str(tmp_path)]) == 0
    assert run_design(sized, tmp_path / "gds", pdk, cells_folder=tmp_path / "cells", block="bias_ref") == 0
    text = capsys.readouterr().out
    for name in DESIGN["array"]:
        assert f"bias_ref/{name}: layout check PASS" in text


def test_ota_block_is_unchanged(pdk, tmp_path):
    # The GDS and LEF hashes are those of the amplifier's block before the reference had a floorplan, and the
    # netlist's is that of the block with its junction areas. A change that is meant to move the amplifier's
    # drawing or its netlist takes new ones from make cells.
    sized = "designs/ota.sized.toml"
    assert main(["block", "--design", sized, "--out", str(tmp_path)]) == 0
    for line in (CASES / "ota_block.sha256").read_text().splitlines():
        digest, name = line.split()
        assert hashlib.sha256((tmp_path / name).read_bytes()).hexdigest() == digest, name


def test_missing_array_is_refused(pdk, capsys):
    with pytest.raises(SystemExit, match="no array bias_ref_resistor, so the block cannot be placed"):
        main(["block", "--design", str(CASES / "block_ref_without_resistor.toml"), "--out", "unused"])


def test_missing_array_is_refused_by_the_tiler(pdk):
    design = copy.deepcopy(DESIGN)
    del design["array"]["bias_ref_pullup"]
    with pytest.raises(TilerError, match="no array bias_ref_pullup"):
        block.draw(design, pdk)


def test_design_without_a_known_block_is_refused(pdk):
    design = copy.deepcopy(DESIGN)
    design["array"] = {"other": design["array"]["bias_ref_core"]}
    with pytest.raises(TilerError, match="no array of a known block"):
        block.draw(design, pdk)


def test_block_refuses_a_design_without_the_start_up_device(pdk):
    design = copy.deepcopy(DESIGN)
    del design["array"]["bias_ref_startup"]
    del design["device"]["MS"]
    with pytest.raises(TilerError, match="no array bias_ref_startup, so the block cannot be placed"):
        block.draw(design, pdk)


def patched_copy(tmp_path, fault):
    """The designs, specification and package copied, with one patch of tests/faults applied to the copy."""
    root = tmp_path / "copy"
    for folder in ("designs", "signoff", "src"):
        shutil.copytree(ROOT / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / "tests" / "faults" / fault)], cwd=root, check=True)
    return root


def test_start_up_fault_draws_the_block_without_the_start_up_device(pdk, tmp_path):
    root = patched_copy(tmp_path, "startup_removed.patch")
    env = {**os.environ, "PYTHONPATH": str(root / "src")}

    # the copy's reader takes the design without MS for the schematic, and its block places the rest
    for command in (["schematic", "--sized", "designs/bias_ref.sized.toml", "--design", "designs/bias_ref.toml"],
                    ["block", "--design", "designs/bias_ref.sized.toml"]):
        run = subprocess.run([sys.executable, "-m", "diggmid.cli", *command, "--out", "build"], cwd=root, env=env,
                             capture_output=True, text=True)
        assert run.returncode == 0, run.stderr

    assert "XMS_" not in (root / "build" / "schematic" / "bias_ref.spice").read_text()
    text = (root / "build" / "spice" / "bias_ref.spice").read_text()
    assert "nfet_03v3_nvt" not in text
    assert "Xbias_ref_pullup_MSP_1 SG NG VDD VDD" in text
    placed = {item.split(" at ")[0] for item in run.stdout.split("; ")[1].split(", ") if " at " in item}
    assert placed == {"bias_ref_core", "bias_ref_mirror", "bias_ref_pullup", "bias_ref_resistor"}

    # no start-up cell in the block's GDS
    layout = db.Layout()
    layout.read(str(root / "build" / "gds" / "bias_ref.gds"))
    assert not any(cell.name.startswith("bias_ref_startup") for cell in layout.each_cell())


def test_the_cells_steps_write_the_schematic_and_the_block_netlist_apart(pdk, tmp_path, monkeypatch):
    # the reference's design names its specification and load from the project's root
    monkeypatch.chdir(ROOT)
    schematic = tmp_path / "schematic" / "bias_ref.spice"
    drawn_netlist = tmp_path / "spice" / "bias_ref.spice"
    bench_load = tmp_path / "spice" / "bias_ref_load.spice"

    assert main(["schematic", "--sized", str(SIZED), "--design", "designs/bias_ref.toml", "--out", str(tmp_path)]) == 0
    written = schematic.read_text(), bench_load.read_text()
    assert "written by diggmid.netlist" in written[0]
    assert not drawn_netlist.exists()

    assert main(["block", "--design", str(SIZED), "--out", str(tmp_path)]) == 0
    assert (schematic.read_text(), bench_load.read_text()) == written
    assert "written by diggmid.layout.block" in drawn_netlist.read_text()
