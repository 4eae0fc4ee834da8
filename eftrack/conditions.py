"""Sign-off corners and the kit Liberty's thresholds."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from eftrack import ROOT

LIMITS = ROOT / "signoff" / "central.limits.toml"

# the kit Liberty's thresholds
DELAY_THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    liberty: str             # file name of the corner's Liberty


def corners(path=LIMITS):
    """The corners of the sign-off limits, in their order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read corners from {path}: {error}") from None
    found = []
    for entry in data.get("corner", []):
        try:
            libs = entry["lib"]
            if len(libs) != 1:
                raise ValueError(f"corner {entry['name']} must name one Liberty file")
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                Path(libs[0]).name))
        except KeyError as error:
            raise ValueError(f"{path}: a corner has no {error}") from None
    if not found:
        raise ValueError(f"{path} gives no corner")
    return found
