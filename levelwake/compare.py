"""Compare a bench's figures on the extracted netlist with the schematic and a hand value."""

import argparse
import re
import sys

from levelwake import LevelwakeError
from levelwake.hand import hand
from levelwake.signoff_sim import signoff_sim

LINE = re.compile(r"^(\S+) (\S+): (.*)$")
PAIR = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=([-+0-9.eE]+)$")


def parse(text, bench, corner):
    """Figures that `signoff sim` printed for one bench and corner."""
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != bench or match.group(2) != corner:
            continue
        figures = {}
        for item in match.group(3).split(","):
            pair = PAIR.match(item.strip())
            if not pair:
                raise LevelwakeError(f"cannot read {item.strip()!r} in the line {line.strip()!r}")
            figures[pair.group(1)] = float(pair.group(2))
        return figures
    raise LevelwakeError(f"no figures of bench {bench} at {corner} in the simulator's output")


def agree(name, first, second, tolerance):
    """Relative difference of two values, and whether it lies within the tolerance."""
    scale = max(abs(first), abs(second))
    if scale == 0:
        return 0.0, True
    difference = abs(first - second) / scale
    return difference, difference <= tolerance


def compare(extracted, schematic, expect, tolerance, hand_tolerance):
    """Lines of the comparison and whether every figure agrees."""
    lines, ok = [], True
    for name, hand in expect.items():
        for source, figures in (("extracted", extracted), ("schematic", schematic)):
            if name not in figures:
                raise LevelwakeError(f"the {source} run printed no figure {name}")
        difference, match = agree(name, extracted[name], schematic[name], tolerance)
        ok &= match
        lines.append(f"{name}: extracted {extracted[name]:.6g}, schematic {schematic[name]:.6g}, "
                     f"{100 * difference:.3f} % apart ({'within' if match else 'MISS, over'} {100 * tolerance:g} %)")
        difference, match = agree(name, extracted[name], hand, hand_tolerance)
        ok &= match
        lines.append(f"{name}: extracted {extracted[name]:.6g}, hand {hand:.6g}, "
                     f"{100 * difference:.3f} % apart ({'within' if match else 'MISS, over'} {100 * hand_tolerance:g} %)")
    return lines, ok


def simulate(config, bench, corner, schematic):
    output = signoff_sim([config, bench, "--corner", corner] + (["--schematic"] if schematic else []))
    return parse(output, bench, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levelwake.compare")
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--expect", action="append", default=[], metavar="FIGURE=VALUE",
                        help="a hand-calculated value of a figure")
    parser.add_argument("--hand", metavar="DEMO", help="take the hand values from levelwake.hand for this demo cell")
    parser.add_argument("--tolerance", type=float, default=0.01, help="extracted against schematic, relative")
    parser.add_argument("--hand-tolerance", type=float, default=0.05, help="extracted against hand, relative")
    args = parser.parse_args(argv)

    try:
        expect = {}
        for item in args.expect:
            name, _, value = item.partition("=")
            try:
                expect[name] = float(value)
            except ValueError:
                raise LevelwakeError(f"--expect needs FIGURE=VALUE, not {item!r}") from None
        if args.hand:
            expect.update(hand(args.hand))
        if not expect:
            raise LevelwakeError("give --hand DEMO or at least one --expect FIGURE=VALUE")
        extracted = simulate(args.config, args.bench, args.corner, schematic=False)
        schematic = simulate(args.config, args.bench, args.corner, schematic=True)
        lines, ok = compare(extracted, schematic, expect, args.tolerance, args.hand_tolerance)
    except LevelwakeError as error:
        print(f"levelwake.compare: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print("PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
