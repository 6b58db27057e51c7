from ..bias import BiasError, device_groups, resistor_parts
from ..devices import Cell, Mosfet, Resistor
from .sizes import SizesError

PORTS = ("vbn", "vbp", "vdd", "vss")

# drain, gate, source and body of each device group
TERMINALS = {
    "diode_n": ("vbn", "vbn", "vss", "vss"),
    "source_n": ("vbp", "vbn", "nr", "vss"),
    "diode_p": ("vbp", "vbp", "vdd", "vdd"),
    "mirror_p": ("vbn", "vbp", "vdd", "vdd"),
    "startup_pull": ("start", "vbn", "vdd", "vdd"),
    "startup_sense": ("start", "vbn", "vss", "vss"),
    "startup_kick": ("vbp", "start", "vbn", "vss"),
    "cap_n": ("vss", "vbn", "vss", "vss"),
    "cap_p": ("vdd", "vbp", "vdd", "vdd"),
}
ROLES = {
    "diode_n": "NMOS diode that sets vbn",
    "source_n": "NMOS on the bias resistor",
    "diode_p": "PMOS diode that sets vbp",
    "mirror_p": "PMOS mirror into the vbn diode",
    "startup_pull": "start-up pull-up",
    "startup_sense": "start-up sense",
    "startup_kick": "start-up injection from vbp into vbn",
    "cap_n": "vbn filter capacitor",
    "cap_p": "vbp filter capacitor",
}


def schematic(kit, sizes):
    try:
        groups = device_groups(kit, sizes)
        parts = resistor_parts(sizes)
    except BiasError as error:
        raise SizesError(str(error)) from None
    devices = []
    for name, (drain, gate, source, body) in TERMINALS.items():
        found = groups[name]
        devices.append(Mosfet(name, kit, found["device"], drain=drain, gate=gate, source=source, body=body,
                              w_um=found["w_um"], l_um=found["l_um"], fingers=found["fingers"], role=ROLES[name]))

    # resistor segments in series from the source of source_n down to vss, res_xhigh_po first
    segments = [(name, segment) for name, (segment, count) in zip(("xhigh", "high"), parts) for _ in range(count)]
    nets = ["nr"] + [f"nr{index}" for index in range(1, len(segments))] + ["vss"]
    counts = {}
    for index, (name, segment) in enumerate(segments):
        counts[name] = counts.get(name, 0) + 1
        devices.append(Resistor(f"res_{name}_{counts[name]}", kit, segment.device, plus=nets[index],
                                minus=nets[index + 1], body="vss", w_um=segment.w_um, l_um=segment.l_um,
                                role="bias resistor"))
    return Cell("bias_gm", PORTS, devices=tuple(devices))
