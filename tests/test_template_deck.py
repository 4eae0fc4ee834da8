import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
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

def findings_by_name(folder, copies):
    """Findings of each copy, by name; copies are (name, cell, write), and write(path, rename) draws one.

    The deck knows the tap cell by its name, so each copy of it runs on its own under that name, and every
    other copy runs in one deck run under its own name."""
    tap = row_template.load().tap_cell
    found = {name: [] for name, _, _ in copies}
    shared = [write(folder / f"{name}.gds", name) for name, cell, write in copies if cell != tap]

    def alone(copy):
        name, _, write = copy
        return name, decks.template([write(folder / f"{name}.gds", None)], folder / f"{name}.lyrdb").findings

    with ThreadPoolExecutor(4) as pool:
        separate = pool.map(alone, [copy for copy in copies if copy[1] == tap])
        for finding in decks.template(shared, folder / "shared.lyrdb").findings:
            found[finding.cell].append(finding)
        for name, findings in separate:
            found[name] += findings
    return found


@pytest.fixture(scope="module")
def past_limit_report(tmp_path_factory, gds):
    folder = tmp_path_factory.mktemp("past_limit")

    def writer(case):
        source = gds / f"{past_limit.CASES[case][0]}.gds"
        return lambda path, rename: past_limit.apply(case, source, path, rename=rename)

    return findings_by_name(folder, [(case, past_limit.CASES[case][0], writer(case)) for case in past_limit.CASES])


@pytest.mark.parametrize("case", sorted(past_limit.CASES))
def test_case_past_the_limit_fails_its_own_check(past_limit_report, case):
    found = past_limit_report[case]
    check = past_limit.CASES[case][1]
    if check is None:
        assert found == []
        return
    assert found and all(finding.error for finding in found)
    assert {finding.category for finding in found} == {check}


def test_case_keeps_the_cell_name_for_sign_off(tmp_path, gds):
    out = past_limit.apply("height_tall", gds / "eftrack_inv_1.gds", tmp_path / "tall.gds")
    assert decks.top_cells([out]) == ["eftrack_inv_1"]


def test_faults_are_the_ten_limit_cases_and_one_of_each_later_kind():
    limits = past_limit.FAULTS[:10]
    checks = [past_limit.CASES[case][1] for case in limits]
    assert sorted(checks) == sorted(2 * ["height", "width", "rails", "well_edges", "pins"])
    steps = {}
    for case in limits:
        _, check, _, step = past_limit.CASES[case]
        steps.setdefault(check, set()).add(step)
    assert all(found == {-1, 1} for found in steps.values())
    assert [past_limit.CASES[case][1] for case in past_limit.FAULTS[10:]] == ["past_rails", "inner_edges", "labels"]


def test_measured_values_in_the_messages(past_limit_report):
    messages = {case: found[-1].message for case, found in past_limit_report.items() if found}
    assert "-0.130 to 0.135 um) is 0.265 um wide" in messages["rail_wide"]
    assert "0.0025 um above the edge" in messages["rail_wide"]
    assert "0.0025 um below the edge" in messages["rail_narrow"]
    assert "cell is 3.365 um high, the template's height is 3.360 um" in messages["height_tall"]
    assert "centred at 1.2550 um, 0.0050 um off the nearest Metal1 track (1.260 um)" in messages["pin_down"]
    assert "NWell outside the template's band (1.320 to 3.400 um) at a side, y = 1.315 to 1.320 um" \
        in messages["nwell_low"]
    assert messages["rail_strip_top"] == ("Metal1 at x = 0.000 to 0.480, y = 3.490 to 3.495 um lies past the top "
                                          "rail's outer edge (y = 3.490 um)")
    assert "y = -0.135 to -0.130 um lies past the bottom rail's outer edge (y = -0.130 um)" \
        in messages["rail_strip_bottom"]
    # NW.b is 0.62 um; pSD.b (0.31 um) with pSD.l (0.25 um2) gives 0.50 um
    assert messages["nwell_hole"].startswith("NWell hole around no tie at x = 0.890 to 1.510, y = 2.050 to 2.670 um")
    assert messages["psd_hole"].startswith("pSD hole around no tie at x = 2.150 to 2.650, y = 2.110 to 2.610 um")
    assert messages["tap_second_psd_hole"].endswith(
        "(inner shapes of this cell: pSD hole around ntap, pSD island around ptap)")
    assert messages["label_without_pin"] == "label A at (0.720, 1.260) um lies on no Metal1 pin shape"
    found = sorted(finding.message for finding in past_limit_report["label_on_other_net"])
    assert len(found) == 2
    assert found[0].startswith("labels A0 and S lie on pins of one net")
    # A0's own pin is left with no name
    assert found[1] == "pin shape at x = 0.135 to 1.630, y = 1.115 to 1.825 um lies on no net that a label names"


