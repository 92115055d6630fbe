"""Tests of the cap_array primitive."""

import re

import klayout.db as kdb
import pytest

from levelwake import LevelwakeError
from levelwake.check.matching import check
from levelwake.prim import cap_array

from support import edit, index, items, port_labels, reference_at, shape_counts, spice_devices


def run_check(path, dummies=1, guard="ptap"):
    print(f"check {path.name}, dummies {dummies}, guard {guard}", flush=True)
    return check(path, dummies, guard)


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
    assert cell.info["units"] == {"A": 4, "B": 4, "D": 12}
    assert cell.ports == ["a1", "a2", "b1", "b2", "sub"]
    assert port_labels(gds) == set(cell.ports)

    # Check one SPICE line a unit and a dummy strip, never m=
    assert re.search(r"\bm\s*=", cell.spice, re.IGNORECASE) is None
    assert ".subckt cap_array a1 a2 b1 b2 sub" in cell.spice.splitlines()
    lines = spice_devices(cell.spice)
    assert len(lines) == 20
    assert len({line[0] for line in lines}) == 20
    tail = ["cap_cmim", "w=5u", "l=5u"]
    assert sum(line[1:] == ["a1", "a2", *tail] for line in lines) == 4
    assert sum(line[1:] == ["b1", "b2", *tail] for line in lines) == 4
    assert sum(line[1:] == ["sub", "sub", "cap_cmim", "w=5u", "l=1.14u"] for line in lines) == 8
    assert sum(line[1:] == ["sub", "sub", "cap_cmim", "w=1.14u", "l=5u"] for line in lines) == 4

    # Check the GDS
    report = run_check(gds)
    assert report.misses == []
    assert "devices: 20 MIM (A 4, B 4, dummy 12)" in report.lines
    assert report.lines[-1] == "PASS"


def outline_ratio(gds, units, side_um):
    """Outline of the top cell over the MIM of the capacitors, dummies not counted."""
    layout = kdb.Layout()
    layout.read(str(gds))
    box = layout.top_cells()[0].dbbox()
    ratio = box.width() * box.height() / (sum(units) * side_um ** 2)
    print(f"{gds.name}: outline {box.width():g} um by {box.height():g} um, ratio {ratio:.3f}", flush=True)
    return ratio


def test_cap_cc_demo(run_dir, tmp_path):
    cell = cap_array(model="cap_cmim", units=[16, 16], centroid=True, unit="12.9u", run_dir=run_dir)
    assert cell.info["units"] == {"A": 16, "B": 16, "D": 24}
    gds = cell.write(tmp_path / "cap_cc.gds")
    report = run_check(gds)
    assert report.misses == []
    assert "devices: 56 MIM (A 16, B 16, dummy 24)" in report.lines

    # Check that the outline is at most twice the capacitors' MIM
    ratio = outline_ratio(gds, [16, 16], 12.9)
    assert ratio <= 2
    assert ratio == pytest.approx(cell.info["width_um"] * cell.info["height_um"] / cell.info["mim_um2"])


def test_cap_pair_demo(run_dir, tmp_path):
    cell = cap_array(model="cap_cmim", units=[16, 16], centroid=True, unit="12.9u", guard=None, run_dir=run_dir)
    gds = cell.write(tmp_path / "cap_pair.gds")
    assert outline_ratio(gds, [16, 16], 12.9) <= 2
    report = run_check(gds, guard=None)
    assert report.misses == []
    assert "ring: none asked for, and no Activ, pSD or nSD in the array" in report.lines


# No guard ring

def test_no_guard_draws_no_diffusion(build):
    cell, gds = build("no_guard", units=[4, 4], unit="5u", guard=None)
    counts = shape_counts(gds, ["Activ", "pSD", "nSD", "Cont", "NWell"])
    print(f"shapes: {counts}", flush=True)
    assert counts == {"Activ": 0, "pSD": 0, "nSD": 0, "Cont": 0, "NWell": 0}

    # Check that the labels and the subcircuit name the same ports, sub among them
    assert cell.ports == ["a1", "a2", "b1", "b2", "sub"]
    assert port_labels(gds) == set(cell.ports)
    assert ".subckt cap_array a1 a2 b1 b2 sub" in cell.spice.splitlines()
    assert cell.info["guard"] is None

    # Check that the dummies tie to sub, and that a ring is required only where one is asked for
    report = run_check(gds, guard=None)
    assert report.misses == []
    assert "devices: 20 MIM (A 4, B 4, dummy 12)" in report.lines
    assert "ring" in items(run_check(gds, guard="ptap"))


def test_ring_deleted(client, tmp_path):
    _, gds = client

    # Delete the top cell's Activ, which is the ring; the MIM cells hold none
    def change(layout, top):
        assert top.shapes(index(layout, "Activ")).size() > 0
        top.shapes(index(layout, "Activ")).clear()

    report = run_check(edit(gds, tmp_path / "no_ring.gds", change))
    assert "ring" in items(report)
    assert report.lines[-1].startswith("FAIL: ")


# Room under a row for the bottom-plate tracks: five at the smallest unit, not six

def test_five_capacitors_at_smallest_unit(build):
    cell, gds = build("c22222", units=[2, 2, 2, 2, 2], unit="1.145u")
    assert cell.ports[-1] == "sub" and len(cell.ports) == 11
    assert port_labels(gds) == set(cell.ports)
    report = run_check(gds)
    assert report.misses == []
    assert "devices: 24 MIM (A 2, B 2, C 2, D 2, E 2, dummy 14)" in report.lines


