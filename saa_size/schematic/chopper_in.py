from ..devices import Cell, Mosfet
from .sizes import mosfet_sizes

PORTS = ("inp", "inn", "outp", "outn", "ph1", "ph2", "vss")


def chopper(kit, name, ports, sizes, body, role):
    """Four switches: the first phase joins inp to outp and inn to outn, the second crosses them."""
    group = mosfet_sizes(name, sizes)
    common = dict(kit=kit, device=group["device"], w_um=group["w_um"], l_um=group["l_um"], fingers=group["fingers"],
                  body=body, role=role)
    straight, crossed = ports[4], ports[5]
    devices = (
        Mosfet("straight_p", drain="outp", gate=straight, source="inp", **common),
        Mosfet("straight_n", drain="outn", gate=straight, source="inn", **common),
        Mosfet("cross_p", drain="outn", gate=crossed, source="inp", **common),
        Mosfet("cross_n", drain="outp", gate=crossed, source="inn", **common),
    )
    return Cell(name, ports, devices=devices)


def schematic(kit, sizes):
    return chopper(kit, "chopper_in", PORTS, sizes, "vss", "input chopper")
