"""Common-centroid pair of npn13G2 arrays."""

import re
from pathlib import Path

import gdstk

from levelwake import LevelwakeError
from levelwake.kit import pcell_source, require_model, rule
from levelwake.kit.pcell import PcellRunner
from levelwake.prim.args import centroids as exact_centroids, check_name
from levelwake.prim.device import read_device
from levelwake.prim.layout import Box, Cell, Drawing, contact_ring, ring_boxes, subtract, trunk

MODELS = ("npn13G2",)
GUARDS = ("ptap",)
PORTS = ("ca", "ba", "ea", "cb", "bb", "eb", "sub")

# Spacing past the kit's minimum so that rows and columns of PCells stay apart (pSD.b)
CELL_GAP = 400
GUARD_GAP = 800
RING_WIDTH = 500
TRACK_WIDTH = 300
TRUNK_PITCH = 700

# A single-row trunk still needs the kit's minimum metal area
TRUNK_REACH = 500

# Track offsets from a unit's origin, and the x of each terminal's via stack
TRACKS = {("e", "A"): -350, ("e", "B"): 350, ("c", "A"): 1900, ("c", "B"): 2600,
          ("b", "A"): -1900, ("b", "B"): -2600}
STACK_X = {"c": -600, "e": 0, "b": 600}


def parse_pattern(pattern):
    """Rows of 'A' and 'B' letters, checked for equal counts and a common centroid."""
    if not isinstance(pattern, str) or not pattern:
        raise LevelwakeError(f"pattern must be a non-empty string of A and B, not {pattern!r}")
    rows = pattern.split("/")
    for row in rows:
        if not row:
            raise LevelwakeError(f"pattern {pattern!r} has an empty row")
        bad = sorted(set(row) - {"A", "B"})
        if bad:
            raise LevelwakeError(f"pattern {pattern!r} holds {''.join(bad)!r}; only A, B and / are allowed")
    if len({len(row) for row in rows}) != 1:
        raise LevelwakeError(f"pattern {pattern!r} has rows of unequal length")

    counts = {letter: pattern.count(letter) for letter in "AB"}
    if counts["A"] != counts["B"]:
        raise LevelwakeError(f"pattern {pattern!r} has {counts['A']} A and {counts['B']} B units")

    # Compare centroids exactly, in units of the pitch
    centroids = exact_centroids(rows)
    if centroids["A"] != centroids["B"]:
        raise LevelwakeError(f"pattern {pattern!r} has no common centroid: A at "
                             f"{tuple(map(float, centroids['A']))}, B at {tuple(map(float, centroids['B']))} pitches")
    return rows


def nx_range():
    match = re.search(r"specs\('Nx',\s*\d+,\s*'[^']*',\s*RangeConstraint\((\d+),\s*(\d+)\)\)",
                      pcell_source("npn13G2"))
    if not match:
        raise LevelwakeError("cannot read the Nx range of the kit's npn13G2 PCell")
    return int(match.group(1)), int(match.group(2))


def check_arguments(model, pattern, dummies, guard, nx):
    require_model(model, MODELS)
    rows = parse_pattern(pattern)
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise LevelwakeError(f"dummies must be a whole number of at least 0, not {dummies!r}")
    if guard not in GUARDS:
        raise LevelwakeError(f"guard must be 'ptap' for an npn13G2 pair in the p substrate, not {guard!r}")
    low, high = nx_range()
    if isinstance(nx, bool) or not isinstance(nx, int) or not low <= nx <= high:
        raise LevelwakeError(f"nx must be a whole number from {low} to {high}, which the PCell draws, not {nx!r}")
    return rows


