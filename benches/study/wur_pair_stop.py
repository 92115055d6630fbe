"""The pair's ngspice stop and its mend"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from levelwake import LevelwakeError  # noqa: E402
from levelwake.kit import KIT, kit_root  # noqa: E402

SOURCE = ROOT / "benches" / "study" / "wur_pair_stop"
FOLDER = ROOT / "build" / "study" / "wur_pair_stop"

# The deck as signoff sim wrote it for sample 312230017 at 0 degC, with the kit under the root it ran at
TRAN = "tran 0.1u 63m 0 20u"
WRITTEN_ROOT = "/opt/pdk/"
STOP_S = 19.342e-3
STOP_WINDOW_S = 0.1e-3
STOP_DEVICE = "xdut.xpair.xa1"
END_S = 63e-3

# The gain stage as it stopped, and with the small MIM on g and the shorter sink of the mend
ANCHOR = "Xcsu vss su vss vss sg13_lv_nmos w=2u l=2u ng=1\n"
MEND = (("Xm7a g n m7 vss sg13_lv_nmos w=0.15u l=8u ", "Xm7a g n m7 vss sg13_lv_nmos w=0.15u l=1.2u "),
        ("Xm7b m7 n vss vss sg13_lv_nmos w=0.15u l=8u ", "Xm7b m7 n vss vss sg13_lv_nmos w=0.15u l=1.2u "),
        (ANCHOR, ANCHOR + "Xcg g vss cap_cmim w=2u l=2u\n"))
RUNS = {"as_built": ((), "stop"), "mended": (MEND, "finish")}

STOPPED = re.compile(r"Timestep too small; time = (\S+), timestep = (\S+): trouble with (\S+?):")


def deck_text(text, pdk_root):
    """The deck with its kit paths moved to pdk_root."""
    if text.count(TRAN) != 1:
        raise LevelwakeError(f"the deck holds '{TRAN}' {text.count(TRAN)} times, not once")
    if WRITTEN_ROOT not in text:
        raise LevelwakeError(f"the deck names no model under {WRITTEN_ROOT}")
    return text.replace(WRITTEN_ROOT, str(pdk_root).rstrip("/") + "/")


def cells_text(text, edits):
    """The block's cells with each edit made exactly once."""
    for old, new in edits:
        if text.count(old) != 1:
            raise LevelwakeError(f"the cells hold '{old.strip()}' {text.count(old)} times, not once")
        text = text.replace(old, new)
    return text


def spiceinit(kit):
    """The lines of signoff's start-up file for the kit, without its source path, which the deck does not use."""
    models = sorted((kit / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not models:
        raise LevelwakeError(f"{kit} has no OSDI models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in models]) + "\n"


def last_time(data):
    """The time of the last row of a wrdata file, or None for an empty or garbled one."""
    rows = data.strip().splitlines()
    if not rows:
        return None
    try:
        return float(rows[-1].split()[0])
    except (IndexError, ValueError):
        return None


def verdict(expect, log, data):
    """Whether a run did what it must, and a line that says what it did."""
    stops = STOPPED.findall(log)
    if expect == "stop":
        if len(stops) != 1:
            return False, f"expected one stop, found {len(stops)}"
        try:
            time_s = float(stops[0][0])
        except ValueError:
            return False, f"unreadable stop time {stops[0][0]!r}"
        line = f"stopped at {time_s * 1e3:.3f} ms on {stops[0][2]}"
        if stops[0][2] != STOP_DEVICE:
            return False, f"{line}, not on {STOP_DEVICE}"
        if abs(time_s - STOP_S) > STOP_WINDOW_S:
            return False, f"{line}, not within {STOP_WINDOW_S * 1e3:g} ms of {STOP_S * 1e3:g} ms"
        return True, line
    if expect != "finish":
        raise LevelwakeError(f"no verdict for {expect!r}")
    if stops or "aborted" in log:
        return False, "stopped: " + "; ".join(f"{time} s on {device}" for time, _, device in stops)
    if not re.search(r"^e_v\s*=\s*\S+", log, re.MULTILINE):
        return False, "the log holds no e_v measurement"
    end = last_time(data) if data is not None else None
    if end is None:
        return False, "offset.dat is missing, empty or garbled"
    if end < END_S * (1 - 1e-9):
        return False, f"offset.dat ends at {end * 1e3:.3f} ms, before {END_S * 1e3:g} ms"
    return True, f"finished at {end * 1e3:.3f} ms"


def prepare(name, edits):
    kit = kit_root()
    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "run.sp").write_text(deck_text((SOURCE / "run.sp").read_text(), kit.parent))
    (folder / "cells.spice").write_text(cells_text((SOURCE / "cells.spice").read_text(), edits))
    for stale in ("offset.dat", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="the pair's ngspice stop on the block as built and on its mend")
    parser.parse_args(argv)
    try:
        started = {}
        for name, (edits, expect) in RUNS.items():
            folder = prepare(name, edits)
            env = {"SPICE_USERINIT_DIR": str(folder), "PDK": KIT}
            print(f"wur_pair_stop: {name}, {len(edits)} edits of the cells, must {expect}", flush=True)
            log = open(folder / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, env=dict(os.environ, **env))
            started[name] = (process, log, folder, expect)
    except (LevelwakeError, OSError) as error:
        print(f"wur_pair_stop: {error}", file=sys.stderr)
        return 1

    # Judge each run from its log and data
    passed = True
    for name, (process, log, folder, expect) in started.items():
        process.wait()
        log.close()
        data = folder / "offset.dat"
        met, line = verdict(expect, (folder / "run.log").read_text(errors="replace"),
                            data.read_text() if data.is_file() else None)
        print(f"wur_pair_stop: {name}: {line}: {'as expected' if met else 'MISS'}", flush=True)
        passed &= met
    print("wur_pair_stop: PASS" if passed else "wur_pair_stop: FAIL", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
