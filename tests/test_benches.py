import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import ngspice_runs
from saa_size.design import default_path, read_sizing
from saa_size.kits import Kit

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "sky130A"
MODEL = ROOT / "tests" / "cases" / "benches" / "chopamp_model.spice"
CONFIG = "signoff/chopamp_sky130.toml"
KIT = Kit.SKY130
INSTANCE = "Xdut vdd vss inp inn out clk chop_en chopamp"
FIGURES = {
    "ac": {"gain_db", "ugb_mhz", "pm_deg", "gm_db", "vout_v"},
    "psrr": {"psrr_db"},
    "dc": {"offset_uv", "pin_offset_uv"},
}

# the feedback RC of the ac and psrr benches
FEEDBACK_TAU_S = 1e9

# a pole or resonance at 1e13 Hz is out of the way
OUT_OF_WAY_HZ = 1e13
MODEL_DEFAULTS = {
    "gain": 1e4,
    "polarity": 1,
    "pole1_hz": 3e3,
    "pole2_hz": 100e6,
    "pole3_hz": OUT_OF_WAY_HZ,
    "resonance_hz": OUT_OF_WAY_HZ,
    "resonance_q": 0.5,
    "offset_v": 0.0,
    "ph1_share": 1.0,
    "ph2_share": 0.0,
}


def deck(name):
    path = BENCHES / f"{name}.spice"
    assert path.is_file(), f"no {name} bench at {path}"
    return path.read_text()


