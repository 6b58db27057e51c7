import pytest

from saa_size.kits import Kit, KitError


def test_names_of_both_kits():
    assert Kit.SKY130.value == "sky130A"
    assert Kit.SG13G2.value == "ihp-sg13g2"
    assert Kit.from_name("sky130A") is Kit.SKY130
    assert Kit.from_name("ihp-sg13g2") is Kit.SG13G2


def test_unknown_kit_names_the_known_ones():
    with pytest.raises(KitError, match="unknown kit 'nokit'.*sky130A.*ihp-sg13g2"):
        Kit.from_name("nokit")


def test_kit_data():
    assert Kit.SKY130.supply_v == 1.8
    assert Kit.SG13G2.supply_v == 1.2
    low, high = Kit.SKY130.supply_range_v
    assert low == pytest.approx(1.62) and high == pytest.approx(1.98)
    assert Kit.SKY130.signoff_kit == "sky130"
    assert Kit.SG13G2.signoff_kit == "ihp-sg13g2"
    assert Kit.SKY130.model_name("pfet_01v8") == "sky130_fd_pr__pfet_01v8"
    assert Kit.SKY130.minimum_length_um("pfet_01v8_lvt") == 0.35
    assert Kit.SG13G2.minimum_length_um("sg13_lv_nmos") == 0.13


def test_model_libraries_lie_under_pdk_root():
    assert str(Kit.SKY130.model_library("/pdk")) == "/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
    assert Kit.SG13G2.model_library("/pdk").name == "cornerMOSlv.lib"


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit.SKY130.model_library()


def test_unknown_device_fails():
    with pytest.raises(KitError, match="no device 'nfet_5v0'.*nfet_01v8"):
        Kit.SKY130.model_name("nfet_5v0")
    with pytest.raises(KitError, match="not a MOSFET"):
        Kit.SKY130.minimum_length_um("res_xhigh_po")


def test_process_sections_and_mosfets_of_both_kits():
    assert Kit.SKY130.model_section("ss") == "ss"
    assert Kit.SG13G2.model_section("ff") == "mos_ff"
    assert Kit.SG13G2.model_section("mismatch") == "mos_tt_mismatch"
    assert Kit.SKY130.model_section("sf") == "sf" and Kit.SG13G2.model_section("fs") == "mos_fs"
    with pytest.raises(KitError, match="no model section 'hh'"):
        Kit.SKY130.model_section("hh")
    assert Kit.SKY130.mosfet_names == ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
    assert Kit.SG13G2.mosfet_names == ("sg13_lv_nmos", "sg13_lv_pmos")


def test_only_ihp_sg13g2_needs_its_spice_init():
    assert Kit.SKY130.spice_init("/pdk") is None
    assert str(Kit.SG13G2.spice_init("/pdk")) == "/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit"


def test_polarity_of_each_mosfet():
    assert [Kit.SKY130.is_pmos(device) for device in Kit.SKY130.mosfet_names] == [False, True, False, True]
    assert [Kit.SG13G2.is_pmos(device) for device in Kit.SG13G2.mosfet_names] == [False, True]
    with pytest.raises(KitError, match="not a MOSFET"):
        Kit.SG13G2.is_pmos("rppd")
