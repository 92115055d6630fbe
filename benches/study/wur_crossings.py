"""Crossings of wur's corners, run once outside CI"""

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from levelwake import LevelwakeError  # noqa: E402

CONFIG = "signoff/wur_crossings.toml"
BLOCK = "signoff/wur.toml"
LIMITS = "signoff/wur.limits.toml"
NETLIST = "build/wur.spice"
OUT = "build/crossings"
RST = "doc/crossings.rst"
CORES = "0-4"
JOBS = 5

# Rows judged at every crossing, and the rows left out with the reason
ROWS = ("supply_current", "supply_current_idle", "pattern_errors", "no_toggle", "signal_margin", "idle_margin",
        "carrier_equivalence", "noise_model", "startup", "offset")
LEFT_OUT = {
    "no_toggle_mismatch": "the figure of no_toggle in mismatch samples, and a crossing runs no mismatch",
    "core_width": "the block has no layout yet",
    "core_height": "the block has no layout yet",
}

SUMMARY_WORD = re.compile(r"([A-Za-z_]\w*)=(\S+)")
MORE = re.compile(r" and \d+ more$")
ROW_LINE = re.compile(r"^row ([\w.+-]+), (met|missed|not measured)\b")


def crossings(path=CONFIG):
    """The corners that the crossings file itself adds, in its order."""
    text = (ROOT / path).read_text()
    found = tomllib.loads(text).get("corner", [])
    if not found:
        raise LevelwakeError(f"{path} adds no corner")
    for corner in found:
        missing = [key for key in ("name", "process", "res", "cap", "hbt", "vdd", "temp") if key not in corner]
        if missing:
            raise LevelwakeError(f"the corner {corner.get('name', '?')} of {path} has no {', '.join(missing)}")
    return found


def read_rows(text, names=ROWS, left_out=LEFT_OUT):
    """The figure and limits of each named row of a limits file; a non-stretch row that is neither named nor
    left out with a reason fails, so that a new row is not skipped unseen."""
    rows = {row.get("name"): row for row in tomllib.loads(text).get("spec", [])}
    unknown = [name for name, row in rows.items() if not row.get("stretch") and name not in names
               and name not in left_out]
    if unknown:
        raise LevelwakeError(f"the rows {', '.join(unknown)} are neither judged at the crossings nor left out")
    found = {}
    for name in names:
        row = rows.get(name)
        if row is None:
            raise LevelwakeError(f"the specification has no row {name}")
        figure = row.get("figure", "")
        bench, _, quantity = figure.partition(".")
        if not bench or not quantity:
            raise LevelwakeError(f"the row {name} has the figure {figure!r}, not BENCH.NAME")
        if row.get("min") is None and row.get("max") is None:
            raise LevelwakeError(f"the row {name} has no limit")
        found[name] = {"bench": bench, "quantity": quantity, "min": row.get("min"), "max": row.get("max"),
                       "unit": row.get("unit", ""), "samples": row.get("samples", 0)}
    return found


def bench_minutes(text):
    """Each bench's time bound in minutes, from the block's configuration."""
    return {bench["name"]: bench.get("minutes", 30) for bench in tomllib.loads(text).get("bench", [])}


def run_order(rows, minutes):
    """The benches that give the rows' figures, longest first."""
    benches = list(dict.fromkeys(row["bench"] for row in rows.values()))
    unknown = [bench for bench in benches if bench not in minutes]
    if unknown:
        raise LevelwakeError(f"no bench {', '.join(unknown)} in {BLOCK}")
    return sorted(benches, key=lambda bench: -minutes[bench])


def sim_command(corner, bench, folder, cores=CORES):
    return ["taskset", "-c", cores, "signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic",
            "--samples", "0", "-j", "1", "--out", str(folder)]


def read_summary(stdout, bench, corner):
    """The figures that signoff sim printed for one bench at one corner, as strings by name.

    A run that stopped prints its fault in place of the figures, and that raises."""
    label = f"{bench} {corner}: "
    lines = [line[len(label):] for line in stdout.splitlines() if line.startswith(label)]
    if len(lines) != 1:
        raise LevelwakeError(f"signoff sim printed {len(lines)} lines for {bench} at {corner}, not one")
    text = MORE.sub("", lines[0].strip())
    words = text.split(", ")
    matched = [SUMMARY_WORD.fullmatch(word) for word in words]
    if not text or not all(matched):
        raise LevelwakeError(f"{bench} stopped at {corner}: {lines[0].strip()}")
    return {match[1]: match[2] for match in matched}


