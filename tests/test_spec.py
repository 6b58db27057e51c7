import re
from pathlib import Path

import pytest

from saa_size.kits import Kit
from saa_size.spec import Spec, SpecError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "chopamp.toml"


def spec_text(**changes):
    # the committed specification with one line replaced, added or dropped
    text = SPEC.read_text()
    for key, value in changes.items():
        pattern = re.compile(rf"^{key} = .*$", re.MULTILINE)
        assert pattern.search(text), key
        text = pattern.sub("" if value is None else f"{key} = {value}", text, count=1)
    return text


def load(tmp_path, text):
    path = tmp_path / "chopamp.toml"
    path.write_text(text)
    return Spec.load(path)


def test_committed_spec_loads():
    spec = Spec.load(SPEC)
    sky130 = spec.for_kit(Kit.SKY130)
    assert (sky130.supply_v, sky130.input_common_mode_v, sky130.output_fraction) == (1.8, 0.2, 0.5)
    assert sky130.output_v == pytest.approx(0.9)
    assert spec.load_pf == 2.0 and spec.clk_mhz == 8.0 and spec.source_resistance_kohm == 5.0
    assert spec.feedback_factor == 1.0
    assert spec.chop_hz == 4e6
    assert spec.rows == {"gain_db": 75.0, "ugb_mhz": 20.0, "phase_margin_deg": 60.0, "gain_margin_db": 10.0,
                         "supply_current_ua": 250.0, "area_um2": 25000.0, "offset_chopped_uv": 500.0,
                         "ripple_unity_gain_uv": 10000.0, "raw_offset_uv": 500.0}


def test_rows_repeat_the_locked_limits():
    import tomllib

    limits = tomllib.loads((ROOT / "signoff" / "chopamp_sky130.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    spec = Spec.load(SPEC)
    assert spec.rows["gain_db"] == rows["gain"]["min"]
    assert spec.rows["ugb_mhz"] == rows["ugb"]["min"]
    assert spec.rows["phase_margin_deg"] == rows["phase_margin"]["min"]
    assert spec.rows["gain_margin_db"] == rows["gain_margin"]["min"]
    assert spec.rows["supply_current_ua"] == rows["supply_current"]["max"]
    assert spec.rows["area_um2"] == rows["area"]["max"]
    assert spec.rows["offset_chopped_uv"] == rows["offset_chopped"]["max"] == -rows["offset_chopped"]["min"]
    assert spec.rows["ripple_unity_gain_uv"] == rows["ripple_unity_gain"]["max"]


@pytest.mark.parametrize("key", ["load_pf", "clk_mhz", "gain_db", "saturation_v", "output_fraction"])
def test_missing_field_is_named(tmp_path, key):
    with pytest.raises(SpecError, match=rf"missing field .*{key}"):
        load(tmp_path, spec_text(**{key: None}))


@pytest.mark.parametrize("key, value", [("load_pf", '"2 pF"'), ("gain_db", "true"), ("clk_mhz", "nan")])
def test_garbled_field_is_named(tmp_path, key, value):
    with pytest.raises(SpecError, match=rf"field .*{key} must be a number"):
        load(tmp_path, spec_text(**{key: value}))


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(SpecError, match="not a readable TOML file"):
        load(tmp_path, SPEC.read_text() + "\n[rows\n")
    with pytest.raises(SpecError, match="cannot read the specification"):
        Spec.load(tmp_path / "absent.toml")


@pytest.mark.parametrize(
    "key, inside, outside",
    [("output_fraction", "0.95", "0.96"), ("feedback_factor", "1.0", "1.01"), ("phase_margin_deg", "90.0", "90.5")],
)
def test_range_edges(tmp_path, key, inside, outside):
    load(tmp_path, spec_text(**{key: inside}))
    with pytest.raises(SpecError, match=rf"field .*{key} of .* lies outside"):
        load(tmp_path, spec_text(**{key: outside}))


def test_supply_must_be_the_kits(tmp_path):
    load(tmp_path, spec_text(supply_v="1.81"))
    with pytest.raises(SpecError, match="supply_v of 1.9 V is not the kit's 1.8 V supply"):
        load(tmp_path, spec_text(supply_v="1.9"))


def test_common_mode_below_supply(tmp_path):
    with pytest.raises(SpecError, match="input_common_mode_v of 1.9 V is not below the supply"):
        load(tmp_path, spec_text(input_common_mode_v="1.9"))


def test_unknown_kit_section_and_field(tmp_path):
    with pytest.raises(SpecError, match="unknown kit 'nokit'"):
        load(tmp_path, SPEC.read_text() + "\n[kit.nokit]\nsupply_v = 1.8\n")
    with pytest.raises(SpecError, match="unknown field rows.noise_uv"):
        load(tmp_path, SPEC.read_text().replace("[rows]\n", "[rows]\nnoise_uv = 3.0\n"))
    with pytest.raises(SpecError, match="unknown section extra"):
        load(tmp_path, SPEC.read_text() + "\n[extra]\nvalue = 1\n")


def test_held_crossings_are_crossings_of_the_grid(tmp_path):
    spec = Spec.load(SPEC)
    assert spec.held_crossings == ("ss_cold_lowvdd_highrc", "ff_hot_lowvdd_lowrc", "ss_hot_lowvdd_lowrc",
                                   "ff_hot_highvdd_lowrc", "ff_cold_highvdd_highrc")
    head = SPEC.read_text().split("[search]")[0]
    assert load(tmp_path, head).held_crossings == ()


@pytest.mark.parametrize("body, message", [
    ('held_crossings = ["slow_cold"]', "names 'slow_cold', which is no crossing of the grid"),
    ('held_crossings = ["ss_hot"]', "names 'ss_hot', which is no crossing of the grid"),
    ('held_crossings = ["sf_cold_lowvdd_lowrc", "sf_cold_lowvdd_lowrc"]', "names a crossing twice"),
    ('held_crossings = "sf_cold_lowvdd_lowrc"', "must be a list of crossing names"),
    ('held_crossings = [3]', "must be a list of crossing names"),
    ('rounds = 3', "unknown field search.rounds"),
])
def test_garbled_held_crossings_fail(tmp_path, body, message):
    head = SPEC.read_text().split("[search]")[0]
    with pytest.raises(SpecError, match=re.escape(message)):
        load(tmp_path, head + "[search]\n" + body + "\n")


def test_search_that_is_no_section_fails(tmp_path):
    head = SPEC.read_text().split("[search]")[0]
    with pytest.raises(SpecError, match=re.escape("search must be a section, [search]")):
        load(tmp_path, "search = 3\n" + head)
