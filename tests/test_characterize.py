import json
import re

import pytest

from eftrack import ROOT, conditions, library, logic
from eftrack.characterize import benches, run, spice

CASES = ROOT / "tests" / "cases" / "char"
TT = conditions.Corner("tt", "tt", 1.2, 25.0, "eftrack_typ_1p20V_25C.lib")


# side-state choice

def test_slowest_state_is_picked_in_either_order():
    fast, slow = {"A1": 0, "S": 0}, {"A1": 1, "S": 0}
    assert logic.greatest([(fast, 0.101), (slow, 0.140)]) == slow
    assert logic.greatest([(slow, 0.140), (fast, 0.101)]) == slow


def test_slowest_state_takes_a_negative_delay_as_faster():
    early, late = {"A": 0}, {"A": 1}
    assert logic.greatest([(early, -0.020), (late, 0.005)]) == late
    assert logic.greatest([(late, 0.005), (early, -0.020)]) == late


def test_slowest_state_refuses_no_states_and_missing_delays():
    with pytest.raises(logic.LogicError):
        logic.greatest([])
    with pytest.raises(logic.LogicError, match="A1"):
        logic.greatest([({"A1": 1}, None)])
    with pytest.raises(logic.LogicError):
        logic.greatest([({"A1": 1}, float("nan"))])


# arcs from the functions

def test_mux_arcs_hold_the_select_with_data_that_moves_the_output():
    cells = library.load()
    arcs = {(arc.pin, arc.sense): arc for arc in logic.cell("eftrack_mux2_1", cells["eftrack_mux2_1"]).arcs}
    assert arcs[("A0", "positive_unate")].when == "!S"
    assert arcs[("A1", "positive_unate")].when == "S"
    assert arcs[("S", "positive_unate")].rise_states == [{"A0": 0, "A1": 1}]
    assert arcs[("S", "negative_unate")].rise_states == [{"A0": 1, "A1": 0}]
    assert len(arcs) == 4


def test_three_state_arcs_come_from_the_enable():
    cells = library.load()
    cell = logic.cell("eftrack_ebufn_2", cells["eftrack_ebufn_2"])
    kinds = {(arc.pin, arc.kind): arc for arc in cell.arcs}
    assert kinds[("A", "combinational")].held == {"TE_B": 0}
    enable = kinds[("TE_B", "three_state_enable")]
    assert (enable.sense, enable.enabling, enable.rise_states) == ("negative_unate", 0, [{"A": 1}])
    # a disable arc's rise leaves 0 for Z, so it starts from A low
    disable = kinds[("TE_B", "three_state_disable")]
    assert (disable.sense, disable.rise_states) == ("positive_unate", [{"A": 0}])


@pytest.mark.parametrize("text", ["A &", "(A | B", "A - B", "", "A B"])
def test_garbled_functions_are_refused(text):
    with pytest.raises(logic.LogicError):
        logic.Function(text)


def test_function_evaluates_each_operator():
    function = logic.Function("!(A & B) ^ (C | 0)")
    assert function({"A": 1, "B": 1, "C": 0}) == 0
    assert function({"A": 1, "B": 0, "C": 1}) == 0
    assert function({"A": 0, "B": 0, "C": 0}) == 1


# errors name the cell, the corner and the arc

def test_missing_netlist_fails_with_its_cell_and_corner(tmp_path):
    cells = library.load()
    with pytest.raises(spice.CharError, match="eftrack_inv_1 at tt, every arc: no extracted netlist"):
        run.Job("eftrack_inv_1", cells["eftrack_inv_1"], TT, tmp_path / "eftrack_inv_1.spice", tmp_path)


def test_netlist_of_another_cell_fails(tmp_path):
    netlist = tmp_path / "eftrack_inv_1.spice"
    netlist.write_text(".subckt eftrack_buf_1 X A VDD VSS\n.ends\n")
    cells = library.load()
    with pytest.raises(spice.CharError, match="holds eftrack_buf_1"):
        run.Job("eftrack_inv_1", cells["eftrack_inv_1"], TT, netlist, tmp_path)


def _deck(tmp_path, measures):
    return spice.Deck("eftrack_inv_1", "ss", "A->Y", "", measures, str(tmp_path))


