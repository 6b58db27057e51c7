from dataclasses import dataclass

from .kits import Kit


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    supply: str
    temp_c: float
    passives: str
    ci: bool
    binds: str = ""

    @property
    def point(self):
        """The gm/ID table point that holds this corner's process and temperature."""
        if self.process == "tt":
            return "tt"
        return f"{self.process}_{'hot' if self.temp_c > 27 else 'cold'}"

    def supply_v(self, kit):
        if not isinstance(kit, Kit):
            raise CornerError(f"kit must be a Kit, got {kit!r}")
        # rounded, so that the high supply meets the tables' last VDS and VGS exactly
        low, high = kit.supply_range_v
        return round({"low": low, "nominal": kit.supply_v, "high": high}[self.supply], 6)


# the three corners of the locked limits, then the crossings that are run outside CI
CORNERS = (
    Corner("tt", "tt", "nominal", 27.0, "nom", ci=True),
    Corner("ss_hot", "ss", "low", 125.0, "high", ci=True),
    Corner("ff_cold", "ff", "high", -40.0, "low", ci=True),
    Corner("slow_cold", "ss", "low", -40.0, "high", ci=False, binds="output window, mirror node, pair headroom"),
    Corner("fast_hot_low_supply", "ff", "low", 125.0, "low", ci=False,
           binds="load node between the sources and the diode-side cascode"),
    Corner("slow_hot_low_passives", "ss", "low", 125.0, "low", ci=False, binds="supply current"),
    Corner("fast_hot_low_passives", "ff", "high", 125.0, "low", ci=False, binds="supply current"),
    Corner("fast_cold_high_passives", "ff", "high", -40.0, "high", ci=False, binds="phase margin, bias spread"),
)
CI_CORNERS = tuple(corner for corner in CORNERS if corner.ci)


def corner(name):
    for found in CORNERS:
        if found.name == name:
            return found
    raise CornerError(f"no corner '{name}', known are {', '.join(c.name for c in CORNERS)}")
