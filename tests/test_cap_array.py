"""Tests of the cap_array primitive."""

import re

import klayout.db as kdb
import pytest

from levelwake import LevelwakeError
from levelwake.check.matching import check
from levelwake.prim import cap_array

from support import edit, index, items, reference_at, spice_devices


def run_check(path, dummies=1):
    print(f"check {path.name}, dummies {dummies}, guard ptap", flush=True)
    return check(path, dummies, "ptap")


@pytest.fixture(scope="session")
def client(run_dir, out_dir, tmp_path_factory):
    """The client's call in a working folder whose default run folder is the session's own."""
    folder = tmp_path_factory.mktemp("cap_client")
    (folder / "build" / "run").mkdir(parents=True)

    # Link the default run folder to the session's, so that KLayout makes the 5 um unit once
    (folder / "build" / "run" / "cap_array").symlink_to(run_dir, target_is_directory=True)
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(folder)
        print(f"build the client call in {folder}", flush=True)
        cell = cap_array(model="cap_cmim", units=[4, 4], centroid=True, unit="5u")
    return cell, cell.write(out_dir / "cap_array" / "client" / "cap_44.gds")


@pytest.fixture(scope="session")
def build(run_dir, out_dir):
    """Build a cap array once a set of arguments, write it, and return the cell and its GDS."""
    cache = {}

    def make(key, **arguments):
        if key not in cache:
            print(f"build {key}: cap_array({arguments})", flush=True)
            cell = cap_array(**arguments, run_dir=run_dir)
            cache[key] = (cell, cell.write(out_dir / "cap_array" / key / "cap_array.gds"))
        return cache[key]

    return make


# The client's calls

def test_client_call(client):
    cell, gds = client
    assert gds.stat().st_size > 0
    assert gds.with_suffix(".spice").read_text() == cell.spice

    # Check the arrangement and the ports
    assert cell.info["grid"] == ["ABAB", "BABA"]
    assert cell.info["units"] == {"A": 4, "B": 4, "D": 16}
    assert cell.ports == ["a1", "a2", "b1", "b2", "sub"]

    # Check one SPICE line a unit and a dummy, never m=
    assert re.search(r"\bm\s*=", cell.spice, re.IGNORECASE) is None
    assert ".subckt cap_array a1 a2 b1 b2 sub" in cell.spice.splitlines()
    lines = spice_devices(cell.spice)
    assert len(lines) == 24
    assert len({line[0] for line in lines}) == 24
    tail = ["cap_cmim", "w=5u", "l=5u"]
    assert sum(line[1:] == ["a1", "a2", *tail] for line in lines) == 4
    assert sum(line[1:] == ["b1", "b2", *tail] for line in lines) == 4
    assert sum(line[1:] == ["sub", "sub", *tail] for line in lines) == 16

    # Check the GDS
    report = run_check(gds)
    assert report.misses == []
    assert "devices: 24 MIM (A 4, B 4, dummy 16)" in report.lines
    assert report.lines[-1] == "PASS"


def test_cap_cc_demo(run_dir, tmp_path):
    cell = cap_array(model="cap_cmim", units=[16, 16], centroid=True, unit="12.9u", run_dir=run_dir)
    assert cell.info["units"] == {"A": 16, "B": 16, "D": 28}
    report = run_check(cell.write(tmp_path / "cap_cc.gds"))
    assert report.misses == []
    assert "devices: 60 MIM (A 16, B 16, dummy 28)" in report.lines


# Arrangement

def test_in_order(build):
    cell, gds = build("in_order", units=[4, 4], centroid=False, unit="5u")
    assert cell.info["grid"] == ["AAAA", "BBBB"]
    assert "centroid" in items(run_check(gds))


def test_three_capacitors(build):
    cell, gds = build("c224", units=[2, 2, 4], unit="5u")
    assert cell.ports == ["a1", "a2", "b1", "b2", "c1", "c2", "sub"]
    assert cell.info["units"] == {"A": 2, "B": 2, "C": 4, "D": 16}
    lines = spice_devices(cell.spice)
    assert sum(line[1:3] == ["c1", "c2"] for line in lines) == 4
    report = run_check(gds)
    assert report.misses == []
    assert "devices: 24 MIM (A 2, B 2, C 4, dummy 16)" in report.lines


def test_odd_count_in_the_middle(build):
    cell, gds = build("c144", units=[1, 4, 4], unit="5u")
    grid = cell.info["grid"]
    assert [len(row) for row in grid] == [3, 3, 3]
    assert grid[1][1] == "A"
    assert cell.info["units"] == {"A": 1, "B": 4, "C": 4, "D": 16}
    assert run_check(gds).misses == []


# Bad calls

CLIENT = {"model": "cap_cmim", "units": [4, 4], "centroid": True, "unit": "5u"}

