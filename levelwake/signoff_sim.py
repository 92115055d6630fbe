"""Run `signoff sim` and hand back what it printed."""

import subprocess

from levelwake import LevelwakeError

TIMEOUT = 3600


def signoff_sim(arguments):
    """stdout of `signoff sim ARGUMENTS`; a missing tool, a time-out or a failed run raises."""
    command = ["signoff", "sim", *arguments]
    print(" ".join(command), flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise LevelwakeError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LevelwakeError(f"{' '.join(command)} did not finish within {TIMEOUT} s") from None
    if result.returncode != 0:
        raise LevelwakeError(f"{' '.join(command)} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout
