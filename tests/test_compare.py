"""Tests of levelwake.compare."""

import pytest

from levelwake import LevelwakeError
from levelwake.compare import compare, main, parse

OUTPUT = "mirror typical: d1_d0=0.99991, d2_d0=1.9998, vgs_mv=321.9"
FIGURES = {"d1_d0": 0.99991, "d2_d0": 1.9998, "vgs_mv": 321.9}


def run_compare(extracted, schematic, expect, tolerance=0.01, hand_tolerance=0.05):
    lines, ok = compare(extracted, schematic, expect, tolerance, hand_tolerance)
    for line in lines:
        print(line, flush=True)
    return lines, ok


# Simulator output

def test_parse():
    text = "ngspice run\nmirror slow: d1_d0=0.5\n" + OUTPUT + "\n"
    assert parse(text, "mirror", "typical") == FIGURES


def test_parse_garbled_pair():
    with pytest.raises(LevelwakeError, match=r"cannot read 'd2_d0=abc'"):
        parse("mirror typical: d1_d0=0.99991, d2_d0=abc", "mirror", "typical")


@pytest.mark.parametrize("bench, corner", [("mirror", "slow"), ("other", "typical")])
def test_parse_no_line(bench, corner):
    with pytest.raises(LevelwakeError, match=f"no figures of bench {bench} at {corner}"):
        parse(OUTPUT, bench, corner)


# Comparison

def test_equal_runs_pass():
    lines, ok = run_compare(FIGURES, dict(FIGURES), {"d2_d0": 1.9998 * 0.99})
    assert ok
    assert len(lines) == 2
    assert all("MISS" not in line for line in lines)


@pytest.mark.parametrize("extracted, schematic", [(1.0, 1.0102), (1.0102, 1.0)], ids=["low_high", "high_low"])
def test_schematic_just_past_tolerance(extracted, schematic):
    lines, ok = run_compare({"d1_d0": extracted}, {"d1_d0": schematic}, {"d1_d0": 1.0})
    assert not ok
    assert "MISS, over 1 %" in lines[0]


def test_hand_value_factor_of_2():
    lines, ok = run_compare(FIGURES, FIGURES, {"d2_d0": 1.0})
    assert not ok
    assert "MISS, over 5 %" in lines[1]


@pytest.mark.parametrize("source", ["extracted", "schematic"])
def test_missing_figure(source):
    runs = {"extracted": dict(FIGURES), "schematic": dict(FIGURES)}
    del runs[source]["d2_d0"]
    with pytest.raises(LevelwakeError, match=f"the {source} run printed no figure d2_d0"):
        run_compare(runs["extracted"], runs["schematic"], {"d2_d0": 2.0})


# Command line

@pytest.fixture
def simulated(monkeypatch):
    """Replace the simulator with the figures of OUTPUT and record each call."""
    calls = []

    def simulate(config, bench, corner, schematic):
        calls.append(schematic)
        return dict(FIGURES)

    monkeypatch.setattr("levelwake.compare.simulate", simulate)
    return calls


def test_main_passes(simulated, capsys):
    assert main(["signoff/prim.toml", "mirror", "--expect", "d2_d0=2", "--expect", "d1_d0=1"]) == 0
    assert simulated == [False, True]
    assert capsys.readouterr().out.splitlines()[-1] == "PASS"


@pytest.mark.parametrize("expect", [[], ["--expect", "d2_d0"]], ids=["no_expect", "garbled_expect"])
def test_main_bad_expect(simulated, capsys, expect):
    assert main(["signoff/prim.toml", "mirror", *expect]) == 1
    assert simulated == []
    assert "--expect" in capsys.readouterr().err
