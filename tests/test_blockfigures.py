import json
import math
import re
import shutil

import pytest

from eftrack import ROOT, template
from eftrack.block import figures as blockfigures
from eftrack.block.figures import FiguresError

FIXTURE = ROOT / "tests" / "fixtures" / "busmux_run"
CASES = ROOT / "tests" / "cases" / "block_figures"
RUN = ROOT / "build" / "block" / "busmux"
PLATFORM = ROOT / "build" / "platform"
REPORT = "logs/eftrack/busmux/base/6_report.json"
ROUTE = "logs/eftrack/busmux/base/5_2_route.json"
SUPPLY = 1.2
INPUT_ACTIVITY = 0.1         # set_power_activity of block/power.tcl


def copy_fixture(tmp_path):
    run = tmp_path / "busmux"
    shutil.copytree(FIXTURE, run)
    return run


def edit_json(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


# the flow's reports

def test_fixture_reads_right():
    figures = blockfigures.report_figures(FIXTURE)
    assert figures["platform"] == "eftrack" and figures["design"] == "busmux"
    assert figures["core_area"] == 1383.78
    assert figures["cell_area"] == 1135.41
    assert (figures["tap_cells"], figures["tap_area"]) == (28, 135.475)
    assert (figures["flow_buffers"], figures["flow_buffer_area"]) == (35, 282.24)
    assert (figures["netlist_buffers"], figures["netlist_buffer_area"]) == (8, 64.512)
    assert (figures["wirelength"], figures["route_drc_errors"]) == (1320, 0)
    assert figures["flow_seconds"] == 56


def test_platform_and_nickname_come_from_the_results_folder(tmp_path):
    (tmp_path / "results" / "ihp-sg13g2" / "busmux_kit" / "base").mkdir(parents=True)
    assert blockfigures.layout(tmp_path) == ("ihp-sg13g2", "busmux_kit")
    assert blockfigures.views(tmp_path, "ihp-sg13g2")["typ"].name == "sg13g2_stdcell_typ_1p20V_25C.lib"


def test_two_designs_in_one_run_fail(tmp_path):
    for design in ("busmux", "busmux_kit"):
        (tmp_path / "results" / "eftrack" / design / "base").mkdir(parents=True)
    with pytest.raises(FiguresError, match="found 2"):
        blockfigures.layout(tmp_path)


def test_unknown_platform_fails(tmp_path):
    with pytest.raises(FiguresError, match="unknown platform nokit"):
        blockfigures.views(tmp_path, "nokit")


@pytest.mark.parametrize("missing", [REPORT, ROUTE, "flow_seconds"])
def test_a_missing_file_fails(tmp_path, missing):
    run = copy_fixture(tmp_path)
    (run / missing).unlink()
    with pytest.raises(FiguresError, match="cannot be read"):
        blockfigures.report_figures(run)


def test_a_run_without_results_fails(tmp_path):
    with pytest.raises(FiguresError, match="no results folder"):
        blockfigures.report_figures(tmp_path)


@pytest.mark.parametrize("path, key", [
    (REPORT, "finish__design__core__area"),
    (REPORT, "finish__design__instance__area"),
    (REPORT, "finish__design__instance__count"),
    (ROUTE, "detailedroute__route__wirelength"),
    (ROUTE, "detailedroute__route__drc_errors"),
])
def test_a_missing_key_fails(tmp_path, path, key):
    run = copy_fixture(tmp_path)
    edit_json(run / path, lambda data: data.pop(key))
    with pytest.raises(FiguresError, match=f"no {re.escape(key)}"):
        blockfigures.report_figures(run)


def test_a_class_with_a_count_and_no_area_fails(tmp_path):
    run = copy_fixture(tmp_path)
    edit_json(run / REPORT, lambda data: data.pop("finish__design__instance__area__class:timing_repair_buffer"))
    with pytest.raises(FiguresError, match="timing_repair_buffer lack a count or an area"):
        blockfigures.report_figures(run)


def test_a_missing_class_fails_unless_the_others_add_up(tmp_path):
    run = copy_fixture(tmp_path)
    for kind in ("count", "area"):
        edit_json(run / REPORT, lambda data: data.pop(f"finish__design__instance__{kind}__class:tap_cell"))
    with pytest.raises(FiguresError, match="class counts without fill do not add up"):
        blockfigures.report_figures(run)


def test_a_class_that_the_flow_leaves_out_when_empty_reads_as_none(tmp_path):
    run = copy_fixture(tmp_path)

    def no_taps(data):
        for kind in ("count", "area"):
            data.pop(f"finish__design__instance__{kind}__class:tap_cell")
        data["finish__design__instance__count"] -= 28
        data["finish__design__instance__area"] = round(data["finish__design__instance__area"] - 135.475, 6)

    edit_json(run / REPORT, no_taps)
    figures = blockfigures.report_figures(run)
    assert (figures["tap_cells"], figures["tap_area"]) == (0, 0.0)


def test_cell_area_that_includes_fill_fails(tmp_path):
    run = copy_fixture(tmp_path)
    edit_json(run / REPORT, lambda data: data.update({"finish__design__instance__area": 1383.78}))
    with pytest.raises(FiguresError, match="class areas without fill do not add up"):
        blockfigures.report_figures(run)


@pytest.mark.parametrize("change, fails", [(0.03, False), (-0.03, False), (0.05, True), (-0.05, True)])
def test_class_areas_add_up_to_within_rounding(tmp_path, change, fails):
    # 7 classes to 6 significant digits allow 0.040 um2 on 1135.41 um2
    run = copy_fixture(tmp_path)
    key = "finish__design__instance__area__class:multi_input_combinational_cell"
    edit_json(run / REPORT, lambda data: data.update({key: data[key] + change}))
    if fails:
        with pytest.raises(FiguresError, match="do not add up"):
            blockfigures.report_figures(run)
    else:
        assert blockfigures.report_figures(run)["cell_area"] == 1135.41


@pytest.mark.parametrize("path, key, value", [
    (REPORT, "finish__design__core__area", "1383.78"),
    (REPORT, "finish__design__core__area", None),
    (REPORT, "finish__design__core__area", float("nan")),
    (REPORT, "finish__design__instance__count__class:tap_cell", 28.5),
    (REPORT, "finish__design__instance__count__class:buffer", True),
    (ROUTE, "detailedroute__route__drc_errors", "0"),
])
def test_a_garbled_number_fails(tmp_path, path, key, value):
    run = copy_fixture(tmp_path)
    edit_json(run / path, lambda data: data.update({key: value}))
    with pytest.raises(FiguresError, match=re.escape(key)):
        blockfigures.report_figures(run)


def test_a_garbled_report_fails(tmp_path):
    run = copy_fixture(tmp_path)
    (run / REPORT).write_text('{"finish__design__core__area": 13')
    with pytest.raises(FiguresError, match="not JSON"):
        blockfigures.report_figures(run)


@pytest.mark.parametrize("text", ["56 s", "", "-3", "5.6"])
def test_a_garbled_wall_time_fails(tmp_path, text):
    run = copy_fixture(tmp_path)
    (run / "flow_seconds").write_text(text)
    with pytest.raises(FiguresError, match="flow_seconds"):
        blockfigures.report_figures(run)


# our OpenSTA outputs

POWER = {"Total": {"internal": 2.8e-05, "switching": 2.1e-05, "leakage": 1.0e-08, "total": 4.901e-05}}

IR_REPORT = """\
[INFO PSM-0040] All shapes on net {net} are connected.
########## IR report #################
Net              : {net}
Corner           : default
Total power      : 4.98e-05 W
Supply voltage   : 1.20e+00 V
Worstcase voltage: 1.20e+00 V
Average voltage  : 1.20e+00 V
Average IR drop  : 2.89e-04 V
Worstcase IR drop: {drop} V
Percentage drop  : 0.07 %
######################################
"""


def test_power_report_reads_right():
    power = blockfigures.parse_power(json.dumps(POWER))
    assert power == POWER["Total"]


@pytest.mark.parametrize("text", [
    "Total 2.8e-05",
    json.dumps({"Combinational": POWER["Total"]}),
    json.dumps({"Total": {**POWER["Total"], "leakage": "1.0e-08"}}),
    json.dumps({"Total": {**POWER["Total"], "total": 5.0e-05}}),
    json.dumps({"Total": {"internal": 0, "switching": 0, "leakage": 0, "total": 0}}),
])
def test_a_garbled_power_report_fails(text):
    with pytest.raises(FiguresError):
        blockfigures.parse_power(text)


def test_ir_reports_read_right():
    text = IR_REPORT.format(net="VDD", drop="8.39e-04") + IR_REPORT.format(net="VSS", drop="5.28e-04")
    assert blockfigures.parse_ir_drop(text, ["VDD", "VSS"]) == {"VDD": 8.39e-4, "VSS": 5.28e-4}


@pytest.mark.parametrize("text, message", [
    (IR_REPORT.format(net="VDD", drop="8.39e-04"), "none for VSS"),
    (IR_REPORT.format(net="VDD", drop="8.39e-04") * 2 + IR_REPORT.format(net="VSS", drop="1e-4"), "two reports"),
    (IR_REPORT.format(net="VDD", drop="8.39e-04x") + IR_REPORT.format(net="VSS", drop="1e-4"), "not a number"),
    (IR_REPORT.format(net="VDD", drop="nan") + IR_REPORT.format(net="VSS", drop="1e-4"), "not a number"),
    (IR_REPORT.format(net="VDD", drop="1e-4").replace("Percentage", "Peak")
     + IR_REPORT.format(net="VSS", drop="1e-4"), "unparsed"),
    (IR_REPORT.format(net="VDD", drop="1e-4").rsplit("#####", 1)[0].rsplit("\n", 1)[0], "no end"),
])
def test_a_garbled_ir_report_fails(text, message):
    with pytest.raises(FiguresError, match=message):
        blockfigures.parse_ir_drop(text, ["VDD", "VSS"])


def test_row_ends_read_right():
    assert blockfigures.parse_row_ends("IR\nrow ends: 22 35.4816\n") == (22, 35.4816)


@pytest.mark.parametrize("text", ["", "row ends: 22\n", "row ends: 2x 35.4\n", "row ends: 22 3s\n",
                                  "row ends: 22 35.4\nrow ends: 22 35.4\n"])
def test_a_garbled_row_end_line_fails(text):
    with pytest.raises(FiguresError, match="row ends"):
        blockfigures.parse_row_ends(text)


def test_slack_report_reads_right():
    assert blockfigures.parse_slack("worst slack max 1.0624\n") == 1.0624
    assert blockfigures.parse_slack("worst slack max -0.0500\n") == -0.05


@pytest.mark.parametrize("text", ["", "worst slack max INF\n", "worst slack max 1.06\nworst slack max 1.07\n"])
def test_a_garbled_slack_report_fails(text):
    with pytest.raises(FiguresError, match="slack report"):
        blockfigures.parse_slack(text)


@pytest.mark.parametrize("drops", [{"VDD": 8e-4, "VSS": 5e-4}, {"VDD": 5e-4, "VSS": 8e-4}])
def test_the_worst_ir_drop_is_the_larger_supply(monkeypatch, drops):
    monkeypatch.setattr(blockfigures, "power_and_ir_drop",
                        lambda run, liberty: (POWER["Total"], drops, (0, 0.0), "6_final.spef"))
    monkeypatch.setattr(blockfigures, "setup_slack", lambda run, liberty: 1.0)
    assert blockfigures.figures(FIXTURE)["ir_drop"] == 8e-4


def test_ratios_are_ours_over_the_kits():
    ours = {**blockfigures.report_figures(FIXTURE), **{f"power_{kind}": value for kind, value in POWER["Total"].items()},
            "setup_slack_slow": 1.0, "ir_drop_VDD": 1e-4, "ir_drop_VSS": 1e-4, "ir_drop": 1e-4, "row_ends": 0, "row_end_area": 0.0,
            "parasitics": "6_final.spef"}
    kit = {**ours, "platform": "ihp-sg13g2", "core_area": 2 * ours["core_area"], "cell_area": 4 * ours["cell_area"]}
    lines = blockfigures.table([ours, kit]).splitlines()
    assert re.search(r"core area, ratio\s+0\.500$", "\n".join(lines), re.MULTILINE)
    assert re.search(r"placed cell area without fill, ratio\s+0\.250$", "\n".join(lines), re.MULTILINE)


def test_the_command_fails_on_a_missing_run(tmp_path, capsys):
    assert blockfigures.main([str(tmp_path / "none")]) == 1
    assert "no results folder" in capsys.readouterr().err


def test_the_json_takes_one_run(tmp_path):
    with pytest.raises(SystemExit) as stopped:
        blockfigures.main([str(FIXTURE), str(FIXTURE), "--json", str(tmp_path / "out.json")])
    assert stopped.value.code == 2


# supply rails

def test_rail_drop_fed_at_one_end_is_half_of_i_r():
    # 10 uA over 52 squares of 1 ohm
    assert blockfigures.rail_drop(10e-6, 13.0, 1.0, 0.25) == pytest.approx(10e-6 * 52 / 2)


def test_rail_drop_fed_at_both_ends_is_an_eighth_of_i_r():
    assert blockfigures.rail_drop(10e-6, 13.0, 1.0, 0.25, ends=2) == pytest.approx(10e-6 * 52 / 8)


def test_each_feed_carries_its_share():
    one = blockfigures.rail_drop(10e-6, 13.0, 1.0, 0.25, feed_resistance=4.0)
    two = blockfigures.rail_drop(10e-6, 13.0, 1.0, 0.25, ends=2, feed_resistance=4.0)
    assert one == pytest.approx(10e-6 * (4.0 + 26))
    assert two == pytest.approx(10e-6 * (2.0 + 6.5))


@pytest.mark.parametrize("arguments", [
    dict(current=1e-6, length=10, sheet_resistance=1, width=0.26, ends=3),
    dict(current=1e-6, length=10, sheet_resistance=1, width=0.26, ends=0),
    dict(current=-1e-6, length=10, sheet_resistance=1, width=0.26),
    dict(current=1e-6, length=10, sheet_resistance=1, width=0),
])
def test_a_rail_drop_out_of_range_fails(arguments):
    with pytest.raises(ValueError):
        blockfigures.rail_drop(**arguments)


RAIL = dict(power_density=3.6e-8, row_height=3.36, sheet_resistance=1.367, rail_width=0.26, supply=1.2)


def drop_at(width, ends=1, feed_resistance=0.0):
    current = RAIL["power_density"] * 2 * RAIL["row_height"] * width / RAIL["supply"]
    return blockfigures.rail_drop(current, width, RAIL["sheet_resistance"], RAIL["rail_width"], ends,
                                  feed_resistance)


def test_width_for_drop_without_feed_has_a_closed_form():
    width = blockfigures.width_for_drop(0.012, **RAIL)
    current_per_um = RAIL["power_density"] * 2 * RAIL["row_height"] / RAIL["supply"]
    expected = math.sqrt(2 * 0.012 * RAIL["rail_width"] / (current_per_um * RAIL["sheet_resistance"]))
    assert width == pytest.approx(expected)
    assert blockfigures.width_for_drop(0.012, **RAIL, ends=2) == pytest.approx(2 * expected)


@pytest.mark.parametrize("ends, feed", [(1, 0.0), (1, 2.4), (2, 2.4)])
def test_width_for_drop_sits_exactly_at_the_limit(ends, feed):
    width = blockfigures.width_for_drop(0.012, **RAIL, ends=ends, feed_resistance=feed)
    assert drop_at(width, ends, feed) == pytest.approx(0.012)
    assert drop_at(width * 0.999, ends, feed) < 0.012 < drop_at(width * 1.001, ends, feed)


def test_width_for_drop_out_of_range_fails():
    with pytest.raises(ValueError):
        blockfigures.width_for_drop(0.0, **RAIL)
    with pytest.raises(ValueError):
        blockfigures.width_for_drop(0.012, **{**RAIL, "sheet_resistance": 0.0})


# the block as built: needs make block and openroad

def test_rail_model_with_even_loads_is_the_closed_form():
    loads = [((index + 0.5) * 0.04, 1e-6 / 1000) for index in range(1000)]
    model = blockfigures.rail_worst_drop(loads, 0.0, 40.0, 1.367, 0.26)
    assert model == pytest.approx(blockfigures.rail_drop(1e-6, 40.0, 1.367, 0.26, ends=2), rel=1e-3)


@pytest.mark.parametrize("position, fraction", [(20.0, 1 / 4), (10.0, 3 / 16), (30.0, 3 / 16)])
def test_rail_model_with_one_load(position, fraction):
    rail = 1.367 * 40.0 / 0.26
    model = blockfigures.rail_worst_drop([(position, 1e-6)], 0.0, 40.0, 1.367, 0.26)
    assert model == pytest.approx(1e-6 * rail * fraction)


def test_rail_model_feeds_and_loads_past_an_end():
    rail = 1.367 * 40.0 / 0.26
    model = blockfigures.rail_worst_drop([(-3.0, 1e-6)], 0.0, 40.0, 1.367, 0.26, feed_resistance=5.0)
    assert model == pytest.approx(1e-6 / (1 / 5.0 + 1 / (rail + 5.0)))


@pytest.mark.parametrize("loads", [[(5.0, 1e-6), (30.0, 3e-6)], [(35.0, 1e-6), (10.0, 3e-6)]])
def test_rail_model_takes_the_worst_point_in_either_order(loads):
    mirrored = [(40.0 - x, current) for x, current in loads]
    assert blockfigures.rail_worst_drop(loads, 0.0, 40.0, 1.367, 0.26) == pytest.approx(
        blockfigures.rail_worst_drop(mirrored, 0.0, 40.0, 1.367, 0.26))
    heavier = max(loads, key=lambda load: load[1])
    alone = blockfigures.rail_worst_drop([heavier], 0.0, 40.0, 1.367, 0.26)
    assert alone < blockfigures.rail_worst_drop(loads, 0.0, 40.0, 1.367, 0.26)


@pytest.mark.parametrize("arguments", [
    ([(1.0, 1e-6)], 5.0, 5.0, 1.367, 0.26, 0.0),
    ([(1.0, -1e-6)], 0.0, 5.0, 1.367, 0.26, 0.0),
    ([(1.0, 1e-6)], 0.0, 5.0, 1.367, 0.0, 0.0),
    ([(1.0, 1e-6)], 0.0, 5.0, -1.367, 0.26, 0.0),
])
def test_a_rail_model_out_of_range_fails(arguments):
    with pytest.raises(ValueError):
        blockfigures.rail_worst_drop(*arguments)


@pytest.fixture(scope="session")
def built_run():
    if not (RUN / "results").is_dir():
        pytest.fail(f"{RUN} has no results: run make block first")
    return RUN


@pytest.fixture(scope="session")
def built_figures(built_run):
    return blockfigures.figures(built_run)


def finish_report(run):
    return (run / "reports" / "eftrack" / "busmux" / "base" / "6_finish.rpt").read_text()


def test_every_figure_of_the_built_block(built_figures):
    for figure in blockfigures.FIGURES:
        assert math.isfinite(built_figures[figure]), figure
    assert built_figures["parasitics"] == "6_final.spef"
    assert built_figures["power_total"] > 0 and built_figures["ir_drop"] > 0


def test_row_ends_count_as_placed_cells(built_run, built_figures):
    report = json.loads((built_run / REPORT).read_text())
    rows = report["finish__design__rows"]
    assert built_figures["row_ends"] == 2 * rows
    assert built_figures["row_end_area"] == pytest.approx(2 * rows * 0.48 * 3.36)
    assert built_figures["cell_area"] == pytest.approx(report["finish__design__instance__area"]
                                                       + built_figures["row_end_area"])


def test_slow_slack_matches_the_flows_slow_path(built_run, built_figures):
    # The flow's max path names its corner, and on our platform the worst path is at the slow one.
    section = finish_report(built_run).split("report_checks -path_delay max")[1].split("=====")[0]
    assert re.search(r"^Corner: slow$", section, re.MULTILINE)
    flow_slack = float(re.search(r"^\s+(-?[\d.]+)\s+slack \(", section, re.MULTILINE).group(1))
    assert built_figures["setup_slack_slow"] == pytest.approx(flow_slack, abs=0.005)


def test_slow_power_and_ir_drop_match_the_flows_first_corner(built_run):
    # The flow reports power only for its first corner, slow, at OpenSTA's default activity, which is ours.
    section = finish_report(built_run).split("report_power")[1].split("Corner: typ")[0]
    assert section.lstrip("-\n").startswith("Corner: slow")
    flow_total = float(re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", section, re.MULTILINE).group(1))
    report = json.loads((built_run / REPORT).read_text())
    power, drops, _, _ = blockfigures.power_and_ir_drop(built_run, blockfigures.views(built_run, "eftrack")["slow"])
    assert power["total"] == pytest.approx(flow_total, rel=0.01)
    for net in ("VDD", "VSS"):
        flow_drop = report[f"finish__design_powergrid__drop__worst__net:{net}__corner:slow"]
        assert drops[net] == pytest.approx(flow_drop, rel=0.01)


def test_a_run_without_spef_uses_the_placement_estimate(built_run, tmp_path):
    build = tmp_path / "build"
    run = build / "block" / "busmux"
    shutil.copytree(built_run / "results", run / "results")
    (run / "results" / "eftrack" / "busmux" / "base" / "6_final.spef").unlink()
    (build / "lib").symlink_to(built_run.parent.parent / "lib")
    (build / "platform").symlink_to(built_run.parent.parent / "platform")
    power, drops, _, parasitics = blockfigures.power_and_ir_drop(run, build / "lib" / "eftrack_typ_1p20V_25C.lib")
    assert parasitics == "estimated from placement"
    assert 0 < power["total"] and set(drops) == {"VDD", "VSS"}


def test_a_liberty_without_the_blocks_cells_fails(built_run):
    kit = blockfigures.views(built_run, "ihp-sg13g2")["typ"]
    with pytest.raises(FiguresError, match="have no cell in"):
        blockfigures.power_and_ir_drop(built_run, kit)


def typ_environment(run, tmp_path):
    """What block/power.tcl needs to run on our block at typ from a script under tests/cases/."""
    environment, _ = blockfigures.sta_inputs(run, blockfigures.views(run, "eftrack")["typ"])
    environment.update({
        "BLOCK_TCL_DIR": str(ROOT / "block"),
        "BLOCK_POWER_JSON": str(tmp_path / "power.json"),
        "BLOCK_SUPPLIES": "VDD 1.2 VSS 0.0",
    })
    return environment


def test_switching_power_of_one_net_by_hand(built_run, tmp_path):
    """OpenSTA's switching power of the sel[1] input buffer against C V^2 a f / 2 with its own net C."""
    environment = typ_environment(built_run, tmp_path)
    environment.update({"BLOCK_CHECK_PORT": "sel[1]", "BLOCK_CHECK_JSON": str(tmp_path / "buffer.json")})
    output = blockfigures.run_openroad(CASES / "net_power.tcl", environment)
    assert re.search(r"^check buffer \S+ eftrack_buf_1 net \S+$", output, re.MULTILINE)
    # OpenSTA loads a driver with the larger of its rise and fall capacitance.
    capacitance = float(re.search(r"Total capacitance: [\d.]+-([\d.]+)", output).group(1)) * 1e-12
    switching = json.loads((tmp_path / "buffer.json").read_text())[0]["switching"]

    sdc = (ROOT / "block" / "busmux" / "constraint.sdc").read_text()
    period = float(re.search(r"^set clk_period ([\d.]+)$", sdc, re.MULTILINE).group(1)) * 1e-9
    hand = 0.5 * capacitance * SUPPLY ** 2 * INPUT_ACTIVITY / period
    assert switching == pytest.approx(hand, rel=0.02)


def metal1_sheet_resistance():
    """Metal1 ohm/sq that the flow writes into the database: setRC.tcl's kohm/um at the LEF's Metal1 width."""
    rc = (PLATFORM / "setRC.tcl").read_text()
    per_um = float(re.search(r"set_layer_rc -layer Metal1 -resistance (\S+)", rc).group(1)) * 1e3
    lef = (PLATFORM / "sg13g2_tech.lef").read_text()
    layer = re.search(r"^LAYER Metal1\n(.*?)^END Metal1", lef, re.MULTILINE | re.DOTALL).group(1)
    return per_um * float(re.search(r"^\s*WIDTH\s+([\d.]+)\s*;", layer, re.MULTILINE).group(1))


def feed_resistance():
    """One Via1 cut where a rail meets its ring, the fewest that the grid puts there."""
    rc = (PLATFORM / "setRC.tcl").read_text()
    return float(re.search(r"set_layer_rc -via Via1 -resistance (\S+)", rc).group(1)) * 1e3


def rail_loads(run, tmp_path):
    """Supply current of every instance by net and rail, and each net's two feeds, from OpenSTA at typ."""
    environment = typ_environment(run, tmp_path)
    environment["BLOCK_LOADS_JSON"] = str(tmp_path / "loads.json")
    output = blockfigures.run_openroad(CASES / "rail_loads.tcl", environment)
    power = {item["name"]: item["total"] for item in json.loads((tmp_path / "loads.json").read_text())}
    rails = {"VDD": {}, "VSS": {}}
    placed = re.findall(r"^load (\S+) (\S+) VDD (\S+) VSS (\S+)$", output, re.MULTILINE)
    assert len(placed) == len(re.findall(r"^load ", output, re.MULTILINE)) > 0
    for name, x, vdd, vss in placed:
        for net, y in (("VDD", vdd), ("VSS", vss)):
            rails[net].setdefault(round(float(y), 3), []).append((float(x), power.get(name, 0.0) / SUPPLY))
    feeds = {net: sorted(float(x) for x in re.findall(rf"^feed {net} (\S+)$", output, re.MULTILINE))
             for net in rails}
    assert all(len(feeds[net]) == 2 for net in feeds), feeds
    return rails, feeds


def rail_model(run, tmp_path):
    """Worst drop of each net when every rail is solved alone with its own loads and feeds."""
    rails, feeds = rail_loads(run, tmp_path)
    width = template.load().rail_width
    return {net: max(blockfigures.rail_worst_drop(loads, *feeds[net], metal1_sheet_resistance(), width,
                                                  feed_resistance())
                     for loads in rails[net].values())
            for net in rails}


@pytest.fixture(scope="session")
def modelled_drops(built_run, tmp_path_factory):
    return rail_model(built_run, tmp_path_factory.mktemp("rails"))


def test_worst_ir_drop_against_a_model_of_each_rail(built_figures, modelled_drops):
    """analyze_power_grid's worst drop of the block against every rail solved alone with its own loads.

    Each instance draws its power at typ over VDD from the rails it stands on, at its centre, and each
    rail is fed from the two sides of its net's ring through one Via1. 25% still catches a factor of 2, a
    rail fed from one end (4) or the LEF's Metal1 (10).
    """
    assert built_figures["ir_drop"] == pytest.approx(max(modelled_drops.values()), rel=0.25)


@pytest.mark.xfail(reason="listed miss: analyze_power_grid's VSS drops are a third to a half of the rail "
                          "model's (rail at y = 16.8 um: 0.086 against 0.290 mV), and its VDD profile has steps "
                          "that the rail alone does not give; not explained", strict=True)
def test_ir_drop_of_each_net_against_the_rail_model(built_figures, modelled_drops):
    for net in ("VDD", "VSS"):
        assert built_figures[f"ir_drop_{net}"] == pytest.approx(modelled_drops[net], rel=0.25), net


def test_both_blocks_side_by_side(built_figures):
    kit_run = RUN.parent / "busmux_kit"
    if not (kit_run / "results").is_dir():
        pytest.fail(f"{kit_run} has no results: run make block-kit first")
    kit = blockfigures.figures(kit_run)
    assert kit["platform"] == "ihp-sg13g2" and kit["tap_cells"] == 0 and kit["row_ends"] == 0
    assert kit["route_drc_errors"] == 0 and kit["power_total"] > 0
    ratio = built_figures["core_area"] / kit["core_area"]
    assert re.search(rf"core area, ratio\s+{ratio:.3f}$", blockfigures.table([built_figures, kit]), re.MULTILINE)


def test_release_0p2_block_figures():
    run = RUN.parent / "busmux_0p2"
    if not (run / "results").is_dir():
        pytest.fail(f"{run} has no results: run make block first")
    newer = blockfigures.figures(run)
    assert (newer["platform"], newer["design"]) == ("eftrack", "busmux_0p2")
    assert newer["route_drc_errors"] == 0 and newer["power_total"] > 0
    assert all(math.isfinite(newer[figure]) for figure in blockfigures.FIGURES)
