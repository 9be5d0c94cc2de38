import pytest

from diggmid.pdk import Pdk, PdkError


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
