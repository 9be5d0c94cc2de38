import math
from pathlib import Path

import pytest

from diggmid import design
from diggmid.design import DesignError

CASES = Path(__file__).parent / "cases"


def test_a_design_file_reads_as_its_tables():
    found = design.read(Path(__file__).parents[1] / "designs" / "leaf_sizes.toml")
    assert isinstance(found["leaf"], dict) and found["leaf"]


@pytest.mark.parametrize("name, message", [
    ("missing.toml", "design file .*missing.toml is missing"),
    ("design_empty.toml", "is empty"),
    ("design_comments_only.toml", "is empty"),
    ("garbled_design.toml", "cannot be read"),
    ("design_latin1.toml", "cannot be read"),
])
def test_a_file_that_cannot_be_read_fails(name, message):
    with pytest.raises(DesignError, match=message):
        design.read(CASES / name)


def test_a_folder_fails(tmp_path):
    with pytest.raises(DesignError, match="is a folder"):
        design.read(tmp_path, "sized design")


def test_the_kind_of_file_is_named():
    with pytest.raises(DesignError, match="^table design .* is missing"):
        design.read(CASES / "missing.toml", "table design")


# values
def test_number_above_its_bound():
    assert design.number({"w": 1e-9}, "w", "leaf") == 1e-9
    for value in (0, -1.0):
        with pytest.raises(DesignError, match="must be above zero"):
            design.number({"w": value}, "w", "leaf", above=0)
    assert design.number({"w": 0}, "w", "leaf") == 0.0


@pytest.mark.parametrize("value", [True, "4", math.nan, math.inf, -math.inf, [1.0], None])
def test_number_of_the_wrong_kind_fails(value):
    with pytest.raises(DesignError, match="is not a number"):
        design.number({"w": value}, "w", "leaf")


def test_missing_value_fails():
    for reader in (design.number, design.whole):
        with pytest.raises(DesignError, match="leaf has no w"):
            reader({}, "w", "leaf")


def test_whole_number_at_its_bound():
    assert design.whole({"units": 1}, "units", "device", least=1) == 1
    with pytest.raises(DesignError, match="units = 0 must be at least 1"):
        design.whole({"units": 0}, "units", "device", least=1)
    for value in (2.0, True, "2"):
        with pytest.raises(DesignError, match="is not a whole number"):
            design.whole({"units": value}, "units", "device")


def test_text_and_tables():
    assert design.text({"model": "res_generic_nd"}, "model", "R") == "res_generic_nd"
    for value in ("", 3, None):
        with pytest.raises(DesignError, match="is not a name"):
            design.text({"model": value}, "model", "R")
    with pytest.raises(DesignError, match=r"has no \[sizing\] table"):
        design.table({"sizing": 3}, "sizing", "design file")
    with pytest.raises(DesignError, match=r"lists no \[array\.\*\] tables"):
        design.tables({"array": {}}, "array", "sized design")
    with pytest.raises(DesignError, match="array pair in sized design is not a table"):
        design.tables({"array": {"pair": 1}}, "array", "sized design")


def test_lists():
    assert design.numbers({"vds": [0.1, 1]}, "vds", "grid") == (0.1, 1.0)
    assert design.names({"corners": ["tt"]}, "corners", "grid") == ("tt",)
    with pytest.raises(DesignError, match="must be a list of at least one entry"):
        design.numbers({"vds": []}, "vds", "grid")
    with pytest.raises(DesignError, match="holds an entry that is not a number"):
        design.numbers({"vds": [0.1, "high"]}, "vds", "grid")
    with pytest.raises(DesignError, match="holds an entry that is not a name"):
        design.names({"corners": ["tt", 3]}, "corners", "grid")
