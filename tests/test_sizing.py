"""Tests of the sizing script."""

import dataclasses
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from levelwake import LevelwakeError
from levelwake.kit import model_dir
from levelwake.sizing import area, mc, transient
from levelwake.sizing.corners import read_corners, typical_at
from levelwake.sizing.mismatch import MosMismatch, read_mismatch
from levelwake.sizing.offset import (Budget, Candidate, Contributor, Operating, Size, budget_met, current_mismatch,
                                     first_stage_gm, hbt_pair_sigma, judge, largest, least_area, mirror_terms,
                                     thermal_voltage, total)
from levelwake.sizing.report import frozen_check
from levelwake.sizing.sweep import (Job, gm_id_at, hbt_at, hbt_table, mos_table, output_ohm, parse_wrdata,
                                    read_table, run_job)

ROOT = Path(__file__).resolve().parents[1]
MISMATCH_FILES = ("sg13g2_moslv_mismatch.lib", "sg13g2_hbt_mod_mismatch.lib", "resistors_mod_mismatch.lib",
                  "capacitors_mod_mismatch.lib")
CORNER_TEXT = """
[[corner]]
name = "typical"
process = "tt"
hbt = "typ"
vdd = 1.2
temp = 27
"""


@pytest.fixture
def corners(monkeypatch):
    """The project's corners, read from the default relative path."""
    monkeypatch.chdir(ROOT)
    found = read_corners()
    print(f"corners: {[corner.name for corner in found]}", flush=True)
    return found


@pytest.fixture
def kit_copy(tmp_path):
    for name in MISMATCH_FILES:
        shutil.copy(model_dir() / name, tmp_path / name)
    return tmp_path


def edit(path, old, new):
    # Read the kit file as Latin-1, because its header is not UTF-8
    text = path.read_text(encoding="latin-1")
    assert old in text, f"{path.name} holds no {old!r}"
    path.write_text(text.replace(old, new, 1), encoding="latin-1")


def sizing(*arguments):
    command = [sys.executable, "-m", "levelwake.sizing", *map(str, arguments)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1500)
    print(f"exit {result.returncode}", flush=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def write_logs(folder, figures):
    for index, figure in enumerate(figures, 1):
        sample = folder / f"typical_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"* sample {index}\n{figure}\n")


# Check the pair by hand

def test_thermal_voltage():
    assert thermal_voltage(27) == pytest.approx(25.87e-3, rel=1e-3)


def test_hbt_pair_sigma():
    sigma = hbt_pair_sigma(8, 0.1, 27)
    print(f"8 units a side at 27 degC: {sigma * 1e3:.4f} mV", flush=True)
    assert sigma == pytest.approx(25.87e-3 * 0.1 * 0.5, rel=0.01)
    assert sigma == pytest.approx(1.29e-3, rel=0.01)

    sigma = hbt_pair_sigma(80, 0.1, 60)
    print(f"80 units a side at 60 degC: {sigma * 1e3:.4f} mV", flush=True)
    assert sigma == pytest.approx(0.45e-3, rel=0.02)


def test_hbt_pair_without_units():
    with pytest.raises(LevelwakeError, match="at least one unit"):
        hbt_pair_sigma(0, 0.1, 27)


# Read the kit's mismatch

def test_kit_mismatch():
    found = read_mismatch()
    print(f"kit mismatch: {found}", flush=True)
    assert found.nmos.vth_v_um == pytest.approx(0.0039)
    assert found.pmos.vth_v_um == pytest.approx(0.0022)
    assert found.hbt_area == pytest.approx(0.1)
    assert found.mim_um == pytest.approx(0.01)
    assert found.resistors["rhigh"]["sheet"] == pytest.approx(0.05)


def test_kit_copy_reads_alike(kit_copy):
    assert read_mismatch(kit_copy) == read_mismatch()


def test_mos_parameter_deleted(kit_copy):
    path = kit_copy / "sg13g2_moslv_mismatch.lib"
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if "sg13g2_lv_nmos_delvto_mm" not in line]
    assert len(kept) == len(lines) - 1
    path.write_text("".join(kept))
    with pytest.raises(LevelwakeError, match="sg13g2_lv_nmos_delvto_mm"):
        read_mismatch(kit_copy)


def test_mos_parameter_garbled(kit_copy):
    edit(kit_copy / "sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_delvto_mm  = 0.0039",
         "sg13g2_lv_nmos_delvto_mm  = abc")
    with pytest.raises(LevelwakeError, match="sg13g2_lv_nmos_delvto_mm = 'abc'"):
        read_mismatch(kit_copy)


