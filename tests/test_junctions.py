import re
import shutil
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from diggmid.checks import junctions
from diggmid.checks.junctions import JunctionError
from diggmid.cli import main

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PAIR = CASES / "junctions_pair.spice"
PAIR_EXTRACTED = CASES / "junctions_pair_extracted.spice"
AMP = CASES / "junctions_amp.spice"
AMP_EXTRACTED = CASES / "junctions_amp_extracted.spice"
BAD = CASES / "junctions_bad_cells.spice"

# one 4 um finger with 0.31 um of diffusion on each side
FINGER_AREA = 4 * 0.31
FINGER_PERIMETER = 2 * (4 + 0.31)


def pair():
    return junctions.compare(junctions.read(PAIR, "pair"), junctions.read(PAIR_EXTRACTED, "pair"))


def scaled(side, net, area=1.0, perimeter=1.0):
    nets = dict(side.nets)
    totals = nets[net]
    nets[net] = replace(totals, area=totals.area * area, perimeter=totals.perimeter * perimeter)
    return replace(side, nets=nets)


# by hand

def test_one_finger_by_hand():
    assert FINGER_AREA == pytest.approx(1.24, abs=1e-12)
    assert FINGER_PERIMETER == pytest.approx(8.62, abs=1e-12)
    nets = junctions.read(PAIR_EXTRACTED, "pair").nets
    for net, count in (("D1", 2), ("D2", 2), ("TAIL", 4)):
        assert nets[net].terminals == count
        assert nets[net].area == pytest.approx(count * FINGER_AREA, rel=1e-12)
        assert nets[net].perimeter == pytest.approx(count * FINGER_PERIMETER, rel=1e-12)


# passing cases

def test_array_passes():
    comparison = pair()
    assert [row.net for row in comparison.rows] == ["D1", "D2", "TAIL"]
    assert junctions.misses([comparison]) == []


def test_block_passes():
    comparison = junctions.compare(junctions.read(AMP, "amp"), junctions.read(AMP_EXTRACTED, "amp"))
    assert [row.net for row in comparison.rows] == ["D1", "IABC", "OUT", "TAIL"]
    assert comparison.rails == ["VDD", "VSS"]
    assert junctions.misses([comparison]) == []


def test_pieces_are_summed_to_their_net():
    nets = junctions.read(AMP_EXTRACTED, "amp").nets
    assert nets["TAIL"].terminals == 3
    assert nets["TAIL"].area == pytest.approx(3 * 1.24)
    assert nets["TAIL"].perimeter == pytest.approx(3 * 8.62)
    assert not any("__" in net for net in nets)


def test_names_compare_in_any_case():
    # Magic writes the inner nets d1 and tail in lower case, the schematic D1 and TAIL
    nets = junctions.read(AMP_EXTRACTED, "amp").nets
    assert {"D1", "TAIL", "OUT", "IABC"} <= nets.keys()
    assert nets["D1"].terminals == 2


def test_multiplier_counts_each_device():
    comparison = junctions.compare(junctions.read(PAIR, "pair_multiplier"), junctions.read(PAIR_EXTRACTED, "pair"))
    assert junctions.misses([comparison]) == []
    assert comparison.rows[0].schematic.terminals == 2


# rails

def test_rail_is_left_out_and_named():
    comparison = pair()
    assert comparison.rails == ["VSS"]
    assert "VSS" not in [row.net for row in comparison.rows]
    assert "pair: rails left out (the body of devices on them): VSS" in junctions.report([comparison]).splitlines()


def test_rails_as_magic_lumps_them():
    # the array's one dummy carries the whole rail again, the block's dummies carry no source at all
    schematic, extracted = junctions.read(PAIR, "pair"), junctions.read(PAIR_EXTRACTED, "pair")
    assert schematic.nets["VSS"].area == pytest.approx(4 * 1.24)
    assert extracted.nets["VSS"].area == pytest.approx(2 * 1.24 + 4 * 1.24)
    block, block_extracted = junctions.read(AMP, "amp"), junctions.read(AMP_EXTRACTED, "amp")
    assert block.nets["VSS"].area == pytest.approx(6 * 1.24)
    assert block_extracted.nets["VSS"].area == pytest.approx(4 * 1.24)


