"""Tests of the carrier bench, and hand values of Cf at 2.4 GHz."""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from levelwake import LevelwakeError
from levelwake.bench.carrier import carrier_figures, read_point, read_supply, running
from levelwake.bench.idle import DEAD_SUPPLY_A
from levelwake.bench.rf import (CARRIER_HZ, DERATING_DB, PATTERN_DBM, RF_HZ, SENSITIVITY_DBM, derated,
                                open_circuit_peak, shift_mv, thermal_voltage)
from levelwake.kit import kit_root
from support import spice_lines

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "wur.spice"
STUDY = ROOT / "benches" / "study" / "mos_cap_2g4.sp"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

ONE_DEVICE = """\
* One MOS capacitor: channel conductance at Vds = 0 and gate impedance at 2.4 GHz
.lib cornerMOSlv.lib mos_tt
.param wc=10u lc=53u vg=1.2
vg g 0 dc {vg} ac 1
vd d 0 dc 0
xs d g 0 0 sg13_lv_nmos w={wc} l={lc}
.control
set num_threads=1
dc vd -1m 1m 1m
let gds = (i(vd)[0] - i(vd)[2])/2m
let r_ohm = 1/gds
echo "r_ohm = $&r_ohm"
ac lin 1 2.4e9 2.4e9
let c_f = -1/(2*pi*2.4e9*imag(-1/i(vg)))
echo "c_f = $&c_f"
.endc
.end
"""


# Source and detector's signal

def test_open_circuit_peak_by_hand():
    # -25 dBm is 3.162 uW, 12.57 mV rms across a matched 50 ohm load, so 25.15 mV rms or 35.57 mV peak open
    # circuit; -29 dBm is 1.259 uW, 7.934 mV rms matched and 22.44 mV peak open circuit
    for power, hand in ((PATTERN_DBM, 2 * math.sqrt(2) * 12.574e-3), (SENSITIVITY_DBM, 2 * math.sqrt(2) * 7.934e-3)):
        found = open_circuit_peak(power)
        print(f"{power} dBm: {found * 1e3:.3f} mV, by hand {hand * 1e3:.3f} mV", flush=True)
        assert found == pytest.approx(hand, rel=1e-3)
    assert open_circuit_peak(-25) == pytest.approx(35.57e-3, abs=0.01e-3)
    assert open_circuit_peak(-29) == pytest.approx(22.44e-3, abs=0.01e-3)
    assert derated(1.0, 6.0206) == pytest.approx(0.5, rel=1e-4)


def test_shift_small_signal_by_hand():
    # ln I0(x) is x^2/4 for a small x, so the shift is A^2/(4 VT)
    amplitude = 1e-3
    thermal = thermal_voltage(27)
    hand = 1e3 * amplitude ** 2 / (4 * thermal)
    found = shift_mv(amplitude, 27)
    print(f"1 mV at 27 degC: {found * 1e3:.4f} uV, A^2/(4 VT) {hand * 1e3:.4f} uV", flush=True)

    # Hold it to 0.1 %, so that a factor of 2 in the formula or an amplitude taken peak to peak fails
    assert found == pytest.approx(hand, rel=1e-3)
    assert shift_mv(2 * amplitude, 27) == pytest.approx(4 * hand, rel=1e-3)


def test_shift_at_the_pattern_amplitude_by_hand():
    # I0(x) = sum (x/2)^(2k) / (k!)^2; five terms hold 31 mV at 27 degC (x = 1.2) to 1e-7
    amplitude = 31e-3
    thermal = thermal_voltage(27)
    x = amplitude / thermal
    series = sum((x / 2) ** (2 * k) / math.factorial(k) ** 2 for k in range(5))
    hand = 1e3 * thermal * math.log(series)
    found = shift_mv(amplitude, 27)
    print(f"31 mV at 27 degC: {found:.4f} mV, by the series {hand:.4f} mV, small-signal "
          f"{1e3 * amplitude ** 2 / (4 * thermal):.4f} mV", flush=True)
    assert found == pytest.approx(hand, rel=1e-4)


def test_shift_of_a_bad_amplitude():
    for amplitude in (-1e-3, math.nan, math.inf):
        with pytest.raises(LevelwakeError):
            shift_mv(amplitude, 27)


# Ratio of the two carriers

def point(junction, zin_re=1.2, zin_im=-206.0):
    return {"junction": junction, "zin_re": zin_re, "zin_im": zin_im}


