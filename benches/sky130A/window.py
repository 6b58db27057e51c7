"""Least saturation margin of the output cascodes in a run of the chop bench."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

SIZING = Path("build/sky130A/chopamp/sizing.json")


class Unreadable(Exception):
    pass


def figure(text, name):
    """The last "name = number" line of a log."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise Unreadable(f"no line '{name} = number'")
    try:
        value = float(found[-1])
    except ValueError:
        raise Unreadable(f"'{name} = {found[-1]}' is not a number") from None
    if value != value:
        raise Unreadable(f"{name} is not a number")
    return value


def saturation(sizing, corner):
    """VDSAT in volts of the two output cascodes that the sizer predicts at a corner.

    The figure of the ngspice drift is taken, since ngspice runs the bench and drops the body
    drift of res_xhigh_po, which moves the bias current. Where both drifts give the same current
    the sizing holds the card's alone.
    """
    try:
        points = json.loads(sizing.read_text())["figures"]["operating_points"]
    except FileNotFoundError:
        raise Unreadable(f"{sizing} is missing, run make chopamp first") from None
    except (json.JSONDecodeError, KeyError, TypeError):
        raise Unreadable(f"{sizing} holds no figures.operating_points") from None
    if corner not in points:
        raise Unreadable(f"{sizing} has no operating point at the corner {corner!r}, only {', '.join(points)}")
    try:
        drifts = points[corner]
        predicted = drifts["ngspice" if "ngspice" in drifts else "card"]["saturation_v"]
        return float(predicted["ncasc_r"]), float(predicted["pcasc_r"])
    except (KeyError, TypeError, ValueError):
        raise Unreadable(f"{sizing} gives no saturation_v of ncasc_r and pcasc_r at {corner}") from None


def window(log, sizing, corner):
    """The smaller of the two rooms less the predicted VDSAT of the cascode across it, in mV."""
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        raise Unreadable(f"{log} is missing") from None
    low, high = figure(text, "low_room_mv"), figure(text, "high_room_mv")
    ncasc, pcasc = saturation(sizing, corner)
    return min(low - 1e3 * ncasc, high - 1e3 * pcasc)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--sizing", type=Path, default=SIZING, help=f"the sizer's output (default {SIZING})")
    args = parser.parse_args(argv)
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        print(f"window.py: {' and '.join(missing)} not set, so there is no run to read", file=sys.stderr)
        return 2
    try:
        found = window(Path(os.environ["SIGNOFF_DIR"]) / "run.log", args.sizing, os.environ["SIGNOFF_CORNER"])
    except Unreadable as error:
        print(f"window.py: {error}", file=sys.stderr)
        return 1
    print(f"window_mv = {found:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
