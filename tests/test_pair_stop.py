"""Verdict and run of the pair's stop study"""

import importlib.util
from pathlib import Path

import pytest

from levelwake import LevelwakeError

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "study" / "wur_pair_stop.py"
SPEC = importlib.util.spec_from_file_location("wur_pair_stop", SCRIPT)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


def stop_log(time="0.019342", device="xdut.xpair.xa1"):
    return (f"doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 2.5e-17: "
            f"trouble with {device}:npn13g2_nx_vbic-instance q.{device}.qnpn13g2\n\ntran simulation(s) aborted\n")


FINISHED_LOG = "No. of Data Rows : 12799\ne_v                 =  1.694294e-01\n"
FULL_DATA = " 6.2995e-02  1.43e-01\n 6.3000000000e-02  1.4298001622e-01\n"


def test_stop_at_the_recorded_point_is_reproduced():
    assert study.verdict("stop", stop_log(), None)[0] is True


@pytest.mark.parametrize("time, met", [("0.019441", True), ("0.019443", False),
                                       ("0.019243", True), ("0.019241", False)])
def test_stop_time_either_side_of_its_window(time, met):
    assert study.verdict("stop", stop_log(time), None)[0] is met


def test_stop_on_another_device_or_no_stop_is_a_miss():
    assert study.verdict("stop", stop_log(device="xdut.xmi1"), None)[0] is False
    assert study.verdict("stop", FINISHED_LOG, FULL_DATA)[0] is False
    assert study.verdict("stop", stop_log() + stop_log(), None)[0] is False


def test_garbled_stop_time_is_a_miss():
    assert study.verdict("stop", stop_log("0.0193x2"), None)[0] is False


def test_finished_run_passes():
    met, line = study.verdict("finish", FINISHED_LOG, FULL_DATA)
    assert met is True and "63.000 ms" in line


def test_run_that_stops_or_ends_short_is_a_miss():
    assert study.verdict("finish", stop_log(), FULL_DATA)[0] is False
    assert study.verdict("finish", FINISHED_LOG, " 6.2995e-02  1.43e-01\n")[0] is False
    assert study.verdict("finish", "No. of Data Rows : 12799\n", FULL_DATA)[0] is False


@pytest.mark.parametrize("data", [None, "", "time value\n", "\n\n"])
def test_missing_or_garbled_data_is_a_miss(data):
    assert study.verdict("finish", FINISHED_LOG, data)[0] is False


def test_unknown_expectation_is_refused():
    with pytest.raises(LevelwakeError):
        study.verdict("pass", FINISHED_LOG, FULL_DATA)


def test_deck_takes_the_kit_root():
    deck = study.deck_text((study.SOURCE / "run.sp").read_text(), "/elsewhere/pdk")
    assert study.TRAN in deck
    assert "/opt/pdk/" not in deck and ".lib /elsewhere/pdk/ihp-sg13g2/" in deck


@pytest.mark.parametrize("text", ["* no step line\n.lib /opt/pdk/x.lib tt\n",
                                  "tran 0.1u 63m 0 20u\ntran 0.1u 63m 0 20u\n.lib /opt/pdk/x.lib tt\n",
                                  "tran 0.1u 63m 0 5u\n.lib /opt/pdk/x.lib tt\n",
                                  "tran 0.1u 63m 0 20u\n.lib /somewhere/x.lib tt\n"])
def test_deck_without_its_step_line_or_kit_is_refused(text):
    with pytest.raises(LevelwakeError):
        study.deck_text(text, "/opt/pdk")


def test_mend_edits_the_recorded_cells_once_each():
    cells = study.cells_text((study.SOURCE / "cells.spice").read_text(), study.MEND)
    assert "Xcg g vss cap_cmim w=2u l=2u\n" in cells
    assert "Xm7a g n m7 vss sg13_lv_nmos w=0.15u l=1.2u " in cells and "l=8u ng=1\nXm7b" not in cells


def test_mend_is_the_block_schematic():
    reference = (Path(__file__).parent / "cases" / "wur_reference.spice").read_text().lower()
    for _, new in study.MEND:
        assert new.strip().splitlines()[-1].lower() in reference


@pytest.mark.parametrize("cells", ["* no gain stage\n", "Xm7a g n m7 vss sg13_lv_nmos w=0.15u l=8u ng=1\n" * 2])
def test_cells_without_the_edited_line_are_refused(cells):
    with pytest.raises(LevelwakeError):
        study.cells_text(cells, study.MEND)


def test_block_as_built_stops_and_the_mend_finishes():
    assert study.main([]) == 0
