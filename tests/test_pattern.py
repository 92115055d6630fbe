"""Tests of the pattern bench's decoder, ripple, margin ramp and generated sources."""

import math
from pathlib import Path

import pytest

from levelwake import LevelwakeError
from levelwake.bench.noise import worst
from levelwake.bench.pattern import (BIT_S, check_force, MARGIN_FROM_MV, MARGIN_RAMP_S, RAMP_LIMIT_MV, STEPS_PER_PERIOD,
                                     WORD_START_S, average, carrier_spans, decode, envelope_points,
                                     force_current, frame, frame_start, grid_points, margin_ramp, margin_window,
                                     read_pattern, ripple, stop_time, word_bits)
from levelwake.bench.rf import CARRIER_HZ
from levelwake.bench.trips import read_trace

ROOT = Path(__file__).resolve().parents[1]
RECORDED = ROOT / "tests" / "cases" / "wur_pattern_out.dat"
SUPPLY = 1.2
DELAY = 5e-6


def ideal(bits, start, step=0.5e-6, delay=DELAY, change=None):
    """A trace of (time, out, idd, vdd, difference, cd, g) that follows the bits after a delay."""
    rows = []
    stop = start + len(bits) * BIT_S
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        position = (time - start - delay) / BIT_S
        level = bits[int(position)] if 0 <= position < len(bits) else 0
        row = {"out": SUPPLY * level, "idd": 250e-9, "vdd": SUPPLY, "difference": 0.0, "cd": 1.1, "g": SUPPLY * level}
        if change:
            change(time, row)
        rows.append((time, row["out"], row["idd"], row["vdd"], row["difference"], row["cd"], row["g"]))
    return rows


def write(path, rows):
    path.write_text("".join(" ".join(f"{row[0]:.9e} {value:.9e}" for value in row[1:]) + "\n" for row in rows))
    return path


def recorded_rows():
    """The stored decoding, with out copied into the g column, which the stored trace predates and the
    decoder does not read."""
    return [row + (row[1],) for row in read_trace(RECORDED, 5)]


def test_word_by_hand():
    # 0xB27C14DD is 1011 0010 0111 1100 0001 0100 1101 1101
    assert "".join(map(str, word_bits())) == "10110010011111000001010011011101"
    assert frame()[:2] == [0, 0] and frame()[-1] == 0 and len(frame()) == 35
    assert sum(word_bits()) == 17


def test_ideal_trace_decodes_clean():
    found = decode(ideal(frame(), frame_start()), frame(), frame_start())
    print(found, flush=True)
    # 0 0 | 1011 0010 0111 1100 0001 0100 1101 1101 | 0 changes level 18 times
    assert (found["errors"], found["wrong"], found["expected"], found["transitions"]) == (0, 0, 18, 18)


def test_recorded_trace_decodes_clean():
    found = decode(recorded_rows(), frame(), frame_start())
    print(found, flush=True)
    assert found["errors"] == 0


def held(rows, step=0.5e-6):
    """The thinned trace on an even grid, each point holding the last recorded row."""
    found = []
    index = 0
    for tick in range(int(rows[-1][0] / step) + 1):
        time = tick * step
        while index + 1 < len(rows) and rows[index + 1][0] <= time:
            index += 1
        found.append((time,) + tuple(rows[index][1:]))
    return found


def planted(rows, low=(), glitch=None):
    """The recorded trace with out held low over each (start, end) of low and a 4 us glitch high."""
    changed = []
    for row in held(rows):
        time, out = row[0], row[1]
        if any(start <= time < end for start, end in low):
            out = 0.0
        if glitch and glitch <= time <= glitch + 4e-6:
            out = SUPPLY
        changed.append((time, out) + tuple(row[2:]))
    return changed


def bit_span(index):
    """(start, end) of a bit of the frame."""
    begin = frame_start() + index * BIT_S
    return begin, begin + BIT_S


