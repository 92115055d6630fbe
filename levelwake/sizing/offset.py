"""Pelgrom prediction of the detector's offset, referred to v(bd) - v(br)."""

import math
from dataclasses import dataclass, field

from levelwake import LevelwakeError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

UNITS_PER_SIDE = (64, 80, 96)
MIRROR_WIDTHS_UM = (2, 4, 8, 10)
MIRROR_LENGTHS_UM = (2, 4, 8)
MIRROR_RATIO = (7, 8)
ROW_LIMIT_UM = 150.0


@dataclass(frozen=True)
class Operating:
    """Currents and values of the detector that the offset depends on."""
    tail_a: float = 160e-9
    reference_a: float = 20e-9
    base_resistor_ohm: float = 0.5e6
    base_resistor_model: str = "rhigh"
    base_resistor_w_um: float = 0.5
    base_resistor_l_um: float = 21.25
    base_resistor_units: int = 8
    gain_width_um: float = 4.0
    gain_length_um: float = 1.0
    sink_width_um: float = 0.15
    sink_length_um: float = 8.0
    sink_stack: int = 2
    reference_width_um: float = 2.0
    reference_length_um: float = 8.0

    @property
    def ratio(self):
        return MIRROR_RATIO[1] / MIRROR_RATIO[0]

    def side_currents(self):
        """Collector currents of the driven and the replica side at the trip, where IA = k IB."""
        replica = self.tail_a / (1 + self.ratio)
        return self.ratio * replica, replica

    @property
    def sink_a(self):
        """The gain stage's sink, a weak-inversion copy of the reference scaled by W/L."""
        return self.reference_a * (self.sink_width_um / (self.sink_stack * self.sink_length_um)) / (
            self.reference_width_um / self.reference_length_um)


@dataclass(frozen=True)
class Budget:
    """The offset limit and what is kept aside from it, all in volts."""
    limit_v: float = 2e-3
    mean_v: float = 0.15e-3
    in_hand_v: float = 0.4e-3

    @property
    def sigma_v(self):
        return (self.limit_v - self.mean_v - self.in_hand_v) / 3


@dataclass(frozen=True)
class Size:
    width_um: float
    length_um: float
    units: int = 1

    @property
    def area_um2(self):
        return self.width_um * self.length_um * self.units

    def __str__(self):
        return f"{self.units} x W {self.width_um:g} um, L {self.length_um:g} um"


@dataclass
class Contributor:
    name: str
    sigma_v: dict = field(default_factory=dict)
    note: str = ""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def hbt_pair_sigma(units_per_side, area_sigma, temp_c):
    """Each instance draws its own area, so only the count of instances averages it."""
    if units_per_side < 1:
        raise LevelwakeError(f"a side needs at least one unit, not {units_per_side}")
    return thermal_voltage(temp_c) * area_sigma * math.sqrt(2 / units_per_side)


def device_variance(size, gm_id, mismatch):
    """Variance of one device's relative current at a fixed gate voltage."""
    area = size.area_um2
    if area <= 0:
        raise LevelwakeError(f"a device of {size} has no gate area")
    return ((gm_id * mismatch.vth_v_um) ** 2 / area + mismatch.beta_um ** 2 / area
            + (mismatch.width_m / (size.width_um * 1e-6)) ** 2 / size.units
            + (mismatch.length_m / (size.length_um * 1e-6)) ** 2 / size.units)


def current_mismatch(size, gm_id, mismatch):
    """Relative sigma of the difference of two equal devices' currents at equal gate voltage."""
    return math.sqrt(2 * device_variance(size, gm_id, mismatch))


def mirror_terms(width_um, length_um, gm_id, mismatch, temp_c, ratio=MIRROR_RATIO):
    """Threshold and current-factor parts of the mirror's offset, referred to the pair as VT dI/I.

    Each unit draws its own threshold and current factor, so the ratio of a group of a units to one of b
    units has the relative sigma of one unit times sqrt(1/a + 1/b).
    """
    area = width_um * length_um
    if area <= 0:
        raise LevelwakeError(f"a mirror unit of W {width_um} um, L {length_um} um has no gate area")
    groups = math.sqrt(sum(1 / count for count in ratio))
    scale = thermal_voltage(temp_c) * groups / math.sqrt(area)
    edges = math.sqrt((mismatch.width_m / (width_um * 1e-6)) ** 2 + (mismatch.length_m / (length_um * 1e-6)) ** 2)
    threshold = scale * gm_id * mismatch.vth_v_um
    factor = math.sqrt((scale * mismatch.beta_um) ** 2 + (thermal_voltage(temp_c) * groups * edges) ** 2)
    return threshold, factor


