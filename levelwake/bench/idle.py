"""Idle measurement of wur: toggles, supply current and margin over 32 bit times with no RF."""

import csv
import math
import re
import tomllib
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.bench.trips import read_trace

WINDOW_S = (1.01e-3, 4.21e-3)
OFFSET_LIMIT_MV = 2.0
NOISE_SIGMAS = 6
FALLING_TABLE = Path("benches/wur_falling.csv")
SPECIFICATION = Path("signoff/wur.limits.toml")
NAMED = ("process", "res", "cap", "hbt")
NUMBERED = ("vdd", "temp")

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


def read_falling(corner, path=FALLING_TABLE):
    """The nominal falling trip of a corner at its own temperature, from the committed table."""
    path = Path(path)
    if not path.is_file():
        raise LevelwakeError(f"the falling-trip table {path} is missing; run make vth")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    found = {}
    for row in csv.DictReader(rows):
        try:
            found[row["corner"]] = float(row["falling_mv"])
        except (KeyError, TypeError, ValueError):
            raise LevelwakeError(f"{path} has a garbled row {row!r}") from None
    if corner not in found:
        raise LevelwakeError(f"{path} has no falling trip for the corner {corner!r}")
    return found[corner]


def read_conditions(environment):
    """The process, passives, supply and temperature of a run, from signoff's SIGNOFF_* variables."""
    found = {}
    for name in NAMED + NUMBERED:
        key = f"SIGNOFF_{name.upper()}"
        value = environment.get(key, "").strip()
        if not value:
            raise LevelwakeError(f"{key} is not set: run this bench from signoff")
        if name in NUMBERED:
            try:
                value = float(value)
            except ValueError:
                raise LevelwakeError(f"{key}={value!r} is not a number") from None
            if not math.isfinite(value):
                raise LevelwakeError(f"{key}={value!r} is not a number")
        found[name] = value
    return found


def table_corner(conditions, path=SPECIFICATION):
    """The name of the specification's corner with exactly these conditions, or None for any other point."""
    path = Path(path)
    if not path.is_file():
        raise LevelwakeError(f"the specification {path} is missing")
    corners = tomllib.loads(path.read_text()).get("corner", [])
    if not corners:
        raise LevelwakeError(f"{path} names no corner")
    for corner in corners:
        try:
            same = all(str(corner[name]) == conditions[name] for name in NAMED) and all(
                math.isclose(float(corner[name]), conditions[name], rel_tol=1e-9, abs_tol=1e-9) for name in NUMBERED)
        except (KeyError, TypeError, ValueError):
            raise LevelwakeError(f"{path} has a garbled corner {corner!r}") from None
        if same:
            return corner["name"]
    return None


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
