"""The pair's Monte Carlo from signoff sim, against the Pelgrom prediction."""

import csv
import json
import math
import re
import subprocess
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


# The block's offset bench, run outside CI at a seed of its own
OFFSET = re.compile(r"^\s*offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
OFFSET_SEED = 500
OFFSET_TEMPS_C = (0.0, 60.0)
OFFSET_LIMIT_MV = 2.0
OFFSET_TIMEOUT_S = 4 * 3600


def run_offset(samples, seed=OFFSET_SEED, temps=OFFSET_TEMPS_C, config="signoff/wur.toml"):
    """Offset of every sample at each temperature, and the runs that printed none."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise LevelwakeError(f"samples must be a whole number of at least 2, not {samples!r}")
    command = ["signoff", "sim", config, "offset", "--samples", str(samples), "--seed", str(seed),
               "--corner", "typical", "--at", "temp=" + ",".join(f"{temp:g}" for temp in temps), "--schematic"]
    print(" ".join(command), flush=True)

    # Read the runs even when signoff reports a failed one, so that the stopped samples are named
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=OFFSET_TIMEOUT_S)
    except FileNotFoundError:
        raise LevelwakeError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LevelwakeError(f"{' '.join(command)} did not finish within {OFFSET_TIMEOUT_S} s") from None
    print(result.stdout, end="", flush=True)
    folder = Path("build/signoff") / f"{Path(config).stem}.sim.offset" / "spec" / "offset"
    return {temp: read_offsets(folder, temp, samples) for temp in temps}, result.returncode



def read_offsets(folder, temp, samples):
    """offset_mv of each run at one temperature, in run order, and the names of the runs without one."""
    runs = sorted(Path(folder).glob(f"typical_temp_{temp:.1f}_sample_*"))
    if len(runs) != samples:
        raise LevelwakeError(f"{folder} holds {len(runs)} runs at {temp:g} degC, not {samples}")
    values, stopped = [], []
    for run in runs:
        log = run / "post.log"
        found = OFFSET.findall(log.read_text(errors="replace")) if log.is_file() else []
        if len(found) > 1:
            raise LevelwakeError(f"{log} prints offset_mv {len(found)} times, not once")
        if not found:
            stopped.append(run.name)
            continue
        try:
            value = float(found[0])
        except ValueError:
            raise LevelwakeError(f"{log} prints offset_mv = {found[0]!r}, which is not a number") from None
        if not math.isfinite(value):
            raise LevelwakeError(f"{log} prints offset_mv = {found[0]}")
        values.append(value)
    return values, stopped


def compare_offset(values, stopped, predicted_mv, mean_budget_mv, spread=3.0, limit_mv=OFFSET_LIMIT_MV):
    """Mean and sigma of the block's offset against the prediction, each with its standard error.

    The mean agrees when it lies within spread standard errors of the part of the budget kept for it,
    and the sigma when the prediction lies within spread standard errors of it. A stopped run fails both.
    """
    count = len(values)
    if count < 2:
        raise LevelwakeError(f"{count} finished runs cannot give a sigma")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    mean_error = sigma / math.sqrt(count)
    sigma_error = sigma / math.sqrt(2 * (count - 1))
    worst = abs(mean) + 3 * sigma
    finished = not stopped
    return {"samples": count + len(stopped), "finished": count, "stopped": list(stopped),
            "mean_mv": mean, "mean_error_mv": mean_error, "sigma_mv": sigma, "sigma_error_mv": sigma_error,
            "predicted_mv": predicted_mv, "mean_budget_mv": mean_budget_mv, "spread": spread,
            "mean_agrees": finished and abs(mean) - spread * mean_error <= mean_budget_mv,
            "sigma_agrees": finished and abs(sigma - predicted_mv) <= spread * sigma_error,
            "worst_mv": worst, "limit_mv": limit_mv, "met": finished and worst <= limit_mv}


def read_prediction(path):
    """Total sigma of the offset by temperature and the mean kept aside, from the sizing script's record."""
    path = Path(path)
    if not path.is_file():
        raise LevelwakeError(f"{path} is missing: run python -m levelwake.sizing wur first")
    try:
        record = json.loads(path.read_text())
        sigma = {float(temp): float(value) for temp, value in record["sigma_mv"].items()}
        budget = float(record["mean_budget_mv"])
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise LevelwakeError(f"{path} cannot be read as a prediction: {error}") from None
    if not sigma or not all(math.isfinite(value) and value > 0 for value in sigma.values()):
        raise LevelwakeError(f"{path} holds no positive sigma")
    return sigma, budget


def signoff_bounds(path, temp, samples):
    """The least and greatest of mean -+ 3 sigma that signoff gives for the offset row at one temperature."""
    path = Path(path)
    if not path.is_file():
        raise LevelwakeError(f"{path} is missing")
    where = f"typical temp={temp:.1f}, 3sigma of {samples} samples"
    with path.open(newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == "offset" and row.get("where") == where]
    if len(rows) != 2:
        raise LevelwakeError(f"{path} holds {len(rows)} offset values at '{where}', not 2")
    try:
        values = sorted(float(row["value"]) for row in rows)
    except (TypeError, ValueError):
        raise LevelwakeError(f"{path} holds an offset value at '{where}' that is not a number") from None
    return values[0], values[1]


def agrees_with_signoff(found, bounds, tolerance_mv=1e-4):
    """Whether mean -+ 3 sigma read here from the runs equals signoff's own statistic of the same runs."""
    low, high = found["mean_mv"] - 3 * found["sigma_mv"], found["mean_mv"] + 3 * found["sigma_mv"]
    return abs(low - bounds[0]) <= tolerance_mv and abs(high - bounds[1]) <= tolerance_mv
