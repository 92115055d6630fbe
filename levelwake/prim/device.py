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
    strips: tuple = ()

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


LAYERS = (("Activ", ("drawing",)), ("GatPoly", ("drawing",)), ("Metal1", ("drawing", "pin")),
          ("Metal2", ("drawing", "pin")), ("TRANS", ("drawing",)), ("pSD", ("drawing",)), ("NWell", ("drawing",)),
          ("MIM", ("drawing",)), ("Metal5", ("drawing",)), ("TopMetal1", ("drawing",)))


def _load(gds_path, cell_name):
    library = gdstk.read_gds(str(gds_path))
    cells = [cell for cell in library.cells if cell.name == cell_name]
    if not cells:
        raise LevelwakeError(f"{gds_path} holds no cell {cell_name}")
    cell = cells[0]
    by_number = {}
    for name, purposes in LAYERS:
        for purpose in purposes:
            by_number[layer(name, purpose)] = (name, purpose)
    shapes = {}
    for polygon in cell.polygons:
        key = by_number.get((polygon.layer, polygon.datatype))
        if key:
            shapes.setdefault(key, []).append(polygon)
    (x0, y0), (x1, y1) = cell.bounding_box()
    return cell, shapes, Box(_nm(x0), _nm(y0), _nm(x1), _nm(y1))


def read_mos(gds_path, cell_name):
    """Load a one-finger MOS cell; its Metal1 strips, left to right, are source and drain."""
    cell, shapes, extent = _load(gds_path, cell_name)
    strips = sorted({(b.x0, b.y0, b.x1, b.y1) for b in map(_box, shapes.get(("Metal1", "drawing"), []))})
    if len(strips) != 2:
        raise LevelwakeError(f"device {cell_name} has {len(strips)} Metal1 strips, not a source and a drain")
    return Device(cell, extent, {}, shapes, tuple(Box(*strip) for strip in strips))


def read_mim(gds_path, cell_name):
    """Load a MIM cell: its MIM, Metal5 bottom plate and TopMetal1 top plate."""
    cell, shapes, extent = _load(gds_path, cell_name)
    for name in ("MIM", "Metal5", "TopMetal1"):
        if len(shapes.get((name, "drawing"), [])) != 1:
            raise LevelwakeError(f"device {cell_name} has no single {name} plate")
    return Device(cell, extent, {}, shapes)


def read_bar(gds_path, cell_name):
    """Load a straight resistor cell; its Metal1 heads, bottom then top."""
    cell, shapes, extent = _load(gds_path, cell_name)
    heads = sorted({(b.y0, b.x0, b.x1, b.y1) for b in map(_box, shapes.get(("Metal1", "drawing"), []))})
    if len(heads) != 2:
        raise LevelwakeError(f"device {cell_name} has {len(heads)} Metal1 heads, not two")
    return Device(cell, extent, {}, shapes, tuple(Box(x0, y0, x1, y1) for y0, x0, x1, y1 in heads))


def read_device(gds_path, cell_name, pin_layers):
    """Load a device cell and find its pin boxes from the kit's TEXT labels."""
    cell, shapes, extent = _load(gds_path, cell_name)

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

    return Device(cell, extent, pins, shapes)
