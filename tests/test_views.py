from pathlib import Path

import gdstk
import pytest

from saa_size.build import main as build
from saa_size.kits import Kit
from saa_size.layout.cells import draw
from saa_size.layout.lef import lef_text
from saa_size.layout.primitives import LayoutError
from saa_size.layout.rules import rules_for

ROOT = Path(__file__).resolve().parent.parent
RULES = rules_for(Kit.SKY130)
CELLS = ("input_pair", "chopper_in")


@pytest.mark.parametrize("cell", CELLS)
def test_committed_netlist_is_the_generated_one(cell, tmp_path):
    out = tmp_path / f"{cell}.spice"
    assert build(["netlist", "--kit", "sky130A", "--cell", cell, "--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "cells" / "sky130A" / f"{cell}.spice").read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_committed_lef_is_the_one_built_from_the_layout(cell, tmp_path):
    gds = tmp_path / f"{cell}.gds"
    draw(Kit.SKY130, cell).write(gds)
    assert lef_text(gds, RULES, cell) == (ROOT / "cells" / "sky130A" / f"{cell}.lef").read_text()


def test_lef_size_and_pins_follow_the_layout(tmp_path):
    gds = tmp_path / "chopper_in.gds"
    drawing = draw(Kit.SKY130, "chopper_in")
    drawing.write(gds)
    text = lef_text(gds, RULES)
    box = drawing.bounding_box()
    assert f"SIZE {box.x1:.3f} BY {box.y1:.3f} ;" in text
    for port in ("inp", "inn", "outp", "outn", "ph1", "ph2", "vss"):
        assert f"PIN {port}\n" in text
    assert "USE GROUND ;" in text


def _write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))


def test_label_off_every_pin_fails(tmp_path):
    cell = gdstk.Cell("stray")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=16))
    cell.add(gdstk.Label("a", (0.5, 0.5), layer=68, texttype=5))
    cell.add(gdstk.Label("b", (3, 3), layer=68, texttype=5))
    _write(cell, tmp_path / "stray.gds")
    with pytest.raises(LayoutError, match="label b on met1 lies on no pin shape"):
        lef_text(tmp_path / "stray.gds", RULES)


def test_pin_with_two_names_fails(tmp_path):
    cell = gdstk.Cell("short")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=16))
    cell.add(gdstk.Label("a", (0.2, 0.2), layer=68, texttype=5))
    cell.add(gdstk.Label("b", (0.8, 0.8), layer=68, texttype=5))
    _write(cell, tmp_path / "short.gds")
    with pytest.raises(LayoutError, match=r"carries labels \['a', 'b'\]"):
        lef_text(tmp_path / "short.gds", RULES)


def test_cell_without_pins_or_off_origin_fails(tmp_path):
    cell = gdstk.Cell("bare")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    _write(cell, tmp_path / "bare.gds")
    with pytest.raises(LayoutError, match="has no pins"):
        lef_text(tmp_path / "bare.gds", RULES)
    moved = gdstk.Cell("moved")
    moved.add(gdstk.rectangle((1, 1), (2, 2), layer=68, datatype=20))
    _write(moved, tmp_path / "moved.gds")
    with pytest.raises(LayoutError, match="does not start at the origin"):
        lef_text(tmp_path / "moved.gds", RULES)


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises((OSError, RuntimeError)):
        lef_text(tmp_path / "absent.gds", RULES)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no stream file")
    with pytest.raises((OSError, RuntimeError, LayoutError)):
        lef_text(garbled, RULES)


def test_build_reports_errors_without_a_trace(tmp_path, capsys):
    assert build(["netlist", "--kit", "nokit", "--cell", "input_pair", "--out", str(tmp_path / "x.spice")]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert build(["gds", "--kit", "sky130A", "--cell", "bias_gm", "--out", str(tmp_path / "x.gds")]) == 1
    assert "no layout generator for cell 'bias_gm'" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