def test_planted_cases_by_hand(tmp_path):
    rows = recorded_rows()
    bits = frame()

    # Frame bit 11 (the word's bit 9) is a 1 after a 0 and before a 1. Held low until 2 us into bit 12,
    # it reads 0 and its rising edge moves into bit 12: one wrong sample, no extra transition
    assert bits[10:13] == [0, 1, 1]
    flip = (bit_span(11)[0], bit_span(12)[0] + 2e-6)
    flipped = decode(read_pattern(write(tmp_path / "flip.dat", planted(rows, low=[flip]))), bits, frame_start())
    print("flip", flipped, flush=True)
    assert (flipped["wrong"], flipped["transitions"], flipped["errors"]) == (1, 18, 1)

    # A glitch of 4 us in frame bit 17, a 0 in a run of zeros, away from its sample: two extra transitions
    assert bits[16:19] == [0, 0, 0]
    glitch = bit_span(17)[0] + 20e-6
    glitched = decode(read_pattern(write(tmp_path / "glitch.dat", planted(rows, glitch=glitch))), bits,
                      frame_start())
    print("glitch", glitched, flush=True)
    assert (glitched["wrong"], glitched["transitions"], glitched["errors"]) == (0, 20, 2)

    # The rising edge of frame bit 2 (a 1 after the idle bits) moved 80 us late, past its sample at
    # 75 us: one wrong sample and no extra transition
    assert bits[1:3] == [0, 1]
    shift = (bit_span(2)[0], bit_span(2)[0] + 80e-6)
    shifted = decode(read_pattern(write(tmp_path / "shift.dat", planted(rows, low=[shift]))), bits, frame_start())
    print("shift", shifted, flush=True)
    assert (shifted["wrong"], shifted["transitions"], shifted["errors"]) == (1, 18, 1)

    # All three at once add up
    every = planted(rows, low=[flip, shift], glitch=glitch)
    found = decode(read_pattern(write(tmp_path / "all.dat", every)), bits, frame_start())
    print("all", found, flush=True)
    assert found["errors"] == 1 + 2 + 1


def test_edge_moved_just_either_side_of_the_sample():
    bits = frame()
    for late, wrong in ((70e-6 - DELAY, 0), (80e-6 - DELAY, 1)):
        begin = bit_span(2)[0]
        rows = ideal(bits, frame_start(),
                     change=lambda time, row: row.update(out=0.0) if begin <= time < begin + DELAY + late else None)
        assert decode(rows, bits, frame_start())["wrong"] == wrong


def test_garbled_or_missing_waveform_fails(tmp_path):
    with pytest.raises(LevelwakeError, match="missing"):
        read_pattern(tmp_path / "none.dat")

    # A trace of five vectors, without g, is refused
    with pytest.raises(LevelwakeError, match="10 fields, not 12"):
        read_pattern(RECORDED)

    lines = write(tmp_path / "whole.dat", recorded_rows()).read_text().splitlines()
    assert len(read_pattern(tmp_path / "whole.dat")) == len(lines)
    path = tmp_path / "garbled.dat"
    path.write_text("\n".join(lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:]) + "\n")
    with pytest.raises(LevelwakeError, match="not numeric"):
        read_pattern(path)
    path.write_text("\n".join(lines[:40] + [" ".join(lines[40].split()[:-2])] + lines[41:]) + "\n")
    with pytest.raises(LevelwakeError, match="fields"):
        read_pattern(path)
    path.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(LevelwakeError, match="fewer than three"):
        read_pattern(path)


def test_trace_that_stops_early_fails():
    rows = [row for row in recorded_rows() if row[0] < 3e-3]
    with pytest.raises(LevelwakeError, match="does not hold"):
        decode(rows, frame(), frame_start())


def test_worst_of_three_in_both_orders():
    assert worst({"none": 0, "plus": 3, "minus": 1}) == ("plus", 3)
    assert worst({"minus": 3, "plus": 0, "none": 1}) == ("minus", 3)


# Sources and figures

def test_envelope_follows_the_ones():
    bits = frame()
    points = envelope_points(bits, frame_start())
    rising = [time for (time, level), (_, after) in zip(points, points[1:]) if level == 0 and after == 1]
    falling = [time for (time, level), (_, after) in zip(points, points[1:]) if level == 1 and after == 0]
    # 1011 0010 0111 1100 0001 0100 1101 1101 starts nine runs of ones
    assert len(rising) == len(falling) == 9
    assert rising[0] == pytest.approx(WORD_START_S)
    assert falling[-1] == pytest.approx(WORD_START_S + 32 * BIT_S)
    assert stop_time() == pytest.approx(frame_start() + 35 * BIT_S)


