from .chopper_in import chopper

PORTS = ("inp", "inn", "outp", "outn", "ph1_b", "ph2_b", "vdd")


def schematic(kit, sizes):
    # PMOS switches, so each phase closes its pair while its inverted clock is low
    return chopper(kit, "chopper_load", PORTS, sizes, "vdd", "load-node chopper")
