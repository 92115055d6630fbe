"""Kit facts read from PDK_ROOT at run time."""

import functools
import json
import os
import re
from pathlib import Path

from levelwake import LevelwakeError

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LevelwakeError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise LevelwakeError(f"PDK_ROOT={root} has no {KIT} kit")
    return path


def klayout_path():
    return kit_root() / "libs.tech" / "klayout"


def model_dir():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def pcell_source(pcell):
    path = klayout_path() / "python" / "sg13g2_pycell_lib" / "ihp" / f"{pcell}_code.py"
    if not path.is_file():
        raise LevelwakeError(f"the kit has no PCell source for {pcell}")
    return path.read_text()


@functools.lru_cache(maxsize=None)
def _models(root):
    names = {}
    for path in sorted(Path(root).glob("*.lib")):
        for match in re.finditer(r"^\s*\.(?:subckt|model)\s+(\S+)", path.read_text(errors="replace"),
                                 re.IGNORECASE | re.MULTILINE):
            names.setdefault(match.group(1).lower(), match.group(1))
    if not names:
        raise LevelwakeError(f"no device model found under {root}")
    return names


def has_model(name):
    """True where the kit's ngspice libraries define a subcircuit or model of this name."""
    return isinstance(name, str) and name.lower() in _models(str(model_dir()))


def require_model(name, allowed):
    if not isinstance(name, str) or not name:
        raise LevelwakeError(f"model must be a device name, not {name!r}")
    if not has_model(name):
        raise LevelwakeError(f"the kit {KIT} has no device model {name!r}")
    if name not in allowed:
        raise LevelwakeError(f"{name!r} is a kit model, but this primitive takes only {', '.join(allowed)}")


@functools.lru_cache(maxsize=None)
def _tech_params(root):
    path = Path(root) / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    try:
        return json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise LevelwakeError(f"cannot read the kit's rules from {path}: {error}") from None


def tech_value(name):
    """A raw entry of the kit's PCell technology table, such as tech_value('nmos_minW')."""
    params = _tech_params(str(klayout_path()))
    if name not in params:
        raise LevelwakeError(f"the kit's technology table has no {name}")
    return params[name]


def rule(name):
    """A design rule value in um, such as rule('M1_b') or rule('grid')."""
    params = _tech_params(str(klayout_path()))
    if name not in params:
        raise LevelwakeError(f"the kit's rule table has no {name}")
    return float(params[name])


@functools.lru_cache(maxsize=None)
def _layer_map(root):
    path = Path(root) / "tech" / "sg13g2.lyp"
    try:
        text = path.read_text()
    except OSError as error:
        raise LevelwakeError(f"cannot read the kit's layer table: {error}") from None
    table = {}
    for name, layer, datatype in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text):
        table[name] = (int(layer), int(datatype))
    if not table:
        raise LevelwakeError(f"no layer found in {path}")
    return table


def layer(name, purpose="drawing"):
    """GDS layer and datatype of a kit layer, such as layer('Metal1', 'pin')."""
    table = _layer_map(str(klayout_path()))
    key = f"{name}.{purpose}"
    if key not in table:
        raise LevelwakeError(f"the kit has no layer {key}")
    return table[key]
