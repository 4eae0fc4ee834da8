import re

import pytest

from eftrack import ROOT
from eftrack.views import libparse, summary

LIBERTY = ROOT / "lib" / "eftrack_typ_1p20V_25C.lib"


def _cell(first, second):
    """A cell with two arcs whose [1][1] delays are first and second."""
    def timing(pin, value):
        rows = f'"0.01, 0.02", "0.03, {value}"'
        return (f'timing () {{ related_pin : "{pin}"; '
                f'cell_rise (t) {{ index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); values ({rows}); }} '
                f'cell_fall (t) {{ index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); values ({rows}); }} }}')
    text = (f"library (test) {{ cell (mux) {{ pin (X) {{ direction : output; "
            f"{timing('A0', first)} {timing('S', second)} }} }} }}")
    return libparse.parse(text).children("cell")[0]


def test_worst_arc_is_picked_in_either_order():
    assert summary.worst(_cell(0.2, 0.3)) == (pytest.approx(0.3), "S->X, cell_rise")
    assert summary.worst(_cell(0.3, 0.2)) == (pytest.approx(0.3), "A0->X, cell_rise")


def test_lookup_is_exact_on_the_grid_and_linear_between():
    slews, loads = [0.1, 0.3], [0.01, 0.03]
    rows = [[1.0, 2.0], [3.0, 5.0]]
    assert summary.lookup(slews, loads, rows, 0.3, 0.01) == pytest.approx(3.0)
    # halfway both ways: the mean of the four corners, (1 + 2 + 3 + 5) / 4
    assert summary.lookup(slews, loads, rows, 0.2, 0.02) == pytest.approx(2.75)


def test_point_outside_the_table_fails():
    with pytest.raises(summary.SummaryError, match="outside"):
        summary.lookup([0.1, 0.3], [0.01, 0.03], [[1, 2], [3, 4]], 0.4, 0.02)


@pytest.mark.parametrize("kind, table, taken", [("three_state_enable_rise", "cell_rise", True),
                                                ("three_state_disable_rise", "cell_fall", False),
                                                ("three_state_enable", "cell_rise", False)])
def test_an_arc_split_by_edge_needs_only_its_own_table(kind, table, taken):
    rows = '"0.01, 0.02", "0.03, 0.25"'
    text = (f'library (test) {{ cell (einvn) {{ pin (Z) {{ direction : output; timing () {{ related_pin : "TE_B"; '
            f'timing_type : {kind}; {table} (t) {{ index_1 ("0.0186, 0.0966"); index_2 ("0.001, 0.0234"); '
            f'values ({rows}); }} }} }} }} }}')
    cell = libparse.parse(text).children("cell")[0]
    if taken:
        assert summary.worst(cell) == (pytest.approx(0.25), f"TE_B->Z ({kind}), {table}")
    else:
        with pytest.raises(summary.SummaryError, match="has 0 cell_"):
            summary.worst(cell)


def test_cell_without_a_delay_table_fails():
    text = "library (test) { cell (tap) { area : 1; } }"
    with pytest.raises(summary.SummaryError, match="no delay table"):
        summary.worst(libparse.parse(text).children("cell")[0])


def test_inverter_figure_against_its_table_entries():
    """The summary against the greatest [1][1] entry of the inverter's delay tables, read with a regular
    expression."""
    text = LIBERTY.read_text()
    cell = text[text.index("cell (eftrack_inv_1)"):text.index("cell (", text.index("cell (eftrack_inv_1)") + 5)]
    entries = []
    for name in ("cell_rise", "cell_fall"):
        start = cell.index(f"{name} (")
        values = cell.index("values", start)
        rows = re.findall(r'"([^"]*)"', cell[values:cell.index(");", values)])
        entries.append(float(rows[1].split(",")[1]))
    assert summary.worst_of(LIBERTY, ["eftrack_inv_1"])["eftrack_inv_1"][0] == pytest.approx(max(entries))
