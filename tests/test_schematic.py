import copy
from pathlib import Path

import pytest

from saa_size import schematic
from saa_size.design import read_sizing
from saa_size.devices import Capacitor, Mosfet
from saa_size.kits import Kit
from saa_size.netlist import netlist_file
from saa_size.schematic.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent
SIZING = read_sizing(ROOT / "tests" / "cases" / "sizing" / "sky130A.json", Kit.SKY130)

CONTRACT = {
    "chopamp": "vdd vss inp inn out clk chop_en",
    "folded_cascode": "gate_p gate_n out ph1 ph2 ph1_b ph2_b vbn vbp vdd vss",
    "input_pair": "inp inn drain_p drain_n tail vdd vss",
    "chopper_in": "inp inn outp outn ph1 ph2 vss",
    "chopper_fold": "inp inn outp outn ph1 ph2 vss",
    "chopper_load": "inp inn outp outn ph1_b ph2_b vdd",
}


def cell(name, sizing=SIZING):
    return schematic.cell(Kit.SKY130, name, sizing)


def devices(name, sizing=SIZING):
    return {device.name: device for device in cell(name, sizing).devices}


def connections(parent, instance_cell, sizing=SIZING):
    """Port-to-net map of the one instance of `instance_cell` in `parent`."""
    found = [i for i in cell(parent, sizing).instances if i.cell == instance_cell]
    assert len(found) == 1, f"{parent} holds {len(found)} instances of {instance_cell}"
    return dict(zip(schematic.ports(instance_cell), found[0].connections))


def sizing_with(cell_name, group=None, drop=None, **changes):
    found = copy.deepcopy(SIZING)
    table = found["cells"][cell_name] if group is None else found["cells"][cell_name][group]
    if drop:
        del table[drop]
    table.update(changes)
    return found


@pytest.mark.parametrize("name", sorted(CONTRACT))
def test_ports_follow_the_contract(name):
    assert " ".join(schematic.ports(name)) == CONTRACT[name]
    assert " ".join(cell(name).ports) == CONTRACT[name]


@pytest.mark.parametrize("fingers", [16, 4])
def test_input_pair_has_equal_dummies_on_both_drains(fingers):
    found = devices("input_pair", sizing_with("input_pair", fingers=fingers))
    assert found["pair_p"].fingers == found["pair_n"].fingers == fingers
    assert found["dummy_drain_p"].fingers == found["dummy_drain_n"].fingers == 2
    for device in found.values():
        assert (device.w_um, device.l_um, device.body) == (4.0, 0.5, "vdd")
    for name in ("dummy_drain_p", "dummy_drain_n"):
        dummy = found[name]
        assert dummy.drain == dummy.source and dummy.gate == "vdd"
    assert (found["pair_p"].gate, found["pair_p"].drain, found["pair_p"].source) == ("inp", "drain_p", "tail")
    assert (found["pair_n"].gate, found["pair_n"].drain, found["pair_n"].source) == ("inn", "drain_n", "tail")


@pytest.mark.parametrize(
    "name, straight, crossed, body",
    [
        ("chopper_in", "ph1", "ph2", "vss"),
        ("chopper_fold", "ph1", "ph2", "vss"),
        ("chopper_load", "ph1_b", "ph2_b", "vdd"),
    ],
)
def test_chopper_phases(name, straight, crossed, body):
    found = cell(name).devices
    paths = {(d.source, d.drain): d.gate for d in found}
    assert paths == {("inp", "outp"): straight, ("inn", "outn"): straight,
                     ("inp", "outn"): crossed, ("inn", "outp"): crossed}
    sizes = SIZING["cells"][name]
    for device in found:
        assert device.body == body
        assert (device.device, device.w_um, device.l_um, device.fingers) == (
            sizes["device"], sizes["w_um"], sizes["l_um"], sizes["fingers"])


def test_output_choppers_take_the_phase_of_the_input_chopper():
    top_in = connections("chopamp", "chopper_in")
    top_core = connections("chopamp", "folded_cascode")
    fold = connections("folded_cascode", "chopper_fold")
    load = connections("folded_cascode", "chopper_load")
    # A core port carries the top net of the same name, so the phases meet by name. The output
    # choppers take the complement of the other phase, which asserts their switches through the gaps.
    assert (top_in["ph1"], top_in["ph2"]) == (top_core["ph1"], top_core["ph2"])
    assert (fold["ph1"], fold["ph2"]) == ("ph2_b", "ph1_b")
    assert (load["ph1_b"], load["ph2_b"]) == ("ph2", "ph1")
    clock = connections("chopamp", "clock_gen")
    for phase in ("ph1", "ph2", "ph1_b", "ph2_b"):
        assert clock[phase] == top_core[phase]


def test_chopped_path_runs_through_the_choppers():
    top_in, top_core = connections("chopamp", "chopper_in"), connections("chopamp", "folded_cascode")
    assert (top_in["inp"], top_in["inn"]) == ("inp", "inn")
    assert (top_in["outp"], top_in["outn"]) == (top_core["gate_p"], top_core["gate_n"])
    pair = connections("folded_cascode", "input_pair")
    fold = connections("folded_cascode", "chopper_fold")
    load = connections("folded_cascode", "chopper_load")
    assert (pair["inp"], pair["inn"]) == ("gate_p", "gate_n")
    assert (pair["drain_p"], pair["drain_n"]) == (fold["inp"], fold["inn"]) == ("sink_l", "sink_r")
    found = devices("folded_cascode")
    for side in ("l", "r"):
        assert found[f"sink_{side}"].drain == f"sink_{side}"
        assert found[f"ncasc_{side}"].source == f"fold_{side}"
        assert found[f"source_{side}"].drain == f"source_{side}"
        assert found[f"pcasc_{side}"].source == f"load_{side}"
    assert (fold["outp"], fold["outn"]) == ("fold_l", "fold_r")
    assert (load["inp"], load["inn"], load["outp"], load["outn"]) == ("source_l", "source_r", "load_l", "load_r")


