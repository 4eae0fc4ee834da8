import klayout.db as db
import pytest

from eftrack import ROOT
from eftrack.layout import cell
from eftrack.layout.cell import CellError
from eftrack.layout.primitives import PrimitiveError, Shape


def variant(folder, name, changes=(), source=None):
    """A copy of a cell's sources with text replacements, for cases that must be refused."""
    source = source or name
    placement = (ROOT / "cells" / f"{source}.yaml").read_text()
    for old, new in changes:
        assert old in placement, f"'{old}' is not in {source}.yaml"
        placement = placement.replace(old, new)
    (folder / f"{name}.yaml").write_text(placement)
    (folder / f"{name}.cdl").write_text((ROOT / "cells" / f"{source}.cdl").read_text())
    return folder


def builder(name, context, folder=None, pins=True):
    folder = folder or ROOT / "cells"
    placement = cell.read_placement(name, folder)
    if not pins:
        placement.pop("pins", None)
    from eftrack import netlist
    return cell.Builder(name, placement, context, netlist.read(folder / f"{name}.cdl"))


def test_split_gates_keep_their_rows_apart(context):
    made = builder("eftrack_ebufn_2", context)
    made.logic()
    split = [poly for poly in made.polys if poly["rows"] != "np"]
    assert {(poly["column"], poly["net"]) for poly in split} == {(5, "te"), (5, "TE_B"), (7, "te"), (7, "TE_B")}
    for column in (5, 7):
        lower = next(poly for poly in split if poly["column"] == column and poly["rows"] == "n")
        upper = next(poly for poly in split if poly["column"] == column and poly["rows"] == "p")
        assert upper["y0"] - lower["y1"] >= context.rules.Gat_b - 1e-9


def test_a_wider_device_starts_gat_d_past_a_narrower_gate(context):
    rules = context.rules
    made = builder("eftrack_mux2_1", context)
    made.logic()
    # the S inverter (0.55 um N, column 10) shares column 11 with the output inverter (0.74 um N)
    narrow_poly = made.positions[10] + rules.Gat_a / 2
    activ = [shape.box for shape in made.part.shapes
             if shape.layer == "Activ" and shape.box[3] == pytest.approx(1.01) and shape.box[0] > made.positions[10]]
    assert min(box[0] for box in activ) == pytest.approx(round(narrow_poly + rules.Gat_d, 6))


def test_a_shared_column_with_more_contacts_than_the_narrower_device_holds_is_refused(context, tmp_path):
    folder = variant(tmp_path, "eftrack_mux2_1", [("  - {n: VSS, p: VDD}\n  - {gate: xb",
                                                   "  - {n: VSS, p: VDD, n_contacts: 2}\n  - {gate: xb")])
    with pytest.raises(PrimitiveError, match="2 contacts do not fit a 0.55 um wide diffusion"):
        cell.build("eftrack_mux2_1", context, folder)


def test_poly_closer_than_gat_b_is_refused(context, tmp_path):
    # the TE_B contact on track 4 beside the ab contact on track 3, with the rail column at its least pitch
    folder = variant(tmp_path, "eftrack_ebufn_2", [
        ("  - {n: VSS, p: VDD, x: 2.6}\n  - {gate: TE_B, n_width: 0.64, p_width: 1.0, x: 2.92}",
         "  - {n: VSS, p: VDD}\n  - {gate: TE_B, n_width: 0.64, p_width: 1.0}"),
        ("{net: TE_B, x: 2.92, track: 3}", "{net: TE_B, x: 2.79, track: 4}")])
    with pytest.raises(CellError, match="poly closer than Gat.b"):
        cell.build("eftrack_ebufn_2", context, folder)


def test_a_gate_contact_naming_a_column_without_its_gate_is_refused(context, tmp_path):
    folder = variant(tmp_path, "eftrack_mux2_1", [("gates: [7, 10]", "gates: [5, 10]")])
    with pytest.raises(CellError, match="names a column with no 'S' gate"):
        cell.build("eftrack_mux2_1", context, folder)


