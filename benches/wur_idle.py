"""Idle bench of wur: 32 bit times with no RF and the block's own noise at br."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from levelwake import LevelwakeError  # noqa: E402
from levelwake.bench.idle import idle_figures, margin_mv, read_falling, read_idle  # noqa: E402
from levelwake.bench.noise import NOISE_STEP_S, noise_figures, run, signoff_deck  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER")
    try:
        if not corner:
            raise LevelwakeError("SIGNOFF_CORNER is not set: run this bench from signoff")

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
        falling = read_falling(corner)
        print(f"falling_mv = {falling:.5f}")
        print(f"margin_mv = {margin_mv(falling, noise['rms_uv']):.5f}")
    except LevelwakeError as error:
        print(f"wur_idle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
