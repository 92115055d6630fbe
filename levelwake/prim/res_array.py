"""Matched pair of poly resistors, unit bars in series within each group."""

from pathlib import Path

from levelwake import LevelwakeError
from levelwake.kit import layer, require_model, rule
from levelwake.kit.pcell import PcellRunner
from levelwake.prim.args import centroids, check_name, kit_length, parse_length
from levelwake.prim.device import read_bar
from levelwake.prim.layout import Box, Cell, Drawing, snap_up, tap_ring

MODELS = ("rppd", "rhigh", "rsil")
PORTS = ("a1", "a2", "b1", "b2", "sub")
DEFAULT_W = "1u"
DEFAULT_L = "10u"
GUARD = "ptap"

GUARD_GAP = 1200
RING_WIDTH = 500
TRACK_WIDTH = 300
TRACK_PITCH = 600
PORT_REACH = 1500


# Marker layers of the kit's bars and the space each needs where two bars' shapes stay apart
MARKERS = (("SalBlock", "Sal_b"), ("EXTBlock", "EXTB_b"), ("pSD", "pSD_b"), ("nSD", "pSD_b"))


def nm(name):
    return round(rule(name) * 1000)


def marker_extent(device, name):
    """Left and right edge of a layer's shapes in a device cell, or None where it has none."""
    number, datatype = layer(name)
    edges = [polygon.bounding_box() for polygon in device.cell.polygons
             if (polygon.layer, polygon.datatype) == (number, datatype)]
    if not edges:
        return None
    return round(min(edge[0][0] for edge in edges) * 1000), round(max(edge[1][0] for edge in edges) * 1000)


def column_pitch(device):
    """Least pitch of side-by-side bars, in nm, and the rule that sets it.

    The conductors set it: poly to poly (Gat.b), the Metal1 heads (M1.b) and the Metal2 drops
    (Mn.b). Where the bars' marker layers then overlap they merge into one shape and need no space.
    A marker that would leave a gap narrower than its space rule pushes the bars apart to that rule.
    """
    poly = device.bbox("GatPoly")
    head = max(strip.width for strip in device.strips)
    via = nm("V1_a")
    needs = [(poly.width + nm("Gat_b"), "Gat.b"), (head + nm("M1_b"), "M1.b"),
             (TRACK_WIDTH + nm("Mn_b"), "Mn.b"), (via + nm("V1_b"), "V1.b")]
    pitch, reason = max(needs)
    for name, space in MARKERS:
        extent = marker_extent(device, name)
        if extent is None:
            continue
        width = extent[1] - extent[0]
        if 0 < pitch - width < nm(space):
            pitch, reason = width + nm(space), space.replace("_", ".")
    return snap_up(pitch), reason


