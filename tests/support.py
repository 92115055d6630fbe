"""Helpers shared by the tests."""

import subprocess
import sys

import klayout.db as kdb

from levelwake.kit import layer


def items(report):
    return {item for item, _ in report.misses}


def spice_lines(text):
    """The lines of a SPICE text without comments, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def spice_devices(spice):
    return [line.split() for line in spice.splitlines() if line[:1].upper() == "X"]


def run_command(*arguments, cwd):
    command = [sys.executable, "-m", "levelwake.check", *map(str, arguments)]
    print(" ".join(command), flush=True)
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)


def edit(source, target, change):
    """Read a GDS, let change(layout, top) alter it, and write it to target."""
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    change(layout, top)
    layout.write(str(target))
    return target


def index(layout, name, purpose="drawing"):
    return layout.layer(*layer(name, purpose))


def reference_at(top, x, y):
    found = [instance for instance in top.each_inst() if (instance.trans.disp.x, instance.trans.disp.y) == (x, y)]
    assert len(found) == 1, (x, y)
    return found[0]


def shape_counts(path, names):
    """Shapes of the flattened layout on each named drawing layer."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    counts = {}
    for name in names:
        counts[name] = sum(1 for _ in top.begin_shapes_rec(index(layout, name)).each())
    return counts


def port_labels(path):
    """Port texts of the top cell on every metal's pin and text purposes."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    texts = set()
    for layer_index in layout.layer_indexes():
        for shape in top.shapes(layer_index).each(kdb.Shapes.STexts):
            texts.add(shape.text.string)
    return texts
