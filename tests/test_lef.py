import json
from pathlib import Path

import pytest

from diggmid.layout import lef, tiler

CASES = Path(__file__).parent / "cases"


def section(lines, first, last):
    start = lines.index(first)
    return lines[start + 1:lines.index(last, start)]


def test_small_record_gives_outline_pin_and_obstructions():
    lines = lef.text(lef.read_record(CASES / "lef_small.json")).splitlines()
    assert "  FOREIGN lef_small -1.000 -0.500 ;" in lines
    assert "  ORIGIN 1.000 0.500 ;" in lines
    assert "  SIZE 4.000 BY 3.000 ;" in lines
    assert section(lines, "  PIN A", "  END A") == [
        "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT",
        "      LAYER met1 ;", "        RECT 0.000 0.000 0.300 2.000 ;", "    END",
    ]
    # the met1 column under the pin box is left out of OBS
    assert section(lines, "  OBS", "  END") == [
        "    LAYER met1 ;", "      RECT 1.000 0.000 2.000 0.500 ;",
        "    LAYER met2 ;", "      RECT 0.000 1.000 2.000 1.300 ;",
    ]


@pytest.mark.parametrize("supplies, use", [({"power": ("A",)}, "POWER"), ({"ground": ("A",)}, "GROUND")])
def test_supply_nets_are_marked(supplies, use):
    lines = lef.text(lef.read_record(CASES / "lef_small.json"), **supplies).splitlines()
    assert f"    USE {use} ;" in section(lines, "  PIN A", "  END A")


def test_placement_and_its_json_give_one_abstract(tmp_path):
    record = lef.read_record(CASES / "lef_small.json")
    placement = tiler.Placement(name=record.name, topology="", leaf="", model="", w=0.0, l=0.0, ports=record.ports,
                                pattern=[], shapes=record.shapes, bbox=record.bbox)
    path = lef.write(placement, tmp_path / "lef" / "lef_small.lef")
    assert path.read_text() == lef.text(json.loads(placement.to_json()))


@pytest.mark.parametrize("case, message", [
    ("lef_pin_without_net.json", "has no net"),
    ("lef_without_pins.json", "has no pin shapes"),
    ("lef_garbled.json", "cannot be read"),
    ("lef_missing.json", "is missing"),
])
def test_bad_records_are_refused(case, message):
    with pytest.raises(lef.LefError, match=message):
        lef.text(lef.read_record(CASES / case))


def test_port_without_pin_is_refused():
    record = json.loads((CASES / "lef_small.json").read_text())
    with pytest.raises(lef.LefError, match="no pin shape for C"):
        lef.text(dict(record, ports=["A", "C"]))
