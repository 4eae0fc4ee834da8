"""Placement search: draw placements from a search space, build each, and keep the best that builds.

A search space is a YAML file with the cell's name, a count, a seed, optionally the schematic of a form that is not
the cell's own (a path from the project's root), and a placement in which any value may be a choice:

    {choose: [a, b, c]}          one of the listed values; null leaves the key (or the list item) out
    {range: [first, last, step]} one of first, first + step, ... up to last

Draws are made in the file's order from one random generator seeded with the seed, so a space, its count and
its seed always give the same draws, however many workers build them. A draw that builds is one that the cell
builder draws whole: placed, routed, with every pin grown to its landings and every check of the builder met.
Of those, the search keeps the one with the least Metal2 area (the block routes over the cell in Metal2), then
the least Metal1 area, then the earliest draw. It writes that placement with a first line that names the search.

    python -m eftrack.layout.search cells/search/eftrack_mux2_1.yaml -o build/placements
"""

import argparse
import collections
import multiprocessing
import random
import re
import sys
from pathlib import Path

import yaml

from eftrack import ROOT
from eftrack import netlist
from eftrack.layout import cell

CELLS = ROOT / "cells"
COMMAND = "python -m eftrack.layout.search"


class SearchError(Exception):
    pass


def read_space(path):
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"search space is missing: {path}")
    try:
        space = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise SearchError(f"cannot parse {path}: {error}") from None
    if not isinstance(space, dict):
        raise SearchError(f"{path}: a search space is a mapping")
    unknown = sorted(set(space) - {"cell", "count", "seed", "placement", "schematic"})
    missing = [key for key in ("cell", "count", "seed", "placement") if key not in space]
    if unknown or missing:
        raise SearchError(f"{path}: " + "; ".join(
            ([f"unknown key(s) {', '.join(unknown)}"] if unknown else []) +
            ([f"missing {', '.join(missing)}"] if missing else [])))
    if not isinstance(space["cell"], str) or not space["cell"]:
        raise SearchError(f"{path}: cell must be a cell name")
    for key in ("count", "seed"):
        if not isinstance(space[key], int) or isinstance(space[key], bool) or space[key] < (1 if key == "count" else 0):
            raise SearchError(f"{path}: {key} must be a whole number" + (" of 1 or more" if key == "count" else ""))
    if "schematic" in space and not (isinstance(space["schematic"], str) and (ROOT / space["schematic"]).is_file()):
        raise SearchError(f"{path}: schematic must name a CDL file of the project")
    if not isinstance(space["placement"], dict):
        raise SearchError(f"{path}: placement must be a mapping")
    check_choices(space["placement"], f"{path}: placement")
    space["path"] = path
    return space


def is_choice(value):
    return isinstance(value, dict) and bool(set(value) & {"choose", "range"})


def range_values(spec, where):
    if not isinstance(spec, list) or len(spec) != 3 or \
            not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in spec):
        raise SearchError(f"{where}: range is [first, last, step]")
    first, last, step = spec
    if step <= 0 or last < first:
        raise SearchError(f"{where}: range needs a step above 0 and last no less than first")
    count = int(round((last - first) / step)) + 1
    if abs(first + (count - 1) * step - last) > 1e-9:
        raise SearchError(f"{where}: range's last value is not a whole number of steps from its first")
    return [round(first + k * step, 6) for k in range(count)]


def check_choices(value, where):
    if is_choice(value):
        if len(value) != 1:
            raise SearchError(f"{where}: a choice has one key, choose or range")
        if "choose" in value:
            if not isinstance(value["choose"], list) or not value["choose"]:
                raise SearchError(f"{where}: choose needs a list of at least one value")
            for index, item in enumerate(value["choose"]):
                check_choices(item, f"{where}.choose[{index}]")
        else:
            range_values(value["range"], where)
    elif isinstance(value, dict):
        for key, item in value.items():
            check_choices(item, f"{where}.{key}")
    elif isinstance(value, list):
        for index, item in enumerate(value):
            check_choices(item, f"{where}[{index}]")


_OMIT = object()


def draw(value, rng):
    """One placement from the space: every choice resolved, in the file's order."""
    if is_choice(value):
        options = value["choose"] if "choose" in value else range_values(value["range"], "range")
        picked = options[rng.randrange(len(options))]
        return _OMIT if picked is None else draw(picked, rng)
    if isinstance(value, dict):
        drawn = {}
        for key, item in value.items():
            item = draw(item, rng)
            if item is not _OMIT:
                drawn[key] = item
        return drawn
    if isinstance(value, list):
        return [item for item in (draw(item, rng) for item in value) if item is not _OMIT]
    return value


def draws(space):
    rng = random.Random(space["seed"])
    return [draw(space["placement"], rng) for _ in range(space["count"])]


