"""Argument checks shared by the primitives."""

import re
from fractions import Fraction

from levelwake import LevelwakeError
from levelwake.kit import tech_value


def parse_length(value, name, minimum, maximum):
    """A length such as '1u' or '500n', in nanometres."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([un])", value) if isinstance(value, str) else None
    if not match:
        raise LevelwakeError(f"{name} must be a length with its unit, such as '1u' or '500n', not {value!r}")
    scale = 1000 if match.group(2) == "u" else 1
    nanometres = Fraction(match.group(1)) * scale
    if nanometres.denominator != 1 or nanometres % 5:
        raise LevelwakeError(f"{name} = {value} is off the kit's 5 nm grid")
    if not minimum <= nanometres <= maximum:
        raise LevelwakeError(f"{name} = {value} is outside the kit's range of {minimum} nm to {maximum} nm")
    return int(nanometres)


def kit_length(key):
    """A length limit from the kit's PCell table, such as kit_length('nmos_minW'), in nanometres."""
    text = str(tech_value(key)).replace(" ", "")
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([unm]?)", text)
    if not match:
        raise LevelwakeError(f"cannot read the kit's {key} = {text!r} as a length")
    scale = {"u": 1000, "n": 1, "m": 1000000, "": 10 ** 9}[match.group(2)]
    return int(Fraction(match.group(1)) * scale)


def check_name(name):
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise LevelwakeError(f"cell name must be an identifier, not {name!r}")


def centroids(rows):
    """Exact centroid of each letter, in pitches, from rows of letters (row 0 first)."""
    places = {}
    for row_index, row in enumerate(rows):
        for column, letter in enumerate(row):
            places.setdefault(letter, []).append((column, row_index))
    return {letter: (Fraction(sum(p[0] for p in spots), len(spots)), Fraction(sum(p[1] for p in spots), len(spots)))
            for letter, spots in places.items()}


def spread(counts, letters):
    """Letters in turn while each group has units left, so that the groups interleave."""
    left = list(counts)
    order = []
    while any(left):
        for index, count in enumerate(left):
            if count:
                order.append(letters[index])
                left[index] -= 1
    return "".join(order)
