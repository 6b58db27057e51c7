import copy
import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from ngspice_runs import figure, output
from saa_size import clock
from saa_size.clock import ClockError, gate_charge_c_per_um, off_current_a_per_um, supply_current_a, supply_current_terms
from saa_size.devices import Mosfet
from saa_size.kits import Kit
from saa_size.layout.clock_gen import footprint, plan
from saa_size.layout.primitives import Box, LayoutError
from saa_size.layout.rules import rules_for
from saa_size.netlist import netlist_file
from saa_size.schematic import cell
from saa_size.schematic.clock_gen import PORTS, schematic, sizes
from saa_size.schematic.sizes import SizesError
from saa_size.tables import Tables, TableError

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "tables"
BENCH = ROOT / "benches" / "sky130A" / "clock.spice"
KIT = Kit.SKY130
LOAD_F = 100e-15
CLK_HZ = 8e6


@pytest.fixture(scope="module")
def tables():
    if not (BUILT / KIT.value / "index.toml").is_file():
        pytest.fail(f"the {KIT.value} tables are not built, run make tables first")
    return Tables.load(KIT, BUILT / KIT.value)


def netlist(kit=KIT):
    return netlist_file(cell(kit, "clock_gen", {"cells": {"clock_gen": sizes(kit)}}), generator="tests/test_clock_gen.py")


def garbled(group, **changes):
    found = copy.deepcopy(sizes(KIT))
    if changes:
        found[group].update(changes)
    else:
        del found[group]
    return found


def wrapped_bench(cell_text, process=None, temp_c=27.0, vdd=1.8):
    """The clock bench as sign-off runs it: models, temperature, supply and cell ahead of its body."""
    title, body = BENCH.read_text().split("\n", 1)
    assert title.startswith("*")
    assert ".lib" not in body and ".include" not in body.lower()
    head = [title]
    if process is not None:
        head.append(f".lib {KIT.model_library()} {KIT.model_section(process)}")
    head += [f".temp {temp_c:g}", f".param vdd={vdd:g}", cell_text]
    return "\n".join(head) + "\n" + body.replace("{vdd}", f"{vdd:g}")


def test_ports_and_devices():
    found = schematic(KIT, sizes(KIT))
    assert PORTS == ("clk", "chop_en", "ph1", "ph1_b", "ph2", "ph2_b", "vdd", "vss")
    assert found.ports == PORTS
    assert not found.instances
    assert len(found.devices) == 66
    for device in found.devices:
        assert isinstance(device, Mosfet)
        assert device.device in ("nfet_01v8", "pfet_01v8")
        assert device.w_um in (1.0, 2.0, 4.0)
        assert device.body == ("vdd" if device.is_pmos else "vss")
        if device.is_pmos:
            assert device.l_um >= 0.25
    assert sum(device.is_pmos for device in found.devices) == 33


def test_ihp_sizes_build_the_same_cell():
    found = schematic(Kit.SG13G2, sizes(Kit.SG13G2))
    assert len(found.devices) == 66
    assert {device.device for device in found.devices} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert all(device.w_um in (1.0, 2.0, 4.0) for device in found.devices)


