"""Post script of wur_startup: the settling time after each supply ramp, and the worst of the three.

A run whose block is not settled at its end prints the length of its window after the ramp
(3000 us) as its settling time, a lower bound that is three times the specification's limit,
and says so on stderr. settled_runs counts the runs that did settle.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from levelwake import LevelwakeError  # noqa: E402
from levelwake.bench.settle import read_run, settle_time, started_supply, worst  # noqa: E402
from levelwake.ngspice import check_run_log  # noqa: E402

KICK = ("startup_kick.dat", 3.01e-3)
# name: (trace, end of the ramp in s, stop time in s), as in benches/wur_startup.sp
RUNS = {
    "ramp10": ("startup_ramp10.dat", 10e-6, 3.01e-3),
    "ramp100m": ("startup_ramp100m.dat", 100e-3, 103e-3),
    "dip": ("startup_dip.dat", 2.021e-3, 5.021e-3),
}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_run_log(folder)
        idd = started_supply(read_run(folder / KICK[0], KICK[1]))
        print(f"idd_started_ua = {idd * 1e6:.5f}")
        settles = {}
        for name, (trace, start, stop) in RUNS.items():
            settles[name] = settle_time(read_run(folder / trace, stop), start, idd)
        shown = {}
        for name, (trace, start, stop) in RUNS.items():
            if settles[name] is None:
                shown[name] = (stop - start) * 1e6
                print(f"wur_startup: the {name} run is not settled {shown[name]:.0f} us after its ramp; "
                      f"its figure is that window", file=sys.stderr)
            else:
                shown[name] = settles[name] * 1e6
            print(f"{name}_us = {shown[name]:.3f}")
        name, _ = worst(settles)
        print(f"settled_runs = {sum(value is not None for value in settles.values())}")
        print(f"settle_us = {shown[name]:.3f}")
    except LevelwakeError as error:
        print(f"wur_startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
