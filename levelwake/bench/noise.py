"""Input-referred noise of wur, the sizing of its noise source at br, and the runs of the noise and idle benches."""

import math
from pathlib import Path

import numpy

from levelwake import LevelwakeError
from levelwake.bench.trips import read_trace
from levelwake.ngspice import run, signoff_deck

BAND_LOW_HZ = 1 / 3.2e-3
NOISE_STEP_S = 2e-6
SETTLED_S = 1e-3


def input_density(ac_rows, noise_rows):
    """(frequency, input-referred density in V/rtHz, transfer from a current at br in ohm) on one grid."""
    if len(ac_rows) != len(noise_rows):
        raise LevelwakeError(f"the .ac run has {len(ac_rows)} points and the .noise run {len(noise_rows)}")
    found = []
    for (frequency, gain, transfer), (noise_frequency, density) in zip(ac_rows, noise_rows):
        if not math.isclose(frequency, noise_frequency, rel_tol=1e-6):
            raise LevelwakeError(f"the .ac point at {frequency:g} Hz meets the .noise point at {noise_frequency:g} Hz")
        if gain <= 0 or transfer <= 0 or density < 0:
            raise LevelwakeError(f"at {frequency:g} Hz the gain {gain:g}, transfer {transfer:g} or density "
                                 f"{density:g} is out of range")
        found.append((frequency, density / gain, transfer))
    return found


def band_edge(ac_rows):
    """The first stage's bandwidth: where its gain first falls 3 dB below the gain at the lowest frequency."""
    reference = ac_rows[0][1] / math.sqrt(2)
    for (f0, g0, _), (f1, g1, _) in zip(ac_rows, ac_rows[1:]):
        if g0 >= reference > g1:
            return f0 * (f1 / f0) ** ((math.log(g0) - math.log(reference)) / (math.log(g0) - math.log(g1)))
    raise LevelwakeError(f"the first stage's gain never falls 3 dB below {ac_rows[0][1]:g} up to "
                         f"{ac_rows[-1][0]:g} Hz")


def integrate(points, low, high):
    """Trapezoid integral over frequency of (frequency, value) points, from low to high."""
    if not points[0][0] <= low < high <= points[-1][0]:
        raise LevelwakeError(f"the band {low:g} Hz to {high:g} Hz is not inside {points[0][0]:g} Hz to "
                             f"{points[-1][0]:g} Hz")
    frequencies = numpy.array([point[0] for point in points])
    values = numpy.array([point[1] for point in points])
    inside = (frequencies > low) & (frequencies < high)
    grid = numpy.concatenate(([low], frequencies[inside], [high]))
    curve = numpy.interp(grid, frequencies, values)
    return float(numpy.sum((curve[1:] + curve[:-1]) / 2 * numpy.diff(grid)))


def band_noise(density, high, low=BAND_LOW_HZ):
    """The rms input-referred noise in V over the band, and the white current density in A2/Hz at br
    that gives the same rms of v(bd) - v(br) through the transfer."""
    power = integrate([(frequency, value ** 2) for frequency, value, _ in density], low, high)
    transfer = integrate([(frequency, ohm ** 2) for frequency, _, ohm in density], low, high)
    return math.sqrt(power), power / transfer


def source_rms(current_density, step=NOISE_STEP_S):
    """The rms of a random current with one new sample a step whose one-sided density at low frequency is given."""
    if current_density <= 0 or step <= 0:
        raise LevelwakeError(f"a noise source needs a positive density and step, not {current_density:g} "
                             f"and {step:g}")
    return math.sqrt(current_density / (2 * step))


def band_rms(rows, start, low, high, step=NOISE_STEP_S):
    """The rms of a trace's second column over a band, from its spectrum after start."""
    times = numpy.array([row[0] for row in rows])
    values = numpy.array([row[1] for row in rows])
    if times[-1] - start < 2 / low:
        raise LevelwakeError(f"the trace holds {times[-1] - start:g} s after {start:g} s, under two periods of "
                             f"{low:g} Hz")
    grid = numpy.arange(start, times[-1], step)
    samples = numpy.interp(grid, times, values)
    samples = samples - numpy.polyval(numpy.polyfit(grid, samples, 1), grid)
    spectrum = numpy.fft.rfft(samples)
    frequencies = numpy.fft.rfftfreq(len(samples), step)
    power = 2 * numpy.abs(spectrum) ** 2 * step / len(samples)
    inside = (frequencies >= low) & (frequencies <= high)
    if inside.sum() < 4:
        raise LevelwakeError(f"the spectrum has {int(inside.sum())} bins between {low:g} Hz and {high:g} Hz")
    return math.sqrt(float(power[inside].sum()) * (frequencies[1] - frequencies[0]))


def worst(figures):
    """The name and value of the largest figure, the same whatever the order they come in."""
    if not figures:
        raise LevelwakeError("no figure to pick the worst of")
    name = max(sorted(figures), key=lambda key: figures[key])
    return name, figures[name]


def noise_figures(folder):
    """Run the .noise deck; the input-referred density, its band and the sizing of the noise current at br."""
    _, (ac_path, noise_path) = run(Path(folder) / "noise", signoff_deck("benches/wur_noise.sp"),
                                   ["noise_ac.dat", "noise_out.dat"])
    ac_rows = read_trace(ac_path, 2)
    density = input_density(ac_rows, read_trace(noise_path, 1))
    high = band_edge(ac_rows)
    rms, current_density = band_noise(density, high)
    at_1k = math.sqrt(integrate([(f, d ** 2) for f, d, _ in density], 990, 1010) / 20)
    peak_hz, peak = worst({frequency: value for frequency, value, _ in density if BAND_LOW_HZ <= frequency <= high})
    amplitude = source_rms(current_density)
    return {"density_nv": at_1k * 1e9, "peak_nv": peak * 1e9, "peak_hz": peak_hz, "band_khz": high / 1e3,
            "rms_uv": rms * 1e6, "current_pa": amplitude * 1e12, "gain": ac_rows[0][1],
            "_high": high, "_rms": rms, "_amplitude": amplitude, "_transfer": ac_rows[0][2]}