def test_hbt_area_garbled(kit_copy):
    # Replace the first qarea only, which lies in the npn13G2 subcircuit
    edit(kit_copy / "sg13g2_hbt_mod_mismatch.lib", "qarea='agauss(1, 0.1,", "qarea='agauss(1, x1,")
    with pytest.raises(LevelwakeError, match="qarea as 'x1'"):
        read_mismatch(kit_copy)


def test_capacitor_file_missing(kit_copy):
    (kit_copy / "capacitors_mod_mismatch.lib").unlink()
    with pytest.raises(LevelwakeError, match="capacitors_mod_mismatch.lib is missing"):
        read_mismatch(kit_copy)


# Sum the contributors

def test_largest_in_either_order():
    first = Contributor("first", {27: 0.3e-3})
    second = Contributor("second", {27: 0.2e-3})
    assert largest([first, second], 27).name == "first"
    assert largest([second, first], 27).name == "first"


def test_total():
    parts = [Contributor("first", {27: 0.3e-3}), Contributor("second", {27: 0.4e-3})]
    assert total(parts, 27) == pytest.approx(0.5e-3)


def test_budget_edge():
    budget = Budget()
    assert (budget.limit_v, budget.mean_v, budget.in_hand_v) == (2e-3, 0.15e-3, 0.4e-3)
    edge = (2e-3 - 0.15e-3 - 0.4e-3) / 3
    print(f"sigma at the edge of the budget: {edge * 1e3:.6f} mV", flush=True)

    # Step 1 nV either side of the edge
    met, worst = budget_met(edge - 1e-9, budget)
    assert met
    assert worst == pytest.approx(0.15e-3 + 3 * (edge - 1e-9) + 0.4e-3, rel=1e-12)
    met, worst = budget_met(edge + 1e-9, budget)
    assert not met
    assert worst == pytest.approx(0.15e-3 + 3 * (edge + 1e-9) + 0.4e-3, rel=1e-12)


# Check the MOS current mismatch

def test_larger_area_matches_better():
    nmos = read_mismatch().nmos
    small = current_mismatch(Size(1, 1, 1), 25, nmos)
    large = current_mismatch(Size(2, 4, 4), 25, nmos)
    print(f"relative current sigma: {small:.5f} at 1 um2, {large:.5f} at 32 um2", flush=True)
    assert large < small


def test_current_mismatch_by_hand():
    mismatch = MosMismatch(0.0039, 0.005, 0, 0)
    single = current_mismatch(Size(1, 1, 1), 0, mismatch)
    assert single == pytest.approx(math.sqrt(2) * 0.005, rel=1e-12)
    assert current_mismatch(Size(1, 1, 2), 0, mismatch) == pytest.approx(single / math.sqrt(2), rel=1e-12)


# Build the sweep tables

@pytest.mark.parametrize("text, columns, message", [
    ("0 1 2\n1 2 x\n2 3 4\n", 3, "not numeric"),
    ("0 1\n0.1 2 3\n0.2 3\n", 2, "has 3 columns, not 2"),
    ("0 1\n0.1 2\n", 2, "fewer than three points"),
], ids=["garbled", "column_count", "two_points"])
def test_bad_sweep_data(text, columns, message):
    with pytest.raises(LevelwakeError, match=message):
        parse_wrdata(text, columns)


def test_gm_id_of_exponential():
    rows = [[step * 0.005, 1e-12 * math.exp(step * 0.005 / 0.04)] for step in range(81)]
    table = mos_table(rows)
    assert len(table) == 79
    for row in table:
        assert row["gm_id"] == pytest.approx(25, rel=0.01)

    # Ask for densities either side of the table
    low = min(row["id_per_um_a"] for row in table)
    high = max(row["id_per_um_a"] for row in table)
    assert gm_id_at(table, math.sqrt(low * high)) == pytest.approx(25, rel=0.01)
    for density in (low / 2, high * 2):
        with pytest.raises(LevelwakeError, match="outside the table"):
            gm_id_at(table, density)


def test_hbt_sweep_short_of_2na():
    rows = [[0.3 + step * 0.001, 1e-11 * math.exp(step * 0.001 / 0.026), 0.3 + step * 0.001,
             1e-13 * math.exp(step * 0.001 / 0.026)] for step in range(135)]
    assert max(row[1] for row in rows) < 2e-9
    with pytest.raises(LevelwakeError, match="never reaches 2.0 nA"):
        hbt_table(rows)


