import math
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from diggmid import netlist, spice
from diggmid.analysis.ota import (CASCODE_DEVICES, DEVICES, NFET, PFET, Cascode, Conditions, HeadroomError, Mirror,
                                  Size, analyse, bias_branch, diode_side, gate_voltage, margin_lines, margins)
from diggmid.checks import bench, headroom
from diggmid.cli import main
from diggmid.design import DesignError
from diggmid.layout import leaf
from diggmid.sizing import search, sized, targets
from diggmid.sizing.search import Figures, Result
from diggmid.sizing.targets import CASCODE_SPACE, CascodeSpace, SizingError
from diggmid.topology import OTA_CASCODE, topology

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CASCODED = ROOT / "designs" / "ota_cascode.sized.toml"
CASCODED_TARGETS = ROOT / "designs" / "ota_cascode.toml"
SIMPLE = ROOT / "designs" / "ota.sized.toml"
SIMPLE_TARGETS = ROOT / "designs" / "ota.toml"
WANTED = targets.read(CASCODED_TARGETS, root=ROOT)
TYPICAL = WANTED.corners[0]
CASCODE_NAMES = [name for name, _, _ in CASCODE_DEVICES]

# Every count and L differs, so that a swapped field shows.
HAND = Size(6, 1.0, Mirror(4, 5, 2.0), Mirror(2, 3, 4.0), Mirror(4, 6, 8.0), Mirror(8, 10, 1.0),
            Cascode(Mirror(3, 5, 0.5), Mirror(7, 9, 1.0), Mirror(11, 13, 2.0), copy_units=2, p_series=3, n_series=5,
                    bias_l=8.0))


@pytest.fixture(scope="module")
def cascoded():
    return sized.read(CASCODED)


@pytest.fixture(scope="module")
def core(cascoded):
    return replace(cascoded, cascode=None)


# sizes with and without cascodes

def test_devices_of_each_size():
    assert HAND.devices == DEVICES + CASCODE_DEVICES
    assert replace(HAND, cascode=None).devices == DEVICES
    assert [name for name, _, _ in HAND.devices][10:] == ["MA3", "MA4", "MB3", "MB4", "MC3", "MC4", "MK1", "MK2",
                                                          "MK3", "MK4"]


@pytest.mark.parametrize("name,units,series,length", [
    ("MA3", 3, 1, 0.5), ("MA4", 5, 1, 0.5),
    ("MB3", 7, 1, 1.0), ("MB4", 9, 1, 1.0),
    ("MC3", 11, 1, 2.0), ("MC4", 13, 1, 2.0),
    # MK1 copies MT1, so it takes the tail's L
    ("MK1", 2, 1, 2.0),
    ("MK2", 1, 3, 8.0), ("MK3", 1, 3, 8.0), ("MK4", 1, 5, 8.0),
    ("MA1", 2, 1, 4.0), ("MB2", 6, 1, 8.0), ("MT2", 5, 1, 2.0), ("M2", 6, 1, 1.0),
])
def test_units_series_and_length_of_each_role(name, units, series, length):
    assert (HAND.units(name), HAND.series(name), HAND.length(name)) == (units, series, length)


@pytest.mark.parametrize("name", ["MA3", "MC4", "MK1", "MK4"])
def test_a_simple_size_has_no_cascode_device(name):
    simple = replace(HAND, cascode=None)
    for lookup in (simple.units, simple.series, simple.length):
        with pytest.raises(KeyError, match=f"no device {name}"):
            lookup(name)


def test_an_unknown_device_is_a_key_error():
    with pytest.raises(KeyError, match="no device MK5"):
        HAND.units("MK5")


def test_bias_fraction():
    assert HAND.bias_fraction == 0.5
    assert replace(HAND, cascode=replace(HAND.cascode, copy_units=1)).bias_fraction == 0.25
    assert replace(HAND, cascode=None).bias_fraction == 0.0


