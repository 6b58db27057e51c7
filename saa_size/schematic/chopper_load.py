from ..devices import Cell, Mosfet
from .sizes import mosfet_sizes

PORTS = ("inp", "inn", "outp", "outn", "ph1_b", "ph2_b", "vdd")


def schematic(kit, sizes):
    # PMOS switches, so each phase closes its pair while its inverted clock is low
    group = mosfet_sizes("chopper_load", sizes)
    common = dict(kit=kit, device=group["device"], w_um=group["w_um"], l_um=group["l_um"], fingers=group["fingers"],
                  body="vdd", role="load-node chopper")
    devices = (
        Mosfet("straight_p", drain="outp", gate="ph1_b", source="inp", **common),
        Mosfet("straight_n", drain="outn", gate="ph1_b", source="inn", **common),
        Mosfet("cross_p", drain="outn", gate="ph2_b", source="inp", **common),
        Mosfet("cross_n", drain="outp", gate="ph2_b", source="inn", **common),
    )
    return Cell("chopper_load", PORTS, devices=devices)
