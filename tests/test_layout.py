import copy
import sys
import types
from pathlib import Path

import gdstk
import pytest

from saa_size.design import read_sizing
from saa_size.kits import Kit
from saa_size.layout import cells as registry
from saa_size.layout import chopamp, chopper_in, chopper_load, folded_cascode, input_pair
from saa_size.layout.cells import cell_sizes, draw, footprint
from saa_size.layout.placement import Item, capacitor_array, capacitor_plate, channel_height, row, stack
from saa_size.layout.primitives import Box, LayoutError
from saa_size.layout.rules import RuleError, rules_for

ROOT = Path(__file__).resolve().parent.parent
RULES = rules_for(Kit.SKY130)
CELLS = read_sizing(ROOT / "tests" / "cases" / "sizing" / "sky130A.json", Kit.SKY130)["cells"]

# outermost ring on each side: 0.4 um of clearance, the 0.41 um p-tap ring and its implant
OUTER_RING = 2 * (0.40 + 0.41 + 0.125)


def sizes(cell, **changes):
    return dict(CELLS[cell], **changes)


def cells_with(cell, group=None, **changes):
    found = copy.deepcopy(CELLS)
    if group is None:
        found[cell].update(changes)
    else:
        found[cell][group].update(changes)
    return found


def drawn_box(drawing):
    box = drawing.bounding_box()
    return tuple(round(v, 4) for v in (box.x0, box.y0, box.x1, box.y1))


def area(box):
    return box.width * box.height


@pytest.mark.parametrize(
    "cell, changes",
    [
        ("input_pair", {}),
        ("input_pair", {"w_um": 2.0, "l_um": 0.15, "fingers": 8}),
        ("chopper_in", {}),
        ("chopper_in", {"w_um": 2.0, "l_um": 0.3, "fingers": 3}),
    ],
)
def test_footprint_is_the_drawn_box(cell, changes):
    box = footprint(Kit.SKY130, cell, sizes(cell, **changes))
    assert drawn_box(draw(Kit.SKY130, cell, sizes(cell, **changes))) == (0.0, 0.0, round(box.x1, 4), round(box.y1, 4))


def test_chopper_footprint_against_hand_calculation():
    # two rows of 2 gates of 0.15 um and 3 diffusions of 0.34 um, a 0.32 um clock spine 0.3 um out
    # on each side, then the ring
    width = 2 * 0.15 + 3 * 0.34 + 2 * (0.30 + 0.32) + OUTER_RING
    # a gate head reaches 0.27 um to its contact, 0.17 um of contact and 0.08 um of li1, and facing
    # heads keep their nitride cuts, 0.1 um beyond the contacts, 0.27 um apart
    gap = 2 * (0.27 + 0.17 + 0.10) + 0.27
    height = 2 * 1.0 + gap + 2 * (0.27 + 0.17 + 0.08) + OUTER_RING
    box = footprint(Kit.SKY130, "chopper_in", sizes("chopper_in"))
    assert box.x1 == pytest.approx(width, abs=0.006)
    assert box.y1 == pytest.approx(height, abs=0.006)


def test_chopper_fingers_on_one_side_widen_the_diffusion():
    # three fingers per switch put neighbouring heads on one side, so each diffusion grows to
    # 0.33 um of head pad plus 0.21 um of poly spacing less the 0.15 um gate
    width = 6 * 0.15 + 7 * (0.33 + 0.21 - 0.15) + 2 * (0.30 + 0.32) + OUTER_RING
    box = footprint(Kit.SKY130, "chopper_in", sizes("chopper_in", fingers=3))
    assert box.x1 == pytest.approx(width, abs=0.006)


def test_chopper_tracks_just_fit():
    # three fingers need an input track and an output track over each row
    chopper_in.plan(RULES, sizes("chopper_in", w_um=0.81, fingers=3))
    with pytest.raises(LayoutError, match="finger width 0.805 um leaves no room for 2 tracks"):
        chopper_in.plan(RULES, sizes("chopper_in", w_um=0.805, fingers=3))
    chopper_in.plan(RULES, sizes("chopper_in", w_um=0.805, fingers=1))


