"""The bias reference's benches, on a behavioural stand-in and on the sized core in the kit's models."""

import dataclasses
import re
from pathlib import Path

import pytest

from diggmid.layout import leaf
from diggmid import netlist, spice
from diggmid.sizing import reference as reference_sizing
from diggmid.sizing import sized
from diggmid.topology import BIAS_REF, BIAS_REF_RESISTOR

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "standin_bias_ref.spice"
REFERENCE = ".include ../build/spice/bias_ref.spice"
LOAD = ".include ../build/spice/bias_ref_load.spice"


def deck(name, reference, load="", lines=""):
    """A bench with its two includes replaced, and any more lines ahead of its control block."""
    text = (BENCHES / f"{name}.sp").read_text()
    for include in (REFERENCE, LOAD):
        assert re.search(rf"(?m)^{re.escape(include)}$", text)
    text = text.replace(REFERENCE, reference).replace(LOAD, load)
    return text.replace("\n.control\n", f"\n{lines}.control\n")


def run_standin(name, folder, standin=STANDIN, **params):
    overrides = "".join(f".param {key}={value}\n" for key, value in params.items())
    text = re.sub(r"(?m)^\.lib .*\n", "", deck(name, f".include {standin}\n{overrides}"))
    log = spice.run(text, folder, name=name).log
    return lambda figure: spice.printed(log, figure)


# arithmetic on the stand-in

def test_dc_reads_the_current_into_the_load(tmp_path):
    figure = run_standin("dc", tmp_path, ion=0.9e-6, per_volt=0.25e-6)
    assert figure("iout_ua") == pytest.approx(0.9 + 0.25 * 1.2, rel=1e-6, abs=0)


@pytest.mark.parametrize("delay,short,long", [
    (150e-6, 0.8, 0.8),   # on before both readings
    (250e-6, 0.0, 0.8),   # on after the short run's reading at 201 us
    (2.5e-3, 0.0, 0.0),   # on after both
])
def test_startup_of_a_delayed_source(tmp_path, delay, short, long):
    figure = run_standin("startup", tmp_path, ion=0.8e-6, delay=delay)
    assert figure("iout_1us_ua") == pytest.approx(short, rel=1e-6, abs=1e-9)
    assert figure("iout_1ms_ua") == pytest.approx(long, rel=1e-6, abs=1e-9)


def test_startup_reads_at_201_us_and_2_ms(tmp_path):
    # 5 mA a second gives 1.005 uA at 201 us and 10 uA at 2 ms
    figure = run_standin("startup", tmp_path, slope=5e-3)
    assert figure("iout_1us_ua") == pytest.approx(1.005, rel=1e-6, abs=0)
    assert figure("iout_1ms_ua") == pytest.approx(10.0, rel=1e-6, abs=0)


def test_startup_ramps_from_zero_in_1_us_and_1_ms(tmp_path):
    # A ramp from 0 V lasting T leaves 0.6 V T under the supply, 0.6 nA and 0.6 uA at 1 mA per V s.
    # An operating point ahead of either run would start it at full charge.
    figure = run_standin("startup", tmp_path, per_volt_second=1e-3)
    assert figure("iout_1us_ua") == pytest.approx(6e-4, rel=1e-3, abs=0)
    assert figure("iout_1ms_ua") == pytest.approx(0.6, rel=1e-3, abs=0)


def test_startup_ends_at_full_supply(tmp_path):
    figure = run_standin("startup", tmp_path, per_volt=1e-6)
    assert figure("iout_1us_ua") == pytest.approx(1.2, rel=1e-6, abs=0)
    assert figure("iout_1ms_ua") == pytest.approx(1.2, rel=1e-6, abs=0)


# runs that give no figure

@pytest.mark.parametrize("name", ["startup", "dc"])
def test_run_without_the_load_fails(tmp_path, name):
    with pytest.raises(spice.SpiceError):
        run_standin(name, tmp_path, standin=CASES / "standin_bias_ref_without_load.spice", ion=1e-6)


