"""Tests of the layout of wur."""

import gdstk
import pytest

from levelwake import LevelwakeError
from levelwake.blocks import wur, wur_layout
from levelwake.blocks.wur_layout import Block, Part, is_free, mim_sizes, place_parts, port_rows
from levelwake.kit import layer, rule
from levelwake.prim import res_array
from levelwake.prim.layout import NM, Box

MIM_LINES = [
    "Xcf e vss cap_cmim w=73u l=73u",
    "Xcxd cxd vss cap_cmim w=25u l=64u",
    "Xcxr cxr vss cap_cmim w=25u l=64u",
    "Xcg g vss cap_cmim w=2u l=2u",
    "Xcgb gb vss cap_cmim w=10u l=40u",
    "Xcout out vss cap_cmim w=3.7u l=3.7u",
]

# Resistor arrays small enough for the strip, for a look at the wiring while the real ones do not fit
STAND_INS = {
    "wur_rb": (res_array, {"model": "rhigh", "units": 16, "pattern": "ABBA" * 4, "dummies": 2, "w": "0.5u",
                           "l": "5u"}),
    "wur_rref": (res_array, {"model": "rhigh", "units": 16, "pattern": "ABBA" * 4, "dummies": 2, "w": "0.5u",
                             "l": "20u"}),
}


def netlist(lines):
    return "\n".join(["* test block", ".subckt wur rf out br vdd vss", "Xm1 n n vss vss sg13_lv_nmos w=2u l=8u ng=1"]
                     + lines + [".ends", ".end"]) + "\n"


