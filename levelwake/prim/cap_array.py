"""Common-centroid array of MIM capacitors in a frame of dummy strips."""

from pathlib import Path

from levelwake import LevelwakeError
from levelwake.kit import require_model, rule
from levelwake.kit.pcell import PcellRunner
from levelwake.prim.args import centroids, check_name, kit_length, parse_length, spread
from levelwake.prim.device import read_mim
from levelwake.prim.layout import Box, Cell, Drawing, grid_nm, ring_boxes, snap_up, tap_ring, trunk

MODELS = ("cap_cmim",)
LETTERS = "ABCDEFGH"
DEFAULT_UNIT = "10u"
DUMMIES = 1
GUARD = "ptap"
GUARDS = ("ptap", None)

GUARD_GAP = 1000
RING_WIDTH = 500
TRACK_WIDTH = 300
TRUNK_MARGIN = 600
TRUNK_PITCH = 700
TRUNK_REACH = 500


def nm(name):
    return round(rule(name) * 1000)


def metal_space(width, run):
    """Least Metaln space to a line of this width over this parallel run, all in nm."""
    if width > nm("Mn_f_w") and run > nm("Mn_f_cr"):
        return nm("Mn_f")
    if width > nm("Mn_e_w") and run > nm("Mn_e_cr"):
        return nm("Mn_e")
    return nm("Mn_b")


def strip_width():
    """Narrowest dummy MIM that holds one Vmim with its enclosure."""
    return snap_up(max(nm("Mim_a"), nm("TV1_a") + 2 * nm("Mim_d")))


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


def down(value):
    return value - value % grid_nm()


def track_pitch():
    """Least pitch of two long Metal4 tracks."""
    return TRACK_WIDTH + metal_space(TRACK_WIDTH, nm("Mn_f_cr") + 1)


