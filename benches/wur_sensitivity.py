"""Sensitivity bench of wur: the pattern bench's word at -29 dBm."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from levelwake import LevelwakeError  # noqa: E402
from levelwake.bench.pattern import run_pattern  # noqa: E402
from levelwake.bench.rf import SENSITIVITY_DBM  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        # Decode with +2 mV and -2 mV only once the word comes through with none
        run_pattern(folder, SENSITIVITY_DBM, every_decoding=False, margin=False)
    except LevelwakeError as error:
        print(f"wur_sensitivity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