def test_netlist_holds_no_ideal_element():
    lines = [line for line in netlist().splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt clock_gen clk chop_en ph1 ph1_b ph2 ph2_b vdd vss"
    assert lines[-1] == ".ends clock_gen"
    for line in lines[1:-1]:
        assert line[0] == "X", line
        assert re.search(r"sky130_fd_pr__[np]fet_01v8 ", line), line


def test_reset_and_divider_logic():
    # q low selects phase 1; chop_en reaches the divider's data only through the synchronizer
    found = {device.name: device for device in schematic(KIT, sizes(KIT)).devices}
    assert found["ph1_set_na"].gate == "div_s_b" and found["ph2_set_na"].gate == "div_s"
    assert found["reset_na"].gate == "sync_s_b" and found["reset_nb"].gate == "div_s_b"
    assert found["sync_master_n"].source == "en_b" and found["div_master_n"].source == "div_d"
    assert {d.gate for d in found.values() if d.name.startswith(("sync_master_n", "div_master_n"))} == {"ck_b"}
    assert not any("chop_en" in d.terminals for name, d in found.items() if not name.startswith("enable_in"))


@pytest.mark.parametrize("group, changes, message", [
    ("logic_p", {}, "clock_gen: sizes lack the group logic_p"),
    ("driver_n", {"w_um": 1.5}, "clock_gen driver_n: finger width 1.5 um is not a tabled width"),
    ("delay_p", {"device": "nfet_01v8"}, "clock_gen delay_p: nfet_01v8 is not a p-channel device"),
    ("logic_n", {"device": "nfet_5v0"}, "clock_gen logic_n: kit sky130A has no device 'nfet_5v0'"),
    ("logic_n", {"fingers": 0}, "clock_gen logic_n: fingers must be a whole number"),
    ("delay_n", {"l_um": "long"}, "clock_gen delay_n: l_um must be a positive number"),
])
def test_garbled_sizes_fail_with_their_name(group, changes, message):
    with pytest.raises(SizesError, match=re.escape(message)):
        schematic(KIT, garbled(group, **changes))


def test_missing_sizes_fail():
    with pytest.raises(SizesError, match="the sizing has no sizes for cell clock_gen"):
        cell(KIT, "clock_gen", {"cells": {}})
    with pytest.raises(SizesError, match="clock_gen: sizes lack the group logic_n"):
        schematic(KIT, None)


def test_nokit(tables):
    for call in (lambda: sizes("nokit"), lambda: schematic("nokit", sizes(KIT)),
                 lambda: supply_current_a("nokit", tables, sizes(KIT), LOAD_F, 1.98, "ff_hot", CLK_HZ)):
        with pytest.raises(TypeError, match="nokit"):
            call()
    with pytest.raises(LayoutError, match="nokit"):
        footprint(dataclasses.replace(rules_for(KIT), kit="nokit"), sizes(KIT))


def test_toggle_rates():
    assert clock.toggle_rate("ck") == 1.0
    assert clock.toggle_rate("ph2_mid") == clock.toggle_rate("div_m") == 0.5
    assert clock.toggle_rate("sync_s") == clock.toggle_rate("clk") == 0.0
    with pytest.raises(ClockError, match="clock_gen net spare has no toggle rate"):
        clock.toggle_rate("spare")
    # every gate of the cell has a rate
    for device in schematic(KIT, sizes(KIT)).devices:
        clock.toggle_rate(device.gate)


def test_off_current_from_the_table(tables):
    table = tables.device("pfet_01v8")
    p = table.point_index("ff_hot")
    assert off_current_a_per_um(table, "ff_hot", 1.0, 0.25, 1.98) == pytest.approx(
        float(table.data["id_w"][p, 0, 2, 0, -1, 0]), rel=1e-6)
    # the shortest pfet_01v8 leaks over a thousand times more when fast and hot
    shortest = off_current_a_per_um(table, "ff_hot", 1.0, 0.15, 1.98)
    assert shortest > 1000 * off_current_a_per_um(table, "ff_hot", 1.0, 0.25, 1.98)
    between = off_current_a_per_um(table, "ff_hot", 1.0, 0.2, 1.98)
    assert off_current_a_per_um(table, "ff_hot", 1.0, 0.25, 1.98) < between < shortest
    with pytest.raises(TableError, match="L of 5 lies outside"):
        off_current_a_per_um(table, "ff_hot", 1.0, 5.0, 1.98)
    with pytest.raises(TableError, match="finger width 3 um of pfet_01v8 is not tabled"):
        off_current_a_per_um(table, "ff_hot", 3.0, 0.25, 1.98)


def test_switching_terms_by_hand(tables):
    terms = supply_current_terms(KIT, tables, sizes(KIT), LOAD_F, 1.98, "ff_hot", CLK_HZ)

    # each phase output swings once per chop period, at half the clk rate
    for net in ("ph1", "ph1_b", "ph2", "ph2_b"):
        assert terms[f"load on {net}"] == pytest.approx(100e-15 * 1.98 * 4e6, rel=1e-12)

    # ck drives, in each flip-flop, the two nfets and the two pfets of one transmission gate and
    # one keeper; cgg of the 1 um fingers is integrated over the table's VGS grid at VDS = 0.99 V
    def charge(device, length_index):
        table = tables.device(device)
        curve = table.data["cgg_w"][table.point_index("ff_hot"), 0, length_index, 0, 10]
        assert table.vds[10] == pytest.approx(0.99) and table.vgs[-1] == pytest.approx(1.98)
        return float(np.trapezoid(curve, table.vgs))

    by_hand = 2 * (2 * charge("nfet_01v8", 0) + 2 * charge("pfet_01v8", 2)) * CLK_HZ
    assert terms["gates on ck"] == pytest.approx(by_hand, rel=1e-6)
    assert gate_charge_c_per_um(tables.device("nfet_01v8"), "ff_hot", 1.0, 0.15, 1.98) == pytest.approx(
        charge("nfet_01v8", 0), rel=1e-6)
    assert supply_current_a(KIT, tables, sizes(KIT), LOAD_F, 1.98, "ff_hot", CLK_HZ) == pytest.approx(
        sum(terms.values()))


@pytest.mark.parametrize("name, value", [("load", 0.0), ("supply", -1.8), ("clock frequency", "8 MHz")])
def test_current_inputs_fail_with_their_name(tables, name, value):
    values = dict(load_f=LOAD_F, vdd=1.98, clk_hz=CLK_HZ)
    values[{"load": "load_f", "supply": "vdd", "clock frequency": "clk_hz"}[name]] = value
    with pytest.raises(ClockError, match=f"the {name} must be a positive number"):
        supply_current_a(KIT, tables, sizes(KIT), point="ff_hot", **values)
    with pytest.raises(TableError, match="no point 'ff_warm'"):
        supply_current_a(KIT, tables, sizes(KIT), LOAD_F, 1.98, "ff_warm", CLK_HZ)


def test_supply_current_against_simulation(tables, tmp_path):
    # chopping from the release at 150 ns, current averaged over two chop periods
    lines = [
        "* clock_gen supply current, ff, 125 C, 1.98 V",
        f".lib {KIT.model_library()} {KIT.model_section('ff')}",
        ".temp 125",
        netlist(),
        "vsupply vdd 0 1.98",
        "vground vss 0 0",
        "vclk clk 0 pulse(0 1.98 9.75n 0.5n 0.5n 62n 125n)",
        "venable chop_en 0 pwl(0 0 149.75n 0 150.25n 1.98)",
        "Xdut clk chop_en ph1 ph1_b ph2 ph2_b vdd vss clock_gen",
    ] + [f"c{net} {net} vss 100f" for net in ("ph1", "ph1_b", "ph2", "ph2_b")] + [
        ".option trtol=1",
        ".control",
        "tran 50p 1140n 0 1n",
        "meas tran supply_a avg i(vsupply) from=635n to=1135n",
        "let idd_ua = -1e6 * supply_a",
        'echo "idd_ua = $&idd_ua"',
        "foreach net ph1 ph1_b ph2 ph2_b",
        "  meas tran held find v($net) at=149n",
        '  echo "held_$net = $&held"',
        "end",
        "quit", ".endc", ".end",
    ]
    text = output(tmp_path, "\n".join(lines) + "\n")
    simulated = figure(text, "idd_ua") * 1e-6
    predicted = supply_current_a(KIT, tables, sizes(KIT), LOAD_F, 1.98, "ff_hot", CLK_HZ)
    print(f"ff 125 C 1.98 V: simulated {1e6 * simulated:.3f} uA, predicted {1e6 * predicted:.3f} uA "
          f"(ratio {predicted / simulated:.3f})")
    assert 1 / 1.4 < predicted / simulated < 1.4

    # chop_en low since the start holds phase 1 once two clk edges have passed
    assert figure(text, "held_ph1") == pytest.approx(1.98, abs=0.05)
    assert figure(text, "held_ph2_b") == pytest.approx(1.98, abs=0.05)
    assert figure(text, "held_ph2") == pytest.approx(0.0, abs=0.05)
    assert figure(text, "held_ph1_b") == pytest.approx(0.0, abs=0.05)


def test_clock_bench_at_tt(tmp_path):
    text = output(tmp_path, wrapped_bench(netlist(), "tt", 27.0, 1.8))
    gap, duty = figure(text, "overlap_ns"), figure(text, "duty_pct")
    print(f"tt 27 C 1.8 V: least gap {gap:.3f} ns, duty {duty:.3f}%")
    assert len(re.findall(r"^run duty .* handovers$", text, re.M)) == 22
    assert gap > 0
    assert abs(duty - 50) <= 1


def stand_in(gap12, gap21, gap12_b, gap21_b, phase2_ns=None):
    """A clock_gen of ideal sources whose phases have the given gaps in ns at 10% of the supply,
    phase 2 starting to rise at 385 ns and every 250 ns after."""
    edge, period, start = 0.2, 250.0, 385.0
    if phase2_ns is None:
        phase2_ns = (period - 3.6 * edge - gap12 - gap21) / 2 + edge
    width = phase2_ns - edge
    lines = [".subckt clock_gen clk chop_en ph1 ph1_b ph2 ph2_b vdd vss"]
    for active, complement, first, second in (("ph", "", gap12, gap21), ("ph", "_b", gap12_b, gap21_b)):
        on, off = (1.8, 0) if not complement else (0, 1.8)
        low = start + width + 1.8 * edge + second - (start - first - 0.8 * edge) - edge
        lines.append(f"v2{complement} ph2{complement} vss pulse({off} {on} {start}n {edge}n {edge}n {width}n {period}n)")
        lines.append(f"v1{complement} ph1{complement} vss pulse({on} {off} {start - first - 0.8 * edge:.4f}n {edge}n "
                     f"{edge}n {low:.4f}n {period}n)")
    lines.append(".ends clock_gen")
    return "\n".join(lines) + "\n"


# The complements drive the output choppers, which are made before broken, so their gaps and
# overlaps are left to the offset benches and only ph1 and ph2 count here.
@pytest.mark.parametrize("gaps, least", [
    ((0.6, 1.5, 1.0, 1.2), 0.6),
    ((1.5, 0.6, 1.0, 1.2), 0.6),
    ((1.5, 1.4, 1.2, 0.4), 1.4),
    ((1.4, 1.5, 0.4, 1.2), 1.4),
    ((0.05, 1.5, 1.0, 1.2), 0.05),
    ((-0.5, 1.5, 1.0, 1.2), -0.5),
    ((1.5, 1.5, 1.0, -0.3), 1.5),
])
def test_bench_takes_the_least_gap(tmp_path, gaps, least):
    text = output(tmp_path, wrapped_bench(stand_in(*gaps)))
    assert figure(text, "overlap_ns") == pytest.approx(least, abs=0.01)
    assert figure(text, "duty_pct") == pytest.approx(50, abs=0.01)


@pytest.mark.parametrize("phase2_ns", [121.6, 128.5])
def test_bench_times_the_duty(tmp_path, phase2_ns):
    text = output(tmp_path, wrapped_bench(stand_in(1.0, 1.0, 1.0, 1.0, phase2_ns)))
    phase1_ns = 250.0 - 2.6 * 0.2 - 2.0 - (phase2_ns - 0.2)
    assert figure(text, "duty_pct") == pytest.approx(100 * phase1_ns / (phase1_ns + phase2_ns), abs=0.01)


def test_bench_fails_a_clock_that_never_hands_over(tmp_path):
    held = "\n".join([".subckt clock_gen clk chop_en ph1 ph1_b ph2 ph2_b vdd vss", "v1 ph1 vss 1.8", "v1b ph1_b vss 0",
                      "v2 ph2 vss 0", "v2b ph2_b vss 1.8", ".ends clock_gen"]) + "\n"
    text = output(tmp_path, wrapped_bench(held))
    assert figure(text, "overlap_ns") < 0
    assert figure(text, "duty_pct") == 0
    assert "the phases never hand over" in text


def test_footprint_estimate():
    rules = rules_for(KIT)
    box = footprint(rules, sizes(KIT))
    assert isinstance(box, Box) and box.x0 == box.y0 == 0.0
    # the plan's budget for the clock generator
    assert box.width * box.height < 800
    layout = plan(rules, sizes(KIT))
    placed = [column for pair in layout.values["pairs"] for column in pair["columns"]]
    assert len(placed) == len(set(placed)) == 26

    # wider drivers and longer delay devices take more room
    wider = footprint(rules, garbled("driver_p", w_um=4.0, fingers=4))
    longer = footprint(rules, garbled("delay_n", l_um=4.0))
    assert wider.width * wider.height > box.width * box.height
    assert longer.width * longer.height > box.width * box.height
    with pytest.raises(LayoutError, match="clock_gen: sizes lack the group driver_n"):
        footprint(rules, garbled("driver_n"))
