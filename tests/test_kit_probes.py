import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^resistance_ohm device=(\w+) temp=(-?\d+) value=([0-9.eE+-]+)$")


def model_coefficients():
    # the body's coefficients as the kit's model card writes them, with a sheet resistance of 2000
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_resistors.spice"
    text = models.read_text()
    found = re.search(r"\.model resbody r tc1 = \{-1\.47e-3-5e-7\*sw_sky130_fd_pr__res_xhigh_po_rs\} tc2 = ([0-9.e-]+) tnom = (\d+)", text)
    assert found, f"{models}: the res_xhigh_po body model card has changed"
    return -1.47e-3 - 5e-7 * 2000.0, float(found.group(1)), float(found.group(2))


def run_probe(tmp_path, device="res_xhigh_po"):
    deck = ROOT / "benches" / "sky130A" / "res_temperature.spice"
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) == device:
            values[int(match.group(2))] = float(match.group(3))
    assert sorted(values) == [-40, 27, 125], result.stdout
    return values


def test_ngspice_drops_the_resistor_temperature_coefficient(tmp_path):
    tc1, tc2, tnom = model_coefficients()
    assert tc1 == pytest.approx(-2.47e-3)
    values = run_probe(tmp_path)

    # the kit's coefficients predict 0.784 of the 27 C value at 125 C, ngspice keeps it flat
    def factor(t):
        return 1 + tc1 * (t - tnom) + tc2 * (t - tnom) ** 2

    predicted = factor(125) / factor(27)
    assert predicted == pytest.approx(0.784, abs=0.002)
    simulated = values[125] / values[27]
    print(f"res_xhigh_po at 125 C over 27 C: ngspice {simulated:.4f}, kit coefficients {predicted:.4f}")
    assert simulated == pytest.approx(1.0, abs=0.01)
    assert values[-40] / values[27] == pytest.approx(1.0, abs=0.01)


def test_ngspice_applies_the_res_high_po_coefficients(tmp_path):
    # the res_high_po body is a plain sheet resistance, whose tc1 and tc2 ngspice applies from tnom = 30;
    # the single head of w = weff + 0.1558 has no coefficient
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_resistors.spice"
    text = models.read_text()
    assert "+ tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2 = {tc2sky130_fd_pr__res_generic_pobody} tnom = 30" in text, (
        f"{models}: the res_high_po body model card has changed")
    assert re.search(r"^\.param\s+tc1sky130_fd_pr__res_generic_pobody\s*=\s*0\.514e-3\s*$", text, re.M), models
    assert re.search(r"^\.param\s+tc2sky130_fd_pr__res_generic_pobody\s*=\s*0\.122e-5\s*$", text, re.M), models
    weff = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)
    head = 345.8312 / (weff + 0.1558)
    body = 325.0 * (10 + 0.247) / weff

    def card(t):
        return body * (1 + 0.514e-3 * (t - 30) + 0.122e-5 * (t - 30) ** 2) + head

    values = run_probe(tmp_path, "res_high_po")
    for t in (-40, 27, 125):
        assert values[t] == pytest.approx(card(t), rel=1e-4)
    print(f"res_high_po at 125 C over 27 C: ngspice {values[125] / values[27]:.4f}, kit coefficients {card(125) / card(27):.4f}")
    assert values[125] / values[27] == pytest.approx(1.0574, abs=0.0005)
