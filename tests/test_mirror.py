"""Tests of the mirror primitive."""

import re
import shutil

import klayout.db as kdb
import pytest

from levelwake import LevelwakeError
from levelwake.check.matching import check
from levelwake.kit import layer
from levelwake.prim import mirror

from support import edit, items, reference_at, run_command, spice_devices

CLIENT = {"model": "sg13_lv_pmos", "w": "1u", "l": "4u", "ratio": "1:1:2", "centroid": True, "guard": "ntap"}


def run_check(path, guard, dummies=1):
    print(f"check {path.name}, dummies {dummies}, guard {guard}", flush=True)
    return check(path, dummies, guard)


@pytest.fixture(scope="session")
def build(run_dir, out_dir):
    """Build a mirror once a set of arguments, write it, and return the cell and its GDS."""
    cache = {}

    def make(key, **change):
        if key not in cache:
            arguments = dict(CLIENT, **change)
            model = arguments.pop("model")
            print(f"build {key}: mirror({model!r}, {arguments})", flush=True)
            cell = mirror(model, **arguments, run_dir=run_dir)
            cache[key] = (cell, cell.write(out_dir / "mirror" / key / "mirror.gds"))
        return cache[key]

    return make


@pytest.fixture
def client(build):
    return build("p112")


# The client's calls

def test_client_call(tmp_path, monkeypatch, client):
    monkeypatch.chdir(tmp_path)
    cell = mirror("sg13_lv_pmos", "1u", "4u", ratio="1:1:2", centroid=True, guard="ntap")
    gds = cell.write(tmp_path / "out" / "mirror_p112.gds")
    assert gds.stat().st_size > 0
    assert gds.with_suffix(".spice").read_text() == cell.spice
    assert cell.spice == client[0].spice

    # Check the arrangement and the ports
    assert cell.info["rows"] == ["ABCC", "CCBA"]
    assert cell.info["doubled"] is True
    assert cell.info["units"] == {"A": 2, "B": 2, "C": 4, "D": 4}
    assert cell.ports == ["d0", "d1", "d2", "g", "s", "b"]

    # Check one SPICE line a unit and a dummy, never m=
    assert re.search(r"\bm\s*=", cell.spice, re.IGNORECASE) is None
    assert ".subckt mirror d0 d1 d2 g s b" in cell.spice.splitlines()
    lines = spice_devices(cell.spice)
    assert len(lines) == 12
    assert len({line[0] for line in lines}) == 12
    tail = ["sg13_lv_pmos", "w=1u", "l=4u", "ng=1"]
    for drain, count in (("d0", 2), ("d1", 2), ("d2", 4)):
        assert sum(line[1:] == [drain, "g", "s", "b", *tail] for line in lines) == count, drain
    dummies = [line for line in lines if line[0].startswith("XD")]
    assert len(dummies) == 4
    assert all(line[1:] == ["s", "s", "s", "b", *tail] for line in dummies)

    # Check the GDS
    report = run_check(gds, "ntap")
    assert report.misses == []
    assert "devices: 12 MOS (A 2, B 2, C 4, dummy 4)" in report.lines
    assert report.lines[-1] == "PASS"


def test_nmos_demo(run_dir, tmp_path):
    cell = mirror("sg13_lv_nmos", "1u", "4u", ratio="1:1:4", guard="ptap", run_dir=run_dir)
    assert cell.info["rows"] == ["ABCCCC", "CCCCBA"]
    assert cell.info["units"] == {"A": 2, "B": 2, "C": 8, "D": 4}
    assert all(line[5] == "sg13_lv_nmos" for line in spice_devices(cell.spice))
    report = run_check(cell.write(tmp_path / "mirror_n114.gds"), "ptap")
    assert report.misses == []
    assert "devices: 16 MOS (A 2, B 2, C 8, dummy 4)" in report.lines


# Arrangement

