"""ngspice decks for one cell at one corner, run in batch in their own folders."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from eftrack import rules

KIT = "ihp-sg13g2"

# time steps of every transient, in ns
SETTLE = 0.5
MAX_STEP = 0.002
RUN_LIMIT = 20000            # ngspice's own step count before it gives up, per transient


class CharError(Exception):
    """A characterisation run that gave no figure; names the cell, corner and arc."""

    def __init__(self, cell, corner, arc, message):
        super().__init__(f"{cell} at {corner}, {arc}: {message}")
        self.cell, self.corner, self.arc, self.message = cell, corner, arc, message


def ports(netlist):
    """The port order of the first subcircuit in an extracted netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"no extracted netlist {netlist}; run signoff extract first")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[1], words[2:]
    raise ValueError(f"{netlist} has no .subckt line")


def spiceinit():
    """The kit's .spiceinit, which loads its PSP models, with one thread per run."""
    return rules.kit_file(KIT, "spiceinit").read_text() + "\nset num_threads=1\n"


def header(corner, netlist):
    return "\n".join([
        f".lib '{rules.kit_file(KIT, 'mos_models')}' mos_{corner.process}",
        f".include '{Path(netlist).resolve()}'",
        f".temp {corner.temp:g}",
        ".option reltol=1e-4 trtol=1",
    ])


def ramp(start, points, vdd):
    """A PWL source text from (time in ns, level 0 or 1) corner points."""
    pieces = " ".join(f"{time:.6g}n {level * vdd:.6g}" for time, level in points)
    return f"pwl(0 {start * vdd:.6g} {pieces})"


@dataclass
class Deck:
    """One ngspice run: its text, the measures it must print, and what it is for."""
    cell: str
    corner: str
    arc: str
    text: str
    measures: list
    folder: str
    edges: tuple = ()        # (index, output rises, input rises, start ns, end ns) of each edge
    pin: str = None          # the pin that moves


_MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")
_FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\s.*failed!", re.IGNORECASE)
_NONCONVERGENCE = ("timestep too small", "gmin stepping failed", "source stepping failed",
                   "transient op failed", "dc solution failed", "no convergence")


def run(deck):
    """Run a deck in its folder and return its measures; raises CharError if any is missing."""
    folder = Path(deck.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        init = spiceinit()
    except rules.RuleError as error:
        raise CharError(deck.cell, deck.corner, deck.arc, str(error)) from None
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(deck.text)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1", PDK_ROOT=str(rules.pdk_root()))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CharError(deck.cell, deck.corner, deck.arc, "ngspice is not installed") from None
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    return parse(deck, output, done.returncode)


def parse(deck, output, returncode=0):
    lower = output.lower()
    for phrase in _NONCONVERGENCE:
        if phrase in lower:
            raise CharError(deck.cell, deck.corner, deck.arc,
                            f"ngspice did not converge ({phrase}); see {deck.folder}/ngspice.log")
    values, failed = {}, []
    for line in output.splitlines():
        if line.startswith("Error") and not line.startswith("Error: measure"):
            raise CharError(deck.cell, deck.corner, deck.arc,
                            f"ngspice: {line.strip()}; see {deck.folder}/ngspice.log")
        match = _FAILED.match(line)
        if match:
            failed.append(match.group(1).lower())
            continue
        match = _MEASURE.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in deck.measures if name.lower() not in values]
    if failed or missing:
        names = ", ".join(sorted(set(failed) | set(missing)))
        raise CharError(deck.cell, deck.corner, deck.arc,
                        f"ngspice could not take the measure {names}; see {deck.folder}/ngspice.log")
    if returncode != 0:
        raise CharError(deck.cell, deck.corner, deck.arc,
                        f"ngspice exited with {returncode}; see {deck.folder}/ngspice.log")
    return {name: values[name.lower()] for name in deck.measures}
