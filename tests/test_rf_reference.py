"""Arithmetic and verdict of the 2.4 GHz reference study"""

import importlib.util
import math
import sys
from pathlib import Path

import numpy
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "study" / "wur_rf_reference.py"
SPEC = importlib.util.spec_from_file_location("wur_rf_reference", SCRIPT)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


def result(figure, prediction=8.5572):
    return {"figure": figure, "prediction": prediction, "window": (7.0, 7.5)}


def test_window_average_of_a_ramp_by_hand():
    # A ramp of slope 2 on uneven points: the mean over a window is its value at the window's middle
    time_s = numpy.array([0.0, 1.0, 3.0, 3.5])
    signal = 2 * time_s
    means = study.averages(time_s, signal, numpy.array([0.5, 2.5, 3.25]))
    assert means == pytest.approx([3.0, 5.75])


def test_carrier_amplitude_of_a_sine():
    time_s = numpy.arange(0, 10 / study.RF_HZ, 1 / (40 * study.RF_HZ))
    signal = 0.031 * numpy.sin(2 * math.pi * study.RF_HZ * time_s) + 0.4
    edges = numpy.array([0, 5, 10]) / study.RF_HZ
    assert study.fundamental(time_s, signal, edges) == pytest.approx([0.031, 0.031], rel=1e-3)


@pytest.mark.parametrize("fine, met", [(7.7315 - 0.0999, True), (7.7315 - 0.1001, False),
                                       (7.7315 + 0.0999, True), (7.7315 + 0.1001, False)])
def test_tolerance_limit_either_side(fine, met):
    results = {"1e-5": result(7.7315, 7.7315), "1e-6": result(fine, 7.7315)}
    lines, verdict = study.compare(results, prediction_limit_mv=1.0)
    print("\n".join(lines), flush=True)
    assert verdict is met


@pytest.mark.parametrize("figure, met", [(8.5572 - 0.1999, True), (8.5572 - 0.2001, False),
                                         (8.5572 + 0.2001, False)])
def test_prediction_limit(figure, met):
    assert study.compare({"1e-5": result(figure), "1e-6": result(figure)})[1] is met


def test_one_run_off_the_prediction_in_either_order():
    good, bad = result(8.5), result(7.73)
    for first, second in ((good, bad), (bad, good)):
        assert study.compare({"1e-5": first, "1e-6": second}, tolerance_limit_mv=1.0)[1] is False


def test_a_short_or_missing_run_is_no_pass():
    assert study.compare({"1e-5": result(8.5), "1e-6": None})[1] is False
    assert study.compare({"1e-5": result(8.5)})[1] is False
    assert study.compare({})[1] is False


def test_a_run_folder_without_its_files_fails(tmp_path):
    with pytest.raises(ValueError):
        study.analyse(tmp_path, 0.5)
    (tmp_path / "command.txt").write_text("ngspice -b -D tolerance=1e-5 -D step=20p deck.sp\n")
    with pytest.raises(OSError):
        study.analyse(tmp_path, 0.5)


def test_post_without_runs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "FOLDER", tmp_path)
    monkeypatch.setattr(sys, "argv", ["wur_rf_reference.py", "--post", "--tag", "s20_", "--bench",
                                      str(tmp_path / "post.log"), "--table", str(tmp_path / "figures.csv")])
    assert study.main() == 1
    assert not (tmp_path / "figures.csv").exists()


def test_garbled_rawfile_fails(tmp_path):
    path = tmp_path / "reference_tran.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(ValueError):
        study.read_raw(path)


# Simulation carrier and the carrier bench

BENCH = {"junction_rf": 0.871077, "junction_sim": 0.886759, "shift_rf_mv": 8.55716, "shift_sim_mv": 7.94816,
         "derating_db": 0.5}
POST_LOG = "idd_ua = 0.24128\n" + "".join(f"{name} = {value}\n" for name, value in BENCH.items())


