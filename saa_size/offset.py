import math
from dataclasses import dataclass

from . import clock
from .core import SWITCH_VDS_V, Group
from .mismatch import MismatchError
from .schematic import clock_gen
from .tables import TableError


class OffsetError(ValueError):
    pass


@dataclass(frozen=True)
class Term:
    """One part of an offset: the 1 sigma of its random part and its systematic part, in volts."""

    name: str
    sigma_v: float = 0.0
    mean_v: float = 0.0


@dataclass(frozen=True)
class Offset:
    terms: tuple

    @property
    def sigma_v(self):
        return root_sum_square([term.sigma_v for term in self.terms])

    @property
    def linear_v(self):
        return linear_sum([term.sigma_v for term in self.terms])

    @property
    def three_sigma_v(self):
        return 3.0 * self.sigma_v

    @property
    def mean_v(self):
        return math.fsum(term.mean_v for term in self.terms)

    def term(self, name):
        for term in self.terms:
            if term.name == name:
                return term
        raise OffsetError(f"no offset term named {name}")


def _checked(values):
    values = list(values)
    if not values:
        raise OffsetError("an offset needs at least one term")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise OffsetError(f"an offset term must be a finite, non-negative sigma, got {value!r}")
    return values


def root_sum_square(values):
    """The sigma of independent terms given as sigmas."""
    return math.sqrt(math.fsum(value * value for value in _checked(values)))


def linear_sum(values):
    """The sum of the sigmas, Robust Analog VLSI Circuit Design's bound, which overstates sigma."""
    return math.fsum(_checked(values))


def device_sigmas(mismatch, group):
    """sigma(dVT) in volts and sigma(dbeta/beta) of two matched instances of a drawn group."""
    sizes = {"finger_width_um": group.w_um, "l_um": group.l_um, "fingers": group.fingers}
    try:
        return mismatch.sigma_vt_v(group.device, **sizes), mismatch.sigma_beta(group.device, **sizes)
    except MismatchError as error:
        raise OffsetError(f"no sigma for {group.device} as drawn: {error}") from None


def current_sigma_a(mismatch, device):
    """sigma of the current difference of two matched instances, through their threshold and beta."""
    sigma_vt, sigma_beta = device_sigmas(mismatch, device.group)
    return math.hypot(device.gm * sigma_vt, device.current_a * sigma_beta)


def raw_offset(mismatch, state):
    """The unchopped input offset, Robust Analog VLSI Circuit Design, section 3.5, term by term.

    The pair's threshold and beta terms and the current mismatch of the sinks and of the sources,
    each referred to the input through g_m1, are 1 sigma figures of the drawn devices.
    """
    d = state.devices
    pair = d["pair"]
    sigma_vt, sigma_beta = device_sigmas(mismatch, pair.group)
    return Offset((
        Term("pair threshold", sigma_vt),
        Term("pair beta", sigma_beta * pair.current_a / pair.gm),
        Term("sink current", current_sigma_a(mismatch, d["sink"]) / pair.gm),
        Term("source current", current_sigma_a(mismatch, d["source"]) / pair.gm),
    ))


def boost_input_sigma_v(mismatch, boost, load):
    """A boost amp's whole input offset: its input's threshold and beta, and its load's current mismatch."""
    sigma_vt, sigma_beta = device_sigmas(mismatch, boost.group)
    own = math.hypot(sigma_vt, sigma_beta * boost.current_a / boost.gm)
    return math.hypot(own, current_sigma_a(mismatch, load) / boost.gm)


def boost_coefficients(state):
    """Chopped output offset per volt of offset at each boost input, referred to the input.

    An offset at the NMOS boost input moves the folded node, whose change reaches the output
    through the output conductance of the sink and the pair, and the PMOS one the load node
    through that of the source. The boost amps sense the cascode side of their choppers, so
    neither is chopped.
    """
    d = state.devices
    g_m1 = d["pair"].gm
    return {"nboost": (d["sink"].gds + d["pair"].gds) / g_m1, "pboost": d["source"].gds / g_m1}


def overlap_coefficients(state, chop_hz, overlap_s, f4_hz):
    """Added output offset per volt of boost offset from the output choppers' overlap, referred to the input.

    The output choppers are made before broken, so for the length of each non-overlap gap of the
    phases both switches of a pair are on and short the two folded nodes, and the two load nodes,
    through one switch resistance. The boost amps then drive their offset through the short, each
    node as stiff as its cascode's source conductance raised by the boost gain at the gap's own
    frequency. The charge moves the same way at both gaps of a chop period, and the mirror doubles
    it at the output.
    """
    d = state.devices
    g_m1 = d["pair"].gm
    gap_hz = 1 / (2 * math.pi * overlap_s)
    found = {}
    for amp, cascode, switch in (("nboost", "ncasc_r", "switch_fold"), ("pboost", "pcasc_r", "switch_load")):
        node = (d[cascode].gm + d[cascode].gmb) * (1 + f4_hz[amp] / gap_hz)
        short = 1 / (1 / state.switch_conductance_s[switch] + 2 / node)
        found[amp] = 4 * chop_hz * overlap_s * short / g_m1
    return found


def total_boost_coefficients(state, chop_hz, overlap_s, f4_hz):
    """Each boost amp's coefficient through the output conductance and through the overlap together."""
    overlap = overlap_coefficients(state, chop_hz, overlap_s, f4_hz)
    return {amp: value + overlap[amp] for amp, value in boost_coefficients(state).items()}


