from ..devices import Capacitor, Cell, Instance, Mosfet
from .sizes import SizesError, group

PORTS = ("gate_p", "gate_n", "out", "ph1", "ph2", "ph1_b", "ph2_b", "vbn", "vbp", "vdd", "vss")

# device groups of the core, each with its drain, gate, source and body on the left side; the right
# side takes the same devices with _l turned to _r, and the cascode drain joins the mirror gate on
# the left and the output on the right
GROUPS = {
    "tail": ("tail", "vbp", "vdd", "vdd"),
    "sink": ("sink_l", "vbn", "vss", "vss"),
    "ncasc": ("drain_l", "ngate_l", "fold_l", "vss"),
    "pcasc": ("drain_l", "pgate_l", "load_l", "vdd"),
    "source": ("source_l", "mirror", "vdd", "vdd"),
    "nboost": ("ngate_l", "fold_l", "vss", "vss"),
    "nboost_load": ("ngate_l", "vbp", "vdd", "vdd"),
    "pboost": ("pgate_l", "load_l", "vdd", "vdd"),
    "pboost_load": ("pgate_l", "vbn", "vss", "vss"),
}
CAPACITORS = {"ncap": ("ngate_l", "vss"), "pcap": ("pgate_l", "vdd")}
SIDES = ("l", "r")


def _side(net, side):
    if net == "drain_l":
        return "mirror" if side == "l" else "out"
    if side == "l" or not net.endswith("_l"):
        return net
    return net[:-2] + "_r"


def _capacitor(sizes, name):
    found = sizes.get(name) if isinstance(sizes, dict) else None
    if not isinstance(found, dict) or not all(key in found for key in ("device", "w_um", "l_um")):
        raise SizesError(f"folded_cascode: sizes lack the capacitor {name} with device, w_um and l_um")
    return found


def schematic(kit, sizes):
    devices = []
    for name, terminals in GROUPS.items():
        found = group("folded_cascode", sizes, name)
        common = dict(kit=kit, device=found["device"], w_um=found["w_um"], l_um=found["l_um"],
                      fingers=found["fingers"], role=name)
        sides = ("l",) if name == "tail" else SIDES
        for side in sides:
            drain, gate, source, body = (_side(net, side) for net in terminals)
            label = name if name == "tail" else f"{name}_{side}"
            devices.append(Mosfet(label, drain=drain, gate=gate, source=source, body=body, **common))
    for name, (top, bottom) in CAPACITORS.items():
        found = _capacitor(sizes, name)
        for side in SIDES:
            devices.append(Capacitor(f"{name}_{side}", kit=kit, device=found["device"], top=_side(top, side),
                                     bottom=bottom, w_um=found["w_um"], l_um=found["l_um"], role=name))

    # The pair drains join the sinks, and both choppers sit between those and the cascodes. These
    # choppers carry the sinks' and the sources' bias current, so they are made before broken: each
    # switch of phase 1 is held by the complement of phase 2, which stays asserted through both
    # non-overlap gaps, and likewise for phase 2. Broken before made, the sinks and sources lost
    # their path in every gap, and the chopped offset reached 2.4 to 4.2 mV at the fast, hot crossings.
    instances = (
        Instance("pair", "input_pair", ("gate_p", "gate_n", "sink_l", "sink_r", "tail", "vdd", "vss")),
        Instance("fold", "chopper_fold", ("sink_l", "sink_r", "fold_l", "fold_r", "ph2_b", "ph1_b", "vss")),
        Instance("load", "chopper_load", ("source_l", "source_r", "load_l", "load_r", "ph2", "ph1", "vdd")),
    )
    return Cell("folded_cascode", PORTS, devices=tuple(devices), instances=instances)
