"""Run the kit's PCells in KLayout and keep the device cells."""

import fcntl
import hashlib
import json
import os
import subprocess
import tempfile
import time
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.kit import PCELL_LIBRARY, TECHNOLOGY, klayout_path

SCRIPT = Path(__file__).with_name("pcell_klayout.py")
TIMEOUT = 600

# The kit's PCell library writes and deletes /tmp/via_stack_code_pre.py each time it loads, so two
# KLayout runs at once can lose it. Every run takes this lock, whichever process starts it.
LOCK = Path(tempfile.gettempdir()) / "levelwake_klayout_pcells.lock"


class PcellRunner:
    """Makes device cells in one worker's run folder and reuses those already made there."""

    def __init__(self, run_dir):
        self.run_dir = Path(run_dir)
        self.seconds = 0.0
        self.runs = 0

    def key(self, pcell, params):
        for name, value in params.items():
            if not isinstance(value, str):
                raise LevelwakeError(f"PCell parameter {name} must be given as a string, not {value!r}")
        text = json.dumps([pcell, sorted(params.items())])
        return f"{pcell}_{hashlib.sha1(text.encode()).hexdigest()[:10]}"

    def gds(self, pcell, params):
        """Path of a GDS whose one cell is the device, named by its parameters."""
        return self.make([(pcell, params)])[0]

    def make(self, requests):
        pending = []
        paths = []
        for pcell, params in requests:
            name = self.key(pcell, params)
            path = self.run_dir / "pcells" / f"{name}.gds"
            paths.append(path)
            if not path.is_file() and all(item["gds"] != str(path) for item in pending):
                pending.append({"pcell": pcell, "params": params, "cell": name, "gds": str(path)})
        if pending:
            self._run(pending)
        return paths

    def _run(self, pending):
        folder = self.run_dir / "pcells"
        folder.mkdir(parents=True, exist_ok=True)
        spec = folder / f"request_{os.getpid()}_{self.runs}.json"
        spec.write_text(json.dumps({"library": PCELL_LIBRARY, "technology": TECHNOLOGY, "cells": pending}))
        environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path()))

        # Run KLayout headless on the kit's PCell library
        start = time.monotonic()
        try:
            with open(LOCK, "a") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"spec={spec}"],
                                        env=environment, capture_output=True, text=True, timeout=TIMEOUT)
        except FileNotFoundError:
            raise LevelwakeError("klayout is not on PATH; the kit's PCells need it") from None
        except subprocess.TimeoutExpired:
            raise LevelwakeError(f"klayout did not finish the PCells within {TIMEOUT} s") from None
        finally:
            self.seconds += time.monotonic() - start
            self.runs += 1
        missing = [item["cell"] for item in pending if not Path(item["gds"]).is_file()]
        if result.returncode != 0 or missing:
            tail = (result.stdout + result.stderr).strip().splitlines()[-15:]
            raise LevelwakeError("the kit's PCells failed for " + ", ".join(missing or ["the request"])
                                 + ":\n" + "\n".join(tail))
