"""Idle measurement of wur: toggles, supply current and margin over 32 bit times with no RF."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.bench.trips import read_trace

WINDOW_S = (1.01e-3, 4.21e-3)
OFFSET_LIMIT_MV = 2.0
NOISE_SIGMAS = 6

# A third of the least supply current of a started block over the corners (150 nA at slow_cold in the
# start-up bench); a block below it has a dead reference
DEAD_SUPPLY_A = 50e-9


def idle_figures(rows, window=WINDOW_S):
    """idd_ua, toggles and the parts of toggles from rows of (time, out, idd, vdd)."""
    start, stop = window
    if not rows[0][0] <= start < stop <= rows[-1][0] * (1 + 1e-9):
        raise LevelwakeError(f"the trace runs from {rows[0][0]:g} s to {rows[-1][0]:g} s, which does not hold "
                             f"the window from {start:g} s to {stop:g} s")
    inside = [row for row in rows if start <= row[0] <= stop]
    if len(inside) < 3:
        raise LevelwakeError(f"the trace has {len(inside)} points in the window")

    # Average the supply current over time, not over points
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, _, i0, _), (t1, _, i1, _) in zip(inside, inside[1:]))
    idd = charge / (inside[-1][0] - inside[0][0])

    # Count every crossing of half the supply, out high at any point, and a dead reference
    levels = [out > vdd / 2 for _, out, _, vdd in inside]
    transitions = sum(1 for a, b in zip(levels, levels[1:]) if a != b)
    high = any(levels)
    dead = idd < DEAD_SUPPLY_A
    return {"idd_ua": idd * 1e6, "transitions": transitions, "high": int(high), "dead": int(dead),
            "toggles": transitions + int(high) + int(dead)}


def read_idle(path):
    return read_trace(path, 3)


def margin_mv(falling_mv, noise_rms_uv):
    """Falling trip less the offset limit and six times the rms input-referred noise."""
    return falling_mv - OFFSET_LIMIT_MV - NOISE_SIGMAS * noise_rms_uv / 1000


def printed_figure(text, name):
    """A figure that a bench printed exactly once as 'name = number'."""
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise LevelwakeError(f"{name} is printed {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise LevelwakeError(f"{name} = {values[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise LevelwakeError(f"{name} = {values[0]!r} is not a number")
    return value


def mismatch_sample(environment):
    """Whether a run is a mismatch sample: signoff sets SIGNOFF_SEED to the sample's number there and leaves
    it empty at a nominal run."""
    if "SIGNOFF_SEED" not in environment:
        raise LevelwakeError("SIGNOFF_SEED is not set: run this bench from signoff")
    seed = environment["SIGNOFF_SEED"].strip()
    if not seed:
        return False
    if not seed.isdigit():
        raise LevelwakeError(f"SIGNOFF_SEED={seed!r} is neither empty nor a whole number")
    return True


def post_falling(folder, post):
    """The falling trip that the offset post script prints for the finished run in folder, without the offset
    against VTH."""
    result = subprocess.run([sys.executable, str(post)], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder), WUR_VTH="none"))
    (Path(folder) / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LevelwakeError(f"{post} failed in {folder}: {result.stderr.strip()}")
    return printed_figure(result.stdout, "falling_mv")
