import subprocess
from pathlib import Path

import pytest

from saa_size.checks.symmetry import SymmetryError, check_file, read_capacitances, worst_asymmetry

ROOT = Path(__file__).resolve().parent.parent
EXCHANGES = {
    "input_pair": {"inp": "inn", "drain_p": "drain_n"},
    "chopper_in": {"inp": "inn", "outp": "outn"},
}


def netlist(*lines):
    return "\n".join([".subckt c a b"] + list(lines) + [".ends c"])


def test_values_and_suffixes():
    caps = read_capacitances(netlist("C1 a b 1.5f", "C2 b a 2e-15", "C3 a c 0.5p", "C4 a a 1f"))
    assert caps[frozenset("ab")] == pytest.approx(3.5e-15)
    assert caps[frozenset("ac")] == pytest.approx(0.5e-12)
    assert frozenset("a") not in caps


def test_just_past_the_limit():
    exchange = {"p": "n"}
    passing = read_capacitances(netlist("C1 p x 1.0f", "C2 n x 0.981f"))
    failing = read_capacitances(netlist("C1 p x 1.0f", "C2 n x 0.979f"))
    assert worst_asymmetry(passing, exchange)[0] < 0.02
    assert worst_asymmetry(failing, exchange)[0] > 0.02


@pytest.mark.parametrize("order", [0, 1])
def test_worst_pair_is_found_in_either_order(order):
    lines = [["C1 p x 1.0f", "C2 n x 0.9f"], ["C3 p y 1.0f", "C4 n y 0.5f"]]
    if order:
        lines.reverse()
    worst, pair = worst_asymmetry(read_capacitances(netlist(*lines[0], *lines[1])), {"p": "n"})
    assert worst == pytest.approx(0.5)
    assert set(pair) in ({"n", "y"}, {"p", "y"})


def test_pair_without_image_is_fully_unequal():
    worst, _ = worst_asymmetry(read_capacitances(netlist("C1 p x 1f", "C2 n z 1f")), {"p": "n"})
    assert worst == pytest.approx(1.0)


def test_small_pairs_are_left_out():
    caps = read_capacitances(netlist("C1 p x 1f", "C2 n x 1f", "C3 p y 1a"))
    assert worst_asymmetry(caps, {"p": "n"})[0] == 0.0


@pytest.mark.parametrize(
    "text, message",
    [
        (netlist("C1 a b"), "does not read"),
        (netlist("C1 a b one"), "is not a capacitance"),
        (netlist("R1 a b 1k"), "no capacitor"),
        ("", "no capacitor"),
    ],
)
def test_garbled_netlist_fails(text, message):
    with pytest.raises(SymmetryError, match=message):
        read_capacitances(text)


def test_unknown_or_broken_exchange_fails():
    caps = read_capacitances(netlist("C1 p x 1f", "C2 n x 1f"))
    with pytest.raises(SymmetryError, match="net q of the exchange"):
        worst_asymmetry(caps, {"q": "n"})
    with pytest.raises(SymmetryError, match="both to"):
        worst_asymmetry(caps, {"p": "n", "n": "x"})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SymmetryError, match="no extracted netlist"):
        check_file(tmp_path / "absent.spice", {"p": "n"}, 0.02)


def test_drawn_cells_have_symmetric_wiring():
    # the extraction reads the built GDS, so the layouts must be built before the tests
    for cell in EXCHANGES:
        gds = ROOT / "build" / "sky130A" / "gds" / f"{cell}.gds"
        assert gds.is_file(), (
            f"{gds} is not built: build it with python -m saa_size.build gds --kit sky130A --cell {cell} "
            f"--sizing SIZING --out {gds.relative_to(ROOT)}"
        )
    result = subprocess.run(
        ["signoff", "extract", "signoff/chopamp_sky130.toml", *EXCHANGES],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    for cell, exchange in EXCHANGES.items():
        difference = check_file(ROOT / "build" / "extracted" / f"{cell}.spice", exchange, limit=0.02)
        print(f"{cell}: worst wiring asymmetry {difference:.2%}")
