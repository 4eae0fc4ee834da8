"""Our KLayout decks, run in batch, and their report databases read back."""

import os
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from eftrack import ROOT
from eftrack import rules as kit_rules
from eftrack import template as row_template

DECKS = ROOT / "decks"
KLAYOUT = os.environ.get("KLAYOUT", "klayout")

# Every category a deck may write. Findings in an information category are reported and never fail a run.
CATEGORIES = {
    "template": {
        "boundary": "error",
        "height": "error",
        "width": "error",
        "rails": "error",
        "past_rails": "error",
        "well_edges": "error",
        "inner_edges": "error",
        "pins": "error",
        "labels": "error",
        "edges_per_cell": "information",
    },
}
FILES = {"template": "template.drc"}
LAYERS = {
    "template": [("prBoundary", "boundary"), ("Metal1", "drawing"), ("Metal1", "pin"), ("Metal1", "text"),
                 ("Via1", "drawing"), ("Metal2", "drawing"), ("Metal2", "pin"), ("NWell", "drawing"),
                 ("pSD", "drawing"), ("Activ", "drawing")],
}

# A deck run that takes longer than this has hung; the kit's library takes seconds.
TIME_LIMIT = 600


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    category: str
    cell: str
    message: str
    error: bool


@dataclass
class Report:
    deck: str
    cells: list
    findings: list = field(default_factory=list)
    seconds: float = 0.0

    @property
    def errors(self):
        return [finding for finding in self.findings if finding.error]

    def counts(self):
        counts = {category: 0 for category in CATEGORIES[self.deck]}
        for finding in self.findings:
            counts[finding.category] += 1
        return counts


def top_cells(files):
    names = []
    for path in files:
        if not Path(path).is_file():
            raise DeckError(f"layout is missing: {path}")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise DeckError(f"cannot read {path}: {error}") from None
        names += [cell.name for cell in layout.top_cells()]
    return names


def read(path, deck, cells):
    """Findings of a report database; fails on a missing report, a missing or unknown category or cell."""
    if deck not in CATEGORIES:
        raise DeckError(f"unknown deck '{deck}'")
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{deck} deck wrote no report ({path})")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise DeckError(f"cannot read the report {path}: {error}") from None

    known = CATEGORIES[deck]
    names = {}
    for category in database.each_category():
        name = category.name()
        if name not in known:
            raise DeckError(f"{path}: the {deck} deck has no category '{name}'")
        names[category.rdb_id()] = name
    missing = [name for name in known if name not in names.values()]
    if missing:
        raise DeckError(f"{path}: category {', '.join(missing)} is missing, so the deck did not finish")

    reported = {database.cell_by_id(entry.rdb_id()).name() for entry in database.each_cell()}
    unchecked = [name for name in cells if name not in reported]
    if unchecked:
        raise DeckError(f"{path}: cell(s) {', '.join(unchecked)} were not checked")
    extra = sorted(reported - set(cells))
    if extra:
        raise DeckError(f"{path}: cell(s) {', '.join(extra)} are not in the layouts given")

    findings = []
    for item in database.each_item():
        category = names.get(item.category_id())
        if category is None:
            raise DeckError(f"{path}: an item has no known category")
        texts = [value.string() for value in item.each_value() if value.is_string()]
        if len(texts) != 1:
            raise DeckError(f"{path}: a '{category}' item carries {len(texts)} messages, not one")
        cell = database.cell_by_id(item.cell_id()).name()
        findings.append(Finding(category, cell, texts[0], known[category] == "error"))
    return Report(deck, sorted(cells), findings)


def layer_argument(deck, layers=None):
    layers = layers or kit_rules.load_layers()
    entries = []
    for name, purpose in LAYERS[deck]:
        layer, datatype = layers(name, purpose)
        entries.append(f"{name}.{purpose}={layer}/{datatype}")
    return ",".join(entries)


def run(deck, files, report, variables, klayout=KLAYOUT, time_limit=TIME_LIMIT):
    """Run a deck in KLayout's batch mode on the files; a deck that cannot run raises DeckError."""
    files = [str(path) for path in files]
    if not files:
        raise DeckError(f"no layout given to the {deck} deck")
    if any("," in path for path in files):
        raise DeckError("a layout path holds a comma, which the deck's file list cannot carry")
    cells = top_cells(files)
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)

    command = [klayout, "-b", "-r", str(DECKS / FILES[deck]), "-rd", f"gds={','.join(files)}",
               "-rd", f"report={report}"]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    start = time.monotonic()
    try:
        finished = subprocess.run(command, capture_output=True, text=True, timeout=time_limit)
    except FileNotFoundError:
        raise DeckError(f"cannot start KLayout ('{klayout}')") from None
    except subprocess.TimeoutExpired:
        raise DeckError(f"the {deck} deck did not finish within {time_limit} s") from None
    seconds = time.monotonic() - start
    if finished.returncode != 0:
        lines = [line for line in (finished.stderr + finished.stdout).splitlines() if line.strip()]
        detail = next((line for line in lines if "deck:" in line), lines[0] if lines else "no message")
        raise DeckError(f"the {deck} deck stopped with exit code {finished.returncode}: {detail.strip()[:400]}")
    result = read(report, deck, cells)
    result.seconds = seconds
    return result


def template(files, report, template_path=row_template.DEFAULT, keys_path=row_template.KEYS_FILE, **options):
    variables = {"template": Path(template_path), "keys": Path(keys_path), "layers": layer_argument("template")}
    return run("template", files, report, variables, **options)