def test_gate_area_counts_the_fingers_in_series():
    # units x series x L: 148 um of core and 4 + 16 + 48 + 4 + 2 x 24 + 40 = 160 um of cascodes and bias stacks
    assert search.gate_area(replace(HAND, cascode=None), 4.0) == pytest.approx(4 * 148, rel=1e-12, abs=0)
    assert search.gate_area(HAND, 4.0) == pytest.approx(4 * 308, rel=1e-12, abs=0)
    longer = replace(HAND, cascode=replace(HAND.cascode, n_series=6))
    assert search.gate_area(longer, 4.0) - search.gate_area(HAND, 4.0) == pytest.approx(4 * 8.0, rel=1e-12, abs=0)


def test_the_committed_cascoded_size(cascoded):
    assert cascoded.cascode == Cascode(Mirror(8, 8, 1.0), Mirror(8, 8, 1.0), Mirror(8, 8, 0.5), copy_units=1,
                                       p_series=4, n_series=4, bias_l=4.0)
    assert cascoded.bias_fraction == 0.125
    assert search.gate_area(cascoded, 4.0) == pytest.approx(1324.0, rel=1e-12, abs=0)


# sized design files

def committed_result(path):
    """The search's result as the committed file records it, so that sized.text can write the file again."""
    data = tomllib.loads(path.read_text())
    header = data["design"]
    figures = {corner: Figures(corner=corner, **values) for corner, values in data["predicted"].items()}
    return Result(sized.read(path), figures, {}, header["candidates"], 0,
                  feasible=header.get("inside_every_row", header.get("cores_inside_with_simple_mirrors")),
                  tried=header.get("cores_given_cascodes", 0)), header


@pytest.mark.parametrize("path,design", [(CASCODED, "designs/ota_cascode.toml"), (SIMPLE, "designs/ota.toml")],
                         ids=["cascoded", "simple"])
def test_sized_design_round_trip(tmp_path, path, design):
    result, header = committed_result(path)
    written = sized.text(result, header["unit_w"], header["model_hash"], design=design)
    assert written == path.read_text()
    copy = tmp_path / "again.sized.toml"
    copy.write_text(written)
    assert sized.read(copy) == result.size


def test_predicted_figures_write_the_committed_file(kit, cascoded):
    result, header = committed_result(CASCODED)
    figures, analyses, found = search.predict(cascoded, kit, WANTED, full=True)
    assert found == []
    again = replace(result, figures=figures, analyses=analyses)
    assert sized.text(again, kit.unit_w, header["model_hash"], design="designs/ota_cascode.toml") == CASCODED.read_text()


def with_device(text, name, old, new):
    start = text.index(f"[device.{name}]\n")
    end = text.index("\n\n", start)
    block = text[start:end]
    assert block.count(old) == 1
    return text[:start] + block.replace(old, new) + text[end:]


def without_device(text, name):
    start = text.index(f"[device.{name}]\n")
    return text[:start] + text[text.index("\n\n", start) + 2:]


EXTRA_DEVICE = '\n[device.MK5]\nrole = "bias_p"\nmodel = "pfet_01v8_lvt"\nunits = 1\nw = 4.0\nl = 4.0\nseries = 4\n'