def time_constants_s(state):
    """Time constants of the folded and load nodes, where the output choppers sit.

    Each node sees its cascode's source conductance without the boost, and the gate capacitance of
    the cascode and of the boost input. The pair's and the sinks' offset currents are chopped at the
    folded node, and the sources' at the load node.
    """
    d = state.devices
    fold = (d["ncasc_r"].cgg_f + d["nboost"].cgg_f) / (d["ncasc_r"].gm + d["ncasc_r"].gmb)
    load = (d["pcasc_r"].cgg_f + d["pboost"].cgg_f) / (d["pcasc_r"].gm + d["pcasc_r"].gmb)
    return {"fold": fold, "load": load}


def pair_coefficient(state, chop_hz):
    """Chopped output offset per volt of fixed offset on the pair, referred to the input."""
    return 4 * chop_hz * time_constants_s(state)["fold"]


def injection_sigma_c(kit, tables, mismatch, design, state):
    """sigma of the channel charge difference of two input switches, their gate charge times dVT."""
    switch = design.groups["switch_in"]
    vcm = state.nodes["tail"] - state.devices["pair"].vgs
    try:
        on = tables.at_vgs(switch.device, state.corner.point, switch.w_um, switch.l_um, state.supply_v - vcm,
                           SWITCH_VDS_V[kit], max(0.0, vcm))
    except TableError as error:
        raise OffsetError(f"no on state of the input switch: {error}") from None
    sigma_vt, _ = device_sigmas(mismatch, switch)
    return on.cgg_w * switch.width_um * sigma_vt


def divider_skew_sigma_s(kit, tables, mismatch, state):
    """sigma of the delay difference of the two phases' non-overlap chains.

    Each chain is two inverters of the delay devices, each charging the next one's gates, and a
    threshold shift of one device moves its delay by dVT over its drive.
    """
    sizes = clock_gen.sizes(kit)
    point, vdd = state.corner.point, state.supply_v
    gates = ["delay_n", "delay_p"]
    skews = []
    for name, pull_up in (("delay_n", False), ("delay_p", True)):
        size = sizes[name]
        table = tables.device(size["device"])
        delay = clock.stage_s(kit, tables, sizes, "delay", pull_up, gates, 0.0, vdd, point)
        vt = table.at_vgs(point, size["w_um"], size["l_um"], min(vdd, float(table.vgs[-1])),
                          min(vdd / 2, float(table.vds[-1])), 0.0).vt
        sigma_vt, _ = device_sigmas(mismatch, Group(size["device"], size["w_um"], size["l_um"], size["fingers"]))
        skews.append(delay * sigma_vt / max(vdd - abs(vt), 0.1))
    # two stages on each of two chains
    return root_sum_square(skews) * 2.0


def residual_offset(kit, tables, mismatch, design, state, gain_db, chop_hz, source_ohm, overlap_s, f4_hz, raw=None):
    """The input offset left with chopping on, as random terms and a systematic mean.

    The bandwidth, charge-injection, boost-amp and divider terms are random and are held as
    3 sigma against offset_chopped. The finite-gain term is the mean, held against
    offset_chopped_nominal. The bandwidth term is 4*f_chop*tau*V_OS on each output chopper's node,
    with the raw offset that is chopped there. The boost-amp term takes each boost offset through
    the output conductance below its node and through the output choppers' overlap.
    """
    raw = raw or raw_offset(mismatch, state)
    d = state.devices
    taus = time_constants_s(state)
    folded = root_sum_square([raw.term(name).sigma_v for name in ("pair threshold", "pair beta", "sink current")])
    bandwidth = 4 * chop_hz * math.hypot(taus["fold"] * folded, taus["load"] * raw.term("source current").sigma_v)
    coefficients = total_boost_coefficients(state, chop_hz, overlap_s, f4_hz)
    nboost = boost_input_sigma_v(mismatch, d["nboost"], d["nboost_load"])
    pboost = boost_input_sigma_v(mismatch, d["pboost"], d["pboost_load"])
    boost = math.hypot(coefficients["nboost"] * nboost, coefficients["pboost"] * pboost)
    natural = state.nodes["mirror"]
    gain = 10 ** (gain_db / 20)
    return Offset((
        Term("bandwidth", bandwidth),
        Term("charge injection", 2 * chop_hz * injection_sigma_c(kit, tables, mismatch, design, state) * source_ohm),
        Term("boost amps", boost),
        Term("divider skew", 2 * chop_hz * divider_skew_sigma_s(kit, tables, mismatch, state) * raw.sigma_v),
        Term("finite gain", 0.0, (state.nodes["out"] - natural) / gain),
    ))


def raw_bound(limits):
    """The least of named limits on the raw 3 sigma offset, as (name, volts)."""
    if not limits:
        raise OffsetError("no limit on the raw offset")
    for name, value in limits.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise OffsetError(f"the raw-offset limit {name} must be a number, got {value!r}")
    return min(limits.items(), key=lambda item: item[1])


def window_limits(states, ugb_hz, chop_hz, ripple_v):
    """Limits on the raw 3 sigma offset: the unity-gain ripple row, and the output window's room.

    The room r is the output cascodes' least saturation margin at each corner. A unity-gain loop
    moves the output by the raw offset each half period, so the offset must stay under r there.
    A servo slower than the chop frequency lets the output ramp by pi*f_u*V_OS/(2*f_chop) each
    half period at the typical corner, so there it must stay under 2*r*f_chop/(pi*f_u).
    """
    rooms = {}
    for (name, _), state in states.items():
        room = min(state.devices["ncasc_r"].margin_v, state.devices["pcasc_r"].margin_v)
        rooms[name] = min(rooms.get(name, math.inf), room)
    if "tt" not in rooms:
        raise OffsetError("the window limits need the typical corner")
    where = min(rooms, key=rooms.get)
    return {
        "unity-gain ripple row": ripple_v,
        f"output window at {where}": rooms[where],
        "servo ramp at tt": 2 * rooms["tt"] * chop_hz / (math.pi * ugb_hz),
    }
