import klayout.db as db
import pytest

from diggmid import netlist
from diggmid.checks.layout import check_array, run_design
from diggmid.cli import main
from diggmid.layout import leaf, tiler
from diggmid.topology import mirror

MIRROR_A = mirror("ota_mirror_a", "MA1", "MA2", "p")
BIAS = mirror("ota_bias", "MT1", "MT2", "n")


def drawn(pdk, folder, topology, device, w, l, first, second, rows=None):
    name = topology.name
    layout, cell, placement = tiler.tile_mirror(name, topology, device, w, l, first, second, pdk, rows=rows)
    leaf.write(placement, layout, cell, folder / f"{name}.gds", folder / f"{name}.json")
    netlist.write_array(placement, topology, leaf.DIFFUSION, folder / f"{name}.spice")
    return placement


@pytest.fixture(scope="module")
def pmos_mirror(pdk, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    return drawn(pdk, folder, MIRROR_A, "pfet_01v8_lvt", 4.0, 4.0, 4, 4), folder


@pytest.fixture(scope="module")
def bias(pdk, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    return drawn(pdk, folder, BIAS, "nfet_01v8_lvt", 4.0, 1.0, 8, 10), folder


# patterns

@pytest.mark.parametrize("first, second", [(4, 4), (8, 8), (8, 10), (10, 8), (5, 6), (6, 5), (3, 6), (4, 8), (2, 12)])
def test_every_centrable_count_is_centred(first, second):
    total = first + second
    for rows in range(1, total + 1):
        if total % rows:
            continue
        pattern = tiler.mirror_pattern(first, second, rows)
        columns = len(pattern[0])
        cells = [(row, column, letter) for row, line in enumerate(pattern) for column, letter in enumerate(line)]
        for letter, count in (("A", first), ("B", second)):
            mine = [(row, column) for row, column, found in cells if found == letter]
            assert len(mine) == count
            assert sum(row for row, _ in mine) * 2 == count * (rows - 1)
            assert sum(column for _, column in mine) * 2 == count * (columns - 1)


def test_equal_counts_interleave():
    assert tiler.mirror_pattern(4, 4, 1) == ["ABABBABA"]
    assert tiler.mirror_pattern(4, 4, 2) == ["ABAB", "BABA"]


@pytest.mark.parametrize("first, second, rows, message", [
    (3, 5, 2, "cannot share one centroid"),
    (5, 3, 2, "cannot share one centroid"),
    (7, 9, 4, "cannot share one centroid"),
    (0, 4, 1, "cannot share one centroid"),
    (4, 4, 3, "do not fill 3 rows"),
])
def test_counts_that_cannot_be_centred_are_refused(first, second, rows, message):
    with pytest.raises(tiler.TilerError, match=message):
        tiler.mirror_pattern(first, second, rows)


def test_odd_count_is_refused_before_drawing(pdk):
    with pytest.raises(tiler.TilerError, match="3 and 5 units cannot share one centroid"):
        tiler.tile_mirror("ota_bias", BIAS, "nfet_01v8_lvt", 4.0, 1.0, 3, 5, pdk)


def test_rows_keep_the_array_near_square():
    # eight units of a 5 x 6.6 um pitch: one row would be 50 um long, four rows 20 um wide with half dummies
    assert tiler.mirror_rows(8, 4.89, 6.6) == 2
    assert tiler.mirror_rows(2, 4.89, 6.6) == 1


# drawn arrays

def test_pmos_mirror_has_one_well_and_an_ntap_ring(pmos_mirror, pdk):
    placement, folder = pmos_mirror
    layout = db.Layout()
    layout.read(str(folder / "ota_mirror_a.gds"))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer(name)))).merged()

    well, tap, diff = region("nwell.drawing"), region("tap.drawing"), region("diff.drawing")
    assert well.count() == 1
    assert (tap - well).is_empty() and (diff - well).is_empty()
    assert (tap & region("psdm.drawing")).is_empty()
    assert (tap - region("nsdm.drawing")).is_empty()


