import klayout.db as db
import pytest

from eftrack import ROOT
from eftrack.layout import cell
from eftrack.layout import primitives as prim
from eftrack.layout.cell import CellError
from eftrack.layout.primitives import PrimitiveError, Shape


STACK = ROOT / "tests" / "cases" / "stack"


def variant(folder, name, changes=(), source=None, sources=ROOT / "cells"):
    """A copy of a cell's sources with text replacements, for cases that must be refused."""
    source = source or name
    placement = (sources / f"{source}.yaml").read_text()
    for old, new in changes:
        assert old in placement, f"'{old}' is not in {source}.yaml"
        placement = placement.replace(old, new)
    (folder / f"{name}.yaml").write_text(placement)
    (folder / f"{name}.cdl").write_text((sources / f"{source}.cdl").read_text())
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


def wide_activ(made, row, column):
    """The Activ of the device of the given row whose gate stands in the given column."""
    width = made.placement["columns"][column][f"{row}_width"]
    return next(shape.box for shape in made.part.shapes
                if shape.layer == "Activ" and round(shape.box[3] - shape.box[1], 6) == width
                and shape.box[0] < made.positions[column] < shape.box[2])


@pytest.mark.parametrize("row", ["n", "p"])
def test_a_wider_device_keeps_act_c_past_its_gate_where_its_activ_steps_down(context, row):
    rules = context.rules
    made = builder("stack_unequal", context, STACK)
    made.logic()
    half = rules.Gat_a / 2

    # wide gate left of the narrow one
    left = wide_activ(made, row, 1)
    assert left[2] - (made.positions[1] + half) >= rules.Act_c - 1e-9
    assert (made.positions[3] - half) - left[2] == pytest.approx(rules.Gat_d)

    # wide gate right of the narrow one
    right = wide_activ(made, row, 7)
    assert (made.positions[7] - half) - right[0] >= rules.Act_c - 1e-9
    assert right[0] - (made.positions[5] + half) == pytest.approx(rules.Gat_d)


@pytest.mark.parametrize("widths, stepped", [
    ("n_width: 0.74, p_width: 1.12", False),
    ("n_width: 0.74, p_width: 0.84", True),
    ("n_width: 0.55, p_width: 1.12", True),
])
def test_only_a_diffusion_between_unequal_devices_takes_the_stepped_pitch(context, tmp_path, widths, stepped):
    folder = variant(tmp_path, "stack_unequal", [("n_width: 0.55, p_width: 0.84", widths)], sources=STACK)
    made = builder("stack_unequal", context, folder)
    made.logic()
    pitch = prim.stepped_pitch(context.rules, 0.13) if stepped else prim.bare_pitch(context.rules, 0.13)
    for bare in (2, 6):
        assert made.positions[bare] - made.positions[bare - 1] == pytest.approx(pitch)
        assert made.positions[bare + 1] - made.positions[bare] == pytest.approx(pitch)


@pytest.mark.parametrize("x, refused", [(0.725, False), (0.72, True)])
def test_a_stepped_column_one_grid_step_inside_its_pitch_is_refused(context, tmp_path, x, refused):
    folder = variant(tmp_path, "stack_unequal", [("{n: n1, p: p1,", f"{{n: n1, p: p1, x: {x},")], sources=STACK)
    made = builder("stack_unequal", context, folder)
    if refused:
        with pytest.raises(CellError, match="column 2 at x = 0.72 is closer than 0.215 um to column 1"):
            made.logic()
    else:
        made.logic()
        assert made.positions[2] == pytest.approx(x)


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
    with pytest.raises(CellError, match=r"unroutable \((density|cycle|search)\) at column \d+ \(x = [0-9.]+ um\)"):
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


def region(shapes, layer, net=None):
    found = db.Region()
    for shape in shapes:
        if shape.layer == layer and (net is None or shape.net == net):
            found.insert(db.Box(*(round(value * 1000) for value in shape.box)))
    return found.merged()


def landings(made, net):
    """On-grid Via1 landings of a pin, counted with KLayout apart from the builder's own test."""
    template = made.template
    own, metal2 = region(made.part.shapes, "Metal1", net), region(made.part.shapes, "Metal2")
    found = []
    for k in range(round(made.width / template.site_width)):
        for track in range(1, 8):
            x, y = round(template.metal2_x(k) * 1000), round(template.track_y(track) * 1000)
            inside = any((db.Region(db.Box(x - along, y - across, x + along, y + across)) - own).is_empty()
                         for along, across in ((145, 105), (105, 145)))
            pad = db.Region(db.Box(x - 100, y - 145, x + 100, y + 145))
            if inside and (pad.sized(209) & metal2).is_empty():
                found.append((k, track))
    return found