def spice(name, rows, dummies, model, nx, self_heating=True):
    lines = [f"* {name}", f".subckt {name} {' '.join(PORTS)}"]
    count = {"A": 0, "B": 0, "D": 0}
    heating = "" if self_heating else " selft=0"
    for row in rows:
        for letter in "D" * dummies + row + "D" * dummies:
            count[letter] += 1
            nodes = {"A": "ca ba ea sub", "B": "cb bb eb sub", "D": "sub sub sub sub"}[letter]
            lines.append(f"X{letter}{count[letter]} {nodes} {model} Nx={nx}{heating}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def hbt_pair(model, pattern="ABBA", dummies=1, guard="ptap", nx=1, *, name="hbt_pair", run_dir=None,
             self_heating=True):
    """Build a matched npn13G2 pair: one instance a unit, dummies at row ends, a ptap guard ring.

    self_heating=False writes selft=0 on every instance of the netlist, for units that run at a few nW,
    whose thermal node heats by far less than a millikelvin but can stall a transient.
    """
    rows = check_arguments(model, pattern, dummies, guard, nx)
    check_name(name)
    if not isinstance(self_heating, bool):
        raise LevelwakeError(f"self_heating must be True or False, not {self_heating!r}")

    runner = PcellRunner(run_dir or Path("build") / "run" / name)
    gds = runner.gds("npn13G2", {"Nx": str(nx), "le": "0.9u", "we": "0.07u"})
    device = read_device(gds, gds.stem, {"C": "Metal1", "B": "Metal1", "E": "Metal2"})

    drawing = Drawing(name)
    layout = _draw(drawing, device, rows, dummies)
    cell = Cell(name, drawing.library, drawing.top, list(PORTS), spice(name, rows, dummies, model, nx, self_heating))
    cell.info.update(layout, pcell_seconds=runner.seconds, pcell_runs=runner.runs)
    return cell


def _ring(device):
    """Outer and inner box of the PCell's own p+ ring."""
    rings = device.shapes.get(("Activ", "drawing"), [])
    if not rings:
        raise LevelwakeError(f"device {device.cell.name} has no Activ ring")
    ring = max(rings, key=lambda polygon: polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0])
    (x0, y0), (x1, y1) = ring.bounding_box()
    outer = Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
    holes = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), ring, "not")
    if len(holes) != 1:
        raise LevelwakeError(f"device {device.cell.name} ring is not one closed loop")
    (hx0, hy0), (hx1, hy1) = holes[0].bounding_box()
    inner = Box(round(hx0 * 1000), round(hy0 * 1000), round(hx1 * 1000), round(hy1 * 1000))
    return outer, inner


