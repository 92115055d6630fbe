"""Tests of hbt_pair."""

import re
import subprocess
import sys

import gdstk
import pytest

from levelwake import LevelwakeError, kit
from levelwake.prim import hbt_pair
from levelwake.prim.hbt_pair import spice

PORTS = ["ca", "ba", "ea", "cb", "bb", "eb", "sub"]
PORT_METAL = {"ca": "Metal5", "ba": "Metal5", "ea": "Metal5", "cb": "Metal5", "bb": "Metal5", "eb": "Metal5",
              "sub": "Metal1"}
DEVICE_NODES = {"A": ["ca", "ba", "ea", "sub"], "B": ["cb", "bb", "eb", "sub"], "D": ["sub"] * 4}


def unit_counts(arguments):
    rows = arguments["pattern"].split("/")
    letters = "".join(rows)
    return {"A": letters.count("A"), "B": letters.count("B"), "D": 2 * arguments["dummies"] * len(rows)}


def device_lines(spice):
    return [line.split() for line in spice.splitlines() if re.search(r"\bnpn13G2\b", line)
            and line.lstrip()[:1].upper() == "X"]


def check_written(cell, gds):
    assert cell.ports == PORTS
    assert gds.is_file() and gds.stat().st_size > 0
    spice = gds.with_suffix(".spice")
    assert spice.is_file()
    assert spice.read_text() == cell.spice


# The client's calls

