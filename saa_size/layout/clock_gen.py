from ..kits import Kit, KitError
from ..schematic import clock_gen as schematic
from ..schematic.sizes import SizesError
from .placement import (RING_CLEARANCE, RING_WIDTH, ROUTING_CLEARANCE, SUPPLIES, Plan, origin_box, row_gap, spine_band,
                        track_pitch, tracks_fitting)
from .primitives import Box, LayoutError, row_length, row_sd

# port spines at the row ends, the inputs on the left and the phases on the right
LEFT_PORTS = ("clk", "chop_en")
RIGHT_PORTS = ("ph1", "ph1_b", "ph2", "ph2_b")


def _cell(rules, sizes):
    try:
        kit = Kit.from_name(rules.kit)
        return schematic.schematic(kit, sizes)
    except (KitError, SizesError) as error:
        raise LayoutError(str(error)) from None


def columns(rules, cell):
    """Logic gates in schematic order, each a column with its PMOS diffusion above its NMOS one.

    The devices of one gate share a diffusion per polarity, series stacks and parallel pairs alike,
    and the gate poly runs down the column through the band between the rows.
    """
    found = {}
    for device in cell.devices:
        gate = device.name.rsplit("_", 1)[0]
        column = found.setdefault(gate, {"p": [], "n": [], "nets": set()})
        column["p" if device.is_pmos else "n"].append(device)
        column["nets"].update(net for net in device.terminals if net not in SUPPLIES)

    placed = []
    for gate, column in found.items():
        lengths, widths = {}, {}
        for side in ("p", "n"):
            devices = column[side]
            if not devices:
                lengths[side], widths[side] = 0.0, 0.0
                continue
            fingers = sum(d.fingers * d.multiplier for d in devices)
            length = max(d.l_um for d in devices)
            sd = row_sd(rules, length, heads_repeat=fingers > 1)
            lengths[side] = row_length(fingers, length, sd)
            widths[side] = max(d.w_um for d in devices)
        placed.append(dict(gate=gate, along=max(lengths.values()) + ROUTING_CLEARANCE, p=widths["p"],
                           n=widths["n"], nets=frozenset(column["nets"])))
    return placed


def _split(items, rows):
    # consecutive columns into rows of about equal length, so that each stage sits beside the next
    total = sum(item["along"] for item in items)
    target = total / rows
    split, current, length = [], [], 0.0
    for item in items:
        if current and length + item["along"] / 2 > target * (len(split) + 1) and len(split) < rows - 1:
            split.append(current)
            current = []
        current.append(item)
        length += item["along"]
    split.append(current)
    return split


def _tracks(rows, index):
    """Nets that run along row pair `index`: those joining two of its columns or leaving the pair."""
    mine = rows[index]
    elsewhere = set(schematic.PORTS)
    for other, pair in enumerate(rows):
        if other != index:
            for item in pair:
                elsewhere.update(item["nets"])
    counted = set()
    for net in set().union(*(item["nets"] for item in mine)):
        users = sum(net in item["nets"] for item in mine)
        if users > 1 or net in elsewhere:
            counted.add(net)
    return counted


def _layout(rules, items, count):
    rows = _split(items, count)
    tap = RING_WIDTH + 2 * RING_CLEARANCE
    height = RING_WIDTH + 2 * rules.implant_enclosure
    pairs = []
    for index, pair in enumerate(rows):
        p_width = max(item["p"] for item in pair)
        n_width = max(item["n"] for item in pair)

        # tracks that do not fit over the two rows run in the band between them
        nets = _tracks(rows, index)
        beside = max(0, len(nets) - tracks_fitting(rules, p_width) - tracks_fitting(rules, n_width))
        band = max(row_gap(rules), rules.well_pdiff_enclosure + rules.ndiff_to_well) + beside * track_pitch(rules)
        along = sum(item["along"] for item in pair) - ROUTING_CLEARANCE
        pairs.append(dict(columns=[item["gate"] for item in pair], along=along, tracks=sorted(nets),
                          height=p_width + band + n_width))
        # pairs alternate, so that neighbours share a vdd or a vss tap strip
        height += pairs[-1]["height"] + tap
    along = max(pair["along"] for pair in pairs)
    width = (along + spine_band(rules, len(LEFT_PORTS)) + spine_band(rules, len(RIGHT_PORTS))
             + 2 * (RING_CLEARANCE + RING_WIDTH + rules.implant_enclosure))
    return Box(0.0, 0.0, rules.snap_up(width), rules.snap_up(height)), pairs


def plan(rules, sizes):
    items = columns(rules, _cell(rules, sizes))

    # fold into as many row pairs as bring the outline nearest to square
    best = None
    for count in range(1, len(items) + 1):
        outline, pairs = _layout(rules, items, count)
        skew = max(outline.width / outline.height, outline.height / outline.width)
        key = (round(skew, 6), outline.width * outline.height)
        if best is None or key < best[0]:
            best = (key, outline, pairs)
    _, outline, pairs = best
    return Plan(name="clock_gen", outline=outline, offset=(0.0, 0.0), values=dict(pairs=pairs))


def footprint(rules, sizes):
    return origin_box(rules, plan(rules, sizes).outline)
