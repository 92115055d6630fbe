"""Reading and judging of the crossings study"""

import importlib.util
import json
from pathlib import Path

import pytest

from levelwake import LevelwakeError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "study" / "wur_crossings.py"
SPEC = importlib.util.spec_from_file_location("wur_crossings", SCRIPT)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

ROWS = study.read_rows((ROOT / study.LIMITS).read_text())
HEADER = "row,where,value,unit,netlist\n"
IDLE_LINE = ("idle sf: noise_rms_uv=66.09, transitions=0, high=0, dead=0, idd_ua=0.24128, toggles=0, "
             "falling_mv=3.4336, margin_mv=1.0371")
IDLE_VALUES = (HEADER + "supply_current_idle,sf,0.24128,uA,schematic\nno_toggle,sf,0.0,,schematic\n"
               "idle_margin,sf,1.03706,mV,schematic\n")
OFFSET_LINE = ("offset sf: e_v=0.16449, idd_a=-2.0169e-07, force_error_mv=-0.00012, rising_mv=3.2608, "
               "falling_mv=3.076, transitions=2, vt_ln_k_mv=3.1431, vth_mv=3.2608, offset_mv=-4e-05")
STOPPED_LINE = ("idle sf: the command of bench idle exited with 1: wur_idle: ngspice failed in "
                "build/crossings/sf/idle/spec/idle/sf/idle (exit 1); see its ngspice.log; "
                "see build/crossings/sf/idle/spec/idle/sf/command.log")
TAIL = "Not a sign-off. Schematic of wur; runs in build/crossings/sf/idle/spec\n"


def record(tmp_path, stdout, values=None, returncode=0, bench="idle"):
    """A run as run_one keeps it, with values.csv in its folder."""
    folder = tmp_path / "sf" / bench
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").unlink(missing_ok=True)
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    return {"command": "signoff sim", "folder": str(folder), "returncode": returncode, "seconds": 40.0,
            "stdout": stdout, "stderr": ""}


def just_past(bar, sign):
    return bar + sign * max(abs(bar) * 1e-6, 1e-9)


# Judging against the specification's own limits

def test_every_judged_row_is_read_from_the_specification():
    assert set(ROWS) == set(study.ROWS)
    assert {row["bench"] for row in ROWS.values()} == {"pattern", "idle", "carrier", "noise", "startup", "offset"}


@pytest.mark.parametrize("name", ["supply_current", "supply_current_idle", "startup"])
def test_just_past_a_max(name):
    row = ROWS[name]
    assert row["min"] is None
    print(name, row["max"], flush=True)
    assert study.judge(row["max"], row)
    assert not study.judge(just_past(row["max"], 1), row)


@pytest.mark.parametrize("name", ["signal_margin", "idle_margin", "carrier_equivalence"])
def test_just_past_a_min(name):
    row = ROWS[name]
    assert row["max"] is None
    print(name, row["min"], flush=True)
    assert study.judge(row["min"], row)
    assert not study.judge(just_past(row["min"], -1), row)


@pytest.mark.parametrize("name", ["noise_model", "offset", "pattern_errors", "no_toggle"])
def test_just_past_either_end_of_both(name):
    row = ROWS[name]
    print(name, row["min"], row["max"], flush=True)
    assert study.judge(row["min"], row) and study.judge(row["max"], row)
    assert not study.judge(just_past(row["min"], -1), row)
    assert not study.judge(just_past(row["max"], 1), row)


def test_nearest_limit_in_both_orders():
    margin, carrier = ROWS["idle_margin"], ROWS["carrier_equivalence"]
    results = {("sf", "idle_margin"): (0.9, True), ("fs", "idle_margin"): (0.6, True),
               ("sf", "carrier_equivalence"): (1.05, True), ("fs", "carrier_equivalence"): (1.07, True)}
    rows = {"idle_margin": margin, "carrier_equivalence": carrier}
    for order in (["sf", "fs"], ["fs", "sf"]):
        assert study.closest(results, rows, order) == [("idle_margin", "fs", 0.6), ("carrier_equivalence", "sf", 1.05)]


