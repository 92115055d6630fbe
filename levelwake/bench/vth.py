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


def read_trip(folder, temp, name="rising_mv", corner="typical"):
    """A trip that the post script printed in the run folder of a corner and temperature."""
    log = Path(folder) / f"{corner}_temp_{float(temp)}" / "post.log"
    if not log.is_file():
        raise LevelwakeError(f"the run at {corner}, {temp} degC left no {log}")
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
    if len(values) != 1:
        raise LevelwakeError(f"{log} prints {name} {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        raise LevelwakeError(f"{log} prints {name} = {values[0]!r}, which is not a number") from None


def read_rising(folder, temps):
    """The rising trip of the typical corner at each temperature."""
    return {temp: read_trip(folder, temp) for temp in temps}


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
        signoff_sim([CONFIG, "offset", "--schematic", "--samples", "0", "--corner", "typical", "--at",
                     "temp=" + ",".join(f"{temp:g}" for temp in TEMPS)])
        folder = Path("build/signoff") / f"{Path(CONFIG).stem}.sim.offset" / "spec" / "offset"
        found = read_rising(folder, TEMPS)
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
