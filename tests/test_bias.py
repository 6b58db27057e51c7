import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from ngspice_runs import SKY130_SIGNOFF, figure, output
from saa_size import bias
from saa_size.bias import BiasError
from saa_size.design import default_path, read_sizing
from saa_size.devices import Mosfet, Resistor
from saa_size.kits import Kit
from saa_size.layout.bias_gm import footprint
from saa_size.layout.primitives import Box, LayoutError
from saa_size.layout.rules import rules_for
from saa_size.netlist import netlist_file, subcircuit
from saa_size.resistor import DRIFT_BOUNDS, FIXED_WIDTHS_UM, cards, model_lines
from saa_size.schematic import bias_gm
from saa_size.schematic.sizes import SizesError
from saa_size.tables import Tables

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "tables"
CASE = ROOT / "tests" / "cases" / "bias" / "sizing.json"
CORE = ROOT / "tests" / "cases" / "sizing" / "sky130A.json"
BENCH = ROOT / "benches" / "sky130A" / "bias.spice"
KIT = Kit.SKY130
DESIGN_CURRENT_A = 9e-6

# the three CI corners, then the two hot, low-passives crossings
CONDITIONS = [
    ("tt", "tt", "nom", 27.0, 1.8),
    ("ss_hot", "ss", "high", 125.0, 1.62),
    ("ff_cold", "ff", "low", -40.0, 1.98),
    ("ss_hot", "ss", "low", 125.0, 1.62),
    ("ff_hot", "ff", "low", 125.0, 1.98),
]
CI_CORNERS = 3


@pytest.fixture(scope="module")
def tables():
    if not (BUILT / KIT.value / "index.toml").is_file():
        pytest.fail(f"the {KIT.value} tables are not built, run make tables first")
    return Tables.load(KIT, BUILT / KIT.value)


@pytest.fixture(scope="module")
def sizes():
    return bias.load_sizes(CASE, KIT)


@pytest.fixture(scope="module")
def core():
    return json.loads(CORE.read_text())["cells"]["folded_cascode"]


def test_design_reproduces_the_case(tables, sizes, core):
    messages = []
    designed = bias.design_bias(KIT, tables, core["sink"], core["tail"], DESIGN_CURRENT_A, progress=messages.append)
    print("\n".join(messages))
    for name in bias.MOSFET_GROUPS:
        for key in ("device", "w_um", "l_um", "fingers"):
            assert designed[name][key] == sizes[name][key], (name, key)
    assert designed["resistor"]["xhigh"] == sizes["resistor"]["xhigh"]
    assert designed["resistor"]["high"] == sizes["resistor"]["high"]
    assert designed["design_current_a"] == pytest.approx(sizes["design_current_a"], rel=1e-3)
    assert any("share window" in message for message in messages)
    assert any("chosen share" in message for message in messages)


def test_diodes_take_the_core_devices(sizes, core):
    for diode, mirror, group in (("diode_n", "source_n", "sink"), ("diode_p", "mirror_p", "tail")):
        for key in ("device", "w_um", "l_um"):
            assert sizes[diode][key] == core[group][key] == sizes[mirror][key]
    assert sizes["source_n"]["fingers"] == bias.RATIO * sizes["diode_n"]["fingers"]
    assert sizes["mirror_p"]["fingers"] == sizes["diode_p"]["fingers"]
    per_finger = bias.finger_current_a(sizes, "diode_n")
    assert per_finger == pytest.approx(sizes["diode_n"]["current_a"] / sizes["diode_n"]["fingers"])
    assert bias.finger_current_a(sizes, "diode_p") * sizes["diode_p"]["fingers"] == pytest.approx(DESIGN_CURRENT_A, rel=0.01)
    with pytest.raises(BiasError, match="no diode 'source_n'"):
        bias.finger_current_a(sizes, "source_n")


def test_resistor_share_lies_in_its_window(sizes):
    (xhigh, _), (high, _) = bias.resistor_parts(sizes)
    share = bias.resistor_share(KIT, sizes)
    assert share == pytest.approx(sizes["resistor"]["share"], abs=1e-4)
    found = cards(KIT)
    for passives in ("nom", "high", "low"):
        least, greatest = found.share_window(xhigh, high, passives)
        drift = found.pair_drift(share, xhigh, high, passives)
        print(f"{passives} passives: window {100 * least:.1f}% to {100 * greatest:.1f}%, share {100 * share:.1f}%, "
              f"card drift {100 * drift:+.2f}%")
        assert least < share < greatest
        assert DRIFT_BOUNDS[0] < drift < DRIFT_BOUNDS[1]
    assert xhigh.w_um in FIXED_WIDTHS_UM and high.w_um in FIXED_WIDTHS_UM


