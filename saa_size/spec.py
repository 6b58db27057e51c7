import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .corners import CROSSINGS
from .kits import Kit


class SpecError(ValueError):
    pass


# section, key, lowest and highest accepted value
AMPLIFIER = {
    "load_pf": (0.01, 100.0),
    "clk_mhz": (0.01, 1000.0),
    "source_resistance_kohm": (0.0, 1000.0),
    "feedback_factor": (0.001, 1.0),
}
KIT = {
    "supply_v": (0.5, 5.0),
    "input_common_mode_v": (0.0, 5.0),
    "output_fraction": (0.05, 0.95),
}
ROWS = {
    "gain_db": (0.0, 200.0),
    "ugb_mhz": (0.001, 10000.0),
    "phase_margin_deg": (0.0, 90.0),
    "gain_margin_db": (0.0, 100.0),
    "supply_current_ua": (0.1, 100000.0),
    "area_um2": (1.0, 1e8),
    "offset_chopped_uv": (0.1, 1e6),
    "ripple_unity_gain_uv": (0.1, 1e6),
    "raw_offset_uv": (0.1, 1e6),
}
MARGINS = {
    "gain_db": (0.0, 40.0),
    "ugb_ratio": (1.0, 10.0),
    "phase_margin_deg": (0.0, 45.0),
    "gain_margin_db": (0.0, 40.0),
    "supply_current_ratio": (1.0, 10.0),
    "saturation_v": (0.0, 1.0),
    "window_v": (0.0, 1.0),
    "offset_ratio": (1.0, 10.0),
}


@dataclass(frozen=True)
class KitSpec:
    supply_v: float
    input_common_mode_v: float
    output_fraction: float

    @property
    def output_v(self):
        return self.output_fraction * self.supply_v


@dataclass(frozen=True)
class Spec:
    source: str
    load_pf: float
    clk_mhz: float
    source_resistance_kohm: float
    feedback_factor: float
    kits: dict
    rows: dict
    margins: dict
    # the crossings that the search holds for every candidate, by name
    held_crossings: tuple = ()

    @property
    def chop_hz(self):
        # the divider in clock_gen halves clk
        return self.clk_mhz * 1e6 / 2

    def for_kit(self, kit):
        if not isinstance(kit, Kit):
            raise SpecError(f"kit must be a Kit, got {kit!r}")
        if kit.value not in self.kits:
            raise SpecError(f"{self.source}: no [kit.{kit.value}] section")
        return self.kits[kit.value]

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise SpecError(f"cannot read the specification {path}: {error.strerror}") from None
        try:
            data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise SpecError(f"{path}: not a readable TOML file ({error})") from None
        return cls.from_table(data, str(path))

    @classmethod
    def from_table(cls, data, source="specification"):
        unknown = sorted(set(data) - {"amplifier", "kit", "rows", "margins", "search"})
        if unknown:
            raise SpecError(f"{source}: unknown section {unknown[0]}")
        amplifier = _section(data, "amplifier", AMPLIFIER, source)
        rows = _section(data, "rows", ROWS, source)
        margins = _section(data, "margins", MARGINS, source)
        kits = data.get("kit")
        if not isinstance(kits, dict) or not kits:
            raise SpecError(f"{source}: missing section [kit.NAME]")
        parsed = {}
        for name, table in kits.items():
            try:
                kit = Kit.from_name(name)
            except ValueError as error:
                raise SpecError(f"{source}: [kit.{name}]: {error}") from None
            values = _section(kits, name, KIT, source, label=f"kit.{name}")
            if abs(values["supply_v"] - kit.supply_v) > 0.01 * kit.supply_v:
                raise SpecError(
                    f"{source}: kit.{name}.supply_v of {values['supply_v']} V is not the kit's {kit.supply_v} V supply"
                )
            if not values["input_common_mode_v"] < values["supply_v"]:
                raise SpecError(
                    f"{source}: kit.{name}.input_common_mode_v of {values['input_common_mode_v']} V "
                    f"is not below the supply"
                )
            parsed[name] = KitSpec(**values)
        held = _held_crossings(data.get("search", {}), source)
        return cls(source=source, kits=parsed, rows=rows, margins=margins, held_crossings=held, **amplifier)


def _held_crossings(table, source):
    if not isinstance(table, dict):
        raise SpecError(f"{source}: search must be a section, [search]")
    if unknown := sorted(set(table) - {"held_crossings"}):
        raise SpecError(f"{source}: unknown field search.{unknown[0]}")
    names = table.get("held_crossings", [])
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise SpecError(f"{source}: search.held_crossings must be a list of crossing names")
    known = {corner.name for corner in CROSSINGS}
    for name in names:
        if name not in known:
            raise SpecError(f"{source}: search.held_crossings names '{name}', which is no crossing of the grid")
    if len(set(names)) != len(names):
        raise SpecError(f"{source}: search.held_crossings names a crossing twice")
    return tuple(names)


def _section(data, name, fields, source, label=None):
    label = label or name
    table = data.get(name)
    if not isinstance(table, dict):
        raise SpecError(f"{source}: missing section [{label}]")
    unknown = sorted(set(table) - set(fields))
    if unknown:
        raise SpecError(f"{source}: unknown field {label}.{unknown[0]}")
    values = {}
    for key, (low, high) in fields.items():
        if key not in table:
            raise SpecError(f"{source}: missing field {label}.{key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"{source}: field {label}.{key} must be a number, got {value!r}")
        if not low <= value <= high:
            raise SpecError(f"{source}: field {label}.{key} of {value} lies outside {low} to {high}")
        values[key] = float(value)
    return values
