"""The template deck over the kit's library, written up as a short Markdown report."""

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

from eftrack import ROOT, RevisionError, commit, replace_file
from eftrack import decks
from eftrack import rules as kit_rules
from eftrack import template as row_template

PROGRAM = "python -m eftrack.decks.study"
KIT = "ihp-sg13g2"
TEMPLATE = ROOT / "template" / "sg13g2_stdcell.yaml"
REPORT = ROOT / "build" / "decks" / "kit_template.lyrdb"
OUTPUT = ROOT / "build" / "reports" / "kit_template.md"
EXAMPLES = 3
EDGE_LAYERS = (("NWell", "nwell_bottom", "nwell_top"), ("pSD", "psd_bottom", "psd_top"))
EDGES = re.compile(r"(\w+) at the left side from (.+) um, at the right side from (.+) um")
# the kinds of finding in the checks that have more than one
KINDS = {
    "pins": (("no bar", re.compile(r"pin shape .* has no bar ")),
             ("bar off a Metal1 track", re.compile(r"horizontal bar .* off the nearest Metal1 track ")),
             ("bar off a Metal2 column", re.compile(r"vertical bar .* off the nearest Metal2 column ")),
             ("vertices off the pin grid", re.compile(r"pin shape .* vertices off the .* pin grid")),
             ("pin on Metal2", re.compile(r"pin shape .* is on Metal2, "))),
    "past_rails": (("past the bottom rail", re.compile(r"Metal1 at .* past the bottom rail's outer edge ")),
                   ("past the top rail", re.compile(r"Metal1 at .* past the top rail's outer edge "))),
    "inner_edges": tuple((f"{layer} {kind}", re.compile(rf"{layer} {kind} around .* meets no side"))
                         for layer in ("NWell", "pSD") for kind in ("hole", "island")),
    "labels": (("label on no pin shape", re.compile(r"label .* lies on no Metal1 pin shape")),
               ("pin shape not all on Metal1", re.compile(r"label .* lies on a pin shape that is not all on Metal1 ")),
               ("two names on one net", re.compile(r"labels .* lie on pins of one net ")),
               ("pin shape of no named net", re.compile(r"pin shape at .* lies on no net that a label names"))),
}


class StudyError(Exception):
    pass


def default_run():
    """The command, commit and core count of this run, for the report's wall time."""
    try:
        revision = commit()
    except RevisionError as error:
        raise StudyError(f"{error}; give the run with --run") from None
    cores = os.cpu_count()
    if not cores:
        raise StudyError("cannot count the cores; give the run with --run")
    return f"{PROGRAM} on {revision}, {cores} cores"


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def _cell(text):
    return str(text).replace("|", "\\|")


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(" --- " for _ in header) + "|"]
    lines += ["| " + " | ".join(_cell(value) for value in row) + " |" for row in rows]
    return lines


def edge_summary(report, template):
    """Per layer left to each cell: how many cells meet their sides at each distinct pair of spans."""
    per_cell = [layer for layer, bottom, _ in EDGE_LAYERS if template.values[bottom] == row_template.PER_CELL]
    spans = {layer: Counter() for layer in per_cell}
    first = {}
    for finding in report.findings:
        if finding.category != "edges_per_cell":
            continue
        match = EDGES.fullmatch(finding.message)
        if not match or match.group(1) not in spans:
            raise StudyError(f"cannot read the edges_per_cell finding of {finding.cell}: {finding.message!r}")
        key = (match.group(1), match.group(2), match.group(3))
        spans[key[0]][key[1:]] += 1
        first.setdefault(key, finding.cell)
    for layer, counts in spans.items():
        if sum(counts.values()) != len(report.cells):
            raise StudyError(f"the deck reported {layer} edges for {sum(counts.values())} of {len(report.cells)} cells")
    rows = []
    for layer in per_cell:
        for (left, right), count in sorted(spans[layer].items(), key=lambda entry: (-entry[1], entry[0])):
            rows.append((layer, left, right, count, first[(layer, left, right)]))
    return per_cell, rows


def kind_of(finding):
    kinds = [kind for kind, pattern in KINDS[finding.category] if pattern.match(finding.message)]
    if len(kinds) != 1:
        raise StudyError(f"cannot tell the kind of the {finding.category} finding of {finding.cell}: "
                         f"{finding.message!r}")
    return kinds[0]


def finding_kinds(report, category):
    """A check's findings counted by kind; a message of no known kind stops the study."""
    known = KINDS[category]
    counts = Counter({kind: 0 for kind, _ in known})
    cells = {kind: set() for kind, _ in known}
    for finding in report.findings:
        if finding.category != category:
            continue
        kind = kind_of(finding)
        counts[kind] += 1
        cells[kind].add(finding.cell)
    return [(kind, len(cells[kind]), counts[kind]) for kind, _ in known]


