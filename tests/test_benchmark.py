import json
from types import SimpleNamespace

import pytest

from saa_size.benchmark import BenchmarkError, chop_run, counts, report, same_cells


def fake_signoff(tmp_path, body):
    script = tmp_path / "fake_signoff"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


def test_chop_run_times_a_run_that_printed_its_figures(tmp_path):
    tool = fake_signoff(tmp_path, 'echo "chop tt: offset_uv=2.3, idd_ua=123"')
    assert chop_run("signoff/chopamp_sky130.toml", signoff=tool) > 0


@pytest.mark.parametrize("body, message", [
    ('echo "chop tt: offset_uv=2.3"; exit 1', "exit 1"),
    ('echo "row offset_chopped_nominal, not measured"', "gave no figures"),
])
def test_chop_run_fails_without_figures(tmp_path, body, message):
    with pytest.raises(BenchmarkError, match=message):
        chop_run("signoff/chopamp_sky130.toml", signoff=fake_signoff(tmp_path, body))


def test_chop_run_without_the_tool_fails(tmp_path):
    with pytest.raises(BenchmarkError, match="not on the path"):
        chop_run("signoff/chopamp_sky130.toml", signoff=str(tmp_path / "missing"))


def sized(cells, raw_cells):
    return SimpleNamespace(cells=cells), SimpleNamespace(cells=raw_cells)


def test_same_cells_in_either_sizing(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"cells": {"a": {"fingers": 2}},
                                "figures": {"raw_offset_sizing": {"cells": {"a": {"fingers": 8}}}}}))
    assert same_cells(*sized({"a": {"fingers": 2}}, {"a": {"fingers": 8}}), path)
    assert not same_cells(*sized({"a": {"fingers": 3}}, {"a": {"fingers": 8}}), path)
    assert not same_cells(*sized({"a": {"fingers": 2}}, {"a": {"fingers": 9}}), path)


def test_same_cells_needs_a_whole_sizing(tmp_path):
    with pytest.raises(BenchmarkError, match="missing"):
        same_cells(*sized({}, {}), tmp_path / "absent.json")
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"cells": {}, "figures": {}}))
    with pytest.raises(BenchmarkError, match="no raw-offset sizing"):
        same_cells(*sized({}, {}), path)


def test_report_gives_the_ratio_and_the_rates():
    total = counts(SimpleNamespace(counts={"tried": 600, "judged": 300, "operating_points": 10, "loops": 20}),
                   SimpleNamespace(counts={"tried": 400, "judged": 100, "operating_points": 5, "loops": 7}))
    assert total == {"tried": 1000, "judged": 400, "operating_points": 15, "loops": 27}
    lines = report(50.0, 12.5, total, True)
    assert "sizing over chop transient" in lines[2] and lines[2].split()[-1] == "4.00"
    assert lines[3].split()[-3:] == ["20.0", "per", "s"]
    assert lines[4].split()[-3] == "8.0"
    assert lines[-1] == "both sizings hold the cells of the written sizing"
    assert report(50.0, 12.5, total, False)[-1].startswith("the sizings differ")
