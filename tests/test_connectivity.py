import pytest

from eftrack.layout import connectivity
from eftrack.layout.connectivity import ConnectivityError
from eftrack.layout.primitives import Shape
from layout_check import spacing_check

SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Via1": 0.22}
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Via1": 0.19}


def _pieces(shapes):
    return sorted(sorted(piece) for piece in connectivity.components(shapes))


def test_bars_sharing_an_edge_join_and_bars_meeting_at_a_corner_do_not():
    edge = [Shape("Metal1", (0.0, 0.0, 0.16, 1.0)), Shape("Metal1", (0.16, 0.5, 0.5, 0.66))]
    corner = [Shape("Metal1", (0.0, 0.0, 0.16, 1.0)), Shape("Metal1", (0.16, 1.0, 0.5, 1.16))]
    assert _pieces(edge) == [[0, 1]]
    assert _pieces(corner) == [[0], [1]]


def test_via1_joins_metal1_to_metal2_and_its_absence_is_an_open():
    metal1 = Shape("Metal1", (0.0, 0.0, 1.0, 0.2))
    metal2 = Shape("Metal2", (0.8, -0.5, 1.0, 1.0))
    via = Shape("Via1", (0.81, 0.01, 0.99, 0.19))
    terminals = [("A", "Metal1", (0.1, 0.1)), ("A", "Metal2", (0.9, 0.9))]

    assert _pieces([metal1, metal2, via]) == [[0, 1, 2]]
    assert connectivity.check([metal1, metal2, via], terminals) == []

    problems = connectivity.check([metal1, metal2], terminals)
    assert len(problems) == 1
    assert "net A is open" in problems[0] and "2 separate pieces" in problems[0]


def test_net_attribute_plays_no_part():
    shapes = [Shape("Metal1", (0.0, 0.0, 0.5, 0.2), "A"), Shape("Metal1", (0.4, 0.0, 1.0, 0.2), "B")]
    problems = connectivity.check(shapes, [("A", "Metal1", (0.1, 0.1)), ("B", "Metal1", (0.9, 0.1))])
    assert problems == ["nets A, B are shorted together in one piece"]


def test_terminal_on_no_shape_is_reported():
    shapes = [Shape("Metal1", (0.0, 0.0, 1.0, 0.2))]
    problems = connectivity.check(shapes, [("A", "Metal1", (0.5, 0.1)), ("A", "Metal2", (0.5, 0.1))])
    assert len(problems) == 1
    assert "net A on Metal2 at (0.5, 0.1)" in problems[0] and "no shape" in problems[0]


def test_correct_two_net_layout_has_no_problems():
    shapes = [
        Shape("GatPoly", (0.2, 0.0, 0.33, 1.0)),
        Shape("Cont", (0.18, 1.05, 0.34, 1.21)),
        Shape("GatPoly", (0.14, 1.0, 0.38, 1.26)),
        Shape("Metal1", (0.12, 1.0, 0.4, 1.26)),
        Shape("Activ", (0.0, 0.0, 0.6, 0.6)),
        Shape("Metal1", (0.5, 0.0, 0.7, 0.8)),
        Shape("Via1", (0.51, 0.6, 0.69, 0.78)),
        Shape("Metal2", (0.5, 0.55, 1.5, 0.8)),
    ]
    terminals = [
        ("IN", "GatPoly", (0.25, 0.3)),
        ("IN", "Metal1", (0.26, 1.13)),
        ("OUT", "Metal1", (0.6, 0.1)),
        ("OUT", "Metal2", (1.4, 0.7)),
    ]
    assert connectivity.check(shapes, terminals) == []


def test_unreadable_input_is_refused():
    shapes = [Shape("Metal1", (0.0, 0.0, 1.0, 0.2))]
    with pytest.raises(ConnectivityError, match="no terminals"):
        connectivity.check(shapes, [])
    with pytest.raises(ConnectivityError, match="unreadable"):
        connectivity.check([Shape("Metal1", (0.0, "x", 1.0, 0.2))], [("A", "Metal1", (0.1, 0.1))])
    with pytest.raises(ConnectivityError, match="not modelled"):
        connectivity.components([Shape("Metal3", (0.0, 0.0, 1.0, 0.2))])


def _bars(gap, width=0.16, net=None):
    first = Shape("Metal1", (0.0, 0.0, width, 1.0), net)
    second = Shape("Metal1", (round(width + gap, 6), 0.0, round(2 * width + gap, 6), 1.0), net)
    return [first, second]


def test_klayout_space_passes_at_the_rule_and_fails_just_under():
    assert spacing_check(_bars(0.18), SPACE, WIDTH) == []
    problems = spacing_check(_bars(0.175), SPACE, WIDTH)
    assert len(problems) == 1
    assert problems[0].startswith("Metal1 space 0.175 um under 0.18 um")


def test_klayout_space_ignores_nets_and_catches_notches():
    assert any("Metal1 space" in problem for problem in spacing_check(_bars(0.1, net="A"), SPACE, WIDTH))

    # U shape, notch 0.1 wide
    notch = [
        Shape("Metal1", (0.0, 0.0, 0.16, 1.0)),
        Shape("Metal1", (0.16, 0.0, 0.26, 0.3)),
        Shape("Metal1", (0.26, 0.0, 0.42, 1.0)),
    ]
    problems = spacing_check(notch, SPACE, WIDTH)
    assert len(problems) == 1 and problems[0].startswith("Metal1 space 0.1 um")


def test_klayout_width_fails_just_under_the_rule():
    assert spacing_check([Shape("Metal1", (0.0, 0.0, 0.16, 1.0))], SPACE, WIDTH) == []
    problems = spacing_check([Shape("Metal1", (0.0, 0.0, 0.155, 1.0))], SPACE, WIDTH)
    assert len(problems) == 1
    assert problems[0].startswith("Metal1 width 0.155 um under 0.16 um")
