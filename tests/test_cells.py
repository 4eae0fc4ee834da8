import re
from pathlib import Path

import pytest

from conftest import CASES
from eftrack import ROOT, library, netlist
from eftrack import rules as kit_rules
from eftrack.layout import cell
from eftrack.layout.cell import CellError
from eftrack.netlist import NetlistError
from eftrack.views import lef

KIT = kit_rules.pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
DRAWN = ["eftrack_inv_1", "eftrack_mux2_1", "eftrack_ebufn_2", "eftrack_buf_2", "eftrack_buf_1", "eftrack_tiehi",
         "eftrack_tielo", "eftrack_tap_1", "eftrack_fill_1", "eftrack_einvn_1", "eftrack_einvn_2",
         "eftrack_mux2i_1", "eftrack_mux2_2"]
NEAREST = {"eftrack_inv_1": "sg13g2_inv_1", "eftrack_mux2_1": "sg13g2_mux2_1", "eftrack_ebufn_2": "sg13g2_ebufn_2",
           "eftrack_buf_2": "sg13g2_buf_2", "eftrack_buf_1": "sg13g2_buf_1", "eftrack_einvn_2": "sg13g2_einvn_2",
           "eftrack_mux2_2": "sg13g2_mux2_2"}
# Only the area of these is compared. The tie cells hold their output with two devices where the kit's use
# four, and einvn_1 and mux2i_1 have no kit cell of their own drive or function.
AREA_ONLY = {"eftrack_tiehi": "sg13g2_tiehi", "eftrack_tielo": "sg13g2_tielo", "eftrack_einvn_1": "sg13g2_einvn_2",
             "eftrack_mux2i_1": "sg13g2_mux2_1"}


