from ..devices import Cell, Mosfet
from ..kits import Kit
from .sizes import SizesError, group

PORTS = ("clk", "chop_en", "ph1", "ph1_b", "ph2", "ph2_b", "vdd", "vss")

TABLED_WIDTHS_UM = (1.0, 2.0, 4.0)

# device groups by role, and whether each is p-channel
GROUPS = {
    "logic_n": False,
    "logic_p": True,
    "delay_n": False,
    "delay_p": True,
    "driver_n": False,
    "driver_p": True,
}

# pfet_01v8 stays at 0.25 um or longer, because at 0.15 um it leaks about 0.2 uA per um of width
# at ff and 125 C, as much in all as the whole cell draws in switching. The delay devices set the
# non-overlap gap, which is also the time for which the output choppers short their two nodes, so
# they are as short as keeps the gap above the clock_gap row at the fast corners.
_SIZES = {
    Kit.SKY130: {
        "logic_n": {"device": "nfet_01v8", "w_um": 1.0, "l_um": 0.15, "fingers": 1},
        "logic_p": {"device": "pfet_01v8", "w_um": 1.0, "l_um": 0.25, "fingers": 1},
        "delay_n": {"device": "nfet_01v8", "w_um": 1.0, "l_um": 0.5, "fingers": 1},
        "delay_p": {"device": "pfet_01v8", "w_um": 1.0, "l_um": 0.5, "fingers": 1},
        "driver_n": {"device": "nfet_01v8", "w_um": 1.0, "l_um": 0.15, "fingers": 2},
        "driver_p": {"device": "pfet_01v8", "w_um": 2.0, "l_um": 0.25, "fingers": 2},
    },
    Kit.SG13G2: {
        "logic_n": {"device": "sg13_lv_nmos", "w_um": 1.0, "l_um": 0.13, "fingers": 1},
        "logic_p": {"device": "sg13_lv_pmos", "w_um": 1.0, "l_um": 0.13, "fingers": 1},
        "delay_n": {"device": "sg13_lv_nmos", "w_um": 1.0, "l_um": 1.0, "fingers": 1},
        "delay_p": {"device": "sg13_lv_pmos", "w_um": 1.0, "l_um": 1.0, "fingers": 1},
        "driver_n": {"device": "sg13_lv_nmos", "w_um": 1.0, "l_um": 0.13, "fingers": 2},
        "driver_p": {"device": "sg13_lv_pmos", "w_um": 2.0, "l_um": 0.13, "fingers": 2},
    },
}


def sizes(kit):
    """The fixed sizes table of the clock generator, one device group per role."""
    if not isinstance(kit, Kit):
        raise TypeError(f"kit must be a Kit, got {kit!r}")
    return {name: dict(values) for name, values in _SIZES[kit].items()}


def _groups(kit, sizes):
    found = {}
    for name, pmos in GROUPS.items():
        values = group("clock_gen", sizes, name)
        try:
            is_pmos = kit.is_pmos(values["device"])
        except ValueError as error:
            raise SizesError(f"clock_gen {name}: {error}") from None
        if is_pmos != pmos:
            kind = "p-channel" if pmos else "n-channel"
            raise SizesError(f"clock_gen {name}: {values['device']} is not a {kind} device")
        if not any(abs(values["w_um"] - width) < 1e-9 for width in TABLED_WIDTHS_UM):
            raise SizesError(
                f"clock_gen {name}: finger width {values['w_um']} um is not a tabled width "
                f"({', '.join(f'{w:g}' for w in TABLED_WIDTHS_UM)} um)"
            )
        found[name] = values
    return found


