"""Multiplexer schematics against their functions, every input state in one ngspice transient at tt."""

import itertools
from pathlib import Path

import pytest

from eftrack import ROOT, conditions, netlist
from eftrack.characterize import spice

CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases"
TT = next(corner for corner in conditions.corners() if corner.name == "tt")

HOLD_NS = 2.0
EDGE_NS = 0.02
LOAD_FF = 5
MARGIN = 0.1                 # of the supply, from the expected rail

# functions by the kit's pin names: (inputs, output, function)
FUNCTIONS = {
    "eftrack_mux2_1": (("A0", "A1", "S"), "X", lambda A0, A1, S: A1 if S else A0),
    "eftrack_mux2_2": (("A0", "A1", "S"), "X", lambda A0, A1, S: A1 if S else A0),
    "eftrack_mux2i_1": (("A0", "A1", "S"), "Y", lambda A0, A1, S: 1 - (A1 if S else A0)),
    "eftrack_mux4_1": (("A0", "A1", "A2", "A3", "S0", "S1"), "X",
                       lambda A0, A1, A2, A3, S0, S1: (A3 if S0 else A2) if S1 else (A1 if S0 else A0)),
}


def states(cell):
    inputs = FUNCTIONS[cell][0]
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def schematic(cell, cdl, folder):
    """The CDL subcircuit as SPICE in the run folder, and its ports."""
    if not cdl.is_file():
        raise FileNotFoundError(f"{cell} has no schematic {cdl}")
    circuit = netlist.read(cdl)
    if circuit.name != cell:
        raise ValueError(f"{cdl} holds {circuit.name}, not {cell}")

    # The kit's MOS models are subcircuits, so every device goes in as an X instance.
    lines = [f".subckt {cell} {' '.join(circuit.ports)}"]
    for device in circuit.devices:
        params = " ".join(f"{key}={value:g}" for key, value in device.params.items())
        lines.append(f"X{device.name} {' '.join(device.nets)} {device.model} {params}")
    lines += [".ends", ""]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.sp"
    path.write_text("\n".join(lines))
    return path, circuit.ports


def bench(cell, cdl, folder, corner=TT):
    inputs, output, _ = FUNCTIONS[cell]
    path, ports = schematic(cell, cdl, Path(folder))
    wanted = set(inputs) | {output, "VDD", "VSS"}
    if set(ports) != wanted:
        problems = ([f"no port {pin}" for pin in sorted(wanted - set(ports))]
                    + [f"a port {pin} outside its function" for pin in sorted(set(ports) - wanted)])
        raise ValueError(f"{cell} in {cdl} has {', '.join(problems)} (ports {' '.join(ports)})")

    # each input steps to its next level at the start of every state
    table = states(cell)
    sources = []
    for pin in inputs:
        points = []
        for index in range(1, len(table)):
            start = index * HOLD_NS
            points += [(start, table[index - 1][pin]), (start + EDGE_NS, table[index][pin])]
        sources.append(f"v{pin} {pin} 0 {spice.ramp(table[0][pin], points, corner.vdd)}")

    measures = [f"s{index}" for index in range(len(table))]
    probes = [f".meas tran {name} find v({output}) at={(index + 0.9) * HOLD_NS:g}n"
              for index, name in enumerate(measures)]
    text = "\n".join([
        f"* {cell} schematic, every input state at {corner.name}",
        spice.header(corner, path),
        f"vVDD VDD 0 {corner.vdd}",
        "vVSS VSS 0 0",
        *sources,
        f"xdut {' '.join(ports)} {cell}",
        f"cload {output} 0 {LOAD_FF}f",
        f".tran 50p {len(table) * HOLD_NS:g}n",
        *probes,
        ".end",
        "",
    ])
    return spice.Deck(cell, corner.name, "truth table", text, measures, str(folder)), table


def settled(volts, level, vdd):
    return abs(volts - level * vdd) <= MARGIN * vdd


def failing_states(cell, cdl, folder, corner=TT):
    """The states whose output is not at the function's rail, each as (state, volts)."""
    deck, table = bench(cell, cdl, folder, corner)
    values = spice.run(deck)
    function = FUNCTIONS[cell][2]
    return [(state, values[name]) for name, state in zip(deck.measures, table)
            if not settled(values[name], function(**state), corner.vdd)]


