"""Trip points of a swept comparator from a wrdata trace."""

import csv
import math
from pathlib import Path

from levelwake import LevelwakeError

BOLTZMANN_Q = 8.617333262e-5
RATIO = 8 / 7
VTH_TABLE = Path("benches/wur_vth.csv")


def read_trace(path, columns=3):
    """Rows of (time, difference, out, supply) from an ngspice wrdata file of three vectors."""
    path = Path(path)
    if not path.is_file():
        raise LevelwakeError(f"the trace {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise LevelwakeError(f"{path} line {number} has {len(fields)} fields, not {2 * columns}: {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LevelwakeError(f"{path} line {number} is not numeric: {line!r}") from None
        if any(math.isnan(value) for value in values):
            raise LevelwakeError(f"{path} line {number} holds NaN")
        rows.append((values[0],) + tuple(values[1::2]))
    if len(rows) < 3:
        raise LevelwakeError(f"{path} holds fewer than three points")
    return rows


def reaches(rows, stop, name="the transient"):
    """The rows of a transient that reached its stop time; one that met its step bound or stopped fails."""
    if rows[-1][0] < stop * (1 - 1e-6):
        raise LevelwakeError(f"{name} ends at {rows[-1][0]:g} s, before its stop time of {stop:g} s: "
                             "the run met its step bound or stopped")
    return rows


def crossings(rows, start, stop):
    """Every crossing of out through half the supply between start and stop, as (time, difference, rising)."""
    found = []
    for (t0, d0, o0, s0), (t1, d1, o1, s1) in zip(rows, rows[1:]):
        if t1 <= start or t0 >= stop:
            continue
        h0, h1 = o0 - s0 / 2, o1 - s1 / 2
        if (h0 < 0) != (h1 < 0):
            fraction = h0 / (h0 - h1)
            found.append((t0 + fraction * (t1 - t0), d0 + fraction * (d1 - d0), h1 > h0))
    return found


def difference_at(rows, time):
    """The difference of the trace at a time, interpolated."""
    for (t0, d0, _, _), (t1, d1, _, _) in zip(rows, rows[1:]):
        if t0 <= time <= t1:
            return d0 if t1 == t0 else d0 + (time - t0) / (t1 - t0) * (d1 - d0)
    raise LevelwakeError(f"the trace does not reach {time:g} s")


def trips(rows, start, turn):
    """The rising trip on the way up and the falling trip on the way back, in the trace's difference unit."""
    if not rows[0][0] <= start < turn < rows[-1][0]:
        raise LevelwakeError(f"the trace runs from {rows[0][0]:g} s to {rows[-1][0]:g} s, which does not hold the "
                             f"sweep from {start:g} s through {turn:g} s")
    up = crossings(rows, start, turn)
    down = crossings(rows, turn, rows[-1][0])
    if not up or not up[0][2]:
        raise LevelwakeError("out never rises on the way up: the sweep does not reach the rising trip")
    if not down or down[0][2]:
        raise LevelwakeError("out never falls on the way back: the sweep does not reach the falling trip")
    return {"rising": up[0][1], "falling": down[0][1], "transitions": len(up) + len(down)}


def threshold_mv(temp_c):
    """VT ln k, the threshold that the mirror ratio sets, by hand."""
    return 1000 * BOLTZMANN_Q * (temp_c + 273.15) * math.log(RATIO)


def read_vth(path=VTH_TABLE):
    """The nominal rising trip at each temperature, from the committed table."""
    path = Path(path)
    if not path.is_file():
        raise LevelwakeError(f"the VTH table {path} is missing; run python -m levelwake.bench.vth")
    table = {}
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    try:
        for row in csv.DictReader(lines):
            table[float(row["temp_c"])] = float(row["vth_mv"])
    except (KeyError, TypeError, ValueError) as error:
        raise LevelwakeError(f"the VTH table {path} cannot be read: {error}") from None
    if not table:
        raise LevelwakeError(f"the VTH table {path} holds no row")
    return table


def vth_at(table, temp_c):
    if temp_c not in table:
        raise LevelwakeError(f"the VTH table has no row at {temp_c:g} degC, only at "
                             f"{', '.join(f'{value:g}' for value in sorted(table))}")
    return table[temp_c]
