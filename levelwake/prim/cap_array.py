"""Common-centroid array of MIM capacitors with a ring of dummy units."""

from pathlib import Path

from levelwake import LevelwakeError
from levelwake.kit import require_model, rule
from levelwake.kit.pcell import PcellRunner
from levelwake.prim.args import centroids, check_name, kit_length, parse_length, spread
from levelwake.prim.device import read_mim
from levelwake.prim.layout import Box, Cell, Drawing, tap_ring, trunk

MODELS = ("cap_cmim",)
LETTERS = "ABCDEFGH"
DEFAULT_UNIT = "10u"
DUMMIES = 1
GUARD = "ptap"

# The top plate's Metal5 island sits in the gap right of each unit, a wide-metal space (M5.f) from
# both bottom plates, and the TopMetal1 tab that reaches it stays TM1.b from the next top plate
ISLAND = 620
GUARD_GAP = 1000
RING_WIDTH = 500
TRACK_WIDTH = 300
TRACK_PITCH = 1200
CHANNEL_MARGIN = 600
TRUNK_PITCH = 700
TRUNK_REACH = 500


def ports_of(count):
    return [f"{LETTERS[index].lower()}{end}" for index in range(count) for end in (1, 2)] + ["sub"]


def grid_shape(total):
    rows = max(divisor for divisor in range(1, int(total ** 0.5) + 1) if total % divisor == 0)
    return rows, total // rows


