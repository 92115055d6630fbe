"""Comparison of the KLU study on the extracted netlist"""

import importlib.util
from pathlib import Path

import pytest

from levelwake import LevelwakeError

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "study" / "wur_klu.py"
SPEC = importlib.util.spec_from_file_location("wur_klu", SCRIPT)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

DECK = "* pattern of wur\nxdut rf out br vdd 0 wur\n\n.option klu\n\n.control\ntran 0.1u 4.31m 0 2u\n.endc\n.end\n"


def test_default_solver_takes_out_the_klu_card_alone():
    changed = study.default_solver(DECK)
    print(changed, flush=True)
    assert ".option klu" not in changed
    assert changed.splitlines()[1:3] == DECK.splitlines()[1:3]
    assert len(changed.splitlines()) == len(DECK.splitlines())


@pytest.mark.parametrize("deck", [DECK.replace(".option klu\n", ""), DECK + ".option klu\n"])
def test_a_deck_without_one_klu_card_fails(deck):
    with pytest.raises(LevelwakeError, match="not one"):
        study.default_solver(deck)


@pytest.mark.parametrize("name, klu, default, same", [
    ("rising_mv", 3.5 + 0.0499, 3.5, True), ("rising_mv", 3.5 + 0.0501, 3.5, False),
    ("rising_mv", 3.5, 3.5 + 0.0501, False), ("offset_mv", -0.0499, 0.0, True),
    ("idd_ua", 0.45 * 1.0049, 0.45, True), ("idd_ua", 0.45 * 1.0051, 0.45, False),
    ("idd_ua", 0.45, 0.45 * 1.0051, False),
    ("errors", 0, 0, True), ("errors", 1, 0, False), ("errors", 0, 1, False),
    ("ripple_mv", 60.0, 60.49, True), ("ripple_mv", 60.51, 60.0, False),
])
def test_each_limit_just_either_side(name, klu, default, same):
    assert study.agrees(name, klu, default) is same


def test_unknown_figure_or_dead_supply_fails():
    with pytest.raises(LevelwakeError, match="no limit"):
        study.agrees("margin", 1.0, 1.0)
    with pytest.raises(LevelwakeError, match="not positive"):
        study.agrees("idd_ua", 0.0, 0.0)


def test_compare_needs_the_same_figures_from_both():
    rows = study.compare({"errors": 0, "rising_mv": 3.5}, {"errors": 0, "rising_mv": 3.6})
    assert rows == [("errors", 0, 0, True), ("rising_mv", 3.5, 3.6, False)]
    with pytest.raises(LevelwakeError, match="different figures"):
        study.compare({"errors": 0}, {"errors": 0, "rising_mv": 3.5})


def test_points_from_the_log():
    assert study.points("Initial Transient Solution\nNo. of Data Rows : 7488\n") == 7488
    with pytest.raises(LevelwakeError, match="data rows"):
        study.points("Initial Transient Solution\n")