def test_nearest_limit_of_a_row_with_both_limits():
    noise = ROWS["noise_model"]
    results = {("sf", "noise_model"): (1.18, True), ("fs", "noise_model"): (0.86, True),
               ("typical_0c", "noise_model"): (1.3, False)}
    assert study.closest(results, {"noise_model": noise}, ["sf", "fs"]) == [("noise_model", "fs", 0.86)]
    assert study.closest(results, {"noise_model": noise}, ["fs", "typical_0c", "sf"]) == [
        ("noise_model", "typical_0c", 1.3)]


def test_a_new_row_must_be_judged_or_left_out():
    text = (ROOT / study.LIMITS).read_text() + '\n[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 50\n'
    with pytest.raises(LevelwakeError, match="gain"):
        study.read_rows(text)
    assert "gain" not in study.read_rows(text + "stretch = true\n")


# Reading what signoff sim printed and left

def test_finished_run_is_read_and_judged(tmp_path):
    found = study.read_run(record(tmp_path, f"{IDLE_LINE}\n{TAIL}", IDLE_VALUES), "idle", "sf", ROWS)
    print(found, flush=True)
    assert found == {"supply_current_idle": (0.24128, True), "no_toggle": (0.0, True), "idle_margin": (1.03706, True)}


def test_a_miss_is_judged_as_one(tmp_path):
    values = IDLE_VALUES.replace("idle_margin,sf,1.03706", "idle_margin,sf,-0.00001")
    found = study.read_run(record(tmp_path, f"{IDLE_LINE}\n{TAIL}", values, 1), "idle", "sf", ROWS)
    assert found["idle_margin"] == (-0.00001, False)


def test_offset_is_the_printed_nominal_figure(tmp_path):
    # --samples 0 leaves the mismatch row out of values.csv
    found = study.read_run(record(tmp_path, f"{OFFSET_LINE}\n{TAIL}", HEADER, bench="offset"), "offset", "sf", ROWS)
    assert found == {"offset": (-4e-05, True)}


def test_stopped_run_fails(tmp_path):
    with pytest.raises(LevelwakeError, match="idle stopped at sf: the command of bench idle exited with 1"):
        study.read_run(record(tmp_path, f"{STOPPED_LINE}\n{TAIL}", HEADER, 1), "idle", "sf", ROWS)


def test_missing_figure_fails(tmp_path):
    values = IDLE_VALUES.replace("idle_margin,sf,1.03706,mV,schematic\n", "")
    with pytest.raises(LevelwakeError, match="no figure idle.margin_mv"):
        study.read_run(record(tmp_path, f"{IDLE_LINE}\n{TAIL}", values), "idle", "sf", ROWS)
    # a figure of another corner is not this one's
    values = IDLE_VALUES.replace("idle_margin,sf,", "idle_margin,fs,")
    with pytest.raises(LevelwakeError, match="no figure idle.margin_mv"):
        study.read_run(record(tmp_path, f"{IDLE_LINE}\n{TAIL}", values), "idle", "sf", ROWS)
    with pytest.raises(LevelwakeError, match="no figure offset.offset_mv"):
        study.read_run(record(tmp_path, f"{OFFSET_LINE.replace(', offset_mv=-4e-05', '')}\n{TAIL}", HEADER,
                              bench="offset"), "offset", "sf", ROWS)


@pytest.mark.parametrize("garbled", ["1.0.3", "nan", "", "none", "inf"])
def test_garbled_value_fails(tmp_path, garbled):
    values = IDLE_VALUES.replace("1.03706", garbled)
    with pytest.raises(LevelwakeError, match="not a number"):
        study.read_run(record(tmp_path, f"{IDLE_LINE}\n{TAIL}", values), "idle", "sf", ROWS)
    with pytest.raises(LevelwakeError, match="not a number"):
        study.read_run(record(tmp_path, f"{OFFSET_LINE.replace('-4e-05', garbled or 'x')}\n{TAIL}", HEADER,
                              bench="offset"), "offset", "sf", ROWS)