def kit_size(name):
    text = (KIT / "lef" / "sg13g2_stdcell.lef").read_text()
    macro = re.search(rf"MACRO {name}\b.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.S)
    return float(macro.group(1)), float(macro.group(2))


def device_totals(devices):
    found = {}
    for device in devices:
        found[device.model] = found.get(device.model, 0.0) + device.params["w"] * device.params.get("m", 1)
    return found


def kit_devices(name, folder):
    text = (KIT / "cdl" / "sg13g2_stdcell.cdl").read_text()
    body = re.search(rf"\.SUBCKT {name} .*?\.ENDS", text, re.S).group(0)
    path = Path(folder) / f"kit_{name}.cdl"
    path.write_text(body + "\n")
    return netlist.read(path).devices


def test_the_list_holds_every_drawn_cell():
    assert sorted(DRAWN) == sorted(library.drawn())


@pytest.mark.parametrize("name", DRAWN)
def test_cells_build_on_the_template(name, context):
    drawn = cell.build(name, context)
    template = context.template
    assert drawn.height == pytest.approx(template.height)
    sites = drawn.width / template.site_width
    assert sites == pytest.approx(round(sites))


@pytest.mark.parametrize("name", sorted(NEAREST) + sorted(AREA_ONLY))
def test_logic_cells_are_no_larger_than_the_nearest_kit_cell(name, context):
    drawn = cell.build(name, context)
    width, height = kit_size({**NEAREST, **AREA_ONLY}[name])
    assert drawn.width * drawn.height <= width * height


@pytest.mark.parametrize("name", sorted(NEAREST))
def test_logic_cells_have_the_device_width_of_the_nearest_kit_cell(name, tmp_path):
    ours = device_totals(netlist.read(ROOT / f"cells/{name}.cdl").devices)
    kit = device_totals(kit_devices(NEAREST[name], tmp_path))
    assert ours.keys() == kit.keys()
    for model in kit:
        assert ours[model] == pytest.approx(kit[model], rel=1e-6)


def test_einvn_1_has_the_kit_te_b_inverter_and_half_its_output_stack(tmp_path):
    # sg13g2_einvn_2: a TE_B inverter of 0.42 um (N) and 0.64 um (P), and a stack of two devices of 1.48 um
    # (N) and two of 2.24 um (P)
    um = 1e-6
    kit = device_totals(kit_devices("sg13g2_einvn_2", tmp_path))
    assert kit == pytest.approx({"sg13_lv_nmos": (0.42 + 2 * 1.48) * um, "sg13_lv_pmos": (0.64 + 2 * 2.24) * um},
                                rel=1e-6)
    ours = device_totals(netlist.read(ROOT / "cells/eftrack_einvn_1.cdl").devices)
    assert ours == pytest.approx({"sg13_lv_nmos": (0.42 + 2 * 0.74) * um, "sg13_lv_pmos": (0.64 + 2 * 1.12) * um},
                                 rel=1e-6)


def test_mux2i_1_is_the_kit_mux2_1_without_its_output_inverter(tmp_path):
    um = 1e-6
    kit = device_totals(kit_devices("sg13g2_mux2_1", tmp_path))
    assert kit == pytest.approx({"sg13_lv_nmos": (0.55 + 4 * 0.74 + 0.74) * um,
                                 "sg13_lv_pmos": (0.84 + 4 * 1.0 + 1.12) * um}, rel=1e-6)
    ours = device_totals(netlist.read(ROOT / "cells/eftrack_mux2i_1.cdl").devices)
    assert ours == pytest.approx({"sg13_lv_nmos": (0.55 + 4 * 0.74) * um, "sg13_lv_pmos": (0.84 + 4 * 1.0) * um},
                                 rel=1e-6)


@pytest.mark.parametrize("name", ["eftrack_inv_1", "eftrack_mux2_1"])
def test_a_build_is_repeatable(tmp_path, context, name):
    first, _ = cell.write(name, tmp_path / "one", context)
    second, _ = cell.write(name, tmp_path / "two", context)
    assert first.read_bytes() == second.read_bytes()


def test_layer_too_close_to_a_side_is_refused(context, tmp_path):
    placement = (ROOT / "cells/eftrack_inv_1.yaml").read_text()
    (tmp_path / "eftrack_inv_1.cdl").write_text((ROOT / "cells/eftrack_inv_1.cdl").read_text())
    # Activ at Act.b / 2 (0.105 um) from the left side is accepted, one grid step closer is refused
    drawn = None
    for origin, refused in ((0.255, False), (0.25, True)):
        (tmp_path / "eftrack_inv_1.yaml").write_text(
            placement.replace("origin: 0.66", f"origin: {origin}").replace("vertical: 2", "vertical: 1")
            .replace("{net: A, x: 0.72}", "{net: A, x: 0.25}"))
        if refused:
            with pytest.raises(CellError, match="Activ .* side"):
                cell.build("eftrack_inv_1", context, tmp_path)
        else:
            drawn = cell.build("eftrack_inv_1", context, tmp_path)
    assert drawn is not None


def test_garbled_placement_fails(context, tmp_path):
    (tmp_path / "eftrack_inv_1.cdl").write_text((ROOT / "cells/eftrack_inv_1.cdl").read_text())
    (tmp_path / "eftrack_inv_1.yaml").write_text("kind: logic\nsites: [3\n")
    with pytest.raises(CellError, match="cannot parse"):
        cell.build("eftrack_inv_1", context, tmp_path)
    (tmp_path / "eftrack_inv_1.yaml").write_text("kind: logic\nsites: 3\ncolumns: []\n")
    with pytest.raises(CellError, match="missing origin"):
        cell.build("eftrack_inv_1", context, tmp_path)
    with pytest.raises(CellError, match="missing"):
        cell.build("eftrack_nothing", context, tmp_path)


def test_garbled_schematics_fail():
    with pytest.raises(NetlistError, match="device line"):
        netlist.read(CASES / "cell_garbled.cdl")
    with pytest.raises(NetlistError, match="no pin info"):
        netlist.read(CASES / "cell_no_pininfo.cdl")
    with pytest.raises(NetlistError, match="missing"):
        netlist.read(CASES / "none.cdl")


def test_lef_pins_and_classes(context, tmp_path):
    for name in DRAWN:
        cell.write(name, tmp_path, context)
    kinds = [(name, library.load()[name]["kind"]) for name in DRAWN]
    text = lef.library(kinds, tmp_path, ROOT / "cells", context.template, context.layers)
    inverter = text.split("MACRO eftrack_inv_1")[1].split("END eftrack_inv_1")[0]
    assert "SIZE 1.44 BY 3.36" in inverter
    assert re.search(r"PIN A\s+DIRECTION INPUT", inverter)
    assert re.search(r"PIN Y\s+DIRECTION OUTPUT", inverter)
    assert "CLASS CORE WELLTAP" in text and "CLASS CORE SPACER" in text


def test_lef_of_a_gds_without_a_label_fails(context, tmp_path):
    _, drawn = cell.write("eftrack_inv_1", tmp_path, context)
    drawn.labels = [label for label in drawn.labels if label[0] != "Y"]
    cell.to_gds(drawn, context.layers).write_gds(str(tmp_path / "eftrack_inv_1.gds"))
    with pytest.raises(lef.LefError, match="Y has no label"):
        lef.abstract(tmp_path / "eftrack_inv_1.gds", ROOT / "cells/eftrack_inv_1.cdl", "logic", context.layers,
                     context.template.site)


def test_lef_of_a_missing_gds_fails(context, tmp_path):
    with pytest.raises(lef.LefError, match="missing"):
        lef.abstract(tmp_path / "none.gds", ROOT / "cells/eftrack_inv_1.cdl", "logic", context.layers,
                     context.template.site)