def test_nonconvergence_fails_with_its_arc(tmp_path):
    log = (CASES / "stalled_output.txt").read_text()
    with pytest.raises(spice.CharError, match=r"eftrack_inv_1 at ss, A->Y: ngspice did not converge"):
        spice.parse(_deck(tmp_path, ["delay1"]), log)


def test_ngspice_error_fails(tmp_path):
    log = "Error: Library /nowhere/psp103.osdi couldn't be loaded!\ndelay1 = 1e-11\n"
    with pytest.raises(spice.CharError, match="couldn't be loaded"):
        spice.parse(_deck(tmp_path, ["delay1"]), log)


def test_measure_that_ngspice_cannot_take_fails(tmp_path):
    deck = spice.Deck("eftrack_inv_1", "tt", "A->Y", (CASES / "rc_no_crossing.sp").read_text(),
                      ["delay", "charge"], str(tmp_path / "run"))
    with pytest.raises(spice.CharError, match=r"eftrack_inv_1 at tt, A->Y: ngspice could not take the measure delay"):
        spice.run(deck)


def test_measures_of_a_good_run_are_read(tmp_path):
    text = (CASES / "rc_no_crossing.sp").read_text().replace("val=2.0", "val=0.5")
    deck = spice.Deck("eftrack_inv_1", "tt", "A->Y", text, ["delay", "charge"], str(tmp_path / "run"))
    values = spice.run(deck)
    # 1 kohm and 1 pF: the output crosses half the step after RC ln 2
    assert values["delay"] == pytest.approx(0.693e-9, rel=0.02)
    assert values["charge"] == pytest.approx(-1e-12, rel=0.02)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = spice.Deck("eftrack_inv_1", "tt", "A->Y", "* empty\n.end\n", ["delay"], str(tmp_path / "run"))
    with pytest.raises(spice.CharError, match="ngspice is not installed"):
        spice.run(deck)


def test_missing_value_is_never_a_zero(tmp_path):
    with pytest.raises(spice.CharError, match="slew1"):
        spice.parse(_deck(tmp_path, ["delay1", "slew1"]), "delay1 = 1.5e-11\nslew1 = nan\n")


def test_output_that_does_not_settle_fails(tmp_path):
    cells = library.load()
    netlist = tmp_path / "eftrack_inv_1.spice"
    netlist.write_text(".subckt eftrack_inv_1 Y A VDD VSS\n.ends\n")
    job = run.Job("eftrack_inv_1", cells["eftrack_inv_1"], TT, netlist, tmp_path)
    arc = job.logic.arcs[0]
    deck = job.run(arc, {}, 0.0966, 0.0234)
    values = {f"{name}{index}": 0.0 for name in ("delay", "slew", "supply", "input", "leak", "level")
              for index in (1, 2)}
    values["level2"] = 1.0
    with pytest.raises(spice.CharError, match="A->Y: output ends at 1 V"):
        job.edges(deck, values, 0.0966, 0.0234)


def test_corners_come_from_the_limits():
    corners = {corner.name: corner for corner in conditions.corners()}
    assert corners["tt"] == TT
    assert (corners["ss"].vdd, corners["ss"].temp, corners["ss"].process) == (1.08, 125.0, "ss")


def test_corner_liberty_comes_from_the_configuration_vars():
    corners = conditions.corners(ROOT / "tests" / "cases" / "conditions" / "both_named.toml")
    assert [(corner.name, corner.liberty) for corner in corners] == [("tt", "a_typ.lib"), ("ss", "a_slow.lib")]


@pytest.mark.parametrize("case, message", [("ss_unnamed", r"corner ss names \$liberty_ss"),
                                           ("include_missing", "absent.toml"),
                                           ("garbled", "cannot read corners"),
                                           ("limits", r"corner tt names \$liberty_tt")])
def test_configuration_that_does_not_name_each_liberty_fails(case, message):
    with pytest.raises(ValueError, match=message):
        conditions.corners(ROOT / "tests" / "cases" / "conditions" / f"{case}.toml")


def test_corner_file_without_process_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 25\nlib = ["lib/x.lib"]\n')
    with pytest.raises(ValueError, match="process"):
        conditions.corners(limits)


