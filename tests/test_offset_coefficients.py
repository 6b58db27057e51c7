import json
import os
import subprocess
from pathlib import Path

import pytest

from ngspice_runs import SKY130_SIGNOFF, figure
from saa_size.report import figure_of

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sky130A" / "chopamp" / "sizing.json"
NOMINAL = ROOT / "build" / "signoff" / "chopamp_sky130" / "spec" / "chop" / "tt"

# A fixed offset is a source in series with one gate, inside the folded cascode. The pair takes
# 20 mV, because its chopped coefficient is near 1/300, and each boost input 5 mV.
OFFSETS = {
    "pair": ("Xpair gate_p ", "gate_p", 20e-3),
    "nboost": ("Xnboost_r ngate_r fold_r ", "fold_r", 5e-3),
    "pboost": ("Xpboost_r pgate_r load_r ", "load_r", 5e-3),
}


def with_offset(cells, device):
    """The cells with a source of the device's fixed offset between its gate and its gate net."""
    start, net, volts = OFFSETS[device]
    lines = cells.splitlines()
    found = [n for n, line in enumerate(lines) if line.startswith(start)]
    assert len(found) == 1, f"cells.spice has {len(found)} lines starting {start!r}"
    line = lines[found[0]]
    lines[found[0]] = line.replace(f" {net} ", f" {net}_offset ", 1)
    lines.insert(found[0] + 1, f"voffset_{device} {net}_offset {net} {volts}")
    return "\n".join(lines) + "\n"


def test_with_offset_moves_one_gate_only():
    cells = (".subckt folded_cascode gate_p gate_n out\nXpair gate_p gate_n sink_l sink_r tail vdd vss input_pair\n"
             "Xnboost_r ngate_r fold_r vss vss nfet w=4 l=1\nXnboost_l ngate_l fold_l vss vss nfet w=4 l=1\n.ends\n")
    patched = with_offset(cells, "nboost")
    assert "Xnboost_r ngate_r fold_r_offset vss vss nfet w=4 l=1\nvoffset_nboost fold_r_offset fold_r 0.005" in patched
    assert "Xnboost_l ngate_l fold_l vss vss" in patched
    with pytest.raises(AssertionError, match="0 lines"):
        with_offset(cells.replace("Xpair", "Xother"), "pair")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Chopped offset at tt without mismatch, as sized and with each device's fixed offset."""
    assert (NOMINAL / "run.sp").is_file(), f"{NOMINAL} is missing, run signoff run signoff/chopamp_sky130.toml first"
    nominal = figure_of(NOMINAL / "run.log", "offset_uv")
    runs = {}
    for device in OFFSETS:
        folder = tmp_path_factory.mktemp(device)
        (folder / "run.sp").write_text((NOMINAL / "run.sp").read_text())
        (folder / "cells.spice").write_text(with_offset((NOMINAL / "cells.spice").read_text(), device))
        (folder / ".spiceinit").write_text("\n".join(SKY130_SIGNOFF) + "\n")
        runs[device] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    found = {}
    for device, run in runs.items():
        text, _ = run.communicate(timeout=900)
        assert run.returncode == 0, text[-3000:]
        found[device] = (figure(text, "offset_uv") - nominal) * 1e-6 / OFFSETS[device][2]
    return found


@pytest.fixture(scope="module")
def predicted():
    assert SIZING.is_file(), f"{SIZING} is missing, run make chopamp first"
    return json.loads(SIZING.read_text())["figures"]["offset"]["coefficients"]


@pytest.mark.parametrize("device", ["nboost", "pboost"])
def test_boost_coefficient_within_a_ratio_of_1_4(measured, predicted, device):
    # A gate raised by the offset lowers the node that the boost amp pins. A lower folded node
    # takes current from the output cascode through the sink and the pair, a lower load node gives
    # the source more, and either way the output rises and the follower lowers the offset.
    print(f"{device}: predicted {-predicted[device]:.4f}, simulated {measured[device]:.4f} V/V")
    assert measured[device] < 0
    assert 1 / 1.4 <= measured[device] / -predicted[device] <= 1.4


@pytest.mark.xfail(strict=True, reason="listed as miss:pair-coefficient-prediction in signoff/pending")
def test_pair_coefficient_within_a_ratio_of_1_4(measured, predicted):
    # the bandwidth term gives a size and no sign, so the size alone is held
    print(f"pair: predicted {predicted['pair']:.5f}, simulated {measured['pair']:.5f} V/V")
    assert 1 / 1.4 <= abs(measured["pair"]) / predicted["pair"] <= 1.4
