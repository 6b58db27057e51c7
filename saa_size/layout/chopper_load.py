from . import chopper_in
from .placement import Plan, origin_box, well_rings


def plan(rules, sizes):
    # the switch rows of the input chopper made of PMOS switches, in an n-well whose n-tap ring
    # is held the matching distance from every gate, with a p-tap ring outside the well
    values = chopper_in.core(rules, "chopper_load", sizes, "p")
    rings = well_rings(rules, values["extent"], values["gates"])
    outline = rings["outline"]
    return Plan(name="chopper_load", outline=outline, offset=(-outline.x0, -outline.y0), values=dict(values, **rings))


def footprint(rules, sizes):
    return origin_box(rules, plan(rules, sizes).outline)
