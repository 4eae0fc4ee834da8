"""The cell list in cells/library.yaml, and which cells have their sources."""

from pathlib import Path

import yaml

from eftrack import ROOT

LIBRARY = ROOT / "cells" / "library.yaml"
ROW_KINDS = ("logic", "tap", "fill", "tiehi", "tielo")
# row cells with a function, which are characterised
CHARACTERISED = ("logic", "tiehi", "tielo")
RELEASES = ("0.1", "0.2", "0.3", "later")


class LibraryError(Exception):
    pass


def load(path=LIBRARY):
    path = Path(path)
    try:
        cells = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise LibraryError(f"cannot read {path}: {error}") from None
    if not isinstance(cells, dict) or not cells:
        raise LibraryError(f"{path} lists no cells")
    for name, entry in cells.items():
        if not name.startswith("eftrack_"):
            raise LibraryError(f"{path}: cell '{name}' does not start with eftrack_")
        if not isinstance(entry, dict) or entry.get("kind") not in ROW_KINDS + ("block",):
            raise LibraryError(f"{path}: cell '{name}' has no known kind")
        if entry.get("release") not in RELEASES:
            raise LibraryError(f"{path}: cell '{name}' has no known release")
        if entry.get("placed_by", "netlist") not in ("netlist", "flow"):
            raise LibraryError(f"{path}: cell '{name}' has placed_by '{entry['placed_by']}' (netlist or flow)")
        if "nearest" not in entry:
            raise LibraryError(f"{path}: cell '{name}' names no nearest kit cell (null for none)")
    return cells


def has_sources(name, folder=None):
    folder = Path(folder) if folder else ROOT / "cells"
    return (folder / f"{name}.cdl").is_file() and (folder / f"{name}.yaml").is_file()


def drawn(cells=None, folder=None):
    """Row cells whose schematic and placement exist, in library order."""
    cells = cells if cells is not None else load()
    return [name for name, entry in cells.items() if entry["kind"] in ROW_KINDS and has_sources(name, folder)]
