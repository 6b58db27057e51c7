from dataclasses import dataclass, field

import numpy as np

from .kits import Kit
from .smallsignal import GROUND, Network, loop_figures

# device of each role of the folded cascode, per kit
ROLES = {
    Kit.SKY130: {
        "pair": "pfet_01v8",
        "tail": "pfet_01v8",
        "sink": "nfet_01v8",
        "ncasc": "nfet_01v8",
        "pcasc": "pfet_01v8_lvt",
        "source": "pfet_01v8",
        "nboost": "nfet_01v8_lvt",
        "pboost": "pfet_01v8_lvt",
        "switch_in": "nfet_01v8",
        "switch_fold": "nfet_01v8",
        "switch_load": "pfet_01v8_lvt",
    },
    Kit.SG13G2: {
        "pair": "sg13_lv_pmos",
        "tail": "sg13_lv_pmos",
        "sink": "sg13_lv_nmos",
        "ncasc": "sg13_lv_nmos",
        "pcasc": "sg13_lv_pmos",
        "source": "sg13_lv_pmos",
        "nboost": "sg13_lv_nmos",
        "pboost": "sg13_lv_pmos",
        "switch_in": "sg13_lv_nmos",
        "switch_fold": "sg13_lv_nmos",
        "switch_load": "sg13_lv_pmos",
    },
}

# the boost loads mirror the bias lines, so they are the sink's and the tail's devices
MIRRORS = {"nboost_load": "tail", "pboost_load": "sink"}

# overlap capacitance per um of gate width, read off an ngspice operating point (cgdo) of each kit's
# devices; the tables hold only the whole gate capacitance
OVERLAP_F_PER_UM = {Kit.SKY130: 0.25e-15, Kit.SG13G2: 0.30e-15}

# the tables start at this drain voltage, which the switches' on-resistance is read at
SWITCH_VDS_V = {Kit.SKY130: 0.09, Kit.SG13G2: 0.06}

# MIM capacitance per um^2
MIM_F_PER_UM2 = {Kit.SKY130: 2.0e-15, Kit.SG13G2: 1.5e-15}

# the step of VSB over which the body transconductance is read from the threshold
BODY_STEP_V = 0.1


class CoreError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    device: str
    w_um: float
    l_um: float
    fingers: int

    @property
    def width_um(self):
        return self.w_um * self.fingers

    def sizes(self):
        return {"device": self.device, "w_um": self.w_um, "l_um": self.l_um, "fingers": self.fingers}


@dataclass(frozen=True)
class Design:
    """Sizes and design currents of the folded cascode with its choppers."""

    groups: dict
    caps_um: dict
    tail_a: float
    branch_a: float
    # each boost load's current over its bias line's, where its L differs from the line's
    boost_ratio: dict = None

    @property
    def pair_a(self):
        return self.tail_a / 2

    @property
    def sink_a(self):
        return self.tail_a / 2 + self.branch_a

    def current_a(self, role):
        """Design current of one device of a group at the typical corner."""
        g = self.groups
        if role == "tail":
            return self.tail_a
        if role == "pair":
            return self.pair_a
        if role == "sink":
            return self.sink_a
        if role in ("ncasc", "pcasc", "source", "switch_fold", "switch_load"):
            return self.branch_a
        for amp, line in (("nboost", "tail"), ("pboost", "sink")):
            if role in (amp, f"{amp}_load"):
                if self.boost_ratio is not None:
                    return self.current_a(line) * self.boost_ratio[amp]
                return self.current_a(line) * g[f"{amp}_load"].width_um / g[line].width_um
        raise CoreError(f"no design current for role {role}")

    def supply_current_a(self):
        return self.tail_a + 2 * self.branch_a + 2 * self.current_a("nboost") + 2 * self.current_a("pboost")


