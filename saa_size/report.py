import argparse
import sys
from pathlib import Path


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saa_size.report")
    parser.add_argument("view", choices=("bench-times",))
    parser.add_argument("run", help="a signoff run's folder, such as build/signoff/chopamp_sky130")
    args = parser.parse_args(argv)
    try:
        times = bench_times(args.run)
    except ReportError as error:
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