@pytest.mark.parametrize("content, message", [
    (None, "cannot read the table"),
    ("", "is empty"),
    ("vgate_v,id_per_um_a,gm_id\n0.1,1e-9,abc\n", "not a number"),
], ids=["missing", "empty", "garbled"])
def test_bad_table(tmp_path, content, message):
    path = tmp_path / "nmos_l1_typical.csv"
    if content is not None:
        path.write_text(content)
    with pytest.raises(LevelwakeError, match=message):
        read_table(path)


# Read the corners

def test_project_corners(corners):
    assert [corner.name for corner in corners] == ["typical", "slow_cold", "slow_hot", "fast_hot", "fast_cold",
                                                   "typical_0c", "typical_60c"]
    assert typical_at(corners, 0).temp == 0
    assert typical_at(corners, 60).name == "typical_60c"
    with pytest.raises(LevelwakeError, match="no typical corner at 45"):
        typical_at(corners, 45)


def test_limits_without_corner(tmp_path):
    path = tmp_path / "wur.limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(LevelwakeError, match=r"no \[\[corner\]\]"):
        read_corners(path)


def test_corner_without_vdd(tmp_path):
    path = tmp_path / "wur.limits.toml"
    path.write_text(CORNER_TEXT.replace("vdd = 1.2\n", ""))
    with pytest.raises(LevelwakeError, match="typical .* lacks 'vdd'"):
        read_corners(path)


# Run one sweep of each kind

def test_nmos_sweep(corners, tmp_path):
    typical = typical_at(corners, 27)
    table = mos_table(run_job(Job("mos", "nmos", 1, typical, str(tmp_path / "nmos"))))
    for density in (1e-10, 1e-9):
        gm_id = gm_id_at(table, density)
        print(f"nmos l 1 um at {density:g} A/um: gm/ID {gm_id:.1f}", flush=True)
        assert gm_id > 25


def test_hbt_sweep(corners, tmp_path):
    typical = typical_at(corners, 27)
    table = hbt_table(run_job(Job("hbt", "npn13G2", 0, typical, str(tmp_path / "hbt"))))
    row = next(row for row in table if row["ic_na"] == 0.4)
    print(f"npn13G2 at 0.4 nA: VBE {row['vbe_mv']:.1f} mV, beta {row['beta']:.0f}", flush=True)
    assert 400 < row["vbe_mv"] < 520
    assert row["beta"] > 50

    # Compare the swept gm with the hand value IC / VT, within the unit's ideality
    hand = 0.4e-9 / thermal_voltage(27) * 1e9
    print(f"npn13G2 at 0.4 nA: gm {row['gm_ns']:.2f} nS, IC/VT {hand:.2f} nS", flush=True)
    assert abs(row["gm_ns"] - hand) / hand < 0.05


def test_nmos_sweep_below_the_bound(corners, tmp_path):
    typical = typical_at(corners, 27)
    table = mos_table(run_job(Job("mos", "nmos", 2, typical, str(tmp_path / "nmos"))))
    bound = 1 / thermal_voltage(27)
    print(f"nmos l 2 um: greatest gm/ID {max(row['gm_id'] for row in table):.1f}, bound 1/VT {bound:.1f}", flush=True)
    assert all(row["gm_id"] < bound for row in table)


def test_gm_id_of_a_table_with_no_current():
    with pytest.raises(LevelwakeError, match="no point with a drain current above zero"):
        gm_id_at([{"id_per_um_a": 0.0, "gm_id": 1.0}], 1e-9)


def test_sweep_of_unknown_process(corners, tmp_path):
    corner = dataclasses.replace(typical_at(corners, 27), name="nokit", process="nokit")
    with pytest.raises(LevelwakeError, match="ngspice failed"):
        run_job(Job("mos", "nmos", 1, corner, str(tmp_path / "nokit")))


# Read and compare the Monte Carlo

def test_read_samples(tmp_path):
    write_logs(tmp_path, ["dvbe_mv = 1.5", "dvbe_mv = -0.25", "dvbe_mv = 2e-1"])
    assert mc.read_samples(tmp_path, "typical", 3) == [1.5, -0.25, 0.2]


@pytest.mark.parametrize("figures, samples, message", [
    (["dvbe_mv = 1.5", "dvbe_mv = 1.5"], 3, "sample 3 left no"),
    (["dvbe_mv = 1.5", "dvbe = 1.5"], 2, "0 times"),
    (["dvbe_mv = 1.5", "dvbe_mv = 1.5\ndvbe_mv = 1.6"], 2, "2 times"),
    (["dvbe_mv = 1.5", "dvbe_mv = abc"], 2, "not a number"),
], ids=["missing_sample", "no_figure", "figure_twice", "garbled_figure"])
def test_bad_samples(tmp_path, figures, samples, message):
    write_logs(tmp_path, figures)
    with pytest.raises(LevelwakeError, match=message):
        mc.read_samples(tmp_path, "typical", samples)


