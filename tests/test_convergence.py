"""Comparison of the pattern bench's convergence study"""

import importlib.util
from pathlib import Path

import pytest

from levelwake import LevelwakeError

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "study" / "wur_pattern_convergence.py"
SPEC = importlib.util.spec_from_file_location("wur_pattern_convergence", SCRIPT)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

SIGNED = {"errors_none": 0.0, "errors_plus": 0.0, "errors_minus": 0.0, "margin_mv": 0.424}


def figures(margin=0.424, minus=0):
    return {"errors_none": 0, "errors_plus": 0, "errors_minus": minus, "margin_mv": margin}


@pytest.mark.parametrize("margin, same", [(0.424 + 0.0999, True), (0.424 + 0.1001, False),
                                          (0.424 - 0.0999, True), (0.424 - 0.1001, False)])
def test_margin_tolerance_either_side(margin, same):
    lines, verdict = study.compare({"slow_hot": SIGNED}, {"slow_hot": figures(margin)}, 0.1)
    print("\n".join(lines), flush=True)
    assert verdict is same


def test_changed_errors_are_not_converged():
    assert study.compare({"fast_hot": SIGNED}, {"fast_hot": figures(minus=2)}, 0.1)[1] is False


def test_one_changed_corner_of_two_in_either_order():
    good, bad = ("typical", SIGNED, figures()), ("fast_hot", SIGNED, figures(minus=1))
    for first, second in ((good, bad), (bad, good)):
        reference = {first[0]: first[1], second[0]: second[1]}
        found = {first[0]: first[2], second[0]: second[2]}
        assert study.compare(reference, found, 0.1)[1] is False


def test_missing_corner_fails():
    with pytest.raises(LevelwakeError, match="no result for typical"):
        study.compare({"typical": SIGNED}, {}, 0.1)


def test_nothing_compared_is_not_converged():
    assert study.compare({}, {}, 0.1)[1] is False


def write_log(tmp_path, text):
    folder = tmp_path / "typical"
    folder.mkdir()
    (folder / "command.log").write_text(text)


def test_signoff_figures_read_back(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "SIGNOFF_RUN", tmp_path)
    write_log(tmp_path, "errors_none = 0\nerrors_plus = 0\nerrors_minus = 2\nmargin_mv = 1.79344\n")
    assert study.signoff_figures("typical") == {"errors_none": 0, "errors_plus": 0, "errors_minus": 2,
                                                "margin_mv": 1.79344}


@pytest.mark.parametrize("text, message", [("errors_none = 0\nerrors_plus = 0\nerrors_minus = 0\n", "no margin_mv"),
                                           ("errors_none = 0\nerrors_plus = 0\nerrors_minus = x\nmargin_mv = 1\n",
                                            "unreadable")])
def test_signoff_figures_refuse_a_short_or_garbled_log(tmp_path, monkeypatch, text, message):
    monkeypatch.setattr(study, "SIGNOFF_RUN", tmp_path)
    write_log(tmp_path, text)
    with pytest.raises(LevelwakeError, match=message):
        study.signoff_figures("typical")


def test_signoff_figures_refuse_a_missing_log(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "SIGNOFF_RUN", tmp_path)
    with pytest.raises(LevelwakeError, match="missing"):
        study.signoff_figures("typical")


def test_tightened_keeps_the_decks_own_options():
    lines = study.tightened({"vgrid": "vgrid grid 0 dc 0"}, 4.31e-3)
    deck = [line for line in Path(study.pattern.DECK).read_text().splitlines() if line.startswith("option ")]
    assert lines["option"] == deck[0] + " reltol=0.0001"
    assert lines["tran"] == "tran 0.1u 0.00431 0 1u"
    assert lines["vgrid"] == "vgrid grid 0 dc 0"


def test_tightened_refuses_a_deck_without_one_option_line(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.control\ntran 0.1u 1m\n.endc\n")
    monkeypatch.setattr(study.pattern, "DECK", str(deck))
    with pytest.raises(LevelwakeError, match="0 option lines"):
        study.tightened({}, 1e-3)
