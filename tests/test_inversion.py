from dataclasses import replace
from pathlib import Path

import pytest

from diggmid.analysis import ekv
from diggmid.analysis.ota import NFET, Mirror, operating_point
from diggmid.sizing import study, targets
from diggmid.sizing.targets import SizingError, Space

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def wanted():
    return targets.read(ROOT / "designs" / "ota.toml", root=ROOT)


def corner(wanted, name):
    return next(item for item in wanted.corners if item.name == name)


# inversion coefficient and region

def test_inversion_coefficient_of_the_pair_by_hand(kit, wanted, size):
    typical = corner(wanted, "tt_27")
    m1 = operating_point(size, kit, typical, wanted.iabc, wanted.conditions)["M1"]
    table = kit.tables[NFET]
    current = table.point("tt", 27.0, m1.l, m1.vds, m1.vsb, m1.vgs).id
    specific = ekv.specific_current(table, "tt", 27.0, m1.l, m1.vsb)
    assert study.inversion(kit, typical, m1) == pytest.approx(current / specific, rel=0.01, abs=0)
    assert m1.id / m1.units == pytest.approx(current, rel=0.01, abs=0)


@pytest.mark.parametrize("ic, word", [
    (0.0999, "weak"), (0.1, "moderate"), (0.1001, "moderate"),
    (9.999, "moderate"), (10.0, "moderate"), (10.001, "strong"),
])
def test_region_at_the_boundaries(ic, word):
    assert study.region(ic) == word


def test_worst_corner_follows_the_wanted_region():
    levels = {"tt_27": {"M1": 0.03, "MC1": 0.06}, "ss_m40": {"M1": 0.06, "MC1": 0.12},
              "ff_125": {"M1": 0.02, "MC1": 0.04}}
    assert study.farthest(levels, "M1", "pair") == ("ss_m40", 0.06)
    assert study.farthest(levels, "MC1", "mirror_c") == ("ff_125", 0.04)


# deepest mirrors of a hand-made space

def space(pmos_units, pmos_lengths, nmos_units, nmos_lengths):
    return Space(pair_units=(16,), pair_lengths=(2.0,), tail_units=(Mirror(8, 10, 0.0),), tail_lengths=(1.0,),
                 pmos_units=pmos_units, pmos_lengths=pmos_lengths, nmos_units=nmos_units, nmos_lengths=nmos_lengths)


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_deepest_mirrors_take_the_fewest_centrable_units_at_the_longest_length(size, order):
    # 1 and 3 units cannot be centred as a 1:1 mirror, so 4 and 6 are the fewest
    box = space((1, 4, 6)[::order], (1.0, 4.0, 8.0)[::order], (3, 6, 8)[::order], (0.5, 2.0)[::order])
    deep = study.deepest(size, box)
    assert deep.mirror_a == deep.mirror_b == Mirror(4, 4, 8.0)
    assert deep.mirror_c == Mirror(6, 6, 2.0)
    assert (deep.pair, deep.pair_l, deep.tail) == (size.pair, size.pair_l, size.tail)


def test_deepest_mirrors_need_a_centrable_count(size):
    with pytest.raises(SizingError, match="PMOS"):
        study.deepest(size, space((1, 3, 5), (1.0,), (2,), (1.0,)))


# a size without headroom is reported

def test_tail_without_headroom_is_reported(kit, wanted, size):
    narrow = replace(size, pair=4)
    figures = study.corner_figures(narrow, kit, wanted)
    missing = figures["ss_m40"]["margin_high_v"]
    assert isinstance(missing, study.Unbiased) and missing.headroom
    assert missing.iabc == wanted.iabc_high
    assert study.worst_text(figures, "margin_high_v", "min") == "no headroom at 10 uA (ss_m40)"
    assert not isinstance(figures["ss_m40"]["noise_nv"], study.Unbiased)


def test_deepest_mirrors_without_a_bias_are_reported(kit, wanted, size):
    deep = study.deepest(size, wanted.space)
    figures = study.corner_figures(deep, kit, wanted)
    missing = figures["ss_m40"]["gm_ratio_db"]
    assert isinstance(missing, study.Unbiased) and not missing.headroom

    lines = study.inversion_lines(size, kit, wanted)
    text = "\n".join(lines)
    assert lines[0] == "## Inversion level"
    assert "| gm ratio 10 uA / 100 nA | dB | " in text
    assert "no bias inside the tables at 10 uA (ss_m40)" in text
    assert "finds no bias at ss_m40 and 10 uA" in text


def test_negative_margin_is_marked():
    figures = {"tt_27": {"margin_high_v": 0.05, "margin_high_device": "MT2", "noise_nv": 80.0},
               "ss_m40": {"margin_high_v": -0.012, "margin_high_device": "M1", "noise_nv": 70.0}}
    assert study.worst_text(figures, "margin_high_v", "min") == "-12 (M1, ss_m40), out of saturation"
    assert study.worst_text(figures, "noise_nv", "max") == "80 (tt_27)"