def test_compare_known_sigma():
    values = [1.0, -1.0] * 100
    sigma = math.sqrt(200 / 199)
    error = sigma / math.sqrt(2 * 199)
    result = mc.compare(values, sigma)
    print(f"200 samples: sigma {result['sigma_mv']:.5f}, standard error {result['error_mv']:.5f}", flush=True)
    assert result["samples"] == 200
    assert result["mean_mv"] == pytest.approx(0, abs=1e-12)
    assert result["sigma_mv"] == pytest.approx(sigma, rel=1e-12)
    assert result["error_mv"] == pytest.approx(error, rel=1e-12)

    # Place the prediction just inside and just past 3 standard errors, above and below
    for side in (1, -1):
        assert mc.compare(values, sigma + side * 3 * error * (1 - 1e-6))["agrees"]
        assert not mc.compare(values, sigma + side * 3 * error * (1 + 1e-6))["agrees"]


@pytest.mark.parametrize("samples", [1, True], ids=["one", "bool"])
def test_run_refuses_sample_count(monkeypatch, samples):
    calls = []
    monkeypatch.setattr(mc, "signoff_sim", lambda *args, **kwargs: calls.append(args))
    with pytest.raises(LevelwakeError, match="at least 2"):
        mc.run(samples)
    assert calls == []


# Read and compare the block's offset Monte Carlo

def write_offsets(folder, temp, figures):
    for index, figure in enumerate(figures, start=1):
        run = folder / f"typical_temp_{temp:.1f}_sample_5000{index:04d}"
        run.mkdir(parents=True)
        if figure is not None:
            (run / "post.log").write_text(f"rising_mv = 3.5\n{figure}\nvth_mv = 3.2\n")


def test_read_offsets_names_stopped_runs(tmp_path):
    write_offsets(tmp_path, 0, ["offset_mv = 0.25", None, "offset_mv = -1e-1"])
    write_offsets(tmp_path, 60, ["offset_mv = 0.5", "offset_mv = 0.7"])
    values, stopped = mc.read_offsets(tmp_path, 0.0, 3)
    assert values == [0.25, -0.1]
    assert stopped == ["typical_temp_0.0_sample_50000002"]
    assert mc.read_offsets(tmp_path, 60.0, 2) == ([0.5, 0.7], [])


@pytest.mark.parametrize("figures, samples, message", [
    (["offset_mv = 0.2"], 2, "1 runs at 0 degC, not 2"),
    (["offset_mv = 0.2", "offset_mv = 0.2\noffset_mv = 0.3"], 2, "2 times"),
    (["offset_mv = 0.2", "offset_mv = nan"], 2, "offset_mv = nan"),
    (["offset_mv = 0.2", "offset_mv = 0.2.1"], 2, "not a number"),
], ids=["missing_run", "figure_twice", "not_finite", "garbled"])
def test_bad_offsets(tmp_path, figures, samples, message):
    write_offsets(tmp_path, 0, figures)
    with pytest.raises(LevelwakeError, match=message):
        mc.read_offsets(tmp_path, 0.0, samples)


def test_compare_offset_by_hand():
    # 0.1 +- 0.4 in equal halves: mean 0.1, sigma 0.4 sqrt(n / (n - 1))
    values = [0.5, -0.3] * 250
    sigma = 0.4 * math.sqrt(500 / 499)
    found = mc.compare_offset(values, [], 0.4, 0.15)
    print(f"500 runs: mean {found['mean_mv']:.5f}, sigma {found['sigma_mv']:.5f}, worst {found['worst_mv']:.5f}",
          flush=True)
    assert found["mean_mv"] == pytest.approx(0.1, rel=1e-12)
    assert found["sigma_mv"] == pytest.approx(sigma, rel=1e-12)
    assert found["mean_error_mv"] == pytest.approx(sigma / math.sqrt(500), rel=1e-12)
    assert found["sigma_error_mv"] == pytest.approx(sigma / math.sqrt(998), rel=1e-12)
    assert found["worst_mv"] == pytest.approx(0.1 + 3 * sigma, rel=1e-12)
    assert found["mean_agrees"] and found["sigma_agrees"] and found["met"]


