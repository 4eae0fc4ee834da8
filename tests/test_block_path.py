"""The block's worst path at the slow corner: OpenSTA's arrival against ngspice on the extracted cells.

Runs after make block. The report is the flow's 6_finish.rpt, and every load is the net capacitance that
OpenSTA printed, less the pin capacitance of the next cell on the path, which is in the bench itself.
"""

import re

import pytest

from eftrack import ROOT, conditions
from eftrack.characterize import spice
from eftrack.views import libparse

REPORT = ROOT / "build" / "block" / "busmux" / "reports" / "eftrack" / "busmux" / "base" / "6_finish.rpt"
LIBERTY = ROOT / "lib" / "eftrack_slow_1p08V_125C.lib"
EXTRACTED = ROOT / "build" / "extracted"
INPUT_SLEW = 0.1             # ns, set_input_transition of the block's constraints

# (cell, input, output, output edge) of each stage, and the side inputs that let the edge through
EXPECTED = [
    ("eftrack_buf_1", "A", "X", "^", {}),
    ("eftrack_mux2_1", "S", "X", "v", {"A0": 1, "A1": 0}),
    ("eftrack_ebufn_2", "TE_B", "Z", "v", {"A": 0}),
    ("eftrack_mux2_1", "A0", "X", "v", {"S": 0, "A1": 0}),
    ("eftrack_buf_2", "A", "X", "v", {}),
]

_LINE = re.compile(r"^\s*(?:(\d+)\s+([\d.]+)\s+)?([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$")


class PathError(Exception):
    pass


def worst_path(text):
    """Start time, arrival and the stages of the first max path: (cell, in, out, edge, load pF)."""
    try:
        section = text[text.index("report_checks -path_delay max"):]
        section = section[:section.index("data arrival time")]
    except ValueError:
        raise PathError("the report has no max path") from None
    points = []
    for line in section.splitlines():
        found = _LINE.match(line)
        if found:
            points.append(found.groups())
    if len(points) < 3:
        raise PathError("the max path has no stages")
    start = float(points[0][4])
    stages = []
    for before, after in zip(points[1:], points[2:]):
        instance, pin = before[6].rpartition("/")[::2]
        driver, output = after[6].rpartition("/")[::2]
        if instance and instance == driver and before[7] == after[7] and after[1] is not None:
            stages.append((after[7], pin, output, after[5], float(after[1])))
    if not stages:
        raise PathError("the max path has no cell")
    return start, float(points[-1][4]), stages


def _pin_capacitance(library, cell, pin):
    for group in library.children("cell"):
        if group.name == cell:
            for child in group.children("pin"):
                if child.name == pin:
                    return float(child.attributes["capacitance"])
    raise PathError(f"{cell}/{pin} has no capacitance in {LIBERTY.name}")


def bench(corner, stages, library):
    lines = [f"* busmux worst path at {corner.name}"]
    includes = sorted({stage[0] for stage in stages})
    lines.append(spice.header(corner, EXTRACTED / f"{includes[0]}.spice"))
    lines += [f".include '{EXTRACTED / cell}.spice'" for cell in includes[1:]]
    lines += [f"vVDD VDD 0 {corner.vdd}", "vVSS VSS 0 0", f"vhigh high 0 {corner.vdd}", "vlow low 0 0"]
    full = INPUT_SLEW / 0.6
    lines.append(f"vin n0 0 pwl(0 0 1n 0 {1 + full:.4f}n {corner.vdd})")
    start = []
    for index, (cell, pin, output, edge, load) in enumerate(stages):
        _, ports = spice.ports(EXTRACTED / f"{cell}.spice")
        side = EXPECTED[index][4]
        nodes = []
        for port in ports:
            if port in ("VDD", "VSS"):
                nodes.append(port)
            elif port == pin:
                nodes.append(f"n{index}")
            elif port == output:
                nodes.append(f"n{index + 1}")
            else:
                nodes.append("high" if side[port] else "low")
        lines.append(f"x{index} {' '.join(nodes)} {cell}")
        following = _pin_capacitance(library, *stages[index + 1][:2]) if index + 1 < len(stages) else 0.0
        lines.append(f"c{index} n{index + 1} 0 {max(load - following, 0.0) * 1e3:.4f}f")
        if cell == "eftrack_ebufn_2":
            # an enabled output starts at the other rail, as in the kit's and our tables
            start.append(f"v(n{index + 1})={corner.vdd if edge == 'v' else 0}")
    last = len(stages)
    final = "fall" if stages[-1][3] == "v" else "rise"
    lines += [f".ic {' '.join(start)}" if start else "",
              ".tran 1p 8n",
              f".meas tran delay trig v(n0) val={corner.vdd / 2} rise=1 targ v(n{last}) val={corner.vdd / 2} "
              f"{final}=1",
              ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def path():
    assert REPORT.is_file(), "run make block first"
    return worst_path(REPORT.read_text())


def test_path_is_the_one_the_bench_sensitises(path):
    _, _, stages = path
    assert [stage[:4] for stage in stages] == [expected[:4] for expected in EXPECTED]


def test_arrival_against_ngspice(tmp_path, path):
    start, arrival, stages = path
    corner = next(corner for corner in conditions.corners() if corner.name == "ss")
    deck = spice.Deck("busmux", corner.name, "worst path", bench(corner, stages, libparse.read(LIBERTY)),
                      ["delay"], tmp_path)
    assert spice.run(deck)["delay"] * 1e9 == pytest.approx(arrival - start, rel=0.10)


def test_report_without_a_max_path_fails():
    with pytest.raises(PathError, match="no max path"):
        worst_path("finish report_worst_slack\nworst slack max 1.06\n")


def test_garbled_path_fails():
    with pytest.raises(PathError, match="no stages"):
        worst_path("report_checks -path_delay max\n  garbled line\n  data arrival time\n")
