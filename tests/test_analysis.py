import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from diggmid.analysis import ekv
from diggmid.analysis.ota import NFET, HeadroomError, analyse, pair_thd
from diggmid.gmid.sweep import TableError
from diggmid.gmid.table import thermal_voltage
from diggmid.sizing import targets

ROOT = Path(__file__).parent.parent
CORNERS = targets.read(ROOT / "designs" / "ota.toml", root=ROOT).corners
TYPICAL = CORNERS[0]


# hand calculations at one point

def test_supply_is_one_plus_two_t_times_iabc(kit, size):
    result = analyse(size, kit, TYPICAL, 1e-6)
    assert result.supply == pytest.approx((1 + 2 * size.tail.second / size.tail.first) * 1e-6, rel=1e-12, abs=0)
    assert result.supply * 1e6 == pytest.approx(3.5, rel=1e-12, abs=0)


def test_gm_against_a_hand_calculation(kit, size):
    """gm = I_tail (gm/ID)pair / 2, with the tail current and gm/ID looked up again through the pchip path."""
    result = analyse(size, kit, TYPICAL, 1e-6)
    table = kit.tables[NFET]
    m2, mt2 = result.bias["M2"], result.bias["MT2"]
    tail = table.point("tt", 27.0, mt2.l, mt2.vds, 0.0, mt2.vgs).id * size.tail.second
    pair = table.point("tt", 27.0, m2.l, m2.vds, m2.vsb, m2.vgs)
    assert result.gm == pytest.approx(tail * pair.gmid / 2, rel=0.01, abs=0)

    # the tail passes t I_ABC less what its lower VDS costs it against its diode
    assert 0.85 < tail / (size.t * 1e-6) < 1.0
    # and in weak inversion gm cannot pass the tail current over 2 n UT
    n = table.slope_factor("tt", 27.0, m2.l, m2.vds, m2.vsb)
    assert 0.7 < result.gm / (tail / (2 * n * thermal_voltage(27.0))) < 1.0


def test_offset_share_of_the_pair_by_hand(kit, size, pdk):
    result = analyse(size, kit, TYPICAL, 1e-6)
    w, l = size.pair * kit.unit_w, size.pair_l
    sigma_pair = pdk.threshold_mismatch(NFET) * math.sqrt(2 / (w * l))
    assert result.offset_shares["pair"] * result.offset**2 == pytest.approx(sigma_pair**2, rel=1e-9, abs=0)
    assert sum(result.offset_shares.values()) == pytest.approx(1.0, rel=1e-12, abs=0)


def test_noise_sums_the_drain_noise_of_the_signal_path(kit, size):
    result = analyse(size, kit, TYPICAL, 1e-6)
    carried = [result.bias[name].noise for name in ("M1", "M2", "MA1", "MA2", "MB1", "MB2", "MC1", "MC2")]
    assert result.noise == pytest.approx(math.sqrt(sum(carried)) / result.gm, rel=1e-12, abs=0)
    assert "MT1" not in result.noise_shares and "MT2" not in result.noise_shares


def test_thd_of_a_weak_inversion_pair_follows_tanh(kit):
    """Deep in weak inversion the pair's output is I tanh(vd / (2 n UT)); THD then follows from u alone."""
    table_slice = kit.slice(NFET, TYPICAL, 2.0)
    vd, vs = 0.8, 0.4
    thd = pair_thd(table_slice, 2000, 1e-6, 0.6, vd, vs, 0.02)
    point = table_slice.point(vd - vs, vs, 0.6 - vs)
    u = 0.02 * (point["gm"] / point["id"]) / 2
    phase = 2 * np.pi * np.arange(64) / 64
    spectrum = np.abs(np.fft.rfft(np.tanh(u * np.sin(phase))))
    tanh_thd = 100 * math.sqrt(np.sum(spectrum[2:10] ** 2)) / spectrum[1]
    assert thd == pytest.approx(tanh_thd, rel=0.03, abs=0)
    assert tanh_thd == pytest.approx(100 * u**2 / 12, rel=0.05, abs=0)


def test_headroom_error_when_the_pair_cannot_carry_its_tail(kit, size):
    # a pair of two units cannot pass 12.5 uA at ss and -40 C with its source above the table's VDS floor
    small = replace(size, pair=2, pair_l=4.0)
    with pytest.raises(HeadroomError, match="cannot carry its tail's current"):
        analyse(small, kit, CORNERS[1], 10e-6)


