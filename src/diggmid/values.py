"""signoff's values.csv, the figure of every row at every corner or sample, read strictly."""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]


class ValuesError(Exception):
    pass


@dataclass(frozen=True)
class Record:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    line: int


def figure(text):
    # float() also takes "1_000" and spaces around the figure, which signoff never writes
    if "_" in text or text != text.strip():
        raise ValueError(text)
    return float(text)


def read(path, known):
    """Every record of the file, in its order. known holds the specification's row names, and a record of any
    other row fails."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            reader = csv.reader(handle, strict=True)
            lines = [(reader.line_num, fields) for fields in reader]
    except FileNotFoundError:
        raise ValuesError(f"{path}: no such file; signoff run writes it beside its report") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValuesError(f"{path}: cannot be read ({error})") from None
    except csv.Error as error:
        raise ValuesError(f"{path}, line {reader.line_num}: {error}") from None
    if not lines:
        raise ValuesError(f"{path}, line 1: the file is empty, with no header {','.join(HEADER)}")
    if lines[0][1] != HEADER:
        raise ValuesError(f"{path}, line 1: the first line is not {','.join(HEADER)}")

    # a quoted where may span lines, so each record keeps the line that it ends on
    records = []
    for number, fields in lines[1:]:
        if len(fields) != len(HEADER):
            raise ValuesError(f"{path}, line {number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = fields
        if not row or not where:
            raise ValuesError(f"{path}, line {number}: the row and where must both be given")
        if row not in known:
            raise ValuesError(f"{path}, line {number}: row {row} is not in the specification")
        try:
            value = figure(text)
        except ValueError:
            raise ValuesError(f"{path}, line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ValuesError(f"{path}, line {number}: {text!r} is not a finite number")
        records.append(Record(row, where, value, unit, netlist, number))
    return records
