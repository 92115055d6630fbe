"""The deck runner's log check."""

import pytest

from levelwake import LevelwakeError
from levelwake.ngspice import check_log, check_run_log, voiding_lines

CLEAN = """Circuit: * run at tt, 1.2 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Initial Transient Solution
No. of Data Rows : 7474
"""


def test_a_clean_log_passes():
    print("check: a finished run's log")
    check_log(CLEAN, "clean")
    assert voiding_lines(CLEAN) == []


@pytest.mark.parametrize("line", [
    "Warning: The temperature limiting function received NaN",
    "e_v                 =  nan",
    "Error: simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 0.0011, timestep = 1.25e-21: trouble with xdut.xq1",
])
def test_a_voiding_line_fails(line):
    print(f"check: {line!r}")
    with pytest.raises(LevelwakeError, match="voiding"):
        check_log(CLEAN + line + "\n", "planted")


def test_a_net_named_like_nan_does_not_void():
    check_log(CLEAN + "v(xdut.nanode) = 0.1\n", "names")


def test_run_log_comes_before_ngspice_log(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN + "limiting function received NaN\n")
    (tmp_path / "ngspice.log").write_text(CLEAN)
    with pytest.raises(LevelwakeError, match="run.log"):
        check_run_log(tmp_path)


def test_ngspice_log_is_read_without_run_log(tmp_path):
    (tmp_path / "ngspice.log").write_text(CLEAN)
    assert check_run_log(tmp_path).name == "ngspice.log"


def test_a_folder_without_a_log_fails(tmp_path):
    with pytest.raises(LevelwakeError, match="no ngspice log"):
        check_run_log(tmp_path)
