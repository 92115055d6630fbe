"""Tests of the matching check."""

import importlib
import re
import shutil

import klayout.db as kdb
import pytest

import levelwake.check.__main__ as command
from levelwake import LevelwakeError
from levelwake.check.matching import check
from levelwake.prim import cap_array, hbt_pair

from support import edit, index, items, run_command

GOOD = {"hbt_abba": "abba", "hbt_abba2": "abba2"}


def run_check(path, dummies=1, guard="ptap"):
    print(f"check {path.name}, dummies {dummies}, guard {guard}", flush=True)
    return check(path, dummies, guard)


@pytest.fixture
def abba(built):
    return built("abba")[1]


@pytest.fixture(scope="session")
def caps(run_dir, out_dir):
    """A small cap array built with its ptap ring and without any ring, by guard."""
    found = {}
    for guard in ("ptap", None):
        print(f"build cap_array(units=[4, 4], unit='5u', guard={guard!r})", flush=True)
        cell = cap_array(units=[4, 4], unit="5u", guard=guard, run_dir=run_dir)
        found[guard] = cell.write(out_dir / "check_caps" / f"{guard or 'none'}" / "cap_array.gds")
    return found


def delete_ring(layout, top):
    """Remove the top cell's own Activ, which is the ring; the device cells keep theirs."""
    assert top.shapes(index(layout, "Activ")).size() > 0
    top.shapes(index(layout, "Activ")).clear()


def unit_instances(top):
    """Device references of the top cell, row by row and left to right."""
    return sorted(top.each_inst(), key=lambda instance: (instance.trans.disp.y, instance.trans.disp.x))


def move_unit(column, dx, dy):
    def change(layout, top):
        instance = unit_instances(top)[column]
        instance.transform(kdb.Trans(dx, dy))
    return change


def guard_bottom(layout, top):
    """The guard ring's bottom Activ box and its contacts, left to right."""
    bottom = min((shape.bbox() for shape in top.shapes(index(layout, "Activ")).each()), key=lambda box: box.bottom)
    contacts = [shape for shape in top.shapes(index(layout, "Cont")).each() if bottom.contains(shape.bbox().center())]
    return bottom, sorted(contacts, key=lambda shape: shape.bbox().left)


# Good layouts

@pytest.mark.parametrize("stem", sorted(GOOD))
def test_good_layout_passes(built, stem):
    _, gds, _, arguments = built(GOOD[stem])
    report = run_check(gds, arguments["dummies"])
    assert report.misses == []
    assert report.lines[-1] == "PASS"

    # Check that the report names the groups, their counts, the dummies and the ring
    units = len(arguments["pattern"].replace("/", "")) // 2
    text = "\n".join(report.lines)
    assert "centroid A: " in text and f"from {units} units" in text
    assert "centroid B: " in text
    rows = arguments["pattern"].count("/") + 1
    assert f"(A {units}, B {units}, dummy {2 * rows})" in text
    assert sum(line.startswith("dummy: row ") for line in report.lines) == rows
    assert any(line.startswith("ring: closed p+ loop") for line in report.lines)


# Centroid limit of one grid step

CENTROID_CASES = [
    ("a_x_plus_10nm", 1, 10, 0, True),
    ("a_x_plus_20nm", 1, 20, 0, False),
    ("a_x_plus_12nm", 1, 12, 0, False),
    ("a_x_minus_10nm", 1, -10, 0, True),
    ("a_x_minus_20nm", 1, -20, 0, False),
    ("b_x_plus_20nm", 2, 20, 0, False),
    ("a_y_plus_10nm", 1, 0, 10, True),
    ("a_y_plus_20nm", 1, 0, 20, False),
]


@pytest.mark.parametrize("column, dx, dy, passes", [case[1:] for case in CENTROID_CASES],
                         ids=[case[0] for case in CENTROID_CASES])
def test_centroid_limit(abba, tmp_path, column, dx, dy, passes):
    report = run_check(edit(abba, tmp_path / "moved.gds", move_unit(column, dx, dy)))
    if passes:
        assert report.misses == []
    else:
        assert "centroid" in items(report)
        assert report.lines[-1].startswith("FAIL: ")


def test_swapped_units(run_dir, tmp_path, monkeypatch):
    # Build a layout whose pattern has lost its common centroid after the generator's own test
    module = importlib.import_module("levelwake.prim.hbt_pair")
    monkeypatch.setattr(module, "parse_pattern", lambda pattern: ["BABA"])
    cell = hbt_pair("npn13G2", pattern="ABBA", dummies=1, run_dir=run_dir)
    report = run_check(cell.write(tmp_path / "swapped.gds"))
    assert "centroid" in items(report)


