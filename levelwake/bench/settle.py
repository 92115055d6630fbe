"""Settling of wur after a supply ramp, from the wrdata traces of benches/wur_startup.sp.

A trace row is (time, out, bd, br, idd, vdd, rs), in seconds, volts and amperes. The block is
settled at a point when out is below a tenth of the supply, bd and br are within 0.5 mV of their
final values (the mean over the trace's last 100 us), and the supply current is within 50 % of
that of a run that started. It is settled for good from the first point after the last point
that is not settled. A block whose reference never started has static nodes and a low out, but
its supply current is leakage, so it never reads as settled.
"""

from levelwake import LevelwakeError
from levelwake.bench.trips import reaches, read_trace

COLUMNS = ("out", "bd", "br", "idd", "vdd", "rs")
BASE_TOLERANCE_V = 0.5e-3
SUPPLY_TOLERANCE = 0.5
OUT_LOW = 0.1
FINAL_SPAN_S = 100e-6
STARTED_RS_V = 10e-3


def read_run(path, stop_s):
    """The rows of one run, which must reach its stop time; a run cut short by the step bound fails."""
    rows = reaches(read_trace(path, len(COLUMNS)), stop_s, str(path))
    for earlier, later in zip(rows, rows[1:]):
        if later[0] < earlier[0]:
            raise LevelwakeError(f"{path}: time runs backwards at {later[0]:g} s")
    return rows


def final_values(rows, span=FINAL_SPAN_S):
    """The mean of every column over the trace's last span, keyed by COLUMNS."""
    end = rows[-1][0]
    if end - rows[0][0] <= span:
        raise LevelwakeError(f"the trace is {end - rows[0][0]:g} s long, not longer than the final span of {span:g} s")
    tail = [row for row in rows if row[0] >= end - span]
    if len(tail) < 2:
        raise LevelwakeError(f"the trace has fewer than two points in its last {span:g} s")
    return {name: sum(row[i + 1] for row in tail) / len(tail) for i, name in enumerate(COLUMNS)}


def started_supply(rows):
    """The final supply current of the run that was made to start; fails when its reference did not start."""
    final = final_values(rows)
    if final["rs"] < STARTED_RS_V:
        raise LevelwakeError(f"the run that is made to start ends with {1000 * final['rs']:.3f} mV across Rref, "
                             f"under {1000 * STARTED_RS_V:.0f} mV: its reference did not start")
    if final["idd"] <= 0:
        raise LevelwakeError(f"the run that is made to start ends with a supply current of {final['idd']:g} A")
    return final["idd"]


def settled_at(row, final, started_idd):
    """Whether one row meets all three conditions."""
    _, out, bd, br, idd, vdd, _ = row
    return (out < OUT_LOW * vdd
            and abs(bd - final["bd"]) <= BASE_TOLERANCE_V
            and abs(br - final["br"]) <= BASE_TOLERANCE_V
            and abs(idd - started_idd) <= SUPPLY_TOLERANCE * started_idd)


def settle_time(rows, start_s, started_idd):
    """Seconds from start_s until the block is settled for good, or None if the trace ends unsettled."""
    if started_idd <= 0:
        raise LevelwakeError(f"the supply current of a started run must be positive, not {started_idd:g} A")
    if not rows[0][0] <= start_s < rows[-1][0] - FINAL_SPAN_S:
        raise LevelwakeError(f"the trace runs from {rows[0][0]:g} s to {rows[-1][0]:g} s, which does not hold "
                             f"{start_s:g} s and a final span of {FINAL_SPAN_S:g} s after it")
    final = final_values(rows)
    window = [row for row in rows if row[0] >= start_s]
    if not settled_at(window[-1], final, started_idd):
        return None
    last_bad = None
    for index, row in enumerate(window):
        if not settled_at(row, final, started_idd):
            last_bad = index
    if last_bad is None:
        return 0.0
    return window[last_bad + 1][0] - start_s


def worst(settles):
    """The name and value of the longest settling time; a run that never settles (None) is the worst."""
    if not settles:
        raise LevelwakeError("no settling time to pick the worst of")
    never = sorted(name for name, value in settles.items() if value is None)
    if never:
        return never[0], None
    name = max(sorted(settles), key=lambda key: settles[key])
    return name, settles[name]