REFUSED = [
    ("copy_off_the_tail_length", lambda text: with_device(text, "MK1", "l = 1.0", "l = 2.0"),
     "MK1 of .* copies MT1 and must share its L"),
    ("twin_of_other_series", lambda text: with_device(text, "MK3", "series = 4", "series = 5"),
     "MK3 of .* copies the stack MK2 and must match it"),
    ("stacks_of_unequal_length", lambda text: with_device(text, "MK4", "l = 4.0", "l = 8.0"),
     "the bias stacks MK2 and MK4 of .* must share their fingers' L"),
    ("stack_two_wide", lambda text: with_device(text, "MK4", "units = 1\nw = 4.0", "units = 2\nw = 8.0"),
     "a bias stack is one finger wide, not 2"),
    ("series_on_a_cascode", lambda text: with_device(text, "MA3", "l = 1.0", "l = 1.0\nseries = 2"),
     "only the bias stacks MK2, MK3 and MK4 have fingers in series"),
    ("unknown_device", lambda text: text + EXTRA_DEVICE, "has a device MK5 that the amplifier does not have"),
    ("cascodes_of_unequal_length", lambda text: with_device(text, "MC4", "l = 0.5", "l = 1.0"),
     "MC3 and MC4 of .* share a gate line and must share L"),
    ("missing_cascode", lambda text: without_device(text, "MA4"), "has no device MA4"),
    ("stack_without_series", lambda text: with_device(text, "MK2", "\nseries = 4", ""), "MK2 .* has no series"),
    ("stack_of_no_fingers", lambda text: with_device(text, "MK4", "series = 4", "series = 0"),
     "series = 0 must be at least 1"),
    ("garbled", lambda text: text[:text.index("[device.MK2]") + 20], "cannot be read"),
]


@pytest.mark.parametrize("edit,message", [(edit, message) for _, edit, message in REFUSED],
                         ids=[name for name, _, _ in REFUSED])
def test_refused_cascoded_design(tmp_path, edit, message):
    path = tmp_path / "ota_cascode.sized.toml"
    path.write_text(edit(CASCODED.read_text()))
    with pytest.raises((SizingError, DesignError), match=message):
        sized.read(path)


def test_stacks_of_one_finger_read(tmp_path):
    text = CASCODED.read_text()
    for name in ("MK2", "MK3", "MK4"):
        text = with_device(text, name, "series = 4", "series = 1")
    path = tmp_path / "ota_cascode.sized.toml"
    path.write_text(text)
    assert sized.read(path).cascode.p_series == 1


# target files

def test_cascoded_targets_read():
    assert WANTED.cascode == CascodeSpace((4, 8, 12, 16), (0.5, 1.0, 2.0), (4, 8, 12), (0.5, 1.0, 2.0), (1, 2),
                                          (2, 3, 4, 5, 6), (2, 3, 4, 5, 6), (4.0, 8.0))
    assert WANTED.max_cores == 20
    assert WANTED.gate_area_max == 1500.0
    simple = targets.read(SIMPLE_TARGETS, root=ROOT)
    assert simple.cascode is None and simple.max_cores == 0


def read_edited(tmp_path, source, old, new):
    text = source.read_text()
    assert text.count(old) == 1
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return targets.read(path, root=ROOT)


def space_line(key):
    (line,) = [line for line in CASCODED_TARGETS.read_text().splitlines(keepends=True) if line.startswith(f"{key} =")]
    return line


@pytest.mark.parametrize("key", CASCODE_SPACE)
def test_cascode_space_with_a_key_missing(tmp_path, key):
    with pytest.raises(SizingError, match=rf"names \w+ but not {key};"):
        read_edited(tmp_path, CASCODED_TARGETS, space_line(key), "")


@pytest.mark.parametrize("old,new,message", [
    ("max_cores = 20\n", "", "has no max_cores"),
    ("max_cores = 20", "max_cores = 0", "max_cores = 0 must be at least 1"),
    ("bias_p_series = [2, 3, 4, 5, 6]", 'bias_p_series = [2, "three"]', "bias_p_series holds an entry that is not"),
    ("bias_lengths = [4.0, 8.0]", "bias_lengths = [0.3, 8.0]", "bias_lengths holds L = 0.3 um, under the 0.35 um"),
], ids=["max_cores_missing", "max_cores_zero", "garbled_series", "short_stack"])
def test_refused_cascoded_targets(tmp_path, old, new, message):
    with pytest.raises((SizingError, DesignError), match=message):
        read_edited(tmp_path, CASCODED_TARGETS, old, new)


def test_max_cores_in_a_simple_design_fails(tmp_path):
    with pytest.raises(SizingError, match="max_cores is only for a cascoded design"):
        read_edited(tmp_path, SIMPLE_TARGETS, "max_candidates = 200000\n", "max_candidates = 200000\nmax_cores = 20\n")


