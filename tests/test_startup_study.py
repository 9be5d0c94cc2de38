import dataclasses
import math
from pathlib import Path

import pytest

from diggmid.layout import leaf
from diggmid.analysis.reference import ReferenceError, Size, resistor_kits
from diggmid import netlist, spice
from diggmid.cli import main
from diggmid.design import DesignError
from diggmid.sizing import reference as reference_sizing
from diggmid.sizing import startup
from diggmid.topology import BIAS_REF_RESISTOR
from diggmid.sizing.startup import (FAST, FF_125, RUNS, SLOW, SS_M40, Load, Native, Reading, Result, StartupError,
                                    passing, read_run, report, share, started, turned_off)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
PROVISIONAL = Size(k=8, core_units=6, core_l=1.0, mirror_units=2, mirror_l=8.0, output_units=2,
                   resistor="res_generic_nd", segments=10, segment_w=0.42, segment_l=20.0)
LOAD = Load(8, 4.0, 1.0, "designs/ota.sized.toml")


def log_of(output=1.2e-6, startup_ids=(1e-12,), core_ids=(2e-7, 2e-7)):
    lines = [f"iout                =  {output:e}"]
    lines += [f"ms_id_{index}             =  {value:e}" for index, value in enumerate(startup_ids, 1)]
    lines += [f"mn1_id_{index}            =  {value:e}" for index, value in enumerate(core_ids, 1)]
    return "\n".join(lines) + "\n"


def branch_log(pullup_ids=(-5e-8,), gate=0.013, **values):
    lines = [f"msp_id_{index}            =  {value:e}" for index, value in enumerate(pullup_ids, 1)]
    return log_of(**values) + "\n".join(lines + [f"sg_v                =  {gate:e}"]) + "\n"


def results_of(native, ss_output=1.0e-6, ff_share=0.001):
    """The three runs of one size, the core at 1 uA and the start-up device at ff_share of it at ff_125; a size
    with the turn-off branch reads 50 nA in its pull-up and 13 mV on its gate."""
    found = []
    extra = {"pullup": -5e-8, "gate": 0.013} if native.branch else {}
    for corner, ramp in RUNS:
        output = ss_output if corner is SS_M40 else 1.4e-6
        startup_id = ff_share * 1e-6 if corner is FF_125 else 1e-15
        found.append(Result(native, corner, ramp, Reading(output=output, startup=startup_id, core=1e-6, **extra)))
    return found


# reading of a run's log

def test_reading_sums_every_finger():
    reading = read_run(log_of(startup_ids=(1e-9, 3e-9), core_ids=(2e-7, 3e-7)), 2, 2, "case")
    assert reading.output == pytest.approx(1.2e-6, rel=1e-9)
    assert reading.startup == pytest.approx(4e-9, rel=1e-9)
    assert reading.core == pytest.approx(5e-7, rel=1e-9)
    assert reading.share == pytest.approx(0.008, rel=1e-9)


@pytest.mark.parametrize("log,message", [
    (log_of().replace("mn1_id_2            =  2.000000e-07\n", ""), "mn1_id_2 0 times"),
    (log_of().replace("iout                =  1.200000e-06", "iout = garbled"), "cannot read 'iout"),
    (log_of().replace("ms_id_1             =  1.000000e-12", "ms_id_1 = nan"), "is not a number"),
    (log_of() + log_of(), "iout 2 times"),
    ("", "iout 0 times"),
])
def test_missing_or_garbled_value_fails(log, message):
    with pytest.raises(StartupError, match=message):
        read_run(log, 1, 2, "case")


def test_branch_reading_sums_the_pull_up_and_reads_the_gate():
    reading = read_run(branch_log(pullup_ids=(-2e-8, -3e-8), gate=0.0125), 1, 2, "case", pullup_units=2)
    assert reading.pullup == pytest.approx(-5e-8, rel=1e-9)
    assert reading.gate == pytest.approx(0.0125, rel=1e-9)
    assert reading.share == pytest.approx(1e-12 / 4e-7, rel=1e-9)


