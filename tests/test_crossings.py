import sys
import tomllib
from pathlib import Path

import pytest

from saa_size import corners, crossings
from saa_size.corners import CORNERS
from saa_size.crossings import (
    BENCHES, CROSSINGS, CrossingsError, Row, check_verdicts, configuration, defined_corners, document,
    least_margins, main, misses, parse_printed, parse_verdicts, read_configuration, read_values, spec_rows,
)
from saa_size.kits import Kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
INCLUDED = "tests/cases/crossings/included.toml"
GRID = [corner.name for corner in CORNERS]

# printed.txt and values.csv come from a real signoff sim run at five corners of the grid, not all 41
NAMES = ["tt", "sf_cold_lowvdd_lowrc", "ff_cold", "ss_hot_highvdd_lowrc", "ff_cold_lowvdd_highrc"]
PRINTED = (CASES / "printed.txt").read_text()
VALUES = (CASES / "values.csv").read_text()


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


@pytest.fixture
def rows():
    return spec_rows(read_configuration(INCLUDED, ROOT), INCLUDED)[0]


@pytest.fixture
def figures(rows):
    return read_values(CASES / "values.csv", rows, parse_printed(PRINTED, NAMES), NAMES)


def whole_grid(figures):
    """The run's figures with tt's copied to every corner that the run left out."""
    return {(bench, name): dict(figures[bench, name if name in NAMES else "tt"]) for bench in BENCHES for name in GRID}


def test_grid_comes_from_corners():
    assert crossings.CROSSINGS is corners.CROSSINGS
    assert len(GRID) == len(set(GRID)) == 41
    assert GRID[0] == "tt"
    assert [corner.name for corner in CORNERS if corner not in CROSSINGS] == ["tt", "ss_hot", "ff_cold"]
    assert set(NAMES) <= set(GRID)


def test_printed_run_gives_every_figure_of_every_bench():
    found = parse_printed(PRINTED, NAMES)
    assert set(found) == {(bench, name) for bench in BENCHES for name in NAMES}
    for (bench, _), values in found.items():
        assert set(values) == set(BENCHES[bench][1])
    assert found["ac", "sf_cold_lowvdd_lowrc"]["gain_db"] == 61.517
    assert found["nodes", "sf_cold_lowvdd_lowrc"]["pgate_v"] == 0.029049
    assert found["bias", "ff_cold_lowvdd_highrc"] == {"ibias_ua": 4.9463, "ibias_dev_pct": -37.922}
    assert found["clock", "ff_cold"] == {"overlap_ns": 0.62135, "duty_pct": 50.04}


@pytest.mark.parametrize("old, new, message", [
    ("bias ss_hot_highvdd_lowrc: ibias_ua=14.404, ibias_dev_pct=80.776\n", "",
     "no line for bench bias at ss_hot_highvdd_lowrc"),
    ("pm_deg=80.364, ", "", "ff_cold printed no pm_deg"),
    ("out_v=0.90084\n", "out_v=0.90084, tie_v=1.8\n", "printed tie_v, for which the table has no column"),
    ("overlap_ns=0.62135, duty_pct=50.04", "overlap_ns=0.62135 duty_pct", "without a number"),
    ("overlap_ns=0.62135, duty_pct=50.04", "overlap_ns=0.62135, duty_pct", "cannot read 'duty_pct'"),
    ("ibias_ua=4.9463", "ibias_ua=none", "printed ibias_ua without a number"),
    ("ibias_ua=4.9463", "ibias_ua=nan", "printed ibias_ua without a number"),
    ("gm_db=10.064\n", "gm_db=10.064, and 3 more\n", "cut short"),
    ("clock tt: overlap_ns=0.8803, duty_pct=50.054", "clock tt: ngspice: timestep too small", "printed no figures"),
    ("clock tt: overlap_ns=0.8803, duty_pct=50.054\n",
     "clock tt: overlap_ns=0.8803, duty_pct=50.054\nclock tt: overlap_ns=0.8803, duty_pct=50.054\n",
     "two lines for clock at tt"),
])
def test_faulty_printed_run_fails(old, new, message):
    with pytest.raises(CrossingsError, match=message):
        parse_printed(replaced(PRINTED, old, new), NAMES)


