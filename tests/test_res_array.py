"""Tests of the res_array primitive."""

import re

import pytest

from levelwake import LevelwakeError
from levelwake.check.matching import check
from levelwake.kit import layer
from levelwake.prim import res_array
from levelwake.prim.device import read_bar
from levelwake.prim.res_array import column_pitch

from support import edit, items, spice_devices


def run_check(path, dummies=2):
    print(f"check {path.name}, dummies {dummies}, guard ptap", flush=True)
    return check(path, dummies, "ptap")


@pytest.fixture(scope="session")
def client(run_dir, out_dir, tmp_path_factory):
    """The client's call in a working folder whose default run folder is the session's own."""
    folder = tmp_path_factory.mktemp("res_client")
    (folder / "build" / "run").mkdir(parents=True)

    # Link the default run folder to the session's, so that KLayout makes the rppd bar once
    (folder / "build" / "run" / "res_array").symlink_to(run_dir, target_is_directory=True)
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(folder)
        print(f"build the client call in {folder}", flush=True)
        cell = res_array(model="rppd", units=8, pattern="ABBAABBA", dummies=2, w="1u", l="10u")
    return cell, cell.write(out_dir / "res_array" / "client" / "res_abba8.gds")


# The client's calls

def test_client_call(client):
    cell, gds = client
    assert gds.stat().st_size > 0
    assert gds.with_suffix(".spice").read_text() == cell.spice
    assert cell.info["units"] == {"A": 4, "B": 4, "D": 4}
    assert cell.ports == ["a1", "a2", "b1", "b2", "sub"]

    # Check the series chains, one SPICE line a unit and a dummy, never m=
    assert re.search(r"\bm\s*=", cell.spice, re.IGNORECASE) is None
    assert ".subckt res_array a1 a2 b1 b2 sub" in cell.spice.splitlines()
    lines = spice_devices(cell.spice)
    assert len(lines) == 12
    assert len({line[0] for line in lines}) == 12
    tail = ["sub", "rppd", "w=1u", "l=10u", "b=0"]
    assert all(line[3:] == tail for line in lines)
    for prefix in "ab":
        nodes = [f"{prefix}1", f"{prefix}_1", f"{prefix}_2", f"{prefix}_3", f"{prefix}2"]
        links = [line[1:3] for line in lines if line[1] in nodes and line[2] in nodes]
        assert links == [[start, end] for start, end in zip(nodes, nodes[1:])], prefix
    assert sum(line[1:3] == ["sub", "sub"] for line in lines) == 4

    # Check the GDS
    report = run_check(gds)
    assert report.misses == []
    assert "devices: 12 resistor (A 4, B 4, dummy 4)" in report.lines
    assert report.lines[-1] == "PASS"


@pytest.mark.parametrize("model", ["rhigh", "rsil"])
def test_other_models(run_dir, tmp_path, model):
    cell = res_array(model=model, run_dir=run_dir)
    assert all(line[4] == model for line in spice_devices(cell.spice))
    report = run_check(cell.write(tmp_path / f"res_{model}.gds"))
    assert report.misses == []
    assert "devices: 12 resistor (A 4, B 4, dummy 4)" in report.lines


# Bad calls

CLIENT = {"model": "rppd", "units": 8, "pattern": "ABBAABBA", "dummies": 2, "w": "1u", "l": "10u"}

BAD_CALLS = [
    ("model_nokit", {"model": "nokit"}, r"no device model 'nokit'"),
    ("model_res_rppd", {"model": "res_rppd"}, r"'res_rppd'.*takes only rppd, rhigh, rsil"),
    ("units_zero", {"units": 0}, r"units must be a whole number of at least 2, not 0"),
    ("units_negative", {"units": -1}, r"units must be a whole number of at least 2, not -1"),
    ("units_not_pattern", {"units": 7}, r"pattern 'ABBAABBA' has 8 units, not the 7 asked for"),
    ("units_string", {"units": "8"}, r"units must be a whole number.*'8'"),
    ("units_bool", {"units": True}, r"units must be a whole number.*True"),
    ("pattern_letter_x", {"pattern": "ABXAABBA"}, r"pattern 'ABXAABBA' holds 'X'"),
    ("pattern_empty", {"pattern": ""}, r"pattern must be a non-empty string"),
    ("pattern_two_rows", {"pattern": "AB/BA"}, r"pattern 'AB/BA' holds '/'"),
    ("pattern_no_centroid", {"pattern": "AAAABBBB"}, r"pattern 'AAAABBBB' has no common centroid"),
    ("pattern_no_b", {"pattern": "AAAAAAAA"}, r"pattern 'AAAAAAAA' needs units of both A and B"),
    ("dummies_negative", {"dummies": -1}, r"dummies must be a whole number of at least 0, not -1"),
    ("dummies_float", {"dummies": 1.5}, r"dummies must be a whole number of at least 0, not 1\.5"),
    ("w_below_minimum", {"w": "0.1u"}, r"w = 0\.1u is outside the kit's range of 500 nm"),
    ("w_no_unit", {"w": "1"}, r"w must be a length with its unit.*'1'"),
    ("l_below_minimum", {"l": "0.4u"}, r"l = 0\.4u is outside the kit's range of 500 nm"),
]


