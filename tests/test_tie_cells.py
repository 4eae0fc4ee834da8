"""Tie cells from power-up, on the netlists that signoff extract writes (run after make char)."""

import pytest

from eftrack import ROOT
from eftrack.characterize import spice

RAMP_NS = 100
LOAD_FF = 10
RECOVERY_NS = 5000


def _run(tmp_path, corner, cell, output, supply, start, stop_ns):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), "run make char first"
    text = f"""* {cell} from power-up at {corner.name}
{spice.header(corner, netlist)}
vVDD VDD 0 {supply}
vVSS VSS 0 0
xdut {output} VDD VSS {cell}
cload {output} 0 {LOAD_FF}f
{start}
.tran 0.1n {stop_ns}n uic
.meas tran level find v({output}) at={stop_ns}n
.end
"""
    return spice.run(spice.Deck(cell, corner.name, "power-up", text, ["level"], tmp_path))["level"]


def _power_up(tmp_path, corner, cell, output):
    return _run(tmp_path, corner, cell, output, f"pwl(0 0 {RAMP_NS}n {corner.vdd})", "", 2 * RAMP_NS)


def _from_the_wrong_state(tmp_path, corner, cell, output, inner, level):
    """Both nodes start at the wrong rail; only leakage pulls the inner node back."""
    start = f".ic v({output})={(1 - level) * corner.vdd} v(xdut.{inner})={level * corner.vdd}"
    return _run(tmp_path, corner, cell, output, corner.vdd, start, RECOVERY_NS)


@pytest.mark.parametrize("corner", spice.corners(), ids=lambda corner: corner.name)
def test_tiehi_rises_with_the_supply(tmp_path, corner):
    assert _power_up(tmp_path, corner, "eftrack_tiehi", "L_HI") > 0.9 * corner.vdd


@pytest.mark.parametrize("corner", spice.corners(), ids=lambda corner: corner.name)
def test_tielo_stays_low_through_power_up(tmp_path, corner):
    assert _power_up(tmp_path, corner, "eftrack_tielo", "L_LO") < 0.1 * corner.vdd


@pytest.mark.parametrize("corner", spice.corners(), ids=lambda corner: corner.name)
@pytest.mark.parametrize("cell, output, inner, level", [("eftrack_tiehi", "L_HI", "nlo", 1),
                                                         ("eftrack_tielo", "L_LO", "nhi", 0)])
def test_tie_cells_leave_the_wrong_state(tmp_path, corner, cell, output, inner, level):
    found = _from_the_wrong_state(tmp_path, corner, cell, output, inner, level)
    assert abs(found - level * corner.vdd) < 0.1 * corner.vdd
