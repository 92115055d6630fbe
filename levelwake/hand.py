"""Hand calculations of the demo benches from the kit's sheet values."""

from fractions import Fraction

from levelwake import LevelwakeError
from levelwake.demos import REQUESTS
from levelwake.kit import tech_value
from levelwake.prim.args import parse_length


def _number(key):
    text = str(tech_value(key)).strip()
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}.get(text[-1:], 1.0)
    try:
        return float(text[:-1] if text[-1:] in "munpf" else text) * scale
    except ValueError:
        raise LevelwakeError(f"cannot read the kit's {key} = {text!r} as a number") from None


def mirror_ratios(request):
    """Each branch over the diode branch, by unit count."""
    terms = [int(term) for term in request["ratio"].split(":")]
    return {f"d{index}_d0": float(Fraction(term, terms[0])) for index, term in enumerate(terms) if index}


def resistor_kohm(request):
    """Sheet resistance times squares, and both contact ends, for each unit in series."""
    model = request["model"]
    width = parse_length(request["w"], "w", 1, 10 ** 9) * 1e-9
    length = parse_length(request["l"], "l", 1, 10 ** 9) * 1e-9
    unit = _number(f"{model}_rspec") * length / width + 2 * _number(f"{model}_rzspec") / width
    counts = {letter: request["pattern"].count(letter) for letter in "AB"}
    figures = {f"r{letter.lower()}_kohm": count * unit / 1000 for letter, count in counts.items()}
    figures["ratio_ab"] = figures["ra_kohm"] / figures["rb_kohm"]
    return figures


def mim_pf(request):
    """Area and perimeter capacitance of the kit's cmim, for each capacitor's units."""
    side = parse_length(request["unit"], "unit", 1, 10 ** 9) * 1e-9
    unit = _number("cmim_caspec") * side * side + _number("cmim_cpspec") * 4 * side
    figures = {f"c{'abcdefgh'[index]}_pf": count * unit * 1e12 for index, count in enumerate(request["units"])}
    figures["ratio_ab"] = figures["ca_pf"] / figures["cb_pf"]
    return figures


CALCULATIONS = {"mirror": mirror_ratios, "res_array": resistor_kohm, "cap_array": mim_pf}


def hand(demo):
    """Hand values of a demo cell's bench figures, by name."""
    if demo not in REQUESTS:
        raise LevelwakeError(f"no demo cell {demo}")
    request = REQUESTS[demo]
    if request["primitive"] not in CALCULATIONS:
        raise LevelwakeError(f"no hand calculation for a {request['primitive']}")
    return CALCULATIONS[request["primitive"]](request)
