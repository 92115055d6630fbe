"""Pattern measurement of wur: the OOK word on the simulation carrier, its decoding, ripple and margin."""

import math
from pathlib import Path

import numpy

from levelwake import LevelwakeError
from levelwake.bench.noise import NOISE_STEP_S, noise_figures, worst
from levelwake.bench.rf import CARRIER_HZ, DERATING_DB, derated, open_circuit_peak
from levelwake.bench.trips import reaches, read_trace
from levelwake.ngspice import run, signoff_deck

DECK = "benches/wur_pattern.sp"

WORD = 0xB27C14DD
WORD_BITS = 32
BIT_S = 100e-6
SAMPLE_FRACTION = 0.75
LEAD_BITS = 2
TRAIL_BITS = 1

# The block has the startup row's 1 ms less the two idle bits to settle before the word
WORD_START_S = 1.01e-3
EDGE_S = 1e-9

# A decoding's force at br comes on after the 10 us supply ramp. Under KLU the operating point at 0 V of
# supply with a current already forced into br failed at slow_hot (timestep too small at the initial point).
FORCE_ON_S = (10e-6, 20e-6)

# The margin run holds its step to at most a 16th of a carrier period from start to end. It has no
# XSPICE clock, because at gear order 1 ngspice-45 writes past the end of a state vector at the first
# step of any deck with an XSPICE model that keeps analog states, which under KLU ended the margin run
# in a heap corruption. The decodings take a breakpoint a third of a period apart from a dummy source,
# which gives about 16 points a period at uneven steps and under half the points in all.
STEPS_PER_PERIOD = 16
GRID_PER_PERIOD = 3

# Margin run: no noise, a steady carrier, the forced difference ramped from far against the signal
# towards zero; g and then out must rise on the way
MARGIN_FORCE_S = 0.81e-3
MARGIN_CARRIER_S = 0.83e-3
MARGIN_RAMP_S = (0.85e-3, 1.25e-3)

# Start the ramp at -6.5 mV, 1.7 mV beyond the deepest trip seen at any corner (about -4.8 mV), so that
# g starts low everywhere. The ramp then moves the difference by 0.016 mV over a carrier period, under
# the 0.02 mV allowed over the margin window.
MARGIN_FROM_MV = -6.5
RAMP_LIMIT_MV = 0.02
RAMP_SPAN_PERIODS = 10
OFFSET_LIMIT_MV = 2.0
FORCED_MV = 2.0
FORCE_TOLERANCE_MV = 0.1


def word_bits(word=WORD, count=WORD_BITS):
    """The word's bits, most significant first."""
    if not 0 <= word < 1 << count:
        raise LevelwakeError(f"the word {word:#x} does not fit in {count} bits")
    return [(word >> (count - 1 - index)) & 1 for index in range(count)]


def frame(word=WORD):
    """The bits that out must show: the idle bits, the word and the trailing idle bit."""
    return [0] * LEAD_BITS + word_bits(word) + [0] * TRAIL_BITS


def frame_start():
    return WORD_START_S - LEAD_BITS * BIT_S


def stop_time(word=WORD):
    return frame_start() + len(frame(word)) * BIT_S


def envelope_points(bits, start, bit=BIT_S, edge=EDGE_S):
    """(time, level) of the carrier's on-off envelope, with an edge at each change of bit."""
    points = [(0.0, 0)]
    level = 0
    for index, value in enumerate(bits):
        if value != level:
            time = start + index * bit
            points += [(time, level), (time + edge, value)]
            level = value
    end = start + len(bits) * bit
    points.append((end + 1.0, level))
    return points


def margin_step(carrier=CARRIER_HZ, per_period=STEPS_PER_PERIOD):
    """The margin run's largest time step, per_period steps a carrier period."""
    if not carrier > 0 or per_period < 1:
        raise LevelwakeError(f"no step for a carrier of {carrier} Hz at {per_period} steps a period")
    return 1 / (carrier * per_period)


def carrier_spans(bits, start, bit=BIT_S):
    """(begin, end) of every run of ones, in which the carrier is on."""
    spans = []
    for index, value in enumerate(bits):
        if not value:
            continue
        begin = start + index * bit
        if spans and abs(spans[-1][1] - begin) < bit / 1000:
            spans[-1] = (spans[-1][0], begin + bit)
        else:
            spans.append((begin, begin + bit))
    return spans


def grid_points(spans, carrier=CARRIER_HZ, per_period=GRID_PER_PERIOD):
    """Breakpoints of the dummy source, per_period a carrier period inside each span."""
    step = 1 / (carrier * per_period)
    points = [(0.0, 0)]
    for begin, end in spans:
        if begin <= points[-1][0] or end <= begin:
            raise LevelwakeError(f"the carrier spans are not in order at {begin:g} s")
        for tick in range(int(round((end - begin) / step)) + 1):
            points.append((begin + tick * step, tick % 2))
    return points


