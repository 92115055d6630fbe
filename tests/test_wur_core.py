"""Tests of the core cell of wur."""

import gdstk
import pytest

from levelwake import LevelwakeError
from levelwake.blocks import wur_core
from levelwake.kit import layer

# The rest of the .subckt wur body, one instance of each kind
OUTSIDE = [
    "Xcc1 rf bd cap_cmim w=12.9u l=12.9u",
    "Xpair cxd bd e cxr br e vss wur_pair",
    "Xrb vb bd vb br vss wur_rb",
    "Xccr1 br vss cap_cmim w=12.9u l=12.9u",
    "Xcf e vss cap_cmim w=73u l=73u",
    "Xcxd cxd vss cap_cmim w=40u l=40u",
    "Xcxr cxr vss cap_cmim w=40u l=40u",
    "Xmirror cr cd cr vdd vdd wur_mirror",
    "Xrref rs vss qe vss vss wur_rref",
    "Xcg g vss cap_cmim w=2u l=2u",
    "Xcgb gb vss cap_cmim w=20u l=20u",
    "Xcout out vss cap_cmim w=3.7u l=3.7u",
]


def block(devices=None, outside=None):
    lines = ["* test block", ".subckt wur rf out br vdd vss", "*.PININFO vdd:B vss:B rf:I br:I out:O"]
    for name, (model, nodes, params) in (wur_core.DEVICES if devices is None else devices).items():
        lines.append(f"{name} {' '.join(nodes)} {model} {params}")
    lines += (OUTSIDE if outside is None else outside) + [".ends", ".end"]
    return "\n".join(lines) + "\n"


def changed(name, params=None, nodes=None):
    devices = dict(wur_core.DEVICES)
    model, old_nodes, old_params = devices[name]
    devices[name] = (model, nodes or old_nodes, params or old_params)
    return devices


# Netlist comparison

def test_outside_nets_are_the_ports():
    print("outside nets of the test block", flush=True)
    assert wur_core.outside_nets(block()) == sorted(wur_core.PORTS)


def test_matching_block_has_no_problem():
    assert wur_core.compare_netlist(block()) == []


def test_length_one_grid_step_longer_is_reported():
    problems = wur_core.compare_netlist(block(changed("Xmt3", params="w=2u l=8.005u ng=1")))
    assert len(problems) == 1 and problems[0].startswith("Xmt3 ")


def test_swapped_terminals_are_reported():
    problems = wur_core.compare_netlist(block(changed("Xm7a", nodes=("m7", "n", "g", "vss"))))
    assert len(problems) == 1 and problems[0].startswith("Xm7a ")


def test_missing_device_is_reported():
    devices = dict(wur_core.DEVICES)
    del devices["Xm6"]
    problems = wur_core.compare_netlist(block(devices))
    assert any(problem.startswith("Xm6 is not") for problem in problems)


def test_inner_net_reaching_a_mim_is_reported():
    problems = wur_core.compare_netlist(block(outside=OUTSIDE + ["Xcx n vss cap_cmim w=2u l=2u"]))
    assert any("leave the core" in problem for problem in problems)


def test_port_that_no_longer_leaves_is_reported():
    outside = [line for line in OUTSIDE if not line.startswith("Xrref")]
    problems = wur_core.compare_netlist(block(outside=outside))
    assert any("leave the core" in problem for problem in problems)


@pytest.mark.parametrize("text", ["", "* no block here\n.subckt other a b\n.ends\n",
                                  ".subckt wur rf out br vdd vss\nXm6 g cd vdd vdd sg13_lv_pmos w=4u l=1u ng=1\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(LevelwakeError, match="no .subckt wur"):
        wur_core.compare_netlist(text)


def test_command_fails_without_netlist(tmp_path, capsys):
    assert wur_core.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "core.gds")]) == 1
    assert "no block netlist" in capsys.readouterr().err


def test_command_fails_on_other_sizes(tmp_path, capsys):
    netlist = tmp_path / "wur.spice"
    netlist.write_text(block(changed("Xcvb", params="w=10u l=9u ng=1")))
    assert wur_core.main(["--netlist", str(netlist), "--out", str(tmp_path / "core.gds")]) == 1
    assert "Xcvb" in capsys.readouterr().err
    assert not (tmp_path / "core.gds").exists()


