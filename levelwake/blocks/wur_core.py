"""Small-device core cell of wur."""

import argparse
import math
import re
import sys
from pathlib import Path

import gdstk

from levelwake import LevelwakeError
from levelwake.kit import rule
from levelwake.kit.pcell import PcellRunner
from levelwake.prim.device import read_bar, read_device, read_mos
from levelwake.prim.layout import NM, Box, Cell, Drawing, contact_ring, subtract

NAME = "wur_core"

# Devices of the .subckt wur body that sit in no primitive and no MIM, as netlisted
DEVICES = {
    **{f"Xmt{index}": ("sg13_lv_nmos", ("e", "n", "vss", "vss"), "w=2u l=8u ng=1") for index in range(1, 9)},
    "Xmcd": ("sg13_lv_nmos", ("cd", "vcas", "cxd", "vss"), "w=2u l=1u ng=1"),
    "Xmcr": ("sg13_lv_nmos", ("cr", "vcas", "cxr", "vss"), "w=2u l=1u ng=1"),
    "Xcvb": ("sg13_lv_nmos", ("vss", "vb", "vss", "vss"), "w=10u l=10u ng=1"),
    "Xrcas1": ("rhigh", ("vb", "vcas1", "vss"), "w=0.5u l=100u b=0"),
    "Xrcas2": ("rhigh", ("vcas1", "vcas2", "vss"), "w=0.5u l=100u b=0"),
    "Xrcas3": ("rhigh", ("vcas2", "vcas", "vss"), "w=0.5u l=100u b=0"),
    "Xccas": ("sg13_lv_nmos", ("vss", "vcas", "vss", "vss"), "w=10u l=10u ng=1"),
    "Xmcl2": ("sg13_lv_pmos", ("cl1", "cd", "vdd", "vdd"), "w=0.15u l=10u ng=1"),
    "Xmcl1": ("sg13_lv_pmos", ("cd", "cd", "cl1", "vdd"), "w=0.15u l=10u ng=1"),
    "Xm6": ("sg13_lv_pmos", ("g", "cd", "vdd", "vdd"), "w=4u l=1u ng=1"),
    "Xm7a": ("sg13_lv_nmos", ("g", "n", "m7", "vss"), "w=0.15u l=1.2u ng=1"),
    "Xm7b": ("sg13_lv_nmos", ("m7", "n", "vss", "vss"), "w=0.15u l=1.2u ng=1"),
    "Xmi1p": ("sg13_lv_pmos", ("gb", "g", "vdd", "vdd"), "w=0.15u l=1u ng=1"),
    "Xmi1n": ("sg13_lv_nmos", ("gb", "g", "sf", "vss"), "w=0.15u l=1u ng=1"),
    "Xmi2p": ("sg13_lv_pmos", ("out", "gb", "vdd", "vdd"), "w=0.5u l=0.5u ng=1"),
    "Xmi2n": ("sg13_lv_nmos", ("out", "gb", "vss", "vss"), "w=0.5u l=0.5u ng=1"),
    "Xmk": ("sg13_lv_pmos", ("su", "p", "vdd", "vdd"), "w=2u l=8u ng=1"),
    "Xmlk": ("sg13_lv_nmos", ("su", "vss", "vss", "vss"), "w=1u l=1u ng=1"),
    "Xms": ("sg13_lv_pmos", ("n", "su", "vdd", "vdd"), "w=0.15u l=2u ng=1"),
    "Xm3": ("sg13_lv_pmos", ("n", "p", "vdd", "vdd"), "w=2u l=8u ng=1"),
    "Xm4": ("sg13_lv_pmos", ("p", "p", "vdd", "vdd"), "w=2u l=8u ng=1"),
    "Xm1": ("sg13_lv_nmos", ("n", "n", "vss", "vss"), "w=2u l=8u ng=1"),
    **{f"Xm2{letter}": ("sg13_lv_nmos", ("p", "n", "rs", "vss"), "w=2u l=8u ng=1") for letter in "abcd"},
    "Xmb1": ("sg13_lv_pmos", ("vb", "p", "vdd", "vdd"), "w=2u l=8u ng=1"),
    "Xmb2": ("sg13_lv_pmos", ("vb", "p", "vdd", "vdd"), "w=2u l=8u ng=1"),
    "Xqb": ("npn13G2", ("vb", "vb", "qe", "vss"), "Nx=1 selft=0"),
    "Xcsu": ("sg13_lv_nmos", ("vss", "su", "vss", "vss"), "w=2u l=2u ng=1"),
    "Xmgf1": ("sg13_lv_nmos", ("sf", "n", "vss", "vss"), "w=2u l=8u ng=1"),
    "Xmgf2": ("sg13_lv_nmos", ("sf", "n", "vss", "vss"), "w=2u l=8u ng=1"),
}

