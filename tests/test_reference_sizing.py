import dataclasses
import math
import re
from pathlib import Path

import pytest

from diggmid.layout import leaf
from diggmid import netlist, spice
from diggmid.analysis import reference
from diggmid.analysis.reference import Analysis, Corner, Point, ReferenceError, Size
from diggmid.design import DesignError
from diggmid.sizing import reference as sizing
from diggmid.topology import BIAS_REF, BIAS_REF_GATE_ON_VSS, BIAS_REF_RESISTOR

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "designs" / "bias_ref.toml"
TYPICAL = Corner("tt_27", "tt", 27.0, "nom")
COLD_SLOW = Corner("ss_m40", "ss", -40.0, "high")
BOLTZMANN_OVER_Q = 8.617333e-5


def provisional(**changes):
    size = Size(k=8, core_units=6, core_l=1.0, mirror_units=2, mirror_l=8.0, output_units=2,
                resistor="res_generic_nd", segments=10, segment_w=0.42, segment_l=20.0)
    return dataclasses.replace(size, **changes)


@pytest.fixture(scope="module")
def analysis(kit, pdk):
    corners = (TYPICAL, COLD_SLOW)
    return Analysis(kit, reference.resistor_kits(pdk, corners), load_units=8, load_l=1.0)


# hand analysis against a second simulation
def operating_point(size, corner_lines, folder):
    path = folder / "bias_ref.spice"
    netlist.write_reference(size, 4.0, BIAS_REF, BIAS_REF_RESISTOR, leaf.DIFFUSION, "a test size", path)
    netlist.write_load(8, 4.0, 1.0, "a test load", folder / "load.spice")
    deck = f"""* the reference's operating point
{corner_lines}
.include {path}
.include {folder / 'load.spice'}
xdut vdd 0 iabc bias_ref
xload sense 0 bias_ref_load
vsense iabc sense 0
vdd vdd 0 1.2
.control
op
let ng_v = v(xdut.ng)
let nr_v = v(xdut.nr)
let iout_a = i(vsense)
print ng_v nr_v iout_a
.endc
.end
"""
    log = spice.run(deck, folder, name="reference_op").log
    return {name: spice.printed(log, name) for name in ("ng_v", "nr_v", "iout_a")}


def test_loop_against_ngspice_at_tt_27(analysis, pdk, tmp_path):
    size = provisional()
    point = analysis.at(size, TYPICAL)
    found = operating_point(size, f".lib {pdk.lib_file} tt\n.temp 27", tmp_path)
    assert point.output == pytest.approx(found["iout_a"], rel=0.02)
    assert point.vgs_core == pytest.approx(found["ng_v"], abs=0.005)
    assert point.source == pytest.approx(found["nr_v"], rel=0.02)


def test_resistor_at_the_cold_slow_corner_takes_the_process_width(analysis):
    # ss widens the active by its CD, which cancels most of res high's 132 Ohm/sq; 20 um of 0.42 um read
    # 4971.5 Ohm at -40 C in ngspice with the signoff corner's files (parameters_fet_ss, parameters_res_high)
    one = provisional(segments=1)
    assert analysis.resistance(one, COLD_SLOW) == pytest.approx(4971.5, rel=1e-3)
    assert analysis.resistance(one, TYPICAL) == pytest.approx(5492.0, rel=1e-3)


def test_drop_by_hand_in_weak_inversion(analysis):
    # with the body on VSS the drop over R is UT ln k in weak inversion; moderate inversion raises it
    size = provisional(core_units=12, k=8)
    point = analysis.at(size, TYPICAL)
    thermal = BOLTZMANN_OVER_Q * 300.15
    assert thermal * math.log(8) < point.source < 1.5 * thermal * math.log(8)


def test_more_segments_give_less_current(analysis):
    low = analysis.at(provisional(segments=12), TYPICAL).output
    high = analysis.at(provisional(segments=8), TYPICAL).output
    assert low < high


def test_spread_falls_with_area(analysis):
    small = analysis.at(provisional(core_units=2), TYPICAL).spread
    large = analysis.at(provisional(core_units=12), TYPICAL).spread
    assert large < small


def test_unknown_resistor_corner_fails(pdk):
    with pytest.raises(ReferenceError, match="resistor corner 'odd'"):
        reference.resistor_kits(pdk, (Corner("tt_27", "tt", 27.0, "odd"),))


# choice
def item(ratio, area, name):
    return (ratio, area, name)


