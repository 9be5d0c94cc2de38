import math

import numpy as np
import pytest

from diggmid.analysis import ekv
from diggmid.analysis.ota import NFET, PFET
from diggmid.gmid.sweep import TableError
from diggmid.gmid.table import thermal_voltage


def ekv_curve(specific, plateau=30.0, lowest=1e-16, highest=1e-4, points=121):
    current = np.logspace(math.log10(lowest), math.log10(highest), points)
    return current, plateau * ekv.normalised_gmid(current / specific)


# a synthetic curve

def test_fit_recovers_the_specific_current_of_an_ekv_curve():
    current, gmid = ekv_curve(123e-9)
    specific, rms = ekv.fit_specific_current(current, gmid)
    assert specific == pytest.approx(123e-9, rel=1e-5, abs=0)
    assert rms < 1e-6


@pytest.mark.parametrize("fall, fitted", [(0.499, True), (0.501, False)])
def test_curve_must_fall_to_half_its_plateau(fall, fitted):
    # the EKV gm/ID is 0.5 of its plateau at IC = 2, so the sweep ends just past or just short of it
    ic = (1 - fall) / fall**2
    current, gmid = ekv_curve(1e-7, highest=ic * 1e-7)
    assert gmid[-1] / gmid.max() == pytest.approx(fall, rel=1e-6)
    if fitted:
        assert ekv.fit_specific_current(current, gmid)[0] == pytest.approx(1e-7, rel=1e-4)
    else:
        with pytest.raises(TableError, match="no moderate inversion to fit"):
            ekv.fit_specific_current(current, gmid)


def test_flattened_curve_is_refused():
    current, _ = ekv_curve(1e-7)
    with pytest.raises(TableError, match="falls only to 1 of its peak"):
        ekv.fit_specific_current(current, np.full(current.size, 30.0))


@pytest.mark.parametrize("margin, fitted", [(0.999, False), (1.001, True)])
def test_fit_error_limit(monkeypatch, margin, fitted):
    current, gmid = ekv_curve(1e-7)
    rough = gmid * np.exp(0.05 * np.sin(np.arange(current.size)))
    _, rms = ekv.fit_specific_current(current, rough)
    assert rms > 0.01
    monkeypatch.setattr(ekv, "FIT_LIMIT", rms * margin)
    if fitted:
        ekv.fit_specific_current(current, rough)
    else:
        with pytest.raises(TableError, match="misses the curve"):
            ekv.fit_specific_current(current, rough)


def garbled(kind):
    current, gmid = ekv_curve(1e-7)
    if kind == "nan":
        gmid[40] = math.nan
    elif kind == "negative current":
        current[3] = -current[3]
    elif kind == "falling current":
        current[50], current[51] = current[51], current[50]
    elif kind == "shuffled":
        gmid = np.random.default_rng(7).permutation(gmid)
    elif kind == "short":
        current, gmid = current[:5], gmid[:5]
    elif kind == "uneven":
        gmid = gmid[:-1]
    return current, gmid


@pytest.mark.parametrize("kind, message", [
    ("nan", "not finite"),
    ("negative current", "not above zero"),
    ("falling current", "does not rise steadily"),
    ("shuffled", "misses the curve"),
    ("short", "at least 8"),
    ("uneven", "at least 8"),
])
def test_garbled_curve_is_refused(kind, message):
    with pytest.raises(TableError, match=message):
        ekv.fit_specific_current(*garbled(kind))


# against the tables

@pytest.mark.parametrize("device, corner, temp, l, vsb", [
    (NFET, "tt", 27.0, 2.0, 0.2),
    (PFET, "ss", -40.0, 4.0, 0.0),
])
def test_specific_current_against_the_square_law_by_hand(kit, device, corner, temp, l, vsb):
    """In strong inversion the EKV current is Is ((VG - VT0) / (2 n UT))^2, so the steepest slope s of sqrt(ID)
    against VGS gives Is = (2 n UT s)^2 from two grid points of the table."""
    table = kit.tables[device]
    current = table.curve("id", corner, temp, l, ekv.FIT_VDS, vsb)
    slope = np.max(np.diff(np.sqrt(current)) / np.diff(table.vgs))
    n = table.slope_factor(corner, temp, l, ekv.FIT_VDS, vsb)
    by_hand = (2 * n * thermal_voltage(temp) * slope) ** 2
    assert ekv.specific_current(table, corner, temp, l, vsb) / by_hand == pytest.approx(1.0, abs=0.15)


@pytest.mark.parametrize("device, l", [(NFET, 2.0), (NFET, 1.0), (PFET, 4.0)])
def test_specific_current_rises_no_faster_than_ut_squared(kit, device, l):
    """Is = 2 n mu Cox (W/L) UT^2 and the mobility falls with temperature, so from -40 C to 125 C Is rises by
    less than UT^2 does (2.92 times), give or take the rise of n; the old reading of 0.618 of the gm/ID peak
    moved the PMOS 35 times."""
    table = kit.tables[device]
    ratio = (thermal_voltage(125.0) / thermal_voltage(-40.0)) ** 2
    for corner in table.corners:
        cold = ekv.specific_current(table, corner, -40.0, l, 0.0)
        warm = ekv.specific_current(table, corner, 27.0, l, 0.0)
        hot = ekv.specific_current(table, corner, 125.0, l, 0.0)
        assert cold < warm < hot < 1.15 * ratio * cold


def test_specific_current_scales_with_the_aspect_ratio(kit):
    table = kit.tables[NFET]
    long, short = (ekv.specific_current(table, "tt", 27.0, l, 0.0) for l in (4.0, 1.0))
    assert short / long == pytest.approx(4.0, rel=0.25)


def test_specific_current_outside_the_table_is_refused(kit):
    with pytest.raises(TableError, match="outside the table"):
        ekv.specific_current(kit.tables[NFET], "tt", 27.0, 16.0, 0.0)
