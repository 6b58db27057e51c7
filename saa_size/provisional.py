# Provisional sizes of the drawn cells, used until the sizer writes sizing.json. Every cell built
# from these is marked provisional in its netlist.
SIZES = {
    "sky130A": {
        "input_pair": {"device": "pfet_01v8", "w_um": 4.0, "l_um": 1.0, "fingers": 4},
        "chopper_in": {"device": "nfet_01v8", "w_um": 1.0, "l_um": 0.15},
    },
}


class SizeError(ValueError):
    pass


def sizes_for(kit, cell):
    try:
        return dict(SIZES[kit.value][cell])
    except KeyError:
        known = ", ".join(f"{k}:{c}" for k, cells in SIZES.items() for c in cells)
        raise SizeError(f"no provisional sizes for {cell} on {kit.value}, known are {known}") from None
