"""KLU against the default sparse solver on the extracted netlist of wur"""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from levelwake import LevelwakeError  # noqa: E402
from levelwake.bench import pattern  # noqa: E402
from levelwake.bench.trips import reaches  # noqa: E402
from levelwake.kit import kit_root  # noqa: E402
from levelwake.ngspice import check_log  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SIGNOFF_RUN = Path("build/signoff/wur")
STUDY_RUN = Path("build/study/klu")
TABLE = Path("benches/study/wur_klu.csv")
KLU_CARD = ".option klu"
RUN_SECONDS = 4 * 3600

# bench, run folder under spec/, deck, and the decoding's forced difference (None for the offset bench)
CASES = (
    ("offset", "offset/typical_temp_0_sample_1", "run.sp", None),
    ("offset", "offset/typical_temp_60_sample_1", "run.sp", None),
    ("pattern", "pattern/fast_hot/minus", "deck.sp", -pattern.FORCED_MV),
    ("pattern", "pattern/fast_cold/minus", "deck.sp", -pattern.FORCED_MV),
)

# Limits that a real change of the solver would break
TOLERANCE_MV = 0.05
SUPPLY_FRACTION = 0.005
RIPPLE_MV = 0.5
LIMITS = {"errors": ("equal", 0), "wrong": ("equal", 0), "transitions": ("equal", 0),
          "rising_mv": ("mv", TOLERANCE_MV), "falling_mv": ("mv", TOLERANCE_MV), "offset_mv": ("mv", TOLERANCE_MV),
          "probed_mv": ("mv", TOLERANCE_MV), "idd_ua": ("fraction", SUPPLY_FRACTION),
          "ripple_mv": ("mv", RIPPLE_MV)}


def default_solver(deck):
    """The deck with its KLU card taken out, which must be there exactly once."""
    lines = deck.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip().lower() == KLU_CARD]
    if len(found) != 1:
        raise LevelwakeError(f"the deck holds {len(found)} lines '{KLU_CARD}', not one")
    lines[found[0]] = "* default sparse solver for the KLU study"
    return "\n".join(lines) + "\n"


def agrees(name, klu, default):
    """Whether one figure of the two solvers agrees within its limit."""
    if name not in LIMITS:
        raise LevelwakeError(f"the figure {name} has no limit")
    kind, limit = LIMITS[name]
    if kind == "equal":
        return klu == default
    if kind == "mv":
        return abs(klu - default) <= limit
    if not default > 0:
        raise LevelwakeError(f"{name} of the default solver is {default}, not positive")
    return abs(klu - default) <= limit * default


def compare(klu, default):
    """Rows of (figure, KLU, default, agrees) for every figure of both runs, which must name the same figures."""
    if set(klu) != set(default):
        raise LevelwakeError(f"the runs give different figures: {sorted(set(klu) ^ set(default))}")
    return [(name, klu[name], default[name], agrees(name, klu[name], default[name])) for name in sorted(klu)]


def points(log):
    found = re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log)
    if not found:
        raise LevelwakeError("the log gives no count of data rows")
    return int(found[-1])


def run_case(job):
    """Run one case under one solver in a copy of signoff's run folder; return its figures, time and points."""
    bench, source, deck_name, force, solver = job
    origin = SIGNOFF_RUN / "spec" / source
    folder = STUDY_RUN / source.replace("/", "_") / solver
    if not (origin / deck_name).is_file():
        raise LevelwakeError(f"{origin / deck_name} is missing: run signoff run signoff/wur.toml first")
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(origin, folder)
    deck = (folder / deck_name).read_text()
    (folder / deck_name).write_text(default_solver(deck) if solver == "default" else deck)
    for stale in ("offset.dat", "pattern.dat", "run.log", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)

    # Run as signoff ran it: its .spiceinit, one thread
    environment = dict(os.environ, HOME=str((SIGNOFF_RUN / "spice").resolve()), OMP_NUM_THREADS="1",
                       PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent))
    print(f"klu study: {source} on the {solver} solver", flush=True)
    started = time.time()
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=RUN_SECONDS)
    seconds = time.time() - started
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise LevelwakeError(f"ngspice failed in {folder} (exit {result.returncode})")
    check_log(log, folder)

    if bench == "offset":
        temp = re.search(r"_temp_(-?\d+)_", source).group(1)
        post = subprocess.run([sys.executable, str(ROOT / "benches" / "wur_offset.py")], capture_output=True,
                              text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temp))
        if post.returncode != 0:
            raise LevelwakeError(f"the offset post failed in {folder}: {post.stderr.strip()}")
        printed = dict(re.findall(r"^(\w+) = (\S+)$", post.stdout, re.M))
        figures = {name: float(printed[name]) for name in ("rising_mv", "falling_mv", "offset_mv")}
    else:
        stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
        rows = reaches(pattern.read_pattern(folder / "pattern.dat"), stop, f"the decoding in {folder}")
        bits = pattern.frame()
        start = pattern.frame_start()
        found = pattern.decode(rows, bits, start)
        figures = {name: found[name] for name in ("errors", "wrong", "transitions")}
        figures["probed_mv"] = pattern.average(rows, 4, start, pattern.WORD_START_S) * 1e3
        figures["idd_ua"] = pattern.average(rows, 2, pattern.WORD_START_S,
                                            pattern.WORD_START_S + pattern.WORD_BITS * pattern.BIT_S) * 1e6
        figures["ripple_mv"] = pattern.ripple(rows, bits, start) * 1e3
        pattern.check_force(source, figures["probed_mv"], force)
    print(f"klu study: {source} on the {solver} solver took {seconds:.0f} s", flush=True)
    return source, solver, figures, seconds, points(log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/study/wur_klu.py")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    jobs = [case + (solver,) for case in CASES for solver in ("klu", "default")]
    try:
        with ProcessPoolExecutor(args.jobs) as pool:
            results = list(pool.map(run_case, jobs))
        found = {(source, solver): (figures, seconds, count) for source, solver, figures, seconds, count in results}
        rows = []
        for _, source, _, _ in CASES:
            klu, default = found[(source, "klu")], found[(source, "default")]
            for name, a, b, same in compare(klu[0], default[0]):
                rows.append({"case": source, "figure": name, "klu": a, "default": b, "agrees": int(same)})
            for name, index in (("seconds", 1), ("points", 2)):
                rows.append({"case": source, "figure": name, "klu": klu[index], "default": default[index],
                             "agrees": ""})
    except LevelwakeError as error:
        print(f"wur_klu: {error}", file=sys.stderr)
        return 1

    # Write the table and say whether every figure agrees
    with TABLE.open("w", newline="") as stream:
        stream.write("# Written by benches/study/wur_klu.py from a signoff run of wur on its extracted netlist\n")
        writer = csv.DictWriter(stream, fieldnames=["case", "figure", "klu", "default", "agrees"])
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['case']:40} {row['figure']:12} {row['klu']!s:>14} {row['default']!s:>14} {row['agrees']}")
    missed = [row for row in rows if row["agrees"] == 0]
    print("KLU agrees with the default solver" if not missed else f"KLU differs in {len(missed)} figures")
    return 0 if not missed else 1


if __name__ == "__main__":
    sys.exit(main())