def run(figure, name="s20_reltol_1e-5", derating=None, step=20e-12, rise=0.001):
    carrier = study.RF_HZ if derating is None else study.CARRIER_HZ
    return {"figure": figure, "prediction": 8.5572, "window": (19.0, 19.5), "rise": rise, "run": name,
            "points": 1_000_000, "end_us": 20.0, "netlist": "b3c7b48dd68c", "wall_s": 6300.0, "carrier_hz": carrier,
            "amplitude_v": 0.0355, "derating_db": derating or 0.0, "tolerance": "1e-5", "step_s": step}


def sim_run(figure, derating=0.5, step=5e-9, name="s20_sim_0.5db_5n"):
    return run(figure, name, derating, step)


def bench_folder(tmp_path, log=POST_LOG, header="* run at tt, 1.2 V, 27 C"):
    (tmp_path / "run.sp").write_text(header + "\n.end\n")
    (tmp_path / "post.log").write_text(log)
    return tmp_path / "post.log"


def test_spice_numbers():
    assert [study.spice_number(text) for text in ("5n", "2.5n", "20p", "1m", "1meg", "1e-5", "1000000.0")] == \
        pytest.approx([5e-9, 2.5e-9, 20e-12, 1e-3, 1e6, 1e-5, 1e6])
    with pytest.raises(ValueError):
        study.spice_number("5x")


def test_drive_of_a_2g4_and_a_sim_command(tmp_path):
    command = tmp_path / "command.txt"
    command.write_text("taskset -c 6 ngspice -b -D tolerance=1e-5 -D points=1000000 -D span=1m -D step=20p deck.sp\n")
    rf = study.drive(tmp_path)
    assert (rf["carrier_hz"], rf["derating_db"], rf["step_s"]) == pytest.approx((2.4e9, 0.0, 20e-12))
    amplitude = study.derated(study.open_circuit_peak(-25.0), 0.5)
    command.write_text(f"taskset -c 5 ngspice -b -D tolerance=1e-5 -D points=12000 -D span=1m -D step=5n "
                       f"-D carrier=1000000.0 -D amplitude={amplitude!r} deck.sp\n")
    sim = study.drive(tmp_path)
    assert (sim["carrier_hz"], sim["derating_db"], sim["step_s"]) == pytest.approx((1e6, 0.5, 5e-9))


def test_missing_or_half_drive_fails(tmp_path):
    with pytest.raises(ValueError):
        study.drive(tmp_path)
    (tmp_path / "command.txt").write_text("ngspice -b -D tolerance=1e-5 -D step=5n -D carrier=1e6 deck.sp\n")
    with pytest.raises(ValueError):
        study.drive(tmp_path)


def test_equivalent_amplitude_inverts_the_law():
    for amplitude in (0.001, 0.0298, 0.0310, 0.2):
        assert study.equivalent_amplitude(study.shift_mv(amplitude, 27.0)) == pytest.approx(amplitude, rel=1e-9)


@pytest.mark.parametrize("shift", [0.0, -1.0, math.nan, math.inf, 1e4])
def test_no_equivalent_amplitude(shift):
    with pytest.raises(ValueError):
        study.equivalent_amplitude(shift)