def test_compare_offset_limits_either_side():
    values = [0.5, -0.3] * 250
    base = mc.compare_offset(values, [], 0.4, 0.15)
    mean_reach = 0.1 - 3 * base["mean_error_mv"]
    sigma_reach = 3 * base["sigma_error_mv"]

    # Put the kept mean and the predicted sigma just inside and just past 3 standard errors
    assert mc.compare_offset(values, [], 0.4, mean_reach * (1 + 1e-6))["mean_agrees"]
    assert not mc.compare_offset(values, [], 0.4, mean_reach * (1 - 1e-6))["mean_agrees"]
    for side in (1, -1):
        predicted = base["sigma_mv"] + side * sigma_reach * (1 - 1e-6)
        assert mc.compare_offset(values, [], predicted, 0.15)["sigma_agrees"]
        predicted = base["sigma_mv"] + side * sigma_reach * (1 + 1e-6)
        assert not mc.compare_offset(values, [], predicted, 0.15)["sigma_agrees"]

    # Hold |mean| + 3 sigma to the limit just either side, with the mean negative as well
    for sign in (1, -1):
        shifted = [sign * value for value in values]
        worst = base["worst_mv"]
        assert mc.compare_offset(shifted, [], 0.4, 0.15, limit_mv=worst * (1 + 1e-9))["met"]
        assert not mc.compare_offset(shifted, [], 0.4, 0.15, limit_mv=worst * (1 - 1e-9))["met"]


def test_stopped_run_fails_the_comparison():
    found = mc.compare_offset([0.5, -0.3] * 250, ["typical_temp_0.0_sample_50000007"], 0.4, 0.15)
    assert found["samples"] == 501 and found["finished"] == 500
    assert not found["mean_agrees"] and not found["sigma_agrees"] and not found["met"]
    with pytest.raises(LevelwakeError, match="cannot give a sigma"):
        mc.compare_offset([0.1], ["a", "b"], 0.4, 0.15)


def test_read_prediction(tmp_path):
    path = tmp_path / "prediction.json"
    path.write_text('{"sigma_mv": {"0": 0.4072, "60": 0.4826}, "mean_budget_mv": 0.15}')
    assert mc.read_prediction(path) == ({0.0: 0.4072, 60.0: 0.4826}, 0.15)
    with pytest.raises(LevelwakeError, match="missing"):
        mc.read_prediction(tmp_path / "none.json")
    for text in ('{"sigma_mv": {"0": "x"}, "mean_budget_mv": 0.15}', '{"sigma_mv": {"0": 0.4}}', "not json",
                 '{"sigma_mv": {"0": -0.4}, "mean_budget_mv": 0.15}'):
        path.write_text(text)
        with pytest.raises(LevelwakeError):
            mc.read_prediction(path)


def test_signoff_bounds_against_the_runs(tmp_path):
    values = [0.5, -0.3] * 250
    found = mc.compare_offset(values, [], 0.4, 0.15)
    low, high = found["mean_mv"] - 3 * found["sigma_mv"], found["mean_mv"] + 3 * found["sigma_mv"]
    path = tmp_path / "values.csv"
    where = '"typical temp=60.0, 3sigma of 500 samples"'
    path.write_text(f"row,where,value,unit,netlist\noffset,{where},{high},mV,schematic\n"
                    f"offset,{where},{low},mV,schematic\n")
    bounds = mc.signoff_bounds(path, 60.0, 500)
    assert bounds == (pytest.approx(low), pytest.approx(high))
    assert mc.agrees_with_signoff(found, bounds)
    assert not mc.agrees_with_signoff(found, (low, high + 2e-4))
    assert not mc.agrees_with_signoff(found, (low - 2e-4, high))
    with pytest.raises(LevelwakeError, match="0 offset values"):
        mc.signoff_bounds(path, 0.0, 500)
    path.write_text(f"row,where,value,unit,netlist\noffset,{where},x,mV,schematic\noffset,{where},1,mV,schematic\n")
    with pytest.raises(LevelwakeError, match="not a number"):
        mc.signoff_bounds(path, 60.0, 500)


@pytest.mark.parametrize("stopped_at, code", [(None, 0), (0.0, 1), (60.0, 1)], ids=["none", "cold", "hot"])
def test_monte_carlo_fails_on_a_stopped_run(monkeypatch, tmp_path, stopped_at, code):
    from levelwake.sizing import __main__ as command
    values = [0.5, -0.3] * 250
    (tmp_path / "prediction.json").write_text('{"sigma_mv": {"0": 0.4, "60": 0.4}, "mean_budget_mv": 0.15}')
    runs = {temp: (values, ["typical_temp_x_sample_5"] if temp == stopped_at else []) for temp in (0.0, 60.0)}
    monkeypatch.setattr(command.mc, "run", lambda samples: [1.0, -1.0] * 250)
    monkeypatch.setattr(command, "hbt_pair_sigma", lambda *args: 1.0e-3)
    monkeypatch.setattr(command.mc, "run_offset", lambda samples, seed: (runs, 1 if stopped_at is not None else 0))
    monkeypatch.setattr(command.mc, "signoff_bounds", lambda path, temp, samples: (0.1 - 1.2 * math.sqrt(500 / 499),
                                                                                   0.1 + 1.2 * math.sqrt(500 / 499)))
    rst = tmp_path / "mc.rst"
    assert command.main(["mc", "--samples", "500", "--rst", str(rst), "--folder", str(tmp_path)]) == code
    text = rst.read_text()
    print(text[-400:], flush=True)
    assert "Monte Carlo of the block's offset" in text
    assert ("These runs stopped: typical_temp_x_sample_5." in text) is (stopped_at is not None)