WELLS = {(31, 0): (0, 1320, 1440, 3400), (14, 0): (0, 1320, 1440, 3400)}
TEXT, VIA1, METAL2, ACTIV = (8, 25), (19, 0), (10, 0), (1, 0)


def synthetic_cell(path, pins, name="bare", metal=(), wells=None, metal2_pins=(), labels=None, pin_only=(),
                   more=None):
    """A bare three-site cell on the template, with the given pin boxes and further Metal1 (dbu).

    labels are (text, x, y), by default one at the middle of each pin box, and the rails get theirs in any
    case. pin_only boxes go on Metal1's pin layer alone, and more maps further layers to their boxes."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 1440, 3360))
    for layer, box in (WELLS if wells is None else wells).items():
        for one in (box if isinstance(box, list) else [box]):
            top.shapes(layout.layer(*layer)).insert(db.Box(*one))
    for layer in ((8, 0), (8, 2)):
        for y in (0, 3360):
            top.shapes(layout.layer(*layer)).insert(db.Box(0, y - 130, 1440, y + 130))
        for box in pins:
            top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    for box in metal:
        top.shapes(layout.layer(8, 0)).insert(db.Box(*box))
    for box in pin_only:
        top.shapes(layout.layer(8, 2)).insert(db.Box(*box))
    for box in metal2_pins:
        for layer in ((10, 0), (10, 2)):
            top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    for layer, boxes in (more or {}).items():
        for box in boxes:
            top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    if labels is None:
        labels = [(f"P{index}", (box[0] + box[2]) // 2, (box[1] + box[3]) // 2) for index, box in enumerate(pins)]
    for text, x, y in [("VSS", 720, 0), ("VDD", 720, 3360)] + list(labels):
        top.shapes(layout.layer(*TEXT)).insert(db.Text(text, x, y))
    layout.write(str(path))
    return path


# Bare cells: an NWell that runs on past both sides, a cell with no pSD, a pin on Metal2, pins just off a column
# or track on each side, bars just too short or narrow, and full-width Metal1 strips beside both rails, a nearer
# and a farther one on each side of each edge. The strips must not be taken for the rail, and those outside
# the cell lie past the rails' outer edges.
STRIPS = [(0, y, 1440, y + 50) for y in (200, 330, -300, -450, 3110, 2980, 3540, 3690)]
OUTER = [("past_rails", f"Metal1 at x = 0.000 to 1.440, y = {low} to {high} um lies past the {side} rail's outer edge")
         for low, high, side in (("-0.300", "-0.250", "bottom"), ("-0.450", "-0.400", "bottom"),
                                 ("3.540", "3.590", "top"), ("3.690", "3.740", "top"))]
BAR = (1095, 340, 1305, 3020)
SECOND = (95, 1575, 865, 1785)
# two pins joined through Metal2 and a Via1 on each
JOINED = {VIA1: [(1105, 1585, 1295, 1775), (385, 1585, 575, 1775)], METAL2: [(375, 1575, 1305, 1785)]}
BARE = {
    "clean": ([BAR, SECOND, (270, 1155, 690, 1365)], {}, None),
    "overhang": ([], {}, None),
    "no_psd": ([], {}, "pSD missing from the template's band (1.320 to 3.400 um) at a side, y = 1.320 to 3.400 um"),
    "right": ([(1100, 340, 1310, 3020)], {}, "0.0050 um off the nearest Metal2 column (1.200 um)"),
    "left": ([(1090, 340, 1300, 3020)], {}, "0.0050 um off the nearest Metal2 column (1.200 um)"),
    "above": ([(95, 1580, 865, 1790)], {}, "0.0050 um off the nearest Metal1 track (1.680 um)"),
    "below": ([(95, 1570, 865, 1780)], {}, "0.0050 um off the nearest Metal1 track (1.680 um)"),
    "short": ([(270, 1155, 685, 1365)], {}, "has no bar at least 0.210 um across and twice as long"),
    "narrow": ([(270, 1155, 690, 1360)], {}, "has no bar at least 0.210 um across and twice as long"),
    "strips": ([], {"metal": STRIPS}, OUTER),
    "metal2_pin": ([], {"metal2_pins": [BAR]}, "pin shape at x = 1.095 to 1.305, y = 0.340 to 3.020 um is on Metal2"),
    "touching": ([], {"metal": [(0, 130, 1440, 180)]}, "the bottom rail (y = -0.130 to 0.180 um) is 0.310 um wide"),
    "top_touching": ([], {"metal": [(0, 3180, 1440, 3230)]}, "the top rail (y = 3.180 to 3.490 um) is 0.310 um wide"),
    # Metal1 past the outer edges over part of the width, one grid step and at the edge
    "strip_past_top": ([], {"metal": [(480, 3490, 960, 3495)]}, [("past_rails", "y = 3.490 to 3.495 um lies past")]),
    "strip_past_bottom": ([], {"metal": [(0, -135, 480, -130)]}, [("past_rails", "y = -0.135 to -0.130 um lies")]),
    # a pin shape alone past the edge also leaves the VDD label's pin partly off Metal1
    "pin_past_top": ([], {"pin_only": [(960, 3490, 1440, 3495)]},
                     [("past_rails", "y = 3.490 to 3.495 um lies"),
                      ("labels", "label VDD at (0.720, 3.360) um lies on a pin shape that is not all on Metal1")]),
    "strip_at_edges": ([], {"metal": [(480, 3485, 960, 3490), (0, -130, 480, -125)]}, None),
    # labels on their pins, on the pin's edge and one database unit off it, with no pin, on a pin with no
    # Metal1 under part of it, and two names on one net, through Metal1 alone or through Metal2
    "label_on_pin": ([BAR], {"labels": [("A", 1200, 1680)]}, None),
    "label_on_pin_edge": ([BAR], {"labels": [("A", 1305, 1680)]}, None),
    "label_off_pin_edge": ([BAR], {"labels": [("A", 1306, 1680)]},
                           [("labels", "label A at (1.306, 1.680) um lies on no Metal1 pin shape"),
                            ("labels", "pin shape at x = 1.095 to 1.305, y = 0.340 to 3.020 um lies on no net")]),
    "label_without_pin": ([], {"metal": [BAR], "labels": [("A", 1200, 1680)]},
                          [("labels", "label A at (1.200, 1.680) um lies on no Metal1 pin shape")]),
    "label_pin_off_metal": ([], {"metal": [(1095, 340, 1305, 2000)], "pin_only": [BAR], "labels": [("A", 1200, 1680)]},
                            [("labels", "lies on a pin shape that is not all on Metal1 drawing (bare at x = 1.095 "
                                        "to 1.305, y = 2.000 to 3.020 um)")]),
    "labels_on_one_pin": ([BAR], {"labels": [("A", 1200, 1680), ("B", 1200, 900)]},
                          [("labels", "labels A and B lie on pins of one net")]),
    "labels_through_metal2": ([BAR, SECOND], {"labels": [("A", 1200, 900), ("B", 200, 1680)], "more": JOINED},
                              [("labels", "labels A and B lie on pins of one net")]),
    "labels_one_via_short": ([BAR, SECOND], {"labels": [("A", 1200, 900), ("B", 200, 1680)],
                                             "more": {VIA1: JOINED[VIA1][:1], METAL2: JOINED[METAL2]}}, None),
    # pin shapes of no named net: alone, and joined to a named pin through Metal2 with one Via1 or both
    "pin_without_label": ([BAR], {"labels": []},
                          [("labels", "pin shape at x = 1.095 to 1.305, y = 0.340 to 3.020 um lies on no net that a "
                                      "label names")]),
    "pin_named_through_metal2": ([BAR, SECOND], {"labels": [("A", 1200, 900)], "more": JOINED}, None),
    "pin_one_via_short_of_its_name": ([BAR, SECOND], {"labels": [("A", 1200, 900)],
                                                      "more": {VIA1: JOINED[VIA1][:1], METAL2: JOINED[METAL2]}},
                                      [("labels", "pin shape at x = 0.095 to 0.865, y = 1.575 to 1.785 um lies on no "
                                                  "net that a label names")]),
    # NWell and pSD shapes that meet no side: none is allowed outside the tap cell
    "nwell_hole": ([], {"wells": {(31, 0): [(0, 1320, 410, 3400), (1030, 1320, 1440, 3400), (410, 1320, 1030, 2050),
                                             (410, 2670, 1030, 3400)], (14, 0): WELLS[(14, 0)]}},
                   [("inner_edges", "NWell hole around no tie at x = 0.410 to 1.030, y = 2.050 to 2.670 um")]),
    "nwell_notch": ([], {"wells": {(31, 0): [(0, 1320, 1440, 3400), (410, 1200, 1030, 1320)], (14, 0): WELLS[(14, 0)]}},
                    [("inner_edges", "NWell island around no tie at x = 0.410 to 1.030, y = 1.200 to 1.320 um")]),
    "psd_island": ([], {"wells": {**WELLS, (14, 0): [WELLS[(14, 0)], (470, 170, 970, 1010)]}},
                   [("inner_edges", "pSD island around no tie at x = 0.470 to 0.970, y = 0.170 to 1.010 um")]),
}


@pytest.fixture(scope="module")
def bare_report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bare")
    wells = {"overhang": {(31, 0): (-240, 1320, 1680, 3400), (14, 0): WELLS[(14, 0)]},
             "no_psd": {(31, 0): WELLS[(31, 0)]}}
    files = []
    for name, (pins, options, _) in BARE.items():
        options = {"wells": wells.get(name), **options}
        files.append(synthetic_cell(folder / f"{name}.gds", pins, name, **options))
    return decks.template(files, folder / "template.lyrdb")


@pytest.mark.parametrize("name", sorted(BARE))
def test_bare_cells(bare_report, name):
    found = [finding for finding in bare_report.findings if finding.cell == name]
    expected = BARE[name][2]
    if expected is None:
        assert found == []
    elif isinstance(expected, str):
        assert len(found) == 1 and expected in found[0].message, found
    else:
        assert len(found) == len(expected), found
        for (category, text), finding in zip(expected, sorted(found, key=lambda finding: finding.message)):
            assert finding.category == category and text in finding.message, found


# The tap cell's inner shapes, on bare taps named as the template's tap cell: a pSD hole around an ntap and
# a pSD island around a ptap pass, and each further or different shape fails.
NTAP, PTAP = (570, 1950, 870, 2670), (570, 270, 870, 910)
HOLE, ISLAND = (540, 1920, 900, 2700), (470, 170, 970, 1010)
BAND_AROUND_HOLE = [(0, 1320, 540, 3400), (900, 1320, 1440, 3400), (540, 1320, 900, 1920), (540, 2700, 900, 3400)]
TAPS = {
    "as_drawn": ({ACTIV: [NTAP, PTAP]}, BAND_AROUND_HOLE + [ISLAND], []),
    "no_hole_no_island": ({ACTIV: []}, [WELLS[(14, 0)]], []),
    "two_ntaps_in_its_hole": ({ACTIV: [(570, 1950, 870, 2250), (570, 2370, 870, 2670), PTAP]},
                              BAND_AROUND_HOLE + [ISLAND], ["pSD hole around no tie at x = 0.540 to 0.900"]),
    "island_without_ptap": ({ACTIV: [NTAP]}, BAND_AROUND_HOLE + [ISLAND], ["pSD island around no tie"]),
    "two_islands": ({ACTIV: [NTAP, PTAP, (1170, 270, 1270, 910)]}, BAND_AROUND_HOLE + [ISLAND, (1070, 170, 1370, 1010)],
                    ["pSD island around a ptap at x = 1.070 to 1.370"]),
    # NWell under the island makes its tie an ntap, and NWell may have no inner shape at all
    "island_around_an_ntap": ({ACTIV: [NTAP, PTAP], (31, 0): [ISLAND]}, BAND_AROUND_HOLE + [ISLAND],
                              ["NWell island around an ntap", "pSD island around an ntap"]),
}


@pytest.fixture(scope="module")
def tap_reports(tmp_path_factory):
    folder = tmp_path_factory.mktemp("taps")
    template = template_variant(folder, "tap_cell", "bare_tap")

    def one(name):
        more, psd, _ = TAPS[name]
        path = synthetic_cell(folder / f"{name}.gds", [], "bare_tap", wells={(31, 0): WELLS[(31, 0)], (14, 0): psd},
                              more=more)
        return decks.template([path], folder / f"{name}.lyrdb", template)

    with ThreadPoolExecutor(4) as pool:
        return dict(zip(TAPS, pool.map(one, TAPS)))


@pytest.mark.parametrize("name", sorted(TAPS))
def test_inner_shapes_of_a_tap(tap_reports, name):
    found = sorted(finding.message for finding in tap_reports[name].findings)
    assert {finding.category for finding in tap_reports[name].findings} <= {"inner_edges"}
    expected = TAPS[name][2]
    assert len(found) == len(expected), found
    for text, message in zip(expected, found):
        assert text in message, found


# The three kinds that the deck once let through, drawn again on every cell they were seen in: a Metal1 box
# 0.05 um high over one or two sites on the VDD rail's outer edge, a 0.62 um square hole in NWell or (in the
# logic cells) pSD at the middle of the cell and band, and a signal label whose pin shape is removed.
SEEN = ("eftrack_mux2_1", "eftrack_buf_2", "eftrack_ebufn_2", "eftrack_tap_1")


def seen_variants(source, cell_name, template):
    drawing = past_limit.Drawing(source, cell_name)
    signals = sorted({shape.text.string for shape in drawing.cell.shapes(drawing.index("Metal1", "text")).each()
                      if shape.is_text()} - {"VDD", "VSS"})
    variants = [("strip_1", "past_rails"), ("strip_2", "past_rails"), ("nwell_hole", "inner_edges")]
    if cell_name != template.tap_cell:
        variants.append(("psd_hole", "inner_edges"))
    return variants + [(f"label_{name}", "labels") for name in signals]


def draw_seen(source, cell_name, variant, out, template, rename=None):
    drawing = past_limit.Drawing(source, cell_name)
    box = drawing.boundary()
    outer = box.height() + drawing.units(template.rail_width) // 2
    site = drawing.units(template.site_width)
    middle_x = box.width() // 2 // 5 * 5
    if variant.startswith("strip"):
        drawing.add(db.Box(0, outer, site * int(variant[-1]), outer + 50), [("Metal1", "drawing")])
    elif variant.endswith("hole"):
        layer = "NWell" if variant.startswith("nwell") else "pSD"
        middle_y = drawing.units((template.nwell_bottom + template.nwell_top) / 2)
        drawing.cut(db.Box(middle_x - 310, middle_y - 310, middle_x + 310, middle_y + 310), layer)
    else:
        past_limit.remove_pin(drawing, variant[len("label_"):])
    if rename:
        drawing.cell.name = rename
    drawing.write(out)
    return out


@pytest.fixture(scope="module")
def seen_report(tmp_path_factory, gds):
    folder = tmp_path_factory.mktemp("seen")
    template = row_template.load()

    def writer(cell_name, variant):
        source = gds / f"{cell_name}.gds"
        return lambda path, rename: draw_seen(source, cell_name, variant, path, template, rename=rename)

    expected, copies = {}, []
    for cell_name in SEEN:
        for variant, check in seen_variants(gds / f"{cell_name}.gds", cell_name, template):
            name = f"{cell_name}_{variant}"
            expected[name] = check
            copies.append((name, cell_name, writer(cell_name, variant)))
    found = findings_by_name(folder, copies)
    return expected, {name: [finding.category for finding in findings] for name, findings in found.items()}


def test_every_kind_once_let_through_is_caught_on_every_cell_it_was_seen_in(seen_report):
    expected, found = seen_report
    assert len(expected) == 24
    wrong = {name: categories for name, categories in found.items() if not categories or set(categories) != {expected[name]}}
    assert wrong == {}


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
    ("tap_inner_shapes", "[pSD hole around gate]", "'tap_inner_shapes' must be a shapes or per_cell"),
    ("tap_inner_shapes", "pSD hole around ntap", "'tap_inner_shapes' must be a shapes or per_cell"),
    ("tap_inner_shapes", "{pSD: hole}", "'tap_inner_shapes' is neither a single value nor a list of values"),
    ("tap_inner_shapes", "per_cell", "tap_cell and tap_inner_shapes must both be values or both be per_cell"),
    ("rail_width", "[0.26]", "'rail_width' must be a length"),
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