@dataclass
class DeviceState:
    role: str
    group: Group
    current_a: float
    gm_id: float
    gm_gds: float
    vgs: float
    vt: float
    cgg_f: float
    vdsat: float
    vds: float = 0.0
    gmb: float = 0.0

    @property
    def gm(self):
        return self.gm_id * self.current_a

    @property
    def gds(self):
        return self.gm / self.gm_gds

    @property
    def saturation_v(self):
        # the model's own saturation voltage at the device's bias, which 2/(gm/ID) overstates by
        # up to a factor of two in strong inversion
        return self.vdsat

    @property
    def margin_v(self):
        return self.vds - self.saturation_v


@dataclass
class CornerState:
    corner: object
    supply_v: float
    factor: float
    nodes: dict
    devices: dict
    switch_drop_v: dict
    switch_conductance_s: dict
    margins: list = field(default_factory=list)

    def least_margin(self):
        return min(self.margins, key=lambda item: item[2])


# node that each saturation margin protects, by device
MARGIN_NODES = {
    "tail": "input common mode (tail)",
    "pair": "input common mode (pair)",
    "sink": "folded node (sink)",
    "ncasc_l": "mirror gate (diode-side NMOS cascode)",
    "ncasc_r": "output window, low side (NMOS cascode)",
    "pcasc_l": "mirror gate (diode-side PMOS cascode)",
    "pcasc_r": "output window, high side (PMOS cascode)",
    "source": "load node (PMOS source)",
    "nboost": "NMOS boost output (boost input)",
    "nboost_load": "NMOS boost output (boost load)",
    "pboost": "PMOS boost output (boost input)",
    "pboost_load": "PMOS boost output (boost load)",
}


def _state(tables, role, group, current, point, vds, vsb, body=False):
    op = tables.at_density(group.device, point, group.w_um, group.l_um, current / group.width_um, vds, vsb)
    state = DeviceState(role, group, current, op.gm_id, op.gm_gds, op.vgs, op.vt, op.cgg_w * group.width_um, op.vdsat,
                        vds=vds)
    if body:
        # the body transconductance follows the threshold's slope against VSB, read below VSB where
        # the step would leave the table
        step = BODY_STEP_V if vsb + BODY_STEP_V <= tables.device(group.device).vsb[-1] else -BODY_STEP_V
        other = tables.at_density(group.device, point, group.w_um, group.l_um, current / group.width_um, vds, vsb + step)
        state.gmb = state.gm * max(0.0, (other.vt - op.vt) / step)
    return state


def _clamp(value, low, high):
    return min(max(value, low), high)


def _vsb(kit, value):
    # the tables end at 0.8 V of VSB on sky130A and 0.6 V on ihp-sg13g2
    return _clamp(value, 0.0, 0.8 if kit is Kit.SKY130 else 0.6)


def load_current_a(tables, point, mirror, load, line_a, load_vds):
    """Current of a boost load at the gate voltage of its bias line, read from one point's tables.

    The line's gate is set by a diode of the line's own device in the bias cell, so its VGS is
    read at VDS = VGS for the line's current density.
    """
    density = line_a / mirror.width_um
    vgs = tables.at_density(mirror.device, point, mirror.w_um, mirror.l_um, density, 0.5, 0.0).vgs
    vgs = tables.at_density(mirror.device, point, mirror.w_um, mirror.l_um, density, vgs, 0.0).vgs
    return tables.at_vgs(load.device, point, load.w_um, load.l_um, vgs, load_vds, 0.0).id_w * load.width_um


