import math
from dataclasses import dataclass, field

from ..kits import Kit, KitError
from ..schematic.sizes import SizesError, mosfet_sizes
from .primitives import Box, LayoutError, head_gap, head_reach, pad_side, row_length, row_sd
from .rules import memoized

# clearances between blocks of a cell, chosen above the kit rules so that a size change moves
# blocks apart instead of breaking a spacing
ROUTING_CLEARANCE = 0.30
RING_CLEARANCE = 0.40
RING_WIDTH = 0.41
WELL_TO_PTAP = 0.40
BLOCK_SPACE = 1.0

SUPPLIES = frozenset(("vdd", "vss"))


@dataclass
class Plan:
    """Placement of a cell computed from the rules and sizes alone, before anything is drawn."""

    name: str
    outline: Box
    offset: tuple
    values: dict = field(default_factory=dict)


def origin_box(rules, box):
    return Box(0.0, 0.0, rules.snap(box.width), rules.snap(box.height))


def device_group(rules, owner, sizes, polarity=None):
    """A device group of a cell's sizes, checked against the kit of the rules."""
    try:
        group = mosfet_sizes(owner, sizes)
    except SizesError as error:
        raise LayoutError(str(error)) from None
    device = group["device"]
    try:
        kit = Kit.from_name(rules.kit)
        minimum = kit.minimum_length_um(device)
        pmos = kit.is_pmos(device)
    except KitError as error:
        raise LayoutError(f"{owner}: {error}") from None
    if polarity is not None and pmos != (polarity == "p"):
        kind = "p-channel" if polarity == "p" else "n-channel"
        raise LayoutError(f"{owner}: device {device} is not {kind}")
    if group["l_um"] < minimum - 1e-9:
        raise LayoutError(f"{owner}: l_um {group['l_um']} is below the {minimum} um minimum of {device}")
    return group


def polarity(rules, device):
    return "p" if Kit.from_name(rules.kit).is_pmos(device) else "n"


@memoized
def pad(rules):
    return pad_side(rules, 1, 0, 2)


@memoized
def track(rules):
    via = rules.cut(1)
    return rules.snap_up(via.size + 2 * via.above_side)


@memoized
def track_pitch(rules):
    # a track passes the landing pad of its neighbour's via, which is wider than the track
    return rules.snap_up((track(rules) + pad(rules)) / 2 + rules.metal(2).space)


@memoized
def spine_pitch(rules):
    return rules.snap_up(pad(rules) + 2 * rules.metal(1).space)


@memoized
def spine_band(rules, count):
    """Width beside a row taken by `count` spines of the first metal, from the row end out."""
    if count == 0:
        return 0.0
    return rules.snap_up(ROUTING_CLEARANCE + pad(rules) + (count - 1) * spine_pitch(rules))


@memoized
def row_gap(rules):
    """Space between two rows whose gate heads face each other."""
    npc_reach = head_gap(rules) + rules.contact_size + rules.npc_enclosure
    track_reach = head_gap(rules) + rules.contact_size / 2 + pad(rules) / 2
    return rules.snap_up(max(
        2 * npc_reach + rules.npc_space,
        2 * head_reach(rules) + rules.metal(0).space,
        2 * track_reach + rules.metal(2).space,
    ))


def track_span(rules, width):
    # a track's via lands on a source/drain strip, whose contacts stay inside the diffusion
    return width - 2 * rules.contact_diff_enclosure


@memoized
def tracks_fitting(rules, width):
    span = track_span(rules, width)
    if span < track(rules):
        return 0
    return int((span - track(rules)) / track_pitch(rules) + 1e-6) + 1


def track_offsets(rules, width, count):
    """Heights above the row bottom of `count` second-metal tracks over a row, centered at pitch."""
    if count == 0:
        return []
    if count > tracks_fitting(rules, width):
        raise LayoutError(f"finger width {width} um leaves no room for {count} tracks")
    pitch = track_pitch(rules)
    first = width / 2 - (count - 1) * pitch / 2
    return [rules.snap(first + index * pitch) for index in range(count)]