def bottom_room(side):
    """Span of the Via4 centres that fit under a bottom plate, in nm."""
    return side + 2 * nm("Mim_c") - 2 * (nm("Vn_a") // 2 + nm("Vn_c1"))


def bottom_track_pitch(side, count):
    """Pitch of the bottom-plate tracks spread under a row, or None where they do not fit."""
    if count == 1:
        return track_pitch()
    pitch = down(min(max(track_pitch(), side // count), bottom_room(side) // (count - 1)))
    return pitch if pitch >= track_pitch() else None


def check_arguments(model, units, centroid, unit, guard):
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
    if guard is not None and not (isinstance(guard, str) and guard in GUARDS):
        raise LevelwakeError(f"guard must be 'ptap' (a ptap ring on sub) or None (no diffusion at all), "
                             f"not {guard!r}")

    # The top plate must hold a TopVia1 with its enclosures, and the kit bounds the plate
    side = parse_length(unit, "unit", kit_length("cmim_minLW"), kit_length("cmim_maxLW"))
    if side * side > rule("Mim_g") * 1e6:
        raise LevelwakeError(f"unit = {unit} gives a MIM of {side * side / 1e6:g} um2, over the kit's "
                             f"{rule('Mim_g'):g} um2")
    if side * side < rule("Mim_f") * 1e6:
        raise LevelwakeError(f"unit = {unit} gives a MIM of {side * side / 1e6:g} um2, under the kit's least of "
                             f"{rule('Mim_f'):g} um2")

    # Every bottom plate of a row drops to its own track under the row
    if bottom_track_pitch(side, len(units)) is None:
        raise LevelwakeError(f"units {list(units)!r} needs {len(units)} bottom-plate tracks under each row, "
                             f"but a unit of {unit} has room for {1 + bottom_room(side) // track_pitch()}")
    return side


def spice(name, grid, model, unit, strip, count):
    columns = len(grid[0])
    ends = [("D", unit, strip)] * columns
    rows = [ends] + [[("D", strip, unit)] + [(letter, unit, unit) for letter in row] + [("D", strip, unit)]
                     for row in grid] + [ends]
    lines = [f"* {name}", f".subckt {name} {' '.join(ports_of(count))}"]
    numbers = {}
    for row in rows:
        for letter, width, length in row:
            numbers[letter] = numbers.get(letter, 0) + 1
            nodes = "sub sub" if letter == "D" else f"{letter.lower()}1 {letter.lower()}2"
            lines.append(f"X{letter}{numbers[letter]} {nodes} {model} w={width} l={length}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def cap_array(model="cap_cmim", units=(4, 4), centroid=True, unit=DEFAULT_UNIT, guard=GUARD, *,
              name="cap_array", run_dir=None):
    """Build MIM capacitors from square unit cells, common centroid, in a frame of dummy strips.

    Each list entry of units is one capacitor made of that many cells. unit is the side of a
    square cell, 10 um by default, which the kit draws as one cap_cmim. The top plates (TopMetal1)
    go to ports a1, b1, ... and the bottom plates (Metal5) to a2, b2, ... guard="ptap" puts a
    contacted ptap ring (sub) round the frame; guard=None draws no diffusion, so that the array
    can be placed over other devices.
    """
    side = check_arguments(model, units, centroid, unit, guard)
    check_name(name)
    grid = arrange(list(units), centroid)
    strip = f"{strip_width() / 1000:g}u"
    runner = PcellRunner(run_dir or Path("build") / "run" / name)
    paths = runner.make([("cmim", {"w": unit, "l": unit}), ("cmim", {"w": strip, "l": unit}),
                         ("cmim", {"w": unit, "l": strip})])
    loaded = {}
    for path in paths:
        loaded.setdefault(path, read_mim(path, path.stem))

    drawing = Drawing(name)
    layout = _draw(drawing, [loaded[path] for path in paths], grid, len(units), side, guard)
    cell = Cell(name, drawing.library, drawing.top, ports_of(len(units)),
                spice(name, grid, model, unit, strip, len(units)))
    cell.info.update(layout, grid=grid, guard=guard, mim_um2=sum(units) * side * side / 1e6,
                     pcell_seconds=runner.seconds, pcell_runs=runner.runs)
    return cell


def _shape(device, name):
    """A device's shape, relative to the lower left corner of its MIM."""
    mim = device.bbox("MIM")
    return device.bbox(name).moved(-mim.x0, -mim.y0)


def _widened(box, least):
    """A box grown about its centre to at least a width and height, on the grid."""
    extra_x, extra_y = max(0, least - box.width), max(0, least - box.height)
    left, below = down(extra_x // 2), down(extra_y // 2)
    return Box(box.x0 - left, box.y0 - below, box.x1 + extra_x - left, box.y1 + extra_y - below)


def _draw(drawing, devices, grid, count, side, guard):
    unit, end, edge = devices
    via = nm("Vn_a")
    top_via = nm("TV1_a")
    bottom = _shape(unit, "Metal5")
    plate = _widened(_shape(unit, "TopMetal1"), nm("TM1_a"))
    strip = _shape(end, "MIM").width
    half = TRACK_WIDTH // 2
    rows, columns = len(grid), len(grid[0])

    # Set the column pitch from the plate rules alone
    enclosure = -bottom.x0
    inset = plate.x0
    plate_space = metal_space(bottom.width, bottom.height)
    gap_x = max(2 * enclosure + plate_space, nm("TM1_b") - 2 * inset, nm("Mim_b"))

    # Take each top plate out at its foot to a TopVia1 on a short Metal5 island below it
    # The island is narrower than Mn_e_cr, so only the plain metal space applies to it
    island = top_via + 2 * nm("TV1_c")
    island_space = metal_space(bottom.width, island)
    via_x = down(side // 2)
    via_y = bottom.y0 - island_space - nm("TV1_c") - top_via // 2
    pad_half = max(nm("TM1_a"), top_via + 2 * nm("TV1_d")) // 2
    pad_bottom = via_y - top_via // 2 - nm("TV1_d")
    least_pitch = track_pitch()
    via_foot = via_y - top_via // 2 - nm("TV1_c")
    island_bottom = min(via_foot, via_y - (count - 1) * least_pitch - via // 2 - nm("Vn_c1"))

    # Spread the bottom-plate tracks under each row
    bottom_pitch = bottom_track_pitch(side, count)
    first = down(side // 2 - (count - 1) * bottom_pitch // 2)
    bottom_tracks = [first + index * bottom_pitch for index in range(count)]

    # Leave room below each row for the pads, the islands and the top-plate tracks
    gap_y = max(2 * enclosure + plate_space, nm("TM1_b") - 2 * inset, nm("Mim_b"),
                nm("TM1_b") - inset - pad_bottom, enclosure + island_space - island_bottom,
                least_pitch + bottom_tracks[-1] - side - via_y + (count - 1) * least_pitch)
    pitch_x, pitch_y = side + gap_x, side + gap_y

    # Spread the top-plate tracks down the gap from under the TopVia1, no nearer the next row than the first
    # The first Via4 is stacked under the TopVia1, as the kit's own via_stack cell stacks its vias
    lowest = max(bottom.y0 + bottom.y1 - pitch_y - via_y, enclosure - gap_y + island_space + via // 2 + nm("Vn_c1"),
                 bottom_tracks[-1] - pitch_y + least_pitch)
    step = down(max(least_pitch, (via_y - lowest) // max(1, count - 1)))
    top_tracks = [via_y - index * step for index in range(count)]
    island_bottom = min(via_foot, top_tracks[-1] - via // 2 - nm("Vn_c1"))

    # Keep the dummy strips as far from the units as the units are from each other, where the rules allow
    # The PCell draws a strip's top plate narrower than TM1.a, so the frame widens it away from the units
    strip_enclosure = -_shape(end, "Metal5").x0
    overhang = _shape(end, "TopMetal1").x1 - strip
    frame_plate = max(nm("TM1_a"), _shape(end, "TopMetal1").width)
    side_gap = max(gap_x, nm("TM1_b") + overhang - inset, enclosure + strip_enclosure + plate_space)
    end_gap = max(gap_y, nm("TM1_b") + overhang - pad_bottom, strip_enclosure + island_space - island_bottom,
                  nm("TM1_b") + overhang - inset, enclosure + strip_enclosure + plate_space)
    frame = Box(-side_gap - strip, -end_gap - strip, (columns - 1) * pitch_x + side + side_gap + strip,
                (rows - 1) * pitch_y + side + end_gap + strip)

    # Place the units with their top-plate tabs, islands and vias
    origin = unit.bbox("MIM")
    vias = {}
    for row_index, row in enumerate(grid):
        turn = row_index % count
        order = list(range(turn, count)) + list(range(turn))
        for column, letter in enumerate(row):
            x, y = column * pitch_x, row_index * pitch_y
            drawing.place(unit.cell, x - origin.x0, y - origin.y0)
            # Widen a small unit's top plate to TM1.a, which the PCell leaves narrower below about 2.4 um
            if plate != _shape(unit, "TopMetal1"):
                drawing.rect("TopMetal1", plate.moved(x, y))
            place = order.index(LETTERS.index(letter))
            top_y = top_tracks[place]
            drawing.rect("TopMetal1", Box(via_x - pad_half, pad_bottom, via_x + pad_half, plate.y0 + pad_half * 2)
                         .moved(x, y))
            foot = min(top_y - via // 2 - nm("Vn_c1"), via_foot)
            drawing.rect("Metal5", Box(via_x - island // 2, foot, via_x + island // 2, bottom.y0 - island_space)
                         .moved(x, y))
            drawing.via("TopVia1", x + via_x, y + via_y, top_via)
            drawing.via("Via4", x + via_x, y + top_y, via)
            drawing.via("Via4", x + via_x, y + bottom_tracks[place], via)
            net = letter.lower()
            vias.setdefault((f"{net}1", y + top_y), []).append(x + via_x)
            vias.setdefault((f"{net}2", y + bottom_tracks[place]), []).append(x + via_x)

    # Place the dummy strips at the row ends and along the first and last rows
    for device, spots in ((end, [(frame.x0, row_index * pitch_y) for row_index in range(rows)]
                           + [(frame.x1 - strip, row_index * pitch_y) for row_index in range(rows)]),
                          (edge, [(column * pitch_x, frame.y0) for column in range(columns)]
                           + [(column * pitch_x, frame.y1 - strip) for column in range(columns)])):
        shift = device.bbox("MIM")
        for x, y in spots:
            drawing.place(device.cell, x - shift.x0, y - shift.y0)

    # Join the strips' plates in one Metal5 ring and one TopMetal1 ring, tied at the corners
    frame_bottom = frame.grown(strip_enclosure)
    bottom_width = strip + 2 * strip_enclosure
    for box in ring_boxes(frame_bottom, bottom_width):
        drawing.rect("Metal5", box)
    frame_top = frame.grown(-strip).grown(-overhang).grown(frame_plate)
    for box in ring_boxes(frame_top, frame_plate):
        drawing.rect("TopMetal1", box)
    corner = down(frame_plate // 2)
    for x, y in ((frame_top.x0 + corner, frame_top.y0 + corner), (frame_top.x1 - corner, frame_top.y0 + corner),
                 (frame_top.x0 + corner, frame_top.y1 - corner), (frame_top.x1 - corner, frame_top.y1 - corner)):
        drawing.via("TopVia1", x, y, top_via)

    # Draw a ptap ring round the frame and tie it to the frame's Metal5 at the four corners
    if guard == "ptap":
        ring_outer = tap_ring(drawing, frame_bottom.grown(GUARD_GAP), RING_WIDTH, guard)
        centre = down(bottom_width // 2)
        reach = via // 2 + nm("Vn_c1") + half
        for x, frame_y, ring_y in ((frame_bottom.x0 + centre, frame_bottom.y0 + reach, ring_outer.y0),
                                   (frame_bottom.x1 - centre, frame_bottom.y0 + reach, ring_outer.y0),
                                   (frame_bottom.x0 + centre, frame_bottom.y1 - reach, ring_outer.y1 - RING_WIDTH),
                                   (frame_bottom.x1 - centre, frame_bottom.y1 - reach, ring_outer.y1 - RING_WIDTH)):
            ring_y += down(RING_WIDTH // 2)
            drawing.via("Via4", x, frame_y, via)
            drawing.rect("Metal4", Box(x - half, min(frame_y, ring_y) - half, x + half, max(frame_y, ring_y) + half))
            for name in ("Via1", "Via2", "Via3"):
                drawing.via(name, x, ring_y, via)
            for metal in ("Metal2", "Metal3"):
                drawing.rect(metal, Box(x - half, ring_y - 250, x + half, ring_y + 250))
        drawing.label("Metal1", "sub", Box(ring_outer.x0 + 1000, ring_outer.y0, ring_outer.x1 - 1000,
                                           ring_outer.y0 + RING_WIDTH))
        edge_box = ring_outer
    else:
        drawing.label("Metal5", "sub", Box(frame_bottom.x0, frame_bottom.y0, frame_bottom.x0 + bottom_width,
                                           frame_bottom.y0 + bottom_width))
        edge_box = frame_bottom

    # Run each net's tracks out to its trunk, the first, third, ... capacitor on the left
    nets = ports_of(count)[:-1]
    left = [net for net in nets if net[0] in "aceg"]
    right = [net for net in nets if net[0] in "bdfh"]
    for sign, group in ((-1, left), (1, right)):
        for index, net in enumerate(group):
            trunk_x = (edge_box.x0 - TRUNK_MARGIN - index * TRUNK_PITCH) if sign < 0 else \
                (edge_box.x1 + TRUNK_MARGIN + index * TRUNK_PITCH)
            ys = sorted(track_y for track_net, track_y in vias if track_net == net)
            for track_y in ys:
                xs = vias[(net, track_y)]
                span = (trunk_x - half, max(xs) + half) if sign < 0 else (min(xs) - half, trunk_x + half)
                drawing.rect("Metal4", Box(span[0], track_y - half, span[1], track_y + half))
                drawing.via("Via3", trunk_x, track_y, via)
            trunk(drawing, "Metal3", trunk_x, ys, TRACK_WIDTH, TRUNK_REACH, net)

    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    counts = {letter: sum(row.count(letter) for row in grid) for letter in sorted(set("".join(grid)))}
    counts["D"] = 2 * (rows + columns)
    return {"units": counts, "pitch_nm": (pitch_x, pitch_y), "strip_nm": strip,
            "frame_gap_nm": (side_gap, end_gap), "width_um": round(x1 - x0, 3), "height_um": round(y1 - y0, 3)}