def test_corner_that_the_run_lacks_fails():
    with pytest.raises(CrossingsError, match="no line for bench ac at fs_hot_lowvdd_lowrc"):
        parse_printed(PRINTED, [*NAMES, "fs_hot_lowvdd_lowrc"])


def test_values_csv_gives_the_longer_numbers(figures):
    assert figures["ac", "sf_cold_lowvdd_lowrc"]["gain_db"] == 61.5172
    assert figures["bias", "tt"]["ibias_dev_pct"] == 0.748141
    assert figures["ac", "tt"]["vout_v"] == 0.90084


@pytest.mark.parametrize("old, new, message", [
    ("gain,ff_cold,99.2889", "gain,ff_cold,98.2889", "gain at ff_cold as 98.2889"),
    ("gain,ff_cold,99.2889,dB,schematic\n", "", "0 values of row gain at ff_cold"),
    ("gain,ff_cold,99.2889", "gain,ff_cold,n/a", "cannot read the entry"),
])
def test_faulty_values_csv_fails(rows, tmp_path, old, new, message):
    (tmp_path / "values.csv").write_text(replaced(VALUES, old, new))
    with pytest.raises(CrossingsError, match=message):
        read_values(tmp_path / "values.csv", rows, parse_printed(PRINTED, NAMES), NAMES)


def test_missing_values_csv_fails(rows, tmp_path):
    with pytest.raises(CrossingsError, match="cannot read .*values.csv"):
        read_values(tmp_path / "values.csv", rows, parse_printed(PRINTED, NAMES), NAMES)


def test_configuration_adds_only_the_corners_that_the_included_files_lack(tmp_path):
    text = configuration(Kit.SKY130, INCLUDED, ROOT)
    assert text.startswith("# generated by python -m saa_size.crossings --kit sky130A")
    added = tomllib.loads(text)["corner"]
    assert [corner["name"] for corner in added] == [name for name in GRID if name not in ("tt", "fs_hot_lowvdd_lowrc")]
    assert added[0] == {"name": "tt_cold_lowvdd_lowrc", "process": "tt", "vdd": 1.62, "temp": -40, "res": "low",
                        "cap": "low"}
    assert next(corner for corner in added if corner["name"] == "ss_hot") == {
        "name": "ss_hot", "process": "ss", "vdd": 1.62, "temp": 125, "res": "high", "cap": "high"}
    (tmp_path / "generated.toml").write_text(text)
    assert sorted(defined_corners(read_configuration(str(tmp_path / "generated.toml"), ROOT))) == sorted(GRID)


