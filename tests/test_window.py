import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sky130A" / "chopamp" / "sizing.json"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "chopamp_sky130"
WINDOW = ROOT / "benches" / "sky130A" / "window.py"
SAMPLES = 30


def window_margin(log):
    """The window_mv that the chop bench's post script printed in one run, held positive.

    signoff writes what the post script prints to post.log beside the deck's run.log.
    """
    assert log.is_file(), f"{log} is missing, so the post script of the chop bench never ran there"
    found = re.findall(r"^window_mv = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace"), re.M)
    assert found, f"{log} holds no line 'window_mv = number'"
    value = float(found[-1])
    assert value > 0, f"{log}: the output leaves the window, window_mv = {value}"
    return value


def test_every_monte_carlo_sample_keeps_the_output_window():
    report = SIGNOFF_RUN / "report.json"
    assert report.is_file(), f"{report} is missing, run signoff run signoff/chopamp_sky130.toml first"
    assert report.stat().st_mtime >= SIZING.stat().st_mtime, f"{report} is older than {SIZING}, run signoff again"
    runs = SIGNOFF_RUN / "spec" / "chop"
    assert runs.is_dir(), f"{runs} is missing, so the sign-off run never ran the chop bench"
    folders = sorted(runs.glob("tt_sample_*"), key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    assert [folder.name for folder in folders] == [f"tt_sample_{n}" for n in range(1, SAMPLES + 1)]

    margins = {folder.name: window_margin(folder / "post.log") for folder in folders}
    print(f"window_mv of {SAMPLES} samples: least {min(margins.values()):.1f} mV, "
          f"most {max(margins.values()):.1f} mV")


@pytest.mark.parametrize("line, holds", [("window_mv = -0.1", False), ("window_mv = 0.1", True)])
def test_margin_just_past_the_limit(tmp_path, line, holds):
    log = tmp_path / "post.log"
    log.write_text(line + "\n")
    if holds:
        assert window_margin(log) == 0.1
    else:
        with pytest.raises(AssertionError, match="leaves the window"):
            window_margin(log)


def test_garbled_margin_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("window_mv = 12.5 mV\n")
    with pytest.raises(AssertionError, match="holds no line"):
        window_margin(log)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(AssertionError, match="is missing"):
        window_margin(tmp_path / "post.log")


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
