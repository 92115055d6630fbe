"""Command line of the matching check."""

import argparse
import sys
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.check.matching import check
from levelwake.demos import REQUESTS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levelwake.check")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--dummies", type=int, help="dummies requested at each row end (default: the demo call's)")
    args = parser.parse_args(argv)

    failed = 0
    for path in args.gds:
        dummies = args.dummies
        if dummies is None:
            request = REQUESTS.get(Path(path).stem)
            if request is None or "dummies" not in request:
                print(f"levelwake.check: {path}: no requested dummy count; give --dummies", file=sys.stderr)
                failed += 1
                continue
            dummies = request["dummies"]
        try:
            report = check(path, dummies)
        except LevelwakeError as error:
            print(f"levelwake.check: {path}: {error}", file=sys.stderr)
            failed += 1
            continue
        failed += bool(report.misses)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