ARRANGEMENTS = [
    ("2:2", True, ["ABBA"], {"A": 2, "B": 2, "D": 2}),
    ("1:2", True, ["BAB"], {"A": 1, "B": 2, "D": 2}),
    ("2:2:4", True, ["ABCCCCBA"], {"A": 2, "B": 2, "C": 4, "D": 2}),
    ("1:1:2", False, ["ABCC"], {"A": 1, "B": 1, "C": 2, "D": 2}),
]


@pytest.mark.parametrize("ratio, centroid, rows, units", ARRANGEMENTS,
                         ids=[f"{case[0]}_{'centroid' if case[1] else 'in_order'}" for case in ARRANGEMENTS])
def test_arrangement(build, ratio, centroid, rows, units):
    cell, gds = build(f"r{ratio.replace(':', '')}_{'centroid' if centroid else 'in_order'}", ratio=ratio,
                      centroid=centroid)
    assert cell.info["rows"] == rows
    assert cell.info["doubled"] is False
    assert cell.info["units"] == units
    assert cell.ports == [f"d{index}" for index in range(ratio.count(":") + 1)] + ["g", "s", "b"]
    if centroid:
        assert run_check(gds, "ntap").misses == []


# Bad calls

BAD_CALLS = [
    ("model_nokit", {"model": "nokit"}, r"no device model 'nokit'"),
    ("model_npn13G2", {"model": "npn13G2"}, r"'npn13G2' is a kit model, but this primitive takes only"),
    ("ratio_zero_term", {"ratio": "1:0:2"}, r"'1:0:2' has a term below 1"),
    ("ratio_letters", {"ratio": "a:b"}, r"ratio must be whole numbers.*'a:b'"),
    ("ratio_empty", {"ratio": ""}, r"ratio must be whole numbers.*''"),
    ("ratio_empty_term", {"ratio": "1::2"}, r"ratio must be whole numbers.*'1::2'"),
    ("ratio_one_term", {"ratio": "2"}, r"ratio must be whole numbers.*'2'"),
    ("ratio_None", {"ratio": None}, r"ratio must be whole numbers.*None"),
    ("ratio_nine_terms", {"ratio": "1:1:1:1:1:1:1:1:1"}, r"more than 8 terms"),
    ("w_below_minimum", {"w": "0.1u"}, r"w = 0\.1u is outside the kit's range of 150 nm"),
    ("w_no_unit", {"w": "1"}, r"w must be a length with its unit.*'1'"),
    ("w_float", {"w": 1e-6}, r"w must be a length with its unit.*1e-06"),
    ("w_above_maximum", {"w": "11u"}, r"w = 11u is outside the kit's range of .* to 10000 nm"),
    ("l_below_minimum", {"l": "0.1u"}, r"l = 0\.1u is outside the kit's range of 130 nm"),
    ("l_no_unit", {"l": "4"}, r"l must be a length with its unit.*'4'"),
    ("w_off_grid", {"w": "1.003u"}, r"w = 1\.003u is off the kit's 5 nm grid"),
    ("guard_ptap_pmos", {"guard": "ptap"}, r"guard must be 'ntap' around sg13_lv_pmos.*'ptap'"),
    ("guard_ntap_nmos", {"model": "sg13_lv_nmos", "guard": "ntap"},
     r"guard must be 'ptap' around sg13_lv_nmos.*'ntap'"),
    ("guard_None", {"guard": None}, r"guard must be 'ntap' around sg13_lv_pmos.*None"),
    ("centroid_yes", {"centroid": "yes"}, r"centroid must be True or False.*'yes'"),
]


@pytest.mark.parametrize("change, message", [case[1:] for case in BAD_CALLS], ids=[case[0] for case in BAD_CALLS])
def test_bad_call(tmp_path, monkeypatch, change, message):
    monkeypatch.chdir(tmp_path)
    arguments = dict(CLIENT, **change)
    model = arguments.pop("model")
    with pytest.raises(LevelwakeError, match=message):
        mirror(model, **arguments, run_dir=tmp_path / "run")
    assert list(tmp_path.rglob("*")) == []


# Faults in the client's GDS

