"""Command line of the sizing script."""

import argparse
import sys
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.sizing import mc
from levelwake.sizing.corners import read_corners, typical_at
from levelwake.sizing.mismatch import read_mismatch
from levelwake.sizing.offset import Budget, hbt_pair_sigma, predict
from levelwake.sizing.report import NOTE, mc_rst, rst, text
from levelwake.sizing.sweep import LENGTHS_UM, MOS, Job, gm_id_at, read_table, table_path, write_tables

PAIR_UNITS = 8


def wur(args):
    corners = read_corners()
    folder = Path(args.folder)
    write_tables(corners, folder, args.jobs)
    temps = sorted({corner.temp for corner in corners if corner.process == "tt" and corner.hbt == "typ"})

    def mos_table(device, length, temp):
        return read_table(table_path(folder, Job("mos", device, length, typical_at(corners, temp), "")))

    def hbt_table(corner):
        return read_table(table_path(folder, Job("hbt", "npn13G2", 0, corner, "")))

    def beta(temp):
        rows = hbt_table(typical_at(corners, temp))
        return next(row["beta"] for row in rows if row["ic_na"] == 0.4)

    mismatch = read_mismatch()
    budget = Budget()
    contributors = predict(mos_table, beta, mismatch, temps, budget=budget)
    hbt_rows = [(corner.name, hbt_table(corner)) for corner in corners]
    voltages = [row["vbe_mv"] for _, table in hbt_rows for row in table]
    note = NOTE.format(low=min(voltages), high=max(voltages))
    print(text(contributors, temps, budget, hbt_rows, note))

    if args.rst:
        typical = typical_at(corners, 27)
        mos_rows = []
        for device, model in MOS.items():
            for length in LENGTHS_UM:
                table = read_table(table_path(folder, Job("mos", device, length, typical, "")))
                mos_rows.append([model, f"{length:g}"] + [f"{gm_id_at(table, density):.1f}"
                                                          for density in (1e-9, 1e-7, 1e-6)])
        command = f"python -m levelwake.sizing wur --rst {args.rst}"
        Path(args.rst).write_text(rst(contributors, temps, budget, hbt_rows, note, mos_rows, command))
        print(f"sizing: wrote {args.rst}")
    return 0


def monte_carlo(args):
    values = mc.run(args.samples)
    predicted = hbt_pair_sigma(PAIR_UNITS, read_mismatch().hbt_area, 27) * 1e3
    result = mc.compare(values, predicted)
    print(f"pair: {result['samples']} samples, mean {result['mean_mv']:.3f} mV, sigma {result['sigma_mv']:.3f} mV "
          f"(standard error {result['error_mv']:.3f} mV), prediction {result['predicted_mv']:.3f} mV: "
          f"{'agrees' if result['agrees'] else 'DISAGREES'} within {result['spread']:g} standard errors")
    if args.rst:
        command = f"python -m levelwake.sizing mc --samples {args.samples} --rst {args.rst}"
        Path(args.rst).write_text(mc_rst(result, command))
        print(f"sizing: wrote {args.rst}")
    return 0 if result["agrees"] else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levelwake.sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    block = commands.add_parser("wur", help="gm/ID tables and the offset prediction of the detector")
    block.add_argument("--folder", default="build/sizing")
    block.add_argument("--jobs", type=int, help="ngspice workers (default: the machine's cores, two at least)")
    block.add_argument("--rst", help="also write the report as reStructuredText")
    sampled = commands.add_parser("mc", help="Monte Carlo of hbt_abba2 against the prediction")
    sampled.add_argument("--samples", type=int, default=40)
    sampled.add_argument("--rst", help="also write the comparison as reStructuredText")
    args = parser.parse_args(argv)
    try:
        return wur(args) if args.command == "wur" else monte_carlo(args)
    except LevelwakeError as error:
        print(f"levelwake.sizing: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
