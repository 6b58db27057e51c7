import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from saa_size.crossings import configuration
from saa_size.kits import Kit

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sky130A" / "chopamp" / "sizing.json"
CONFIG = "signoff/chopamp_sky130.toml"
HOT = "ff_hot_lowvdd_lowrc"
COLD = "ss_cold_lowvdd_highrc"
MIXED = "sf_cold_lowvdd_highrc"
LINE = re.compile(r"^(\w+) (\w+): (.*)$")


@pytest.fixture(scope="module")
def grid():
    # the project's configuration with every corner of the grid that it lacks, as make crossings writes it
    folder = ROOT / "build" / "tests" / "grid"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chopamp_sky130.toml").write_text(configuration(Kit.SKY130, CONFIG, ROOT))
    return str((folder / "chopamp_sky130.toml").relative_to(ROOT))


def simulate(bench, corner="tt", config=CONFIG):
    """Figures that signoff sim prints for one bench on the schematic at one corner, without mismatch."""
    done = subprocess.run(
        ["signoff", "sim", config, bench, "--schematic", "--corner", corner, "--samples", "0"],
        cwd=ROOT, capture_output=True, text=True, timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    # signoff sim exits 1 where a binding row misses, and the figures are still printed
    assert done.returncode in (0, 1), done.stdout + done.stderr
    for line in done.stdout.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) == bench and match.group(2) == corner:
            figures = {}
            for part in match.group(3).split(", "):
                name, value = part.split("=")
                figures[name] = float(value)
            return figures
    raise AssertionError(f"signoff sim printed no figures of {bench} at {corner}:\n{done.stdout}")


@pytest.fixture(scope="module")
def predicted():
    assert SIZING.is_file(), f"{SIZING} is missing, run make chopamp first"
    figures = json.loads(SIZING.read_text())["figures"]
    return figures["corners"]["tt"]["card"], figures


@pytest.fixture(scope="module")
def ac():
    return simulate("ac")


def test_gain_within_3_db(predicted, ac):
    typical, _ = predicted
    print(f"gain at tt: predicted {typical['gain_db']:.2f} dB, simulated {ac['gain_db']:.2f} dB")
    assert abs(ac["gain_db"] - typical["gain_db"]) <= 3.0


def test_unity_gain_frequency_within_a_ratio_of_1_4(predicted, ac):
    typical, _ = predicted
    ratio = ac["ugb_mhz"] / typical["ugb_mhz"]
    print(f"ugb at tt: predicted {typical['ugb_mhz']:.2f} MHz, simulated {ac['ugb_mhz']:.2f} MHz")
    assert 1 / 1.4 <= ratio <= 1.4


def test_phase_margin_within_10_degrees(predicted, ac):
    typical, _ = predicted
    print(f"phase margin at tt: predicted {typical['phase_margin_deg']:.1f} deg, simulated {ac['pm_deg']:.1f} deg")
    assert abs(ac["pm_deg"] - typical["phase_margin_deg"]) <= 10.0


def test_supply_current_within_a_ratio_of_1_4(predicted):
    _, figures = predicted
    simulated = simulate("chop")["idd_ua"]
    expected = figures["supply_current_tt_ua"]
    print(f"supply current at tt: predicted {expected:.1f} uA, simulated {simulated:.1f} uA")
    assert 1 / 1.4 <= simulated / expected <= 1.4


@pytest.mark.parametrize(
    "node, figure",
    [("fold", "fold_v"), ("sink", "sink_v"), ("load", "load_v"), ("source", "source_v"), ("mirror", "mirror_v"),
     ("tail", "tail_v"), ("ngate", "ngate_v"), ("pgate", "pgate_v")],
)
def test_headroom_nodes_against_the_operating_point(predicted, nodes, node, figure):
    _, figures = predicted
    expected = figures["headroom"]["tt"]["nodes"][node]
    print(f"{node} at tt: predicted {expected:.3f} V, simulated {nodes[figure]:.3f} V")
    assert nodes[figure] == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("switch, high, low", [("switch_fold", "fold_v", "sink_v"), ("switch_load", "source_v", "load_v")])
def test_switch_drops_against_the_operating_point(predicted, nodes, switch, high, low):
    # a drop of 15 to 30 mV is below the nodes' tolerance, so it is held on its own, within a ratio of 1.4
    _, figures = predicted
    expected = figures["headroom"]["tt"]["switch_drop_mv"][switch]
    simulated = 1e3 * (nodes[high] - nodes[low])
    print(f"{switch} drop at tt: predicted {expected:.1f} mV, simulated {simulated:.1f} mV")
    assert 1 / 1.4 <= simulated / expected <= 1.4


@pytest.fixture(scope="module")
def nodes():
    return simulate("nodes")


def simulated_drift(figures, corner):
    # ngspice applies its own resistor drift, which the sizer keeps apart only where it differs from the card's
    drifts = figures["operating_points"][corner]
    return drifts["ngspice"] if "ngspice" in drifts else drifts["card"]


@pytest.fixture(scope="module")
def hot_nodes(grid):
    return simulate("nodes", corner=HOT, config=grid)


@pytest.mark.parametrize("node, figure", [("load", "load_v"), ("fold", "fold_v")])
def test_fast_hot_low_supply_nodes_against_the_operating_point(predicted, hot_nodes, node, figure):
    _, figures = predicted
    expected = simulated_drift(figures, HOT)["nodes"][node]
    print(f"{node} at {HOT}: predicted {expected:.3f} V, simulated {hot_nodes[figure]:.3f} V")
    assert hot_nodes[figure] == pytest.approx(expected, abs=0.03)


