import pytest

from diggmid.pdk import RESCAP, Pdk, PdkError, corner_section

SECTION = """\
.lib tt
.param MC_MM_SWITCH={switch}
.param MC_PR_SWITCH=0
.param corner_factor=1
{includes}
.endl tt
"""
INCLUDES = ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
            "continuous/parameters_cap_nom.spice", "continuous/models_fet.spice",
            "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PdkError, match="PDK_ROOT is not set"):
        Pdk()


def test_pdk_root_without_kit(tmp_path):
    with pytest.raises(PdkError, match=str(tmp_path / "sky130A")):
        Pdk(root=str(tmp_path))


def test_wrong_kit(pdk):
    with pytest.raises(PdkError, match="kit 'nokit' is not supported"):
        Pdk(root=str(pdk.root), kit="nokit")


def test_wrong_kit_from_environment(pdk, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(PdkError, match="'nokit'"):
        Pdk(root=str(pdk.root))


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_lvt_length_floor(pdk, device):
    pdk.check_size(device, 4.0, 0.35)
    with pytest.raises(PdkError, match=r"L = 0.345 um is under the 0.35 um"):
        pdk.check_size(device, 4.0, 0.345)


@pytest.mark.parametrize(
    "device, w, l, named",
    [
        ("nfet_01v8_lvt", 0.415, 2.0, "W = 0.415 um"),
        ("pfet_01v8_lvt", 4.0, 20.205, "L = 20.205 um"),
        ("nfet_03v3_nvt", 1.0, 1.0, "L = 1.0 um"),
        ("nfet_03v3_nvt", 101.005, 0.5, "W = 101.005 um"),
    ],
)
def test_size_outside_bins(pdk, device, w, l, named):
    with pytest.raises(PdkError, match=f"{named}.*outside the model bins"):
        pdk.check_size(device, w, l)


@pytest.mark.parametrize("device, w, l", [("nfet_01v8_lvt", 0.42, 20.2), ("nfet_03v3_nvt", 0.42, 0.9)])
def test_size_at_bin_edges(pdk, device, w, l):
    pdk.check_size(device, w, l)


def test_off_grid(pdk):
    with pytest.raises(PdkError, match=r"W = 4.002 um is off the 5 nm grid"):
        pdk.check_size("nfet_01v8_lvt", 4.002, 2.0)


def test_unknown_device(pdk):
    with pytest.raises(PdkError, match="unknown device 'nfet_01v8_nokit'"):
        pdk.check_size("nfet_01v8_nokit", 4.0, 2.0)


def test_bins_read_from_model_file(pdk):
    assert pdk.length_range("nfet_01v8_lvt") == (0.15, 20.2)
    assert pdk.length_range("pfet_01v8_lvt") == (0.35, 20.2)
    assert pdk.length_range("nfet_03v3_nvt") == (0.5, 0.908)


def test_layers(pdk):
    assert pdk.layer("met1.drawing") == (68, 20)
    assert pdk.layer("lvtn.drawing") == (125, 44)
    with pytest.raises(PdkError, match="layer 'met9.drawing'"):
        pdk.layer("met9.drawing")


def test_garbled_model_file(fake_kit):
    kit = Pdk(root=str(fake_kit("garbled_models_fet.spice")))
    with pytest.raises(PdkError, match="has no lmax"):
        kit.bins("nfet_01v8_lvt")


def test_missing_model_file(fake_kit):
    kit = Pdk(root=str(fake_kit()))
    with pytest.raises(PdkError, match="models_fet.spice is missing"):
        kit.bins("nfet_01v8_lvt")


def test_threshold_mismatch_from_the_kit(pdk):
    assert pdk.threshold_mismatch("nfet_01v8_lvt") == pytest.approx(5.456e-3, rel=1e-12, abs=0)
    assert pdk.threshold_mismatch("pfet_01v8_lvt") == pytest.approx(1.089e-2, rel=1e-12, abs=0)


def test_threshold_mismatch_of_a_device_that_the_kit_does_not_give(pdk):
    with pytest.raises(PdkError, match="gives no threshold mismatch"):
        pdk.threshold_mismatch("nfet_03v3_nvt")


def test_missing_global_parameters(fake_kit):
    kit = Pdk(root=fake_kit("garbled_models_fet.spice"))
    with pytest.raises(PdkError, match="models_global.spice is missing"):
        kit.threshold_mismatch("nfet_01v8_lvt")


# corner sections of the model library

def small_lib(folder, switch="0", includes=INCLUDES, absent=()):
    """A library of one tt section, with an empty file for each that it includes or that a corner swaps in."""
    names = set(includes)
    names.update(f"continuous/parameters_{kind}_{res}.spice" for kind in ("res", "cap") for res in RESCAP)
    names.update(f"rescap/res_{name}__cap_{name}{tail}.spice" for name in RESCAP.values() for tail in ("", "__lin"))
    for name in names - set(absent):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).touch()
    lib = folder / "sky130.lib.spice"
    lib.write_text(SECTION.format(switch=switch, includes="\n".join(f".include {name}" for name in includes)))
    return lib


def test_section_takes_the_resistor_corner_files(pdk):
    section = pdk.corner_section("ss", "high")
    names = [str(path.relative_to(pdk.lib_file.parent)) for path in section.includes]
    assert names[:3] == ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
                         "continuous/parameters_cap_high.spice"]
    assert names[-2:] == ["rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice"]
    assert not any("_nom" in name or "typical" in name for name in names)
    assert section.params[0] == ".param MC_MM_SWITCH=0"
    assert section.switches["corner_factor"] == "1"


def test_nominal_section_keeps_its_files(tmp_path):
    section = corner_section(small_lib(tmp_path), "tt")
    assert section.includes == tuple(tmp_path / name for name in INCLUDES)
    assert section.switches == {"mc_mm_switch": "0", "mc_pr_switch": "0", "corner_factor": "1"}


@pytest.mark.parametrize("process, res, kit, message", [
    ("ss", "nom", {}, "has no section ss"),
    ("tt", "odd", {}, "resistor corner 'odd' is none of nom, high, low"),
    ("tt", "high", {"absent": ["continuous/parameters_res_high.spice"]},
     "kit file .*continuous/parameters_res_high.spice is missing"),
    ("tt", "low", {"absent": ["rescap/res_low__cap_low__lin.spice"]}, "res_low__cap_low__lin.spice is missing"),
    ("tt", "nom", {"includes": INCLUDES[:4]},
     "does not include rescap/res_typical__cap_typical.spice, rescap/res_typical__cap_typical__lin.spice"),
    ("tt", "nom", {"switch": "1"}, ".lib tt turns mismatch on"),
    ("tt", "nom", {"switch": "0.5"}, ".lib tt turns mismatch on"),
])
def test_section_that_cannot_be_used_fails(tmp_path, process, res, kit, message):
    with pytest.raises(PdkError, match=message):
        corner_section(small_lib(tmp_path, **kit), process, res)


def test_section_with_mismatch_in_the_kit_fails(pdk):
    with pytest.raises(PdkError, match=".lib tt_mm turns mismatch on"):
        pdk.corner_section("tt_mm")


def test_missing_library_fails(tmp_path):
    with pytest.raises(PdkError, match="sky130.lib.spice is missing"):
        corner_section(tmp_path / "sky130.lib.spice", "tt")
