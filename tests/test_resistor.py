import os
import re
import shutil
from pathlib import Path

import pytest

from ngspice_runs import SKY130_SIGNOFF, output
from saa_size.kits import Kit, KitError
from saa_size.resistor import (DRIFT_BOUNDS, ResistorError, Segment, cards, model_lines, pair_drift, segment_ohm,
                               share_window)

KIT = Kit.SKY130
SHORT_XHIGH = Segment("res_xhigh_po", 0.35, 10.0)
SHORT_HIGH = Segment("res_high_po", 0.35, 10.0)
LONG_HIGH = Segment("res_high_po", 0.35, 50.0)
CARD_FILES = (
    "sky130.lib.spice",
    "continuous/models_resistors.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_res_high.spice",
    "continuous/parameters_res_low.spice",
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_fet_ss.spice",
    "continuous/parameters_fet_ff.spice",
    "continuous/parameters_fet_sf.spice",
    "continuous/parameters_fet_fs.spice",
)


def xhigh_by_hand(w, l, temp_c, sheet=2000.0, head_factor=1.0, drift="card"):
    # res_xhigh_po card: two heads of 188.2 / (weff + 1.41), body of rs * leff / weff, current crowding below 0.69 um
    narrow = w - 0.056 - 0.0672 * max(0.69 - w, 0.0)
    head = 2 * 188.2 / (narrow + 1.41) * head_factor
    body = sheet * (l - 0.0592) / narrow
    tc1 = -1.47e-3 - 5e-7 * sheet
    body_factor = 1 + tc1 * (temp_c - 25) + 2.7e-6 * (temp_c - 25) ** 2 if drift == "card" else 1.0
    head_temperature = 1 - 4.3e-4 * (temp_c - 25) - 1.3e-5 * (temp_c - 25) ** 2
    return body * body_factor + head * head_temperature


def high_by_hand(w, l, temp_c, sheet=325.0, head_factor=1.0, polycd=0.0):
    # res_high_po card: one head of 345.8312 / (weff + 0.1558) without drift, body of rs * (l + 0.247) / weff
    weff = w - 0.001 + polycd * 2e6 - 0.0672 * max(0.69 - w, 0.0) + 2 * polycd
    head = 345.8312 * head_factor / (weff + 0.1558)
    body = sheet * (l + 0.247) / weff
    return body * (1 + 0.514e-3 * (temp_c - 30) + 0.122e-5 * (temp_c - 30) ** 2) + head


@pytest.mark.parametrize("drift", ["card", "ngspice"])
@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 125.0])
def test_res_xhigh_po_follows_its_card(temp_c, drift):
    for w, l in ((0.35, 10.0), (5.73, 3.39)):
        expected = xhigh_by_hand(w, l, temp_c, drift=drift)
        assert segment_ohm(KIT, "res_xhigh_po", w, l, temp_c, "nom", drift) == pytest.approx(expected, rel=1e-9)
    high = xhigh_by_hand(0.35, 10.0, temp_c, sheet=2300.0, head_factor=1.125, drift=drift)
    assert segment_ohm(KIT, "res_xhigh_po", 0.35, 10.0, temp_c, "high", drift) == pytest.approx(high, rel=1e-9)
    low = xhigh_by_hand(0.35, 10.0, temp_c, sheet=1700.0, head_factor=0.875, drift=drift)
    assert segment_ohm(KIT, "res_xhigh_po", 0.35, 10.0, temp_c, "low", drift) == pytest.approx(low, rel=1e-9)


def test_res_xhigh_po_body_drift_from_the_card():
    # the card's body falls by 22% from 27 to 125 C, the heads by 17%; ngspice keeps only the heads' part
    card = found_drift(SHORT_XHIGH, "card")
    assert card == pytest.approx(xhigh_by_hand(0.35, 10, 125) / xhigh_by_hand(0.35, 10, 27) - 1, rel=1e-9)
    assert card == pytest.approx(-0.216, abs=0.001)
    assert found_drift(SHORT_XHIGH, "ngspice") == pytest.approx(-0.00053, abs=0.0001)


def found_drift(segment, drift, passives="nom", process="tt"):
    return cards(KIT).segment_drift(segment, passives, drift, process)


