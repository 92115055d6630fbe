"""Layout of the detector block wur."""

import argparse
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from levelwake import LevelwakeError
from levelwake.blocks.wur import PRIMITIVES, assemble, build_primitives, netlist_schematic
from levelwake.blocks.wur_core import build_core
from levelwake.kit import layer, rule
from levelwake.kit.pcell import PcellRunner
from levelwake.prim import cap_array
from levelwake.prim.device import read_mim
from levelwake.prim.layout import NM, Box, Cell

SIDE = 150000
PORTS = ["rf", "out", "br", "vdd", "vss"]

# Coupling capacitors Cc (a: rf to bd) and Cc' (b: br to vss), as the demo cap_pair
COUPLING = {"model": "cap_cmim", "units": [16, 16], "centroid": True, "unit": "12.9u", "guard": None}

# Single MIMs of the block and the net of each top plate
MIMS = {"cf": "e", "cxd": "cxd", "cxr": "cxr", "cgb": "gb", "cg": "g", "cout": "out"}

# Nets of the vertical lanes in the left margin, from the edge inwards
LANES = ["e", "vss", "cxd", "cxr", "rs", "qe", "vb", "g", "gb", "out", "vdd", "cd", "cr"]

WIRE = 300
PAD = 500
ISLAND = 620
TAB = 2000
WIDE_SPACE = 600
TRUNK_CLEAR = 800
PART_CLEAR = 1500
METAL_CLEAR = 300
LANE_START = 550
LANE_PITCH = 550
PLACE_STEP = 500

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1"}


def nm(name):
    return round(rule(name) * 1000)


def down(value):
    return value - value % 5


def middle(low, high):
    return down((low + high) // 2)


def _box(shape):
    (x0, y0), (x1, y1) = shape.bounding_box()
    return Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))


def _overlap(first, second, clear):
    return (first.x0 < second.x1 + clear and second.x0 < first.x1 + clear and
            first.y0 < second.y1 + clear and second.y0 < first.y1 + clear)


@dataclass
class Part:
    """A cell placed in the block by a plain translation, in nm."""
    name: str
    cell: gdstk.Cell
    dx: int = 0
    dy: int = 0
    metal: dict = field(default_factory=dict)

    @property
    def extent(self):
        return _box(self.cell).moved(self.dx, self.dy)

    def rects(self, name, purpose="drawing"):
        number, datatype = layer(name, purpose)
        return [_box(shape).moved(self.dx, self.dy) for shape in self.cell.polygons
                if (shape.layer, shape.datatype) == (number, datatype)]

    def pins(self):
        """The metal and the pin box of each labelled port of the cell."""
        found = {}
        for metal in METALS:
            text = layer(metal, "text")
            boxes = self.rects(metal, "pin")
            for label in self.cell.labels:
                if (label.layer, label.texttype) != text:
                    continue
                x = round(label.origin[0] * 1000) + self.dx
                y = round(label.origin[1] * 1000) + self.dy
                for box in boxes:
                    if box.contains(x, y):
                        found[label.text] = (metal, box)
                        break
        return found

    def pin(self, name):
        found = self.pins()
        if name not in found:
            raise LevelwakeError(f"{self.name} has no port {name} on metal")
        return found[name][1]


