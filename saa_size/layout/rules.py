import functools
import importlib
from dataclasses import dataclass

from ..kits import Kit


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Metal:
    name: str
    layer: tuple
    pin: tuple
    label: tuple
    width: float
    space: float
    area: float


@dataclass(frozen=True)
class Cut:
    name: str
    layer: tuple
    size: float
    space: float
    below_enclosure: float
    above_enclosure: float
    below_side: float
    above_side: float


@dataclass(frozen=True)
class Rules:
    kit: str
    grid: float
    layers: dict
    metals: tuple
    cuts: tuple
    diff_width: float
    diff_space: float
    poly_width: float
    poly_space: float
    poly_endcap: float
    diff_past_poly: float
    poly_to_diff: float
    contact_size: float
    contact_space: float
    contact_diff_enclosure: float
    contact_tap_enclosure: float
    contact_to_gate: float
    poly_contact_to_diff: float
    poly_contact_enclosure: float
    npc_enclosure: float
    npc_space: float
    first_metal_contact_enclosure: float
    well_width: float
    well_space: float
    well_pdiff_enclosure: float
    well_ntap_enclosure: float
    ndiff_to_well: float
    ptap_to_well: float
    implant_enclosure: float
    implant_width: float
    lvt_gate_enclosure: float
    lvt_space: float
    lvt_to_gate: float
    capm_width: float
    capm_space: float
    capm_plate_enclosure: float
    capm_plate_space: float
    capm_via_enclosure: float
    resistor_head: float
    resistor_implant_enclosure: float
    resistor_implant_space: float
    resistor_to_diff: float
    matching_gate_to_well_edge: float

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise RuleError(f"kit {self.kit} has no layer '{name}'") from None

    def metal(self, index):
        if not 0 <= index < len(self.metals):
            raise RuleError(f"kit {self.kit} has no metal level {index}")
        return self.metals[index]

    def cut(self, index):
        if not 0 <= index < len(self.cuts):
            raise RuleError(f"kit {self.kit} has no cut above metal level {index}")
        return self.cuts[index]

    def snap(self, value):
        steps = round(value / self.grid)
        return round(steps * self.grid, 6)

    def snap_up(self, value):
        steps = -(-round(value / self.grid, 6) // 1)
        return round(steps * self.grid, 6)


# rule table module of each kit that has layout rules
TABLES = {Kit.SKY130: "sky130a"}


def _build(kit, table):
    try:
        return Rules(
            kit=kit.value,
            grid=table.GRID,
            layers=dict(table.LAYERS),
            metals=tuple(Metal(**metal) for metal in table.METALS),
            cuts=tuple(Cut(**cut) for cut in table.CUTS),
            **table.RULES,
        )
    except (AttributeError, TypeError) as error:
        raise RuleError(f"rule table {table.__name__} of kit {kit.value} is malformed: {error}") from None


_LOADED = {}


def memoized(function):
    """Keep each result of a pure function of the rules and of numbers, by rules object and arguments.

    The footprint functions ask the same rule arithmetic many thousand times in a sizing, and Rules,
    which holds a dict, cannot key a functools cache.
    """
    found = {}

    @functools.wraps(function)
    def wrapper(rules, *args, **options):
        key = (id(rules), args, tuple(sorted(options.items())))
        if key not in found:
            # the rules are kept beside the result, so that their id is not reused
            found[key] = (rules, function(rules, *args, **options))
        return found[key][1]

    return wrapper


def rules_for(kit):
    """Layout rules of a kit, built from its rule table."""
    if kit not in TABLES:
        raise RuleError(f"no layout rules for kit {getattr(kit, 'value', kit)} yet")
    if kit not in _LOADED:
        _LOADED[kit] = _build(kit, importlib.import_module(f"{__package__}.{TABLES[kit]}"))
    return _LOADED[kit]
