"""Decision delay and carrier ripple of the block from short ngspice transients."""

import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.ngspice import check_log, run_ngspice
from levelwake.sizing.sweep import parse_wrdata

BLOCK = Path("build/wur.spice")
RAMP_S = 10e-6
SETTLE_S = 1e-3
WINDOW_S = 80e-6
CARRIER_HZ = 1e6
STEP_S = 20e-9
SOURCE_PEAK_V = 35.6e-3
FORCED_V = -2e-3
TOLERANCE_V = 0.05e-3
SAMPLE_S = 75e-6
RIPPLE_PERIODS = 5
TIMEOUT = 1200
PROBES = ("v(out)", "v(xdut.cd)", "v(xdut.bd)", "v(br)", "v(xdut.vb)", "v(xdut.e)")


@dataclass
class Result:
    corner: str
    forced_v: float
    probed_v: float
    delay_s: float
    ripple_v: float
    emitter_v: float


def header(corner):
    return [f".lib cornerMOSlv.lib mos_{corner.process}", f".lib cornerHBT.lib hbt_{corner.hbt}",
            f".lib cornerRES.lib res_{corner.res}", f".lib cornerCAP.lib cap_{corner.cap}",
            f".temp {corner.temp:g}"]


def carrier(start_s, stop_s):
    """A sampled sine from start_s, one PWL point a step, so that every point is a breakpoint.

    The points hold the time step to STEP_S during the carrier only, because ngspice applies a tran tmax
    over the whole run and the 1 ms settling would then take most of the time.
    """
    points = ["+ 0 0", f"+ {start_s:.9g} 0"]
    steps = int(round((stop_s - start_s) / STEP_S))
    for index in range(1, steps + 1):
        time = start_s + index * STEP_S
        points.append(f"+ {time:.9g} {SOURCE_PEAK_V * math.sin(2 * math.pi * CARRIER_HZ * index * STEP_S):.6g}")
    return points


