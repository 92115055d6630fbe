"""Idle bench of wur: 32 bit times with no RF and the block's own noise at br."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from levelwake import LevelwakeError  # noqa: E402
from levelwake.bench.idle import (FALLING_TABLE, SPECIFICATION, idle_figures, margin_mv, printed_figure,  # noqa: E402
                                  read_conditions, read_falling, read_idle, table_corner)
from levelwake.bench.noise import NOISE_STEP_S, noise_figures  # noqa: E402
from levelwake.ngspice import run, signoff_deck  # noqa: E402

OFFSET_DECK = "benches/wur_offset.sp"
OFFSET_POST = "benches/wur_offset.py"


def falling_here(folder):
    """The nominal falling trip at this run's own point, found as make vth finds it: the offset deck and its
    post script, without the offset against VTH."""
    run(folder, signoff_deck(OFFSET_DECK), ["offset.dat"])
    result = subprocess.run([sys.executable, OFFSET_POST], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder), WUR_VTH="none"))
    (Path(folder) / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LevelwakeError(f"{OFFSET_POST} failed in {folder}: {result.stderr.strip()}")
    return printed_figure(result.stdout, "falling_mv")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        conditions = read_conditions(os.environ)

        # Size the noise at br from this corner and sample's own .noise run
        noise = noise_figures(folder)
        print(f"noise_rms_uv = {noise['rms_uv']:.6g}", flush=True)
        deck = signoff_deck("benches/wur_idle.sp", {"na": noise["_amplitude"], "nt": NOISE_STEP_S})
        _, (trace,) = run(folder / "idle", deck, ["idle.dat"])

        found = idle_figures(read_idle(trace))
        for name in ("transitions", "high", "dead"):
            print(f"{name} = {found[name]}")
        print(f"idd_ua = {found['idd_ua']:.5f}")
        print(f"toggles = {found['toggles']}")

        # Take the falling trip of the corner with this process, passives, supply and temperature from the
        # table. A point that no corner of the specification has (a crossing, or a corner moved by --at) gets
        # its own run of the offset deck. At a mismatch sample that run holds the sample's mismatch, where the
        # table holds the nominal trip.
        corner = table_corner(conditions)
        if corner:
            falling = read_falling(corner)
            print(f"falling trip of {corner} from {FALLING_TABLE}")
        else:
            falling = falling_here(folder / "trip")
            print(f"falling trip from {OFFSET_DECK} at this point, which no corner of {SPECIFICATION} has")
        print(f"falling_mv = {falling:.5f}")
        print(f"margin_mv = {margin_mv(falling, noise['rms_uv']):.5f}")
    except LevelwakeError as error:
        print(f"wur_idle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