def read_statuses(stdout):
    """signoff's own word on each row it judged: met, missed or not measured."""
    return {match[1]: match[2] for match in map(ROW_LINE.match, stdout.splitlines()) if match}


def read_values(text):
    """The values of values.csv by (row, where)."""
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise LevelwakeError(f"values.csv has the columns {reader.fieldnames}, not row, where and value")
    found = {}
    for row in reader:
        found.setdefault((row["row"], row["where"]), []).append(row["value"])
    return found


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LevelwakeError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise LevelwakeError(f"{what} is {text!r}, not a number")
    return value


def figure(name, row, corner, summary, values):
    """A row's figure at a corner: signoff's value in values.csv, or for a mismatch row, which --samples 0
    leaves out of values.csv, the nominal figure that signoff sim printed."""
    found = values.get((name, corner))
    if found is not None:
        if len(found) != 1:
            raise LevelwakeError(f"values.csv holds {len(found)} values of {name} at {corner}, not one")
        return number(found[0], f"the value of {name} at {corner} in values.csv")
    if row["samples"] and row["quantity"] in summary:
        return number(summary[row["quantity"]], f"{row['bench']}.{row['quantity']} at {corner}")
    raise LevelwakeError(f"no figure {row['bench']}.{row['quantity']} of the row {name} at {corner}")


def judge(value, row):
    """Whether a figure holds the row's limits."""
    return (row["min"] is None or value >= row["min"]) and (row["max"] is None or value <= row["max"])


def margin(value, row):
    """How far a figure lies inside its row's nearer limit, in the row's unit; negative outside."""
    return min(sign * (value - bar) for sign, bar in ((1, row["min"]), (-1, row["max"])) if bar is not None)


def closest(results, rows, corners):
    """For each row, the crossing whose figure lies nearest its limit, the first in crossing order on a tie."""
    found = []
    for name, row in rows.items():
        judged = [(corner, results[(corner, name)][0]) for corner in corners if (corner, name) in results]
        if judged:
            corner, value = min(judged, key=lambda pair: margin(pair[1], row))
            found.append((name, corner, value))
    return found


def limit_text(row):
    low, high = row["min"], row["max"]
    unit = f" {row['unit']}" if row["unit"] else ""
    if low is not None and high is not None:
        return f"{low:g}{unit}" if low == high else f"{low:g} to {high:g}{unit}"
    return f"at least {low:g}{unit}" if low is not None else f"at most {high:g}{unit}"


def read_run(record, bench, corner, rows):
    """The judged figures of one finished run of signoff sim, from what it printed and left."""
    if record is None:
        raise LevelwakeError(f"{bench} at {corner} was not run")
    try:
        summary = read_summary(record["stdout"], bench, corner)
    except LevelwakeError as error:
        said = record.get("stderr", "").strip().splitlines()
        raise LevelwakeError(str(error) + (f" (stderr: {said[-1]})" if said else "")) from None
    if record["returncode"] not in (0, 1):
        raise LevelwakeError(f"signoff sim of {bench} at {corner} exited with {record['returncode']}")
    path = ROOT / record["folder"] / "spec" / "values.csv"
    if not path.is_file():
        raise LevelwakeError(f"signoff sim of {bench} at {corner} left no {path}")
    values = read_values(path.read_text())
    statuses = read_statuses(record["stdout"])
    judged = {}
    for name, row in rows.items():
        if row["bench"] != bench:
            continue
        value = figure(name, row, corner, summary, values)
        met = judge(value, row)
        said = statuses.get(name)
        if said is not None and said != ("met" if met else "missed"):
            raise LevelwakeError(f"signoff says {name} {said} at {corner}, against {value:g} ({limit_text(row)})")
        judged[name] = (value, met)
    return judged


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise LevelwakeError(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "diff", "--name-only", "HEAD"], cwd=ROOT, capture_output=True,
                             text=True).stdout.split()
    shown = ", ".join(changed[:8]) + (f" and {len(changed) - 8} more" if len(changed) > 8 else "")
    return head.stdout.strip() + (f" with uncommitted changes to {shown}" if changed else "")


def run_one(corner, bench, out, cores, made):
    """One signoff sim of a bench at a corner in its own folder, kept as a record beside it."""
    folder = out / corner / bench
    command = sim_command(corner, bench, folder, cores)
    print(f"wur_crossings: start {bench} at {corner}", flush=True)
    started = time.time()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        print(f"wur_crossings: {bench} at {corner} did not start: {error}", file=sys.stderr, flush=True)
        return None
    record = dict(made, command=shlex.join(command), folder=os.path.relpath(folder, ROOT), returncode=result.returncode,
                  started=started, seconds=time.time() - started, stdout=result.stdout, stderr=result.stderr)
    (out / corner / f"{bench}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"wur_crossings: done {bench} at {corner} in {record['seconds']:.0f} s, exit {result.returncode}",
          flush=True)
    return record


