"""Tests of the idle bench's measurement and its falling trip."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from levelwake import LevelwakeError
from levelwake.bench.idle import (DEAD_SUPPLY_A, idle_figures, margin_mv, mismatch_sample, post_falling,
                                  printed_figure, read_idle)

ROOT = Path(__file__).resolve().parents[1]
OFFSET_POST = ROOT / "benches" / "wur_offset.py"
SUPPLY = 1.2
IDD = 240e-9

SPEC = importlib.util.spec_from_file_location("wur_idle", ROOT / "benches" / "wur_idle.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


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


# Traces and printouts that must fail

def test_missing_or_garbled_idle_trace_fails(tmp_path):
    with pytest.raises(LevelwakeError, match="missing"):
        read_idle(tmp_path / "idle.dat")
    path = tmp_path / "idle.dat"
    path.write_text("0 0 0 1e-7 0 1.2\n0 x 0 1e-7 0 1.2\n" * 3)
    with pytest.raises(LevelwakeError, match="not numeric"):
        read_idle(path)


def test_idle_post_needs_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "wur_idle.py")], env=environment,
                            capture_output=True, text=True, timeout=60, cwd=ROOT)
    print(result.stderr, flush=True)
    assert result.returncode != 0
    assert "SIGNOFF_SEED is not set" in result.stderr


def test_falling_trip_printed_by_the_offset_post():
    assert printed_figure("rising_mv = 3.2\nfalling_mv = 3.07600\n", "falling_mv") == pytest.approx(3.076)
    for text, words in (("rising_mv = 3.2\n", "0 times"), ("falling_mv = 3\nfalling_mv = 3\n", "2 times"),
                        ("falling_mv = 3.o\n", "not a number"), ("falling_mv = nan\n", "not a number")):
        with pytest.raises(LevelwakeError, match=words):
            printed_figure(text, "falling_mv")


# The falling trip from a run of the offset deck

def offset_sweep(rising, falling, centre=3.1, span=3.0, points=1300):
    """Rows of an offset trace swept up from 2 ms to 7 ms and back from 8 ms to 13 ms."""
    rows = []
    high = False
    for index in range(points + 1):
        time = 13e-3 * index / points
        if time < 2e-3:
            difference = centre - span
        elif time < 7e-3:
            difference = centre - span + 2 * span * (time - 2e-3) / 5e-3
        elif time < 8e-3:
            difference = centre + span
        else:
            difference = centre + span - 2 * span * (time - 8e-3) / 5e-3
        high = difference >= rising if not high else difference > falling
        rows.append((time, difference, SUPPLY if high else 0.0, SUPPLY))
    return rows


def offset_run(folder, rows, log="No. of Data Rows : 1301\n"):
    """A run folder of the offset deck as ngspice leaves it."""
    folder.mkdir()
    (folder / "ngspice.log").write_text(log)
    (folder / "offset.dat").write_text("".join(f" {t:.9e} {d:.9e} {t:.9e} {o:.9e} {t:.9e} {s:.9e}\n"
                                               for t, d, o, s in rows))
    return folder


def test_falling_trip_from_the_offset_post(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    folder = offset_run(tmp_path / "trip", offset_sweep(3.3, 2.96))
    falling = post_falling(folder, OFFSET_POST)
    printout = (folder / "post.log").read_text()
    print(printout, flush=True)
    assert falling == pytest.approx(2.96, abs=0.02)
    assert "offset_mv" not in printout


def test_missing_or_garbled_offset_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "0")

    # Check a folder with no trace and no log
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(LevelwakeError, match="failed"):
        post_falling(empty, OFFSET_POST)

    # Check a trace with a non-numeric field
    garbled = offset_run(tmp_path / "garbled", offset_sweep(3.3, 2.96))
    lines = (garbled / "offset.dat").read_text().splitlines()
    lines[400] = lines[400].replace("e-03", "e-0x", 1)
    (garbled / "offset.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(LevelwakeError, match="not numeric"):
        post_falling(garbled, OFFSET_POST)

    # Check a sweep that never reaches the falling trip
    with pytest.raises(LevelwakeError, match="never falls"):
        post_falling(offset_run(tmp_path / "short", offset_sweep(3.3, -1.0)), OFFSET_POST)

    # Check a log that holds a NaN
    with pytest.raises(LevelwakeError, match="voiding"):
        post_falling(offset_run(tmp_path / "nan", offset_sweep(3.3, 2.96), "v(xdut.g) = nan\n"), OFFSET_POST)


@pytest.mark.parametrize("printout, words", [("", "0 times"), ("rising_mv = 3.3\n", "0 times"),
                                             ("falling_mv = 2.9x\n", "not a number"),
                                             ("falling_mv = 2.9\nfalling_mv = 3.0\n", "2 times")])
def test_missing_or_garbled_post_printout_fails(tmp_path, printout, words):
    post = tmp_path / "post.py"
    post.write_text(f"print({printout!r}, end='')\n")
    with pytest.raises(LevelwakeError, match=words):
        post_falling(tmp_path, post)


def test_failed_post_fails_even_with_a_printout(tmp_path):
    post = tmp_path / "post.py"
    post.write_text("import sys\nprint('falling_mv = 2.9')\nsys.exit('no trace')\n")
    with pytest.raises(LevelwakeError, match="failed.*no trace"):
        post_falling(tmp_path, post)


# A trip run at nominal runs, none at mismatch samples

def test_nominal_run_or_mismatch_sample_from_the_seed():
    assert mismatch_sample({"SIGNOFF_SEED": ""}) is False
    assert mismatch_sample({"SIGNOFF_SEED": "7"}) is True
    with pytest.raises(LevelwakeError, match="SIGNOFF_SEED is not set"):
        mismatch_sample({})
    for garbled in ("x", "-1", "1.5"):
        with pytest.raises(LevelwakeError, match="whole number"):
            mismatch_sample({"SIGNOFF_SEED": garbled})


@pytest.fixture
def quiet_bench(monkeypatch, tmp_path):
    """The idle bench with its runs replaced by a quiet trace and 80 uV of noise; it lists its trip runs."""
    trip_runs = []

    def falling_here(folder):
        trip_runs.append(folder)
        return 3.3

    monkeypatch.setattr(bench, "noise_figures", lambda folder: {"rms_uv": 80.0, "_amplitude": 1e-12})
    monkeypatch.setattr(bench, "signoff_deck", lambda path, parameters=None: path)
    monkeypatch.setattr(bench, "run", lambda folder, deck, outputs: (None, [Path(folder) / outputs[0]]))
    monkeypatch.setattr(bench, "read_idle", lambda path: trace())
    monkeypatch.setattr(bench, "falling_here", falling_here)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return trip_runs


def test_nominal_run_measures_the_margin(quiet_bench, monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert bench.main() == 0
    printout = capsys.readouterr().out
    print(printout, flush=True)
    assert quiet_bench == [tmp_path / "trip"]
    assert printed_figure(printout, "falling_mv") == pytest.approx(3.3)
    assert printed_figure(printout, "margin_mv") == pytest.approx(3.3 - 2 - 0.48)


def test_mismatch_sample_prints_no_margin(quiet_bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "5")
    assert bench.main() == 0
    printout = capsys.readouterr().out
    print(printout, flush=True)
    assert quiet_bench == []
    assert "margin not measured at mismatch sample 5" in printout
    assert printed_figure(printout, "toggles") == 0
    for name in ("falling_mv", "margin_mv"):
        with pytest.raises(LevelwakeError, match="0 times"):
            printed_figure(printout, name)


def test_failed_trip_run_fails_the_bench(quiet_bench, monkeypatch, capsys):
    def stopped(folder):
        raise LevelwakeError(f"ngspice failed in {folder}")

    monkeypatch.setattr(bench, "falling_here", stopped)
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert bench.main() == 1
    captured = capsys.readouterr()
    print(captured.err, flush=True)
    assert "ngspice failed" in captured.err
    assert "margin_mv" not in captured.out
