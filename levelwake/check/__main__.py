"""Command line of the matching check."""

import argparse
import sys
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.check.matching import check
from levelwake.demos import REQUESTS
from levelwake.prim.cap_array import DUMMIES as CAP_DUMMIES, GUARD as CAP_GUARD
from levelwake.prim.mirror import DUMMIES as MIRROR_DUMMIES
from levelwake.prim.res_array import GUARD as RES_GUARD

# Dummies and guard of the primitives where a demo call takes no such argument or leaves its default
DEFAULTS = {"mirror": {"dummies": MIRROR_DUMMIES},
            "cap_array": {"dummies": CAP_DUMMIES, "guard": CAP_GUARD},
            "res_array": {"guard": RES_GUARD}}

# Guard names of the command line; none asks for an array without a ring
GUARDS = {"ptap": "ptap", "ntap": "ntap", "none": None}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levelwake.check")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--dummies", type=int, help="dummies requested at each row end (default: the demo call's)")
    parser.add_argument("--guard", choices=list(GUARDS),
                        help="guard ring requested, none for no ring (default: the demo call's)")
    parser.add_argument("--cell", help="check this cell of each GDS, an array placed in a block, instead of its top cell")
    args = parser.parse_args(argv)

    failed = 0
    for path in args.gds:
        demo = REQUESTS.get(Path(path).stem, {})
        request = dict(DEFAULTS.get(demo.get("primitive"), {}))
        request.update(demo)
        dummies = args.dummies if args.dummies is not None else request.get("dummies")
        if args.guard is not None:
            request["guard"] = GUARDS[args.guard]
        if dummies is None or "guard" not in request:
            print(f"levelwake.check: {path}: no requested dummy count or guard; give --dummies and --guard",
                  file=sys.stderr)
            failed += 1
            continue
        try:
            report = check(path, dummies, request["guard"], args.cell)
        except LevelwakeError as error:
            print(f"levelwake.check: {path}: {error}", file=sys.stderr)
            failed += 1
            continue
        failed += bool(report.misses)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