def statements(text):
    return [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def printed(text):
    """Figures printed as "name = number", the last of each name."""
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


def run_model(name, folder, **changes):
    """A bench on the behavioural chopamp of tests/cases/benches, wrapped as signoff wraps it."""
    values = {**MODEL_DEFAULTS, **changes}
    title, body = deck(name).split("\n", 1)
    head = [title, ".param vdd=1.8", *(f".param {key}={value:.12g}" for key, value in values.items())]
    result = ngspice_runs.run(folder, "\n".join(head) + "\n" + MODEL.read_text() + body,
                              init=("set num_threads=1", "set ngbehavior=hsa"), deck="run.sp", timeout=60)
    return result.returncode, result.stdout + result.stderr


def model_response(frequency_hz, **changes):
    """Output over the AC source on inp, with the feedback RC of the bench."""
    values = {**MODEL_DEFAULTS, **changes}
    s = 1j * frequency_hz
    ratio = s / values["resonance_hz"]
    forward = (values["polarity"] * values["gain"] / (1 + s / values["pole1_hz"]) / (1 + s / values["pole2_hz"])
               / (1 + ratio / values["resonance_q"] + ratio**2) / (1 + s / values["pole3_hz"]))
    return forward / (1 + forward / (1 + 2 * np.pi * s * FEEDBACK_TAU_S))


def model_figures(**changes):
    """Unity-gain frequency, phase margin and gain margin of the model on a fine grid."""
    frequency = np.logspace(0, 10, 1_000_001)
    response = model_response(frequency, **changes)
    gain = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    falls = np.flatnonzero((gain[:-1] > 0) & (gain[1:] <= 0))
    reaches = np.flatnonzero((phase[:-1] > -180) & (phase[1:] <= -180))
    figures = {"gain_db": gain[0]}
    if falls.size:
        figures["ugb_mhz"] = frequency[falls[0]] / 1e6
        figures["pm_deg"] = 180 + phase[falls[0]]
    figures["gm_db"] = -gain[reaches[0]] if reaches.size else 999.0
    return figures


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_deck_begins_with_a_title(name):
    first = deck(name).splitlines()[0]
    assert first.startswith("* ") and len(first) > 10, first


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_deck_instantiates_chopamp_once(name):
    found = [line for line in statements(deck(name)) if line.lower().startswith("xdut")]
    assert found == [INSTANCE]


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_deck_holds_no_models_or_cells(name):
    for line in statements(deck(name)):
        assert not line.lower().startswith((".lib", ".include", ".inc ", ".subckt", ".model")), line


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_deck_takes_the_supply_from_vdd(name):
    found = statements(deck(name))
    assert ".param supply = {vdd}" in found
    assert "vsupply vdd 0 {supply}" in found or "vsupply vdd 0 dc {supply} ac 0" in found
    assert not any(re.match(r"\.param\s+vdd\s*=", line) for line in found)


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_deck_prints_its_figures_and_nothing_else(name):
    found = statements(deck(name))
    echoed = {match for line in found for match in re.findall(r'^echo "(\w+) = \$&(\w+)"$', line)}
    assert {figure for figure, _ in echoed} == FIGURES[name]
    assert all(figure == vector for figure, vector in echoed)

    # measure and print statements write their own "name = value" lines, which would be judged
    for line in found:
        assert not re.match(r"(meas|print)\b", line.lower()), line
        if line.startswith("echo") and " = " in line:
            assert re.match(r'^echo "\w+ = \$&\w+"$', line), line


def test_ac_two_poles_never_reach_minus_180(tmp_path):
    code, text = run_model("ac", tmp_path)
    assert code == 0, text[-3000:]
    found = printed(text)
    expected = model_figures()
    assert set(found) == FIGURES["ac"]
    assert found["vout_v"] == pytest.approx(0.9, abs=1e-6)
    assert found["gain_db"] == pytest.approx(expected["gain_db"], abs=0.01)
    assert found["ugb_mhz"] == pytest.approx(expected["ugb_mhz"], rel=1e-4)
    assert found["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.01)
    assert found["gm_db"] == 999
    assert "the phase stays above -180 degrees up to 10 GHz" in text


def test_ac_third_pole_gives_a_gain_margin(tmp_path):
    code, text = run_model("ac", tmp_path, pole3_hz=300e6)
    assert code == 0, text[-3000:]
    found = printed(text)
    expected = model_figures(pole3_hz=300e6)
    assert 0 < expected["gm_db"] < 100
    assert found["ugb_mhz"] == pytest.approx(expected["ugb_mhz"], rel=1e-4)
    assert found["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.01)
    assert found["gm_db"] == pytest.approx(expected["gm_db"], abs=0.01)


def test_ac_reads_the_first_fall_and_the_first_reach(tmp_path):
    changes = {"pole2_hz": OUT_OF_WAY_HZ, "resonance_hz": 100e6, "resonance_q": 6}
    code, text = run_model("ac", tmp_path, **changes)
    assert code == 0, text[-3000:]
    found = printed(text)
    expected = model_figures(**changes)
    assert "falls through 0 dB: 2" in text
    assert found["ugb_mhz"] == pytest.approx(expected["ugb_mhz"], rel=1e-4)
    assert found["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.01)
    assert expected["gm_db"] < 0
    assert found["gm_db"] == pytest.approx(expected["gm_db"], abs=0.01)


def test_ac_gain_below_unity_fails(tmp_path):
    code, text = run_model("ac", tmp_path, gain=0.5)
    assert code != 0
    assert "the gain never falls through 0 dB" in text
    assert "ugb_mhz" not in printed(text) and "gm_db" not in printed(text)


def test_ac_inverted_amplifier_fails(tmp_path):
    code, text = run_model("ac", tmp_path, polarity=-1)
    assert code != 0
    assert "not in phase with inp" in text
    assert "pm_deg" not in printed(text)


@pytest.mark.parametrize("name", sorted(FIGURES))
@pytest.mark.parametrize("ph1_share, ph2_share", [(0.0, 0.0), (1.0, 1.0), (0.85, 0.0), (1.0, 0.15)])
def test_bench_fails_outside_phase_1(tmp_path, name, ph1_share, ph2_share):
    code, text = run_model(name, tmp_path, ph1_share=ph1_share, ph2_share=ph2_share)
    assert code != 0
    assert "the choppers are not held in phase 1" in text
    assert not printed(text)


def test_ac_accepts_phase_1_just_inside_the_levels(tmp_path):
    code, text = run_model("ac", tmp_path, ph1_share=0.95, ph2_share=0.05)
    assert code == 0, text[-3000:]
    assert set(printed(text)) == FIGURES["ac"]


def test_psrr_is_the_input_gain_over_the_supply_gain(tmp_path):
    code, text = run_model("psrr", tmp_path)
    assert code == 0, text[-3000:]
    # the model's output follows half the supply
    expected = 20 * np.log10(np.abs(model_response(np.array([1e3])))[0] / 0.5)
    assert printed(text) == {"psrr_db": pytest.approx(expected, abs=0.01)}


@pytest.mark.parametrize("offset_v", [1e-3, -1e-3, 0.0])
def test_dc_offset_opposes_a_planted_offset(tmp_path, offset_v):
    # The model adds offset_v to inp, so the sources must supply -offset_v to hold the output. It
    # draws no input current, so the pins read the same.
    code, text = run_model("dc", tmp_path, offset_v=offset_v)
    assert code == 0, text[-3000:]
    expected = pytest.approx(-1e6 * offset_v, abs=0.01)
    assert printed(text) == {"offset_uv": expected, "pin_offset_uv": expected}


def test_dc_loop_of_the_wrong_sign_rails(tmp_path):
    code, text = run_model("dc", tmp_path, polarity=-1, offset_v=1e-3)
    assert code == 0, text[-3000:]
    assert abs(printed(text)["offset_uv"]) >= 1e5


def test_slow_ac_bench_at_tt_sits_inside_the_output_window():
    # runs ngspice on the sized schematic through signoff, a few seconds
    try:
        result = subprocess.run(["signoff", "sim", CONFIG, "ac", "--schematic", "--corner", "tt"], cwd=ROOT,
                                capture_output=True, text=True, timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        pytest.fail("signoff is not on the path")
    line = re.search(r"^ac tt: (.*)$", result.stdout, re.M)
    assert line, result.stdout[-3000:] + result.stderr[-3000:]
    found = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line.group(1))}
    assert {"gain_db", "ugb_mhz", "pm_deg"} <= set(found), line.group(0)

    nodes = read_sizing(ROOT / default_path(KIT), KIT)["figures"]["headroom"]["tt"]["nodes"]
    assert nodes["fold"] < found["vout_v"] < nodes["load"], (found["vout_v"], nodes["fold"], nodes["load"])
