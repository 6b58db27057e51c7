import argparse
import cProfile
import json
import os
import pstats
import re
import subprocess
import sys
import time
from pathlib import Path

from .kits import Kit, KitError
from .sizing import SizingError, size_and_compare
from .spec import Spec, SpecError
from .tables import TableError

CONFIGURATIONS = {Kit.SKY130: "signoff/chopamp_sky130.toml", Kit.SG13G2: "signoff/chopamp_sg13g2.toml"}


class BenchmarkError(RuntimeError):
    pass


def sizing_run(spec_path, kit):
    """The chopped and the raw-offset sizing as saa-size chopamp makes them, with its wall time in seconds."""
    spec = Spec.load(spec_path)
    started = time.perf_counter()
    result, raw = size_and_compare(spec, kit)
    seconds = time.perf_counter() - started
    return result, raw, seconds


def chop_run(configuration, signoff="signoff"):
    """Wall time of one ngspice transient of the chop bench at tt on the schematic netlists, in seconds."""
    command = [signoff, "sim", configuration, "chop", "--corner", "tt", "--schematic", "--samples", "0"]
    started = time.perf_counter()
    try:
        done = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise BenchmarkError(f"{signoff} is not on the path") from None
    seconds = time.perf_counter() - started
    figures = re.search(r"^chop tt: .*offset_uv=", done.stdout, re.M)
    if done.returncode or figures is None:
        raise BenchmarkError(f"the chop bench gave no figures (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return seconds


def counts(*results):
    """Candidates tried and judged, and operating points and loops solved, over both sizings."""
    total = {}
    for result in results:
        for name, value in result.counts.items():
            total[name] = total.get(name, 0) + value
    return total


def same_cells(result, raw, sizing_path):
    """Whether both sizings hold the cells of the sizing that the committed netlists were made from."""
    path = Path(sizing_path)
    if not path.is_file():
        raise BenchmarkError(f"{path} is missing, run make chopamp first")
    written = json.loads(path.read_text())
    try:
        raw_cells = written["figures"]["raw_offset_sizing"]["cells"]
    except KeyError:
        raise BenchmarkError(f"{path} holds no raw-offset sizing") from None
    return json.loads(json.dumps(result.cells)) == written["cells"] and json.loads(json.dumps(raw.cells)) == raw_cells


def report(sizing_s, chop_s, total, same):
    lines = [
        f"{'sizing, chopped and raw-offset':<34} {sizing_s:9.1f} s",
        f"{'chop transient at tt':<34} {chop_s:9.1f} s",
        f"{'sizing over chop transient':<34} {sizing_s / chop_s:9.2f}",
        f"{'candidates tried':<34} {total['tried']:9d}   {total['tried'] / sizing_s:7.1f} per s",
        f"{'candidates judged':<34} {total['judged']:9d}   {total['judged'] / sizing_s:7.1f} per s",
        f"{'operating points solved':<34} {total['operating_points']:9d}",
        f"{'loops solved':<34} {total['loops']:9d}",
    ]
    lines.append("both sizings hold the cells of the written sizing" if same else
                 "the sizings differ from the written sizing, so the chop transient ran on other netlists")
    return lines


def profile(spec_path, kit, out, rows=25):
    """The sizing under cProfile, its statistics written to out, and a summary of where the time goes."""
    profiler = cProfile.Profile()
    profiler.enable()
    result, raw, seconds = sizing_run(spec_path, kit)
    profiler.disable()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    profiler.dump_stats(out)
    total = counts(result, raw)
    lines = [f"profiled sizing: {seconds:.1f} s, {total['tried']} candidates tried, {total['judged']} judged, "
             f"{total['operating_points']} operating points and {total['loops']} loops solved, "
             f"{seconds / total['tried'] * 1e3:.1f} ms per candidate tried"]
    stats = pstats.Stats(str(out))
    for order in ("tottime", "cumulative"):
        lines.append(f"functions by {order}")
        listed = sorted(stats.stats.items(), key=lambda item: item[1][2 if order == "tottime" else 3], reverse=True)
        for (path, line, name), (_, calls, own, cumulative, _) in listed[:rows]:
            lines.append(f"  {own:8.1f} s own {cumulative:8.1f} s in all {calls:10d} calls  "
                         f"{Path(path).name}:{line}({name})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saa_size.benchmark",
                                     description="times the sizing beside one chop transient")
    parser.add_argument("command", choices=("time", "profile"))
    parser.add_argument("--kit", required=True, help="sky130A or ihp-sg13g2")
    parser.add_argument("--spec", default="spec/chopamp.toml")
    parser.add_argument("--sizing", help="the written sizing, build/KIT/chopamp/sizing.json by default")
    parser.add_argument("--out", default="build/bench/sizing.prof", help="statistics of the profile")
    args = parser.parse_args(argv)
    try:
        kit = Kit.from_name(args.kit)
        if args.command == "profile":
            print("\n".join(profile(args.spec, kit, args.out)))
            return 0
        result, raw, sizing_s = sizing_run(args.spec, kit)
        same = same_cells(result, raw, args.sizing or f"build/{kit.value}/chopamp/sizing.json")
        chop_s = chop_run(CONFIGURATIONS[kit])
        print("\n".join(report(sizing_s, chop_s, counts(result, raw), same)))
    except (KitError, SpecError, SizingError, TableError, BenchmarkError, OSError) as error:
        print(f"benchmark: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
