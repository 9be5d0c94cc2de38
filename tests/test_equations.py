from dataclasses import replace
from pathlib import Path

import pytest
import sympy as sp

from diggmid.analysis import bjt, distortion
from diggmid.analysis.bjt import EquationError
from diggmid.checks import equations
from diggmid.checks.equations import DISTORTION_LIMIT, LIMIT, Row, misses, worst
from diggmid.design import DesignError

ROOT = Path(__file__).parent
CASES = ROOT / "cases"
EXAMPLE = ROOT / "fixtures" / "ota_notes_example.toml"


@pytest.fixture(scope="module")
def rows():
    return equations.check(EXAMPLE)


def off_by(row, fraction):
    return replace(row, computed=row.notes * (1 + fraction))


# limits

@pytest.mark.parametrize("name", ["gm", "Ri", "Ci", "Ro", "Co"])
@pytest.mark.parametrize("fraction,passes", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_figure_limit_in_both_directions(rows, name, fraction, passes):
    row = off_by(next(row for row in rows if row.name == name), fraction)
    assert row.limit == LIMIT
    assert (misses([row]) == []) == passes


@pytest.mark.parametrize("fraction,passes", [(0.099, True), (-0.099, True), (0.101, False), (-0.101, False)])
def test_distortion_limit_in_both_directions(rows, fraction, passes):
    distortion_rows = [row for row in rows if row.name.startswith("DTH")]
    assert len(distortion_rows) == 4
    for row in distortion_rows:
        assert row.limit == DISTORTION_LIMIT
        assert (misses([off_by(row, fraction)]) == []) == passes


def test_miss_names_the_figure():
    missed = misses([Row("Ro", 3.08, 6.0, LIMIT, "MOhm")])
    assert len(missed) == 1 and missed[0].startswith("Ro misses the notes") and "-48.7 %" in missed[0]


@pytest.mark.parametrize("first,second", [(0.02, -0.04), (-0.04, 0.02)])
def test_worst_in_both_orders(first, second):
    rows = [Row("gm", 1 + first, 1.0, LIMIT), Row("Co", 1 + second, 1.0, LIMIT)]
    assert worst(rows).name == ("gm" if abs(first) > abs(second) else "Co")


def test_worst_weighs_each_limit():
    # 6 % against 10 % is nearer its limit than 4 % against 5 %
    rows = [Row("DTH at 26 mV", 1.06, 1.0, DISTORTION_LIMIT), Row("Ci", 0.96, 1.0, LIMIT)]
    assert worst(rows).name == "Ci"
    with pytest.raises(EquationError, match="no figure"):
        worst([])


# reading

@pytest.mark.parametrize("path,message", [
    (CASES / "equations_absent.toml", "is missing"),
    (CASES / "equations_garbled.toml", "cannot be read"),
    (CASES / "equations_without_pnp.toml", r"has no \[pnp\] table"),
    (CASES / "equations_pnp_without_early_voltage.toml", r"\[pnp\] has no early_voltage_v"),
])
def test_unreadable_device_file_fails(path, message):
    with pytest.raises(DesignError, match=message):
        bjt.read(path)
    with pytest.raises(DesignError, match=message):
        equations.check(path)
    assert equations.main([str(path)]) == 1
    assert equations.analyse_main([str(path)]) == 1


def test_uneven_table_column_fails():
    with pytest.raises(EquationError, match="differ in length"):
        equations.check(CASES / "equations_uneven_columns.toml")


def test_missed_figure_fails_the_check(capsys):
    assert equations.main([str(CASES / "equations_ro_halved.toml")]) == 1
    assert "Ro misses the notes" in capsys.readouterr().err


# hand calculations

def test_gm_against_a_hand_calculation():
    devices = bjt.read(EXAMPLE)
    for iabc in (1e-6, 500e-6):
        assert bjt.analyse(devices, iabc).gm == pytest.approx(iabc / (2 * 0.026), rel=1e-12, abs=0)


def test_input_against_a_hand_calculation():
    devices = bjt.read(EXAMPLE)
    model = bjt.analyse(devices)
    gm_npn = 250e-6 / 0.026
    assert model.ri == pytest.approx(2 * 125 / gm_npn, rel=1e-12, abs=0)
    assert model.ci == pytest.approx((gm_npn * 0.5e-9 + 1e-12 + 0.5e-12) / 2, rel=1e-12, abs=0)
    assert model.ci_miller == pytest.approx((gm_npn * 0.5e-9 + 1e-12 + 3 * 0.5e-12) / 2, rel=1e-12, abs=0)


def test_wilson_derivation():
    expressions = bjt.wilson_expressions()
    beta, ro, gm = sp.symbols("beta r_o g_m", positive=True)
    assert sp.simplify(expressions["notes_form"] - beta * ro) == 0
    assert expressions["capacitance_factor"] == 2

    # the full nodal solution comes to about half the notes' beta ro
    nodal = sp.limit(expressions["nodal"] / ro, gm, sp.oo)
    assert sp.simplify(nodal - (beta**2 + 2 * beta + 2) / (2 * (beta + 1))) == 0


def test_output_scales_with_iabc():
    devices = bjt.read(EXAMPLE)
    high, low = bjt.analyse(devices), bjt.analyse(devices, 50e-6)
    assert low.ro == pytest.approx(10 * high.ro, rel=1e-12, abs=0)
    assert low.co == pytest.approx(high.co, rel=1e-12, abs=0)
    with pytest.raises(EquationError, match="above zero"):
        bjt.analyse(devices, -1e-6)


# distortion

def test_series_matches_fft_at_the_smallest_input():
    vd, vt = 2.6e-3, 0.026
    assert distortion.series_distortion(vd, vt) == pytest.approx(distortion.fft_thd(vd, vt), rel=0.01, abs=0)
    assert distortion.harmonic_distortion(vd, vt) == pytest.approx(distortion.fft_thd(vd, vt), rel=0.01, abs=0)


def test_fft_does_not_depend_on_sampling():
    vd, vt = 26e-3, 0.026
    assert distortion.fft_thd(vd, vt, samples=64) == pytest.approx(distortion.fft_thd(vd, vt, 256, 4), rel=1e-9)
    with pytest.raises(EquationError, match="cannot resolve"):
        distortion.fft_thd(vd, vt, samples=16)


def test_relative_error_convention():
    vt = 0.026
    assert distortion.relative_error(13e-3, vt) * 100 == pytest.approx(-2.075, abs=0.001)
    assert distortion.series_error(13e-3, vt) * 100 == pytest.approx(-2.083, abs=0.001)
    with pytest.raises(EquationError, match="above zero"):
        distortion.relative_error(0.0, vt)


# the worked example

def test_example_within_every_limit(rows):
    assert misses(rows) == []
    names = [row.name for row in rows]
    assert names[:5] == ["gm", "Ri", "Ci", "Ro", "Co"]
    assert sum(name.startswith("DTH") for name in names) == 4


def test_example_check_passes(capsys):
    assert equations.main([str(EXAMPLE)]) == 0
    output = capsys.readouterr().out
    assert "every figure inside its limit" in output and "THD at 2.6 mV" in output and "THD at 26 mV" in output