@pytest.mark.parametrize("name, pins", [("eftrack_mux2_1", ["A0", "A1", "S"]),
                                        ("eftrack_ebufn_2", ["A", "TE_B", "Z"]), ("eftrack_inv_1", ["A"]),
                                        ("eftrack_buf_1", ["A"]), ("eftrack_einvn_1", ["A", "TE_B", "Z"]),
                                        ("eftrack_einvn_2", ["A", "TE_B", "Z"])])
def test_grown_pins_reach_two_clear_landings(context, name, pins):
    made = builder(name, context)
    made.logic()
    space = round(context.rules.M1_b * 1000)
    for net in pins:
        assert len(landings(made, net)) >= 2, net
        assert region(made.part.shapes, "Metal1", net).space_check(space).is_empty(), net


@pytest.mark.parametrize("gap, taken", [(0.175, False), (0.18, True)])
def test_a_pin_bar_that_leaves_a_notch_in_its_own_net_is_not_taken(context, gap, taken):
    # a U of net probe, away from the cell's shapes: a bar with a stub at its left end, and a second stub
    made = builder("eftrack_inv_1", context, pins=False)
    made.logic()
    made.part.shapes += [Shape("Metal1", (10.0, 0.0, 11.0, 0.21), "probe"),
                         Shape("Metal1", (10.0, 0.0, 10.16, 0.6), "probe")]
    stub = (round(10.16 + gap, 3), 0.0, round(10.32 + gap, 3), 0.6)
    assert made.notch_free("probe", [stub]) is taken


@pytest.mark.parametrize("gap, landing", [(0.18, 0.24), (0.175, 0.72)])
def test_a_pin_is_not_grown_into_a_notch_of_its_own_net(context, gap, landing):
    # inv_1 grows A along track 3 (from y = 1.155) to Metal2 column 0. An A shape closer than M1.b below
    # that bar turns it to column 1.
    made = builder("eftrack_inv_1", context, pins=False)
    made.logic()
    below = (0.095, 0.8, 0.385, round(1.155 - gap, 3))
    made.part.shapes.append(Shape("Metal1", below, "A"))
    count = len(made.part.shapes)
    made.grow_pin("A")
    assert made.labels[-1][1] == pytest.approx(landing)
    for shape in made.part.shapes[count:]:
        space = prim.distance(below, shape.box)
        assert space == 0 or space >= context.rules.M1_b - 1e-9


def window(made, x, low, high):
    """Metal2 over the whole cell but a window around x between the tracks low and high."""
    template = made.template
    x0, x1 = round(x - 0.31, 3), round(x + 0.31, 3)
    y0, y1 = round(template.track_y(low) - 0.355, 3), round(template.track_y(high) + 0.355, 3)
    return [Shape("Metal2", (-1.0, -1.0, x0, 5.0), None), Shape("Metal2", (x1, -1.0, 6.0, 5.0), None),
            Shape("Metal2", (x0, -1.0, x1, y0), None), Shape("Metal2", (x0, y1, x1, 5.0), None)]


def test_a_pin_is_grown_through_a_window_of_two_landings_and_refused_at_one(context):
    # A0 of mux2_1 reaches x = 0.24 um on tracks 3 and 4; a window of one track leaves it one landing
    for high, grows in ((4, True), (3, False)):
        made = builder("eftrack_mux2_1", context, pins=False)
        made.logic()
        made.part.shapes.extend(window(made, 0.24, 3, high))
        if grows:
            made.grow_pin("A0")
            assert landings(made, "A0") == [(0, 3), (0, 4)]
        else:
            with pytest.raises(CellError, match="pin 'A0' finds no 2 clear on-grid landings"):
                made.grow_pin("A0")


def test_two_nets_joined_by_metal1_are_refused_as_a_short(context, tmp_path):
    # the A contact's pad moved onto the Y bar, with no pin grown from it
    folder = variant(tmp_path, "eftrack_inv_1", [("{net: A, x: 0.72}", "{net: A, x: 1.1}"), ("pins: [A]\n", "")])
    with pytest.raises(CellError, match="nets A, Y are shorted"):
        cell.build("eftrack_inv_1", context, folder)


def test_a_column_with_one_gate_net_given_per_row_shares_its_poly(context, tmp_path):
    folder = variant(tmp_path, "eftrack_mux2_1", [("{gate: A0, n_width", "{gate_n: A0, gate_p: A0, n_width")])
    drawn = cell.build("eftrack_mux2_1", context, folder)
    reference = cell.build("eftrack_mux2_1", context)
    assert sorted(shape.box for shape in drawn.shapes if shape.layer == "GatPoly") == \
        sorted(shape.box for shape in reference.shapes if shape.layer == "GatPoly")


