from types import SimpleNamespace

import pytest

from eftrack.layout import primitives as prim
from eftrack.layout.primitives import PrimitiveError


def _layer(part, name):
    return [shape.box for shape in part.shapes if shape.layer == name]


def test_least_contacted_width_is_accepted_and_one_step_under_is_refused(rules):
    least = prim.min_contacted_width(rules)
    assert least == pytest.approx(rules.Cnt_a + 2 * rules.Cnt_c)
    prim.mos(rules, "nmos", least, rules.Gat_a, 0.5, 0.27, 1)
    with pytest.raises(PrimitiveError, match="width"):
        prim.mos(rules, "nmos", round(least - rules.grid, 3), rules.Gat_a, 0.5, 0.27, 1)


def test_least_gate_length_is_accepted_and_one_step_under_is_refused(rules):
    prim.mos(rules, "pmos", 1.12, rules.Gat_a, 0.5, 3.09, -1)
    with pytest.raises(PrimitiveError, match="Gat.a"):
        prim.mos(rules, "pmos", 1.12, round(rules.Gat_a - rules.grid, 3), 0.5, 3.09, -1)


def test_off_grid_values_are_refused(rules):
    with pytest.raises(PrimitiveError, match="grid"):
        prim.mos(rules, "nmos", 0.742, rules.Gat_a, 0.5, 0.27, 1)
    with pytest.raises(PrimitiveError, match="grid"):
        prim.via1(rules, 0.241, 0.42)


def test_unknown_kinds_are_refused(rules):
    with pytest.raises(PrimitiveError, match="kind"):
        prim.mos(rules, "nfet", 0.74, rules.Gat_a, 0.5, 0.27, 1)
    with pytest.raises(PrimitiveError, match="kind"):
        prim.tap(rules, "ztap", 0.5, [0.42])
    with pytest.raises(PrimitiveError, match="activ or poly"):
        prim.contact(rules, 0.5, 0.5, "metal")


def test_contacts_that_fit_and_one_more(rules):
    width = 0.74
    most = prim.max_contacts(rules, width)
    assert most == 2
    prim.mos(rules, "nmos", width, rules.Gat_a, 0.5, 0.27, 1, contacts=most)
    with pytest.raises(PrimitiveError, match="contacts"):
        prim.mos(rules, "nmos", width, rules.Gat_a, 0.5, 0.27, 1, contacts=most + 1)


def test_mos_geometry_follows_the_rules(rules):
    device = prim.mos(rules, "nmos", 0.74, 0.13, 0.66, 0.27, 1, fingers=2, contacts=2, nets=["S", "G", "D", "G", "S"])
    activ = _layer(device, "Activ")[0]
    assert activ[1] == pytest.approx(0.27) and activ[3] == pytest.approx(1.01)
    gates = device.terminals["gates"]
    columns = device.terminals["columns"]
    assert len(gates) == 2 and len(columns) == 3
    # contact to gate spacing is Cnt.f, contact enclosure in Activ is Cnt.c
    first_contact = columns[0]["contacts"][0]
    assert gates[0]["poly"][0] - first_contact[2] == pytest.approx(rules.Cnt_f)
    assert first_contact[0] - activ[0] == pytest.approx(rules.Cnt_c)
    assert first_contact[1] - activ[1] == pytest.approx(rules.Cnt_c)
    # gate end caps
    assert gates[0]["ends"] == pytest.approx((0.27 - rules.Gat_c, 1.01 + rules.Gat_c))


def test_pmos_contacts_stack_down_from_the_outer_edge(rules):
    device = prim.mos(rules, "pmos", 1.12, 0.13, 0.66, 3.09, -1, contacts=3)
    ys = sorted((cut[1] + cut[3]) / 2 for cut in device.terminals["columns"][0]["contacts"])
    assert ys == pytest.approx([2.26, 2.60, 2.94])


def test_finger_and_net_count_must_agree(rules):
    with pytest.raises(PrimitiveError, match="nets"):
        prim.mos(rules, "nmos", 0.74, 0.13, 0.66, 0.27, 1, fingers=2, nets=["S", "G", "D"])
    with pytest.raises(PrimitiveError, match="finger"):
        prim.mos(rules, "nmos", 0.74, 0.13, 0.66, 0.27, 1, fingers=0)


def test_via1_landing_size(rules):
    via = prim.via1(rules, 0.24, 0.42, metal1_endcap="x")
    metal1 = _layer(via, "Metal1")[0]
    assert metal1[2] - metal1[0] == pytest.approx(prim.landing_length(rules))
    assert metal1[3] - metal1[1] == pytest.approx(prim.landing_width(rules))
    metal2 = _layer(via, "Metal2")[0]
    assert metal2[3] - metal2[1] == pytest.approx(rules.V1_a + 2 * rules.M2_c1)


def test_poly_contact_enclosure(rules):
    part = prim.contact(rules, 0.72, 1.26, "poly")
    poly = _layer(part, "GatPoly")[0]
    cut = _layer(part, "Cont")[0]
    assert cut[0] - poly[0] == pytest.approx(rules.Cnt_d)