def _draw(drawing, device, rows, dummies):
    via = round(rule("V1_a") * 1000)
    metal_gap = round(rule("Mn_e") * 1000)
    ring_outer, ring_inner = _ring(device)
    trans = device.bbox("TRANS")
    # With Nx > 1 the E pin spans several emitter stripes, so take the first stripe at the origin
    emitter_y = device.pins["E"].centre[1]
    emitter_metal2 = device.shape_at("Metal2", 0, emitter_y)
    emitter_metal1 = device.shape_at("Metal1", 0, emitter_y)

    pitch_x = device.extent.width + CELL_GAP
    pitch_y = device.extent.height + CELL_GAP
    columns = len(rows[0]) + 2 * dummies

    # Place the units, row 0 at the bottom
    units = []
    for row_index, row in enumerate(rows):
        for column, letter in enumerate("D" * dummies + row + "D" * dummies):
            x, y = column * pitch_x, row_index * pitch_y
            drawing.place(device.cell, x, y)
            units.append((letter, x, y))

    # Guard ring around every unit ring
    last_x, last_y = (columns - 1) * pitch_x, (len(rows) - 1) * pitch_y
    array = Box(ring_outer.x0, ring_outer.y0, last_x + ring_outer.x1, last_y + ring_outer.y1)
    guard_inner = array.grown(GUARD_GAP)
    guard_outer = guard_inner.grown(RING_WIDTH)
    for side in ring_boxes(guard_outer, RING_WIDTH):
        drawing.rect("Activ", side)
    contact_ring(drawing, guard_outer, RING_WIDTH)

    # Contacts on each unit's own ring, then one Metal1 sheet for sub
    for _, x, y in units:
        contact_ring(drawing, ring_outer.moved(x, y), RING_WIDTH)
    holes = [ring_inner.moved(x, y) for _, x, y in units]
    drawing.polygons("Metal1", subtract(guard_outer, holes))
    drawing.polygons("pSD", subtract(guard_outer.grown(200), [trans.moved(x, y) for _, x, y in units]))

    for letter, x, y in units:
        if letter == "D":
            _tie_dummy(drawing, device, ring_inner, emitter_metal1, x, y)
        else:
            _stacks(drawing, device, emitter_metal2, letter, x, y, via, metal_gap)

    # Tracks on Metal4, trunks on Metal5 outside the ring, A to the left and B to the right
    ports = {}
    for side, letter in ((-1, "A"), (1, "B")):
        for index, terminal in enumerate("cbe"):
            net = f"{terminal}{letter.lower()}"
            if side < 0:
                trunk_x = guard_outer.x0 - 600 - index * TRUNK_PITCH
                span = (trunk_x - TRACK_WIDTH // 2, guard_outer.x1)
            else:
                trunk_x = guard_outer.x1 + 600 + index * TRUNK_PITCH
                span = (guard_outer.x0, trunk_x + TRACK_WIDTH // 2)
            track_ys = [row_index * pitch_y + TRACKS[(terminal, letter)] for row_index in range(len(rows))]
            half = TRACK_WIDTH // 2
            for track_y in track_ys:
                drawing.rect("Metal4", Box(span[0], track_y - half, span[1], track_y + half))
                drawing.via("Via4", trunk_x, track_y, via)
            ports[net] = trunk(drawing, "Metal5", trunk_x, track_ys, TRACK_WIDTH, TRUNK_REACH, net)

    sub_pin = Box(guard_outer.x0 + 1000, guard_outer.y0, guard_outer.x1 - 1000, guard_outer.y0 + RING_WIDTH)
    drawing.label("Metal1", "sub", sub_pin)
    left = min(box.x0 for box in ports.values())
    right = max(box.x1 for box in ports.values())
    return {"units": {letter: sum(1 for unit in units if unit[0] == letter) for letter in "ABD"},
            "pitch_nm": (pitch_x, pitch_y), "width_um": (right - left) / 1000,
            "height_um": (guard_outer.y1 - guard_outer.y0 + 400) / 1000}


def _tie_dummy(drawing, device, hole, emitter_metal1, x, y):
    """Collector, base and emitter of a dummy strapped on Metal1 to the sub sheet."""
    collector, base = device.pins["C"], device.pins["B"]
    drawing.rect("Metal1", Box(x + hole.x0 - 100, y + collector.y0, x + collector.x0 + 100, y + collector.y1))
    drawing.rect("Metal1", Box(x + base.x1 - 100, y + base.y0, x + hole.x1 + 100, y + base.y1))
    drawing.rect("Metal1", Box(x + emitter_metal1.x1 - 100, y - 120, x + hole.x1 + 100, y + 120))


def _stacks(drawing, device, emitter_metal2, letter, x, y, via, metal_gap):
    """Via stacks from the unit's pins up to its group's Metal4 tracks."""
    half = TRACK_WIDTH // 2

    # Emitter: Metal2 pin to a Metal3 pad and the track above it
    track = TRACKS[("e", letter)]
    drawing.via("Via2", x + STACK_X["e"], y + track, via)
    drawing.rect("Metal3", Box(x - half, y + track - 250, x + half, y + track + 250))
    drawing.via("Via3", x + STACK_X["e"], y + track, via)

    # Collector up and base down, each Metal1 to Metal3 and a Metal3 stub to its track
    for terminal, pin in (("c", device.pins["C"]), ("b", device.pins["B"])):
        stack_x = x + STACK_X[terminal]
        low = max(pin.y0, emitter_metal2.y1 + metal_gap) if terminal == "c" else pin.y0
        high = pin.y1 if terminal == "c" else min(pin.y1, emitter_metal2.y0 - metal_gap)
        pad = Box(stack_x - 350, y + low, stack_x + 350, y + high)
        via_y = y + (low + high) // 2
        via_y -= via_y % 5
        drawing.via("Via1", stack_x, via_y, via)
        drawing.rect("Metal2", pad)
        drawing.via("Via2", stack_x, via_y, via)
        track_y = y + TRACKS[(terminal, letter)]
        if terminal == "c":
            stub = Box(stack_x - half, pad.y0, stack_x + half, track_y + half)
        else:
            stub = Box(stack_x - half, track_y - half, stack_x + half, pad.y1)
        drawing.rect("Metal3", stub)
        drawing.via("Via3", stack_x, track_y, via)