def test_input_pair_tracks_just_fit():
    input_pair.plan(RULES, sizes("input_pair", w_um=1.72, fingers=4))
    with pytest.raises(LayoutError, match="input_pair: finger width 1.715 um leaves no room for three tracks"):
        input_pair.plan(RULES, sizes("input_pair", w_um=1.715, fingers=4))


def test_chopper_fold_footprint_against_hand_calculation():
    # two fingers of 0.15 um per switch, so four gates and five widened diffusions a row
    width = 4 * 0.15 + 5 * 0.39 + 2 * (0.30 + 0.32) + OUTER_RING
    box = footprint(Kit.SKY130, "chopper_fold", sizes("chopper_fold"))
    assert box.x1 == pytest.approx(width, abs=0.006)


def test_chopper_load_footprint_against_hand_calculation():
    # the matching distance binds: the well edge lies 2 um beyond the outer gate edges, which span
    # eight gates of 0.35 um and seven inner diffusions of 0.34 um
    gates = 8 * 0.35 + 7 * 0.34
    box = footprint(Kit.SKY130, "chopper_load", sizes("chopper_load"))
    assert box.x1 == pytest.approx(gates + 2 * 2.0 + OUTER_RING, abs=0.006)


def test_matched_gates_keep_the_matching_distance_from_the_well_edge():
    for plan in (input_pair.plan(RULES, sizes("input_pair")), chopper_load.plan(RULES, sizes("chopper_load"))):
        well = plan.values["well"]
        sd, length, width = plan.values["sd"], plan.values["length"], plan.values["width"]
        if plan.name == "input_pair":
            gates = len(plan.values["order"][0])
        else:
            gates = 2 * plan.values["fingers"]
        first_gate = sd
        last_gate = gates * (sd + length)
        top_gate = plan.values["row_y"][1] + width
        assert first_gate - well.x0 >= 2.0 - 1e-9
        assert well.x1 - last_gate >= 2.0 - 1e-9
        assert 0.0 - well.y0 >= 2.0 - 1e-9
        assert well.y1 - top_gate >= 2.0 - 1e-9


def test_capacitor_footprint_against_hand_calculation():
    # capm of 5 um, met3 plate 0.14 um beyond it, plates 1.2 um apart and from any other met3
    plate = capacitor_plate(RULES, "folded_cascode ncap", CELLS["folded_cascode"]["ncap"])
    assert plate.width == pytest.approx(5.0 + 2 * 0.14)
    array = capacitor_array(RULES, [plate] * 4, columns=2)
    assert array.width == pytest.approx(2 * 5.28 + 3 * 1.2)
    assert array.height == pytest.approx(2 * 5.28 + 3 * 1.2)


def test_folded_cascode_width_against_hand_calculation():
    # the widest block is the PMOS cascode pair, sixteen 0.7 um gates and seventeen 0.34 um
    # diffusions a device with three spines on its outer end, the two devices 1 um apart; the
    # n-well region around it adds the matching distance and the rings on each side
    device = 16 * 0.7 + 17 * 0.34 + 0.30 + 0.32 + 2 * 0.60
    pair = 2 * device + 1.0
    plan = folded_cascode.plan(RULES, CELLS)
    assert plan.values["blocks"]["pcasc"].width == pytest.approx(pair, abs=0.006)
    assert plan.outline.width == pytest.approx(pair + 2 * 2.0 + OUTER_RING, abs=0.006)


def test_cascode_folds_into_two_rows_just_past_the_widest_fixed_block():
    # the instances' shelf, 41.66 um wide, sets the width: seventeen fingers a side make a 40.68 um
    # pair, eighteen a 42.76 um one
    for fingers, rows in ((17, 1), (18, 2)):
        plan = folded_cascode.plan(RULES, cells_with("folded_cascode", "pcasc", fingers=fingers))
        assert plan.values["limit"] == pytest.approx(41.66)
        assert plan.values["rows"]["pcasc"] == rows


def test_folded_cascode_holds_its_instances():
    plan = folded_cascode.plan(RULES, CELLS)
    for name in folded_cascode.HOLDS:
        box = plan.values["instances"][name]
        assert box == footprint(Kit.SKY130, name, CELLS[name])
        x, y = plan.values["places"][name]
        assert 0.0 <= x and x + box.width <= plan.outline.width + 1e-9
        assert 0.0 <= y and y + box.height <= plan.outline.height + 1e-9