def test_design_current_and_supply(tables, sizes):
    point = bias.operating_point(KIT, tables, sizes, "tt", 27.0, "nom", "card")
    assert point.current_a == pytest.approx(DESIGN_CURRENT_A, rel=0.005)
    assert point.current_a == pytest.approx(sizes["design_current_a"], rel=1e-3)
    supply = bias.supply_current_a(KIT, tables, sizes, "tt", 27.0)
    assert supply == pytest.approx(point.current_a + point.branch_a + point.startup_a, rel=1e-9)
    print(f"bias_gm at tt: {1e6 * point.current_a:.3f} uA in the resistor, {1e6 * point.branch_a:.3f} uA in the vbn diode, "
          f"{1e6 * point.startup_a:.3f} uA in the start-up, {1e6 * supply:.2f} uA from vdd")
    # the budget holds the bias generator with its start-up near 20 uA at the typical corner
    assert 16e-6 < supply < 21e-6
    assert point.startup_a < 0.05 * supply


def hand_gate_voltage(table, point, current_per_finger, vds, vsb):
    # VGS of a 1 um finger at L = 1 um read straight off the table arrays: the nearest tabled VDS, VSB
    # interpolated between its two neighbours, log ID against VGS
    p = table.point_index(point)
    w = table.width_index(1.0)
    l = int(np.flatnonzero(np.abs(table.lengths_um - 1.0) < 1e-9)[0])
    d = int(np.argmin(np.abs(table.vds - vds)))
    s = int(np.flatnonzero(table.vsb <= vsb)[-1])
    fraction = (vsb - table.vsb[s]) / (table.vsb[s + 1] - table.vsb[s])
    curves = [np.interp(math.log(current_per_finger), np.log(table.data["id_w"][p, w, l, index, d]), table.vgs)
              for index in (s, s + 1)]
    return (1 - fraction) * curves[0] + fraction * curves[1]


@pytest.mark.parametrize("point, temp_c", [("tt", 27.0), ("ss_hot", 125.0)])
def test_prediction_against_a_hand_iteration(tables, sizes, point, temp_c):
    table = tables.device("nfet_01v8")
    diode, source = sizes["diode_n"]["fingers"], sizes["source_n"]["fingers"]
    found = {}
    for drift in ("card", "ngspice"):
        ohm = bias.resistor_ohm(KIT, sizes, temp_c, "nom", drift, point[:2])
        # iterate I = (VGS1 - VGS2) / R with an ideal PMOS mirror, the diode at VDS = 0.72 V and
        # the source device at 0.54 V, both near their operating points
        current = 5e-6
        for _ in range(40):
            vgs1 = hand_gate_voltage(table, point, current / diode, 0.72, 0.0)
            vgs2 = hand_gate_voltage(table, point, current / source, 0.54, current * ohm)
            current = 0.5 * current + 0.5 * (vgs1 - vgs2) / ohm
        predicted = bias.bias_current_a(KIT, tables, sizes, point, temp_c, "nom", drift, vdd=1.8)
        print(f"{point} {drift}: R = {ohm:.1f} ohm, hand {1e6 * current:.3f} uA, predicted {1e6 * predicted:.3f} uA")
        assert predicted == pytest.approx(current, rel=0.03)
        found[drift] = predicted
    # hot, ngspice's res_xhigh_po keeps its 27 C value, so it reads the higher resistance and less current
    if point == "ss_hot":
        assert found["ngspice"] < 0.97 * found["card"]
    else:
        assert found["ngspice"] == pytest.approx(found["card"], rel=0.005)


def test_hot_low_passives_raise_the_current(tables, sizes):
    typical = bias.bias_current_a(KIT, tables, sizes, "tt", 27.0, "nom", "card")
    slow_hot = bias.bias_current_a(KIT, tables, sizes, "ss_hot", 125.0, "low", "card", vdd=1.62)
    fast_cold = bias.bias_current_a(KIT, tables, sizes, "ff_cold", -40.0, "low", "card", vdd=1.98)
    # 1 / (mu R^2): up when hot with low passives, nearly flat when cold with low passives
    assert 1.3 < slow_hot / typical < 1.66
    assert 0.9 < fast_cold / typical < 1.1


