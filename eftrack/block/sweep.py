"""Core utilisation sweep of the bus-multiplexer block, for the densest setting that places and routes clean."""

import argparse
import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from eftrack import ROOT, RevisionError, commit, replace_file

PROGRAM = "python -m eftrack.block.sweep"
SWEEP = ROOT / "build" / "sweep"
REPORT = ROOT / "doc" / "reports" / "density_sweep.md"
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
FLOW = "flow.json"
OUTPUT = "flow_output.txt"
SUMMARY = "summary.json"
TABLE = "table.md"

# Make's own variables are dropped from the flow's environment, because under `make density-sweep` they
# would pass the outer command line (NUM_CORES=8, say) to the flow over the sweep's settings.
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")

MAKE_ERROR = re.compile(r"\*\*\* \[[^\]]*?\bdo-([\w-]+)\] Error \d+")
STAGE = re.compile(r"Running \S+\.tcl, stage (\S+)$")
ERROR_LINE = re.compile(r"\[ERROR |Error|ERROR")
UTILISATION = re.compile(r"Defining die area using utilization: ([0-9.]+)%")
VIOLATION = re.compile(r"\s*violation type: (.*)")
BOX = re.compile(r"\s*bbox = (.*)")
CLASS_AREA = "finish__design__instance__area__class:"
FILL_AREA = CLASS_AREA + "fill_cell"


class SweepError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Side:
    name: str
    title: str
    config: str
    netlist: str
    block_options: str
    platform: str
    nickname: str
    include: str


SIDES = {
    "ours": Side("ours", "release 0.1 block on the eftrack platform", "block/busmux/config.mk",
                 "build/block/busmux/busmux.v", "--release 0.1", "eftrack", "busmux", "block/busmux/density.mk"),
    "kit": Side("kit", "release 0.1 block on the kit platform", "block/busmux/kit.mk",
                "build/block/busmux_kit/busmux.v", "--release 0.1 --kit", "ihp-sg13g2", "busmux_kit",
                "block/busmux/kit_density.mk"),
    "ours_0p2": Side("ours_0p2", "release 0.2 block on the eftrack platform", "block/busmux_0p2/config.mk",
                     "build/block/busmux_0p2/busmux.v", "--release 0.2", "eftrack", "busmux_0p2",
                     "block/busmux_0p2/density.mk"),
}


@dataclasses.dataclass(frozen=True)
class Row:
    utilisation: int
    step: str | None  # None when clean
    error: str | None
    core_area: float | None
    placed_area: float | None
    drc: int | None
    seconds: float

    @property
    def clean(self):
        return self.step is None


@dataclasses.dataclass(frozen=True)
class Result:
    side: str
    command: str
    commit: str
    rows: list

    @property
    def densest(self):
        return densest(self.rows)

    @property
    def below(self):
        return failed_below(self.rows)


# running the flow

def flow_command(side, utilisation, folder, cores, flow_home=FLOW_HOME):
    return ["make", "--no-print-directory", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={ROOT / side.config}", f"WORK_HOME={folder}", f"NUM_CORES={cores}",
            f"CORE_UTILIZATION={utilisation}"]


def flow_environment():
    environment = {name: value for name, value in os.environ.items() if name not in MAKE_VARIABLES}
    environment["PDK"] = "ihp-sg13g2"
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    return environment


