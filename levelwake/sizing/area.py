"""Outlines of the primitives at candidate and picked sizes, and the block's area table."""

import re
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.prim import hbt_pair, mirror

REFERENCE = Path("tests/cases/wur_reference.spice")
PAIR_ROWS = ("ABBAABBAABBAABBA", "BAABBAABBAABBAAB")
MIM_F_PER_UM2 = 1.5e-15
MOS_OVERHEAD = 4.0
ROUTING = 0.25
BLOCK_SIDE_UM = 150.0
COUPLING = re.compile(r"xccr?\d+", re.IGNORECASE)


def pair_pattern(units):
    """Rows of 16 units, eight a side a row, each row the mirror image of the one before."""
    if units % 8:
        raise LevelwakeError(f"{units} units a side do not fill rows of eight")
    return "/".join(PAIR_ROWS[row % 2] for row in range(units // 8))


def _build(request):
    kind, size, run_dir = request
    start = time.monotonic()
    if kind == "pair":
        cell = hbt_pair("npn13G2", pattern=pair_pattern(size), dummies=1, guard="ptap", name="pair",
                        run_dir=run_dir)
    else:
        width, length = size
        cell = mirror("sg13_lv_pmos", f"{width:g}u", f"{length:g}u", ratio="7:8", centroid=True, guard="ntap",
                      name="mirror", run_dir=run_dir)
    return cell.info["width_um"], cell.info["height_um"], time.monotonic() - start


def outlines(units, mirrors, folder, workers=None):
    """Width and height of the array at each count and of the 7:8 mirror at each unit size."""
    requests = [("pair", count, Path(folder) / f"pair_{count}") for count in units]
    requests += [("mirror", size, Path(folder) / f"mirror_w{size[0]:g}_l{size[1]:g}") for size in mirrors]
    print(f"sizing: building {len(requests)} candidate primitives", flush=True)
    with ProcessPoolExecutor(max_workers=min(workers or 4, 4)) as pool:
        results = list(pool.map(_build, requests))
    found = {}
    for (kind, size, _), (width, height, seconds) in zip(requests, results):
        found[(kind, size)] = (width, height)
        print(f"sizing: {kind} {size}: {width:.1f} um x {height:.1f} um in {seconds:.1f} s", flush=True)
    return found


def wur_body(path, kind):
    """The .subckt wur of a netlist file, from its header to .ends."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LevelwakeError(f"cannot read the {kind} netlist {path}: {error}") from None
    body = re.search(r"^\.subckt\s+wur\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise LevelwakeError(f"{path} holds no .subckt wur")
    return body.group(0)


def reference_devices(path=REFERENCE):
    """Gate area of each plain MOS device and drawn area of each plain rhigh of the reference netlist."""
    mos, resistors, hbts = 0.0, 0.0, 0
    for line in wur_body(path, "reference").splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        values = dict(re.findall(r"(\w+)=([\d.]+)u", line))
        if "sg13_lv_nmos" in fields or "sg13_lv_pmos" in fields:
            mos += float(values["w"]) * float(values["l"])
        elif "rhigh" in fields:
            resistors += float(values["w"]) * float(values["l"])
        elif "npn13G2" in fields:
            hbts += 1
    if mos == 0:
        raise LevelwakeError(f"{path} holds no plain MOS device")
    return mos, resistors, hbts


def block_capacitors(path):
    """Name, w and l in um of each cap_cmim in the .subckt wur of the block netlist."""
    found = []
    for line in wur_body(path, "block").splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[3].lower() != "cap_cmim":
            continue
        values = dict(re.findall(r"(\w+)=([\d.]+)u\b", line))
        if "w" not in values or "l" not in values:
            raise LevelwakeError(f"{path}: {fields[0]} gives no w and l in um")
        found.append((fields[0], float(values["w"]), float(values["l"])))
    if not any(COUPLING.fullmatch(name) for name, _, _ in found):
        raise LevelwakeError(f"{path} holds no coupling capacitor units (Xcc, Xccr)")
    return found


def mim_rows(capacitors, pair_cell):
    """The coupling units by the outline of their array, every other MIM by its plate."""
    coupling = [(name, w, l) for name, w, l in capacitors if COUPLING.fullmatch(name)]
    width, height = pair_cell.info["width_um"], pair_cell.info["height_um"]
    rows = [("Cc and Cc', cap_pair", f"{len(coupling)} units of {coupling[0][1]:g} um, {width:.1f} x {height:.1f} "
             "um outline", width * height)]
    for name, w, l in capacitors:
        if not COUPLING.fullmatch(name):
            rows.append((name[1:] if name[0] in "xX" else name,
                         f"{w:g} x {l:g} um plate, {w * l * MIM_F_PER_UM2 * 1e12:.2f} pF", w * l))
    return rows


def area_table(cells, hbt_pitch_um, mim, reference=REFERENCE):
    """Rows of the area table and the totals, from the built cells' outlines."""
    rows = []
    for name, cell in cells.items():
        width, height = cell.info["width_um"], cell.info["height_um"]
        rows.append((name, f"{width:.1f} x {height:.1f} um outline", width * height))
    mos, resistors, hbts = reference_devices(reference)
    rows.append(("bias and comparator MOS", f"{mos:.0f} um2 of gate x {MOS_OVERHEAD:g}", mos * MOS_OVERHEAD))
    rows.append(("cascode-bias rhigh", f"{resistors:.0f} um2 drawn x {MOS_OVERHEAD:g}", resistors * MOS_OVERHEAD))
    unit = hbt_pitch_um[0] * hbt_pitch_um[1]
    rows.append(("Qb", f"{hbts} npn13G2 unit at the array's pitch", hbts * unit))
    devices = sum(row[2] for row in rows)
    rows.append(("routing allowance", f"{ROUTING:.0%} of the devices", devices * ROUTING))
    devices *= 1 + ROUTING
    mim_rows = list(mim)
    mim = sum(row[2] for row in mim_rows)
    widest = max(max(cell.info["width_um"], cell.info["height_um"]) for cell in cells.values())
    return {"rows": rows, "mim_rows": mim_rows, "devices_um2": devices, "mim_um2": mim,
            "over_um2": max(devices, mim), "beside_um2": devices + mim, "widest_um": widest,
            "limit_um2": BLOCK_SIDE_UM ** 2}


def build_block(folder):
    """Build the block's primitives at their frozen sizes in their own run folder."""
    from levelwake.blocks.wur import build_primitives
    folder = Path(folder)
    return build_primitives(folder / "gds", run_root=folder / "run")


def build_cap_pair(folder):
    """Build the coupling capacitors' array as the block places it, over the devices."""
    from levelwake.demos import DEMOS
    return DEMOS["cap_pair"](name="cap_pair", run_dir=Path(folder) / "run" / "cap_pair")
