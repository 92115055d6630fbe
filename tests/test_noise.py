"""Tests of the noise bench's measurements, and a hand value of the detector pair's noise."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from levelwake import LevelwakeError
from levelwake.bench.noise import (band_edge, band_noise, band_rms, input_density, integrate, source_rms,
                                   worst)
from levelwake.bench.trips import reaches, read_trace
from levelwake.kit import kit_root

ROOT = Path(__file__).resolve().parents[1]
CHARGE = 1.602176634e-19
BOLTZMANN_Q = 8.617333262e-5


def grid(points=61, low=10, high=10e6):
    return [low * (high / low) ** (index / (points - 1)) for index in range(points)]


def first_order(gain=6.0, pole=100e3, transfer=1e6):
    return [(f, gain / math.sqrt(1 + (f / pole) ** 2), transfer) for f in grid()]


# Referral, band and integral

def test_white_noise_through_a_flat_gain():
    ac = [(f, 5.0, 1e6) for f in grid()]
    noise = [(f, 5.0 * 100e-9) for f in grid()]
    density = input_density(ac, noise)
    assert all(value == pytest.approx(100e-9) for _, value, _ in density)
    rms, current = band_noise(density, 100e3, low=100)
    assert rms == pytest.approx(100e-9 * math.sqrt(100e3 - 100), rel=1e-6)
    assert current == pytest.approx((100e-9 / 1e6) ** 2, rel=1e-6)


def test_band_edge_of_a_single_pole():
    assert band_edge(first_order(pole=100e3)) == pytest.approx(100e3, rel=0.02)
    assert band_edge(first_order(pole=20e3)) == pytest.approx(20e3, rel=0.02)
    with pytest.raises(LevelwakeError, match="never falls"):
        band_edge([(f, 6.0, 1e6) for f in grid()])


def test_grids_that_differ_fail():
    ac = [(f, 5.0, 1e6) for f in grid()]
    with pytest.raises(LevelwakeError, match="points"):
        input_density(ac, [(f, 1e-7) for f in grid(60)])
    with pytest.raises(LevelwakeError, match="meets"):
        input_density(ac, [(f * 1.01, 1e-7) for f in grid()])


def test_integral_outside_the_sweep_fails():
    points = [(f, 1.0) for f in grid()]
    assert integrate(points, 100, 1000) == pytest.approx(900)
    with pytest.raises(LevelwakeError, match="not inside"):
        integrate(points, 1, 1000)


def test_source_rms_by_hand():
    # 1e-26 A2/Hz with a 2 us step: sqrt(1e-26 / 4e-6) = 5e-11 A
    assert source_rms(1e-26, 2e-6) == pytest.approx(5e-11)
    with pytest.raises(LevelwakeError):
        source_rms(0.0, 2e-6)


def test_band_rms_of_white_noise():
    # White noise of 1e-12 V2/Hz sampled every 2 us, read from 1 kHz to 100 kHz
    step, density = 2e-6, 1e-12
    generator = numpy.random.default_rng(5)
    samples = generator.normal(0, math.sqrt(density / (2 * step)), 200000)
    rows = [(index * step, value) for index, value in enumerate(samples)]
    found = band_rms(rows, 0.0, 1e3, 100e3, step)
    expected = math.sqrt(density * 99e3)
    print(f"band rms {found * 1e6:.3f} uV against {expected * 1e6:.3f} uV", flush=True)
    assert found == pytest.approx(expected, rel=0.05)


def test_band_rms_needs_a_long_enough_trace():
    rows = [(index * 2e-6, 0.0) for index in range(1000)]
    with pytest.raises(LevelwakeError, match="two periods"):
        band_rms(rows, 0.0, 312.5, 100e3)


@pytest.mark.parametrize("figures", [{"typical": 66.0, "slow_hot": 71.0}, {"slow_hot": 71.0, "typical": 66.0}])
def test_worst_noise_in_both_orders(figures):
    assert worst(figures) == ("slow_hot", 71.0)


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(LevelwakeError, match="missing"):
        read_trace(tmp_path / "noise_out.dat", 1)
    path = tmp_path / "noise_out.dat"
    path.write_text(" 1.0e+01 3.7e-06\n 1.2e+01 garbled\n 1.5e+01 3.6e-06\n")
    with pytest.raises(LevelwakeError, match="not numeric"):
        read_trace(path, 1)
    path.write_text(" 1.0e+01 3.7e-06 1.0e+01\n" * 3)
    with pytest.raises(LevelwakeError, match="fields"):
        read_trace(path, 1)


# Hand value of the pair's shot noise against .noise, at the typical corner

HAND_DECK = """* Collector shot noise of the wur pair against .noise, typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2
.include {netlist}
vdd vdd 0 {{vdd}}
vrf rfs 0 0
rrf rfs rf 50
itest 0 br dc 0 ac 1
xdut rf out br vdd 0 wur
.control
set num_threads=1
op
let ic_a = @q.xdut.xpair.xa1.qnpn13g2[ic]
let ic_b = @q.xdut.xpair.xb1.qnpn13g2[ic]
echo "ic_a = $&ic_a"
echo "ic_b = $&ic_b"
ac lin 3 999 1001
let gain = mag(v(xdut.cd)/(v(xdut.bd) - v(br)))
let gain_1k = gain[1]
echo "gain = $&gain_1k"
noise v(xdut.cd) itest lin 3 999 1001 1
setplot noise1
let onoise_1k = onoise_spectrum[1]
echo "onoise = $&onoise_1k"
setplot noise2
print all
.endc
.end
"""


@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    netlist = ROOT / "build" / "wur.spice"
    if not netlist.is_file():
        pytest.fail("build/wur.spice is missing; make build/wur.spice builds it")
    folder = tmp_path_factory.mktemp("noise_hand")
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "hand.sp").write_text(HAND_DECK.format(netlist=netlist))
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def value(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def test_pair_shot_noise_by_hand(hand_run):
    # 2 q I over gm squared for each side, gm = I / VT with the unit count of 80 a side
    thermal = BOLTZMANN_Q * 300.15
    driven, replica = 80 * value(hand_run, "ic_a"), 80 * value(hand_run, "ic_b")
    hand = math.sqrt(2 * CHARGE * thermal ** 2 * (1 / driven + 1 / replica))
    gain = value(hand_run, "gain")

    # The pair's collector shot noise in .noise: the _ic part of every driven and replica unit
    parts = re.findall(r"^onoise_total_q\.xdut\.xpair\.x[ab]\d+\.qnpn13g2_ic = (\S+)$", hand_run, re.MULTILINE)
    assert len(parts) == 160, f"found the collector noise of {len(parts)} units, not 160"
    band = 2.0
    pair = math.sqrt(sum(float(part) ** 2 for part in parts) / band) / gain
    total = value(hand_run, "onoise") / gain
    print(f"collector currents {driven * 1e9:.2f} nA and {replica * 1e9:.2f} nA; hand {hand * 1e9:.1f} nV/rtHz, "
          f".noise pair part {pair * 1e9:.1f} nV/rtHz, .noise total {total * 1e9:.1f} nV/rtHz at 1 kHz", flush=True)

    # The hand value leaves out the base shot noise, the mirror, the cascodes, the tail, Rb, the bias and
    # flicker noise, so only the pair's own part of .noise must agree with it
    assert pair == pytest.approx(hand, rel=0.25)
    assert total > hand


def test_transient_cut_short_fails():
    rows = [(index * 1e-5, 0.0) for index in range(500)]
    assert reaches(rows, 4.99e-3) == rows
    with pytest.raises(LevelwakeError, match="before its stop time"):
        reaches(rows, 7.4e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_density_in_both_orders(order):
    densities = dict(list({312.5: 410e-9, 1000.0: 238e-9, 10000.0: 230e-9}.items())[::order])
    assert worst(densities) == (312.5, 410e-9)
