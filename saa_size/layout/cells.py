from dataclasses import dataclass, field

from ..provisional import sizes_for
from .matching import DUMMY, common_centroid_rows, diffusion_nets
from .primitives import Box, Drawing, LayoutError, pad_side, head_gap, head_reach, row_length, sd_width, tap_ring, transistor_row
from .rules import rules_for

# clearances between blocks of a cell, chosen above the kit rules so that a size change moves
# blocks apart instead of breaking a spacing
ROUTING_CLEARANCE = 0.30
RING_CLEARANCE = 0.40
RING_WIDTH = 0.41
WELL_TO_PTAP = 0.40


@dataclass
class Plan:
    """Placement of a cell computed from the rules and sizes alone, before anything is drawn."""

    name: str
    outline: Box
    offset: tuple
    values: dict = field(default_factory=dict)


def _pad(rules):
    return pad_side(rules, 1, 0, 2)


def _track(rules):
    via = rules.cut(1)
    return rules.snap_up(via.size + 2 * via.above_side)


def _row_gap(rules):
    """Space between two rows whose gate heads face each other."""
    npc_reach = head_gap(rules) + rules.contact_size + rules.npc_enclosure
    track_reach = head_gap(rules) + rules.contact_size / 2 + _pad(rules) / 2
    return rules.snap_up(max(
        2 * npc_reach + rules.npc_space,
        2 * head_reach(rules) + rules.metal(0).space,
        2 * track_reach + rules.metal(2).space,
    ))