def test_rail_on_one_side_only_fails():
    schematic = junctions.read(PAIR, "pair")
    extracted = replace(junctions.read(PAIR_EXTRACTED, "pair"), rails=frozenset())
    assert junctions.misses([junctions.compare(schematic, extracted)]) == ["pair VSS: a rail in the schematic only"]


# the 1 % limit

@pytest.mark.parametrize("scale, passes", [(1.02, False), (0.98, False), (1.005, True), (0.995, True)])
def test_area_off_by_a_few_per_cent(scale, passes):
    for side in ("schematic", "extracted"):
        schematic, extracted = junctions.read(PAIR, "pair"), junctions.read(PAIR_EXTRACTED, "pair")
        if side == "schematic":
            schematic = scaled(schematic, "D2", area=scale)
        else:
            extracted = scaled(extracted, "D2", area=scale)
        missed = junctions.misses([junctions.compare(schematic, extracted)])
        assert (missed == []) == passes
        if not passes:
            assert len(missed) == 1
            assert missed[0].startswith("pair D2: junction area")


@pytest.mark.parametrize("scale", [1.02, 0.98])
def test_perimeter_off_by_two_per_cent(scale):
    schematic = scaled(junctions.read(PAIR, "pair"), "TAIL", perimeter=scale)
    missed = junctions.misses([junctions.compare(schematic, junctions.read(PAIR_EXTRACTED, "pair"))])
    assert len(missed) == 1
    assert f"pair TAIL: junction perimeter {4 * 8.62 * scale:.6g} um in the schematic" in missed[0]
    assert f"{(scale - 1) * 100:+.2f} %" in missed[0]


def test_error_is_taken_on_the_extracted_figure():
    row = junctions.Row("pair", "D1", junctions.Totals(1.25, 8.62, 1), junctions.Totals(1.24, 8.62, 1))
    assert row.area_error == pytest.approx(0.01 / 1.24)
    assert row.perimeter_error == 0


def test_shared_diffusion_given_once_passes():
    comparison = junctions.compare(junctions.read(CASES / "junctions_shared_once.spice", "shared"),
                                   junctions.read(CASES / "junctions_shared_extracted.spice", "shared"))
    assert junctions.misses([comparison]) == []


def test_shared_diffusion_counted_twice_fails():
    comparison = junctions.compare(junctions.read(CASES / "junctions_shared_twice.spice", "shared"),
                                   junctions.read(CASES / "junctions_shared_extracted.spice", "shared"))
    assert junctions.misses([comparison]) == [
        "shared OUT: junction area 4 um2 in the schematic against 2 um2 extracted, +100.00 % (limit 1 %)",
        "shared OUT: junction perimeter 18 um in the schematic against 9 um extracted, +100.00 % (limit 1 %)",
    ]


def test_net_on_one_side_only_fails():
    comparison = junctions.compare(junctions.read(PAIR, "pair"), junctions.read(PAIR_EXTRACTED, "pair_split_tail"))
    missed = junctions.misses([comparison])
    assert "pair TAIL_B: drain or source net in the extraction only" in missed
    assert any(line.startswith("pair TAIL: junction area 4.96 um2") for line in missed)
    swapped = junctions.compare(junctions.read(PAIR_EXTRACTED, "pair_split_tail"), junctions.read(PAIR, "pair"))
    assert "pair_split_tail TAIL_B: drain or source net in the schematic only" in junctions.misses([swapped])


def test_cell_without_a_mosfet_fails():
    side = junctions.read(BAD, "resistor_only")
    assert side.nets == {}
    assert junctions.misses([junctions.compare(side, side)]) == ["resistor_only: no drain or source net to compare"]


# files that cannot be read

def test_missing_netlist_fails(tmp_path):
    shutil.copy(PAIR, tmp_path / "pair.spice")
    with pytest.raises(JunctionError, match=re.escape(f"{tmp_path / 'extracted' / 'pair.spice'} is missing")):
        junctions.check("pair", tmp_path, tmp_path / "extracted")


def test_netlist_without_the_cell_fails():
    with pytest.raises(JunctionError, match=r"junctions_pair_extracted.spice holds no subckt amp "
                                            r"\(subckts: pair, pair_split_tail\)"):
        junctions.read(PAIR_EXTRACTED, "amp")


def test_garbled_netlist_fails():
    with pytest.raises(JunctionError, match=r"junctions_garbled.spice line 2: pair has no .ends"):
        junctions.read(CASES / "junctions_garbled.spice", "pair")