def test_folded_cascode_channels_carry_the_nets_between_shelves():
    channels = folded_cascode.plan(RULES, CELLS).values["channels"]
    assert "tail" in channels[0] and "source_l" in channels[0]
    assert "sink_l" in channels[1] and "tail" not in channels[1]
    assert not any({"vdd", "vss"} & set(nets) for nets in channels)


@pytest.mark.parametrize(
    "cell, group, key, factor",
    [
        ("chopper_fold", None, "fingers", 2),
        ("chopper_load", None, "fingers", 2),
        ("chopper_load", None, "l_um", 2),
        # the sources widen into the room beside them until they pass the cascode pair
        ("folded_cascode", "source", "fingers", 4),
        ("folded_cascode", "pcasc", "fingers", 2),
        ("folded_cascode", "sink", "fingers", 2),
        ("folded_cascode", "sink", "l_um", 2),
        ("folded_cascode", "ncap", "w_um", 4),
        ("input_pair", None, "fingers", 2),
    ],
)
def test_footprint_grows_with_a_device(cell, group, key, factor):
    target = "folded_cascode" if group else cell
    before = footprint(Kit.SKY130, target, cell_sizes(target, CELLS))
    grown = cells_with(cell, group, **{key: (CELLS[cell][group] if group else CELLS[cell])[key] * factor})
    after = footprint(Kit.SKY130, target, cell_sizes(target, grown))
    assert area(after) > area(before)
    if cell == "input_pair":
        after = footprint(Kit.SKY130, "folded_cascode", grown)
        assert area(after) > area(footprint(Kit.SKY130, "folded_cascode", CELLS))


@pytest.mark.parametrize("group", folded_cascode.ORDER)
def test_no_device_of_the_core_shrinks_it_by_growing(group):
    before = footprint(Kit.SKY130, "folded_cascode", CELLS)
    grown = cells_with("folded_cascode", group, fingers=CELLS["folded_cascode"][group]["fingers"] * 2)
    assert area(footprint(Kit.SKY130, "folded_cascode", grown)) >= area(before)


@pytest.fixture
def held_cells(monkeypatch):
    """Stand-ins for the clock generator and bias layouts, of fixed size."""
    boxes = {"clock_gen": Box(0.0, 0.0, 10.0, 8.0), "bias_gm": Box(0.0, 0.0, 30.0, 40.0)}
    for name, box in boxes.items():
        stand_in = types.ModuleType(f"saa_size.layout.{name}")
        stand_in.footprint = lambda rules, sizes, box=box: box
        monkeypatch.setitem(sys.modules, f"saa_size.layout.{name}", stand_in)
    found = copy.deepcopy(CELLS)
    found.setdefault("clock_gen", {})
    found.setdefault("bias_gm", {})
    return found, boxes


def test_chopamp_footprint_against_hand_calculation(held_cells):
    cells, boxes = held_cells
    core = footprint(Kit.SKY130, "folded_cascode", cells)
    # the core, a channel of eight 0.63 um tracks with 0.3 um of clearance on each side for the
    # inputs, phases and bias lines, the 30 um wide bias column, then 1 um of clearance and two
    # 1 um rails 0.3 um apart on each side
    channel = 8 * 0.63 + 2 * 0.30
    band = 1.0 + 2 * 1.0 + 0.3
    box = footprint(Kit.SKY130, "chopamp", cells)
    assert box.x1 == pytest.approx(core.width + channel + boxes["bias_gm"].width + 2 * band, abs=0.006)
    assert box.y1 == pytest.approx(core.height + 2 * band, abs=0.006)
    plan = chopamp.plan(RULES, cells)
    assert set(plan.values["channels"][0]) == {"gate_p", "gate_n", "ph1", "ph2", "ph1_b", "ph2_b", "vbn", "vbp"}


