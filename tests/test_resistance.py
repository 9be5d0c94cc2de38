import shutil
from pathlib import Path

import pytest

from diggmid import spice
from diggmid.analysis import resistor
from diggmid.analysis.resistor import ResistanceError
from diggmid.checks import resistance
from diggmid.pdk import Pdk

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
RXPO = CASES / "resistance_unit_rxpo.spice"
RND = CASES / "resistance_unit_rnd.spice"
BAD = CASES / "resistance_bad_cells.spice"


def hand(path, name, pdk, temp=27.0):
    return resistor.hand(resistance.read_cell(path, name), resistor.Kit(pdk, "tt"), temp)


# the hand calculation against the sheet resistance, worked out here

def test_xhigh_po_segment_by_hand(pdk):
    # 2000 Ohm/sq over 3.9408 um of body and 0.27115 um of width after the card's trim and crowding,
    # and two heads of 188.2 Ohm um over 1.68115 um
    expected = 2000 * 3.9408 / 0.27115 + 2 * 188.2 / 1.68115
    assert expected == pytest.approx(29291, abs=1)
    assert hand(RXPO, "unit_rxpo", pdk) == pytest.approx(expected, rel=1e-4)


def test_generic_nd_segment_by_hand(pdk):
    # 120 Ohm/sq over 20 / 0.437 squares, the card widening the drawn 0.42 um by 17 nm
    assert hand(RND, "unit_rnd", pdk) == pytest.approx(120 * 20 / 0.437, rel=1e-4)


@pytest.mark.parametrize("temp, factor", [(125.0, 1 + 1.422e-3 * 98 + 6.569e-7 * 98 ** 2),
                                          (-40.0, 1 - 1.422e-3 * 67 + 6.569e-7 * 67 ** 2)])
def test_generic_nd_follows_its_card_from_27_c(pdk, temp, factor):
    assert hand(RND, "unit_rnd", pdk, temp) == pytest.approx(120 * 20 / 0.437 * factor, rel=1e-4)


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_xhigh_po_body_stays_flat(pdk, temp):
    # only the heads move, by their own card's -4.3e-4 and -1.3e-5 from 25 C
    heads = 2 * 188.2 / 1.68115
    rise = temp - 25
    shift = heads * (-4.3e-4 * rise - 1.3e-5 * rise ** 2) - heads * (-4.3e-4 * 2 - 1.3e-5 * 4)
    assert hand(RXPO, "unit_rxpo", pdk, temp) - hand(RXPO, "unit_rxpo", pdk) == pytest.approx(shift, rel=1e-3)


def test_series_cell_is_the_sum(pdk):
    assert hand(CASES / "resistance_unit_rxpo_series.spice", "unit_rxpo_series", pdk) == pytest.approx(
        2 * hand(RXPO, "unit_rxpo", pdk), rel=1e-12)


def test_sizes_in_lower_case(pdk):
    assert hand(CASES / "resistance_unit_rnd_lower.spice", "unit_rnd", pdk) == hand(RND, "unit_rnd", pdk)


# the 5 % limit

@pytest.mark.parametrize("scale, passes", [(1.06, False), (0.94, False), (1.04, True), (0.96, True)])
def test_hand_figure_off_by_a_few_per_cent(scale, passes):
    rows = [resistance.compare("unit_rnd", 27.0, 5492.0 * scale, 5492.0)]
    assert (resistance.misses(rows) == []) == passes


@pytest.mark.parametrize("scale, passes", [(1.0501, False), (0.9499, False), (1.0499, True), (0.9501, True)])
def test_simulated_figure_just_past_the_limit(scale, passes):
    rows = [resistance.compare("unit_rxpo", 125.0, 29252.0, 29252.0 * scale)]
    missed = resistance.misses(rows)
    assert (missed == []) == passes
    if not passes:
        assert "unit_rxpo at 125 C misses" in missed[0]


def test_one_miss_among_passing_rows_fails():
    rows = [resistance.compare("unit_rnd", temp, 5492.0, 5492.0) for temp in (27.0, -40.0)]
    rows.append(resistance.compare("unit_rnd", 125.0, 5492.0, 5492.0 * 1.06))
    assert len(resistance.misses(rows)) == 1


