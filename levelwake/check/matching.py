"""Matching check of a built primitive, from its drawn geometry alone."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from levelwake import LevelwakeError
from levelwake.kit import layer, rule

CONDUCTORS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "TopVia1", "TopMetal1"]
LABELLED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
GUARDS = ("ptap", "ntap")


@dataclass
class Device:
    kind: str
    x: float
    y: float
    terminals: dict
    low: float = 0.0
    high: float = 0.0
    group: str = ""


@dataclass
class Report:
    lines: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    def say(self, text):
        self.lines.append(text)
        print(text, flush=True)

    def miss(self, item, text):
        self.misses.append((item, text))
        self.say(f"MISS {item}: {text}")


def _load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise LevelwakeError(f"{path} does not exist")
    if path.stat().st_size == 0:
        raise LevelwakeError(f"{path} is empty")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LevelwakeError(f"cannot read {path} as GDS: {str(error).splitlines()[0]}") from None

    # An array placed in a block is checked as its own cell, with the labels of that cell
    if cell is not None:
        found = layout.cell(cell) if layout.has_cell(cell) else None
        if found is None:
            raise LevelwakeError(f"{path} holds no cell {cell}")
        return layout, found
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LevelwakeError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


class Geometry:
    """A flat copy of the layout with its metal connectivity and port labels."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.ports = self._labels()
        self.top.flatten(True)
        self.regions = {}
        self.netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.metal = {}
        for name in CONDUCTORS:
            self.metal[name] = self.netlist.make_layer(self._index(name), name)
            self.netlist.connect(self.metal[name])
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            self.netlist.connect(self.metal[lower], self.metal[upper])

        # Diffusion split by the gates, and gate poly, both reach Metal1 through contacts
        # A resistor body is no conductor, so its two ends stay apart
        gate_poly = self.netlist.make_layer(self._index("GatPoly"), "gate_poly")
        body = self.netlist.make_layer(self._index("PolyRes"), "resistor_body")
        poly = gate_poly - body
        self.netlist.register(poly, "poly")
        contact = self.netlist.make_layer(self._index("Cont"), "contact")
        diffusion = self.netlist.make_layer(self._index("Activ"), "activ") - gate_poly
        self.netlist.register(diffusion, "diffusion")
        self.metal["GatPoly"] = self.metal["poly"] = poly
        self.metal["diffusion"] = diffusion
        for conductor in (poly, contact, diffusion):
            self.netlist.connect(conductor)
        for conductor in (poly, diffusion, self.metal["Metal1"]):
            self.netlist.connect(contact, conductor)
        self.netlist.extract_netlist()
        self.port_of = {}
        for name, (metal, x, y) in self.ports.items():
            net = self.net(metal, x, y)
            if net is None:
                raise LevelwakeError(f"port label {name} at ({x:.3f}, {y:.3f}) um lies on no {metal}")
            if net in self.port_of:
                raise LevelwakeError(f"ports {self.port_of[net]} and {name} are on one net")
            self.port_of[net] = name

    def _index(self, name, purpose="drawing"):
        number, datatype = layer(name, purpose)
        return self.layout.layer(number, datatype)

    def _labels(self):
        ports = {}
        for metal in LABELLED:
            for purpose in ("text", "pin"):
                shapes = self.top.shapes(self._index(metal, purpose))
                for shape in shapes.each(kdb.Shapes.STexts):
                    text = shape.text
                    if text.string in ports:
                        raise LevelwakeError(f"port {text.string} is labelled twice")
                    ports[text.string] = (metal, text.x * self.layout.dbu, text.y * self.layout.dbu)
        if not ports:
            raise LevelwakeError("the top cell has no port label on metal")
        return ports

    def region(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self.regions:
            self.regions[key] = kdb.Region(self.top.begin_shapes_rec(self._index(name, purpose))).merged()
        return self.regions[key]

    def net(self, metal, x, y):
        found = self.netlist.probe_net(self.metal[metal], kdb.DPoint(x, y))
        return found.cluster_id if found is not None else None

    def port(self, metal, x, y):
        net = self.net(metal, x, y)
        if net is None:
            return "(no metal)"
        return self.port_of.get(net, f"(net {net})")


def _nets(value):
    """A terminal's net, or its nets joined where the terminal has two ends."""
    return " and ".join(sorted(set(value))) if isinstance(value, tuple) else value


def _centre(box, dbu):
    return ((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)


def find_npn(geometry):
    """Each TRANS region with emitter windows is one npn13G2 unit."""
    dbu = geometry.dbu
    emitters = geometry.region("EmWind")
    contacts = kdb.Region(geometry.top.begin_shapes_rec(geometry._index("Cont")))
    activ = geometry.region("Activ")
    devices = []
    for polygon in geometry.region("TRANS").each():
        area = kdb.Region(polygon)
        windows = list(emitters.inside(area).each())
        if not windows:
            continue
        inner = contacts.inside(area)
        terminals = {"e": set(), "c": set(), "b": set()}
        for window in windows:
            terminals["e"].add(geometry.port("Metal1", *_centre(window.bbox(), dbu)))
        for contact in inner.interacting(activ).each():
            terminals["c"].add(geometry.port("Metal1", *_centre(contact.bbox(), dbu)))
        for contact in inner.not_interacting(activ).each():
            terminals["b"].add(geometry.port("Metal1", *_centre(contact.bbox(), dbu)))
        x = sum(_centre(window.bbox(), dbu)[0] for window in windows) / len(windows)
        y = sum(_centre(window.bbox(), dbu)[1] for window in windows) / len(windows)
        found = {name: (sorted(nets)[0] if len(nets) == 1 else "(split: " + ", ".join(sorted(nets)) + ")")
                 if nets else "(none)" for name, nets in terminals.items()}
        box = polygon.bbox()
        devices.append(Device("npn13G2", x, y, found, box.bottom * dbu, box.top * dbu))
    return devices


def find_mos(geometry):
    """Each piece of gate poly over diffusion is one MOS unit."""
    dbu = geometry.dbu
    poly = geometry.region("GatPoly")
    activ = geometry.region("Activ")
    diffusion = (activ - poly).merged()
    devices = []
    for channel in (poly & activ).each():
        x, y = _centre(channel.bbox(), dbu)
        sides = diffusion.interacting(kdb.Region(channel))
        nets = set()
        for side in sides.each():
            # Probe a point well inside the diffusion, away from the gate edge
            inside = kdb.Region(side).sized(-int(round(0.02 / dbu)))
            point = next(inside.each()).bbox().center() if not inside.is_empty() else side.bbox().center()
            nets.add(geometry.port("diffusion", point.x * dbu, point.y * dbu))
        gate = geometry.port("GatPoly", x, y)
        box = channel.bbox()
        devices.append(Device("mos", x, y, {"g": gate, "sd": tuple(sorted(nets))}, box.bottom * dbu, box.top * dbu))
    return devices


def find_mim(geometry):
    """Each MIM plate is one capacitor unit, its top plate on TopMetal1 and its bottom on Metal5."""
    devices = []
    for plate in geometry.region("MIM").each():
        x, y = _centre(plate.bbox(), geometry.dbu)
        terminals = {"top": geometry.port("TopMetal1", x, y), "bottom": geometry.port("Metal5", x, y)}
        box = plate.bbox()
        devices.append(Device("mim", x, y, terminals, box.bottom * geometry.dbu, box.top * geometry.dbu))
    return devices


def find_bars(geometry):
    """Each resistor body (PolyRes) is one unit, with the nets of the poly at its two ends."""
    dbu = geometry.dbu
    bodies = geometry.region("PolyRes")
    ends = (geometry.region("GatPoly") - bodies).merged()
    devices = []
    for body in bodies.each():
        x, y = _centre(body.bbox(), dbu)
        nets = []
        for end in ends.interacting(kdb.Region(body)).each():
            point = end.bbox().center()
            nets.append(geometry.port("poly", point.x * dbu, point.y * dbu))
        box = body.bbox()
        devices.append(Device("bar", x, y, {"ends": tuple(sorted(nets))}, box.bottom * dbu, box.top * dbu))
    return devices


def _group_chains(devices, tie):
    """Units joined in series through unlabelled nets form one resistor; its two ports name its group."""
    parent = list(range(len(devices)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    by_net = {}
    for index, device in enumerate(devices):
        for net in device.terminals["ends"]:
            if net.startswith("("):
                by_net.setdefault(net, []).append(index)
    for members in by_net.values():
        for other in members[1:]:
            parent[root(other)] = root(members[0])
    ports = {}
    for index, device in enumerate(devices):
        ports.setdefault(root(index), set()).update(net for net in device.terminals["ends"] if not net.startswith("("))
    for index, device in enumerate(devices):
        ends = device.terminals["ends"]
        found = sorted(ports[root(index)])
        if len(ends) == 2 and set(ends) == {tie}:
            device.group = "dummy"
        elif len(ends) == 2 and len(found) == 2 and found[0][:-1] == found[1][:-1] and \
                [name[-1] for name in found] == ["1", "2"] and found[0][:-1] in "abcdefgh":
            device.group = found[0][:-1].upper()
        else:
            device.group = "unassigned"


def assign_groups(devices, tie):
    """Group of each unit from the ports its terminals reach."""
    for device in devices:
        nets = device.terminals
        if device.kind == "bar":
            continue
        flat = set(nets["sd"]) | {nets["g"]} if device.kind == "mos" else set(nets.values())
        if flat == {tie}:
            device.group = "dummy"
        elif device.kind == "mim":
            top, bottom = nets["top"], nets["bottom"]
            same = len(top) == 2 and top[:1] == bottom[:1] and top[1:] == "1" and bottom[1:] == "2"
            device.group = top[0].upper() if same and top[0] in "abcdefgh" else "unassigned"
        elif device.kind == "mos":
            drains = [net for net in nets["sd"] if net != "s"]
            ok = nets["g"] == "g" and len(nets["sd"]) == 2 and "s" in nets["sd"] and len(drains) == 1
            index = drains[0][1:] if ok and drains[0][:1] == "d" else ""
            device.group = "ABCDEFGH"[int(index)] if index.isdigit() and int(index) < 8 else "unassigned"
        else:
            suffixes = {net[1:] if net[:1] == terminal else None for terminal, net in nets.items()}
            device.group = suffixes.pop().upper() if len(suffixes) == 1 and None not in suffixes else "unassigned"
    bars = [device for device in devices if device.kind == "bar"]
    if bars:
        _group_chains(bars, tie)


def rows_of(devices):
    """Devices whose outlines share some height, in rows from the bottom."""
    rows = []
    for device in sorted(devices, key=lambda d: (d.y, d.x)):
        if rows and device.low < min(member.high for member in rows[-1]):
            rows[-1].append(device)
        else:
            rows.append([device])
    return [sorted(row, key=lambda d: d.x) for row in rows]


def check_centroids(report, devices, step):
    groups = sorted({d.group for d in devices} - {"dummy", "unassigned"})
    if len(groups) < 2:
        report.miss("centroid", f"found {len(groups)} matched group ({', '.join(groups) or 'none'}), need two or more")
        return
    centroids = {}
    for group in groups:
        members = [d for d in devices if d.group == group]
        centroids[group] = (sum(d.x for d in members) / len(members), sum(d.y for d in members) / len(members))
        report.say(f"centroid {group}: ({centroids[group][0]:.4f}, {centroids[group][1]:.4f}) um "
                   f"from {len(members)} units")
    first = groups[0]
    for group in groups[1:]:
        dx = centroids[group][0] - centroids[first][0]
        dy = centroids[group][1] - centroids[first][1]
        # Compare in whole nanometres so that float noise cannot tip a one-step case
        if round(abs(dx) * 1000) > round(step * 1000) or round(abs(dy) * 1000) > round(step * 1000):
            report.miss("centroid", f"{group} is off {first} by ({dx:+.4f}, {dy:+.4f}) um, "
                                    f"more than one grid step ({step} um)")
        else:
            report.say(f"centroid: {group} on {first} within ({dx:+.4f}, {dy:+.4f}) um")


def check_dummies(report, devices, dummies, tie, ring=False):
    """Tied dummies at both ends of every row, and with ring=True also the whole first and last rows."""
    rows = rows_of(devices)
    for index, row in enumerate(rows):
        label = f"row {index} (y = {row[0].y:.3f} um)"
        outer = ring and (index < dummies or index >= len(rows) - dummies)
        if outer:
            ends, inner = [("whole", row)], []
        elif len(row) < 2 * dummies + 1:
            report.miss("dummy", f"{label} has {len(row)} devices, too few for {dummies} dummies at each end")
            continue
        else:
            ends = [("left", row[:dummies]), ("right", row[len(row) - dummies:])]
            inner = row[dummies:len(row) - dummies]
        before = len(report.misses)
        for end, members in ends:
            for device in members:
                if device.group != "dummy":
                    untied = [f"{name} on {_nets(net)}" for name, net in device.terminals.items()
                              if _nets(net) != tie]
                    report.miss("dummy", f"{label}, {end}: the device at ({device.x:.3f}, {device.y:.3f}) um "
                                         f"is no tied dummy ({', '.join(untied)})")
        extra = [device for device in inner if device.group == "dummy"]
        if extra:
            report.miss("dummy", f"{label} has {len(extra)} tied device(s) inside the row, not only at its ends")
        if len(report.misses) == before:
            if outer:
                report.say(f"dummy: {label} is a dummy row of {len(row)}, every one tied")
            else:
                report.say(f"dummy: {label} has {dummies} tied dummy at each end and {len(inner)} units")


def _loop_around(region, devices_region):
    """The merged polygons of a region that hold a hole enclosing every device."""
    loops = []
    for polygon in region.merged().each():
        for hole_index in range(polygon.holes()):
            hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole_index))))
            if (devices_region - hole).is_empty():
                loops.append(polygon)
    return loops