def test_grid_follows_the_ones():
    spans = carrier_spans(frame(), frame_start())
    assert len(spans) == 9 and spans[0] == (pytest.approx(WORD_START_S), pytest.approx(WORD_START_S + BIT_S))
    grid = grid_points(spans)
    # 17 bits of 300 breakpoints, and one more at the end of each of the nine runs
    assert len(grid) == 1 + 17 * 300 + 9
    steps = [b[0] - a[0] for a, b in zip(grid[1:], grid[2:]) if b[0] - a[0] < 1e-6]
    assert min(steps) == pytest.approx(1 / 3e6) and max(steps) == pytest.approx(1 / 3e6)
    with pytest.raises(LevelwakeError, match="not in order"):
        grid_points([(2e-3, 3e-3), (1e-3, 1.5e-3)])


def test_margin_run_holds_sixteen_steps_a_carrier_period():
    from levelwake.bench.pattern import margin_lines, margin_step
    assert margin_step() == pytest.approx(62.5e-9)
    assert margin_step(per_period=40) == pytest.approx(25e-9)
    lines, stop = margin_lines(0.0, 0.4e6)
    assert lines["tran"] == f"tran 0.1u {stop:.6g} 0 6.25e-08"
    assert "agrid" not in lines and not any("square" in line for line in lines.values())
    for carrier, per_period in ((0, 16), (1e6, 0)):
        with pytest.raises(LevelwakeError, match="no step"):
            margin_step(carrier, per_period)


def test_force_current_sign_and_size():
    # 2 mV above a nominal of 0.1 mV through 1 Mohm needs 1.9 nA drawn out of br
    assert force_current(2.0, 0.1, 1e6) == pytest.approx(-1.9e-9)
    assert force_current(-2.0, 0.1, 1e6) == pytest.approx(2.1e-9)
    with pytest.raises(LevelwakeError):
        force_current(2.0, 0.0, 0.0)


def test_force_just_either_side_of_its_tolerance():
    assert check_force("minus", -1.901, -2.0) == -1.901
    with pytest.raises(LevelwakeError, match="forced"):
        check_force("minus", -1.899, -2.0)
    with pytest.raises(LevelwakeError, match="forced"):
        check_force("plus", 2.101, 2.0)
    with pytest.raises(LevelwakeError, match="forced"):
        check_force("plus", float("nan"), 2.0)


def test_average_by_hand():
    rows = [(0.0, 0, 0, 0, 0.0, 0), (1.0, 0, 1, 0, 2.0, 0), (3.0, 0, 1, 0, 2.0, 0)]
    # a ramp from 0 to 2 over the first second, then flat: (1 + 4) / 3
    assert average(rows, 4, 0.0, 3.0) == pytest.approx(5 / 3)
    with pytest.raises(LevelwakeError, match="does not hold"):
        average(rows, 4, 0.0, 4.0)


def test_ripple_by_hand():
    bits = frame()
    # 10 mV peak to peak of carrier on cd during the ones, on a node that slews at 1 mV/us
    def carrier(time, row):
        position = (time - frame_start()) / BIT_S
        on = 0 <= position < len(bits) and bits[int(position)]
        row["cd"] = 1.0 + 1e3 * time * 1e-3 + (0.005 * math.sin(2 * math.pi * 1e6 * time) if on else 0.0)
    rows = ideal(bits, frame_start(), step=25e-9, change=carrier)
    rows = [row for row in rows if row[0] > 0.9e-3]
    found = ripple(rows, bits, frame_start())
    print(f"ripple {found * 1e3:.3f} mV", flush=True)
    assert found == pytest.approx(0.010, rel=0.02)


STEP = 1 / (STEPS_PER_PERIOD * CARRIER_HZ)
EDGE = 200e-9
G_TO_OUT = 9e-6


def edge(time, crossing):
    """A rising edge through half the supply at crossing, EDGE long, so that the trace's linear
    interpolation finds the crossing exactly."""
    if crossing is None:
        return 0.0
    return SUPPLY * min(max((time - crossing) / EDGE + 0.5, 0.0), 1.0)


def ramp_rise(rise_mv, low=MARGIN_FROM_MV):
    """The time at which the difference ramped from low to 0 reaches rise_mv."""
    begin, stop = MARGIN_RAMP_S
    return begin + (rise_mv - low) / -low * (stop - begin)