def balanced(junction_sim):
    """The 2.4 GHz junction amplitude per volt at which the two shifts are equal."""
    return junction_sim * 10 ** (-DERATING_DB / 20)


@pytest.mark.parametrize("scale, above", [(1.002, True), (0.998, False)])
def test_ratio_just_above_and_below_one(scale, above):
    figures = carrier_figures(point(balanced(0.88) * scale), point(0.88), 27)
    print(f"2.4 GHz junction at {scale} of the balance: ratio {figures['ratio']:.5f}", flush=True)
    assert (figures["ratio"] > 1) == above
    assert abs(figures["ratio"] - 1) < 0.01


@pytest.mark.parametrize("first, second", [(0.871, 0.887), (0.887, 0.871)])
def test_ratio_in_both_orders(first, second):
    # Unequal amplitudes each way round: the ratio follows the 2.4 GHz side, not the larger value
    figures = carrier_figures(point(first), point(second), 0)
    hand = shift_mv(first * open_circuit_peak(PATTERN_DBM), 0) / shift_mv(
        second * derated(open_circuit_peak(PATTERN_DBM)), 0)
    print(f"junction {first} at 2.4 GHz and {second} at the carrier: ratio {figures['ratio']:.5f}", flush=True)
    assert figures["ratio"] == pytest.approx(hand, rel=1e-9)
    assert figures["amplitude_rf_mv"] == pytest.approx(first * 35.566, rel=1e-4)
    assert figures["amplitude_sim_mv"] == pytest.approx(second * 35.566 * 10 ** (-0.5 / 20), rel=1e-4)


# Post script

def write_point(path, frequency, junction, zin_re=1.2, zin_im=-206.0):
    path.write_text(f" {frequency:.10e}  {junction:.10e}  {frequency:.10e}  {zin_re:.10e}  "
                    f"{frequency:.10e}  {zin_im:.10e} \n")
    return path


def write_run(folder, idd=241e-9, rf=0.871, sim=0.887):
    (folder / "carrier_op.dat").write_text(f" 1.2e+00  {idd:.10e}  1.2e+00  1.2e+00 \n")
    write_point(folder / "carrier_rf.dat", RF_HZ, rf)
    write_point(folder / "carrier_sim.dat", CARRIER_HZ, sim, 1.5e5, -4.0e5)
    return folder


CLEAN_LOG = "Circuit: * wur bench\nNo. of Data Rows : 2\n"


def post(folder, log=CLEAN_LOG, **environment):
    command = [sys.executable, str(ROOT / "benches" / "wur_carrier.py")]
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
        if log is not None:
            (Path(folder) / "run.log").write_text(log)
    env.update(environment)
    print(" ".join(command), environment, flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60, env=env)
    print(result.stdout, result.stderr, flush=True)
    return result


def figures_of(result):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def test_post_prints_every_figure(tmp_path):
    result = post(write_run(tmp_path), SIGNOFF_TEMP="27")
    assert result.returncode == 0
    figures = figures_of(result)
    for name in ("junction_rf", "junction_sim", "amplitude_rf_mv", "amplitude_sim_mv", "shift_rf_mv",
                 "shift_sim_mv", "ratio", "zin_re_ohm", "zin_im_ohm", "derating_db", "idd_ua"):
        assert name in figures, name
    assert figures["ratio"] == pytest.approx(figures["shift_rf_mv"] / figures["shift_sim_mv"], rel=1e-4)
    assert figures["zin_re_ohm"] == pytest.approx(1.2) and figures["zin_im_ohm"] == pytest.approx(-206.0)
    assert figures["derating_db"] == DERATING_DB


@pytest.mark.parametrize("scale, above", [(1.002, True), (0.998, False)])
def test_post_ratio_just_above_and_below_one(tmp_path, scale, above):
    result = post(write_run(tmp_path, rf=balanced(0.88) * scale, sim=0.88), SIGNOFF_TEMP="60")
    assert result.returncode == 0
    assert (figures_of(result)["ratio"] > 1) == above


def test_post_supply_just_above_and_below_the_dead_limit(tmp_path):
    assert post(write_run(tmp_path, idd=DEAD_SUPPLY_A * 1.02), SIGNOFF_TEMP="27").returncode == 0
    result = post(write_run(tmp_path, idd=DEAD_SUPPLY_A * 0.98), SIGNOFF_TEMP="27")
    assert result.returncode != 0
    assert "zero-current state" in result.stderr
    assert "ratio" not in figures_of(result)


