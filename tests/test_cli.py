import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from diggmid.cli import main
from diggmid.gmid.table import Table

CASES = Path(__file__).parent / "cases"
DESIGN = Path(__file__).parents[1] / "designs" / "ota.toml"
SIZED = Path(__file__).parents[1] / "designs" / "ota.sized.toml"


def test_builds_both_leaf_cells(pdk, tmp_path):
    assert main(["leaf", "--design", str(DESIGN), "--out", str(tmp_path)]) == 0
    for name in ("unit_nlvt", "unit_plvt"):
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "spice" / f"{name}.spice").read_text().count(".subckt") == 1
        assert '"pitch"' in (tmp_path / "cells" / f"{name}.json").read_text()


@pytest.mark.parametrize(
    "design, message",
    [
        ("missing.toml", "is missing"),
        ("garbled_design.toml", "cannot be read"),
        ("leaf_without_length.toml", "has no l"),
    ],
)
def test_bad_design_file(pdk, tmp_path, design, message):
    with pytest.raises(SystemExit, match=message):
        main(["leaf", "--design", str(CASES / design), "--out", str(tmp_path)])


def test_missing_pdk_root(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["leaf", "--design", str(DESIGN), "--out", str(tmp_path)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_builds_the_pair(pdk, tmp_path):
    assert main(["array", "--design", str(SIZED), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "gds" / "ota_pair.gds").stat().st_size > 0
    assert (tmp_path / "spice" / "ota_pair.spice").read_text().count(".subckt") == 1
    assert '"units"' in (tmp_path / "cells" / "ota_pair.json").read_text()


@pytest.mark.parametrize(
    "design, message",
    [
        ("leaf_without_length.toml", "lists no \\[array"),
        ("array_odd_units.toml", "must be even"),
        ("array_unknown_topology.toml", "unknown topology 'cascode'"),
        ("array_without_leaf.toml", "names leaf unit_nlvt, which the design file does not hold"),
    ],
)
def test_bad_array(pdk, tmp_path, design, message):
    with pytest.raises(SystemExit, match=message):
        main(["array", "--design", str(CASES / design), "--out", str(tmp_path)])


def test_writes_the_amplifier(pdk, tmp_path):
    assert main(["schematic", "--sized", str(SIZED), "--out", str(tmp_path)]) == 0
    lines = (tmp_path / "schematic" / "ota.spice").read_text().splitlines()
    # the block's netlist keeps its own path
    assert not (tmp_path / "spice").exists()
    assert ".subckt ota VDD VSS INP INN OUT IABC" in lines
    devices = [line.split() for line in lines if line.startswith("X")]
    counts = {}
    for words in devices:
        counts[words[0].rsplit("_", 1)[0]] = counts.get(words[0].rsplit("_", 1)[0], 0) + 1
    assert counts == {"XM1": 16, "XM2": 16, "XMT1": 8, "XMT2": 10, "XMA1": 4, "XMA2": 4, "XMB1": 4, "XMB2": 4,
                      "XMC1": 8, "XMC2": 8}
    # mirror B sources M2's current into OUT and mirror C sinks the copy of M1's
    by_name = {words[0]: words for words in devices}
    assert by_name["XMB2_1"][1:6] == ["OUT", "D2", "VDD", "VDD", "sky130_fd_pr__pfet_01v8_lvt"]
    assert by_name["XMC2_1"][1:6] == ["OUT", "DC", "VSS", "VSS", "sky130_fd_pr__nfet_01v8_lvt"]
    assert by_name["XM2_16"][1:5] == ["D2", "INP", "TAIL", "VSS"]
    assert by_name["XMT1_1"][1:5] == ["IABC", "IABC", "VSS", "VSS"]
    assert by_name["XMA1_4"][6:8] == ["W=4", "L=4"]


@pytest.mark.parametrize(
    "design, message",
    [
        ("missing.toml", "is missing"),
        ("sized_garbled.toml", "cannot be read"),
        ("sized_finger_off_grid.toml", "MB2 .* 4 fingers of W = 4.0005 um: .* off the 5 nm grid"),
        ("sized_finger_too_narrow.toml", "MB2 .* 4 fingers of W = 0.3 um: .* outside the model bins"),
    ],
)
def test_bad_sized_design_writes_no_amplifier(pdk, tmp_path, design, message):
    with pytest.raises(SystemExit, match=message):
        main(["schematic", "--sized", str(CASES / design), "--out", str(tmp_path)])
    assert not (tmp_path / "schematic" / "ota.spice").exists()


TABLES = Path(__file__).parents[1] / "build" / "tables"


def test_lookup_prints_every_corner(pdk, capsys):
    args = ["lookup", "nfet_01v8_lvt", "--l", "2", "--w", "40", "--id", "0.5e-6", "--vds", "0.6", "--vsb", "0.2"]
    assert main(args + ["--tables", str(TABLES)]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line.startswith(("tt", "ss", "ff"))]
    assert len(rows) == 9
    typical = next(row for row in rows if row[:2] == ["tt", "27"])
    assert float(typical[4]) == pytest.approx(0.5, abs=1e-3)
    assert float(typical[5]) == pytest.approx(float(typical[3]) * 0.5, rel=1e-3)


def test_lookup_outside_the_grid_stops(pdk):
    args = ["lookup", "nfet_01v8_lvt", "--l", "9", "--gmid", "20", "--vds", "0.6", "--tables", str(TABLES)]
    with pytest.raises(SystemExit, match="L = 9 um is outside the table"):
        main(args)


def test_tables_from_a_garbled_design(pdk, tmp_path):
    with pytest.raises(SystemExit, match="cannot be read"):
        main(["tables", "--design", str(CASES / "tables_garbled.toml"), "--out", str(tmp_path)])


def test_bipolar_commands_pass_their_arguments_on(capsys):
    fixture = Path(__file__).parent / "fixtures" / "ota_notes_example.toml"
    assert main(["check-equations", str(fixture)]) == 0
    assert main(["analyse-bjt", str(fixture), "--iabc-ua", "100"]) == 0
    assert "I_ABC = 100 uA" in capsys.readouterr().out
    assert main(["check-equations", str(CASES / "equations_without_pnp.toml")]) == 1


# bad numbers on the command line

ANALYSE = ["analyse", "--design", str(DESIGN), "--sized", str(SIZED), "--tables", str(TABLES)]
LOOKUP = {"--l": "2", "--vds": "0.6", "--gmid": "15"}


def lookup_args(changes):
    options = dict(LOOKUP)
    if "--id" in changes:
        del options["--gmid"]
    options.update(changes)
    # the = form, because argparse takes a value such as -1e-6 for an option name
    return ["lookup", "nfet_01v8_lvt", "--tables", str(TABLES)] + [f"{name}={value}" for name, value in options.items()]


@pytest.mark.parametrize("value", ["0", "-3", "nan"])
def test_analyse_refuses_a_bias_current_not_above_zero(capsys, value):
    with pytest.raises(SystemExit, match=f"^diggmid: --iabc-ua must be a number above zero, not {value}$"):
        main(ANALYSE + ["--iabc-ua", value])
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "Traceback" not in printed.err


def test_analyse_at_zero_current_ends_in_one_line():
    source = Path(__file__).parents[1] / "src"
    finished = subprocess.run([sys.executable, "-m", "diggmid.cli"] + ANALYSE + ["--iabc-ua", "0"],
                              capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(source)))
    assert finished.returncode != 0
    assert finished.stderr.splitlines() == ["diggmid: --iabc-ua must be a number above zero, not 0"]


def test_analyse_refuses_a_corner_before_loading_the_tables(pdk, tmp_path):
    args = ["analyse", "--design", str(DESIGN), "--sized", str(SIZED), "--tables", str(tmp_path / "none")]
    with pytest.raises(SystemExit, match="corner nokit is not in the specification \\(tt_27, "):
        main(args + ["--corner", "nokit"])


def test_analyse_outside_the_tables_names_the_current(pdk):
    with pytest.raises(SystemExit, match="^diggmid: at I_ABC = 1000 uA, a diode of pfet_01v8_lvt .* cannot carry"):
        main(ANALYSE + ["--iabc-ua", "1000"])


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"--l": "nan"}, "L = nan um is outside the table of nfet_01v8_lvt \\(0.35 to 8 um\\)"),
        ({"--vsb": "-0.1"}, "VSB = -0.1 V is outside the table of nfet_01v8_lvt \\(0 to 0.6 V\\)"),
        ({"--w": "0"}, "--w must be a number above zero, not 0"),
        ({"--id": "-1e-6"}, "--id must be a number above zero, not -1e-6"),
        ({"--gmid": "inf"}, "--gmid must be a number above zero, not inf"),
    ],
    ids=["l", "vsb", "w", "id", "gmid"],
)
def test_lookup_refuses_a_bad_number(pdk, capsys, changes, message):
    with pytest.raises(SystemExit, match=f"^diggmid: {message}"):
        main(lookup_args(changes))
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("edge, step", [(0, -1e-3), (-1, 1e-3)], ids=["below", "above"])
def test_lookup_refuses_a_drain_voltage_just_past_the_table(pdk, capsys, edge, step):
    grid = Table.load("nfet_01v8_lvt", TABLES, pdk).vds
    value = grid[edge] + step
    with pytest.raises(SystemExit, match=f"^diggmid: VDS = {value:g} V is outside the table of nfet_01v8_lvt "
                                         f"\\({grid[0]:g} to {grid[-1]:g} V\\)"):
        main(lookup_args({"--vds": f"{value:g}"}))
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize(
    "command, value",
    [("tables", "0"), ("tables", "1.5"), ("check-prediction", "-2"), ("check-prediction", "nan")],
)
def test_job_count_of_at_least_one(tmp_path, command, value):
    # missing input files, so that a count let through stops at once instead of starting ngspice
    missing = str(tmp_path / "missing.toml")
    args = [command, "--design", missing, "--out", str(tmp_path / "out"), "--jobs", value]
    if command == "check-prediction":
        args += ["--sized", missing]
    with pytest.raises(SystemExit, match=f"^diggmid: --jobs must be a whole number of at least 1, not {value}$"):
        main(args)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize(
    "value, message",
    [
        ("0", "--iabc-ua must be a number above zero, not 0"),
        ("nan", "--iabc-ua must be a number above zero, not nan"),
        ("1e300", "the model overflows at I_ABC = 1e\\+300 uA"),
    ],
    ids=["zero", "nan", "huge"],
)
def test_bipolar_model_refuses_a_bad_bias_current(capsys, value, message):
    fixture = Path(__file__).parent / "fixtures" / "ota_notes_example.toml"
    assert main(["analyse-bjt", str(fixture), "--iabc-ua", value]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert re.fullmatch(f"analyse-bjt: {message}\n", printed.err)


@pytest.mark.parametrize("spice, cell, message", [
    ("missing.spice", "unit_rxpo", "missing.spice is missing"),
    ("resistance_unit_rxpo.spice", "unit_rnd", "holds no subckt unit_rnd"),
    ("resistance_garbled_file.spice", "unit_rxpo", "'.include models.spice' is not understood"),
])
def test_resistance_check_of_a_bad_cell_ends_in_one_line(pdk, tmp_path, capsys, spice, cell, message):
    out = tmp_path / "runs"
    with pytest.raises(SystemExit, match=f"^diggmid: .*{re.escape(message)}"):
        main(["check-resistance", "--spice", str(CASES / spice), "--cell", cell, "--out", str(out)])
    assert capsys.readouterr().out == ""
    assert not out.exists()


@pytest.mark.parametrize("args", [["--cell", "unit_rxpo"], ["--spice", str(CASES / "resistance_unit_rxpo.spice")]])
def test_resistance_check_needs_a_file_and_a_cell(capsys, args):
    with pytest.raises(SystemExit) as stop:
        main(["check-resistance"] + args)
    assert stop.value.code == 2
    assert "required" in capsys.readouterr().err


def test_resistance_check_at_three_temperatures(pdk, tmp_path, capsys):
    args = ["check-resistance", "--spice", str(CASES / "resistance_unit_rnd.spice"), "--cell", "unit_rnd"]
    assert main(args + ["--out", str(tmp_path)]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line.startswith("unit_rnd")]
    assert [row[1] for row in rows] == ["27", "-40", "125"]
    assert float(rows[2][2]) == pytest.approx(6292.0, abs=0.1)