# netlists

@pytest.mark.parametrize("series,expected", [
    (1, [("PG", "VDD")]),
    (2, [("MK2_S1", "VDD"), ("PG", "MK2_S1")]),
    (4, [("MK2_S1", "VDD"), ("MK2_S2", "MK2_S1"), ("MK2_S3", "MK2_S2"), ("PG", "MK2_S3")]),
])
def test_stack_nodes(series, expected):
    assert netlist.stack_nodes("MK2", OTA_CASCODE.nets("MK2"), series) == expected


def device_lines(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith("X")]


def test_cascoded_schematic(pdk, tmp_path, cascoded, capsys):
    assert main(["schematic", "--sized", str(CASCODED), "--out", str(tmp_path)]) == 0
    assert "ota: 143 unit fingers" in capsys.readouterr().out
    lines = device_lines(tmp_path / "schematic" / "ota_cascode.spice")

    # fingers of each device
    counts = {}
    for words in lines:
        counts[words[0][1:].rsplit("_", 1)[0]] = counts.get(words[0][1:].rsplit("_", 1)[0], 0) + 1
    assert counts == {name: cascoded.units(name) * cascoded.series(name) for name, _, _ in cascoded.devices}

    # each stack chained from its rail to its gate line, gates joined
    for name, rail, top, gate in (("MK2", "VDD", "PG", "PG"), ("MK3", "VDD", "NG", "PG"), ("MK4", "VSS", "NG", "NG")):
        stack = [words for words in lines if words[0].startswith(f"X{name}_")]
        assert [words[0] for words in stack] == [f"X{name}_{index}" for index in range(1, 5)]
        assert [words[3] for words in stack] == [rail, f"{name}_S1", f"{name}_S2", f"{name}_S3"]
        assert [words[1] for words in stack] == [f"{name}_S1", f"{name}_S2", f"{name}_S3", top]
        assert {words[2] for words in stack} == {gate} and {words[4] for words in stack} == {rail}
        assert {words[7] for words in stack} == {"L=4"}

    # every net of the topology, and only the stacks' own nodes besides
    nets = {net for words in lines for net in words[1:5]}
    wanted = {net for terminals in OTA_CASCODE.devices.values() for net in terminals.values()}
    inner = {f"{name}_S{index}" for name in ("MK2", "MK3", "MK4") for index in (1, 2, 3)}
    assert nets == wanted | inner
    by_name = {words[0]: words for words in lines}
    assert by_name["XMA3_8"][1:5] == ["D1", "PG", "XA1", "VDD"]
    assert by_name["XMC4_1"][1:5] == ["OUT", "NG", "XC2", "VSS"]
    assert by_name["XMK1_1"][1:5] == ["PG", "IABC", "VSS", "VSS"]


def test_simple_schematic_is_unchanged(pdk, tmp_path, monkeypatch):
    # The reference was written by diggmid schematic before the cascoded amplifier came in. The run is from the
    # project's root, because the title line names the sized design's path as given.
    monkeypatch.chdir(ROOT)
    assert main(["schematic", "--sized", "designs/ota.sized.toml", "--out", str(tmp_path)]) == 0
    written = tmp_path / "schematic" / "ota.spice"
    assert written.read_bytes() == (CASES / "schematic_ota_simple.spice").read_bytes()
    assert not (tmp_path / "schematic" / "ota_cascode.spice").exists()
    names = {words[0][1:].rsplit("_", 1)[0] for words in device_lines(written)}
    assert names == {name for name, _, _ in DEVICES}
    assert not names & set(CASCODE_NAMES)


# hand analysis of the cascoded design

@pytest.fixture(scope="module")
def typical(kit, cascoded):
    return analyse(cascoded, kit, TYPICAL, 1e-6)


