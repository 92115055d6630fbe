"""The signed-off netlist of wur, from signoff's extraction."""

import argparse
import re
import sys
from pathlib import Path

from levelwake import LevelwakeError

# Magic writes each npn13G2 with its drawn parameters only, so the kit's selft = 1 would come back on the
# extracted netlist while the schematic netlists every npn13G2 with selft = 0. A dummy with all four
# terminals on one net prints the kit's temperature limiting NaN under selft = 1.
HBT_LINE = re.compile(r"^(X\S+ \S+ \S+ \S+ \S+ npn13g2)((?: \w+=\S+)*)$", re.IGNORECASE)
SELF_HEATING = "selft=0"


def mark_hbts(text):
    """The netlist with selft=0 on every npn13G2 instance, and the count of instances marked."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise LevelwakeError("the extracted netlist has no title line")
    if not any(line.lower().startswith(".subckt wur ") for line in lines):
        raise LevelwakeError("the extracted netlist holds no .subckt wur")
    marked = 0
    found = []
    for number, line in enumerate(lines, 1):
        if re.search(r"\bnpn13g2\b", line, re.IGNORECASE):
            match = HBT_LINE.match(line)
            if not match:
                raise LevelwakeError(f"line {number} names npn13g2 in a form this script does not read: {line!r}")
            if re.search(r"\bselft=", match.group(2), re.IGNORECASE):
                raise LevelwakeError(f"line {number} already sets selft: {line!r}")
            line = f"{line} {SELF_HEATING}"
            marked += 1
        found.append(line)
    if not marked:
        raise LevelwakeError("the extracted netlist holds no npn13g2 instance")
    return "\n".join(found) + "\n", marked


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levelwake.blocks.extracted")
    parser.add_argument("source", type=Path, help="signoff's extraction, build/extracted/wur.spice")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        if not args.source.is_file():
            raise LevelwakeError(f"{args.source} is missing; run signoff extract signoff/wur.toml wur")
        text, marked = mark_hbts(args.source.read_text())
    except LevelwakeError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    title, rest = text.split("\n", 1)
    args.out.write_text(f"{title}\n* selft=0 added by python -m levelwake.blocks.extracted to {args.source}\n{rest}")
    print(f"extracted: {marked} npn13g2 instances set to selft=0 in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