# Tracks over a row

def strap_gap(first, second):
    return max(first[0], second[0]) - min(first[1], second[1])


def test_source_under_drain_keeps_the_lower_track():
    print("tracks for a standing source and drain", flush=True)
    tracks, _ = wur_core._assign_tracks([(3000, 8500, "d", None), (3000, 150, "s", None)], -650, 9000)
    assert tracks["s"] < tracks["d"]
    assert strap_gap(wur_core._strap(150, tracks["s"]), wur_core._strap(8500, tracks["d"])) >= 210


def test_close_pins_in_either_order_keep_apart():
    for pins in ([(0, -425, "a", None), (440, 1065, "b", None)], [(440, 1065, "b", None), (0, -425, "a", None)]):
        tracks, _ = wur_core._assign_tracks(pins, -650, 7000)
        assert strap_gap(wur_core._strap(-425, tracks["a"]), wur_core._strap(1065, tracks["b"])) >= 210


def test_held_pin_takes_a_track_below_it():
    tracks, _ = wur_core._assign_tracks([(0, 1850, "vb", 1850), (5000, -425, "vss", None)], -650, 7000)
    assert tracks["vb"] <= 1850


def test_held_pin_below_every_slot_fails():
    with pytest.raises(LevelwakeError, match="no track for vb"):
        wur_core._assign_tracks([(0, -600, "vb", -600)], -650, 7000)


def test_pins_of_one_net_too_close_fail():
    with pytest.raises(LevelwakeError, match="too close"):
        wur_core._assign_tracks([(0, 0, "n", None), (300, 2000, "n", None)], -650, 7000)


def test_short_strap_meets_the_metal2_area():
    bottom, top = wur_core._strap(1000, 1000)
    assert (top - bottom) * wur_core.STRAP >= 144000 and bottom % 5 == 0 and top % 5 == 0


# The built cell

@pytest.fixture(scope="module")
def core(run_dir, tmp_path_factory):
    print("build wur_core", flush=True)
    cell = wur_core.build_core(run_dir)
    gds = cell.write(tmp_path_factory.mktemp("core") / "wur_core.gds")
    return cell, gds


def test_outline_fits(core):
    cell, gds = core
    print(f"wur_core {cell.info['width_um']} um by {cell.info['height_um']} um", flush=True)
    assert cell.info["width_um"] <= 57 and cell.info["height_um"] <= 50
    top = gdstk.read_gds(str(gds)).top_level()[0]
    (x0, y0), _ = top.bounding_box()
    assert (round(x0, 3), round(y0, 3)) == (0, 0)


def test_ports_labelled_on_the_left_edge(core):
    cell, gds = core
    assert cell.ports == wur_core.PORTS
    top = gdstk.read_gds(str(gds)).top_level()[0]
    text = layer("Metal3", "text")
    labels = {label.text: label.origin for label in top.labels if (label.layer, label.texttype) == text}
    assert sorted(labels) == sorted(wur_core.PORTS)
    pins = [polygon.bounding_box() for polygon in top.polygons
            if (polygon.layer, polygon.datatype) == layer("Metal3", "pin")]
    assert len(pins) == len(wur_core.PORTS)
    assert all(round(box[0][0], 3) == 0 for box in pins)
    for net, (x, y) in labels.items():
        x0, y0, x1, y1 = cell.info["ports"][net]
        assert x0 <= x <= x1 and y0 <= y <= y1


def test_every_device_is_placed(core):
    cell, gds = core
    top = gdstk.read_gds(str(gds)).top_level()[0]
    names = [reference.cell.name for reference in top.references]
    mos = sum(1 for model, _, _ in wur_core.DEVICES.values() if model.startswith("sg13_lv_"))
    assert sum(name.startswith(("nmos_", "pmos_")) for name in names) == mos
    assert sum(name.startswith("rhigh_") for name in names) == wur_core.BAR_COUNT * len(wur_core.CHAIN)
    assert sum(name.startswith("npn13G2_") for name in names) == 1
    for name, (model, nodes, params) in wur_core.DEVICES.items():
        assert f"{name} {' '.join(nodes)} {model} {params}" in cell.spice.splitlines()
