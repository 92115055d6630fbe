"""RF drive of wur: the source, the simulation carrier and the detector's shift."""

import math

import numpy

from levelwake import LevelwakeError
from levelwake.bench.trips import BOLTZMANN_Q

SOURCE_OHM = 50.0
RF_HZ = 2.4e9
CARRIER_HZ = 1e6
PATTERN_DBM = -25.0
SENSITIVITY_DBM = -29.0

# The pattern and sensitivity benches drive the simulation carrier this much below the stated power.
# benches/wur_carrier.sp shows that the 2.4 GHz shift at full power is still the larger at every corner.
DERATING_DB = 0.5


def open_circuit_peak(power_dbm, ohm=SOURCE_OHM):
    """Open-circuit peak voltage of a source of this available power and resistance, sqrt(8 R P)."""
    if not math.isfinite(power_dbm) or ohm <= 0:
        raise LevelwakeError(f"no source of {power_dbm} dBm behind {ohm} ohm")
    return math.sqrt(8 * ohm * 1e-3 * 10 ** (power_dbm / 10))


def derated(amplitude, decibels=DERATING_DB):
    return amplitude * 10 ** (-decibels / 20)


def thermal_voltage(temp_c):
    return BOLTZMANN_Q * (temp_c + 273.15)


def shift_mv(junction_amplitude, temp_c):
    """The detector's signal VT ln I0(A/VT) for a junction amplitude A in V, in mV."""
    if junction_amplitude < 0 or not math.isfinite(junction_amplitude):
        raise LevelwakeError(f"a junction amplitude of {junction_amplitude} V has no shift")
    thermal = thermal_voltage(temp_c)
    return 1000 * thermal * math.log(float(numpy.i0(junction_amplitude / thermal)))
