import re
import tomllib
from pathlib import Path

import pytest

from diggmid import spice
from diggmid.gmid.sweep import TableError, instance, read_design
from diggmid.gmid.table import BOLTZMANN, CHARGE, Table, thermal_voltage
from diggmid.pdk import device

ROOT = Path(__file__).parent.parent
TABLES = ROOT / "build" / "tables"
DESIGN = ROOT / "designs" / "tables.toml"

# a grid point of each flavour near the middle of its VGS range, at tt and 27 C
BIAS = {"nfet_01v8_lvt": 0.45, "pfet_01v8_lvt": 0.55, "nfet_03v3_nvt": 0.3}
VDS, VSB = 0.6, 0.2


@pytest.fixture(scope="module")
def tables(pdk):
    found = {}
    for name in BIAS:
        try:
            found[name] = Table.load(name, TABLES, pdk)
        except TableError as error:
            pytest.fail(f"{error}; the table tests read the tables that make tables writes")
    return found


def sources(name, vgs, vds, vsb):
    if device(name).polarity == "n":
        return [f"vgs g 0 dc {vgs} ac 1", f"vds dd 0 dc {vds}", "vsense dd d dc 0", f"vsb 0 b dc {vsb}"]
    return [f"vgs 0 g dc {vgs} ac 1", f"vds 0 dd dc {vds}", "vsense d dd dc 0", f"vsb b 0 dc {vsb}"]


def read_echo(log, label):
    values = {}
    for match in re.finditer(rf"^{label} (\S+) (\S+) (\S+)$", log, re.M):
        values[(float(match.group(1)), match.group(2))] = float(match.group(3))
    return values


def test_design_widths_are_the_unit_fingers(pdk):
    with open(ROOT / "designs" / "ota.toml", "rb") as handle:
        leaves = tomllib.load(handle)["leaf"]
    widths = {entry["device"]: float(entry["w"]) for entry in leaves.values()}
    for sweep in read_design(DESIGN, pdk):
        if sweep.device in widths:
            assert sweep.w == widths[sweep.device], sweep.device


def test_tables_carry_the_kit_model_hash(tables, pdk):
    for table in tables.values():
        assert table.meta["model_hash"] == pdk.model_hash


@pytest.mark.parametrize("name", list(BIAS))
def test_every_length_against_a_fresh_deck(tables, pdk, tmp_path, name):
    """One instance per L in one deck, with no alterparam, against the table within 0.5 %."""
    table = tables[name]
    model = device(name).model
    vgs = BIAS[name]
    lines = [f"* fresh deck of {model}, one instance per L", f".lib {pdk.lib_file} tt", ".temp 27"]
    for index, length in enumerate(table.lengths):
        lines.append(f"xm{index} d g 0 b {model} l={length:g} w={table.w:g}")
    lines += sources(name, vgs, VDS, VSB) + ["", ".control", "op"]
    for index, length in enumerate(table.lengths):
        probe = f"@m.xm{index}.m{model}"
        for value in ("id", "gm", "l"):
            lines += [f"let point = {probe}[{value}]", f"echo fresh {length:g} {value} $&point"]
    lines += [".endc", ".end", ""]
    fresh = read_echo(spice.run("\n".join(lines), tmp_path, name="fresh").log, "fresh")

    for length in table.lengths:
        point = table.point("tt", 27, float(length), VDS, VSB, vgs)
        assert fresh[(length, "l")] == pytest.approx(length * 1e-6, rel=1e-6, abs=0)
        assert abs(fresh[(length, "id")]) == pytest.approx(point.id, rel=5e-3, abs=0), f"ID at L = {length}"
        assert fresh[(length, "gm")] == pytest.approx(point.gm, rel=5e-3, abs=0), f"gm at L = {length}"


