import importlib

from ..kits import Kit
from .sizes import SizesError

# leaves first, so that every cell's instances are defined before it
CELLS = ("input_pair", "chopper_in", "chopper_fold", "chopper_load", "clock_gen", "bias_gm", "folded_cascode", "chopamp")


def module(name):
    if name not in CELLS:
        raise ValueError(f"no cell '{name}', known are {', '.join(CELLS)}")
    return importlib.import_module(f"{__name__}.{name}")


def ports(name):
    return module(name).PORTS


def cell(kit, name, sizing):
    """The schematic of one cell, from the cell's table in a sizing (see saa_size.design)."""
    if not isinstance(kit, Kit):
        raise TypeError(f"kit must be a Kit, got {kit!r}")
    builder = module(name)
    cells = sizing.get("cells", {}) if isinstance(sizing, dict) else {}
    if name not in cells:
        raise SizesError(f"the sizing has no sizes for cell {name}")
    return builder.schematic(kit, cells[name])


def library(kit, sizing, names=CELLS):
    return {name: cell(kit, name, sizing) for name in names}