@pytest.mark.parametrize("hand_ohms, simulated_ohms", [(0.0, 5492.0), (5492.0, -1.0), (float("nan"), 5492.0)])
def test_resistance_not_above_zero_fails(hand_ohms, simulated_ohms):
    with pytest.raises(ResistanceError, match="is not above zero"):
        resistance.compare("unit_rnd", 27.0, hand_ohms, simulated_ohms)


# the cell's netlist

def test_missing_file_fails(tmp_path):
    with pytest.raises(ResistanceError, match="is missing"):
        resistance.read_cell(tmp_path / "unit_rxpo.spice", "unit_rxpo")


def test_missing_cell_fails():
    with pytest.raises(ResistanceError, match=r"holds no subckt unit_rnd \(subckts: unit_rxpo\)"):
        resistance.read_cell(RXPO, "unit_rnd")


@pytest.mark.parametrize("cell, message", [
    ("size_suffix", "'L=20u' is not understood"),
    ("extra_parameter", "parameter m is not understood"),
    ("without_width", "needs W"),
    ("fixed_width_given", "takes no W"),
    ("other_flavour", "no hand calculation of sky130_fd_pr__res_high_po_0p35"),
    ("wrong_ports", "has ports R1 R2, where R1 R2 B are expected"),
    ("body_elsewhere", "body on R2"),
    ("parallel", r"not one chain from R1 to R2 \(2 segments meet at R1\)"),
    ("open_chain", "stops at MID, short of R2"),
    ("past_r2", "reaches R2 before XR2"),
    ("plain_resistor", "'R1 R1 R2 29k' is not understood"),
    ("empty", "holds no resistor"),
    ("negative_length", "must be above zero"),
    ("twice", "holds subckt twice 2 times"),
])
def test_cell_that_is_not_understood_fails(cell, message):
    with pytest.raises(ResistanceError, match=message):
        resistance.read_cell(BAD, cell)


@pytest.mark.parametrize("case, message", [
    ("resistance_garbled_file.spice", "line 6: '.include models.spice' is not understood"),
    ("resistance_without_ends.spice", "unit_rxpo has no .ends"),
])
def test_garbled_file_fails(case, message):
    with pytest.raises(ResistanceError, match=message):
        resistance.read_cell(CASES / case, "unit_rxpo")


# the kit

def kit_copy(tmp_path, edit=None, parameters=None):
    """The kit's model library, with the resistor models edited."""
    target = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    shutil.copytree(Pdk().path / "libs.tech" / "combined", target)
    for relative, change in (("continuous/models_resistors.spice", edit),
                             ("continuous/parameters_res_nom.spice", parameters)):
        if change is not None:
            path = target / relative
            text = path.read_text()
            changed = change(text)
            assert changed != text
            path.write_text(changed)
    return Pdk(root=tmp_path / "pdk")


def without(start, end):
    def change(text):
        first = text.index(start)
        return text[:first] + text[text.index(end, first) + len(end):]
    return change


def test_kit_copy_gives_the_same_hand_figures(pdk, tmp_path):
    assert hand(RXPO, "unit_rxpo", kit_copy(tmp_path)) == hand(RXPO, "unit_rxpo", pdk)


