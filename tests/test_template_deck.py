import re
import shutil
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from conftest import CASES
from eftrack import ROOT, decks, library
from eftrack import rules as kit_rules
from eftrack import template as row_template
from eftrack.layout import cell

sys.path.insert(0, str(Path(__file__).parent))
import past_limit  # noqa: E402

FAKES = CASES / "decks"
ERRORS = [name for name, kind in decks.CATEGORIES["template"].items() if kind == "error"]


@pytest.fixture(scope="module")
def gds(tmp_path_factory, context):
    folder = tmp_path_factory.mktemp("gds")
    for name in library.drawn():
        cell.write(name, folder, context)
    return folder


def run(tmp_path, files, template=row_template.DEFAULT, **options):
    return decks.template(files, tmp_path / "template.lyrdb", template, **options)


def test_deck_is_clean_on_every_cell(tmp_path, gds):
    files = sorted(gds.glob("*.gds"))
    report = run(tmp_path, files)
    assert report.cells == sorted(library.drawn())
    assert report.findings == []


# one grid step past each limit, on each side: exactly the named check fires

@pytest.fixture(scope="module")
def past_limit_report(tmp_path_factory, gds):
    folder = tmp_path_factory.mktemp("past_limit")
    files = [past_limit.apply(case, gds / f"{past_limit.CASES[case][0]}.gds", folder / f"{case}.gds", rename=case)
             for case in past_limit.CASES]
    return decks.template(files, folder / "template.lyrdb")


@pytest.mark.parametrize("case", sorted(past_limit.CASES))
def test_case_past_the_limit_fails_its_own_check(past_limit_report, case):
    found = [finding for finding in past_limit_report.findings if finding.cell == case]
    assert found and all(finding.error for finding in found)
    assert {finding.category for finding in found} == {past_limit.CASES[case][1]}


def test_case_keeps_the_cell_name_for_sign_off(tmp_path, gds):
    out = past_limit.apply("height_tall", gds / "eftrack_inv_1.gds", tmp_path / "tall.gds")
    assert decks.top_cells([out]) == ["eftrack_inv_1"]


def test_faults_are_the_ten_limit_cases():
    checks = [past_limit.CASES[case][1] for case in past_limit.FAULTS]
    assert sorted(checks) == sorted(2 * ["height", "width", "rails", "well_edges", "pins"])
    steps = {}
    for case in past_limit.FAULTS:
        _, check, _, step = past_limit.CASES[case]
        steps.setdefault(check, set()).add(step)
    assert all(found == {-1, 1} for found in steps.values())


def test_measured_values_in_the_messages(past_limit_report):
    messages = {finding.cell: finding.message for finding in past_limit_report.findings}
    assert "-0.130 to 0.135 um) is 0.265 um wide" in messages["rail_wide"]
    assert "0.0025 um above the edge" in messages["rail_wide"]
    assert "0.0025 um below the edge" in messages["rail_narrow"]
    assert "cell is 3.365 um high, the template's height is 3.360 um" in messages["height_tall"]
    assert "centred at 1.2550 um, 0.0050 um off the nearest Metal1 track (1.260 um)" in messages["pin_down"]
    assert "NWell outside the template's band (1.320 to 3.400 um) at a side, y = 1.315 to 1.320 um" \
        in messages["nwell_low"]


WELLS = {(31, 0): (0, 1320, 1440, 3400), (14, 0): (0, 1320, 1440, 3400)}


