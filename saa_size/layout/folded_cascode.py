from ..devices import DeviceError
from ..kits import Kit
from ..schematic import folded_cascode as schematic
from ..schematic.sizes import SizesError
from .cells import cell_sizes, module
from .placement import (BLOCK_SPACE, Item, Plan, capacitor_array, capacitor_plate, device_group, folded_rows,
                        origin_box, polarity, region, row_block, stack)
from .primitives import Box, LayoutError

HOLDS = ("input_pair", "chopper_fold", "chopper_load")

# matched groups are two rows of both devices with a dummy at each row end; the others are folded
# into as many rows as keep them within the widest matched block or instance
MATCHED = ("sink", "source")
SINGLE = ("tail",)

# top to bottom, the PMOS groups under vdd and the NMOS groups above vss
ORDER = ("source", "pcasc", "pboost", "nboost_load", "tail", "ncasc", "nboost", "pboost_load", "sink")
CAPACITORS = ("ncap", "pcap")


def _own_sizes(cells):
    if not isinstance(cells, dict):
        raise LayoutError(f"folded_cascode: the sizing's cells must be a table, got {cells!r}")
    if "folded_cascode" not in cells:
        raise LayoutError("the sizing has no sizes for cell folded_cascode")
    sizes = cells["folded_cascode"]
    if not isinstance(sizes, dict):
        raise LayoutError(f"folded_cascode: sizes must be a table, got {sizes!r}")
    return sizes


def _groups(rules, sizes):
    groups = {}
    for name in ORDER:
        if name not in sizes:
            raise LayoutError(f"folded_cascode: sizes lack the group {name}")
        groups[name] = device_group(rules, f"folded_cascode {name}", sizes[name])
    for name in CAPACITORS:
        if name not in sizes:
            raise LayoutError(f"folded_cascode: sizes lack the capacitor {name}")
    return groups


# nets by kit and devices; the numbers of a sizing leave the nets alone, and _groups and
# capacitor_plate check them on every call
_NETS = {}


def _nets(rules, sizes):
    """Nets of each device group, capacitor pair and instance, from the schematic at these sizes."""
    key = (rules.kit, tuple((name, found.get("device")) if isinstance(found, dict) else (name, None)
                            for name, found in sorted(sizes.items())))
    if key not in _NETS:
        _NETS[key] = _schematic_nets(rules, sizes)
    return _NETS[key]


def _schematic_nets(rules, sizes):
    try:
        cell = schematic.schematic(Kit.from_name(rules.kit), sizes)
    except (SizesError, DeviceError) as error:
        raise LayoutError(str(error)) from None
    nets = {}
    for device in cell.devices:
        nets.setdefault(device.role, set()).update(device.terminals)
    for instance in cell.instances:
        nets[instance.cell] = set(instance.connections)
    return {name: frozenset(found) for name, found in nets.items()}


def _matched_block(rules, group):
    # both devices share the rows, drain of each, shared source and gate on a spine at each end
    return row_block(rules, group["w_um"], group["l_um"], group["fingers"] + 2, 2, 3, 3, 3)


def _folded_block(rules, name, group, limit):
    """Smallest number of rows per device that keeps the block within `limit`, and its size."""
    fingers = group["fingers"]
    best = None
    for rows in range(1, fingers + 1):
        gates = folded_rows(fingers, rows)
        if name in SINGLE:
            box = row_block(rules, group["w_um"], group["l_um"], gates, rows, 2, 2, 2)
        else:
            # left and right device side by side, each with its spines on its outer end
            half = row_block(rules, group["w_um"], group["l_um"], gates, rows, 2, 3, 0)
            box = Box(0.0, 0.0, rules.snap_up(2 * half.width + BLOCK_SPACE), half.height)
        best = (rows, box)
        if box.width <= limit + 1e-9:
            break
    return best


def plan(rules, cells):
    sizes = _own_sizes(cells)
    groups = _groups(rules, sizes)
    plates = {name: capacitor_plate(rules, f"folded_cascode {name}", sizes[name]) for name in CAPACITORS}
    nets = _nets(rules, sizes)
    instances = {name: module(name).footprint(rules, cell_sizes(name, cells)) for name in HOLDS}

    # the blocks of fixed width set the width that the others fold into
    blocks = {name: _matched_block(rules, groups[name]) for name in MATCHED}
    caps = capacitor_array(rules, [plates[name] for name in CAPACITORS for _ in range(2)], columns=2)
    instance_width = sum(box.width for box in instances.values()) + BLOCK_SPACE * (len(instances) - 1)
    limit = max([box.width for box in blocks.values()] + [caps.width, instance_width])
    rows = {}
    for name in ORDER:
        if name not in blocks:
            rows[name], blocks[name] = _folded_block(rules, name, groups[name], limit)

    # one n-well region and one substrate region, each a stack of blocks inside its rings
    regions = {}
    for kind in ("p", "n"):
        members = [name for name in ORDER if polarity(rules, groups[name]["device"]) == kind]
        if not members:
            continue
        shelves = [[Item(name, blocks[name], nets[name])] for name in members]
        regions[kind] = dict(region(rules, kind, shelves, keep=rules.matching_gate_to_well_edge), members=members)

    # PMOS region, the instances, then the NMOS region with the capacitors beside it, from vdd
    # down to vss; the plates stay off the devices so that the third and fourth metal over them
    # remain free for wiring
    shelves = []
    if "p" in regions:
        shelves.append([Item("pmos", regions["p"]["box"], regions["p"]["nets"])])
    shelves.append([Item(name, instances[name], nets[name]) for name in ("chopper_load", "input_pair", "chopper_fold")])
    bottom = [Item("capacitors", caps, nets["ncap"] | nets["pcap"])]
    if "n" in regions:
        bottom.insert(0, Item("nmos", regions["n"]["box"], regions["n"]["nets"]))
    shelves.append(bottom)
    outline, places, channels = stack(rules, shelves)
    return Plan(
        name="folded_cascode",
        outline=outline,
        offset=(0.0, 0.0),
        values=dict(blocks=blocks, rows=rows, regions=regions, instances=instances, capacitors=caps,
                    places=places, channels=channels, limit=limit),
    )


def footprint(rules, cells):
    return origin_box(rules, plan(rules, cells).outline)