@pytest.mark.parametrize("cell_file, cell, edit, parameters, message", [
    (RXPO, "unit_rxpo", without(".subckt  sky130_fd_pr__res_xhigh_po ", ".ends sky130_fd_pr__res_xhigh_po\n"), None,
     "has no subckt sky130_fd_pr__res_xhigh_po"),
    (RXPO, "unit_rxpo", without(".model reshead", "\n"), None, "has no model card reshead"),
    (RXPO, "unit_rxpo", lambda text: text.replace("rhead0 = {188.2/", "rhead0 = {188.2*"), None,
     "the head resistance is not in the form"),
    (RND, "unit_rnd", without(".model rndiff ", "\n"), None, "has no model card rndiff"),
    (RND, "unit_rnd", lambda text: text.replace("rsh = {sw_rdn} dw", "rsh = {sw_rdn} short = 1 dw"), None,
     "sets short, which the hand calculation does not take"),
    (RND, "unit_rnd", None, without(".param sw_rdn ", "\n"), "sw_rdn is defined 0 times"),
    (RND, "unit_rnd", None, lambda text: text.replace("{120.0+corner_factor*0.0}", "{120.0*corner_factor}"),
     "cannot read"),
])
def test_kit_without_the_card_fails(tmp_path, cell_file, cell, edit, parameters, message):
    # the hand calculation comes first, so no ngspice run starts
    with pytest.raises(ResistanceError, match=message):
        resistance.check(cell_file, cell, kit_copy(tmp_path, edit, parameters), tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_kit_without_the_resistor_file_fails(tmp_path):
    pdk = kit_copy(tmp_path)
    (pdk.path / "libs.tech" / "combined" / "continuous" / "models_resistors.spice").unlink()
    with pytest.raises(ResistanceError, match="models_resistors.spice is missing"):
        resistance.check(RXPO, "unit_rxpo", pdk, tmp_path / "runs")


def test_device_that_the_kit_lacks_fails(pdk, tmp_path):
    with pytest.raises(ResistanceError, match="has no subckt sky130_fd_pr__res_xhigh_po_0p36"):
        resistance.check(BAD, "unknown_width", pdk, tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


# the ngspice log

def test_log_of_a_run_is_read():
    assert resistance.read_log((CASES / "resistance_run.txt").read_text(), 125.0) == 6291.981


@pytest.mark.parametrize("case, temp, message", [
    ("resistance_run_garbled.txt", 125.0, "cannot read 'r_ohm = 6.29l981e"),
    ("resistance_run_without_value.txt", 125.0, "r_ohm 0 times"),
    ("resistance_run_garbled_temperature.txt", 125.0, "cannot read 'Doing analysis at TEMP = 125.00.000"),
    ("resistance_run.txt", 27.0, "ran at 125.000000 C, where 27 C was asked for"),
])
def test_garbled_log_fails(case, temp, message):
    with pytest.raises(ResistanceError, match=message):
        resistance.read_log((CASES / case).read_text(), temp)


def test_log_with_another_tnom_fails():
    log = (CASES / "resistance_run.txt").read_text().replace("TNOM = 27.000000", "TNOM = 30.000000")
    with pytest.raises(ResistanceError, match="TNOM = 30.000000 C, where the hand calculation takes 27 C"):
        resistance.read_log(log, 125.0)


def test_log_without_an_analysis_fails():
    with pytest.raises(ResistanceError, match="names no analysis temperature"):
        resistance.read_log("r_ohm = 6.291981e+03\n", 125.0)


def test_garbled_run_fails_the_check(pdk, tmp_path, monkeypatch):
    garbled = (CASES / "resistance_run_garbled.txt").read_text()
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: spice.Run(Path(folder), Path(folder), garbled))
    with pytest.raises(ResistanceError, match="unit_rnd at 125 C: cannot read 'r_ohm"):
        resistance.check(RND, "unit_rnd", pdk, tmp_path, temperatures=(125.0,))


# ngspice

@pytest.mark.parametrize("path, cell", [(RXPO, "unit_rxpo"), (RND, "unit_rnd"),
                                        (CASES / "resistance_unit_rxpo_series.spice", "unit_rxpo_series")])
def test_cell_at_tt_27(pdk, tmp_path, path, cell):
    rows = resistance.check(path, cell, pdk, tmp_path, temperatures=(27.0,))
    assert resistance.misses(rows) == []
    assert abs(rows[0].error) < 1e-4


def test_bench_of_the_flavours(tmp_path):
    log = spice.run((ROOT / "benches" / "resistor_temp.sp").read_text(), tmp_path, name="resistor_temp").log
    figure = lambda name: spice.printed(log, name)
    assert figure("pob_sq") == pytest.approx(2000, rel=1e-4)
    assert figure("ndb_sq") == pytest.approx(120, rel=1e-4)
    assert abs(figure("pob_tc")) < 1e-9
    assert figure("nd_tc1") == pytest.approx(1.422e-3, rel=1e-3)
    assert figure("nd_tc2") == pytest.approx(6.569e-7, rel=1e-2)
    # iso_pw's current stays at 2^-20 A from 60 to 85 mV
    assert figure("pw_ua_min") == pytest.approx(2 ** -20 * 1e6, rel=1e-5)
    assert figure("pw_ua_max") == pytest.approx(2 ** -20 * 1e6, rel=1e-5)