# Arrangement

def test_in_order(build):
    cell, gds = build("in_order", units=[4, 4], centroid=False, unit="5u")
    assert cell.info["grid"] == ["AAAA", "BBBB"]
    assert "centroid" in items(run_check(gds))


def test_three_capacitors(build):
    cell, gds = build("c224", units=[2, 2, 4], unit="5u")
    assert cell.ports == ["a1", "a2", "b1", "b2", "c1", "c2", "sub"]
    assert cell.info["units"] == {"A": 2, "B": 2, "C": 4, "D": 12}
    lines = spice_devices(cell.spice)
    assert sum(line[1:3] == ["c1", "c2"] for line in lines) == 4
    report = run_check(gds)
    assert report.misses == []
    assert "devices: 20 MIM (A 2, B 2, C 4, dummy 12)" in report.lines


def test_odd_count_in_the_middle(build):
    cell, gds = build("c144", units=[1, 4, 4], unit="5u")
    grid = cell.info["grid"]
    assert [len(row) for row in grid] == [3, 3, 3]
    assert grid[1][1] == "A"
    assert cell.info["units"] == {"A": 1, "B": 4, "C": 4, "D": 12}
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
    ("guard_ntap", {"guard": "ntap"}, r"guard must be 'ptap' \(a ptap ring on sub\) or None .*, not 'ntap'"),
    ("guard_garbled", {"guard": "ptapp"}, r"guard must be 'ptap' .* or None .*, not 'ptapp'"),
    ("guard_none_string", {"guard": "none"}, r"guard must be 'ptap' .* or None .*, not 'none'"),
    ("guard_false", {"guard": False}, r"guard must be 'ptap' .* or None .*, not False"),
    ("six_capacitors_at_smallest_unit", {"units": [2, 2, 2, 2, 2, 2], "unit": "1.145u"},
     r"needs 6 bottom-plate tracks under each row, but a unit of 1\.145u has room for 5"),
    ("unit_under_mim_area", {"unit": "1.14u"},
     r"unit = 1\.14u gives a MIM of 1\.2996 um2, under the kit's least of 1\.3 um2"),
]


@pytest.mark.parametrize("change, message", [case[1:] for case in BAD_CALLS], ids=[case[0] for case in BAD_CALLS])
def test_bad_call(tmp_path, monkeypatch, change, message):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(LevelwakeError, match=message):
        cap_array(**dict(CLIENT, **change), run_dir=tmp_path / "run")
    assert list(tmp_path.rglob("*")) == []


# Faults in the client's GDS

def units_of(cell, letter):
    """Origins in nm of the units of a letter, row by row."""
    pitch_x, pitch_y = cell.info["pitch_nm"]
    return [(column * pitch_x, row_index * pitch_y) for row_index, row in enumerate(cell.info["grid"])
            for column, found in enumerate(row) if found == letter]


def plate_of(layout, reference, metal):
    return reference.cell.bbox(index(layout, metal)).transformed(reference.trans)


def vias_on(layout, top, name, box):
    return [shape for shape in top.shapes(index(layout, name)).each() if shape.bbox().inside(box)]


def tracks_of(layout, top, port):
    """Metal4 tracks that end on a port's trunk."""
    label = next(shape.text for shape in top.shapes(index(layout, "Metal3", "text")).each(kdb.Shapes.STexts)
                 if shape.text.string == port)
    tracks = [shape.bbox() for shape in top.shapes(index(layout, "Metal4")).each()
              if shape.bbox().left <= label.x <= shape.bbox().right]
    assert tracks, port
    return tracks


def test_bottom_plate_on_b2(client, tmp_path):
    cell, gds = client

    # Move the Via4 under an A unit's bottom plate from its a2 track to a b2 track that runs under the same plate
    def change(layout, top):
        for x, y in units_of(cell, "A"):
            plate = plate_of(layout, reference_at(top, x, y), "Metal5")
            vias = vias_on(layout, top, "Via4", plate)
            assert len(vias) == 1
            via = vias[0].bbox()
            under = [track for track in tracks_of(layout, top, "b2")
                     if track.left < via.center().x < track.right and plate.bottom < track.center().y < plate.top]
            if under:
                break
        assert under, "no b2 track runs under an A unit"
        top.shapes(index(layout, "Via4")).erase(vias[0])
        top.shapes(index(layout, "Via4")).insert(via.moved(0, under[0].center().y - via.center().y))

    report = run_check(edit(gds, tmp_path / "a_on_b2.gds", change))
    assert items(report) & {"device", "centroid"}
    assert any("top on a1, bottom on b2" in text for _, text in report.misses)
    assert report.lines[-1].startswith("FAIL: ")


def test_dummy_top_via_deleted(client, tmp_path):
    cell, gds = client
    pitch_x, _ = cell.info["pitch_nm"]
    columns = len(cell.info["grid"][0])

    # Delete the TopVia1s at the frame's corners, which tie every dummy's top plate to sub
    def change(layout, top):
        left = plate_of(layout, reference_at(top, 0, 0), "MIM").left
        right = plate_of(layout, reference_at(top, (columns - 1) * pitch_x, 0), "MIM").right
        shapes = top.shapes(index(layout, "TopVia1"))
        ties = [shape for shape in shapes.each() if not left < shape.bbox().center().x < right]
        assert len(ties) == 4
        for shape in ties:
            shapes.erase(shape)

    report = run_check(edit(gds, tmp_path / "dummy_open.gds", change))
    assert "dummy" in items(report)