def test_boost_amps_sense_the_cascode_side_of_their_choppers():
    found = devices("folded_cascode")
    for side in ("l", "r"):
        assert found[f"nboost_{side}"].gate == found[f"ncasc_{side}"].source == f"fold_{side}"
        assert found[f"pboost_{side}"].gate == found[f"pcasc_{side}"].source == f"load_{side}"
        assert found[f"nboost_{side}"].drain == found[f"ncasc_{side}"].gate
        assert found[f"pboost_{side}"].drain == found[f"pcasc_{side}"].gate


def test_mirror_and_output():
    found = devices("folded_cascode")
    assert found["pcasc_l"].drain == found["ncasc_l"].drain == "mirror"
    assert found["pcasc_r"].drain == found["ncasc_r"].drain == "out"
    assert found["source_l"].gate == found["source_r"].gate == "mirror"
    assert (found["tail"].drain, found["tail"].gate) == ("tail", "vbp")
    assert found["sink_l"].gate == found["sink_r"].gate == "vbn"


def test_core_groups_have_both_sides_at_their_sizes():
    found = devices("folded_cascode")
    sizes = SIZING["cells"]["folded_cascode"]
    mosfets = [d for d in found.values() if isinstance(d, Mosfet)]
    assert {d.role for d in mosfets} == {"tail", "sink", "ncasc", "pcasc", "source", "nboost", "nboost_load",
                                         "pboost", "pboost_load"}
    for device in mosfets:
        expected = 1 if device.role == "tail" else 2
        assert sum(1 for d in mosfets if d.role == device.role) == expected
        group = sizes[device.role]
        assert (device.device, device.w_um, device.l_um, device.fingers) == (
            group["device"], group["w_um"], group["l_um"], group["fingers"])
    caps = {d.name: d for d in found.values() if isinstance(d, Capacitor)}
    assert {(c.top, c.bottom) for c in caps.values()} == {("ngate_l", "vss"), ("ngate_r", "vss"),
                                                           ("pgate_l", "vdd"), ("pgate_r", "vdd")}
    for capacitor in caps.values():
        assert (capacitor.w_um, capacitor.l_um) == (5.0, 5.0)


@pytest.mark.parametrize("name", ["folded_cascode", "chopamp"])
def test_own_cells_are_repeated_never_multiplied(name):
    made = cell(name)
    assert all(instance.count == 1 for instance in made.instances)
    library = {i.cell: schematic.module(i.cell) for i in made.instances}
    for instance in made.instances:
        assert len(instance.connections) == len(library[instance.cell].PORTS)


def test_kit_devices_take_their_fingers_as_a_multiplier():
    text = netlist_file(cell("input_pair"), generator="test")
    assert "Xpair_p drain_p inp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=16 m=16" in text


def test_library_holds_the_cells_asked_for():
    library = schematic.library(Kit.SKY130, SIZING, names=("input_pair", "chopper_fold", "chopper_load"))
    assert sorted(library) == ["chopper_fold", "chopper_load", "input_pair"]
    assert schematic.CELLS.index("folded_cascode") > max(schematic.CELLS.index(n) for n in library)


def test_unknown_cell_or_kit_fails():
    with pytest.raises(ValueError, match="no cell 'opamp', known are input_pair"):
        cell("opamp")
    with pytest.raises(TypeError, match="kit must be a Kit"):
        schematic.cell("nokit", "input_pair", SIZING)


@pytest.mark.parametrize(
    "name, sizing, message",
    [
        ("chopper_in", {"cells": {}}, "the sizing has no sizes for cell chopper_in"),
        ("chopper_in", sizing_with("chopper_in", drop="fingers"), "chopper_in: sizes lack fingers"),
        ("chopper_load", sizing_with("chopper_load", w_um="2"), "chopper_load: w_um must be a positive number"),
        ("input_pair", sizing_with("input_pair", fingers=2.5), "input_pair: fingers must be a whole number"),
        ("folded_cascode", sizing_with("folded_cascode", "sink", fingers=0),
         "folded_cascode sink: fingers must be a whole number"),
        ("folded_cascode", sizing_with("folded_cascode", "ncap", drop="l_um"),
         "folded_cascode: sizes lack the capacitor ncap"),
    ],
)
def test_missing_or_garbled_sizes_fail(name, sizing, message):
    with pytest.raises(SizesError, match=message):
        cell(name, sizing)


@pytest.mark.parametrize(
    "name, sizing, message",
    [
        ("chopper_in", sizing_with("chopper_in", device="nfet_9"), "has no device 'nfet_9'"),
        ("chopper_in", sizing_with("chopper_in", l_um=0.1), "L of 0.1 um is below the 0.15 um minimum"),
        ("folded_cascode", sizing_with("folded_cascode", "pcap", device="pfet_01v8"),
         "pfet_01v8 is not a capacitor"),
    ],
)
def test_devices_outside_the_kit_fail(name, sizing, message):
    with pytest.raises(ValueError, match=message):
        cell(name, sizing)
