import json
import shutil
from pathlib import Path

import pytest

from diggmid import spice
from diggmid.design import DesignError
from diggmid.gmid import sweep
from diggmid.pdk import PdkError

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize(
    "line",
    [
        "Error: unknown subckt: xm1 a a 0 0 nokit_fet l=1 w=1",
        "Warning: could not find a valid modelname",
        "Line 12 not parsed: .modle x nmos",
        "meas tran delay failed!",
        "noise simulation(s) aborted",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
        "Warning: singular matrix:  check node d",
        "Error: no such vector onoise_spectrum",
        "Warning from checkvalid: vector vout is not available or has zero length.",
    ],
)
def test_failure_text_is_found(line):
    assert spice.failures(f"Circuit: * deck\n{line}\nNo. of Data Rows : 121\n") == [line]


def test_normal_log_passes():
    log = (
        "Note: Compatibility modes selected: hs a\n"
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "Warning: Noise input source vgs has no AC value\n"
        " Reference value :  1.00000e+04\n"
        "No. of Data Rows : 121\n"
    )
    assert spice.failures(log) == []


def test_missing_ngspice(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run("* empty\n.end\n", tmp_path)


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run((CASES / "garbled_deck.spice").read_text(), tmp_path)


def test_console_log_stays_in_the_run_folder(tmp_path, monkeypatch):
    # the console log is read for error text, so a run that wrote it elsewhere would be judged blind
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "run"
    result = spice.run("* divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.end\n", folder, name="divider")
    assert (folder / "divider.exe.log").is_file()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["run"]
    assert "ngspice" in result.log


def small_sweep(device, w, lengths):
    grid = sweep.Grid(
        vgs=(0.0, 0.1, 0.2), vds=(0.6,), vsb=(0.0,), corners=("tt",), temperatures=(27.0,),
        noise_frequencies=(1e4, 1e6),
    )
    return sweep.Sweep(device, w, tuple(lengths), grid)


def test_error_text_fails_a_run_that_exits_0(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"exit 0\).*nosuchnode is not available"):
        spice.run((CASES / "missing_vector_deck.spice").read_text(), tmp_path)


def test_native_length_past_the_last_bin_fails(pdk, tmp_path):
    small = small_sweep("nfet_03v3_nvt", 0.42, (0.9, 1.0))
    with pytest.raises(spice.SpiceError, match=r"could not find a valid modelname"):
        spice.run(sweep.deck(small, "tt", 27.0, pdk.lib_file), tmp_path, name="sweep")


def test_native_length_past_the_last_bin_is_refused_before_the_run(pdk, tmp_path):
    design = tmp_path / "tables.toml"
    design.write_text((CASES / "tables_native_long.toml").read_text())
    with pytest.raises(PdkError, match=r"nfet_03v3_nvt W = 0.42 um, L = 1.0 um is outside the model bins"):
        sweep.read_design(design, pdk)


@pytest.fixture(scope="module")
def small_run(pdk, tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    small = small_sweep("nfet_01v8_lvt", 4.0, (0.35, 2.0))
    spice.run(sweep.deck(small, "tt", 27.0, pdk.lib_file), folder, name="sweep")
    return small, folder


def copy_run(small_run, tmp_path):
    small, folder = small_run
    for name in ("dc.txt", "noise.txt"):
        shutil.copy(folder / name, tmp_path / name)
    return small


def test_small_run_parses(small_run, tmp_path):
    small = copy_run(small_run, tmp_path)
    table = sweep.parse(tmp_path, small)
    assert table["id"].shape == (2, 1, 1, 3)
    assert table["id"][0, 0, 0, 2] > table["id"][1, 0, 0, 2] > 0


def test_point_of_another_length_is_refused(small_run, tmp_path):
    small = copy_run(small_run, tmp_path)
    text = (tmp_path / "dc.txt").read_text()
    (tmp_path / "dc.txt").write_text(text.replace("2.00000000e-06", "3.50000000e-07"))
    with pytest.raises(sweep.TableError, match="echoes l = 0.35 where 2 was asked"):
        sweep.parse(tmp_path, small)


def test_short_output_is_refused(small_run, tmp_path):
    small = copy_run(small_run, tmp_path)
    lines = (tmp_path / "noise.txt").read_text().splitlines()
    (tmp_path / "noise.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(sweep.TableError, match="rows where 12 were expected"):
        sweep.parse(tmp_path, small)


@pytest.mark.parametrize(
    "name, line, message",
    [
        ("dc.txt", " 1.0e-02  4.2x", r"dc.txt line .* cannot be read: 1.0e-02  4.2x"),
        ("noise.txt", "nan frequency", r"noise.txt line .* cannot be read: nan frequency"),
    ],
)
def test_garbled_output_is_refused(small_run, tmp_path, name, line, message):
    small = copy_run(small_run, tmp_path)
    with open(tmp_path / name, "a") as handle:
        handle.write(f"{line}\n")
    with pytest.raises(sweep.TableError, match=message):
        sweep.parse(tmp_path, small)


def test_missing_output_is_refused(small_run, tmp_path):
    small = copy_run(small_run, tmp_path)
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(sweep.TableError, match="noise.txt is missing"):
        sweep.parse(tmp_path, small)


def test_undefined_operating_value_is_refused(small_run, tmp_path):
    small = copy_run(small_run, tmp_path)
    lines = (tmp_path / "dc.txt").read_text().splitlines()
    fields = lines[-1].split()
    fields[3] = "nan"
    lines[-1] = " ".join(fields)
    (tmp_path / "dc.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(sweep.TableError, match="id is not a number"):
        sweep.parse(tmp_path, small)


def test_table_is_swept_again_when_the_model_file_changes(pdk, tmp_path):
    small = small_sweep("nfet_01v8_lvt", 4.0, (2.0,))
    data, meta = sweep.table_path(tmp_path, small.device)
    data.write_bytes(b"")
    meta.write_text(json.dumps(sweep.describe(small, pdk)))
    assert sweep.is_current(small, tmp_path, pdk)

    class OtherKit:
        model_file = pdk.model_file
        model_hash = "0" * 64

    assert not sweep.is_current(small, tmp_path, OtherKit())
    assert not sweep.is_current(small_sweep("nfet_01v8_lvt", 4.0, (1.0, 2.0)), tmp_path, pdk)
    data.unlink()
    assert not sweep.is_current(small, tmp_path, pdk)


@pytest.mark.parametrize(
    "case, message",
    [
        ("tables_garbled.toml", "cannot be read"),
        ("tables_without_grid.toml", "has no \\[grid\\] table"),
        ("tables_uneven_vgs.toml", "not a whole number of 0.03 V steps"),
        ("tables_without_width.toml", "device pfet_01v8_lvt in .* has no w"),
    ],
)
def test_bad_table_design_is_refused(pdk, case, message):
    with pytest.raises((sweep.TableError, DesignError), match=message):
        sweep.read_design(CASES / case, pdk)
