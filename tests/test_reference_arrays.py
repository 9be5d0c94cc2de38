import klayout.db as db
import pytest

from diggmid import netlist
from diggmid.checks import layout as layout_check
from diggmid.checks.layout import ArraySpec, ChainSpec, LayoutInputError, check_array, check_chain, design_arrays
from diggmid.layout import leaf, tiler
from diggmid.topology import BIAS_REF_CORE, BIAS_REF_MIRROR, Topology

CORE_DEVICES = (("MN1", "NG", "NG"), ("MN2", "NG", "PG"), ("MSN", "NG", "SG"))
MIRROR_DEVICES = (("MP1", "PG", "PG"), ("MP2", "PG", "NG"), ("MP3", "PG", "IOUT"))
# a small core of the sized finger: 2 units of MN1, 8 of MN2 and 1 of MSN
SMALL_CORE = (2, 8, 1)


def draw(folder, name, circuit, device, w, l, counts, pdk):
    layout, cell, placement = tiler.tile_shared_gate(name, circuit, device, w, l, counts, pdk)
    gds, record = folder / f"{name}.gds", folder / f"{name}.json"
    leaf.write(placement, layout, cell, gds, record)
    netlist.write_array(placement, circuit, leaf.DIFFUSION, folder / f"{name}.spice")
    return gds, record, placement


@pytest.fixture(scope="module")
def core(pdk, tmp_path_factory):
    folder = tmp_path_factory.mktemp("core")
    return draw(folder, "bias_ref_core", BIAS_REF_CORE, "nfet_01v8_lvt", 4.0, 2.0, SMALL_CORE, pdk)