def test_reading_without_the_branch_has_no_pull_up():
    reading = read_run(branch_log(), 1, 2, "case")
    assert (reading.pullup, reading.gate) == (None, None)


@pytest.mark.parametrize("log,message", [
    (branch_log().replace("sg_v                =  1.300000e-02\n", ""), "sg_v 0 times"),
    (branch_log(pullup_ids=(-5e-8,)), "msp_id_2 0 times"),
    (branch_log().replace("sg_v                =  1.300000e-02", "sg_v = high"), "cannot read 'sg_v"),
])
def test_missing_or_garbled_branch_value_fails(log, message):
    with pytest.raises(StartupError, match=message):
        read_run(log, 1, 2, "case", pullup_units=2 if "msp_id_2" in message else 1)


def test_a_run_that_ngspice_reports_as_failed_fails():
    log = log_of() + "Error: no such vector iout\nngspice.exe: simulation(s) aborted\n"
    with pytest.raises(StartupError, match="ngspice reported"):
        read_run(log, 1, 2, "case")


# decisions

@pytest.mark.parametrize("output,expected", [(0.5001e-6, True), (0.4999e-6, False)])
def test_started_either_side_of_the_limit(output, expected):
    assert started(output) is expected
    assert Reading(output=output, startup=0.0, core=1e-6).started is expected


@pytest.mark.parametrize("fraction,expected", [(0.0099, True), (0.0101, False)])
def test_share_either_side_of_one_percent(fraction, expected):
    assert turned_off(Reading(output=1.4e-6, startup=fraction * 1.4e-6, core=1.4e-6)) is expected


def test_share_is_taken_as_magnitudes_and_a_dead_core_is_infinite():
    assert share(-2e-9, 1e-6) == pytest.approx(2e-3, rel=1e-9)
    assert share(1e-12, 0.0) == math.inf


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_of_two_sizes_in_both_orders(reverse):
    good, leaky = Native(1, 0.9), Native(1, 0.5)
    results = results_of(good, ff_share=0.0099) + results_of(leaky, ff_share=0.0101)
    assert passing(results[::-1] if reverse else results) == [good]


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_of_a_size_that_does_not_start_in_both_orders(reverse):
    good, slow = Native(2, 0.6), Native(2, 0.9)
    results = results_of(good, ss_output=0.5001e-6) + results_of(slow, ss_output=0.4999e-6)
    assert passing(results[::-1] if reverse else results) == [good]


@pytest.mark.parametrize("reverse", [False, True])
def test_two_passing_sizes_come_out_in_sweep_order(reverse):
    short, long = Native(1, 0.6), Native(1, 0.8)
    results = results_of(short) + results_of(long)
    assert passing(results[::-1] if reverse else results) == [short, long]


@pytest.mark.parametrize("reverse", [False, True])
def test_gate_on_vss_and_the_branch_are_judged_apart_in_both_orders(reverse):
    bare, branch = Native(1, 0.9), Native(1, 0.9, branch=True)
    results = results_of(bare, ss_output=0.4999e-6) + results_of(branch)
    assert passing(results[::-1] if reverse else results) == [branch]


def test_a_failed_or_missing_run_never_passes():
    failed, missing = Native(1, 0.6), Native(1, 0.7)
    results = results_of(failed)
    results[2] = Result(failed, SS_M40, SLOW, error="ngspice run failed")
    results += results_of(missing)[:2]
    assert passing(results) == []


def test_report_marks_failed_runs_and_says_when_no_size_passes():
    native = Native(1, 0.9)
    results = [Result(native, SS_M40, FAST, Reading(output=2e-12, startup=1e-12, core=1e-13)),
               Result(native, FF_125, FAST, Reading(output=1.4e-6, startup=2.8e-10, core=1.4e-6)),
               Result(native, SS_M40, SLOW, error="ngspice run failed")]
    text = report(results, "case.toml", LOAD, "diggmid startup-study --sized case.toml", PROVISIONAL)
    assert "| 1 x 0.42/0.9 | ss_m40 | 1 us | 0.000 | no | 0.001 | - |" in text
    assert "| 1 x 0.42/0.9 | ss_m40 | 1 ms | failed | - | - | - |" in text
    assert "No single size" in text
    assert "Generated by `diggmid startup-study --sized case.toml`" in text


