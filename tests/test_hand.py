"""Tests of the hand calculations."""

import pytest

import levelwake.hand
from levelwake import LevelwakeError
from levelwake.hand import hand
from levelwake.kit import tech_value


def figures(demo):
    found = hand(demo)
    print(f"hand {demo}: {found}", flush=True)
    return found


def test_mirror_ratios():
    assert figures("mirror_p112") == {"d1_d0": 1, "d2_d0": 2}


def test_resistor():
    assert float(tech_value("rppd_rspec")) == 250
    assert float(tech_value("rppd_rzspec")) == 35e-6
    found = figures("res_abba8")
    assert found["ra_kohm"] == pytest.approx(4 * (250 * 10 + 2 * 35) / 1000)
    assert found["ra_kohm"] == pytest.approx(10.28)
    assert found["rb_kohm"] == pytest.approx(10.28)
    assert found["ratio_ab"] == pytest.approx(1)


def test_mim():
    found = figures("cap_cc")
    side = 12.9e-6
    assert found["ca_pf"] == pytest.approx(16 * (1.5e-3 * side ** 2 + 40e-12 * 4 * side) * 1e12, abs=1e-4)
    assert found["ca_pf"] == pytest.approx(4.0269, abs=1e-4)
    assert found["ratio_ab"] == pytest.approx(1)


@pytest.mark.parametrize("demo, message", [("nodemo", r"no demo cell nodemo"),
                                           ("hbt_abba", r"no hand calculation for a hbt_pair")],
                         ids=["unknown_demo", "no_calculation"])
def test_no_figures(demo, message):
    with pytest.raises(LevelwakeError, match=message):
        hand(demo)


@pytest.mark.parametrize("demo", ["res_abba8", "cap_cc"])
def test_garbled_kit_value(monkeypatch, demo):
    monkeypatch.setattr(levelwake.hand, "tech_value", lambda key: "abc")
    with pytest.raises(LevelwakeError, match=r"cannot read the kit's \w+ = 'abc' as a number"):
        hand(demo)