def _check_sizes(sizes, keys):
    missing = [key for key in keys if key not in sizes]
    if missing:
        raise LayoutError(f"sizes lack {', '.join(missing)}")
    for key in keys:
        if key == "device":
            continue
        value = sizes[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise LayoutError(f"size {key} must be a positive number, got {value!r}")


def plan_input_pair(rules, sizes):
    _check_sizes(sizes, ("w_um", "l_um", "fingers"))
    width, length, fingers = sizes["w_um"], sizes["l_um"], sizes["fingers"]
    order = common_centroid_rows(fingers, fingers)
    sd = sd_width(rules)
    gates = len(order[0])
    length_x = row_length(gates, length, sd)
    reach = head_reach(rules)
    pad = _pad(rules)
    track = _track(rules)

    # rows and the zone between them
    row_y = (0.0, rules.snap(width + _row_gap(rules)))
    if width < 3 * track + 4 * rules.metal(2).space:
        raise LayoutError(f"finger width {width} um leaves no room for three tracks")

    # spines beside the rows
    pitch = rules.snap_up(pad + 2 * rules.metal(1).space)
    # the tail has a spine on each side, so that both halves see the same wiring
    left_spines = ["tail", "drain_p", "inp"]
    right_spines = ["tail", "drain_n", "inn"]
    spine_x = {}
    for index, net in enumerate(left_spines):
        spine_x.setdefault(net, []).append(rules.snap(-ROUTING_CLEARANCE - pad / 2 - index * pitch))
    for index, net in enumerate(right_spines):
        spine_x.setdefault(net, []).append(rules.snap(length_x + ROUTING_CLEARANCE + pad / 2 + index * pitch))
    every_x = [x for xs in spine_x.values() for x in xs]
    left_edge = min(every_x) - pad / 2
    right_edge = max(every_x) + pad / 2
    bottom_edge = -reach
    top_edge = row_y[1] + width + reach

    # n-tap ring, held so that every gate is at least the matching distance from the well edge
    keep = rules.matching_gate_to_well_edge
    into_ring = rules.well_ntap_enclosure + RING_WIDTH
    inner = Box(
        rules.snap(min(left_edge - RING_CLEARANCE, sd - keep + into_ring)),
        rules.snap(min(bottom_edge - RING_CLEARANCE, -keep + into_ring)),
        rules.snap(max(right_edge + RING_CLEARANCE, length_x - sd + keep - into_ring)),
        rules.snap(max(top_edge + RING_CLEARANCE, row_y[1] + width + keep - into_ring)),
    )
    well = inner.grow(into_ring)
    ptap_inner = well.grow(WELL_TO_PTAP)
    outline = ptap_inner.grow(RING_WIDTH + rules.implant_enclosure)
    return Plan(
        name="input_pair",
        outline=outline,
        offset=(-outline.x0, -outline.y0),
        values=dict(order=order, sd=sd, row_y=row_y, spine_x=spine_x, pad=pad, track=track,
                    inner=inner, well=well, ptap_inner=ptap_inner, width=width, length=length),
    )


def draw_input_pair(rules, sizes, plan=None):
    plan = plan or plan_input_pair(rules, sizes)
    v = plan.values
    width, length, sd, pad, track = v["width"], v["length"], v["sd"], v["pad"], v["track"]
    drawing = Drawing("input_pair", rules)
    drains = {"A": "drain_p", "B": "drain_n"}
    gate_nets = {"A": "inp", "B": "inn", DUMMY: "vdd"}
    tracks = {}

    def add_track(net, y, x_from, x_to):
        tracks.setdefault(net, []).append(y)
        xs = v["spine_x"][net]
        x0, x1 = min(x_from, *xs) - pad / 2, max(x_to, *xs) + pad / 2
        drawing.metal(2, Box(x0, y - track / 2, x1, y + track / 2))
        for x_spine in xs:
            drawing.via_stack(x_spine, y, 1, 2)

    for index, order in enumerate(v["order"]):
        y = v["row_y"][index]
        outer_device = order[1]
        inner_device = "B" if outer_device == "A" else "A"
        # the outer device faces the cell edge, the inner device and the dummies face the other row
        outer_side, inner_side = ("bottom", "top") if index == 0 else ("top", "bottom")
        heads = [outer_side if f == outer_device else inner_side for f in order]
        nets = diffusion_nets(order, drains, "tail")
        row = transistor_row(drawing, 0.0, y, "p", width, length, nets, [gate_nets[f] for f in order], heads, sd=sd)

        # diffusion tracks, three per row
        for slot, net in enumerate(("drain_p", "tail", "drain_n")):
            ty = rules.snap(y + width * (slot + 1) / 4)
            xs = [x for x, n in zip(row.strip_x, row.strip_nets) if n == net]
            for x in xs:
                drawing.via_stack(x, ty, 1, 2)
            add_track(net, ty, min(xs), max(xs))

        # gate buses on the first metal, lifted to a track
        for side in ("top", "bottom"):
            found = row.heads[side]
            for device in (outer_device, inner_device):
                net = gate_nets[device]
                boxes = [h[3] for h in found if h[1] == net]
                if not boxes:
                    continue
                bus = boxes[0]
                for box in boxes[1:]:
                    bus = bus.union(box)
                drawing.metal(0, bus)
                # lift the bus at the head nearest its spine, so that both gates get equal tracks
                nearest = boxes[-1] if v["spine_x"][net][0] > row.diffusion.center[0] else boxes[0]
                x_head = rules.snap(nearest.center[0])
                y_head = rules.snap(row.head_y[side])
                drawing.via_stack(x_head, y_head, 0, 2)
                add_track(net, y_head, x_head, x_head)

            # dummy gates run on the first metal to the n-tap ring at vdd
            for h in found:
                if h[1] != "vdd":
                    continue
                box = h[3]
                if box.center[0] < row.diffusion.center[0]:
                    drawing.metal(0, Box(v["inner"].x0, box.y0, box.x1, box.y1))
                else:
                    drawing.metal(0, Box(box.x0, box.y0, v["inner"].x1, box.y1))

    # spines with the pins
    for net, ys in tracks.items():
        for index, x in enumerate(v["spine_x"][net]):
            spine = Box(x - pad / 2, min(ys) - pad / 2, x + pad / 2, max(ys) + pad / 2)
            if index == 0:
                drawing.pin(1, net, spine)
            else:
                drawing.metal(1, spine)

    # n-tap ring in the well, p-tap ring outside
    _, straps = tap_ring(drawing, v["inner"], RING_WIDTH, "n", metal_sides=("top", "bottom"))
    drawing.pin(1, "vdd", straps["top"])
    drawing.rect("well", v["well"])
    _, straps = tap_ring(drawing, v["ptap_inner"], RING_WIDTH, "p", metal_sides=("top", "bottom"))
    drawing.pin(1, "vss", straps["top"])
    drawing.translate(*plan.offset)
    return drawing


def plan_chopper_in(rules, sizes):
    _check_sizes(sizes, ("w_um", "l_um"))
    width, length = sizes["w_um"], sizes["l_um"]
    sd = sd_width(rules)
    length_x = row_length(2, length, sd)
    pad = _pad(rules)
    row_y = (0.0, rules.snap(width + _row_gap(rules)))
    spine_x = (rules.snap(-ROUTING_CLEARANCE - pad / 2), rules.snap(length_x + ROUTING_CLEARANCE + pad / 2))
    reach = head_reach(rules)
    extent = Box(spine_x[0] - pad / 2, -reach, spine_x[1] + pad / 2, row_y[1] + width + reach)
    inner = extent.grow(RING_CLEARANCE)
    inner = Box(*(rules.snap(c) for c in (inner.x0, inner.y0, inner.x1, inner.y1)))
    outline = inner.grow(RING_WIDTH + rules.implant_enclosure)
    return Plan(
        name="chopper_in",
        outline=outline,
        offset=(-outline.x0, -outline.y0),
        values=dict(sd=sd, inner=inner, width=width, length=length, pad=pad, track=_track(rules),
                    row_y=row_y, spine_x=spine_x),
    )


def draw_chopper_in(rules, sizes, plan=None):
    plan = plan or plan_chopper_in(rules, sizes)
    v = plan.values
    drawing = Drawing("chopper_in", rules)
    track, pad = v["track"], v["pad"]

    # the inp row and the inn row; turned half a turn about the cell center, each maps onto the
    # other with inp and inn, outp and outn exchanged, so both halves see the same wiring
    rows = []
    for y, nets, gates in ((v["row_y"][0], ["outp", "inp", "outn"], ["ph1", "ph2"]),
                           (v["row_y"][1], ["outp", "inn", "outn"], ["ph2", "ph1"])):
        rows.append(transistor_row(drawing, 0.0, y, "n", v["width"], v["length"], nets, gates, ["bottom", "top"], sd=v["sd"]))
    low, high = rows

    # outputs run through both rows
    for index, net in ((0, "outp"), (2, "outn")):
        bottom, top = low.strips[index], high.strips[index]
        drawing.pin(1, net, Box(bottom.x0, bottom.y0, bottom.x1, top.y1))
    drawing.pin(1, "inp", low.strips[1])
    drawing.pin(1, "inn", high.strips[1])

    # ph2 joins the two inner heads with one block of the first metal, which leaves no notch
    xc = low.strip_x[1]
    yc = rules.snap((low.diffusion.y1 + high.diffusion.y0) / 2)
    lower, upper = low.heads["top"][0][3], high.heads["bottom"][0][3]
    drawing.metal(0, lower.union(upper))
    drawing.pin(1, "ph2", drawing.via_stack(xc, yc, 0, 1)[-1])

    # ph1 climbs a spine on each side, crossing the center on the second metal
    xl, xr = v["spine_x"]
    bottom_head, top_head = low.heads["bottom"][0][3], high.heads["top"][0][3]
    yb, yt = rules.snap(low.head_y["bottom"]), rules.snap(high.head_y["top"])
    drawing.metal(0, Box(xl - pad / 2, bottom_head.y0, bottom_head.x1, bottom_head.y1))
    drawing.metal(0, Box(top_head.x0, top_head.y0, xr + pad / 2, top_head.y1))
    drawing.via_stack(xl, yb, 0, 1)
    drawing.via_stack(xr, yt, 0, 1)
    for x in (xl, xr):
        drawing.via_stack(x, yc, 1, 2)
    drawing.metal(2, Box(xl - pad / 2, yc - track / 2, xr + pad / 2, yc + track / 2))
    drawing.pin(1, "ph1", Box(xl - pad / 2, yb - pad / 2, xl + pad / 2, yc + pad / 2))
    drawing.metal(1, Box(xr - pad / 2, yc - pad / 2, xr + pad / 2, yt + pad / 2))

    # substrate tie
    _, straps = tap_ring(drawing, v["inner"], RING_WIDTH, "p", metal_sides=("top", "bottom"))
    drawing.pin(1, "vss", straps["top"])
    drawing.translate(*plan.offset)
    return drawing


PLANS = {"input_pair": plan_input_pair, "chopper_in": plan_chopper_in}
DRAWERS = {"input_pair": draw_input_pair, "chopper_in": draw_chopper_in}


def _lookup(table, cell):
    try:
        return table[cell]
    except KeyError:
        raise LayoutError(f"no layout generator for cell '{cell}', known are {', '.join(sorted(table))}") from None


def footprint(kit, cell, sizes=None):
    """Outline of a cell in um, from the rules and sizes only."""
    planner = _lookup(PLANS, cell)
    rules = rules_for(kit)
    sizes = sizes_for(kit, cell) if sizes is None else sizes
    plan = planner(rules, sizes)
    o = plan.outline
    return Box(0.0, 0.0, rules.snap(o.width), rules.snap(o.height))


def draw(kit, cell, sizes=None):
    drawer = _lookup(DRAWERS, cell)
    rules = rules_for(kit)
    sizes = sizes_for(kit, cell) if sizes is None else sizes
    return drawer(rules, sizes)
