"""Figures of a finished block run on either platform, with power and IR drop from our own OpenSTA runs."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

from eftrack import ROOT

PROG = "python -m eftrack.block.figures"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
POWER_TCL = ROOT / "block" / "power.tcl"
SLACK_TCL = ROOT / "block" / "slack.tcl"
SUPPLIES = (("VDD", 1.2), ("VSS", 0.0))
OPENROAD = "openroad"

# Our STA runs take well under a second, so this only stops a hung tool.
TOOL_TIMEOUT = 600

KIT = "ihp-sg13g2"
OURS = "eftrack"

# figure: (label, unit, format)
FIGURES = {
    "core_area": ("core area", "um2", "{:.1f}"),
    "cell_area": ("placed cell area without fill", "um2", "{:.1f}"),
    "tap_cells": ("taps and end caps", "", "{:d}"),
    "tap_area": ("tap and end cap area", "um2", "{:.1f}"),
    "row_ends": ("fill cells at the row ends", "", "{:d}"),
    "row_end_area": ("area of fill cells at the row ends", "um2", "{:.1f}"),
    "flow_buffers": ("buffers added by the flow", "", "{:d}"),
    "flow_buffer_area": ("area of buffers added by the flow", "um2", "{:.1f}"),
    "netlist_buffers": ("buffers from the netlist", "", "{:d}"),
    "netlist_buffer_area": ("area of buffers from the netlist", "um2", "{:.1f}"),
    "wirelength": ("routed wirelength", "um", "{:d}"),
    "route_drc_errors": ("routing DRC errors", "", "{:d}"),
    "setup_slack_slow": ("worst setup slack, slow corner", "ns", "{:.3f}"),
    "power_internal": ("internal power, typ corner", "uW", "{:.2f}"),
    "power_switching": ("switching power, typ corner", "uW", "{:.2f}"),
    "power_leakage": ("leakage power, typ corner", "uW", "{:.4f}"),
    "power_total": ("total power, typ corner", "uW", "{:.2f}"),
    "ir_drop_VDD": ("worst IR drop on VDD, typ power", "mV", "{:.3f}"),
    "ir_drop_VSS": ("worst IR drop on VSS, typ power", "mV", "{:.3f}"),
    "ir_drop": ("worst IR drop", "mV", "{:.3f}"),
    "flow_seconds": ("flow wall time", "s", "{:d}"),
}
SCALE = {"uW": 1e6, "mV": 1e3}
RATIOS = ("core_area", "cell_area")

COUNT_CLASS = "finish__design__instance__count__class:"
AREA_CLASS = "finish__design__instance__area__class:"
AREA_ROUNDING = 5e-6

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class FiguresError(Exception):
    pass


# run folder

def layout(run):
    """Platform and design nickname from the run's results/PLATFORM/NICKNAME/base folder."""
    run = Path(run)
    results = run / "results"
    if not results.is_dir():
        raise FiguresError(f"{run}: no results folder")
    found = [path.parent for path in results.glob("*/*/base") if path.is_dir()]
    if len(found) != 1:
        raise FiguresError(f"{results}: expected one PLATFORM/NICKNAME/base folder, found {len(found)}")
    return found[0].parent.name, found[0].name


def views(run, platform):
    """Liberty files of the slow and typ corners and the parasitics script of the platform."""
    run = Path(run)
    if platform == OURS:
        build = run.parent.parent
        return {
            "slow": build / "lib" / "eftrack_slow_1p08V_125C.lib",
            "typ": build / "lib" / "eftrack_typ_1p20V_25C.lib",
            "set_rc": build / "platform" / "setRC.tcl",
        }
    if platform == KIT:
        kit = FLOW_HOME / "platforms" / KIT
        return {
            "slow": kit / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
            "typ": kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
            "set_rc": kit / "setRC.tcl",
        }
    raise FiguresError(f"{run}: unknown platform {platform}")


def number(text, where):
    if not _NUMBER.fullmatch(text.strip()):
        raise FiguresError(f"{where}: {text.strip()!r} is not a number")
    return float(text)


def _read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise FiguresError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise FiguresError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None


def metric(metrics, key, path, whole=False):
    if not isinstance(metrics, dict) or key not in metrics:
        raise FiguresError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FiguresError(f"{path}: {key} is {value!r}, not a number")
    if whole:
        if value != int(value):
            raise FiguresError(f"{path}: {key} is {value!r}, not a count")
        return int(value)
    return float(value)


