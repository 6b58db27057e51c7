import pytest

from saa_size.kits import Kit
from saa_size.layout.primitives import Box, Drawing, LayoutError, row_sd, sd_width, tap_ring, transistor_row
from saa_size.layout.rules import RuleError, rules_for

RULES = rules_for(Kit.SKY130)


def drawing():
    return Drawing("probe", RULES)


def test_metal_narrower_than_its_rule_fails():
    drawing().metal(1, Box(0, 0, 0.14, 1))
    with pytest.raises(LayoutError, match="narrower than 0.14 um"):
        drawing().metal(1, Box(0, 0, 0.135, 1))


def test_cut_array_needs_room_for_one_cut():
    assert len(drawing().cuts("contact", Box(0, 0, 0.17, 0.17), 0.17, 0.17)) == 1
    assert len(drawing().cuts("contact", Box(0, 0, 0.51, 0.17), 0.17, 0.17)) == 2
    assert len(drawing().cuts("contact", Box(0, 0, 0.505, 0.17), 0.17, 0.17)) == 1
    with pytest.raises(LayoutError, match="no 0.17 um cut fits"):
        drawing().cuts("contact", Box(0, 0, 0.165, 0.17), 0.17, 0.17)


def test_heads_on_one_side_keep_poly_spacing():
    # a gate below the head pad's 0.33 um leaves L + 0.01 um between pads at a 0.34 um diffusion
    nets, gates = ["a", "b", "c"], ["g", "g"]
    transistor_row(drawing(), 0, 0, "n", 1.0, 0.20, nets, gates, ["top", "top"])
    with pytest.raises(LayoutError, match="fingers 0 and 1 on the top are too close"):
        transistor_row(drawing(), 0, 0, "n", 1.0, 0.195, nets, gates, ["top", "top"])
    transistor_row(drawing(), 0, 0, "n", 1.0, 0.15, nets, gates, ["top", "bottom"])


@pytest.mark.parametrize("length", [0.15, 0.18, 0.195, 0.20, 0.5])
def test_widened_diffusion_lets_heads_share_a_side(length):
    nets, gates = ["a", "b", "c"], ["g", "g"]
    sd = row_sd(RULES, length)
    transistor_row(drawing(), 0, 0, "n", 1.0, length, nets, gates, ["top", "top"], sd=sd)
    # a diffusion 5 nm narrower breaks the poly spacing of the heads where the widening binds
    if sd > sd_width(RULES):
        with pytest.raises(LayoutError, match="too close"):
            transistor_row(drawing(), 0, 0, "n", 1.0, length, nets, gates, ["top", "top"], sd=sd - 0.005)


def test_diffusion_widens_only_below_a_fifth_of_a_micron():
    assert row_sd(RULES, 0.15) == pytest.approx(0.39)
    assert row_sd(RULES, 0.20) == pytest.approx(sd_width(RULES)) == pytest.approx(0.34)
    assert row_sd(RULES, 0.15, heads_repeat=False) == pytest.approx(0.34)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (("x", 1.0, 0.15, ["a", "b"], ["g"], ["top"]), "polarity"),
        (("n", 1.0, 0.15, ["a"], ["g"], ["top"]), "need 2 diffusion nets"),
        (("n", 1.0, 0.15, ["a", "b"], ["g"], ["left"]), "'top' or 'bottom'"),
        (("n", 1.0, 0.15, ["a"], [], []), "at least one finger"),
        (("n", 0.14, 0.15, ["a", "b"], ["g"], ["top"]), "below the kit minimum"),
    ],
)
def test_garbled_row_fails(arguments, message):
    with pytest.raises(LayoutError, match=message):
        transistor_row(drawing(), 0, 0, *arguments)


def test_tap_ring_must_hold_a_contact():
    tap_ring(drawing(), Box(0, 0, 2, 2), 0.41, "p")
    with pytest.raises(LayoutError, match="cannot hold a contact"):
        tap_ring(drawing(), Box(0, 0, 2, 2), 0.40, "p")


def test_garbled_geometry_fails():
    with pytest.raises(LayoutError, match="empty or inverted"):
        Box(1, 0, 0, 1)
    with pytest.raises(LayoutError, match="goes nowhere"):
        drawing().via_stack(0, 0, 2, 1)
    with pytest.raises(RuleError, match="no layer 'metal9'"):
        drawing().rect("metal9", Box(0, 0, 1, 1))
    with pytest.raises(RuleError, match="no metal level 7"):
        drawing().metal(7, Box(0, 0, 1, 1))
    with pytest.raises(LayoutError, match="is empty"):
        drawing().bounding_box()
