import math

import pytest

from diggmid import netlist
from diggmid.layout import leaf
from diggmid.netlist import Diffusion, junctions

SIDE = Diffusion(source=0.31, drain=0.31)


def test_a_lone_finger_against_the_hand_calculation():
    # 4 um of width and 0.31 um of diffusion: 4 x 0.31 = 1.24 um2 and 2 (4 + 0.31) = 8.62 um on each side
    (found,) = junctions([(0.0, 0.0)], 4.0, 2.0, SIDE)
    assert found == pytest.approx({"ad": 1.24, "as": 1.24, "pd": 8.62, "ps": 8.62})
    assert netlist.lone_junctions(4.0, 2.0, SIDE) == "ad=1.24 as=1.24 pd=8.62 ps=8.62"


@pytest.mark.parametrize("device, w, l", [
    ("nfet_01v8_lvt", 4.0, 2.0), ("pfet_01v8_lvt", 4.0, 8.0), ("nfet_01v8_lvt", 0.42, 0.35),
    ("nfet_03v3_nvt", 0.42, 0.9), ("pfet_01v8_lvt", 20.0, 1.0),
])
def test_the_drawn_leaf_has_the_diffusion_that_the_netlister_takes(pdk, device, w, l):
    _, _, record = leaf.draw("probe", device, w, l, pdk)
    assert leaf.diffusion(record) == leaf.DIFFUSION


def test_fingers_apart_keep_their_own_regions():
    found = junctions([(0.0, 0.0), (3.0, 0.0)], 4.0, 2.0, SIDE)
    assert [item["ad"] for item in found] == pytest.approx([1.24, 1.24])
    assert [item["as"] for item in found] == pytest.approx([1.24, 1.24])


def test_a_shared_diffusion_counts_once_on_the_first_finger():
    # the second finger's source lies on the first one's drain, as in a multi-finger device
    second = (0.31 + 2.0, 0.0)
    first_then_second = junctions([(0.0, 0.0), second], 4.0, 2.0, SIDE)
    assert first_then_second[0]["ad"] == pytest.approx(1.24)
    assert first_then_second[1]["as"] == 0.0 and first_then_second[1]["ps"] == 0.0
    assert first_then_second[0]["pd"] == pytest.approx(8.62)

    # listed the other way round, the region goes to the finger listed first
    second_then_first = junctions([second, (0.0, 0.0)], 4.0, 2.0, SIDE)
    assert second_then_first[0]["as"] == pytest.approx(1.24)
    assert second_then_first[1]["ad"] == 0.0 and second_then_first[1]["pd"] == 0.0


def test_abutting_diffusions_form_one_region_with_its_outline():
    # drain of the first against the source of the second: one region of 4 x 0.62 um
    found = junctions([(0.0, 0.0), (0.62 + 2.0, 0.0)], 4.0, 2.0, SIDE)
    assert found[0]["ad"] == pytest.approx(2.48)
    assert found[0]["pd"] == pytest.approx(2 * (4.0 + 0.62))
    assert found[1]["as"] == 0.0
    total = sum(item[key] for item in found for key in ("ad", "as"))
    assert total == pytest.approx(4 * 1.24)


def test_union_of_an_l_shape():
    area, perimeter = netlist.union([(0, 0, 2, 1), (0, 0, 1, 2)])
    assert math.isclose(area, 3.0) and math.isclose(perimeter, 8.0)
