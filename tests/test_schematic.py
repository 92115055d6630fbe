"""Tests of the wur schematic netlist."""

from collections import Counter
from pathlib import Path

import pytest

from levelwake.blocks.wur import netlist_schematic
from support import spice_lines

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "tests" / "cases" / "wur_reference.spice"
HEADER = ".subckt wur rf out br vdd vss"
IDEAL = tuple("rclviefghb")


def block(text):
    """The header and the element lines of .subckt wur, with continuation lines joined."""
    lines = spice_lines(text)

    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt wur ")]
    if len(starts) != 1:
        return None, []
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return lines[starts[0]], body
        body.append(line)
    return None, []


def device(line):
    """(model, sorted parameters, nets in order) of an x instance line."""
    tokens = line.lower().split()[1:]
    parameters = tuple(sorted(token for token in tokens if "=" in token))
    positional = [token for token in tokens if "=" not in token]
    if not positional:
        return "unparsed", (), (line,)
    return positional[-1], parameters, tuple(positional[:-1])


def compare(netlist, reference):
    """The differences between two netlists of wur, as lines of text; none if they agree."""
    problems = []
    header, body = block(netlist)
    if header is None:
        return ["no complete .subckt wur in the netlist"]
    if " ".join(header.lower().split()) != HEADER:
        problems.append(f"header is '{header}', expected '{HEADER}'")

    # Check the rules for every line of the block
    body = [line for line in body if line.strip()]
    for line in body:
        if any(token.lower().startswith("m=") for token in line.split()):
            problems.append(f"m= on '{line}'")
        if line[0].lower() in IDEAL:
            problems.append(f"ideal element '{line}'")

    # Compare the devices as a multiset
    found = Counter(device(line) for line in body if line[0].lower() == "x")
    expected = Counter(device(line) for line in block(reference)[1] if line[0].lower() == "x")
    for item in sorted((expected - found).elements()):
        problems.append(f"missing {item}")
    for item in sorted((found - expected).elements()):
        problems.append(f"extra {item}")
    return problems


def report(problems):
    for problem in problems:
        print(problem, flush=True)
    return problems


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("schematic") / "wur_top.spice"
    print(f"netlist schematics/wur.sch into {out}", flush=True)
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        return netlist_schematic(out)


# The drawn schematic

def test_schematic_matches_reference(netlist):
    print(f"compare {len(netlist.splitlines())} netlist lines with {REFERENCE.name}", flush=True)
    assert report(compare(netlist, REFERENCE.read_text())) == []


def test_header(netlist):
    header, body = block(netlist)
    print(f"header: {header}, {len(body)} lines", flush=True)
    assert header == HEADER
    assert len(body) == 82


def test_no_multiplier_or_ideal_element(netlist):
    body = block(netlist)[1]
    assert not [line for line in body if any(token.startswith("m=") for token in line.lower().split())]
    assert not [line for line in body if line[0].lower() in IDEAL]


def test_reference_against_itself():
    assert report(compare(REFERENCE.read_text(), REFERENCE.read_text())) == []


# Netlists that must fail

def swap_nets(text):
    """Swap bd and br on the detector pair."""
    return text.replace("xpair cxd bd e cxr br e vss", "xpair cxd br e cxr bd e vss")


@pytest.mark.parametrize("name, change", [
    ("missing", lambda text: ""),
    ("garbled", lambda text: text[: len(text) // 2] + "\x00\x1b@@\n.ends wur\n"),
    ("no ends", lambda text: text.replace(".ends wur", "")),
    ("net swapped", swap_nets),
    ("multiplier", lambda text: text.replace("xmt8 e n vss vss sg13_lv_nmos w=2u l=8u ng=1",
                                             "xmt8 e n vss vss sg13_lv_nmos w=2u l=8u ng=1 m=1")),
    ("ideal resistor", lambda text: text.replace(".ends wur", "r1 e vss 1k\n.ends wur")),
    ("header order", lambda text: text.replace(HEADER, ".subckt wur rf br out vdd vss")),
])
def test_bad_netlist_fails(name, change):
    reference = REFERENCE.read_text()
    bad = change(reference)
    assert bad != reference
    print(f"{name}:", flush=True)
    assert report(compare(bad, reference))
