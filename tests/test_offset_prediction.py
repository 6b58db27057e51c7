import json
from pathlib import Path

import pytest

from saa_size import clock
from saa_size.corners import corner as corner_named
from saa_size.kits import Kit
from saa_size.report import figure_of, offset_comparison
from saa_size.schematic import clock_gen
from saa_size.sizing import CHOPPER_GATE_F
from saa_size.tables import Tables

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sky130A" / "chopamp" / "sizing.json"
RUN = ROOT / "build" / "signoff" / "chopamp_sky130"


@pytest.fixture(scope="module")
def compared():
    assert SIZING.is_file(), f"{SIZING} is missing, run make chopamp first"
    assert (RUN / "report.json").is_file(), f"{RUN} holds no report, run signoff run signoff/chopamp_sky130.toml first"
    rows = offset_comparison(RUN, json.loads(SIZING.read_text()))
    return {name: (predicted, simulated) for name, predicted, simulated, _ in rows}


def test_unchopped_sigma_within_a_ratio_of_1_4(compared):
    predicted, simulated = compared["unchopped σ"]
    print(f"unchopped sigma at tt: predicted {predicted:.0f} uV, 30 samples of dc {simulated:.0f} uV")
    assert 1 / 1.4 <= simulated / predicted <= 1.4


def test_chopped_three_sigma_within_a_ratio_of_1_4(compared):
    predicted, simulated = compared["chopped 3σ"]
    print(f"chopped 3 sigma at tt: predicted {predicted:.0f} uV, 30 samples of chop {simulated:.0f} uV")
    assert 1 / 1.4 <= simulated / predicted <= 1.4


def test_the_gap_estimate_against_the_clock_bench():
    # the gap is the output choppers' overlap in the residual model, so the estimate is held
    # against the clock bench of the sign-off run at tt
    simulated = figure_of(RUN / "spec" / "clock" / "tt" / "run.log", "overlap_ns")
    typical = corner_named("tt")
    estimate = clock.gap_s(Kit.SKY130, Tables.load(Kit.SKY130), clock_gen.sizes(Kit.SKY130), CHOPPER_GATE_F,
                           typical.supply_v(Kit.SKY130), typical.point)
    print(f"non-overlap gap at tt: estimated {estimate * 1e9:.2f} ns, clock bench {simulated:.2f} ns")
    assert 1 / 1.4 <= estimate * 1e9 / simulated <= 1.4