def operating_point(kit, tables, design, corner, spec_kit, factor=1.0):
    """Node voltages, device states and saturation margins of the core at one corner.

    factor scales every design current, as the bias current moves with the corner.
    """
    vdd = corner.supply_v(kit)
    point = corner.point
    groups = design.groups
    vds_top = round(kit.supply_range_v[1], 3)
    vds_low = SWITCH_VDS_V[kit]
    out = spec_kit.output_fraction * vdd
    vcm = spec_kit.input_common_mode_v

    def current(role):
        return design.current_a(role) * factor

    def fit(v):
        return _clamp(v, vds_low, vds_top)

    def vsb_of(v):
        return _vsb(kit, v)

    def boost_a(amp, line, load_vds):
        # a load at an L of its own follows its line by the tables at this corner, not by the ratio at tt
        if design.boost_ratio is None:
            return current(amp)
        return load_current_a(tables, point, groups[line], groups[f"{amp}_load"], current(line), load_vds)

    # boost inputs pin the folded and load nodes; their drains are refined once
    ngate, pgate = vdd / 2, vdd / 2
    for _ in range(2):
        boost_currents = {"nboost": boost_a("nboost", "tail", fit(vdd - ngate)),
                          "pboost": boost_a("pboost", "sink", fit(pgate))}
        nboost = _state(tables, "nboost", groups["nboost"], boost_currents["nboost"], point, fit(ngate), 0.0)
        fold = nboost.vgs
        pboost = _state(tables, "pboost", groups["pboost"], boost_currents["pboost"], point, fit(vdd - pgate), 0.0)
        load = vdd - pboost.vgs
        ncasc_r = _state(tables, "ncasc", groups["ncasc"], current("ncasc"), point, fit(out - fold), vsb_of(fold), body=True)
        ngate = fold + ncasc_r.vgs
        pcasc_r = _state(tables, "pcasc", groups["pcasc"], current("pcasc"), point, fit(load - out), vsb_of(vdd - load), body=True)
        pgate = load - pcasc_r.vgs
    nboost.vds, pboost.vds = ngate, vdd - pgate

    # chopper switches in their on state, closed by a full-swing phase
    conductances = {
        "switch_fold": switch_conductance(kit, tables, groups["switch_fold"], point, fit(vdd - fold), vsb_of(fold)),
        "switch_load": switch_conductance(kit, tables, groups["switch_load"], point, fit(load), vsb_of(vdd - load)),
    }
    drops = {name: current(name) / conductance for name, conductance in conductances.items()}
    sink_node = fold - drops["switch_fold"]
    source_node = load + drops["switch_load"]

    source = _state(tables, "source", groups["source"], current("source"), point, fit(vdd - source_node), 0.0)
    mirror = vdd - source.vgs
    source.vds = vdd - source_node
    sink = _state(tables, "sink", groups["sink"], current("sink"), point, fit(sink_node), 0.0)
    sink.vds = sink_node

    ncasc_l = _state(tables, "ncasc", groups["ncasc"], current("ncasc"), point, fit(mirror - fold), vsb_of(fold), body=True)
    ncasc_l.vds = mirror - fold
    ncasc_r.vds = out - fold
    pcasc_l = _state(tables, "pcasc", groups["pcasc"], current("pcasc"), point, fit(load - mirror), vsb_of(vdd - load), body=True)
    pcasc_l.vds = load - mirror
    pcasc_r.vds = load - out

    # the pair's source sits a VSG above the input, and its body at the supply
    tail_node = vcm + vdd / 2
    for _ in range(3):
        pair = _state(tables, "pair", groups["pair"], current("pair"), point, fit(tail_node - sink_node),
                      vsb_of(vdd - tail_node))
        tail_node = vcm + pair.vgs
    pair.vds = tail_node - sink_node
    tail = _state(tables, "tail", groups["tail"], current("tail"), point, fit(vdd - tail_node), 0.0)
    tail.vds = vdd - tail_node
    nboost_load = _state(tables, "nboost_load", groups["nboost_load"], boost_currents["nboost"], point, fit(vdd - ngate), 0.0)
    nboost_load.vds = vdd - ngate
    pboost_load = _state(tables, "pboost_load", groups["pboost_load"], boost_currents["pboost"], point, fit(pgate), 0.0)
    pboost_load.vds = pgate

    devices = {
        "tail": tail, "pair": pair, "sink": sink, "ncasc_l": ncasc_l, "ncasc_r": ncasc_r, "pcasc_l": pcasc_l,
        "pcasc_r": pcasc_r, "source": source, "nboost": nboost, "nboost_load": nboost_load, "pboost": pboost,
        "pboost_load": pboost_load,
    }
    nodes = {
        "fold": fold, "sink": sink_node, "ngate": ngate, "load": load, "source": source_node, "pgate": pgate,
        "mirror": mirror, "tail": tail_node, "out": out,
    }
    state = CornerState(corner, vdd, factor, nodes, devices, drops, conductances)
    state.margins = [(name, MARGIN_NODES[name], device.margin_v) for name, device in devices.items()]
    return state


