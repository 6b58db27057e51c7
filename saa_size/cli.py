import argparse
import sys

from .kits import Kit, KitError
from .mismatch import DEFAULT_LENGTHS, DEFAULT_SAMPLES, DEFAULT_SEED, MismatchError, fit_mismatch
from .spice import available_cores
from .tables import TableError, build_tables


def _tables(args):
    kit = Kit.from_name(args.kit)
    build_tables(
        kit, out=args.out, grid=args.grid, devices=args.devices, points=args.points, jobs=args.jobs,
        plots=not args.no_plots,
    )


def _fit_mismatch(args):
    kit = Kit.from_name(args.kit)
    fit_mismatch(kit, lengths=args.lengths, samples=args.samples, seed=args.seed, out=args.out, jobs=args.jobs)


def _chopamp(args):
    import subprocess

    from .bias import BiasError
    from .design import default_path, write_sizing
    from .layout.primitives import LayoutError
    from .resistor import ResistorError
    from .sizing import SizingError, size_and_compare, size_chopamp
    from .spec import Spec, SpecError

    kit = Kit.from_name(args.kit)
    try:
        spec = Spec.load(args.spec)
        progress = (lambda line: print(line, file=sys.stderr)) if args.verbose else None
        if args.objective == "area":
            result, raw = size_and_compare(spec, kit, progress, hold_misses=args.hold_misses)
        else:
            result, raw = size_chopamp(spec, kit=kit, objective=args.objective, progress=progress,
                                       hold_misses=args.hold_misses), None
        print("\n".join(result.lines))
        if not result.figures["crossings_met"]:
            # The sizing is still written, since it holds the CI corners and the crossings held, and
            # its misses at the other crossings are printed here and kept in its figures.
            missed = ", ".join(result.figures["crossings_missed"])
            print(f"no sizing meets every crossing, the sizing written misses {missed}:", file=sys.stderr)
            for miss in result.verdict.misses:
                print(f"  {miss}", file=sys.stderr)
        if raw is not None:
            result.figures["raw_offset_sizing"] = {
                "area_um2": round(raw.area_um2, 1), "raw_three_sigma_uv": raw.figures["offset"]["raw_three_sigma_uv"],
                "offset_met": raw.figures["offset_met"], "cells": raw.cells,
            }
            print("")
            print("\n".join(area_comparison(result, raw, spec)))
    except (SpecError, SizingError, BiasError, ResistorError, LayoutError) as error:
        raise ChopampError(str(error)) from None
    out = args.out or default_path(kit)
    write_sizing(
        out, kit, f"saa-size chopamp {args.spec} --kit {kit.value} --objective {args.objective}", result.cells,
        spec=str(args.spec), area_um2=round(result.area_um2, 1),
        currents_ua={"tail": round(result.design.tail_a * 1e6, 3), "branch": round(result.design.branch_a * 1e6, 3)},
        boost_ratio={amp: round(ratio, 6) for amp, ratio in result.design.boost_ratio.items()},
        figures=result.figures,
    )
    print(f"wrote {out}")
    if not args.no_make:
        # the views follow the sizing through make, which knows what each view is made from
        done = subprocess.run(["make", f"KIT={kit.value}", f"SIZING={out}", "views-from-sizing"])
        if done.returncode:
            raise ChopampError(f"make could not build the views from {out}")


class ChopampError(RuntimeError):
    pass


def area_comparison(chopped, raw, spec):
    """The areas of the chopped and the raw-offset sizing side by side, with the raw offset each reaches."""
    reached = raw.figures["offset"]["raw_three_sigma_uv"]
    held = spec.rows["raw_offset_uv"]
    lines = [f"{'sizing':<12} {'area':>10} {'raw offset, 3 sigma':>20}",
             f"{'chopped':<12} {chopped.area_um2:>6.0f} um2 {chopped.figures['offset']['raw_three_sigma_uv']:>17.0f} uV",
             f"{'raw offset':<12} {raw.area_um2:>6.0f} um2 {reached:>17.0f} uV",
             f"the raw-offset sizing takes {raw.area_um2 / chopped.area_um2:.2f} times the area of the chopped one"]
    if not raw.figures["offset_met"]:
        lines.append(f"the raw-offset search ends short of the {held:.0f} uV it holds, with every other row kept")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="saa-size", description="sizes the chopamp op amp for least area")
    commands = parser.add_subparsers(dest="command", required=True)

    tables = commands.add_parser("tables", help="build the gm/ID tables of a kit's MOSFETs with ngspice")
    tables.add_argument("--kit", required=True, help="sky130A or ihp-sg13g2")
    tables.add_argument("--grid", default="full", help="full (default) or reduced, the small grid of the unit tests")
    tables.add_argument("--out", help="folder of the tables, build/tables/KIT by default")
    tables.add_argument("--devices", nargs="+", help="devices to table, all of the kit's MOSFETs by default")
    tables.add_argument("--points", nargs="+", help="process and temperature points, those the kit's crossings use by default")
    tables.add_argument("--jobs", type=int, help=f"ngspice workers, {available_cores()} here by default")
    tables.add_argument("--no-plots", action="store_true", help="write no plots beside the tables")
    tables.set_defaults(run=_tables)

    fit = commands.add_parser("fit-mismatch", help="fit the threshold and beta spreads of a kit's MOSFETs from pair Monte Carlo runs")
    fit.add_argument("--kit", required=True, help="sky130A or ihp-sg13g2")
    fit.add_argument("--lengths", type=int, default=DEFAULT_LENGTHS, help=f"L values per device and finger width, {DEFAULT_LENGTHS} by default")
    fit.add_argument("--samples", type=int, default=DEFAULT_SAMPLES, help=f"Monte Carlo pairs per geometry, {DEFAULT_SAMPLES} by default")
    fit.add_argument("--seed", type=int, default=DEFAULT_SEED, help=f"seed of the first run, {DEFAULT_SEED} by default")
    fit.add_argument("--out", help="file of the fit, tables/KIT/mismatch.toml by default")
    fit.add_argument("--jobs", type=int, help=f"ngspice workers, {available_cores()} here by default")
    fit.set_defaults(run=_fit_mismatch)

    chopamp = commands.add_parser("chopamp", help="size every device of chopamp and write its sizing and views")
    chopamp.add_argument("spec", help="the specification, spec/chopamp.toml")
    chopamp.add_argument("--kit", required=True, help="sky130A or ihp-sg13g2")
    chopamp.add_argument("--objective", default="area", choices=("area", "raw-offset"),
                         help="area: the least drawn area that meets every row with chopping on, printed beside a "
                              "raw-offset sizing; raw-offset: that sizing alone, with the raw offset held to raw_offset_uv")
    chopamp.add_argument("--out", help="the sizing to write, build/KIT/chopamp/sizing.json by default")
    chopamp.add_argument("--no-make", action="store_true", help="write the sizing only, without the views")
    chopamp.add_argument("--verbose", action="store_true", help="print each step of the search")
    chopamp.add_argument("--hold-misses", action="store_true",
                         help="hold the crossings that the sizing misses too, one more in each round of the search")
    chopamp.set_defaults(run=_chopamp)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (KitError, TableError, MismatchError, ChopampError, OSError) as error:
        print(f"saa-size: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
