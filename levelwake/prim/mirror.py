"""Common-centroid MOS current mirror."""

import re
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.kit import require_model, rule
from levelwake.prim.args import centroids, check_name, kit_length, parse_length, spread
from levelwake.kit.pcell import PcellRunner
from levelwake.prim.device import read_mos
from levelwake.prim.layout import Box, Cell, Drawing, tap_ring, trunk

PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
GUARDS = {"sg13_lv_nmos": "ptap", "sg13_lv_pmos": "ntap"}
LETTERS = "ABCDEFGH"
DUMMIES = 1

COLUMN_GAP = 800
ROW_GAP = 600
GUARD_GAP = 1000
RING_WIDTH = 500
TRACK_WIDTH = 300
TRACK_PITCH = 600
TRUNK_PITCH = 700
TRUNK_REACH = 500


def parse_ratio(ratio):
    if not isinstance(ratio, str) or not re.fullmatch(r"\d+(:\d+)+", ratio):
        raise LevelwakeError(f"ratio must be whole numbers joined by ':', such as '1:1:2', not {ratio!r}")
    terms = [int(term) for term in ratio.split(":")]
    if any(term < 1 for term in terms):
        raise LevelwakeError(f"ratio {ratio!r} has a term below 1")
    if len(terms) > len(LETTERS):
        raise LevelwakeError(f"ratio {ratio!r} has more than {len(LETTERS)} terms")
    return terms