def switch_conductance(kit, tables, group, point, vgs, vsb):
    on = tables.at_vgs(group.device, point, group.w_um, group.l_um, vgs, SWITCH_VDS_V[kit], vsb)
    return on.id_w * group.width_um / SWITCH_VDS_V[kit]


def network(kit, design, state, load_f):
    """The open-loop AC network of the core at one corner, driven by 1 V on gate_p."""
    d = state.devices
    overlap = OVERLAP_F_PER_UM[kit]
    mim = MIM_F_PER_UM2[kit]
    net = Network()

    def add(drain, gate, source, device):
        net.mosfet(drain, gate, source, device.gm, device.gds, device.gmb,
                   cgs=device.cgg_f - overlap * device.group.width_um, cgd=overlap * device.group.width_um)

    # the input drives gate_p with 1 V through a stiff source
    net.conductance("gate_p", GROUND, 1.0)
    net.inject("gate_p", 1.0)
    add("sink_l", "gate_p", "tail", d["pair"])
    add("sink_r", GROUND, "tail", d["pair"])
    net.conductance("tail", GROUND, d["tail"].gds)
    net.capacitance("tail", GROUND, overlap * d["tail"].group.width_um)
    g_fold = state.switch_conductance_s["switch_fold"]
    g_load = state.switch_conductance_s["switch_load"]

    # both switches of a pair load the node with their gate overlaps
    switch_gate = {name: 2 * overlap * design.groups[name].width_um for name in ("switch_fold", "switch_load")}
    for side, drain in (("l", "mirror"), ("r", "out")):
        add(f"sink_{side}", GROUND, GROUND, d["sink"])
        net.conductance(f"sink_{side}", f"fold_{side}", g_fold)
        net.capacitance(f"fold_{side}", GROUND, switch_gate["switch_fold"])
        add(drain, f"ngate_{side}", f"fold_{side}", d[f"ncasc_{side}"])
        add(f"ngate_{side}", f"fold_{side}", GROUND, d["nboost"])
        add(f"ngate_{side}", GROUND, GROUND, d["nboost_load"])
        net.capacitance(f"ngate_{side}", GROUND, mim * design.caps_um["ncap"] ** 2)
        add(drain, f"pgate_{side}", f"load_{side}", d[f"pcasc_{side}"])
        add(f"pgate_{side}", f"load_{side}", GROUND, d["pboost"])
        add(f"pgate_{side}", GROUND, GROUND, d["pboost_load"])
        net.capacitance(f"pgate_{side}", GROUND, mim * design.caps_um["pcap"] ** 2)
        net.conductance(f"source_{side}", f"load_{side}", g_load)
        net.capacitance(f"load_{side}", GROUND, switch_gate["switch_load"])
        add(f"source_{side}", "mirror", GROUND, d["source"])
    net.capacitance("out", GROUND, load_f)
    return net


FREQUENCIES_HZ = np.logspace(0, 10, 301)


def loop(kit, tables, design, state, load_f):
    voltages = network(kit, design, state, load_f).solve(FREQUENCIES_HZ)
    return loop_figures(FREQUENCIES_HZ, voltages["out"])