def test_corner_defined_twice_fails(tmp_path):
    (tmp_path / "twice.toml").write_text(f'include = "{INCLUDED}"\n\n[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(CrossingsError, match="defines corner tt again"):
        defined_corners(read_configuration(str(tmp_path / "twice.toml"), ROOT))


@pytest.mark.parametrize("table, name", [
    ('name = "sf_cold_lowvdd_lowrc"\nprocess = "sf"\nvdd = 1.62\ntemp = -40\n', "sf_cold_lowvdd_lowrc"),
    ('name = "tt"\nprocess = "tt"\nvdd = 1.7\ntemp = 27\n', "tt"),
    ('name = "ff_cold"\nprocess = "ff"\nvdd = 1.98\ntemp = -40\nres = "high"\ncap = "high"\n', "ff_cold"),
])
def test_corner_defined_otherwise_fails(tmp_path, table, name):
    (tmp_path / "other.toml").write_text(f"[[corner]]\n{table}")
    with pytest.raises(CrossingsError, match=f"defines corner {name} otherwise"):
        configuration(Kit.SKY130, "other.toml", tmp_path)


def test_rows_are_read_with_their_kind():
    rows, left_out = spec_rows(read_configuration(INCLUDED, ROOT), INCLUDED)
    assert [(row.name, row.kind, row.limit, row.unit) for row in rows] == [
        ("gain", "binding", "at least 75", "dB"), ("bias_spread", "stretch", "-15 to 15", "%"),
        ("clock_gap", "own", "at least 0.5", "ns")]
    assert left_out == ["supply_current", "gain_samples"]


def test_row_without_a_limit_fails(tmp_path):
    (tmp_path / "bare.toml").write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\n')
    with pytest.raises(CrossingsError, match="row gain has neither min nor max"):
        spec_rows(read_configuration("bare.toml", tmp_path), "bare.toml")


@pytest.mark.parametrize("name, value, missed", [
    ("gain", 74.999, True), ("gain", 75.0, False), ("gain", 75.001, False),
    ("bias_spread", -15.001, True), ("bias_spread", -14.999, False),
    ("bias_spread", 15.001, True), ("bias_spread", 14.999, False),
])
def test_miss_against_a_limit(rows, name, value, missed):
    row = next(row for row in rows if row.name == name)
    assert row.misses(value) is missed


@pytest.mark.parametrize("minimum, maximum, value, margin", [
    (75, None, 80, 5), (75, None, 70, -5), (None, 250, 240, 10), (None, 250, 260, -10),
    (-15, 15, 12, 3), (-15, 15, -12, 3), (-15, 15, -10, 5), (-15, 15, 20, -5), (-15, 15, -18, -3),
])
def test_margin_is_taken_to_the_nearer_limit(minimum, maximum, value, margin):
    assert Row("row", "ac", "gain_db", minimum, maximum, "binding").margin(value) == pytest.approx(margin)


@pytest.mark.parametrize("minimum, maximum, values, expected", [
    (75, None, (80.0, 78.0), 78.0),
    (None, 250, (240.0, 245.0), 245.0),
    (-15, 15, (-10.0, 12.0), 12.0),
    (-15, 15, (18.0, -20.0), -20.0),
])
@pytest.mark.parametrize("swap", [False, True])
def test_least_margin_follows_the_figure(minimum, maximum, values, expected, swap):
    row = Row("row", "ac", "gain_db", minimum, maximum, "binding")
    first, second = reversed(values) if swap else values
    found = {("ac", "one"): {"gain_db": first}, ("ac", "two"): {"gain_db": second}}
    corner, value, margin = least_margins([row], found, ["one", "two"])["row"]
    assert value == expected
    assert corner == ("one" if first == expected else "two")
    assert margin == row.margin(expected)


def test_least_margin_takes_the_earlier_corner_on_a_tie():
    row = Row("row", "ac", "gain_db", -15, 15, "binding")
    found = {("ac", "one"): {"gain_db": 12.0}, ("ac", "two"): {"gain_db": -12.0}}
    assert least_margins([row], found, ["one", "two"])["row"][0] == "one"
    assert least_margins([row], found, ["two", "one"])["row"][0] == "two"


def test_verdicts_and_exit_agree_with_the_marks(rows, figures):
    missed = misses(rows, figures, NAMES)
    assert missed == {"gain": ["sf_cold_lowvdd_lowrc"],
                      "bias_spread": ["ss_hot_highvdd_lowrc", "ff_cold_lowvdd_highrc"], "clock_gap": []}
    check_verdicts(parse_verdicts(PRINTED), missed, rows, 1)
    with pytest.raises(CrossingsError, match="exited 0"):
        check_verdicts(parse_verdicts(PRINTED), missed, rows, 0)
    with pytest.raises(CrossingsError, match="row gain was met, but the figures read here at sf_cold_lowvdd_lowrc"):
        check_verdicts(parse_verdicts(replaced(PRINTED, "row gain, missed", "row gain, met")), missed, rows, 1)
    with pytest.raises(CrossingsError, match="row clock_gap missed, but every figure"):
        verdicts = parse_verdicts(replaced(PRINTED, "row clock_gap, met", "row clock_gap, missed"))
        check_verdicts(verdicts, missed, rows, 1)


@pytest.mark.parametrize("old, new, message", [
    ("row clock_gap, met", "row clock_gap, not measured", "measured no value of row clock_gap"),
    ("row bias_spread, missed", "bias_spread, missed", "printed no verdict of row bias_spread"),
])
def test_faulty_verdicts_fail(rows, figures, old, new, message):
    with pytest.raises(CrossingsError, match=message):
        check_verdicts(parse_verdicts(replaced(PRINTED, old, new)), misses(rows, figures, NAMES), rows, 1)


def written(rows, figures):
    run = {"include": INCLUDED, "generated": "build/crossings/included.toml", "command": "signoff sim the run",
           "commit": "abc1234", "date": "the date", "added": GRID[1:], "other_benches": ["chop"],
           "left_out": ["supply_current"]}
    return document(Kit.SKY130, rows, figures, run)


def section(text, heading):
    return text.split(f"## {heading}\n")[1].split("\n## ")[0]


def test_document_holds_every_corner_with_every_figure(rows, figures):
    text = written(rows, whole_grid(figures))
    assert text.splitlines()[2].startswith("This page holds")
    assert "`make crossings`" in text.splitlines()[2]

    # grid
    grid = section(text, "Corner grid")
    assert "41 corners in all" in grid and "The other 38 are the crossings." in grid
    assert "| ss_hot | ss | low, 1.62 V | 125 °C | high | yes |" in grid
    assert "| sf_cold_lowvdd_lowrc | sf | low, 1.62 V | -40 °C | low | no |" in grid
    assert "| tt | tt | nominal, 1.8 V | 27 °C | nominal | yes |" in grid

    # run
    assert "    signoff sim the run" in section(text, "Run")
    assert "at commit abc1234" in section(text, "Run")

    # results
    results = section(text, "Results")
    table = [line for line in results.splitlines() if line.startswith("| ")]
    assert [line.split("|")[1].strip() for line in table] == ["Corner", *GRID]
    for name in GRID:
        line = next(line for line in results.splitlines() if line.startswith(f"| {name} |"))
        cells = line.strip("|").split("|")
        assert len(cells) == 1 + sum(len(names) for _, names in BENCHES.values())
        assert all(cell.strip() for cell in cells)
    assert "| sf_cold_lowvdd_lowrc | **61.52** |" in results
    assert "**80.78** (stretch)" in results and "**-37.92** (stretch)" in results


def test_least_margins_name_their_corner(rows, figures):
    least = section(written(rows, whole_grid(figures)), "Least margins")
    assert "| gain | **61.52 dB** | sf_cold_lowvdd_lowrc | -13.48 dB | 1 |" in least
    assert "| bias_spread | **80.78 %** | ss_hot_highvdd_lowrc | -65.78 % | 2 |" in least
    assert "| clock_gap | 0.6213 ns | ff_cold | 0.1213 ns | 0 |" in least
    assert "The binding row gain misses at 1 of the 41 corners." in least
    assert "The stretch row bias_spread misses at 2 of the 41 corners." in least
    assert "The project's own rows are met at every corner." in least


@pytest.mark.parametrize("value, marked", [(74.999, True), (75.0, False), (75.001, False)])
def test_document_marks_a_figure_just_past_a_limit(rows, figures, value, marked):
    grid = whole_grid(figures)
    grid["ac", "ss_hot"]["gain_db"] = value
    text = written(rows, grid)
    line = next(line for line in section(text, "Results").splitlines() if line.startswith("| ss_hot |"))
    shown = crossings.number(value)
    assert line.startswith(f"| ss_hot | **{shown}** |" if marked else f"| ss_hot | {shown} |")
    assert f"The binding row gain misses at {2 if marked else 1} of the 41 corners." in text


FAKE_SIGNOFF = """#!{python}
import sys
from pathlib import Path
arguments = sys.argv[1:]
Path("arguments.txt").write_text(" ".join(arguments))
spec = Path(arguments[arguments.index("--out") + 1]) / "spec"
spec.mkdir(parents=True)
(spec / "values.csv").write_text(Path("values.csv").read_text())
sys.stdout.write(Path("printed.txt").read_text())
sys.exit({code})
"""


def fake_run(tmp_path, monkeypatch, code):
    """A project in tmp_path whose signoff prints the five corners' run with tt's figures at the other corners."""
    root = tmp_path / "project"
    (root / "tests" / "cases" / "crossings").mkdir(parents=True)
    for name in ("included.toml", "limits.toml"):
        (root / INCLUDED).parent.joinpath(name).write_text((CASES / name).read_text())

    # tt's lines copied to the corners that the run left out, which keeps signoff's verdicts right
    lines = PRINTED.splitlines(keepends=True)
    values = VALUES.splitlines(keepends=True)
    for name in GRID:
        if name not in NAMES:
            lines += [line.replace(" tt: ", f" {name}: ") for line in lines if line.split(":")[0].endswith(" tt")]
            values += [line.replace(",tt,", f",{name},") for line in values if ",tt," in line]
    (root / "printed.txt").write_text("".join(lines))
    (root / "values.csv").write_text("".join(values))

    # signoff and git
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "signoff").write_text(FAKE_SIGNOFF.format(python=sys.executable, code=code))
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    monkeypatch.chdir(root)
    monkeypatch.setitem(crossings.CONFIGURATIONS, Kit.SKY130, INCLUDED)
    monkeypatch.setattr(crossings, "revision", lambda: "abc1234")
    return root