def arrange(units, centroid):
    """Rows of letters, row 0 first; with a common centroid the grid is symmetric through its centre."""
    total = sum(units)
    rows, columns = grid_shape(total)
    if not centroid:
        cells = "".join(LETTERS[index] * count for index, count in enumerate(units))
    else:
        odd = [index for index, count in enumerate(units) if count % 2]
        if len(odd) > 1 or (odd and (rows % 2 == 0 or columns % 2 == 0)):
            raise LevelwakeError(f"units {units} on a {rows} by {columns} grid have no common centroid; "
                                 "give every capacitor an even count, or one odd count on an odd grid")
        half = spread([count // 2 for count in units], LETTERS)
        middle = LETTERS[odd[0]] if odd else ""
        cells = half + middle + half[::-1]
    grid = [cells[index * columns:(index + 1) * columns] for index in range(rows)]
    if centroid and len(set(centroids(grid).values())) != 1:
        raise LevelwakeError(f"internal: grid {grid} has no common centroid")
    return grid


def check_arguments(model, units, centroid, unit):
    require_model(model, MODELS)
    if not isinstance(units, (list, tuple)) or not units:
        raise LevelwakeError(f"units must be a non-empty list of unit counts, one a capacitor, not {units!r}")
    for count in units:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LevelwakeError(f"units {units!r} holds {count!r}; every count must be a whole number of at least 1")
    if len(units) > len(LETTERS):
        raise LevelwakeError(f"units {units!r} has more than {len(LETTERS)} capacitors")
    if not isinstance(centroid, bool):
        raise LevelwakeError(f"centroid must be True or False, not {centroid!r}")

    # The top plate must hold a TopVia1 with its enclosures, and the kit bounds the plate
    side = parse_length(unit, "unit", kit_length("cmim_minLW"), kit_length("cmim_maxLW"))
    if side * side > rule("Mim_g") * 1e6:
        raise LevelwakeError(f"unit = {unit} gives a MIM of {side * side / 1e6:g} um2, over the kit's "
                             f"{rule('Mim_g'):g} um2")
    return side


def spice(name, grid, model, unit, count):
    lines = [f"* {name}", f".subckt {name} {' '.join(ports_of(count))}"]
    numbers = {}
    for row in ["D" * (len(grid[0]) + 2)] + ["D" + row + "D" for row in grid] + ["D" * (len(grid[0]) + 2)]:
        for letter in row:
            numbers[letter] = numbers.get(letter, 0) + 1
            nodes = "sub sub" if letter == "D" else f"{letter.lower()}1 {letter.lower()}2"
            lines.append(f"X{letter}{numbers[letter]} {nodes} {model} w={unit} l={unit}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def cap_array(model="cap_cmim", units=(4, 4), centroid=True, unit=DEFAULT_UNIT, *, name="cap_array", run_dir=None):
    """Build MIM capacitors from square unit cells, common centroid, in a ring of dummy units.

    Each list entry of units is one capacitor made of that many cells. unit is the side of a
    square cell, 10 um by default, which the kit draws as one cap_cmim. The top plates (TopMetal1)
    go to ports a1, b1, ... and the bottom plates (Metal5) to a2, b2, ...
    """
    side = check_arguments(model, units, centroid, unit)
    check_name(name)
    grid = arrange(list(units), centroid)
    runner = PcellRunner(run_dir or Path("build") / "run" / name)
    gds = runner.gds("cmim", {"w": unit, "l": unit})
    device = read_mim(gds, gds.stem)

    drawing = Drawing(name)
    layout = _draw(drawing, device, grid, len(units), side)
    cell = Cell(name, drawing.library, drawing.top, ports_of(len(units)), spice(name, grid, model, unit, len(units)))
    cell.info.update(layout, grid=grid, pcell_seconds=runner.seconds, pcell_runs=runner.runs)
    return cell


def _draw(drawing, device, grid, count, side):
    via = round(rule("V1_a") * 1000)
    top_via = round(rule("TV1_a") * 1000)
    top_via_metal = round(rule("TV1_d") * 1000)
    wide_space = round(rule("Mn_f") * 1000)
    bottom = device.bbox("Metal5")
    plate = device.bbox("TopMetal1")
    half = TRACK_WIDTH // 2
    full = ["D" * (len(grid[0]) + 2)] + ["D" + row + "D" for row in grid] + ["D" * (len(grid[0]) + 2)]

    # Tracks in a channel below every row, so that no track runs under a plate
    nets = ["sub"] + [f"{LETTERS[index].lower()}{end}" for index in range(count) for end in (1, 2)]
    tracks = {net: bottom.y0 - CHANNEL_MARGIN - half - index * TRACK_PITCH for index, net in enumerate(nets)}
    channel = CHANNEL_MARGIN + (len(nets) - 1) * TRACK_PITCH + TRACK_WIDTH + CHANNEL_MARGIN

    island = Box(bottom.x1 + wide_space, bottom.y0, bottom.x1 + wide_space + ISLAND, bottom.y1)
    island_x = (island.x0 + island.x1) // 2
    island_x -= island_x % 5
    # Take the top plate out at its foot, so that the island beside the bottom plates stays short
    tab_half = round(rule("TM1_a") * 1000) // 2
    via_y = plate.y0 + tab_half
    via_y -= via_y % 5
    tab = Box(plate.x0, via_y - tab_half, island_x + top_via // 2 + top_via_metal, via_y + tab_half)
    pitch = max(tab.x1 + round(rule("TM1_b") * 1000) - plate.x0, island.x1 + wide_space - bottom.x0)
    pitch += -pitch % 100
    row_pitch = bottom.y1 - bottom.y0 + channel
    row_pitch += -row_pitch % 100
    plate_x = side // 2
    plate_x -= plate_x % 5
    for row_index, row in enumerate(full):
        for column, letter in enumerate(row):
            x, y = column * pitch, row_index * row_pitch
            drawing.place(device.cell, x, y)
            top_net = "sub" if letter == "D" else f"{letter.lower()}1"
            bottom_net = "sub" if letter == "D" else f"{letter.lower()}2"

            # Top plate out to its island, which reaches down to its track in the channel
            drawing.rect("TopMetal1", tab.moved(x, y))
            island_top = via_y + top_via // 2 + round(rule("TV1_c") * 1000)
            drawing.rect("Metal5", Box(island.x0, tracks[top_net] - 250, island.x1, island_top).moved(x, y))
            drawing.via("TopVia1", x + island_x, y + via_y, top_via)
            drawing.via("Via4", x + island_x, y + tracks[top_net], via)

            # Bottom plate down a tab to its track
            drawing.rect("Metal5", Box(plate_x - 250, tracks[bottom_net] - 250, plate_x + 250, bottom.y0 + 10)
                         .moved(x, y))
            drawing.via("Via4", x + plate_x, y + tracks[bottom_net], via)

    # Tracks along each row through every unit
    last = (len(full[0]) - 1) * pitch
    lowest = min(tracks.values()) - half
    ring_inner = Box(bottom.x0, lowest, last + island.x1, (len(full) - 1) * row_pitch + bottom.y1).grown(GUARD_GAP)
    ring_outer = tap_ring(drawing, ring_inner, RING_WIDTH, GUARD)
    ports = {}
    left = [net for net in nets[1:] if net[0] in "aceg"]
    right = [net for net in nets[1:] if net[0] in "bdfh"]
    for sign, group in ((-1, left), (1, right)):
        for index, net in enumerate(group):
            trunk_x = (ring_outer.x0 - 600 - index * TRUNK_PITCH) if sign < 0 else \
                (ring_outer.x1 + 600 + index * TRUNK_PITCH)
            ys = [row_index * row_pitch + tracks[net] for row_index in range(len(full))]
            for track_y in ys:
                span = (trunk_x - half, ring_inner.x1) if sign < 0 else (ring_inner.x0, trunk_x + half)
                drawing.rect("Metal4", Box(span[0], track_y - half, span[1], track_y + half))
                drawing.via("Via3", trunk_x, track_y, via)
            ports[net] = trunk(drawing, "Metal3", trunk_x, ys, TRACK_WIDTH, TRUNK_REACH, net)

    # Sub tracks end on the ring at both sides, through a via stack down to its Metal1
    for row_index in range(len(full)):
        track_y = row_index * row_pitch + tracks["sub"]
        ring_x = (ring_outer.x0 + RING_WIDTH // 2, ring_outer.x1 - RING_WIDTH // 2)
        drawing.rect("Metal4", Box(ring_x[0] - half, track_y - half, ring_x[1] + half, track_y + half))
        for x in ring_x:
            x -= x % 5
            for name in ("Via1", "Via2", "Via3"):
                drawing.via(name, x, track_y, via)
            for metal in ("Metal2", "Metal3"):
                drawing.rect(metal, Box(x - half, track_y - 250, x + half, track_y + 250))

    drawing.label("Metal1", "sub", Box(ring_outer.x0 + 1000, ring_outer.y0, ring_outer.x1 - 1000,
                                       ring_outer.y0 + RING_WIDTH))
    edges = [box.x0 for box in ports.values()] + [box.x1 for box in ports.values()]
    return {"units": {letter: sum(row.count(letter) for row in full) for letter in sorted(set("".join(full)))},
            "pitch_nm": (pitch, row_pitch),
            "width_um": (max(edges + [ring_outer.x1 + 200]) - min(edges + [ring_outer.x0 - 200])) / 1000,
            "height_um": (ring_outer.y1 - ring_outer.y0 + 400) / 1000}
