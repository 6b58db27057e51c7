from dataclasses import dataclass, field

import gdstk

from .rules import memoized


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if not (self.x1 > self.x0 and self.y1 > self.y0):
            raise LayoutError(f"empty or inverted box {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


@memoized
def pad_side(rules, level, bottom, top):
    """Side of a square landing pad on metal level `level` of a via stack from bottom to top."""
    metal = rules.metal(level)
    side = metal.width
    if level > bottom:
        cut = rules.cut(level - 1)
        side = max(side, cut.size + 2 * cut.above_enclosure)
    if level < top:
        cut = rules.cut(level)
        side = max(side, cut.size + 2 * cut.below_enclosure)
    return rules.snap_up(max(side, metal.area ** 0.5))


def around(x, y, width, height):
    return Box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


class Drawing:
    def __init__(self, name, rules):
        self.rules = rules
        self.cell = gdstk.Cell(name)

    def rect(self, layer, box):
        if isinstance(layer, str):
            layer = self.rules.layer(layer)
        snap = self.rules.snap
        x0, y0, x1, y1 = snap(box.x0), snap(box.y0), snap(box.x1), snap(box.y1)
        if not (x1 > x0 and y1 > y0):
            raise LayoutError(f"box {box} vanishes on the {self.rules.grid} um grid")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return Box(x0, y0, x1, y1)

    def metal(self, level, box):
        metal = self.rules.metal(level)
        if box.width < metal.width - 1e-9 or box.height < metal.width - 1e-9:
            raise LayoutError(f"{metal.name} box {box} is narrower than {metal.width} um")
        return self.rect(metal.layer, box)

    def cuts(self, layer, region, size, space, along="both"):
        """Fill a region with a centered array of square cuts and return their centers."""
        pitch = size + space
        columns = int((region.width - size) / pitch + 1e-6) + 1 if region.width >= size - 1e-9 else 0
        rows = int((region.height - size) / pitch + 1e-6) + 1 if region.height >= size - 1e-9 else 0
        if along == "x":
            rows = min(rows, 1)
        elif along == "y":
            columns = min(columns, 1)
        if columns < 1 or rows < 1:
            raise LayoutError(f"no {size} um cut fits in {region}")
        cx, cy = region.center
        x_first = cx - (columns - 1) * pitch / 2
        y_first = cy - (rows - 1) * pitch / 2
        centers = []
        for column in range(columns):
            for row in range(rows):
                x = self.rules.snap(x_first + column * pitch)
                y = self.rules.snap(y_first + row * pitch)
                self.rect(layer, around(x, y, size, size))
                centers.append((x, y))
        return centers

    def via_stack(self, x, y, bottom, top):
        """Cuts and landing pads from metal level bottom up to top, centered on (x, y)."""
        if top <= bottom:
            raise LayoutError(f"via stack from level {bottom} to level {top} goes nowhere")
        pads = []
        for level in range(bottom, top):
            cut = self.rules.cut(level)
            self.rect(cut.layer, around(x, y, cut.size, cut.size))
        for level in range(bottom, top + 1):
            side = pad_side(self.rules, level, bottom, top)
            pads.append(self.metal(level, around(x, y, side, side)))
        return pads

    def translate(self, dx, dy):
        for polygon in self.cell.polygons:
            polygon.translate(dx, dy)
        for label in self.cell.labels:
            x, y = label.origin
            label.origin = (self.rules.snap(x + dx), self.rules.snap(y + dy))

    def pin(self, level, net, box):
        metal = self.rules.metal(level)
        drawn = self.metal(level, box)
        self.rect(metal.pin, drawn)
        x, y = drawn.center
        self.cell.add(gdstk.Label(net, (self.rules.snap(x), self.rules.snap(y)), layer=metal.label[0], texttype=metal.label[1]))
        return drawn

    def bounding_box(self):
        box = self.cell.bounding_box()
        if box is None:
            raise LayoutError(f"cell {self.cell.name} is empty")
        (x0, y0), (x1, y1) = box
        return Box(x0, y0, x1, y1)

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(str(path))


@dataclass
class Row:
    """Placed geometry of a row of fingers, in cell coordinates."""

    diffusion: Box
    strips: list
    strip_x: list
    strip_nets: list
    gate_x: list
    heads: dict = field(default_factory=dict)
    head_y: dict = field(default_factory=dict)


def row_length(fingers, gate_length, sd_width):
    return (fingers + 1) * sd_width + fingers * gate_length


@memoized
def head_reach(rules):
    """Distance from the diffusion edge to the outer edge of a gate head's first metal."""
    return head_gap(rules) + rules.contact_size + rules.first_metal_contact_enclosure


@memoized
def head_gap(rules):
    # room for the contact-to-diffusion rule and for first-metal spacing between a head and the strips
    enclosure = rules.first_metal_contact_enclosure
    strips = 2 * enclosure - rules.contact_diff_enclosure + rules.metal(0).space
    return rules.snap_up(max(rules.poly_contact_to_diff, strips))


@memoized
def sd_width(rules):
    # 0.05 um above the contact rules, so that via pads on neighbouring strips keep their spacing
    # at the kit's shortest gate
    return rules.snap_up(rules.contact_size + 2 * max(rules.contact_to_gate, rules.contact_diff_enclosure) + 0.05)


def head_pad_width(rules, length):
    return max(length, rules.contact_size + 2 * rules.poly_contact_enclosure)


@memoized
def row_sd(rules, length, heads_repeat=True):
    """Source/drain width of a row at gate length `length`.

    Where neighbouring fingers put their heads on the same side, the diffusion widens until the two
    head pads keep the poly spacing, which binds below about 0.2 um of gate length.
    """
    sd = sd_width(rules)
    if heads_repeat:
        sd = max(sd, rules.snap_up(head_pad_width(rules, length) + rules.poly_space - length))
    return sd


def transistor_row(drawing, x, y, polarity, width, length, diffusion_nets, gate_nets, heads, sd=None):
    """Draw one diffusion with len(gate_nets) fingers and return its geometry.

    heads gives, per finger, 'top' or 'bottom' for the gate contact. Diffusion regions all have the
    same width, so every finger sees equal diffusion extension on both sides.
    """
    rules = drawing.rules
    if polarity not in ("n", "p"):
        raise LayoutError(f"polarity must be 'n' or 'p', got {polarity!r}")
    fingers = len(gate_nets)
    if fingers < 1:
        raise LayoutError("a row needs at least one finger")
    if len(diffusion_nets) != fingers + 1:
        raise LayoutError(f"{fingers} fingers need {fingers + 1} diffusion nets, got {len(diffusion_nets)}")
    if len(heads) != fingers or any(side not in ("top", "bottom") for side in heads):
        raise LayoutError(f"heads must give 'top' or 'bottom' for each of {fingers} fingers, got {heads!r}")
    if width < rules.diff_width - 1e-9 or length < rules.poly_width - 1e-9:
        raise LayoutError(f"finger of W {width} um and L {length} um is below the kit minimum")
    sd = sd or sd_width(rules)
    total = row_length(fingers, length, sd)
    diffusion = drawing.rect("diff", Box(x, y, x + total, y + width))
    implant = "pplus" if polarity == "p" else "nplus"
    drawing.rect(implant, diffusion.grow(rules.implant_enclosure))

    # source and drain strips
    strips, strip_x = [], []
    contact_region_height = width - 2 * rules.contact_diff_enclosure
    for index in range(fingers + 1):
        cx = x + index * (sd + length) + sd / 2
        region = around(cx, y + width / 2, rules.contact_size, contact_region_height)
        centers = drawing.cuts("contact", region, rules.contact_size, rules.contact_space, along="y")
        low = min(c[1] for c in centers) - rules.contact_size / 2
        high = max(c[1] for c in centers) + rules.contact_size / 2
        local = rules.metal(0)
        drawing.metal(0, Box(cx - local.width / 2, low - rules.first_metal_contact_enclosure,
                             cx + local.width / 2, high + rules.first_metal_contact_enclosure))
        mcon = rules.cut(0)
        mcon_centers = drawing.cuts(mcon.layer, around(cx, (low + high) / 2, mcon.size, high - low),
                                    mcon.size, mcon.space, along="y")
        m_low = min(c[1] for c in mcon_centers) - mcon.size / 2 - mcon.above_enclosure
        m_high = max(c[1] for c in mcon_centers) + mcon.size / 2 + mcon.above_enclosure
        via = rules.cut(1)
        strip_width = max(rules.metal(1).width, via.size + 2 * via.below_side, mcon.size + 2 * mcon.above_side)
        strips.append(drawing.metal(1, Box(cx - strip_width / 2, m_low, cx + strip_width / 2, m_high)))
        strip_x.append(rules.snap(cx))

    # gates and their heads
    gap = head_gap(rules)
    pad_width = head_pad_width(rules, length)
    previous = {}
    gate_x = []
    head_boxes = {"top": [], "bottom": []}
    row = Row(diffusion=diffusion, strips=strips, strip_x=strip_x, strip_nets=list(diffusion_nets), gate_x=gate_x)
    for index, (net, side) in enumerate(zip(gate_nets, heads)):
        gx = x + sd + index * (sd + length) + length / 2
        gate_x.append(rules.snap(gx))
        if side == "top":
            contact_y0 = y + width + gap
            contact_y1 = contact_y0 + rules.contact_size
            poly = Box(gx - length / 2, y - rules.poly_endcap, gx + length / 2, contact_y0)
            pad = Box(gx - pad_width / 2, contact_y0 - rules.poly_contact_enclosure,
                      gx + pad_width / 2, contact_y1 + rules.poly_contact_enclosure)
        else:
            contact_y1 = y - gap
            contact_y0 = contact_y1 - rules.contact_size
            poly = Box(gx - length / 2, contact_y1, gx + length / 2, y + width + rules.poly_endcap)
            pad = Box(gx - pad_width / 2, contact_y0 - rules.poly_contact_enclosure,
                      gx + pad_width / 2, contact_y1 + rules.poly_contact_enclosure)
        if side in previous and previous[side][0] == index - 1:
            if pad.x0 - previous[side][1].x1 < rules.poly_space - 1e-9:
                raise LayoutError(f"gate heads of fingers {index - 1} and {index} on the {side} are too close")
        previous[side] = (index, pad)
        drawing.rect("poly", poly)
        drawing.rect("poly", pad)
        region = Box(gx - pad_width / 2 + rules.poly_contact_enclosure, contact_y0,
                     gx + pad_width / 2 - rules.poly_contact_enclosure, contact_y1)
        centers = drawing.cuts("contact", region, rules.contact_size, rules.contact_space, along="x")
        contacts = Box(min(c[0] for c in centers) - rules.contact_size / 2, contact_y0,
                       max(c[0] for c in centers) + rules.contact_size / 2, contact_y1)
        local = drawing.metal(0, contacts.grow(rules.first_metal_contact_enclosure))
        head_boxes[side].append((index, net, contacts, local))
        row.head_y[side] = (contact_y0 + contact_y1) / 2

    # nitride cut over each zone of heads
    for side, found in head_boxes.items():
        if found:
            x0 = min(h[2].x0 for h in found)
            x1 = max(h[2].x1 for h in found)
            y0, y1 = found[0][2].y0, found[0][2].y1
            drawing.rect("npc", Box(x0, y0, x1, y1).grow(rules.npc_enclosure))
    row.heads = head_boxes
    return row


def tap_ring(drawing, inner, width, polarity, metal_sides=()):
    """A closed tap ring whose inner edge is `inner`, with contacts and first metal on every side.

    metal_sides names the sides ('top', 'bottom', 'left', 'right') that also carry the second metal
    over a row of cuts, for a pin or a strap.
    """
    rules = drawing.rules
    if width < rules.contact_size + 2 * rules.contact_tap_enclosure - 1e-9:
        raise LayoutError(f"tap ring of {width} um cannot hold a contact")
    outer = inner.grow(width)
    sides = {
        "bottom": Box(outer.x0, outer.y0, outer.x1, inner.y0),
        "top": Box(outer.x0, inner.y1, outer.x1, outer.y1),
        "left": Box(outer.x0, inner.y0, inner.x0, inner.y1),
        "right": Box(inner.x1, inner.y0, outer.x1, inner.y1),
    }
    for side in sides.values():
        drawing.rect("tap", side)
        drawing.metal(0, side)
    implant = "nplus" if polarity == "n" else "pplus"
    for side in sides.values():
        drawing.rect(implant, side.grow(rules.implant_enclosure))

    # contacts stay clear of the corners so that the cut arrays of two sides never meet
    margin = rules.contact_tap_enclosure
    for name, side in sides.items():
        if name in ("bottom", "top"):
            region = Box(inner.x0, side.y0 + margin, inner.x1, side.y1 - margin)
            drawing.cuts("contact", region, rules.contact_size, rules.contact_space, along="x")
        else:
            region = Box(side.x0 + margin, inner.y0 + margin, side.x1 - margin, inner.y1 - margin)
            drawing.cuts("contact", region, rules.contact_size, rules.contact_space, along="y")
    straps = {}
    mcon = rules.cut(0)
    for name in metal_sides:
        side = sides[name]
        if name in ("bottom", "top"):
            region = Box(inner.x0, side.y0, inner.x1, side.y1)
            cut_region = around(*region.center, region.width - 2 * mcon.above_enclosure, mcon.size)
            drawing.cuts(mcon.layer, cut_region, mcon.size, mcon.space, along="x")
        else:
            region = Box(side.x0, inner.y0, side.x1, inner.y1)
            cut_region = around(*region.center, mcon.size, region.height - 2 * mcon.above_enclosure)
            drawing.cuts(mcon.layer, cut_region, mcon.size, mcon.space, along="y")
        straps[name] = drawing.metal(1, region)
    return outer, straps
