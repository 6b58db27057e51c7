import math
from dataclasses import dataclass

from .core import MIM_F_PER_UM2, OVERLAP_F_PER_UM


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    """Frequencies of one boost loop (Robust Analog VLSI Circuit Design, section 2.2.3)."""

    amp: str
    f3_hz: float
    f5_hz: float
    f4_hz: float
    f6_hz: float
    feedback_factor: float

    @property
    def low_ratio(self):
        # f4 over its lower bound beta*f5
        return self.f4_hz / (self.feedback_factor * self.f5_hz)

    @property
    def high_ratio(self):
        # f6 over f4, the room to the upper bound
        return self.f6_hz / self.f4_hz

    @property
    def inside(self):
        return self.low_ratio > 1.0 and self.high_ratio > 1.0

    def describe(self):
        return (
            f"{self.amp}: f3 {self.f3_hz / 1e3:.3g} kHz, f5 {self.f5_hz / 1e6:.3g} MHz, f4 {self.f4_hz / 1e6:.3g} MHz, "
            f"f6 {self.f6_hz / 1e6:.3g} MHz, f4/(beta f5) {self.low_ratio:.2f}, f6/f4 {self.high_ratio:.2f}"
        )


def check(placements):
    """Every placement must lie inside beta*f5 < f4 < f6; the first outside is an error."""
    for placement in placements:
        if not placement.inside:
            raise PlacementError(f"boost placement outside beta*f5 < f4 < f6, {placement.describe()}")
    return placements


def _pole_hz(conductance, capacitance):
    return conductance / (2 * math.pi * capacitance)


def boost_output_f(kit, cascode, boost, load, cap_side_um):
    """Capacitance at a boost amp's output: its cap, the cascode's gate and both drains' overlaps."""
    overlap = OVERLAP_F_PER_UM[kit]
    return (MIM_F_PER_UM2[kit] * cap_side_um ** 2 + cascode.cgg_f
            + overlap * (boost.group.width_um + load.group.width_um))


def source_node_f(kit, cascode, boost, switch_width_um, below):
    """Capacitance at a cascode's source node: its gate-source part, the boost input and the switches."""
    overlap = OVERLAP_F_PER_UM[kit]
    own = cascode.cgg_f - overlap * cascode.group.width_um
    return own + boost.cgg_f + 2 * overlap * switch_width_um + sum(overlap * d.group.width_um for d in below)


def placements(kit, design, state, figures, feedback_factor, load_f):
    d = state.devices
    g = design.groups
    fold_switch = g["switch_fold"].width_um
    load_switch = g["switch_load"].width_um
    rs_n = 1.0 / (d["sink"].gds + d["pair"].gds)
    rs_p = 1.0 / d["source"].gds
    found = []
    for side in ("l", "r"):
        ncasc, pcasc = d[f"ncasc_{side}"], d[f"pcasc_{side}"]
        r_n = 1 / ncasc.gds + (1 + (ncasc.gm + ncasc.gmb) / ncasc.gds) * rs_n
        r_p = 1 / pcasc.gds + (1 + (pcasc.gm + pcasc.gmb) / pcasc.gds) * rs_p
        unboosted = r_n * r_p / (r_n + r_p)
        f3 = 1 / (2 * math.pi * unboosted * load_f)
        for amp, cascode, boost, load, cap, below, switch in (
            ("nboost", ncasc, d["nboost"], d["nboost_load"], design.caps_um["ncap"], (d["sink"], d["pair"]), fold_switch),
            ("pboost", pcasc, d["pboost"], d["pboost_load"], design.caps_um["pcap"], (d["source"],), load_switch),
        ):
            f4 = _pole_hz(boost.gm, boost_output_f(kit, cascode, boost, load, cap))
            f6 = _pole_hz(cascode.gm + cascode.gmb, source_node_f(kit, cascode, boost, switch, below))
            found.append(Placement(f"{amp}_{side}", f3, figures.ugb_hz, f4, f6, feedback_factor))
    return found


def cap_side_um(kit, cascode, boost, load, f5_hz, f6_hz, feedback_factor, least_um, step_um=0.1):
    """MIM side that puts f4 at the geometric mean of beta*f5 and f6, never below least_um.

    The cap is also made at least as large as the cascode's own gate capacitance. Where the cascode's
    gate held most of the boost output's capacitance, the PMOS boost loop peaked in the ac bench and
    the gain margin fell to 16 dB, and the small-signal network of the core does not show that peaking.
    """
    target = math.sqrt(feedback_factor * f5_hz * f6_hz)
    wanted = max(boost.gm / (2 * math.pi * target) - boost_output_f(kit, cascode, boost, load, 0.0), cascode.cgg_f)
    side = math.sqrt(wanted / MIM_F_PER_UM2[kit])
    return max(least_um, math.ceil(side / step_um - 1e-9) * step_um)
