import subprocess

import pytest

from conftest import CASES
from eftrack import template as row_template
from eftrack.template import TemplateError

TAP_WIDTH = 1.44


def test_default_template_loads():
    template = row_template.load()
    assert template.height == pytest.approx(3.36)
    assert template.tracks == 8
    assert template.track_y(3) == pytest.approx(1.26)
    assert template.metal2_x(2) == pytest.approx(1.20)
    assert template.rail_edges() == pytest.approx((0.13, 3.23))


def test_missing_key_fails():
    with pytest.raises(TemplateError, match="missing key.*rail_width"):
        row_template.load(CASES / "template_missing_key.yaml")


def test_misspelt_key_fails():
    with pytest.raises(TemplateError, match="missing key.*rail_width.*unknown key.*rail_widht"):
        row_template.load(CASES / "template_misspelt_key.yaml")


def test_garbled_file_fails():
    with pytest.raises(TemplateError, match="cannot parse"):
        row_template.load(CASES / "template_garbled.yaml")


def test_repeated_key_fails():
    with pytest.raises(TemplateError, match="rail_width.*twice"):
        row_template.load(CASES / "template_repeated_key.yaml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(TemplateError, match="missing"):
        row_template.load(tmp_path / "none.yaml")


def _variant(tmp_path, key, value, **more):
    changes = {key: value, **more}
    lines = []
    for line in row_template.DEFAULT.read_text().splitlines():
        name = line.split(":")[0]
        if name in changes:
            line = f"{name}: {changes[name]}"
        lines.append(line)
    path = tmp_path / "variant.yaml"
    path.write_text("\n".join(lines) + "\n")
    return row_template.load(path)


def test_wrong_kinds_of_value_fail(tmp_path):
    with pytest.raises(TemplateError, match="rail_width"):
        _variant(tmp_path, "rail_width", "wide")
    with pytest.raises(TemplateError, match="gate_track"):
        _variant(tmp_path, "gate_track", 3.5)
    with pytest.raises(TemplateError, match="rail_width"):
        _variant(tmp_path, "rail_width", "per_cell")


def test_edges_may_be_per_cell(tmp_path):
    template = _variant(tmp_path, "nwell_bottom", "per_cell")
    assert template.nwell_bottom == row_template.PER_CELL


def test_default_template_agrees_with_the_kit(rules):
    assert row_template.problems(row_template.load(), rules, TAP_WIDTH) == []


def test_rail_one_step_too_wide_fails(tmp_path, rules):
    # 0.26 um rails leave 0.185 um to a landing on track 1; 0.28 um leave 0.175 um (M1.b is 0.18)
    assert row_template.problems(_variant(tmp_path, "rail_width", 0.27), rules, TAP_WIDTH) == []
    found = row_template.problems(_variant(tmp_path, "rail_width", 0.28), rules, TAP_WIDTH)
    assert any("M1.b" in problem for problem in found)


def test_tap_spacing_just_past_latch_up_limit_fails(tmp_path, rules):
    limit = 2 * rules.LU_a - TAP_WIDTH
    assert row_template.problems(_variant(tmp_path, "tap_spacing_max", round(limit, 3)), rules, TAP_WIDTH) == []
    found = row_template.problems(_variant(tmp_path, "tap_spacing_max", round(limit + 0.005, 3)), rules, TAP_WIDTH)
    assert any("LU.a" in problem for problem in found)


def test_height_off_the_track_grid_fails(tmp_path, rules):
    found = row_template.problems(_variant(tmp_path, "height", 3.40), rules, TAP_WIDTH)
    assert any("whole number" in problem for problem in found)


def test_metal2_tracks_off_site_centres_fail(tmp_path, rules):
    found = row_template.problems(_variant(tmp_path, "metal2_offset", 0.20), rules, TAP_WIDTH)
    assert any("site centres" in problem for problem in found)


def test_edge_off_grid_fails(tmp_path, rules):
    found = row_template.problems(_variant(tmp_path, "psd_bottom", 1.322), rules, TAP_WIDTH)
    assert any("psd_bottom" in problem for problem in found)


def test_well_and_implant_edges_are_frozen():
    # mux2_1 and ebufn_2 fixed these; every later cell must abut with them
    template = row_template.load()
    assert (template.nwell_bottom, template.nwell_top) == (1.32, 3.40)
    assert (template.psd_bottom, template.psd_top) == (1.32, 3.40)


def _through_tcl(tmp_path, commands):
    """What tclsh prints after sourcing the template's Tcl dict and running the commands."""
    out = tmp_path / "template.tcl"
    assert row_template.main(["--tcl", str(out)]) == 0
    script = tmp_path / "read.tcl"
    script.write_text(f"source {out}\n" + "".join(f"puts [{command}]\n" for command in commands))
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout.splitlines()


def test_platform_reads_the_values_through_tcl(tmp_path):
    commands = ["dict get $template tap_spacing_max", "dict get $template site"]
    assert _through_tcl(tmp_path, commands) == ["38.56", "eftrack_site"]


def test_platform_values_of_a_wrong_template_are_not_written(tmp_path):
    out = tmp_path / "template.tcl"
    assert row_template.main(["--template", str(CASES / "template_missing_key.yaml"), "--tcl", str(out)]) == 1
    assert not out.exists()


def test_keys_that_may_be_left_to_each_cell(tmp_path):
    assert _variant(tmp_path, "gate_track", "per_cell").gate_track == row_template.PER_CELL
    template = _variant(tmp_path, "tap_cell", "per_cell", tap_inner_shapes="per_cell")
    assert (template.tap_cell, template.tap_inner_shapes) == (row_template.PER_CELL, row_template.PER_CELL)
    with pytest.raises(TemplateError, match="'site' must be a name, not 'per_cell'"):
        _variant(tmp_path, "site", "per_cell")
    with pytest.raises(TemplateError, match="'pin_width' must be a length, not 'per_cell'"):
        _variant(tmp_path, "pin_width", "per_cell")


def test_key_list_with_an_unknown_kind_fails(tmp_path):
    path = tmp_path / "keys.yaml"
    path.write_text(row_template.KEYS_FILE.read_text().replace("rail_width: length", "rail_width: length or none"))
    with pytest.raises(TemplateError, match="rail_width.*unknown kind"):
        row_template.keys(path)


def test_generator_refuses_a_template_left_to_each_cell(tmp_path, rules):
    found = row_template.problems(_variant(tmp_path, "gate_track", "per_cell"), rules, TAP_WIDTH)
    assert found == ["the cell generator needs one value for gate_track, not per_cell"]


def test_pin_width_one_step_off_the_landing_fails(tmp_path, rules):
    # a Via1 landing is 0.19 + 2 x 0.01 = 0.21 um across
    for value in (0.205, 0.215):
        found = row_template.problems(_variant(tmp_path, "pin_width", value), rules, TAP_WIDTH)
        assert any("pin_width" in problem and "Via1 landing" in problem for problem in found), value


def test_inner_shapes_of_the_tap():
    assert row_template.load().tap_inner_shapes == ["pSD hole around ntap", "pSD island around ptap"]


@pytest.mark.parametrize("value", ["[]", "[NWell island around ptap, pSD hole around ntap, pSD hole around ntap]"])
def test_inner_shapes_that_read(tmp_path, value):
    assert isinstance(_variant(tmp_path, "tap_inner_shapes", value).tap_inner_shapes, list)


@pytest.mark.parametrize("value", ["pSD hole around ntap", "[pSD hole around gate]", "[Metal1 hole around ntap]",
                                   "[pSD notch around ntap]", "[pSD hole]", "[[pSD hole around ntap]]", "[3]", "",
                                   "{pSD: hole}"])
def test_inner_shapes_that_do_not_read(tmp_path, value):
    with pytest.raises(TemplateError, match="'tap_inner_shapes' must be a shapes or per_cell"):
        _variant(tmp_path, "tap_inner_shapes", value)


def test_tap_cell_and_its_inner_shapes_left_to_each_cell_together(tmp_path):
    with pytest.raises(TemplateError, match="tap_cell and tap_inner_shapes must both be values or both be per_cell"):
        _variant(tmp_path, "tap_cell", "per_cell")
    with pytest.raises(TemplateError, match="tap_cell and tap_inner_shapes must both be values or both be per_cell"):
        _variant(tmp_path, "tap_inner_shapes", "per_cell")


def test_platform_reads_the_inner_shapes_as_a_list(tmp_path):
    commands = ["llength [dict get $template tap_inner_shapes]", "lindex [dict get $template tap_inner_shapes] 1"]
    assert _through_tcl(tmp_path, commands) == ["2", "pSD island around ptap"]
