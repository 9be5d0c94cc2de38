import re
from pathlib import Path

import pytest

from diggmid import values
from diggmid.design import read as read_design
from diggmid.sizing import targets
from diggmid.values import Record, ValuesError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
KNOWN = {"startup_1us", "startup_1ms", "iout", "iout_spread"}


def test_a_good_file_in_its_order():
    assert values.read(CASES / "values_good.csv", KNOWN) == [
        Record("startup_1us", "ss_m40 sample 1", 0.808, "uA", "layout", 2),
        Record("iout_spread", "tt_27, sigma/mean of 40 samples", 0.0228, "", "layout", 3),
        Record("iout", "ff_125", 1.146, "uA", "schematic", 4),
    ]


def test_the_known_rows_are_every_row_of_the_limits_file():
    path = ROOT / "signoff" / "bias_ref.limits.toml"
    assert targets.row_names(read_design(path, "specification"), path) == KNOWN


@pytest.mark.parametrize("name, message", [
    ("values_unknown_row.csv", ", line 3: row startup_10us is not in the specification"),
    ("values_startup_garbled.csv", ", line 2: '0.8x0' is not a number"),
    ("values_underscore.csv", ", line 2: '0_808' is not a number"),
    ("values_nan.csv", ", line 3: 'nan' is not a finite number"),
    ("values_inf.csv", ", line 3: '-inf' is not a finite number"),
    ("values_short_line.csv", ", line 2: 3 fields, not 5"),
    ("values_long_line.csv", ", line 2: 6 fields, not 5"),
    ("values_no_row.csv", ", line 2: the row and where must both be given"),
    ("values_no_where.csv", ", line 3: the row and where must both be given"),
    ("values_bad_quote.csv", ", line 2: ',' expected"),
    ("values_no_header.csv", ", line 1: the first line is not row,where,value,unit,netlist"),
    ("values_old_header.csv", ", line 1: the first line is not row,where,value,unit,netlist"),
    ("values_empty.csv", ", line 1: the file is empty"),
    ("no_such_values.csv", ": no such file"),
])
def test_a_file_that_is_not_read_whole_fails_at_its_line(name, message):
    with pytest.raises(ValuesError, match=re.escape(name + message)):
        values.read(CASES / name, KNOWN)


def test_a_folder_cannot_be_read():
    with pytest.raises(ValuesError, match="cannot be read"):
        values.read(CASES, KNOWN)


def test_a_row_that_no_specification_defines_fails():
    with pytest.raises(ValuesError, match="row startup_1us is not in the specification"):
        values.read(CASES / "values_good.csv", set())