def instance_classes(report, path):
    """Count and area of each instance class, checked against the totals, which leave fill out.

    The report lists only the classes that have instances, so a class is taken as empty only once the
    listed ones add up to the totals.
    """
    counts = {key.split(":", 1)[1]: metric(report, key, path, whole=True)
              for key in report if key.startswith(COUNT_CLASS)}
    areas = {key.split(":", 1)[1]: metric(report, key, path) for key in report if key.startswith(AREA_CLASS)}
    if set(counts) != set(areas):
        raise FiguresError(f"{path}: classes {', '.join(sorted(set(counts) ^ set(areas)))} lack a count or an area")
    count = metric(report, "finish__design__instance__count", path, whole=True)
    area = metric(report, "finish__design__instance__area", path)

    placed = [name for name in counts if name != "fill_cell"]
    if sum(counts[name] for name in placed) != count:
        raise FiguresError(f"{path}: the class counts without fill do not add up to "
                           f"finish__design__instance__count ({count})")
    # Each area is printed to 6 significant digits.
    if abs(sum(areas[name] for name in placed) - area) > AREA_ROUNDING * area * (len(placed) + 1):
        raise FiguresError(f"{path}: the class areas without fill do not add up to "
                           f"finish__design__instance__area ({area})")
    return area, counts, areas


def report_figures(run):
    """Figures that the flow's own reports give."""
    run = Path(run)
    platform, design = layout(run)
    logs = run / "logs" / platform / design / "base"

    report_path = logs / "6_report.json"
    report = _read_json(report_path)
    if not isinstance(report, dict):
        raise FiguresError(f"{report_path}: not a set of metrics")
    cell_area, counts, areas = instance_classes(report, report_path)

    route_path = logs / "5_2_route.json"
    route = _read_json(route_path)

    seconds_path = run / "flow_seconds"
    try:
        seconds = seconds_path.read_text().strip()
    except OSError as error:
        raise FiguresError(f"{seconds_path}: cannot be read ({error.strerror})") from None
    if not seconds.isdigit():
        raise FiguresError(f"{seconds_path}: {seconds!r} is not a whole number of seconds")

    return {
        "run": str(run),
        "platform": platform,
        "design": design,
        "core_area": metric(report, "finish__design__core__area", report_path),
        "cell_area": cell_area,
        "tap_cells": counts.get("tap_cell", 0),
        "tap_area": areas.get("tap_cell", 0.0),
        "flow_buffers": counts.get("timing_repair_buffer", 0),
        "flow_buffer_area": areas.get("timing_repair_buffer", 0.0),
        "netlist_buffers": counts.get("buffer", 0),
        "netlist_buffer_area": areas.get("buffer", 0.0),
        "wirelength": metric(route, "detailedroute__route__wirelength", route_path, whole=True),
        "route_drc_errors": metric(route, "detailedroute__route__drc_errors", route_path, whole=True),
        "flow_seconds": int(seconds),
    }


# our OpenSTA runs, one corner per process

def sta_inputs(run, liberty):
    """Environment of block/read_run.tcl for the run's final database at one Liberty."""
    run = Path(run)
    platform, design = layout(run)
    results = run / "results" / platform / design / "base"
    environment = {
        "BLOCK_LIBERTY": str(liberty),
        "BLOCK_ODB": str(results / "6_final.odb"),
        "BLOCK_SDC": str(results / "6_final.sdc"),
    }
    spef = results / "6_final.spef"
    if spef.is_file():
        environment["BLOCK_SPEF"] = str(spef)
        parasitics = "6_final.spef"
    else:
        environment["BLOCK_SET_RC"] = str(views(run, platform)["set_rc"])
        parasitics = "estimated from placement"
    for name in ("BLOCK_LIBERTY", "BLOCK_ODB", "BLOCK_SDC", "BLOCK_SET_RC"):
        if name in environment and not Path(environment[name]).is_file():
            raise FiguresError(f"{run}: {environment[name]} does not exist")
    return environment, parasitics


