"""Shared drawing, routing and ring code of the primitives."""

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from levelwake import LevelwakeError
from levelwake.kit import layer, rule

NM = 1e-3


def grid_nm():
    return round(rule("grid") * 1000)


def snap_up(value, step=None):
    step = step or grid_nm()
    return -(-value // step) * step


@dataclass
class Box:
    """A rectangle in integer nanometres."""
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, by):
        return Box(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)

    def contains(self, x, y):
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1


@dataclass
class Cell:
    """A built primitive: its layout, its ports and its SPICE subcircuit."""
    name: str
    library: gdstk.Library
    top: gdstk.Cell
    ports: list
    spice: str
    info: dict = field(default_factory=dict)

    def write(self, gds_path):
        gds_path = Path(gds_path)
        gds_path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(gds_path))
        gds_path.with_suffix(".spice").write_text(self.spice)
        return gds_path


class Drawing:
    """Shapes of one top cell, placed in nanometres on the kit's grid."""

    def __init__(self, name):
        self.grid = grid_nm()
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell(name)
        self.library.add(self.top)
        self.devices = {}

    def _check(self, *values):
        for value in values:
            if value % self.grid:
                raise LevelwakeError(f"internal: {value} nm is off the {self.grid} nm grid")

    def rect(self, name, box, purpose="drawing"):
        self._check(box.x0, box.y0, box.x1, box.y1)
        if box.width <= 0 or box.height <= 0:
            raise LevelwakeError(f"internal: empty {name} rectangle {box}")
        number, datatype = layer(name, purpose)
        self.top.add(gdstk.rectangle((box.x0 * NM, box.y0 * NM), (box.x1 * NM, box.y1 * NM),
                                     layer=number, datatype=datatype))

    def polygons(self, name, polygons, purpose="drawing"):
        number, datatype = layer(name, purpose)
        for polygon in polygons:
            polygon.layer, polygon.datatype = number, datatype
            self.top.add(polygon)

    def label(self, name, text, box):
        """A port: a pin shape over the metal and its text at the centre."""
        self.rect(name, box, "pin")
        number, datatype = layer(name, "text")
        x, y = box.centre
        self.top.add(gdstk.Label(text, (x * NM, y * NM), layer=number, texttype=datatype))

    def place(self, device, x, y):
        self._check(x, y)
        if device.name not in self.devices:
            self.devices[device.name] = device
            self.library.add(device)
        self.top.add(gdstk.Reference(device, (x * NM, y * NM)))

    def via(self, name, x, y, size):
        half = size // 2
        self.rect(name, Box(x - half, y - half, x - half + size, y - half + size))

    def contacts_along(self, box, size, pitch, space):
        """A row of contacts down the middle of a long thin box, from end to end, no wider apart than pitch."""
        along_x = box.width >= box.height
        length = box.width if along_x else box.height
        count = max(1, -(-(length - size) // pitch) + 1)

        # Keep every step on the grid and at least a contact and its space apart
        while count > 1 and (length - size) // (count - 1) < size + space + self.grid:
            count -= 1
        origin = box.x0 if along_x else box.y0
        if count == 1:
            positions = [origin + (length - size) // 2]
        else:
            positions = [origin + (index * (length - size)) // (count - 1) for index in range(count)]
        cx, cy = box.centre
        cx -= cx % self.grid
        cy -= cy % self.grid
        for position in positions:
            position -= position % self.grid
            if along_x:
                self.rect("Cont", Box(position, cy - size // 2, position + size, cy - size // 2 + size))
            else:
                self.rect("Cont", Box(cx - size // 2, position, cx - size // 2 + size, position + size))


CONTACT_PITCH = 360
CONTACT_INSET = 100


def contact_ring(drawing, outer, width):
    """Contacts all round a rectangular ring of diffusion."""
    size = round(rule("Cnt_a") * 1000)
    space = round(rule("Cnt_b") * 1000)

    # Start the side rows one contact space past the corner contacts of the top and bottom rows
    corner = width // 2 + size // 2 + CONTACT_PITCH - size
    for index, side in enumerate(ring_boxes(outer, width)):
        if index < 2:
            side = Box(side.x0 + CONTACT_INSET, side.y0, side.x1 - CONTACT_INSET, side.y1)
        else:
            side = Box(side.x0, outer.y0 + corner, side.x1, outer.y1 - corner)
        drawing.contacts_along(side, size, CONTACT_PITCH, space)


def tap_ring(drawing, inner, width, kind):
    """A contacted ring of p+ (ptap) or n+ in an n well (ntap) around a box; returns its outer box."""
    outer = inner.grown(width)
    for side in ring_boxes(outer, width):
        drawing.rect("Activ", side)
        drawing.rect("Metal1", side)
    contact_ring(drawing, outer, width)
    if kind == "ntap":
        drawing.rect("NWell", outer.grown(400))
    else:
        drawing.polygons("pSD", subtract(outer.grown(200), [inner.grown(-200)]))
    return outer


def trunk(drawing, metal, x, ys, width, reach, net):
    """A vertical trunk through a set of track heights, labelled as a port."""
    half = width // 2
    reach = max(half, reach)
    box = Box(x - half, min(ys) - reach, x + half, max(ys) + reach)
    drawing.rect(metal, box)
    drawing.label(metal, net, box)
    return box


def ring_boxes(outer, width):
    """The four sides of a rectangular ring, bottom and top running the full width."""
    return [Box(outer.x0, outer.y0, outer.x1, outer.y0 + width),
            Box(outer.x0, outer.y1 - width, outer.x1, outer.y1),
            Box(outer.x0, outer.y0 + width, outer.x0 + width, outer.y1 - width),
            Box(outer.x1 - width, outer.y0 + width, outer.x1, outer.y1 - width)]


def to_polygon(box):
    return gdstk.rectangle((box.x0 * NM, box.y0 * NM), (box.x1 * NM, box.y1 * NM))


def subtract(outer, holes):
    """Polygons of a rectangle less a set of rectangular holes."""
    if not holes:
        return [to_polygon(outer)]
    return gdstk.boolean(to_polygon(outer), [to_polygon(hole) for hole in holes], "not")
