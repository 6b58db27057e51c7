import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .design import DesignError, read_sizing
from .files import write_text
from .kits import Kit, KitError
from .resistor import DRIFTS, FIXED_WIDTHS_UM, PASSIVES, REFERENCE_C, ResistorError, Segment, cards
from .schematic.sizes import SizesError, group, mosfet_sizes
from .tables import POINTS, TableError, bracket

RATIO = 4
GM_ID_N = 15.0
GM_ID_P = 10.0
SEGMENT_UM = 10.0
SHORTEST_SEGMENT_UM = 2.0
LENGTH_STEP_UM = 0.01
HIGH_WIDTH_UM = 0.35

MOSFET_GROUPS = ("diode_n", "source_n", "diode_p", "mirror_p", "startup_pull", "startup_sense", "startup_kick",
                 "cap_n", "cap_p")
RESISTOR_PARTS = ("xhigh", "high")

# the bias resistor's top, which the bias bench reads; the layout must label it so that extraction keeps the name
RESISTOR_NET = "nr"

# fixed start-up devices and filter capacitors: the pull-up is the weakest tabled pfet
# (one 1 um finger at L = 4 um), and the sense device sinks at least twice its current at every corner
STARTUP = {
    "startup_pull": {"w_um": 1.0, "l_um": 4.0, "fingers": 1},
    "startup_sense": {"fingers": 4},
    "startup_kick": {"w_um": 1.0, "l_um": 1.0, "fingers": 1},
}
CAPACITOR = {"w_um": 4.0, "l_um": 4.0, "fingers": 4}


class BiasError(ValueError):
    pass


@dataclass(frozen=True)
class BiasPoint:
    """Operating point of the constant-gm cell at one process, temperature, supply and passives corner."""

    point: str
    passives: str
    drift: str
    vdd: float
    current_a: float
    branch_a: float
    startup_a: float
    vbn: float
    vbp: float
    resistor_v: float
    resistor_ohm: float

    @property
    def supply_a(self):
        return self.current_a + self.branch_a + self.startup_a


