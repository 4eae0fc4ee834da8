import json
import shutil
import subprocess

import pytest

from conftest import CASES
import eftrack
from eftrack.block import sweep
from eftrack.block.sweep import SweepError

SWEEP_CASES = CASES / "sweep"
OURS = sweep.SIDES["ours"]
OURS_0P2 = sweep.SIDES["ours_0p2"]


def rows(name, utilisations=(50, 52, 54, 56)):
    return [sweep.read_run(SWEEP_CASES / name / str(utilisation), OURS) for utilisation in utilisations]


def result(name, side="ours", **options):
    return sweep.Result(side, f"python -m eftrack.block.sweep --side {side}", "commit 0000000", rows(name, **options))


# densest setting

def test_densest_below_a_failure():
    swept = rows("alternating")
    assert [row.clean for row in swept] == [True, False, True, False]
    assert sweep.densest(swept) == 54
    assert sweep.failed_below(swept) == [52]


def test_densest_at_the_top():
    swept = rows("reverse")
    assert [row.clean for row in swept] == [False, True, False, True]
    assert sweep.densest(swept) == 56
    assert sweep.failed_below(swept) == [50, 54]


def test_densest_does_not_follow_the_order_read():
    swept = rows("alternating")
    assert sweep.densest(list(reversed(swept))) == 54
    assert sweep.failed_below(list(reversed(swept))) == [52]


def test_no_clean_setting_fails():
    swept = rows("no_clean", utilisations=(50, 52))
    assert not any(row.clean for row in swept)
    with pytest.raises(SweepError, match="no setting"):
        sweep.densest(swept)
    with pytest.raises(SweepError, match="no setting"):
        sweep.report([sweep.Result("ours", "sweep", "commit 0000000", swept)], "write")


# one run

def test_clean_run_figures():
    row = sweep.read_run(SWEEP_CASES / "alternating" / "50", OURS)
    assert row.clean and row.error is None
    assert row.core_area == pytest.approx(1383.78)
    assert row.placed_area == pytest.approx(1135.41, abs=0.01)
    assert row.drc == 0
    assert row.seconds == pytest.approx(61.2)


def test_one_route_violation_is_not_clean():
    row = sweep.read_run(SWEEP_CASES / "drc_one", OURS)
    assert not row.clean
    assert row.drc == 1
    assert row.step == "5_2_route"
    assert row.error == "Short, ( 20.4, 11.76 ) - ( 20.6, 11.96 ) on Layer Metal2"


def test_one_placement_violation_is_not_clean():
    row = sweep.read_run(SWEEP_CASES / "placement_one", OURS)
    assert not row.clean
    assert row.step == "3_5_place_dp"


def test_failed_step_is_recorded():
    row = sweep.read_run(SWEEP_CASES / "alternating" / "52", OURS)
    assert row.step == "3_5_place_dp"
    assert row.error == "[ERROR DPL-0036] Detailed placement failed."
    assert row.core_area == pytest.approx(1329.41)
    assert row.placed_area is None and row.drc is None

    row = sweep.read_run(SWEEP_CASES / "alternating" / "56", OURS)
    assert row.step == "5_1_grt"
    assert row.error.startswith("[ERROR GRT-0116] Global routing finished with congestion.")


# inputs that stop the sweep

@pytest.mark.parametrize("case, message", [
    ("report_missing", "6_report.json is missing"),
    ("report_garbled", "6_report.json cannot be read"),
    ("drc_unlisted", "5_route_drc.rpt"),
    ("area_with_fill", "the design area gives 1277.35 um2"),
    ("area_without_usage", "no finish__design__instance__area equals the sum"),
    ("utilisation_ignored", "asked for 54% but the floorplan used 50%"),
    ("no_step", "without naming a step"),
])
def test_a_run_that_cannot_be_judged_stops_the_sweep(case, message):
    with pytest.raises(SweepError, match=message):
        sweep.read_run(SWEEP_CASES / case, OURS)


def test_missing_run_record_fails(tmp_path):
    with pytest.raises(SweepError, match="flow.json is missing"):
        sweep.read_run(tmp_path, OURS)


def test_conflicting_metric_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0, "detailedroute__route__drc_errors": 1}')
    with pytest.raises(SweepError, match="more than once with different values"):
        sweep.Metrics(path).number("detailedroute__route__drc_errors", whole=True)


def test_fraction_where_a_count_belongs_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0.5}')
    with pytest.raises(SweepError, match="not a whole number"):
        sweep.Metrics(path).number("detailedroute__route__drc_errors", whole=True)


# flow command

def test_flow_command_overrides_the_utilisation(tmp_path):
    command = sweep.flow_command(OURS, 54, tmp_path / "54", 2, "/opt/orfs/flow")
    assert "CORE_UTILIZATION=54" in command
    assert "NUM_CORES=2" in command
    assert f"DESIGN_CONFIG={sweep.ROOT / 'block/busmux/config.mk'}" in command


