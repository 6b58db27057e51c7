import math

import numpy as np

from .kits import Kit
from .schematic import clock_gen
from .tables import TableError, bracket

OUTPUTS = ("ph1", "ph1_b", "ph2", "ph2_b")

# full swings of a net per clk period while chopping runs; clk and chop_en are charged by their
# own drivers, and the synchronizer holds still while chop_en stays high
_CLOCK_NETS = ("ck", "ck_b")
_STILL_PREFIXES = ("clk", "chop_en", "en_b", "sync_", "vdd", "vss")
_DIVIDED_PREFIXES = ("div_", "ph1", "ph2")


class ClockError(ValueError):
    pass


def toggle_rate(net):
    """Full swings of an internal net of clock_gen per clk period, with chopping running."""
    if net in _CLOCK_NETS:
        return 1.0
    if net.startswith(_STILL_PREFIXES):
        return 0.0
    if net.startswith(_DIVIDED_PREFIXES):
        return 0.5
    raise ClockError(f"clock_gen net {net} has no toggle rate")


def off_current_a_per_um(table, point, finger_width_um, l_um, vds):
    """Drain current per um of width at VGS = 0 and the given |VDS|, without body bias."""
    if abs(table.vgs[0]) > 1e-9 or abs(table.vsb[0]) > 1e-9:
        raise TableError(f"the {table.device} table does not start at VGS = 0 and VSB = 0")
    return table.at_vgs(point, finger_width_um, l_um, 0.0, vds, 0.0).id_w


def gate_charge_c_per_um(table, point, finger_width_um, l_um, swing):
    """Gate charge per um of width drawn by a swing of the gate from 0 to `swing`, at |VDS| of
    half the swing, the integral of cgg over the gate voltage."""
    p = table.point_index(point)
    w = table.width_index(finger_width_um)
    if not table.vgs[0] <= swing <= table.vgs[-1] + 1e-9:
        raise TableError(f"a swing of {swing:g} V lies outside the {table.device} table's VGS")
    vgs = table.vgs[table.vgs < swing - 1e-12]
    charge = 0.0
    for l, l_weight in bracket(table.lengths_um, l_um, "L", logarithmic=True):
        for d, d_weight in bracket(table.vds, min(max(swing / 2, table.vds[0]), table.vds[-1]), "VDS"):
            curve = table.data["cgg_w"][p, w, l, 0, d]
            at_swing = float(np.interp(swing, table.vgs, curve))
            voltages = np.append(vgs, swing)
            values = np.append(curve[: vgs.size], at_swing)
            charge += l_weight * d_weight * float(np.trapezoid(values, voltages))
    return charge


def supply_current_terms(kit, tables, sizes, load_f, vdd, point, clk_hz):
    """The average supply current of clock_gen in amperes, term by term: switching of each net
    (gate charge plus, on the phase outputs, load_f) and the off current of all devices."""
    if not isinstance(kit, Kit):
        raise TypeError(f"kit must be a Kit, got {kit!r}")
    for name, value in (("load", load_f), ("supply", vdd), ("clock frequency", clk_hz)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ClockError(f"the {name} must be a positive number, got {value!r}")
    cell = clock_gen.schematic(kit, sizes)

    # charge per full swing of each net
    charges = {}
    leakage = 0.0
    for device in cell.devices:
        table = tables.device(device.device)
        width = device.total_width_um
        charge = width * gate_charge_c_per_um(table, point, device.w_um, device.l_um, vdd)
        charges[device.gate] = charges.get(device.gate, 0.0) + charge

        # every device is taken off with the full supply across it for half the time
        leakage += 0.5 * width * off_current_a_per_um(table, point, device.w_um, device.l_um, vdd)

    terms = {}
    for net in sorted(set(charges) | set(OUTPUTS)):
        rate = toggle_rate(net) * clk_hz
        if rate == 0.0:
            continue
        terms[f"gates on {net}"] = charges.get(net, 0.0) * rate
        if net in OUTPUTS:
            terms[f"load on {net}"] = load_f * vdd * rate
    terms["off current"] = leakage
    return terms


def supply_current_a(kit, tables, sizes, load_f, vdd, point, clk_hz):
    """Average supply current of clock_gen in amperes, from the gm/ID tables."""
    return sum(supply_current_terms(kit, tables, sizes, load_f, vdd, point, clk_hz).values())


def stage_s(kit, tables, sizes, driver, pull_up, loads, load_f, vdd, point, stacked=1):
    """Delay of one stage from half supply to half supply: its load charged by half the supply
    through the on current of the pulling device, at the full supply on its gate."""
    size = sizes[f"{driver}_{'p' if pull_up else 'n'}"]
    table = tables.device(size["device"])
    on = table.at_vgs(point, size["w_um"], size["l_um"], min(vdd, float(table.vgs[-1])),
                      min(vdd / 2, float(table.vds[-1])), 0.0)
    current = on.id_w * size["w_um"] * size["fingers"] / stacked
    charge = 0.0
    for name in loads:
        gate = sizes[name]
        gate_table = tables.device(gate["device"])
        per_um = gate_charge_c_per_um(gate_table, point, gate["w_um"], gate["l_um"], vdd)
        charge += gate["w_um"] * gate["fingers"] * per_um
    return (charge / vdd + load_f) * (vdd / 2) / current


def gap_s(kit, tables, sizes, load_f, vdd, point):
    """The non-overlap gap from the fall of one phase to the rise of the other, stage by stage.

    The fallen phase passes its two delay inverters, the other phase's NOR, whose pull-up is two
    stacked devices, and that phase's two drivers, the last of which also carries the choppers.
    Each stage's input ramps over about twice the half-swing time of the stage ahead, and a stage
    passes half supply about half its input ramp later than it would on a step, so each stage adds
    its own half-swing time and that of the stage ahead, starting with the fall of the phase.
    """
    both = ("_n", "_p")
    stages = (
        ("driver", False, [f"delay{s}" for s in both], load_f, 1),
        ("delay", True, [f"delay{s}" for s in both], 0.0, 1),
        ("delay", False, [f"logic{s}" for s in both], 0.0, 1),
        ("logic", True, [f"driver{s}" for s in both], 0.0, 2),
        ("driver", False, [f"driver{s}" for s in both], load_f, 1),
        ("driver", True, [f"delay{s}" for s in both], load_f, 1),
    )
    steps = [stage_s(kit, tables, sizes, driver, up, loads, extra, vdd, point, stacked)
             for driver, up, loads, extra, stacked in stages]
    return sum(steps[1:]) + sum(steps[:-1])
