import dataclasses

import pytest

from diggmid.layout import leaf
from diggmid import netlist
from diggmid.analysis import reference
from diggmid.analysis.reference import Analysis, Corner, Size
from diggmid.checks import reference_prediction as check
from diggmid.checks.reference_prediction import PredictionError
from diggmid.topology import BIAS_REF, BIAS_REF_RESISTOR

TYPICAL = Corner("tt_27", "tt", 27.0, "nom")


@pytest.mark.parametrize("figure, limit", [("output current", 0.25), ("output noise", 0.35)])
@pytest.mark.parametrize("step, inside", [(0.0001, True), (-0.0001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_limits_just_inside_and_just_past(figure, limit, step, inside, sign):
    predicted = 1.0 + sign * (limit - step)
    assert check.compare("tt_27", figure, predicted, 1.0, limit).inside == inside


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_error_either_way(order):
    items = [check.compare("tt_27", "output noise", 1.10, 1.0, 0.35),
             check.compare("ss_m40", "output noise", 0.80, 1.0, 0.35),
             check.compare("ff_125", "output current", 1.20, 1.0, 0.25)][::order]
    assert check.worst(items, "output noise").corner == "ss_m40"
    assert check.worst(items, "output current").corner == "ff_125"


def test_worst_of_nothing_fails():
    with pytest.raises(PredictionError, match="no output noise"):
        check.worst([check.compare("tt_27", "output current", 1.0, 1.0, 0.25)], "output noise")


def test_misses_name_the_corner_and_the_figure():
    items = [check.compare("tt_27", "output current", 1.0, 1.0, 0.25),
             check.compare("ff_125", "output noise", 1.5, 1.0, 0.35)]
    assert check.misses(items) == ["prediction misses the output noise at ff_125 by +50.0% (limit 35%)"]


@pytest.mark.parametrize("predicted, simulated", [(0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0)])
def test_value_not_above_zero_fails(predicted, simulated):
    with pytest.raises(PredictionError, match="not a value above zero"):
        check.compare("tt_27", "output current", predicted, simulated, 0.25)


@pytest.mark.parametrize("log", [
    "iout_a = 1.0e-06\n",
    "iout_a = 1.0e-06\ninoise_a = garbled\n",
    "iout_a = 1.0e-06\niout_a = 2.0e-06\ninoise_a = 8e-13\n",
    "",
])
def test_garbled_or_short_run_fails(log):
    with pytest.raises(PredictionError, match="tt_27"):
        check.read_run(log, "tt_27")


def test_run_is_read():
    assert check.read_run("iout_a = 9.949e-07\ninoise_a = 8.004e-13\n", "tt_27") == (9.949e-07, 8.004e-13)


def test_one_corner_in_ngspice(kit, pdk, tmp_path):
    size = Size(k=8, core_units=6, core_l=1.0, mirror_units=2, mirror_l=8.0, output_units=2,
                resistor="res_generic_nd", segments=10, segment_w=0.42, segment_l=20.0)
    analysis = Analysis(kit, reference.resistor_kits(pdk, (TYPICAL,)), load_units=8, load_l=1.0)
    netlist.write_reference(size, 4.0, BIAS_REF, BIAS_REF_RESISTOR, leaf.DIFFUSION, "a test size",
                            tmp_path / "bias_ref.spice")
    netlist.write_load(8, 4.0, 1.0, "a test load", tmp_path / "load.spice")
    items = check.run(analysis, size, (TYPICAL,), pdk.lib_file, tmp_path / "bias_ref.spice", tmp_path / "load.spice",
                      tmp_path)
    assert [item.figure for item in items] == ["output current", "output noise"]
    assert all(item.inside for item in items), check.report(items)


def test_failed_simulation_fails(kit, pdk, tmp_path):
    # a native start-up finger of L = 1.0 um lies outside the model bins, so ngspice finds no model
    size = Size(k=8, core_units=6, core_l=1.0, mirror_units=2, mirror_l=8.0, output_units=2,
                resistor="res_generic_nd", segments=10, segment_w=0.42, segment_l=20.0, startup_l=1.0)
    netlist.write_reference(size, 4.0, BIAS_REF, BIAS_REF_RESISTOR, leaf.DIFFUSION, "a test size",
                            tmp_path / "bias_ref.spice")
    netlist.write_load(8, 4.0, 1.0, "a test load", tmp_path / "load.spice")
    with pytest.raises(PredictionError, match="tt_27"):
        check.simulate(TYPICAL, pdk.lib_file, tmp_path / "bias_ref.spice", tmp_path / "load.spice", tmp_path)
