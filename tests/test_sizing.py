import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from saa_size import boost
from saa_size.core import Design, Group, network, operating_point, operating_points, switch_conductance
from saa_size.corners import CI_CORNERS, CORNERS, CROSSINGS
from saa_size.kits import Kit
from saa_size.sizing import (
    CHOPPER_GATE_F,
    BiasModel,
    Choice,
    ClockModel,
    Sizer,
    SizingError,
    _worst,
    layout_area,
    least_area,
    reference_current,
    size_chopamp,
)
from saa_size.smallsignal import Network, loop_figures
from saa_size.spec import Spec
from saa_size.tables import Tables

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "chopamp.toml"

# a mixed crossing that the sizing holds, whose margins are pinned
MIXED = "sf_hot_lowvdd_lowrc"


@pytest.fixture(scope="module")
def first(sizer):
    choices = sizer.first_choices()
    return choices, sizer.place_caps(sizer.build(choices, 48e-6))


def test_least_area_in_both_orders():
    small, large = (100.0, True, "small"), (200.0, True, "large")
    assert least_area([small, large]) == (100.0, "small")
    assert least_area([large, small]) == (100.0, "small")


def test_least_area_skips_infeasible_and_keeps_the_first_of_a_tie():
    smaller_but_failing = (50.0, False, "failing")
    assert least_area([smaller_but_failing, (80.0, True, "kept")]) == (80.0, "kept")
    assert least_area([(80.0, True, "first"), (80.0, True, "second")]) == (80.0, "first")
    with pytest.raises(SizingError, match="no candidate meets every predicted row"):
        least_area([smaller_but_failing])
    with pytest.raises(SizingError):
        least_area([])


def placement(f4, f5=20e6, f6=200e6, beta=1.0):
    return boost.Placement("nboost_r", 10e3, f5, f4, f6, beta)


@pytest.mark.parametrize(
    "f4, inside",
    [(20e6 * 1.001, True), (20e6 * 0.999, False), (200e6 * 0.999, True), (200e6 * 1.001, False)],
)
def test_boost_placement_bounds(f4, inside):
    found = placement(f4)
    assert found.inside is inside
    if inside:
        assert boost.check([found]) == [found]
    else:
        with pytest.raises(boost.PlacementError, match="outside beta\\*f5 < f4 < f6, nboost_r"):
            boost.check([placement(60e6), found])


def test_boost_placement_follows_the_feedback_factor():
    # with beta of one half the lower bound halves
    assert not placement(15e6).inside
    assert placement(15e6, beta=0.5).inside
    assert placement(15e6, beta=0.5).low_ratio == pytest.approx(1.5)


def test_headroom_rejection_names_its_node(sizer, first):
    choices, _ = first
    # a strongly inverted long PMOS boost input drops the load node until the sources leave saturation
    starved = dict(choices, pboost=Choice(4.0, 2.0, 12.0))
    design = sizer.build(starved, 48e-6)
    verdict = sizer.judge(sizer.place_caps(design), crossings=())
    assert not verdict.feasible
    assert any(miss.startswith("headroom at") and "mirror gate" in miss for miss in verdict.misses), verdict.misses


def test_gain_against_hand_calculation(sizer, first):
    _, design = first
    state = operating_point(Kit.SKY130, sizer.tables, design, CI_CORNERS[0], sizer.kit_spec)
    d = state.devices
    g_fold = switch_conductance(Kit.SKY130, sizer.tables, design.groups["switch_fold"], "tt",
                                1.8 - state.nodes["fold"], state.nodes["fold"])
    g_load = switch_conductance(Kit.SKY130, sizer.tables, design.groups["switch_load"], "tt",
                                state.nodes["load"], 1.8 - state.nodes["load"])

    # a boosted cascode multiplies its source resistance by its own gain and the boost amp's
    def boosted(cascode, amp, load, below):
        gain = amp.gm / (amp.gds + load.gds)
        return 1 / cascode.gds + (1 + (cascode.gm * (1 + gain) + cascode.gmb) / cascode.gds) * below

    r_n = boosted(d["ncasc_r"], d["nboost"], d["nboost_load"], 1 / g_fold + 1 / (d["sink"].gds + d["pair"].gds))
    r_p = boosted(d["pcasc_r"], d["pboost"], d["pboost_load"], 1 / g_load + 1 / d["source"].gds)
    hand_db = 20 * math.log10(d["pair"].gm * r_n * r_p / (r_n + r_p))
    predicted = network(Kit.SKY130, design, state, 2e-12).solve([1.0])["out"][0]
    assert 20 * math.log10(abs(predicted)) == pytest.approx(hand_db, abs=1.0)