def test_pool_needs_a_worker():
    with pytest.raises(ValueError):
        run.Pool(0)


def test_energy_subtracts_the_load_only_on_a_rising_output(tmp_path):
    cells = library.load()
    netlist = tmp_path / "eftrack_inv_1.spice"
    netlist.write_text(".subckt eftrack_inv_1 Y A VDD VSS\n.ends\n")
    job = run.Job("eftrack_inv_1", cells["eftrack_inv_1"], TT, netlist, tmp_path)
    deck = job.run(job.logic.arcs[0], {}, 0.0966, 0.0234)
    # 40 fC from the supply on each edge, no leakage: the rising output's edge keeps 48 - 33.7 fJ
    values = {"delay1": 2e-11, "slew1": 3e-11, "supply1": -40e-15, "input1": -3e-15, "leak1": 0.0, "level1": 0.0,
              "delay2": 2e-11, "slew2": 3e-11, "supply2": -40e-15, "input2": 3e-15, "leak2": 0.0, "level2": 1.2}
    edges = job.edges(deck, values, 0.0966, 0.0234)
    assert edges["fall"]["energy"] == pytest.approx(0.048)
    assert edges["rise"]["energy"] == pytest.approx(0.048 - 0.0234 * 1.44)
    assert edges["fall"]["input_rises"] and not edges["rise"]["input_rises"]


def test_quiet_states_leave_every_output_still():
    cells = library.load()
    def quiet(name, pin):
        return logic.cell(name, cells[name]).quiet_states(pin)
    assert quiet("eftrack_mux2_1", "S") == [{"A0": 0, "A1": 0}, {"A0": 1, "A1": 1}]
    assert quiet("eftrack_ebufn_2", "A") == [{"TE_B": 1}]
    assert quiet("eftrack_ebufn_2", "TE_B") == []
    assert quiet("eftrack_inv_1", "A") == []


def test_toggle_that_moves_an_output_fails(tmp_path):
    cells = library.load()
    netlist = tmp_path / "eftrack_mux2_1.spice"
    netlist.write_text(".subckt eftrack_mux2_1 X A0 A1 S VDD VSS\n.ends\n")
    job = run.Job("eftrack_mux2_1", cells["eftrack_mux2_1"], TT, netlist, tmp_path)
    state = {"A0": 1, "A1": 1}
    deck = job.toggle("S", state, 0.0966, 0.0234)
    values = {"supply1": -1e-15, "input1": -5e-15, "leak1": 0.0, "level1X": 1.2,
              "supply2": -1e-15, "input2": 5e-15, "leak2": 0.0, "level2X": 1.2}
    assert job.quiet(deck, values, state, 0.0966)["rise"]["energy"] == pytest.approx(1.2e-3)
    values["level2X"] = 0.4
    with pytest.raises(spice.CharError, match="X ends at 0.4 V"):
        job.quiet(deck, values, state, 0.0966)


def test_exclusive_or_binds_tighter_than_and_as_in_liberty():
    function = logic.Function("A ^ B & C")
    # (A ^ B) & C is 0 here, A ^ (B & C) would be 1
    assert function({"A": 1, "B": 0, "C": 0}) == 0
    assert logic.Function("A * B + C")({"A": 0, "B": 1, "C": 1}) == 1


def test_missing_kit_fails_with_its_arc(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    deck = spice.Deck("eftrack_inv_1", "tt", "A->Y", "* empty\n.end\n", ["delay"], str(tmp_path / "run"))
    with pytest.raises(spice.CharError, match=r"eftrack_inv_1 at tt, A->Y: the spiceinit file .* is missing"):
        spice.run(deck)


def test_pool_passes_on_the_first_error_with_its_arc(tmp_path):
    text = (CASES / "rc_no_crossing.sp").read_text()
    decks = [spice.Deck("eftrack_inv_1", "ss", f"A->Y when S: run {index}", text, ["delay"],
                        str(tmp_path / f"run{index}")) for index in range(2)]
    with pytest.raises(spice.CharError, match=r"^eftrack_inv_1 at ss, A->Y when S: run 0: ngspice could not "
                                              r"take the measure delay.*\(1 more failed runs\)$"):
        run.Pool(2).map(decks)