def test_chopamp_grows_with_the_input_pair(held_cells):
    cells, _ = held_cells
    before = footprint(Kit.SKY130, "chopamp", cells)
    cells["input_pair"]["fingers"] *= 2
    assert area(footprint(Kit.SKY130, "chopamp", cells)) > area(before)


def test_chopamp_needs_the_sizes_of_every_cell_it_holds(held_cells):
    cells, _ = held_cells
    del cells["clock_gen"]
    with pytest.raises(LayoutError, match="the sizing has no sizes for cell clock_gen"):
        footprint(Kit.SKY130, "chopamp", cells)


def test_every_port_is_a_labelled_pin(tmp_path):
    for cell, changes, ports in (
        ("input_pair", {}, "inp inn drain_p drain_n tail vdd vss"),
        ("chopper_in", {}, "inp inn outp outn ph1 ph2 vss"),
        ("chopper_in", {"fingers": 4}, "inp inn outp outn ph1 ph2 vss"),
    ):
        path = tmp_path / f"{cell}.gds"
        draw(Kit.SKY130, cell, sizes(cell, **changes)).write(path)
        library = gdstk.read_gds(str(path))
        labels = {l.text for l in library.cells[0].labels}
        assert labels == set(ports.split())


def test_coordinates_lie_on_the_grid(tmp_path):
    for cell in ("input_pair", "chopper_in"):
        path = tmp_path / f"{cell}.gds"
        draw(Kit.SKY130, cell, sizes(cell)).write(path)
        for polygon in gdstk.read_gds(str(path)).cells[0].polygons:
            for x, y in polygon.points:
                assert abs(round(x / 0.005) * 0.005 - x) < 1e-6
                assert abs(round(y / 0.005) * 0.005 - y) < 1e-6


@pytest.mark.parametrize(
    "cell, changes, message",
    [
        ("input_pair", {"fingers": None}, "input_pair: sizes lack fingers"),
        ("input_pair", {"w_um": -4.0}, "input_pair: w_um must be a positive number"),
        ("input_pair", {"fingers": 6}, "whole ABBA groups"),
        ("input_pair", {"device": "nfet_01v8"}, "input_pair: device nfet_01v8 is not p-channel"),
        ("chopper_in", {"w_um": "1"}, "chopper_in: w_um must be a positive number"),
        ("chopper_in", {"l_um": 0.1}, "chopper_in: l_um 0.1 is below the 0.15 um minimum of nfet_01v8"),
        ("chopper_in", {"device": "nfet_9"}, "chopper_in: kit sky130A has no device 'nfet_9'"),
        ("chopper_in", {"fingers": 0}, "chopper_in: fingers must be a whole number"),
        ("chopper_in", {"fingers": 2.0}, "chopper_in: fingers must be a whole number"),
        ("chopper_fold", {"device": None}, "chopper_fold: sizes lack device"),
        ("chopper_load", {"device": "nfet_01v8"}, "chopper_load: device nfet_01v8 is not p-channel"),
        ("chopper_load", {"l_um": 0.15}, "chopper_load: l_um 0.15 is below the 0.35 um minimum of pfet_01v8_lvt"),
    ],
)
def test_garbled_sizes_fail(cell, changes, message):
    found = {key: value for key, value in sizes(cell, **changes).items() if value is not None}
    with pytest.raises(LayoutError, match=message):
        footprint(Kit.SKY130, cell, found)


@pytest.mark.parametrize(
    "group, changes, message",
    [
        ("sink", None, "folded_cascode: sizes lack the group sink"),
        ("ncap", None, "folded_cascode: sizes lack the capacitor ncap"),
        ("source", {"fingers": "11"}, "folded_cascode source: fingers must be a whole number"),
        ("ncap", {"w_um": 0.5}, "folded_cascode ncap: w_um must be a number of at least 1.0 um"),
        ("pcap", {"device": "pfet_01v8"}, "folded_cascode pcap: device pfet_01v8 is not a capacitor"),
    ],
)
def test_garbled_core_sizes_fail(group, changes, message):
    cells = copy.deepcopy(CELLS)
    if changes is None:
        del cells["folded_cascode"][group]
    else:
        cells["folded_cascode"][group].update(changes)
    with pytest.raises(LayoutError, match=message):
        footprint(Kit.SKY130, "folded_cascode", cells)