def check_ring(report, geometry, devices, net, guard):
    dbu = geometry.dbu
    devices_region = kdb.Region()
    for device in devices:
        devices_region.insert(kdb.Box(kdb.DBox(device.x - 0.1, device.y - 0.1, device.x + 0.1, device.y + 0.1)
                                      .to_itype(dbu)))
    loops = _loop_around(geometry.region("Activ"), devices_region)
    if not loops:
        report.miss("ring", f"no closed loop of diffusion surrounds the {len(devices)} devices")
        return
    for loop in loops:
        _check_one_ring(report, geometry, kdb.Region(loop), devices_region, net, guard)


def _check_one_ring(report, geometry, ring, devices_region, net, guard):
    dbu = geometry.dbu

    # Grow each contact by half the kit's contact space, so a missing contact breaks the loop
    reach = int(round(rule("Cnt_b") / dbu))
    contacts = kdb.Region(geometry.top.begin_shapes_rec(geometry._index("Cont"))) & ring
    problems = []
    if not _loop_around(contacts.sized(reach) & ring, devices_region):
        problems.append("its contacts leave a gap")
    if not _loop_around(geometry.region("Metal1") & ring, devices_region):
        problems.append("its Metal1 does not run all round")
    if guard == "ptap" and not (ring - geometry.region("pSD")).is_empty():
        problems.append("part of it is not p+ (outside pSD)")
    if guard == "ntap" and not (ring & geometry.region("pSD")).is_empty():
        problems.append("part of it is not n+ (inside pSD)")
    if guard == "ntap" and not (ring - geometry.region("NWell")).is_empty():
        problems.append("part of it lies outside the n well")
    nets = set()
    for contact in contacts.each():
        nets.add(geometry.port("Metal1", *_centre(contact.bbox(), dbu)))
    if nets != {net}:
        problems.append(f"its contacts are on {', '.join(sorted(nets)) or 'nothing'}, not {net}")
    box = ring.bbox()
    where = f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"
    if problems:
        report.miss("ring", f"the guard ring at {where}: " + "; ".join(problems))
    else:
        kind = "p+" if guard == "ptap" else "n+"
        report.say(f"ring: closed {kind} loop at {where}, contacts and Metal1 all round, on {net}")


