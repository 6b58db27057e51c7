from .matching import DUMMY, common_centroid_rows, diffusion_nets
from .placement import (ROUTING_CLEARANCE, RING_WIDTH, Plan, device_group, origin_box, pad, row_gap, spine_pitch,
                        track, track_pitch, well_rings)
from .primitives import Box, Drawing, LayoutError, head_reach, row_length, row_sd, tap_ring, transistor_row

# the tail has a spine on each side, so that both halves see the same wiring
LEFT_SPINES = ("tail", "drain_p", "inp")
RIGHT_SPINES = ("tail", "drain_n", "inn")


def plan(rules, sizes):
    group = device_group(rules, "input_pair", sizes, polarity="p")
    width, length, fingers = group["w_um"], group["l_um"], group["fingers"]
    order = common_centroid_rows(fingers, fingers)
    sd = row_sd(rules, length)
    gates = len(order[0])
    length_x = row_length(gates, length, sd)
    reach = head_reach(rules)
    pad_width = pad(rules)

    # rows and the zone between them, with three tracks spread over each row
    row_y = (0.0, rules.snap(width + row_gap(rules)))
    if width / 4 < track_pitch(rules) - 1e-9:
        raise LayoutError(f"input_pair: finger width {width} um leaves no room for three tracks")

    # spines beside the rows
    pitch = spine_pitch(rules)
    spine_x = {}
    for index, net in enumerate(LEFT_SPINES):
        spine_x.setdefault(net, []).append(rules.snap(-ROUTING_CLEARANCE - pad_width / 2 - index * pitch))
    for index, net in enumerate(RIGHT_SPINES):
        spine_x.setdefault(net, []).append(rules.snap(length_x + ROUTING_CLEARANCE + pad_width / 2 + index * pitch))
    every_x = [x for xs in spine_x.values() for x in xs]
    extent = Box(min(every_x) - pad_width / 2, -reach, max(every_x) + pad_width / 2, row_y[1] + width + reach)

    # n-tap ring, held so that every gate is at least the matching distance from the well edge
    gates_box = Box(sd, 0.0, length_x - sd, row_y[1] + width)
    rings = well_rings(rules, extent, gates_box)
    outline = rings["outline"]
    return Plan(
        name="input_pair",
        outline=outline,
        offset=(-outline.x0, -outline.y0),
        values=dict(order=order, sd=sd, row_y=row_y, spine_x=spine_x, pad=pad_width, track=track(rules),
                    width=width, length=length, **rings),
    )


def footprint(rules, sizes):
    return origin_box(rules, plan(rules, sizes).outline)


def draw(rules, sizes):
    layout = plan(rules, sizes)
    v = layout.values
    width, length, sd, pad_width, track_width = v["width"], v["length"], v["sd"], v["pad"], v["track"]
    drawing = Drawing("input_pair", rules)
    drains = {"A": "drain_p", "B": "drain_n"}
    gate_nets = {"A": "inp", "B": "inn", DUMMY: "vdd"}
    tracks = {}

    def add_track(net, y, x_from, x_to):
        tracks.setdefault(net, []).append(y)
        xs = v["spine_x"][net]
        x0, x1 = min(x_from, *xs) - pad_width / 2, max(x_to, *xs) + pad_width / 2
        drawing.metal(2, Box(x0, y - track_width / 2, x1, y + track_width / 2))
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
            spine = Box(x - pad_width / 2, min(ys) - pad_width / 2, x + pad_width / 2, max(ys) + pad_width / 2)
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
    drawing.translate(*layout.offset)
    return drawing
