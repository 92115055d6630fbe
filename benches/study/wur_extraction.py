"""wur on its schematic and on its extracted netlist, row by row"""

import argparse
import csv
import math
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from levelwake import LevelwakeError  # noqa: E402
from levelwake.bench.idle import printed_figure  # noqa: E402
from levelwake.sizing import transient  # noqa: E402
from levelwake.sizing.corners import read_corners  # noqa: E402

LIMITS = Path("signoff/wur.limits.toml")
TABLE = Path("doc/extraction.rst")
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
DELAY_CORNERS = ("slow_hot", "slow_cold")

# Figures that extraction moves, per corner: (label, bench, file in the corner's run folder, printed name)
MOVING = (
    ("falling trip (mV)", "idle", "command.log", "falling_mv"),
    ("signal margin (mV)", "pattern", "command.log", "margin_mv"),
    ("delay from g to out (us)", "pattern", "command.log", "g_to_out_us"),
    ("ripple at cd (mV)", "pattern", "command.log", "ripple_mv"),
    ("errors, worst decoding", "pattern", "command.log", "errors"),
    ("carrier ratio", "carrier", "post.log", "ratio"),
    ("input resistance at 2.4 GHz (ohm)", "carrier", "post.log", "zin_re_ohm"),
    ("input reactance at 2.4 GHz (ohm)", "carrier", "post.log", "zin_im_ohm"),
)


def read_limits(path=LIMITS):
    """Each row's name, bounds and unit, in the specification's order."""
    try:
        specification = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LevelwakeError(f"{path} cannot be read: {error}") from None
    rows = {}
    for row in specification.get("spec", []):
        if "min" not in row and "max" not in row:
            raise LevelwakeError(f"the row {row.get('name')} has no bound")
        rows[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""))
    if not rows:
        raise LevelwakeError(f"{path} holds no row")
    return rows


def slack(value, low, high):
    """How far a value lies inside its bounds; negative outside."""
    room = []
    if low is not None:
        room.append(value - low)
    if high is not None:
        room.append(high - value)
    return min(room)


def worst(values, low, high):
    """The (value, where) with the least slack, the first in order of where on a tie."""
    if not values:
        raise LevelwakeError("no value to pick the worst of")
    return min(sorted(values, key=lambda item: item[1]), key=lambda item: slack(item[0], low, high))


def read_values(path, netlist):
    """{row: [(value, where)]} of a signoff values.csv, every line from the given netlist."""
    path = Path(path)
    if not path.is_file():
        raise LevelwakeError(f"{path} is missing")
    found = {}
    with path.open() as stream:
        for line in csv.DictReader(stream):
            try:
                value = float(line["value"])
                row, where, kind = line["row"], line["where"], line["netlist"]
            except (KeyError, TypeError, ValueError):
                raise LevelwakeError(f"{path} has a garbled line {line!r}") from None
            if kind != netlist:
                raise LevelwakeError(f"{path} holds a value of the {kind} netlist, not the {netlist}")
            if math.isnan(value):
                raise LevelwakeError(f"{path} holds a NaN for {row} at {where}")
            found.setdefault(row, []).append((value, where))
    if not found:
        raise LevelwakeError(f"{path} holds no value")
    return found


def printed(path, name):
    """The one value printed as 'name = value' in a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise LevelwakeError(f"{path} is missing")
    try:
        return printed_figure(path.read_text(), name)
    except LevelwakeError as error:
        raise LevelwakeError(f"{path}: {error}") from None


def delays(netlist, folder):
    """Decision delay in us at the slow corners, with 2 mV forced against the signal, or the reason none came."""
    corners = [corner for corner in read_corners() if corner.name in DELAY_CORNERS]
    jobs = [(corner, Path(folder) / corner.name, netlist) for corner in corners]
    with ProcessPoolExecutor(len(jobs)) as pool:
        futures = {corner.name: pool.submit(transient.run_corner, job) for corner, job in zip(corners, jobs)}
    found = {}
    for name, future in futures.items():
        try:
            found[name] = f"{future.result().delay_s * 1e6:.1f}"
        except LevelwakeError as error:
            print(f"wur_extraction: {name} on {netlist}: {error}", flush=True)
            found[name] = "no decision"
    return found


def table(rows, schematic, extracted, moving, delay):
    lines = ["Schematic and extracted netlist", "-------------------------------", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Schematic",
             "     - Extracted"]
    for name, (low, high, unit) in rows.items():
        if name not in extracted:
            raise LevelwakeError(f"the extracted run has no value of {name}")
        bound = " to ".join(f"{value:g}" for value in (low, high) if value is not None)
        bound = bound if low is not None and high is not None else (f"at least {low:g}" if high is None
                                                                     else f"at most {high:g}")
        cells = []
        for values in (schematic.get(name), extracted[name]):
            if values is None:
                cells.append("not run")
                continue
            value, where = worst(values, low, high)
            cells.append(f"{value:.4g} {unit} ({where})".replace("  ", " "))
        lines += [f"   * - {name}", f"     - {bound} {unit}".rstrip(), f"     - {cells[0]}", f"     - {cells[1]}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Netlist"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for label, _, _, _ in MOVING:
        for netlist in ("schematic", "extracted"):
            lines += [f"   * - {label}", f"     - {netlist}"]
            lines += [f"     - {moving[netlist][label].get(corner, '')}" for corner in CORNERS]
    for netlist in ("schematic", "extracted"):
        lines += ["   * - decision delay (us)", f"     - {netlist}"]
        lines += [f"     - {delay[netlist].get(corner, '')}" for corner in CORNERS]
    return lines


def moving_figures(spec):
    found = {}
    for label, bench, name, figure in MOVING:
        found[label] = {}
        for corner in CORNERS:
            value = printed(Path(spec) / bench / corner / name, figure)
            found[label][corner] = f"{value:g}" if figure == "errors" else f"{value:.3f}"
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/study/wur_extraction.py")
    parser.add_argument("--schematic", required=True, help="spec folder of signoff sim ... --schematic")
    parser.add_argument("--extracted", required=True, help="spec folder of signoff run signoff/wur.toml")
    parser.add_argument("--run", required=True, help="the runs named in the table's caption")
    parser.add_argument("--folder", default="build/study/extraction")
    args = parser.parse_args(argv)
    try:
        rows = read_limits()
        schematic = read_values(Path(args.schematic) / "values.csv", "schematic")
        extracted = read_values(Path(args.extracted) / "values.csv", "layout")
        moving = {"schematic": moving_figures(args.schematic), "extracted": moving_figures(args.extracted)}
        delay = {"schematic": delays("build/wur.spice", Path(args.folder) / "schematic"),
                 "extracted": delays("build/wur_extracted.spice", Path(args.folder) / "extracted")}
        lines = table(rows, schematic, extracted, moving, delay)
    except LevelwakeError as error:
        print(f"wur_extraction: {error}", file=sys.stderr)
        return 1
    caption = [f".. Written by benches/study/wur_extraction.py from {args.run}.", ""]
    TABLE.write_text("\n".join(caption + lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
