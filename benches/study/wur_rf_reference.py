"""2.4 GHz reference run of wur and its simulation-carrier companion"""

import argparse
import csv
import hashlib
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from levelwake.bench.carrier import carrier_figures  # noqa: E402
from levelwake.bench.rf import (CARRIER_HZ, DERATING_DB, PATTERN_DBM, RF_HZ, derated, open_circuit_peak,  # noqa: E402
                                shift_mv, thermal_voltage)
from levelwake.kit import KIT, kit_root  # noqa: E402

DECK = ROOT / "benches" / "study" / "wur_rf_reference.sp"
NETLIST = ROOT / "build" / "wur.spice"
FOLDER = ROOT / "build" / "study" / "wur_rf_reference"
TABLE = Path(__file__).with_suffix(".csv")
BENCH = ROOT / "build" / "signoff" / "wur.sim.carrier" / "spec" / "carrier" / "typical" / "post.log"
TEMP_C = 27.0
PAIR = "Xpair cxd bd e cxr br e vss wur_pair"
PROBED = ("Xpair cxdm bdm e cxrm brm e vss wur_pair", "vmd cxd cxdm 0", "vmr cxr cxrm 0",
          "vbd bd bdm 0", "vbr br brm 0")

# Points of each run and the core it is pinned to, sized from the 50 ns timing runs
RUNS = {"1e-5": (6, 380_000), "1e-6": (7, 380_000)}

# Simulation carrier: core, reltol, largest step (200 points a period), run time and window
SIM_CORE = 5
SIM_TOLERANCE = "1e-5"
SIM_STEP = "5n"
SIM_TIME_US = 60.0
SIM_WINDOW_US = 1.0

# Limits of the bench comparison, of the rise over the last 2 us and of the halved step
BENCH_LIMIT_MV = 0.2
SETTLE_US = 2.0
SETTLE_LIMIT_MV = 0.01
STEP_LIMIT_MV = 0.02
CARRIER_LIMIT = 0.01
FIELDS = ("role", "run", "carrier_hz", "derating_db", "reltol", "step_s", "points", "end_us", "window_from_us",
          "window_to_us", "figure_mv", "rise_mv", "bench_mv", "bench_miss_mv", "derating_to_rf_db", "wall_s",
          "netlist")
BENCH_NAMES = ("junction_rf", "junction_sim", "shift_rf_mv", "shift_sim_mv", "derating_db")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

TRACES = {"time": "time", "icd": "i(v.xdut.vmd)", "icr": "i(v.xdut.vmr)", "ibd": "i(v.xdut.vbd)",
          "ibr": "i(v.xdut.vbr)", "bd": "v(xdut.bd)", "br": "v(br)", "e": "v(xdut.e)", "vb": "v(xdut.vb)",
          "cxd": "v(xdut.cxd)", "cxr": "v(xdut.cxr)"}
OPERATING = ("idd", "icd", "icr", "ibd", "ibr", "bd", "br", "e", "vb")


def probed_netlist(text):
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if line.strip() == PAIR]
    if len(hits) != 1:
        sys.exit(f"wur_rf_reference: {NETLIST} holds {len(hits)} lines '{PAIR}', not one")
    lines[hits[0]:hits[0] + 1] = PROBED
    return "\n".join(lines) + "\n"


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    text = NETLIST.read_text()
    (folder / "wur_probed.spice").write_text(probed_netlist(text))
    digest = hashlib.sha256(text.encode()).hexdigest()[:12]
    (folder / "netlist.sha256").write_text(digest + "\n")

    # Record the commit and the uncommitted schematic that the netlist was built from
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout
    change = subprocess.run(["git", "diff", "--", "schematics"], cwd=ROOT, capture_output=True, text=True).stdout
    (folder / "source.txt").write_text(f"HEAD {head}{change}")
    print(f"{folder.name}: probed copy of {NETLIST.relative_to(ROOT)} (sha256 {digest})", flush=True)