@pytest.mark.parametrize("temp_c", [27.0, 125.0])
def test_res_high_po_follows_its_card(temp_c):
    assert segment_ohm(KIT, "res_high_po", 0.35, 10.0, temp_c) == pytest.approx(high_by_hand(0.35, 10.0, temp_c), rel=1e-9)
    # ss widens the body by twice the poly CD in um, which the card writes as sw_polycd * 2e6
    slow = high_by_hand(0.35, 10.0, temp_c, sheet=370.0, head_factor=1.125, polycd=5.5e-9)
    assert segment_ohm(KIT, "res_high_po", 0.35, 10.0, temp_c, "high", process="ss") == pytest.approx(slow, rel=1e-9)
    fast = high_by_hand(0.69, 50.0, temp_c, sheet=277.0, head_factor=0.875, polycd=-5.5e-9)
    assert segment_ohm(KIT, "res_high_po", 0.69, 50.0, temp_c, "low", process="ff") == pytest.approx(fast, rel=1e-9)
    # ngspice applies the res_high_po coefficients
    assert segment_ohm(KIT, "res_high_po", 0.35, 10.0, temp_c, drift="ngspice") == pytest.approx(
        high_by_hand(0.35, 10.0, temp_c), rel=1e-9)


def hand_window(drift_x, drift_h):
    lower, upper = DRIFT_BOUNDS
    return (drift_h - upper) / (drift_h - drift_x), (drift_h - lower) / (drift_h - drift_x)


def test_share_window_of_ten_micron_segments():
    drift_x = xhigh_by_hand(0.35, 10, 125) / xhigh_by_hand(0.35, 10, 27) - 1
    drift_h = high_by_hand(0.35, 10, 125) / high_by_hand(0.35, 10, 27) - 1
    least, greatest = share_window(KIT, SHORT_XHIGH, SHORT_HIGH)
    assert (least, greatest) == pytest.approx(hand_window(drift_x, drift_h), rel=1e-9)
    assert least == pytest.approx(0.0198, abs=0.0005) and greatest == pytest.approx(0.334, abs=0.001)

    # the review's arithmetic at tt: 2% gives +5.19%, 33% gives -3.28%
    assert pair_drift(KIT, 0.02, SHORT_XHIGH, SHORT_HIGH) == pytest.approx(0.0519, abs=0.0001)
    assert pair_drift(KIT, 0.33, SHORT_XHIGH, SHORT_HIGH) == pytest.approx(-0.0328, abs=0.0001)

    # just past each end of the window the drift leaves its bounds
    assert pair_drift(KIT, least - 1e-4, SHORT_XHIGH, SHORT_HIGH) > DRIFT_BOUNDS[1]
    assert pair_drift(KIT, least + 1e-4, SHORT_XHIGH, SHORT_HIGH) < DRIFT_BOUNDS[1]
    assert pair_drift(KIT, greatest + 1e-4, SHORT_XHIGH, SHORT_HIGH) < DRIFT_BOUNDS[0]
    assert pair_drift(KIT, greatest - 1e-4, SHORT_XHIGH, SHORT_HIGH) > DRIFT_BOUNDS[0]


def test_share_window_narrows_with_a_long_res_high_po():
    drift_x = xhigh_by_hand(0.35, 10, 125) / xhigh_by_hand(0.35, 10, 27) - 1
    drift_h = high_by_hand(0.35, 50, 125) / high_by_hand(0.35, 50, 27) - 1
    assert drift_h == pytest.approx(0.0606, abs=0.0001)
    least, greatest = share_window(KIT, SHORT_XHIGH, LONG_HIGH)
    assert (least, greatest) == pytest.approx(hand_window(drift_x, drift_h), rel=1e-9)
    assert least == pytest.approx(0.0311, abs=0.0005) and greatest == pytest.approx(0.342, abs=0.001)
    # a 2% share, inside the 10 um window, breaks the +5.2% bound with 50 um of res_high_po
    assert pair_drift(KIT, 0.02, SHORT_XHIGH, LONG_HIGH) == pytest.approx(0.055, abs=0.0005)
    short = share_window(KIT, SHORT_XHIGH, SHORT_HIGH)
    assert short[0] < 0.02 < least