def test_flow_command_of_the_release_0p2_block(tmp_path):
    command = sweep.flow_command(OURS_0P2, 54, tmp_path / "54", 2, "/opt/orfs/flow")
    assert f"DESIGN_CONFIG={sweep.ROOT / 'block/busmux_0p2/config.mk'}" in command


def test_each_block_reads_its_own_run_folder(tmp_path):
    run = tmp_path / "50"
    shutil.copytree(SWEEP_CASES / "alternating" / "50", run)
    (run / "logs" / "eftrack" / "busmux").rename(run / "logs" / "eftrack" / "busmux_0p2")
    assert sweep.read_run(run, OURS_0P2) == sweep.read_run(SWEEP_CASES / "alternating" / "50", OURS)
    with pytest.raises(SweepError, match="busmux/base/6_report.json is missing"):
        sweep.read_run(run, OURS)
    with pytest.raises(SweepError, match="busmux_0p2/base/6_report.json is missing"):
        sweep.read_run(SWEEP_CASES / "alternating" / "50", OURS_0P2)


def test_flow_environment_drops_make_variables(monkeypatch):
    monkeypatch.setenv("MAKEFLAGS", " -- NUM_CORES=8")
    monkeypatch.setenv("MAKELEVEL", "1")
    environment = sweep.flow_environment()
    assert "MAKEFLAGS" not in environment and "MAKELEVEL" not in environment
    assert environment["PDK"] == "ihp-sg13g2"


# written files

def test_table_marks_failures_below_the_densest():
    lines = sweep.table(rows("reverse"))
    assert len(lines) == 6
    assert "| 50 | failed in 5_1_grt, below the densest |" in lines[2]
    assert "| 54 | failed in 5_2_route, below the densest |" in lines[4]
    assert lines[5].startswith("| 56 | clean | 1234.7 |")


def test_include_and_report():
    ours = result("alternating")
    kit = result("reverse", side="kit")
    text = sweep.include(ours, "python -m eftrack.block.sweep --write")
    assert text.splitlines()[0].startswith("# Generated by python -m eftrack.block.sweep --write")
    assert text.splitlines()[-1] == "export CORE_UTILIZATION = 54"
    assert sweep.include(kit, "write").splitlines()[-1] == "export CORE_UTILIZATION = 56"

    newer = result("alternating", side="ours_0p2")
    text = sweep.include(newer, "write")
    assert "of the release 0.2 block on the eftrack platform" in text.splitlines()[1]

    report = sweep.report([ours, kit, newer], "python -m eftrack.block.sweep --write")
    assert report.splitlines()[0] == ("<!-- Generated by python -m eftrack.block.sweep --write from the sweeps named "
                                      "below; do not edit. -->")
    assert "The densest clean setting is 54%. The sweep is not monotonic, because 52% failed below it." in report
    assert "50%, 54% failed below it" in report
    assert report.count("commit 0000000") == 3
    assert "## The release 0.2 block on the eftrack platform" in report
    assert "`python -m eftrack.block --release 0.2`" in report
    assert "It is written to `block/busmux_0p2/density.mk`." in report


def test_write_needs_every_side(tmp_path, monkeypatch):
    # any written file stays out of the repository
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    monkeypatch.setattr(sweep, "REPORT", tmp_path / "density_sweep.md")
    monkeypatch.setattr(sweep, "SWEEP", tmp_path)
    for side in ("ours", "kit"):
        (tmp_path / side).mkdir()
        (tmp_path / side / sweep.SUMMARY).write_text(sweep.summary(result("alternating", side=side)))
    with pytest.raises(SweepError, match="ours_0p2/summary.json is missing"):
        sweep.write("write")


def test_summary_round_trip(tmp_path):
    ours = result("alternating")
    path = tmp_path / "summary.json"
    path.write_text(sweep.summary(ours))
    assert sweep.read_summary(path) == ours


def test_garbled_summary_fails(tmp_path):
    path = tmp_path / "summary.json"
    path.write_text(json.dumps({"side": "ours", "command": "sweep", "commit": "commit 0000000",
                                "rows": [{"utilisation": "54"}]}))
    with pytest.raises(SweepError, match="not a sweep summary"):
        sweep.read_summary(path)


def test_a_commit_that_git_cannot_name_fails(monkeypatch):
    def missing(*args, **kwargs):
        raise OSError("no git")
    monkeypatch.setattr(subprocess, "run", missing)
    with pytest.raises(eftrack.RevisionError, match="cannot name the commit"):
        eftrack.commit()

    def empty(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout="", stderr="")
    monkeypatch.setattr(subprocess, "run", empty)
    with pytest.raises(eftrack.RevisionError, match="cannot name the commit"):
        eftrack.commit()