def test_dominant_pole_against_hand_calculation():
    # one transconductor into 1 Mohm and 2 pF: the pole lies at 1/(2 pi R C), 79.6 kHz
    net = Network()
    net.conductance("in", "0", 1.0)
    net.inject("in", 1.0)
    net.transconductance("0", "out", "in", "0", 1e-3)
    net.conductance("out", "0", 1e-6)
    net.capacitance("out", "0", 2e-12)
    frequencies = np.logspace(3, 9, 601)
    response = np.abs(net.solve(frequencies)["out"])
    corner = frequencies[np.flatnonzero(response < response[0] / math.sqrt(2))[0]]
    assert corner == pytest.approx(1 / (2 * math.pi * 1e6 * 2e-12), rel=0.03)
    figures = loop_figures(frequencies, net.solve(frequencies)["out"])
    assert figures.gain_db == pytest.approx(60.0, abs=0.01)
    assert figures.ugb_hz == pytest.approx(1e-3 / (2 * math.pi * 2e-12), rel=0.02)


def test_reference_current_fills_whole_fingers():
    # 3 uA sink fingers and 2 uA tail fingers meet exactly at 6 uA and at 12 uA, which lie equally far
    # from 9 uA, so the first is kept, in either order of the two finger currents
    reference, sink_fingers, tail_fingers = reference_current(3e-6, 2e-6)
    assert (reference, sink_fingers, tail_fingers) == (pytest.approx(6e-6), 2, 3)
    reference, sink_fingers, tail_fingers = reference_current(2e-6, 3e-6)
    assert (reference, sink_fingers, tail_fingers) == (pytest.approx(6e-6), 3, 2)
    # 7 uA sink fingers meet no whole tail finger count, and the nearest miss is kept
    reference, sink_fingers, tail_fingers = reference_current(7e-6, 2e-6)
    assert (sink_fingers, tail_fingers) == (1, 4)
    with pytest.raises(SizingError, match="makes a bias reference"):
        reference_current(40e-6, 3e-6)


def test_unknown_objective_and_kit_fail():
    spec = Spec.load(SPEC)
    with pytest.raises(SizingError, match="unknown objective 'speed'"):
        size_chopamp(spec, Kit.SKY130, objective="speed")
    with pytest.raises(SizingError, match="kit must be a Kit"):
        size_chopamp(spec, "nokit")


def refused(tmp_path, spec, kit, message):
    # the command fails with the message and writes no sizing
    done = subprocess.run([sys.executable, "-m", "saa_size.cli", "chopamp", str(spec), "--kit", kit,
                           "--out", str(tmp_path / "sizing.json"), "--no-make"], capture_output=True, text=True)
    assert done.returncode == 1
    assert message in done.stderr
    assert not (tmp_path / "sizing.json").exists()


def test_cli_refuses_a_made_up_kit(tmp_path):
    refused(tmp_path, SPEC, "nokit", "unknown kit 'nokit'")


def test_cli_refuses_a_garbled_spec(tmp_path):
    spec = tmp_path / "chopamp.toml"
    spec.write_text(SPEC.read_text().replace("load_pf = 2.0", "load_pf = -2.0"))
    refused(tmp_path, spec, "sky130A", "amplifier.load_pf of -2.0 lies outside")