def test_share_window_follows_the_passives_corner():
    # the hot corner's body coefficient grows with the sheet resistance, so high passives narrow the window
    nominal = share_window(KIT, SHORT_XHIGH, SHORT_HIGH, "nom")
    high = share_window(KIT, SHORT_XHIGH, SHORT_HIGH, "high")
    low = share_window(KIT, SHORT_XHIGH, SHORT_HIGH, "low")
    assert high[1] < nominal[1] < low[1]
    drift_x = xhigh_by_hand(0.35, 10, 125, 2300, 1.125) / xhigh_by_hand(0.35, 10, 27, 2300, 1.125) - 1
    drift_h = high_by_hand(0.35, 10, 125, 370, 1.125) / high_by_hand(0.35, 10, 27, 370, 1.125) - 1
    assert high == pytest.approx(hand_window(drift_x, drift_h), rel=1e-9)


def test_review_figures_at_ss_hot():
    # a 33% share at ss with high passives: the card drifts -3.8%, ngspice +3.8%
    assert pair_drift(KIT, 0.33, SHORT_XHIGH, SHORT_HIGH, "high", "card", "ss") == pytest.approx(-0.038, abs=0.0005)
    assert pair_drift(KIT, 0.33, SHORT_XHIGH, SHORT_HIGH, "high", "ngspice", "ss") == pytest.approx(0.038, abs=0.0005)


def test_empty_window_names_the_geometry():
    with pytest.raises(ResistorError, match=r"no res_xhigh_po share keeps the drift of 0.35 x 10 um res_xhigh_po"):
        share_window(KIT, SHORT_XHIGH, SHORT_HIGH, bounds=(0.06, 0.07))
    with pytest.raises(ResistorError, match="must rise"):
        share_window(KIT, SHORT_XHIGH, SHORT_HIGH, bounds=(0.05, -0.03))


def test_bad_segments_and_corners_fail():
    with pytest.raises(ResistorError, match=r"drawn at 0.35, 0.69, 1.41, 2.85, 5.73 um only, got w = 0.5 um"):
        segment_ohm(KIT, "res_xhigh_po", 0.5, 10.0, 27.0)
    with pytest.raises(ResistorError, match="must be res_xhigh_po or res_high_po, got 'rppd'"):
        segment_ohm(KIT, "rppd", 0.35, 10.0, 27.0)
    with pytest.raises(ResistorError, match="l_um must be a positive number"):
        segment_ohm(KIT, "res_high_po", 0.35, 0.0, 27.0)
    with pytest.raises(ResistorError, match="no passives corner 'typ'"):
        segment_ohm(KIT, "res_high_po", 0.35, 10.0, 27.0, "typ")
    with pytest.raises(ResistorError, match="no drift 'kit'"):
        segment_ohm(KIT, "res_high_po", 0.35, 10.0, 27.0, drift="kit")
    with pytest.raises(ResistorError, match="no process corner 'hh'"):
        segment_ohm(KIT, "res_high_po", 0.35, 10.0, 27.0, process="hh")
    with pytest.raises(ResistorError, match="share must lie from 0 to 1"):
        pair_drift(KIT, 1.5, SHORT_XHIGH, SHORT_HIGH)
    with pytest.raises(ResistorError, match="first part of the pair must be a res_xhigh_po"):
        pair_drift(KIT, 0.1, SHORT_HIGH, SHORT_HIGH)


def test_unknown_kits_fail():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit.from_name("nokit")
    with pytest.raises(ResistorError, match="kit must be a Kit, got 'nokit'"):
        cards("nokit")
    with pytest.raises(ResistorError, match="no resistor model cards are read for ihp-sg13g2"):
        cards(Kit.SG13G2)


def copied_kit(tmp_path):
    source = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    target = tmp_path / "pdk" / "sky130A/libs.tech/combined"
    for name in CARD_FILES:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, target / name)
    return tmp_path / "pdk", target


def test_copied_cards_read_like_the_kit(tmp_path):
    root, _ = copied_kit(tmp_path)
    assert cards(KIT, root).segment_ohm(SHORT_XHIGH, 27.0) == pytest.approx(xhigh_by_hand(0.35, 10, 27), rel=1e-12)


