import math
import os

import pytest

from saa_size.report import ReportError, bench_times, figure_of, main, offset_comparison, sample_figures, spread


def run(folder, bench, corner, start, end):
    place = folder / "spec" / bench / corner
    place.mkdir(parents=True)
    (place / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (place / "run.log").write_text("ngspice-45 done\n")
    os.utime(place / "run.log.cmd", (start, start))
    os.utime(place / "run.log", (end, end))


def test_wall_time_of_each_run(tmp_path):
    run(tmp_path, "ac", "tt", 1000.0, 1001.5)
    run(tmp_path, "ac", "ss_hot", 1000.0, 1003.0)
    run(tmp_path, "dc", "tt_1", 1000.0, 1000.25)
    found = {(bench, corner): seconds for bench, corner, seconds in bench_times(tmp_path)}
    assert found == {("ac", "tt"): 1.5, ("ac", "ss_hot"): 3.0, ("dc", "tt_1"): 0.25}


def test_totals_are_printed(tmp_path, capsys):
    run(tmp_path, "ac", "tt", 1000.0, 1001.5)
    run(tmp_path, "ac", "ss_hot", 1000.0, 1003.0)
    assert main(["bench-times", str(tmp_path)]) == 0
    assert "bench ac: 2 runs, 4.5 s in all, longest 3.0 s" in capsys.readouterr().out


def test_unfinished_run_fails(tmp_path):
    run(tmp_path, "ac", "tt", 1000.0, 1001.0)
    (tmp_path / "spec" / "ac" / "tt" / "run.log").unlink()
    with pytest.raises(ReportError, match="has no run.log"):
        bench_times(tmp_path)


def test_log_older_than_its_command_fails(tmp_path):
    run(tmp_path, "ac", "tt", 1002.0, 1001.0)
    with pytest.raises(ReportError, match="older than its command file"):
        bench_times(tmp_path)


def test_missing_or_empty_run_fails(tmp_path):
    with pytest.raises(ReportError, match="no bench ran"):
        bench_times(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(ReportError, match="holds no bench run"):
        bench_times(tmp_path)
    assert main(["bench-times", str(tmp_path / "absent")]) == 1


def sample(folder, bench, name, number, text):
    place = folder / "spec" / bench / name
    place.mkdir(parents=True)
    (place / "run.log").write_text(text)
    return place


def test_sample_figures_read_every_sample(tmp_path):
    for number, value in ((1, "12.5"), (2, "-3e1"), (3, "7")):
        sample(tmp_path, "chop", f"tt_sample_{number}", number, f"offset_uv = 0\noffset_uv = {value}\nidd_ua = 130\n")
    assert sample_figures(tmp_path, "chop", "offset_uv", samples=3) == {1: 12.5, 2: -30.0, 3: 7.0}
    mean, sigma = spread([12.5, -30.0, 7.0])
    assert mean == pytest.approx(-10.5 / 3)
    assert sigma == pytest.approx(23.1138, rel=1e-5)


@pytest.mark.parametrize("text, message", [
    ("idd_ua = 130\n", "prints no offset_uv"),
    ("offset_uv = 12.5.3\n", "not a number"),
    ("offset_uv = nan\n", "offset_uv = nan"),
])
def test_a_sample_without_a_readable_figure_fails(tmp_path, text, message):
    sample(tmp_path, "chop", "tt_sample_1", 1, "offset_uv = 1\n")
    sample(tmp_path, "chop", "tt_sample_2", 2, text)
    with pytest.raises(ReportError, match=message):
        sample_figures(tmp_path, "chop", "offset_uv", samples=2)


def test_a_missing_sample_fails(tmp_path):
    sample(tmp_path, "chop", "tt_sample_1", 1, "offset_uv = 1\n")
    sample(tmp_path, "chop", "tt_sample_3", 3, "offset_uv = 2\n")
    with pytest.raises(ReportError, match=r"holds samples \[1, 3\], not 1 to 3"):
        sample_figures(tmp_path, "chop", "offset_uv", samples=3)
    with pytest.raises(ReportError, match="is missing"):
        figure_of(tmp_path / "spec" / "chop" / "tt" / "run.log", "offset_uv")
    with pytest.raises(ReportError, match="at least two"):
        spread([1.0])


def test_offset_comparison_against_a_hand_calculation(tmp_path):
    # dc samples alternate 1000 and 3000 uV, chop samples 100 and 300 uV, so each sigma is known
    for number in range(1, 31):
        sample(tmp_path, "dc", f"tt_sample_{number}", number, f"offset_uv = {1000 if number % 2 else 3000}\n")
        sample(tmp_path, "chop", f"tt_sample_{number}", number, f"offset_uv = {100 if number % 2 else 300}\n")
    sample(tmp_path, "chop", "tt", 0, "offset_uv = 12.5\n")
    sigma = math.sqrt(30 / 29)
    sizing = {"figures": {"offset": {"raw_sigma_uv": 1000.0, "chopped_three_sigma_uv": 300.0,
                                     "chopped_mean_uv": 1.5}}}
    rows = {name: (predicted, simulated, banded) for name, predicted, simulated, banded
            in offset_comparison(tmp_path, sizing)}
    assert rows["unchopped σ"] == (1000.0, pytest.approx(1000 * sigma), True)
    assert rows["chopped 3σ"] == (300.0, pytest.approx(300 * sigma), True)
    assert rows["chopped mean of the samples"] == (1.5, pytest.approx(200.0), False)
    assert rows["chopped offset without mismatch"] == (1.5, 12.5, False)
