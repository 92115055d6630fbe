"""Write the nominal threshold VTH(T) of wur and the falling trip of each corner from its offset bench."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.bench.idle import FALLING_TABLE
from levelwake.bench.trips import VTH_TABLE, threshold_mv
from levelwake.signoff_sim import signoff_sim

TEMPS = (0, 27, 60)
CONFIG = "signoff/wur.toml"
LIMITS = "signoff/wur.limits.toml"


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


def corner_temps(path=LIMITS):
    """Each corner's own temperature, from the specification."""
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not corners:
        raise LevelwakeError(f"{path} names no corner")
    return {corner["name"]: corner["temp"] for corner in corners}


def falling_text(found, temps, command):
    lines = [f"# Nominal falling trip of wur at each corner and its own temperature, written by {command}",
             "# from signoff sim of benches/wur_offset.sp on the schematic; do not edit by hand",
             "corner,temp_c,falling_mv"]
    lines += [f"{corner},{temps[corner]:g},{found[corner]:.4f}" for corner in temps]
    return "\n".join(lines) + "\n"


def table_text(found, command):
    lines = [f"# Nominal rising trip of wur at the typical corner, written by {command}",
             "# from signoff sim of benches/wur_offset.sp on the schematic; do not edit by hand",
             "temp_c,vth_mv,vt_ln_k_mv"]
    lines += [f"{temp:g},{found[temp]:.4f},{threshold_mv(temp):.4f}" for temp in sorted(found)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levelwake.bench.vth")
    parser.add_argument("--out", default=str(VTH_TABLE))
    parser.add_argument("--falling", default=str(FALLING_TABLE))
    args = parser.parse_args(argv)
    try:
        os.environ["WUR_VTH"] = "none"
        temps = corner_temps()
        every = sorted(set(TEMPS) | set(temps.values()))
        signoff_sim([CONFIG, "offset", "--schematic", "--samples", "0", "--at",
                     "temp=" + ",".join(f"{temp:g}" for temp in every)])
        folder = Path("build/signoff") / f"{Path(CONFIG).stem}.sim.offset" / "spec" / "offset"
        found = read_rising(folder, TEMPS)
        falling = {corner: read_trip(folder, temp, "falling_mv", corner) for corner, temp in temps.items()}
    except LevelwakeError as error:
        print(f"levelwake.bench.vth: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(table_text(found, "python -m levelwake.bench.vth"))
    Path(args.falling).write_text(falling_text(falling, temps, "python -m levelwake.bench.vth"))
    for corner, temp in temps.items():
        print(f"falling trip at {corner}, {temp:g} degC: {falling[corner]:.4f} mV")
    for temp in TEMPS:
        print(f"VTH at {temp} degC: {found[temp]:.4f} mV against VT ln k = {threshold_mv(temp):.4f} mV")
    print(f"vth: wrote {args.out} and {args.falling}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
