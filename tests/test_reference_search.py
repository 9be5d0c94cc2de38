import dataclasses
import math
import os
from pathlib import Path

import numpy as np
import pytest

from diggmid import cli, usable_cores
from diggmid.analysis.ota import NFET, PFET
from diggmid.analysis.reference import Analysis, ReferenceError, resistor_kits
from diggmid.gmid.table import TableError, interpolate
from diggmid.sizing import reference as sizing

DESIGN = Path(__file__).parent.parent / "designs" / "bias_ref.toml"
# four candidates, the committed size among them
SPACE = {"k": [16, 24], "core_units": [2], "core_lengths": [2.0], "mirror_units": [1], "mirror_lengths": [8.0],
         "resistors": ["res_generic_nd", "res_xhigh_po"]}


# one bias at a time against the array lookup
def edge_points(slice_):
    vds, vsb, vgs = slice_._axes
    middle = [axis[len(axis) // 2] for axis in (vds, vsb, vgs)]
    return [
        (vds[0], vsb[0], vgs[0]),
        (vds[-1], vsb[-1], vgs[-1]),
        (vds[0] - 5e-10, vsb[-1] + 5e-10, vgs[-1] + 5e-10),
        tuple(middle),
        (math.nextafter(middle[0], 0.0), middle[1], math.nextafter(middle[2], math.inf)),
        (0.5 * (vds[0] + vds[1]), 0.3 * vsb[-1], 0.4567),
        (1.2 - 0.7123, 0.0, 0.7123),
    ]


@pytest.mark.parametrize("device, process, temp, l", [(NFET, "tt", 27.0, 2.0), (PFET, "ss", -40.0, 8.0),
                                                      (NFET, "ff", 125.0, 0.5)])
def test_one_bias_gives_the_array_lookups_figures(kit, device, process, temp, l):
    slice_ = kit.tables[device].slice(process, temp, l)
    for vds, vsb, vgs in edge_points(slice_):
        found = slice_.at(vds, vsb, vgs)
        for name in slice_.QUANTITIES:
            # exactly equal, not merely close: the search's output file must not change by a digit
            value = slice_.value(name, vds, vsb, vgs)
            assert value == found[name] or math.isnan(value) and math.isnan(found[name]), (name, vds, vsb, vgs)


def test_one_bias_outside_the_table_stops_as_the_array_lookup_does(kit):
    slice_ = kit.tables[NFET].slice("tt", 27.0, 2.0)
    vds = slice_._axes[0][-1] + 0.01
    with pytest.raises(TableError) as vector:
        slice_.at(vds, 0.0, 0.5)
    with pytest.raises(TableError) as scalar:
        slice_.value("id", vds, 0.0, 0.5)
    assert str(scalar.value) == str(vector.value)


def test_interpolation_of_one_value_matches_numpy():
    xs = [-20.5, -18.25, -11.0, -3.125, 0.0]
    ys = [0.1, 0.35, 0.6, 0.95, 1.2]
    for x in xs + [-19.9, -12.345678, -1e-9, math.nextafter(-3.125, -math.inf), -25.0, 1.0]:
        assert interpolate(x, xs, ys) == float(np.interp(x, np.array(xs), np.array(ys))), x


def test_diode_gives_numpys_interpolation(kit):
    slice_ = kit.tables[PFET].slice("tt", 27.0, 8.0)
    slice_.diode(1e-7)
    vgs, log_current = slice_._diodes[0.0][:2]
    for current in (math.exp(log_current[0]), math.exp(log_current[-1]), 1e-9, 3.3e-7, 1e-6):
        assert slice_.diode(current) == float(np.interp(math.log(current), log_current, vgs)), current


# workers
@pytest.fixture(scope="module")
def small(kit, pdk):
    targets = dataclasses.replace(sizing.read_targets(DESIGN), space=SPACE)
    units, _, load_l = sizing.read_load(targets.load)
    return Analysis(kit, resistor_kits(pdk, targets.corners), load_units=units, load_l=load_l), targets


def test_workers_judge_as_one_process_does(small):
    analysis, targets = small
    sizes = list(sizing.candidates(targets))
    alone = [sizing.judge(analysis, targets, size) for size in sizes]
    assert sizing.judge_all(analysis, targets, sizes, 2) == alone
    assert any(entry is not None for entry in alone)


def test_search_is_the_same_with_one_and_two_workers(small, kit):
    analysis, targets = small
    one = sizing.search(analysis, targets, kit.unit_w, jobs=1)
    two = sizing.search(analysis, targets, kit.unit_w, jobs=2)
    assert one == two
    assert one.candidates == 4


def test_cores_come_from_the_affinity(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 3, 6})
    assert usable_cores() == 3


def test_search_takes_its_workers_from_the_affinity(monkeypatch):
    seen = []
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {2, 5})
    monkeypatch.setattr(sizing, "judge_all", lambda analysis, targets, sizes, jobs: seen.append(jobs) or
                        [None] * len(sizes))
    targets = dataclasses.replace(sizing.read_targets(DESIGN), space=SPACE)
    with pytest.raises(ReferenceError, match="no size of the 4 in the space"):
        sizing.search(None, targets, 4.0)
    assert seen == [2]


@pytest.mark.parametrize("command, run", [
    (["size"], "size"),
    (["tables"], "build_tables"),
    (["check-prediction"], "check_prediction"),
    (["check-prediction-ref"], "check_prediction_reference"),
    (["startup-study", "--sized", "designs/bias_ref.sized.toml"], "startup_study"),
])
def test_jobs_default_to_the_usable_cores(monkeypatch, command, run):
    seen = []
    monkeypatch.setattr(cli, "usable_cores", lambda: 5)
    monkeypatch.setattr(cli, run, lambda args: seen.append(args.jobs))
    assert cli.main(command) == 0
    assert seen == [5]
