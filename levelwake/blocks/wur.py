"""The primitives of the wake-up detector wur and the assembly of its netlist."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.prim import hbt_pair, mirror, res_array

# Detector array: ten rows of 16 units, 80 a side
PAIR_ROWS = ["ABBAABBAABBAABBA", "BAABBAABBAABBAAB"] * 5

# The units run at about 1 nA, so their netlist leaves out self-heating, whose thermal node went to NaN
# and stopped some offset runs at 0 degC
PRIMITIVES = {
    "wur_pair": (hbt_pair, {"model": "npn13G2", "pattern": "/".join(PAIR_ROWS), "dummies": 1, "guard": "ptap",
                            "self_heating": False}),
    "wur_mirror": (mirror, {"model": "sg13_lv_pmos", "w": "8u", "l": "4u", "ratio": "7:8", "centroid": True,
                            "guard": "ntap"}),
    "wur_rb": (res_array, {"model": "rhigh", "units": 16, "pattern": "ABBA" * 4, "dummies": 2, "w": "0.5u",
                           "l": "21.25u"}),
    "wur_rref": (res_array, {"model": "rhigh", "units": 40, "pattern": "ABBA" * 10, "dummies": 2, "w": "0.5u",
                             "l": "39.4u"}),
}

SCHEMATIC = Path("schematics/wur.sch")
XSCHEMRC = Path("schematics/xschemrc")
TIMEOUT = 300


def build_primitives(folder, run_root=None):
    """Build each primitive of the block at its size and return the cells by name."""
    folder = Path(folder)
    cells = {}
    for name, (primitive, arguments) in PRIMITIVES.items():
        start = time.monotonic()
        run_dir = Path(run_root or "build/run") / name
        cell = primitive(**arguments, name=name, run_dir=run_dir)
        cell.write(folder / f"{name}.gds")
        cells[name] = cell
        print(f"wur: built {name} in {time.monotonic() - start:.2f} s", flush=True)
    return cells


def netlist_schematic(out):
    """Netlist schematics/wur.sch with xschem into out, as a .subckt wur."""
    if shutil.which("xschem") is None:
        raise LevelwakeError("xschem is not on PATH")
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    home = out.parent / "xschem_home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "--rcfile", str(XSCHEMRC.resolve()), "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
               "-o", str(out.parent), "-N", out.name, str(SCHEMATIC.resolve())]
    environment = {"HOME": str(home), "PATH": os.environ.get("PATH", ""),
                   "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "PDK": "ihp-sg13g2"}
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        raise LevelwakeError(f"xschem did not netlist {SCHEMATIC} within {TIMEOUT} s") from None
    if result.returncode != 0 or not out.is_file():
        raise LevelwakeError(f"xschem failed on {SCHEMATIC} (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    return out.read_text()


def assemble(top, primitive_spice):
    """One file with the block's subcircuit and every primitive subcircuit it instantiates."""
    if ".subckt wur " not in top.lower():
        raise LevelwakeError("the schematic netlist holds no .subckt wur")
    parts = ["* wur, netlisted from schematics/wur.sch by xschem; primitives written by levelwake.blocks.wur", ""]
    for text in primitive_spice:
        parts += [text.strip(), ""]
    body = [line for line in top.splitlines() if not line.lower().startswith((".end", "**.end")) or
            line.lower().startswith(".ends")]
    parts += body + [""]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levelwake.blocks.wur")
    parser.add_argument("--out", default="build/wur.spice", help="the block's netlist, primitives included")
    parser.add_argument("--run-dir", default="build/run", help="this worker's run folder for device cells")
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        cells = build_primitives(out.parent / "wur", args.run_dir)
        top = netlist_schematic(out.parent / "wur" / "wur_top.spice")
        out.write_text(assemble(top, [cells[name].spice for name in PRIMITIVES]))
    except LevelwakeError as error:
        print(f"levelwake.blocks.wur: {error}", file=sys.stderr)
        return 1
    print(f"wur: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