def test_pmos_mirror_passes_the_layout_check(pmos_mirror, pdk):
    placement, folder = pmos_mirror
    report = check_array(folder / "ota_mirror_a.gds", pdk, (("MA1", "IN", "IN"), ("MA2", "IN", "OUT")), (4, 4), "VDD")
    assert report.passed, report.failures
    assert report.distance_nm == pytest.approx(0.0, abs=1e-6)
    assert report.ring_net_found == "VDD"


def test_unequal_bias_mirror_passes_the_layout_check(bias, pdk):
    placement, folder = bias
    report = check_array(folder / "ota_bias.gds", pdk, (("MT1", "IN", "IN"), ("MT2", "IN", "OUT")), (8, 10), "VSS")
    assert report.passed, report.failures
    assert [figures.gates for figures in report.devices] == [8, 10]


@pytest.mark.parametrize("units", [(8, 9), (9, 10), (10, 8)])
def test_counts_other_than_the_sized_design_fail(bias, pdk, units):
    placement, folder = bias
    report = check_array(folder / "ota_bias.gds", pdk, (("MT1", "IN", "IN"), ("MT2", "IN", "OUT")), units, "VSS")
    assert not report.passed
    assert any("where the sized design gives" in failure for failure in report.failures)


def test_mirror_netlist_follows_the_topology(pmos_mirror):
    placement, folder = pmos_mirror
    lines = (folder / "ota_mirror_a.spice").read_text().splitlines()
    assert next(line for line in lines if line.startswith(".subckt")).split()[2:] == ["IN", "OUT", "VDD"]
    terminals = [tuple(line.split()[1:5]) for line in lines if line.startswith("X")]
    assert terminals.count(("IN", "IN", "VDD", "VDD")) == 4
    assert terminals.count(("OUT", "IN", "VDD", "VDD")) == 4
    assert terminals.count(("VDD",) * 4) == 4
    assert len(terminals) == len(placement.units) == 12


def test_sources_reach_the_ring_on_metal(bias, pdk):
    # every row's tap metal runs into the ring's right side, so the rail does not depend on li1
    placement, folder = bias
    met1 = [shape.box for shape in placement.shapes if shape.layer == "met1.drawing" and shape.net == "VSS"]
    side = max((box for box in met1 if box[3] - box[1] > 10), key=lambda box: box[0])
    rungs = [box for box in met1 if box[2] == side[0] and box[3] - box[1] < 1 and box[2] - box[0] < 2]
    assert len(rungs) == len(placement.pattern) == 2


# the command over a sized design

def test_every_array_of_the_sized_design_is_checked(pdk, tmp_path, capsys):
    sized = "designs/ota.sized.toml"
    assert main(["array", "--design", sized, "--out", str(tmp_path)]) == 0
    assert main(["block", "--design", sized, "--out", str(tmp_path)]) == 0
    assert run_design(sized, tmp_path / "gds", pdk, cells_folder=tmp_path / "cells") == 0
    text = capsys.readouterr().out
    for name in ("ota_pair", "ota_mirror_a", "ota_mirror_b", "ota_mirror_c", "ota_bias"):
        assert f"\n{name}: layout check PASS" in "\n" + text
        assert f"ota/{name}: layout check PASS" in text


def test_missing_block_fails(pdk, tmp_path, capsys):
    sized = "designs/ota.sized.toml"
    assert main(["array", "--design", sized, "--out", str(tmp_path)]) == 0
    assert run_design(sized, tmp_path / "gds", pdk, cells_folder=tmp_path / "cells") == 1
    assert "ota/ota_pair: layout check FAIL: GDS file" in capsys.readouterr().out


def test_missing_array_fails(pdk, tmp_path, capsys):
    sized = "designs/ota.sized.toml"
    assert main(["array", "--design", sized, "--out", str(tmp_path)]) == 0
    (tmp_path / "gds" / "ota_mirror_b.gds").unlink()
    assert run_design(sized, tmp_path / "gds", pdk) == 1
    assert "ota_mirror_b: layout check FAIL: GDS file" in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    ("missing.toml", "is missing"),
    ("sized_garbled.toml", "cannot be read"),
])
def test_sized_design_that_cannot_be_read_fails(pdk, tmp_path, capsys, case, message):
    assert run_design(f"tests/cases/{case}", tmp_path, pdk) == 1
    assert message in capsys.readouterr().out
