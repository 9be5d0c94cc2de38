import json
import math

import numpy as np
import pytest

from diggmid.gmid.sweep import QUANTITIES, TableError, table_path
from diggmid.gmid.table import Table, thermal_voltage

LENGTHS = (1.0, 2.0, 4.0)
VDS = (0.3, 0.6)
VSB = (0.0, 0.2)
VGS = tuple(round(0.01 * step, 2) for step in range(121))
SLOPE = 1.3
W = 4.0


def ekv(vgs, l, vsb, leakage=0.0, slope=SLOPE, temp=27.0):
    """Drain current and gm of a long-channel EKV device, with an optional leakage floor."""
    ut = thermal_voltage(temp)
    threshold = 0.4 + 0.1 * vsb
    specific = 2 * slope * 300e-6 * ut**2 * W / l
    x = (vgs - threshold) / (2 * slope * ut)
    soft = np.logaddexp(0, x)
    current = specific * soft**2 + leakage
    gm = specific * 2 * soft / (1 + np.exp(-x)) / (2 * slope * ut)
    return current, gm


def synthetic(leakage=0.0, noise=None, **changes):
    shape = (1, 1, len(LENGTHS), len(VDS), len(VSB), len(VGS))
    arrays = {name: np.ones(shape) for name in QUANTITIES}
    vgs = np.array(VGS)
    for li, l in enumerate(LENGTHS):
        for di, vds in enumerate(VDS):
            for si, vsb in enumerate(VSB):
                current, gm = ekv(vgs, l, vsb, leakage)
                arrays["id"][0, 0, li, di, si] = current
                arrays["gm"][0, 0, li, di, si] = gm
                arrays["gds"][0, 0, li, di, si] = current / (10 * l) * (1 + vds)
                arrays["cgg"][0, 0, li, di, si] = 8.3e-15 * W * l
                arrays["noise_low"][0, 0, li, di, si] = np.sqrt(4e-24 * current)
                arrays["noise_high"][0, 0, li, di, si] = np.sqrt(3.2e-19 * current)
    if noise is not None:
        arrays["noise_high"][0, 0, 1, 1, 0, noise] = np.nan
    arrays.update(changes)
    meta = {
        "format": 1, "device": "nfet_01v8_lvt", "w": W, "lengths": list(LENGTHS), "model_hash": "0" * 64,
        "grid": {"vgs": list(VGS), "vds": list(VDS), "vsb": list(VSB), "corners": ["tt"], "temperatures": [27.0],
                 "noise_frequencies": [1e4, 1e6]},
    }
    return Table(meta, arrays)


@pytest.fixture(scope="module")
def table():
    return synthetic()


def test_grid_point_returns_the_stored_values(table):
    point = table.point("tt", 27, 2.0, 0.6, 0.2, 0.45)
    current, gm = ekv(np.array([0.45]), 2.0, 0.2)
    assert point.id == pytest.approx(current[0], rel=1e-9, abs=0)
    assert point.gm == pytest.approx(gm[0], rel=1e-9, abs=0)


def test_power_law_in_length_is_interpolated_exactly(table):
    """ID goes as 1/L here, so logarithmic interpolation between 1 and 2 um must hit it."""
    point = table.point("tt", 27, math.sqrt(2), 0.6, 0.0, 0.5)
    current, _ = ekv(np.array([0.5]), math.sqrt(2), 0.0)
    assert point.id == pytest.approx(current[0], rel=1e-6, abs=0)


@pytest.mark.parametrize(
    "l, vds, vsb, vgs, named",
    [
        (0.99, 0.6, 0.0, 0.5, "L = 0.99 um"),
        (4.01, 0.6, 0.0, 0.5, "L = 4.01 um"),
        (2.0, 0.29, 0.0, 0.5, "VDS = 0.29 V"),
        (2.0, 0.61, 0.0, 0.5, "VDS = 0.61 V"),
        (2.0, 0.6, -0.01, 0.5, "VSB = -0.01 V"),
        (2.0, 0.6, 0.21, 0.5, "VSB = 0.21 V"),
        (2.0, 0.6, 0.0, 1.21, "VGS = 1.21 V"),
        (2.0, 0.6, 0.0, -0.01, "VGS = -0.01 V"),
    ],
)
def test_point_outside_the_grid_stops(table, l, vds, vsb, vgs, named):
    with pytest.raises(TableError, match=f"{named} is outside the table.*does not extrapolate"):
        table.point("tt", 27, l, vds, vsb, vgs)


def test_corner_and_temperature_outside_the_table_stop(table):
    with pytest.raises(TableError, match="corner sf is not in the table"):
        table.point("sf", 27, 2.0, 0.6, 0.0, 0.5)
    with pytest.raises(TableError, match="0 C is not in the table"):
        table.point("tt", 0, 2.0, 0.6, 0.0, 0.5)


def test_inverse_lookup_by_gmid(table):
    point = table.by_gmid(15.0, "tt", 27, 2.0, 0.6, 0.0)
    assert point.gmid == pytest.approx(15.0, rel=5e-3, abs=0)
    assert point.vgs > 0.4


