"""Idle bench of wur: 32 bit times with no RF and the block's own noise at br."""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from levelwake import LevelwakeError  # noqa: E402
from levelwake.bench.idle import idle_figures, margin_mv, mismatch_sample, post_falling, read_idle  # noqa: E402
from levelwake.bench.noise import NOISE_STEP_S, noise_figures  # noqa: E402
from levelwake.ngspice import run, signoff_deck  # noqa: E402

OFFSET_DECK = "benches/wur_offset.sp"
OFFSET_POST = "benches/wur_offset.py"


def falling_here(folder):
    """The falling trip of this run's own netlist and corner, from the offset deck and its post script."""
    run(folder, signoff_deck(OFFSET_DECK), ["offset.dat"])
    return post_falling(folder, OFFSET_POST)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        sample = mismatch_sample(os.environ)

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

        # Skip the trip run at a mismatch sample, where no row judges the margin
        if sample:
            print(f"margin not measured at mismatch sample {os.environ['SIGNOFF_SEED'].strip()}, "
                  f"where the bench does not run {OFFSET_DECK}")
            return 0

        # Measure the falling trip on this netlist at this corner
        start = time.monotonic()
        falling = falling_here(folder / "trip")
        print(f"falling trip from {OFFSET_DECK} on this run's netlist in {time.monotonic() - start:.0f} s")
        print(f"falling_mv = {falling:.5f}")
        print(f"margin_mv = {margin_mv(falling, noise['rms_uv']):.5f}")
    except LevelwakeError as error:
        print(f"wur_idle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