def run(side, utilisation, folder, cores, flow_home=FLOW_HOME):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = flow_command(side, utilisation, folder, cores, flow_home)
    start = time.monotonic()
    with open(folder / OUTPUT, "w") as output:
        status = subprocess.run(command, cwd=ROOT, env=flow_environment(), stdout=output,
                                stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    record = {"utilisation": utilisation, "exit": status, "seconds": round(seconds, 1), "command": command}
    (folder / FLOW).write_text(json.dumps(record, indent=1) + "\n")
    return status


# reading a run folder

def read_json(path, pairs=None):
    path = Path(path)
    try:
        data = json.loads(path.read_text(), object_pairs_hook=pairs)
    except FileNotFoundError:
        raise SweepError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SweepError(f"{path} cannot be read: {error}") from None
    if not isinstance(data, dict):
        raise SweepError(f"{path} does not hold a JSON object")
    return data


class Metrics:
    """A flat JSON object of figures, keeping every value of a key that the flow writes more than once."""

    def __init__(self, path):
        self.path = Path(path)
        self.values = {}

        def pairs(items):
            for key, value in items:
                self.values.setdefault(key, []).append(value)
            return dict(items)

        read_json(self.path, pairs)

    def all(self, key):
        values = self.values.get(key, [])
        if not values or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
            raise SweepError(f"{self.path} has no number {key}")
        return [float(value) for value in values]

    def number(self, key, whole=False):
        values = set(self.all(key))
        if len(values) > 1:
            raise SweepError(f"{self.path} gives {key} more than once with different values")
        value = values.pop()
        if whole:
            if value != int(value):
                raise SweepError(f"{self.path} gives {key} = {value:g}, not a whole number")
            return int(value)
        return value


def _close(first, second):
    return abs(first - second) <= 1e-4 * max(abs(first), abs(second)) + 0.01


def placed_area(path):
    """Instance area at the finish less the fill, checked against the design area's own figure.

    The report gives finish__design__instance__area twice, first from the cell usage with the fill and
    then from the design area without it, so the total is taken as the value that equals the sum of the
    cell classes.
    """
    report = Metrics(path)
    classes = {key: report.number(key) for key in report.values if key.startswith(CLASS_AREA)}
    if FILL_AREA not in classes:
        raise SweepError(f"{path} has no number {FILL_AREA}")
    total = sum(classes.values())
    usage = [value for value in report.all("finish__design__instance__area") if _close(value, total)]
    if not usage:
        raise SweepError(f"{path}: no finish__design__instance__area equals the sum of the cell classes, "
                         f"{total:.2f} um2")
    placed = usage[0] - classes[FILL_AREA]
    design = report.number("finish__design__instance__area__stdcell")
    if not _close(placed, design):
        raise SweepError(f"{path}: the cells less the fill take {placed:.2f} um2, the design area gives "
                         f"{design:.2f} um2")
    return placed


def failed_step(output):
    """The flow step that stopped the run and the first error line that it printed."""
    lines = output.splitlines()
    make_lines = [line for line in lines if MAKE_ERROR.search(line)]
    if not make_lines:
        raise SweepError("the flow failed without naming a step")
    step = MAKE_ERROR.search(make_lines[0]).group(1)
    starts = [index for index, line in enumerate(lines) if (match := STAGE.match(line)) and match.group(1) == step]
    start = starts[-1] if starts else 0
    for line in lines[start:]:
        if ERROR_LINE.match(line):
            return step, line.strip()
    return step, make_lines[0].strip()


def first_violation(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SweepError(f"the detailed route left violations and its report cannot be read: {error}") from None
    for index, line in enumerate(lines):
        if match := VIOLATION.match(line):
            box = BOX.match(lines[index + 2]) if index + 2 < len(lines) else None
            if not box:
                raise SweepError(f"{path}:{index + 1}: a violation without its box")
            return f"{match.group(1)}, {box.group(1)}"
    raise SweepError(f"{path} lists no violation, but the detailed route counted some")


def used_utilisation(output, asked):
    """The utilisation that the floorplan printed, which must be the one asked."""
    used = {float(value) for value in UTILISATION.findall(output)}
    if used and used != {float(asked)}:
        shown = ", ".join(f"{value:g}" for value in sorted(used))
        raise SweepError(f"asked for {asked}% but the floorplan used {shown}%")
    return bool(used)


def read_run(folder, side):
    folder = Path(folder)
    flow = Metrics(folder / FLOW)
    utilisation = flow.number("utilisation", whole=True)
    status = flow.number("exit", whole=True)
    seconds = flow.number("seconds")
    try:
        output = (folder / OUTPUT).read_text(errors="replace")
    except OSError as error:
        raise SweepError(f"the flow's output cannot be read: {error}") from None
    logs = folder / "logs" / side.platform / side.nickname / "base"
    reports = folder / "reports" / side.platform / side.nickname / "base"
    try:
        floorplanned = used_utilisation(output, utilisation)
        step, error = failed_step(output) if status != 0 else (None, None)
    except SweepError as problem:
        raise SweepError(f"{folder}: {problem}") from None

    # stopped in a step: the figures of the steps before it, where the flow got that far
    if status != 0:
        core_area = drc = None
        if step != "2_1_floorplan" and (logs / "2_1_floorplan.json").exists():
            core_area = Metrics(logs / "2_1_floorplan.json").number("floorplan__design__core__area")
        if step != "5_2_route" and (logs / "5_2_route.json").exists():
            drc = Metrics(logs / "5_2_route.json").number("detailedroute__route__drc_errors", whole=True)
        return Row(utilisation, step, error, core_area, None, drc, seconds)

    # finished
    if not floorplanned:
        raise SweepError(f"{folder}: the flow finished but its output names no floorplan utilisation")
    report = logs / "6_report.json"
    core_area = Metrics(report).number("finish__design__core__area")
    placed = placed_area(report)
    placement = Metrics(logs / "3_5_place_dp.json").number("detailedplace__design__violations", whole=True)
    drc = Metrics(logs / "5_2_route.json").number("detailedroute__route__drc_errors", whole=True)
    if placement:
        step, error = "3_5_place_dp", f"{placement} placement violations"
    elif drc:
        step, error = "5_2_route", first_violation(reports / "5_route_drc.rpt")
    return Row(utilisation, step, error, core_area, placed, drc, seconds)


def densest(rows):
    clean = [row.utilisation for row in rows if row.clean]
    if not clean:
        raise SweepError("no setting placed and routed clean")
    return max(clean)


def failed_below(rows):
    top = densest(rows)
    return sorted(row.utilisation for row in rows if not row.clean and row.utilisation < top)


# tables and files

def _cell(value, digits=1):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.{digits}f}"
    return str(value).replace("|", "\\|")


def table(rows):
    below = set(failed_below(rows)) if any(row.clean for row in rows) else set()
    lines = ["| Utilisation asked (%) | Result | Core area (um2) | Placed cell area without fill (um2) "
             "| Detailed-route DRC | Flow wall time (s) | First error |",
             "|" + " --- |" * 7]
    for row in sorted(rows, key=lambda row: row.utilisation):
        result = "clean" if row.clean else f"failed in {row.step}"
        if row.utilisation in below:
            result += ", below the densest"
        values = (row.utilisation, result, _cell(row.core_area), _cell(row.placed_area), _cell(row.drc),
                  _cell(row.seconds, 0), _cell(row.error))
        lines.append("| " + " | ".join(str(value) for value in values) + " |")
    return lines


def verdict(result):
    text = f"The densest clean setting is {result.densest}%."
    if result.below:
        text += (" The sweep is not monotonic, because "
                 + ", ".join(f"{value}%" for value in result.below) + " failed below it.")
    return text


def side_table(result):
    lines = [f"<!-- Generated by {result.command} on {result.commit}; do not edit. -->", ""]
    lines += table(result.rows)
    try:
        lines += ["", verdict(result)]
    except SweepError as error:
        lines += ["", f"The sweep failed: {error}."]
    return "\n".join(lines) + "\n"


def include(result, command):
    side = SIDES[result.side]
    return (f"# Generated by {command} from the sweep `{result.command}` on {result.commit}; do not edit.\n"
            f"# The densest core utilisation of the {side.title} that placed and routed clean\n"
            f"export CORE_UTILIZATION = {result.densest}\n")


def report(results, command):
    lines = [f"<!-- Generated by {command} from the sweeps named below; do not edit. -->",
             "# Density sweep of the bus-multiplexer blocks", "",
             "Each block is built at its own densest core utilisation (`CORE_UTILIZATION`) that places and "
             "routes clean: the release 0.1 block on the eftrack platform and on the kit's, and the release "
             "0.2 block on the eftrack platform. The sweep runs the whole flow once per setting, with the "
             "detailed router's seed fixed by the block's configuration. A setting is clean when the flow "
             "finished, detailed placement had no violation and detailed routing ended with none. The "
             "densest clean setting is the greatest clean one. A failed setting below it is marked, since "
             "it shows that the result is not monotonic in the utilisation.", "",
             "The core area is the flow's at the finish, or at the floorplan for a run that stopped later "
             "than that. The placed cell area is the instance area at the finish less the fill cells, so it "
             "holds the netlist's cells, the taps and the buffers and tie cells that the flow added. It leaves "
             "out the fill cells at the eftrack platform's row ends, which the flow counts as fill and "
             "`make block-figures` counts with the placed cells. "
             "The wall time is that of the whole flow command."]
    for result in results:
        side = SIDES[result.side]
        lines += ["", f"## The {side.title}", "",
                  f"Run with `{result.command}` on {result.commit}, with the netlist of "
                  f"`python -m eftrack.block {side.block_options}`.", ""]
        lines += table(result.rows)
        lines += ["", verdict(result) + f" It is written to `{side.include}`."]
    return "\n".join(lines) + "\n"


def summary(result):
    return json.dumps({"side": result.side, "command": result.command, "commit": result.commit,
                       "rows": [dataclasses.asdict(row) for row in result.rows]}, indent=1) + "\n"


def read_summary(path):
    data = read_json(path)
    try:
        rows = [Row(**row) for row in data["rows"]]
        result = Result(data["side"], data["command"], data["commit"], rows)
    except (KeyError, TypeError) as error:
        raise SweepError(f"{path} is not a sweep summary: {error}") from None
    for row in rows:
        if (isinstance(row.utilisation, bool) or not isinstance(row.utilisation, int)
                or not isinstance(row.seconds, (int, float)) or not isinstance(row.step, (str, type(None)))):
            raise SweepError(f"{path} has a row it cannot read: {row}")
    if result.side not in SIDES or not rows:
        raise SweepError(f"{path} is not a sweep summary")
    return result


# command line

def sweep(side, utilisations, workers, cores, folder, flow_home=FLOW_HOME):
    def one(utilisation):
        started = time.monotonic()
        status = run(side, utilisation, folder / str(utilisation), cores, flow_home)
        print(f"{side.name} {utilisation}%: flow exit {status}, {time.monotonic() - started:.0f} s", flush=True)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(one, utilisations))
    return [read_run(folder / str(utilisation), side) for utilisation in utilisations]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("--side", choices=sorted(SIDES), help="sweep this side")
    parser.add_argument("--start", type=int, default=40, help="first utilisation (%%)")
    parser.add_argument("--stop", type=int, default=80, help="last utilisation (%%), included")
    parser.add_argument("--step", type=int, default=1)
    parser.add_argument("--workers", type=int, default=1, help="flow runs at a time")
    parser.add_argument("--cores", type=int, default=1, help="NUM_CORES of each flow run")
    parser.add_argument("--flow-home", default=FLOW_HOME)
    parser.add_argument("--write", action="store_true",
                        help="write the report and every side's include from the sides' summaries")
    options = parser.parse_args(argv)
    command = " ".join([PROGRAM] + list(argv))
    if bool(options.side) == options.write:
        parser.error("give either --side or --write")
    try:
        if options.write:
            return write(command)
        return sweep_side(options, command)
    except SweepError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1


