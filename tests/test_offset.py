import math
from types import SimpleNamespace

import pytest

from saa_size.core import DeviceState, Group
from saa_size.kits import Kit
from saa_size.mismatch import Mismatch, MismatchError
from saa_size.offset import (
    Offset,
    OffsetError,
    Term,
    boost_coefficients,
    boost_input_sigma_v,
    overlap_coefficients,
    linear_sum,
    pair_coefficient,
    raw_bound,
    raw_offset,
    root_sum_square,
    time_constants_s,
    window_limits,
)


class Fit:
    """A mismatch model of fixed sigmas per device, for hand calculations."""

    kit = Kit.SKY130

    def __init__(self, sigmas):
        self.sigmas = sigmas

    def sigma_vt_v(self, device, **sizes):
        return self.sigmas[device][0]

    def sigma_beta(self, device, **sizes):
        return self.sigmas[device][1]


def device(role, name, gm, current, gm_gds=50.0, cgg=0.0, vds=0.5, vdsat=0.1, gmb=0.0):
    group = Group(name, 1.0, 1.0, 4)
    state = DeviceState(role, group, current, gm / current, gm_gds, 0.5, 0.4, cgg, vdsat, vds=vds, gmb=gmb)
    return state


def state(margins=(0.3, 0.25)):
    devices = {
        "pair": device("pair", "pair_device", gm=400e-6, current=24e-6, gm_gds=80.0),
        "sink": device("sink", "sink_device", gm=300e-6, current=50e-6, gm_gds=40.0),
        "source": device("source", "source_device", gm=200e-6, current=26e-6, gm_gds=25.0),
        "nboost": device("nboost", "nboost_device", gm=80e-6, current=4e-6),
        "nboost_load": device("nboost_load", "nload_device", gm=40e-6, current=4e-6),
        "pboost": device("pboost", "pboost_device", gm=60e-6, current=4e-6),
        "pboost_load": device("pboost_load", "pload_device", gm=45e-6, current=4e-6),
        "ncasc_r": device("ncasc", "ncasc_device", gm=500e-6, current=26e-6, cgg=60e-15, gmb=100e-6,
                          vds=0.4, vdsat=0.4 - margins[0]),
        "pcasc_r": device("pcasc", "pcasc_device", gm=300e-6, current=26e-6, cgg=90e-15, gmb=60e-6,
                          vds=0.4, vdsat=0.4 - margins[1]),
    }
    devices["nboost"].cgg_f = 40e-15
    devices["pboost"].cgg_f = 30e-15
    return SimpleNamespace(devices=devices, nodes={"out": 0.9, "mirror": 1.1}, switch_conductance_s={})


FIT = Fit({
    "pair_device": (2e-3, 0.004), "sink_device": (3e-3, 0.002), "source_device": (4e-3, 0.0),
    "nboost_device": (1.5e-3, 0.0), "nload_device": (8e-3, 0.0), "pboost_device": (2.5e-3, 0.0),
    "pload_device": (6e-3, 0.01),
})


def test_raw_offset_terms_against_a_hand_calculation():
    raw = raw_offset(FIT, state())
    # pair: dVT, then dbeta/beta times I/gm = 0.004 * 24 uA / 400 uS
    assert raw.term("pair threshold").sigma_v == pytest.approx(2e-3, rel=1e-12)
    assert raw.term("pair beta").sigma_v == pytest.approx(0.004 * 24e-6 / 400e-6, rel=1e-12)
    # sinks: hypot(300 uS * 3 mV, 50 uA * 0.2 %) / 400 uS
    assert raw.term("sink current").sigma_v == pytest.approx(math.hypot(0.9e-6, 0.1e-6) / 400e-6, rel=1e-12)
    assert raw.term("source current").sigma_v == pytest.approx(200e-6 * 4e-3 / 400e-6, rel=1e-12)
    terms = [2e-3, 0.24e-3, math.hypot(0.9e-6, 0.1e-6) / 400e-6, 2e-3]
    assert raw.sigma_v == pytest.approx(math.sqrt(sum(t * t for t in terms)), rel=1e-12)
    assert raw.linear_v == pytest.approx(sum(terms), rel=1e-12)
    assert raw.three_sigma_v == pytest.approx(3 * raw.sigma_v, rel=1e-12)