@pytest.fixture(scope="module")
def cold_nodes(grid):
    return simulate("nodes", corner=COLD, config=grid)


@pytest.mark.parametrize("node, figure", [("fold", "fold_v"), ("mirror", "mirror_v")])
def test_slow_cold_nodes_against_the_operating_point(predicted, cold_nodes, node, figure):
    # the diode-side NMOS cascode keeps the least margin here, so the nodes that set it are held
    # within 10 mV, half the specification's saturation margin
    _, figures = predicted
    expected = simulated_drift(figures, COLD)["nodes"][node]
    print(f"{node} at {COLD}: predicted {expected:.3f} V, simulated {cold_nodes[figure]:.3f} V")
    assert cold_nodes[figure] == pytest.approx(expected, abs=0.01)


def saturation_probe(sizing, folder, include=CONFIG):
    """A configuration and a deck that print the VDSAT of four core devices at the ac bench's operating point.

    The deck is the nodes bench with its control block replaced, and each device's model name is taken
    from the sizing, since a probe of the wrong model fails in ngspice.
    """
    core = sizing["cells"]["folded_cascode"]
    models = {"source_r": core["source"]["device"], "pcasc_l": core["pcasc"]["device"],
              "pcasc_r": core["pcasc"]["device"], "sink_r": core["sink"]["device"]}
    body = (ROOT / "benches" / "sky130A" / "nodes.spice").read_text().split(".control")[0]
    lines = [".control", "op"]
    for name, model in models.items():
        path = f"@m.xdut.xcore.x{name}.msky130_fd_pr__{model}"
        lines += [f"let {name}_vdsat = abs({path}[vdsat])", f'echo "{name}_vdsat = $&{name}_vdsat"']
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "saturation.spice"
    deck.write_text(body.replace("* nodes bench of chopamp", "* saturation probe of chopamp", 1)
                    + "\n".join(lines + [".endc", ".end"]) + "\n")
    config = folder / "chopamp_sky130.toml"
    config.write_text(f'include = "{include}"\nname = "saturation_probe"\n\n[[bench]]\nname = "saturation"\n'
                      f'deck = "{deck.relative_to(ROOT)}"\n')
    return str(config.relative_to(ROOT))


@pytest.fixture(scope="module")
def saturation(grid):
    config = saturation_probe(json.loads(SIZING.read_text()), ROOT / "build" / "tests" / "saturation", grid)
    return simulate("saturation", corner=HOT, config=config)


@pytest.mark.parametrize("device, probe", [("source", "source_r"), ("pcasc_l", "pcasc_l"), ("sink", "sink_r")])
def test_saturation_voltage_against_the_models_vdsat(predicted, saturation, device, probe):
    # the sources and the diode-side cascode bound the load node's window at the fast, hot crossing
    _, figures = predicted
    expected = simulated_drift(figures, HOT)["saturation_v"][device]
    simulated = saturation[probe + "_vdsat"]
    print(f"{device} at {HOT}: predicted VDSAT {expected * 1e3:.0f} mV, ngspice {simulated * 1e3:.0f} mV")
    assert simulated == pytest.approx(expected, rel=0.15)


@pytest.mark.xfail(strict=True, reason="listed as miss:gain-margin-prediction in signoff/pending")
def test_gain_margin_within_6_db(predicted, ac):
    typical, _ = predicted
    print(f"gain margin at tt: predicted {typical['gain_margin_db']:.1f} dB, simulated {ac['gm_db']:.1f} dB")
    assert abs(ac["gm_db"] - typical["gain_margin_db"]) <= 6.0


@pytest.fixture(scope="module")
def mixed(grid):
    return simulate("ac", corner=MIXED, config=grid), simulate("nodes", corner=MIXED, config=grid)


def test_gain_at_a_mixed_crossing_within_3_db(predicted, mixed):
    # the sizer reads the mixed process corners from their own tables
    _, figures = predicted
    ac, _ = mixed
    drifts = figures["corners"][MIXED]
    expected = (drifts["ngspice"] if "ngspice" in drifts else drifts["card"])["gain_db"]
    print(f"gain at {MIXED}: predicted {expected:.2f} dB, simulated {ac['gain_db']:.2f} dB")
    assert abs(ac["gain_db"] - expected) <= 3.0


def test_pmos_cascode_margin_at_a_mixed_crossing(predicted, mixed, grid):
    # the margin is VSD less VDSAT of pcasc_r, with VSD from the nodes bench and VDSAT from the model
    _, figures = predicted
    _, nodes = mixed
    config = saturation_probe(json.loads(SIZING.read_text()), ROOT / "build" / "tests" / "saturation_mixed", grid)
    vdsat = simulate("saturation", corner=MIXED, config=config)["pcasc_r_vdsat"]
    point = simulated_drift(figures, MIXED)
    expected = point["margin_v"]["pcasc_r"]
    simulated = nodes["load_v"] - nodes["out_v"] - vdsat
    print(f"pcasc_r margin at {MIXED}: predicted {expected * 1e3:.0f} mV, simulated {simulated * 1e3:.0f} mV")
    assert simulated == pytest.approx(expected, abs=0.03)