def test_point_and_corner_errors(tables, sizes):
    with pytest.raises(BiasError, match="the tables hold ss_hot at 125 C, not at 27 C"):
        bias.bias_current_a(KIT, tables, sizes, "ss_hot", 27.0, "nom", "card")
    with pytest.raises(BiasError, match="no process and temperature point 'sf_warm'"):
        bias.bias_current_a(KIT, tables, sizes, "sf_warm", 125.0, "nom", "card")
    with pytest.raises(BiasError, match="no passives corner 'typ'"):
        bias.bias_current_a(KIT, tables, sizes, "tt", 27.0, "typ", "card")
    with pytest.raises(BiasError, match="no drift 'silicon'"):
        bias.bias_current_a(KIT, tables, sizes, "tt", 27.0, "nom", "silicon")
    with pytest.raises(BiasError, match="the supply must be a positive number"):
        bias.bias_current_a(KIT, tables, sizes, "tt", 27.0, "nom", "card", vdd=-1.8)


def garbled(sizes, change):
    found = copy.deepcopy(sizes)
    change(found)
    return found


@pytest.mark.parametrize("change, message", [
    (lambda s: s.pop("resistor"), "bias_gm: sizes lack the resistor table"),
    (lambda s: s["resistor"].pop("high"), "bias_gm resistor: sizes lack the high part"),
    (lambda s: s["resistor"]["xhigh"].pop("segments"), "bias_gm resistor xhigh: sizes lack segments"),
    (lambda s: s["resistor"]["xhigh"].update(segments=0), "segments must be a whole number of at least 1, got 0"),
    (lambda s: s["resistor"]["xhigh"].update(device="res_high_po"), "device must be res_xhigh_po, got 'res_high_po'"),
    (lambda s: s["resistor"]["high"].update(w_um=0.5), "bias_gm resistor high: res_high_po is drawn at"),
    (lambda s: s.pop("startup_kick"), "bias_gm: sizes lack the group startup_kick"),
    (lambda s: s["diode_n"].update(fingers="7"), "bias_gm diode_n: fingers must be a whole number"),
    (lambda s: s["diode_p"].update(device="nfet_01v8"), "bias_gm diode_p: nfet_01v8 is not a PMOS"),
    (lambda s: s["source_n"].update(device="nofet"), "kit sky130A has no device 'nofet'"),
])
def test_garbled_sizes_fail_with_their_name(tables, sizes, change, message):
    broken = garbled(sizes, change)
    with pytest.raises(BiasError, match=re.escape(message)):
        bias.bias_current_a(KIT, tables, broken, "tt", 27.0, "nom", "card")
    with pytest.raises(SizesError, match=re.escape(message)):
        bias_gm.schematic(KIT, broken)


def test_missing_or_unreadable_sizes_files(tmp_path):
    with pytest.raises(BiasError, match=r"missing.json: not a readable sizes table"):
        bias.load_sizes(tmp_path / "missing.json", KIT)
    broken = tmp_path / "broken.json"
    broken.write_text('{"diode_n": {"device": ')
    with pytest.raises(BiasError, match=r"broken.json: not a readable sizes table"):
        bias.load_sizes(broken, KIT)
    sizing = json.loads(CASE.read_text())
    sizing["cells"] = {"chopamp": {}}
    other = tmp_path / "other.json"
    other.write_text(json.dumps(sizing))
    with pytest.raises(BiasError, match=r"other.json: the sizing has no sizes for cell bias_gm"):
        bias.load_sizes(other, KIT)
    with pytest.raises(BiasError, match="design_current_a must be a positive number, got None"):
        bias.bias_bench(KIT, {"resistor": {}})


def test_design_rejects_bad_groups(tables, core):
    with pytest.raises(BiasError, match="the sink must be an NMOS and the tail a PMOS"):
        bias.design_bias(KIT, tables, core["tail"], core["sink"], DESIGN_CURRENT_A, progress=lambda _: None)
    with pytest.raises(BiasError, match="bias_gm sink: sizes lack fingers"):
        bias.design_bias(KIT, tables, {"device": "nfet_01v8", "w_um": 1.0, "l_um": 1.0}, core["tail"], 9e-6)
    with pytest.raises(BiasError, match="the design current must be a positive number, got 0"):
        bias.design_bias(KIT, tables, core["sink"], core["tail"], 0)
    with pytest.raises(BiasError, match="finger width 3 um of nfet_01v8 is not tabled"):
        bias.design_bias(KIT, tables, {**core["sink"], "w_um": 3.0}, core["tail"], 9e-6, progress=lambda _: None)
    with pytest.raises(BiasError, match="share must lie between 0 and 1"):
        bias.design_bias(KIT, tables, core["sink"], core["tail"], 9e-6, share=1.2)
    # a share past the window of every passives corner is refused with the window
    with pytest.raises(BiasError, match=r"share 4\d\.\d% lies outside its window"):
        bias.design_bias(KIT, tables, core["sink"], core["tail"], 9e-6, share=0.45, progress=lambda _: None)