def test_derating_that_matches_by_hand():
    # 0.3 dB more source on the simulation carrier than on the 2.4 GHz one needs 0.3 dB more derating
    amplitude = 0.0298
    rf_mv = study.shift_mv(amplitude, 27.0)
    sim_mv = study.shift_mv(amplitude * 10 ** (0.3 / 20), 27.0)
    assert study.derating_to_match(sim_mv, rf_mv, 0.5) == pytest.approx(0.8, abs=1e-6)
    assert study.derating_to_match(rf_mv, sim_mv, 0.5) == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("rise, calm", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_settle_limit_either_side(rise, calm):
    result = run(8.0)
    result["rise"] = rise
    assert study.settled(result) is calm


@pytest.mark.parametrize("change, met", [(0.0199, True), (-0.0199, True), (0.0201, False), (-0.0201, False)])
def test_step_limit_either_side(change, met):
    coarse = sim_run(7.49527)
    fine = sim_run(7.49527 + change, step=2.5e-9, name="s20_sim_0.5db_2.5n")
    assert study.step_check(coarse, fine)[1] is met


def test_step_check_without_a_run_fails():
    assert study.step_check(sim_run(7.5), None)[1] is False
    assert study.step_check(None, sim_run(7.5))[1] is False


@pytest.mark.parametrize("offset, met", [(0.1999, True), (-0.1999, True), (0.2001, False), (-0.2001, False)])
def test_bench_limit_either_side_on_each_carrier(offset, met):
    rf_mv, sim_mv = BENCH["shift_rf_mv"], study.bench_shift(BENCH, 0.5)
    for rf_offset, sim_offset in ((offset, 0.0), (0.0, offset)):
        results = {"1e-5": run(rf_mv + rf_offset), "1e-6": run(rf_mv, "s20_reltol_1e-6")}
        lines, _, verdict = study.carrier_verdict(results, sim_run(sim_mv + sim_offset), BENCH)
        print("\n".join(lines), flush=True)
        assert verdict is met


def test_larger_carrier_in_either_order():
    below = study.carrier_verdict({"1e-5": run(8.0)}, sim_run(7.5), BENCH)[1]
    above = study.carrier_verdict({"1e-5": run(7.5)}, sim_run(8.0), BENCH)[1]
    assert below["conservative"] is True and below["excess_mv"] == pytest.approx(-0.5)
    assert below["derating_db"] < 0.5
    assert above["conservative"] is False and above["excess_mv"] == pytest.approx(0.5)
    assert above["derating_db"] > 0.5


def test_least_2g4_run_stands_for_2g4_in_either_order():
    for first, second in ((8.0, 7.9), (7.9, 8.0)):
        results = {"1e-5": run(first), "1e-6": run(second, "s20_reltol_1e-6")}
        summary = study.carrier_verdict(results, sim_run(7.95), BENCH)[1]
        assert summary["rf"]["figure"] == 7.9
        assert summary["conservative"] is False


def test_a_missing_run_gives_no_carrier_verdict():
    assert study.carrier_verdict({"1e-5": run(8.0), "1e-6": None}, sim_run(7.5), BENCH)[2] is False
    assert study.carrier_verdict({"1e-5": run(8.0)}, None, BENCH)[2] is False
    assert study.carrier_verdict({}, sim_run(7.5), BENCH)[2] is False


def test_bench_log_is_read(tmp_path):
    bench = study.read_bench(bench_folder(tmp_path))
    assert bench["shift_rf_mv"] == 8.55716
    assert study.bench_shift(bench, 0.5) == pytest.approx(7.94816, abs=1e-4)
    full = study.shift_mv(0.886759 * study.open_circuit_peak(-25.0), 27.0)
    assert study.bench_shift(bench, 0.0) == pytest.approx(full, rel=1e-9)


@pytest.mark.parametrize("log, header", [
    (POST_LOG.replace("shift_sim_mv = 7.94816", "shift_sim_mv = 7.9x"), "* run at tt, 1.2 V, 27 C"),
    (POST_LOG.replace("shift_rf_mv = 8.55716\n", ""), "* run at tt, 1.2 V, 27 C"),
    (POST_LOG.replace("derating_db = 0.5", "derating_db = 1.0"), "* run at tt, 1.2 V, 27 C"),
    (POST_LOG.replace("shift_sim_mv = 7.94816", "shift_sim_mv = 7.5"), "* run at tt, 1.2 V, 27 C"),
    (POST_LOG, "* run at ff, 1.32 V, -40 C"),
])
def test_garbled_bench_log_fails(tmp_path, log, header):
    with pytest.raises(ValueError):
        study.read_bench(bench_folder(tmp_path, log, header))


def test_missing_bench_log_fails(tmp_path):
    with pytest.raises(ValueError):
        study.read_bench(tmp_path / "post.log")


def write_table(path, rf_mv=8.0, sim_mv=7.5):
    results = [("rf", run(rf_mv)), ("sim", sim_run(sim_mv)),
               ("sim_half_step", sim_run(sim_mv, step=2.5e-9, name="s20_sim_0.5db_2.5n"))]
    study.write_table(path, study.table_rows(results, BENCH, rf_mv), "--post --tag s20_")
    return path


def test_table_round_trip(tmp_path):
    rows = study.read_table(write_table(tmp_path / "figures.csv"))
    assert [row["role"] for row in rows] == ["rf", "sim", "sim_half_step"]
    assert rows[0]["bench_mv"] == pytest.approx(8.55716)
    assert rows[1]["bench_miss_mv"] == pytest.approx(7.5 - study.bench_shift(BENCH, 0.5), abs=1e-5)
    assert float(rows[1]["derating_to_rf_db"]) < 0.5


@pytest.mark.parametrize("rf_offset, sim_offset, met", [(0.1999, -0.1999, True), (-0.1999, 0.1999, True),
                                                         (0.2001, 0.0, False), (-0.2001, 0.0, False),
                                                         (0.0, 0.2001, False), (0.0, -0.2001, False)])
def test_table_limit_either_side(tmp_path, rf_offset, sim_offset, met):
    path = write_table(tmp_path / "figures.csv", BENCH["shift_rf_mv"] + rf_offset,
                       study.bench_shift(BENCH, 0.5) + sim_offset)
    assert study.table_verdict(study.read_table(path))[1] is met


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text.split("\n", 1)[1],
    lambda text: text.replace("figure_mv", "figure"),
    lambda text: text.replace("7.50000", "7.5x"),
    lambda text: text.replace("7.50000", "nan"),
    lambda text: text.replace(",b3c7b48dd68c\n", "\n", 1),
    lambda text: "\n".join(text.splitlines()[:2]) + "\n",
])
def test_garbled_table_fails(tmp_path, change):
    path = write_table(tmp_path / "figures.csv")
    path.write_text(change(path.read_text()))
    with pytest.raises(ValueError):
        study.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        study.read_table(tmp_path / "figures.csv")


