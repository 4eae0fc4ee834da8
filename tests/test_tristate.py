"""Three-state cells on their extracted netlists: following A, holding a forced level, handing a net over,
and the stack study's figures against a second calculation."""

import pytest

from conftest import CASES
from eftrack import ROOT, conditions, library, logic
from eftrack.characterize import benches, run, spice, stack, tristate
from eftrack.characterize.spice import Deck

EXTRACTED = ROOT / "build" / "extracted"
CORNERS = {corner.name: corner for corner in conditions.corners()}
TRISTATE = ["eftrack_ebufn_2", "eftrack_einvn_1", "eftrack_einvn_2"]
ENTRIES = library.load()
# our own limit: the overlapping handover may draw at most this share of the net's C x VDD more than
# the same handover with the drivers 1 ns apart
CONTENTION = 0.10


def _setup(name):
    netlist = EXTRACTED / f"{name}.spice"
    subcircuit, ports = spice.ports(netlist)
    assert subcircuit == name
    return tristate.view_of(name, ENTRIES[name]), ports, netlist


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", TRISTATE)
def test_output_follows_its_function_while_enabled(name, corner, tmp_path):
    view, ports, netlist = _setup(name)
    corner = CORNERS[corner]
    deck = tristate.follow(view, ports, "Z", corner, netlist, tmp_path)
    values = spice.run(deck)
    function = view.outputs["Z"]
    for key, level in (("before", 0), ("high", 1), ("low", 0)):
        tristate.check_rail(name, corner.name, f"Z with A = {level}", values[key], function({"A": level}),
                            corner.vdd)


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", TRISTATE)
@pytest.mark.parametrize("rail, data", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_released_output_holds_a_level_forced_through_10_kohm(name, corner, rail, data, tmp_path):
    view, ports, netlist = _setup(name)
    corner = CORNERS[corner]
    deck = tristate.hold(view, ports, "Z", rail, data, corner, netlist, tmp_path)
    tristate.check_rail(name, corner.name, "the released Z", spice.run(deck)["held"], rail, corner.vdd)


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", TRISTATE)
def test_handover_draws_little_beyond_the_net_charge(name, corner, tmp_path):
    view, ports, netlist = _setup(name)
    corner = CORNERS[corner]
    charges = {}
    for stagger in (0.0, stack.STAGGER):
        deck = tristate.handover(view, ports, "Z", corner, netlist, tmp_path, stagger=stagger)
        charges[stagger] = tristate.handover_charge(deck, spice.run(deck), corner.vdd)
    released = _off_capacitance(view, ports, netlist, corner, tmp_path)
    own = (tristate.BUS_LOAD * 1e3 + 2 * released) * corner.vdd
    print(f"{name} at {corner.name}: handover from VDD {charges[0.0]['rise']:.1f} / {charges[0.0]['fall']:.1f} fC "
          f"(rise / fall), {charges[stack.STAGGER]['rise']:.1f} / {charges[stack.STAGGER]['fall']:.1f} fC with "
          f"the drivers {stack.STAGGER:g} ns apart, net C x VDD {own:.1f} fC")
    for edge in ("rise", "fall"):
        assert charges[0.0][edge] - charges[stack.STAGGER][edge] <= CONTENTION * own


def _off_capacitance(view, ports, netlist, corner, folder):
    decks = {("released", stack.state_key(state)): benches.released_capacitance(
        view, ports, "Z", state, stack.SLEW, corner, netlist, folder)
        for state in logic.states(view.inputs) if view.three_state["Z"](state)}
    return stack.off_capacitance(decks, {key: spice.run(deck) for key, deck in decks.items()}, corner.vdd)[0]


# second calculations at one point: eftrack_ebufn_2 at tt

def test_single_driver_bus_gives_the_characteriser_delays(tmp_path):
    """A bus of one driver is the A to Z arc again, by another bench; the edges must not be swapped."""
    name = "eftrack_ebufn_2"
    view, ports, netlist = _setup(name)
    corner = CORNERS["tt"]
    deck = tristate.bus(view, ports, "Z", 1, 0, stack.SLEW, corner, netlist, tmp_path)
    bus = tristate.bus_edges(deck, spice.run(deck), corner.vdd)
    job = run.Job(name, ENTRIES[name], corner, netlist, tmp_path / "arc")
    arc = next(arc for arc in job.logic.arcs if arc.kind == "combinational")
    deck = job.run(arc, arc.rise_states[0], stack.SLEW, stack.LOAD)
    arcs = job.edges(deck, spice.run(deck), stack.SLEW, stack.LOAD)
    for edge in ("rise", "fall"):
        assert bus[edge]["delay"] == pytest.approx(arcs[edge]["delay"], rel=0.02)


def test_bus_energy_grows_by_the_released_drivers_charge(tmp_path):
    """Eight drivers cost seven off capacitances charged and discharged once per cycle more than one."""
    name = "eftrack_ebufn_2"
    view, ports, netlist = _setup(name)
    corner = CORNERS["tt"]
    released = _off_capacitance(view, ports, netlist, corner, tmp_path)
    per_cycle = {}
    for size in (1, 8):
        deck = tristate.bus(view, ports, "Z", size, 0, stack.SLEW, corner, netlist, tmp_path)
        edges = tristate.bus_edges(deck, spice.run(deck), corner.vdd)
        per_cycle[size] = edges["rise"]["energy"] + edges["fall"]["energy"]
    hand = 7 * released * 1e-3 * corner.vdd ** 2
    assert per_cycle[8] - per_cycle[1] == pytest.approx(hand, rel=0.15)


def test_handover_charge_against_the_net_charge(tmp_path):
    """With the drivers apart, a rising handover draws the net's charge more than a falling one does."""
    name = "eftrack_ebufn_2"
    view, ports, netlist = _setup(name)
    corner = CORNERS["tt"]
    deck = tristate.handover(view, ports, "Z", corner, netlist, tmp_path, stagger=stack.STAGGER)
    charge = tristate.handover_charge(deck, spice.run(deck), corner.vdd)
    released = _off_capacitance(view, ports, netlist, corner, tmp_path)
    own = (tristate.BUS_LOAD * 1e3 + 2 * released) * corner.vdd
    assert charge["rise"] - charge["fall"] == pytest.approx(own, rel=0.20)


# the benches' and the study's own logic, without ngspice

def _deck(edges):
    return Deck("cell", "tt", "arc", "", [], "folder", edges)


def test_levels_refuse_an_output_that_is_always_driven():
    with pytest.raises(tristate.BenchError, match="not a three-state output"):
        tristate.Levels.of(tristate.view_of("eftrack_buf_2", ENTRIES["eftrack_buf_2"]), "X")


def test_levels_refuse_two_data_pins():
    entry = {"function": {"Z": "A & B"}, "three_state": {"Z": "TE_B"}}
    with pytest.raises(tristate.BenchError, match="one data pin"):
        tristate.Levels.of(tristate.view_of("eftrack_two", entry), "Z")


def test_levels_of_an_inverting_driver():
    levels = tristate.Levels.of(tristate.view_of("eftrack_einvn_2", ENTRIES["eftrack_einvn_2"]), "Z")
    assert (levels.enable, levels.driving, levels.data, levels.high) == ("TE_B", 0, "A", 0)


def test_bus_needs_a_driver(tmp_path):
    view = tristate.view_of("eftrack_ebufn_2", ENTRIES["eftrack_ebufn_2"])
    with pytest.raises(tristate.BenchError, match="at least one driver"):
        tristate.bus(view, ["Z", "A", "TE_B", "VDD", "VSS"], "Z", 0, 0, 0.1, CORNERS["tt"], "x.spice", tmp_path)


def test_handover_refuses_a_driver_on_before_the_other_is_released(tmp_path):
    view = tristate.view_of("eftrack_ebufn_2", ENTRIES["eftrack_ebufn_2"])
    with pytest.raises(tristate.BenchError, match="before the first is released"):
        tristate.handover(view, ["Z", "A", "TE_B", "VDD", "VSS"], "Z", CORNERS["tt"], "x.spice", tmp_path,
                          stagger=-0.001)


def test_handover_that_leaves_the_net_between_rails_fails():
    deck = _deck(((1, True, None, 0.5, 5.0), (2, False, None, 5.0, 9.5)))
    values = {"supply1": -30e-15, "leak1": 0.0, "level1": 1.2, "supply2": -8e-15, "leak2": 0.0, "level2": 0.03}
    with pytest.raises(tristate.BenchError, match="the net of a handover ends at 0.03 V"):
        tristate.handover_charge(deck, values, 1.2)
    values["level2"] = 0.02
    assert tristate.handover_charge(deck, values, 1.2) == pytest.approx({"rise": 30.0, "fall": 8.0})


def test_bus_that_does_not_reach_its_rail_fails():
    deck = _deck(((1, True, True, 0.5, 5.0), (2, False, False, 5.0, 9.5)))
    values = {"delay1": 1e-10, "supply1": -40e-15, "leak1": 0.0, "level1": 1.17,
              "delay2": 1e-10, "supply2": -10e-15, "leak2": 0.0, "level2": 0.0}
    with pytest.raises(tristate.BenchError, match="ends at 1.17 V"):
        tristate.bus_edges(deck, values, 1.2)


def test_missing_bus_measure_fails(tmp_path):
    view = tristate.view_of("eftrack_ebufn_2", ENTRIES["eftrack_ebufn_2"])
    deck = tristate.bus(view, ["Z", "A", "TE_B", "VDD", "VSS"], "Z", 2, 0, 0.1, CORNERS["tt"], "x.spice", tmp_path)
    output = "\n".join(f"{name} = 1e-12" for name in deck.measures[:-1])
    with pytest.raises(spice.CharError, match="could not take the measure"):
        spice.parse(deck, output)


def test_hold_reads_the_level_from_its_own_name():
    deck = Deck("cell", "tt", "hold", "", ["held"], "folder")
    assert spice.parse(deck, "held = 1.199e+00\n") == {"held": pytest.approx(1.199)}
    with pytest.raises(spice.CharError):
        spice.parse(deck, "v(z) = 1.199e+00\n")


@pytest.mark.parametrize("order", [0, 1])
def test_released_drivers_take_the_state_of_the_greatest_off_capacitance(order):
    decks = {("released", (("A", 0), ("TE_B", 1))): None, ("released", (("A", 1), ("TE_B", 1))): None}
    values = {key: {"rise": charge, "fall": -charge}
              for key, charge in zip(decks, (3.6e-15, 6.0e-15)[::1 - 2 * order])}
    found = stack.off_capacitance(decks, values, 1.2)
    assert found == (pytest.approx(5.0), {"A": 1 - order, "TE_B": 1})


def test_off_capacitance_needs_a_released_state():
    with pytest.raises(logic.LogicError):
        stack.off_capacitance({}, {}, 1.2)


def test_released_drivers_hold_the_data_level_of_the_greatest_off_capacitance():
    assert stack.held_level({"off_state": {"A": 1, "TE_B": 1}}, "A") == 1
    assert stack.held_level({"off_state": {"A": 0, "TE_B": 1}}, "A") == 0


def test_report_needs_the_kit_cell_of_each_family():
    with pytest.raises(stack.StudyError, match="no kit cell"):
        stack.report([{"corner": "tt", "family": "eftrack_ebufn_2", "kit": False}], "command", "commit")


def test_area_of_a_kit_cell_comes_from_its_lef():
    kit = stack.Option("sg13g2_ebufn_2", "eftrack_ebufn_2", "data")
    assert stack.area(kit) == pytest.approx(18.144)
    with pytest.raises(stack.StudyError, match="0 macros"):
        stack.area(stack.Option("sg13g2_nokit_2", "eftrack_ebufn_2", "data"))


def test_supply_split_names_each_stage_and_moves_only_its_rail_terminal():
    text, stages = tristate.split_supply((CASES / "tristate" / "buffer.spice").read_text(), "tsbuf")
    assert stages == ["A inverter", "TE_B inverter", "output stack"]
    lines = text.splitlines()
    assert lines[1] == ".subckt tsbuf Z A TE_B VDD VSS VDD_1 VDD_2 VDD_3"
    assert "X0 VDD_1 A ab VDD sg13_lv_pmos w=1u l=0.13u" in lines
    assert "X2 te TE_B VDD_2 VDD sg13_lv_pmos w=1u l=0.13u" in lines
    assert "X4 VDD_3 ab p1 VDD sg13_lv_pmos w=1.12u l=0.13u" in lines
    assert "X1 VSS A ab VSS sg13_lv_nmos w=0.64u l=0.13u" in lines
    assert "Cw0 Z VDD 1e-16" in lines


def test_supply_split_refuses_another_subcircuit_and_a_cell_without_a_stack():
    with pytest.raises(tristate.BenchError, match="holds tsbuf"):
        tristate.split_supply((CASES / "tristate" / "buffer.spice").read_text(), "eftrack_ebufn_2")
    with pytest.raises(tristate.BenchError, match="no p-channel device of the output stack"):
        tristate.split_supply((CASES / "tristate" / "no_stack.spice").read_text(), "lone")
    with pytest.raises(tristate.BenchError, match="no subcircuit"):
        tristate.split_supply("* nothing here\n", "tsbuf")


def test_stage_energies_add_up_to_the_characteriser_energy_of_each_edge(tmp_path):
    """The split netlist's stages against the unsplit arc, edge by edge, with the load's C x VDD2 on a rise."""
    name = "eftrack_ebufn_2"
    view, ports, netlist = _setup(name)
    corner = CORNERS["tt"]
    text, stages = tristate.split_supply(netlist.read_text(), name)
    deck = tristate.supply_split(view, ports, "Z", stages, stack.SLEW, corner, text, tmp_path)
    split = tristate.stage_energies(deck, spice.run(deck), stages, corner.vdd)
    job = run.Job(name, ENTRIES[name], corner, netlist, tmp_path / "arc")
    arc = next(arc for arc in job.logic.arcs if arc.kind == "combinational")
    deck = job.run(arc, arc.rise_states[0], stack.SLEW, stack.LOAD)
    arcs = job.edges(deck, spice.run(deck), stack.SLEW, stack.LOAD)
    load = stack.LOAD * corner.vdd ** 2 * 1e3
    assert sum(split["rise"].values()) == pytest.approx(arcs["rise"]["energy"] * 1e3 + load, rel=0.03)
    assert sum(split["fall"].values()) == pytest.approx(arcs["fall"]["energy"] * 1e3, rel=0.03)