def test_unknown_kit(tables, sizes, core, tmp_path, capsys):
    with pytest.raises(BiasError, match="kit must be a Kit, got 'nokit'"):
        bias.design_bias("nokit", tables, core["sink"], core["tail"], DESIGN_CURRENT_A)
    with pytest.raises(BiasError, match="kit must be a Kit, got 'nokit'"):
        bias.bias_current_a("nokit", tables, sizes, "tt", 27.0, "nom", "card")
    with pytest.raises(BiasError, match="no bias bench for nokit"):
        bias.bias_bench("nokit", sizes)
    with pytest.raises(BiasError, match="kit ihp-sg13g2 has no device 'nfet_01v8'"):
        bias.design_bias(Kit.SG13G2, tables, core["sink"], core["tail"], DESIGN_CURRENT_A)
    assert bias.main([str(CASE), str(tmp_path / "bias.spice"), "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "bias.spice").exists()


def test_committed_bench_is_generated_from_the_sizing():
    sizing = read_sizing(ROOT / default_path(KIT), KIT)
    assert BENCH.read_text() == bias.bias_bench(KIT, sizing["cells"]["bias_gm"])


def test_bench_is_generated_from_the_case(sizes, tmp_path):
    generated = bias.bias_bench(KIT, sizes)
    assert generated.splitlines()[0].startswith("* bias bench of chopamp, generated by saa_size.bias.bias_bench")
    assert "Xdut vdd vss inp inn out clk chop_en chopamp" in generated
    assert f"/ {sizes['design_current_a']:.6g} - 1" in generated
    assert bias.main([str(CASE), str(tmp_path / "bias.spice")]) == 0
    assert (tmp_path / "bias.spice").read_text() == generated


def test_schematic_holds_kit_devices_only(sizes):
    cell = bias_gm.schematic(KIT, sizes)
    assert cell.ports == bias_gm.PORTS == ("vbn", "vbp", "vdd", "vss")
    assert all(isinstance(device, (Mosfet, Resistor)) for device in cell.devices)
    resistors = [device for device in cell.devices if isinstance(device, Resistor)]
    (xhigh, nx), (high, nh) = bias.resistor_parts(sizes)
    assert [device.device for device in resistors] == ["res_xhigh_po"] * nx + ["res_high_po"] * nh
    assert resistors[0].plus == bias.RESISTOR_NET and resistors[-1].minus == "vss"
    text = netlist_file(cell, "saa_size.schematic.bias_gm")
    body = [line for line in text.splitlines() if not line.startswith(("*", ".subckt", ".ends"))]
    assert body and all(line.startswith("X") for line in body)
    assert "sky130_fd_pr__res_xhigh_po w=5.73" in text and "sky130_fd_pr__res_high_po w=0.35" in text


def test_footprint_estimate(sizes):
    rules = rules_for(KIT)
    box = footprint(rules, sizes)
    assert isinstance(box, Box) and box.x0 == 0 and box.y0 == 0
    area = box.width * box.height
    print(f"bias_gm footprint {box.width:.2f} x {box.height:.2f} um, {area:.0f} um2")
    # the budget gives the bias with its resistor and capacitor 4 000 um2
    assert 500 < area < 4000
    longer = garbled(sizes, lambda s: s["resistor"]["high"].update(l_um=40.0))
    more = garbled(sizes, lambda s: s["source_n"].update(fingers=s["source_n"]["fingers"] * 2))
    for larger in (longer, more):
        grown = footprint(rules, larger)
        assert grown.height * grown.width > area
    with pytest.raises(LayoutError, match="bias_gm: sizes lack the group cap_n"):
        footprint(rules, garbled(sizes, lambda s: s.pop("cap_n")))
    with pytest.raises(LayoutError, match="sizes lack the resistor table"):
        footprint(rules, garbled(sizes, lambda s: s.pop("resistor")))
    with pytest.raises(LayoutError, match="source_n share rows, so they need one device, W and L"):
        footprint(rules, garbled(sizes, lambda s: s["source_n"].update(l_um=2.0)))


def wrapped_bench(sizes, process, passives, temp_c, vdd):
    # bias_gm alone inside a stand-in chopamp with the contract's ports, loaded the way sign-off does
    deck = bias.bias_bench(KIT, sizes).splitlines()
    body = [line for line in deck[1:] if line.strip().lower() != ".end"]
    stand_in = [".subckt chopamp vdd vss inp inn out clk chop_en", "xbias vbn vbp vdd vss bias_gm", ".ends chopamp"]
    return (["* bias bench on bias_gm alone"] + model_lines(KIT, process, passives) + [f".temp {temp_c:g}"]
            + [subcircuit(bias_gm.schematic(KIT, sizes))] + stand_in + body + [f".param vdd={vdd:g}", ".end"])


@pytest.mark.parametrize("index", range(len(CONDITIONS)),
                         ids=[f"{c[1]}_{c[3]:g}C_{c[4]:g}V_{c[2]}" for c in CONDITIONS])
def test_bias_bench_on_bias_gm_alone(tables, sizes, tmp_path, index):
    point, process, passives, temp_c, vdd = CONDITIONS[index]
    text = output(tmp_path, "\n".join(wrapped_bench(sizes, process, passives, temp_c, vdd)) + "\n", SKY130_SIGNOFF)
    simulated = figure(text, "ibias_ua") * 1e-6
    deviation = figure(text, "ibias_dev_pct")
    assert deviation == pytest.approx(100 * (simulated / sizes["design_current_a"] - 1), abs=0.01)
    card = bias.bias_current_a(KIT, tables, sizes, point, temp_c, passives, "card", vdd=vdd)
    ngspice = bias.bias_current_a(KIT, tables, sizes, point, temp_c, passives, "ngspice", vdd=vdd)
    print(f"{process} {temp_c:g} C {vdd:g} V {passives} passives: simulated {1e6 * simulated:.3f} uA "
          f"({deviation:+.1f}% of the design), predicted {1e6 * ngspice:.3f} uA with the ngspice drift "
          f"({100 * (ngspice / simulated - 1):+.1f}%) and {1e6 * card:.3f} uA with the card drift "
          f"({100 * (card / simulated - 1):+.1f}%)")
    assert ngspice == pytest.approx(simulated, rel=0.03)
    if index < CI_CORNERS:
        assert abs(deviation) < 15


def test_startup_from_a_supply_ramp(sizes, tmp_path):
    ohm = bias.resistor_ohm(KIT, sizes, 27.0, "nom", "ngspice")
    lines = ["* bias_gm start-up from a 10 us supply ramp"] + model_lines(KIT, "tt") + [
        ".temp 27", subcircuit(bias_gm.schematic(KIT, sizes)),
        "xbias vbn vbp vdd 0 bias_gm",
        "vsupply vdd 0 pwl(0 0 10u 1.8 12u 1.8)",
        ".tran 20n 12u",
        ".control", "run",
        f"meas tran resistor_v avg v(xbias.{bias.RESISTOR_NET}) from=11u to=12u",
        "meas tran supply_a avg i(vsupply) from=11u to=12u",
        "meas tran dead_v find v(vbn) at=2u",
        f"let ibias_ua = 1e6 * resistor_v / {ohm:.6g}",
        "let idd_ua = -1e6 * supply_a",
        'echo "ibias_ua = $&ibias_ua"', 'echo "idd_ua = $&idd_ua"',
        "quit", ".endc", ".end",
    ]
    text = output(tmp_path, "\n".join(lines) + "\n", SKY130_SIGNOFF)
    current = figure(text, "ibias_ua") * 1e-6
    supply = figure(text, "idd_ua") * 1e-6
    print(f"after the ramp: {1e6 * current:.3f} uA in the resistor against {1e6 * sizes['design_current_a']:.3f} uA designed, "
          f"{1e6 * supply:.2f} uA from vdd, vbn {figure(text, 'dead_v'):.3f} V at 2 us")
    assert current == pytest.approx(sizes["design_current_a"], rel=0.15)
    assert supply < 21e-6


def test_design_takes_the_diode_finger_counts_it_is_given(tables, core):
    designed = bias.design_bias(KIT, tables, core["sink"], core["tail"], DESIGN_CURRENT_A, progress=lambda _: None,
                                diode_fingers=(3, 5))
    assert designed["diode_n"]["fingers"] == 3 and designed["source_n"]["fingers"] == 3 * bias.RATIO
    assert designed["diode_p"]["fingers"] == designed["mirror_p"]["fingers"] == 5


@pytest.mark.parametrize("counts", [(0, 3), (2, 1.5), (True, 2)])
def test_design_refuses_garbled_diode_finger_counts(tables, core, counts):
    with pytest.raises(bias.BiasError, match="diode finger counts must be whole numbers"):
        bias.design_bias(KIT, tables, core["sink"], core["tail"], DESIGN_CURRENT_A, progress=lambda _: None,
                         diode_fingers=counts)