def test_tie_contacts_at_least_cnt_b_apart(rules):
    spaced = round(rules.Cnt_a + rules.Cnt_b, 3)
    prim.tap(rules, "ntap", 0.72, [2.10, round(2.10 + spaced, 3)])
    with pytest.raises(PrimitiveError, match="Cnt.b"):
        prim.tap(rules, "ntap", 0.72, [2.10, round(2.10 + spaced - rules.grid, 3)])


def test_ptap_implant_meets_cnt_g2_and_psd_area(rules):
    part = prim.tap(rules, "ptap", 0.72, [0.42, 0.76], implant_margin=0.10)
    implant = _layer(part, "pSD")[0]
    cut = _layer(part, "Cont")[0]
    assert cut[0] - implant[0] >= rules.Cnt_g2 - 1e-9
    with pytest.raises(PrimitiveError, match="pSD"):
        prim.tap(rules, "ptap", 0.72, [0.42])


def test_row_edge_inverts_the_contact_stack(rules):
    edge = prim.row_edge(rules, 0.42, 1)
    assert edge == pytest.approx(0.27)
    assert prim.contact_stack(rules, edge, 1, 1) == pytest.approx([0.42])
    assert prim.row_edge(rules, 2.94, -1) == pytest.approx(3.09)


def test_strap_runs_to_either_side_and_refuses_a_point_between_contacts(rules):
    cuts = [prim.square(rules, 0.66, 0.42, 0.08), prim.square(rules, 0.66, 0.76, 0.08)]
    down = prim.strap(rules, cuts, 0.0).shapes[0].box
    assert down[1] == pytest.approx(0.0) and down[3] == pytest.approx(0.84 + rules.M1_c1)
    up = prim.strap(rules, cuts, 3.36).shapes[0].box
    assert up[1] == pytest.approx(0.34 - rules.M1_c1) and up[3] == pytest.approx(3.36)
    with pytest.raises(PrimitiveError, match="strap"):
        prim.strap(rules, cuts, 0.60)


def test_ntap_names_the_hole_that_psd_must_leave(rules):
    part = prim.tap(rules, "ntap", 0.72, [2.10, 2.52])
    hole = part.terminals["psd_hole"]
    activ = part.terminals["activ"]
    cut = part.terminals["contacts"][0]
    assert activ[0] - hole[0] >= rules.pSD_d1 - 1e-9
    assert cut[0] - hole[0] >= rules.Cnt_g1 - 1e-9
    assert "psd_hole" not in prim.tap(rules, "ptap", 0.72, [0.42, 0.76], implant_margin=0.10).terminals


def test_bare_and_break_pitches_follow_the_rules(rules):
    assert prim.bare_pitch(rules, 0.13) == pytest.approx(rules.Gat_b / 2 + 0.065)
    assert prim.break_pitch(rules) == pytest.approx(rules.Cnt_a + 2 * rules.Cnt_c + rules.Act_b)


def test_the_stepped_pitch_leaves_act_c_and_gat_d_between_two_gates(rules):
    gap = 2 * prim.stepped_pitch(rules, 0.13) - 0.13
    assert gap == pytest.approx(rules.Act_c + rules.Gat_d)

    # half a gap off the grid is rounded up, and Gat.b holds where it is the larger
    odd = SimpleNamespace(Gat_b=0.18, Act_c=0.235, Gat_d=0.07, grid=0.005)
    assert prim.stepped_pitch(odd, 0.13) == pytest.approx(0.22)
    spread = SimpleNamespace(Gat_b=0.4, Act_c=0.23, Gat_d=0.07, grid=0.005)
    assert prim.stepped_pitch(spread, 0.13) == pytest.approx(0.265)


def test_an_inner_column_without_contacts_sits_gat_b_from_its_gates(rules):
    device = prim.mos(rules, "nmos", 0.74, 0.13, 0.66, 0.27, 1, fingers=2, contacts=[1, 0, 1],
                      nets=["S", "G", "M", "G", "D"])
    columns, gates = device.terminals["columns"], device.terminals["gates"]
    assert columns[1]["contacts"] == []
    assert gates[1]["poly"][0] - gates[0]["poly"][1] == pytest.approx(rules.Gat_b)
    assert gates[0]["poly"][0] - columns[0]["contacts"][0][2] == pytest.approx(rules.Cnt_f)


def test_explicit_positions_below_the_least_pitch_are_refused(rules):
    pitch = prim.column_pitch(rules, 0.13)
    prim.mos(rules, "nmos", 0.74, 0.13, 0.66, 0.27, 1, positions=[0.66, round(0.66 + pitch, 3), 1.5])
    with pytest.raises(PrimitiveError, match="closer than"):
        prim.mos(rules, "nmos", 0.74, 0.13, 0.66, 0.27, 1,
                 positions=[0.66, round(0.66 + pitch - rules.grid, 3), 1.5])


def test_cover_caps_its_outer_contacts_along_x(rules):
    cuts = [prim.square(rules, 0.66, 0.42, 0.08), prim.square(rules, 0.66, 0.76, 0.08)]
    boxes = [shape.box for shape in prim.cover(rules, cuts).shapes]
    assert min(box[1] for box in boxes) == pytest.approx(0.34)
    assert max(box[3] for box in boxes) == pytest.approx(0.84)
    assert min(box[0] for box in boxes) == pytest.approx(0.58 - rules.M1_c1)
