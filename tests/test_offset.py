"""Tests of the offset bench's measurements."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from levelwake import LevelwakeError
from levelwake.bench.trips import (crossings, difference_at, read_trace, read_vth, threshold_mv, trips, vth_at)
from levelwake.bench.vth import read_rising, table_text

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.2


def sweep(rising, falling, start=2e-3, turn=33e-3, stop=63e-3, span=3.0, centre=3.45, points=600, extra=()):
    """A trace whose out rises at `rising` on the way up and falls at `falling` on the way back."""
    rows = []
    high = False
    for index in range(points + 1):
        time = stop * index / points
        if time < start:
            difference = centre - span
        elif time < turn - 1e-3:
            difference = centre - span + 2 * span * (time - start) / (turn - 1e-3 - start)
        elif time < turn:
            difference = centre + span
        else:
            difference = centre + span - 2 * span * (time - turn) / (stop - turn)
        high = difference >= rising if not high else difference > falling
        glitch = any(low <= time <= high_time for low, high_time in extra)
        rows.append((time, difference, SUPPLY if high != glitch else 0.0, SUPPLY))
    return rows


def write_trace(path, rows):
    path.write_text("".join(f" {t:.9e} {d:.9e} {t:.9e} {o:.9e} {t:.9e} {s:.9e}\n" for t, d, o, s in rows))
    return path


# Find the trips

def test_trips_of_a_clean_sweep():
    found = trips(sweep(3.6, 3.3), 2e-3, 33e-3)
    print(f"rising {found['rising']:.4f} mV, falling {found['falling']:.4f} mV", flush=True)
    assert found["rising"] == pytest.approx(3.6, abs=0.02)
    assert found["falling"] == pytest.approx(3.3, abs=0.02)
    assert found["transitions"] == 2


def test_trip_just_inside_and_just_outside_the_sweep():
    inside = trips(sweep(6.44, 0.46), 2e-3, 33e-3)
    print(f"inside: {inside}", flush=True)
    assert inside["rising"] == pytest.approx(6.44, abs=0.02)
    with pytest.raises(LevelwakeError, match="never rises"):
        trips(sweep(6.46, 0.46), 2e-3, 33e-3)
    with pytest.raises(LevelwakeError, match="never falls"):
        trips(sweep(6.0, 0.44), 2e-3, 33e-3)


def test_first_crossing_wins_in_either_order():
    # A glitch before the trip, once low and once high in the difference: the first in time is reported
    early = trips(sweep(3.6, 3.3, extra=[(10e-3, 10.2e-3)]), 2e-3, 33e-3)
    late = trips(sweep(3.0, 2.8, extra=[(17e-3, 17.2e-3)]), 2e-3, 33e-3)
    print(f"early glitch {early}, late glitch {late}", flush=True)
    assert early["rising"] < 3.6 and early["transitions"] == 4
    assert late["rising"] == pytest.approx(3.0, abs=0.02) and late["transitions"] == 4


def test_crossing_before_start_is_left_out():
    rows = sweep(3.6, 3.3)
    rows[1] = (rows[1][0], rows[1][1], SUPPLY, SUPPLY)
    assert all(time >= 2e-3 for time, _, _ in crossings(rows, 2e-3, 33e-3))


def test_sweep_window_outside_the_trace():
    with pytest.raises(LevelwakeError, match="does not hold the sweep"):
        trips(sweep(3.6, 3.3, stop=30e-3, turn=20e-3), 2e-3, 33e-3)


def test_difference_at():
    rows = sweep(3.6, 3.3)
    assert difference_at(rows, 1.9e-3) == pytest.approx(0.45)
    with pytest.raises(LevelwakeError):
        difference_at(rows, 1.0)


# Read the trace

def test_missing_trace(tmp_path):
    with pytest.raises(LevelwakeError, match="missing"):
        read_trace(tmp_path / "offset.dat")


@pytest.mark.parametrize("text", ["", " 1 2 3\n", " 0 1 0 0 0 1.2\n 1 2 1 x 1 1.2\n 2 3 2 1 2 1.2\n",
                                  " 0 1 0 0 0 1.2\n 1 nan 1 0 1 1.2\n 2 3 2 1 2 1.2\n"])
def test_garbled_trace(tmp_path, text):
    path = tmp_path / "offset.dat"
    path.write_text(text)
    print(f"trace {text!r}", flush=True)
    with pytest.raises(LevelwakeError):
        read_trace(path)


def test_trace_round_trip(tmp_path):
    rows = read_trace(write_trace(tmp_path / "offset.dat", sweep(3.6, 3.3)))
    assert trips(rows, 2e-3, 33e-3)["rising"] == pytest.approx(3.6, abs=0.02)


# VTH table

def test_vth_table_against_vt_ln_k_by_hand():
    # k/q is 86.17 uV/K and ln(8/7) is 0.1335, so VTH is 3.143 mV at 0 degC and 3.834 mV at 60 degC
    by_hand = {0: 0.08617 * 273.15 * 0.13353, 27: 0.08617 * 300.15 * 0.13353, 60: 0.08617 * 333.15 * 0.13353}
    table = read_vth(ROOT / "benches" / "wur_vth.csv")
    for temp, value in by_hand.items():
        print(f"{temp} degC: VTH {table[temp]:.3f} mV, VT ln k by hand {value:.3f} mV", flush=True)
        assert threshold_mv(temp) == pytest.approx(value, rel=1e-3)
        assert table[temp] == pytest.approx(value, rel=0.1)
    assert table[0] < table[27] < table[60]


def test_vth_table_missing_garbled_or_without_the_temperature(tmp_path):
    with pytest.raises(LevelwakeError, match="missing"):
        read_vth(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("temp_c,vth_mv\n0,three\n")
    with pytest.raises(LevelwakeError, match="cannot be read"):
        read_vth(garbled)
    table = tmp_path / "vth.csv"
    table.write_text("# comment\ntemp_c,vth_mv\n0,3.1\n60,3.8\n")
    assert vth_at(read_vth(table), 60) == 3.8
    with pytest.raises(LevelwakeError, match="no row at 27"):
        vth_at(read_vth(table), 27)


def test_vth_writer_reads_each_run(tmp_path):
    for temp, value in ((0, 3.2), (60, 3.8)):
        folder = tmp_path / f"typical_temp_{float(temp)}"
        folder.mkdir()
        (folder / "post.log").write_text(f"rising_mv = {value}\nfalling_mv = 3.0\n")
    found = read_rising(tmp_path, (0, 60))
    assert found == {0: 3.2, 60: 3.8}
    assert "60,3.8000," in table_text(found, "test")
    (tmp_path / "typical_temp_60.0" / "post.log").write_text("rising_mv = ?\n")
    with pytest.raises(LevelwakeError, match="not a number"):
        read_rising(tmp_path, (0, 60))
    with pytest.raises(LevelwakeError, match="left no"):
        read_rising(tmp_path, (0, 27))


# Post script

CLEAN_LOG = "Circuit: * wur bench\nNo. of Data Rows : 2000\n"


def post(folder, log=CLEAN_LOG, **environment):
    if log is not None:
        (Path(folder) / "run.log").write_text(log)
    command = [sys.executable, str(ROOT / "benches" / "wur_offset.py")]
    env = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_TEMP", "WUR_VTH")}
    env.update(SIGNOFF_DIR=str(folder), **environment)
    print(" ".join(command), environment, flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60, env=env)


def test_post_prints_the_offset(tmp_path):
    write_trace(tmp_path / "offset.dat", sweep(3.6, 3.3, turn=8e-3, stop=13e-3, centre=threshold_mv(27)))
    result = post(tmp_path, SIGNOFF_TEMP="27")
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    vth = read_vth(ROOT / "benches" / "wur_vth.csv")[27]
    assert float(figures["offset_mv"]) == pytest.approx(float(figures["rising_mv"]) - vth, abs=1e-4)
    assert abs(float(figures["force_error_mv"])) < 0.01


def test_post_fails_on_a_nan_in_the_log_or_without_a_log(tmp_path):
    write_trace(tmp_path / "offset.dat", sweep(3.6, 3.3, turn=8e-3, stop=13e-3, centre=threshold_mv(27)))
    result = post(tmp_path, log=CLEAN_LOG + "Warning: The temperature limiting function received NaN\n",
                  SIGNOFF_TEMP="27")
    assert result.returncode != 0 and "voiding" in result.stderr
    (tmp_path / "run.log").unlink()
    result = post(tmp_path, log=None, SIGNOFF_TEMP="27")
    assert result.returncode != 0 and "no ngspice log" in result.stderr


def test_post_fails_without_temperature_or_trace(tmp_path):
    assert post(tmp_path).returncode != 0
    assert post(tmp_path, SIGNOFF_TEMP="27").returncode != 0
    write_trace(tmp_path / "offset.dat", sweep(3.6, 3.3))
    assert post(tmp_path, SIGNOFF_TEMP="13").returncode != 0


def test_threshold_is_proportional_to_absolute_temperature():
    assert threshold_mv(60) / threshold_mv(0) == pytest.approx(333.15 / 273.15)
    assert math.isclose(threshold_mv(-273.15), 0.0, abs_tol=1e-12)


# Forced difference on the block

@pytest.mark.parametrize("corner", ["typical", "slow_hot"])
def test_forced_difference_lands_on_its_target(corner):
    netlist = ROOT / "build" / "wur.spice"
    assert netlist.is_file(), "build/wur.spice is missing; make wur builds it"
    command = ["signoff", "sim", "signoff/wur.toml", "offset", "--corner", corner, "--schematic", "--samples", "0"]
    print(" ".join(command), flush=True)
    env = dict(os.environ, WUR_VTH="none")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900, env=env)
    print(result.stdout[-2000:], result.stderr[-2000:], flush=True)
    assert result.returncode == 0
    error = re.search(r"force_error_mv=(\S+?),", result.stdout)
    assert error, "the bench printed no force_error_mv"
    print(f"{corner}: probed difference off its target by {float(error.group(1)):.5f} mV", flush=True)
    assert abs(float(error.group(1))) <= 0.05
