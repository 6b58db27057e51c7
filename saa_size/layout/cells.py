import importlib

from ..schematic import CELLS
from .primitives import Box, LayoutError
from .rules import rules_for


def module(cell):
    """The layout module of a cell, saa_size.layout.CELL."""
    if cell not in CELLS:
        raise LayoutError(f"no cell '{cell}', known are {', '.join(CELLS)}")
    name = f"{__package__}.{cell}"
    try:
        return importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name != name:
            raise
        raise LayoutError(f"cell {cell} has no layout module yet") from None


def holds(cell):
    """Cells whose footprints this cell's footprint takes in, so that it reads the whole cells table."""
    return tuple(getattr(module(cell), "HOLDS", ()))


def cell_sizes(cell, cells):
    """What the layout of `cell` reads from a sizing's cells table."""
    if not isinstance(cells, dict):
        raise LayoutError(f"the sizing's cells must be a table, got {cells!r}")
    if holds(cell):
        return cells
    if cell not in cells:
        raise LayoutError(f"the sizing has no sizes for cell {cell}")
    return cells[cell]


def is_drawn(cell):
    return hasattr(module(cell), "draw")


def footprint(kit, cell, sizes):
    """Outline of a cell in um, from the rules and sizes only.

    `sizes` is the cell's own table, or the whole cells table for a cell that holds others.
    """
    rules = rules_for(kit)
    box = module(cell).footprint(rules, sizes)
    if not isinstance(box, Box) or abs(box.x0) > 1e-9 or abs(box.y0) > 1e-9:
        raise LayoutError(f"footprint of {cell} is not a box at the origin: {box!r}")
    return Box(0.0, 0.0, rules.snap(box.x1), rules.snap(box.y1))


def draw(kit, cell, sizes):
    rules = rules_for(kit)
    found = module(cell)
    if not hasattr(found, "draw"):
        raise LayoutError(f"cell {cell} is not drawn yet, it has a footprint only")
    return found.draw(rules, sizes)
