from ..devices import Cell, Mosfet
from .sizes import mosfet_sizes

PORTS = ("inp", "inn", "outp", "outn", "ph1", "ph2", "vss")


def schematic(kit, sizes):
    group = mosfet_sizes("chopper_in", sizes)
    common = dict(kit=kit, device=group["device"], w_um=group["w_um"], l_um=group["l_um"], fingers=group["fingers"],
                  body="vss", role="input chopper")
    devices = (
        Mosfet("straight_p", drain="outp", gate="ph1", source="inp", **common),
        Mosfet("straight_n", drain="outn", gate="ph1", source="inn", **common),
        Mosfet("cross_p", drain="outn", gate="ph2", source="inp", **common),
        Mosfet("cross_n", drain="outp", gate="ph2", source="inn", **common),
    )
    return Cell("chopper_in", PORTS, devices=devices)