def test_current_sources_and_load_cascodes_start_at_twice_the_minimum(sizer):
    # twice the 0.15 um of pfet_01v8 and nfet_01v8 is 0.3 um, which the tables meet at 0.35 um
    assert sizer.lengths("tail")[0] == 0.35 and sizer.lengths("sink")[0] == 0.35
    assert sizer.lengths("source")[0] == 0.35 and sizer.lengths("pcasc")[0] == 0.7
    assert sizer.lengths("pair")[0] == 0.15 and sizer.lengths("ncasc")[0] == 0.15


def test_boost_cap_is_no_smaller_than_the_cascodes_gate(sizer, first):
    _, design = first
    state = operating_point(Kit.SKY130, sizer.tables, design, CI_CORNERS[0], sizer.kit_spec)
    d = state.devices
    # bounds far above any f4 ask for no cap of their own, so the cascode's gate sets the side
    side = boost.cap_side_um(Kit.SKY130, d["pcasc_r"], d["pboost"], d["pboost_load"], 1e12, 1e12, 1.0, 0.5)
    assert 2e-15 * side ** 2 == pytest.approx(d["pcasc_r"].cgg_f, rel=0.05)
    assert 2e-15 * (side - 0.1) ** 2 < d["pcasc_r"].cgg_f


SIZING = ROOT / "build" / "sky130A" / "chopamp" / "sizing.json"


@pytest.fixture(scope="module")
def sized():
    """The sized design as make chopamp wrote it, with its own bias cell and clock generator."""
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is not built, run make chopamp first")
    written = json.loads(SIZING.read_text())
    spec, tables = Spec.load(SPEC), Tables.load(Kit.SKY130)
    cells = written["cells"]
    groups = {role: Group(**cells["folded_cascode"][role]) for role in
              ("tail", "sink", "ncasc", "pcasc", "source", "nboost", "nboost_load", "pboost", "pboost_load")}
    for role, cell in (("pair", "input_pair"), ("switch_in", "chopper_in"), ("switch_fold", "chopper_fold"),
                       ("switch_load", "chopper_load")):
        groups[role] = Group(**cells[cell])
    caps = {name: cells["folded_cascode"][name]["w_um"] for name in ("ncap", "pcap")}
    currents = written["currents_ua"]
    design = Design(groups, caps, currents["tail"] * 1e-6, currents["branch"] * 1e-6, boost_ratio=written["boost_ratio"])
    sizer = Sizer(spec, Kit.SKY130, tables, bias=BiasModel(Kit.SKY130, tables, cells["bias_gm"]),
                  clock=ClockModel(Kit.SKY130, tables, spec, CHOPPER_GATE_F), area=layout_area)
    return sizer, design, written


def pinned(monkeypatch, sizer, crossing, margin_v):
    """Every saturation margin of one crossing set to margin_v, the other corners as the tables give them."""
    from saa_size import sizing

    # the sizer keeps the operating points that it solved, so it starts afresh for each pinning
    monkeypatch.setattr(sizer, "states", sizing.Recent(sizing.STATES_KEPT))
    monkeypatch.setattr(sizer, "loops", sizing.Recent(sizing.STATES_KEPT))

    def pinned_points(kit, tables, design, cases, spec_kit):
        states = operating_points(kit, tables, design, cases, spec_kit)
        for state in states:
            if state.corner.name == crossing:
                state.margins = [(name, node, margin_v) for name, node, _ in state.margins]
        return states

    monkeypatch.setattr(sizing, "operating_points", pinned_points)


@pytest.mark.parametrize("offset_v, kept", [(-0.001, False), (0.001, True)])
def test_a_crossing_margin_just_past_the_specifications_margin(sized, monkeypatch, offset_v, kept):
    sizer, design, written = sized
    crossing = MIXED
    if crossing in written["figures"]["crossings_missed"]:
        pytest.fail(f"the sizing misses {crossing}, so no kept candidate is at hand")
    others = tuple(corner for corner in CROSSINGS if corner.name == crossing)
    least = sizer.spec.margins["saturation_v"]
    pinned(monkeypatch, sizer, crossing, least + offset_v)
    verdict = sizer.judge(design, crossings=others)
    found = [reason for reason in verdict.misses if f"{crossing} crossing" in reason]
    assert verdict.feasible is kept
    assert bool(found) is not kept
    if not kept:
        assert found[0].startswith(f"headroom at the {crossing} crossing")
        assert len(found) == len(verdict.misses), verdict.misses
        assert set(verdict.missed_at) == {crossing}


