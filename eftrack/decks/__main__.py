"""Command line of our decks: python -m eftrack.decks DECK [options] GDS..."""

import argparse
import sys
from pathlib import Path

from eftrack import ROOT
from eftrack import decks
from eftrack import template as row_template


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eftrack.decks")
    parser.add_argument("deck", choices=sorted(decks.CATEGORIES))
    parser.add_argument("gds", nargs="+", help="layouts or folders of them; every top cell is checked")
    parser.add_argument("--template", default=str(row_template.DEFAULT))
    parser.add_argument("--report", help="report database (default: build/decks/DECK.lyrdb)")
    parser.add_argument("--information", action="store_true", help="print information findings too")
    options = parser.parse_args(argv)
    report = Path(options.report or ROOT / "build" / "decks" / f"{options.deck}.lyrdb")

    files = []
    for path in map(Path, options.gds):
        files += sorted(path.glob("*.gds")) if path.is_dir() else [path]
    try:
        result = decks.template(files, report, options.template)
    except decks.DeckError as error:
        print(f"{options.deck} deck: cannot run: {error}", file=sys.stderr)
        return 1

    for finding in result.findings:
        if finding.error or options.information:
            print(f"{finding.category}: {finding.cell}: {finding.message}")
    counts = ", ".join(f"{category} {count}" for category, count in result.counts().items())
    verdict = "clean" if not result.errors else f"{len(result.errors)} error(s)"
    print(f"{options.deck} deck: {len(result.cells)} cells, {verdict} ({counts}), {result.seconds:.1f} s, "
          f"report {report}")
    return 1 if result.errors else 0


if __name__ == "__main__":
    sys.exit(main())
