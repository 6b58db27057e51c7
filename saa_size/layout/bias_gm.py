import math

from ..bias import BiasError, resistor_parts
from ..schematic.bias_gm import TERMINALS
from .placement import (BLOCK_SPACE, ROUTING_CLEARANCE, Item, Plan, device_group, origin_box, pad, polarity, region,
                        row_block, stack, track_pitch)
from .primitives import Box, LayoutError

# matched pairs share rows with a dummy finger at each end; the rows fold until the block is no
# wider than this many gates
MATCHED = (("diode_n", "source_n"), ("diode_p", "mirror_p"))
ROW_GATES = 20

# shelves of each region from the top down, a matched pair under the name of its first group; the
# PMOS region sits under vdd and the NMOS one above vss
PMOS_SHELVES = (("diode_p",), ("startup_pull",), ("cap_p",))
NMOS_SHELVES = (("startup_sense", "startup_kick"), ("diode_n",), ("cap_n",), ("resistor",))


def _groups(rules, sizes):
    if not isinstance(sizes, dict):
        raise LayoutError(f"bias_gm: sizes must be a table, got {sizes!r}")
    groups = {}
    for name in TERMINALS:
        if name not in sizes:
            raise LayoutError(f"bias_gm: sizes lack the group {name}")
        groups[name] = device_group(rules, f"bias_gm {name}", sizes[name])
    for first, second in MATCHED:
        if any(groups[first][key] != groups[second][key] for key in ("device", "w_um", "l_um")):
            raise LayoutError(f"bias_gm: {first} and {second} share rows, so they need one device, W and L")
    return groups


def _nets(name):
    """Nets of a block: a group, a matched pair under its first group's name, or the resistor."""
    if name == "resistor":
        return frozenset(("nr", "vss"))
    pair = next((pair for pair in MATCHED if pair[0] == name), (name,))
    return frozenset(net for member in pair for net in TERMINALS[member])


def _matched_block(rules, group, fingers):
    gates = fingers + 2
    rows = max(1, math.ceil(gates / ROW_GATES))
    return row_block(rules, group["w_um"], group["l_um"], math.ceil(gates / rows), rows, 3, 2, 2)


def _single_block(rules, group):
    gates = group["fingers"]
    rows = max(1, math.ceil(gates / ROW_GATES))
    return row_block(rules, group["w_um"], group["l_um"], math.ceil(gates / rows), rows, 2, 1, 1)


def resistor_block(rules, sizes):
    """Segments standing side by side, each kind in its own implant, with a wiring band at both heads."""
    try:
        parts = resistor_parts(sizes)
    except BiasError as error:
        raise LayoutError(str(error)) from None
    width = 0.0
    for index, (segment, count) in enumerate(parts):
        implant = count * segment.w_um + (count - 1) * rules.poly_space + 2 * rules.resistor_implant_enclosure
        width += implant + (rules.resistor_implant_space if index else 0.0)
    poly = max(segment.l_um for segment, _ in parts) + 2 * rules.resistor_head
    band = ROUTING_CLEARANCE + pad(rules) + track_pitch(rules)
    height = poly + 2 * rules.resistor_implant_enclosure + 2 * band
    return Box(0.0, 0.0, rules.snap_up(width + 2 * rules.resistor_to_diff), rules.snap_up(height))


def plan(rules, sizes):
    groups = _groups(rules, sizes)
    blocks = {}
    for first, second in MATCHED:
        blocks[first] = _matched_block(rules, groups[first], groups[first]["fingers"] + groups[second]["fingers"])
    for name in TERMINALS:
        if not any(name in pair for pair in MATCHED):
            blocks[name] = _single_block(rules, groups[name])
    blocks["resistor"] = resistor_block(rules, sizes)

    regions = {}
    for kind, shelves in (("p", PMOS_SHELVES), ("n", NMOS_SHELVES)):
        for name in (name for names in shelves for name in names if name != "resistor"):
            if polarity(rules, groups[name]["device"]) != kind:
                where = "n-well" if kind == "p" else "substrate"
                raise LayoutError(f"bias_gm {name}: {groups[name]['device']} does not belong in the {where} region")
        regions[kind] = region(rules, kind, [[Item(name, blocks[name], _nets(name)) for name in names]
                                             for names in shelves])

    outline, places, channels = stack(rules, [
        [Item("pmos", regions["p"]["box"], regions["p"]["nets"])],
        [Item("nmos", regions["n"]["box"], regions["n"]["nets"])],
    ], space=BLOCK_SPACE)
    return Plan(name="bias_gm", outline=outline, offset=(0.0, 0.0),
                values=dict(blocks=blocks, regions=regions, places=places, channels=channels))


def footprint(rules, sizes):
    return origin_box(rules, plan(rules, sizes).outline)