def test_every_margin_is_finite(kit, cascoded):
    found = margins(cascoded, kit, [TYPICAL], [1e-6], Conditions())[(TYPICAL.name, 1e-6)]
    assert list(found) == [name for name, _, _ in DEVICES + CASCODE_DEVICES]
    assert all(math.isfinite(value) for value in found.values())


def test_sides_meet_at_the_cascode_bias(kit, cascoded, typical):
    vgs_tail = kit.diode(NFET, TYPICAL, cascoded.tail.l, 1e-6 / cascoded.tail.first)
    bias_p, bias_n, _, _ = bias_branch(cascoded, kit, TYPICAL, 1e-6, vgs_tail, 1.2)
    bias = typical.bias
    # every voltage from the device's own rail
    for cascode, mirror, gate in (("MA3", "MA1", bias_p), ("MA4", "MA2", bias_p), ("MB3", "MB1", bias_p),
                                  ("MB4", "MB2", bias_p), ("MC3", "MC1", bias_n), ("MC4", "MC2", bias_n)):
        assert bias[cascode].vgs == pytest.approx(gate - bias[mirror].vds, rel=0, abs=1e-6)
        assert bias[cascode].vsb == pytest.approx(bias[mirror].vds, rel=0, abs=1e-6)
    assert bias["MK2"].vgs == bias_p and bias["MK4"].vgs == bias_n
    assert bias["MK1"].vds == pytest.approx(1.2 - bias_p, rel=0, abs=1e-9)

    # the diodes' gates sit on their cascodes' drains, and the output cascodes' drains on DC and OUT
    assert bias["MA3"].vds + bias["MA3"].vsb == pytest.approx(bias["MA1"].vgs, rel=0, abs=1e-6)
    assert bias["MC3"].vds + bias["MC3"].vsb == pytest.approx(bias["MC1"].vgs, rel=0, abs=1e-6)
    assert bias["MA4"].vds + bias["MA4"].vsb == pytest.approx(1.2 - bias["MC1"].vgs, rel=0, abs=1e-6)
    assert bias["MB4"].vds + bias["MB4"].vsb == pytest.approx(0.6, rel=0, abs=1e-6)
    assert bias["MC4"].vds + bias["MC4"].vsb == pytest.approx(0.6, rel=0, abs=1e-6)


@pytest.mark.parametrize("below,above", [("MA1", "MA3"), ("MB1", "MB3"), ("MC1", "MC3"), ("MA2", "MA4"),
                                         ("MB2", "MB4"), ("MC2", "MC4"), ("MK1", "MK2"), ("MK3", "MK4")])
def test_stacked_devices_carry_one_current(typical, below, above):
    assert typical.bias[below].id == pytest.approx(typical.bias[above].id, rel=1e-4, abs=0)


def test_supply_counts_both_legs_of_the_bias_branch(typical):
    assert typical.supply == pytest.approx((1 + 2 * 1.25 + 2 * 0.125) * 1e-6, rel=1e-12, abs=0)


def test_output_resistance(kit, size, typical):
    simple = analyse(size, kit, TYPICAL, 1e-6)
    expected = 1 / (simple.bias["MB2"].gds + simple.bias["MC2"].gds)
    assert simple.output_resistance == pytest.approx(expected, rel=1e-12, abs=0)

    # the committed prediction at tt_27, to its three digits; the cascodes raise it well over the bare mirrors'
    assert typical.output_resistance * 1e-6 == pytest.approx(59.4, rel=0, abs=0.05)
    bare = 1 / (typical.bias["MB2"].gds + typical.bias["MC2"].gds)
    assert typical.output_resistance > 20 * bare


def diode_side_of_mirror_a(kit, current, bias):
    mirror, cascode = kit.slice(PFET, TYPICAL, 8.0), kit.slice(PFET, TYPICAL, 1.0)
    return diode_side(mirror, 4, cascode, 8, current, bias)