def margin_rows(rise_mv, low=MARGIN_FROM_MV, delay=G_TO_OUT, g_rises=True, out_rises=True, high_from_start=(),
                kicks=()):
    """A margin run on the bench's even step whose difference ramps from low to 0, whose g rises where the
    difference reaches rise_mv and whose out follows after delay. Each kick is (start, end, mV) added to
    the difference; high_from_start names the nodes held high throughout."""
    begin, stop = MARGIN_RAMP_S
    g_time = ramp_rise(rise_mv, low) if g_rises else None
    out_time = ramp_rise(rise_mv, low) + delay if out_rises else None
    rows = []
    for index in range(int(round(stop / STEP)) + 1):
        time = index * STEP
        difference = low * (1 - min(max((time - begin) / (stop - begin), 0.0), 1.0))
        difference += sum(size for first, last, size in kicks if first <= time <= last)
        out = SUPPLY if "out" in high_from_start else edge(time, out_time)
        g = SUPPLY if "g" in high_from_start else edge(time, g_time)
        rows.append((time, out, 250e-9, SUPPLY, difference * 1e-3, 1.0, g))
    return rows


def test_ramp_stays_under_its_limit_over_a_period():
    # 6.5 mV in 400 us is 0.01625 mV a period, and the deepest trip seen is about -4.8 mV
    change = -MARGIN_FROM_MV / ((MARGIN_RAMP_S[1] - MARGIN_RAMP_S[0]) * CARRIER_HZ)
    print(f"ramp {change:.5f} mV a period", flush=True)
    assert change < RAMP_LIMIT_MV and MARGIN_FROM_MV < -4.8 - 1.0


def test_margin_by_hand():
    found = margin_ramp(margin_rows(-5.0))
    print(found, flush=True)
    # g rises 5 mV against the signal; the window ends up to a period before it, so it lags the ramp by
    # half a period to one and a half
    assert found["margin_mv"] == pytest.approx(5.0 - 2.0, abs=0.03)
    assert margin_ramp(margin_rows(-2.05))["margin_mv"] > 0 > margin_ramp(margin_rows(-1.95))["margin_mv"]


def test_window_is_the_last_whole_period_before_g():
    assert margin_window(1065.3846e-6) == (pytest.approx(1064e-6), pytest.approx(1065e-6))
    assert margin_window(1065e-6) == (pytest.approx(1064e-6), pytest.approx(1065e-6))
    assert margin_window(1064.999e-6) == (pytest.approx(1063e-6), pytest.approx(1064e-6))

    # g crosses at 1065.385 us, so the window is 1064 us to 1065 us, where the ramp stands at
    # -6.5 + 0.01625 x 214.5 = -3.014375 mV on average
    found = margin_ramp(margin_rows(-3.0))
    print(found, flush=True)
    assert found["g_rise_s"] == pytest.approx(ramp_rise(-3.0), abs=1e-12)
    assert found["window_s"] == (pytest.approx(1064e-6), pytest.approx(1065e-6))
    assert found["difference_mv"] == pytest.approx(-3.014375, abs=1e-9)
    assert found["margin_mv"] == pytest.approx(1.014375, abs=1e-9)
    assert found["ramp_mv"] == pytest.approx(0.01625, abs=1e-9)


def test_kick_just_inside_and_just_outside_the_window():
    plain = margin_ramp(margin_rows(-3.0))
    end = plain["window_s"][1]

    # A 1 mV kick on the last two points inside the window adds 125 ns x 1 mV over 1 us
    inside = margin_ramp(margin_rows(-3.0, kicks=[(end - 150e-9, end - 30e-9, 1.0)]))
    print("inside", inside, flush=True)
    assert inside["margin_mv"] - plain["margin_mv"] == pytest.approx(-0.125, abs=1e-9)
    assert inside["ramp_mv"] == plain["ramp_mv"]

    # The same kick on the first two points after the window, before g crosses, leaves it alone
    outside = margin_ramp(margin_rows(-3.0, kicks=[(end + 30e-9, end + 150e-9, 1.0)]))
    print("outside", outside, flush=True)
    assert plain["g_rise_s"] - end > 150e-9 + EDGE / 2
    assert outside["margin_mv"] == plain["margin_mv"] and outside["ramp_mv"] == plain["ramp_mv"]

    # A kick at out's rise moves the period before out, as the bench read it before, and not the margin
    rise = plain["rise_s"]
    late = margin_ramp(margin_rows(-3.0, kicks=[(rise - 0.5e-6, rise, 1.0)]))
    print("at out", late, flush=True)
    assert late["margin_mv"] == plain["margin_mv"]
    assert late["margin_at_out_mv"] < plain["margin_at_out_mv"] - 0.4


