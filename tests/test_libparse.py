import re

import pytest

from eftrack import rules
from eftrack.views import libparse
from eftrack.views.libparse import LibertyReadError

from conftest import CASES


def test_small_library_tree():
    library = libparse.read(CASES / "liberty_small.lib")
    assert (library.kind, library.name) == ("library", "small")
    assert library.attributes == {"time_unit": "1ns", "comment": "a /* in a string */ is text"}
    assert library.complex == [("capacitive_load_unit", ["1", "pf"])]
    assert [(group.kind, group.name) for group in library.groups] == [
        ("lu_table_template", "delay_2x3"), ("cell", "small_inv")]

    cell = library.child("cell", "small_inv")
    assert cell.attributes == {"area": "4.8384"}
    assert [(group.kind, group.name) for group in cell.groups] == [("pin", "Y"), ("pin", "A")]
    assert cell.child("pin", "A").attributes == {"direction": "input", "capacitance": "0.003"}

    output = cell.child("pin", "Y")
    assert output.attributes == {"direction": "output", "function": "!A"}
    [timing] = output.groups
    assert (timing.kind, timing.name, timing.attributes) == ("timing", None, {"related_pin": "A"})
    [rise] = timing.groups
    assert (rise.kind, rise.name, rise.line) == ("cell_rise", "delay_2x3", 17)
    assert [name for name, _ in rise.complex] == ["index_1", "index_2", "values"]
    assert rise.complex[2] == ("values", ["1, 2, 3", "4, 5, 6"])
    assert libparse.table(rise) == ([0.1, 0.2], [0.01, 0.02, 0.03], [[1, 2, 3], [4, 5, 6]])


@pytest.mark.parametrize("case, line, message", [
    ("liberty_unbalanced.lib", 8, "group library opened at line 1 is not closed"),
    ("liberty_no_semicolon.lib", 5, "expected ';' after area : 4.8384"),
    ("liberty_empty.lib", 1, "no library group"),
    ("liberty_trailing_text.lib", 4, "text after the library group"),
    ("liberty_no_library.lib", 1, "expected a library group"),
])
def test_garbled_file_is_refused(case, line, message):
    with pytest.raises(LibertyReadError) as caught:
        libparse.read(CASES / case)
    assert f"{case}:{line}: {message}" in str(caught.value)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(LibertyReadError, match="missing.lib: Liberty file is missing"):
        libparse.read(tmp_path / "missing.lib")


def test_short_row_is_refused():
    library = libparse.read(CASES / "liberty_short_row.lib")
    rise = library.child("cell", "small_inv").child("pin", "Y").groups[0].groups[0]
    with pytest.raises(LibertyReadError, match=r"liberty_short_row.lib:10: .*row 1 of values has 2 entries, not 3"):
        libparse.table(rise)


def test_kit_liberty_reads():
    path = rules.kit_file("ihp-sg13g2", "liberty_tt")
    library = libparse.read(path)

    # Cell count from a plain text search
    cells = re.findall(r"^\s*cell\s*\(", path.read_text(), re.M)
    assert len(library.children("cell")) == len(cells) > 0
    assert library.child("cell", "sg13g2_inv_1").child("pin", "Y").attributes["function"] == "!(A)"

    tables = 0
    stack = [library]
    while stack:
        group = stack.pop()
        stack += group.groups
        if group.complex_values("values") and group.complex_values("index_1"):
            libparse.table(group)
            tables += 1
    assert tables > 1000