def test_a_cell_the_router_cannot_wire_is_refused_with_its_column(context, tmp_path):
    folder = variant(tmp_path, "eftrack_ebufn_2", [("route: [ab, te, TE_B, Z]",
                                                    "route: [ab, te, TE_B, Z]\ntracks: [2, 3]")])
    with pytest.raises(CellError, match=r"unroutable at column \d+ \(x = [0-9.]+ um\)"):
        cell.build("eftrack_ebufn_2", context, folder)


def test_a_routed_net_without_a_terminal_is_refused(context, tmp_path):
    folder = variant(tmp_path, "eftrack_mux2_1", [("route: [pm, xb, sb]", "route: [pm, xb, sb, nothing]")])
    with pytest.raises(CellError, match="nothing have no terminal"):
        cell.build("eftrack_mux2_1", context, folder)


def test_a_pin_with_no_clear_landing_is_refused(context):
    made = builder("eftrack_mux2_1", context, pins=False)
    made.logic()
    made.part.shapes.append(Shape("Metal2", (0.0, 0.0, made.width, made.height), None))
    with pytest.raises(CellError, match="pin 'A0' finds no 2 clear on-grid landings"):
        made.grow_pin("A0")


def test_grown_pins_reach_two_clear_landings(context):
    rules, template = context.rules, context.template
    made = builder("eftrack_mux2_1", context)
    made.logic()
    metal2 = [shape.box for shape in made.part.shapes if shape.layer == "Metal2"]
    for net in ("A0", "A1", "S"):
        own = db.Region()
        for shape in made.part.shapes:
            if shape.layer == "Metal1" and shape.net == net:
                own.insert(db.Box(*(round(value * 1000) for value in shape.box)))
        own.merge()
        landings = 0
        for k in range(round(made.width / template.site_width)):
            for track in range(1, 8):
                x, y = template.metal2_x(k), template.track_y(track)
                inside = False
                for along, across in ((0.145, 0.105), (0.105, 0.145)):
                    enclosure = db.Region(db.Box(round((x - along) * 1000), round((y - across) * 1000),
                                                 round((x + along) * 1000), round((y + across) * 1000)))
                    inside = inside or (enclosure - own).is_empty()
                if inside and made.landing_clear(x, y):
                    landings += 1
        assert landings >= 2, net
    assert metal2, "the case needs Metal2 in the cell to mean anything"


def test_two_nets_joined_by_metal1_are_refused_as_a_short(context, tmp_path):
    # the A contact's pad moved onto the Y bar, with no pin grown from it
    folder = variant(tmp_path, "eftrack_inv_1", [("{net: A, x: 0.72}", "{net: A, x: 1.1}"), ("pins: [A]\n", "")])
    with pytest.raises(CellError, match="nets A, Y are shorted"):
        cell.build("eftrack_inv_1", context, folder)


def test_an_uncontacted_diffusion_at_a_row_end_is_refused(context, tmp_path):
    folder = variant(tmp_path, "eftrack_mux2_1", [("  - {n: VSS, p: pm}\n  - {gate: sb",
                                                   "  - {n: VSS, p: pm, n_contacts: 0}\n  - {gate: sb")])
    with pytest.raises(CellError, match="column 0 has no n contact, so it must lie between two n devices"):
        cell.build("eftrack_mux2_1", context, folder)


def test_a_column_with_one_gate_net_given_per_row_shares_its_poly(context, tmp_path):
    folder = variant(tmp_path, "eftrack_mux2_1", [("{gate: A0, n_width", "{gate_n: A0, gate_p: A0, n_width")])
    drawn = cell.build("eftrack_mux2_1", context, folder)
    reference = cell.build("eftrack_mux2_1", context)
    assert sorted(shape.box for shape in drawn.shapes if shape.layer == "GatPoly") == \
        sorted(shape.box for shape in reference.shapes if shape.layer == "GatPoly")