def test_diode_side_without_room_for_the_cascode(kit, typical):
    current = typical.bias["MA1"].id
    lowest = kit.slice(PFET, TYPICAL, 1.0).axes[2][0]
    with pytest.raises(HeadroomError, match="input cascode of 8 units cannot carry"):
        diode_side_of_mirror_a(kit, current, lowest - 1e-3)

    # The cascode runs out of room where it carries the current with its source on the rail and its drain at the
    # diode's gate voltage.
    mirror_vgs = gate_voltage(kit.slice(PFET, TYPICAL, 8.0), current / 4, 0.0)
    edge = gate_voltage(kit.slice(PFET, TYPICAL, 1.0), current / 8, mirror_vgs)
    with pytest.raises(HeadroomError, match="cannot carry"):
        diode_side_of_mirror_a(kit, current, edge - 1e-4)
    _, node = diode_side_of_mirror_a(kit, current, edge + 1e-4)
    assert 0.0 < node < 1e-3


# the hand margins against ngspice

def test_margins_against_ngspice(pdk, kit, cascoded, typical, tmp_path):
    subckt = netlist.ota_subckt(cascoded, sized.unit_widths(CASCODED, pdk), topology("ota_cascode"),
                                leaf.DIFFUSION)
    names = ("MA1", "MA3", "MC1", "MC3")
    models = {name: model for name, _, model in cascoded.devices}
    probes, printed = [], []
    for name in names:
        for value in ("vds", "vdsat"):
            probes.append(f"let {name.lower()}_{value} = {headroom.probe(name, models[name], value)}")
            printed.append(f"{name.lower()}_{value}")
    control = "\n".join(["op", *probes, "let pg = v(xdut.pg)", "let ng = v(xdut.ng)",
                         f"print {' '.join(printed)} pg ng"])
    deck = bench.deck("saturation margins of the cascoded OTA", subckt, TYPICAL, pdk.lib_file, 1e-6, Conditions(),
                      control)
    log = spice.run(deck, tmp_path, name="cascode_margins", seed=1).log

    # PMOS values print negative, so both flavours are compared as magnitudes
    for name in names:
        simulated = abs(spice.printed(log, f"{name.lower()}_vds")) - abs(spice.printed(log, f"{name.lower()}_vdsat"))
        assert typical.bias[name].margin == pytest.approx(simulated, rel=0, abs=0.020), name
    assert 1.2 - spice.printed(log, "pg") == pytest.approx(typical.bias["MK2"].vgs, rel=0, abs=0.010)
    assert spice.printed(log, "ng") == pytest.approx(typical.bias["MK4"].vgs, rel=0, abs=0.010)


def test_output_resistance_against_ngspice(pdk, cascoded, typical, tmp_path):
    # the ro bench's own sweep on the schematic at tt_27; the tables' VDS grid reads the mirror devices' gds
    # high, so the hand figure runs at 0.6 to 0.8 of ngspice, and the window still fails a factor of 2 either way
    subckt = netlist.ota_subckt(cascoded, sized.unit_widths(CASCODED, pdk), topology("ota_cascode"),
                                leaf.DIFFUSION)
    control = "dc vout 0.59 0.61 0.01\nlet ro_mohm = -20e-3 / (i(vout)[2] - i(vout)[0]) / 1e6\nprint ro_mohm"
    deck = bench.deck("output resistance of the cascoded OTA", subckt, TYPICAL, pdk.lib_file, 1e-6, Conditions(),
                      control)
    simulated = spice.printed(spice.run(deck, tmp_path, name="cascode_ro", seed=1).log, "ro_mohm")
    assert 0.55 < typical.output_resistance * 1e-6 / simulated < 1.2


# margin table

def margin_table(first, second):
    """Every device at 300 mV but MT2 and MB2, at tt_27 1 uA, and a column that could not be biased."""
    values = {name: 0.300 for name, _, _ in DEVICES}
    values["MT2"], values["MB2"] = first, second
    return {("tt_27", 1e-6): values, ("ss_m40", 1e-6): "the pair cannot carry its tail's current"}