def test_a_crossing_is_not_judged_when_left_out(sized, monkeypatch):
    sizer, design, _ = sized
    held = tuple(corner for corner in CROSSINGS if corner.name == MIXED)
    pinned(monkeypatch, sizer, MIXED, -0.5)
    assert MIXED not in sizer.judge(design, crossings=()).missed_at
    assert MIXED in sizer.judge(design, crossings=held).missed_at


def test_body_transconductance_near_the_top_of_the_tables_is_read_below(sizer):
    from saa_size.core import BODY_STEP_V, _column, Shape

    group = Group("pfet_01v8_lvt", 1.0, 0.7, 10)
    top = sizer.tables.device(group.device).vsb[-1]
    vsb = top - BODY_STEP_V / 2
    column = _column(sizer.tables, "pcasc", Shape([group]), np.array([20e-6]), ("tt",), np.array([0.5]),
                     np.array([vsb]), body=True)
    state = column.states()[0]
    below = sizer.tables.at_density(group.device, "tt", 1.0, 0.7, 20e-6 / group.width_um, 0.5, vsb - BODY_STEP_V)
    expected = state.gm * (below.vt - state.vt) / -BODY_STEP_V
    assert state.gmb > 0
    assert state.gmb == pytest.approx(expected)


def test_cli_writes_a_sizing_that_misses_a_crossing_with_its_misses(tmp_path, monkeypatch, capsys):
    from types import SimpleNamespace

    from saa_size import cli, sizing

    miss = "headroom at the ss_cold_lowvdd_highrc crossing: mirror gate (diode-side NMOS cascode) keeps 12 mV"
    design = SimpleNamespace(tail_a=45e-6, branch_a=26e-6, boost_ratio={"nboost": 0.05, "pboost": 0.08})
    nearest = SimpleNamespace(lines=["chopamp on sky130A"], cells={}, area_um2=9000.0, design=design,
                              figures={"crossings_met": False, "crossings_missed": ["ss_cold_lowvdd_highrc"]},
                              verdict=SimpleNamespace(misses=[miss], reason=miss))
    monkeypatch.setattr(sizing, "size_chopamp", lambda *args, **kwargs: nearest)
    out = tmp_path / "sizing.json"
    status = cli.main(["chopamp", str(SPEC), "--kit", "sky130A", "--objective", "raw-offset", "--out", str(out),
                       "--no-make"])
    assert status == 0
    assert json.loads(out.read_text())["figures"]["crossings_missed"] == ["ss_cold_lowvdd_highrc"]
    printed = capsys.readouterr().err
    assert "no sizing meets every crossing, the sizing written misses ss_cold_lowvdd_highrc:" in printed
    assert f"  {miss}" in printed


@pytest.mark.parametrize("met", [True, False])
def test_area_comparison_prints_both_areas(met):
    from types import SimpleNamespace

    from saa_size.cli import area_comparison

    chopped = SimpleNamespace(area_um2=9693.0, figures={"offset": {"raw_three_sigma_uv": 7057.0}})
    raw = SimpleNamespace(area_um2=51696.0, figures={"offset": {"raw_three_sigma_uv": 4371.0}, "offset_met": met})
    lines = area_comparison(chopped, raw, Spec.load(SPEC))
    assert lines[1].split() == ["chopped", "9693", "um2", "7057", "uV"]
    assert lines[2].split() == ["raw", "offset", "51696", "um2", "4371", "uV"]
    assert lines[3] == "the raw-offset sizing takes 5.33 times the area of the chopped one"
    assert ("ends short of the 500 uV" in lines[-1]) is not met


