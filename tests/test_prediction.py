from pathlib import Path

import pytest

from diggmid.layout import leaf
from diggmid import netlist
from diggmid.analysis.ota import DEVICES, Conditions, Corner
from diggmid.checks import prediction
from diggmid.checks.prediction import Comparison, PredictionError, misses, read_figures, worst
from diggmid.cli import main
from diggmid.sizing import sized
from diggmid.topology import topology

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SIZED = ROOT / "designs" / "ota.sized.toml"


def comparison(corner="tt_27", gm=0.0, noise=0.0):
    """Predictions that lie the given relative errors from ngspice's 16 uS and 80 nV/rtHz."""
    simulated = {"gm": 16e-6, "noise": 80e-9}
    predicted = {"gm": 16e-6 * (1 + gm), "noise": 80e-9 * (1 + noise)}
    return Comparison(corner, predicted, simulated)


# each limit just inside and just past, above and below ngspice

@pytest.mark.parametrize("name,error,missed", [
    ("gm", +0.249, False), ("gm", +0.251, True), ("gm", -0.249, False), ("gm", -0.251, True),
    ("noise", +0.349, False), ("noise", +0.351, True), ("noise", -0.349, False), ("noise", -0.351, True),
])
def test_limit_edges(name, error, missed):
    found = misses([comparison(**{name: error})])
    assert bool(found) == missed
    if missed:
        assert f"prediction misses {name} at tt_27" in found[0]


@pytest.mark.parametrize("name", ["gm", "noise"])
@pytest.mark.parametrize("first,second", [(0.10, -0.20), (-0.20, 0.10)])
def test_worst_corner_in_both_orders(name, first, second):
    items = [comparison("ss_m40", **{name: first}), comparison("ff_125", **{name: second})]
    chosen = worst(items, name)
    assert chosen.error(name) == pytest.approx(-0.20, rel=1e-9, abs=0)
    assert chosen.corner == ("ff_125" if second == -0.20 else "ss_m40")


def test_worst_of_nothing_is_an_error():
    with pytest.raises(PredictionError, match="no corner"):
        worst([], "gm")


# what ngspice prints

GOOD_LOG = "i(vdd) = -3.5e-06\ngm_us = 1.602258e+01\nvn_10k_nv = 8.358240e+01\n"


def test_figures_read_from_the_log():
    found = read_figures(GOOD_LOG, "tt_27")
    assert found["gm"] == pytest.approx(16.02258e-6, rel=1e-9, abs=0)
    assert found["noise"] == pytest.approx(83.5824e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("log,message", [
    ("vn_10k_nv = 8.358240e+01\n", "gm_us 0 times"),
    (GOOD_LOG + "gm_us = 1.7e+01\n", "gm_us 2 times"),
    ("gm_us = 1.6e+01\nvn_10k_nv = abc\n", "cannot read 'vn_10k_nv = abc'"),
    ("gm_us = nan\nvn_10k_nv = 8.3e+01\n", "is not a number"),
    ("gm_us = -1.6e+01\nvn_10k_nv = 8.3e+01\n", "not a positive number"),
    ("gm_us =\nvn_10k_nv = 8.3e+01\n", "is not a number"),
])
def test_missing_or_garbled_figures_fail(log, message):
    with pytest.raises(PredictionError, match=message):
        read_figures(log, "tt_27")


def test_ngspice_error_fails(pdk, tmp_path):
    # a pair finger of 0.1 um lies outside every model bin, so ngspice finds no model for it
    size = sized.read(SIZED)
    subckt = netlist.ota_subckt(size, {name: 0.1 for name, _, _ in DEVICES}, topology("ota"), leaf.DIFFUSION)
    with pytest.raises(PredictionError, match="failed"):
        prediction.simulate(subckt, Corner("tt_27", "tt", 27.0), pdk.lib_file, 1e-6, Conditions(), tmp_path)


# the command

def test_missing_sized_design(tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        main(["check-prediction", "--sized", str(tmp_path / "ota.sized.toml"), "--out", str(tmp_path)])


@pytest.mark.parametrize("case,message", [
    ("sized_garbled.toml", "cannot be read"),
    ("sized_without_mc2.toml", "has no device MC2"),
    ("sized_width_off.toml", "MB2 is drawn of 8 um fingers"),
])
def test_garbled_sized_design(pdk, tmp_path, case, message):
    with pytest.raises(SystemExit, match=message):
        main(["check-prediction", "--sized", str(CASES / case), "--out", str(tmp_path)])


def test_check_fails_on_a_miss(pdk, tmp_path, monkeypatch, capsys):
    # the real prediction with its gm made 30 % larger, against the real ngspice runs
    real = prediction.predict

    def high(*args):
        found = real(*args)
        return {"gm": found["gm"] * 1.3, "noise": found["noise"]}

    monkeypatch.setattr(prediction, "predict", high)
    with pytest.raises(SystemExit, match="prediction misses gm at tt_27"):
        main(["check-prediction", "--sized", str(SIZED), "--design", str(ROOT / "designs" / "ota.toml"),
              "--tables", str(ROOT / "build" / "tables"), "--out", str(tmp_path), "--jobs", "2"])
    assert "worst gm" in capsys.readouterr().out