@pytest.mark.parametrize("name", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_weak_inversion_gmid_against_slope_factor(tables, name, temp):
    """gm/ID from the gm column against 1/(n UT) with n from the slope of the ID column."""
    table = tables[name]
    n = table.slope_factor("tt", temp, 2.0, VDS, 0.0)
    assert 1.1 < n < 1.6
    peak = table.gmid_curve("tt", temp, 2.0, VDS, 0.0).max()
    assert peak == pytest.approx(1 / (n * thermal_voltage(temp)), rel=0.02)


def model_parameter(pdk, name, key):
    """One noise parameter of a device, which must be the same in every bin."""
    body = re.search(rf"^\.subckt\s+{device(name).model}\s.*?^\.ends", pdk.model_file.read_text(), re.M | re.S)
    values = {float(value) for value in re.findall(rf"\b{key}\s*=\s*([-+0-9.eE]+)", body.group(0))}
    assert len(values) == 1, f"{key} differs between the bins of {name}"
    return values.pop()


WEAK = dict(corner="tt", temp=27, l=2.0, vds=VDS, vsb=0.0, vgs=0.2)


@pytest.mark.xfail(strict=True, reason=(
    "the kit's lvt models use BSIM4's holistic thermal noise (tnoimod = 1), which gives 2.05 times 2 q ID "
    "at this point; the table agrees with a direct .noise run and with the holistic formula"
))
def test_weak_inversion_drain_noise_against_shot_noise(tables):
    point = tables["nfet_01v8_lvt"].point(**WEAK)
    assert point.noise_high**2 == pytest.approx(2 * CHARGE * point.id, rel=0.25, abs=0)


def test_weak_inversion_drain_noise_against_holistic_formula(tables, pdk):
    """4kT [(beta (gm + gmb) + gds)^2 - theta^2 (gm + gmb + gds)^2] Vdsat / ID, with beta and theta at low Vgsteff."""
    point = tables["nfet_01v8_lvt"].point(**WEAK)
    beta = model_parameter(pdk, "nfet_01v8_lvt", "rnoia")
    theta = model_parameter(pdk, "nfet_01v8_lvt", "rnoib")
    kt = BOLTZMANN * (27 + 273.15)
    conductance = point.gm + point.gmbs
    power = 4 * kt * ((beta * conductance + point.gds) ** 2 - theta**2 * (conductance + point.gds) ** 2)
    assert point.noise_high**2 == pytest.approx(power * point.vdsat / point.id, rel=0.05, abs=0)


def test_noise_point_against_a_direct_noise_run(tables, pdk, tmp_path):
    name = "nfet_01v8_lvt"
    table = tables[name]
    model = device(name).model
    vgs = BIAS[name]
    low, high = table.frequencies
    lines = [
        f"* drain noise of one {model} 4/2", f".lib {pdk.lib_file} tt", ".temp 27",
        f"xm1 d g 0 b {model} l=2 w={table.w:g}", *sources(name, vgs, VDS, VSB), "hsense sense 0 vsense 1",
        "", ".control", f"noise v(sense) vgs lin 2 {low:g} {high:g}", "setplot previous",
        "let low = onoise_spectrum[0]", "let high = onoise_spectrum[1]",
        "echo direct 2 low $&low", "echo direct 2 high $&high", ".endc", ".end", "",
    ]
    direct = read_echo(spice.run("\n".join(lines), tmp_path, name="noise").log, "direct")
    point = table.point("tt", 27, 2.0, VDS, VSB, vgs)
    assert direct[(2.0, "low")] == pytest.approx(point.noise_low, rel=5e-3, abs=0)
    assert direct[(2.0, "high")] == pytest.approx(point.noise_high, rel=5e-3, abs=0)


@pytest.mark.parametrize(
    "ratio, expected",
    [(5, {-40: 28.0, 27: 24.5, 125: 20.0}), (20, {-40: 31.9, 27: 27.2, 125: 21.5})],
)
def test_plan_first_look_at_half_a_microamp(tables, ratio, expected):
    """The plan's first ngspice look: 0.5 uA, L = 2 um, source 0.2 V above the bulk."""
    table = tables["nfet_01v8_lvt"]
    for temp, gmid in expected.items():
        point = table.by_current_density(0.5e-6 / (ratio * 2.0), "tt", temp, 2.0, VDS, VSB)
        assert point.gmid == pytest.approx(gmid, rel=0.02, abs=0), f"{temp} C"


def test_instance_name_follows_the_kit_wrapper():
    assert instance("pfet_01v8_lvt") == "@m.xm1.msky130_fd_pr__pfet_01v8_lvt"


# fast lookups of one length, as the sizing uses them

def test_slice_agrees_with_the_pchip_lookup(tables):
    table = tables["nfet_01v8_lvt"]
    table_slice = table.slice("tt", 27.0, 2.0)
    for vds, vsb, vgs in ((0.45, 0.25, 0.383), (0.6, 0.2, 0.45), (0.2, 0.0, 0.6)):
        fast = table_slice.point(vds, vsb, vgs)
        slow = table.point("tt", 27.0, 2.0, vds, vsb, vgs)
        assert fast["id"] == pytest.approx(slow.id, rel=0.005, abs=0)
        assert fast["gm"] == pytest.approx(slow.gm, rel=0.005, abs=0)
        assert fast["noise_low"] == pytest.approx(slow.noise_low, rel=0.01, abs=0)
        many = table_slice.at([vds, vds], [vsb, vsb], [vgs, vgs], ("id",))["id"]
        assert many[0] == many[1] == pytest.approx(fast["id"], rel=1e-12, abs=0)


def test_slice_refuses_points_outside_the_grid(tables):
    table_slice = tables["pfet_01v8_lvt"].slice("ss", -40.0, 4.0)
    with pytest.raises(TableError, match="VDS = 1.3 V is outside"):
        table_slice.point(1.3, 0.0, 0.5)
    with pytest.raises(TableError, match="VSB = 0.7 V is outside"):
        table_slice.at([0.5], [0.7], [0.5])


def test_diode_carries_the_current_asked(tables):
    table_slice = tables["pfet_01v8_lvt"].slice("tt", 27.0, 4.0)
    vgs = table_slice.diode(0.15e-6)
    assert table_slice.point(vgs, 0.0, vgs)["id"] == pytest.approx(0.15e-6, rel=0.005, abs=0)
    with pytest.raises(TableError, match="cannot carry"):
        table_slice.diode(1.0)