def c_place(cell):
    """Column and origin of the first C unit of row 1, counting the left dummy."""
    pitch_x, pitch_y = cell.info["pitch_nm"]
    column = 1 + cell.info["rows"][1].index("C")
    return column, column * pitch_x, pitch_y


# Both places hold references to one PCell and the wiring is drawn in the top cell, so the swap
# leaves the geometry as it was and the check rightly passes; the case expects a miss
@pytest.mark.xfail(strict=True, reason="levelwake:miss:mirror_swap_rows")
def test_units_swapped_between_rows(client, tmp_path):
    cell, gds = client
    _, x, pitch_y = c_place(cell)

    # Swap the C reference of row 1 with the reference below it in row 0
    def change(layout, top):
        upper, lower = reference_at(top, x, pitch_y), reference_at(top, x, 0)
        upper.transform(kdb.Trans(0, -pitch_y))
        lower.transform(kdb.Trans(0, pitch_y))

    report = run_check(edit(gds, tmp_path / "swapped.gds", change), "ntap")
    assert items(report) & {"device", "centroid"}


def test_unit_moved_onto_row_0(client, tmp_path):
    cell, gds = client
    _, x, pitch_y = c_place(cell)

    # Move the C reference of row 1 onto the unit below it, leaving its own place empty
    def change(layout, top):
        reference_at(top, x, pitch_y).transform(kdb.Trans(0, -pitch_y))

    report = run_check(edit(gds, tmp_path / "moved_down.gds", change), "ntap")
    assert "centroid" in items(report)


CENTROID_CASES = [
    ("y_plus_20nm", 0, 20, True),
    ("y_plus_40nm", 0, 40, False),
    ("y_minus_20nm", 0, -20, True),
    ("y_minus_40nm", 0, -40, False),
    ("x_plus_20nm", 20, 0, True),
    ("x_plus_40nm", 40, 0, False),
]


@pytest.mark.parametrize("dx, dy, passes", [case[1:] for case in CENTROID_CASES],
                         ids=[case[0] for case in CENTROID_CASES])
def test_centroid_limit(client, tmp_path, dx, dy, passes):
    cell, gds = client
    _, x, pitch_y = c_place(cell)

    # Shift one of the four C units, which moves the C centroid by a quarter of the shift
    def change(layout, top):
        reference_at(top, x, pitch_y).transform(kdb.Trans(dx, dy))

    report = run_check(edit(gds, tmp_path / "shifted.gds", change), "ntap")
    assert "dummy" not in items(report)
    if passes:
        assert report.misses == []
    else:
        offset = f"({dx / 4000:+.4f}, {dy / 4000:+.4f}) um"
        assert [text for item, text in report.misses if item == "centroid"] == \
            [f"C is off A by {offset}, more than one grid step (0.005 um)"]


def test_ring_contact_deleted(client, tmp_path):
    def change(layout, top):
        activ = top.shapes(layout.layer(*layer("Activ")))
        bottom = min((shape.bbox() for shape in activ.each()), key=lambda box: box.bottom)
        contacts = top.shapes(layout.layer(*layer("Cont")))
        row = sorted((shape for shape in contacts.each() if bottom.contains(shape.bbox().center())),
                     key=lambda shape: shape.bbox().left)
        assert len(row) > 2
        contacts.erase(row[len(row) // 2])

    report = run_check(edit(client[1], tmp_path / "ring.gds", change), "ntap")
    assert "ring" in items(report)


def test_ring_checked_as_ptap(client):
    report = run_check(client[1], "ptap")
    assert "ring" in items(report)


# Command line

def test_command_good(client, tmp_path):
    result = run_command(client[1], "--dummies", "1", "--guard", "ntap", cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "PASS"


def test_command_demo_default(client, tmp_path):
    path = shutil.copy(client[1], tmp_path / "mirror_p112.gds")
    result = run_command(path, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "PASS"


def test_command_not_a_demo(client, tmp_path):
    path = shutil.copy(client[1], tmp_path / "other_mirror.gds")
    result = run_command(path, "--dummies", "1", cwd=tmp_path)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "give --dummies and --guard" in result.stderr