def test_boost_terms_against_a_hand_calculation():
    s = state()
    d = s.devices
    # the NMOS boost amp: its input's 1.5 mV and its load's 8 mV times 40/80
    assert boost_input_sigma_v(FIT, d["nboost"], d["nboost_load"]) == pytest.approx(math.hypot(1.5e-3, 4e-3), rel=1e-12)
    # the PMOS boost amp's load adds its beta: hypot(45 uS * 6 mV, 4 uA * 1 %) / 60 uS
    load = math.hypot(45e-6 * 6e-3, 4e-6 * 0.01) / 60e-6
    assert boost_input_sigma_v(FIT, d["pboost"], d["pboost_load"]) == pytest.approx(math.hypot(2.5e-3, load), rel=1e-12)
    coefficients = boost_coefficients(s)
    assert coefficients["nboost"] == pytest.approx((300e-6 / 40 + 400e-6 / 80) / 400e-6, rel=1e-12)
    assert coefficients["pboost"] == pytest.approx(200e-6 / 25 / 400e-6, rel=1e-12)


def test_time_constants_and_the_pair_coefficient_against_a_hand_calculation():
    s = state()
    taus = time_constants_s(s)
    assert taus["fold"] == pytest.approx(100e-15 / 600e-6, rel=1e-12)
    assert taus["load"] == pytest.approx(120e-15 / 360e-6, rel=1e-12)
    assert pair_coefficient(s, 4e6) == pytest.approx(4 * 4e6 * 100e-15 / 600e-6, rel=1e-12)


@pytest.mark.parametrize("values", [(3.0, 4.0, 12.0), (12.0, 4.0, 3.0), (4.0, 12.0, 3.0)])
def test_root_sum_square_and_linear_sum_of_unequal_terms_in_any_order(values):
    assert root_sum_square(values) == pytest.approx(13.0, rel=1e-12)
    assert linear_sum(values) == pytest.approx(19.0, rel=1e-12)
    offset = Offset(tuple(Term(str(n), v * 1e-6) for n, v in enumerate(values)))
    assert offset.sigma_v == pytest.approx(13e-6, rel=1e-12)
    assert offset.linear_v == pytest.approx(19e-6, rel=1e-12)


@pytest.mark.parametrize("values", [[], [1.0, -1.0], [1.0, math.nan], [1.0, "2"], [True]])
def test_a_bad_term_fails(values):
    with pytest.raises(OffsetError):
        root_sum_square(values)
    with pytest.raises(OffsetError):
        linear_sum(values)


@pytest.mark.parametrize("limits, name", [
    ({"ripple": 10e-3, "window": 9.99e-3}, "window"),
    ({"window": 9.99e-3, "ripple": 10e-3}, "window"),
    ({"ripple": 10e-3, "window": 10.01e-3}, "ripple"),
    ({"window": 10.01e-3, "ripple": 10e-3}, "ripple"),
])
def test_the_raw_bound_is_the_smaller_limit_in_either_order(limits, name):
    assert raw_bound(limits) == (name, limits[name])


@pytest.mark.parametrize("limits", [{}, {"ripple": math.nan}, {"ripple": "10 mV"}])
def test_a_missing_or_garbled_raw_limit_fails(limits):
    with pytest.raises(OffsetError):
        raw_bound(limits)


