import math
from pathlib import Path

import pytest

from diggmid.layout import leaf
from diggmid import netlist
from diggmid.analysis.ota import analyse
from diggmid.checks import offset
from diggmid.checks.offset import OffsetError
from diggmid.gmid.sweep import TableError
from diggmid.sizing import sized, study, targets
from diggmid.topology import topology

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SIZED = ROOT / "designs" / "ota.sized.toml"
TEMPLATE = (CASES / "offset_sample.txt").read_text()


def samples(folder, values, corner="tt_27", template=TEMPLATE):
    for index, value in enumerate(values, 1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(template.replace("1.3317963196e+00", f"{value:.10e}"))
    return folder


# mean and sigma by hand: 1, 2 and 4 mV give a mean of 7/3 and a variance of 7/3

def test_mean_and_sigma_of_three_samples(tmp_path):
    folder = samples(tmp_path, [1.0, 2.0, 4.0])
    found = offset.summary(folder, ["tt_27"], 3, {"tt_27": math.sqrt(7 / 3)})
    mean, sigma = found["tt_27"]
    assert mean == pytest.approx(7 / 3, rel=1e-9, abs=0)
    assert sigma == pytest.approx(math.sqrt(7 / 3), rel=1e-9, abs=0)


def test_every_corner_is_read_apart(tmp_path):
    samples(tmp_path, [1.0, 3.0], "tt_27")
    samples(tmp_path, [-2.0, 2.0], "ff_125")
    found = offset.summary(tmp_path, ["tt_27", "ff_125"], 2, {"tt_27": math.sqrt(2), "ff_125": math.sqrt(8)})
    assert found["tt_27"][0] == pytest.approx(2.0) and found["ff_125"][0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("factor, agrees", [(1 + 0.9e-6, True), (1 + 1.1e-6, False), (1 - 1.1e-6, False)])
def test_sigma_against_the_one_signoff_reported(tmp_path, factor, agrees):
    folder = samples(tmp_path, [1.0, 2.0, 4.0])
    reported = {"tt_27": math.sqrt(7 / 3) * factor}
    if agrees:
        offset.summary(folder, ["tt_27"], 3, reported)
    else:
        with pytest.raises(OffsetError, match="not the run that signoff judged"):
            offset.summary(folder, ["tt_27"], 3, reported)


def test_corner_without_a_reported_sigma_fails(tmp_path):
    with pytest.raises(OffsetError, match="no offset sigma at tt_27"):
        offset.summary(samples(tmp_path, [1.0, 2.0]), ["tt_27"], 2, {"ss_m40": 1.0})


@pytest.mark.parametrize("count, message", [(4, r"samples \[1, 2, 3\] at tt_27, where the row asks for 1 to 4"),
                                            (2, r"samples \[1, 2, 3\] at tt_27, where the row asks for 1 to 2")])
def test_missing_or_extra_sample_fails(tmp_path, count, message):
    with pytest.raises(OffsetError, match=message):
        offset.sample_values(samples(tmp_path, [1.0, 2.0, 4.0]), ["tt_27"], count)


def test_missing_corner_and_folder_fail(tmp_path):
    with pytest.raises(OffsetError, match=r"samples \[\] at ss_m40"):
        offset.sample_values(samples(tmp_path, [1.0, 2.0]), ["tt_27", "ss_m40"], 2)
    with pytest.raises(OffsetError, match="is missing; make signoff writes"):
        offset.sample_values(tmp_path / "nothing", ["tt_27"], 2)


@pytest.mark.parametrize("case, message", [
    ("offset_sample_garbled.txt", "cannot read 'vos_mv"),
    ("offset_sample_without_value.txt", "vos_mv 0 times"),
])
def test_garbled_log_fails(tmp_path, case, message):
    folder = samples(tmp_path, [1.0, 2.0])
    (folder / "tt_27_sample_2" / "run.log").write_text((CASES / case).read_text())
    with pytest.raises(OffsetError, match=message):
        offset.sample_values(folder, ["tt_27"], 2)


def test_value_printed_twice_fails(tmp_path):
    folder = samples(tmp_path, [1.0], template=TEMPLATE + "vos_mv = 2.0e+00\n")
    with pytest.raises(OffsetError, match="vos_mv 2 times"):
        offset.sample_values(folder, ["tt_27"], 1)


def test_one_sample_has_no_sigma():
    with pytest.raises(OffsetError, match="two samples or more"):
        offset.spread([1.0])


# the systematic offset by hand against ngspice, both signs and size

def test_systematic_offset_by_hand_against_the_schematic(pdk, kit, size, tmp_path):
    wanted = targets.read(ROOT / "designs" / "ota.toml", root=ROOT)
    typical = next(corner for corner in wanted.corners if corner.name == "tt_27")
    subckt = netlist.ota_subckt(size, sized.unit_widths(SIZED, pdk), topology("ota"), leaf.DIFFUSION)
    simulated = offset.systematic(subckt, [typical], pdk.lib_file, wanted.iabc, wanted.conditions, tmp_path)
    by_hand = analyse(size, kit, typical, wanted.iabc, wanted.conditions).systematic_offset * 1e3
    assert simulated["tt_27"] > 1.0 and by_hand > 1.0
    assert by_hand / simulated["tt_27"] == pytest.approx(1.0, abs=0.1)


# the signoff run named by its report

def run_folder(tmp_path, case):
    spec = tmp_path / "ota" / "spec"
    spec.mkdir(parents=True)
    if case is not None:
        (tmp_path / "ota" / "report.json").write_text((CASES / case).read_text())
    return spec / "values.csv"


def test_run_is_named_by_its_report(tmp_path):
    label = study.run_label(run_folder(tmp_path, "report_small.json"))
    assert label == "signoff 1.6c, PASS, ota.gds sha256 b2105d19d15e"


@pytest.mark.parametrize("case, message", [
    (None, "report.json is missing"),
    ("report_garbled.json", "does not name the run's version"),
    ("report_without_gds.json", "does not name the run's version"),
])
def test_run_without_a_readable_report_fails(tmp_path, case, message):
    with pytest.raises(TableError, match=message):
        study.run_label(run_folder(tmp_path, case))
