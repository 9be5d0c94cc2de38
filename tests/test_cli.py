from pathlib import Path

import pytest

from diggmid.cli import main

CASES = Path(__file__).parent / "cases"
DESIGN = Path(__file__).parents[1] / "designs" / "ota.toml"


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
    assert main(["array", "--design", str(DESIGN), "--out", str(tmp_path)]) == 0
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
