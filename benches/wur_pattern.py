"""Pattern bench of wur: the word at -25 dBm, decoded with no forced difference and with +2 mV and -2 mV."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from levelwake import LevelwakeError  # noqa: E402
from levelwake.bench.pattern import run_pattern  # noqa: E402
from levelwake.bench.rf import PATTERN_DBM  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run_pattern(folder, PATTERN_DBM, every_decoding=True, margin=True)
    except LevelwakeError as error:
        print(f"wur_pattern: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