def test_delay_from_g_to_out_by_hand():
    found = margin_ramp(margin_rows(-3.0, delay=9e-6))
    print(f"g_to_out_us = {found['g_to_out_s'] * 1e6:.4f}", flush=True)
    assert found["g_to_out_s"] == pytest.approx(9e-6, abs=1e-12)
    assert found["rise_s"] == pytest.approx(ramp_rise(-3.0) + 9e-6, abs=1e-12)
    assert margin_ramp(margin_rows(-3.0, delay=13e-6))["margin_mv"] == found["margin_mv"]


def test_ramp_just_either_side_of_its_limit():
    # 7.96 mV and 8.04 mV in 400 us are 0.0199 and 0.0201 mV a period
    assert margin_ramp(margin_rows(-3.0, low=-7.96))["ramp_mv"] == pytest.approx(0.0199, abs=1e-9)
    with pytest.raises(LevelwakeError, match="moves the difference by 0.0201 mV"):
        margin_ramp(margin_rows(-3.0, low=-8.04))


def test_g_just_either_side_of_twelve_periods_into_the_ramp():
    # g at 862.5 us puts the window at 861 us and the ramp's periods at 860 us and 850 us, inside the
    # ramp; at 861.5 us the earlier one would start at 849 us
    found = margin_ramp(margin_rows(MARGIN_FROM_MV + 12.5 * 0.01625))
    assert found["window_s"][0] == pytest.approx(861e-6)
    with pytest.raises(LevelwakeError, match="under 12 carrier periods"):
        margin_ramp(margin_rows(MARGIN_FROM_MV + 11.5 * 0.01625))


def test_margin_ramp_that_cannot_measure_fails():
    with pytest.raises(LevelwakeError, match="out is high at the start"):
        margin_ramp(margin_rows(-5.0, high_from_start=("out", "g")))
    with pytest.raises(LevelwakeError, match="g is high at the start"):
        margin_ramp(margin_rows(-5.0, high_from_start=("g",)))
    with pytest.raises(LevelwakeError, match="g never rises"):
        margin_ramp(margin_rows(+1.0))

    # Out rising without g, out rising before g, and g rising without out
    with pytest.raises(LevelwakeError, match="g never rises"):
        margin_ramp(margin_rows(-3.0, g_rises=False))
    with pytest.raises(LevelwakeError, match="before g rises"):
        margin_ramp(margin_rows(-3.0, delay=-2e-6))
    with pytest.raises(LevelwakeError, match="out never rises"):
        margin_ramp(margin_rows(-3.0, out_rises=False))


def test_short_or_garbled_margin_trace_fails(tmp_path):
    rows = margin_rows(-3.0)

    # Cut before the ramp, between g and out, and without the g column
    with pytest.raises(LevelwakeError, match="does not hold"):
        margin_ramp([row for row in rows if row[0] < 0.8e-3])
    with pytest.raises(LevelwakeError, match="out never rises"):
        margin_ramp([row for row in rows if row[0] < ramp_rise(-3.0) + 5e-6])
    with pytest.raises(LevelwakeError, match="holds no g"):
        margin_ramp([row[:6] for row in rows])

    # Write it out whole, then garble a field and drop the g column of one line
    lines = write(tmp_path / "margin.dat", rows).read_text().splitlines()
    assert margin_ramp(read_pattern(tmp_path / "margin.dat"))["margin_mv"] == margin_ramp(rows)["margin_mv"]
    path = tmp_path / "garbled.dat"
    path.write_text("\n".join(lines[:9000] + [lines[9000].replace("e", "x", 1)] + lines[9001:]) + "\n")
    with pytest.raises(LevelwakeError, match="not numeric"):
        read_pattern(path)
    path.write_text("\n".join(lines[:9000] + [" ".join(lines[9000].split()[:-2])] + lines[9001:]) + "\n")
    with pytest.raises(LevelwakeError, match="fields"):
        read_pattern(path)


def test_decoding_force_comes_on_after_the_supply_ramp():
    from levelwake.bench.pattern import FORCE_ON_S, decoding_lines
    lines, stop = decoding_lines(frame(), -3.14e-9)
    print(lines["iforce"], flush=True)
    numbers = [float(word) for word in lines["iforce"].split("pwl(")[1].rstrip(")").split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    assert points[0] == (0.0, 0.0)
    assert points[1] == (pytest.approx(FORCE_ON_S[0]), 0.0)
    assert points[-1] == (pytest.approx(FORCE_ON_S[1]), pytest.approx(-3.14e-9))
    assert FORCE_ON_S[0] >= 10e-6 and FORCE_ON_S[1] < frame_start() < stop