@pytest.mark.parametrize("figure", ["iout_1us_ua", "iout_1ms_ua", "iout_ua"])
def test_garbled_log_gives_no_figure(figure):
    log = (CASES / "startup_log_garbled.txt").read_text()
    with pytest.raises(spice.SpiceError):
        spice.printed(log, figure)


# the sized core in the kit's models

@pytest.fixture
def core(tmp_path, size, pdk):
    """The sized reference, with or without its start-up device, and the load of MT1's units."""

    def write(with_startup):
        chosen, unit_w = reference_sizing.read(ROOT / "designs" / "bias_ref.sized.toml")
        if not with_startup:
            chosen = dataclasses.replace(chosen, startup_units=0)
        reference = tmp_path / f"bias_ref_{int(with_startup)}.spice"
        netlist.write_reference(chosen, unit_w, BIAS_REF, BIAS_REF_RESISTOR, leaf.DIFFUSION, "designs/bias_ref.sized.toml",
                                reference)
        load = tmp_path / "bias_ref_load.spice"
        width = sized.unit_widths(ROOT / "designs" / "ota.sized.toml", pdk)["MT1"]
        netlist.write_load(size.units("MT1"), width, size.length("MT1"), "designs/ota.sized.toml", load)
        return reference, load

    return write


def run_on_kit(folder, reference, load, process, temp):
    text = deck("startup", f".include {reference}", f".include {load}", f".temp {temp}\n")
    text = re.sub(r"(?m)^(\.lib \S+) tt$", rf"\1 {process}", text)
    log = spice.run(text, folder, name="startup").log
    assert f"Doing analysis at TEMP = {temp:f}" in log
    return [spice.printed(log, figure) for figure in ("iout_1us_ua", "iout_1ms_ua")]


@pytest.mark.parametrize("ramp", [
    "1us",
    pytest.param("1ms", marks=pytest.mark.xfail(strict=True, reason=(
        "with the junction areas of its placement the schematic's bare core starts within the 1 ms ramp at ss_m40, "
        "as the extracted block does, so the startup_1ms row cannot catch the start-up fault there"))),
])
def test_core_without_startup_stays_off_at_ss_cold(tmp_path, core, ramp):
    reference, load = core(False)
    assert "nfet_03v3_nvt" not in reference.read_text()
    fast, slow = run_on_kit(tmp_path, reference, load, "ss", -40)
    assert {"1us": fast, "1ms": slow}[ramp] < 0.01


def test_core_with_startup_starts_at_ss_cold(tmp_path, core):
    reference, load = core(True)
    assert min(run_on_kit(tmp_path, reference, load, "ss", -40)) > 0.5


# Each finger of the schematic carries the drain and source junctions of its place in the arrays, which
# extraction gives it too. They start the bare core within the 1 ms ramp at ss_m40 (docs/bias-ref.md, section
# The start-up fault).

def test_schematic_gives_junction_areas(core):
    reference, _ = core(True)
    devices = [line for line in reference.read_text().splitlines() if re.search(r"_(nfet|pfet)_\w+ W=", line)]
    assert devices
    assert all(" ad=" in line and " as=" in line and " pd=" in line and " ps=" in line for line in devices)


def test_bare_core_with_junction_areas_starts_on_the_long_ramp_at_ss_cold(tmp_path, core):
    """Each 4 um finger carries the areas that extraction writes for it (ad = as = 1.24 um2, pd = ps = 8.62 um)."""
    reference, load = core(False)
    text = reference.read_text()
    assert len(re.findall(r"_01v8_lvt W=4 L=\S+ nf=1 m=1 ad=1.24 as=1.24 pd=8.62 ps=8.62$", text, re.M)) >= 50
    fast, slow = run_on_kit(tmp_path, reference, load, "ss", -40)
    assert fast < 0.01
    assert slow > 0.5
