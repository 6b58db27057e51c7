import math
from dataclasses import fields, replace

import numpy as np
import pytest

from saa_size import smallsignal
from saa_size.core import CoreError, FREQUENCIES_HZ, loop, loops, network, operating_point, operating_points
from saa_size.corners import CI_CORNERS, CORNERS
from saa_size.kits import Kit
from saa_size.sizing import NO_MISS, Choice, Recent, Sizer, SizingError, cannot_win, distance
from saa_size.smallsignal import RESPONSE_TOLERANCE, Network, NetworkError, agrees, loop_figures, loop_figures_many
from saa_size.tables import TableError


@pytest.fixture(scope="module")
def designs(sizer):
    """The first choices and two neighbours of them, each at its own tail current, with placed caps."""
    first = sizer.first_choices()
    picks = [first, dict(first, pair=Choice(4.0, 1.0, 16.0)), dict(first, sink=Choice(2.0, 2.0, 8.0))]
    found = [sizer.place_caps(sizer.build(choices, tail)) for choices, tail in zip(picks, (48e-6, 44e-6, 52e-6))]
    assert all(found)
    return found


def same_state(one, other):
    assert one.nodes == other.nodes
    assert one.switch_drop_v == other.switch_drop_v
    assert one.switch_conductance_s == other.switch_conductance_s
    assert one.margins == other.margins
    for name, device in one.devices.items():
        for field in fields(device):
            assert getattr(device, field.name) == getattr(other.devices[name], field.name), (name, field.name)


def test_operating_points_of_several_designs_and_corners_are_each_solved_alone(sizer, designs):
    cases = [(design, corner, 1.0 + 0.05 * number) for design in designs for number, corner in enumerate(CORNERS)]
    together = operating_points(Kit.SKY130, sizer.tables, [d for d, _, _ in cases], [(c, f) for _, c, f in cases],
                                sizer.kit_spec)
    for (design, corner, factor), state in zip(cases, together):
        same_state(state, operating_point(Kit.SKY130, sizer.tables, design, corner, sizer.kit_spec, factor))


def test_a_batch_needs_one_device_per_role_and_a_design_per_case(sizer, designs):
    other = dict(designs[0].groups)
    other["sink"] = replace(other["sink"], device="nfet_01v8_lvt")
    mixed = replace(designs[0], groups=other)
    cases = [(CI_CORNERS[0], 1.0)] * 2
    with pytest.raises(CoreError, match="mixes devices"):
        operating_points(Kit.SKY130, sizer.tables, [designs[0], mixed], cases, sizer.kit_spec)
    with pytest.raises(CoreError, match="a design per case"):
        operating_points(Kit.SKY130, sizer.tables, designs, cases, sizer.kit_spec)


def test_batched_loops_give_each_network_solved_alone(sizer, designs):
    states = [sizer.operating_point(design, corner) for design in designs for corner in CI_CORNERS]
    owners = [design for design in designs for _ in CI_CORNERS]
    for design, state, figures in zip(owners, states, loops(Kit.SKY130, owners, states, sizer.load_f)):
        alone = loop(Kit.SKY130, sizer.tables, design, state, sizer.load_f)
        for name in ("gain_db", "ugb_hz", "phase_margin_deg", "gain_margin_db"):
            assert getattr(figures, name) == pytest.approx(getattr(alone, name), rel=1e-12), name


def test_decomposed_response_against_the_direct_solve(sizer, designs):
    # a second solution of the same network, one solve per frequency, up to where figures are read
    state = sizer.operating_point(designs[0], CI_CORNERS[0])
    net = network(Kit.SKY130, designs[0], state, sizer.load_f)
    decomposed = net.response("out", FREQUENCIES_HZ)
    direct = net.solve(FREQUENCIES_HZ)["out"]
    low = FREQUENCIES_HZ <= 1e8
    assert np.all(np.abs(decomposed[low] - direct[low]) <= 1e-9 * np.abs(direct[low]))
    assert np.all(np.abs(decomposed - direct) <= RESPONSE_TOLERANCE * np.abs(direct))


@pytest.mark.parametrize("error, kept", [(0.99, True), (1.01, False)])
def test_a_decomposition_just_past_the_tolerance_is_solved_again(error, kept):
    direct = np.array([[1.0 + 1.0j, -2.0, 3.0j]])
    found = direct * (1 + error * RESPONSE_TOLERANCE)
    assert agrees(found, direct)[0] is np.bool_(kept)
    # a probe that no direct solve reached is never agreement
    assert not agrees(direct, np.full((1, 3), np.nan))[0]


def test_a_wrong_decomposition_falls_back_to_the_direct_solve(sizer, designs, monkeypatch):
    state = sizer.operating_point(designs[0], CI_CORNERS[0])
    net = network(Kit.SKY130, designs[0], state, sizer.load_f)
    direct = net.solve(FREQUENCIES_HZ)["out"]
    true_eig = np.linalg.eig

    def skewed(matrix):
        values, vectors = true_eig(matrix)
        return values * 1.01, vectors

    monkeypatch.setattr(smallsignal.np.linalg, "eig", skewed)
    assert np.array_equal(net.response("out", FREQUENCIES_HZ), direct)


