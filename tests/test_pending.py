import re
import tomllib

from eftrack import ROOT, library
from eftrack.views import libparse

PENDING = ROOT / "signoff" / "pending"


def rows():
    found = {}
    for line in PENDING.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        assert reason.strip(), f"pending row '{key}' gives no reason"
        assert key not in found, f"pending row '{key}' appears twice"
        found[key] = reason.strip()
    return found


def test_every_cell_is_drawn_or_pending():
    cells = library.load()
    pending = rows()
    for name in cells:
        drawn = library.has_sources(name)
        listed = f"spec:cell:{name}" in pending
        assert drawn != listed, f"{name}: drawn={drawn}, pending row={listed}"


def test_release_one_configuration_holds_the_drawn_release_one_cells():
    config = tomllib.loads((ROOT / "signoff" / "central.toml").read_text())
    cells = library.load()
    drawn = [name for name in library.drawn(cells) if cells[name]["release"] == "0.1"]
    assert config["library"]["cells"] == drawn


def test_goal_rows_name_undrawn_cells():
    for key in rows():
        goal = re.fullmatch(r"central:goals:(eftrack_\w+)\.area_um2", key)
        if goal:
            assert not library.has_sources(goal.group(1)), f"{key}: the cell is drawn, so the row must go"


def test_library_configuration_holds_every_drawn_cell():
    config = tomllib.loads((ROOT / "signoff" / "eftrack.toml").read_text())
    assert config["library"]["cells"] == library.drawn(library.load())


def test_library_goal_rows_name_undrawn_cells():
    for key in rows():
        goal = re.fullmatch(r"eftrack:goals:(eftrack_\w+)\.area_um2", key)
        if goal:
            assert not library.has_sources(goal.group(1)), f"{key}: the cell is drawn, so the row must go"
            assert f"spec:cell:{goal.group(1)}" in rows(), f"{key}: the cell has no spec:cell row"


def test_every_liberty_cell_that_central_leaves_out_is_in_the_library_sign_off():
    # stands in for central's liberty listed check (its pending row): one Liberty per corner serves both
    central = tomllib.loads((ROOT / "signoff" / "central.toml").read_text())["library"]["cells"]
    whole = tomllib.loads((ROOT / "signoff" / "eftrack.toml").read_text())["library"]["cells"]
    cells = library.load()
    for path in sorted((ROOT / "lib").glob("*.lib")):
        names = [cell.name for cell in libparse.read(path).children("cell")]
        assert names, f"{path} holds no cell"
        for name in names:
            assert name in whole, f"{path}: {name} is in no sign-off list"
            if name not in central:
                assert cells[name]["release"] != "0.1", f"{path}: {name} of release 0.1 is missing from central"