def sweep_side(options, command):
    side = SIDES[options.side]
    if not 0 < options.start <= options.stop < 100 or options.step < 1:
        raise SweepError("the utilisations must rise from --start to --stop within 1 to 99 by a --step of 1 or more")
    if options.workers < 1 or options.cores < 1:
        raise SweepError("--workers and --cores must be 1 or more")
    if not (ROOT / side.netlist).exists():
        raise SweepError(f"{side.netlist} is missing; write it with python -m eftrack.block "
                         f"{side.block_options} -o {side.netlist}")

    folder = SWEEP / side.name
    try:
        revision = commit()
    except RevisionError as error:
        raise SweepError(str(error)) from None
    utilisations = list(range(options.start, options.stop + 1, options.step))
    rows = sweep(side, utilisations, options.workers, options.cores, folder, options.flow_home)
    result = Result(side.name, command, revision, rows)
    replace_file(folder / TABLE, side_table(result))
    replace_file(folder / SUMMARY, summary(result))
    print(side_table(result), end="")
    print(f"{PROGRAM}: densest clean setting of the {side.title}: {result.densest}%, wrote {folder / TABLE}")
    return 0


def write(command):
    results = [read_summary(SWEEP / name / SUMMARY) for name in SIDES]
    for name, result in zip(SIDES, results):
        if result.side != name:
            raise SweepError(f"the summary under {SWEEP / name} is of the side {result.side}")
    texts = {REPORT: report(results, command)}
    for result in results:
        texts[ROOT / SIDES[result.side].include] = include(result, command)
    for path, text in texts.items():
        replace_file(path, text)
        print(f"{PROGRAM}: wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
