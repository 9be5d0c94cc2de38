import math
import shutil
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from diggmid.analysis.ota import Mirror, Size
from diggmid.cli import main
from diggmid.design import DesignError
from diggmid.layout.tiler import centrable
from diggmid.sizing import search, sized, targets
from diggmid.sizing.search import Figures, refusals, worst

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "designs" / "ota.toml"
CORNER_NAMES = ("tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125")


@pytest.fixture(scope="module")
def wanted():
    return targets.read(DESIGN, root=ROOT)


def comfortable():
    """Figures well inside every band at every corner."""
    return {name: Figures(name, gm_us=16.0, gm_closed_us=17.0, fault_us=24.0, gm_ratio_db=37.0, noise_nv=90.0,
                          offset_mv=1.5, thd_pct=0.5, supply_ua=3.5, margin_v=0.15, margin_device="MT2",
                          margin_high_v=0.06, margin_high_device="MT2") for name in CORNER_NAMES}


def with_value(figures, corner, **values):
    changed = dict(figures)
    changed[corner] = replace(figures[corner], **values)
    return changed


def test_comfortable_figures_pass(wanted):
    assert refusals(comfortable(), wanted) == []


# each band edge, just inside and just past, on both sides where a row has two

EDGES = [
    ("gm_tt", "tt_27", "gm_us", 12 * 1.05, +1),
    ("gm_tt", "tt_27", "gm_us", 20 * 0.95, -1),
    ("gm_corners", "ss_125", "gm_us", 9 * 1.05, +1),
    ("gm_corners", "ff_m40", "gm_us", 24 * 0.95, -1),
    ("gm_ratio", "ss_m40", "gm_ratio_db", 34 + 1.0, +1),
    ("noise", "ss_125", "noise_nv", 150 * 0.9, -1),
    ("offset", "ff_125", "offset_mv", 2.5, -1),
    ("thd", "ff_m40", "thd_pct", 1 * 0.8, -1),
    ("supply", "tt_27", "supply_ua", 4 * 0.95, -1),
    ("fault", "tt_27", "fault_us", 20 * 1.05, +1),
    ("saturation", "ss_m40", "margin_v", 0.025, +1),
    ("saturation_high", "ss_m40", "margin_high_v", 0.025, +1),
]


@pytest.mark.parametrize("row,corner,figure,edge,inside", EDGES, ids=[f"{row}-{figure}-{edge:g}" for row, _, figure,
                                                                    edge, _ in EDGES])
def test_band_edges(wanted, row, corner, figure, edge, inside):
    step = 1e-6 * max(abs(edge), 1)
    figures = comfortable()
    kept = with_value(figures, corner, **{figure: edge + inside * step})
    past = with_value(figures, corner, **{figure: edge - inside * step})
    assert refusals(kept, wanted) == []
    found = refusals(past, wanted)
    assert [(item.row, item.corner) for item in found] == [(row, corner)]
    assert found[0].bound == pytest.approx(edge, rel=1e-12, abs=0)


def test_not_a_number_is_an_error(wanted):
    with pytest.raises(targets.SizingError, match="not a number"):
        refusals(with_value(comfortable(), "ss_125", thd_pct=math.nan), wanted)


def test_missing_corner_is_an_error(wanted):
    figures = comfortable()
    del figures["ff_125"]
    with pytest.raises(targets.SizingError, match="no predicted figures at corner ff_125"):
        refusals(figures, wanted)


# the worst corner, with unequal values in both orders

@pytest.mark.parametrize("first,second", [(100.0, 110.0), (110.0, 100.0)])
def test_worst_noise_is_the_greatest(first, second):
    figures = with_value(with_value(comfortable(), "ss_m40", noise_nv=first), "ss_125", noise_nv=second)
    corner, value = worst(figures, "noise_nv", "max")
    assert value == max(first, second)
    assert corner == ("ss_m40" if first > second else "ss_125")


@pytest.mark.parametrize("first,second", [(0.03, 0.04), (0.04, 0.03)])
def test_worst_margin_is_the_least(first, second):
    figures = with_value(with_value(comfortable(), "tt_27", margin_high_v=first), "ff_125", margin_high_v=second)
    corner, value = worst(figures, "margin_high_v", "min")
    assert value == min(first, second)
    assert corner == ("tt_27" if first < second else "ff_125")


def test_worst_of_nothing_is_an_error():
    with pytest.raises(targets.SizingError, match="no corners"):
        worst({}, "noise_nv", "max")


# the target file

def test_targets_take_the_limits_from_the_specification(wanted):
    assert (wanted.rows["gm_tt"].low, wanted.rows["gm_tt"].high) == (12, 20)
    assert wanted.rows["gm_tt"].corners == ("tt_27",)
    assert wanted.rows["offset"].corners == CORNER_NAMES
    assert wanted.conditions.vdd == 1.2
    assert [corner.name for corner in wanted.corners] == list(CORNER_NAMES)


def test_missing_target_file(tmp_path):
    with pytest.raises(DesignError, match="target file .* is missing"):
        targets.read(tmp_path / "ota.toml")


