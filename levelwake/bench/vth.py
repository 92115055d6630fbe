"""Write the nominal threshold VTH(T) of wur from its offset bench."""

import argparse
import os
import re
import sys
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.bench.trips import VTH_TABLE, threshold_mv
from levelwake.signoff_sim import signoff_sim

TEMPS = (0, 27, 60)
CONFIG = "signoff/wur.toml"
RISING = re.compile(r"^rising_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def read_rising(folder, temps):
    """The rising trip that the post script printed in each temperature's run folder."""
    found = {}
    for temp in temps:
        log = Path(folder) / f"typical_temp_{float(temp)}" / "post.log"
        if not log.is_file():
            raise LevelwakeError(f"the run at {temp} degC left no {log}")
        values = RISING.findall(log.read_text(errors="replace"))
        if len(values) != 1:
            raise LevelwakeError(f"{log} prints rising_mv {len(values)} times, not once")
        try:
            found[temp] = float(values[0])
        except ValueError:
            raise LevelwakeError(f"{log} prints rising_mv = {values[0]!r}, which is not a number") from None
    return found


def table_text(found, command):
    lines = [f"# Nominal rising trip of wur at the typical corner, written by {command}",
             "# from signoff sim of benches/wur_offset.sp on the schematic; do not edit by hand",
             "temp_c,vth_mv,vt_ln_k_mv"]
    lines += [f"{temp:g},{found[temp]:.4f},{threshold_mv(temp):.4f}" for temp in sorted(found)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levelwake.bench.vth")
    parser.add_argument("--out", default=str(VTH_TABLE))
    args = parser.parse_args(argv)
    try:
        os.environ["WUR_VTH"] = "none"
        signoff_sim([CONFIG, "offset", "--corner", "typical", "--schematic", "--samples", "0", "--at",
                     "temp=" + ",".join(str(temp) for temp in TEMPS)])
        found = read_rising(Path("build/signoff") / f"{Path(CONFIG).stem}.sim.offset" / "spec" / "offset", TEMPS)
    except LevelwakeError as error:
        print(f"levelwake.bench.vth: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(table_text(found, "python -m levelwake.bench.vth"))
    for temp in TEMPS:
        print(f"VTH at {temp} degC: {found[temp]:.4f} mV against VT ln k = {threshold_mv(temp):.4f} mV")
    print(f"vth: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
