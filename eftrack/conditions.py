"""Sign-off corners and the kit Liberty's thresholds."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from eftrack import ROOT

# the configuration whose [vars] name the Liberty file of the whole library
CONFIGURATION = ROOT / "signoff" / "eftrack.toml"
_VARIABLE = re.compile(r"\$(\w+)")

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


def _read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read corners from {path}: {error}") from None


def _corner_entries(path):
    """The [[corner]] entries of a configuration and of every file it includes, in that order."""
    data = _read(path)
    entries = list(data.get("corner", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        entries += _corner_entries(ROOT / name)
    return entries


def _liberty(path, entry, values):
    libs = entry["lib"]
    if len(libs) != 1:
        raise ValueError(f"corner {entry['name']} must name one Liberty file")
    for variable in _VARIABLE.findall(libs[0]):
        if variable not in values:
            raise ValueError(f"{path}: corner {entry['name']} names ${variable}, which [vars] does not give")
    return Path(_VARIABLE.sub(lambda match: values[match.group(1)], libs[0])).name


def corners(path=CONFIGURATION):
    """The corners of a sign-off configuration, in their order, each Liberty path with [vars] filled in."""
    values = _read(path).get("vars", {})
    found = []
    for entry in _corner_entries(path):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                _liberty(path, entry, values)))
        except KeyError as error:
            raise ValueError(f"{path}: a corner has no {error}") from None
    if not found:
        raise ValueError(f"{path} gives no corner")
    return found
