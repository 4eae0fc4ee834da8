"""Tie cells from power-up, on the netlists that signoff extract writes (run after make char)."""

import pytest

from test_pending import rows
from eftrack import ROOT, conditions
from eftrack.characterize import spice

RAMP_NS = 100
LOAD_FF = 10
RECOVERY_NS = 5000

# Wrong-state cases that miss the 5 us limit, each with its row in signoff/pending. Only leakage moves the
# inner node, which takes longer at tt than at ss. A listed case that comes back in time fails the test
# until it leaves the list.
SLOW_TO_LEAVE = {("eftrack_tiehi", "tt"): "spec:limit:eftrack_tiehi.wrong_state_tt",
                 ("eftrack_tielo", "tt"): "spec:limit:eftrack_tielo.wrong_state_tt"}


def _run(tmp_path, corner, cell, output, supply, start, stop_ns, tran_options):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), "run make char first"
    text = f"""* {cell} from power-up at {corner.name}
{spice.header(corner, netlist)}
vVDD VDD 0 {supply}
vVSS VSS 0 0
xdut {output} VDD VSS {cell}
cload {output} 0 {LOAD_FF}f
{start}
.tran 0.1n {stop_ns}n {tran_options}
.meas tran level find v({output}) at={stop_ns}n
.end
"""
    return spice.run(spice.Deck(cell, corner.name, "power-up", text, ["level"], tmp_path))["level"]


def _power_up(tmp_path, corner, cell, output):
    return _run(tmp_path, corner, cell, output, f"pwl(0 0 {RAMP_NS}n {corner.vdd})", "", 2 * RAMP_NS, "uic")


def _from_the_wrong_state(tmp_path, corner, cell, output, inner, level):
    """Both nodes held at the wrong rail in the operating point; only leakage pulls the inner node back."""
    # no uic: with it ngspice starts every node that .ic leaves out at 0 V, the models' inner nodes too, and
    # their charge kicks the latch out of the wrong state at the first step
    start = f".ic v({output})={(1 - level) * corner.vdd} v(xdut.{inner})={level * corner.vdd}"
    return _run(tmp_path, corner, cell, output, corner.vdd, start, RECOVERY_NS, "")


@pytest.mark.parametrize("corner", conditions.corners(), ids=lambda corner: corner.name)
def test_tiehi_rises_with_the_supply(tmp_path, corner):
    assert _power_up(tmp_path, corner, "eftrack_tiehi", "L_HI") > 0.9 * corner.vdd


@pytest.mark.parametrize("corner", conditions.corners(), ids=lambda corner: corner.name)
def test_tielo_stays_low_through_power_up(tmp_path, corner):
    assert _power_up(tmp_path, corner, "eftrack_tielo", "L_LO") < 0.1 * corner.vdd


@pytest.mark.parametrize("corner", conditions.corners(), ids=lambda corner: corner.name)
@pytest.mark.parametrize("cell, output, inner, level", [("eftrack_tiehi", "L_HI", "nlo", 1),
                                                         ("eftrack_tielo", "L_LO", "nhi", 0)])
def test_tie_cells_leave_the_wrong_state(tmp_path, corner, cell, output, inner, level):
    found = _from_the_wrong_state(tmp_path, corner, cell, output, inner, level)
    left = abs(found - level * corner.vdd) < 0.1 * corner.vdd
    row = SLOW_TO_LEAVE.get((cell, corner.name))
    if row:
        assert row in rows(), f"{row} is not a row of signoff/pending"
        assert not left, f"{cell} at {corner.name} now leaves the wrong state in time: remove {row}"
        pytest.xfail(f"listed miss {row}: {output} at {found:.3f} V after {RECOVERY_NS} ns")
    assert left, f"{cell} at {corner.name}: {output} at {found:.3f} V after {RECOVERY_NS} ns"
