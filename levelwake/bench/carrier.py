"""Carrier equivalence of wur."""

import math
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.bench.idle import DEAD_SUPPLY_A
from levelwake.bench.rf import DERATING_DB, PATTERN_DBM, derated, open_circuit_peak, shift_mv


def numbers(path, count):
    """The fields of the one line of a small wrdata file, as finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise LevelwakeError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 1:
        raise LevelwakeError(f"{path} holds {len(lines)} lines, not one")
    fields = lines[0].split()
    if len(fields) != count:
        raise LevelwakeError(f"{path} has {len(fields)} fields, not {count}: {lines[0]!r}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise LevelwakeError(f"{path} is not numeric: {lines[0]!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise LevelwakeError(f"{path} holds a value that is not finite: {lines[0]!r}")
    return values


def read_point(path, frequency):
    """Junction amplitude per volt of source and input impedance from the .ac file of one carrier."""
    values = numbers(path, 6)
    scales, (junction, zin_re, zin_im) = values[0::2], values[1::2]
    if not all(math.isclose(scale, frequency, rel_tol=1e-6) for scale in scales):
        raise LevelwakeError(f"{path} is at {scales[0]:g} Hz, not at {frequency:g} Hz")
    if junction <= 0:
        raise LevelwakeError(f"{path} gives a junction amplitude of {junction:g} per volt")
    return {"junction": junction, "zin_re": zin_re, "zin_im": zin_im}


def read_supply(path):
    """Supply current in A and supply in V at the operating point."""
    values = numbers(path, 4)
    return values[1], values[3]


def running(idd, limit=DEAD_SUPPLY_A):
    """The supply current of a started block; one under the limit means .op found the dead state."""
    if idd < limit:
        raise LevelwakeError(f"the operating point draws {idd * 1e9:.3g} nA, under {limit * 1e9:.3g} nA: "
                             "the reference is in its zero-current state")
    return idd


def carrier_figures(rf, sim, temp_c, power_dbm=PATTERN_DBM, decibels=DERATING_DB):
    """The detector's signal at 2.4 GHz and full power against that at the simulation carrier, derated."""
    source = open_circuit_peak(power_dbm)
    amplitude_rf = rf["junction"] * source
    amplitude_sim = sim["junction"] * derated(source, decibels)
    shift_rf = shift_mv(amplitude_rf, temp_c)
    shift_sim = shift_mv(amplitude_sim, temp_c)
    if shift_sim <= 0:
        raise LevelwakeError(f"the simulation carrier gives no shift from {amplitude_sim * 1e3:g} mV")
    return {"junction_rf": rf["junction"], "junction_sim": sim["junction"],
            "amplitude_rf_mv": amplitude_rf * 1e3, "amplitude_sim_mv": amplitude_sim * 1e3,
            "shift_rf_mv": shift_rf, "shift_sim_mv": shift_sim, "ratio": shift_rf / shift_sim,
            "zin_re_ohm": rf["zin_re"], "zin_im_ohm": rf["zin_im"], "derating_db": decibels}
