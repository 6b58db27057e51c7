from dataclasses import dataclass, field
from functools import cached_property

import numpy as np

from .kits import Kit
from .smallsignal import GROUND, Network, NetworkError, loop_figures, loop_figures_many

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

    @cached_property
    def core_key(self):
        """A hashable form of all that the operating points follow, which leaves out the caps."""
        ratio = tuple(sorted(self.boost_ratio.items())) if self.boost_ratio is not None else None
        groups = tuple((role, g.device, g.w_um, g.l_um, g.fingers) for role, g in sorted(self.groups.items()))
        return groups, self.tail_a, self.branch_a, ratio

    @cached_property
    def key(self):
        """A hashable form of the whole design, caps included."""
        return self.core_key + (tuple(sorted(self.caps_um.items())),)


@dataclass(slots=True)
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


@dataclass(slots=True)
class CornerState:
    corner: object
    supply_v: float
    factor: float
    nodes: dict
    devices: dict
    switch_drop_v: dict
    switch_conductance_s: dict
    margins: list = field(default_factory=list)
    # gm, gds, gmb, cgg and width of each device of DEVICES, a row each, for building networks
    small_signal: np.ndarray = None

    def least_margin(self):
        return min(self.margins, key=lambda item: item[2])


# the devices of an operating point in the order of its small-signal rows
DEVICES = ("tail", "pair", "sink", "ncasc_l", "ncasc_r", "pcasc_l", "pcasc_r", "source", "nboost", "nboost_load",
           "pboost", "pboost_load")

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


class Shape:
    """One role's group in every case of a batch, its finger width and L shared where the cases agree."""

    def __init__(self, groups):
        first = groups[0]
        if any(group.device != first.device for group in groups):
            raise CoreError(f"a batch mixes devices {sorted({group.device for group in groups})} in one role")
        self.groups = groups
        self.device = first.device
        if all(group == first for group in groups):
            self.w_um, self.l_um, self.width_um = first.w_um, first.l_um, first.width_um
        else:
            self.w_um = np.array([group.w_um for group in groups])
            self.l_um = np.array([group.l_um for group in groups])
            self.width_um = np.array([group.width_um for group in groups])


@dataclass
class _Column:
    """One device in every case of a batch, each quantity an array with an element per case."""

    role: str
    shape: Shape
    current: np.ndarray
    gm_id: np.ndarray
    gm_gds: np.ndarray
    vgs: np.ndarray
    vt: np.ndarray
    cgg_f: np.ndarray
    vdsat: np.ndarray
    vds: np.ndarray
    gmb: np.ndarray = None

    def states(self):
        """A DeviceState per case."""
        gmb = self.gmb.tolist() if self.gmb is not None else [0.0] * len(self.shape.groups)
        return [DeviceState(self.role, *values) for values in zip(
            self.shape.groups, self.current.tolist(), self.gm_id.tolist(), self.gm_gds.tolist(), self.vgs.tolist(),
            self.vt.tolist(), self.cgg_f.tolist(), self.vdsat.tolist(), self.vds.tolist(), gmb)]


def _column(tables, role, shape, current, points, vds, vsb, body=False):
    density = current / shape.width_um
    op = tables.at_density_many(shape.device, points, shape.w_um, shape.l_um, density, vds, vsb)
    column = _Column(role, shape, current, op.gm_id, op.gm_gds, op.vgs, op.vt, op.cgg_w * shape.width_um, op.vdsat, vds)
    if body:
        # the body transconductance follows the threshold's slope against VSB, read below VSB where
        # the step would leave the table
        step = np.where(vsb + BODY_STEP_V <= tables.device(shape.device).vsb[-1], BODY_STEP_V, -BODY_STEP_V)
        other = tables.at_density_many(shape.device, points, shape.w_um, shape.l_um, density, vds, vsb + step)
        slope = (other.vt - op.vt) / step
        column.gmb = (op.gm_id * current) * np.where(slope > 0.0, slope, 0.0)
    return column


def _clamp(value, low, high):
    return np.minimum(np.maximum(value, low), high)


def _vsb(kit, value):
    # the tables end at 0.8 V of VSB on sky130A and 0.6 V on ihp-sg13g2
    return _clamp(value, 0.0, 0.8 if kit is Kit.SKY130 else 0.6)