def test_run_writes_the_document(tmp_path, monkeypatch, capsys):
    root = fake_run(tmp_path, monkeypatch, 1)
    assert main(["--kit", "sky130A"]) == 0
    arguments = (root / "arguments.txt").read_text().split()
    assert arguments[:6] == ["sim", "build/crossings/included.toml", "ac", "nodes", "bias", "clock"]
    assert arguments[arguments.index("--corner") + 1] == ",".join(GRID)
    assert "--schematic" in arguments and arguments[arguments.index("--samples") + 1] == "0"
    text = (root / "doc" / "crossings.md").read_text()
    assert "| gain | **61.52 dB** | sf_cold_lowvdd_lowrc | -13.48 dB | 1 |" in text
    assert "Those files define tt and fs_hot_lowvdd_lowrc themselves" in text
    assert "The rows supply_current and gain_samples are left out" in text
    assert "wrote doc/crossings.md: The binding row gain misses at 1 of the 41 corners." in capsys.readouterr().out


@pytest.mark.parametrize("code, message", [(0, "signoff sim exited 0 with gain missed"), (2, "signoff sim exited 2")])
def test_run_with_a_wrong_exit_fails(tmp_path, monkeypatch, capsys, code, message):
    root = fake_run(tmp_path, monkeypatch, code)
    assert main(["--kit", "sky130A"]) == 1
    assert message in capsys.readouterr().err
    assert not (root / "doc" / "crossings.md").exists()


def test_run_missing_a_corner_fails(tmp_path, monkeypatch, capsys):
    root = fake_run(tmp_path, monkeypatch, 1)
    lines = (root / "printed.txt").read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("nodes fs_cold_lowvdd_highrc:")]
    (root / "printed.txt").write_text("".join(kept))
    assert main(["--kit", "sky130A"]) == 1
    assert "no line for bench nodes at fs_cold_lowvdd_highrc" in capsys.readouterr().err
    assert not (root / "doc" / "crossings.md").exists()


@pytest.mark.parametrize("kit, message", [
    ("nokit", "unknown kit 'nokit'"), ("ihp-sg13g2", "kit ihp-sg13g2 has no sign-off configuration")])
def test_kit_without_a_run_fails(capsys, kit, message):
    assert main(["--kit", kit]) == 1
    assert message in capsys.readouterr().err
