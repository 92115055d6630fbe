"""2.4 GHz reference run of wur"""

import argparse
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

from levelwake.bench.rf import PATTERN_DBM, RF_HZ, open_circuit_peak, shift_mv, thermal_voltage  # noqa: E402
from levelwake.kit import KIT, kit_root  # noqa: E402

DECK = ROOT / "benches" / "study" / "wur_rf_reference.sp"
NETLIST = ROOT / "build" / "wur.spice"
FOLDER = ROOT / "build" / "study" / "wur_rf_reference"
TEMP_C = 27.0
PAIR = "Xpair cxd bd e cxr br e vss wur_pair"
PROBED = ("Xpair cxdm bdm e cxrm brm e vss wur_pair", "vmd cxd cxdm 0", "vmr cxr cxrm 0",
          "vbd bd bdm 0", "vbr br brm 0")

# Points of each run and the core it is pinned to, sized from the 50 ns timing runs
RUNS = {"1e-5": (6, 380_000), "1e-6": (7, 380_000)}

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


def start(folder, tolerance, core, points, span, step):
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root().parent))
    command = ["taskset", "-c", str(core), "ngspice", "-b", "-D", f"tolerance={tolerance}",
               "-D", f"points={points}", "-D", f"span={span}", "-D", f"step={step}", str(DECK)]
    (folder / "command.txt").write_text(" ".join(command) + "\n")
    log = open(folder / "run.log", "w")
    print(f"{folder.name}: reltol {tolerance}, {points} points of at most {step}, core {core}", flush=True)
    return subprocess.Popen(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT), log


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


def fundamental(time_s, signal, edges):
    """Peak amplitude of the carrier in a signal between successive edges, from its points."""
    amplitudes = []
    for left, right in zip(edges[:-1], edges[1:]):
        inside = (time_s >= left) & (time_s < right)
        phasor = numpy.exp(-2j * math.pi * RF_HZ * time_s[inside])
        amplitudes.append(2 * abs(numpy.mean(signal[inside] * phasor)))
    return numpy.array(amplitudes)


def analyse(folder, window_us):
    thermal = thermal_voltage(TEMP_C)
    op = dict(zip(OPERATING, values(folder / "reference_op.dat")))
    junction, zin_re, zin_im = values(folder / "reference_ac.dat")
    amplitude = junction * open_circuit_peak(PATTERN_DBM)
    prediction = shift_mv(amplitude, TEMP_C)
    rest_mv = 1000 * thermal * math.log(op["icd"] / op["icr"])
    rb_driven = (op["vb"] - op["bd"]) / op["ibd"]
    rb_replica = (op["vb"] - op["br"]) / op["ibr"]

    # Print the operating point and the prediction
    print(f"{folder.name}: idd_ua = {op['idd'] * 1e6:.5f}, ic_driven_na = {op['icd'] * 1e9:.4f}, "
          f"ic_replica_na = {op['icr'] * 1e9:.4f}, ib_driven_na = {op['ibd'] * 1e9:.5f}, "
          f"ib_replica_na = {op['ibr'] * 1e9:.5f}")
    print(f"{folder.name}: rest_mv = {rest_mv:.5f}, bd_br_mv = {(op['bd'] - op['br']) * 1e3:.5f}, "
          f"rb_driven_mohm = {rb_driven * 1e-6:.4f}, rb_replica_mohm = {rb_replica * 1e-6:.4f}")
    print(f"{folder.name}: junction_rf = {junction:.6g}, amplitude_rf_mv = {amplitude * 1e3:.6g}, "
          f"shift_rf_mv = {prediction:.6g}, zin = {zin_re:.4g} {zin_im:+.4g}j ohm")

    raw = read_raw(folder / "reference_tran.raw")
    trace = {key: raw[name] for key, name in TRACES.items()}
    time_s = trace["time"]
    steps = numpy.diff(time_s)
    period = 1 / RF_HZ
    print(f"{folder.name}: {len(time_s)} points to {time_s[-1] * 1e6:.4f} us, "
          f"{period / steps.mean():.1f} points a period on average, step {steps.min() * 1e12:.3g} ps "
          f"to {steps.max() * 1e12:.3g} ps")

    # Cut the run into windows of whole carrier periods
    periods = int(time_s[-1] / period) - 1
    width = round(window_us * 1e-6 / period)
    if periods < 2 * width:
        print(f"{folder.name}: shorter than two windows, {periods} periods")
        return None
    edges = numpy.arange(0, periods + 1, width) * period
    mean = {key: averages(time_s, trace[key], edges) for key in ("icd", "icr", "ibd", "ibr", "bd", "br", "e")}
    figure = 1000 * thermal * numpy.log(mean["icd"] / mean["icr"]) - rest_mv
    difference = 1000 * (mean["bd"] - mean["br"] - (op["bd"] - op["br"]))
    junction_mv = 1000 * fundamental(time_s, trace["bd"] - trace["e"], edges)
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

    # Print the drift over the last two windows
    span_us = (edges[-1] - edges[-2]) * 1e6
    print(f"{folder.name}: drift over the last window, figure {(figure[-1] - figure[-2]) / span_us:+.5f} mV/us, "
          f"bd_br {(difference[-1] - difference[-2]) / span_us:+.5f} mV/us, cxd {drift['cxd'][-1]:+.4f} mV/us")
    return {"prediction": prediction, "figure": figure[-1], "window": (edges[-2] * 1e6, edges[-1] * 1e6)}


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


def main():
    parser = argparse.ArgumentParser(description="2.4 GHz reference run of wur at the typical corner")
    parser.add_argument("--tolerance", action="append", choices=sorted(RUNS), help="reltol of a run (both by default)")
    parser.add_argument("--points", type=int, help="time points of each run instead of the sized count")
    parser.add_argument("--span", default="1m", help="stop time of the transient (default 1m)")
    parser.add_argument("--step", default="20p", help="largest time step (default 20p)")
    parser.add_argument("--tag", default="", help="prefix of the run folders")
    parser.add_argument("--window", type=float, default=0.5, help="window width in us")
    parser.add_argument("--post", action="store_true", help="only read runs that are already done")
    arguments = parser.parse_args()
    tolerances = arguments.tolerance or sorted(RUNS, reverse=True)
    folders = {tolerance: FOLDER / f"{arguments.tag}reltol_{tolerance}" for tolerance in tolerances}

    # Run the tolerances side by side, each on its own core
    if not arguments.post:
        jobs = {}
        for tolerance, folder in folders.items():
            prepare(folder)
            core, points = RUNS[tolerance]
            jobs[tolerance] = start(folder, tolerance, core, arguments.points or points, arguments.span,
                                   arguments.step), time.time()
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
