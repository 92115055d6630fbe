"""Corners of the detector's specification, read from its locked limits."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from levelwake import LevelwakeError

LIMITS = Path("signoff/wur.limits.toml")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def read_corners(path=LIMITS):
    """Every corner of the limits file, and the typical corner again at each temperature of the offset row."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LevelwakeError(f"cannot read the corners from {path}: {error}") from None
    corners = []
    for entry in limits.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], entry["hbt"], float(entry["vdd"]),
                                  float(entry["temp"]), entry.get("res", entry["hbt"]),
                                  entry.get("cap", entry["hbt"])))
        except (KeyError, TypeError, ValueError) as error:
            raise LevelwakeError(f"corner {entry.get('name', '?')} in {path} lacks {error}") from None
    if not corners:
        raise LevelwakeError(f"{path} has no [[corner]]")
    typical = next((corner for corner in corners if corner.name == "typical"), None)
    if typical is None:
        raise LevelwakeError(f"{path} has no typical corner")
    offset = next((row for row in limits.get("spec", []) if row.get("name") == "offset"), {})
    for temp in offset.get("at", {}).get("temp", []):
        if float(temp) != typical.temp:
            corners.append(Corner(f"typical_{int(temp)}c", typical.process, typical.hbt, typical.vdd, float(temp),
                                  typical.res, typical.cap))
    return corners


def typical_at(corners, temp):
    """The typical corner at a temperature."""
    for corner in corners:
        if corner.process == "tt" and corner.hbt == "typ" and corner.temp == temp:
            return corner
    raise LevelwakeError(f"no typical corner at {temp} degC among {[corner.name for corner in corners]}")