def test_core_needs_the_sizes_of_its_instances():
    cells = copy.deepcopy(CELLS)
    del cells["chopper_load"]
    with pytest.raises(LayoutError, match="the sizing has no sizes for cell chopper_load"):
        footprint(Kit.SKY130, "folded_cascode", cells)
    with pytest.raises(LayoutError, match="the sizing has no sizes for cell folded_cascode"):
        footprint(Kit.SKY130, "folded_cascode", {})


def test_sizes_that_are_no_table_fail():
    with pytest.raises(LayoutError, match="chopper_in: sizes must be a table"):
        footprint(Kit.SKY130, "chopper_in", [1.0, 0.15])
    with pytest.raises(LayoutError, match="the sizing's cells must be a table"):
        cell_sizes("chopper_in", None)
    with pytest.raises(LayoutError, match="the sizing has no sizes for cell chopper_in"):
        cell_sizes("chopper_in", {})


def test_unknown_cell_and_kit_fail(monkeypatch):
    with pytest.raises(LayoutError, match="no cell 'opamp', known are input_pair"):
        footprint(Kit.SKY130, "opamp", {})
    with pytest.raises(RuleError, match="no layout rules for kit ihp-sg13g2"):
        footprint(Kit.SG13G2, "input_pair", sizes("input_pair"))
    with pytest.raises(RuleError, match="no layout rules for kit nokit"):
        footprint("nokit", "input_pair", sizes("input_pair"))
    with pytest.raises(RuleError, match="no layout rules for kit nokit"):
        draw("nokit", "chopper_in", sizes("chopper_in"))
    monkeypatch.setattr(registry, "CELLS", registry.CELLS + ("mirror",))
    with pytest.raises(LayoutError, match="cell mirror has no layout module yet"):
        footprint(Kit.SKY130, "mirror", {})


def test_a_cell_with_a_footprint_only_is_not_drawn():
    assert registry.is_drawn("chopper_in") and not registry.is_drawn("chopper_fold")
    with pytest.raises(LayoutError, match="cell chopper_fold is not drawn yet"):
        draw(Kit.SKY130, "chopper_fold", sizes("chopper_fold"))


def item(name, width, height, nets=()):
    return Item(name, Box(0.0, 0.0, width, height), frozenset(nets))


@pytest.mark.parametrize("order", [0, 1])
def test_floorplan_takes_the_widest_shelf_and_the_tallest_item_in_either_order(order):
    shelves = [[item("wide", 20.0, 3.0, "ab")], [item("narrow", 5.0, 4.0, "b"), item("tall", 5.0, 9.0, "c")]]
    if order:
        shelves.reverse()
        shelves[0].reverse()
    box, places, channels = stack(RULES, shelves)
    assert box.width == pytest.approx(20.0)
    assert box.height == pytest.approx(3.0 + 9.0 + channel_height(RULES, 1))
    assert channels == [["b"]]
    assert places["narrow"][1] == pytest.approx(places["tall"][1] + 2.5)


@pytest.mark.parametrize("order", [0, 1])
def test_row_takes_the_tallest_item_in_either_order(order):
    items = [item("low", 4.0, 2.0, ["x", "vdd"]), item("high", 6.0, 7.0, ["x", "vdd", "y"])]
    if order:
        items.reverse()
    box, _, channels = row(RULES, items)
    assert box.height == pytest.approx(7.0)
    assert box.width == pytest.approx(10.0 + channel_height(RULES, 1))
    assert channels == [["x"]]


def test_channel_without_nets_keeps_the_block_space():
    box, _, channels = stack(RULES, [[item("a", 2.0, 2.0, "p")], [item("b", 2.0, 2.0, "q")]])
    assert channels == [[]] and box.height == pytest.approx(5.0)
    assert channel_height(RULES, 2) == pytest.approx(2 * 0.63 + 0.6)


def test_empty_floorplan_fails():
    with pytest.raises(LayoutError, match="at least one item on every shelf"):
        stack(RULES, [[item("a", 1.0, 1.0)], []])
    with pytest.raises(LayoutError, match="a row needs at least one item"):
        row(RULES, [])