class _Builder:
    def __init__(self, kit, groups):
        self.kit = kit
        self.groups = groups
        self.devices = []

    def mosfet(self, name, role, drain, gate, source):
        values = self.groups[role]
        pmos = GROUPS[role]
        self.devices.append(Mosfet(
            name, kit=self.kit, device=values["device"], drain=drain, gate=gate, source=source,
            body="vdd" if pmos else "vss", w_um=values["w_um"], l_um=values["l_um"], fingers=values["fingers"],
            role=role,
        ))

    def inverter(self, name, source, out, kind="logic"):
        self.mosfet(f"{name}_n", f"{kind}_n", out, source, "vss")
        self.mosfet(f"{name}_p", f"{kind}_p", out, source, "vdd")

    def nor(self, name, first, second, out):
        self.mosfet(f"{name}_na", "logic_n", out, first, "vss")
        self.mosfet(f"{name}_nb", "logic_n", out, second, "vss")
        self.mosfet(f"{name}_pa", "logic_p", f"{name}_stack", first, "vdd")
        self.mosfet(f"{name}_pb", "logic_p", out, second, f"{name}_stack")

    def transmission_gate(self, name, a, b, on, on_b):
        self.mosfet(f"{name}_n", "logic_n", b, on, a)
        self.mosfet(f"{name}_p", "logic_p", b, on_b, a)

    def clocked_inverter(self, name, source, out, on, on_b):
        # the clock devices sit at the output, so the input devices shield the stack nodes
        self.mosfet(f"{name}_n", "logic_n", f"{name}_stack_n", source, "vss")
        self.mosfet(f"{name}_nc", "logic_n", out, on, f"{name}_stack_n")
        self.mosfet(f"{name}_p", "logic_p", f"{name}_stack_p", source, "vdd")
        self.mosfet(f"{name}_pc", "logic_p", out, on_b, f"{name}_stack_p")

    def flip_flop(self, name, data):
        """Static master-slave flip-flop on the rising edge of ck; NAME_s is the inverse of the
        sampled data and NAME_s_b the sampled data."""
        master, master_b = f"{name}_m", f"{name}_m_b"
        slave, slave_b = f"{name}_s", f"{name}_s_b"
        self.transmission_gate(f"{name}_master", data, master, "ck_b", "ck")
        self.inverter(f"{name}_master_inv", master, master_b)
        self.clocked_inverter(f"{name}_master_keep", master_b, master, "ck", "ck_b")
        self.transmission_gate(f"{name}_slave", master_b, slave, "ck", "ck_b")
        self.inverter(f"{name}_slave_inv", slave, slave_b)
        self.clocked_inverter(f"{name}_slave_keep", slave_b, slave, "ck_b", "ck")
        return slave, slave_b

    def phase(self, name, pre, complement, active):
        # the active output comes last, so it falls only after its complement has risen, and the
        # other phase waits on it through the delay pair
        self.inverter(f"{name}_drive_b", pre, complement, kind="driver")
        self.inverter(f"{name}_drive", complement, active, kind="driver")
        self.inverter(f"{name}_delay_1", active, f"{name}_mid", kind="delay")
        self.inverter(f"{name}_delay_2", f"{name}_mid", f"{name}_late", kind="delay")


def schematic(kit, sizes):
    if not isinstance(kit, Kit):
        raise TypeError(f"kit must be a Kit, got {kit!r}")
    build = _Builder(kit, _groups(kit, sizes))

    # local clock
    build.inverter("clock_1", "clk", "ck_b")
    build.inverter("clock_2", "ck_b", "ck")

    # enable synchronizer, so that both edges of chop_en reach the divider on a clk edge
    build.inverter("enable_in", "chop_en", "en_b")
    _, enable_b = build.flip_flop("sync", "en_b")

    # divider by two with synchronous reset: d = enable and not q
    q_b, q = "div_s", "div_s_b"
    build.nor("reset", enable_b, q, "div_d")
    build.flip_flop("div", "div_d")

    # non-overlap generator, phase 1 while q is low
    build.nor("ph1_set", q, "ph2_late", "ph1_pre")
    build.nor("ph2_set", q_b, "ph1_late", "ph2_pre")
    build.phase("ph1", "ph1_pre", "ph1_b", "ph1")
    build.phase("ph2", "ph2_pre", "ph2_b", "ph2")
    return Cell("clock_gen", PORTS, devices=tuple(build.devices))