@pytest.mark.parametrize("samples", [1, True], ids=["one", "bool"])
def test_run_offset_refuses_sample_count(samples):
    with pytest.raises(LevelwakeError, match="at least 2"):
        mc.run_offset(samples)


# Check the mirror term by hand

def test_mirror_term_by_hand():
    pmos = MosMismatch(0.0022, 0.0033, 0, 0)
    threshold, factor = mirror_terms(8, 4, 30, pmos, 27)
    direct = thermal_voltage(27) * math.sqrt((30 * 0.0022) ** 2 + 0.0033 ** 2) / math.sqrt(32) * math.sqrt(1 / 7 + 1 / 8)
    print(f"mirror 7:8 of W 8 L 4 at gm/ID 30: {math.hypot(threshold, factor) * 1e6:.2f} uV, direct "
          f"{direct * 1e6:.2f} uV", flush=True)
    assert math.hypot(threshold, factor) == pytest.approx(direct, rel=1e-9)
    assert threshold == pytest.approx(thermal_voltage(27) * 30 * 0.0022 / math.sqrt(32) * math.sqrt(15 / 56),
                                      rel=1e-9)
    assert threshold == pytest.approx(155.4e-6, rel=0.01)


def test_mirror_term_with_edges():
    pmos = read_mismatch().pmos
    threshold, factor = mirror_terms(2, 2, 30, pmos, 27)
    bare = mirror_terms(2, 2, 30, dataclasses.replace(pmos, width_m=0, length_m=0), 27)
    assert threshold == bare[0]
    assert factor > bare[1]


def test_first_stage_gm_by_hand():
    operating = Operating()
    driven, replica = operating.side_currents()
    assert driven / replica == pytest.approx(8 / 7)
    assert driven + replica == pytest.approx(160e-9)
    assert first_stage_gm(operating, 27) == pytest.approx(8 / 15 * 160e-9 / thermal_voltage(27), rel=1e-12)


# Pick the array and the mirror

def candidate(units, area_um2, sigma_v, temps=(0, 27, 60)):
    return Candidate(units, Size(8, 4), area_um2, [Contributor("pair", {temp: sigma_v for temp in temps})])


def test_pick_at_the_edge_of_the_budget():
    budget = Budget()
    edge = budget.sigma_v
    temps = (0, 27, 60)
    just = judge(candidate(80, 1000, edge - 1e-9), temps, budget)
    print(f"edge sigma {edge * 1e3:.6f} mV: just under {just.met}, worst {just.worst_v[27] * 1e3:.6f} mV", flush=True)
    assert just.met
    assert just.worst_v[27] == pytest.approx(2e-3, abs=1e-8)

    # Step past the edge at one temperature only
    over = Candidate(80, Size(8, 4), 1000, [Contributor("pair", {0: edge - 1e-9, 27: edge - 1e-9, 60: edge + 1e-9})])
    assert not judge(over, temps, budget).met
    assert least_area([over, just]) is just


def test_least_area_in_either_order():
    budget = Budget()
    small = judge(candidate(64, 900, 0.3e-3), (27,), budget)
    large = judge(candidate(96, 1100, 0.3e-3), (27,), budget)
    assert least_area([small, large]) is small
    assert least_area([large, small]) is small

    # A smaller candidate that fails is passed over in either order
    failing = judge(candidate(64, 500, 0.6e-3), (27,), budget)
    assert least_area([failing, large]) is large
    assert least_area([large, failing]) is large


def test_least_area_tie_goes_to_the_first():
    budget = Budget()
    first = judge(candidate(80, 1000, 0.3e-3), (27,), budget)
    second = judge(candidate(96, 1000, 0.3e-3), (27,), budget)
    assert least_area([first, second]) is first
    assert least_area([second, first]) is second


def test_no_candidate_meets():
    failing = judge(candidate(96, 1000, 1e-3), (27,), Budget())
    with pytest.raises(LevelwakeError, match="no array and mirror"):
        least_area([failing])