def substrate_ring(rules, extent, keep=0.0):
    """Inner edge and outline of a p-tap ring around `extent`, its outline at least `keep` away."""
    margin = max(RING_CLEARANCE, keep - RING_WIDTH - rules.implant_enclosure)
    inner = snapped(rules, extent.grow(margin))
    return inner, inner.grow(RING_WIDTH + rules.implant_enclosure)


def well_rings(rules, extent, gates):
    """An n-tap ring in an n-well around `extent`, then a p-tap ring outside the well.

    The ring is placed so that every edge of the well is the matching distance from `gates`.
    """
    keep = rules.matching_gate_to_well_edge
    into_ring = rules.well_ntap_enclosure + RING_WIDTH
    inner = Box(
        rules.snap(min(extent.x0 - RING_CLEARANCE, gates.x0 - keep + into_ring)),
        rules.snap(min(extent.y0 - RING_CLEARANCE, gates.y0 - keep + into_ring)),
        rules.snap(max(extent.x1 + RING_CLEARANCE, gates.x1 + keep - into_ring)),
        rules.snap(max(extent.y1 + RING_CLEARANCE, gates.y1 + keep - into_ring)),
    )
    well = inner.grow(into_ring)
    ptap_inner = well.grow(WELL_TO_PTAP)
    outline = ptap_inner.grow(RING_WIDTH + rules.implant_enclosure)
    return dict(inner=inner, well=well, ptap_inner=ptap_inner, outline=outline)


def snapped(rules, box):
    return Box(*(rules.snap(c) for c in (box.x0, box.y0, box.x1, box.y1)))


@memoized
def row_block(rules, width, length, gates_per_row, rows, tracks_per_row, spines_left, spines_right):
    """Size of `rows` rows of `gates_per_row` fingers, heads facing between rows, spines at the ends.

    Tracks that do not fit over a row's diffusion run in a band beside it.
    """
    beside = max(0, tracks_per_row - tracks_fitting(rules, width)) * track_pitch(rules)
    along = row_length(gates_per_row, length, row_sd(rules, length))
    height = rows * (width + beside) + (rows - 1) * row_gap(rules) + 2 * head_reach(rules)
    extent = along + spine_band(rules, spines_left) + spine_band(rules, spines_right)
    return Box(0.0, 0.0, rules.snap_up(extent), rules.snap_up(height))


def folded_rows(fingers, rows):
    return math.ceil(fingers / rows)


