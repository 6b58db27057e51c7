from . import chopper_in
from .placement import origin_box


def plan(rules, sizes):
    # the same four nfet_01v8 switches as the input chopper, between the sinks and the NMOS cascodes
    return chopper_in.plan(rules, sizes, name="chopper_fold")


def footprint(rules, sizes):
    return origin_box(rules, plan(rules, sizes).outline)