@pytest.mark.parametrize("name, old, new, message", [
    ("continuous/models_resistors.spice", "tc2 = 2.7e-6 tnom = 25", "tc2 = {2.7e-6*tcx} tnom = 25",
     "resbody tc1, tc2, tnom of res_xhigh_po"),
    ("continuous/models_resistors.spice", "rend2 t2 r1 reshead r = {rhead}", "rend2 t2 r1 reshead r = {2*rhead}",
     "res_xhigh_po has 1 heads"),
    ("continuous/models_resistors.spice", "+ rhead_ps = 345.8312", "+ rhead_ps = {345.8312*hx}",
     "rhead_ps of res_high_po"),
    ("continuous/models_resistors.spice", "+ leff = {l+0.247}", "+ leff = {l+dl}", "leff of res_high_po"),
    ("continuous/parameters_res_high.spice", "{2000.0+corner_factor*300.0}", "{2000.0*1.15}",
     "sw_sky130_fd_pr__res_xhigh_po_rs"),
    ("continuous/parameters_fet_ss.spice", "{0.0+corner_factor*5.5e-09}", "{5.5e-09}", "sw_polycd"),
])
def test_changed_card_fails_with_its_file_and_parameter(tmp_path, name, old, new, message):
    root, folder = copied_kit(tmp_path)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ResistorError) as error:
        cards(KIT, root)
    assert str(path) in str(error.value) and message in str(error.value)


def test_missing_card_fails_with_its_file(tmp_path):
    root, folder = copied_kit(tmp_path)
    (folder / "continuous/parameters_res_low.spice").unlink()
    with pytest.raises(ResistorError, match=r"parameters_res_low.spice is missing"):
        cards(KIT, root)


def test_model_lines_swap_the_passives_files():
    assert model_lines(KIT, "tt") == [f"{'.lib'} {KIT.model_library()} tt"]
    lines = model_lines(KIT, "ss", "high")
    text = "\n".join(lines)
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "parameters_fet_ss.spice" in text and "res_nom" not in text
    assert all(Path(line.split()[1]).is_file() for line in lines if line.startswith(".include"))


GEOMETRIES = ((SHORT_XHIGH, "xa"), (Segment("res_xhigh_po", 5.73, 3.39), "xb"), (SHORT_HIGH, "ha"),
              (LONG_HIGH, "hb"), (Segment("res_high_po", 0.69, 5.06), "hc"))
RESULT = re.compile(r"^resistance name=(\w+) temp=(-?\d+) value=([0-9.eE+-]+)$")


def simulate(tmp_path, process, passives):
    lines = ["* resistor segments at two temperatures, 0.1 V across"] + model_lines(KIT, process, passives)
    for segment, name in GEOMETRIES:
        lines.append(f"x{name} {name} 0 0 {KIT.model_name(segment.device)} w={segment.w_um:g} l={segment.l_um:g}")
        lines.append(f"v{name} {name} 0 dc 0.1")
    lines += [".control", "foreach t 27 125", "  option temp = $t", "  op"]
    for _, name in GEOMETRIES:
        lines += [f"  let r = 0.1 / (-i(v{name}))", f'  echo "resistance name={name} temp=$t value=$&r"']
    lines += ["end", "quit", ".endc", ".end"]
    text = output(tmp_path, "\n".join(lines) + "\n", SKY130_SIGNOFF)
    values = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            values[match.group(1), int(match.group(2))] = float(match.group(3))
    assert len(values) == 2 * len(GEOMETRIES), text[-2000:]
    return values


@pytest.mark.parametrize("process, passives", [("tt", "nom"), ("ss", "high"), ("ff", "low")])
def test_ngspice_resistance_against_the_cards(tmp_path, process, passives):
    values = simulate(tmp_path, process, passives)
    found = cards(KIT)
    for segment, name in GEOMETRIES:
        for temp in (27, 125):
            predicted = found.segment_ohm(segment, temp, passives, "ngspice", process)
            card = found.segment_ohm(segment, temp, passives, "card", process)
            simulated = values[name, temp]
            print(f"{segment.device} {segment.w_um:g} x {segment.l_um:g} um at {process}, {passives} passives, {temp} C: "
                  f"ngspice {simulated:.1f} ohm, predicted {predicted:.1f} ohm, card {card:.1f} ohm "
                  f"(gap {100 * (card / simulated - 1):+.2f}%)")
            # the rest is the body's voltage coefficients, which the prediction leaves out
            assert simulated == pytest.approx(predicted, rel=2e-4)