def load_currents(tables, points, mirror, load, line_a, load_vds):
    """Current of a boost load at the gate voltage of its bias line, at each point of a batch.

    The line's gate is set by a diode of the line's own device in the bias cell, so its VGS is
    read at VDS = VGS for the line's current density. mirror and load are each a Shape.
    """
    density = line_a / mirror.width_um
    half = np.full(len(points), 0.5)
    zero = np.zeros(len(points))
    vgs = tables.at_density_many(mirror.device, points, mirror.w_um, mirror.l_um, density, half, zero).vgs
    vgs = tables.at_density_many(mirror.device, points, mirror.w_um, mirror.l_um, density, vgs, zero).vgs
    return tables.at_vgs_many(load.device, points, load.w_um, load.l_um, vgs, load_vds, zero).id_w * load.width_um


def operating_point(kit, tables, design, corner, spec_kit, factor=1.0):
    """Node voltages, device states and saturation margins of the core at one corner.

    factor scales every design current, as the bias current moves with the corner.
    """
    return operating_points(kit, tables, design, [(corner, factor)], spec_kit)[0]


def operating_points(kit, tables, design, cases, spec_kit):
    """The operating point of the core at each (corner, factor) of cases, solved together.

    design is one design for every case, or a list with a design per case. Every step works on an
    array with an element per case, so that each table lookup serves every case at once, and each
    element follows the same arithmetic as a case solved alone.
    """
    designs = list(design) if isinstance(design, (list, tuple)) else [design] * len(cases)
    if len(designs) != len(cases) or not cases:
        raise CoreError(f"a batch needs a design per case, got {len(designs)} designs for {len(cases)} cases")
    corners = [corner for corner, _ in cases]
    factor = np.array([float(f) for _, f in cases])
    points = tuple(corner.point for corner in corners)
    vdd = np.array([corner.supply_v(kit) for corner in corners])
    groups = {role: Shape([found.groups[role] for found in designs]) for role in designs[0].groups}
    ratios = {found.boost_ratio is None for found in designs}
    if len(ratios) > 1:
        raise CoreError("a batch mixes designs with and without boost ratios")
    vds_top = round(kit.supply_range_v[1], 3)
    vds_low = SWITCH_VDS_V[kit]
    out = spec_kit.output_fraction * vdd
    vcm = spec_kit.input_common_mode_v
    zero = np.zeros(len(cases))

    def current(role):
        return np.array([found.current_a(role) for found in designs]) * factor

    def fit(v):
        return _clamp(v, vds_low, vds_top)

    def vsb_of(v):
        return _vsb(kit, v)

    def column(role, group_name, current_a, vds, vsb, body=False):
        return _column(tables, role, groups[group_name], current_a, points, vds, vsb, body)

    def boost_a(amp, line, load_vds):
        # a load at an L of its own follows its line by the tables at this corner, not by the ratio at tt
        if designs[0].boost_ratio is None:
            return current(amp)
        return load_currents(tables, points, groups[line], groups[f"{amp}_load"], current(line), load_vds)

    # boost inputs pin the folded and load nodes; their drains are refined once
    ngate, pgate = vdd / 2, vdd / 2
    for _ in range(2):
        boost_currents = {"nboost": boost_a("nboost", "tail", fit(vdd - ngate)),
                          "pboost": boost_a("pboost", "sink", fit(pgate))}
        nboost = column("nboost", "nboost", boost_currents["nboost"], fit(ngate), zero)
        fold = nboost.vgs
        pboost = column("pboost", "pboost", boost_currents["pboost"], fit(vdd - pgate), zero)
        load = vdd - pboost.vgs
        ncasc_r = column("ncasc", "ncasc", current("ncasc"), fit(out - fold), vsb_of(fold), body=True)
        ngate = fold + ncasc_r.vgs
        pcasc_r = column("pcasc", "pcasc", current("pcasc"), fit(load - out), vsb_of(vdd - load), body=True)
        pgate = load - pcasc_r.vgs
    nboost.vds, pboost.vds = ngate, vdd - pgate

    # chopper switches in their on state, closed by a full-swing phase
    conductances = {
        "switch_fold": _switch_conductances(kit, tables, groups["switch_fold"], points, fit(vdd - fold), vsb_of(fold)),
        "switch_load": _switch_conductances(kit, tables, groups["switch_load"], points, fit(load), vsb_of(vdd - load)),
    }
    drops = {name: current(name) / conductance for name, conductance in conductances.items()}
    sink_node = fold - drops["switch_fold"]
    source_node = load + drops["switch_load"]

    source = column("source", "source", current("source"), fit(vdd - source_node), zero)
    mirror = vdd - source.vgs
    source.vds = vdd - source_node
    sink = column("sink", "sink", current("sink"), fit(sink_node), zero)
    sink.vds = sink_node

    ncasc_l = column("ncasc", "ncasc", current("ncasc"), fit(mirror - fold), vsb_of(fold), body=True)
    ncasc_l.vds = mirror - fold
    ncasc_r.vds = out - fold
    pcasc_l = column("pcasc", "pcasc", current("pcasc"), fit(load - mirror), vsb_of(vdd - load), body=True)
    pcasc_l.vds = load - mirror
    pcasc_r.vds = load - out

    # the pair's source sits a VSG above the input, and its body at the supply
    tail_node = vcm + vdd / 2
    for _ in range(3):
        pair = column("pair", "pair", current("pair"), fit(tail_node - sink_node), vsb_of(vdd - tail_node))
        tail_node = vcm + pair.vgs
    pair.vds = tail_node - sink_node
    tail = column("tail", "tail", current("tail"), fit(vdd - tail_node), zero)
    tail.vds = vdd - tail_node
    nboost_load = column("nboost_load", "nboost_load", boost_currents["nboost"], fit(vdd - ngate), zero)
    nboost_load.vds = vdd - ngate
    pboost_load = column("pboost_load", "pboost_load", boost_currents["pboost"], fit(pgate), zero)
    pboost_load.vds = pgate

    columns = {
        "tail": tail, "pair": pair, "sink": sink, "ncasc_l": ncasc_l, "ncasc_r": ncasc_r, "pcasc_l": pcasc_l,
        "pcasc_r": pcasc_r, "source": source, "nboost": nboost, "nboost_load": nboost_load, "pboost": pboost,
        "pboost_load": pboost_load,
    }
    nodes = {
        "fold": fold, "sink": sink_node, "ngate": ngate, "load": load, "source": source_node, "pgate": pgate,
        "mirror": mirror, "tail": tail_node, "out": out,
    }
    by_case = {name: found.states() for name, found in columns.items()}
    small_signal = np.stack([np.stack((found.gm_id * found.current, found.gm_id * found.current / found.gm_gds,
                                       found.gmb if found.gmb is not None else np.zeros(len(cases)), found.cgg_f,
                                       np.broadcast_to(found.shape.width_um, (len(cases),))), axis=-1)
                             for found in (columns[name] for name in DEVICES)], axis=1)
    margins = {name: (found.vds - found.vdsat).tolist() for name, found in columns.items()}
    nodes = {name: values.tolist() for name, values in nodes.items()}
    drops = {name: values.tolist() for name, values in drops.items()}
    conductances = {name: values.tolist() for name, values in conductances.items()}
    states = []
    for index, (corner, given) in enumerate(cases):
        devices = {name: found[index] for name, found in by_case.items()}
        state = CornerState(corner, float(vdd[index]), given, {name: v[index] for name, v in nodes.items()},
                            devices, {name: v[index] for name, v in drops.items()},
                            {name: v[index] for name, v in conductances.items()})
        state.margins = [(name, MARGIN_NODES[name], margins[name][index]) for name in devices]
        state.small_signal = small_signal[index]
        states.append(state)
    return states