@pytest.mark.parametrize("change, message", [case[1:] for case in BAD_CALLS], ids=[case[0] for case in BAD_CALLS])
def test_bad_call(tmp_path, monkeypatch, change, message):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(LevelwakeError, match=message):
        res_array(**dict(CLIENT, **change), run_dir=tmp_path / "run")
    assert list(tmp_path.rglob("*")) == []


# Faults in the client's GDS

def leftmost(top):
    return min(top.each_inst(), key=lambda instance: instance.trans.disp.x)


def delete_left_dummy(layout, top):
    leftmost(top).delete()


def delete_bottom_strap(layout, top):
    """Remove the Metal1 strap from the left dummies' bottom heads to the ring."""
    dummy = leftmost(top)
    metal1 = layout.layer(*layer("Metal1"))
    head = min((shape.bbox() for shape in dummy.cell.shapes(metal1).each()), key=lambda box: box.bottom)
    head = head.transformed(dummy.trans)
    straps = [shape for shape in top.shapes(metal1).each() if shape.bbox().overlaps(head)]
    assert len(straps) == 1, [str(shape.bbox()) for shape in straps]
    assert straps[0].bbox().left < head.left
    top.shapes(metal1).erase(straps[0])


@pytest.mark.parametrize("change", [delete_left_dummy, delete_bottom_strap],
                         ids=["left_dummy_deleted", "bottom_strap_deleted"])
def test_dummy_fault(client, tmp_path, change):
    report = run_check(edit(client[1], tmp_path / "dummy.gds", change))
    assert "dummy" in items(report)


# The least column pitch

def bar_cell(path, poly=500, head=460, markers=None):
    """A fake bar in a GDS: its poly, two Metal1 heads and marker boxes (name: (x0, x1)), in nm."""
    import gdstk
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("bar")

    def box(name, x0, y0, x1, y1):
        number, datatype = layer(name)
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))

    box("GatPoly", 0, -430, poly, 10430)
    middle = poly // 2
    for y0, y1 in ((-410, -150), (10150, 10410)):
        box("Metal1", middle - head // 2, y0, middle + head // 2, y1)
    for name, (x0, x1) in (markers or {}).items():
        box(name, x0, 0, x1, 10000)
    library.write_gds(str(path))
    return read_bar(path, "bar")


def test_dense_pitch_of_the_kit_bars(run_dir):
    for model, w, pitch in (("rhigh", "0.5u", 500 + 180), ("rppd", "1u", 1000 + 180), ("rsil", "1u", 1000 + 180)):
        cell = res_array(model=model, w=w, run_dir=run_dir)
        print(f"{model} w={w}: pitch {cell.info['pitch_nm'][0]} nm set by {cell.info['pitch_rule']}", flush=True)
        assert cell.info["pitch_nm"] == (pitch, 0)
        assert cell.info["pitch_rule"] == "Gat.b"


def test_markers_merge_between_bars(run_dir, tmp_path):
    import klayout.db as kdb
    cell = res_array(model="rhigh", w="0.5u", l="21.25u", run_dir=run_dir)
    path = cell.write(tmp_path / "res_rhigh.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    columns = 8 + 2 * 2
    poly = kdb.Region()
    for name in ("GatPoly", "PolyRes"):
        poly += kdb.Region(top.begin_shapes_rec(layout.layer(*layer(name))))
    poly = poly.merged()
    assert poly.count() == columns

    # Check that every marker layer covers all the bars as one shape
    for name in ("SalBlock", "EXTBlock", "pSD", "nSD"):
        region = kdb.Region(top.begin_shapes_rec(layout.layer(*layer(name)))).merged().interacting(poly)
        print(f"{name}: {region.count()} shape(s) over the bars after merging", flush=True)
        assert region.count() == 1, name
    assert poly.space_check(180).count() == 0
    assert poly.space_check(185).count() > 0


# Bars of 500 nm poly and 460 nm heads sit 680 nm apart by Gat.b; a SalBlock of this width leaves 680 less it
@pytest.mark.parametrize("width, pitch, reason", [
    (260, 680, "Gat.b"), (265, 265 + 420, "Sal.b"), (680, 680, "Gat.b"), (900, 680, "Gat.b")],
    ids=["gap_at_rule", "gap_just_under_rule", "abutting", "overlapping"])
def test_marker_gap(tmp_path, width, pitch, reason):
    device = bar_cell(tmp_path / "bar.gds", markers={"SalBlock": (-200, -200 + width)})
    found = column_pitch(device)
    print(f"SalBlock {width} nm wide, gap {680 - width} nm: pitch {found}", flush=True)
    assert found == (pitch, reason)


def test_wider_head_sets_the_pitch_in_either_order(tmp_path):
    assert column_pitch(bar_cell(tmp_path / "head.gds", poly=500, head=600)) == (600 + 180, "M1.b")
    assert column_pitch(bar_cell(tmp_path / "poly.gds", poly=700, head=460)) == (700 + 180, "Gat.b")


def test_bar_without_poly_fails(tmp_path):
    import gdstk
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("bar")
    number, datatype = layer("Metal1")
    for y in (0, 10):
        cell.add(gdstk.rectangle((0, y), (0.46, y + 0.26), layer=number, datatype=datatype))
    library.write_gds(str(tmp_path / "bar.gds"))
    with pytest.raises(LevelwakeError, match="has no GatPoly.drawing shape"):
        column_pitch(read_bar(tmp_path / "bar.gds", "bar"))
