"""The benches' own arithmetic, run in ngspice on a behavioural stand-in whose figures follow by hand."""

import math
import re
from pathlib import Path

import pytest

from diggmid import spice

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
STANDIN = Path(__file__).parent / "cases" / "standin_ota.spice"
BOLTZMANN = 1.380649e-23


def run_bench(name, folder, **params):
    """A bench with the stand-in in place of the schematic and the kit's models, and its figures."""
    text = (BENCHES / f"{name}.sp").read_text()
    assert re.search(r"(?m)^\.include \.\./build/spice/ota\.spice$", text)
    text = re.sub(r"(?m)^\.lib .*\n", "", text)
    overrides = "".join(f".param {key}={value}\n" for key, value in params.items())
    text = re.sub(r"(?m)^\.include \.\./build/spice/ota\.spice$", f".include {STANDIN}\n{overrides}", text)
    log = spice.run(text, folder, name=name).log
    return lambda figure: spice.printed(log, figure)


def test_gm(tmp_path):
    assert run_bench("gm", tmp_path, gm_per_a=17)("gm_us") == pytest.approx(17.0, rel=1e-6, abs=0)


def test_noise_of_the_output_resistor(tmp_path):
    # 4kT / R of a 1 MOhm load at 27 C, referred to the input through 15 uS
    expected = math.sqrt(4 * BOLTZMANN * 300.15 / 1e6) / 15e-6 * 1e9
    assert run_bench("noise", tmp_path, rout=1e6)("vn_10k_nv") == pytest.approx(expected, rel=1e-3, abs=0)


def test_gm_sweep_of_a_proportional_gm(tmp_path):
    figure = run_bench("gm_sweep", tmp_path)
    assert figure("ratio_db") == pytest.approx(40.0, rel=1e-6, abs=0)
    assert figure("monotonic") == 1


@pytest.mark.parametrize("params,ratio_db", [
    # gm falls by 30 % at 1.58 and 2.0 uA, below its value at 1.26 uA
    ({"dip": 0.7, "dip_low": 1.5e-6, "dip_high": 2.2e-6}, 40.0),
    # gm stops rising at 1.2 uA, so every step from 1.26 uA on is equal to the last
    ({"cap": 1.2e-6}, 20 * math.log10(12)),
])
def test_gm_sweep_that_does_not_rise(tmp_path, params, ratio_db):
    figure = run_bench("gm_sweep", tmp_path, **params)
    assert figure("monotonic") == 0
    assert figure("ratio_db") == pytest.approx(ratio_db, rel=1e-6, abs=0)


@pytest.mark.parametrize("vos", [2.5e-3, -2.5e-3])
def test_offset_in_both_signs(tmp_path, vos):
    # the stand-in's 1 GOhm output resistor draws 0.6 nA from the output, which 15 uS makes up with 40 uV more
    expected = (vos + 0.6 / 1e9 / 15e-6) * 1e3
    assert run_bench("offset", tmp_path, vos=vos)("vos_mv") == pytest.approx(expected, rel=0, abs=1e-5)


def test_supply_holds_iabc(tmp_path):
    assert run_bench("supply", tmp_path, idraw=2.3e-6)("idd_ua") == pytest.approx(3.3, rel=1e-6, abs=0)


def test_output_resistance(tmp_path):
    assert run_bench("ro", tmp_path, rout=10e6)("ro_mohm") == pytest.approx(10.0, rel=1e-6, abs=0)


def test_supply_rejection(tmp_path):
    # 15 uS over 15 nS of output current per volt on VDD
    assert run_bench("psrr", tmp_path, gdd=15e-9)("psrr_db") == pytest.approx(60.0, rel=1e-6, abs=0)


def test_common_mode_rejection(tmp_path):
    assert run_bench("cmrr", tmp_path, gcm=15e-9)("cmrr_db") == pytest.approx(60.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("drop,low,high", [
    (0.899, 0.45, 0.85),   # 10.1 % off outside 0.4475 to 0.8525 V
    (0.901, 0.0, 1.2),     # 9.9 % off stays inside, so the edges are the sweep's ends
])
def test_common_mode_range_edges(tmp_path, drop, low, high):
    figure = run_bench("icmr", tmp_path, cm_low=0.4475, cm_high=0.8525, cm_drop=drop)
    assert figure("low_v") == pytest.approx(low, rel=0, abs=1e-9)
    assert figure("high_v") == pytest.approx(high, rel=0, abs=1e-9)


@pytest.mark.parametrize("cm_low,cm_high,low,high", [
    (0.4475, 0.9525, 0.45, 0.95),
    (0.3475, 0.8525, 0.35, 0.85),
])
def test_common_mode_edges_found_apart(tmp_path, cm_low, cm_high, low, high):
    figure = run_bench("icmr", tmp_path, cm_low=cm_low, cm_high=cm_high, cm_drop=0.5)
    assert (figure("low_v"), figure("high_v")) == (pytest.approx(low, abs=1e-9), pytest.approx(high, abs=1e-9))