def read_record(out, corner, bench):
    path = out / corner / f"{bench}.json"
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError:
        raise LevelwakeError(f"{path} is garbled") from None


def schematic_copies(records):
    """The sha256 of the schematic netlist that each run's signoff copied, which must be one."""
    paths = [ROOT / record["folder"] / "netlists" / "wur.schematic.spice" for record in records]
    found = {sha256(path) for path in paths if path.is_file()}
    if len(found) > 1:
        raise LevelwakeError(f"the runs used {len(found)} different netlists")
    return found.pop() if found else ""


def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return text + [rule, ""]


def report(corners, benches, rows, results, faults, records, command, head, netlist, copied):
    made = sorted({record.get("script", "") for record in records.values()} - {command, ""})
    title = "Crossings of wur"
    text = [title, "=" * len(title), "",
            "The crossings pair each process corner of the specification with the supply, temperature or passives "
            "of another. Every row with a figure is simulated once at each crossing on the schematic, with no "
            "mismatch, and judged against its limits in ``signoff/wur.limits.toml``. The offset row takes the "
            "nominal trip. A crossing that stops the block or misses a row must be kept as a corner of "
            "``signoff/wur.toml`` or listed in ``signoff/pending``.", "",
            f"This file is written by ``{command}``"
            + "".join(f" from the runs of ``{script}``" for script in made)
            + ", which made one ``signoff sim`` of each bench at each crossing "
            f"(``{shlex.join(sim_command('CROSSING', 'BENCH', Path(OUT) / 'CROSSING' / 'BENCH'))}``). "
            f"It was run on commit {head}, on ``{NETLIST}`` with sha256 ``{netlist}``"
            + (f", of which every run simulated signoff's copy without its comments, sha256 ``{copied}``"
               if copied else "")
            + ". Do not edit it by hand. "
            "You can write it again from the kept runs in ``build/crossings`` with ``--read``.", "",
            "Rows that are not judged here: " + ", ".join(f"{name} ({reason})" for name, reason in LEFT_OUT.items())
            + ", and every stretch row, so the sensitivity bench is not run.", "",
            "Crossings", "---------", ""]
    text += rst_table(["Crossing", "MOS", "RES, CAP, HBT", "vdd (V)", "Temperature (°C)"],
                      [[corner["name"], corner["process"], ", ".join(dict.fromkeys(
                          (corner["res"], corner["cap"], corner["hbt"]))), f"{corner['vdd']:g}", f"{corner['temp']:g}"]
                       for corner in corners])
    text += ["Figures", "-------", "",
             "A figure that is missing marks a run that stopped or left no reading, listed under Misses and stops.", ""]
    lines = []
    for corner in corners:
        for name, row in rows.items():
            found = results.get((corner["name"], name))
            value, verdict = (f"{found[0]:.5g}", "met" if found[1] else "MISSED") if found else ("", "not measured")
            lines.append([corner["name"], name, f"{row['bench']}.{row['quantity']}", value, limit_text(row), verdict])
    text += rst_table(["Crossing", "Row", "Figure", "Value", "Limit", "Verdict"], lines)
    text += ["The figure nearest its limit in each row:", ""]
    text += rst_table(["Row", "Crossing", "Value", "Limit"],
                      [[name, corner, f"{value:.5g}", limit_text(rows[name])]
                       for name, corner, value in closest(results, rows, [corner["name"] for corner in corners])])
    misses = [f"{name} at {corner}" for (corner, name), (_, met) in results.items() if not met]
    text += ["Misses and stops", "----------------", ""]
    text += [f"Missed rows: {', '.join(misses)}." if misses else "Every figure that was read met its row.", ""]
    if faults:
        text += [f"* {fault}" for fault in faults] + [""]
    else:
        text += ["No run stopped, and every figure was read.", ""]
    kept = [record for record in records.values() if "started" in record]
    wall = (max(record["started"] + record["seconds"] for record in kept) - min(record["started"] for record in kept)
            if kept else 0)
    cores = next(iter({record.get("cores", CORES) for record in records.values()}), CORES)
    jobs = next(iter({record.get("jobs", JOBS) for record in records.values()}), JOBS)
    text += ["Run times", "---------", "",
             f"Each run is one ``signoff sim`` on one core of cores {cores}, with up to {jobs} at a time, so the "
             f"times include waiting for shared cores. The runs took {wall / 60:.0f} min from the first start to the "
             "last end.", ""]
    lines = []
    for corner in corners:
        times = [records.get((corner["name"], bench)) for bench in benches]
        lines.append([corner["name"]] + [f"{record['seconds']:.0f}" if record else "" for record in times])
    text += rst_table(["Crossing"] + [f"{bench} (s)" for bench in benches], lines)
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run every bench with a row's figure at each crossing of wur")
    parser.add_argument("--crossing", action="append", help="only this crossing (repeatable)")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--read", action="store_true", help="judge the runs left in --out without running")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--rst", help=f"the table to write, or '' for none; default {RST} when every crossing "
                        "and bench is run")
    parser.add_argument("--cores", default=CORES)
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    command = shlex.join(["python", "benches/study/wur_crossings.py", *(argv if argv is not None else sys.argv[1:])])
    out = ROOT / args.out
    if args.rst is None:
        args.rst = "" if args.crossing or args.bench else RST

    try:
        corners = crossings()
        rows = read_rows((ROOT / LIMITS).read_text())
        benches = run_order(rows, bench_minutes((ROOT / BLOCK).read_text()))
        known = [corner["name"] for corner in corners]
        unknown = [name for name in (args.crossing or []) if name not in known] + [
            name for name in (args.bench or []) if name not in benches]
        if unknown:
            raise LevelwakeError(f"no crossing or bench {', '.join(unknown)}")
        corners = [corner for corner in corners if not args.crossing or corner["name"] in args.crossing]
        benches = [bench for bench in benches if not args.bench or bench in args.bench]
        rows = {name: row for name, row in rows.items() if row["bench"] in benches}
        netlist = sha256(ROOT / NETLIST)
        head = commit()
    except (LevelwakeError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"wur_crossings: {error}", file=sys.stderr)
        return 1

    # Run the longest benches first, each in its own folder
    jobs = [(corner["name"], bench) for bench in benches for corner in corners]
    if not args.read:
        print(f"wur_crossings: {len(jobs)} runs on cores {args.cores}, {args.jobs} at a time, netlist sha256 "
              f"{netlist[:12]}", flush=True)
        for corner in corners:
            (out / corner["name"]).mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            made = {"script": command, "commit": head, "netlist": netlist, "cores": args.cores, "jobs": args.jobs}
            list(pool.map(lambda job: run_one(*job, out, args.cores, made), jobs))
        if sha256(ROOT / NETLIST) != netlist:
            print(f"wur_crossings: {NETLIST} changed during the runs", file=sys.stderr)
            return 1

    # Read and judge every run
    records, results, faults = {}, {}, []
    for corner, bench in jobs:
        try:
            record = read_record(out, corner, bench)
            if record is not None:
                records[(corner, bench)] = record
            for name, found in read_run(record, bench, corner, rows).items():
                results[(corner, name)] = found
        except LevelwakeError as error:
            faults.append(str(error))
    try:
        copied = schematic_copies(records.values())
    except (LevelwakeError, OSError) as error:
        faults.append(str(error))
        copied = ""

    # Name the commit and netlist that the kept runs were made on
    for key in ("commit", "netlist"):
        kept = {record.get(key) for record in records.values()} - {None}
        if len(kept) > 1:
            faults.append(f"the runs were made on {len(kept)} different values of {key}")
    head = next(iter({record.get("commit") for record in records.values()} - {None}), head)
    netlist = next(iter({record.get("netlist") for record in records.values()} - {None}), netlist)
    if copied:
        print(f"wur_crossings: every run simulated signoff's copy of the netlist, sha256 {copied[:12]}", flush=True)

    for (corner, name), (value, met) in results.items():
        print(f"wur_crossings: {corner} {name} = {value:.5g} ({limit_text(rows[name])}): "
              f"{'met' if met else 'MISSED'}", flush=True)
    if args.rst:
        Path(ROOT / args.rst).write_text(report(corners, benches, rows, results, faults, records, command, head,
                                                netlist, copied))
        print(f"wur_crossings: wrote {args.rst}", flush=True)
    for fault in faults:
        print(f"wur_crossings: FAIL: {fault}", file=sys.stderr)
    misses = [f"{name} at {corner}" for (corner, name), (_, met) in results.items() if not met]
    if misses:
        print(f"wur_crossings: MISSED: {', '.join(misses)}", file=sys.stderr)
    if faults or misses:
        return 1
    print("wur_crossings: every row met at every crossing", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