def start(folder, tolerance, core, points, span, step, extra=()):
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root().parent))
    command = ["taskset", "-c", str(core), "ngspice", "-b", "-D", f"tolerance={tolerance}",
               "-D", f"points={points}", "-D", f"span={span}", "-D", f"step={step}"]
    for name, value in extra:
        command += ["-D", f"{name}={value!r}"]
    command.append(str(DECK))
    (folder / "command.txt").write_text(" ".join(command) + "\n")
    log = open(folder / "run.log", "w")
    print(f"{folder.name}: reltol {tolerance}, {points} points of at most {step}, core {core}", flush=True)
    return subprocess.Popen(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT), log


def spice_number(text):
    """A number as ngspice reads it, with its scale suffix (5n, 2.5n, 20p, 1m)."""
    body = text.strip().lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if body.endswith(suffix) and body[:-len(suffix)]:
            try:
                return float(body[:-len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(body)
    except ValueError:
        raise ValueError(f"{text!r} is not a SPICE number") from None


def drive(folder):
    """Carrier, open-circuit amplitude, derating, reltol and step of a run, from its command line.
    A run without -D carrier= had the deck's own 2.4 GHz source at -25 dBm."""
    path = folder / "command.txt"
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    fields = path.read_text().split()
    settings = {}
    for flag, setting in zip(fields, fields[1:]):
        if flag == "-D":
            name, _, value = setting.partition("=")
            settings[name] = value
    missing = [name for name in ("tolerance", "step") if name not in settings]
    if missing or ("carrier" in settings) != ("amplitude" in settings):
        raise ValueError(f"{path} does not give {', '.join(missing) or 'both carrier and amplitude'}")
    source = open_circuit_peak(PATTERN_DBM)
    carrier = spice_number(settings.get("carrier", "2.4e9"))
    amplitude = spice_number(settings.get("amplitude", repr(source)))
    if carrier <= 0 or not 0 < amplitude <= source:
        raise ValueError(f"{path} drives {amplitude:g} V at {carrier:g} Hz")
    return {"carrier_hz": carrier, "amplitude_v": amplitude, "derating_db": 20 * math.log10(source / amplitude),
            "tolerance": settings["tolerance"], "step_s": spice_number(settings["step"])}


def values(path):
    """Every second field of a one-line wrdata file, which drops the scale columns."""
    fields = path.read_text().split()
    return [float(field) for field in fields[1::2]]


def read_raw(path):
    """The vectors of a binary ngspice rawfile with real data."""
    blob = path.read_bytes()
    marker = blob.index(b"Binary:\n")
    header = blob[:marker].decode(errors="replace").splitlines()
    count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
    start_line = header.index("Variables:") + 1
    names = [header[start_line + index].split()[1] for index in range(count)]
    data = numpy.frombuffer(blob, dtype="<f8", count=count * points, offset=marker + len(b"Binary:\n"))
    data = data.reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}


def averages(time_s, signal, edges):
    """Averages between successive edges of a signal that is linear between its points."""
    steps = numpy.diff(time_s)
    slopes = numpy.diff(signal) / steps
    charge = numpy.concatenate(([0.0], numpy.cumsum(steps * 0.5 * (signal[1:] + signal[:-1]))))
    index = numpy.clip(numpy.searchsorted(time_s, edges, side="right") - 1, 0, len(steps) - 1)
    offset = edges - time_s[index]
    at_edges = charge[index] + signal[index] * offset + 0.5 * slopes[index] * offset ** 2
    return numpy.diff(at_edges) / numpy.diff(edges)


def fundamental(time_s, signal, edges, frequency=RF_HZ):
    """Peak amplitude of the carrier in a signal between successive edges, from its points."""
    amplitudes = []
    for left, right in zip(edges[:-1], edges[1:]):
        inside = (time_s >= left) & (time_s < right)
        phasor = numpy.exp(-2j * math.pi * frequency * time_s[inside])
        amplitudes.append(2 * abs(numpy.mean(signal[inside] * phasor)))
    return numpy.array(amplitudes)


def analyse(folder, window_us):
    setting = drive(folder)
    thermal = thermal_voltage(TEMP_C)
    op = dict(zip(OPERATING, values(folder / "reference_op.dat")))
    junction, zin_re, zin_im = values(folder / "reference_ac.dat")
    amplitude = junction * setting["amplitude_v"]
    prediction = shift_mv(amplitude, TEMP_C)
    rest_mv = 1000 * thermal * math.log(op["icd"] / op["icr"])
    rb_driven = (op["vb"] - op["bd"]) / op["ibd"]
    rb_replica = (op["vb"] - op["br"]) / op["ibr"]

    # Print the drive, the operating point and the prediction
    print(f"{folder.name}: carrier {setting['carrier_hz']:g} Hz, source {setting['amplitude_v'] * 1e3:.6g} mV peak "
          f"({setting['derating_db']:.4f} dB under -25 dBm), reltol {setting['tolerance']}, "
          f"step {setting['step_s']:g} s")
    print(f"{folder.name}: idd_ua = {op['idd'] * 1e6:.5f}, ic_driven_na = {op['icd'] * 1e9:.4f}, "
          f"ic_replica_na = {op['icr'] * 1e9:.4f}, ib_driven_na = {op['ibd'] * 1e9:.5f}, "
          f"ib_replica_na = {op['ibr'] * 1e9:.5f}")
    print(f"{folder.name}: rest_mv = {rest_mv:.5f}, bd_br_mv = {(op['bd'] - op['br']) * 1e3:.5f}, "
          f"rb_driven_mohm = {rb_driven * 1e-6:.4f}, rb_replica_mohm = {rb_replica * 1e-6:.4f}")
    print(f"{folder.name}: junction = {junction:.6g}, amplitude_mv = {amplitude * 1e3:.6g}, "
          f"shift_mv = {prediction:.6g}, zin = {zin_re:.4g} {zin_im:+.4g}j ohm")

    raw = read_raw(folder / "reference_tran.raw")
    trace = {key: raw[name] for key, name in TRACES.items()}
    time_s = trace["time"]
    steps = numpy.diff(time_s)
    period = 1 / setting["carrier_hz"]
    print(f"{folder.name}: {len(time_s)} points to {time_s[-1] * 1e6:.4f} us, "
          f"{period / steps.mean():.1f} points a period on average, step {steps.min() * 1e12:.3g} ps "
          f"to {steps.max() * 1e12:.3g} ps")

    # Cut the run into windows of whole carrier periods
    periods = int(time_s[-1] / period) - 1
    width = round(window_us * 1e-6 / period)
    if width < 1:
        raise ValueError(f"{folder.name}: a {window_us} us window holds no whole period of {period * 1e6:g} us")
    edges = numpy.arange(0, periods + 1, width) * period
    back = round(SETTLE_US * 1e-6 / (width * period))
    if len(edges) < max(3, back + 2):
        print(f"{folder.name}: shorter than {SETTLE_US:g} us and two windows, {periods} periods")
        return None
    mean = {key: averages(time_s, trace[key], edges) for key in ("icd", "icr", "ibd", "ibr", "bd", "br", "e")}
    figure = 1000 * thermal * numpy.log(mean["icd"] / mean["icr"]) - rest_mv
    difference = 1000 * (mean["bd"] - mean["br"] - (op["bd"] - op["br"]))
    junction_mv = 1000 * fundamental(time_s, trace["bd"] - trace["e"], edges, setting["carrier_hz"])
    drift = {}
    for key in ("cxd", "cxr"):
        ends = numpy.interp(edges, time_s, trace[key])
        drift[key] = 1e-3 * numpy.diff(ends) / numpy.diff(edges)

    # Print each window
    print(f"{folder.name}: window_us  figure_mv  bd_br_mv  e_mv  cxd_mv_us  cxr_mv_us  ib_driven_na  "
          "ib_replica_na  junction_mv")
    for index in range(len(edges) - 1):
        print(f"{folder.name}: {edges[index] * 1e6:6.3f}-{edges[index + 1] * 1e6:6.3f}  "
              f"{figure[index]:9.5f}  {difference[index]:8.5f}  {1000 * (mean['e'][index] - op['e']):7.4f}  "
              f"{drift['cxd'][index]:8.4f}  {drift['cxr'][index]:8.4f}  "
              f"{mean['ibd'][index] * 1e9:9.5f}  {mean['ibr'][index] * 1e9:9.5f}  {junction_mv[index]:8.4f}")

    # Check that the transient carries the carrier the .ac predicts
    carrier_miss = junction_mv[-1] / (amplitude * 1e3) - 1
    if abs(carrier_miss) > CARRIER_LIMIT:
        raise ValueError(f"{folder.name}: the transient carries {junction_mv[-1]:.4f} mV on the junction against "
                         f"{amplitude * 1e3:.4f} mV from .ac, so the source is not the one asked for")

    # Print the drift and the rise over the last windows
    span_us = (edges[-1] - edges[-2]) * 1e6
    rise = figure[-1] - figure[-1 - back]
    print(f"{folder.name}: drift over the last window, figure {(figure[-1] - figure[-2]) / span_us:+.5f} mV/us, "
          f"bd_br {(difference[-1] - difference[-2]) / span_us:+.5f} mV/us, cxd {drift['cxd'][-1]:+.4f} mV/us")
    print(f"{folder.name}: rise over the last {SETTLE_US:g} us, from the window at {edges[-2 - back] * 1e6:.1f} us "
          f"to the one at {edges[-2] * 1e6:.1f} us, {rise:+.5f} mV")
    netlist = (folder / "netlist.sha256").read_text().strip()
    wall = folder / "wall_s.txt"
    return {"prediction": prediction, "figure": figure[-1], "window": (edges[-2] * 1e6, edges[-1] * 1e6),
            "rise": rise, "run": folder.name, "points": len(time_s), "end_us": time_s[-1] * 1e6,
            "netlist": netlist, "wall_s": float(wall.read_text()) if wall.is_file() else None, **setting}


def settled(result, limit_mv=SETTLE_LIMIT_MV):
    return abs(result["rise"]) <= limit_mv


def compare(results, tolerance_limit_mv=0.1, prediction_limit_mv=0.2):
    """Lines that compare the tolerances with each other and each run with the prediction, and whether
    every run gave a figure and every limit holds."""
    lines, met = [], bool(results)
    for tolerance, result in results.items():
        if not result:
            lines.append(f"reltol {tolerance}: no figure, the run is too short or missing")
            met = False
    if all(results.get(tolerance) for tolerance in ("1e-5", "1e-6")):
        change = results["1e-5"]["figure"] - results["1e-6"]["figure"]
        within = abs(change) <= tolerance_limit_mv
        lines.append(f"tolerance: last window at 1e-5 less 1e-6, {change:+.5f} mV, "
                     f"{'within' if within else 'outside'} {tolerance_limit_mv:g} mV")
        met &= within
    else:
        met = False
    for tolerance, result in results.items():
        if result:
            miss = result["figure"] - result["prediction"]
            within = abs(miss) <= prediction_limit_mv
            lines.append(f"prediction: reltol {tolerance}, {result['window'][0]:.1f} us to {result['window'][1]:.1f} us "
                         f"less shift_rf_mv, {miss:+.5f} mV, {'within' if within else 'outside'} "
                         f"{prediction_limit_mv:g} mV")
            met &= within
    return lines, met


def equivalent_amplitude(shift, temp_c=TEMP_C):
    """Junction amplitude in V whose VT ln I0(A/VT) is this shift in mV, by bisection."""
    low, high = 0.0, 1.0
    if not math.isfinite(shift) or shift <= 0 or shift >= shift_mv(high, temp_c):
        raise ValueError(f"no junction amplitude gives a shift of {shift} mV")
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if shift_mv(middle, temp_c) < shift else (low, middle)
    return 0.5 * (low + high)


def derating_to_match(sim_mv, rf_mv, derating_db):
    """The derating that brings a simulation-carrier shift down to the 2.4 GHz shift, on the bench's law."""
    return derating_db + 20 * math.log10(equivalent_amplitude(sim_mv) / equivalent_amplitude(rf_mv))


def read_bench(path=BENCH):
    """The carrier bench's figures from the post log of its typical-corner run, 'name = value' a line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: run signoff sim signoff/wur.toml carrier --corner typical --schematic")
    deck = path.parent / "run.sp"
    header = deck.read_text().splitlines()[0] if deck.is_file() else ""
    if " tt," not in header or " 27 C" not in header:
        raise ValueError(f"{deck} is not a typical-corner run at 27 C: {header!r}")
    bench = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in BENCH_NAMES:
            try:
                bench[name.strip()] = float(value)
            except ValueError:
                raise ValueError(f"{path}: {line!r} is not a number") from None
    missing = [name for name in BENCH_NAMES if name not in bench]
    if missing or not all(math.isfinite(value) and value > 0 for value in bench.values()):
        raise ValueError(f"{path} lacks {', '.join(missing) or 'finite positive figures'}")
    if not math.isclose(bench["derating_db"], DERATING_DB):
        raise ValueError(f"{path} is at a derating of {bench['derating_db']} dB, not {DERATING_DB} dB")
    if abs(bench_shift(bench, DERATING_DB) - bench["shift_sim_mv"]) > 1e-3:
        raise ValueError(f"{path}: the junctions do not give its shift_sim_mv")
    return bench


def bench_shift(bench, derating_db=None):
    """The carrier bench's shift at 2.4 GHz (no derating given) or on the simulation carrier at a derating."""
    if derating_db is None:
        return bench["shift_rf_mv"]
    points = [{"junction": bench[name], "zin_re": 0.0, "zin_im": 0.0} for name in ("junction_rf", "junction_sim")]
    return carrier_figures(*points, TEMP_C, decibels=derating_db)["shift_sim_mv"]


def step_check(coarse, fine, limit_mv=STEP_LIMIT_MV):
    """Lines and verdict on the change of the simulation-carrier figure at half the step."""
    if not coarse or not fine:
        return ["step: the simulation carrier lacks a run at its step or at half of it"], False
    change = fine["figure"] - coarse["figure"]
    within = abs(change) <= limit_mv
    return [f"step: {fine['run']} less {coarse['run']}, {change:+.5f} mV, "
            f"{'within' if within else 'outside'} {limit_mv:g} mV"], within


def carrier_verdict(rf_results, sim, bench, limit_mv=BENCH_LIMIT_MV):
    """Lines, summary and verdict: each run against its bench figure, and which carrier gives the
    larger shift, with the derating that would make the simulation carrier's shift the 2.4 GHz one.
    The least of the 2.4 GHz runs stands for 2.4 GHz."""
    if not rf_results or not all(rf_results.values()) or not sim:
        return ["carrier: a 2.4 GHz or simulation-carrier run has no figure"], None, False
    lines, met = [], True
    for result, bench_mv in [(result, bench_shift(bench)) for result in rf_results.values()] + \
            [(sim, bench_shift(bench, sim["derating_db"]))]:
        miss = result["figure"] - bench_mv
        within = abs(miss) <= limit_mv
        lines.append(f"bench: {result['run']}, {result['figure']:.5f} mV less {bench_mv:.5f} mV, {miss:+.5f} mV, "
                     f"{'within' if within else 'outside'} {limit_mv:g} mV")
        met &= within
    rf = min(rf_results.values(), key=lambda result: result["figure"])
    excess = sim["figure"] - rf["figure"]
    needed = derating_to_match(sim["figure"], rf["figure"], sim["derating_db"])
    conservative = excess <= 0
    larger = "2.4 GHz" if conservative else "the simulation carrier"
    lines.append(f"carrier: {sim['run']} less {rf['run']}, {excess:+.5f} mV, so {larger} gives the larger shift")
    lines.append(f"carrier: {needed:.3f} dB derating would give the 2.4 GHz shift on the simulation carrier, "
                 f"{needed - sim['derating_db']:+.3f} dB on the {sim['derating_db']:.3f} dB run")
    summary = {"rf": rf, "sim": sim, "excess_mv": excess, "derating_db": needed, "conservative": conservative}
    return lines, summary, met


def table_rows(results, bench, rf_mv):
    """Rows of the figures table, one a run, in the order given."""
    rows = []
    for role, result in results:
        bench_mv = bench_shift(bench, None if role.startswith("rf") else result["derating_db"])
        needed = "" if role.startswith("rf") else f"{derating_to_match(result['figure'], rf_mv, result['derating_db']):.4f}"
        rows.append({"role": role, "run": result["run"], "carrier_hz": f"{result['carrier_hz']:g}",
                     "derating_db": f"{result['derating_db']:.4f}", "reltol": result["tolerance"],
                     "step_s": f"{result['step_s']:g}", "points": str(result["points"]),
                     "end_us": f"{result['end_us']:.4f}", "window_from_us": f"{result['window'][0]:.3f}",
                     "window_to_us": f"{result['window'][1]:.3f}", "figure_mv": f"{result['figure']:.5f}",
                     "rise_mv": f"{result['rise']:+.5f}", "bench_mv": f"{bench_mv:.5f}",
                     "bench_miss_mv": f"{result['figure'] - bench_mv:+.5f}", "derating_to_rf_db": needed,
                     "wall_s": "" if result["wall_s"] is None else f"{result['wall_s']:.0f}",
                     "netlist": result["netlist"]})
    return rows


def write_table(path, rows, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by benches/study/wur_rf_reference.py ({command}) from its runs in "
                     "build/study/wur_rf_reference and the carrier bench's typical-corner post log\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_table(path=TABLE):
    """Rows of the figures table, with numbers where the fields hold them; a missing or garbled table fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Written by benches/study/wur_rf_reference.py"):
        raise ValueError(f"{path} does not begin with the line of the script that writes it")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != FIELDS:
        raise ValueError(f"{path} has the columns {reader.fieldnames}, not {list(FIELDS)}")
    rows = []
    for row in reader:
        if None in row or None in row.values():
            raise ValueError(f"{path}: row {row} has the wrong number of fields")
        try:
            for name in ("carrier_hz", "derating_db", "figure_mv", "rise_mv", "bench_mv", "bench_miss_mv"):
                row[name] = float(row[name])
                if not math.isfinite(row[name]):
                    raise ValueError
        except ValueError:
            raise ValueError(f"{path}: row {row['run']!r} holds a field that is not a finite number") from None
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no runs")
    return rows


def table_verdict(rows, limit_mv=BENCH_LIMIT_MV):
    """Lines and verdict of the bench comparison from the table: every 2.4 GHz run and the
    simulation-carrier run at the bench's derating within the limit of its bench figure."""
    chosen = [row for row in rows if row["role"] in ("rf", "sim")]
    if not any(row["role"] == "rf" for row in chosen) or [row["role"] for row in chosen].count("sim") != 1:
        return ["table: it lacks a 2.4 GHz run or holds no single simulation-carrier run"], False
    lines, met = [], True
    for row in chosen:
        miss = row["figure_mv"] - row["bench_mv"]
        within = abs(miss) <= limit_mv
        lines.append(f"table: {row['run']}, {miss:+.5f} mV, {'within' if within else 'outside'} {limit_mv:g} mV")
        met &= within
    return lines, met


def sim_folder(tag, derating_db, step):
    return FOLDER / f"{tag}sim_{derating_db:g}db_{step}"


def sim_role(result):
    if not math.isclose(result["derating_db"], DERATING_DB, abs_tol=1e-6):
        return "sim_derating"
    step = spice_number(SIM_STEP)
    if math.isclose(result["step_s"], step):
        return "sim"
    if math.isclose(result["step_s"], step / 2):
        return "sim_half_step"
    return "sim_other"


def run_sim(arguments):
    """Start one simulation-carrier run on its core and wait for it."""
    step = arguments.step or SIM_STEP
    folder = sim_folder(arguments.tag, arguments.derating, step)
    prepare(folder)
    points = arguments.points or round(SIM_TIME_US * 1e-6 / spice_number(step))
    amplitude = derated(open_circuit_peak(PATTERN_DBM), arguments.derating)
    process, log = start(folder, SIM_TOLERANCE, SIM_CORE, points, arguments.span, step,
                         (("carrier", CARRIER_HZ), ("amplitude", amplitude)))
    began = time.time()
    code = process.wait()
    log.close()
    wall = time.time() - began
    (folder / "wall_s.txt").write_text(f"{wall:.1f}\n")
    print(f"{folder.name}: ngspice returned {code} after {wall:.1f} s", flush=True)
    return folder, code


def post_all(arguments):
    """Read the 2.4 GHz and simulation-carrier runs of a tag, compare them with the bench and write the table."""
    rf_results = {tolerance: analyse(FOLDER / f"{arguments.tag}reltol_{tolerance}", arguments.window)
                  for tolerance in sorted(RUNS)}
    sims = [analyse(folder, SIM_WINDOW_US) for folder in sorted(FOLDER.glob(f"{arguments.tag}sim_*"))]
    bench = read_bench(arguments.bench)
    print(f"bench: shift_rf_mv = {bench['shift_rf_mv']:.6g}, shift_sim_mv = {bench['shift_sim_mv']:.6g} "
          f"at {bench['derating_db']:g} dB, from {arguments.bench}")

    # A longer run at reltol 1e-5 stands for 2.4 GHz where it is given; the pair of the tag then
    # compares the tolerances only
    long = None
    if arguments.settle_tag:
        long = analyse(FOLDER / f"{arguments.settle_tag}reltol_1e-5", arguments.window)
        if not long:
            return [f"settle: {arguments.settle_tag}reltol_1e-5 has no figure"], False
        lines, met = compare(rf_results, prediction_limit_mv=math.inf)
        lines = [line for line in lines if not line.startswith("prediction:")]
    else:
        lines, met = compare(rf_results)
    judged = {"settled": long} if long else rf_results
    roles = {}
    for result in sims:
        if result:
            roles.setdefault(sim_role(result), []).append(result)
    for role in ("sim", "sim_half_step"):
        if len(roles.get(role, [])) != 1:
            lines.append(f"{role}: {len(roles.get(role, []))} runs, not one")
            met = False
    sim = roles.get("sim", [None])[0]
    more, step_met = step_check(sim, roles.get("sim_half_step", [None])[0])
    lines += more
    met &= step_met and len(sims) == sum(len(group) for group in roles.values())
    more, summary, bench_met = carrier_verdict(judged, sim, bench)
    lines += more
    met &= bench_met

    # Check that every judged run settled, and that every run is on the same netlist
    every = [result for result in list(judged.values()) + sims if result]
    for result in every:
        calm = settled(result)
        lines.append(f"settled: {result['run']}, {result['rise']:+.5f} mV over the last {SETTLE_US:g} us, "
                     f"{'within' if calm else 'outside'} {SETTLE_LIMIT_MV:g} mV")
        met &= calm
    if long:
        every += [result for result in rf_results.values() if result]
    netlists = {result["netlist"] for result in every}
    if len(netlists) != 1:
        lines.append(f"netlist: the runs are on {len(netlists)} netlists ({', '.join(sorted(netlists))})")
        met = False

    # Write the table when every run gave a figure
    if summary and all(sims):
        ordered = [("rf_short" if long else "rf", result) for result in rf_results.values()]
        ordered += [("rf", long)] if long else []
        ordered += [(role, result) for role in ("sim", "sim_half_step", "sim_derating", "sim_other")
                    for result in roles.get(role, [])]
        write_table(arguments.table, table_rows(ordered, bench, summary["rf"]["figure"]),
                    f"--post --tag {arguments.tag}" + (f" --settle-tag {arguments.settle_tag}" if long else ""))
        print(f"wrote {arguments.table}")
    else:
        lines.append("table: not written, a run has no figure")
        met = False
    return lines, met and bool(summary) and summary["conservative"]


def main():
    parser = argparse.ArgumentParser(description="2.4 GHz reference run of wur and its simulation-carrier "
                                                 "companion at the typical corner")
    parser.add_argument("--carrier", choices=("rf", "sim"),
                        help="start runs at 2.4 GHz (default) or on the simulation carrier; with --post, read "
                             "only these, while --post alone reads both and writes the table")
    parser.add_argument("--tolerance", action="append", choices=sorted(RUNS), help="reltol of a run (both by default)")
    parser.add_argument("--derating", type=float, default=DERATING_DB,
                        help=f"derating of the simulation carrier in dB (default {DERATING_DB})")
    parser.add_argument("--points", type=int, help="time points of each run instead of the sized count")
    parser.add_argument("--span", default="1m", help="stop time of the transient (default 1m)")
    parser.add_argument("--step", help=f"largest time step (default 20p, or {SIM_STEP} on the simulation carrier)")
    parser.add_argument("--tag", default="", help="prefix of the run folders")
    parser.add_argument("--settle-tag", help="with --post, the prefix of a longer 2.4 GHz run at reltol 1e-5 that "
                                             "stands for 2.4 GHz, the tag's pair then giving the tolerance only")
    parser.add_argument("--window", type=float, default=0.5, help="window width in us at 2.4 GHz")
    parser.add_argument("--post", action="store_true", help="only read runs that are already done")
    parser.add_argument("--bench", type=Path, default=BENCH, help="post log of the carrier bench at typical")
    parser.add_argument("--table", type=Path, default=TABLE, help="figures table written by --post")
    arguments = parser.parse_args()
    try:
        return dispatch(arguments)
    except (ValueError, OSError) as error:
        print(f"wur_rf_reference: {error}")
        return 1


def dispatch(arguments):
    # Run or read the simulation carrier alone
    if arguments.carrier == "sim":
        if arguments.post:
            folders = sorted(FOLDER.glob(f"{arguments.tag}sim_*"))
            if not folders:
                print(f"no simulation-carrier runs under {FOLDER} with tag '{arguments.tag}'")
                return 1
        else:
            folder, code = run_sim(arguments)
            if code:
                return 1
            folders = [folder]
        results = [analyse(folder, SIM_WINDOW_US) for folder in folders]
        for result in results:
            if result:
                print(f"{result['run']}: last window {result['figure']:.5f} mV, shift_mv {result['prediction']:.5f}, "
                      f"{'settled' if settled(result) else 'not settled'}")
        return 0 if results and all(results) and all(settled(result) for result in results) else 1

    # Read both carriers, compare and write the table
    if arguments.post and not arguments.carrier:
        lines, met = post_all(arguments)
        print("\n".join(lines))
        return 0 if met else 1

    tolerances = arguments.tolerance or sorted(RUNS, reverse=True)
    folders = {tolerance: FOLDER / f"{arguments.tag}reltol_{tolerance}" for tolerance in tolerances}

    # Run the tolerances side by side, each on its own core
    if not arguments.post:
        jobs = {}
        for tolerance, folder in folders.items():
            prepare(folder)
            core, points = RUNS[tolerance]
            jobs[tolerance] = start(folder, tolerance, core, arguments.points or points, arguments.span,
                                   arguments.step or "20p"), time.time()
        for tolerance, ((process, log), began) in jobs.items():
            code = process.wait()
            log.close()
            wall = time.time() - began
            (folders[tolerance] / "wall_s.txt").write_text(f"{wall:.1f}\n")
            print(f"{folders[tolerance].name}: ngspice returned {code} after {wall:.1f} s", flush=True)
            if code:
                return 1

    # Read every run and compare
    results = {tolerance: analyse(folder, arguments.window) for tolerance, folder in folders.items()}
    lines, met = compare(results)
    print("\n".join(lines))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
