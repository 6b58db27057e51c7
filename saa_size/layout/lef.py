import gdstk

from .primitives import LayoutError

POWER = {"vdd": "POWER", "vss": "GROUND"}


def _rectangle(polygon):
    points = polygon.points
    if len(points) != 4:
        return None
    xs = sorted({round(p[0], 4) for p in points})
    ys = sorted({round(p[1], 4) for p in points})
    if len(xs) != 2 or len(ys) != 2:
        return None
    return (xs[0], ys[0], xs[1], ys[1])


def _inside(inner, outer):
    return inner[0] >= outer[0] - 1e-6 and inner[1] >= outer[1] - 1e-6 and inner[2] <= outer[2] + 1e-6 and inner[3] <= outer[3] + 1e-6


def _contains(box, point):
    return box[0] - 1e-6 <= point[0] <= box[2] + 1e-6 and box[1] - 1e-6 <= point[1] <= box[3] + 1e-6


def lef_text(gds_path, rules, cell_name=None):
    """LEF of one drawn cell: its size, a pin per labelled port and every other metal as obstruction."""
    library = gdstk.read_gds(str(gds_path))
    tops = library.top_level()
    if cell_name is not None:
        tops = [c for c in library.cells if c.name == cell_name]
    if len(tops) != 1:
        raise LayoutError(f"{gds_path}: expected one top cell, found {[c.name for c in tops]}")
    cell = tops[0]
    box = cell.bounding_box()
    if box is None:
        raise LayoutError(f"{gds_path}: cell {cell.name} is empty")
    (x0, y0), (x1, y1) = box
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise LayoutError(f"{gds_path}: cell {cell.name} does not start at the origin")

    pins = {}
    obstructions = {}
    for metal in rules.metals:
        drawn, pin_boxes = [], []
        for polygon in cell.polygons:
            layer = (polygon.layer, polygon.datatype)
            if layer not in (metal.layer, metal.pin):
                continue
            rect = _rectangle(polygon)
            if rect is None:
                raise LayoutError(f"{gds_path}: {metal.name} shape is not a rectangle, at {polygon.points[0]}")
            (pin_boxes if layer == metal.pin else drawn).append(rect)
        labels = [l for l in cell.labels if (l.layer, l.texttype) == metal.label]
        for rect in pin_boxes:
            names = {l.text for l in labels if _contains(rect, l.origin)}
            if len(names) != 1:
                raise LayoutError(f"{gds_path}: {metal.name} pin at {rect} carries labels {sorted(names)}")
            pins.setdefault(names.pop(), []).append((metal.name, rect))
        for label in labels:
            if not any(_contains(rect, label.origin) for rect in pin_boxes):
                raise LayoutError(f"{gds_path}: label {label.text} on {metal.name} lies on no pin shape")
        rest = [r for r in drawn if not any(_inside(r, p) for p in pin_boxes)]
        if rest:
            obstructions[metal.name] = rest

    if not pins:
        raise LayoutError(f"{gds_path}: cell {cell.name} has no pins")
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {x1:.3f} BY {y1:.3f} ;",
    ]
    for name in sorted(pins):
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {POWER.get(name, 'SIGNAL')} ;", "    PORT"]
        layer = None
        for metal_name, rect in sorted(pins[name]):
            if metal_name != layer:
                lines.append(f"      LAYER {metal_name} ;")
                layer = metal_name
            lines.append("        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*rect))
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for metal in rules.metals:
        rects = obstructions.get(metal.name)
        if not rects:
            continue
        lines.append(f"    LAYER {metal.name} ;")
        for rect in sorted(set(rects)):
            lines.append("      RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*rect))
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
