from ..devices import Cell, Instance

PORTS = ("vdd", "vss", "inp", "inn", "out", "clk", "chop_en")


def schematic(kit, sizes):
    instances = (
        Instance("clock", "clock_gen", ("clk", "chop_en", "ph1", "ph1_b", "ph2", "ph2_b", "vdd", "vss")),
        Instance("bias", "bias_gm", ("vbn", "vbp", "vdd", "vss")),
        Instance("chop_in", "chopper_in", ("inp", "inn", "gate_p", "gate_n", "ph1", "ph2", "vss")),
        Instance("core", "folded_cascode", ("gate_p", "gate_n", "out", "ph1", "ph2", "ph1_b", "ph2_b", "vbn", "vbp",
                                            "vdd", "vss")),
    )
    return Cell("chopamp", PORTS, instances=instances)
