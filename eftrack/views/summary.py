"""Worst arc delay of each cell at one slew and load, read from Liberty files."""

import argparse
import bisect
import sys
from pathlib import Path

from eftrack import ROOT
from eftrack import library
from eftrack import rules
from eftrack.views import libparse

SLEW, LOAD = 0.0966, 0.0234          # ns, pF
DELAYS = ("cell_rise", "cell_fall")
KIT = "ihp-sg13g2"


class SummaryError(Exception):
    pass


def _between(index, value):
    if not index[0] <= value <= index[-1]:
        raise SummaryError(f"{value:g} lies outside the table's index {index[0]:g} to {index[-1]:g}")
    upper = min(max(bisect.bisect_left(index, value), 1), len(index) - 1)
    lower = upper - 1
    share = (value - index[lower]) / (index[upper] - index[lower])
    return lower, upper, share


def lookup(slews, loads, rows, slew, load):
    """Bilinear interpolation in a table; exact at its grid points."""
    row_low, row_high, row_share = _between(slews, slew)
    column_low, column_high, column_share = _between(loads, load)
    low = rows[row_low][column_low] * (1 - column_share) + rows[row_low][column_high] * column_share
    high = rows[row_high][column_low] * (1 - column_share) + rows[row_high][column_high] * column_share
    return low * (1 - row_share) + high * row_share


def worst(cell, slew=SLEW, load=LOAD):
    """The greatest delay of any arc of a Liberty cell group, with the arc that gives it."""
    found = None
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            arc = f"{timing.attributes.get('related_pin')}->{pin.name}"
            kind = timing.attributes.get("timing_type", "combinational")
            if kind != "combinational":
                arc += f" ({kind})"
            if "when" in timing.attributes:
                arc += f" when {timing.attributes['when']}"
            # the kit splits some three-state arcs by edge (three_state_enable_rise), each with one table
            names = [name for name in DELAYS if kind.endswith(name[-5:])] or DELAYS
            for name in names:
                tables = timing.children(name)
                if len(tables) != 1:
                    raise SummaryError(f"{cell.name}: {arc} has {len(tables)} {name} tables")
                value = lookup(*libparse.table(tables[0]), slew, load)
                if found is None or value > found[0]:
                    found = (value, f"{arc}, {name}")
    if found is None:
        raise SummaryError(f"{cell.name} has no delay table")
    return found


def worst_of(path, names, slew=SLEW, load=LOAD):
    cells = {cell.name: cell for cell in libparse.read(path).children("cell")}
    missing = [name for name in names if name not in cells]
    if missing:
        raise SummaryError(f"{path} has no cell {', '.join(missing)}")
    return {name: worst(cells[name], slew, load) for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eftrack.views.summary")
    parser.add_argument("--lib", default=str(ROOT / "build" / "lib"))
    options = parser.parse_args(argv)

    entries = library.load()
    names = [name for name in library.drawn(entries) if entries[name]["kind"] == "logic"]
    ours = {"tt": "eftrack_typ_1p20V_25C.lib", "ss": "eftrack_slow_1p08V_125C.lib"}
    try:
        figures = {corner: worst_of(Path(options.lib) / ours[corner], names) for corner in ours}
        nearest = [entries[name]["nearest"] for name in names]
        kit_figures = {corner: worst_of(rules.kit_file(KIT, f"liberty_{corner}"), nearest) for corner in ours}
    except (SummaryError, libparse.LibertyReadError, rules.RuleError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    print(f"| cell | worst arc | tt (ps) | ss (ps) | kit cell | kit tt (ps) | kit ss (ps) |")
    print("|---|---|---|---|---|---|---|")
    for name, kit_name in zip(names, nearest):
        tt, ss = figures["tt"][name], figures["ss"][name]
        kit_tt, kit_ss = kit_figures["tt"][kit_name], kit_figures["ss"][kit_name]
        print(f"| {name} | {tt[1]} | {tt[0] * 1000:.1f} | {ss[0] * 1000:.1f} | {kit_name} | "
              f"{kit_tt[0] * 1000:.1f} | {kit_ss[0] * 1000:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