@pytest.mark.parametrize("case,message", [
    ("sizing_garbled.toml", "cannot be read"),
    ("sizing_without_margin.toml", r"\[sizing\] of .* has no \[margin\] table"),
    ("sizing_short_length.toml", "under the 0.35 um"),
    ("sizing_offset_above_row.toml", "above the offset row"),
    ("sizing_odd_units.toml", "not a whole number"),
])
def test_broken_target_files(case, message):
    with pytest.raises((targets.SizingError, DesignError), match=message):
        targets.read(CASES / case, root=ROOT)


def test_missing_specification(tmp_path):
    shutil.copy(DESIGN, tmp_path / "ota.toml")
    with pytest.raises(DesignError, match="specification .* is missing"):
        targets.read(tmp_path / "ota.toml", root=tmp_path)


def test_size_command_stops_on_a_garbled_target_file(pdk, tmp_path):
    with pytest.raises(SystemExit, match="cannot be read"):
        main(["size", "--design", str(CASES / "sizing_garbled.toml"), "--out", str(tmp_path / "sized.toml")])


# the search space

@pytest.mark.parametrize("first,second,expected", [
    (4, 4, True), (3, 3, False), (5, 6, True), (6, 5, True), (7, 9, False), (9, 7, False), (8, 10, True), (0, 2, False),
])
def test_tiler_centring_rule(first, second, expected):
    assert centrable(first, second) is expected


def test_space_turns_away_what_the_tiler_cannot_centre(wanted):
    base = Size(16, 2.0, Mirror(8, 10, 1.0), Mirror(4, 4, 4.0), Mirror(4, 4, 4.0), Mirror(8, 8, 2.0))
    assert search.admitted(base, wanted, 4.0)
    assert not search.admitted(replace(base, pair=15), wanted, 4.0)
    assert not search.admitted(replace(base, tail=Mirror(7, 9, 1.0)), wanted, 4.0)
    assert not search.admitted(replace(base, mirror_c=Mirror(3, 3, 2.0)), wanted, 4.0)


def test_space_turns_away_small_pmos_and_large_area(wanted):
    base = Size(16, 2.0, Mirror(8, 10, 1.0), Mirror(4, 4, 4.0), Mirror(4, 4, 4.0), Mirror(8, 8, 2.0))
    # 2 units at L = 4 um give 32 um2 a device, under the 40 um2 floor
    small = Mirror(2, 2, 4.0)
    assert not search.admitted(replace(base, mirror_a=small, mirror_b=small), wanted, 4.0)
    assert search.gate_area(base, 4.0) <= wanted.gate_area_max
    assert not search.admitted(replace(base, pair=24, pair_l=4.0), wanted, 4.0)


def test_space_larger_than_the_bound_is_refused(wanted, pdk):
    small = replace(wanted, max_candidates=10)
    with pytest.raises(targets.SizingError, match="more than max_candidates"):
        search.search(SimpleNamespace(unit_w=4.0), small)


# the sized design

def test_sized_design_reads_back(tmp_path):
    chosen = sized.read(ROOT / "designs" / "ota.sized.toml")
    assert chosen.pair % 2 == 0 and chosen.pair_l >= 0.35
    assert centrable(chosen.tail.first, chosen.tail.second)
    first = (ROOT / "designs" / "ota.sized.toml").read_text().splitlines()[0]
    assert first.startswith("# Generated by diggmid size")


def test_missing_sized_design(tmp_path):
    with pytest.raises(DesignError, match="is missing"):
        sized.read(tmp_path / "ota.sized.toml")


@pytest.mark.parametrize("case,message", [
    ("sized_garbled.toml", "cannot be read"),
    ("sized_without_mc2.toml", "has no device MC2"),
    ("sized_mirror_lengths.toml", "must share L"),
])
def test_broken_sized_designs(case, message):
    with pytest.raises((targets.SizingError, DesignError), match=message):
        sized.read(CASES / case)


def test_rounding_keeps_three_digits():
    assert sized.rounded(17.3346) == "17.3"
    assert sized.rounded(0.078912) == "0.0789"
    assert sized.rounded(3.5) == "3.5"
    assert sized.rounded("MT2") == '"MT2"'
    with pytest.raises(targets.SizingError):
        sized.rounded(math.nan)


def test_area_limits_just_past_their_edges(wanted):
    base = Size(16, 2.0, Mirror(8, 10, 1.0), Mirror(4, 4, 4.0), Mirror(4, 4, 4.0), Mirror(8, 8, 2.0))
    area = search.gate_area(base, 4.0)
    assert area == pytest.approx(712.0, rel=1e-12, abs=0)
    assert search.admitted(base, replace(wanted, gate_area_max=area), 4.0)
    assert not search.admitted(base, replace(wanted, gate_area_max=area - 0.01), 4.0)
    # each PMOS mirror device is 16/4, 64 um2
    assert search.admitted(base, replace(wanted, pmos_area_min=64.0), 4.0)
    assert not search.admitted(base, replace(wanted, pmos_area_min=64.01), 4.0)
