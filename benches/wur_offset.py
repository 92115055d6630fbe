"""Post script of wur_offset: trips and offset from the run's trace."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from levelwake import LevelwakeError  # noqa: E402
from levelwake.bench.trips import difference_at, read_trace, read_vth, threshold_mv, trips, vth_at  # noqa: E402
from levelwake.ngspice import check_run_log  # noqa: E402

START_S = 2e-3
TURN_S = 8e-3
HOLD_S = 1.9e-3
SPAN_MV = 3.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("wur_offset: SIGNOFF_TEMP is not set to a number", file=sys.stderr)
        return 1
    try:
        check_run_log(folder)
        rows = read_trace(folder / "offset.dat")
        found = trips(rows, START_S, TURN_S)
        target = threshold_mv(temp) - SPAN_MV
        print(f"force_error_mv = {difference_at(rows, HOLD_S) - target:.5f}")
        print(f"rising_mv = {found['rising']:.5f}")
        print(f"falling_mv = {found['falling']:.5f}")
        print(f"transitions = {found['transitions']}")
        print(f"vt_ln_k_mv = {threshold_mv(temp):.5f}")
        # Leave the offset out only for the run that writes the table itself
        if os.environ.get("WUR_VTH") == "none":
            return 0
        vth = vth_at(read_vth(), temp)
        print(f"vth_mv = {vth:.5f}")
        print(f"offset_mv = {found['rising'] - vth:.5f}")
    except LevelwakeError as error:
        print(f"wur_offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
