"""Mismatch parameters of the kit, read from its ngspice model files."""

import re
from dataclasses import dataclass
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.kit import model_dir

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class MosMismatch:
    """Per-device standard deviations: threshold (V um), current factor (um), width and length (m)."""
    vth_v_um: float
    beta_um: float
    width_m: float
    length_m: float


@dataclass(frozen=True)
class Mismatch:
    nmos: MosMismatch
    pmos: MosMismatch
    hbt_area: float
    resistors: dict
    mim_um: float


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise LevelwakeError(f"the kit's model file {path} is missing")
    return path.read_text(errors="replace")


def _param(text, name, path):
    match = re.search(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise LevelwakeError(f"{path} has no mismatch parameter {name}")
    if not re.fullmatch(NUMBER, match.group(1)):
        raise LevelwakeError(f"{path} gives {name} = {match.group(1)!r}, which is not a number")
    return float(match.group(1))


def _block(text, subckt, path):
    match = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise LevelwakeError(f"{path} has no subcircuit {subckt}")
    return match.group(0)


def _agauss(block, name, path):
    match = re.search(rf"{re.escape(name)}\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)\s*,", block)
    if not match:
        raise LevelwakeError(f"{path} draws no {name} with agauss(1, sigma, ...)")
    if not re.fullmatch(NUMBER, match.group(1)):
        raise LevelwakeError(f"{path} gives the sigma of {name} as {match.group(1)!r}, which is not a number")
    return float(match.group(1))


def _assignment(block, name, path):
    match = re.search(rf"\b{re.escape(name)}\s*=\s*(\S+)", block)
    if not match:
        raise LevelwakeError(f"{path} has no {name}")
    if not re.fullmatch(NUMBER, match.group(1)):
        raise LevelwakeError(f"{path} gives {name} = {match.group(1)!r}, which is not a number")
    return float(match.group(1))


def read_mismatch(folder=None):
    """Every mismatch parameter that the offset prediction uses, from the kit's files under PDK_ROOT."""
    folder = Path(folder) if folder else model_dir()
    mos_path = folder / "sg13g2_moslv_mismatch.lib"
    mos_text = _read(mos_path)
    devices = {}
    for device in ("nmos", "pmos"):
        prefix = f"sg13g2_lv_{device}"
        devices[device] = MosMismatch(_param(mos_text, f"{prefix}_delvto_mm", mos_path),
                                      _param(mos_text, f"{prefix}_factuo_mm", mos_path),
                                      _param(mos_text, f"{prefix}_dw_mm", mos_path),
                                      _param(mos_text, f"{prefix}_dl_mm", mos_path))

    hbt_path = folder / "sg13g2_hbt_mod_mismatch.lib"
    hbt_area = _agauss(_block(_read(hbt_path), "npn13G2", hbt_path), "qarea", hbt_path)

    res_path = folder / "resistors_mod_mismatch.lib"
    res_text = _read(res_path)
    resistors = {}
    for model in ("rppd", "rhigh", "rsil"):
        block = _block(res_text, model, res_path)
        resistors[model] = {"sheet": _assignment(block, "smm_rsh", res_path) / 100,
                            "width_um": _assignment(block, "smm_w", res_path),
                            "length_um": _assignment(block, "smm_l", res_path)}

    cap_path = folder / "capacitors_mod_mismatch.lib"
    mim = _agauss(_read(cap_path), "cap_carea_mm", cap_path)
    return Mismatch(devices["nmos"], devices["pmos"], hbt_area, resistors, mim)
