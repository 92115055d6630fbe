"""Pelgrom prediction of the detector's offset, referred to det - ref."""

import math
from dataclasses import dataclass, field

from levelwake import LevelwakeError
from levelwake.sizing.sweep import LENGTHS_UM, gm_id_at

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

UNITS_PER_SIDE = (48, 64, 80, 96)
WIDTHS_UM = (0.5, 1, 2, 4, 8)
UNIT_COUNTS = (1, 2, 4, 8, 16, 32)


@dataclass(frozen=True)
class Operating:
    """Currents and values of the detector that the offset depends on."""
    sink_a: float = 30e-9
    comparator_a: float = 25e-9
    base_resistor_ohm: float = 500e3
    base_resistor_model: str = "rhigh"
    base_resistor_w_um: float = 0.5
    base_resistor_l_um: float = 10.0
    base_resistor_units: int = 38


@dataclass(frozen=True)
class Budget:
    """The offset limit and what the plan keeps aside from it, all in volts."""
    limit_v: float = 2e-3
    mean_v: float = 0.15e-3
    in_hand_v: float = 0.4e-3
    others_v: float = 0.15e-3

    @property
    def sigma_v(self):
        return (self.limit_v - self.mean_v - self.in_hand_v) / 3


@dataclass
class Size:
    width_um: float
    length_um: float
    units: int

    @property
    def area_um2(self):
        return self.width_um * self.length_um * self.units

    def __str__(self):
        return f"{self.units} x W {self.width_um:g} um, L {self.length_um:g} um"


@dataclass
class Contributor:
    name: str
    sigma_v: dict = field(default_factory=dict)
    size: object = None
    note: str = ""
    met: bool = True


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def hbt_pair_sigma(units_per_side, area_sigma, temp_c):
    """Each instance draws its own area, so only the count of instances averages it."""
    if units_per_side < 1:
        raise LevelwakeError(f"a side needs at least one unit, not {units_per_side}")
    return thermal_voltage(temp_c) * area_sigma * math.sqrt(2 / units_per_side)


def current_mismatch(size, gm_id, mismatch):
    """Relative sigma of the difference of two devices' currents at equal gate voltage."""
    area = size.area_um2
    parts = ((gm_id * mismatch.vth_v_um / math.sqrt(area)) ** 2 + (mismatch.beta_um / math.sqrt(area)) ** 2
             + (mismatch.width_m / (size.width_um * 1e-6)) ** 2 / size.units
             + (mismatch.length_m / (size.length_um * 1e-6)) ** 2 / size.units)
    return math.sqrt(2 * parts)


def largest(contributors, temp_c):
    """The contributor with the greatest sigma at a temperature; ties go to the first listed."""
    if not contributors:
        raise LevelwakeError("no contributor to choose from")
    best = contributors[0]
    for contributor in contributors[1:]:
        if contributor.sigma_v[temp_c] > best.sigma_v[temp_c]:
            best = contributor
    return best


def total(contributors, temp_c):
    return math.sqrt(sum(contributor.sigma_v[temp_c] ** 2 for contributor in contributors))


def budget_met(sigma_v, budget):
    """|mean| + 3 sigma with the mean and the margin kept in hand, against the limit."""
    worst = budget.mean_v + 3 * sigma_v + budget.in_hand_v
    return worst <= budget.limit_v, worst


def _pick(name, sigma_of, share_v, temps):
    """The smallest gate area whose sigma stays within its share at every temperature, else the lowest sigma."""
    best, best_sigma, closest, closest_sigma = None, None, None, None
    for length in LENGTHS_UM:
        for width in WIDTHS_UM:
            for units in UNIT_COUNTS:
                size = Size(width, length, units)
                try:
                    sigmas = {temp: sigma_of(size, temp) for temp in temps}
                except LevelwakeError:
                    continue
                worst = max(sigmas.values())
                if worst <= share_v and (best is None or size.area_um2 < best.area_um2):
                    best, best_sigma = size, sigmas
                if closest is None or worst < max(closest_sigma.values()):
                    closest, closest_sigma = size, sigmas
    if closest is None:
        raise LevelwakeError(f"no size in the search has a gm/ID table point for {name}")
    if best is None:
        return Contributor(name, closest_sigma, closest, met=False)
    return Contributor(name, best_sigma, best)