def _number(owner, value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise BiasError(f"{owner}: {what} must be a positive number, got {value!r}")
    return float(value)


def device_groups(kit, sizes):
    if not isinstance(sizes, dict):
        raise BiasError(f"bias_gm: sizes must be a table, got {sizes!r}")
    found = {}
    try:
        for name in MOSFET_GROUPS:
            found[name] = group("bias_gm", sizes, name)
            kit.minimum_length_um(found[name]["device"])
    except (SizesError, KitError) as error:
        raise BiasError(str(error)) from None
    for name in ("diode_n", "source_n", "startup_sense", "startup_kick", "cap_n"):
        if kit.is_pmos(found[name]["device"]):
            raise BiasError(f"bias_gm {name}: {found[name]['device']} is not an NMOS")
    for name in ("diode_p", "mirror_p", "startup_pull", "cap_p"):
        if not kit.is_pmos(found[name]["device"]):
            raise BiasError(f"bias_gm {name}: {found[name]['device']} is not a PMOS")
    return found


def resistor_parts(sizes):
    """The res_xhigh_po and res_high_po parts of the bias resistor, each as (segment, count)."""
    table = sizes.get("resistor") if isinstance(sizes, dict) else None
    if not isinstance(table, dict):
        raise BiasError("bias_gm: sizes lack the resistor table")
    parts = []
    for name, device in zip(RESISTOR_PARTS, ("res_xhigh_po", "res_high_po")):
        part = table.get(name)
        if not isinstance(part, dict):
            raise BiasError(f"bias_gm resistor: sizes lack the {name} part")
        missing = [key for key in ("device", "w_um", "l_um", "segments") if key not in part]
        if missing:
            raise BiasError(f"bias_gm resistor {name}: sizes lack {', '.join(missing)}")
        if part["device"] != device:
            raise BiasError(f"bias_gm resistor {name}: device must be {device}, got {part['device']!r}")
        count = part["segments"]
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise BiasError(f"bias_gm resistor {name}: segments must be a whole number of at least 1, got {count!r}")
        try:
            parts.append((Segment(device, part["w_um"], part["l_um"]), count))
        except ResistorError as error:
            raise BiasError(f"bias_gm resistor {name}: {error}") from None
    return parts


def resistor_ohm(kit, sizes, temp_c, passives="nom", drift="card", process="tt", pdk_root=None):
    found = cards(kit, pdk_root)
    return sum(count * found.segment_ohm(segment, temp_c, passives, drift, process)
               for segment, count in resistor_parts(sizes))


def resistor_share(kit, sizes, pdk_root=None):
    """res_xhigh_po share of the bias resistor at 27 C, typical passives."""
    found = cards(kit, pdk_root)
    (xhigh, nx), (high, nh) = resistor_parts(sizes)
    rx = nx * found.segment_ohm(xhigh, REFERENCE_C)
    rh = nh * found.segment_ohm(high, REFERENCE_C)
    return rx / (rx + rh)


class _Device:
    """Drain current of one device group from the gm/ID tables at a given gate voltage."""

    def __init__(self, tables, sizes, point):
        self.name = sizes["device"]
        try:
            self.table = tables.device(self.name)
            self.table.point_index(point)
            self.table.width_index(sizes["w_um"])
            bracket(self.table.lengths_um, sizes["l_um"], f"L of {self.name}", logarithmic=True)
        except TableError as error:
            raise BiasError(str(error)) from None
        self.point = point
        self.w_um = sizes["w_um"]
        self.l_um = sizes["l_um"]
        self.fingers = sizes["fingers"]

    def current(self, vgs, vds, vsb=0.0, fingers=None):
        on = self.table.at_vgs(self.point, self.w_um, self.l_um, vgs, vds, vsb)
        return on.id_w * self.w_um * (self.fingers if fingers is None else fingers)

    @property
    def vds_range(self):
        return float(self.table.vds[0]), float(self.table.vds[-1])


def _bisect(function, low, high, what, steps=36):
    """Root of an increasing function between low and high."""
    at_low, at_high = function(low), function(high)
    if at_low > 0 or at_high < 0:
        raise BiasError(f"no {what} between {low:.4g} and {high:.4g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


class _Cell:
    def __init__(self, kit, tables, sizes, point, vdd):
        groups = device_groups(kit, sizes)
        self.devices = {name: _Device(tables, groups[name], point) for name in MOSFET_GROUPS if not name.startswith("cap")}
        self.vdd = vdd
        self.vds_low, self.vds_high = self.devices["diode_n"].vds_range

    def source_gate(self, current_a):
        """VSG of the PMOS diode that carries the resistor's current."""
        diode = self.devices["diode_p"]
        top = min(self.vdd, self.vds_high)
        return _bisect(lambda v: math.log(diode.current(v, v) / current_a), self.vds_low, top,
                       f"VSG of the PMOS diode for {current_a:.3g} A")

    def diode_gate(self, source_gate):
        """VGS of the NMOS diode, fed by the PMOS mirror at VSG = source_gate."""
        diode, mirror = self.devices["diode_n"], self.devices["mirror_p"]

        def balance(v):
            return math.log(diode.current(v, v) / mirror.current(source_gate, self.vdd - v))

        return _bisect(balance, self.vds_low, self.vdd - self.vds_low, "VGS of the NMOS diode")

    def source_current(self, diode_gate, source_gate, resistor_v):
        vds = self.vdd - source_gate - resistor_v
        if vds < self.vds_low:
            return None
        return self.devices["source_n"].current(diode_gate - resistor_v, vds, resistor_v)

    def branch_voltages(self, current_a):
        source_gate = self.source_gate(current_a)
        return source_gate, self.diode_gate(source_gate)

    def startup(self, diode_gate):
        pull = self.devices["startup_pull"]
        return pull.current(self.vdd - diode_gate, min(self.vdd, self.vds_high))


def _point(name, temp_c):
    for point in POINTS:
        if point.name == name:
            if abs(point.temp_c - temp_c) > 0.5:
                raise BiasError(f"the tables hold {name} at {point.temp_c:g} C, not at {temp_c:g} C")
            return point
    known = ", ".join(point.name for point in POINTS)
    raise BiasError(f"no process and temperature point '{name}', known are {known}")


def operating_point(kit, tables, sizes, point, temp_c, passives="nom", drift="card", vdd=None, pdk_root=None,
                    branches=None):
    """Solve VGS1(I) = VGS2(I) + I*R with the tables at one point and the resistor at its temperature.

    branches, a dict kept across calls for the same sizes, holds the diodes' gate voltages by point,
    supply and current. They do not follow the resistor, so corners that differ in the passives or
    the drift alone find most of them there.
    """
    if not isinstance(kit, Kit):
        raise BiasError(f"kit must be a Kit, got {kit!r}")
    if passives not in PASSIVES:
        raise BiasError(f"no passives corner '{passives}', known are {', '.join(PASSIVES)}")
    if drift not in DRIFTS:
        raise BiasError(f"no drift '{drift}', known are {', '.join(DRIFTS)}")
    where = _point(point, temp_c)
    vdd = kit.supply_v if vdd is None else _number("bias_gm", vdd, "the supply")
    try:
        ohm = resistor_ohm(kit, sizes, temp_c, passives, drift, where.process, pdk_root)
    except ResistorError as error:
        raise BiasError(str(error)) from None
    cell = _Cell(kit, tables, sizes, point, vdd)

    def branch_voltages(current):
        if branches is None:
            return cell.branch_voltages(current)
        key = (point, vdd, current)
        if key not in branches:
            branches[key] = cell.branch_voltages(current)
        return branches[key]

    def mismatch(log_current):
        # log of the source device's current over the resistor's; positive below the operating point
        current = math.exp(log_current)
        try:
            source_gate, diode_gate = branch_voltages(current)
            resistor_v = current * ohm
            if resistor_v >= diode_gate:
                return -math.inf
            found = cell.source_current(diode_gate, source_gate, resistor_v)
        except (BiasError, TableError):
            return None
        return -math.inf if found is None else math.log(found / current)

    # the highest fall through zero on a logarithmic scan of the current is the running state
    logs = np.linspace(math.log(1e-9), math.log(1e-3), 61)
    values = [mismatch(value) for value in logs]
    crossing = None
    for index in range(len(logs) - 1):
        here, after = values[index], values[index + 1]
        if here is not None and after is not None and here > 0 >= after:
            crossing = index
    if crossing is None:
        raise BiasError(f"bias_gm has no operating point at {point}, {temp_c:g} C, {vdd:g} V, {passives} passives")
    low, high = logs[crossing], logs[crossing + 1]
    for _ in range(36):
        middle = 0.5 * (low + high)
        value = mismatch(middle)
        if value is None:
            raise BiasError(f"bias_gm leaves the tables near {math.exp(middle):.3g} A at {point}")
        if value > 0:
            low = middle
        else:
            high = middle
    current = math.exp(0.5 * (low + high))
    try:
        source_gate, diode_gate = branch_voltages(current)
        branch = cell.devices["diode_n"].current(diode_gate, diode_gate)
        startup = cell.startup(diode_gate)
    except TableError as error:
        raise BiasError(f"bias_gm at {point}: {error}") from None
    return BiasPoint(point=point, passives=passives, drift=drift, vdd=vdd, current_a=current, branch_a=branch,
                     startup_a=startup, vbn=diode_gate, vbp=vdd - source_gate, resistor_v=current * ohm,
                     resistor_ohm=ohm)


def bias_current_a(kit, tables, sizes, point, temp_c, passives, drift, vdd=None, pdk_root=None):
    """Current of the resistor branch, which the PMOS diode that sets vbp carries."""
    return operating_point(kit, tables, sizes, point, temp_c, passives, drift, vdd, pdk_root).current_a


def supply_current_a(kit, tables, sizes, point, temp_c, passives="nom", drift="card", vdd=None, pdk_root=None):
    """Current the cell draws from vdd: both branches and the start-up pull-up."""
    return operating_point(kit, tables, sizes, point, temp_c, passives, drift, vdd, pdk_root).supply_a


def finger_current_a(sizes, name):
    """Design current per finger of the diode that sets vbn (diode_n) or vbp (diode_p)."""
    if name not in ("diode_n", "diode_p"):
        raise BiasError(f"bias_gm has no diode '{name}', the diodes are diode_n and diode_p")
    found = group("bias_gm", sizes, name)
    return _number(f"bias_gm {name}", found.get("current_a"), "current_a") / found["fingers"]


def _diode_finger_a(tables, sizes, gm_id, vdd):
    # a diode's VDS is its own VGS, so the lookup is repeated until the two agree
    vds = vdd / 2
    try:
        for _ in range(8):
            found = tables.lookup(sizes["device"], "tt", sizes["w_um"], sizes["l_um"], gm_id, vds, 0.0)
            if abs(found.vgs - vds) < 1e-4:
                break
            vds = found.vgs
    except TableError as error:
        raise BiasError(f"bias_gm diode of {sizes['device']}: {error}") from None
    return found.id_w * sizes["w_um"]


def _part(found, device, width, target_ohm, longest_um):
    """Equal segments of one width whose series resistance at 27 C is target_ohm, each at most longest_um long."""
    short = found.segment_ohm(Segment(device, width, SHORTEST_SEGMENT_UM), REFERENCE_C)
    long = found.segment_ohm(Segment(device, width, longest_um), REFERENCE_C)
    per_um = (long - short) / (longest_um - SHORTEST_SEGMENT_UM)
    count = max(1, math.ceil(target_ohm / long - 1e-9))
    length = SHORTEST_SEGMENT_UM + (target_ohm / count - short) / per_um
    length = round(round(length / LENGTH_STEP_UM) * LENGTH_STEP_UM, 6)
    if length < SHORTEST_SEGMENT_UM:
        return None
    return Segment(device, width, length), count


def _resistor(found, target_ohm, share, xhigh_width_um, segment_um):
    high = _part(found, "res_high_po", HIGH_WIDTH_UM, (1 - share) * target_ohm, segment_um)
    if high is None:
        raise BiasError(f"bias_gm: {(1 - share) * target_ohm:.0f} ohm of res_high_po is shorter than "
                        f"{SHORTEST_SEGMENT_UM} um at {HIGH_WIDTH_UM} um width")
    # the narrowest width whose segment is long enough, unless a width is asked for
    widths = [xhigh_width_um] if xhigh_width_um else FIXED_WIDTHS_UM
    for width in widths:
        xhigh = _part(found, "res_xhigh_po", width, share * target_ohm, segment_um)
        if xhigh is not None:
            return xhigh, high
    raise BiasError(f"bias_gm: {share * target_ohm:.0f} ohm of res_xhigh_po is shorter than {SHORTEST_SEGMENT_UM} um "
                    f"at every width tried")


def _windows(found, xhigh, high):
    return {passives: found.share_window(xhigh, high, passives) for passives in PASSIVES}


def design_bias(kit, tables, sink, tail, current_a, *, ratio=RATIO, gm_id_n=GM_ID_N, gm_id_p=GM_ID_P, share=None,
                xhigh_width_um=None, segment_um=SEGMENT_UM, progress=print, pdk_root=None, diode_fingers=None):
    """Size the constant-gm cell for current_a in each branch at tt, 27 C, typical supply and passives.

    The NMOS diode that sets vbn takes the sink's device, finger width and L, and the PMOS diode that
    sets vbp the tail's, so that the core mirrors both by finger count. The returned sizes hold each
    diode's design current, and finger_current_a gives its current per finger.
    """
    if not isinstance(kit, Kit):
        raise BiasError(f"kit must be a Kit, got {kit!r}")
    current_a = _number("bias_gm", current_a, "the design current")
    try:
        sink = dict(mosfet_sizes("bias_gm sink", sink))
        tail = dict(mosfet_sizes("bias_gm tail", tail))
        if kit.is_pmos(sink["device"]) or not kit.is_pmos(tail["device"]):
            raise BiasError(f"bias_gm: the sink must be an NMOS and the tail a PMOS, got {sink['device']} and {tail['device']}")
    except (SizesError, KitError) as error:
        raise BiasError(str(error)) from None
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 2:
        raise BiasError(f"bias_gm: the source-to-diode finger ratio must be a whole number of at least 2, got {ratio!r}")
    if share is not None and (isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 < share < 1):
        raise BiasError(f"bias_gm: the res_xhigh_po share must lie between 0 and 1, got {share!r}")
    try:
        return _design(kit, tables, sink, tail, current_a, ratio, gm_id_n, gm_id_p, share, xhigh_width_um,
                       segment_um, progress, pdk_root, diode_fingers)
    except ResistorError as error:
        raise BiasError(f"bias_gm: {error}") from None


def _design(kit, tables, sink, tail, current_a, ratio, gm_id_n, gm_id_p, share, xhigh_width_um, segment_um, progress,
            pdk_root, diode_fingers=None):
    found = cards(kit, pdk_root)
    vdd = kit.supply_v

    # diodes and their mirrors
    def shape(device):
        return {key: device[key] for key in ("device", "w_um", "l_um")}

    # a caller that mirrors the diodes by finger count gives the counts itself
    if diode_fingers is None:
        diode_n = max(1, round(current_a / _diode_finger_a(tables, sink, gm_id_n, vdd)))
        diode_p = max(1, round(current_a / _diode_finger_a(tables, tail, gm_id_p, vdd)))
    else:
        diode_n, diode_p = diode_fingers
        if not all(isinstance(count, int) and not isinstance(count, bool) and count >= 1 for count in diode_fingers):
            raise BiasError(f"bias_gm: diode finger counts must be whole numbers of at least 1, got {diode_fingers!r}")
    sizes = {
        "diode_n": {**shape(sink), "fingers": diode_n},
        "source_n": {**shape(sink), "fingers": ratio * diode_n},
        "diode_p": {**shape(tail), "fingers": diode_p},
        "mirror_p": {**shape(tail), "fingers": diode_p},
        "startup_pull": {"device": tail["device"], **STARTUP["startup_pull"]},
        "startup_sense": {**shape(sink), **STARTUP["startup_sense"]},
        "startup_kick": {"device": sink["device"], **STARTUP["startup_kick"]},
        "cap_n": {"device": sink["device"], **CAPACITOR},
        "cap_p": {"device": tail["device"], **CAPACITOR},
    }

    # resistor voltage that lets the source device carry current_a
    cell = _Cell(kit, tables, sizes, "tt", vdd)
    try:
        source_gate, diode_gate = cell.branch_voltages(current_a)
        top = min(diode_gate, float(tables.device(sink["device"]).vsb[-1]), vdd - source_gate - cell.vds_low) - 1e-6
        resistor_v = _bisect(
            lambda v: -math.log(cell.source_current(diode_gate, source_gate, v) / current_a), 0.0, top,
            "resistor voltage")
    except TableError as error:
        raise BiasError(f"bias_gm: {error}") from None
    target_ohm = resistor_v / current_a

    # share window of 10 um segments, then the segments that realise the middle of it
    if share is None:
        start = (Segment("res_xhigh_po", xhigh_width_um or FIXED_WIDTHS_UM[-1], segment_um),
                 Segment("res_high_po", HIGH_WIDTH_UM, segment_um))
        windows = _windows(found, *start)
        least = max(window[0] for window in windows.values())
        greatest = min(window[1] for window in windows.values())
        share = 0.5 * (least + greatest)
    (xhigh, nx), (high, nh) = _resistor(found, target_ohm, share, xhigh_width_um, segment_um)
    sizes["resistor"] = {
        "xhigh": {"device": xhigh.device, "w_um": xhigh.w_um, "l_um": xhigh.l_um, "segments": nx},
        "high": {"device": high.device, "w_um": high.w_um, "l_um": high.l_um, "segments": nh},
    }
    chosen = resistor_share(kit, sizes, pdk_root)
    windows = _windows(found, xhigh, high)
    for passives, (least, greatest) in windows.items():
        drift = found.pair_drift(chosen, xhigh, high, passives)
        progress(f"bias_gm: res_xhigh_po share window {100 * least:.1f}% to {100 * greatest:.1f}% at {passives} passives, "
                 f"card drift {100 * drift:+.2f}% at the chosen share")
        if not least <= chosen <= greatest:
            raise BiasError(f"bias_gm: res_xhigh_po share {100 * chosen:.1f}% lies outside its window "
                            f"{100 * least:.1f}% to {100 * greatest:.1f}% at {passives} passives")
    sizes["resistor"]["share"] = round(chosen, 4)

    # design current of the drawn resistor
    solved = operating_point(kit, tables, sizes, "tt", REFERENCE_C, "nom", "card", vdd, pdk_root)
    sizes["diode_n"]["current_a"] = float(f"{solved.branch_a:.4g}")
    sizes["diode_p"]["current_a"] = float(f"{solved.current_a:.4g}")
    sizes["design_current_a"] = float(f"{solved.current_a:.4g}")
    sizes["resistor"]["ohm"] = round(solved.resistor_ohm, 1)
    progress(
        f"bias_gm: res_xhigh_po {nx} x {xhigh.w_um:g}/{xhigh.l_um:g} um and res_high_po {nh} x {high.w_um:g}/{high.l_um:g} um, "
        f"{solved.resistor_ohm / 1e3:.2f} kohm, chosen share {100 * chosen:.1f}%, design current {1e6 * solved.current_a:.2f} uA, "
        f"supply {1e6 * solved.supply_a:.2f} uA"
    )
    return sizes


def _resistor_chain(kit, sizes, prefix, top, bottom, body):
    """Instance lines of the resistor's segments in series from top to bottom."""
    segments = [segment for segment, count in resistor_parts(sizes) for _ in range(count)]
    nets = [top] + [f"{prefix}{index}" for index in range(1, len(segments))] + [bottom]
    lines = []
    for index, segment in enumerate(segments):
        lines.append(f"x{prefix}{index + 1} {nets[index]} {nets[index + 1]} {body} {kit.model_name(segment.device)} "
                     f"w={segment.w_um:g} l={segment.l_um:g}")
    return lines


def bias_bench(kit, sizes):
    """The bias bench: the resistor current of chopamp's bias cell against the sizing's design current."""
    if kit is not Kit.SKY130:
        raise BiasError(f"no bias bench for {getattr(kit, 'value', kit)} yet")
    design = _number("bias_gm", sizes.get("design_current_a") if isinstance(sizes, dict) else None, "design_current_a")
    resistor_parts(sizes)
    lines = [
        "* bias bench of chopamp, generated by saa_size.bias.bias_bench; edit the generator, not this file",
        ".param vdd=1.8",
        "Xdut vdd vss inp inn out clk chop_en chopamp",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vinp inp 0 0.2",
        "vinn inn 0 0.2",
        "vclk clk 0 0",
        "vchop chop_en 0 0",
        "",
        "* a copy of the bias resistor carries the current of the cell's own, because it sees the same voltage",
        f"ecopy copy 0 xdut.xbias.{RESISTOR_NET} 0 1",
        "vcopy copy copy_top 0",
        *_resistor_chain(kit, sizes, "copy", "copy_top", "0", "0"),
        "",
        ".control",
        "op",
        "let ibias_ua = 1e6 * i(vcopy)",
        f"let ibias_dev_pct = 100 * (i(vcopy) / {design:.6g} - 1)",
        'echo "ibias_ua = $&ibias_ua"',
        'echo "ibias_dev_pct = $&ibias_dev_pct"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saa_size.bias", description="write the bias bench of a sizing")
    parser.add_argument("sizing", help="sizing.json, or a bias_gm sizes table")
    parser.add_argument("out", help="the bench deck to write")
    parser.add_argument("--kit", default=Kit.SKY130.value)
    args = parser.parse_args(argv)
    try:
        kit = Kit.from_name(args.kit)
        sizes = load_sizes(args.sizing, kit)
        write_text(args.out, bias_bench(kit, sizes))
    except (KitError, DesignError, BiasError, ResistorError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def load_sizes(path, kit):
    """The bias_gm table of a sizing, or a file that holds that table alone."""
    path = Path(path)
    try:
        text = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise BiasError(f"{path}: not a readable sizes table ({error})") from None
    if isinstance(text, dict) and "format" in text:
        cells = read_sizing(path, kit)["cells"]
        if "bias_gm" not in cells:
            raise BiasError(f"{path}: the sizing has no sizes for cell bias_gm")
        return cells["bias_gm"]
    if not isinstance(text, dict):
        raise BiasError(f"{path}: not a sizes table")
    return text


if __name__ == "__main__":
    sys.exit(main())