@pytest.mark.parametrize("margins, edge", [((0.3, 0.25), 0.25), ((0.2, 0.25), 0.2)])
def test_window_limits_take_the_least_room_and_the_servo_ramp(margins, edge):
    states = {("tt", "card"): state(), ("slow_cold", "card"): state(margins)}
    limits = window_limits(states, 27.5e6, 4e6, 10e-3)
    assert limits["unity-gain ripple row"] == 10e-3
    assert limits[f"output window at {'slow_cold' if edge < 0.25 else 'tt'}"] == pytest.approx(edge, rel=1e-9)
    # the typical room is 0.25 V, so the ramp allows 2 * 0.25 * 4 MHz / (pi * 27.5 MHz)
    assert limits["servo ramp at tt"] == pytest.approx(2 * 0.25 * 4e6 / (math.pi * 27.5e6), rel=1e-9)
    assert raw_bound(limits) == ("unity-gain ripple row", 10e-3)


def test_window_limits_need_the_typical_corner():
    with pytest.raises(OffsetError, match="typical corner"):
        window_limits({("slow_cold", "card"): state()}, 27.5e6, 4e6, 10e-3)


def test_a_device_missing_from_the_fit_fails_naming_it():
    model = Mismatch.load(Kit.SKY130)
    s = state()
    with pytest.raises(OffsetError, match="no sigma for pair_device as drawn: no mismatch fit for device 'pair_device'"):
        raw_offset(model, s)


def test_a_missing_or_garbled_fit_fails_with_a_clear_message(tmp_path):
    with pytest.raises(MismatchError, match="is missing, fit it with saa-size fit-mismatch"):
        Mismatch.load(Kit.SKY130, tmp_path / "mismatch.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[nfet_01v8.a_vt_mv_um\nvalue = 6.5\n")
    with pytest.raises(MismatchError, match="is not a readable mismatch fit"):
        Mismatch.load(Kit.SKY130, garbled)


def test_fingers_past_the_fit_follow_the_fitted_fall_only_when_asked():
    model = Mismatch.load(Kit.SKY130)
    sizes = {"finger_width_um": 4.0, "l_um": 1.0}
    with pytest.raises(MismatchError, match="from 1 to 64, got 128"):
        model.sigma_vt_v("pfet_01v8", fingers=128, **sizes)
    at_64 = model.sigma_vt_v("pfet_01v8", fingers=64, **sizes)
    at_128 = model.sigma_vt_v("pfet_01v8", fingers=128, past_fit=True, **sizes)
    assert at_64 / math.sqrt(2) - 1e-9 <= at_128 < at_64


def test_overlap_coefficients_against_a_hand_calculation():
    s = state()
    s.switch_conductance_s = {"switch_fold": 2e-3, "switch_load": 1e-3}
    gap = 1e-9
    gap_hz = 1 / (2 * math.pi * gap)
    found = overlap_coefficients(s, 4e6, gap, {"nboost": 100e6, "pboost": 50e6})
    # the folded nodes: 600 uS of cascode raised by 1 + 100 MHz / 159 MHz, in series with 500 ohm twice over
    node = 600e-6 * (1 + 100e6 / gap_hz)
    assert found["nboost"] == pytest.approx(4 * 4e6 * gap / (1 / 2e-3 + 2 / node) / 400e-6, rel=1e-12)
    node = 360e-6 * (1 + 50e6 / gap_hz)
    assert found["pboost"] == pytest.approx(4 * 4e6 * gap / (1 / 1e-3 + 2 / node) / 400e-6, rel=1e-12)
    # a longer overlap shorts the nodes for longer
    assert overlap_coefficients(s, 4e6, 2 * gap, {"nboost": 100e6, "pboost": 50e6})["nboost"] > found["nboost"]


@pytest.mark.parametrize("most", [-9e-3, 0.0])
def test_a_closed_window_weighs_more_for_a_larger_offset(most):
    from saa_size.sizing import offset_miss

    assert offset_miss(8e-3, most) > offset_miss(2e-3, most) >= 10.0


def test_an_offset_just_past_its_limit_weighs_little():
    from saa_size.sizing import offset_miss

    assert offset_miss(8.08e-3, 8e-3) == pytest.approx(0.1)
    assert offset_miss(8e-3, 8.08e-3) < 0
