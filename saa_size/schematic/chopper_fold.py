from .chopper_in import chopper

PORTS = ("inp", "inn", "outp", "outn", "ph1", "ph2", "vss")


def schematic(kit, sizes):
    return chopper(kit, "chopper_fold", PORTS, sizes, "vss", "folded-node chopper")