def deck(corner, block, force_v, with_carrier):
    start = RAMP_S + SETTLE_S
    stop = start + (WINDOW_S if with_carrier else 10e-6)
    lines = [f"* Decision delay and carrier ripple of wur, corner {corner.name}"] + header(corner)
    lines += [f".include {Path(block).resolve()}", "",
              f"vdd vdd 0 pwl(0 0 {RAMP_S:g} {corner.vdd:g})"]
    if with_carrier:
        lines += ["vsrc src 0 pwl"] + carrier(start, stop)
    else:
        lines += ["vsrc src 0 0"]
    lines += ["rsrc src rf 50", "ebr brm 0 xdut.vb 0 1", f"vforce brm br dc {force_v:.9g}",
              "xdut rf out br vdd 0 wur", "", ".control", "set num_threads=1",
              f"tran 100n {stop:.9g} 0 {1e-6 if with_carrier else 2e-6:g}",
              f"wrdata wave.dat {' '.join(PROBES)}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(folder, text):
    folder = Path(folder)
    result = run_ngspice(folder, text, TIMEOUT)
    log = result.stdout + result.stderr
    data = folder / "wave.dat"
    if result.returncode != 0 or not data.is_file() or re.search(r"simulation\(s\) aborted|timestep too small", log,
                                                                 re.IGNORECASE):
        raise LevelwakeError(f"ngspice failed in {folder} (exit {result.returncode}); see ngspice.log")
    check_log(log, folder)
    return read_wave(data.read_text())


def read_wave(text):
    """Columns of wrdata as time and one list a probe; every probe must share the time axis."""
    rows = parse_wrdata(text, 2 * len(PROBES))
    for number, row in enumerate(rows, 1):
        if any(row[2 * index] != row[0] for index in range(len(PROBES))):
            raise LevelwakeError(f"wave line {number} holds probes at different times")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise LevelwakeError("the wave's time axis does not rise")
    return {"time": times, **{probe: [row[2 * index + 1] for row in rows] for index, probe in enumerate(PROBES)}}


def mean_over(wave, probe, start, stop):
    values = [value for time, value in zip(wave["time"], wave[probe]) if start <= time <= stop]
    if not values:
        raise LevelwakeError(f"the wave has no point of {probe} between {start:g} s and {stop:g} s")
    return sum(values) / len(values)


def probed(wave, start):
    """v(bd) - v(br), and v(vb) - v(bd), over the 10 us before start."""
    difference = [bd - br for bd, br in zip(wave["v(xdut.bd)"], wave["v(br)"])]
    drop = [vb - bd for vb, bd in zip(wave["v(xdut.vb)"], wave["v(xdut.bd)"])]
    own = dict(wave, difference=difference, drop=drop)
    return mean_over(own, "difference", start - 10e-6, start), mean_over(own, "drop", start - 10e-6, start)


def crossing(wave, probe, level, start):
    """First time after start at which a probe crosses level, linear between points."""
    times, values = wave["time"], wave[probe]
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if before == 0 or before * after < 0:
            return times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
    raise LevelwakeError(f"{probe} never crosses {level:g} V after {start:g} s")


def resample(times, values, start, stop, step):
    count = int(math.floor((stop - start) / step)) + 1
    out, index = [], 0
    for point in range(count):
        time = start + point * step
        while index < len(times) - 2 and times[index + 1] < time:
            index += 1
        t0, t1 = times[index], times[index + 1]
        fraction = min(max((time - t0) / (t1 - t0), 0.0), 1.0)
        out.append(values[index] + fraction * (values[index + 1] - values[index]))
    return out


def ripple(wave, probe, stop, periods=RIPPLE_PERIODS, per_period=100):
    """Peak-to-peak of a probe less its one-period moving average, over periods before stop."""
    period = 1 / CARRIER_HZ
    start = stop - (periods + 1) * period
    if start < wave["time"][0]:
        raise LevelwakeError(f"the wave starts after {start:g} s, too late for {periods} carrier periods")
    step = period / per_period
    values = resample(wave["time"], wave[probe], start, stop, step)
    residue = []
    for index in range(per_period, len(values)):
        window = values[index - per_period:index]
        residue.append(values[index - per_period // 2] - sum(window) / per_period)
    return max(residue) - min(residue)


def delay_and_ripple(wave, corner):
    start = RAMP_S + SETTLE_S
    trip = crossing(wave, "v(out)", corner.vdd / 2, start)
    return trip - start, ripple(wave, "v(xdut.cd)", trip - 1 / CARRIER_HZ)


def run_corner(arguments):
    corner, folder, block = arguments
    folder = Path(folder)
    start = RAMP_S + SETTLE_S

    # Settle twice without the carrier to find the source that gives the forced difference
    force = FORCED_V
    for attempt in (1, 2):
        wave = run_deck(folder / f"settle_{attempt}", deck(corner, block, force, False))
        difference, drop = probed(wave, start)
        print(f"sizing: {corner.name} settle {attempt}: forced source {force * 1e3:.3f} mV, "
              f"v(bd) - v(br) {difference * 1e3:.3f} mV, Rb drop {drop * 1e3:.3f} mV", flush=True)
        force = FORCED_V + drop

    wave = run_deck(folder / "carrier", deck(corner, block, force, True))
    difference, _ = probed(wave, start)
    delay, ripple_v = delay_and_ripple(wave, corner)
    emitter = mean_over(wave, "v(xdut.e)", start - 10e-6, start)
    return Result(corner.name, force, difference, delay, ripple_v, emitter)


def simulate(corners, folder, block=BLOCK, workers=None):
    """Delay and ripple at each corner, one ngspice thread and one folder a corner, in parallel."""
    if not Path(block).is_file():
        raise LevelwakeError(f"the block netlist {block} is missing")
    jobs = [(corner, Path(folder) / corner.name, block) for corner in corners]
    print(f"sizing: transients of {block} at {', '.join(corner.name for corner in corners)}", flush=True)
    with ProcessPoolExecutor(max_workers=workers or len(jobs)) as pool:
        results = list(pool.map(run_corner, jobs))
    return check_probed(results)


def check_probed(results):
    for result in results:
        if abs(result.probed_v - FORCED_V) > TOLERANCE_V:
            raise LevelwakeError(f"{result.corner}: the probed difference is {result.probed_v * 1e3:.3f} mV, not "
                                 f"within {TOLERANCE_V * 1e3:g} mV of {FORCED_V * 1e3:g} mV")
    return results
