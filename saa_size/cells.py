from .devices import Cell, Mosfet
from .kits import Kit
from .layout.matching import common_centroid_rows
from .provisional import sizes_for

PORTS = {
    "input_pair": ("inp", "inn", "drain_p", "drain_n", "tail", "vdd", "vss"),
    "chopper_in": ("inp", "inn", "outp", "outn", "ph1", "ph2", "vss"),
}


def input_pair(kit, sizes=None):
    sizes = sizes_for(kit, "input_pair") if sizes is None else sizes
    common = dict(kit=kit, device=sizes["device"], w_um=sizes["w_um"], l_um=sizes["l_um"])
    fingers = sizes["fingers"]
    devices = [
        Mosfet("pair_p", drain="drain_p", gate="inp", source="tail", body="vdd", fingers=fingers, role="input pair", **common),
        Mosfet("pair_n", drain="drain_n", gate="inn", source="tail", body="vdd", fingers=fingers, role="input pair", **common),
    ]

    # one dummy at each row end, shorted to the drain beside it and held off
    drains = {"A": "drain_p", "B": "drain_n"}
    dummies = {}
    for order in common_centroid_rows(fingers, fingers):
        for neighbour in (order[1], order[-2]):
            dummies[drains[neighbour]] = dummies.get(drains[neighbour], 0) + 1
    for net, count in sorted(dummies.items()):
        devices.append(
            Mosfet(f"dummy_{net}", drain=net, gate="vdd", source=net, body="vdd", fingers=count, role="dummy", **common)
        )
    return Cell("input_pair", PORTS["input_pair"], devices=tuple(devices), provisional=True)


def chopper_in(kit, sizes=None):
    sizes = sizes_for(kit, "chopper_in") if sizes is None else sizes
    common = dict(kit=kit, device=sizes["device"], w_um=sizes["w_um"], l_um=sizes["l_um"], body="vss", role="input chopper")
    devices = (
        Mosfet("straight_p", drain="outp", gate="ph1", source="inp", **common),
        Mosfet("straight_n", drain="outn", gate="ph1", source="inn", **common),
        Mosfet("cross_p", drain="outn", gate="ph2", source="inp", **common),
        Mosfet("cross_n", drain="outp", gate="ph2", source="inn", **common),
    )
    return Cell("chopper_in", PORTS["chopper_in"], devices=devices, provisional=True)


BUILDERS = {"input_pair": input_pair, "chopper_in": chopper_in}


def cell(kit, name, sizes=None):
    if not isinstance(kit, Kit):
        raise TypeError(f"kit must be a Kit, got {kit!r}")
    try:
        builder = BUILDERS[name]
    except KeyError:
        raise ValueError(f"no cell '{name}', known are {', '.join(sorted(BUILDERS))}") from None
    return builder(kit, sizes)