# Guard ring

def delete_middle_contact(layout, top):
    _, contacts = guard_bottom(layout, top)
    top.shapes(index(layout, "Cont")).erase(contacts[len(contacts) // 2])


def gap_to_neighbour(side, gap):
    """Move a middle bottom contact so that its edge gap to one neighbour is exactly gap nm."""
    def change(layout, top):
        _, contacts = guard_bottom(layout, top)
        middle = len(contacts) // 2
        box = contacts[middle].bbox()
        if side == "left":
            shift = contacts[middle - 1].bbox().right + gap - box.left
        else:
            shift = contacts[middle + 1].bbox().left - gap - box.right
        top.shapes(index(layout, "Cont")).replace(contacts[middle], box.moved(shift, 0))
    return change


def cut_activ(layout, top):
    bottom, _ = guard_bottom(layout, top)
    shapes = top.shapes(index(layout, "Activ"))
    shapes.erase(next(shape for shape in shapes.each() if shape.bbox() == bottom))
    middle = (bottom.left + bottom.right) // 2
    middle -= middle % 5
    shapes.insert(kdb.Box(bottom.left, bottom.bottom, middle, bottom.top))
    shapes.insert(kdb.Box(middle + 5, bottom.bottom, bottom.right, bottom.top))


def delete_activ(layout, top):
    top.shapes(index(layout, "Activ")).clear()


def open_psd(layout, top):
    # Take a 1 um notch out of the pSD over the middle of the bottom side
    bottom, _ = guard_bottom(layout, top)
    middle = (bottom.left + bottom.right) // 2
    middle -= middle % 5
    shapes = top.shapes(index(layout, "pSD"))
    notch = kdb.Region(kdb.Box(middle - 500, bottom.bottom - 1000, middle + 500, bottom.top))
    remaining = kdb.Region(shapes) - notch
    shapes.clear()
    shapes.insert(remaining)


RING_CASES = [
    ("contact_deleted", delete_middle_contact, False),
    ("gap_360nm_left", gap_to_neighbour("left", 360), True),
    ("gap_370nm_left", gap_to_neighbour("left", 370), False),
    ("gap_360nm_right", gap_to_neighbour("right", 360), True),
    ("gap_370nm_right", gap_to_neighbour("right", 370), False),
    ("activ_cut_5nm", cut_activ, False),
    ("activ_deleted", delete_activ, False),
    ("psd_opened", open_psd, False),
]


@pytest.mark.parametrize("change, passes", [case[1:] for case in RING_CASES], ids=[case[0] for case in RING_CASES])
def test_guard_ring(abba, tmp_path, change, passes):
    report = run_check(edit(abba, tmp_path / "ring.gds", change))
    if passes:
        assert report.misses == []
    else:
        assert "ring" in items(report)


# Ring asked for or not

def test_cap_ring_deleted(caps, tmp_path):
    report = run_check(edit(caps["ptap"], tmp_path / "no_ring.gds", delete_ring))
    assert "ring" in items(report)
    assert any("no closed loop of diffusion" in text for _, text in report.misses)


def test_cap_no_ring_asked(caps):
    report = run_check(caps[None], guard=None)
    assert report.misses == []
    assert "ring: none asked for, and no Activ, pSD or nSD in the array" in report.lines
    assert report.lines[-1] == "PASS"


def test_cap_ring_asked_of_array_without(caps):
    assert "ring" in items(run_check(caps[None], guard="ptap"))


@pytest.mark.parametrize("layer_name", ["Activ", "pSD", "nSD"])
def test_cap_no_ring_asked_with_diffusion(caps, tmp_path, layer_name):
    def add(layout, top):
        top.shapes(index(layout, layer_name)).insert(kdb.Box(0, 0, 1000, 1000))
    report = run_check(edit(caps[None], tmp_path / f"with_{layer_name}.gds", add), guard=None)
    assert "ring" in items(report)
    assert any(layer_name in text for _, text in report.misses)


def test_no_ring_asked_of_hbt_array(abba):
    report = run_check(abba, guard=None)
    assert "ring" in items(report)
    assert any("only a MIM array" in text for _, text in report.misses)


@pytest.mark.parametrize("guard", ["nptap", "none", "", 1, False], ids=["garbled", "none_string", "empty", "one",
                                                                         "false"])
def test_garbled_guard(caps, guard):
    with pytest.raises(LevelwakeError, match=r"guard must be 'ptap', 'ntap' or None \(no ring asked for\), not "):
        run_check(caps["ptap"], guard=guard)


# Dummies

def delete_left_dummy(layout, top):
    unit_instances(top)[0].delete()


def delete_base_strap(layout, top):
    """Remove the Metal1 strap that runs right from the left dummy's base pin to the sub sheet."""
    dummy = unit_instances(top)[0]
    device = dummy.cell
    metal1 = index(layout, "Metal1")
    label = next(shape.text for shape in device.shapes(index(layout, "TEXT")).each(kdb.Shapes.STexts)
                 if shape.text.string == "B")
    pin = next(shape.bbox() for shape in device.shapes(metal1).each()
               if shape.bbox().contains(kdb.Point(label.x, label.y))).transformed(dummy.trans)
    straps = [shape for shape in top.shapes(metal1).each()
              if shape.is_box() and shape.bbox().overlaps(pin) and shape.bbox().left > pin.center().x]
    assert len(straps) == 1, [str(shape.bbox()) for shape in straps]
    top.shapes(metal1).erase(straps[0])


@pytest.mark.parametrize("change, dummies", [(delete_left_dummy, 1), (delete_base_strap, 1), (None, 2), (None, 0)],
                         ids=["left_dummy_deleted", "base_strap_deleted", "asked_2_of_1", "asked_0_of_1"])
def test_dummies(abba, tmp_path, change, dummies):
    path = edit(abba, tmp_path / "dummy.gds", change) if change else abba
    report = run_check(path, dummies)
    assert "dummy" in items(report)


# Unreadable input

def no_labels(layout, top):
    for layer_index in layout.layer_indexes():
        for shape in list(top.shapes(layer_index).each(kdb.Shapes.STexts)):
            top.shapes(layer_index).erase(shape)


def labels_off_metal(layout, top):
    box = top.bbox()
    for layer_index in layout.layer_indexes():
        for shape in list(top.shapes(layer_index).each(kdb.Shapes.STexts)):
            text = shape.text
            text.x, text.y = box.left - 20000, box.bottom - 20000
            top.shapes(layer_index).replace(shape, text)


def no_sub_label(layout, top):
    for layer_index in layout.layer_indexes():
        for shape in list(top.shapes(layer_index).each(kdb.Shapes.STexts)):
            if shape.text.string == "sub":
                top.shapes(layer_index).erase(shape)


def two_ports_on_one_net(layout, top):
    # Put the ca text on the cb trunk
    texts = {}
    for layer_index in layout.layer_indexes():
        for shape in top.shapes(layer_index).each(kdb.Shapes.STexts):
            texts[shape.text.string] = (layer_index, shape)
    layer_index, shape = texts["ca"]
    text = shape.text
    target = texts["cb"][1].text
    text.x, text.y = target.x, target.y
    top.shapes(layer_index).replace(shape, text)


def no_devices(layout, top):
    for cell_index in {instance.cell_index for instance in top.each_inst()}:
        layout.delete_cell(cell_index)


def gds_input(change):
    def make(source, folder):
        return edit(source, folder / "bad.gds", change)
    return make


def missing(source, folder):
    return folder / "missing.gds"


def empty(source, folder):
    path = folder / "empty.gds"
    path.write_bytes(b"")
    return path


def text_file(source, folder):
    path = folder / "notes.gds"
    path.write_text("hbt_pair\nnot a layout\n")
    return path


BAD_INPUTS = [
    ("missing", missing, r"missing\.gds does not exist"),
    ("empty", empty, r"empty\.gds is empty"),
    ("not_gds", text_file, r"cannot read .*notes\.gds as GDS"),
    ("no_labels", gds_input(no_labels), r"no port label"),
    ("labels_off_metal", gds_input(labels_off_metal), r"port label \w+ at .* lies on no Metal"),
    ("no_sub_label", gds_input(no_sub_label), r"no sub port label"),
    ("two_ports_one_net", gds_input(two_ports_on_one_net), r"ports (ca and cb|cb and ca) are on one net"),
    ("no_npn13G2", gds_input(no_devices), r"no device found"),
]


@pytest.mark.parametrize("make, message", [case[1:] for case in BAD_INPUTS], ids=[case[0] for case in BAD_INPUTS])
def test_bad_input(abba, tmp_path, make, message):
    path = make(abba, tmp_path)
    with pytest.raises(LevelwakeError, match=message):
        run_check(path)

    # Check that the command exits 1 with the same message
    result = run_command(path, "--dummies", "1", "--guard", "ptap", cwd=tmp_path)
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stderr.strip(), result.stdout
    assert re.search(message, result.stderr), result.stderr


# Command line

def test_command_good(abba, tmp_path):
    result = run_command(abba, "--dummies", "1", "--guard", "ptap", cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "PASS"


def test_command_demo_default(abba, tmp_path):
    path = shutil.copy(abba, tmp_path / "hbt_abba.gds")
    result = run_command(path, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "PASS"


def test_command_faulty(abba, tmp_path):
    path = edit(abba, tmp_path / "hbt_abba.gds", move_unit(1, 20, 0))
    result = run_command(path, "--dummies", "1", "--guard", "ptap", cwd=tmp_path)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "MISS centroid" in result.stdout
    assert result.stdout.splitlines()[-1] == "FAIL: centroid"


def test_command_not_a_demo(abba, tmp_path):
    path = shutil.copy(abba, tmp_path / "other_cell.gds")
    result = run_command(path, cwd=tmp_path)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "give --dummies" in result.stderr


def test_command_guard_none(caps, tmp_path):
    result = run_command(caps[None], "--dummies", "1", "--guard", "none", cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ring: none asked for" in result.stdout
    assert result.stdout.splitlines()[-1] == "PASS"


def test_command_guard_garbled(caps, tmp_path):
    result = run_command(caps["ptap"], "--dummies", "1", "--guard", "nptap", cwd=tmp_path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "argument --guard: invalid choice: 'nptap'" in result.stderr
    assert result.stdout == ""


def test_command_guard_from_request(caps, tmp_path):
    # cap_pair asks for no ring and cap_cc for the default ptap ring, so the same array passes as one and not the other
    pair = shutil.copy(caps[None], tmp_path / "cap_pair.gds")
    result = run_command(pair, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ring: none asked for" in result.stdout
    coupling = shutil.copy(caps[None], tmp_path / "cap_cc.gds")
    result = run_command(coupling, cwd=tmp_path)
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "FAIL: ring"


def test_command_ring_deleted(caps, tmp_path):
    path = edit(caps["ptap"], tmp_path / "cap_cc.gds", delete_ring)
    result = run_command(path, cwd=tmp_path)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "MISS ring" in result.stdout


def test_command_garbled_request(caps, tmp_path, monkeypatch, capsys):
    # A demo request whose guard is garbled must fail, not fall back to a default
    path = shutil.copy(caps["ptap"], tmp_path / "cap_garbled.gds")
    monkeypatch.setitem(command.REQUESTS, "cap_garbled", {"primitive": "cap_array", "guard": "ptapp"})
    assert command.main([str(path)]) == 1
    error = capsys.readouterr().err
    assert "guard must be 'ptap', 'ntap' or None (no ring asked for), not 'ptapp'" in error


# An array inside a block is checked by its cell name

def wrapped(path, tmp_path):
    layout = kdb.Layout()
    layout.read(str(path))
    array = layout.top_cells()[0]
    block = layout.create_cell("block")
    block.insert(kdb.CellInstArray(array.cell_index(), kdb.Trans(kdb.Point(50000, 20000))))
    out = tmp_path / "block.gds"
    layout.write(str(out))
    return out, array.name


def test_array_inside_a_block(abba, tmp_path):
    path, name = wrapped(abba, tmp_path)
    report = check(path, 1, "ptap", cell=name)
    print("\n".join(report.lines), flush=True)
    assert not report.misses
    assert command.main([str(path), "--dummies", "1", "--guard", "ptap", "--cell", name]) == 0


def test_block_without_the_cell_fails(abba, tmp_path):
    path, _ = wrapped(abba, tmp_path)
    with pytest.raises(LevelwakeError, match="holds no cell nokit_pair"):
        check(path, 1, "ptap", cell="nokit_pair")
    assert command.main([str(path), "--dummies", "1", "--guard", "ptap", "--cell", "nokit_pair"]) == 1


def test_block_top_cell_is_not_the_array(abba, tmp_path):
    path, _ = wrapped(abba, tmp_path)
    with pytest.raises(LevelwakeError):
        check(path, 1, "ptap")
