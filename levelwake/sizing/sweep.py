"""gm/ID and HBT tables from ngspice sweeps of the kit's models."""

import csv
import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.ngspice import run_ngspice

MOS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS_UM = (1, 2, 4, 8)
WIDTH_UM = 2
STEP_V = 0.005
SUBTHRESHOLD_V = 0.4
HBT_CURRENTS_NA = (0.2, 0.4, 1.0, 2.0, 40.0)


@dataclass(frozen=True)
class Job:
    kind: str
    device: str
    length_um: float
    corner: object
    folder: str
    width_um: float = 0
    current_a: float = 0
    drain_v: float = 0


def _header(corner, library, section):
    return [f".lib {library} {section}", f".temp {corner.temp:g}", ""]


def mos_deck(device, length_um, corner):
    """DC sweep of one device's gate from 0 V to the corner's vdd, drain at half vdd."""
    model = MOS[device]
    lines = [f"* gm/ID sweep of {model}, l = {length_um} um, corner {corner.name}"]
    lines += _header(corner, "cornerMOSlv.lib", f"mos_{corner.process}")
    if device == "nmos":
        lines += [f"vd d 0 {corner.vdd / 2:g}", "vg g 0 0",
                  f"x1 d g 0 0 {model} w={WIDTH_UM}u l={length_um}u ng=1"]
    else:
        lines += [f"vs s 0 {corner.vdd:g}", f"vd d 0 {corner.vdd / 2:g}", f"vg g 0 {corner.vdd:g}",
                  f"x1 d g s s {model} w={WIDTH_UM}u l={length_um}u ng=1"]
    # Start below threshold by SUBTHRESHOLD_V so that the table reaches deep weak inversion
    if device == "nmos":
        sweep = f"dc vg {-SUBTHRESHOLD_V:g} {corner.vdd:g} {STEP_V}"
    else:
        sweep = f"dc vg {corner.vdd + SUBTHRESHOLD_V:g} 0 -{STEP_V}"
    lines += ["", ".control", "set num_threads=1", sweep, "wrdata sweep.dat abs(i(vd))", ".endc", ".end", ""]
    return "\n".join(lines)


def hbt_deck(corner):
    """DC sweep of one npn13G2 unit's base, collector at half vdd."""
    lines = [f"* npn13G2 unit sweep, corner {corner.name}"]
    lines += _header(corner, "cornerHBT.lib", f"hbt_{corner.hbt}")
    lines += [f"vc c 0 {corner.vdd / 2:g}", "vb b 0 0.3", "x1 c b 0 0 npn13G2 Nx=1", "", ".control",
              "set num_threads=1", "dc vb 0.2 0.7 0.001", "wrdata sweep.dat abs(i(vc)) abs(i(vb))", ".endc", ".end", ""]
    return "\n".join(lines)


def output_deck(job):
    """A unit fed by an ideal current as a diode, and its copy swept in its drain."""
    model = MOS[job.device]
    corner = job.corner
    size = f"w={job.width_um:g}u l={job.length_um:g}u ng=1"
    lines = [f"* output resistance of {model}, w = {job.width_um:g} um, l = {job.length_um:g} um, "
             f"corner {corner.name}"]
    lines += _header(corner, "cornerMOSlv.lib", f"mos_{corner.process}")
    if job.device == "nmos":
        lines += [f"iref 0 g {job.current_a:g}", f"x0 g g 0 0 {model} {size}", f"vd d 0 {job.drain_v:g}",
                  f"x1 d g 0 0 {model} {size}"]
        sweep = f"dc vd {job.drain_v - 0.05:g} {job.drain_v + 0.05:g} 0.005"
    else:
        lines += [f"vs s 0 {corner.vdd:g}", f"iref g 0 {job.current_a:g}", f"x0 g g s s {model} {size}",
                  f"vd d 0 {corner.vdd - job.drain_v:g}", f"x1 d g s s {model} {size}"]
        sweep = f"dc vd {corner.vdd - job.drain_v - 0.05:g} {corner.vdd - job.drain_v + 0.05:g} 0.005"
    lines += ["", ".control", "set num_threads=1", sweep, "wrdata sweep.dat abs(i(vd))", ".endc", ".end", ""]
    return "\n".join(lines)


def output_ohm(rows):
    """Drain voltage over drain current change across the sweep."""
    rows = sorted(rows)
    (v0, i0), (v1, i1) = rows[0], rows[-1]
    if i1 == i0:
        raise LevelwakeError("the drain sweep shows no change of current")
    return abs((v1 - v0) / (i1 - i0))


DECKS = {"mos": lambda job: mos_deck(job.device, job.length_um, job.corner),
         "hbt": lambda job: hbt_deck(job.corner), "ro": output_deck}


def run_job(job):
    """Run one deck in its own folder and return its sweep columns."""
    folder = Path(job.folder)
    result = run_ngspice(folder, DECKS[job.kind](job))
    data = folder / "sweep.dat"
    if result.returncode != 0 or not data.is_file():
        raise LevelwakeError(f"ngspice failed in {folder} (exit {result.returncode}); see ngspice.log")
    return parse_wrdata(data.read_text(), 4 if job.kind == "hbt" else 2)