def pwl(points, per_line=16):
    """A pwl source value, continued on lines of per_line points."""
    pairs = [f"{time:.10g} {level:.6g}" for time, level in points]
    rows = [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def force_current(target_mv, nominal_mv, transfer_ohm):
    """The current into br that moves the probed difference from nominal to target.

    A current into br raises v(br) by more than it raises v(bd), so it lowers the difference."""
    if not transfer_ohm > 0:
        raise LevelwakeError(f"the transfer from br to the difference is {transfer_ohm} ohm")
    return -(target_mv - nominal_mv) * 1e-3 / transfer_ohm


OUT = 1
G = 6


def read_pattern(path):
    """Rows of (time, out, idd, vdd, difference, cd, g) from the bench's wrdata file."""
    return read_trace(path, 6)


def level_crossings(rows, start, stop, column=OUT):
    """Times at which a node (out unless told) crosses half the supply between start and stop, with their
    sense."""
    found = []
    for before, after in zip(rows, rows[1:]):
        if after[0] <= start or before[0] > stop:
            continue
        high0, high1 = before[column] - before[3] / 2, after[column] - after[3] / 2
        if (high0 < 0) != (high1 < 0):
            fraction = high0 / (high0 - high1)
            found.append((before[0] + fraction * (after[0] - before[0]), high1 > high0))
    return found


def level_at(rows, time, column=OUT):
    """Whether a node (out unless told) is above half the supply at a time, from the last point at or
    before it."""
    times = [row[0] for row in rows]
    index = numpy.searchsorted(times, time, side="right") - 1
    if index < 0 or time > times[-1]:
        raise LevelwakeError(f"the trace does not hold {time:g} s")
    row = rows[index]
    return int(row[column] > row[3] / 2)


def decode(rows, bits, start, bit=BIT_S, fraction=SAMPLE_FRACTION):
    """Samples, wrong samples, transitions and errors of out against the bits it must show.

    errors counts every wrong sample and every transition beyond the bits' own."""
    stop = start + len(bits) * bit
    if not rows[0][0] <= start or rows[-1][0] < stop * (1 - 1e-9):
        raise LevelwakeError(f"the trace runs from {rows[0][0]:g} s to {rows[-1][0]:g} s, which does not hold "
                             f"the bits from {start:g} s to {stop:g} s")
    samples = [level_at(rows, start + (index + fraction) * bit) for index in range(len(bits))]
    wrong = sum(1 for got, want in zip(samples, bits) if got != want)
    transitions = len(level_crossings(rows, start, stop))
    expected = sum(1 for a, b in zip(bits, bits[1:]) if a != b)
    extra = max(0, transitions - expected)
    return {"samples": samples, "wrong": wrong, "transitions": transitions, "expected": expected,
            "errors": wrong + extra}


def average(rows, column, start, stop):
    """Time average of a column between start and stop, by the trapezoid rule on the trace's own points."""
    times = numpy.array([row[0] for row in rows])
    values = numpy.array([row[column] for row in rows])
    if not times[0] <= start < stop <= times[-1] * (1 + 1e-9):
        raise LevelwakeError(f"the trace runs from {times[0]:g} s to {times[-1]:g} s, which does not hold "
                             f"{start:g} s to {stop:g} s")
    grid = numpy.concatenate(([start], times[(times > start) & (times < stop)], [stop]))
    curve = numpy.interp(grid, times, values)
    return float(numpy.sum((curve[1:] + curve[:-1]) / 2 * numpy.diff(grid)) / (stop - start))


def ripple(rows, bits, start, bit=BIT_S, carrier=CARRIER_HZ, column=5):
    """The largest peak-to-peak of a column over one carrier period while the carrier is on, less the
    straight line through that period, so that a node that slews is not read as ripple."""
    period = 1 / carrier
    times = numpy.array([row[0] for row in rows])
    values = numpy.array([row[column] for row in rows])
    worst = 0.0
    count = 0
    for index, value in enumerate(bits):
        if not value:
            continue
        begin = start + index * bit
        for cycle in range(int(round(bit / period))):
            low = begin + cycle * period
            grid = numpy.linspace(low, low + period, 41)
            if grid[-1] > times[-1]:
                raise LevelwakeError(f"the trace ends at {times[-1]:g} s, inside the carrier")
            curve = numpy.interp(grid, times, values)
            curve = curve - numpy.linspace(curve[0], curve[-1], len(curve))
            worst = max(worst, float(curve.max() - curve.min()))
            count += 1
    if not count:
        raise LevelwakeError("the bits hold no carrier to read a ripple from")
    return worst


def margin_window(crossing, carrier=CARRIER_HZ):
    """(begin, end) of the last whole carrier period that ends at or before a crossing. The carrier's
    phase is fixed from t = 0, so its periods start at whole multiples of 1 / carrier."""
    period = 1 / carrier
    end = math.floor(crossing * carrier + 1e-6) * period
    return end - period, end


def margin_ramp(rows, start=MARGIN_RAMP_S[0], carrier=CARRIER_HZ, span=RAMP_SPAN_PERIODS, limit=RAMP_LIMIT_MV):
    """The signal margin from the margin run.

    The probed difference is averaged over the last whole carrier period before g first rises through
    half the supply, well ahead of the kick that out's edge gives it, and taken against the signal less
    the offset limit. The ramp's change over a period is read from the period before the window against the
    one span periods before that, so the window's own content does not enter it, and must stay under
    limit."""
    if len(rows[0]) <= G:
        raise LevelwakeError(f"the margin trace has {len(rows[0]) - 1} columns and holds no g")
    for name, column in (("out", OUT), ("g", G)):
        if level_at(rows, start, column):
            raise LevelwakeError(f"{name} is high at the start of the margin ramp, {start:g} s, so the ramp does "
                                 "not reach far enough against the signal")

    # Find g's rising crossing, then out's after it
    stop = rows[-1][0]
    g_rising = [time for time, up in level_crossings(rows, start, stop, G) if up]
    if not g_rising:
        raise LevelwakeError("g never rises in the margin ramp: the signal does not reach the trip even with no "
                             "forced difference, or the trace ends too soon")
    g_time = g_rising[0]
    out_rising = [time for time, up in level_crossings(rows, start, stop) if up]
    if not out_rising:
        raise LevelwakeError(f"out never rises in the margin ramp, though g rises at {g_time:g} s")
    out_time = out_rising[0]
    if out_time <= g_time:
        raise LevelwakeError(f"out rises at {out_time:g} s, before g rises at {g_time:g} s, in the margin ramp")

    # Average over the window, then over two periods before it for the ramp
    period = 1 / carrier
    begin, end = margin_window(g_time, carrier)
    if begin - (span + 1) * period < start * (1 - 1e-9):
        raise LevelwakeError(f"g rises at {g_time:g} s, under {span + 2} carrier periods into the margin ramp, "
                             "so the ramp does not reach far enough against the signal")
    difference = average(rows, 4, begin, end)
    ramp = average(rows, 4, begin - period, begin) - average(rows, 4, begin - (span + 1) * period,
                                                             begin - span * period)
    ramp_mv = ramp / span * 1e3
    if not abs(ramp_mv) < limit:
        raise LevelwakeError(f"the ramp moves the difference by {ramp_mv:.4f} mV over the margin window, not "
                             f"under {limit:g} mV")

    # Read the period before out's rise too, which holds the kick
    at_out = average(rows, 4, out_time - period, out_time) * 1e3
    return {"rise_s": out_time, "g_rise_s": g_time, "g_to_out_s": out_time - g_time, "window_s": (begin, end),
            "difference_mv": difference * 1e3, "ramp_mv": ramp_mv, "margin_mv": -difference * 1e3 - OFFSET_LIMIT_MV,
            "margin_at_out_mv": -at_out - OFFSET_LIMIT_MV}


def ramp_points(nominal_mv, transfer_ohm, force_at=MARGIN_FORCE_S, ramp=MARGIN_RAMP_S, low=MARGIN_FROM_MV):
    """(time, current) of the margin run's force at br: none, then far against the signal, then a
    ramp to no forced difference."""
    far = force_current(low, nominal_mv, transfer_ohm)
    return [(0.0, 0.0), (force_at, 0.0), (force_at + 1e-6, far), (ramp[0], far),
            (ramp[1], force_current(0.0, nominal_mv, transfer_ohm))]


def margin_envelope(on=MARGIN_CARRIER_S, edge=EDGE_S):
    return [(0.0, 0), (on, 0), (on + edge, 1), (on + 1.0, 1)]


def decoding_lines(bits, force):
    """The deck's generated lines for one decoding: envelope, grid, force at br and stop time."""
    start = frame_start()
    stop = start + len(bits) * BIT_S
    return {"venv": f"venv env 0 {pwl(envelope_points(bits, start))}",
            "vgrid": f"vgrid grid 0 {pwl(grid_points(carrier_spans(bits, start)))}",
            "iforce": f"iforce 0 br {pwl([(0.0, 0.0), (FORCE_ON_S[0], 0.0), (FORCE_ON_S[1], force)])}",
            "tran": f"tran 0.1u {stop:.6g} 0 2u"}, stop


def margin_lines(nominal_mv, transfer_ohm):
    stop = MARGIN_RAMP_S[1]
    return {"venv": f"venv env 0 {pwl(margin_envelope())}",
            "inoise": "inoise 0 br dc 0",
            "iforce": f"iforce 0 br {pwl(ramp_points(nominal_mv, transfer_ohm))}",
            "tran": f"tran 0.1u {stop:.6g} 0 {margin_step():.6g}"}, stop


def check_force(name, probed_mv, target_mv, tolerance=FORCE_TOLERANCE_MV):
    """Fail a decoding whose idle bits did not hold the forced difference."""
    if not abs(probed_mv - target_mv) <= tolerance:
        raise LevelwakeError(f"the decoding {name} forced {probed_mv:.4f} mV over the idle bits, not "
                             f"{target_mv:+.1f} mV")
    return probed_mv


def decoding(folder, name, parameters, bits, force):
    """Run one decoding and return its figures and the probed difference over the idle bits."""
    lines, stop = decoding_lines(bits, force)
    _, (trace,) = run(Path(folder) / name, signoff_deck(DECK, parameters, lines), ["pattern.dat"])
    rows = reaches(read_pattern(trace), stop, f"the decoding {name}")
    start = frame_start()
    found = decode(rows, bits, start)
    found["probed_mv"] = average(rows, 4, start, WORD_START_S) * 1e3
    found["idd_ua"] = average(rows, 2, WORD_START_S, WORD_START_S + WORD_BITS * BIT_S) * 1e6
    found["ripple_mv"] = ripple(rows, bits, start) * 1e3
    return found


def run_pattern(folder, power_dbm, every_decoding=True, margin=True):
    """The pattern or sensitivity bench at one corner; prints its figures."""
    noise = noise_figures(folder)
    print(f"noise_rms_uv = {noise['rms_uv']:.6g}", flush=True)
    print(f"transfer_mohm = {noise['_transfer'] / 1e6:.6g}")
    amplitude = derated(open_circuit_peak(power_dbm))
    print(f"power_dbm = {power_dbm:g}")
    print(f"derating_db = {DERATING_DB:g}")
    print(f"source_peak_mv = {amplitude * 1e3:.5f}")
    parameters = {"amp": amplitude, "fc": CARRIER_HZ, "na": noise["_amplitude"], "nt": NOISE_STEP_S}
    bits = frame()

    # Decode with no force first; its idle difference is the nominal that the forces start from
    results = {}
    nominal = 0.0
    for name, target in (("none", None), ("plus", FORCED_MV), ("minus", -FORCED_MV)):
        if target is not None and not every_decoding and results["none"]["errors"]:
            print(f"decoding {name} not run: the word did not come through with no forced difference", flush=True)
            continue
        force = 0.0 if target is None else force_current(target, nominal, noise["_transfer"])
        found = decoding(folder, name, parameters, bits, force)
        if target is None:
            nominal = found["probed_mv"]
        else:
            check_force(name, found["probed_mv"], target)
        for figure in ("probed_mv", "errors", "wrong", "transitions", "idd_ua", "ripple_mv"):
            value = found[figure]
            print(f"{figure}_{name} = {value:.5f}" if isinstance(value, float) else f"{figure}_{name} = {value}",
                  flush=True)
        results[name] = found

    print(f"errors = {worst({name: found['errors'] for name, found in results.items()})[1]}")
    print(f"idd_ua = {worst({name: found['idd_ua'] for name, found in results.items()})[1]:.5f}")
    print(f"ripple_mv = {worst({name: found['ripple_mv'] for name, found in results.items()})[1]:.5f}")

    # Steady carrier, no noise, the forced difference ramped back from far against the signal
    if margin:
        lines, stop = margin_lines(nominal, noise["_transfer"])
        _, (trace,) = run(Path(folder) / "margin", signoff_deck(DECK, dict(parameters, na=0), lines),
                          ["pattern.dat"])
        found = margin_ramp(reaches(read_pattern(trace), stop, "the margin run"))
        print(f"g_to_out_us = {found['g_to_out_s'] * 1e6:.3f}")
        print(f"margin_window_us = {found['window_s'][0] * 1e6:.3f}")
        print(f"margin_ramp_mv = {found['ramp_mv']:.5f}")
        print(f"margin_at_out_mv = {found['margin_at_out_mv']:.5f}")
        print(f"margin_difference_mv = {found['difference_mv']:.5f}")
        print(f"margin_mv = {found['margin_mv']:.5f}")
    return results
