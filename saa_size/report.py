import argparse
import json
import math
import re
import sys
from pathlib import Path

SAMPLES = 30


class ReportError(ValueError):
    pass


def bench_times(run_folder):
    """Wall time of every bench run of a signoff run, from its command file to the last line of its log.

    signoff writes run.log.cmd as it starts a run and run.log until the run ends, so the gap between
    the two files' modification times is the run's wall time.
    """
    spec = Path(run_folder) / "spec"
    if not spec.is_dir():
        raise ReportError(f"{spec} is missing, so no bench ran in {run_folder}")
    found = []
    for command in sorted(spec.glob("*/*/run.log.cmd")):
        log = command.with_name("run.log")
        if not log.is_file():
            raise ReportError(f"{command.parent} has no run.log, so the run did not finish")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise ReportError(f"{log} is older than its command file")
        found.append((command.parent.parent.name, command.parent.name, seconds))
    if not found:
        raise ReportError(f"{spec} holds no bench run")
    return found


def figure_of(log, name):
    """The last value printed as "name = number" in a run's log."""
    log = Path(log)
    if not log.is_file():
        raise ReportError(f"{log} is missing")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.M)
    if not found:
        raise ReportError(f"{log} prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise ReportError(f"{log} prints {name} = {found[-1]}, which is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{log} prints {name} = {found[-1]}")
    return value


def sample_figures(run_folder, bench, name, samples=SAMPLES, log="run.log"):
    """The figure of every Monte Carlo sample of a bench in a signoff run, by sample number.

    A bench's post script prints into post.log beside the deck's run.log.
    """
    folder = Path(run_folder) / "spec" / bench
    found = {}
    for place in folder.glob("tt_sample_*"):
        number = place.name.rsplit("_", 1)[1]
        if not number.isdigit():
            raise ReportError(f"{place} is not a numbered sample")
        found[int(number)] = figure_of(place / log, name)
    if sorted(found) != list(range(1, samples + 1)):
        raise ReportError(f"{folder} holds samples {sorted(found)}, not 1 to {samples}")
    return found


def spread(values):
    """Mean and sample standard deviation of at least two values."""
    values = list(values)
    if len(values) < 2:
        raise ReportError("a spread needs at least two values")
    mean = math.fsum(values) / len(values)
    return mean, math.sqrt(math.fsum((v - mean) ** 2 for v in values) / (len(values) - 1))


def offset_comparison(run_folder, sizing):
    """Predicted offsets beside the Monte Carlo and nominal figures of a signoff run, in uV."""
    predicted = sizing["figures"]["offset"]
    _, unchopped = spread(sample_figures(run_folder, "dc", "offset_uv").values())
    chopped_mean, chopped = spread(sample_figures(run_folder, "chop", "offset_uv").values())
    nominal = figure_of(Path(run_folder) / "spec" / "chop" / "tt" / "run.log", "offset_uv")
    return [
        ("unchopped σ", predicted["raw_sigma_uv"], unchopped, True),
        ("chopped 3σ", predicted["chopped_three_sigma_uv"], 3 * chopped, True),
        ("chopped mean of the samples", predicted["chopped_mean_uv"], chopped_mean, False),
        ("chopped offset without mismatch", predicted["chopped_mean_uv"], nominal, False),
    ]


def offset_text(run_folder, sizing_path):
    sizing = json.loads(Path(sizing_path).read_text())
    rows = offset_comparison(run_folder, sizing)
    o = sizing["figures"]["offset"]
    lines = [
        "# Offset predictions against simulation",
        "",
        f"This report is written by `python -m saa_size.report offsets {run_folder} {sizing_path}` from the sizing "
        f"and the sign-off run `signoff run signoff/chopamp_sky130.toml` on the schematic netlists. The Monte "
        f"Carlo figures are the {SAMPLES} samples of the typical corner, and the nominal figure is the `chop` "
        f"bench at tt without mismatch.",
        "",
        "| figure | predicted | simulated | ratio | band |",
        "|---|---|---|---|---|",
    ]
    for name, expected, simulated, banded in rows:
        if banded:
            lines.append(f"| {name} | {expected:.0f} µV | {simulated:.0f} µV | {simulated / expected:.2f} | 1/1.4 to 1.4 |")
        else:
            lines.append(f"| {name} | {expected:.1f} µV | {simulated:.1f} µV | | printed only |")
    lines += [
        "",
        "The unchopped σ is the root-sum-square of the raw terms, whose linear sum of "
        f"{o['raw_linear_uv']:.0f} µV is an upper bound only. The chopped 3σ is three times the "
        "root-sum-square of the random terms of the residual model, and its mean is the finite-gain term.",
        "",
        "| raw term | σ |",
        "|---|---|",
        *[f"| {name} | {value:.0f} µV |" for name, value in o["raw_terms_uv"].items()],
        "",
        "| residual term | σ, or the mean for the finite gain |",
        "|---|---|",
        *[f"| {name} | {value:.1f} µV |" for name, value in o["chopped_terms_uv"].items()],
        "",
        f"The raw 3σ offset of {o['raw_three_sigma_uv']:.0f} µV is held under the least of its limits, "
        f"which is the {o['raw_bound']['name']} at {o['raw_bound']['value_uv']:.0f} µV.",
        "",
        "The residual model's coefficients, each the chopped offset per volt of fixed offset on one device "
        "at tt, are held against the `chop` bench by `tests/test_offset_coefficients.py`, which reruns the "
        "sign-off run's nominal deck with the offset in series with the device's gate.",
        "",
        "| device | predicted coefficient |",
        "|---|---|",
        *[f"| {name} | {value:.2e} |" for name, value in o["coefficients"].items()],
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saa_size.report")
    parser.add_argument("view", choices=("bench-times", "offsets"))
    parser.add_argument("run", help="a signoff run's folder, such as build/signoff/chopamp_sky130")
    parser.add_argument("sizing", nargs="?", help="the sizing whose predictions the offsets view prints")
    args = parser.parse_args(argv)
    try:
        if args.view == "offsets":
            if not args.sizing:
                raise ReportError("the offsets view needs the sizing")
            print(offset_text(args.run, args.sizing), end="")
            return 0
        times = bench_times(args.run)
    except (ReportError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    totals = {}
    for bench, run, seconds in times:
        totals.setdefault(bench, []).append(seconds)
        print(f"bench {bench} {run}: {seconds:.1f} s")
    for bench, values in totals.items():
        print(f"bench {bench}: {len(values)} runs, {sum(values):.1f} s in all, longest {max(values):.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
