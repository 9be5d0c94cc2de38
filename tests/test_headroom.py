from pathlib import Path

import pytest

from diggmid.layout import leaf
from diggmid import netlist
from diggmid.analysis.ota import DEVICES, Conditions, Corner
from diggmid.checks import headroom
from diggmid.checks.headroom import HeadroomError, Margin, least, read_margins
from diggmid.gmid.sweep import TableError
from diggmid.sizing import sized, targets
from diggmid.sizing.study import bench_values
from diggmid.topology import topology
from diggmid.values import ValuesError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SIZED = ROOT / "designs" / "ota.sized.toml"
COLD_SLOW = Corner("ss_m40", "ss", -40.0)
KNOWN = targets.read(ROOT / "designs" / "ota.toml", root=ROOT).spec_rows


def log_of(values):
    return "".join(f"{name.lower()}_{what} = {value:e}\n" for name, (vds, vdsat) in values.items()
                   for what, value in (("vds", vds), ("vdsat", vdsat)))


def every_device(vds=0.5, vdsat=0.1):
    return {name: (vds, vdsat) for name, _, _ in DEVICES}


def test_pmos_reads_as_magnitudes():
    values = every_device()
    values["MA1"] = (-0.853, -0.161)
    margins = read_margins(log_of(values), "case")
    assert margins["MA1"].margin == pytest.approx(0.692, rel=1e-9, abs=0)


@pytest.mark.parametrize("log,message", [
    (log_of({name: value for name, value in every_device().items() if name != "MC2"}), "mc2_vds 0 times"),
    (log_of(every_device()).replace("mt2_vdsat = 1.000000e-01", "mt2_vdsat = garbled"), "cannot read 'mt2_vdsat"),
    (log_of(every_device()).replace("m1_vds = 5.000000e-01", "m1_vds = nan"), "is not a number"),
])
def test_missing_or_garbled_probe_fails(log, message):
    with pytest.raises(HeadroomError, match=message):
        read_margins(log, "case")


@pytest.mark.parametrize("first,second", [(0.030, 0.120), (0.120, 0.030)])
def test_least_margin_in_both_orders(first, second):
    margins = {"MT2": Margin("MT2", 0.1 + first, 0.1), "MB2": Margin("MB2", 0.1 + second, 0.1)}
    assert least(margins).name == ("MT2" if first < second else "MB2")


def test_least_of_nothing_is_an_error():
    with pytest.raises(HeadroomError, match="no device margin"):
        least({})


def test_tail_probe_against_its_node(pdk, tmp_path):
    # MT2's source sits on VSS, so its VDS must read the tail node's voltage
    size = sized.read(SIZED)
    subckt = netlist.ota_subckt(size, sized.unit_widths(SIZED, pdk), topology("ota"), leaf.DIFFUSION)
    margins, tail = headroom.simulate(subckt, COLD_SLOW, pdk.lib_file, 10e-6, Conditions(), tmp_path)
    assert margins["MT2"].vds == pytest.approx(tail, rel=0, abs=1e-3)
    assert 0.0 < tail < 0.6


def test_ngspice_error_fails(pdk, tmp_path):
    size = sized.read(SIZED)
    subckt = netlist.ota_subckt(size, {name: 0.1 for name, _, _ in DEVICES}, topology("ota"), leaf.DIFFUSION)
    with pytest.raises(HeadroomError, match="failed"):
        headroom.simulate(subckt, COLD_SLOW, pdk.lib_file, 10e-6, Conditions(), tmp_path)


# the offset bench's sigma, read from signoff's values file

@pytest.mark.parametrize("case", ["values_offset.csv", "values_offset_partial_layout_first.csv"])
def test_bench_values_take_the_schematic_rows_without_a_layout(case):
    found, netlist = bench_values(CASES / case, "offset", ["tt_27", "ss_m40"], KNOWN)
    assert netlist == "schematic"
    assert found == {"tt_27": pytest.approx(1.94035, rel=1e-5), "ss_m40": pytest.approx(1.97824, rel=1e-5)}


@pytest.mark.parametrize("case", ["values_offset_layout.csv", "values_offset_layout_first.csv"])
def test_bench_values_take_the_layout_rows_first(case):
    found, netlist = bench_values(CASES / case, "offset", ["tt_27", "ss_m40"], KNOWN)
    assert netlist == "layout"
    assert found == {"tt_27": pytest.approx(1.6048, rel=1e-4), "ss_m40": pytest.approx(1.6511, rel=1e-4)}


def test_the_known_rows_are_every_row_of_the_specification():
    assert {"offset", "gm_monotonic", "area"} < KNOWN
    with pytest.raises(ValuesError, match="line 2: row gm_tt is not in the specification"):
        bench_values(CASES / "values_offset.csv", "offset", ["tt_27"], KNOWN - {"gm_tt"})


@pytest.mark.parametrize("case,corners,message", [
    ("values_offset.csv", ["tt_27", "ff_125"], "no offset at every one of tt_27, ff_125"),
    ("values_offset_twice.csv", ["tt_27"], "line 3: offset at tt_27 on the schematic is given twice"),
    ("values_offset_twice_reversed.csv", ["tt_27"], "line 3: offset at tt_27 on the schematic is given twice"),
])
def test_bench_values_that_do_not_hold_each_corner_once_fail(case, corners, message):
    with pytest.raises(TableError, match=message):
        bench_values(CASES / case, "offset", corners, KNOWN)


@pytest.mark.parametrize("case,message", [
    ("values_garbled.csv", "line 2: '1.94 mV' is not a number"),
    ("values_missing.csv", "values_missing.csv: no such file; signoff run writes it"),
])
def test_bench_values_that_cannot_be_read_fail(case, message):
    with pytest.raises(ValuesError, match=message):
        bench_values(CASES / case, "offset", ["tt_27"], KNOWN)
