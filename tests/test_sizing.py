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
from levelwake.sizing import mc
from levelwake.sizing.corners import Corner, read_corners, typical_at
from levelwake.sizing.mismatch import MosMismatch, read_mismatch
from levelwake.sizing.offset import (Budget, Contributor, Size, budget_met, current_mismatch, hbt_pair_sigma,
                                     largest, thermal_voltage, total)
from levelwake.sizing.sweep import (Job, gm_id_at, hbt_table, mos_table, parse_wrdata, read_table, run_job)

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
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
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


# Run the command line

def test_command_line(tmp_path):
    output = sizing("wur", "--folder", tmp_path / "sizing")
    for phrase in ("HBT pair", "sink mirror", "comparator input pair", "comparator load",
                   "base resistors x base current", "base-current mismatch", "total", "extrapolated"):
        assert phrase in output, f"the report lacks {phrase!r}"


def test_command_line_rst(tmp_path):
    report = tmp_path / "sizing.rst"
    sizing("wur", "--folder", tmp_path / "sizing", "--rst", report)
    text = report.read_text()
    assert text.startswith("Sizing report\n")
    assert f"written by ``python -m levelwake.sizing wur --rst {report}``" in text