def test_frozen_sizes():
    frozen = frozen_check(Candidate(80, Size(8, 4), 0, []))
    print(frozen["line"], flush=True)
    assert frozen["match"]
    other = frozen_check(Candidate(96, Size(8, 4), 0, []))
    assert not other["match"]
    assert "DIFFERS" in other["line"]


# Read the HBT and drain-sweep tables

def test_hbt_at_interpolates_in_log_current():
    table = [{"ic_na": 1.0, "vbe_mv": 400.0, "beta": 100.0}, {"ic_na": 4.0, "vbe_mv": 436.0, "beta": 160.0}]
    row = hbt_at(table, 2.0)
    assert row["vbe_mv"] == pytest.approx(418.0)
    assert row["beta"] == pytest.approx(130.0)
    assert hbt_at(list(reversed(table)), 2.0) == row
    for current in (0.99, 4.01):
        with pytest.raises(LevelwakeError, match="outside the HBT table"):
            hbt_at(table, current)


def test_output_resistance():
    rows = [[0.3, 80e-9], [0.4, 81e-9], [0.5, 82e-9]]
    assert output_ohm(rows) == pytest.approx(100e6)
    assert output_ohm(list(reversed(rows))) == pytest.approx(100e6)
    with pytest.raises(LevelwakeError, match="no change of current"):
        output_ohm([[0.3, 80e-9], [0.5, 80e-9]])


# Measure the transient

def wave(times, out, cd):
    columns = {"time": times, "v(out)": out, "v(xdut.cd)": cd}
    for probe in transient.PROBES:
        columns.setdefault(probe, [0.0] * len(times))
    return columns


def test_crossing_and_ripple_by_hand():
    step = 1e-8
    times = [index * step for index in range(2001)]
    cd = [0.5 - 100 * time + 0.01 * math.sin(2 * math.pi * 1e6 * time) for time in times]
    out = [0.0 if time < 15e-6 else 1.0 for time in times]
    found = wave(times, out, cd)
    trip = transient.crossing(found, "v(out)", 0.5, 1e-6)
    assert 14.99e-6 < trip < 15.01e-6
    ripple = transient.ripple(found, "v(xdut.cd)", trip)
    print(f"ripple of a 10 mV sine on a ramp: {ripple * 1e3:.3f} mV peak to peak", flush=True)
    assert ripple == pytest.approx(0.02, rel=0.02)


def test_missing_trip():
    times = [index * 1e-7 for index in range(100)]
    found = wave(times, [0.0] * 100, [0.5] * 100)
    with pytest.raises(LevelwakeError, match="never crosses"):
        transient.crossing(found, "v(out)", 0.54, 0)


def test_ripple_window_before_the_wave():
    times = [index * 1e-7 for index in range(30)]
    with pytest.raises(LevelwakeError, match="too late"):
        transient.ripple(wave(times, [0.0] * 30, [0.5] * 30), "v(xdut.cd)", 2e-6)


@pytest.mark.parametrize("text, message", [
    ("1e-6 0 1e-6 0.5 1e-6 x 1e-6 0 1e-6 0 1e-6 0.2\n" * 3, "not numeric"),
    ("1e-6 0 1e-6 0.5\n" * 3, "has 4 columns, not 12"),
    ("".join(f"{t} 0 {t} 0 {t + 1e-9} 0 {t} 0 {t} 0 {t} 0\n" for t in (1e-6, 2e-6, 3e-6)), "different times"),
    ("".join(f"{t} 0 {t} 0 {t} 0 {t} 0 {t} 0 {t} 0\n" for t in (1e-6, 1e-6, 3e-6)), "does not rise"),
], ids=["garbled", "columns", "times", "order"])
def test_bad_wave(text, message):
    with pytest.raises(LevelwakeError, match=message):
        transient.read_wave(text)


def test_probed_difference_off():
    good = transient.Result("slow_hot", -1e-3, -2.04e-3, 8e-6, 0.02, 0.2)
    assert transient.check_probed([good]) == [good]
    bad = transient.Result("slow_cold", -1e-3, -2.06e-3, 8e-6, 0.02, 0.2)
    with pytest.raises(LevelwakeError, match="slow_cold: the probed difference is -2.060 mV"):
        transient.check_probed([good, bad])


def test_block_missing(corners, tmp_path):
    with pytest.raises(LevelwakeError, match="is missing"):
        transient.simulate(corners[:1], tmp_path, block=tmp_path / "wur.spice")


