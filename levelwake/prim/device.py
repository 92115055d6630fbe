"""Geometry of a kit device cell, read back from its GDS."""

from dataclasses import dataclass

import gdstk

from levelwake import LevelwakeError
from levelwake.kit import layer
from levelwake.prim.layout import Box


def _nm(value):
    return int(round(value * 1000))


def _box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return Box(_nm(x0), _nm(y0), _nm(x1), _nm(y1))


@dataclass
class Device:
    cell: gdstk.Cell
    extent: Box
    pins: dict
    shapes: dict

    def shape_at(self, name, x, y, purpose="drawing"):
        for polygon in self.shapes.get((name, purpose), []):
            if polygon.contain((x / 1000, y / 1000)):
                return _box(polygon)
        raise LevelwakeError(f"device {self.cell.name} has no {name} shape at ({x}, {y}) nm")

    def bbox(self, name, purpose="drawing"):
        polygons = self.shapes.get((name, purpose), [])
        if not polygons:
            raise LevelwakeError(f"device {self.cell.name} has no {name}.{purpose} shape")
        boxes = [_box(polygon) for polygon in polygons]
        return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                   max(b.x1 for b in boxes), max(b.y1 for b in boxes))


def read_device(gds_path, cell_name, pin_layers):
    """Load a device cell and find its pin boxes from the kit's TEXT labels."""
    library = gdstk.read_gds(str(gds_path))
    cells = [cell for cell in library.cells if cell.name == cell_name]
    if not cells:
        raise LevelwakeError(f"{gds_path} holds no cell {cell_name}")
    cell = cells[0]

    shapes = {}
    by_number = {}
    for name, purposes in (("Activ", ("drawing",)), ("Metal1", ("drawing", "pin")),
                           ("Metal2", ("drawing", "pin")), ("TRANS", ("drawing",)), ("pSD", ("drawing",))):
        for purpose in purposes:
            by_number[layer(name, purpose)] = (name, purpose)
    for polygon in cell.polygons:
        key = by_number.get((polygon.layer, polygon.datatype))
        if key:
            shapes.setdefault(key, []).append(polygon)

    # Pins from the PCell's own text labels
    text_layer = layer("TEXT")
    pins = {}
    for label in cell.labels:
        if (label.layer, label.texttype) != text_layer or label.text not in pin_layers:
            continue
        x, y = _nm(label.origin[0]), _nm(label.origin[1])
        pins[label.text] = Device(cell, None, {}, shapes).shape_at(pin_layers[label.text], x, y, "pin")
    missing = sorted(set(pin_layers) - set(pins))
    if missing:
        raise LevelwakeError(f"device {cell_name} has no pin {', '.join(missing)}")

    (x0, y0), (x1, y1) = cell.bounding_box()
    return Device(cell, Box(_nm(x0), _nm(y0), _nm(x1), _nm(y1)), pins, shapes)
