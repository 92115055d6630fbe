"""The table of wur's rows on the schematic and on the extracted netlist"""

import importlib.util
from pathlib import Path

import pytest

from levelwake import LevelwakeError

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "study" / "wur_extraction.py"
SPEC = importlib.util.spec_from_file_location("wur_extraction", SCRIPT)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("values", [[(0.3, "typical"), (-1.2, "fast_hot")], [(-1.2, "fast_hot"), (0.3, "typical")]])
def test_least_of_a_lower_bound_in_both_orders(values):
    assert study.worst(values, 0, None) == (-1.2, "fast_hot")


@pytest.mark.parametrize("values", [[(0.54, "fast_hot"), (0.18, "slow_cold")], [(0.18, "slow_cold"), (0.54, "fast_hot")]])
def test_greatest_of_an_upper_bound_in_both_orders(values):
    assert study.worst(values, None, 1.5) == (0.54, "fast_hot")


@pytest.mark.parametrize("values", [[(-1.227, "temp=0"), (1.478, "temp=60")], [(1.478, "temp=60"), (-1.227, "temp=0")]])
def test_nearest_either_bound_in_both_orders(values):
    assert study.worst(values, -2, 2) == (1.478, "temp=60")
    assert study.worst([(0.0, "a"), (0.0, "b")], 0, 0) == (0.0, "a")


def test_slack_just_either_side_of_a_limit():
    assert study.slack(1.4999, None, 1.5) > 0 > study.slack(1.5001, None, 1.5)
    assert study.slack(0.0001, 0, None) > 0 > study.slack(-0.0001, 0, None)
    with pytest.raises(LevelwakeError, match="no value"):
        study.worst([], 0, None)


def test_values_read_and_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "supply_current,typical,0.30955,uA,layout\nsupply_current,fast_hot,0.54011,uA,layout\n")
    assert study.read_values(path, "layout") == {"supply_current": [(0.30955, "typical"), (0.54011, "fast_hot")]}
    for text, words in ((HEADER + "supply_current,typical,0.3x,uA,layout\n", "garbled"),
                        (HEADER + "supply_current,typical,nan,uA,layout\n", "NaN"),
                        (HEADER + "supply_current,typical,0.3,uA,schematic\n", "not the layout"),
                        (HEADER, "no value")):
        path.write_text(text)
        with pytest.raises(LevelwakeError, match=words):
            study.read_values(path, "layout")
    with pytest.raises(LevelwakeError, match="missing"):
        study.read_values(tmp_path / "none.csv", "layout")


def test_printed_figure_once_and_a_number(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("margin_mv = 0.30761\nmargin_difference_mv = -2.3\n")
    assert study.printed(path, "margin_mv") == pytest.approx(0.30761)
    for text, words in (("margin_mv = 1\nmargin_mv = 2\n", "2 times"), ("x = 1\n", "0 times"),
                        ("margin_mv = n/a\n", "not a number"), ("margin_mv = nan\n", "not a number")):
        path.write_text(text)
        with pytest.raises(LevelwakeError, match=words):
            study.printed(path, "margin_mv")


def test_limits_of_the_specification_in_order():
    rows = study.read_limits(Path(__file__).resolve().parents[1] / "signoff" / "wur.limits.toml")
    assert list(rows)[:3] == ["supply_current", "supply_current_idle", "pattern_errors"]
    assert rows["offset"] == (-2, 2, "mV") and rows["signal_margin"] == (0, None, "mV")