def examples(category, findings):
    """For a check with kinds the first finding of each kind, for any other up to EXAMPLES from different cells."""
    ordered = sorted(findings, key=lambda finding: (finding.cell, finding.message))
    if category in KINDS:
        first = {}
        for finding in ordered:
            first.setdefault(kind_of(finding), finding)
        return [(kind, first[kind].cell, first[kind].message) for kind, _ in KINDS[category] if kind in first]
    picked, cells = [], set()
    for finding in ordered:
        if finding.cell not in cells and len(picked) < EXAMPLES:
            picked.append((finding.cell, finding.message))
            cells.add(finding.cell)
    return picked


def write(report, template, gds, run, kit=True):
    counts = report.counts()
    kinds = decks.CATEGORIES["template"]
    by_category = {category: [] for category in kinds}
    for finding in report.findings:
        by_category[finding.category].append(finding)
    per_cell, edge_rows = edge_summary(report, template)
    names = ", ".join(f"`{Path(path).name}`" for path in gds)

    lines = [f"<!-- Generated by {PROGRAM} from the template deck's report on {names}; do not edit. -->",
             "# The kit's cells under the template deck", ""]
    where = "the kit's standard-cell library" if kit else "the layout"
    text = (f"The template deck (`decks/template.drc`) was run over {where}, {names} with {len(report.cells)} "
            f"cells, against the row template `{_shown(template.path)}`.")
    if Path(template.path).resolve() == TEMPLATE.resolve():
        text += " That template is read out of the kit's own LEF and GDS by `python -m eftrack.kit_template`."
    if kit:
        text += (" The kit's cells were not drawn to our row rules, so the findings are reported, not required "
                 "to be zero. They show where the deck's checks and the kit's drawing part ways.")
    else:
        text += " The findings are reported, not required to be zero."
    lines.append(text)
    lines += ["", "## Findings", ""]
    rows = [(category, kinds[category], len({finding.cell for finding in by_category[category]}), counts[category])
            for category in kinds]
    lines += _table(("Check", "Kind", "Cells with findings", "Findings"), rows)
    lines += ["", f"The checks of the error kind found {len(report.errors)} findings in all, and the information "
                  f"check found {len(report.findings) - len(report.errors)}."]

    for category in KINDS:
        if by_category[category]:
            lines += ["", f"The {category} findings fall into these kinds.", ""]
            lines += _table(("Kind", "Cells", "Findings"), finding_kinds(report, category))

    shown = [category for category in kinds if by_category[category]]
    if shown:
        lines += ["", "## Examples", "",
                  f"A check with kinds shows the first finding of each kind, and any other check up to {EXAMPLES} "
                  f"findings, each from a different cell."]
        for category in shown:
            lines += ["", f"### {category}", ""]
            header = ("Kind", "Cell", "Message") if category in KINDS else ("Cell", "Message")
            lines += _table(header, examples(category, by_category[category]))

    lines += ["", "## NWell and pSD edges", ""]
    for layer, bottom, top in EDGE_LAYERS:
        if layer not in per_cell:
            lines.append(f"The template places {layer} from {template.values[bottom]} to {template.values[top]} um "
                         f"at both sides, so the deck checks it at the sides under well_edges and inside the "
                         f"cell under inner_edges.")
    if per_cell:
        lines.append("")
        lines.append(f"The template leaves {' and '.join(per_cell)} to each cell, so no edge of it inside a cell "
                     f"is judged. The deck reports where each cell meets its sides, and the cells fall into these "
                     f"groups.")
        lines += [""] + _table(("Layer", "Left side (um)", "Right side (um)", "Cells", "For example"), edge_rows)

    lines += ["", "## Wall time", "",
              f"The deck took {report.seconds:.1f} s of wall time over the {len(report.cells)} cells, "
              f"from the start of KLayout to its exit.", ""]
    lines += _table(("Run", "Cells", "Wall time (s)"), [(run, len(report.cells), f"{report.seconds:.1f}")])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("-o", "--output", default=str(OUTPUT))
    parser.add_argument("--template", default=str(TEMPLATE))
    parser.add_argument("--report", default=str(REPORT), help="report database of the deck")
    parser.add_argument("--gds", nargs="+", help="layouts (default: the kit's cell GDS)")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--run", help="the run that measured the wall time (default: command, commit and cores)")
    options = parser.parse_args(argv)
    try:
        run = options.run or default_run()
        gds = options.gds or [kit_rules.kit_file(options.kit, "cell_gds")]
        template = row_template.load(options.template)
        report = decks.template(gds, options.report, options.template)
        text = write(report, template, gds, run, kit=not options.gds)
    except (decks.DeckError, kit_rules.RuleError, row_template.TemplateError, StudyError) as error:
        print(f"{PROGRAM}: cannot run: {error}", file=sys.stderr)
        return 1
    replace_file(options.output, text)
    print(f"{PROGRAM}: {len(report.cells)} cells, " +
          ", ".join(f"{category} {count}" for category, count in report.counts().items()) +
          f", {report.seconds:.1f} s, wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
