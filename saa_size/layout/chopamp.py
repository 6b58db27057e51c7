import json

from ..kits import Kit
from ..schematic import chopamp as schematic
from .cells import cell_sizes, module
from .placement import BLOCK_SPACE, Item, Plan, origin_box, row, stack
from .primitives import LayoutError

HOLDS = ("folded_cascode", "chopper_in", "clock_gen", "bias_gm")

# supply rails around the macro on the fourth metal, vss inside vdd, each wide enough for the
# whole supply current many times over
RAIL_WIDTH = 1.0

# the core, and beside it a column of the bias, the clock generator and the input chopper from the
# top down, so that the clock sits level with the core's choppers
COLUMN = ("bias_gm", "clock_gen", "chopper_in")


def _nets(rules, cells):
    if not isinstance(cells, dict):
        raise LayoutError(f"chopamp: the sizing's cells must be a table, got {cells!r}")
    if "chopamp" not in cells:
        raise LayoutError("the sizing has no sizes for cell chopamp")
    key = (rules.kit, json.dumps(cells["chopamp"], sort_keys=True))
    if key not in _NETS:
        cell = schematic.schematic(Kit.from_name(rules.kit), cells["chopamp"])
        _NETS[key] = {instance.cell: frozenset(instance.connections) for instance in cell.instances}
    return _NETS[key]


# nets of the top cell by kit and its own sizes, which a search asks for with every candidate
_NETS = {}


# footprints already planned, by kit, cell and sizes; a search prices the same bias and clock cells
# many times over
_BOXES = {}


def _box(rules, name, sizes):
    key = (rules.kit, name, json.dumps(sizes, sort_keys=True))
    if key not in _BOXES:
        _BOXES[key] = module(name).footprint(rules, sizes)
    return _BOXES[key]


def plan(rules, cells):
    nets = _nets(rules, cells)
    boxes = {name: _box(rules, name, cell_sizes(name, cells)) for name in HOLDS}
    column, column_places, column_channels = stack(rules, [[Item(name, boxes[name], nets[name])] for name in COLUMN])
    column_nets = frozenset().union(*(nets[name] for name in COLUMN))
    core = Item("folded_cascode", boxes["folded_cascode"], nets["folded_cascode"])
    extent, places, channels = row(rules, [core, Item("column", column, column_nets)])
    x, y = places["column"]
    for name, (u, v) in column_places.items():
        places[name] = (rules.snap(x + u), rules.snap(y + v))

    # two rails around the floorplan, the ports' pins on the third metal passing under them
    band = rules.snap_up(BLOCK_SPACE + 2 * RAIL_WIDTH + rules.metal(4).space)
    outline = extent.grow(band)
    return Plan(
        name="chopamp",
        outline=outline,
        offset=(band, band),
        values=dict(blocks=boxes, places=places, channels=channels, column=column, column_channels=column_channels,
                    band=band),
    )


def footprint(rules, cells):
    return origin_box(rules, plan(rules, cells).outline)
