from ..devices import Cell, Mosfet
from ..layout.matching import common_centroid_rows
from .sizes import mosfet_sizes

PORTS = ("inp", "inn", "drain_p", "drain_n", "tail", "vdd", "vss")


def schematic(kit, sizes):
    group = mosfet_sizes("input_pair", sizes)
    common = dict(kit=kit, device=group["device"], w_um=group["w_um"], l_um=group["l_um"])
    fingers = group["fingers"]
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
    return Cell("input_pair", PORTS, devices=tuple(devices))
