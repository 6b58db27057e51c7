import pytest

from saa_size.cells import cell
from saa_size.kits import Kit
from saa_size.provisional import SizeError, sizes_for


def test_input_pair_has_equal_dummies_on_both_drains():
    pair = cell(Kit.SKY130, "input_pair")
    devices = {d.name: d for d in pair.devices}
    assert devices["pair_p"].fingers == devices["pair_n"].fingers == 4
    assert devices["dummy_drain_p"].fingers == devices["dummy_drain_n"].fingers == 2
    for name in ("dummy_drain_p", "dummy_drain_n"):
        dummy = devices[name]
        assert dummy.drain == dummy.source and dummy.gate == "vdd"


def test_chopper_phases():
    chopper = cell(Kit.SKY130, "chopper_in")
    paths = {(d.source, d.drain): d.gate for d in chopper.devices}
    assert paths == {("inp", "outp"): "ph1", ("inn", "outn"): "ph1", ("inp", "outn"): "ph2", ("inn", "outp"): "ph2"}


def test_every_drawn_cell_is_provisional():
    for name in ("input_pair", "chopper_in"):
        assert cell(Kit.SKY130, name).provisional


def test_unknown_cell_kit_or_sizes_fail():
    with pytest.raises(ValueError, match="no cell 'bias_gm'"):
        cell(Kit.SKY130, "bias_gm")
    with pytest.raises(TypeError, match="kit must be a Kit"):
        cell("nokit", "input_pair")
    with pytest.raises(SizeError, match="no provisional sizes for input_pair on ihp-sg13g2"):
        sizes_for(Kit.SG13G2, "input_pair")