def test_report_names_the_passing_sizes():
    text = report(results_of(Native(2, 0.7)), "case.toml", LOAD, "case", PROVISIONAL)
    assert "at ff_125: 2 x 0.42/0.7." in text


def test_report_puts_each_sweep_in_its_own_table():
    results = results_of(Native(1, 0.9), ss_output=0.0) + results_of(Native(1, 0.9, branch=True))
    text = report(results, "case.toml", LOAD, "case", PROVISIONAL)
    bare, branch = text.split("## With the turn-off branch")
    assert "## Gate on VSS" in bare
    assert "| 1 x 0.42/0.9 | ss_m40 | 1 us | 0.000 | no | 1e-06 | - |\n" in bare
    assert "No single size with the gate on VSS" in bare and "turns the native device off" in bare
    assert "MSP (1 x 0.42/20 pfet_01v8_lvt, gate on NG)" in branch
    assert "| 1 x 0.42/0.9 | ff_125 | 1 us | 1.400 | yes | 1 | 0.1 | 50 | 13 |" in branch
    assert "with the turn-off branch start the core at ss_m40 on both ramps" in branch and ": 1 x 0.42/0.9." in branch


def test_sweep_holds_both_gates():
    natives = startup.sweep()
    assert len(natives) == 42
    assert sum(native.branch for native in natives) == 12
    assert len({native.folder for native in natives}) == 42


# sized reference file

def test_reads_the_provisional_size():
    size, unit_w = reference_sizing.read(CASES / "startup_provisional.toml")
    assert size == PROVISIONAL
    assert unit_w == 4.0


@pytest.mark.parametrize("case,message", [
    ("missing.toml", "is missing"),
    ("startup_garbled.toml", "cannot be read"),
    ("startup_mn2_units.toml", "not k = 8 times"),
    ("startup_without_resistor.toml", "has no \\[resistor\\] table"),
    ("startup_units_text.toml", "device MP3 of .*: units = .* is not a whole number"),
])
def test_bad_sized_reference_fails(case, message):
    with pytest.raises((ReferenceError, DesignError), match=message):
        reference_sizing.read(CASES / case)


# corner models

def test_corners_take_their_own_resistor_files(pdk):
    slow = "\n".join(startup.corner_lines(pdk.lib_file, SS_M40))
    fast = "\n".join(startup.corner_lines(pdk.lib_file, FF_125))
    assert "parameters_fet_ss.spice" in slow and "parameters_fet_ff.spice" in fast
    assert "parameters_res_high.spice" in slow and "rescap/res_high__cap_high.spice" in slow
    assert "parameters_res_low.spice" in fast and "rescap/res_low__cap_low.spice" in fast
    assert "_nom" not in slow + fast and "typical" not in slow + fast
    assert ".param MC_MM_SWITCH=0" in slow


@pytest.mark.parametrize("corner", [SS_M40, FF_125])
def test_hand_analysis_and_deck_read_the_same_resistor_file(pdk, corner):
    kit = resistor_kits(pdk, (corner,))[(corner.process, corner.res)]
    by_hand = [path for path in kit.parameter_files if path.name.startswith("parameters_res_")]
    in_deck = [line for line in startup.corner_lines(pdk.lib_file, corner) if "parameters_res_" in line]
    assert by_hand == [pdk.lib_file.parent / "continuous" / f"parameters_res_{corner.res}.spice"]
    assert in_deck == [f".include {by_hand[0]}"]


def test_kit_section_without_resistor_files_fails():
    with pytest.raises(StartupError, match="does not include continuous/parameters_res_nom.spice"):
        startup.corner_lines(CASES / "startup_lib_without_rescap.spice", SS_M40)


# ngspice

def test_one_short_native_starts_the_core_at_ss_m40(pdk, tmp_path):
    results = startup.study(PROVISIONAL, 4.0, LOAD, pdk.lib_file, tmp_path, natives=[Native(1, 0.5)],
                            runs=((SS_M40, FAST),))
    assert [result.error for result in results] == [None]
    reading = results[0].reading
    assert reading.started
    assert 0.7e-6 < reading.output < 1.5e-6
    assert 0 < reading.startup < 1e-9
    assert reading.share < 0.01