def parse_wrdata(text, columns):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise LevelwakeError(f"sweep line {number} has {len(fields)} columns, not {columns}: {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LevelwakeError(f"sweep line {number} is not numeric: {line!r}") from None
    if len(rows) < 3:
        raise LevelwakeError("the sweep wrote fewer than three points")
    return rows


def mos_table(rows):
    """Gate voltage, drain current per um of width and gm/ID from a gate sweep, by differences of ln ID."""
    rows = sorted(rows)
    table = []
    for index in range(1, len(rows) - 1):
        (v0, i0), (v1, i1), (v2, i2) = rows[index - 1], rows[index], rows[index + 1]
        if min(i0, i1, i2) <= 0:
            continue
        gm_id = abs(math.log(i2) - math.log(i0)) / (v2 - v0)
        table.append({"vgate_v": v1, "id_per_um_a": i1 / WIDTH_UM, "gm_id": gm_id})
    return table


def hbt_table(rows):
    """VBE, gm and base current of a unit at each tabulated collector current."""
    points = sorted((row[0], row[1], row[3]) for row in rows)
    table = []
    for current_na in HBT_CURRENTS_NA:
        current = current_na * 1e-9
        for (v0, c0, b0), (v1, c1, b1) in zip(points, points[1:]):
            if c0 > 0 and c1 > 0 and c0 <= current <= c1:
                fraction = (math.log(current) - math.log(c0)) / (math.log(c1) - math.log(c0))
                vbe = v0 + fraction * (v1 - v0)
                gm = (c1 - c0) / (v1 - v0)
                base = math.exp(math.log(b0) + fraction * (math.log(b1) - math.log(b0))) if b0 > 0 and b1 > 0 else 0.0
                table.append({"ic_na": current_na, "vbe_mv": vbe * 1000, "gm_ns": gm * 1e9, "ib_pa": base * 1e12,
                              "beta": current / base if base else float("inf")})
                break
        else:
            raise LevelwakeError(f"the HBT sweep never reaches {current_na} nA")
    return table


def jobs_for(corners, folder):
    jobs = []
    for corner in corners:
        for device in MOS:
            for length in LENGTHS_UM:
                jobs.append(Job("mos", device, length, corner, str(Path(folder) / "run" / f"{device}_l{length}_{corner.name}")))
        jobs.append(Job("hbt", "npn13G2", 0, corner, str(Path(folder) / "run" / f"npn13G2_{corner.name}")))
    return jobs


def table_path(folder, job):
    name = f"{job.device}_l{job.length_um}_{job.corner.name}" if job.kind == "mos" else f"npn13G2_{job.corner.name}"
    return Path(folder) / "tables" / f"{name}.csv"


def write_tables(corners, folder, workers=None):
    """Run every sweep, one ngspice thread each, and write one CSV table a device, length and corner."""
    jobs = jobs_for(corners, folder)
    print(f"sizing: {len(jobs)} ngspice sweeps", flush=True)
    results = run_all(jobs, workers)
    for job, rows in zip(jobs, results):
        table = mos_table(rows) if job.kind == "mos" else hbt_table(rows)
        path = table_path(folder, job)
        path.parent.mkdir(parents=True, exist_ok=True)
        with path.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(table[0]))
            writer.writeheader()
            writer.writerows(table)
    print(f"sizing: tables written to {Path(folder) / 'tables'}", flush=True)
    return jobs


def run_all(jobs, workers=None):
    """Run jobs in parallel, one ngspice thread and one folder each, and return their columns in order."""
    workers = workers or max(2, os.cpu_count() or 2)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_job, jobs))


def hbt_at(table, current_na):
    """VBE and beta of a unit at a collector current, interpolated in ln IC between the table's rows."""
    rows = sorted(table, key=lambda row: row["ic_na"])
    for low, high in zip(rows, rows[1:]):
        if low["ic_na"] <= current_na <= high["ic_na"]:
            span = math.log(high["ic_na"]) - math.log(low["ic_na"])
            fraction = 0.0 if span == 0 else (math.log(current_na) - math.log(low["ic_na"])) / span
            return {key: low[key] + fraction * (high[key] - low[key]) for key in ("vbe_mv", "beta")}
    raise LevelwakeError(f"{current_na:g} nA lies outside the HBT table's {rows[0]['ic_na']:g} nA to "
                         f"{rows[-1]['ic_na']:g} nA")


def read_table(path):
    """A table written by write_tables, read back as rows of floats."""
    try:
        with Path(path).open(newline="") as handle:
            rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
    except OSError as error:
        raise LevelwakeError(f"cannot read the table {path}: {error}") from None
    except (TypeError, ValueError) as error:
        raise LevelwakeError(f"the table {path} holds a value that is not a number: {error}") from None
    if not rows:
        raise LevelwakeError(f"the table {path} is empty")
    return rows


def gm_id_at(table, id_per_um):
    """gm/ID at a drain current per um of width, interpolated in ln ID, on the rising part of the sweep."""
    points = sorted((row["id_per_um_a"], row["gm_id"]) for row in table if row["id_per_um_a"] > 0)
    if not points:
        raise LevelwakeError("the gm/ID table has no point with a drain current above zero")
    if not points[0][0] <= id_per_um <= points[-1][0]:
        raise LevelwakeError(f"{id_per_um:.3g} A/um lies outside the table's {points[0][0]:.3g} to {points[-1][0]:.3g}")
    for (i0, g0), (i1, g1) in zip(points, points[1:]):
        if i0 <= id_per_um <= i1:
            fraction = 0.0 if i1 == i0 else (math.log(id_per_um) - math.log(i0)) / (math.log(i1) - math.log(i0))
            return g0 + fraction * (g1 - g0)
    raise LevelwakeError("internal: gm/ID interpolation found no interval")
