from dataclasses import dataclass
from itertools import product

from .kits import Kit


class CornerError(ValueError):
    pass


# the specification's ranges, whose every combination is a crossing
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES_C = (-40.0, 125.0)
SUPPLIES = ("low", "high")
PASSIVES = ("low", "high")

TEMPERATURE_WORDS = {-40.0: "cold", 27.0: "room", 125.0: "hot"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    supply: str
    temp_c: float
    passives: str
    ci: bool

    @property
    def point(self):
        """The gm/ID table point that holds this corner's process and temperature."""
        return point_name(self.process, self.temp_c)

    def supply_v(self, kit):
        if not isinstance(kit, Kit):
            raise CornerError(f"kit must be a Kit, got {kit!r}")
        # rounded, so that the high supply meets the tables' last VDS and VGS exactly
        low, high = kit.supply_range_v
        return round({"low": low, "nominal": kit.supply_v, "high": high}[self.supply], 6)


def point_name(process, temp_c):
    """The table point of a process at one of the tabled temperatures, with tt at 27 C named tt alone."""
    if temp_c not in TEMPERATURE_WORDS:
        raise CornerError(f"no table point at {temp_c:g} C, the tables hold "
                          f"{', '.join(f'{t:g} C' for t in TEMPERATURE_WORDS)}")
    if process == "tt" and temp_c == 27.0:
        return "tt"
    return f"{process}_{TEMPERATURE_WORDS[temp_c]}"


def crossing_name(process, supply, temp_c, passives):
    # rc stands for the res and cap corners of the passives, which move together
    return f"{process}_{TEMPERATURE_WORDS[temp_c]}_{supply}vdd_{passives}rc"


# The specification's two extremes keep the names of the locked limits, and the typical corner
# leads, so that tt is always solved first.
NAMED = {
    ("ss", "low", 125.0, "high"): "ss_hot",
    ("ff", "high", -40.0, "low"): "ff_cold",
}


def grid():
    """The typical corner, then every crossing of the ranges, process slowest."""
    corners = [Corner("tt", "tt", "nominal", 27.0, "nom", ci=True)]
    for process, temp_c, supply, passives in product(PROCESSES, TEMPERATURES_C, SUPPLIES, PASSIVES):
        settings = (process, supply, temp_c, passives)
        name = NAMED.get(settings, crossing_name(*settings))
        corners.append(Corner(name, process, supply, temp_c, passives, ci=settings in NAMED))
    return tuple(corners)


CORNERS = grid()
CI_CORNERS = tuple(corner for corner in CORNERS if corner.ci)
CROSSINGS = tuple(corner for corner in CORNERS if not corner.ci)


def corner(name):
    for found in CORNERS:
        if found.name == name:
            return found
    raise CornerError(f"no corner '{name}', known are {', '.join(c.name for c in CORNERS)}")