# Ports of the cell, the nets that also reach a primitive, a MIM or a port of wur
PORTS = ["vdd", "vb", "qe", "rs", "cd", "cr", "cxd", "cxr", "g", "gb", "out", "e", "vss"]

# Each cascode bias resistor (100 um of rhigh) is drawn as a meander of straight bars of the same width,
# which LVS merges back in series, so that each fits a row beside a MOS capacitor
BAR_LENGTH = "10u"
BAR_COUNT = 10
CHAIN = ("Xrcas1", "Xrcas2", "Xrcas3")

# Rows from the bottom, where T is a ptap, NT an ntap, TL and NTL their tall forms beside standing devices,
# and ^ marks a device turned a quarter to stand upright
ROWS = [
    ["T", "Xmcd", "Xmcr", "Xcsu", "Xmlk", "Xm7a", "Xm7b", "Xmi1n", "Xmi2n", "Xqb",
     "NT", "Xm6", "Xms", "Xmi1p", "Xmi2p", "NT"],
    ["Xrcas1", "Xrcas2", "TL", "Xcvb", "^Xmt1", "^Xmt2"],
    ["Xrcas3", "^Xmt3", "^Xmt4", "^Xmt5", "^Xmt6", "TL", "Xccas", "^Xmt7", "^Xmt8"],
    ["^Xm1", "^Xm2a", "^Xm2b", "TL", "^Xm2c", "^Xm2d", "^Xmgf1", "^Xmgf2",
     "^Xmk", "^Xm3", "NTL", "^Xm4", "^Xmb1", "^Xmb2", "^Xmcl2", "^Xmcl1"],
]

ITEM_GAP = 600
STANDING_GAP = 300
WELL_GAP = 1600
TAP_WIDTH = 1000
TAP_HEIGHT = 2000
LONG_TAP = 8000
WELL_MARGIN = 500
STRAP = 260
TRACK_PITCH = 480
MIN_STRAP = 560
MAX_SLOTS = 60
ROW_CLEAR = 1000
BAR_GAP = 500
TRUNK_PITCH = 500
EDGE = 600
PAD_LENGTH = 1000


def _params(text):
    return dict(item.split("=") for item in text.split())


def spice():
    lines = [f"* {NAME}, the devices of wur outside its primitives and MIMs", f".subckt {NAME} {' '.join(PORTS)}"]
    for name, (model, nodes, params) in DEVICES.items():
        lines.append(f"{name} {' '.join(nodes)} {model} {params}")
    lines += [f".ends {NAME}", ""]
    return "\n".join(lines)


def outside_nets(netlist_text):
    """Nets of the core that reach anything else in the .subckt wur body, or a port of wur."""
    header, body = _wur_body(netlist_text)
    core_nets = {net for _, nodes, _ in DEVICES.values() for net in nodes}
    others = set(header)
    for name, nodes, _ in body:
        if name not in DEVICES:
            others.update(nodes)
    return sorted(core_nets & others)