@pytest.mark.xfail(strict=True, reason="listed as miss:raw-offset-sizing in signoff/pending")
def test_the_raw_offset_sizing_meets_its_offset():
    written = json.loads(SIZING.read_text())["figures"]["raw_offset_sizing"]
    held = Spec.load(SPEC).rows["raw_offset_uv"]
    print(f"raw-offset sizing: {written['raw_three_sigma_uv']:.0f} uV at 3 sigma against {held:.0f} uV, "
          f"{written['area_um2']:.0f} um2")
    assert written["offset_met"] and written["raw_three_sigma_uv"] <= held


@pytest.mark.parametrize("swap", [False, True])
def test_worst_corner_is_picked_with_unequal_figures_in_either_order(swap):
    gains = [(("sf_cold_lowvdd_lowrc", "card"), 77.9), (("fs_hot_lowvdd_highrc", "card"), 78.1)]
    supplies = [(("ss_hot_highvdd_lowrc", "card"), 238.2e-6), (("ss_hot_lowvdd_lowrc", "card"), 237.9e-6)]
    if swap:
        gains.reverse()
        supplies.reverse()
    assert _worst(gains) == (("sf_cold_lowvdd_lowrc", "card"), 77.9)
    assert _worst(supplies, greater_is_better=False) == (("ss_hot_highvdd_lowrc", "card"), 238.2e-6)


@pytest.mark.parametrize("seed, rounds, searched, kept", [
    ((), 40, [(), ("easy",), ("easy", "middle"), ("easy", "middle", "hard")], ("easy", "middle")),
    ((), 1, [()], ()),
    (("middle",), 1, [("middle",)], ("middle",)),
])
def test_rounds_hold_one_missed_crossing_more_and_leave_out_those_that_no_sizing_holds(monkeypatch, seed, rounds,
                                                                                     searched, kept):
    from types import SimpleNamespace

    from saa_size import sizing
    from saa_size.corners import corner
    from saa_size.sizing import Verdict, hold_crossings

    names = {"easy": "tt_cold_lowvdd_lowrc", "middle": "ss_hot_lowvdd_lowrc", "hard": "sf_cold_lowvdd_lowrc"}
    amounts = {names["easy"]: 0.5, names["middle"]: 2.0, names["hard"]: 3.0}
    found = []

    def search_and_realize(sizer, crossings, start=None, passes=None):
        held = tuple(corner.name for corner in crossings)
        found.append(held)
        if names["hard"] in held:
            raise SizingError("infeasible specification")
        return {"start": start}, held, None

    def judge(design, crossings):
        missed = {name: amount for name, amount in amounts.items() if name not in design}
        return Verdict(not missed, "", missed_at=missed)

    monkeypatch.setattr(sizing, "search_and_realize", search_and_realize)
    sizer = SimpleNamespace(progress=lambda text: None, judge=judge, bias=None, branch_ratio=1.0)
    held = tuple(corner(names[name]) for name in seed)
    _, design, verdict, held = hold_crossings(sizer, held=held, rounds=rounds)
    assert found == [tuple(names[name] for name in step) for step in searched]
    assert design == tuple(names[name] for name in kept) == tuple(corner.name for corner in held)
    assert not verdict.feasible and names["hard"] in verdict.missed_at


def test_held_crossings_that_no_sizing_holds_are_an_error(monkeypatch):
    from types import SimpleNamespace

    from saa_size import sizing
    from saa_size.sizing import hold_crossings

    def search_and_realize(sizer, crossings, start=None, passes=None):
        raise SizingError("infeasible specification: gain at the sf_cold_lowvdd_lowrc crossing")

    monkeypatch.setattr(sizing, "search_and_realize", search_and_realize)
    sizer = SimpleNamespace(progress=lambda text: None)
    with pytest.raises(SizingError, match="sf_cold_lowvdd_lowrc"):
        hold_crossings(sizer, held=CROSSINGS[:1], rounds=40)