@pytest.mark.parametrize("name", ["carrier_op.dat", "carrier_rf.dat", "carrier_sim.dat"])
def test_post_fails_on_a_missing_file(tmp_path, name):
    (write_run(tmp_path) / name).unlink()
    result = post(tmp_path, SIGNOFF_TEMP="27")
    assert result.returncode != 0
    assert "missing" in result.stderr


GARBLED = {
    "empty": lambda text: "",
    "text": lambda text: re.sub(r"^(\s*\S+\s+)\S+", r"\1abc", text),
    "nan": lambda text: re.sub(r"(\S+)(\s*)$", r"nan\2", text),
    "short": lambda text: " ".join(text.split()[:-1]) + "\n",
    "two lines": lambda text: text + text,
}


@pytest.mark.parametrize("name", ["carrier_op.dat", "carrier_rf.dat", "carrier_sim.dat"])
@pytest.mark.parametrize("kind", sorted(GARBLED))
def test_post_fails_on_a_garbled_file(tmp_path, name, kind):
    path = write_run(tmp_path) / name
    path.write_text(GARBLED[kind](path.read_text()))
    print(f"{name} {kind}: {path.read_text()!r}", flush=True)
    result = post(tmp_path, SIGNOFF_TEMP="27")
    assert result.returncode != 0
    assert result.stderr.startswith("wur_carrier: ") and "Traceback" not in result.stderr


def test_post_fails_on_a_swapped_carrier(tmp_path):
    write_run(tmp_path)
    rf, sim = tmp_path / "carrier_rf.dat", tmp_path / "carrier_sim.dat"
    text = rf.read_text()
    rf.write_text(sim.read_text())
    sim.write_text(text)
    result = post(tmp_path, SIGNOFF_TEMP="27")
    assert result.returncode != 0
    assert "not at" in result.stderr


def test_post_fails_on_a_limiting_line_in_its_log(tmp_path):
    result = post(write_run(tmp_path), log=CLEAN_LOG + "The temperature limiting function received NaN\n",
                  SIGNOFF_TEMP="27")
    assert result.returncode != 0 and "voiding" in result.stderr


def test_post_fails_on_a_zero_junction(tmp_path):
    write_point(write_run(tmp_path) / "carrier_sim.dat", CARRIER_HZ, 0.0)
    assert post(tmp_path, SIGNOFF_TEMP="27").returncode != 0


@pytest.mark.parametrize("temp", [None, "", "warm", "nan", "-300"])
def test_post_fails_on_a_missing_or_garbled_temperature(tmp_path, temp):
    environment = {} if temp is None else {"SIGNOFF_TEMP": temp}
    result = post(write_run(tmp_path), **environment)
    assert result.returncode != 0
    assert "SIGNOFF_TEMP" in result.stderr


def test_post_fails_without_its_folder(tmp_path):
    write_run(tmp_path)
    result = post(None, SIGNOFF_TEMP="27")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_readers_reject_a_bad_frequency_and_read_a_good_one(tmp_path):
    path = write_point(tmp_path / "carrier_rf.dat", RF_HZ * 1.001, 0.87)
    with pytest.raises(LevelwakeError, match="not at"):
        read_point(path, RF_HZ)
    assert read_point(write_point(path, RF_HZ, 0.87), RF_HZ)["junction"] == 0.87
    (tmp_path / "op.dat").write_text(" 1.08e+00  1.5e-07  1.08e+00  1.08e+00 \n")
    assert read_supply(tmp_path / "op.dat") == (1.5e-7, 1.08)
    assert running(1.5e-7) == 1.5e-7


# Channel resistance of a MOS filter capacitor

def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def line_impedance(resistance, capacitance, frequency):
    """Gate impedance of a channel as an RC line fed along its length, with both ends at AC ground."""
    omega = 2 * math.pi * frequency
    z0 = cmath.sqrt(resistance / (1j * omega * capacitance))
    theta = cmath.sqrt(1j * omega * resistance * capacitance)
    return z0 / (2 * cmath.tanh(theta / 2))


def ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent), OMP_NUM_THREADS="1")
    print(f"ngspice -b {deck} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def printed(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


@pytest.fixture(scope="module")
def one_device(tmp_path_factory):
    folder = tmp_path_factory.mktemp("one_device")
    (folder / "one.sp").write_text(ONE_DEVICE)
    text = ngspice(folder, "one.sp")
    return {"r_ohm": printed(text, "r_ohm"), "c_f": printed(text, "c_f")}


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    if not STUDY.is_file():
        pytest.fail(f"{STUDY} is missing")
    text = ngspice(tmp_path_factory.mktemp("mos_cap_2g4"), STUDY)
    return {name: printed(text, name) for name in ("zmag1", "zmag10", "zmag20", "zreal20")}


def test_line_reduces_to_its_lumped_limit():
    # At a small w R C the line is C in series with R/12
    resistance, capacitance, frequency = 1e3, 1e-12, 1e6
    found = line_impedance(resistance, capacitance, frequency)
    lumped = resistance / 12 + 1 / (2j * math.pi * frequency * capacitance)
    print(f"line {found:.4f} ohm, lumped {lumped:.4f} ohm", flush=True)
    assert found.real == pytest.approx(resistance / 12, rel=1e-3)
    assert found.imag == pytest.approx(lumped.imag, rel=1e-6)


def test_one_device_is_the_gate_capacitance(one_device, study):
    # A quasi-static model of the whole device shows only its gate capacitance
    reactance = 1 / (2 * math.pi * RF_HZ * one_device["c_f"])
    print(f"one device: R {one_device['r_ohm']:.1f} ohm at Vds = 0, C {one_device['c_f'] * 1e12:.3f} pF, "
          f"1/wC {reactance:.3f} ohm, deck |Z| {study['zmag1']:.3f} ohm", flush=True)
    assert study["zmag1"] == pytest.approx(reactance, rel=0.01)
    assert 1e3 < one_device["r_ohm"] < 1e6


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the RC line has no shunt from channel to bulk; the deck's twenty-segment channel also "
                          "couples to bulk through its depletion capacitance, and gives 62.8 ohm against 186 ohm "
                          "by hand")
def test_channel_resistance_by_hand(one_device, study):
    hand = line_impedance(one_device["r_ohm"], one_device["c_f"], RF_HZ)
    print(f"hand {abs(hand):.1f} ohm ({hand.real:.1f} {hand.imag:+.1f}j), deck twenty segments "
          f"{study['zmag20']:.1f} ohm (real {study['zreal20']:.1f}), ten segments {study['zmag10']:.1f} ohm",
          flush=True)
    assert abs(hand) == pytest.approx(study["zmag20"], rel=0.25)


# Cf of wur has no MOS part

