"""The comparison of two signoff runs sample by sample (diggmid compare-values)."""

from pathlib import Path

import pytest

from diggmid import cli
from diggmid.checks import same_figures
from diggmid.checks.same_figures import CompareError
from diggmid.design import read as read_design
from diggmid.sizing import targets
from diggmid.values import ValuesError

CASES = Path(__file__).parent / "cases"
SPEC = Path(__file__).parent.parent / "signoff" / "bias_ref.limits.toml"
KNOWN = targets.row_names(read_design(SPEC, "specification"), SPEC)
ROWS = ["startup_1us", "startup_1ms"]


def summaries(new, old="values_old.csv", rows=ROWS, least=0.5, within=None):
    return same_figures.compare(same_figures.read_values(CASES / old, KNOWN),
                                same_figures.read_values(CASES / new, KNOWN), rows, least, within)


def command(old, new, *options):
    return cli.main(["compare-values", "--old", str(CASES / old), "--new", str(CASES / new), "--spec", str(SPEC),
                     *options])


def test_each_row_and_corner_in_the_first_run_order():
    got = summaries("values_new.csv")
    assert [(item.row, item.corner, item.samples) for item in got] == [
        ("startup_1us", "ss_m40", 2), ("startup_1us", "ff_125", 1), ("startup_1ms", "ss_m40", 1)]


# the greatest change, with the sample that gives it, in both orders

def test_greatest_change_in_the_second_sample():
    first = summaries("values_new.csv")[0]
    assert first.greatest == pytest.approx(0.02, rel=1e-9)
    assert first.where == "ss_m40 sample 2"


def test_greatest_change_in_the_first_sample():
    first = summaries("values_new_first.csv")[0]
    assert first.greatest == pytest.approx(0.03, rel=1e-9)
    assert first.where == "ss_m40 sample 1"


def test_least_of_each_run():
    first = summaries("values_new_first.csv")[0]
    assert (first.least_old, first.least_new) == (0.80, 0.824)
    assert summaries("values_new.csv")[0].least_new == 0.808


def test_unchanged_figures_give_zero():
    assert summaries("values_old.csv")[1].greatest == 0


# samples across the limit

def test_a_sample_just_under_the_limit_is_counted():
    assert summaries("values_across.csv")[0].crossed == 1


def test_a_sample_at_the_limit_meets_it():
    assert summaries("values_at_limit.csv")[0].crossed == 0


def test_the_command_fails_on_a_sample_across_the_limit(capsys):
    with pytest.raises(SystemExit, match="1 samples meet 0.5 uA in one run and miss it"):
        command("values_old.csv", "values_across.csv", "--row", "startup_1us", "--min", "0.5", "--unit", "uA")
    assert "| startup_1us | ss_m40 | 2 |" in capsys.readouterr().out


def test_the_command_prints_the_table(capsys):
    command("values_old.csv", "values_new.csv", "--row", "startup_1us", "--row", "startup_1ms", "--min", "0.5",
            "--unit", "uA", "--old-name", "trapezoidal", "--new-name", "Gear")
    out = capsys.readouterr().out
    assert "| startup_1us | ss_m40 | 2 | 2 % | ss_m40 sample 2 | 2 % | 0.8 | 0.808 | 0 |" in out
    assert "Least, Gear (uA)" in out


# inputs that give no comparison

@pytest.mark.parametrize("name", ["values_startup_garbled.csv", "values_short_line.csv", "values_no_header.csv",
                                  "no_such_values.csv"])
def test_an_unread_run_fails(name):
    with pytest.raises(ValuesError, match=name):
        same_figures.read_values(CASES / name, KNOWN)


@pytest.mark.parametrize("name", ["values_twice.csv", "values_twice_reversed.csv"])
def test_a_sample_given_twice_fails_whichever_figure_comes_first(name):
    with pytest.raises(CompareError, match=f"{name}, line 3: startup_1us at ss_m40 sample 1 is given twice"):
        same_figures.read_values(CASES / name, KNOWN)


def test_a_row_that_the_specification_lacks_fails(capsys):
    with pytest.raises(SystemExit, match="^diggmid: .*values_unknown_row.csv, line 3: row startup_10us is not in"):
        command("values_old.csv", "values_unknown_row.csv", "--row", "startup_1us", "--min", "0.5")
    assert capsys.readouterr().out == ""


