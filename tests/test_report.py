import os

import pytest

from saa_size.report import ReportError, bench_times, main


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