def area(drawn, layer):
    """Area of the union of a layer's shapes, in um2."""
    import klayout.db as db
    region = db.Region()
    for shape in drawn.shapes:
        if shape.layer == layer:
            region.insert(db.Box(*(round(v * 1000) for v in shape.box)))
    return region.merged().area() / 1e6


def failure_kind(message):
    """A short kind for a builder's refusal, for the search's summary."""
    for kind, pattern in (("unroutable", r"unroutable|Unroutable"), ("pin landing", r"finds no \d+ clear on-grid"),
                          ("poly", r"poly|Gat\.b"), ("column spacing", r"closer than|space"),
                          ("side", r"of a side|outside the channel"), ("connectivity", r"open|short|joined|touch")):
        if re.search(pattern, message):
            return kind
    return "other"


_CONTEXT = None


def _evaluate(job):
    global _CONTEXT
    index, name, placement, schematic_path = job
    if _CONTEXT is None:
        _CONTEXT = cell.Context.load()
    schematic = netlist.read(schematic_path)
    try:
        drawn = cell.Builder(name, placement, _CONTEXT, schematic).build()
    except (cell.CellError, KeyError, TypeError, ValueError) as error:
        return index, None, f"{type(error).__name__}: {error}" if not isinstance(error, cell.CellError) else str(error)
    except Exception as error:  # a primitive's refusal (off grid, too narrow) is a draw that does not build
        return index, None, f"{type(error).__name__}: {error}"
    return index, (round(area(drawn, "Metal2"), 6), round(area(drawn, "Metal1"), 6)), None


def pick(results):
    """The best of (index, score) pairs: least Metal2, then Metal1 area, then the earliest draw."""
    built = [(score, index) for index, score in results if score is not None]
    if not built:
        return None
    score, index = min(built)
    return index, score


def header(space, index, built):
    path = Path(space["path"]).resolve()
    shown = path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()
    return (f"# Generated by {COMMAND} {shown}; do not edit.\n"
            f"# {space['cell']} placement: draw {index} of {space['count']} (seed {space['seed']}), "
            f"the least Metal2 then Metal1 area of the {built} draws that built\n")


PICKED = re.compile(r"^# Generated by python -m eftrack\.layout\.search (\S+); do not edit\.\n"
                    r"# (\S+) placement: draw (\d+) of (\d+) \(seed (\d+)\)")


def picked(path):
    """The space, cell, draw, count and seed that a committed placement names in its first two lines."""
    text = Path(path).read_text()
    match = PICKED.match(text)
    if not match:
        raise SearchError(f"{path}: the first two lines do not name the search that picked it")
    space, name, index, count, seed = match.groups()
    return {"space": space, "cell": name, "draw": int(index), "count": int(count), "seed": int(seed)}


def search(space, workers=1, cells_folder=CELLS):
    name = space["cell"]
    # a form with no cell of its own names its schematic; the builder takes only its ports from it
    schematic_path = ROOT / space["schematic"] if "schematic" in space else Path(cells_folder) / f"{name}.cdl"
    if not schematic_path.is_file():
        raise SearchError(f"{space['path']}: schematic is missing: {schematic_path}")
    placements = draws(space)
    jobs = [(index, name, placement, str(schematic_path)) for index, placement in enumerate(placements)]
    if workers > 1:
        with multiprocessing.Pool(workers) as pool:
            results = pool.map(_evaluate, jobs, chunksize=16)
    else:
        results = [_evaluate(job) for job in jobs]
    failures = collections.Counter(failure_kind(message) for _, score, message in results if score is None)
    best = pick([(index, score) for index, score, _ in results])
    built = sum(1 for _, score, _ in results if score is not None)
    return placements, best, built, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("spaces", nargs="+", help="search space files")
    parser.add_argument("-o", "--out", required=True, help="folder for the picked placements")
    parser.add_argument("--workers", type=int, default=1, help="processes that build draws (the pick is the same)")
    options = parser.parse_args(argv)
    if options.workers < 1:
        parser.error("--workers must be 1 or more")
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    status = 0
    for path in options.spaces:
        try:
            space = read_space(path)
            placements, best, built, failures = search(space, options.workers)
        except SearchError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        summary = ", ".join(f"{kind} {count}" for kind, count in sorted(failures.items()))
        if best is None:
            print(f"error: {space['cell']}: none of {space['count']} draws built ({summary})", file=sys.stderr)
            status = 1
            continue
        index, (metal2, metal1) = best
        target = out / f"{space['cell']}.yaml"
        target.write_text(header(space, index, built) +
                          yaml.safe_dump(placements[index], sort_keys=False, default_flow_style=None, width=110))
        print(f"{space['cell']}: {built} of {space['count']} draws built; refused: {summary or 'none'}; "
              f"picked draw {index} (Metal2 {metal2:.4f} um2, Metal1 {metal1:.4f} um2) -> {target}")
    return status


if __name__ == "__main__":
    sys.exit(main())
