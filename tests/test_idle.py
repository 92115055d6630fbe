"""Tests of the idle bench's measurement and its falling-trip table."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from levelwake import LevelwakeError
from levelwake.bench.idle import (DEAD_SUPPLY_A, idle_figures, margin_mv, printed_figure, read_conditions,
                                  read_falling, read_idle, table_corner)
from levelwake.bench.vth import falling_text, read_trip

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.2
IDD = 240e-9
SLOW_COLD = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_RES": "wcs", "SIGNOFF_CAP": "wcs", "SIGNOFF_HBT": "wcs",
             "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "0"}


def trace(change=None, stop=4.21e-3, points=2106):
    """A quiet idle trace of (time, out, idd, vdd); change(time, row) may alter a row."""
    rows = []
    for index in range(points):
        time = stop * index / (points - 1)
        row = {"out": 0.0, "idd": IDD, "vdd": SUPPLY}
        if time < 10e-6:
            row.update(out=SUPPLY * time / 10e-6, vdd=SUPPLY * time / 10e-6, idd=2e-6)
        if change:
            change(time, row)
        rows.append((time, row["out"], row["idd"], row["vdd"]))
    return rows


def test_quiet_block():
    found = idle_figures(trace())
    print(found, flush=True)
    assert found["toggles"] == 0
    assert found["idd_ua"] == pytest.approx(0.24)


def test_out_high_from_start_up_is_a_toggle():
    # out never crosses after start-up, but it is high all the time
    found = idle_figures(trace(lambda time, row: row.update(out=SUPPLY)))
    print(found, flush=True)
    assert found["transitions"] == 0
    assert found["high"] == 1
    assert found["toggles"] >= 1


def test_dead_reference_is_a_toggle():
    # a block whose reference never started: out low, nodes static, leakage only
    found = idle_figures(trace(lambda time, row: row.update(idd=2e-10)))
    print(found, flush=True)
    assert found["dead"] == 1
    assert found["toggles"] >= 1


def test_supply_just_either_side_of_the_dead_line():
    assert idle_figures(trace(lambda time, row: row.update(idd=DEAD_SUPPLY_A * 1.01)))["dead"] == 0
    assert idle_figures(trace(lambda time, row: row.update(idd=DEAD_SUPPLY_A * 0.99)))["dead"] == 1


def test_a_glitch_counts_both_edges_and_the_high():
    def glitch(time, row):
        if 2.0e-3 <= time <= 2.1e-3:
            row["out"] = SUPPLY
    found = idle_figures(trace(glitch))
    assert (found["transitions"], found["high"], found["toggles"]) == (2, 1, 3)


def test_a_glitch_before_the_window_is_not_counted():
    def early(time, row):
        if 0.5e-3 <= time <= 0.6e-3:
            row["out"] = SUPPLY
    assert idle_figures(trace(early))["toggles"] == 0


def test_window_outside_the_trace_fails():
    with pytest.raises(LevelwakeError, match="does not hold"):
        idle_figures(trace(stop=3e-3))


def test_margin_by_hand():
    # 3.3 mV falling trip, 2 mV limit, six times 80 uV of noise
    assert margin_mv(3.3, 80) == pytest.approx(3.3 - 2 - 0.48)
    assert margin_mv(2.47, 80) < 0 < margin_mv(2.49, 80)


# Traces and tables that must fail

def test_missing_or_garbled_idle_trace_fails(tmp_path):
    with pytest.raises(LevelwakeError, match="missing"):
        read_idle(tmp_path / "idle.dat")
    path = tmp_path / "idle.dat"
    path.write_text("0 0 0 1e-7 0 1.2\n0 x 0 1e-7 0 1.2\n" * 3)
    with pytest.raises(LevelwakeError, match="not numeric"):
        read_idle(path)


def test_falling_table(tmp_path):
    table = tmp_path / "falling.csv"
    table.write_text(falling_text({"typical": 3.48, "slow_hot": 3.7}, {"typical": 27, "slow_hot": 60}, "test"))
    assert read_falling("slow_hot", table) == 3.7
    with pytest.raises(LevelwakeError, match="no falling trip"):
        read_falling("fast_cold", table)
    table.write_text("corner,temp_c,falling_mv\ntypical,27,three\n")
    with pytest.raises(LevelwakeError, match="garbled"):
        read_falling("typical", table)
    with pytest.raises(LevelwakeError, match="missing"):
        read_falling("typical", tmp_path / "none.csv")


def test_falling_trip_read_from_each_corner(tmp_path):
    folder = tmp_path / "slow_hot_temp_60.0"
    folder.mkdir()
    (folder / "post.log").write_text("rising_mv = 3.8\nfalling_mv = 3.7\n")
    assert read_trip(tmp_path, 60, "falling_mv", "slow_hot") == 3.7
    with pytest.raises(LevelwakeError, match="left no"):
        read_trip(tmp_path, 0, "falling_mv", "slow_hot")


def test_committed_falling_table_holds_every_corner():
    for corner in ("typical", "slow_cold", "slow_hot", "fast_hot", "fast_cold"):
        value = read_falling(corner, ROOT / "benches" / "wur_falling.csv")
        print(f"{corner}: {value} mV", flush=True)
        assert 2.5 < value < 4.5


def test_idle_post_needs_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "wur_idle.py")], env=environment,
                            capture_output=True, text=True, timeout=60, cwd=ROOT)
    print(result.stderr, flush=True)
    assert result.returncode != 0
    assert "SIGNOFF_PROCESS" in result.stderr


# The corner of a run from its conditions, not its name

def test_locked_corner_found_from_its_conditions():
    limits = ROOT / "signoff" / "wur.limits.toml"
    assert table_corner(read_conditions(SLOW_COLD), limits) == "slow_cold"
    assert table_corner(read_conditions(dict(SLOW_COLD, SIGNOFF_TEMP="60.0")), limits) == "slow_hot"
    typical = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ", "SIGNOFF_HBT": "typ",
               "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "slow_cold"}
    assert table_corner(read_conditions(typical), limits) == "typical"


@pytest.mark.parametrize("change", [{"SIGNOFF_VDD": "1.32"}, {"SIGNOFF_TEMP": "27"}, {"SIGNOFF_PROCESS": "sf"},
                                    {"SIGNOFF_RES": "bcs", "SIGNOFF_CAP": "bcs", "SIGNOFF_HBT": "bcs"},
                                    {"SIGNOFF_HBT": "typ"}])
def test_a_crossing_or_moved_corner_has_no_table_corner(change):
    # slow_cold's name stays, as under --at, but its conditions no longer match it
    conditions = read_conditions(dict(SLOW_COLD, SIGNOFF_CORNER="slow_cold", **change))
    assert table_corner(conditions, ROOT / "signoff" / "wur.limits.toml") is None


def test_missing_or_garbled_conditions_fail():
    with pytest.raises(LevelwakeError, match="SIGNOFF_HBT is not set"):
        read_conditions({key: value for key, value in SLOW_COLD.items() if key != "SIGNOFF_HBT"})
    for garbled in ("1.o8", "nan", ""):
        with pytest.raises(LevelwakeError, match="SIGNOFF_VDD"):
            read_conditions(dict(SLOW_COLD, SIGNOFF_VDD=garbled))


def test_garbled_or_missing_specification_fails(tmp_path):
    conditions = read_conditions(SLOW_COLD)
    with pytest.raises(LevelwakeError, match="missing"):
        table_corner(conditions, tmp_path / "none.toml")
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(LevelwakeError, match="names no corner"):
        table_corner(conditions, path)
    path.write_text('[[corner]]\nname = "slow_cold"\nprocess = "ss"\nvdd = "low"\n')
    with pytest.raises(LevelwakeError, match="garbled corner"):
        table_corner(conditions, path)


def test_falling_trip_printed_by_the_offset_post():
    assert printed_figure("rising_mv = 3.2\nfalling_mv = 3.07600\n", "falling_mv") == pytest.approx(3.076)
    for text, words in (("rising_mv = 3.2\n", "0 times"), ("falling_mv = 3\nfalling_mv = 3\n", "2 times"),
                        ("falling_mv = 3.o\n", "not a number"), ("falling_mv = nan\n", "not a number")):
        with pytest.raises(LevelwakeError, match=words):
            printed_figure(text, "falling_mv")