def _switch_conductances(kit, tables, shape, points, vgs, vsb):
    vds = np.full(len(points), SWITCH_VDS_V[kit])
    on = tables.at_vgs_many(shape.device, points, shape.w_um, shape.l_um, vgs, vds, vsb)
    return on.id_w * shape.width_um / SWITCH_VDS_V[kit]


def switch_conductance(kit, tables, group, point, vgs, vsb):
    found = _switch_conductances(kit, tables, Shape([group]), (point,), np.array([vgs], dtype=float),
                                 np.array([vsb], dtype=float))
    return float(found[0])


def network(kit, design, state, load_f):
    """The open-loop AC network of the core at one corner, driven by 1 V on gate_p."""
    return _network(kit, [design], [state], load_f, None)


def networks(kit, design, states, load_f):
    """The networks of the core at several corners, built and solved as one batch.

    design is one design for every state, or a list with a design per state.
    """
    designs = list(design) if isinstance(design, (list, tuple)) else [design] * len(states)
    if len(designs) != len(states) or not states:
        raise NetworkError(f"a batch needs a design per state, got {len(designs)} designs for {len(states)} states")
    return _network(kit, designs, states, load_f, len(states))


def _network(kit, designs, states, load_f, cases):
    overlap = OVERLAP_F_PER_UM[kit]
    mim = MIM_F_PER_UM2[kit]
    net = Network(cases)

    def value(read):
        if cases is None:
            return read(designs[0], states[0])
        return np.array([read(design, state) for design, state in zip(designs, states)])

    rows = np.stack([state.small_signal for state in states], axis=-1) if cases is not None else None

    def add(drain, gate, source, name):
        if cases is None:
            device = states[0].devices[name]
            gm, gds, gmb, cgg, width = device.gm, device.gds, device.gmb, device.cgg_f, device.group.width_um
        else:
            gm, gds, gmb, cgg, width = rows[DEVICES.index(name)]
        net.mosfet(drain, gate, source, gm, gds, gmb, cgs=cgg - overlap * width, cgd=overlap * width)

    # the input drives gate_p with 1 V through a stiff source
    net.conductance("gate_p", GROUND, 1.0)
    net.inject("gate_p", 1.0)
    add("sink_l", "gate_p", "tail", "pair")
    add("sink_r", GROUND, "tail", "pair")
    net.conductance("tail", GROUND, value(lambda design, state: state.devices["tail"].gds))
    net.capacitance("tail", GROUND, value(lambda design, state: overlap * design.groups["tail"].width_um))
    g_fold = value(lambda design, state: state.switch_conductance_s["switch_fold"])
    g_load = value(lambda design, state: state.switch_conductance_s["switch_load"])

    # both switches of a pair load the node with their gate overlaps, and each boost output its cap
    fold_gate = value(lambda design, state: 2 * overlap * design.groups["switch_fold"].width_um)
    load_gate = value(lambda design, state: 2 * overlap * design.groups["switch_load"].width_um)
    ncap = value(lambda design, state: mim * design.caps_um["ncap"] ** 2)
    pcap = value(lambda design, state: mim * design.caps_um["pcap"] ** 2)
    for side, drain in (("l", "mirror"), ("r", "out")):
        add(f"sink_{side}", GROUND, GROUND, "sink")
        net.conductance(f"sink_{side}", f"fold_{side}", g_fold)
        net.capacitance(f"fold_{side}", GROUND, fold_gate)
        add(drain, f"ngate_{side}", f"fold_{side}", f"ncasc_{side}")
        add(f"ngate_{side}", f"fold_{side}", GROUND, "nboost")
        add(f"ngate_{side}", GROUND, GROUND, "nboost_load")
        net.capacitance(f"ngate_{side}", GROUND, ncap)
        add(drain, f"pgate_{side}", f"load_{side}", f"pcasc_{side}")
        add(f"pgate_{side}", f"load_{side}", GROUND, "pboost")
        add(f"pgate_{side}", GROUND, GROUND, "pboost_load")
        net.capacitance(f"pgate_{side}", GROUND, pcap)
        net.conductance(f"source_{side}", f"load_{side}", g_load)
        net.capacitance(f"load_{side}", GROUND, load_gate)
        add(f"source_{side}", "mirror", GROUND, "source")
    net.capacitance("out", GROUND, load_f)
    return net


FREQUENCIES_HZ = np.logspace(0, 10, 301)


def loop(kit, tables, design, state, load_f):
    response = network(kit, design, state, load_f).response("out", FREQUENCIES_HZ)
    return loop_figures(FREQUENCIES_HZ, response)


def loops(kit, design, states, load_f):
    """The open-loop figures at several corners, their networks solved as one batch.

    A corner whose response has no unity-gain crossing gives its NetworkError in place of figures.
    """
    responses = networks(kit, design, states, load_f).response("out", FREQUENCIES_HZ)
    return loop_figures_many(FREQUENCIES_HZ, responses)