def predict(tables, beta, mismatch, temps, operating=Operating(), budget=Budget(), units_per_side=None):
    """Every contributor of the offset at each temperature, with the sizes picked for the budget.

    tables(device, length_um, temp_c) gives the gm/ID table of a device and beta(temp_c) the current
    gain of an npn13G2 unit at its share of the sink current.
    """
    share = budget.others_v / math.sqrt(3)
    gm_id = {}

    def gm_of(device, size, current, temp):
        key = (device, size.length_um, temp, round(current / (size.width_um * size.units), 18))
        if key not in gm_id:
            gm_id[key] = gm_id_at(tables(device, size.length_um, temp), current / (size.width_um * size.units))
        return gm_id[key]

    def sink(size, temp):
        ratio = current_mismatch(size, gm_of("nmos", size, operating.sink_a, temp), mismatch.nmos)
        return thermal_voltage(temp) * ratio

    def input_pair(size, temp):
        gm = gm_of("pmos", size, operating.comparator_a, temp)
        return current_mismatch(size, gm, mismatch.pmos) / gm

    def load(size, temp, pair):
        gm_load = gm_of("nmos", size, operating.comparator_a, temp)
        gm_pair = gm_of("pmos", pair, operating.comparator_a, temp)
        return current_mismatch(size, gm_load, mismatch.nmos) / gm_pair

    sink_term = _pick("sink mirror", sink, share, temps)
    pair_term = _pick("comparator input pair", input_pair, share, temps)
    load_term = _pick("comparator load", lambda size, temp: load(size, temp, pair_term.size), share, temps)
    sink_term.note = f"NMOS, {operating.sink_a * 1e9:g} nA a side, output-referred as VT dI/I"
    pair_term.note = f"PMOS, {operating.comparator_a * 1e9:g} nA a device, input-referred"
    load_term.note = f"NMOS mirror, {operating.comparator_a * 1e9:g} nA a device, referred through the pair's gm"

    # Base resistors: each unit of a rhigh chain draws its own sheet, width and length deviation
    resistor = mismatch.resistors[operating.base_resistor_model]
    unit = math.sqrt(resistor["sheet"] ** 2 + (resistor["width_um"] / operating.base_resistor_w_um) ** 2
                     + (resistor["length_um"] / operating.base_resistor_l_um) ** 2)
    relative = math.sqrt(2) * unit / math.sqrt(operating.base_resistor_units)
    resistors = Contributor("base resistors x base current", {},
                            note=f"{operating.base_resistor_model}, {operating.base_resistor_ohm / 1e3:g} kohm "
                                 f"of {operating.base_resistor_units} units a side")
    base = Contributor("base-current mismatch", {},
                       note="the kit draws no beta mismatch, so only the sink mismatch moves the base current")
    for temp in temps:
        base_current = operating.sink_a / (beta(temp) + 1)
        resistors.sigma_v[temp] = base_current * operating.base_resistor_ohm * relative
        sink_ratio = sink_term.sigma_v[temp] / thermal_voltage(temp)
        base.sigma_v[temp] = base_current * operating.base_resistor_ohm * sink_ratio

    others = [sink_term, pair_term, load_term, resistors, base]
    choices = [units_per_side] if units_per_side else list(UNITS_PER_SIDE)
    for count in choices:
        pair = Contributor("HBT pair", {temp: hbt_pair_sigma(count, mismatch.hbt_area, temp) for temp in temps},
                           Size(0, 0, count), f"{count} npn13G2 units a side, {mismatch.hbt_area:g} area sigma each")
        everything = [pair] + others
        if all(budget_met(total(everything, temp), budget)[0] for temp in temps) or count == choices[-1]:
            return everything
    raise LevelwakeError("internal: no unit count tried")