class Block:
    """The top cell: placed parts, wiring on the kit's grid and port labels."""

    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell(name)
        self.library.add(self.top)
        self.names = {name}
        self.parts = {}

    def place(self, key, cell, dx, dy):
        if dx % 5 or dy % 5:
            raise LevelwakeError(f"internal: {key} placed off the grid at ({dx}, {dy}) nm")
        for member in [cell] + list(cell.dependencies(True)):
            if member.name not in self.names:
                self.names.add(member.name)
                self.library.add(member)
        self.top.add(gdstk.Reference(cell, (dx * NM, dy * NM)))
        self.parts[key] = Part(key, cell, dx, dy)
        return self.parts[key]

    def rect(self, name, box, purpose="drawing"):
        if any(value % 5 for value in (box.x0, box.y0, box.x1, box.y1)):
            raise LevelwakeError(f"internal: {name} rectangle {box} is off the grid")
        if box.width <= 0 or box.height <= 0:
            raise LevelwakeError(f"internal: empty {name} rectangle {box}")
        number, datatype = layer(name, purpose)
        self.top.add(gdstk.rectangle((box.x0 * NM, box.y0 * NM), (box.x1 * NM, box.y1 * NM),
                                     layer=number, datatype=datatype))

    def wire(self, metal, x0, y0, x1, y1, width=WIRE):
        """A straight wire between two centre points, its ends squared off half a width out."""
        if x0 != x1 and y0 != y1:
            raise LevelwakeError(f"internal: {metal} wire ({x0}, {y0}) to ({x1}, {y1}) is not straight")
        half = width // 2
        self.rect(metal, Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))

    def via(self, name, x, y):
        size = nm("TV1_a") if name == "TopVia1" else nm("Vn_a")
        half = size // 2
        self.rect(name, Box(x - half, y - half, x - half + size, y - half + size))

    def stack(self, x, y, low, high, vertical=True):
        """Vias from one metal up to another at a point, with a pad on each metal between.

        A TopVia1 is wider than any Metal5 wire, so it always gets a Metal5 island, also where the stack
        starts on Metal5.
        """
        start, stop = METALS.index(low), METALS.index(high)
        for lower, upper in zip(METALS[start:stop], METALS[start + 1:stop + 1]):
            self.via(VIAS[(lower, upper)], x, y)
        if high == "TopMetal1":
            self.rect("Metal5", Box(x - ISLAND // 2, y - ISLAND // 2, x + ISLAND // 2, y + ISLAND // 2))
        for metal in METALS[start + 1:stop]:
            if metal == "Metal5":
                continue
            if vertical:
                self.rect(metal, Box(x - WIRE // 2, y - PAD // 2, x + WIRE // 2, y + PAD // 2))
            else:
                self.rect(metal, Box(x - PAD // 2, y - WIRE // 2, x + PAD // 2, y + WIRE // 2))

    def label(self, metal, text, box):
        self.rect(metal, box, "pin")
        number, datatype = layer(metal, "text")
        x, y = box.centre
        self.top.add(gdstk.Label(text, (x * NM, y * NM), layer=number, texttype=datatype))

    def drawn(self, name):
        number, datatype = layer(name)
        return [_box(shape) for shape in self.top.polygons if (shape.layer, shape.datatype) == (number, datatype)]


def mim_sizes(netlist):
    """w and l in nm of each single MIM of .subckt wur, read from the block's netlist."""
    parts = re.split(r"^\.subckt\s+wur\s", netlist, maxsplit=1, flags=re.IGNORECASE | re.MULTILINE)
    if len(parts) != 2:
        raise LevelwakeError("the block's netlist holds no .subckt wur")
    sizes = {}
    for line in parts[1].splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".ends":
            break
        if len(fields) < 4 or fields[0][1:].lower() not in MIMS or fields[3].lower() != "cap_cmim":
            continue
        values = dict(re.findall(r"\b([wl])=(\d+(?:\.\d+)?)u\b", line, re.IGNORECASE))
        if set(values) != {"w", "l"}:
            raise LevelwakeError(f"cannot read w and l in um from {line.strip()!r}")
        sizes[fields[0][1:].lower()] = (round(float(values["w"]) * 1000), round(float(values["l"]) * 1000))
    missing = sorted(set(MIMS) - set(sizes))
    if missing:
        raise LevelwakeError("the block's netlist has no cap_cmim " + ", ".join(missing))
    return sizes



def is_free(part, dx, dy, blocked, taken, region):
    """True where a part moved by (dx, dy) stays in the region, clear of placed parts and of blocked metal."""
    extent = part.extent.moved(dx, dy)
    if extent.x0 < region.x0 or extent.y0 < region.y0 or extent.x1 > region.x1 or extent.y1 > region.y1:
        return False
    if any(_overlap(extent, box, PART_CLEAR) for box in taken):
        return False
    for metal, boxes in blocked.items():
        for box in part.metal.get(metal, []):
            moved = box.moved(dx, dy)
            if any(_overlap(moved, other, METAL_CLEAR) for other in boxes):
                return False
    return True


def port_rows(part):
    """Rows of a part's Metal4 ports across the block, in the part's own frame.

    The rows move with the part in the search, so they run a block's width past it on either side to reach
    both edges wherever the part is put.
    """
    return [Box(-SIDE, box.y0, 2 * SIDE, box.y1) for metal, box in part.pins().values() if metal == "Metal4"]


def place_parts(parts, blocked, region, step=PLACE_STEP):
    """Put each part, in the order given, at the lowest and then leftmost free spot; returns those left out."""
    taken = []
    left_out = []
    for part in parts:
        part.metal = part.metal or {metal: part.rects(metal) for metal in blocked}
        extent = part.extent
        spot = None
        for dy in range(down(region.y0 - extent.y0), region.y1 - extent.y1 + 1, step):
            for dx in range(down(region.x0 - extent.x0), region.x1 - extent.x1 + 1, step):
                if is_free(part, dx, dy, blocked, taken, region):
                    spot = (dx, dy)
                    break
            if spot:
                break
        if spot is None:
            left_out.append(part)
            continue
        part.dx, part.dy = spot
        taken.append(part.extent)
        for metal in blocked:
            blocked[metal] += [box.moved(part.dx, part.dy) for box in part.metal[metal]]
    return left_out


def build_wur(name="wur", run_dir=None, partial=False):
    """Build the block: the primitives, Cc and Cc', the single MIMs, the core, their wiring and the ports.

    partial=True keeps going where a part finds no room and lists it in info["left_out"], so that a
    floorplan that does not close yet can still be looked at and checked.
    """
    run_dir = Path(run_dir or Path("build") / "run" / name)
    primitives = build_primitives(run_dir / "primitives", run_dir)
    coupling = cap_array(**COUPLING, name="wur_cc", run_dir=run_dir / "wur_cc")
    print("wur: built wur_cc", flush=True)
    netlist = assemble(netlist_schematic(run_dir / "wur_top.spice"), [primitives[key].spice for key in PRIMITIVES])

    # Make the single MIMs at the schematic's sizes
    sizes = mim_sizes(netlist)
    runner = PcellRunner(run_dir / "mims")
    paths = runner.make([("cmim", {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u"}) for w, l in sizes.values()])
    mims = {key: read_mim(path, path.stem) for key, path in zip(sizes, paths)}
    core = build_core(Path(run_dir) / "wur_core")
    print("wur: built wur_core", flush=True)

    block = Block(name)
    floorplan = Floorplan(block, primitives, coupling, mims, core)
    floorplan.lay_out()
    left_out = floorplan.info["left_out"]
    if left_out and not partial:
        raise LevelwakeError("no room in the strip for " + ", ".join(
            f"{key} ({width / 1000:g} um by {height / 1000:g} um)" for key, width, height in left_out))
    cell = Cell(name, block.library, block.top, list(PORTS), netlist)
    cell.info.update(floorplan.info, pcell_seconds=runner.seconds, pcell_runs=runner.runs)
    return cell


class Floorplan:
    """The pair along the bottom under Cf, cxd and cxr; wur_cc over the strip above it; lanes in the left margin."""

    def __init__(self, block, primitives, coupling, mims, core):
        self.block = block
        self.primitives = primitives
        self.coupling = coupling
        self.mims = mims
        self.core = core
        self.info = {"parts": {}, "left_out": []}
        self.mim_parts = {}
        self.islands = {}
        self.reserved = {"Metal3": [], "Metal4": []}
        self.lanes = {net: LANE_START + index * LANE_PITCH for index, net in enumerate(LANES)}
        self.taps = {net: [] for net in LANES}

    def lay_out(self):
        self.place_pair()
        self.place_coupling()
        self.place_mims_over_pair()
        self.wire_pair()
        self.place_strip()
        self.place_margin_mims()
        self.wire_core()
        self.wire_pair_lanes()
        self.wire_margin_mims()
        self.wire_resistors()
        self.wire_mirror()
        self.wire_ports()
        self.draw_lanes()
        for key, part in self.block.parts.items():
            box = part.extent
            self.info["parts"][key] = (box.x0, box.y0, box.width, box.height)
        extent = _box(self.block.top)
        self.info.update(width_um=extent.width / 1000, height_um=extent.height / 1000)

    def place_pair(self):
        cell = self.primitives["wur_pair"].top
        extent = _box(cell)
        self.pair = self.block.place("wur_pair", cell, down((SIDE - extent.width) // 2) - extent.x0, -extent.y0)
        self.pair_metal4 = self.pair.rects("Metal4")
        self.pair_top = max(box.y1 for box in self.pair_metal4)

    def trunk(self, name):
        return self.pair.pin(name)

    def place_coupling(self):
        """wur_cc at the top edge; its Metal4 tracks would short the pair's, so it cannot sit over the pair."""
        cell = self.coupling.top
        extent = _box(cell)
        self.cap = self.block.place("wur_cc", cell, down((SIDE - extent.width) // 2) - extent.x0,
                                    SIDE - extent.y1)
        self.cap_metal4 = self.cap.rects("Metal4")
        lowest = min(box.y0 for box in self.cap_metal4)
        if lowest - self.pair_top < 2 * PAD:
            raise LevelwakeError(f"wur_cc's lowest Metal4 track is {(lowest - self.pair_top) / 1000:g} um above "
                                 "the pair's highest")
        self.cap_bottom = min(box.y0 for box in self.cap.rects("Metal5"))
        self.band_y = middle(self.pair_top, lowest)

    def place_mims_over_pair(self):
        """cxd, Cf and cxr side by side on one vss sheet of Metal5 between the pair's trunks."""
        enclosure = nm("Mim_c")
        left = max(self.trunk(net).x1 for net in ("ca", "ba", "ea")) + TRUNK_CLEAR
        right = min(self.trunk(net).x0 for net in ("cb", "bb", "eb")) - TRUNK_CLEAR

        # Leave a row under the sheet for Cf's island on the e wire
        self.e_y = PAD + ISLAND // 2
        bottom = PAD + ISLAND + WIDE_SPACE + enclosure
        sheet = Box(left, bottom - enclosure, right, self.cap_bottom)
        widths = sum(self.mims[key].bbox("MIM").width for key in ("cxd", "cf", "cxr"))
        gap = down((sheet.width - 2 * enclosure - widths) // 2)
        x = sheet.x0 + enclosure
        for key in ("cxd", "cf", "cxr"):
            mim = self.mims[key].bbox("MIM")
            if bottom + mim.height + enclosure + WIDE_SPACE > self.cap_bottom:
                raise LevelwakeError(f"{key} ({mim.width / 1000:g} um by {mim.height / 1000:g} um) is too tall for "
                                     f"the {(self.cap_bottom - bottom) / 1000:g} um over the pair")
            self.mim_parts[key] = self.block.place(key, self.mims[key].cell, x - mim.x0, bottom - mim.y0)
            x += mim.width + gap
        plates = [self.top_plate(key) for key in ("cxd", "cf", "cxr")]
        for first, second in zip(plates, plates[1:]):
            if second.x0 - first.x1 < nm("TM1_b"):
                raise LevelwakeError(f"cxd, Cf and cxr need {widths / 1000:g} um and leave their top plates "
                                     f"{(second.x0 - first.x1) / 1000:g} um apart over the pair")

        # The sheet runs up into wur_cc's frame, so that the frame's dummies are on vss too
        self.block.rect("Metal5", sheet)
        self.sheet = sheet

        # Drop Cf's top plate below its foot to the island
        plate = self.top_plate("cf")
        self.e_x = middle(plate.x0, plate.x1)
        reach = nm("TV1_a") // 2 + nm("TV1_d")
        self.block.rect("TopMetal1", Box(self.e_x - TAB // 2, self.e_y - reach, self.e_x + TAB // 2, plate.y0 + TAB))
        self.block.stack(self.e_x, self.e_y, "Metal4", "TopMetal1")

        # Take cxd and cxr on TopMetal1 over the outer trunks to their collector trunks
        for key, net in (("cxd", "ca"), ("cxr", "cb")):
            plate = self.top_plate(key)
            trunk = self.trunk(net)
            x, y = middle(trunk.x0, trunk.x1), middle(plate.y0, plate.y1)
            if x < plate.x0:
                span = (x - reach, plate.x0 + TAB)
            else:
                span = (plate.x1 - TAB, x + reach)
            self.block.rect("TopMetal1", Box(span[0], y - TAB // 2, span[1], y + TAB // 2))
            self.block.stack(x, y, "Metal5", "TopMetal1")

    def top_plate(self, key):
        part = self.mim_parts[key]
        plate = self.mims[key].bbox("TopMetal1").moved(part.dx, part.dy)

        # Widen a plate under TM1.a about its centre, as cap_array does
        least = nm("TM1_a")
        if plate.width >= least and plate.height >= least:
            return plate
        x, y = middle(plate.x0, plate.x1), middle(plate.y0, plate.y1)
        return Box(x - least // 2, y - least // 2, x - least // 2 + least, y - least // 2 + least)

    def wire_pair(self):
        block = self.block

        # e: both emitter trunks down to one Metal4 wire under Cf's island
        for net in ("ea", "eb"):
            trunk = self.trunk(net)
            block.rect("Metal5", Box(trunk.x0, self.e_y - PAD // 2, trunk.x1, trunk.y0 + 10))
            block.via("Via4", middle(trunk.x0, trunk.x1), self.e_y)
        block.wire("Metal4", middle(self.trunk("ea").x0, self.trunk("ea").x1), self.e_y,
                   middle(self.trunk("eb").x0, self.trunk("eb").x1), self.e_y)
        block.label("Metal4", "e", Box(self.e_x - 1000, self.e_y - WIRE // 2, self.e_x + 1000, self.e_y + WIRE // 2))

        # vss: stacks from the MIM sheet to the pair's substrate sheet, in the gaps inside its rows
        narrow, wide = self.channels()
        for y in narrow:
            for x in (self.sheet.x0 + 700, self.sheet.x1 - 700):
                block.stack(x, y, "Metal1", "Metal5")
        self.signal_channels = wide

        # bd and br: the base trunks up into the band under wur_cc and across to its a2 and b1 trunks
        y = self.band_y
        ends = {}
        for pair_net, cap_net in (("ba", "a2"), ("bb", "b1")):
            trunk = self.trunk(pair_net)
            x = middle(trunk.x0, trunk.x1)
            block.rect("Metal5", Box(trunk.x0, trunk.y1 - 10, trunk.x1, y + PAD // 2))
            block.via("Via4", x, y)
            cap = self.cap.pin(cap_net)
            cap_x = middle(cap.x0, cap.x1)
            extension = Box(cap.x0, y - PAD // 2, cap.x1, cap.y0 + 10)
            block.rect("Metal3", extension)
            block.via("Via3", cap_x, y)
            block.wire("Metal4", x, y, cap_x, y)
            self.reserved["Metal3"].append(extension)
            ends[pair_net] = x
        block.label("Metal4", "bd", Box(ends["ba"], y - WIRE // 2, ends["ba"] + 1000, y + WIRE // 2))
        block.wire("Metal4", ends["bb"], y, SIDE - WIRE // 2, y)
        block.label("Metal4", "br", Box(SIDE - 1000, y - WIRE // 2, SIDE, y + WIRE // 2))
        self.reserved["Metal4"].append(Box(0, y - WIRE // 2, SIDE, y + WIRE // 2))

        # rf: the lowest track of Cc's top plates on to the left edge
        a1 = self.cap.pin("a1")
        track = min((box for box in self.cap_metal4 if box.x0 <= a1.x0 < box.x1), key=lambda box: box.y0)
        rf = Box(0, track.y0, a1.x1, track.y1)
        block.rect("Metal4", rf)
        block.label("Metal4", "rf", Box(0, track.y0, 1000, track.y1))
        self.reserved["Metal4"].append(rf)

    def channels(self):
        """Centres of the Metal4 gaps between the pair's tracks: those inside a row, and those between rows."""
        spans = sorted({(box.y0, box.y1) for box in self.pair_metal4})
        gaps = [(top, bottom) for (_, top), (bottom, _) in zip(spans, spans[1:])
                if bottom - top >= PAD + 2 * nm("Mn_b")]
        if not gaps:
            raise LevelwakeError("the pair leaves no gap in its Metal4 tracks")
        widest = max(bottom - top for top, bottom in gaps)
        narrow = [middle(top, bottom) for top, bottom in gaps if bottom - top < widest]
        wide = [middle(top, bottom) for top, bottom in gaps if bottom - top == widest]
        return narrow, wide

    def place_strip(self):
        """The core, rref, rb and the mirror under wur_cc, clear of its Metal3 trunks and Metal4 tracks.

        The core goes first, at the lower left, so that its ports see the lanes. The other three are tried
        in each order, and the first order that places all of them is kept, else the one that leaves out
        the least area.
        """
        best = None
        for order in itertools.permutations(("wur_rref", "wur_rb", "wur_mirror")):
            parts = [self.core_part()] + [Part(key, self.primitives[key].top) for key in order]
            blocked = {"Metal3": self.cap.rects("Metal3") + self.reserved["Metal3"],
                       "Metal4": self.cap_metal4 + self.reserved["Metal4"]}

            # Hold the rows of the resistors' port tracks free out to the edges, where wire_resistors runs them on
            for part in parts:
                if part.name in ("wur_rb", "wur_rref"):
                    part.metal = {"Metal3": part.rects("Metal3"), "Metal4": part.rects("Metal4") + port_rows(part)}
            region = Box(LANE_START + len(LANES) * LANE_PITCH, self.pair.extent.y1 + 1000, SIDE, SIDE)
            left_out = place_parts(parts, blocked, region)
            lost = sum(part.extent.width * part.extent.height for part in left_out)
            if parts[0] in left_out:
                lost += SIDE * SIDE
            if best is None or lost < best[0]:
                best = (lost, parts, left_out)
            if not left_out:
                break
        _, parts, left_out = best
        self.info["left_out"] = [(part.name, part.extent.width, part.extent.height) for part in left_out]
        for part in parts:
            if part in left_out:
                continue
            self.block.place(part.name, part.cell, part.dx, part.dy)

    def core_part(self):
        return Part("wur_core", self.core.top)

    def place_margin_mims(self):
        """cgb, cg and cout up the left margin over the lanes, each with its top-plate island below it."""
        x, y = PAD, self.band_y + 3 * PAD
        reach = nm("TV1_a") // 2 + nm("TV1_d")
        for key in ("cgb", "cg", "cout"):
            plate = self.mims[key].bbox("Metal5")
            self.mim_parts[key] = self.block.place(key, self.mims[key].cell, down(x - plate.x0), down(y - plate.y0))
            top = self.top_plate(key)
            self.block.rect("TopMetal1", top)
            island = (down(x + 5 * PAD), y - WIDE_SPACE - ISLAND // 2)
            self.block.rect("TopMetal1", Box(island[0] - TAB // 2, island[1] - reach, island[0] + TAB // 2,
                                             top.y0 + TAB))
            self.block.stack(*island, "Metal4", "TopMetal1")
            self.islands[key] = island
            y += plate.height + 2 * WIDE_SPACE + ISLAND + 3 * PAD

    def tap(self, net, metal, x, y):
        """Join a horizontal wire ending at a lane to the lane."""
        lane = self.lanes[net]
        if metal == "Metal2":
            self.block.via("Via2", lane, y)
        elif metal == "Metal4":
            self.block.via("Via3", lane, y)
        else:
            raise LevelwakeError(f"internal: no lane tap from {metal}")
        self.taps[net].append(y)

    def wire_core(self):
        core = self.block.parts.get("wur_core")
        if core is None:
            return

        # Fan the core's ports out on Metal2, under wur_cc's left trunks, to their lanes
        for net, (metal, box) in core.pins().items():
            if net not in self.lanes:
                continue
            y = middle(box.y0, box.y1)
            x = box.x0 + WIRE
            self.block.via("Via2", x, y)
            self.block.rect("Metal2", Box(self.lanes[net] - WIRE // 2, box.y0, x + WIRE // 2, box.y1))
            self.tap(net, "Metal2", x, y)

    def wire_pair_lanes(self):
        block = self.block

        # e: on along the e wire to its lane
        ea = self.trunk("ea")
        block.wire("Metal4", self.lanes["e"], self.e_y, middle(ea.x0, ea.x1), self.e_y)
        self.tap("e", "Metal4", self.lanes["e"], self.e_y)

        # cxd and cxr: wide channels between the pair's rows, under the MIMs, to the collector trunks
        for net, trunk_name, channel in (("cxd", "ca", self.signal_channels[-2]),
                                         ("cxr", "cb", self.signal_channels[-4])):
            trunk = self.trunk(trunk_name)
            x = middle(trunk.x0, trunk.x1)
            block.wire("Metal4", self.lanes[net], channel, x, channel)
            block.via("Via4", x, channel)
            self.tap(net, "Metal4", x, channel)

        # vss: the lane down to the pair's guard ring on Metal1
        guard = min(box.x0 for box in self.pair.rects("Activ")) + PAD // 2
        y = self.signal_channels[len(self.signal_channels) // 2]
        block.stack(self.lanes["vss"], y, "Metal1", "Metal3")
        block.wire("Metal1", self.lanes["vss"], y, guard, y)
        self.taps["vss"].append(y)

    def wire_margin_mims(self):
        for key in ("cgb", "cg", "cout"):
            net = MIMS[key]
            x, y = self.islands[key]
            self.block.wire("Metal4", x, y, self.lanes[net], y)
            self.tap(net, "Metal4", x, y)

            # Bottom plate down to the vss lane
            part = self.mim_parts[key]
            plate = self.mims[key].bbox("Metal5").moved(part.dx, part.dy)
            x, y = plate.x0 + 400, middle(plate.y0, plate.y1)
            self.block.via("Via4", x, y)
            self.block.wire("Metal4", x, y, self.lanes["vss"], y)
            self.tap("vss", "Metal4", x, y)

    def wire_resistors(self):
        """Port tracks of rb and rref run on in Metal4 to the lanes on the left and wur_cc's trunks on the right."""
        block = self.block
        for key, ends in (("wur_rb", {"a1": "vb", "b1": "vb", "a2": "a2", "b2": "b1"}),
                          ("wur_rref", {"a1": "rs", "b1": "qe", "a2": "b2", "b2": "b2"})):
            part = block.parts.get(key)
            if part is None:
                continue
            for port, target in ends.items():
                tab = part.pin(port)
                y = middle(tab.y0, tab.y1)
                track = [box for box in part.rects("Metal4") if box.y0 == tab.y0 and box.y1 == tab.y1]
                if target in self.lanes:
                    block.rect("Metal4", Box(self.lanes[target] - WIRE // 2, tab.y0, min(box.x0 for box in track),
                                             tab.y1))
                    self.tap(target, "Metal4", self.lanes[target], y)
                    continue
                trunk = self.cap.pin(target)
                x = middle(trunk.x0, trunk.x1)
                if not trunk.y0 + WIRE <= y <= trunk.y1 - WIRE:
                    block.rect("Metal3", Box(trunk.x0, min(y - PAD // 2, trunk.y0), trunk.x1,
                                             max(y + PAD // 2, trunk.y1)))
                block.rect("Metal4", Box(min([x - WIRE // 2] + [box.x0 for box in track]), tab.y0,
                                         max([x + WIRE // 2] + [box.x1 for box in track]), tab.y1))
                block.via("Via3", x, y)

        # Tie each ring (sub) to vss on a Metal4 wire from its right side to Cc''s bottom-plate trunk
        for key in ("wur_rb", "wur_rref"):
            part = block.parts.get(key)
            if part is None:
                continue
            ring_x = max(box.x1 for box in part.rects("Metal1")) - PAD // 2
            b2 = self.cap.pin("b2")
            x = middle(b2.x0, b2.x1)
            y = self.free_y(ring_x - PAD, x + PAD, part.extent.y0 + 2000, part.extent.y1 - 2000)
            block.stack(ring_x, y, "Metal1", "Metal4", vertical=False)
            block.wire("Metal4", ring_x, y, x, y)
            if not b2.y0 + WIRE <= y <= b2.y1 - WIRE:
                block.rect("Metal3", Box(b2.x0, min(y - PAD // 2, b2.y0), b2.x1, max(y + PAD // 2, b2.y1)))
            block.via("Via3", x, y)

        # Tie Cc''s bottom plates (b2) to wur_cc's frame, which the MIM sheet holds on vss
        b2 = self.cap.pin("b2")
        track = min((box for box in self.cap_metal4 if box.x1 == b2.x1), key=lambda box: box.y0)
        y, x = middle(track.y0, track.y1), middle(b2.x0, b2.x1)
        frame = max(box.x1 for box in self.cap.rects("Metal5"))
        block.via("Via4", x, y)
        block.rect("Metal5", Box(frame - 1000, y - PAD // 2, x + WIRE // 2, y + PAD // 2))

    def free_y(self, x0, x1, low, high):
        """A height for a Metal4 wire from x0 to x1 that keeps clear of every Metal4 shape in the block."""
        shapes = self.cap_metal4 + self.block.drawn("Metal4")
        for part in self.block.parts.values():
            if part.name not in ("wur_pair", "wur_cc"):
                shapes += part.rects("Metal4")
        clear = WIRE // 2 + nm("Mn_b") + 50
        for y in range(down(low), high, 50):
            wire = Box(x0, y - clear, x1, y + clear)
            if not any(_overlap(wire, box, 0) for box in shapes):
                return y
        raise LevelwakeError(f"no free Metal4 height from x = {x0 / 1000:g} um to {x1 / 1000:g} um between "
                             f"y = {low / 1000:g} um and {high / 1000:g} um")

    def wire_mirror(self):
        """cr to the mirror's gate track and d0, cd to d1, vdd to its source track and ring."""
        block = self.block
        mirror = block.parts.get("wur_mirror")
        if mirror is None:
            return
        gate, source = mirror.pin("g"), mirror.pin("s")

        # Gate track on Metal2 from the cr lane
        track = min((box for box in mirror.rects("Metal2") if box.x0 == gate.x0), key=lambda box: box.y0)
        y = middle(track.y0, track.y1)
        block.wire("Metal2", self.lanes["cr"], y, track.x0 + WIRE // 2, y)
        self.tap("cr", "Metal2", track.x0, y)

        # Source track and ring on Metal2 from the vdd lane
        track = min((box for box in mirror.rects("Metal3") if box.x0 == source.x0), key=lambda box: box.y0)
        y = middle(track.y0, track.y1)
        ring_x = min(box.x0 for box in mirror.rects("Activ")) + PAD // 2
        block.wire("Metal2", self.lanes["vdd"], y, ring_x, y)
        block.via("Via2", middle(source.x0, source.x1), y)
        block.via("Via1", ring_x, y)
        self.tap("vdd", "Metal2", ring_x, y)

        # Drains over the mirror on Metal4, then down on Metal3 onto the ends of their tracks
        top = max(box.y1 for box in mirror.rects("Metal4")) + PAD
        for net, drain in (("cr", "d0"), ("cd", "d1")):
            trunk = mirror.pin(drain)
            x = middle(trunk.x0, trunk.x1)
            track = min((box for box in mirror.rects("Metal3") if box.x0 <= x <= box.x1 and box.y0 >= trunk.y0 - 10),
                        key=lambda box: box.y0)
            y = self.free_y(self.lanes[net] - PAD, x + PAD, top, SIDE - PAD)
            block.wire("Metal4", self.lanes[net], y, x, y)
            block.via("Via3", x, y)
            block.wire("Metal3", x, y, x, middle(track.y0, track.y1))
            self.tap(net, "Metal4", x, y)

    def wire_ports(self):
        """out and vdd on Metal2 to the left edge, in the widest gap between the core's fan-out wires."""
        block = self.block
        taken = [self.band_y] + sorted(y for net in LANES for y in self.taps[net] if y > self.band_y)
        low, high = max(zip(taken, taken[1:]), key=lambda pair: pair[1] - pair[0])
        if high - low < 5 * PAD:
            raise LevelwakeError("no room on the left edge for the out and vdd ports")
        for offset, net in ((-PAD, "out"), (PAD, "vdd")):
            y = middle(low, high) + offset
            block.wire("Metal2", WIRE // 2, y, self.lanes[net], y)
            block.label("Metal2", net, Box(0, y - WIRE // 2, 1000, y + WIRE // 2))
            self.tap(net, "Metal2", self.lanes[net], y)

        # vss on the pair's guard ring at the bottom edge
        ring = self.pair.pin("sub")
        block.label("Metal1", "vss", Box(ring.x0, ring.y0, ring.x0 + 2000, ring.y1))

    def draw_lanes(self):
        for net, ys in self.taps.items():
            if not ys:
                continue
            lane = self.lanes[net]
            box = Box(lane - WIRE // 2, min(ys) - PAD // 2, lane + WIRE // 2, max(ys) + PAD // 2)
            self.block.rect("Metal3", box)
            if net in ("cd", "cr"):
                self.block.label("Metal3", net, Box(box.x0, max(box.y0, box.y1 - 1000), box.x1, box.y1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levelwake.blocks.wur_layout")
    parser.add_argument("--out", default="build/wur.gds")
    parser.add_argument("--run-dir", default="build/run/wur")
    parser.add_argument("--partial", action="store_true", help="write what fits, even where a part is left out")
    args = parser.parse_args(argv)
    try:
        cell = build_wur(run_dir=args.run_dir, partial=args.partial)
    except LevelwakeError as error:
        print(f"levelwake.blocks.wur_layout: {error}", file=sys.stderr)
        return 1
    cell.write(args.out)
    for key, (x, y, width, height) in cell.info["parts"].items():
        print(f"wur: {key} at ({x / 1000:g}, {y / 1000:g}) um, {width / 1000:g} um by {height / 1000:g} um")
    for key, width, height in cell.info["left_out"]:
        print(f"wur: no room for {key}, {width / 1000:g} um by {height / 1000:g} um")
    print(f"wur: wrote {args.out}, {cell.info['width_um']:g} um by {cell.info['height_um']:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