def run_openroad(script, environment):
    """Output of openroad on a script, which must end without error."""
    command = [OPENROAD, "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)]
    try:
        done = subprocess.run(command, env={**os.environ, **environment}, capture_output=True, text=True,
                              timeout=TOOL_TIMEOUT)
    except FileNotFoundError:
        raise FiguresError(f"{OPENROAD} is not installed") from None
    except subprocess.TimeoutExpired:
        raise FiguresError(f"{Path(script).name} ran past {TOOL_TIMEOUT} s") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise FiguresError(f"{Path(script).name} failed with exit code {done.returncode}:\n{tail}")
    return output


def parse_power(text, where="power report"):
    """Internal, switching, leakage and total power in W from report_power -format json."""
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise FiguresError(f"{where}: not JSON ({error.msg})") from None
    if not isinstance(report, dict) or not isinstance(report.get("Total"), dict):
        raise FiguresError(f"{where}: no Total group")
    total = report["Total"]
    power = {kind: metric(total, kind, where) for kind in ("internal", "switching", "leakage", "total")}
    if abs(power["internal"] + power["switching"] + power["leakage"] - power["total"]) > 1e-5 * power["total"]:
        raise FiguresError(f"{where}: the parts do not add up to the total")
    if power["total"] <= 0:
        raise FiguresError(f"{where}: total power is {power['total']}")
    return power


_IR_FIELD = re.compile(r"^(Net|Corner|Total power|Supply voltage|Worstcase voltage|Average voltage|"
                       r"Average IR drop|Worstcase IR drop|Percentage drop)\s*:\s*(\S+)(?:\s+(\S+))?\s*$")


def parse_ir_drop(text, nets):
    """Worst IR drop in V of each net from analyze_power_grid's IR reports, exactly one per net."""
    reports = {}
    lines = iter(text.splitlines())
    for line in lines:
        if not line.startswith("########## IR report"):
            continue
        fields = {}
        for line in lines:
            if line.startswith("######"):
                break
            found = _IR_FIELD.match(line)
            if not found:
                raise FiguresError(f"IR report: unparsed line {line!r}")
            fields[found.group(1)] = found.group(2)
        else:
            raise FiguresError("IR report: no end")
        net = fields.get("Net")
        if net is None or "Worstcase IR drop" not in fields:
            raise FiguresError(f"IR report for {net}: no net or no worst drop")
        if net in reports:
            raise FiguresError(f"IR report: two reports for {net}")
        reports[net] = number(fields["Worstcase IR drop"], f"IR report for {net}")
    missing = [net for net in nets if net not in reports]
    if missing:
        raise FiguresError(f"IR report: none for {', '.join(missing)}")
    unknown = [net for net in reports if net not in nets]
    if unknown:
        raise FiguresError(f"IR report: unexpected net {', '.join(unknown)}")
    return reports


_ROW_ENDS = re.compile(r"^row ends: (\S+) (\S+)\s*$", re.MULTILINE)


def parse_row_ends(text):
    """Count and area (um2) of the fill cells that power.tcl found standing at the row ends."""
    found = _ROW_ENDS.findall(text)
    if len(found) != 1:
        raise FiguresError(f"row ends: expected one line, found {len(found)}")
    count, area = found[0]
    if not count.isdigit():
        raise FiguresError(f"row ends: {count!r} is not a count")
    return int(count), number(area, "row ends")


_SLACK = re.compile(r"^worst slack max (\S+)\s*$", re.MULTILINE)


def parse_slack(text):
    found = _SLACK.findall(text)
    if len(found) != 1:
        raise FiguresError(f"slack report: expected one worst slack line, found {len(found)}")
    return number(found[0], "slack report")


def power_and_ir_drop(run, liberty):
    """Power and worst IR drop per supply at one Liberty, and the parasitics used."""
    environment, parasitics = sta_inputs(run, liberty)
    with tempfile.TemporaryDirectory(prefix="blockfigures") as folder:
        power_json = Path(folder) / "power.json"
        environment["BLOCK_POWER_JSON"] = str(power_json)
        environment["BLOCK_SUPPLIES"] = " ".join(f"{net} {voltage}" for net, voltage in SUPPLIES)
        output = run_openroad(POWER_TCL, environment)
        try:
            power_text = power_json.read_text()
        except OSError:
            raise FiguresError(f"{POWER_TCL.name} wrote no power report") from None
    power = parse_power(power_text)
    drops = parse_ir_drop(output, [net for net, _ in SUPPLIES])
    return power, drops, parse_row_ends(output), parasitics


def setup_slack(run, liberty):
    environment, _ = sta_inputs(run, liberty)
    return parse_slack(run_openroad(SLACK_TCL, environment))


def figures(run):
    """Every figure of one finished run."""
    run = Path(run)
    result = report_figures(run)
    libraries = views(run, result["platform"])
    power, drops, (row_ends, row_end_area), parasitics = power_and_ir_drop(run, libraries["typ"])
    # the flow counts the row ends as fill
    result["row_ends"], result["row_end_area"] = row_ends, row_end_area
    result["cell_area"] += row_end_area
    result["setup_slack_slow"] = setup_slack(run, libraries["slow"])
    for kind, value in power.items():
        result[f"power_{kind}"] = value
    for net, drop in drops.items():
        result[f"ir_drop_{net}"] = drop
    result["ir_drop"] = max(drops.values())
    result["parasitics"] = parasitics
    return result


# supply rails

def rail_drop(current, length, sheet_resistance, width, ends=1, feed_resistance=0.0):
    """Worst static drop in V along a rail that carries current (A) spread evenly over its length (um).

    The rail is fed at one end or at both, through feed_resistance (ohm) at each feed. Fed from one end the
    far end is worst, at I R / 2 over the rail, and fed from both ends the middle is, at I R / 8.
    """
    if ends not in (1, 2):
        raise ValueError(f"a rail is fed at one end or at two, not {ends}")
    if min(current, length, sheet_resistance, width, feed_resistance) < 0 or width == 0:
        raise ValueError("current, length, resistances and width must not be negative, nor the width zero")
    rail = sheet_resistance * length / width
    return current * (feed_resistance / ends + rail / (2 * ends * ends))


def rail_worst_drop(loads, left, right, sheet_resistance, width, feed_resistance=0.0):
    """Worst static drop in V along a rail fed at both ends, with point loads of (position um, current A).

    The rail is cut at every load into pieces of sheet_resistance x length / width, each end is tied to the
    supply through feed_resistance, and the node equations are solved. A load beyond an end sits at that end.
    """
    if not left < right:
        raise ValueError(f"a rail from {left} to {right} um has no length")
    if min(sheet_resistance, feed_resistance) < 0 or width <= 0:
        raise ValueError("resistances must not be negative and the width must be positive")
    if any(current < 0 for _, current in loads):
        raise ValueError("a load draws no negative current")
    positions = sorted({left, right} | {min(max(x, left), right) for x, _ in loads})
    index = {x: number for number, x in enumerate(positions)}
    size = len(positions)
    conductance = numpy.zeros((size, size))
    for number in range(size - 1):
        piece = sheet_resistance * (positions[number + 1] - positions[number]) / width
        # a rail without resistance is one node, held together by a large conductance
        link = 1.0 / piece if piece > 0 else 1e12
        conductance[number, number] += link
        conductance[number + 1, number + 1] += link
        conductance[number, number + 1] -= link
        conductance[number + 1, number] -= link
    for end in (0, size - 1):
        conductance[end, end] += 1.0 / feed_resistance if feed_resistance > 0 else 1e12
    currents = numpy.zeros(size)
    for x, current in loads:
        currents[index[min(max(x, left), right)]] += current
    return float(numpy.linalg.solve(conductance, currents).max())


def width_for_drop(limit, power_density, row_height, sheet_resistance, rail_width, supply, ends=1,
                   feed_resistance=0.0, rows_per_rail=2):
    """Rail length (um) at which rail_drop reaches limit (V).

    power_density is in W/um2 over the rows, and each rail feeds rows_per_rail rows, two for every rail
    inside the block because adjacent rows are flipped to share it.
    """
    if limit <= 0 or power_density <= 0 or row_height <= 0 or supply <= 0 or rows_per_rail <= 0:
        raise ValueError("limit, power density, row height, supply and rows per rail must be positive")
    per_length = power_density * rows_per_rail * row_height / supply
    # drop = per_length * W * (feed / ends + sheet * W / (2 ends^2 rail_width)), solved for W
    square = per_length * rail_drop(1.0, 1.0, sheet_resistance, rail_width, ends)
    linear = per_length * feed_resistance / ends
    if square == 0:
        if linear == 0:
            raise ValueError("a rail without resistance never reaches the limit")
        return limit / linear
    return (-linear + math.sqrt(linear * linear + 4 * square * limit)) / (2 * square)


# table

def _value(figure, value):
    _, unit, form = FIGURES[figure]
    return form.format(value * SCALE.get(unit, 1))


def table(results):
    """Text table of one or more runs, with the ratios of the first run over the second."""
    names = [f"{result['platform']} ({result['run']})" for result in results]
    rows = [("figure", *names)]
    rows.append(("parasitics", *[result["parasitics"] for result in results]))
    for figure, (label, unit, _) in FIGURES.items():
        rows.append((f"{label} ({unit})" if unit else label, *[_value(figure, result[figure]) for result in results]))
    if len(results) == 2:
        for figure in RATIOS:
            ratio = results[0][figure] / results[1][figure]
            rows.append((f"{FIGURES[figure][0]}, ratio", f"{ratio:.3f}", ""))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROG)
    parser.add_argument("runs", nargs="+", metavar="RUN_FOLDER",
                        help="finished flow run; with two, the ratios are of the first over the second")
    parser.add_argument("--json", metavar="OUT", help="write the figures of the one run given as JSON")
    options = parser.parse_args(argv)
    if len(options.runs) > 2:
        parser.error("give one or two run folders")
    if options.json and len(options.runs) != 1:
        parser.error("--json takes exactly one run folder")

    try:
        results = [figures(run) for run in options.runs]
    except FiguresError as error:
        print(f"{PROG}: {error}", file=sys.stderr)
        return 1

    print(table(results))
    if options.json:
        Path(options.json).write_text(json.dumps(results[0], indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
