"""Tests of the res_array primitive."""

import re

import pytest

from levelwake import LevelwakeError
from levelwake.check.matching import check
from levelwake.kit import layer
from levelwake.prim import res_array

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