@pytest.mark.parametrize("change, message", [
    (("  - {n: VSS, p: pm}\n  - {gate: sb", "  - {gate: sb"), "must start and end with a diffusion"),
    (("  - {n: xb, p: pm}\n  - {gate: A1", "  - {gate: A1"), "puts two gates side by side"),
    (("{n: VSS, p: pm}\n  - {n: sb, p: sb, x: 3.525}", "{n: VSS, p: pm}\n  - {n: sb, p: sb, x: 3.2}"),
     "column 9 at x = 3.2 is closer than 0.51 um to column 8"),
    (("  - {n: VSS, p: pm}\n  - {gate: sb", "  - [VSS, pm]\n  - {gate: sb"), "column 0 is not a mapping"),
    (("  - {net: X, vertical: 9}", "  - {net: X, horizontal: 3}"), "names the Metal2 track"),
    (("  - {n: VSS, p: pm}\n  - {gate: sb", "  - {n: VSS, p: pm, n_contacts: 0}\n  - {gate: sb"),
     "column 0 has no n contact, so it must lie between two n devices"),
])
def test_garbled_columns_and_wires_are_refused(context, tmp_path, change, message):
    folder = variant(tmp_path, "eftrack_mux2_1", [change])
    with pytest.raises(CellError, match=message):
        cell.build("eftrack_mux2_1", context, folder)


# column space and gate contacts against a column

def mux_columns(context, changes=None):
    made = builder("eftrack_mux2_1", context)
    for index, entry in (changes or {}).items():
        made.placement["columns"][index].update(entry)
    return made.place_columns(made.placement["columns"])


@pytest.mark.parametrize("space", [0, 0.1])
def test_a_column_space_moves_that_column_and_every_one_after_it(context, space):
    reference = mux_columns(context)
    moved = mux_columns(context, {11: {"space": space}})
    assert moved[:11] == reference[:11]
    assert moved[11:] == pytest.approx([x + space for x in reference[11:]])


@pytest.mark.parametrize("entry, message", [
    ({"space": -0.005}, "column 11 has a space that is not a length of 0 or more"),
    ({"space": "wide"}, "column 11 has a space that is not a length of 0 or more"),
    ({"space": True}, "column 11 has a space that is not a length of 0 or more"),
    ({"space": 0.1, "x": 4.2}, "column 11 gives both x and space"),
])
def test_a_garbled_column_space_is_refused(context, entry, message):
    with pytest.raises(CellError, match=message):
        mux_columns(context, {11: entry})


def shapes(drawn):
    return sorted((shape.layer, shape.box, shape.net or "") for shape in drawn.shapes)


@pytest.mark.parametrize("name, contact, column, dx", [
    ("eftrack_inv_1", 0, 0, 0.06), ("eftrack_inv_1", 0, 2, -0.45), ("eftrack_mux2_1", 3, 7, 0.63)])
def test_a_gate_contact_against_a_column_draws_what_its_x_draws(context, name, contact, column, dx):
    made = builder(name, context)
    entry = made.placement["gate_contacts"][contact]
    x = entry.pop("x")
    entry.update(column=column, dx=dx)
    drawn = made.build()
    assert made.gate_pads[contact]["x"] == x
    assert shapes(drawn) == shapes(cell.build(name, context))


@pytest.mark.parametrize("entry, message", [
    ({"column": 3}, "gate contact 'A' needs one column of the placement or an x"),
    ({"column": -1}, "gate contact 'A' needs one column of the placement or an x"),
    ({"column": True, "dx": -0.195}, "gate contact 'A' needs one column of the placement or an x"),
    ({"column": 0, "x": 0.72}, "gate contact 'A' needs one column of the placement or an x"),
    ({"column": 0, "dx": "wide"}, "gate contact 'A' has a dx that is not a length"),
    ({"dx": 0.06, "x": 0.72}, "gate contact 'A' gives dx without a column"),
])
def test_a_garbled_gate_contact_column_is_refused(context, entry, message):
    made = builder("eftrack_inv_1", context)
    made.placement["gate_contacts"] = [{"net": "A", **entry}]
    with pytest.raises(CellError, match=message):
        made.build()


# mux2_1 routes in its first assignment, so it needs no dogleg choice
@pytest.mark.parametrize("tries, refused", [(0, False), (-1, True), (True, True), ("many", True)])
def test_a_dogleg_count_that_is_not_a_count_is_refused(context, tries, refused):
    made = builder("eftrack_mux2_1", context)
    made.placement["dogleg_tries"] = tries
    if refused:
        with pytest.raises(CellError, match="dogleg_tries must be a count of 0 or more"):
            made.build()
    else:
        made.build()
        assert made.routing.assignments == 1