def test_gmid_past_either_end_stops(table):
    curve = table.gmid_curve("tt", 27, 2.0, 0.6, 0.0)
    with pytest.raises(TableError, match="outside what nfet_01v8_lvt reaches"):
        table.by_gmid(curve.max() * 1.001, "tt", 27, 2.0, 0.6, 0.0)
    with pytest.raises(TableError, match="outside what nfet_01v8_lvt reaches"):
        table.by_gmid(curve.min() * 0.999, "tt", 27, 2.0, 0.6, 0.0)


@pytest.mark.parametrize("leakage", [0.0, 1e-12])
def test_gmid_lookup_takes_the_falling_side(leakage):
    """The peak sits at the first point without leakage and further up with it."""
    table = synthetic(leakage=leakage)
    curve = table.gmid_curve("tt", 27, 2.0, 0.6, 0.0)
    peak = int(np.argmax(curve))
    assert (peak == 0) == (leakage == 0.0)
    target = 0.5 * (curve[peak] + curve[-1])
    point = table.by_gmid(target, "tt", 27, 2.0, 0.6, 0.0)
    assert point.vgs > VGS[peak]
    assert point.gmid == pytest.approx(target, rel=5e-3, abs=0)


@pytest.mark.parametrize("leakage", [0.0, 1e-12])
def test_slope_factor_takes_the_steepest_part(leakage):
    """Without leakage the steepest part is at VGS = 0, with it in the middle of the sweep."""
    table = synthetic(leakage=leakage)
    assert table.slope_factor("tt", 27, 2.0, 0.6, 0.0) == pytest.approx(SLOPE, rel=0.02, abs=0)


def test_inverse_lookup_by_current_density(table):
    point = table.by_current_density(1e-8, "tt", 27, 2.0, 0.6, 0.0)
    assert point.id_per_w == pytest.approx(1e-8, rel=1e-3, abs=0)
    with pytest.raises(TableError, match="ID/W = 1e-20 A/um is outside"):
        table.by_current_density(1e-20, "tt", 27, 2.0, 0.6, 0.0)
    with pytest.raises(TableError, match="ID/W = 1 A/um is outside"):
        table.by_current_density(1.0, "tt", 27, 2.0, 0.6, 0.0)


def test_derived_figures(table):
    point = table.point("tt", 27, 2.0, 0.6, 0.0, 0.5)
    assert point.ft == pytest.approx(point.gm / (2 * math.pi * 8.3e-15 * W * 2.0), rel=1e-9, abs=0)
    assert point.gain == pytest.approx(point.gm / point.gds, rel=1e-9, abs=0)
    assert point.id_per_w == pytest.approx(point.id / W, rel=1e-9, abs=0)


def test_undefined_noise_stops_only_where_it_is_asked_for():
    table = synthetic(noise=60)
    point = table.point("tt", 27, 2.0, 0.6, 0.0, 0.6)
    assert point.noise_low > 0
    with pytest.raises(TableError, match="ngspice gave no drain noise"):
        point.noise_high
    assert table.point("tt", 27, 2.0, 0.6, 0.0, 0.8).noise_high > 0


def test_undefined_current_is_refused():
    current = synthetic().arrays["id"].copy()
    current[0, 0, 0, 0, 0, 5] = np.nan
    with pytest.raises(TableError, match="id holds values that are not finite"):
        synthetic(id=current)


def test_wrong_shape_is_refused():
    with pytest.raises(TableError, match="gm has shape"):
        synthetic(gm=np.ones((1, 1, 2, 2, 2, 121)))


def test_missing_quantity_is_refused():
    table = synthetic()
    arrays = dict(table.arrays)
    del arrays["cgd"]
    with pytest.raises(TableError, match="has no cgd"):
        Table(table.meta, arrays)


class Kit:
    model_file = "models_fet.spice"
    model_hash = "1" * 64


def store(table, folder):
    data, meta = table_path(folder, table.device)
    np.savez(data, **table.arrays)
    meta.write_text(json.dumps(dict(table.meta, format=1)))
    return data, meta


def test_stored_table_loads(table, tmp_path):
    store(table, tmp_path)
    loaded = Table.load("nfet_01v8_lvt", tmp_path)
    assert loaded.point("tt", 27, 2.0, 0.6, 0.0, 0.5).id == table.point("tt", 27, 2.0, 0.6, 0.0, 0.5).id


def test_table_of_another_model_file_is_refused(table, tmp_path):
    store(table, tmp_path)
    with pytest.raises(TableError, match="swept with another model file"):
        Table.load("nfet_01v8_lvt", tmp_path, pdk=Kit())


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="no table of pfet_01v8_lvt.*make tables"):
        Table.load("pfet_01v8_lvt", tmp_path)


def test_garbled_table_record_is_refused(table, tmp_path):
    _, meta = store(table, tmp_path)
    meta.write_text('{"format": 1, "device": ')
    with pytest.raises(TableError, match="cannot be read"):
        Table.load("nfet_01v8_lvt", tmp_path)