def test_netlist_that_is_no_text_fails(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_bytes(b".subckt pair D1\n\xff\xfe\x00\n.ends\n")
    with pytest.raises(JunctionError, match="is not a text file"):
        junctions.read(path, "pair")


def test_continuation_of_no_line_fails(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text("+ D1 INN TAIL VSS\n.subckt pair D1\n.ends\n")
    with pytest.raises(JunctionError, match="pair.spice line 1: the continuation continues no line"):
        junctions.read(path, "pair")


@pytest.mark.parametrize("cell, line, message", [
    ("todays_netlister", 4, "XM1_1 has no junction area (ad, as, pd, ps missing)"),
    ("without_drain_area", 8, "XM1_1 has no junction area (ad missing)"),
    ("unit_suffix", 12, "X0 has ad=1.24p, which is not a plain number"),
    ("text_value", 16, "X0 has as=none, which is not a plain number"),
    ("negative", 20, "X0 has ps=-8.62, which is below zero"),
    ("given_twice", 24, "X0 gives ad twice"),
    ("cut_short", 28, "'X0 D1 INN sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=2' is not "
                      "understood"),
    ("stray_word", 32, "l=2 wide' is not understood (a MOSFET is 'X<name> D G S B <model> ad=..."),
    ("half_multiplier", 36, "XM1_1 has m=0.5, which is not a whole number of at least 1"),
])
def test_device_line_that_is_not_understood_fails(cell, line, message):
    with pytest.raises(JunctionError) as raised:
        junctions.read(BAD, cell)
    assert f"junctions_bad_cells.spice line {line}: " in str(raised.value)
    assert message in str(raised.value)


def test_cell_given_twice_fails():
    with pytest.raises(JunctionError, match="holds subckt twice 2 times"):
        junctions.read(BAD, "twice")


# command line

def folders(tmp_path, cell="pair", schematic=PAIR, extracted=PAIR_EXTRACTED):
    for name, source in (("schematic", schematic), ("extracted", extracted)):
        (tmp_path / name).mkdir()
        shutil.copy(source, tmp_path / name / f"{cell}.spice")
    return ["--schematic-folder", str(tmp_path / "schematic"), "--extracted-folder", str(tmp_path / "extracted")]


def test_command_prints_the_table(tmp_path, capsys):
    assert main(["check-junctions", "--config", "ota", *folders(tmp_path), "pair"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^pair +TAIL +4\.9600 +4\.9600 +\+0\.000 +34\.4800 +34\.4800 +\+0\.000$", printed, re.M)
    assert "junctions: every drain and source net of pair within 1 %" in printed


def test_command_fails_on_a_miss(tmp_path, capsys):
    args = folders(tmp_path, "shared", CASES / "junctions_shared_twice.spice",
                   CASES / "junctions_shared_extracted.spice")
    first = r"^diggmid: shared OUT: junction area 4 um2 in the schematic against 2 um2 extracted, \+100.00 %"
    with pytest.raises(SystemExit, match=first + r" \(limit 1 %\)\ndiggmid: shared OUT: junction perimeter"):
        main(["check-junctions", "--config", "ota", *args, "shared"])
    assert "shared            OUT" in capsys.readouterr().out


def test_command_reads_the_configuration_folder(tmp_path, monkeypatch):
    (tmp_path / "build" / "spice").mkdir(parents=True)
    shutil.copy(PAIR, tmp_path / "build" / "spice" / "pair.spice")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match=re.escape("diggmid: build/signoff/ota/netlists/pair.spice is missing")):
        main(["check-junctions", "--config", "ota", "pair"])


def test_command_names_every_failing_cell(tmp_path):
    with pytest.raises(SystemExit) as raised:
        main(["check-junctions", "--config", "ota", "--schematic-folder", str(tmp_path),
              "--extracted-folder", str(tmp_path), "ota_pair", "ota"])
    assert str(raised.value).count("diggmid: ") == 2


def test_make_target_covers_every_mosfet_array_and_the_block():
    makefile = (ROOT / "Makefile").read_text()
    for config in ("ota", "bias_ref"):
        listed = re.search(rf"^JUNCTION_CELLS_{config} := (.*)$", makefile, re.M)[1].split()
        sized = tomllib.loads((ROOT / "designs" / f"{config}.sized.toml").read_text())
        arrays = [name for name, entry in sized["array"].items() if entry["topology"] != "resistor"]
        assert listed == arrays + [config]