def synthetic_cell(path, pins, name="bare", metal=(), wells=None, metal2_pins=()):
    """A bare three-site cell on the template, with the given pin boxes and further Metal1 (dbu)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 1440, 3360))
    for layer, box in (WELLS if wells is None else wells).items():
        top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    for layer in ((8, 0), (8, 2)):
        for y in (0, 3360):
            top.shapes(layout.layer(*layer)).insert(db.Box(0, y - 130, 1440, y + 130))
        for box in pins:
            top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    for box in metal:
        top.shapes(layout.layer(8, 0)).insert(db.Box(*box))
    for box in metal2_pins:
        for layer in ((10, 0), (10, 2)):
            top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    layout.write(str(path))
    return path


# Bare cells: an NWell that runs on past both sides, a cell with no pSD, a pin on Metal2, pins just off a column or track on each side, bars just too short or narrow, and full-width
# Metal1 strips beside both rails, a nearer and a farther one on each side of each edge, which must not be
# taken for the rail.
STRIPS = [(0, y, 1440, y + 50) for y in (200, 330, -300, -450, 3110, 2980, 3540, 3690)]
BARE = {
    "clean": ([(1095, 340, 1305, 3020), (95, 1575, 865, 1785), (270, 1155, 690, 1365)], (), None),
    "overhang": ([], (), None),
    "no_psd": ([], (), "pSD missing from the template's band (1.320 to 3.400 um) at a side, y = 1.320 to 3.400 um"),
    "right": ([(1100, 340, 1310, 3020)], (), "0.0050 um off the nearest Metal2 column (1.200 um)"),
    "left": ([(1090, 340, 1300, 3020)], (), "0.0050 um off the nearest Metal2 column (1.200 um)"),
    "above": ([(95, 1580, 865, 1790)], (), "0.0050 um off the nearest Metal1 track (1.680 um)"),
    "below": ([(95, 1570, 865, 1780)], (), "0.0050 um off the nearest Metal1 track (1.680 um)"),
    "short": ([(270, 1155, 685, 1365)], (), "has no bar at least 0.210 um across and twice as long"),
    "narrow": ([(270, 1155, 690, 1360)], (), "has no bar at least 0.210 um across and twice as long"),
    "strips": ([], STRIPS, None),
    "metal2_pin": ([], (), "pin shape at x = 1.095 to 1.305, y = 0.340 to 3.020 um is on Metal2"),
    "touching": ([], [(0, 130, 1440, 180)], "the bottom rail (y = -0.130 to 0.180 um) is 0.310 um wide"),
    "top_touching": ([], [(0, 3180, 1440, 3230)], "the top rail (y = 3.180 to 3.490 um) is 0.310 um wide"),
}


@pytest.fixture(scope="module")
def bare_report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bare")
    wells = {"overhang": {(31, 0): (-240, 1320, 1680, 3400), (14, 0): WELLS[(14, 0)]},
             "no_psd": {(31, 0): WELLS[(31, 0)]}}
    files = [synthetic_cell(folder / f"{name}.gds", pins, name, metal, wells.get(name),
                            [(1095, 340, 1305, 3020)] if name == "metal2_pin" else ())
             for name, (pins, metal, _) in BARE.items()]
    return decks.template(files, folder / "template.lyrdb")


@pytest.mark.parametrize("name", sorted(BARE))
def test_bare_cells(bare_report, name):
    found = [finding.message for finding in bare_report.findings if finding.cell == name]
    expected = BARE[name][2]
    assert found == [] if expected is None else (len(found) == 1 and expected in found[0]), found


# the template as the deck reads it

def template_variant(tmp_path, key, value):
    lines = []
    for line in row_template.DEFAULT.read_text().splitlines():
        lines.append(f"{key}: {value}" if line.startswith(f"{key}:") else line)
    path = tmp_path / "variant.yaml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("template, message", [
    (CASES / "template_missing_key.yaml", "missing key(s) rail_width"),
    (CASES / "template_misspelt_key.yaml", "unknown key(s) rail_widht"),
    (CASES / "template_repeated_key.yaml", "'rail_width' appears twice"),
    (CASES / "template_garbled.yaml", "cannot parse"),
    (CASES / "template_non_numeric.yaml", "'rail_width' must be a length, not \"wide\""),
    (CASES / "template_none.yaml", "file is missing"),
])
def test_deck_stops_on_a_wrong_template(tmp_path, gds, template, message):
    with pytest.raises(decks.DeckError, match="exit code 1") as error:
        run(tmp_path, [gds / "eftrack_inv_1.gds"], template)
    assert message in str(error.value)
    assert not (tmp_path / "template.lyrdb").exists()


@pytest.mark.parametrize("key, value, message", [
    ("gate_track", "3.5", "'gate_track' must be a track or per_cell"),
    ("rail_width", "per_cell", "'rail_width' must be a length, not \"per_cell\""),
    ("site", "per_cell", "'site' must be a name"),
    ("height", "-3.36", "'height' must be a length"),
    ("nwell_bottom", "per_cell", "nwell_bottom and nwell_top must both be values or both be per_cell"),
    ("height", "3.3605", "off the 0.001 um database grid"),
])
def test_deck_stops_on_a_wrong_value(tmp_path, gds, key, value, message):
    with pytest.raises(decks.DeckError) as error:
        run(tmp_path, [gds / "eftrack_inv_1.gds"], template_variant(tmp_path, key, value))
    assert message in str(error.value)


def test_per_cell_edges_are_reported_as_information(tmp_path, gds):
    path = template_variant(tmp_path, "nwell_bottom", "per_cell")
    text = path.read_text().replace("nwell_top: 3.40", "nwell_top: per_cell")
    path.write_text(text)
    report = run(tmp_path, [gds / "eftrack_inv_1.gds"], path)
    assert report.errors == []
    assert [finding.message for finding in report.findings] == [
        "NWell at the left side from 1.320 to 3.400 um, at the right side from 1.320 to 3.400 um"]


# running a deck and reading its report

def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="layout is missing"):
        run(tmp_path, [tmp_path / "none.gds"])


def test_a_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(decks.DeckError, match="cannot read"):
        run(tmp_path, [garbled])


@pytest.mark.parametrize("fake, message", [
    ("klayout_exit_3.sh", "exit code 3"),
    ("klayout_no_report.sh", "wrote no report"),
])
def test_a_deck_that_does_not_finish_fails(tmp_path, gds, fake, message):
    with pytest.raises(decks.DeckError, match=message):
        run(tmp_path, [gds / "eftrack_inv_1.gds"], klayout=str(FAKES / fake))


def test_a_deck_that_hangs_fails(tmp_path, gds):
    with pytest.raises(decks.DeckError, match="did not finish within 1 s"):
        run(tmp_path, [gds / "eftrack_inv_1.gds"], klayout=str(FAKES / "klayout_hangs.sh"), time_limit=1)


def test_klayout_missing_fails(tmp_path, gds):
    with pytest.raises(decks.DeckError, match="cannot start KLayout"):
        run(tmp_path, [gds / "eftrack_inv_1.gds"], klayout=str(tmp_path / "no-klayout"))


def write_report(path, categories, cells, items):
    database = rdb.ReportDatabase("template")
    ids = {name: database.create_category(name).rdb_id() for name in categories}
    entries = {name: database.create_cell(name).rdb_id() for name in cells}
    for category, name, messages in items:
        item = database.create_item(entries[name], ids[category])
        for message in messages:
            item.add_value(message)
    database.save(str(path))
    return path


def test_report_reader(tmp_path):
    known = list(decks.CATEGORIES["template"])
    path = write_report(tmp_path / "good.lyrdb", known, ["a", "b"],
                        [("pins", "a", ["off track"]), ("edges_per_cell", "b", ["NWell at 1.75"])])
    report = decks.read(path, "template", ["a", "b"])
    assert [finding.error for finding in report.findings] == [True, False]
    assert report.counts()["pins"] == 1 and report.counts()["height"] == 0


ALL = list(decks.CATEGORIES["template"])


@pytest.mark.parametrize("categories, cells, items, expected, message", [
    (ALL + ["speed"], ["a"], [], ["a"], "no category 'speed'"),
    ([name for name in ALL if name != "rails"], ["a"], [], ["a"], "category rails is missing"),
    (ALL, ["a"], [], ["a", "b"], r"cell\(s\) b were not checked"),
    (ALL, ["a", "c"], [], ["a"], r"cell\(s\) c are not in the layouts"),
    (ALL, ["a"], [("pins", "a", ["one", "two"])], ["a"], "carries 2 messages"),
    (ALL, ["a"], [("pins", "a", [])], ["a"], "carries 0 messages"),
])
def test_report_reader_refuses(tmp_path, categories, cells, items, expected, message):
    path = write_report(tmp_path / "report.lyrdb", categories, cells, items)
    with pytest.raises(decks.DeckError, match=message):
        decks.read(path, "template", expected)


def test_report_reader_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(decks.DeckError, match="wrote no report"):
        decks.read(tmp_path / "none.lyrdb", "template", ["a"])
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><categories>")
    with pytest.raises(decks.DeckError, match="cannot read the report"):
        decks.read(garbled, "template", ["a"])


def test_command_line(tmp_path, gds, capsys):
    from eftrack.decks.__main__ import main
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in ("eftrack_inv_1", "eftrack_mux2_1"):
        shutil.copy(gds / f"{name}.gds", folder)
    assert main(["template", str(folder), "--report", str(tmp_path / "a.lyrdb")]) == 0
    assert "2 cells, clean" in capsys.readouterr().out
    past_limit.apply("height_tall", folder / "eftrack_inv_1.gds", folder / "eftrack_inv_1.gds")
    assert main(["template", str(folder), "--report", str(tmp_path / "b.lyrdb")]) == 1
    assert "height: eftrack_inv_1: cell is 3.365 um high" in capsys.readouterr().out
    empty = tmp_path / "empty"
    empty.mkdir()
    assert main(["template", str(empty), "--report", str(tmp_path / "c.lyrdb")]) == 1
    assert "cannot run" in capsys.readouterr().err


def rules_file(what):
    return kit_rules.kit_file("ihp-sg13g2", what)


def test_kit_inverter_against_its_lef(tmp_path):
    # The kit's LEF gives sg13g2_inv_1's Y as one Metal1 RECT, and its GDS pin is that rectangle. Its centre
    # against the kit's Metal2 columns (pitch 0.48 um, offset 0) is worked out here from the LEF text alone.
    text = rules_file("cell_lef").read_text()
    macro = text[text.index("MACRO sg13g2_inv_1\n"):text.index("END sg13g2_inv_1")]
    pin = macro[macro.index("PIN Y"):macro.index("END Y")]
    x0, _, x1, _ = (float(value) for value in re.search(r"\bRECT ([-0-9. ]+);", pin).group(1).split())
    centre = (x0 + x1) / 2
    column = round(centre / 0.48) * 0.48
    assert (centre, column) == pytest.approx((0.97, 0.96))

    report = decks.template([rules_file("cell_gds")], tmp_path / "kit.lyrdb", ROOT / "template" / "sg13g2_stdcell.yaml")
    found = [finding.message for finding in report.findings if finding.cell == "sg13g2_inv_1" and finding.error]
    expected = (f"is centred at {centre:.4f} um, {abs(centre - column):.4f} um off the nearest Metal2 column "
                f"({column:.3f} um)")
    assert any(expected in message for message in found), found
    assert any("has no bar" in message for message in found)
    assert len(report.cells) == 84
