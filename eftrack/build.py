"""Build every drawn cell from source, and its views, under build/."""

import argparse
import sys
from pathlib import Path

from eftrack import ROOT
from eftrack import library
from eftrack.layout import cell
from eftrack.views import lef


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eftrack.build")
    parser.add_argument("--out", default=str(ROOT / "build"), help="build folder")
    parser.add_argument("--folder", default=str(ROOT / "cells"),
                        help="folder of the schematics and placements (default cells/)")
    parser.add_argument("cells", nargs="*", help="cells to build (default: every drawn cell)")
    options = parser.parse_args(argv)
    out = Path(options.out)

    folder = Path(options.folder)
    if folder.resolve() == (ROOT / "cells").resolve():
        cells = library.load()
    else:
        # study options are no library cells, so they take the kind of a logic cell
        cells = {path.stem: {"kind": "logic"} for path in sorted(folder.glob("*.yaml"))}
    names = options.cells or library.drawn(cells, folder)
    unknown = [name for name in names if name not in cells]
    if unknown:
        parser.error(f"not in cells/library.yaml: {', '.join(unknown)}")

    context = cell.Context.load()
    for name in names:
        path, drawn = cell.write(name, out / "gds", context, folder)
        print(f"{name}: {drawn.width:.2f} x {drawn.height:.2f} um -> {path}")

    lef_folder = out / "lef"
    lef_folder.mkdir(parents=True, exist_ok=True)
    kinds = [(name, cells[name]["kind"]) for name in names]
    (lef_folder / "eftrack.lef").write_text(
        lef.library(kinds, out / "gds", folder, context.template, context.layers))
    (lef_folder / "eftrack_site.lef").write_text(lef.site(context.template))
    print(f"LEF -> {lef_folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