@pytest.mark.parametrize("order", [1, -1])
def test_rank_takes_the_least_ratio_then_the_least_area(order):
    found = [item(1.6, 100.0, "wide"), item(1.5, 300.0, "flat"), item(1.5, 200.0, "flat_small")][::order]
    assert [entry[2] for entry in sizing.rank(found)] == ["flat_small", "flat", "wide"]


def points(spreads):
    return tuple(Point(corner=f"c{index}", core=1e-6, output=1e-6, resistance=1e5, vgs_core=0.4, vsg_mirror=0.7,
                       source=0.09, iabc_v=0.4, spread=spread) for index, spread in enumerate(spreads))


@pytest.mark.parametrize("first, second, chosen", [
    ((0.041, 0.01), (0.039, 0.039), "second"),
    ((0.039, 0.04), (0.01, 0.01), "first"),
])
def test_first_inside_skips_a_size_just_past_the_spread(first, second, chosen):
    ranked = [item(1.5, 1.0, "first"), item(1.6, 1.0, "second")]
    spreads = {"first": first, "second": second}
    size, _ = sizing.first_inside(ranked, lambda name: points(spreads[name]), 0.04)
    assert size == chosen


def test_first_inside_finds_none():
    assert sizing.first_inside([item(1.5, 1.0, "only")], lambda name: points((0.06,)), 0.04) is None


# design files
def test_targets_of_the_design():
    targets = sizing.read_targets(DESIGN)
    assert targets.iout == pytest.approx(1e-6)
    assert [corner.name for corner in targets.corners] == ["tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125"]
    assert targets.corners[1].res == "high" and targets.corners[3].res == "low"
    assert (targets.startup_units, targets.startup_l) == (1, 0.9)
    assert (targets.pullup_units, targets.pullup_w, targets.pullup_l, targets.pulldown_units) == (1, 0.42, 20.0, 1)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("spread_max = 0.04", "spread_max = 1.5"), "is a fraction"),
    (lambda text: text.replace("spread_max = 0.04", 'spread_max = "few"'), "is not a number"),
    (lambda text: text.replace('resistors = ["res_generic_nd", "res_xhigh_po"]', 'resistors = ["res_odd"]'),
     "unknown resistor model"),
    (lambda text: text.replace("[sizing.space]", "[sizing.other]"), "has no \\[space\\] table"),
    (lambda text: re.sub(r"(?s)\[resistor.unit_rxpo\].*?l = 4.0\n", "", text), "which no \\[resistor"),
    (lambda text: text.replace("k = [8, 16, 24]", "k = []"), "k must be a list"),
    (lambda text: text.replace("startup_units = 1", "startup_units = 2.5"), "not a whole number"),
    (lambda text: text.replace("startup_l = 0.9", "startup_l = 0"), "startup_l = 0 must be above zero"),
    # just past the native device's last model bin, which ends at L = 0.908 um
    (lambda text: text.replace("startup_l = 0.9", "startup_l = 0.91"), "outside the model bins"),
    (lambda text: text.replace("pullup_l = 20.0", "pullup_l = 20.3"), "outside the model bins"),
    (lambda text: text.replace("pullup_w = 0.42", "pullup_w = 0.41"), "outside the model bins"),
    (lambda text: text.replace("pullup_units = 1", "pullup_units = 0"), "pullup_units = 0 must be at least 1"),
    (lambda text: text.replace("pulldown_units = 1", "pulldown_units = 1.5"), "pulldown_units = 1.5 is not a whole"),
    (lambda text: text.replace("pulldown_units = 1\n", ""), "has no pulldown_units"),
    (lambda text: text.replace("pullup_w = 0.42", 'pullup_w = "narrow"'), "pullup_w = 'narrow' is not a number"),
])
def test_bad_targets_fail(tmp_path, edit, message):
    path = tmp_path / "bias_ref.toml"
    path.write_text(edit(DESIGN.read_text()))
    with pytest.raises((ReferenceError, DesignError), match=message):
        sizing.read_targets(path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(DesignError, match="is missing"):
        sizing.read_targets(tmp_path / "none.toml")


def test_sized_design_reads_back(tmp_path):
    size = provisional()
    result = sizing.Result(size=size, points=points((0.02, 0.03)), candidates=4, inside=2)
    path = tmp_path / "bias_ref.sized.toml"
    sizing.write(result, 4.0, "0123456789abcdef0123", path)
    assert sizing.is_reference_sized(path)
    assert sizing.read(path) == (size, 4.0)


def test_sized_design_with_a_wrong_ratio_fails(tmp_path):
    path = tmp_path / "bias_ref.sized.toml"
    sizing.write(sizing.Result(size=provisional(), points=points((0.02,)), candidates=1, inside=1), 4.0, "0" * 16,
                 path)
    path.write_text(path.read_text().replace("units = 48\nw = 192.0", "units = 47\nw = 188.0"))
    with pytest.raises(ReferenceError, match="not k = 8 times MN1's 6"):
        sizing.read(path)


def test_sized_design_carries_the_turn_off_branch(tmp_path):
    size = provisional()
    path = tmp_path / "bias_ref.sized.toml"
    sizing.write(sizing.Result(size=size, points=points((0.02,)), candidates=1, inside=1), 4.0, "0" * 16, path)
    text = path.read_text()
    assert '[device.MSP]\nmodel = "pfet_01v8_lvt"\nunits = 1\nw = 0.42\nl = 20.0\n' in text
    assert f'[device.MSN]\nmodel = "nfet_01v8_lvt"\nunits = 1\nw = 4.0\nl = {size.core_l!r}\n' in text


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("[device.MSP]", "[device.OTHER]"), "no \\[device.MSP\\] table"),
    (lambda text: text.replace('[device.MSN]\nmodel = "nfet_01v8_lvt"', '[device.MSN]\nmodel = "pfet_01v8_lvt"'),
     "MSN .* must be nfet_01v8_lvt"),
    # MSN copies MN1 and keeps its finger and its L
    (lambda text: text.replace('[device.MSN]\nmodel = "nfet_01v8_lvt"\nunits = 1\nw = 4.0',
                               '[device.MSN]\nmodel = "nfet_01v8_lvt"\nunits = 1\nw = 2.0'), "copies MN1's current"),
    (lambda text: re.sub(r"(\[device.MSN\]\n(?:.*\n){3})l = .*", r"\1l = 0.5", text), "copies MN1's current"),
])
def test_sized_design_with_a_bad_turn_off_branch_fails(tmp_path, edit, message):
    path = tmp_path / "bias_ref.sized.toml"
    sizing.write(sizing.Result(size=provisional(), points=points((0.02,)), candidates=1, inside=1), 4.0, "0" * 16,
                 path)
    path.write_text(edit(path.read_text()))
    with pytest.raises((ReferenceError, DesignError), match=message):
        sizing.read(path)


