import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from saa_size.report import SAMPLES, ReportError, sample_figures

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sky130A" / "chopamp" / "sizing.json"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "chopamp_sky130"
WINDOW = ROOT / "benches" / "sky130A" / "window.py"


def left_the_window(margins):
    """The samples whose window_mv is not positive."""
    return {number: value for number, value in margins.items() if not value > 0}


def test_every_monte_carlo_sample_keeps_the_output_window():
    report = SIGNOFF_RUN / "report.json"
    assert report.is_file(), f"{report} is missing, run signoff run signoff/chopamp_sky130.toml first"
    assert report.stat().st_mtime >= SIZING.stat().st_mtime, f"{report} is older than {SIZING}, run signoff again"
    margins = sample_figures(SIGNOFF_RUN, "chop", "window_mv", samples=SAMPLES, log="post.log")
    print(f"window_mv of {SAMPLES} samples: least {min(margins.values()):.1f} mV, "
          f"most {max(margins.values()):.1f} mV")
    assert not left_the_window(margins)


@pytest.mark.parametrize("margins, left", [({1: -0.1, 2: 0.1}, {1: -0.1}), ({1: 0.1, 2: -0.1}, {2: -0.1}),
                                            ({1: 0.1, 2: 0.2}, {}), ({1: 0.0}, {1: 0.0})])
def test_a_margin_just_past_the_limit_leaves_the_window(margins, left):
    assert left_the_window(margins) == left


@pytest.mark.parametrize("text, message", [("window_mv = 12.5.3\n", "not a number"),
                                           ("window_mv = 12.5 mV\n", "prints no window_mv"),
                                           ("idd_ua = 120\n", "prints no window_mv")])
def test_a_garbled_or_missing_margin_fails(tmp_path, text, message):
    place = tmp_path / "spec" / "chop" / "tt_sample_1"
    place.mkdir(parents=True)
    (place / "post.log").write_text(text)
    with pytest.raises(ReportError, match=message):
        sample_figures(tmp_path, "chop", "window_mv", samples=1, log="post.log")


def test_a_sample_without_a_post_log_fails(tmp_path):
    (tmp_path / "spec" / "chop" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(ReportError, match="post.log is missing"):
        sample_figures(tmp_path, "chop", "window_mv", samples=1, log="post.log")


def write_run(folder, low_mv, high_mv):
    """A run.log with the two rooms, and a sizing with VDSAT of 60 mV on ncasc_r and 170 mV on pcasc_r at tt
    with the ngspice drift, and lower figures with the card drift, which window.py must not take."""
    (folder / "run.log").write_text(f"low_room_mv = {low_mv}\nhigh_room_mv = {high_mv}\nngspice-45 done\n")
    points = {"tt": {"card": {"saturation_v": {"ncasc_r": 0.05, "pcasc_r": 0.15}},
                     "ngspice": {"saturation_v": {"ncasc_r": 0.06, "pcasc_r": 0.17}}}}
    (folder / "sizing.json").write_text(json.dumps({"figures": {"operating_points": points}}))


def run_window(folder, corner="tt"):
    """window.py on the folder's run.log and sizing, as signoff runs it."""
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner}
    return subprocess.run(["python3", str(WINDOW), "--sizing", str(folder / "sizing.json")], cwd=ROOT,
                          capture_output=True, text=True, timeout=60, env=environment)


@pytest.mark.parametrize("low_mv, high_mv, expected_mv", [(300, 500, 240), (500, 300, 130)])
def test_window_takes_the_smaller_margin(tmp_path, low_mv, high_mv, expected_mv):
    write_run(tmp_path, low_mv, high_mv)
    done = run_window(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(re.fullmatch(r"window_mv = (\S+)\n", done.stdout)[1]) == pytest.approx(expected_mv)


def test_window_of_a_corner_the_sizing_lacks_fails(tmp_path):
    write_run(tmp_path, 300, 500)
    done = run_window(tmp_path, "ss_hot")
    assert done.returncode != 0
    assert "no operating point at the corner 'ss_hot'" in done.stderr
    assert "window_mv" not in done.stdout


def test_window_without_a_room_figure_fails(tmp_path):
    write_run(tmp_path, 300, "nan")
    done = run_window(tmp_path)
    assert done.returncode != 0
    assert "high_room_mv is not a number" in done.stderr


def test_window_without_a_run_log_fails(tmp_path):
    write_run(tmp_path, 300, 500)
    (tmp_path / "run.log").unlink()
    done = run_window(tmp_path)
    assert done.returncode != 0
    assert "run.log is missing" in done.stderr