def check_arguments(model, units, pattern, dummies, w, l):
    require_model(model, MODELS)
    if isinstance(units, bool) or not isinstance(units, int) or units < 2:
        raise LevelwakeError(f"units must be a whole number of at least 2, not {units!r}")
    if not isinstance(pattern, str) or not pattern:
        raise LevelwakeError(f"pattern must be a non-empty string of A and B, not {pattern!r}")
    bad = sorted(set(pattern) - {"A", "B"})
    if bad:
        raise LevelwakeError(f"pattern {pattern!r} holds {''.join(bad)!r}; only A and B are allowed, in one row")
    if len(pattern) != units:
        raise LevelwakeError(f"pattern {pattern!r} has {len(pattern)} units, not the {units} asked for")
    if "A" not in pattern or "B" not in pattern:
        raise LevelwakeError(f"pattern {pattern!r} needs units of both A and B")
    found = centroids([pattern])
    if found["A"] != found["B"]:
        raise LevelwakeError(f"pattern {pattern!r} has no common centroid: A at column {float(found['A'][0])}, "
                             f"B at column {float(found['B'][0])}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise LevelwakeError(f"dummies must be a whole number of at least 0, not {dummies!r}")
    width = parse_length(w, "w", kit_length(f"{model}_minW"), kit_length(f"{model}_maxW"))
    length = parse_length(l, "l", kit_length(f"{model}_minL"), kit_length(f"{model}_maxL"))
    return width, length


def chains(pattern):
    """Series order of each group: unit columns, and for each unit the end it is entered from."""
    order = {}
    for letter in "AB":
        columns = [index for index, unit in enumerate(pattern) if unit == letter]
        order[letter] = [(column, "bottom" if step % 2 == 0 else "top") for step, column in enumerate(columns)]
    return order


def spice(name, pattern, dummies, model, w, l):
    lines = [f"* {name}", f".subckt {name} {' '.join(PORTS)}"]
    for letter, steps in chains(pattern).items():
        prefix = letter.lower()
        for index in range(len(steps)):
            start = f"{prefix}1" if index == 0 else f"{prefix}_{index}"
            end = f"{prefix}2" if index == len(steps) - 1 else f"{prefix}_{index + 1}"
            lines.append(f"X{letter}{index + 1} {start} {end} sub {model} w={w} l={l} b=0")
    for index in range(2 * dummies):
        lines.append(f"XD{index + 1} sub sub sub {model} w={w} l={l} b=0")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def res_array(model="rppd", units=8, pattern="ABBAABBA", dummies=2, w=DEFAULT_W, l=DEFAULT_L, *,
              name="res_array", run_dir=None):
    """Build two matched resistors from unit bars in one row.

    Each unit is one straight bar of the kit's PCell (no bends), w wide and l long, and the
    units of a group are joined in series in the order of the pattern. The defaults, 1 um by
    10 um, are drawn by the kit for rppd, rhigh and rsil alike. The bars stand at the least pitch
    that the kit's rules allow, so that their blocking and implant layers merge between them.
    """
    check_arguments(model, units, pattern, dummies, w, l)
    check_name(name)
    runner = PcellRunner(run_dir or Path("build") / "run" / name)
    params = {"w": w, "l": l} if model == "rsil" else {"w": w, "l": l, "b": "0"}
    gds = runner.gds(model, params)
    device = read_bar(gds, gds.stem)

    drawing = Drawing(name)
    layout = _draw(drawing, device, pattern, dummies)
    cell = Cell(name, drawing.library, drawing.top, list(PORTS), spice(name, pattern, dummies, model, w, l))
    cell.info.update(layout, pcell_seconds=runner.seconds, pcell_runs=runner.runs)
    return cell


def _draw(drawing, device, pattern, dummies):
    via = round(rule("V1_a") * 1000)
    bottom_head, top_head = device.strips
    half = TRACK_WIDTH // 2
    extent = device.extent
    pitch, reason = column_pitch(device)
    columns = "D" * dummies + pattern + "D" * dummies

    # Link tracks on Metal3 above and below the bars, port tracks on Metal4 below them
    tracks = {("top", "A"): top_head.y1 + 500 + half, ("top", "B"): top_head.y1 + 500 + half + TRACK_PITCH,
              ("bottom", "A"): bottom_head.y0 - 500 - half,
              ("bottom", "B"): bottom_head.y0 - 500 - half - TRACK_PITCH}
    port_tracks = {}
    for index, port in enumerate(("a1", "a2", "b1", "b2")):
        port_tracks[port] = tracks[("bottom", "B")] - (index + 1) * TRACK_PITCH

    for column, letter in enumerate(columns):
        drawing.place(device.cell, column * pitch, 0)

    # Series links, each from one head up or down to its group's track and along it
    heads = {"bottom": bottom_head, "top": top_head}
    ends = {}
    for letter, steps in chains(pattern).items():
        placed = [(dummies + column, side) for column, side in steps]
        for index, (column, entry) in enumerate(placed):
            exit_side = "top" if entry == "bottom" else "bottom"
            if index == 0:
                ends[f"{letter.lower()}1"] = (column, entry)
            if index == len(placed) - 1:
                ends[f"{letter.lower()}2"] = (column, exit_side)
            else:
                following = placed[index + 1][0]
                track_y = tracks[(exit_side, letter)]
                for unit in (column, following):
                    _drop(drawing, heads[exit_side], unit * pitch, track_y, via, "Metal3")
                left, right = sorted((column, following))
                x0 = left * pitch + (heads[exit_side].x0 + heads[exit_side].x1) // 2
                x1 = right * pitch + (heads[exit_side].x0 + heads[exit_side].x1) // 2
                drawing.rect("Metal3", Box(x0 - half, track_y - half, x1 + half, track_y + half))

    # Ring of p+ diffusion for sub
    last_x = (len(columns) - 1) * pitch
    array = Box(extent.x0, min(port_tracks.values()) - half, last_x + extent.x1, tracks[("top", "B")] + half)
    ring_inner = array.grown(GUARD_GAP)
    ring_outer = tap_ring(drawing, ring_inner, RING_WIDTH, GUARD)

    # Port ends down to Metal4 tracks that leave the ring, first ends left and second ends right
    for port, (column, side) in ends.items():
        track_y = port_tracks[port]
        x = _drop(drawing, heads[side], column * pitch, track_y, via, "Metal3", port=True)
        if port.endswith("1"):
            box = Box(ring_outer.x0 - PORT_REACH, track_y - half, x + half, track_y + half)
        else:
            box = Box(x - half, track_y - half, ring_outer.x1 + PORT_REACH, track_y + half)
        drawing.rect("Metal4", box)
        tab = Box(box.x0, box.y0, box.x0 + 1000, box.y1) if port.endswith("1") else Box(box.x1 - 1000, box.y0,
                                                                                          box.x1, box.y1)
        drawing.label("Metal4", port, tab)

    # Dummy heads strapped on Metal1 to the ring on their own side
    if dummies:
        for head in (bottom_head, top_head):
            drawing.rect("Metal1", Box(ring_inner.x0 - 10, head.y0, (dummies - 1) * pitch + head.x1, head.y1))
            drawing.rect("Metal1", Box((len(columns) - dummies) * pitch + head.x0, head.y0, ring_inner.x1 + 10,
                                       head.y1))

    drawing.label("Metal1", "sub", Box(ring_outer.x0 + 1000, ring_outer.y0, ring_outer.x1 - 1000,
                                       ring_outer.y0 + RING_WIDTH))
    return {"units": {letter: pattern.count(letter) for letter in "AB"} | {"D": 2 * dummies},
            "pitch_nm": (pitch, 0), "pitch_rule": reason,
            "width_um": (ring_outer.x1 - ring_outer.x0 + 2 * PORT_REACH) / 1000,
            "height_um": (ring_outer.y1 - ring_outer.y0 + 400) / 1000}


def _drop(drawing, head, x, track_y, via, metal, port=False):
    """A via from a unit's Metal1 head to Metal2, a Metal2 stub to the track and a via onto it."""
    half = TRACK_WIDTH // 2
    centre = x + (head.x0 + head.x1) // 2
    centre -= centre % 5
    head_y = (head.y0 + head.y1) // 2
    head_y -= head_y % 5
    drawing.via("Via1", centre, head_y, via)
    low, high = sorted((head_y, track_y))
    drawing.rect("Metal2", Box(centre - half, low - half, centre + half, high + half))
    drawing.via("Via2", centre, track_y, via)
    if port:
        drawing.rect("Metal3", Box(centre - half, track_y - 250, centre + half, track_y + 250))
        drawing.via("Via3", centre, track_y, via)
    return centre