def test_client_call(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cell = hbt_pair("npn13G2", pattern="ABBA", dummies=1, guard="ptap", nx=1)
    check_written(cell, cell.write(tmp_path / "out" / "hbt_abba.gds"))
    assert cell.info["units"] == {"A": 2, "B": 2, "D": 2}

    # Build the plain call from the same default run folder
    plain = hbt_pair("npn13G2")
    check_written(plain, plain.write(tmp_path / "out" / "hbt_plain.gds"))
    assert plain.info["pcell_runs"] == 0
    assert plain.spice == cell.spice


def test_self_heating_off_on_every_instance():
    rows = ["ABBA", "BAAB"]
    plain = [line for line in spice("pair", rows, 1, "npn13G2", 1).splitlines() if line.startswith("X")]
    cool = [line for line in spice("pair", rows, 1, "npn13G2", 1, False).splitlines() if line.startswith("X")]
    print(f"{len(cool)} instances, first {cool[0]!r}", flush=True)
    assert len(cool) == len(plain) == 12
    assert all(line.endswith(" selft=0") for line in cool)
    assert not any("selft" in line for line in plain)
    assert [line[:-len(" selft=0")] for line in cool] == plain


def test_two_rows(built):
    cell, gds, _, _ = built("abba2")
    check_written(cell, gds)
    assert cell.info["units"] == {"A": 8, "B": 8, "D": 4}


def test_centroid_with_unlike_rows(built):
    cell, gds, _, _ = built("ab_ba")
    check_written(cell, gds)
    assert cell.info["units"] == {"A": 2, "B": 2, "D": 4}


# SPICE subcircuit

@pytest.mark.parametrize("key", ["abba", "abba2", "abba_d2", "abba_nx2", "abba_nx10", "ab_ba"])
def test_spice(built, key):
    cell, _, spice_path, arguments = built(key)
    spice = spice_path.read_text()
    assert re.search(r"\bm\s*=", spice, re.IGNORECASE) is None

    # Check the port order
    headers = [line.split() for line in spice.splitlines() if line.lower().startswith(".subckt")]
    assert headers == [[".subckt", "hbt_pair", *PORTS]]

    # Check one line a unit, with its nodes and Nx
    lines = device_lines(spice)
    expected = unit_counts(arguments)
    assert len(lines) == sum(expected.values())
    assert len({line[0] for line in lines}) == len(lines)
    for letter, count in expected.items():
        assert sum(1 for line in lines if line[1:5] == DEVICE_NODES[letter]) == count, letter
    for line in lines:
        assert line[5:] == ["npn13G2", f"Nx={arguments['nx']}"]


# GDS read back

@pytest.mark.parametrize("key", ["abba", "abba2", "abba_d2", "ab_ba"])
def test_gds(built, key):
    _, gds, _, arguments = built(key)
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    assert [top.name for top in tops] == ["hbt_pair"]
    top = tops[0]

    # Check one label a port, on its metal's text purpose, over pin and drawn metal
    for port in PORTS:
        labels = [label for label in top.labels if label.text == port]
        assert len(labels) == 1, port
        metal = PORT_METAL[port]
        assert (labels[0].layer, labels[0].texttype) == kit.layer(metal, "text"), port
        for purpose in ("pin", "drawing"):
            number, datatype = kit.layer(metal, purpose)
            shapes = top.get_polygons(layer=number, datatype=datatype, depth=0)
            assert any(shape.contain(labels[0].origin) for shape in shapes), (port, purpose)

    # Count the device placements
    counts = unit_counts(arguments)
    devices = [reference for reference in top.references if reference.cell.name.startswith("npn13G2")]
    placed = sum(max(1, reference.repetition.size) for reference in devices)
    assert placed == sum(counts.values())

    # Check the top cell against the kit grid
    grid = round(kit.rule("grid") * 1000)
    points = [point for polygon in top.polygons for point in polygon.points]
    points += [label.origin for label in top.labels] + [reference.origin for reference in top.references]
    off_grid = []
    for x, y in points:
        for value in (x * 1000, y * 1000):
            if abs(value - round(value)) > 1e-3 or round(value) % grid:
                off_grid.append(value)
    assert not off_grid, off_grid[:10]


# Bad calls

BAD_CALLS = [
    ("model_nokit", {"model": "nokit"}, r"model.*nokit"),
    ("model_not_taken", {"model": "sg13_lv_nmos"}, r"sg13_lv_nmos.*npn13G2"),
    ("unequal_counts", {"pattern": "ABB"}, r"1 A and 2 B"),
    ("centroid_AABB", {"pattern": "AABB"}, r"centroid"),
    ("centroid_AB", {"pattern": "AB"}, r"centroid"),
    ("centroid_AB_AB", {"pattern": "AB/AB"}, r"centroid"),
    ("pattern_ABXA", {"pattern": "ABXA"}, r"ABXA.*X"),
    ("pattern_empty", {"pattern": ""}, r"pattern.*''"),
    ("pattern_empty_row", {"pattern": "AB//BA"}, r"empty row"),
    ("pattern_lower", {"pattern": "abba"}, r"abba"),
    ("pattern_space", {"pattern": "AB BA"}, r"AB BA"),
    ("pattern_none", {"pattern": None}, r"pattern.*None"),
    ("pattern_rows", {"pattern": "ABBA/BA"}, r"unequal length"),
    ("dummies_-1", {"dummies": -1}, r"dummies.*-1"),
    ("dummies_1.5", {"dummies": 1.5}, r"dummies.*1\.5"),
    ("dummies_True", {"dummies": True}, r"dummies.*True"),
    ("dummies_str", {"dummies": "1"}, r"dummies.*'1'"),
    ("nx_0", {"nx": 0}, r"nx.*1 to 10.*0"),
    ("nx_11", {"nx": 11}, r"nx.*1 to 10.*11"),
    ("nx_str", {"nx": "1"}, r"nx.*'1'"),
    ("guard_ntap", {"guard": "ntap"}, r"guard.*ntap"),
    ("guard_None", {"guard": None}, r"guard.*None"),
    ("guard_PTAP", {"guard": "PTAP"}, r"guard.*PTAP"),
    ("name", {"name": "hbt pair"}, r"name.*hbt pair"),
    ("self_heating_str", {"self_heating": "no"}, r"self_heating.*'no'"),
    ("self_heating_0", {"self_heating": 0}, r"self_heating.*0"),
]


@pytest.mark.parametrize("change, message", [case[1:] for case in BAD_CALLS], ids=[case[0] for case in BAD_CALLS])
def test_bad_call(tmp_path, monkeypatch, change, message):
    monkeypatch.chdir(tmp_path)
    arguments = {"model": "npn13G2", "pattern": "ABBA", "dummies": 1, "guard": "ptap", "nx": 1}
    arguments.update(change)
    model = arguments.pop("model")
    with pytest.raises(LevelwakeError, match=message):
        hbt_pair(model, **arguments, run_dir=tmp_path / "run")
    assert list(tmp_path.rglob("*")) == []


# Build command

def test_build_command(tmp_path):
    command = [sys.executable, "-m", "levelwake.build", "hbt_abba",
               "--out", str(tmp_path / "hbt_abba.gds"), "--run-dir", str(tmp_path / "run")]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "hbt_abba.gds").stat().st_size > 0
    assert ".subckt hbt_abba " in (tmp_path / "hbt_abba.spice").read_text()


def test_build_command_unknown_cell(tmp_path):
    command = [sys.executable, "-m", "levelwake.build", "no_such_cell", "--out", str(tmp_path / "out.gds")]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "no_such_cell" in result.stderr
    assert list(tmp_path.rglob("*")) == []