def test_a_batch_of_networks_refuses_garbled_values():
    net = Network(cases=2)
    with pytest.raises(NetworkError, match="does not fit a batch of 2"):
        net.conductance("a", "0", np.array([1.0, 2.0, 3.0]))
    with pytest.raises(NetworkError, match="must not be negative"):
        net.conductance("a", "0", np.array([1.0, -2.0]))
    with pytest.raises(NetworkError, match="must not be negative"):
        net.capacitance("a", "0", np.array([1e-12, math.nan]))
    with pytest.raises(NetworkError, match="at least one case"):
        Network(cases=0)
    with pytest.raises(NetworkError, match="solved by response"):
        net.solve([1.0])
    with pytest.raises(NetworkError, match="no node 'b'"):
        net.response("b", [1.0])


def test_a_singular_network_is_an_error():
    net = Network()
    net.conductance("in", "0", 1.0)
    net.inject("in", 1.0)
    net.capacitance("in", "floating", 1e-12)
    with pytest.raises(NetworkError, match="singular"):
        net.response("floating", [0.0, 1.0])


def single_pole(gain, pole_hz):
    return gain / (1 + 1j * FREQUENCIES_HZ / pole_hz)


def test_loop_figures_of_many_rows_in_either_order():
    crossing, flat = single_pole(1e3, 1e4), np.full(FREQUENCIES_HZ.size, 10.0 + 0j)
    for rows in ([crossing, flat], [flat, crossing]):
        found = loop_figures_many(FREQUENCIES_HZ, np.array(rows))
        good = found[rows.index(crossing) if rows[0] is crossing else 1]
        bad = found[1 if rows[0] is crossing else 0]
        assert good == loop_figures(FREQUENCIES_HZ, crossing)
        assert good.ugb_hz == pytest.approx(1e7, rel=0.01)
        assert isinstance(bad, NetworkError)
    with pytest.raises(NetworkError, match="at least two frequencies"):
        loop_figures_many(FREQUENCIES_HZ, np.ones((2, 5)))


def test_recent_keeps_the_most_recently_used():
    kept = Recent(2)
    kept.put("a", 1)
    kept.put("b", 2)
    assert kept.get("a") == 1
    kept.put("c", 3)
    assert kept.get("b") is None
    assert (kept.get("a"), kept.get("c")) == (1, 3)
    with pytest.raises(SizingError, match="at least one entry"):
        Recent(0)


@pytest.mark.parametrize("area, present, earlier, lost", [
    (99.0, 100.0, 200.0, False), (100.0, 100.0, 200.0, False), (100.1, 100.0, 200.0, True),
    (150.0, 200.0, 150.0, True), (149.9, 200.0, 150.0, False),
])
def test_a_candidate_wins_only_below_an_earlier_one_and_at_most_the_present(area, present, earlier, lost):
    assert cannot_win(area, present, earlier) is lost


def test_states_keep_an_error_with_its_own_item(sizer, designs):
    # a tail current far beyond the tables puts one design outside them
    starved = replace(designs[1], tail_a=designs[1].tail_a * 1e4, branch_a=designs[1].branch_a * 1e4)
    fresh = Sizer(sizer.spec, Kit.SKY130, sizer.tables)
    for order in ([designs[0], starved, designs[2]], [starved, designs[2], designs[0]]):
        items = [(design, corner, 1.0) for design in order for corner in CI_CORNERS]
        found = fresh.states_of(items)
        for (design, corner, _), state in zip(items, found):
            if design is starved:
                assert isinstance(state, (TableError, CoreError))
            else:
                same_state(state, operating_point(Kit.SKY130, sizer.tables, design, corner, sizer.kit_spec))


def test_tails_side_by_side_follow_the_tails_alone(sizer):
    first = sizer.first_choices()
    trials = [dict(first, pair=option) for option in sizer.options("pair")[::9]]
    together = Sizer(sizer.spec, Kit.SKY130, sizer.tables).tails_for_ugb(trials, 48e-6)
    alone = [Sizer(sizer.spec, Kit.SKY130, sizer.tables).tails_for_ugb([trial], 48e-6)[0] for trial in trials]
    assert together == alone
    assert any(tail is None for tail in together) and any(tail is not None for tail in together)


def test_designs_built_together_follow_those_built_alone(sizer):
    first = sizer.first_choices()
    unmet = dict(first, pair=Choice(2.0, 0.5, 40.0))
    for order in ([first, unmet], [unmet, first]):
        items = [(choices, 48e-6) for choices in order]
        together = Sizer(sizer.spec, Kit.SKY130, sizer.tables).build_many(items)
        alone = [Sizer(sizer.spec, Kit.SKY130, sizer.tables).build(*item) for item in items]
        assert together == alone
        assert together[order.index(unmet)] is None and together[order.index(first)] is not None


def test_a_judgement_stops_at_its_bound(sizer, designs):
    judge = Sizer(sizer.spec, Kit.SKY130, sizer.tables).judge
    full = judge(designs[1])
    assert not full.feasible and not full.stopped
    assert judge(designs[1], bound=NO_MISS).stopped
    whole = distance(full)
    above = (whole[0], whole[1] * (1 + 1e-9) + 1e-12, whole[2] + 1e-12)
    kept = judge(designs[1], bound=above)
    assert not kept.stopped and distance(kept) == whole and kept.misses == full.misses
    below = (whole[0], whole[1] * (1 - 1e-9), whole[2]) if whole[1] > 0 else (whole[0] * (1 - 1e-9), 0.0, 0.0)
    stopped = judge(designs[1], bound=below)
    assert stopped.stopped and distance(stopped) >= below
    assert not judge(designs[1], bound=above, ci_only=True).stopped
    assert judge(designs[1], bound=NO_MISS, ci_only=True).stopped