def outline(name, width, height, metal=None):
    """A part whose outline is one rectangle, with Metal4 shapes where asked."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (width * NM, height * NM), layer=0, datatype=0))
    number, datatype = layer("Metal4")
    for box in metal or []:
        cell.add(gdstk.rectangle((box.x0 * NM, box.y0 * NM), (box.x1 * NM, box.y1 * NM), layer=number,
                                 datatype=datatype))
    return Part(name, cell)


# Sizes of the single MIMs from the netlist

def test_mim_sizes():
    print("read the MIM sizes of a netlist", flush=True)
    sizes = mim_sizes(netlist(MIM_LINES))
    assert sizes == {"cf": (73000, 73000), "cxd": (25000, 64000), "cxr": (25000, 64000), "cg": (2000, 2000),
                     "cgb": (10000, 40000), "cout": (3700, 3700)}


@pytest.mark.parametrize("text, message", [
    (netlist(MIM_LINES[1:]), "no cap_cmim cf"),
    (netlist(MIM_LINES).replace("w=73u", "w=73"), "cannot read w and l"),
    (netlist(MIM_LINES).replace("l=64u", "l=sixty"), "cannot read w and l"),
    (netlist(MIM_LINES).replace(".subckt wur ", ".subckt other "), "no .subckt wur"),
    ("", "no .subckt wur"),
])
def test_mim_sizes_refused(text, message):
    print(f"expect: {message}", flush=True)
    with pytest.raises(LevelwakeError, match=message):
        mim_sizes(text)


def test_mim_sizes_stop_at_ends():
    print("a MIM after .ends belongs to another subcircuit", flush=True)
    text = netlist(MIM_LINES[1:]) + ".subckt other a b\n" + MIM_LINES[0] + "\n.ends\n"
    with pytest.raises(LevelwakeError, match="no cap_cmim cf"):
        mim_sizes(text)


# Placement in the strip

REGION = Box(0, 0, 100000, 50000)


def test_free_at_the_edges():
    print("a part fits flush with the region, and not 5 nm past it", flush=True)
    part = outline("part", 40000, 20000)
    assert is_free(part, 0, 0, {}, [], REGION)
    assert is_free(part, 60000, 30000, {}, [], REGION)
    assert not is_free(part, 60005, 0, {}, [], REGION)
    assert not is_free(part, 0, -5, {}, [], REGION)


def test_free_of_placed_parts():
    print("a part keeps exactly PART_CLEAR from a placed one", flush=True)
    part = outline("part", 10000, 10000)
    placed = [Box(0, 0, 10000, 10000)]
    assert is_free(part, 10000 + wur_layout.PART_CLEAR, 0, {}, placed, REGION)
    assert not is_free(part, 10000 + wur_layout.PART_CLEAR - 5, 0, {}, placed, REGION)


def test_free_of_metal():
    print("a part's Metal4 keeps exactly METAL_CLEAR from blocked Metal4", flush=True)
    part = outline("part", 10000, 10000, [Box(0, 4000, 10000, 4300)])
    part.metal = {"Metal4": part.rects("Metal4")}
    blocked = {"Metal4": [Box(0, 5000, 100000, 5300)]}
    clear = wur_layout.METAL_CLEAR
    assert is_free(part, 20000, 5300 + clear - 4000, blocked, [], REGION)
    assert not is_free(part, 20000, 5300 + clear - 5 - 4000, blocked, [], REGION)
    assert is_free(part, 20000, 5000 - clear - 4300, blocked, [], REGION)


def test_place_lowest_first():
    print("the lowest spot wins over the leftmost, whichever part comes first", flush=True)
    for order in (("wide", "narrow"), ("narrow", "wide")):
        parts = {"wide": outline("wide", 70000, 20000), "narrow": outline("narrow", 20000, 20000)}
        left_out = place_parts([parts[name] for name in order], {}, REGION)
        assert left_out == []
        first, second = parts[order[0]], parts[order[1]]
        assert (first.dx, first.dy) == (0, 0)
        assert second.dy == 0 and second.dx >= first.extent.x1 + wur_layout.PART_CLEAR


def test_place_left_out():
    print("a part 5 nm too wide for the region is left out, and the next still placed", flush=True)
    parts = [outline("wide", 100005, 10000), outline("small", 10000, 10000)]
    left_out = place_parts(parts, {}, REGION)
    assert [part.name for part in left_out] == ["wide"]
    assert (parts[1].dx, parts[1].dy) == (0, 0)


def test_port_rows_reach_both_edges():
    print("a port row keeps exactly METAL_CLEAR from a track far to either side of its part", flush=True)
    part = outline("part", 10000, 10000, [Box(0, 4000, 1000, 4300)])
    number, datatype = layer("Metal4", "pin")
    part.cell.add(gdstk.rectangle((0, 4000 * NM), (1000 * NM, 4300 * NM), layer=number, datatype=datatype))
    number, datatype = layer("Metal4", "text")
    part.cell.add(gdstk.Label("a1", (500 * NM, 4150 * NM), layer=number, texttype=datatype))
    part.metal = {"Metal4": part.rects("Metal4") + port_rows(part)}
    clear = wur_layout.METAL_CLEAR
    for track in (Box(0, 5000, 5000, 5300), Box(95000, 5000, 100000, 5300)):
        blocked = {"Metal4": [track]}
        assert is_free(part, 40000, 5300 + clear - 4000, blocked, [], REGION), track
        assert not is_free(part, 40000, 5300 + clear - 5 - 4000, blocked, [], REGION), track
        assert not is_free(part, 40000, 5000 - 4000, blocked, [], REGION), track


def test_place_over_metal():
    print("a part with Metal4 steps over a blocked track", flush=True)
    part = outline("part", 10000, 10000, [Box(0, 0, 10000, 300)])
    blocked = {"Metal4": [Box(0, 0, 100000, 300)]}
    assert place_parts([part], blocked, REGION) == []
    assert part.dy >= 300 + wur_layout.METAL_CLEAR


# Drawing

def test_wire_and_grid():
    print("a bent wire and an off-grid rectangle are refused", flush=True)
    block = Block("test")
    block.wire("Metal2", 0, 0, 1000, 0)
    with pytest.raises(LevelwakeError, match="not straight"):
        block.wire("Metal2", 0, 0, 1000, 1000)
    with pytest.raises(LevelwakeError, match="off the grid"):
        block.rect("Metal2", Box(0, 0, 1002, 300))
    with pytest.raises(LevelwakeError, match="empty"):
        block.rect("Metal2", Box(0, 0, 0, 300))


# The block

@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    """The block with smaller resistor arrays, which the strip holds."""
    run_dir = tmp_path_factory.mktemp("wur_layout")
    with pytest.MonkeyPatch.context() as patch:
        for key, value in STAND_INS.items():
            patch.setitem(wur.PRIMITIVES, key, value)
        print(f"build wur with stand-in resistor arrays in {run_dir}", flush=True)
        cell = wur_layout.build_wur(run_dir=run_dir)
    return cell, cell.write(run_dir / "wur.gds")


def labels(gds):
    library = gdstk.read_gds(str(gds))
    top = [cell for cell in library.top_level() if cell.name == "wur"][0]
    found = {}
    for label in top.labels:
        found[label.text] = (label.layer, round(label.origin[0] * 1000), round(label.origin[1] * 1000))
    return top, found


def test_block_outline(stand_in):
    cell, gds = stand_in
    print(f"outline {cell.info['width_um']} um by {cell.info['height_um']} um", flush=True)
    assert cell.info["width_um"] <= 150 and cell.info["height_um"] <= 150
    assert cell.info["left_out"] == []
    assert set(cell.info["parts"]) >= {"wur_pair", "wur_cc", "cf", "cxd", "cxr", "cgb", "cg", "cout", "wur_core",
                                       "wur_rb", "wur_rref", "wur_mirror"}


def test_block_labels(stand_in):
    cell, gds = stand_in
    top, found = labels(gds)
    print("labels: " + " ".join(sorted(found)), flush=True)
    assert set(found) == {"rf", "out", "br", "vdd", "vss", "bd", "e", "cd", "cr"}
    metals = {layer(name, "text")[0] for name in ("Metal1", "Metal2", "Metal3", "Metal4")}
    assert all(number in metals for number, _, _ in found.values())

    # Each port's pin touches the outline
    extent = wur_layout._box(top)
    for name in ("rf", "out", "br", "vdd", "vss"):
        number, x, y = found[name]
        pins = [wur_layout._box(shape) for shape in top.polygons
                if (shape.layer, shape.datatype) == (number, layer("Metal1", "pin")[1]) and
                wur_layout._box(shape).contains(x, y)]
        assert pins, name
        assert any(pin.x0 <= extent.x0 or pin.x1 >= extent.x1 or pin.y0 <= extent.y0 + 500 or pin.y1 >= extent.y1
                   for pin in pins), name


def test_block_parts_apart(stand_in):
    cell, gds = stand_in
    print("no two device-level parts overlap, and wur_cc stays off the pair's tracks", flush=True)
    parts = cell.info["parts"]
    devices = ["wur_pair", "wur_core", "wur_rb", "wur_rref", "wur_mirror"]
    for index, first in enumerate(devices):
        for second in devices[index + 1:]:
            a, b = Box(*parts[first][:2], parts[first][0] + parts[first][2], parts[first][1] + parts[first][3]), \
                Box(*parts[second][:2], parts[second][0] + parts[second][2], parts[second][1] + parts[second][3])
            assert not wur_layout._overlap(a, b, 0), (first, second)
    pair_top = parts["wur_pair"][1] + parts["wur_pair"][3]
    assert parts["wur_cc"][1] >= pair_top


def test_block_netlist(stand_in):
    cell, gds = stand_in
    print("the netlist beside the GDS is the block's, with the stand-ins", flush=True)
    text = gds.with_suffix(".spice").read_text()
    assert text == cell.spice
    assert ".subckt wur rf out br vdd vss" in text
    assert ".subckt wur_rb" in text and ".subckt wur_cc" not in text


@pytest.fixture(scope="module")
def full(tmp_path_factory):
    """The block with the primitives as wur.py sizes them."""
    run_dir = tmp_path_factory.mktemp("wur_full")
    print(f"build wur in {run_dir}", flush=True)
    cell = wur_layout.build_wur(run_dir=run_dir)
    return cell, cell.write(run_dir / "wur.gds")


def port_row_crowding(gds):
    """Metal4 shapes that come within Mn_e of a resistor's port row, other than the row's own pieces."""
    library = gdstk.read_gds(str(gds))
    top = [cell for cell in library.top_level() if cell.name == "wur"][0]
    number, datatype = layer("Metal4")
    drawn = [wur_layout._box(shape) for shape in top.polygons if (shape.layer, shape.datatype) == (number, datatype)]
    placed = []
    spans = {}
    for reference in top.references:
        dx, dy = round(reference.origin[0] * 1000), round(reference.origin[1] * 1000)
        for shape in reference.cell.get_polygons(layer=number, datatype=datatype):
            placed.append(wur_layout._box(shape).moved(dx, dy))
        if reference.cell.name in ("wur_rb", "wur_rref"):
            for metal, box in Part(reference.cell.name, reference.cell, dx, dy).pins().values():
                if metal == "Metal4":
                    spans[(box.y0, box.y1)] = reference.cell.name
    if len(set(spans.values())) != 2:
        raise AssertionError(f"the block holds port rows of {sorted(set(spans.values()))}, not of wur_rb and wur_rref")

    space = round(rule("Mn_e") * 1000)
    crowding = []
    for row in drawn:
        if (row.y0, row.y1) not in spans:
            continue
        for other in drawn + placed:
            if (other.y0, other.y1) == (row.y0, row.y1):
                continue
            if wur_layout._overlap(row, other, space):
                crowding.append((spans[(row.y0, row.y1)], row, other))
    return crowding


def test_port_row_crowding_found(full, tmp_path):
    print("a track 5 nm inside Mn_e of a port row is found, and a block without the resistors refused", flush=True)
    gds = full[1]
    library = gdstk.read_gds(str(gds))
    top = [member for member in library.top_level() if member.name == "wur"][0]
    reference = [member for member in top.references if member.cell.name == "wur_rb"][0]
    dx, dy = round(reference.origin[0] * 1000), round(reference.origin[1] * 1000)
    tab = Part("wur_rb", reference.cell, dx, dy).pin("a1")
    space = round(rule("Mn_e") * 1000)
    number, datatype = layer("Metal4")
    top.add(gdstk.rectangle((0, (tab.y1 + space - 5) * NM), (5000 * NM, (tab.y1 + space + 295) * NM),
                            layer=number, datatype=datatype))
    crowded = tmp_path / "crowded.gds"
    library.write_gds(str(crowded))
    assert [(key, other.y0) for key, _, other in port_row_crowding(crowded)] == [("wur_rb", tab.y1 + space - 5)]

    top.remove(*[member for member in top.references if member.cell.name in ("wur_rb", "wur_rref")])
    bare = tmp_path / "bare.gds"
    library.write_gds(str(bare))
    with pytest.raises(AssertionError, match="port rows of"):
        port_row_crowding(bare)


def test_block_fits(full):
    cell, gds = full
    print(f"outline {cell.info['width_um']} um by {cell.info['height_um']} um", flush=True)
    assert cell.info["left_out"] == []
    assert cell.info["width_um"] <= 150 and cell.info["height_um"] <= 150


@pytest.mark.parametrize("block", ["full", "stand_in"])
def test_port_rows_spaced(block, request):
    cell, gds = request.getfixturevalue(block)
    print(f"{block}: every resistor port row keeps Mn_e from other Metal4", flush=True)
    assert port_row_crowding(gds) == []


# Each cut inside both its metals. The kit's TV1.c is an enclosure check, and it passes a TopVia1 that stands
# partly off its Metal5.
def cuts_off_metal(gds):
    """Pieces of each via of the flattened wur that lie outside the metal below or above it, as (via, metal, box)."""
    library = gdstk.read_gds(str(gds))
    tops = [cell for cell in library.top_level() if cell.name == "wur"]
    if not tops:
        raise AssertionError(f"{gds} holds no top cell wur")
    top = tops[0]

    def drawn(name):
        number, datatype = layer(name)
        return top.get_polygons(layer=number, datatype=datatype)

    outside = []
    for (below, above), cut in wur_layout.VIAS.items():
        cuts = drawn(cut)
        if not cuts:
            raise AssertionError(f"wur in {gds} has no {cut}")
        for metal in (below, above):
            for piece in gdstk.boolean(cuts, drawn(metal), "not", precision=1e-4):
                outside.append((cut, metal, wur_layout._box(piece)))
    return outside


def test_cuts_off_metal_found(full, tmp_path):
    print("a TopVia1 5 nm past its Metal5 is found, one flush with its edge is not, and a block without "
          "TopVia1, a GDS without wur, a missing file and a garbled one are refused", flush=True)
    library = gdstk.read_gds(str(full[1]))
    top = [member for member in library.top_level() if member.name == "wur"][0]
    size = round(rule("TV1_a") * 1000)
    metal5, topvia1, topmetal1 = layer("Metal5"), layer("TopVia1"), layer("TopMetal1")

    def add(number_datatype, x0, y0, x1, y1):
        top.add(gdstk.rectangle((x0 * NM, y0 * NM), (x1 * NM, y1 * NM), layer=number_datatype[0],
                                datatype=number_datatype[1]))

    # Two Metal5 plates off the block, each under a TopMetal1 plate, one via flush and one 5 nm over the edge
    for x in (200000, 210000):
        add(metal5, x, 0, x + 1000, 1000)
        add(topmetal1, x - 1000, -1000, x + 2000, 2000)
    add(topvia1, 200000 + 1000 - size, 0, 200000 + 1000, size)
    add(topvia1, 210000 + 1000 - size + 5, 0, 210000 + 1000 + 5, size)
    planted = tmp_path / "planted.gds"
    library.write_gds(str(planted))
    assert cuts_off_metal(planted) == [("TopVia1", "Metal5", Box(211000, 0, 211005, size))]

    top.remove(*[shape for shape in top.polygons if (shape.layer, shape.datatype) == topvia1])
    for reference in top.references:
        if reference.cell.get_polygons(layer=topvia1[0], datatype=topvia1[1]):
            top.remove(reference)
    bare = tmp_path / "bare.gds"
    library.write_gds(str(bare))
    with pytest.raises(AssertionError, match="has no TopVia1"):
        cuts_off_metal(bare)

    other = gdstk.Library()
    other.add(gdstk.Cell("not_wur"))
    renamed = tmp_path / "renamed.gds"
    other.write_gds(str(renamed))
    with pytest.raises(AssertionError, match="no top cell wur"):
        cuts_off_metal(renamed)
    with pytest.raises(OSError):
        cuts_off_metal(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS file\n")
    with pytest.raises(OSError):
        cuts_off_metal(garbled)


@pytest.mark.parametrize("block", ["full", "stand_in"])
def test_cuts_on_metal(block, request):
    cell, gds = request.getfixturevalue(block)
    print(f"{block}: every via lies wholly inside the metal below and the metal above it", flush=True)
    assert cuts_off_metal(gds) == []