def resistor_unit(resistor, width_um, length_um):
    """Relative sigma of one resistor unit from its sheet, width and length deviations."""
    return math.sqrt(resistor["sheet"] ** 2 + (resistor["width_um"] / width_um) ** 2
                     + (resistor["length_um"] / length_um) ** 2)


def base_resistor_sigma(operating, resistor, beta):
    """Rb times the base current: each side's drop moves with its own Rb."""
    unit = resistor_unit(resistor, operating.base_resistor_w_um, operating.base_resistor_l_um)
    relative = math.sqrt(2) * unit / math.sqrt(operating.base_resistor_units)
    base_current = operating.tail_a / 2 / beta
    return base_current * operating.base_resistor_ohm * relative


def first_stage_gm(operating, temp_c):
    """Net current into cd per volt of v(bd) - v(br) at the trip.

    With a shared tail, dIA/dv = IA IB / (IT VT) and IB moves the other way, and the mirror returns k times
    the replica's change, so the net current is (1 + k) times the driven side's change.
    """
    driven, replica = operating.side_currents()
    return (1 + operating.ratio) * driven * replica / (operating.tail_a * thermal_voltage(temp_c))


def gain_stage_sigma(operating, gm_id_gain, gm_id_sink, gm_id_reference, mismatch, output_ohm, temp_c):
    """The gain stage's input-referred offset at cd, divided by the first stage's gain to v(bd) - v(br)."""
    gain = Size(operating.gain_width_um, operating.gain_length_um)
    sink = Size(operating.sink_width_um, operating.sink_length_um * operating.sink_stack)
    reference = Size(operating.reference_width_um, operating.reference_length_um)
    own = math.sqrt(device_variance(gain, gm_id_gain, mismatch.pmos)) / gm_id_gain
    sink_relative = math.sqrt(device_variance(sink, gm_id_sink, mismatch.nmos)
                              + device_variance(reference, gm_id_reference, mismatch.nmos))
    at_cd = math.sqrt(own ** 2 + (sink_relative / gm_id_gain) ** 2)
    first_gain = first_stage_gm(operating, temp_c) * output_ohm
    return at_cd / first_gain, at_cd, first_gain


def total(contributors, temp_c):
    return math.sqrt(sum(contributor.sigma_v[temp_c] ** 2 for contributor in contributors))


def largest(contributors, temp_c):
    """The contributor with the greatest sigma at a temperature; ties go to the first listed."""
    if not contributors:
        raise LevelwakeError("no contributor to choose from")
    best = contributors[0]
    for contributor in contributors[1:]:
        if contributor.sigma_v[temp_c] > best.sigma_v[temp_c]:
            best = contributor
    return best


def budget_met(sigma_v, budget):
    """|mean| + 3 sigma with the mean and the margin kept in hand, against the limit."""
    worst = budget.mean_v + 3 * sigma_v + budget.in_hand_v
    return worst <= budget.limit_v, worst


@dataclass
class Candidate:
    """One choice of array and mirror, with its layout area and its contributors."""
    units: int
    mirror: Size
    area_um2: float
    contributors: list
    met: bool = False
    worst_v: dict = field(default_factory=dict)


def judge(candidate, temps, budget):
    candidate.worst_v = {temp: budget_met(total(candidate.contributors, temp), budget)[1] for temp in temps}
    candidate.met = all(budget_met(total(candidate.contributors, temp), budget)[0] for temp in temps)
    return candidate


def least_area(candidates):
    """The candidate of least area among those that meet the budget; ties go to the first listed."""
    best = None
    for candidate in candidates:
        if candidate.met and (best is None or candidate.area_um2 < best.area_um2):
            best = candidate
    if best is None:
        raise LevelwakeError("no array and mirror among the candidates meets the offset budget at every "
                             "temperature")
    return best
