from pathlib import Path

import pytest

import ngspice_runs

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "sky130A"
STUB = ROOT / "tests" / "cases" / "stub_chopamp.spice"

# the stub's planted current and the benches' source resistance
INPUT_CURRENT_A = 1e-6
SOURCE_RESISTANCE_OHM = 5e3


def run_on_stub(name, folder):
    """The figures that a bench prints with the stub chopamp in place of the macro."""
    bench = BENCHES / f"{name}.spice"
    assert bench.is_file(), f"no {name} bench at {bench}"
    title, body = bench.read_text().split("\n", 1)
    text = "\n".join([title, ".param vdd=1.8", STUB.read_text(), body])
    printed = ngspice_runs.output(folder, text)
    return {figure: ngspice_runs.figure(printed, figure) for figure in ("offset_uv", "pin_offset_uv")}


@pytest.mark.parametrize("name", ["dc", "chop"])
def test_source_side_offset_counts_the_drop_across_both_source_resistors(tmp_path, name):
    figures = run_on_stub(name, tmp_path)
    drop_uv = figures["offset_uv"] - figures["pin_offset_uv"]
    expected_uv = 1e6 * 2 * SOURCE_RESISTANCE_OHM * INPUT_CURRENT_A
    print(f"{name} on the stub: offset {figures['offset_uv']:.1f} uV, at the pins {figures['pin_offset_uv']:.1f} uV")
    assert drop_uv == pytest.approx(expected_uv, rel=0.02)