def test_load_of_the_amplifier():
    units, w, l = sizing.read_load(ROOT / "designs" / "ota.sized.toml")
    assert units >= 1 and w > 0 and l > 0


def test_load_without_mt1_fails(tmp_path):
    path = tmp_path / "ota.sized.toml"
    path.write_text("[device.M1]\nunits = 2\n")
    with pytest.raises(ReferenceError, match="MT1"):
        sizing.read_load(path)


# netlist of the reference
def test_netlist_puts_the_native_gate_on_the_turn_off_branch():
    text = netlist.reference_subckt(provisional(pullup_units=2), 4.0, BIAS_REF, BIAS_REF_RESISTOR, leaf.DIFFUSION)
    assert "XMS_1 PG SG NG VSS sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.9 nf=1 m=1" in text
    assert "XMSP_2 SG NG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 m=1" in text
    assert "XMSP_3" not in text
    # MSN is one finger of the core's unit at the core's L
    assert "XMSN_1 SG NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 m=1" in text
    assert "XMSN_2" not in text


def test_netlist_with_the_gate_on_vss_has_no_branch():
    text = netlist.reference_subckt(provisional(), 4.0, BIAS_REF_GATE_ON_VSS, BIAS_REF_RESISTOR, leaf.DIFFUSION)
    assert "XMS_1 PG VSS NG VSS sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.9 nf=1 m=1" in text
    assert "SG" not in text and "XMSP" not in text and "XMSN" not in text


def test_sized_design_without_its_start_up_device_is_refused(tmp_path):
    path = tmp_path / "bias_ref.sized.toml"
    sizing.write(sizing.Result(size=provisional(), points=points((0.02,)), candidates=1, inside=1), 4.0, "0" * 16, path)
    path.write_text(re.sub(r"\[device\.MS\]\n(?:.*\n){4}\n", "", path.read_text()))
    assert "[device.MS]" not in path.read_text()
    with pytest.raises(DesignError, match=r"has no \[device.MS\] table"):
        sizing.read(path)


def test_netlist_of_a_reference_without_its_start_up_device():
    text = netlist.reference_subckt(dataclasses.replace(provisional(), startup_units=0), 4.0, BIAS_REF, BIAS_REF_RESISTOR,
                                     leaf.DIFFUSION)
    assert "XMS_" not in text and "XMSP_1" in text and "XMSN_1" in text