def test_shorter_pair_is_not_judged_against_the_bench(tmp_path):
    # A settled run of 8.4 mV stands for 2.4 GHz; the shorter pair at 8.0 mV only compares the tolerances
    results = [("rf_short", run(8.0)), ("rf_short", run(8.0)), ("rf", run(8.4)), ("sim", sim_run(7.9)),
               ("sim_half_step", sim_run(7.9, step=2.5e-9, name="s20_sim_0.5db_2.5n"))]
    path = tmp_path / "figures.csv"
    study.write_table(path, study.table_rows(results, BENCH, 8.4), "--post --tag s20_ --settle-tag s50_")
    rows = study.read_table(path)
    assert [row["role"] for row in rows][:3] == ["rf_short", "rf_short", "rf"]
    assert rows[0]["bench_mv"] == pytest.approx(8.55716)
    lines, met = study.table_verdict(rows)
    print("\n".join(lines), flush=True)
    assert met and len(lines) == 2
    assert not study.table_verdict([row for row in rows if row["role"] != "rf"])[1]


def test_table_without_its_runs_fails(tmp_path):
    rows = study.read_table(write_table(tmp_path / "figures.csv"))
    assert study.table_verdict([row for row in rows if row["role"] != "sim"])[1] is False
    assert study.table_verdict([row for row in rows if row["role"] != "rf"])[1] is False


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="levelwake:miss:rf_reference")
def test_committed_figures_against_the_bench():
    rows = study.read_table()
    for row in rows:
        print(f"{row['role']} {row['run']}: figure {row['figure_mv']:.5f} mV, bench {row['bench_mv']:.5f} mV, "
              f"rise {row['rise_mv']:+.5f} mV", flush=True)
    lines, met = study.table_verdict(rows)
    print("\n".join(lines), flush=True)
    assert met


def test_committed_simulation_carrier_is_under_2g4():
    rows = study.read_table()
    rf = min(row["figure_mv"] for row in rows if row["role"] == "rf")
    sim = [row["figure_mv"] for row in rows if row["role"] == "sim"]
    print(f"least 2.4 GHz figure {rf:.5f} mV, simulation carrier {sim} mV", flush=True)
    assert len(sim) == 1 and sim[0] <= rf


def test_committed_runs_settled():
    rows = study.read_table()
    for row in rows:
        print(f"{row['run']}: rise {row['rise_mv']:+.5f} mV over the last {study.SETTLE_US:g} us", flush=True)
    judged = [row for row in rows if row["role"] != "rf_short"]
    assert judged and all(abs(row["rise_mv"]) <= study.SETTLE_LIMIT_MV for row in judged)