def arrange(terms, centroid):
    """Rows of group letters; where a term cannot share the centroid, every term is doubled."""
    if not centroid:
        return ["".join(LETTERS[index] * count for index, count in enumerate(terms))], False
    odd = [index for index, count in enumerate(terms) if count % 2]
    if len(odd) <= 1:
        half = spread([count // 2 for count in terms], LETTERS)
        middle = LETTERS[odd[0]] if odd else ""
        return [half + middle + half[::-1]], False

    # Two rows, the second the first turned through 180 degrees
    row = spread(terms, LETTERS)
    return [row, row[::-1]], True


def check_arguments(model, w, l, ratio, centroid, guard):
    require_model(model, tuple(PCELLS))
    pcell = PCELLS[model]
    width = parse_length(w, "w", kit_length(f"{pcell}_minW"), kit_length(f"{pcell}_maxW"))
    length = parse_length(l, "l", kit_length(f"{pcell}_minL"), kit_length(f"{pcell}_maxL"))
    terms = parse_ratio(ratio)
    if not isinstance(centroid, bool):
        raise LevelwakeError(f"centroid must be True or False, not {centroid!r}")
    if guard != GUARDS[model]:
        raise LevelwakeError(f"guard must be {GUARDS[model]!r} around {model}, whose body is "
                             f"{'the n well' if GUARDS[model] == 'ntap' else 'the p substrate'}, not {guard!r}")
    return pcell, width, length, terms


def spice(name, rows, model, w, l, ports):
    lines = [f"* {name}", f".subckt {name} {' '.join(ports)}"]
    count = {}
    for row in rows:
        for letter in "D" * DUMMIES + row + "D" * DUMMIES:
            count[letter] = count.get(letter, 0) + 1
            if letter == "D":
                nodes = "s s s b"
            else:
                nodes = f"d{LETTERS.index(letter)} g s b"
            lines.append(f"X{letter}{count[letter]} {nodes} {model} w={w} l={l} ng=1")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def mirror(model, w, l, ratio="1:1:2", centroid=True, guard="ntap", *, name="mirror", run_dir=None):
    """Build a MOS mirror: one unit device a ratio step, common centroid, dummies and a tap ring."""
    pcell, width, length, terms = check_arguments(model, w, l, ratio, centroid, guard)
    check_name(name)
    rows, doubled = arrange(terms, centroid)
    if centroid and len(set(centroids(rows).values())) != 1:
        raise LevelwakeError(f"internal: rows {rows} have no common centroid")
    ports = [f"d{index}" for index in range(len(terms))] + ["g", "s", "b"]

    runner = PcellRunner(run_dir or Path("build") / "run" / name)
    gds = runner.gds(pcell, {"w": w, "l": l, "ng": "1"})
    device = read_mos(gds, gds.stem)

    drawing = Drawing(name)
    layout = _draw(drawing, device, rows, len(terms), guard)
    cell = Cell(name, drawing.library, drawing.top, ports, spice(name, rows, model, w, l, ports))
    cell.info.update(layout, rows=rows, doubled=doubled, pcell_seconds=runner.seconds, pcell_runs=runner.runs)
    return cell


def _draw(drawing, device, rows, branches, guard):
    via = round(rule("V1_a") * 1000)
    contact = round(rule("Cnt_a") * 1000)
    activ, gate = device.bbox("Activ"), device.bbox("GatPoly")
    source, drain = device.strips
    half = TRACK_WIDTH // 2

    # Gate contact above the channel, its Metal1 pad and the via to the gate track
    gate_x = (gate.x0 + gate.x1) // 2
    gate_x -= gate_x % 5
    gate_contact = Box(gate_x - contact // 2, gate.y1 + 80, gate_x + contact // 2, gate.y1 + 80 + contact)
    gate_poly = Box(gate_x - 150, gate.y1 - 100, gate_x + 150, gate_contact.y1 + 70)
    gate_pad = Box(gate_x - 200, gate_contact.y0 - 40, gate_x + 200, gate_contact.y1 + 40)
    gate_track = (gate_pad.y0 + gate_pad.y1) // 2

    # Source and drain pads below the channel for their vias
    pads = {}
    for terminal, strip in (("s", source), ("d", drain)):
        centre = (strip.x0 + strip.x1) // 2
        centre -= centre % 5
        pads[terminal] = Box(centre - 105, activ.y0 - 450, centre + 105, activ.y0 - 160)
    tracks = {"s": pads["s"].y0 - 250 - half}
    for index in range(branches):
        tracks[f"d{index}"] = tracks["s"] - (index + 1) * TRACK_PITCH

    pitch_x = activ.width + COLUMN_GAP
    bottom = min(tracks.values()) - half
    pitch_y = gate_poly.y1 + 310 - bottom + ROW_GAP
    pitch_y += -pitch_y % 10

    units = []
    for row_index, row in enumerate(rows):
        for column, letter in enumerate("D" * DUMMIES + row + "D" * DUMMIES):
            x, y = column * pitch_x, row_index * pitch_y
            drawing.place(device.cell, x, y)
            units.append((letter, x, y))
            drawing.rect("GatPoly", gate_poly.moved(x, y))
            drawing.rect("Cont", gate_contact.moved(x, y))
            drawing.rect("Metal1", gate_pad.moved(x, y))
            for terminal, strip in (("s", source), ("d", drain)):
                pad = pads[terminal]
                drawing.rect("Metal1", pad.moved(x, y))
                drawing.rect("Metal1", Box(strip.x0, pad.y1 - 10, strip.x1, strip.y0 + 100).moved(x, y))
            if letter == "D":
                _tie_dummy(drawing, source, gate_pad, x, y)
                _stacks(drawing, pads, tracks, "s", via, x, y)
            else:
                drawing.via("Via1", x + gate_x, y + gate_track, via)
                _stacks(drawing, pads, tracks, f"d{LETTERS.index(letter)}", via, x, y)
            if guard == "ntap":
                drawing.rect("pSD", Box(gate_poly.x0 - 180, gate.y1 - 120, gate_poly.x1 + 180,
                                        gate_poly.y1 + 180).moved(x, y))

    # Tap ring around the devices and their pads
    columns = len(rows[0]) + 2 * DUMMIES
    last_x, last_y = (columns - 1) * pitch_x, (len(rows) - 1) * pitch_y
    extent = device.extent
    array = Box(min(extent.x0, pads["s"].x0), min(extent.y0, bottom),
                last_x + max(extent.x1, pads["d"].x1), last_y + max(extent.y1, gate_poly.y1))
    ring_outer = tap_ring(drawing, array.grown(GUARD_GAP), RING_WIDTH, guard)

    # Tracks along each row, trunks outside the ring
    ports = {}
    left = ["g", "s"]
    right = [f"d{index}" for index in range(branches)]
    for side, nets in ((-1, left), (1, right)):
        for index, net in enumerate(nets):
            if side < 0:
                trunk_x = ring_outer.x0 - 600 - index * TRUNK_PITCH
                span = (trunk_x - half, ring_outer.x1)
            else:
                trunk_x = ring_outer.x1 + 600 + index * TRUNK_PITCH
                span = (ring_outer.x0, trunk_x + half)
            offset = gate_track if net == "g" else tracks[net]
            ys = [row_index * pitch_y + offset for row_index in range(len(rows))]
            metal = "Metal2" if net == "g" else "Metal3"
            for track_y in ys:
                drawing.rect(metal, Box(span[0], track_y - half, span[1], track_y + half))
                if net == "g":
                    drawing.via("Via2", trunk_x, track_y, via)
                    drawing.rect("Metal3", Box(trunk_x - half, track_y - 250, trunk_x + half, track_y + 250))
                drawing.via("Via3", trunk_x, track_y, via)
            ports[net] = trunk(drawing, "Metal4", trunk_x, ys, TRACK_WIDTH, TRUNK_REACH, net)

    drawing.label("Metal1", "b", Box(ring_outer.x0 + 1000, ring_outer.y0, ring_outer.x1 - 1000,
                                     ring_outer.y0 + RING_WIDTH))
    left_edge = min(box.x0 for box in ports.values())
    right_edge = max(box.x1 for box in ports.values())
    outline_y = (ring_outer.grown(400) if guard == "ntap" else ring_outer.grown(200))
    return {"units": {letter: sum(1 for unit in units if unit[0] == letter) for letter in sorted({u[0] for u in units})},
            "pitch_nm": (pitch_x, pitch_y), "width_um": (right_edge - left_edge) / 1000,
            "height_um": (outline_y.y1 - outline_y.y0) / 1000}


def _tie_dummy(drawing, source, gate_pad, x, y):
    """Gate of a dummy strapped on Metal1 to its source."""
    drawing.rect("Metal1", Box(source.x0, source.y1 - 10, source.x1, gate_pad.y1).moved(x, y))
    drawing.rect("Metal1", Box(source.x0, gate_pad.y0, gate_pad.x1, gate_pad.y1).moved(x, y))


def _stacks(drawing, pads, tracks, drain_net, via, x, y):
    """Source and drain from their pads down to their Metal3 tracks."""
    half = TRACK_WIDTH // 2
    for terminal, net in (("s", "s"), ("d", drain_net)):
        pad = pads[terminal].moved(x, y)
        centre = (pad.x0 + pad.x1) // 2
        via_y = (pad.y0 + pad.y1) // 2
        via_y -= via_y % 5
        track_y = y + tracks[net]
        drawing.via("Via1", centre, via_y, via)
        drawing.rect("Metal2", Box(centre - half, track_y - half, centre + half, pad.y1))
        drawing.via("Via2", centre, track_y, via)