BAD_CALLS = [
    ("model_nokit", {"model": "nokit"}, r"no device model 'nokit'"),
    ("model_cap_rfcmim", {"model": "cap_rfcmim"}, r"'cap_rfcmim' is a kit model, but this primitive takes only"),
    ("units_empty", {"units": []}, r"units must be a non-empty list.*\[\]"),
    ("units_zero", {"units": [0, 4]}, r"holds 0; every count must be a whole number of at least 1"),
    ("units_negative", {"units": [-1, 4]}, r"holds -1; every count must be a whole number"),
    ("units_float", {"units": [4, 4.0]}, r"holds 4\.0; every count must be a whole number"),
    ("units_string", {"units": "44"}, r"units must be a non-empty list.*'44'"),
    ("units_None", {"units": None}, r"units must be a non-empty list.*None"),
    ("units_bool", {"units": [True, 4]}, r"holds True; every count must be a whole number"),
    ("units_two_odd", {"units": [3, 3]}, r"no common centroid"),
    ("unit_below_minimum", {"unit": "1u"}, r"unit = 1u is outside the kit's range of 1140 nm"),
    ("unit_no_unit", {"unit": "5"}, r"unit must be a length with its unit.*'5'"),
    ("unit_over_mim_area", {"unit": "76u"}, r"unit = 76u gives a MIM of 5776 um2, over the kit's 5625 um2"),
    ("centroid_yes", {"centroid": "yes"}, r"centroid must be True or False.*'yes'"),
]


@pytest.mark.parametrize("change, message", [case[1:] for case in BAD_CALLS], ids=[case[0] for case in BAD_CALLS])
def test_bad_call(tmp_path, monkeypatch, change, message):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(LevelwakeError, match=message):
        cap_array(**dict(CLIENT, **change), run_dir=tmp_path / "run")
    assert list(tmp_path.rglob("*")) == []


# Faults in the client's GDS

def origin_of(cell, letter):
    """Origin in nm of the first unit of a letter, counting the dummy ring."""
    pitch_x, pitch_y = cell.info["pitch_nm"]
    row_index = next(row_index for row_index, row in enumerate(cell.info["grid"]) if letter in row)
    return (1 + cell.info["grid"][row_index].index(letter)) * pitch_x, (1 + row_index) * pitch_y


def tab_of(layout, top, reference, metal):
    """The box of the top cell that leaves a unit's plate on a metal."""
    plate = reference.cell.bbox(index(layout, metal)).transformed(reference.trans)
    tabs = [shape for shape in top.shapes(index(layout, metal)).each() if shape.bbox().overlaps(plate)]
    assert len(tabs) == 1, [str(shape.bbox()) for shape in tabs]
    return plate, tabs[0]


def vias_on(layout, top, name, box):
    return [shape for shape in top.shapes(index(layout, name)).each() if shape.bbox().inside(box)]


def track_height(layout, top, port, below):
    """Height of the Metal4 track that reaches a port's trunk, the first one below a height."""
    label = next(shape.text for shape in top.shapes(index(layout, "Metal3", "text")).each(kdb.Shapes.STexts)
                 if shape.text.string == port)
    heights = [shape.bbox().center().y for shape in top.shapes(index(layout, "Metal4")).each()
               if shape.bbox().left <= label.x <= shape.bbox().right and shape.bbox().center().y < below]
    assert heights, port
    return max(heights)


def test_bottom_plate_on_b2(client, tmp_path):
    cell, gds = client
    x, y = origin_of(cell, "A")

    # Move the Via4 of one A unit's bottom plate tab from the a2 track to the b2 track
    def change(layout, top):
        plate, tab = tab_of(layout, top, reference_at(top, x, y), "Metal5")
        vias = vias_on(layout, top, "Via4", tab.bbox())
        assert len(vias) == 1
        via = vias[0].bbox()
        b2 = track_height(layout, top, "b2", plate.bottom)
        assert b2 < via.center().y
        top.shapes(index(layout, "Via4")).erase(vias[0])
        top.shapes(index(layout, "Via4")).insert(via.moved(0, b2 - via.center().y))

        # Extend the tab down to b2, because an A tab ends at a2, which lies above the b tracks
        box = tab.bbox()
        top.shapes(index(layout, "Metal5")).replace(tab, kdb.Box(box.left, min(box.bottom, b2 - 250),
                                                                 box.right, box.top))

    report = run_check(edit(gds, tmp_path / "a_on_b2.gds", change))
    assert items(report) & {"device", "centroid"}
    assert any("top on a1, bottom on b2" in text for _, text in report.misses)
    assert report.lines[-1].startswith("FAIL: ")


def test_dummy_top_via_deleted(client, tmp_path):
    cell, gds = client
    _, pitch_y = cell.info["pitch_nm"]

    # Delete the TopVia1 that ties the top plate of the left dummy in row 1 to sub
    def change(layout, top):
        _, tab = tab_of(layout, top, reference_at(top, 0, pitch_y), "TopMetal1")
        vias = vias_on(layout, top, "TopVia1", tab.bbox())
        assert len(vias) == 1
        top.shapes(index(layout, "TopVia1")).erase(vias[0])

    report = run_check(edit(gds, tmp_path / "dummy_open.gds", change))
    assert "dummy" in items(report)
