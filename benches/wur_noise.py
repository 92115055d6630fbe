"""Noise bench of wur: input-referred noise from .noise, and the transient noise source that models it."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from levelwake import LevelwakeError  # noqa: E402
from levelwake.bench.noise import BAND_LOW_HZ, NOISE_STEP_S, SETTLED_S, band_rms, noise_figures  # noqa: E402
from levelwake.ngspice import run, signoff_deck  # noqa: E402
from levelwake.bench.trips import reaches, read_trace  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = noise_figures(folder)
        for name in ("density_nv", "peak_nv", "peak_hz", "band_khz", "rms_uv", "current_pa", "gain"):
            print(f"{name} = {figures[name]:.6g}", flush=True)

        # Only the noise source at br, at the same no-RF point
        deck = signoff_deck("benches/wur_noise_tran.sp", {"na": figures["_amplitude"], "nt": NOISE_STEP_S})
        _, (trace,) = run(folder / "tran", deck, ["noise_tran.dat"])
        rows = reaches(read_trace(trace, 2), 7.4e-3)
        rms = band_rms(rows, SETTLED_S, BAND_LOW_HZ, figures["_high"])
        print(f"tran_rms_uv = {rms * 1e6:.6g}")
        print(f"ratio = {rms / figures['_rms']:.5f}")
    except LevelwakeError as error:
        print(f"wur_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
