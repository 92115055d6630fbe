"""Arithmetic and verdict of the 2.4 GHz reference study"""

import importlib.util
import math
from pathlib import Path

import numpy
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "study" / "wur_rf_reference.py"
SPEC = importlib.util.spec_from_file_location("wur_rf_reference", SCRIPT)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


def result(figure, prediction=8.5572):
    return {"figure": figure, "prediction": prediction, "window": (7.0, 7.5)}


def test_window_average_of_a_ramp_by_hand():
    # A ramp of slope 2 on uneven points: the mean over a window is its value at the window's middle
    time_s = numpy.array([0.0, 1.0, 3.0, 3.5])
    signal = 2 * time_s
    means = study.averages(time_s, signal, numpy.array([0.5, 2.5, 3.25]))
    assert means == pytest.approx([3.0, 5.75])


def test_carrier_amplitude_of_a_sine():
    time_s = numpy.arange(0, 10 / study.RF_HZ, 1 / (40 * study.RF_HZ))
    signal = 0.031 * numpy.sin(2 * math.pi * study.RF_HZ * time_s) + 0.4
    edges = numpy.array([0, 5, 10]) / study.RF_HZ
    assert study.fundamental(time_s, signal, edges) == pytest.approx([0.031, 0.031], rel=1e-3)


@pytest.mark.parametrize("fine, met", [(7.7315 - 0.0999, True), (7.7315 - 0.1001, False),
                                       (7.7315 + 0.0999, True), (7.7315 + 0.1001, False)])
def test_tolerance_limit_either_side(fine, met):
    results = {"1e-5": result(7.7315, 7.7315), "1e-6": result(fine, 7.7315)}
    lines, verdict = study.compare(results, prediction_limit_mv=1.0)
    print("\n".join(lines), flush=True)
    assert verdict is met


@pytest.mark.parametrize("figure, met", [(8.5572 - 0.1999, True), (8.5572 - 0.2001, False),
                                         (8.5572 + 0.2001, False)])
def test_prediction_limit(figure, met):
    assert study.compare({"1e-5": result(figure), "1e-6": result(figure)})[1] is met


def test_one_run_off_the_prediction_in_either_order():
    good, bad = result(8.5), result(7.73)
    for first, second in ((good, bad), (bad, good)):
        assert study.compare({"1e-5": first, "1e-6": second}, tolerance_limit_mv=1.0)[1] is False


def test_a_short_or_missing_run_is_no_pass():
    assert study.compare({"1e-5": result(8.5), "1e-6": None})[1] is False
    assert study.compare({"1e-5": result(8.5)})[1] is False
    assert study.compare({})[1] is False


def test_garbled_rawfile_fails(tmp_path):
    path = tmp_path / "reference_tran.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(ValueError):
        study.read_raw(path)
