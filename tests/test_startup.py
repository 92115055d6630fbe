"""Tests of the start-up bench's settling reader and its post script."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from levelwake import LevelwakeError
from levelwake.bench.settle import read_run, settle_time, started_supply, worst

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.08
BD, BR = 0.7003, 0.7001
IDD = 150e-9
RS = 0.043
START = 10e-6
STOP = 3.01e-3


def trace(start=START, stop=STOP, points=601, change=None):
    """A settled trace of (time, out, bd, br, idd, vdd, rs); change(time, row) may alter a row."""
    rows = []
    for index in range(points):
        time = stop * index / (points - 1)
        row = {"out": 0.0, "bd": BD, "br": BR, "idd": IDD, "vdd": SUPPLY, "rs": RS}
        if time < start:
            row = {"out": SUPPLY, "bd": 0.0, "br": 0.0, "idd": 2e-6, "vdd": SUPPLY * time / start, "rs": 0.0}
        if change:
            change(time, row)
        rows.append((time, row["out"], row["bd"], row["br"], row["idd"], row["vdd"], row["rs"]))
    return rows


def write_run(path, rows):
    path.write_text("".join(" ".join(f"{row[0]:.9e} {value:.9e}" for value in row[1:]) + "\n" for row in rows))
    return path


def until(limit, name, value):
    """A change that holds a column at a value up to a time."""
    def change(time, row):
        if START <= time < limit:
            row[name] = value
    return change


# Each of the three conditions, just inside and just outside

@pytest.mark.parametrize("name, inside, outside", [
    ("bd", BD + 0.49e-3, BD + 0.51e-3),
    ("bd", BD - 0.49e-3, BD - 0.51e-3),
    ("br", BR + 0.49e-3, BR + 0.51e-3),
    ("out", 0.099 * SUPPLY, 0.101 * SUPPLY),
    ("idd", 1.49 * IDD, 1.51 * IDD),
    ("idd", 0.51 * IDD, 0.49 * IDD),
])
def test_each_condition_just_inside_and_just_outside(name, inside, outside):
    held = settle_time(trace(change=until(1.2e-3, name, inside)), START, IDD)
    late = settle_time(trace(change=until(1.2e-3, name, outside)), START, IDD)
    print(f"{name}: inside {held}, outside {late}", flush=True)
    assert held == 0.0
    assert late == pytest.approx(1.2e-3 - START, abs=6e-6)


def test_settles_when_the_last_bad_point_passes():
    rows = trace(change=until(0.5e-3, "out", SUPPLY))
    found = settle_time(rows, START, IDD)
    print(f"settled {found * 1e6:.1f} us after the ramp", flush=True)
    assert found == pytest.approx(0.5e-3 - START, abs=6e-6)


def test_a_dead_reference_never_settles():
    # out stays low and every node is static, but the supply current is leakage
    def dead(time, row):
        row.update(out=0.0, bd=0.001, br=0.001, idd=2e-10, rs=0.0003)
    found = settle_time(trace(change=dead), START, IDD)
    print(f"dead reference: {found}", flush=True)
    assert found is None


def test_a_block_unsettled_at_the_end_never_settles():
    found = settle_time(trace(change=until(STOP + 1, "out", SUPPLY)), START, IDD)
    assert found is None


def test_started_supply_needs_a_started_reference():
    assert started_supply(trace()) == pytest.approx(IDD)
    with pytest.raises(LevelwakeError, match="did not start"):
        started_supply(trace(change=lambda time, row: row.update(rs=0.009)))


def test_settle_time_refuses_a_bad_start_or_supply():
    with pytest.raises(LevelwakeError, match="does not hold"):
        settle_time(trace(), STOP, IDD)
    with pytest.raises(LevelwakeError, match="positive"):
        settle_time(trace(), START, 0.0)


# The worst of the three runs

@pytest.mark.parametrize("settles, expected", [
    ({"ramp10": 4e-4, "ramp100m": 1e-5, "dip": 3e-4}, ("ramp10", 4e-4)),
    ({"dip": 3e-4, "ramp100m": 1e-5, "ramp10": 4e-4}, ("ramp10", 4e-4)),
    ({"ramp10": 1e-5, "dip": 5e-4}, ("dip", 5e-4)),
    ({"dip": 5e-4, "ramp10": 1e-5}, ("dip", 5e-4)),
    ({"ramp10": 9e-4, "dip": None}, ("dip", None)),
    ({"dip": None, "ramp10": 9e-4}, ("dip", None)),
])
def test_worst_in_both_orders(settles, expected):
    assert worst(settles) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(LevelwakeError):
        worst({})


# Missing, garbled and cut-short traces

def test_missing_trace_fails(tmp_path):
    with pytest.raises(LevelwakeError, match="missing"):
        read_run(tmp_path / "startup_ramp10.dat", STOP)


@pytest.mark.parametrize("text", [
    "0 1 0 2 0 3\n" * 5,
    "0 1 0 2 0 3 0 4 0 5 0 six\n" * 5,
    "0 nan 0 2 0 3 0 4 0 5 0 6\n" * 5,
    "",
])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "startup_ramp10.dat"
    path.write_text(text)
    with pytest.raises(LevelwakeError):
        read_run(path, STOP)


def test_run_cut_short_by_its_step_bound_fails(tmp_path):
    path = write_run(tmp_path / "startup_ramp10.dat", trace(stop=2e-3))
    with pytest.raises(LevelwakeError, match="step bound"):
        read_run(path, STOP)


# The post script on four recorded runs

def write_bench(folder, dead=()):
    write_run(folder / "startup_kick.dat", trace())
    for name, start, stop in [("ramp10", 10e-6, 3.01e-3), ("ramp100m", 100e-3, 103e-3), ("dip", 2.021e-3, 5.021e-3)]:
        def late(time, row, start=start):
            if start <= time < start + 2e-4:
                row["out"] = SUPPLY
        def gone(time, row):
            row.update(out=0.0, idd=2e-10)
        write_run(folder / f"startup_{name}.dat",
                  trace(start=start, stop=stop, points=1201, change=gone if name in dead else late))


CLEAN_LOG = "Circuit: * wur bench\nNo. of Data Rows : 1201\n"


def post(folder, log=CLEAN_LOG):
    if log is not None:
        (Path(folder) / "run.log").write_text(log)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "wur_startup.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr, flush=True)
    return result


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_post_script_prints_each_run_and_the_worst(tmp_path):
    write_bench(tmp_path)
    result = post(tmp_path)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["settled_runs"] == 3
    assert found["idd_started_ua"] == pytest.approx(0.15)
    assert found["ramp10_us"] == pytest.approx(200, abs=6)
    assert found["settle_us"] == max(found["ramp10_us"], found["ramp100m_us"], found["dip_us"])


def test_post_script_fails_a_dead_run_by_its_figure(tmp_path):
    write_bench(tmp_path, dead={"dip"})
    result = post(tmp_path)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["settled_runs"] == 2
    assert found["dip_us"] == pytest.approx(3000)
    assert found["settle_us"] == pytest.approx(3000)
    assert "not settled" in result.stderr


def test_post_script_fails_a_missing_run(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "startup_dip.dat").unlink()
    result = post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_post_script_fails_a_nan_in_its_log(tmp_path):
    write_bench(tmp_path)
    result = post(tmp_path, log=CLEAN_LOG + "Warning: The temperature limiting function received NaN\n")
    assert result.returncode != 0
    assert "voiding" in result.stderr