def test_branch_starts_a_long_native_at_ss_m40_and_pulls_its_gate_down(pdk, tmp_path):
    results = startup.study(PROVISIONAL, 4.0, LOAD, pdk.lib_file, tmp_path, natives=[Native(1, 0.9, branch=True)],
                            runs=((SS_M40, FAST),))
    assert [result.error for result in results] == [None]
    reading = results[0].reading
    assert reading.started
    assert 0.7e-6 < reading.output < 1.5e-6
    assert 0 <= reading.gate < 0.05
    assert reading.share < 1e-3
    assert 0 < abs(reading.pullup) < 1e-7


def test_branch_currents_agree_with_each_device_alone(pdk, tmp_path):
    """The study's readings of MS and MSP at ff_125 against a second simulation: each device alone, in an
    operating point at the node voltages that the transient ended on."""
    native = Native(1, 0.6, branch=True)
    sized = dataclasses.replace(PROVISIONAL, startup_units=1, startup_l=0.6)
    reference, load = tmp_path / "bias_ref.spice", tmp_path / "load.spice"
    netlist.write_reference(sized, 4.0, native.topology, BIAS_REF_RESISTOR, leaf.DIFFUSION, "case", reference)
    netlist.write_load(LOAD.units, LOAD.w, LOAD.l, LOAD.source, load)
    models = startup.corner_lines(pdk.lib_file, FF_125)
    text = startup.deck(sized, FF_125, FAST, models, reference, load, branch=True)
    nodes = [f"meas tran {node.lower()}_v find v(xdut.{node}) at={FAST.stop:g}" for node in ("NG", "PG")]
    text = text.replace(".endc", "\n".join(nodes) + "\n.endc")
    log = spice.run(text, tmp_path / "transient", name="startup").log
    reading = read_run(log, 1, sized.core_units, "case", pullup_units=1)
    ng, pg, sg = spice.printed(log, "ng_v"), spice.printed(log, "pg_v"), reading.gate

    alone = "\n".join([
        "* MS and MSP alone at the transient's last node voltages", *models, f".temp {FF_125.temp:g}",
        f"vdd vdd 0 {startup.VDD:g}", f"vng ng 0 {ng!r}", f"vpg pg 0 {pg!r}", f"vsg sg 0 {sg!r}",
        "xms pg sg ng 0 sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.6 nf=1 m=1",
        "xmsp sg ng vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 m=1",
        ".control", "op", "let ms_alone = @m.xms.msky130_fd_pr__nfet_03v3_nvt[id]",
        "let msp_alone = @m.xmsp.msky130_fd_pr__pfet_01v8_lvt[id]", "print ms_alone msp_alone", ".endc", ".end", ""])
    log = spice.run(alone, tmp_path / "alone", name="alone").log
    # the native share at ff_125 of the study's page is some nA, far above the transient's error
    assert reading.startup > 1e-9
    assert reading.startup == pytest.approx(spice.printed(log, "ms_alone"), rel=0.02)
    assert reading.pullup == pytest.approx(spice.printed(log, "msp_alone"), rel=0.02)


def test_a_run_outside_the_model_bins_is_kept_as_failed(pdk, tmp_path):
    native = Native(1, 1.0)
    results = startup.study(PROVISIONAL, 4.0, LOAD, pdk.lib_file, tmp_path, natives=[native], runs=((SS_M40, FAST),))
    assert results[0].reading is None
    assert "failed" in results[0].error
    assert passing(results) == []


def test_command_exits_non_zero_when_runs_fail(pdk, tmp_path, capsys):
    out = tmp_path / "study"
    with pytest.raises(SystemExit, match="126 of 126 start-up runs failed"):
        main(["startup-study", "--sized", str(CASES / "startup_outside_bins.toml"),
              "--ota", str(ROOT / "designs" / "ota.sized.toml"), "--out", str(out)])
    assert "These runs failed to simulate" in (out / "startup_study.md").read_text()