def test_length_off_the_table_is_refused(kit, size):
    with pytest.raises(TableError, match="is not a swept length"):
        analyse(replace(size, pair_l=3.0), kit, TYPICAL, 1e-6)


# gm in closed form

def test_slope_factor_kept_in_the_closed_form(kit, size, monkeypatch):
    """Forcing n = 1 must raise the EKV gm by the table's own n at every corner (no refit absorbs it)."""
    found = {}
    for corner in CORNERS:
        result = analyse(size, kit, corner, 1e-6, closed_form=True)
        m2 = result.bias["M2"]
        n = kit.tables[NFET].slope_factor(corner.process, corner.temp, m2.l, m2.vds, m2.vsb)
        found[corner.name] = (result.gm_closed, n)
    monkeypatch.setattr(ekv, "slope_factor", lambda *args: 1.0)
    for corner in CORNERS:
        forced = analyse(size, kit, corner, 1e-6, closed_form=True).gm_closed
        closed, n = found[corner.name]
        assert forced / closed == pytest.approx(n, rel=1e-9, abs=0)
        assert 1.1 < n < 1.5


def test_inversion_coefficient_does_not_call_the_slope_factor(kit, monkeypatch):
    table = kit.tables[NFET]
    before = ekv.specific_current(table, "tt", 27.0, 2.0, 0.2)
    monkeypatch.setattr(ekv, "slope_factor", lambda *args: 1.0)
    monkeypatch.setattr(type(table), "slope_factor", lambda *args: 1.0)
    assert ekv.specific_current(table, "tt", 27.0, 2.0, 0.2) == before
    assert ekv.inversion_coefficient(2e-7, 1e-7) == 2.0


def test_closed_form_at_the_specific_current(kit):
    """At IC = 1 the EKV form gives gm/ID at 0.618 of its weak-inversion value, and the tables come within the
    fit's own error of it there."""
    table = kit.tables[NFET]
    specific = ekv.specific_current(table, "tt", 27.0, 2.0, 0.2)
    n = ekv.slope_factor(table, "tt", 27.0, 2.0, ekv.FIT_VDS, 0.2)
    gm = ekv.gm(table, "tt", 27.0, 2.0, 1, ekv.FIT_VDS, 0.2, specific)
    assert gm * n * thermal_voltage(27.0) / specific == pytest.approx(ekv.AT_SPECIFIC_CURRENT, rel=1e-12, abs=0)
    _, rms = ekv.fit_specific_current(table.curve("id", "tt", 27.0, 2.0, ekv.FIT_VDS, 0.2),
                                      table.gmid_curve("tt", 27.0, 2.0, ekv.FIT_VDS, 0.2))
    point = table.by_current_density(specific / table.w, "tt", 27.0, 2.0, ekv.FIT_VDS, 0.2)
    assert abs(math.log(point.gmid * n * thermal_voltage(27.0) / ekv.AT_SPECIFIC_CURRENT)) < 2 * rms


def test_closed_form_near_the_table_at_the_pair(kit, size):
    for corner in CORNERS:
        result = analyse(size, kit, corner, 1e-6, closed_form=True)
        assert 1.0 < result.gm_closed / result.gm < 1.25


def test_gm_ratio_and_headroom_by_hand(kit, size):
    """The gm ratio is 20 log of gm at 10 uA over gm at 100 nA, and MT2's margin is the pair's source less VDSAT."""
    corner = CORNERS[1]
    high, low = analyse(size, kit, corner, 10e-6), analyse(size, kit, corner, 0.1e-6)
    table = kit.tables[NFET]
    gms = []
    for result in (high, low):
        m2, mt2 = result.bias["M2"], result.bias["MT2"]
        tail = table.point(corner.process, corner.temp, mt2.l, mt2.vds, 0.0, mt2.vgs).id * size.tail.second
        gms.append(tail * table.point(corner.process, corner.temp, m2.l, m2.vds, m2.vsb, m2.vgs).gmid / 2)
        assert mt2.margin == pytest.approx(m2.vsb - mt2.vdsat, rel=1e-12, abs=0)
    ratio = 20 * math.log10(gms[0] / gms[1])
    assert 20 * math.log10(high.gm / low.gm) == pytest.approx(ratio, abs=0.1)
    # a hundredfold current with gm/ID falling less than twofold
    assert 34 < ratio < 40


@pytest.mark.parametrize("current", [0.0, -3e-6, math.nan])
def test_diode_refuses_a_current_that_is_not_above_zero(kit, current):
    with pytest.raises(TableError, match="must be above zero"):
        kit.slice(NFET, TYPICAL, 2.0).diode(current)
