"""Tests of the kit module."""

import pytest

from levelwake import LevelwakeError, kit
from levelwake.kit.pcell import PcellRunner

DEVICE_PARAMS = {"Nx": "1", "le": "0.9u", "we": "0.07u"}


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LevelwakeError, match="PDK_ROOT"):
        kit.kit_root()
    with pytest.raises(LevelwakeError, match="PDK_ROOT"):
        kit.has_model("npn13G2")


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LevelwakeError, match="ihp-sg13g2"):
        kit.kit_root()
    with pytest.raises(LevelwakeError, match="ihp-sg13g2"):
        kit.rule("grid")


def test_models():
    assert kit.has_model("npn13G2")
    assert kit.has_model("sg13_lv_nmos")
    assert not kit.has_model("nokit")


def test_rules_and_layers():
    assert kit.rule("grid") == 0.005
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1", "pin") == (8, 2)
    assert kit.layer("Metal1", "text") == (8, 25)
    assert kit.layer("Metal5", "text") == (67, 25)


def test_unknown_rule_and_layer():
    with pytest.raises(LevelwakeError, match="nokit"):
        kit.rule("nokit")
    with pytest.raises(LevelwakeError, match="nokit"):
        kit.layer("nokit")


def test_pcell_reuse(tmp_path):
    runner = PcellRunner(tmp_path)

    # Make the device cell once
    first = runner.gds("npn13G2", DEVICE_PARAMS)
    assert first.is_file()
    assert first.parent == tmp_path / "pcells"
    assert runner.runs == 1
    stamp = first.stat().st_mtime_ns

    # Ask again with the same parameters, from the same and from a new runner
    assert runner.gds("npn13G2", dict(DEVICE_PARAMS)) == first
    assert runner.runs == 1
    other = PcellRunner(tmp_path)
    assert other.gds("npn13G2", DEVICE_PARAMS) == first
    assert other.runs == 0
    assert first.stat().st_mtime_ns == stamp

    # Change Nx for a new file
    second = runner.gds("npn13G2", dict(DEVICE_PARAMS, Nx="2"))
    assert second != first
    assert second.is_file()
    assert runner.runs == 2


def test_pcell_int_parameter(tmp_path):
    runner = PcellRunner(tmp_path / "run")
    with pytest.raises(LevelwakeError, match="Nx"):
        runner.gds("npn13G2", dict(DEVICE_PARAMS, Nx=1))
    assert runner.runs == 0
    assert not (tmp_path / "run").exists()


def test_pcell_unknown_name(tmp_path):
    runner = PcellRunner(tmp_path)
    with pytest.raises(LevelwakeError, match="nokit"):
        runner.gds("nokit", {"Nx": "1"})
    assert runner.runs == 1
    assert not list((tmp_path / "pcells").glob("*.gds"))
