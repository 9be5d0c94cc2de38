"""The cascoded design's two row faults, each applied to a copy of its sized design, on the schematic at tt."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from diggmid import spice
from diggmid.cli import main

ROOT = Path(__file__).parent.parent
SIZED = "designs/ota_cascode.sized.toml"
# the gm_tt row's window and the noise row's ceiling
GM_TT = (12.0, 20.0)
NOISE_MAX = 150.0


def schematic(folder, patch=None):
    """The cascoded schematic written from a copy of the sized design, with a fault's patch applied first."""
    (folder / "designs").mkdir(parents=True)
    shutil.copy(ROOT / SIZED, folder / SIZED)
    if patch:
        applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=folder,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    main(["schematic", "--sized", str(folder / SIZED), "--out", str(folder / "build")])
    return folder / "build" / "schematic" / "ota_cascode.spice"


def figure(bench, netlist, folder, name, process="tt", temp=27):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    text, count = re.subn(r"(?m)^\.include \.\./build/spice/ota\.spice$", f".include {netlist}\n.temp {temp}", text)
    assert count == 1
    text, count = re.subn(r"(?m)^(\.lib \S+) tt$", rf"\1 {process}", text)
    assert count == 1
    return spice.printed(spice.run(text, folder / f"{bench}_{process}_{temp}", name=bench).log, name)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return schematic(tmp_path_factory.mktemp("clean"))


# the noise row's worst corner is the hot slow one, where the pair's flicker noise counts most
def test_clean_design_keeps_both_rows(clean, tmp_path):
    assert GM_TT[0] <= figure("gm", clean, tmp_path, "gm_us") <= GM_TT[1]
    assert figure("noise", clean, tmp_path, "vn_10k_nv", "ss", 125) < NOISE_MAX


def test_mirror_1to2_fails_gm_tt(tmp_path):
    netlist = schematic(tmp_path / "copy", "mirror_1to2_cascode.patch")
    text = netlist.read_text()
    assert len(re.findall(r"(?m)^XMB2_", text)) == 2 * len(re.findall(r"(?m)^XMB1_", text))
    assert len(re.findall(r"(?m)^XMB4_", text)) == 2 * len(re.findall(r"(?m)^XMB3_", text))
    assert figure("gm", netlist, tmp_path, "gm_us") > GM_TT[1]


def test_pair_min_area_fails_noise(tmp_path):
    netlist = schematic(tmp_path / "copy", "pair_min_area_cascode.patch")
    assert "XM1_3 " not in netlist.read_text()
    assert figure("noise", netlist, tmp_path, "vn_10k_nv", "ss", 125) > NOISE_MAX


@pytest.mark.parametrize("patch", ["mirror_1to2_cascode.patch", "pair_min_area_cascode.patch"])
def test_patch_says_it_is_a_test_bug(patch):
    assert (ROOT / "tests" / "faults" / patch).read_text().startswith("Deliberate test bug")