@pytest.fixture(scope="module")
def mirror(pdk, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    return draw(folder, "bias_ref_mirror", BIAS_REF_MIRROR, "pfet_01v8_lvt", 4.0, 8.0, (1, 1, 1), pdk)


def slots(pattern, letter):
    return [(row, column) for row, line in enumerate(pattern) for column, found in enumerate(line) if found == letter]


# patterns
def test_sized_core_puts_msn_at_the_centre_and_mn1_beside_it():
    pattern = tiler.branch_pattern([2, 48, 1], 3, (2.66, 6.5))
    assert pattern[1][6:11] == "BACAB"
    assert [line.count("A") for line in pattern] == [0, 2, 0]
    assert sum(line.count("B") for line in pattern) == 48


@pytest.mark.parametrize("counts,rows", [((2, 48, 1), 3), ((2, 8, 1), 1), ((4, 6), 2), ((3, 6), 3), ((2, 2, 2), 2)])
def test_every_device_is_symmetric_under_a_half_turn(counts, rows):
    pattern = tiler.branch_pattern(list(counts), rows)
    columns = len(pattern[0])
    for letter in "ABC"[:len(counts)]:
        mine = slots(pattern, letter)
        assert sorted(mine) == sorted((rows - 1 - row, columns - 1 - column) for row, column in mine)
    assert [sum(line.count(letter) for line in pattern) for letter in "ABC"[:len(counts)]] == list(counts)


@pytest.mark.parametrize("pitch,neighbours", [((1.0, 10.0), [(1, 1), (1, 3)]), ((10.0, 1.0), [(0, 2), (2, 2)])])
def test_the_small_device_takes_the_nearest_slots_in_um(pitch, neighbours):
    pattern = tiler.branch_pattern([2, 12, 1], 3, pitch)
    assert slots(pattern, "C") == [(1, 2)] and pattern[1][2] == "C"
    assert sorted(slots(pattern, "A")) == neighbours


def test_three_odd_counts_are_interdigitated_from_the_middle():
    assert tiler.branch_pattern([1, 1, 1], 1) == ["BAC"]
    assert tiler.branch_pattern([1, 3, 1], 1) == ["BBACB"]


@pytest.mark.parametrize("counts,rows,message", [
    ([1, 1, 1], 3, "drawn in one row"),
    ([2, 48, 1], 2, "do not fill 2 rows"),
    ([2, 0, 1], 1, "at least one unit"),
])
def test_bad_patterns_are_refused(counts, rows, message):
    with pytest.raises(tiler.TilerError, match=message):
        tiler.branch_pattern(counts, rows)


# drawn arrays
def test_core_netlist_follows_the_topology_with_dummies(core):
    text = core[0].with_suffix(".spice").read_text()
    assert ".subckt bias_ref_core NG PG NR SG VSS" in text
    assert text.count("XMN1_") == 2 and text.count("XMN2_") == 8 and text.count("XMSN_") == 1
    assert "XMN2_1 PG NG NR VSS " in text and "XMSN_1 SG NG VSS VSS " in text and "XMN1_1 NG NG VSS VSS " in text
    assert text.count("XDUMMY_") == 2 * len(core[2].pattern)


def test_core_pins_every_port(core, pdk):
    layout = db.Layout()
    layout.read(str(core[0]))
    labels = {shape.text_string for shape in layout.top_cell().shapes(layout.layer(*pdk.layer("met1.label"))).each()
              if shape.is_text()}
    assert labels == {"NG", "PG", "NR", "SG", "VSS"}


def test_gates_on_two_lines_are_refused(pdk):
    split = Topology("split", ("A", "B", "VSS"), "VSS", {"M1": {"D": "A", "G": "A", "S": "VSS", "B": "VSS"},
                                                         "M2": {"D": "B", "G": "B", "S": "VSS", "B": "VSS"}})
    with pytest.raises(tiler.TilerError, match="2 gate lines"):
        tiler.tile_shared_gate("split", split, "nfet_01v8_lvt", 4.0, 2.0, [2, 2], pdk)


def test_narrow_units_leave_no_room_for_four_tracks(pdk):
    with pytest.raises(tiler.TilerError, match="no room for 4 tracks"):
        tiler.tile_shared_gate("core", BIAS_REF_CORE, "nfet_01v8_lvt", 1.0, 2.0, list(SMALL_CORE), pdk)


# layout check
def test_drawn_core_passes_with_both_centroids_together(core, pdk):
    gds, record, _ = core
    report = check_array(gds, pdk, CORE_DEVICES, SMALL_CORE, "VSS", record=record)
    assert report.passed, report.failures
    assert report.distance_nm == 0.0
    assert [figures.gates for figures in report.devices] == [2, 8, 1]


@pytest.mark.parametrize("units,name", [((2, 8, 2), "MSN"), ((3, 8, 1), "MN1"), ((2, 7, 1), "MN2")])
def test_core_with_a_count_other_than_the_sized_one_fails(core, pdk, units, name):
    report = check_array(core[0], pdk, CORE_DEVICES, units, "VSS")
    assert not report.passed
    assert any(failure.startswith(f"{name} has") for failure in report.failures)


def test_core_with_mn1_moved_off_the_centre_fails(pdk, tmp_path, monkeypatch):
    pattern = tiler.branch_pattern
    def moved(counts, rows, pitch=(1.0, 1.0)):
        lines = [list(line) for line in pattern(counts, rows, pitch)]
        row, column = next((r, c) for r, line in enumerate(lines) for c, letter in enumerate(line) if letter == "A")
        lines[row][column], lines[0][0] = lines[0][0], lines[row][column]
        return ["".join(line) for line in lines]
    monkeypatch.setattr(tiler, "branch_pattern", moved)
    gds, _, _ = draw(tmp_path, "bias_ref_core", BIAS_REF_CORE, "nfet_01v8_lvt", 4.0, 2.0, SMALL_CORE, pdk)
    report = check_array(gds, pdk, CORE_DEVICES, SMALL_CORE, "VSS")
    assert not report.passed
    assert any("centroids apart" in failure for failure in report.failures)


def test_interdigitated_mirror_is_counted_but_not_judged_on_centroids(mirror, pdk):
    gds, record, _ = mirror
    report = check_array(gds, pdk, MIRROR_DEVICES, (1, 1, 1), "VDD", record=record, centred=False)
    assert report.passed, report.failures
    assert report.distance_nm > 5.0
    assert "not judged (interdigitated)" in "\n".join(layout_check.lines(report))
    # the same array judged as centred fails
    assert not check_array(gds, pdk, MIRROR_DEVICES, (1, 1, 1), "VDD", centred=True).passed


def test_mirror_ring_on_the_wrong_rail_fails(mirror, pdk):
    report = check_array(mirror[0], pdk, MIRROR_DEVICES, (1, 1, 1), "VSS", centred=False)
    assert any("not VSS" in failure for failure in report.failures)


def test_unit_counts_of_another_length_are_refused(core, pdk):
    with pytest.raises(LayoutInputError, match="3 devices but 2 unit counts"):
        check_array(core[0], pdk, CORE_DEVICES, (2, 8), "VSS")


# resistor chain count
def chain_gds(path, pdk, bodies):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("chain")
    marker = layout.layer(*pdk.layer("diff.res"))
    for index in range(bodies):
        top.shapes(marker).insert(db.DBox(index * 2.0, 0, index * 2.0 + 0.42, 20.0))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("bodies,passed", [(21, True), (20, False), (22, False)])
def test_chain_counts_its_bodies_against_segments_and_two_dummies(pdk, tmp_path, bodies, passed):
    spec = ChainSpec("chain", "res_generic_nd", 19)
    report = check_chain(chain_gds(tmp_path / "chain.gds", pdk, bodies), pdk, spec)
    assert report.bodies == bodies
    assert report.passed is passed


def test_chain_of_an_unknown_model_fails(pdk, tmp_path):
    with pytest.raises(LayoutInputError, match="no body marker"):
        check_chain(chain_gds(tmp_path / "chain.gds", pdk, 3), pdk, ChainSpec("chain", "res_odd", 1))


def test_missing_chain_gds_fails(pdk, tmp_path):
    with pytest.raises(LayoutInputError, match="does not exist"):
        check_chain(tmp_path / "none.gds", pdk, ChainSpec("chain", "res_generic_nd", 19))


# arrays of the sized reference
def test_arrays_of_the_committed_reference(pdk):
    found = {spec.name: spec for spec in design_arrays("designs/bias_ref.sized.toml")}
    assert found["bias_ref_core"] == ArraySpec("bias_ref_core", CORE_DEVICES, (2, 48, 1), "VSS", True)
    assert found["bias_ref_mirror"] == ArraySpec("bias_ref_mirror", MIRROR_DEVICES, (1, 1, 1), "VDD", False)
    assert found["bias_ref_startup"] == ArraySpec("bias_ref_startup", (("MS", "SG", "PG"),), (1,), "VSS", True)
    assert found["bias_ref_pullup"] == ArraySpec("bias_ref_pullup", (("MSP", "NG", "SG"),), (1,), "VDD", True)
    assert found["bias_ref_resistor"] == ChainSpec("bias_ref_resistor", "res_generic_nd", 19)


@pytest.mark.parametrize("edit,message", [
    (lambda text: text.replace('devices = ["MN1", "MN2", "MSN"]', 'devices = ["MN2", "MN1", "MSN"]'),
     "not those of topology bias_ref_core"),
    (lambda text: text.replace('topology = "bias_ref_mirror"', 'topology = "nokit_mirror"'), "unknown topology"),
    (lambda text: text.replace('resistor = "R"', 'resistor = "R2"'), "array bias_ref_resistor"),
])
def test_bad_reference_arrays_fail(tmp_path, edit, message):
    path = tmp_path / "bias_ref.sized.toml"
    with open("designs/bias_ref.sized.toml") as handle:
        path.write_text(edit(handle.read()))
    with pytest.raises(LayoutInputError, match=message):
        design_arrays(path)


def test_pair_arrays_keep_their_own_nets():
    found = design_arrays("designs/ota.sized.toml")
    assert found[0].devices == layout_check.PAIR and found[0].centred
