from .placement import (ROUTING_CLEARANCE, RING_WIDTH, Plan, device_group, origin_box, pad, row_gap, substrate_ring,
                        track, track_offsets)
from .primitives import Box, Drawing, head_reach, row_length, row_sd, tap_ring, transistor_row


def row_nets(fingers, middle):
    """Diffusion nets of one row of a switch pair, the input `middle` at the center.

    The straight switch takes the left half, the crossed one the right half, and the fingers of
    each alternate between the input and their output.
    """
    nets = []
    for column in range(2 * fingers + 1):
        distance = column - fingers
        if distance % 2 == 0:
            nets.append(middle)
        else:
            nets.append("outp" if distance < 0 else "outn")
    return nets


def core(rules, owner, sizes, polarity):
    """Rows, spines and extent of the four switches, with the row origin at (0, 0)."""
    group = device_group(rules, owner, sizes, polarity=polarity)
    width, length, fingers = group["w_um"], group["l_um"], group["fingers"]
    sd = row_sd(rules, length, heads_repeat=fingers > 1)
    length_x = row_length(2 * fingers, length, sd)
    pad_width = pad(rules)

    # the input net joins its strips on one track, each output on another beside it
    count = (1 if fingers > 1 else 0) + (1 if fingers > 2 else 0)
    offsets = track_offsets(rules, width, count)
    row_y = (0.0, rules.snap(width + row_gap(rules)))
    spine_x = (rules.snap(-ROUTING_CLEARANCE - pad_width / 2),
               rules.snap(length_x + ROUTING_CLEARANCE + pad_width / 2))
    reach = head_reach(rules)
    extent = Box(spine_x[0] - pad_width / 2, -reach, spine_x[1] + pad_width / 2, row_y[1] + width + reach)
    gates = Box(sd, 0.0, length_x - sd, row_y[1] + width)
    return dict(sd=sd, width=width, length=length, fingers=fingers, pad=pad_width, track=track(rules),
                offsets=offsets, row_y=row_y, spine_x=spine_x, extent=extent, gates=gates)


def plan(rules, sizes, name="chopper_in"):
    values = core(rules, name, sizes, "n")
    inner, outline = substrate_ring(rules, values["extent"])
    return Plan(name=name, outline=outline, offset=(-outline.x0, -outline.y0), values=dict(values, inner=inner))


def footprint(rules, sizes):
    return origin_box(rules, plan(rules, sizes).outline)


def draw(rules, sizes, name="chopper_in"):
    layout = plan(rules, sizes, name)
    v = layout.values
    drawing = Drawing(name, rules)
    track_width, pad_width, fingers, width = v["track"], v["pad"], v["fingers"], v["width"]

    # the inp row and the inn row; turned half a turn about the cell center, each maps onto the
    # other with inp and inn, outp and outn exchanged, so both halves see the same wiring
    heads = ["bottom"] * fingers + ["top"] * fingers
    rows = []
    for y, middle, gates in ((v["row_y"][0], "inp", ["ph1"] * fingers + ["ph2"] * fingers),
                             (v["row_y"][1], "inn", ["ph2"] * fingers + ["ph1"] * fingers)):
        rows.append(transistor_row(drawing, 0.0, y, "n", width, v["length"], row_nets(fingers, middle), gates,
                                   heads, sd=v["sd"]))
    low, high = rows

    # outputs run through both rows, each with its pin on the column next to the center
    nearest = {"outp": fingers - 1, "outn": fingers + 1}
    for column, net in enumerate(low.strip_nets):
        if net not in nearest:
            continue
        bottom, top = low.strips[column], high.strips[column]
        column_box = Box(bottom.x0, bottom.y0, bottom.x1, top.y1)
        if column == nearest[net]:
            drawing.pin(1, net, column_box)
        else:
            drawing.metal(1, column_box)
    drawing.pin(1, "inp", low.strips[fingers])
    drawing.pin(1, "inn", high.strips[fingers])

    # tracks over the rows, the inn row's being the image of the inp row's
    for row, offsets in ((low, v["offsets"]), (high, [width - o for o in v["offsets"]])):
        y0 = row.diffusion.y0
        for slot, offset in enumerate(offsets):
            y = rules.snap(y0 + offset)
            if slot == 0:
                groups = [[x for x, n in zip(row.strip_x, row.strip_nets) if n in ("inp", "inn")]]
            else:
                groups = [[x for x, n in zip(row.strip_x, row.strip_nets) if n == net] for net in ("outp", "outn")]
            for xs in groups:
                if len(xs) < 2:
                    continue
                for x in xs:
                    drawing.via_stack(x, y, 1, 2)
                drawing.metal(2, Box(min(xs) - pad_width / 2, y - track_width / 2, max(xs) + pad_width / 2,
                                     y + track_width / 2))

    # ph2 joins the inner heads of both rows with one shape of the first metal
    xc = low.strip_x[fingers]
    yc = rules.snap((low.diffusion.y1 + high.diffusion.y0) / 2)
    lower, upper = low.heads["top"], high.heads["bottom"]
    drawing.metal(0, lower[0][3].union(upper[-1][3]))
    for found in (lower, upper):
        drawing.metal(0, found[0][3].union(found[-1][3]))
    drawing.pin(1, "ph2", drawing.via_stack(xc, yc, 0, 1)[-1])

    # ph1 climbs a spine on each side, crossing the center on the second metal
    xl, xr = v["spine_x"]
    bottom_heads, top_heads = low.heads["bottom"], high.heads["top"]
    bottom_bus = bottom_heads[0][3].union(bottom_heads[-1][3])
    top_bus = top_heads[0][3].union(top_heads[-1][3])
    yb, yt = rules.snap(low.head_y["bottom"]), rules.snap(high.head_y["top"])
    drawing.metal(0, Box(xl - pad_width / 2, bottom_bus.y0, bottom_bus.x1, bottom_bus.y1))
    drawing.metal(0, Box(top_bus.x0, top_bus.y0, xr + pad_width / 2, top_bus.y1))
    drawing.via_stack(xl, yb, 0, 1)
    drawing.via_stack(xr, yt, 0, 1)
    for x in (xl, xr):
        drawing.via_stack(x, yc, 1, 2)
    drawing.metal(2, Box(xl - pad_width / 2, yc - track_width / 2, xr + pad_width / 2, yc + track_width / 2))
    drawing.pin(1, "ph1", Box(xl - pad_width / 2, yb - pad_width / 2, xl + pad_width / 2, yc + pad_width / 2))
    drawing.metal(1, Box(xr - pad_width / 2, yc - pad_width / 2, xr + pad_width / 2, yt + pad_width / 2))

    # substrate tie
    _, straps = tap_ring(drawing, v["inner"], RING_WIDTH, "p", metal_sides=("top", "bottom"))
    drawing.pin(1, "vss", straps["top"])
    drawing.translate(*layout.offset)
    return drawing