def test_unread_output_fails(tmp_path):
    with pytest.raises(LevelwakeError, match="printed 0 lines for idle at sf"):
        study.read_run(record(tmp_path, TAIL, IDLE_VALUES), "idle", "sf", ROWS)
    with pytest.raises(LevelwakeError, match="printed 2 lines"):
        study.read_run(record(tmp_path, f"{IDLE_LINE}\n{IDLE_LINE}\n", IDLE_VALUES), "idle", "sf", ROWS)
    with pytest.raises(LevelwakeError, match="left no"):
        study.read_run(record(tmp_path, f"{IDLE_LINE}\n{TAIL}"), "idle", "sf", ROWS)
    with pytest.raises(LevelwakeError, match="columns"):
        study.read_run(record(tmp_path, f"{IDLE_LINE}\n{TAIL}", "garbled\n"), "idle", "sf", ROWS)
    with pytest.raises(LevelwakeError, match="exited with 2"):
        study.read_run(record(tmp_path, f"{IDLE_LINE}\n{TAIL}", IDLE_VALUES, 2), "idle", "sf", ROWS)
    with pytest.raises(LevelwakeError, match="not run"):
        study.read_run(None, "idle", "sf", ROWS)
    broken = dict(record(tmp_path, "", None, 2), stderr="SIGNOFF ERROR: there is no corner sf\n")
    with pytest.raises(LevelwakeError, match="stderr: SIGNOFF ERROR: there is no corner sf"):
        study.read_run(broken, "idle", "sf", ROWS)


def test_two_values_of_one_row_fail(tmp_path):
    values = IDLE_VALUES + "idle_margin,sf,0.5,mV,schematic\n"
    with pytest.raises(LevelwakeError, match="2 values"):
        study.read_run(record(tmp_path, f"{IDLE_LINE}\n{TAIL}", values), "idle", "sf", ROWS)


def test_disagreement_with_signoff_fails(tmp_path):
    stdout = f"{IDLE_LINE}\nrow idle_margin, missed on the schematic: 1.03706 mV (at least 0 mV) at sf\n{TAIL}"
    with pytest.raises(LevelwakeError, match="signoff says idle_margin missed"):
        study.read_run(record(tmp_path, stdout, IDLE_VALUES, 1), "idle", "sf", ROWS)
    stdout = f"{IDLE_LINE}\nrow idle_margin, met on the schematic: 1.03706 mV (at least 0 mV) at sf\n{TAIL}"
    assert study.read_run(record(tmp_path, stdout, IDLE_VALUES), "idle", "sf", ROWS)["idle_margin"][1]


# The whole script on kept runs, without ngspice

def test_script_fails_and_names_a_stopped_run(tmp_path, capsys):
    idle = record(tmp_path, f"{STOPPED_LINE}\n{TAIL}", HEADER, 1)
    (tmp_path / "sf" / "idle.json").write_text(json.dumps(idle))
    code = study.main(["--read", "--out", str(tmp_path), "--crossing", "sf", "--bench", "idle"])
    err = capsys.readouterr().err
    print(err, flush=True)
    assert code == 1
    assert "FAIL: idle stopped at sf" in err


def test_script_fails_on_a_run_that_left_nothing(tmp_path, capsys):
    code = study.main(["--read", "--out", str(tmp_path), "--crossing", "fs", "--bench", "carrier"])
    err = capsys.readouterr().err
    assert code == 1
    assert "carrier at fs was not run" in err


def test_script_passes_a_met_run(tmp_path, capsys):
    idle = record(tmp_path, f"{IDLE_LINE}\n{TAIL}", IDLE_VALUES)
    (tmp_path / "sf" / "idle.json").write_text(json.dumps(idle))
    code = study.main(["--read", "--out", str(tmp_path), "--crossing", "sf", "--bench", "idle"])
    print(capsys.readouterr().out, flush=True)
    assert code == 0


def test_crossings_file_adds_the_ten_points():
    corners = study.crossings()
    points = {(corner["process"], corner["res"], corner["vdd"], corner["temp"]) for corner in corners}
    print(points, flush=True)
    assert len(corners) == len(points) == 10
    for corner in corners:
        assert corner["res"] == corner["cap"] == corner["hbt"]
