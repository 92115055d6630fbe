"""Pattern bench of wur at half the step and a tenfold tighter tolerance"""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from levelwake import LevelwakeError  # noqa: E402
from levelwake.bench import pattern  # noqa: E402
from levelwake.bench.noise import NOISE_STEP_S, noise_figures  # noqa: E402
from levelwake.ngspice import run, signoff_deck  # noqa: E402
from levelwake.bench.rf import CARRIER_HZ, PATTERN_DBM, derated, open_circuit_peak  # noqa: E402
from levelwake.bench.trips import reaches  # noqa: E402

SIGNOFF_RUN = Path("build/signoff/wur/spec/pattern")
STUDY_RUN = Path("build/study/pattern_convergence")
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
RELTOL = 1e-4
TIME_STEP_LIMIT = "1u"
GRID_PER_PERIOD = 2 * pattern.GRID_PER_PERIOD
STEPS_PER_PERIOD = 2 * pattern.STEPS_PER_PERIOD
FIGURES = ("errors_none", "errors_plus", "errors_minus", "margin_mv")


def tightened(lines, stop, step=TIME_STEP_LIMIT):
    """The deck's own option line with the tighter tolerance added, and the lower step limit."""
    options = [line for line in Path(pattern.DECK).read_text().splitlines() if line.split()[:1] == ["option"]]
    if len(options) != 1:
        raise LevelwakeError(f"{pattern.DECK} has {len(options)} option lines, not one")
    return dict(lines, option=f"{options[0]} reltol={RELTOL:g}", tran=f"tran 0.1u {stop:.6g} 0 {step}")


def decoding(folder, name, parameters, bits, force):
    lines, stop = pattern.decoding_lines(bits, force)
    spans = pattern.carrier_spans(bits, pattern.frame_start())
    lines["vgrid"] = f"vgrid grid 0 {pattern.pwl(pattern.grid_points(spans, per_period=GRID_PER_PERIOD))}"
    deck = signoff_deck(pattern.DECK, parameters, tightened(lines, stop))
    _, (trace,) = run(Path(folder) / name, deck, ["pattern.dat"])
    rows = reaches(pattern.read_pattern(trace), stop, f"the decoding {name}")
    found = pattern.decode(rows, bits, pattern.frame_start())
    found["probed_mv"] = pattern.average(rows, 4, pattern.frame_start(), pattern.WORD_START_S) * 1e3
    return found


def margin(folder, parameters, nominal_mv, transfer_ohm):
    lines, stop = pattern.margin_lines(nominal_mv, transfer_ohm)
    step = f"{pattern.margin_step(per_period=STEPS_PER_PERIOD):.6g}"
    deck = signoff_deck(pattern.DECK, dict(parameters, na=0), tightened(lines, stop, step))
    _, (trace,) = run(Path(folder) / "margin", deck, ["pattern.dat"])
    return pattern.margin_ramp(reaches(pattern.read_pattern(trace), stop, "the margin run"))["margin_mv"]


def corner_run(corner):
    """The three decodings and the margin run of one corner, on the netlist that signoff ran."""
    source = SIGNOFF_RUN / corner
    for name in ("header.spice", "cells.spice"):
        if not (source / name).is_file():
            raise LevelwakeError(f"{source / name} is missing: run signoff on wur first")
    os.environ["SIGNOFF_HEADER"] = str((source / "header.spice").resolve())
    os.environ["SIGNOFF_NETLIST"] = str((source / "cells.spice").resolve())
    folder = STUDY_RUN / corner
    started = time.time()

    noise = noise_figures(folder)
    parameters = {"amp": derated(open_circuit_peak(PATTERN_DBM)), "fc": CARRIER_HZ, "na": noise["_amplitude"],
                  "nt": NOISE_STEP_S}
    bits = pattern.frame()
    found = {}
    nominal = 0.0
    for name, target in (("none", None), ("plus", pattern.FORCED_MV), ("minus", -pattern.FORCED_MV)):
        force = 0.0 if target is None else pattern.force_current(target, nominal, noise["_transfer"])
        result = decoding(folder, name, parameters, bits, force)
        if target is None:
            nominal = result["probed_mv"]
        else:
            pattern.check_force(name, result["probed_mv"], target)
        found[f"errors_{name}"] = result["errors"]
        print(f"{corner}: decoding {name} gave {result['errors']} errors", flush=True)
    found["margin_mv"] = margin(folder, parameters, nominal, noise["_transfer"])
    print(f"{corner}: margin {found['margin_mv']:.3f} mV after {time.time() - started:.0f} s", flush=True)
    return corner, found


def signoff_figures(corner):
    """The same figures as the sign-off run's post script printed them."""
    log = SIGNOFF_RUN / corner / "command.log"
    if not log.is_file():
        raise LevelwakeError(f"{log} is missing: run signoff on wur first")
    values = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
    try:
        return {name: float(values[name]) for name in FIGURES}
    except KeyError as missing:
        raise LevelwakeError(f"{log} has no {missing.args[0]}") from None
    except ValueError as garbled:
        raise LevelwakeError(f"{log} holds an unreadable figure: {garbled}") from None


def compare(reference, study, tolerance_mv):
    """Table rows of both runs, and whether every corner kept its errors and its margin within tolerance."""
    lines = ["| Corner | errors (none / +2 / -2), sign-off | study | margin_mv, sign-off | study |",
             "|---|---|---|---|---|"]
    same = bool(reference)
    for corner, signed in reference.items():
        if corner not in study:
            raise LevelwakeError(f"the study has no result for {corner}")
        studied = study[corner]
        errors = [int(signed[f"errors_{name}"]) for name in ("none", "plus", "minus")]
        again = [int(studied[f"errors_{name}"]) for name in ("none", "plus", "minus")]
        lines.append(f"| {corner} | {' / '.join(map(str, errors))} | {' / '.join(map(str, again))} | "
                     f"{signed['margin_mv']:.3f} | {studied['margin_mv']:.3f} |")
        same &= errors == again and abs(signed["margin_mv"] - studied["margin_mv"]) <= tolerance_mv
    return lines, same


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/study/wur_pattern_convergence.py")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--margin-tolerance-mv", type=float, default=0.1)
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    try:
        reference = {corner: signoff_figures(corner) for corner in corners}
        with ProcessPoolExecutor(args.jobs) as pool:
            study = dict(pool.map(corner_run, corners))
    except LevelwakeError as error:
        print(f"wur_pattern_convergence: {error}", file=sys.stderr)
        return 1

    # Compare against the sign-off run
    lines, same = compare(reference, study, args.margin_tolerance_mv)
    print("\n".join(lines))
    print("converged" if same else "NOT converged: the errors or the margin changed")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main())
