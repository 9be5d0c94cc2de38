import math
import re
from pathlib import Path

import numpy as np
import pytest

from diggmid.layout import leaf
from diggmid import netlist, spice
from diggmid.analysis.ota import Conditions, Corner, Kit, analyse
from diggmid.checks.thd import ThdError, main, read_record, thd_percent
from diggmid.gmid.sweep import TableError
from diggmid.sizing import sized
from diggmid.topology import topology

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SIZED = ROOT / "designs" / "ota.sized.toml"


def record(periods=4.0, step=1e-6, third=0.01, second=0.0, offset=-4e-8):
    time = np.arange(round(periods * 1e-3 / step) + 1) * step + 1e-3
    phase = 2 * math.pi * 1e3 * time
    current = offset + 1e-7 * (np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase + 0.3))
    return time, current


def write(path, time, current):
    path.write_text("".join(f"{t:.8e} {i:.8e}\n" for t, i in zip(time, current)))
    return path


def test_known_third_harmonic():
    assert thd_percent(*record(third=0.01)) == pytest.approx(1.0, rel=0.02, abs=0)


def test_second_and_third_add_in_power():
    assert thd_percent(*record(second=0.003, third=0.004)) == pytest.approx(0.5, rel=0.02, abs=0)


def test_record_through_the_command(tmp_path, capsys):
    path = write(tmp_path / "thd.txt", *record(third=0.01))
    assert main([str(path)]) == 0
    value = float(re.search(r"thd_pct = (\S+)", capsys.readouterr().out)[1])
    assert value == pytest.approx(1.0, rel=0.02, abs=0)


def test_record_from_the_run_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path / "thd.txt", *record(third=0.02))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    assert "thd_pct = 2" in capsys.readouterr().out


@pytest.mark.parametrize("periods", [3.5, 4.001])
def test_not_whole_periods_fail(periods):
    with pytest.raises(ThdError, match="not a whole number"):
        thd_percent(*record(periods=periods))


def test_uneven_steps_fail():
    time, current = record()
    time[100] += 0.3e-6
    with pytest.raises(ThdError, match="one fixed step"):
        thd_percent(time, current)


def test_too_few_samples_a_period_fail():
    with pytest.raises(ThdError, match="cannot resolve harmonic 9"):
        thd_percent(*record(step=62.5e-6))


@pytest.mark.parametrize("case,message", [
    ("thd_missing.txt", "is missing"),
    ("thd_garbled.txt", "line 2 does not hold a time and a current"),
    ("thd_unreadable.txt", "line 2 cannot be read"),
])
def test_missing_or_garbled_record_fails(case, message, capsys):
    with pytest.raises(ThdError, match=message):
        read_record(CASES / case)
    assert main([str(CASES / case)]) == 1
    assert message.split()[0] in capsys.readouterr().err


def test_no_record_named_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2


# one bench point: the post script, ngspice's own fourier and the hand analysis

@pytest.fixture(scope="module")
def bench_point(pdk, tmp_path_factory):
    folder = tmp_path_factory.mktemp("thd")
    size = sized.read(SIZED)
    (folder / "ota.spice").write_text(netlist.ota_subckt(size, sized.unit_widths(SIZED, pdk), topology("ota"), leaf.DIFFUSION))
    text = (ROOT / "benches" / "thd.sp").read_text()
    text = re.sub(r"(?m)^\.lib .*$", f".lib {pdk.lib_file} tt", text)
    text = text.replace(".include ../build/spice/ota.spice", f".include {folder / 'ota.spice'}")
    text = text.replace("wrdata thd.txt i(vout)", "wrdata thd.txt i(vout)\nfourier 1k i(vout)")
    log = spice.run(text, folder, name="thd").log
    fourier = float(re.search(r"THD:\s*([-+0-9.eE]+)\s*%", log)[1])
    return thd_percent(*read_record(folder / "thd.txt")), fourier


def test_bench_against_ngspice_fourier(bench_point):
    ours, fourier = bench_point
    assert ours == pytest.approx(fourier, rel=0.10, abs=0)


def test_bench_against_the_hand_analysis(bench_point, pdk):
    try:
        kit = Kit.load(ROOT / "build" / "tables", pdk)
    except TableError as error:
        pytest.fail(f"{error}; the comparison reads the tables that make tables writes")
    hand = analyse(sized.read(SIZED), kit, Corner("tt_27", "tt", 27.0), 1e-6, Conditions(), amplitude=20e-3).thd
    assert bench_point[0] == pytest.approx(hand, rel=0.15, abs=0)
