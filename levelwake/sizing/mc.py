"""The pair's Monte Carlo from signoff sim, against the Pelgrom prediction."""

import math
import re
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.signoff_sim import signoff_sim

FIGURE = re.compile(r"^\s*dvbe_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def run(samples, config="signoff/prim.toml", bench="pair", corner="typical"):
    """Run the bench's mismatch samples and return the figure of each, in sample order."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise LevelwakeError(f"samples must be a whole number of at least 2, not {samples!r}")
    signoff_sim([config, bench, "--corner", corner, "--samples", str(samples)])
    folder = Path("build/signoff") / f"{Path(config).stem}.sim.{bench}" / "spec" / bench
    return read_samples(folder, corner, samples)


def read_samples(folder, corner, samples):
    values = []
    for index in range(1, samples + 1):
        log = Path(folder) / f"{corner}_sample_{index}" / "run.log"
        if not log.is_file():
            raise LevelwakeError(f"sample {index} left no {log}")
        found = FIGURE.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise LevelwakeError(f"{log} prints dvbe_mv {len(found)} times, not once")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise LevelwakeError(f"{log} prints dvbe_mv = {found[0]!r}, which is not a number") from None
    return values


def compare(values, predicted_mv, spread=3.0):
    """Sample mean and sigma, the standard error of that sigma, and whether the prediction lies within spread of it."""
    count = len(values)
    if count < 2:
        raise LevelwakeError(f"{count} samples cannot give a sigma")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    error = sigma / math.sqrt(2 * (count - 1))
    return {"samples": count, "mean_mv": mean, "sigma_mv": sigma, "error_mv": error, "predicted_mv": predicted_mv,
            "agrees": abs(sigma - predicted_mv) <= spread * error, "spread": spread}