def subcircuits(text):
    """Ports and device lines of every .subckt, with continuation lines joined."""
    lines = spice_lines(text)
    found, name = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            name = words[1]
            found[name] = {"ports": [word for word in words[2:] if "=" not in word], "devices": []}
        elif words[0] == ".ends":
            name = None
        elif name and words[0].startswith("x"):
            positional = [word for word in words if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            found[name]["devices"].append({"name": positional[0], "nets": positional[1:-1],
                                           "model": positional[-1], "parameters": parameters})
    return found


def is_mos(model):
    return "nmos" in model or "pmos" in model


def emitter_problems(text):
    """Why a netlist of wur does not hold Cf as MIM alone on e; none if it does. Also Cf's MIM devices."""
    cells = subcircuits(text)
    if "wur" not in cells or "wur_pair" not in cells:
        return ["the netlist holds no .subckt wur and wur_pair"], []
    problems, mim = [], []
    for device in cells["wur"]["devices"]:
        nets, model = device["nets"], device["model"]
        if "e" not in nets:
            continue
        if model == "cap_cmim" and nets == ["e", "vss"]:
            mim.append(device)
        elif model == "sg13_lv_nmos" and nets[:2] == ["e", "n"] and "e" not in nets[1:]:
            pass
        elif model == "wur_pair" and device["name"] == "xpair":
            ports = cells["wur_pair"]["ports"]
            inner = {port for port, net in zip(ports, nets) if net == "e"}
            for unit in cells["wur_pair"]["devices"]:
                touched = inner & set(unit["nets"])
                if touched and not (unit["model"] == "npn13g2" and len(unit["nets"]) == 4
                                    and unit["nets"][2] in touched
                                    and not touched & set(unit["nets"][:2] + unit["nets"][3:])):
                    problems.append(f"{device['name']}.{unit['name']} ({unit['model']}) is on e but is no emitter "
                                    "of the pair")
        else:
            problems.append(f"{device['name']} ({model}) on {' '.join(nets)} is not the pair, the tail or Cf")
        if is_mos(model) and len(nets) > 1 and nets[1] == "e":
            problems.append(f"{device['name']} ({model}) has its gate on e")
    if not mim:
        problems.append("no cap_cmim from e to vss")
    return problems, mim


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.fail("build/wur.spice is missing; make build/wur.spice builds it")
    return NETLIST.read_text()


def test_cf_is_mim_alone(netlist):
    problems, mim = emitter_problems(netlist)
    for problem in problems:
        print(problem, flush=True)
    print(f"Cf: {', '.join(device['name'] for device in mim)}", flush=True)
    assert problems == []
    tails = [device for device in subcircuits(netlist)["wur"]["devices"] if device["nets"][:1] == ["e"]
             and is_mos(device["model"])]
    assert len(tails) == 8


@pytest.mark.parametrize("name, change", [
    ("missing", lambda text: ""),
    ("garbled", lambda text: text[: len(text) // 3] + "\x00\x1b@@\n"),
    ("nmos gate on e", lambda text: text.replace(".ends\n", "Xmf vss e vss vss sg13_lv_nmos w=10u l=53u ng=1\n"
                                                              ".ends\n")),
    ("pmos for cf", lambda text: text.replace("Xcf e vss cap_cmim w=73u l=73u",
                                              "Xcf vdd e vdd vdd sg13_lv_pmos w=10u l=53u ng=1")),
    ("tail on its gate", lambda text: text.replace("Xmt8 e n vss vss", "Xmt8 e e vss vss")),
    ("mim to vdd", lambda text: text.replace("Xcf e vss cap_cmim", "Xcf e vdd cap_cmim")),
    ("base on e", lambda text: text.replace("XA40 ca ba ea sub", "XA40 ca ea ea sub")),
    ("resistor on e", lambda text: text.replace(".ends\n", "Xr e vss vss rhigh w=0.5u l=10u b=0\n.ends\n")),
])
def test_bad_emitter_fails(netlist, name, change):
    bad = change(netlist)
    assert bad != netlist
    problems, _ = emitter_problems(bad)
    print(f"{name}: {problems}", flush=True)
    assert problems


def kit_mim():
    """Series resistance, the largest area density over the corners and the edge density of cap_cmim."""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    library = (models / "capacitors_mod.lib").read_text()
    block = re.search(r"^\.subckt cap_cmim .*?^\.ends", library, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert block, "capacitors_mod.lib has no cap_cmim"
    series = re.search(r"^R\w*\s+plus\s+\w+\s+r=(\S+)", block.group(0), re.MULTILINE | re.IGNORECASE)
    edge = re.search(r"^\.model cmim_core C .*CJSW=(\S+?)\)?\s*$", library, re.MULTILINE | re.IGNORECASE)
    corners = (models / "cornerCAP.lib").read_text()
    areas = re.findall(r"^\.LIB cap_(?:typ|bcs|wcs)\s*\n\.param cap_carea\s*=\s*(\S+)", corners,
                       re.MULTILINE | re.IGNORECASE)
    assert series and edge and len(areas) == 3, "the kit's cap_cmim model is not where it was"
    area = max(math.prod(spice_number(factor) for factor in value.split("*")) for value in areas)
    return spice_number(series.group(1)), area, spice_number(edge.group(1))


def test_mim_series_resistance_against_cf(netlist):
    _, mim = emitter_problems(netlist)
    series, area, edge = kit_mim()

    # The MIM devices of Cf in parallel, at the corner of the largest capacitance, so the least reactance
    capacitance, conductance = 0.0, 0.0
    for device in mim:
        width = spice_number(device["parameters"]["w"]) * 1e6
        length = spice_number(device["parameters"]["l"]) * 1e6
        capacitance += area * width * length + edge * 2 * (width + length)
        conductance += 1 / series
    reactance = 1 / (2 * math.pi * RF_HZ * capacitance)
    print(f"Cf {capacitance * 1e12:.3f} pF from {len(mim)} cap_cmim, {reactance:.3f} ohm at 2.4 GHz, "
          f"series {1e3 / conductance:.1f} mOhm, {100 / conductance / reactance:.2f} %", flush=True)
    assert capacitance == pytest.approx(1.1 * 1.5e-15 * 73 * 73, rel=0.01)
    assert 1 / conductance < 0.01 * reactance