def check_no_diffusion(report, geometry, kind):
    """An array asked for with no ring must hold no diffusion at all, so that it can sit over other devices."""
    if kind != "MIM":
        report.miss("ring", f"no ring was asked for, which only a MIM array may do, and this is a {kind} array")
        return
    found = [name for name in ("Activ", "pSD", "nSD") if not geometry.region(name).is_empty()]
    if found:
        report.miss("ring", "no ring was asked for, but the array holds " + ", ".join(found))
    else:
        report.say("ring: none asked for, and no Activ, pSD or nSD in the array")


def check(path, dummies, guard="ptap", cell=None):
    """Run the matching check on one GDS; returns the report, whose misses are empty on a pass.

    guard is the ring that the call asked for: "ptap", "ntap", or None for an array drawn with no ring.
    cell names the array's cell where the GDS holds it inside a block.
    """
    if guard is not None and not (isinstance(guard, str) and guard in GUARDS):
        raise LevelwakeError(f"guard must be 'ptap', 'ntap' or None (no ring asked for), not {guard!r}")
    report = Report()
    layout, top = _load(path, cell)
    report.say(f"levelwake.check: {path} ({'cell' if cell else 'top cell'} {top.name})")
    geometry = Geometry(layout, top)
    report.say("ports: " + " ".join(sorted(geometry.ports)))
    step = rule("grid")

    # Dummies tie to sub in an HBT array and to s in a mirror, whose ring is its body b
    found = {"npn13G2": find_npn(geometry), "MOS": find_mos(geometry), "MIM": find_mim(geometry),
             "resistor": find_bars(geometry)}
    kinds = [kind for kind, units in found.items() if units]
    if len(kinds) > 1:
        raise LevelwakeError("found " + " and ".join(f"{len(found[kind])} {kind}" for kind in kinds)
                             + " units; an array holds one kind")
    if not kinds:
        raise LevelwakeError("no device found: no npn13G2 (TRANS with an emitter window), no MOS channel, "
                             "no MIM plate and no resistor body")
    kind = kinds[0]
    devices = found[kind]
    tie, ring_net = ("s", "b") if kind == "MOS" else ("sub", "sub")
    for port in sorted({tie, ring_net}):
        if port not in geometry.ports:
            raise LevelwakeError(f"the top cell has no {port} port label")
    assign_groups(devices, tie)
    counts = {}
    for device in devices:
        counts[device.group] = counts.get(device.group, 0) + 1
    report.say(f"devices: {len(devices)} {kind} (" + ", ".join(f"{g} {n}" for g, n in sorted(counts.items())) + ")")
    for device in devices:
        if device.group == "unassigned":
            wiring = ", ".join(f"{name} on {_nets(net)}" for name, net in device.terminals.items())
            report.miss("device", f"the device at ({device.x:.3f}, {device.y:.3f}) um belongs to no group ({wiring})")

    check_centroids(report, devices, step)
    check_dummies(report, devices, dummies, tie, ring=kind == "MIM")
    if guard is None:
        check_no_diffusion(report, geometry, kind)
    else:
        check_ring(report, geometry, devices, ring_net, guard)
    report.say("FAIL: " + ", ".join(sorted({item for item, _ in report.misses})) if report.misses else "PASS")
    return report
