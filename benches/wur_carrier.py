"""Post script of wur_carrier: the detector's signal at both carriers."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from levelwake import LevelwakeError  # noqa: E402
from levelwake.bench.carrier import carrier_figures, read_point, read_supply, running  # noqa: E402
from levelwake.bench.rf import CARRIER_HZ, RF_HZ  # noqa: E402
from levelwake.ngspice import check_run_log  # noqa: E402

FIGURES = ("junction_rf", "junction_sim", "amplitude_rf_mv", "amplitude_sim_mv", "shift_rf_mv", "shift_sim_mv",
           "ratio", "zin_re_ohm", "zin_im_ohm", "derating_db")


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise LevelwakeError(f"{name} is not set: run this bench from signoff")
    return value


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        try:
            temp = float(environment("SIGNOFF_TEMP"))
        except ValueError:
            raise LevelwakeError(f"SIGNOFF_TEMP={os.environ['SIGNOFF_TEMP']!r} is not a number") from None
        if not math.isfinite(temp) or temp <= -273.15:
            raise LevelwakeError(f"SIGNOFF_TEMP={temp} is not a temperature in degC")

        # Check the operating point before reading the carriers
        check_run_log(folder)
        idd, _ = read_supply(folder / "carrier_op.dat")
        print(f"idd_ua = {idd * 1e6:.5f}", flush=True)
        running(idd)

        rf = read_point(folder / "carrier_rf.dat", RF_HZ)
        sim = read_point(folder / "carrier_sim.dat", CARRIER_HZ)
        figures = carrier_figures(rf, sim, temp)
        for name in FIGURES:
            print(f"{name} = {figures[name]:.6g}")
    except LevelwakeError as error:
        print(f"wur_carrier: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