@pytest.mark.parametrize("first,second", [(0.040, 0.050), (0.050, 0.040)])
def test_margin_lines_least_row(first, second):
    corners = WANTED.corners[:2]
    lines = margin_lines(replace(HAND, cascode=None), margin_table(first, second), corners, [1e-6])
    assert lines[0] == "| Device | tt_27 1 uA | ss_m40 1 uA |"
    assert len(lines) == 2 + 10 + 1
    assert f"| MT2 | {first * 1e3:.0f} | - |" in lines
    assert f"| MB2 | {second * 1e3:.0f} | - |" in lines
    assert lines[-1] == f"| least | 40 ({'MT2' if first < second else 'MB2'}) | not biased |"


def test_margin_lines_leave_out_a_device_with_no_margin():
    # ngspice has no single probe for a bias stack, so its margin is None and the least row passes it by
    values = margin_table(0.040, 0.050)
    values[("tt_27", 1e-6)]["MT2"] = None
    lines = margin_lines(replace(HAND, cascode=None), values, WANTED.corners[:2], [1e-6])
    assert "| MT2 | - | - |" in lines
    assert lines[-1] == "| least | 50 (MB2) | not biased |"
    values[("tt_27", 1e-6)] = dict.fromkeys(values[("tt_27", 1e-6)])
    assert margin_lines(replace(HAND, cascode=None), values, WANTED.corners[:2], [1e-6])[-1] == \
        "| least | not biased | not biased |"


def test_margins_keep_the_error_of_a_current_outside_the_tables(kit, cascoded):
    found = margins(cascoded, kit, [TYPICAL], [1e-6, 1e-4], Conditions())
    assert isinstance(found[(TYPICAL.name, 1e-6)], dict)
    assert "cannot carry" in found[(TYPICAL.name, 1e-4)]
    lines = margin_lines(cascoded, found, [TYPICAL], [1e-6, 1e-4])
    assert len(lines) == 2 + 20 + 1
    assert lines[-1].endswith(" | not biased |")
    assert all(line.endswith(" | - |") for line in lines[2:-1])


# search

def with_margins(analysis, values):
    """The analysis with some devices' VDS moved so that their margins are the given values."""
    bias = dict(analysis.bias)
    for name, margin in values.items():
        bias[name] = replace(bias[name], vds=bias[name].vdsat + margin)
    return replace(analysis, bias=bias)


@pytest.mark.parametrize("first,second", [(0.030, 0.035), (0.035, 0.030)])
def test_least_margin_in_both_orders(typical, first, second):
    # MC1 is the least of all, but no device of the core
    analysis = with_margins(typical, {"MT2": first, "M1": second, "M2": second, "MC1": 0.010})
    margin, device = search.least_margin(analysis, core_only=True)
    assert margin == pytest.approx(min(first, second), rel=1e-12, abs=0)
    assert device == ("MT2" if first < second else "M1")
    margin, device = search.least_margin(analysis, core_only=False)
    assert (round(margin, 12), device) == (0.010, "MC1")


def test_predict_of_a_core_with_a_bias_branch(kit, core):
    figures, _, found = search.predict(core, kit, WANTED, full=False, core_only=True, bias_fraction=0.125)
    assert found == []
    for item in figures.values():
        assert item.supply_ua == pytest.approx(3.75, rel=1e-12, abs=0)
        assert {item.margin_device, item.margin_high_device} <= {"M1", "M2", "MT1", "MT2"}
    plain, _, _ = search.predict(core, kit, WANTED, full=False)
    assert plain["tt_27"].supply_ua == pytest.approx(3.5, rel=1e-12, abs=0)
    # the PMOS mirror's diode limits the bare core at ff_125, which core_only leaves out
    assert plain["ff_125"].margin_device == "MA1"