def _wur_body(netlist_text):
    match = re.search(r"^\.subckt\s+wur\s+([^\n]*)\n(.*?)^\.ends", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise LevelwakeError("the netlist holds no .subckt wur")
    body = []
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or not words[0][0].upper() == "X":
            continue
        params = " ".join(word for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        body.append((plain[0], tuple(plain[1:-1]), (plain[-1], params)))
    return match.group(1).split(), body


def compare_netlist(netlist_text):
    """Differences between DEVICES and PORTS and the .subckt wur of a block netlist; empty when they agree."""
    _, body = _wur_body(netlist_text)
    found = {name: (model, nodes, params) for name, nodes, (model, params) in body}
    problems = []
    for name, device in DEVICES.items():
        if name not in found:
            problems.append(f"{name} is not in .subckt wur")
        elif found[name] != device:
            problems.append(f"{name} is {found[name]} in .subckt wur, not {device}")
    ports = outside_nets(netlist_text)
    if sorted(PORTS) != ports:
        problems.append(f"the nets that leave the core are {ports}, not {sorted(PORTS)}")
    return problems


# Items of a row, each drawn from its base line (the bottom of its diffusion)

class Item:
    """A placed thing of a row: width, shapes, and pins that a Metal2 strap takes to a track."""

    kind = "n"
    below = ()

    def __init__(self, width):
        self.width = width
        self.pins = []
        self.low = 0
        self.high = 0

    def draw(self, drawing, x, base):
        raise NotImplementedError


class Mos(Item):
    def __init__(self, name, device, pcell):
        activ = device.bbox("Activ")
        super().__init__(activ.width)
        self.name, self.device, self.pcell = name, device, pcell
        self.kind = "p" if pcell == "pmos" else "n"
        drain, gate, source, _ = DEVICES[name][1]
        self.nets = {"s": source, "g": gate, "d": drain}
        self.activ = activ
        gate_box = device.bbox("GatPoly")
        gate_x = (gate_box.x0 + gate_box.x1) // 2
        self.gate_x = gate_x - gate_x % 5
        self.contact_y = gate_box.y1 + 80
        self.gate_box = gate_box
        self.gate_via = self.contact_y + 305
        self.pad_via = -425
        self.low = min(device.extent.y0, -650)
        self.high = max(device.extent.y1, self.contact_y + 450)
        if self.kind == "p":
            self.low = min(self.low, -310)
            self.high = max(self.high, activ.y1 + 310)

    def draw(self, drawing, x, base):
        device, contact = self.device, round(rule("Cnt_a") * 1000)
        via = round(rule("V1_a") * 1000)
        drawing.place(device.cell, x, base)
        self.pins = []

        # Contact the gate above the channel
        gate_contact = Box(self.gate_x - contact // 2, self.contact_y, self.gate_x + contact // 2,
                           self.contact_y + contact)
        gate_poly = Box(self.gate_x - 150, self.gate_box.y1 - 100, self.gate_x + 150, gate_contact.y1 + 70)
        drawing.rect("GatPoly", gate_poly.moved(x, base))
        drawing.rect("Cont", gate_contact.moved(x, base))
        drawing.rect("Metal1", Box(self.gate_x - 105, gate_contact.y0 - 50, self.gate_x + 105,
                                   gate_contact.y0 + 450).moved(x, base))
        drawing.via("Via1", x + self.gate_x, base + self.gate_via, via)
        self.pins.append(("up", x + self.gate_x, base + self.gate_via, self.nets["g"]))

        # Bring source and drain down to pads below the channel
        for terminal, strip in zip("sd", device.strips):
            centre = (strip.x0 + strip.x1) // 2
            centre -= centre % 5
            pad = Box(centre - 105, self.activ.y0 - 650, centre + 105, self.activ.y0 - 200)
            drawing.rect("Metal1", pad.moved(x, base))
            drawing.rect("Metal1", Box(strip.x0, pad.y1 - 10, strip.x1, strip.y0 + 100).moved(x, base))
            drawing.via("Via1", x + centre, base + self.pad_via, via)
            self.pins.append(("down", x + centre, base + self.pad_via, self.nets[terminal]))


class Turned:
    """Drawing seen through a quarter turn counterclockwise, so that a Mos draws itself standing up."""

    def __init__(self, drawing, x, base, span):
        self.drawing, self.x, self.base, self.span = drawing, x, base, span

    def point(self, x, y):
        return self.x + self.span - y, self.base + x

    def box(self, box):
        x0, y0 = self.point(box.x0, box.y0)
        x1, y1 = self.point(box.x1, box.y1)
        return Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def rect(self, name, box, purpose="drawing"):
        self.drawing.rect(name, self.box(box), purpose)

    def via(self, name, x, y, size):
        half = size // 2
        self.rect(name, Box(x - half, y - half, x - half + size, y - half + size))

    def place(self, device, x, y):
        drawing = self.drawing
        origin = self.point(x, y)
        drawing._check(*origin)
        if device.name not in drawing.devices:
            drawing.devices[device.name] = device
            drawing.library.add(device)
        drawing.top.add(gdstk.Reference(device, (origin[0] * NM, origin[1] * NM), rotation=math.pi / 2))


class Standing(Item):
    """A Mos turned a quarter counterclockwise: source pad at the bottom, drain at the top, gate on the left."""

    def __init__(self, mos):
        self.mos = mos
        self.span = mos.high
        super().__init__(mos.high - mos.low)
        self.kind = mos.kind
        length = mos.activ.width
        self.activ = Box(0, 0, mos.activ.height, length)
        self.low = -650
        self.high = length + 650

    def draw(self, drawing, x, base):
        mos = self.mos
        turned = Turned(drawing, x, base, self.span)
        mos.draw(turned, 0, 0)
        if mos.kind == "p":
            top = mos.contact_y + 160 + 70 + 180
            turned.rect("pSD", Box(mos.activ.x0 - 180, -300, mos.activ.x1 + 180, top))
        self.pins = [(way, *turned.point(px, py), net) for way, px, py, net in mos.pins]


class Tap(Item):
    def __init__(self, kind, height=TAP_HEIGHT):
        super().__init__(TAP_WIDTH)
        self.kind = "p" if kind == "NT" else "n"
        self.net = "vdd" if kind == "NT" else "vss"
        self.activ = Box(0, 0, TAP_WIDTH, height)
        self.low = -650
        self.high = height + (0 if kind == "NT" else 200)

    def draw(self, drawing, x, base):
        via = round(rule("V1_a") * 1000)
        box = Box(x, base, x + TAP_WIDTH, base + self.activ.height)
        drawing.rect("Activ", box)
        drawing.rect("Metal1", box)
        drawing.contacts_along(Box(box.x0 + 200, box.y0 + 200, box.x1 - 200, box.y1 - 200),
                               round(rule("Cnt_a") * 1000), 360, round(rule("Cnt_b") * 1000))
        if self.kind == "n":
            drawing.rect("pSD", box.grown(200))
        centre = x + TAP_WIDTH // 2
        drawing.rect("Metal1", Box(centre - 105, base - 650, centre + 105, base + 100))
        drawing.via("Via1", centre, base - 425, via)
        self.pins = [("down", centre, base - 425, self.net)]


class Npn(Item):
    """The reference transistor, its own p+ ring contacted to vss, collector strapped to base."""

    kind = "q"

    # Keep the base strap under its pin, because above it would cross the emitter's Metal2
    below = ("vb",)

    def __init__(self, device):
        self.device = device
        rings = device.shapes[("Activ", "drawing")]
        ring = max(rings, key=lambda polygon: polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0])
        (x0, y0), (x1, y1) = ring.bounding_box()
        self.ring = Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
        holes = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), ring, "not")
        (hx0, hy0), (hx1, hy1) = holes[0].bounding_box()
        self.hole = Box(round(hx0 * 1000), round(hy0 * 1000), round(hx1 * 1000), round(hy1 * 1000))
        super().__init__(self.ring.width)
        self.base_pin = device.pins["B"]
        self.offset = -self.ring.x0
        # Sit the bottom of the ring on the row's base line
        self.lift = -self.ring.y0
        self.low = -650
        self.high = self.ring.height + 200

    def draw(self, drawing, x, base):
        via = round(rule("V1_a") * 1000)
        ox, oy = x + self.offset, base + self.lift
        drawing.place(self.device.cell, ox, oy)
        collector, emitter = self.device.pins["C"], self.device.shape_at("Metal2", 0, self.device.pins["E"].centre[1])
        width = self.ring.y1 - self.hole.y1
        contact_ring(drawing, self.ring.moved(ox, oy), width)
        drawing.polygons("Metal1", subtract(self.ring.moved(ox, oy), [self.hole.moved(ox, oy)]))
        trans = self.device.bbox("TRANS")
        drawing.polygons("pSD", subtract(self.ring.moved(ox, oy).grown(200), [trans.moved(ox, oy)]))

        # Strap the collector to the base on Metal1 beside the emitter
        strap = Box(600, self.base_pin.y0, 900, collector.y1)
        drawing.rect("Metal1", strap.moved(ox, oy))
        via_y = self.base_pin.y1 - 260
        drawing.rect("Metal1", Box(595, via_y - 145, 805, self.base_pin.y1).moved(ox, oy))
        drawing.via("Via1", ox + 700, oy + via_y, via)
        drawing.rect("Metal2", Box(ox + 570, oy + via_y - 145, ox + 830, oy + via_y + 145))

        # Run the emitter down on Metal2 from its pin
        centre_y = (emitter.y0 + emitter.y1) // 2
        centre_y -= centre_y % 5
        drawing.rect("Metal2", Box(ox - STRAP // 2, oy + self.ring.y0 - 200, ox + STRAP // 2, oy + centre_y))
        self.pins = [("down", ox + 700, oy + via_y, "vb"), ("down", ox, oy + self.ring.y0 - 200 + 150, "qe")]


class Bars(Item):
    """A cascode bias resistor as a meander of straight rhigh bars joined on Metal1."""

    def __init__(self, name, device):
        self.name, self.device = name, device
        self.nets = DEVICES[name][1][:2]
        self.pitch = device.extent.width + BAR_GAP
        super().__init__(self.pitch * (BAR_COUNT - 1) + device.extent.width)
        self.offset = -device.extent.x0
        self.low = min(device.extent.y0, -650)
        self.high = device.extent.y1 + 200

    def draw(self, drawing, x, base):
        via = round(rule("V1_a") * 1000)
        bottom, top = self.device.strips
        ox, oy = x + self.offset, base
        for index in range(BAR_COUNT):
            drawing.place(self.device.cell, ox + index * self.pitch, oy)

        # Link the heads in a meander, the tops of bars 0 and 1, the bottoms of bars 1 and 2, and so on
        for index in range(BAR_COUNT - 1):
            head = top if index % 2 == 0 else bottom
            drawing.rect("Metal1", Box(ox + index * self.pitch + head.x0, oy + head.y0,
                                       ox + (index + 1) * self.pitch + head.x1, oy + head.y1))
        self.pins = []
        for index, net in zip((0, BAR_COUNT - 1), self.nets):
            centre = ox + index * self.pitch + (bottom.x0 + bottom.x1) // 2
            centre -= centre % 5
            via_y = oy + (bottom.y0 + bottom.y1) // 2
            via_y -= via_y % 5
            drawing.via("Via1", centre, via_y, via)
            self.pins.append(("down", centre, via_y, net))


def _devices(run_dir):
    runner = PcellRunner(run_dir)
    requests, keys = [], []
    for name, (model, _, params) in DEVICES.items():
        if model.startswith("sg13_lv_"):
            values = _params(params)
            pcell = model.split("_")[-1]
            requests.append((pcell, {"w": values["w"], "l": values["l"], "ng": values["ng"]}))
            keys.append(name)
    requests.append(("npn13G2", {"Nx": "1", "le": "0.9u", "we": "0.07u"}))
    requests.append(("rhigh", {"w": "0.5u", "l": BAR_LENGTH, "b": "0"}))
    paths = runner.make(requests)
    items = {}
    for name, (pcell, _), path in zip(keys, requests, paths):
        items[name] = Mos(name, read_mos(path, path.stem), pcell)
    npn = read_device(paths[-2], paths[-2].stem, {"C": "Metal1", "B": "Metal1", "E": "Metal2"})
    bar = read_bar(paths[-1], paths[-1].stem)
    return items, npn, bar, runner


def _check_chain():
    for name in CHAIN:
        model, _, params = DEVICES[name]
        values = _params(params)
        if model != "rhigh" or values["w"] != "0.5u" or values["b"] != "0":
            raise LevelwakeError(f"internal: {name} is no straight 0.5 um rhigh")
        length = float(values["l"].rstrip("u"))
        if abs(length - BAR_COUNT * float(BAR_LENGTH.rstrip("u"))) > 1e-9:
            raise LevelwakeError(f"internal: {BAR_COUNT} bars of {BAR_LENGTH} are not the {length} um of {name}")


def build_core(run_dir):
    """Build the core cell: rows of devices, a Metal3 track over its row for each net, Metal2 trunks on the right."""
    _check_chain()
    placed = [name.lstrip("^") for row in ROWS for name in row if name.lstrip("^").startswith("X")]
    expected = list(DEVICES)
    if sorted(placed) != sorted(expected):
        raise LevelwakeError(f"internal: rows place {sorted(set(placed) ^ set(expected))} wrongly")

    mos, npn, bar, runner = _devices(Path(run_dir))
    drawing = Drawing(NAME)

    # Make the items of each row
    rows = []
    for row in ROWS:
        items = []
        for name in row:
            if name in ("T", "NT"):
                items.append(Tap(name))
            elif name in ("TL", "NTL"):
                items.append(Tap(name[:-1], LONG_TAP))
            elif name.startswith("^"):
                items.append(Standing(mos[name[1:]]))
            elif name == "Xqb":
                items.append(Npn(npn))
            elif name in CHAIN:
                items.append(Bars(name, bar))
            else:
                items.append(mos[name])
        rows.append(items)

    # Place the items along each row, with a wider gap where the well changes
    columns = []
    for items in rows:
        x, places = 0, []
        for index, item in enumerate(items):
            if index:
                before = items[index - 1]
                if item.kind != before.kind:
                    x += WELL_GAP
                elif isinstance(item, Standing) and isinstance(before, Standing):
                    x += STANDING_GAP
                else:
                    x += ITEM_GAP
            places.append(x)
            x += item.width
        columns.append(places)

    # Give every net of a row one track over the row, clear of the straps of other nets
    plans = []
    for items, places in zip(rows, columns):
        scratch = Drawing("scratch")
        pins = []
        for item, x in zip(items, places):
            item.draw(scratch, x, 0)
            pins += [(px, py, net, py if net in item.below else None) for _, px, py, net in item.pins]
        plans.append(_assign_tracks(pins, min(item.low for item in items), max(item.high for item in items)))

    # Stack the rows a row clearance apart
    bases = []
    for index, items in enumerate(rows):
        if index:
            base = bases[-1] + plans[index - 1][1] + ROW_CLEAR - min(item.low for item in items)
            base += -base % 5
        else:
            base = 0
        bases.append(base)

    # Draw the rows
    for items, places, row_base in zip(rows, columns, bases):
        for item, x in zip(items, places):
            item.draw(drawing, x, row_base)
        _wells(drawing, items, places, row_base)

    # Strap every pin to its track
    via2 = round(rule("V1_a") * 1000)
    spans = {}
    tracks = 0
    for items, (row_tracks, _), row_base in zip(rows, plans, bases):
        tracks += len(row_tracks)
        for item in items:
            for _, x, y, net in item.pins:
                track_y = row_base + row_tracks[net]
                low, high = _strap(y, track_y)
                drawing.rect("Metal2", Box(x - STRAP // 2, low, x + STRAP // 2, high))
                drawing.via("Via2", x, track_y, via2)
                spans.setdefault((net, track_y), []).append(x)

    # Join the tracks of a net on a trunk just right of the rows it passes
    reach = []
    for items, places, (_, top), row_base in zip(rows, columns, plans, bases):
        reach.append((row_base + min(item.low for item in items) - 150, row_base + top + 150,
                      places[-1] + items[-1].width))
    left = -WELL_MARGIN + 150
    by_net = {}
    for net, y in spans:
        by_net.setdefault(net, []).append(y)
    ports = {}
    trunks = []
    for net in sorted(by_net, key=lambda name: (-len(by_net[name]), name)):
        ys = sorted(by_net[net])
        if len(ys) < 2:
            continue
        low, high = ys[0] - 150, ys[-1] + 150
        passed = [end for bottom, top, end in reach if bottom < high + TRUNK_PITCH and low - TRUNK_PITCH < top]
        trunk_x = max(passed) + EDGE + STRAP // 2
        while any(abs(trunk_x - x) < TRUNK_PITCH and low - TRUNK_PITCH < other_high and other_low < high + TRUNK_PITCH
                  for x, other_low, other_high in trunks):
            trunk_x += 5
        trunks.append((trunk_x, low, high))
        for y in ys:
            spans[(net, y)].append(trunk_x)
            drawing.via("Via2", trunk_x, y, via2)
        drawing.rect("Metal2", Box(trunk_x - STRAP // 2, low, trunk_x + STRAP // 2, high))

    # Extend one track of each port to a pad on the left edge
    for net in PORTS:
        if net not in by_net:
            raise LevelwakeError(f"internal: port {net} reaches no track")
        port_y = max(by_net[net]) if net == "vdd" else min(by_net[net])
        spans[(net, port_y)].append(left)
        pad = Box(left - 150, port_y - STRAP // 2, left + PAD_LENGTH, port_y + STRAP // 2)
        drawing.label("Metal3", net, pad)
        ports[net] = pad
    for (net, y), xs in spans.items():
        drawing.rect("Metal3", Box(min(xs) - 150, y - STRAP // 2, max(xs) + 150, y + STRAP // 2))

    # Move the lower left corner of the outline to the origin
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    dx, dy = -round(x0 * 1000), -round(y0 * 1000)
    for shape in drawing.top.polygons:
        shape.translate(dx * NM, dy * NM)
    for label in drawing.top.labels:
        label.origin = (label.origin[0] + dx * NM, label.origin[1] + dy * NM)
    for reference in drawing.top.references:
        reference.origin = (reference.origin[0] + dx * NM, reference.origin[1] + dy * NM)
    ports = {net: box.moved(dx, dy) for net, box in ports.items()}

    cell = Cell(NAME, drawing.library, drawing.top, list(PORTS), spice())
    cell.info.update(width_um=round(x1 - x0, 3), height_um=round(y1 - y0, 3),
                     ports={net: tuple(value / 1000 for value in (box.x0, box.y0, box.x1, box.y1))
                            for net, box in ports.items()},
                     rows=[[name for name in row] for row in ROWS], trunks=len(trunks), tracks=tracks,
                     pcell_seconds=runner.seconds, pcell_runs=runner.runs)
    return cell


def _strap(pin_y, track_y):
    """Bottom and top of a Metal2 strap from a pin to a track, no shorter than the Metal2 minimum area allows."""
    bottom, top = min(pin_y, track_y) - 150, max(pin_y, track_y) + 150
    short = MIN_STRAP - (top - bottom)
    if short > 0:
        pad = -(-short // 2)
        pad += -pad % 5
        bottom, top = bottom - pad, top + pad
    return bottom, top


def _assign_tracks(pins, low, high):
    """Track heights over a row, one for each net, and the top of its straps.

    Each net takes the lowest free slot where none of its straps comes within a Metal2 space of a strap
    of another net nearby. Nets with a pin under a close pin of another net go first, so that the lower
    pin of such a pair (a source under a drain, or a drain beside a gate) keeps the lower track.
    """
    space = round(rule("Mn_b") * 1000)
    nets, limits = {}, {}
    for x, y, net, limit in pins:
        nets.setdefault(net, []).append((x, y))
        if limit is not None:
            limits[net] = min(limit, limits.get(net, limit))

    # Reject pins of one net that sit too close to strap apart
    for net, places in nets.items():
        for index, (x, _) in enumerate(places):
            if any(0 < abs(x - other) < STRAP + space for other, _ in places[index + 1:]):
                raise LevelwakeError(f"internal: two pins of {net} are too close for separate straps")

    # Place first the nets under a close pin of another net, then the held ones, then those over a close pin
    rank = {}
    for x, y, net, _ in pins:
        for other_x, other_y, other, _ in pins:
            if other != net and abs(x - other_x) < STRAP + space:
                rank.setdefault(net, set()).add("under" if y < other_y else "over")

    def priority(net):
        kinds = rank.get(net, set())
        if kinds == {"under"}:
            return 0
        if net in limits:
            return 1
        return {frozenset({"under", "over"}): 2, frozenset({"over"}): 3}.get(frozenset(kinds), 4)

    order = sorted(nets, key=priority)
    first = low + 150
    first += -first % 5
    straps, tracks = [], {}
    for net in order:
        for slot in range(MAX_SLOTS):
            y = first + slot * TRACK_PITCH
            mine = [(x, *_strap(py, y)) for x, py in nets[net]]
            if net in limits and y > limits[net]:
                continue
            if y not in tracks.values() and not any(
                    abs(x - other_x) < STRAP + space and bottom < other_top + space and other_bottom < top + space
                    for x, bottom, top in mine for other_x, other_bottom, other_top, _ in straps):
                break
        else:
            raise LevelwakeError(f"internal: no track for {net} clears the straps of the other nets")
        tracks[net] = y
        straps += [(x, bottom, top, net) for x, bottom, top in mine]
    return tracks, max([high] + [top for _, _, top, _ in straps])


def _wells(drawing, items, places, base):
    """One n well over each run of PMOS items and their ntaps."""
    run = []
    for item, x in list(zip(items, places)) + [(None, None)]:
        if item is not None and item.kind == "p":
            run.append((item, x))
            continue
        if run:
            x0 = run[0][1] - WELL_MARGIN
            x1 = run[-1][1] + run[-1][0].width + WELL_MARGIN
            top = max(getattr(entry, "activ", Box(0, 0, 0, TAP_HEIGHT)).y1 for entry, _ in run)
            drawing.rect("NWell", Box(x0, base - WELL_MARGIN, x1, base + top + WELL_MARGIN))
            _implant(drawing, run, base)
            run = []


def _implant(drawing, run, base):
    """One p+ implant over each group of PMOS side by side, gate contacts included, to avoid notches."""
    groups, group = [], []
    for item, x in run + [(None, None)]:
        if isinstance(item, Mos):
            group.append((item, x))
            continue
        if group:
            groups.append(group)
            group = []
    for group in groups:
        first, last = group[0], group[-1]
        top = max(item.contact_y + 160 + 70 + 180 for item, _ in group)
        drawing.rect("pSD", Box(first[1] + first[0].activ.x0 - 180, base - 300,
                                last[1] + last[0].activ.x1 + 180, base + top))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levelwake.blocks.wur_core")
    parser.add_argument("--out", default="build/core/wur_core.gds")
    parser.add_argument("--run-dir", default="build/run/wur_core")
    parser.add_argument("--netlist", default="build/wur.spice", help="block netlist to compare the devices with")
    args = parser.parse_args(argv)
    try:
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise LevelwakeError(f"no block netlist {netlist}; make build/wur.spice first")
        problems = compare_netlist(netlist.read_text())
        if problems:
            raise LevelwakeError("the core does not match the block netlist:\n" + "\n".join(problems))
        cell = build_core(args.run_dir)
        cell.write(args.out)
    except LevelwakeError as error:
        print(f"levelwake.blocks.wur_core: {error}", file=sys.stderr)
        return 1
    print(f"wur_core: wrote {args.out}, {cell.info['width_um']} um by {cell.info['height_um']} um")
    for net, box in cell.info["ports"].items():
        print(f"  {net:4s} Metal3 x {box[0]:.3f} to {box[2]:.3f}, y {box[1]:.3f} to {box[3]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