def test_ngspice_failure(corners, tmp_path):
    block = tmp_path / "wur.spice"
    block.write_text(".subckt wur rf out br vdd vss\nr1 rf vss 1k\n.ends wur\n")
    slow = next(corner for corner in corners if corner.name == "slow_hot")
    print(f"slow_hot corner: res {slow.res}, cap {slow.cap}", flush=True)
    assert (slow.res, slow.cap) == ("wcs", "wcs")
    with pytest.raises(LevelwakeError, match="ngspice failed"):
        transient.run_deck(tmp_path / "run", transient.deck(slow, block, -2e-3, False))


# Add up the area

def test_pair_pattern():
    from levelwake.blocks.wur import PRIMITIVES
    assert area.pair_pattern(80) == PRIMITIVES["wur_pair"][1]["pattern"]
    assert area.pair_pattern(96).count("A") == 96
    with pytest.raises(LevelwakeError, match="rows of eight"):
        area.pair_pattern(84)


def test_reference_devices():
    mos, resistors, hbts = area.reference_devices(ROOT / area.REFERENCE)
    print(f"reference netlist: {mos:.2f} um2 of MOS gate, {resistors:.1f} um2 of rhigh, {hbts} HBT", flush=True)
    assert resistors == pytest.approx(150)
    assert hbts == 1
    assert mos > 8 * 16


@pytest.mark.parametrize("content, message", [
    (None, "cannot read the reference netlist"),
    ("* nothing\n", "no .subckt wur"),
    (".subckt wur a b\nr1 a b 1k\n.ends wur\n", "no plain MOS"),
], ids=["missing", "no_subckt", "no_mos"])
def test_bad_reference(tmp_path, content, message):
    path = tmp_path / "wur_reference.spice"
    if content is not None:
        path.write_text(content)
    with pytest.raises(LevelwakeError, match=message):
        area.reference_devices(path)


BLOCK_CAPACITORS = """.subckt wur rf out br vdd vss
Xcc1 rf bd cap_cmim w=12.9u l=12.9u
Xccr1 br vss cap_cmim w=12.9u l=12.9u
Xpair cxd bd e cxr br e vss wur_pair
Xcf e vss cap_cmim w=73u l=73u
Xcvb vss vb vss vss sg13_lv_nmos w=10u l=10u ng=1
.ends
"""


def test_block_capacitors(tmp_path):
    path = tmp_path / "wur.spice"
    path.write_text(BLOCK_CAPACITORS)
    found = area.block_capacitors(path)
    print(f"capacitors: {found}", flush=True)
    assert found == [("Xcc1", 12.9, 12.9), ("Xccr1", 12.9, 12.9), ("Xcf", 73.0, 73.0)]


def test_mim_rows_count_the_pair_by_its_outline():
    pair = dataclasses.make_dataclass("Pair", ["info"])({"width_um": 125.78, "height_um": 71.7})
    rows = area.mim_rows([("Xcc1", 12.9, 12.9), ("Xccr1", 12.9, 12.9), ("Xcf", 73.0, 73.0)], pair)
    assert rows[0][0] == "Cc and Cc', cap_pair"
    assert rows[0][2] == pytest.approx(125.78 * 71.7)
    assert rows[1] == ("cf", "73 x 73 um plate, 7.99 pF", pytest.approx(5329))
    assert len(rows) == 2


@pytest.mark.parametrize("content, message", [
    (None, "cannot read the block netlist"),
    ("* nothing\n", "no .subckt wur"),
    (BLOCK_CAPACITORS.replace("Xcc1", "Xc1").replace("Xccr1", "Xc2"), "no coupling capacitor units"),
    (BLOCK_CAPACITORS.replace("w=73u", "w=big"), "Xcf gives no w and l in um"),
], ids=["missing", "no_subckt", "no_coupling", "garbled_size"])
def test_bad_block_capacitors(tmp_path, content, message):
    path = tmp_path / "wur.spice"
    if content is not None:
        path.write_text(content)
    with pytest.raises(LevelwakeError, match=message):
        area.block_capacitors(path)


# Run the command line

def test_command_line(tmp_path):
    report = tmp_path / "sizing.rst"
    output = sizing("wur", "--folder", tmp_path / "sizing", "--rst", report)
    for phrase in ("HBT pair", "mirror threshold", "mirror current factor", "Rb x base current",
                   "gain stage / first-stage gain", "total", "The tail adds nothing", "slow_hot", "slow_cold",
                   "block, MIM over the devices", "extrapolated"):
        assert phrase in output, f"the report lacks {phrase!r}"
    text = report.read_text()
    assert text.startswith("Sizing report\n")
    assert f"``python -m levelwake.sizing wur --rst {report}``" in text
    assert ".. include:: sizing_mc.rst" in text
    assert "12,288 um2" in text
