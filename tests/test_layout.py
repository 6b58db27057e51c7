import gdstk
import pytest

from saa_size.kits import Kit
from saa_size.layout.cells import draw, footprint, plan_input_pair
from saa_size.layout.primitives import LayoutError
from saa_size.layout.rules import RuleError, rules_for
from saa_size.provisional import sizes_for

RULES = rules_for(Kit.SKY130)


def drawn_box(drawing):
    box = drawing.bounding_box()
    return tuple(round(v, 4) for v in (box.x0, box.y0, box.x1, box.y1))


@pytest.mark.parametrize(
    "cell, sizes",
    [
        ("input_pair", None),
        ("input_pair", {"device": "pfet_01v8", "w_um": 2.0, "l_um": 0.5, "fingers": 8}),
        ("chopper_in", None),
        ("chopper_in", {"device": "nfet_01v8", "w_um": 3.0, "l_um": 0.3}),
    ],
)
def test_footprint_is_the_drawn_box(cell, sizes):
    box = footprint(Kit.SKY130, cell, sizes)
    assert drawn_box(draw(Kit.SKY130, cell, sizes)) == (0.0, 0.0, round(box.x1, 4), round(box.y1, 4))


def test_chopper_footprint_against_hand_calculation():
    # two rows of 2 gates of 0.15 um and 3 diffusions of 0.34 um, a 0.32 um clock spine 0.3 um out
    # on each side, then 0.4 um of clearance, a 0.41 um tap ring and its 0.125 um implant
    ring = 2 * (0.40 + 0.41 + 0.125)
    width = 2 * 0.15 + 3 * 0.34 + 2 * (0.30 + 0.32) + ring
    # a gate head reaches 0.27 um to its contact, 0.17 um of contact and 0.08 um of li1, and facing
    # heads keep their nitride cuts, 0.1 um beyond the contacts, 0.27 um apart
    gap = 2 * (0.27 + 0.17 + 0.10) + 0.27
    height = 2 * 1.0 + gap + 2 * (0.27 + 0.17 + 0.08) + ring
    box = footprint(Kit.SKY130, "chopper_in")
    assert box.x1 == pytest.approx(width, abs=0.006)
    assert box.y1 == pytest.approx(height, abs=0.006)


def test_gates_keep_the_matching_distance_from_the_well_edge():
    plan = plan_input_pair(RULES, sizes_for(Kit.SKY130, "input_pair"))
    well = plan.values["well"]
    sd, length, width = plan.values["sd"], plan.values["length"], plan.values["width"]
    gates = len(plan.values["order"][0])
    first_gate = sd
    last_gate = gates * (sd + length)
    top_gate = plan.values["row_y"][1] + width
    assert first_gate - well.x0 >= 2.0 - 1e-9
    assert well.x1 - last_gate >= 2.0 - 1e-9
    assert 0.0 - well.y0 >= 2.0 - 1e-9
    assert well.y1 - top_gate >= 2.0 - 1e-9


def test_every_port_is_a_labelled_pin(tmp_path):
    for cell, ports in (("input_pair", "inp inn drain_p drain_n tail vdd vss"), ("chopper_in", "inp inn outp outn ph1 ph2 vss")):
        path = tmp_path / f"{cell}.gds"
        draw(Kit.SKY130, cell).write(path)
        library = gdstk.read_gds(str(path))
        labels = {l.text for l in library.cells[0].labels}
        assert labels == set(ports.split())


def test_coordinates_lie_on_the_grid(tmp_path):
    path = tmp_path / "input_pair.gds"
    draw(Kit.SKY130, "input_pair").write(path)
    for polygon in gdstk.read_gds(str(path)).cells[0].polygons:
        for x, y in polygon.points:
            assert abs(round(x / 0.005) * 0.005 - x) < 1e-6
            assert abs(round(y / 0.005) * 0.005 - y) < 1e-6


@pytest.mark.parametrize(
    "cell, sizes, message",
    [
        ("input_pair", {"w_um": 4.0, "l_um": 1.0}, "lack fingers"),
        ("input_pair", {"w_um": -4.0, "l_um": 1.0, "fingers": 4}, "positive number"),
        ("input_pair", {"w_um": 4.0, "l_um": 1.0, "fingers": 6}, "whole ABBA groups"),
        ("input_pair", {"w_um": 0.5, "l_um": 1.0, "fingers": 4}, "no room for three tracks"),
        ("chopper_in", {"w_um": "1", "l_um": 0.15}, "positive number"),
        ("chopper_in", {"w_um": 1.0, "l_um": 0.1}, "below the kit minimum"),
    ],
)
def test_garbled_sizes_fail(cell, sizes, message):
    with pytest.raises(LayoutError, match=message):
        draw(Kit.SKY130, cell, sizes)


def test_unknown_cell_and_kit_fail():
    with pytest.raises(LayoutError, match="no layout generator for cell 'bias_gm'"):
        footprint(Kit.SKY130, "bias_gm", {})
    with pytest.raises(RuleError, match="no layout rules for kit ihp-sg13g2"):
        rules_for(Kit.SG13G2)
    with pytest.raises(RuleError, match="no layout rules for kit nokit"):
        rules_for("nokit")