def describe(cell, failures):
    output = FUNCTIONS[cell][1]
    return "; ".join(f"{' '.join(f'{pin}={level}' for pin, level in state.items())}: {output} at {volts:.3f} V"
                     for state, volts in failures)


@pytest.mark.parametrize("cell", [
    "eftrack_mux2_1",
    "eftrack_mux2_2",
    "eftrack_mux2i_1",
    pytest.param("eftrack_mux4_1", marks=pytest.mark.xfail(
        strict=True, raises=FileNotFoundError,
        reason="eftrack_mux4_1 is not drawn yet (signoff/pending spec:cell:eftrack_mux4_1)")),
])
def test_schematic_follows_its_function(tmp_path, cell):
    failures = failing_states(cell, CELLS / f"{cell}.cdl", tmp_path)
    assert not failures, f"{cell}: {describe(cell, failures)}"


def test_tables_hold_every_state():
    assert {cell: len(states(cell)) for cell in FUNCTIONS} == {
        "eftrack_mux2_1": 8, "eftrack_mux2_2": 8, "eftrack_mux2i_1": 8, "eftrack_mux4_1": 64}
    mux4 = FUNCTIONS["eftrack_mux4_1"][2]
    assert [mux4(A0=0, A1=1, A2=1, A3=1, S0=0, S1=0), mux4(A0=1, A1=1, A2=1, A3=0, S0=1, S1=1)] == [0, 0]
    assert [mux4(A0=0, A1=1, A2=0, A3=0, S0=1, S1=0), mux4(A0=0, A1=0, A2=1, A3=0, S0=0, S1=1)] == [1, 1]


# the checker on faulty schematics

def test_swapped_data_inputs_are_caught(tmp_path):
    failures = failing_states("eftrack_mux2_1", CASES / "eftrack_mux2_1_swapped.cdl", tmp_path)
    assert [state for state, _ in failures] == [
        {"A0": 0, "A1": 1, "S": 0}, {"A0": 0, "A1": 1, "S": 1},
        {"A0": 1, "A1": 0, "S": 0}, {"A0": 1, "A1": 0, "S": 1}]
    assert "A0=0 A1=1 S=0: X at" in describe("eftrack_mux2_1", failures)


def test_non_inverting_mux2i_is_caught(tmp_path):
    failures = failing_states("eftrack_mux2i_1", CASES / "eftrack_mux2i_1_noninverting.cdl", tmp_path)
    assert len(failures) == 8


def test_schematic_without_the_select_port_fails(tmp_path):
    with pytest.raises(ValueError, match=r"eftrack_mux2_1 in .* has no port S \(ports X A0 A1 VDD VSS\)"):
        failing_states("eftrack_mux2_1", CASES / "eftrack_mux2_1_no_select.cdl", tmp_path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="eftrack_mux2_1 has no schematic"):
        failing_states("eftrack_mux2_1", tmp_path / "eftrack_mux2_1.cdl", tmp_path)


def test_schematic_of_another_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="holds eftrack_mux2_1, not eftrack_mux2i_1"):
        failing_states("eftrack_mux2i_1", CASES / "eftrack_mux2_1_swapped.cdl", tmp_path)


def test_failed_ngspice_run_fails(tmp_path):
    corner = conditions.Corner("xx", "xx", 1.2, 25.0, "none.lib")
    with pytest.raises(spice.CharError, match="eftrack_mux2_1 at xx, truth table"):
        failing_states("eftrack_mux2_1", CELLS / "eftrack_mux2_1.cdl", tmp_path, corner)


def test_missing_or_garbled_measure_fails(tmp_path):
    deck, _ = bench("eftrack_mux2_1", CELLS / "eftrack_mux2_1.cdl", tmp_path)
    lines = [f"s{index} = 1.2e+00" for index in range(8)]
    assert spice.parse(deck, "\n".join(lines))["s7"] == 1.2
    with pytest.raises(spice.CharError, match="s7"):
        spice.parse(deck, "\n".join(lines[:7]))
    with pytest.raises(spice.CharError, match="s3"):
        spice.parse(deck, "\n".join(lines[:3] + ["s3 = garbled"] + lines[4:]))


def test_output_just_inside_the_margin_passes_and_just_outside_fails():
    assert settled(0.09 * 1.2, 0, 1.2) and not settled(0.11 * 1.2, 0, 1.2)
    assert settled(0.91 * 1.2, 1, 1.2) and not settled(0.89 * 1.2, 1, 1.2)