def test_the_rows_come_from_the_limits_file_given():
    with pytest.raises(SystemExit, match="values_old.csv, line 2: row startup_1us is not in the specification"):
        cli.main(["compare-values", "--old", str(CASES / "values_old.csv"), "--new", str(CASES / "values_new.csv"),
                  "--spec", str(SPEC.with_name("ota.limits.toml")), "--row", "startup_1us", "--min", "0.5"])


def test_a_missing_limits_file_fails():
    with pytest.raises(SystemExit, match="specification .*no_such.limits.toml is missing"):
        cli.main(["compare-values", "--old", str(CASES / "values_old.csv"), "--new", str(CASES / "values_new.csv"),
                  "--spec", str(CASES / "no_such.limits.toml"), "--row", "startup_1us", "--min", "0.5"])


def test_the_limits_file_must_be_given(capsys):
    with pytest.raises(SystemExit):
        cli.main(["compare-values", "--old", str(CASES / "values_old.csv"), "--new", str(CASES / "values_new.csv"),
                  "--row", "startup_1us", "--min", "0.5"])
    assert "--spec" in capsys.readouterr().err


def test_a_sample_missing_from_the_second_run_fails():
    with pytest.raises(CompareError, match="differ in their samples"):
        summaries("values_missing_sample.csv")


def test_a_sample_missing_from_the_first_run_fails():
    with pytest.raises(CompareError, match="differ in their samples"):
        summaries("values_old.csv", old="values_missing_sample.csv")


def test_a_row_that_the_first_run_lacks_fails():
    with pytest.raises(CompareError, match="no figure of row iout_spread"):
        summaries("values_new.csv", rows=["iout_spread"])


def test_the_command_fails_on_a_garbled_run():
    with pytest.raises(SystemExit, match="is not a number"):
        command("values_startup_garbled.csv", "values_new.csv", "--row", "startup_1us", "--min", "0.5")


# the tolerance where both runs meet the limit

def test_a_change_just_past_the_tolerance_is_beyond():
    assert summaries("values_new.csv", within=0.0199)[0].beyond == 1


def test_a_change_just_inside_the_tolerance_is_within():
    assert summaries("values_new.csv", within=0.0201)[0].beyond == 0


@pytest.mark.parametrize("old, new", [("values_old.csv", "values_new.csv"), ("values_new.csv", "values_old.csv")])
def test_greatest_change_where_both_meet_the_limit_in_either_order(old, new):
    item = summaries(new, old=old)[0]
    assert item.greatest_meeting == pytest.approx(0.02, rel=0.02)
    assert item.where == "ss_m40 sample 2"


def test_a_sample_under_the_limit_in_both_runs_moves_freely():
    item = summaries("values_off_new.csv", old="values_off_old.csv", within=1e-4)[0]
    assert item.greatest == pytest.approx(0.5)
    assert item.beyond == 0
    assert item.greatest_meeting == pytest.approx(0.00005 / 0.9)


def test_no_sample_meeting_the_limit_gives_none(capsys):
    command("values_off_old.csv", "values_off_new.csv", "--row", "startup_1ms", "--min", "0.5", "--within", "1e-4")
    assert "| startup_1ms | ss_m40 | 1 | 0 % | ss_m40 sample 1 | none |" in capsys.readouterr().out


def test_the_command_fails_on_a_change_past_the_tolerance():
    with pytest.raises(SystemExit, match="2 samples that meet 0.5 uA in both runs moved by more than 0.0001"):
        command("values_old.csv", "values_new.csv", "--row", "startup_1us", "--min", "0.5", "--unit", "uA",
                "--within", "1e-4")


@pytest.mark.parametrize("within", ["nan", "inf", "-1e-4"])
def test_a_tolerance_that_no_change_can_cross_is_refused(within):
    with pytest.raises(SystemExit, match="tolerance"):
        command("values_old.csv", "values_new.csv", "--row", "startup_1us", "--min", "0.5", f"--within={within}")


@pytest.mark.parametrize("least", ["nan", "inf"])
def test_a_least_limit_that_no_figure_can_cross_is_refused(least):
    with pytest.raises(SystemExit, match="least limit"):
        command("values_old.csv", "values_new.csv", "--row", "startup_1us", f"--min={least}")
