"""Figures that sign-off does not simulate again, against a second simulation of another kind.

These read the netlist of signoff extract and the Liberty just built, so they run after `make char`.
"""

import os
import re
import subprocess

import numpy
import pytest

from eftrack import ROOT, rules

NETLIST = ROOT / "build" / "extracted" / "eftrack_ebufn_2.spice"
LIBERTY = ROOT / "build" / "lib" / "eftrack_typ_1p20V_25C.lib"
KIT = "ihp-sg13g2"
VDD = 1.2
SLEW = 0.0966                # ns, the second slew of the tables


def _pin_group(text, cell, pin):
    start = text.index(f"cell ({cell})")
    start = text.index(f"pin ({pin})", start)
    return text[start:text.index("\n    }\n", start)]


def _disable_entry(text, group):
    start = text.index("timing_type : three_state_disable;", text.index("cell (eftrack_ebufn_2)"))
    start = text.index(f"{group} (", start)
    values = text.index("values", start)
    rows = re.findall(r'"([^"]*)"', text[values:text.index(");", values)])
    return float(rows[1].split(",")[1])


def _ngspice(tmp_path, deck):
    spiceinit = rules.kit_file(KIT, "spiceinit").read_text() + "\nset num_threads=1\n"
    (tmp_path / ".spiceinit").write_text(spiceinit)
    (tmp_path / "deck.sp").write_text(deck.replace("MODELS/cornerMOSlv.lib", str(rules.kit_file(KIT, "mos_models"))))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


def test_inputs_are_built():
    assert NETLIST.is_file(), "run make char first"
    assert LIBERTY.is_file(), "run make char first"


def test_released_output_capacitance_against_small_signal(tmp_path):
    """Liberty's Z capacitance (charge over swing) against the imaginary part of Z's admittance."""
    text = LIBERTY.read_text()
    liberty = float(re.search(r"\n      capacitance : ([0-9.e-]+);", _pin_group(text, "eftrack_ebufn_2", "Z"))[1])
    output = _ngspice(tmp_path, f"""* Z admittance with the driver off
.lib 'MODELS/cornerMOSlv.lib' mos_tt
.include '{NETLIST}'
.temp 25
vVDD VDD 0 {VDD}
vVSS VSS 0 0
vA A 0 0
vTE_B TE_B 0 {VDD}
vZ Z 0 dc {VDD / 2} ac 1
xdut Z A TE_B VDD VSS eftrack_ebufn_2
.control
ac lin 1 100meg 100meg
let cap = -imag(i(vZ)) / (2 * 3.141592654 * 1e8)
print cap
.endc
.end
""")
    small_signal = float(re.search(r"^cap = ([-0-9.e+]+)", output, re.M)[1]) * 1e12
    assert small_signal == pytest.approx(liberty, rel=0.10)


@pytest.mark.parametrize("level, group", [(0, "cell_rise"), (VDD, "cell_fall")])
def test_disable_delay_against_the_waveform(tmp_path, level, group):
    """The disable table entry against the driver current read from ngspice's waveform with numpy.

    Leaving 0 for Z (A low, the pull-down on) is the table's cell_rise, leaving 1 is its cell_fall.
    """
    ramp = SLEW / 0.6
    output = _ngspice(tmp_path, f"""* driver current through a disable edge
.lib 'MODELS/cornerMOSlv.lib' mos_tt
.include '{NETLIST}'
.temp 25
vVDD VDD 0 {VDD}
vVSS VSS 0 0
vA A 0 {level}
vTE_B TE_B 0 pwl(0 0 0.5n 0 {0.5 + ramp}n {VDD})
vZ Z 0 {VDD / 2}
xdut Z A TE_B VDD VSS eftrack_ebufn_2
.tran 1p 2n 0 1p
.control
run
wrdata wave.txt v(TE_B) i(vZ)
.endc
.end
""")
    data = numpy.loadtxt(tmp_path / "wave.txt")
    time, enable, current = data[:, 0], data[:, 1], numpy.abs(data[:, 3])
    driven = current[time < 0.5e-9].mean()
    crossing = numpy.interp(VDD / 2, enable[time >= 0.5e-9], time[time >= 0.5e-9])
    after = time > 0.5e-9
    index = numpy.argmax(after & (current <= 0.1 * driven))
    released = numpy.interp(0.1 * driven, [current[index], current[index - 1]], [time[index], time[index - 1]])
    measured = (released - crossing) * 1e9
    assert _disable_entry(LIBERTY.read_text(), group) == pytest.approx(measured, rel=0.10, abs=0.002)