def test_cascode_options_and_cascode_of():
    pmos, nmos = search.cascode_options(WANTED.cascode)
    assert len(pmos) == 4 * 3 * 2 * 5 * 2 and len(nmos) == 3 * 3 * 5
    assert pmos[0] == (4, 0.5, 1, 2, 4.0) and nmos[-1] == (12, 2.0, 6)

    cascode = search.cascode_of((12, 2.0, 2, 5, 8.0), (4, 0.5, 3))
    assert cascode.a == cascode.b == Mirror(12, 12, 2.0)
    assert cascode.c == Mirror(4, 4, 0.5)
    assert (cascode.copy_units, cascode.p_series, cascode.n_series, cascode.bias_l) == (2, 5, 3, 8.0)


def test_fits_the_gate_area_just_past_its_cap(kit, cascoded):
    area = search.gate_area(cascoded, kit.unit_w)
    assert search.fits(cascoded, kit, replace(WANTED, gate_area_max=area))
    assert not search.fits(cascoded, kit, replace(WANTED, gate_area_max=area - 0.01))


@pytest.mark.parametrize("copy_units,inside", [(59, True), (61, False)])
def test_fits_the_supply_just_past_its_band(kit, cascoded, copy_units, inside):
    # The supply band's top is 4 uA less 5 %, 3.8 uA. A tail of 400:500 moves the supply 5 nA a copy unit, from
    # 3.795 to 3.805 uA here. The area cap is lifted to leave the supply alone in play.
    assert search.bounds(WANTED.rows["supply"], WANTED)[1] == pytest.approx(3.8, rel=1e-12, abs=0)
    size = replace(cascoded, tail=Mirror(400, 500, 1.0), cascode=replace(cascoded.cascode, copy_units=copy_units))
    assert search.fits(size, kit, replace(WANTED, gate_area_max=math.inf)) is inside


# NMOS options of the committed core, with the committed PMOS option; the gate areas are 1308, 1340 and 1356 um2
# and the least NMOS-side margins about 9, 38 and 38 mV against the design's 25 mV
PMOS_CHOICE = (8, 1.0, 1, 4, 4.0)
NMOS_SMALL_FAILING = (4, 0.5, 4)
NMOS_PASSING = (12, 0.5, 4)
NMOS_PASSING_LARGER = (8, 1.0, 4)


@pytest.mark.parametrize("options,expected", [
    ([NMOS_PASSING, NMOS_PASSING_LARGER], NMOS_PASSING),
    ([NMOS_PASSING_LARGER, NMOS_PASSING], NMOS_PASSING),
    ([NMOS_SMALL_FAILING, NMOS_PASSING_LARGER], NMOS_PASSING_LARGER),
    ([NMOS_PASSING_LARGER, NMOS_SMALL_FAILING], NMOS_PASSING_LARGER),
    ([NMOS_SMALL_FAILING], None),
], ids=["passing-larger", "larger-passing", "failing-larger", "larger-failing", "none"])
def test_first_passing(kit, core, options, expected):
    def build(option):
        return replace(core, cascode=search.cascode_of(PMOS_CHOICE, option))

    assert search.first_passing(options, build, search.NMOS_SIDE, kit, WANTED) == expected


def small_space(pmos_units, nmos_units):
    return replace(WANTED, cascode=CascodeSpace(pmos_units, (1.0,), nmos_units, (0.5,), (1,), (4,), (4,), (4.0,)))


@pytest.mark.parametrize("pmos_units,nmos_units", [((8, 4), (12, 8, 4)), ((4, 8), (4, 8, 12))])
def test_choose_cascode_in_both_orders(kit, core, cascoded, pmos_units, nmos_units):
    # 4 PMOS units leave the PMOS side short of margin and 4 NMOS units the NMOS side, so the search must pass
    # over the smaller option either way round to reach the committed design
    chosen, judged = search.choose_cascode(core, kit, small_space(pmos_units, nmos_units))
    assert chosen == cascoded
    assert judged == 5


def test_choose_cascode_without_a_passing_option(kit, core):
    assert search.choose_cascode(core, kit, small_space((4,), (8,))) == (None, 1)