def capacitor_plate(rules, owner, sizes):
    """Bottom-plate box of one MIM capacitor of w_um by l_um of capm."""
    if not isinstance(sizes, dict):
        raise LayoutError(f"{owner}: sizes must be a table, got {sizes!r}")
    missing = [key for key in ("device", "w_um", "l_um") if key not in sizes]
    if missing:
        raise LayoutError(f"{owner}: sizes lack {', '.join(missing)}")
    try:
        capacitor = Kit.from_name(rules.kit).is_capacitor(sizes["device"])
    except KitError as error:
        raise LayoutError(f"{owner}: {error}") from None
    if not capacitor:
        raise LayoutError(f"{owner}: device {sizes['device']} is not a capacitor")
    for key in ("w_um", "l_um"):
        value = sizes[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < rules.capm_width - 1e-9:
            raise LayoutError(f"{owner}: {key} must be a number of at least {rules.capm_width} um, got {value!r}")
    plate = 2 * rules.capm_plate_enclosure
    return Box(0.0, 0.0, rules.snap_up(sizes["w_um"] + plate), rules.snap_up(sizes["l_um"] + plate))


def capacitor_array(rules, plates, columns):
    """Size of bottom plates on a grid of `columns`, each kept the plate spacing from any other third metal."""
    if not plates or columns < 1:
        raise LayoutError("a capacitor array needs at least one plate and one column")
    columns = min(columns, len(plates))
    rows = -(-len(plates) // columns)
    space = rules.capm_plate_space
    width = columns * max(p.width for p in plates) + (columns + 1) * space
    height = rows * max(p.height for p in plates) + (rows + 1) * space
    return Box(0.0, 0.0, rules.snap_up(width), rules.snap_up(height))


def channel_pitch(rules):
    via = rules.cut(2)
    metal = rules.metal(3)
    return rules.snap_up(max(metal.width, via.size + 2 * via.above_enclosure) + metal.space)


def channel_height(rules, count):
    """Height of a horizontal channel of `count` third-metal tracks between two shelves."""
    if count == 0:
        return BLOCK_SPACE
    return rules.snap_up(count * channel_pitch(rules) + 2 * ROUTING_CLEARANCE)


@dataclass(frozen=True)
class Item:
    """A block placed in a floorplan: its size and the nets it connects."""

    name: str
    box: Box
    nets: frozenset


def crossing_nets(shelves):
    """Nets that each channel between consecutive shelves must carry, supplies left out."""
    sets = [frozenset().union(*(item.nets for item in shelf)) for shelf in shelves]
    found = []
    for index in range(len(shelves) - 1):
        above = frozenset().union(*sets[: index + 1])
        below = frozenset().union(*sets[index + 1:])
        found.append(sorted((above & below) - SUPPLIES))
    return found


def stack(rules, shelves, space=BLOCK_SPACE):
    """Place shelves of items from the top down, each shelf centered, with routing channels between.

    Returns the size and, per item, its lower-left corner, with y counted up from the bottom.
    """
    if not shelves or any(not shelf for shelf in shelves):
        raise LayoutError("a floorplan needs at least one item on every shelf")
    widths = [sum(item.box.width for item in shelf) + space * (len(shelf) - 1) for shelf in shelves]
    heights = [max(item.box.height for item in shelf) for shelf in shelves]
    channels = crossing_nets(shelves)
    gaps = [channel_height(rules, len(nets)) for nets in channels]
    width = rules.snap_up(max(widths))
    height = rules.snap_up(sum(heights) + sum(gaps))

    places = {}
    top = height
    for index, shelf in enumerate(shelves):
        x = rules.snap((width - widths[index]) / 2)
        y = rules.snap(top - heights[index])
        for item in shelf:
            # items sit centered in the height of their shelf
            places[item.name] = (x, rules.snap(y + (heights[index] - item.box.height) / 2))
            x = rules.snap(x + item.box.width + space)
        top = y - (gaps[index] if index < len(gaps) else 0.0)
    return Box(0.0, 0.0, width, height), places, channels


def region(rules, polarity, shelves, keep=0.0):
    """A stack of shelves inside its rings: an n-well with both rings for PMOS, a p-tap ring for NMOS.

    keep holds the p-tap ring that far from the blocks, as a matched NMOS group needs.
    """
    extent, places, channels = stack(rules, shelves)
    if polarity == "p":
        outline = well_rings(rules, extent, extent)["outline"]
    else:
        outline = substrate_ring(rules, extent, keep=keep)[1]
    nets = frozenset().union(*(item.nets for shelf in shelves for item in shelf))
    return dict(extent=extent, places=places, channels=channels, box=origin_box(rules, outline), nets=nets)


def row(rules, items):
    """Place items side by side from the left, bottoms aligned, with a routing channel between
    neighbours for the nets that pass from one side to the other.

    Returns the size and, per item, its lower-left corner.
    """
    if not items:
        raise LayoutError("a row needs at least one item")
    channels = crossing_nets([[item] for item in items])
    gaps = [channel_height(rules, len(nets)) for nets in channels]
    places = {}
    x = 0.0
    for index, item in enumerate(items):
        places[item.name] = (x, 0.0)
        x = rules.snap(x + item.box.width + (gaps[index] if index < len(gaps) else 0.0))
    height = rules.snap_up(max(item.box.height for item in items))
    return Box(0.0, 0.0, rules.snap_up(x), height), places, channels
