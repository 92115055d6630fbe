"""Build a demo cell or block to GDS and SPICE."""

import argparse
import sys
import time
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.demos import DEMOS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levelwake.build")
    parser.add_argument("cell", choices=sorted(DEMOS))
    parser.add_argument("--out", required=True, help="GDS path; the SPICE subcircuit goes beside it")
    parser.add_argument("--run-dir", help="this worker's run folder for device cells")
    args = parser.parse_args(argv)

    out = Path(args.out)
    run_dir = Path(args.run_dir) if args.run_dir else Path("build") / "run" / args.cell
    start = time.monotonic()
    try:
        cell = DEMOS[args.cell](name=args.cell, run_dir=run_dir)
        cell.write(out)
    except LevelwakeError as error:
        print(f"levelwake.build: {args.cell}: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - start
    print(f"built {out} and {out.with_suffix('.spice')} in {seconds:.2f} s "
          f"({cell.info.get('pcell_seconds', 0):.2f} s in {cell.info.get('pcell_runs', 0)} PCell runs)")

    # Report how much of a capacitor array's outline is capacitor, dummies not counted
    if "mim_um2" in cell.info:
        width, height, mim = cell.info["width_um"], cell.info["height_um"], cell.info["mim_um2"]
        print(f"{args.cell}: outline {width:g} um by {height:g} um ({width * height:.1f} um2) over "
              f"{mim:.1f} um2 of MIM in the capacitors, ratio {width * height / mim:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
