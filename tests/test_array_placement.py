# ============================================================================
# test_array_placement.py DAC array placement table
# ============================================================================
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "fuksa_dac_array.tcl")
GROUP_CELLS = [1, 1, 2, 4, 8, 16, 32, 64, 128]
SIZE = 16


def read_placement(text):
    """The 16 x 16 table of groups, top row first."""
    match = re.search(r"^set placement \{\n(.*?)\n\}", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise ValueError("no placement table")
    rows = [re.fullmatch(r"\s*\{([0-9 ]+)\}\s*", line) for line in match.group(1).splitlines()]
    if None in rows:
        raise ValueError("placement row not understood")
    table = [[int(word) for word in row.group(1).split()] for row in rows]
    if len(table) != SIZE or any(len(row) != SIZE for row in table):
        raise ValueError("placement is not %d x %d" % (SIZE, SIZE))
    return table


def cells_of(table):
    cells = {}
    for row, groups in enumerate(table):
        for column, group in enumerate(groups):
            cells.setdefault(group, []).append((row, column))
    return cells


@pytest.fixture(scope="module")
def table():
    with open(SCRIPT) as script:
        return read_placement(script.read())


def test_group_sizes(table):
    cells = cells_of(table)
    assert sorted(cells) == list(range(9))
    assert [len(cells[group]) for group in range(9)] == GROUP_CELLS


def test_common_centroid(table):
    centre = (SIZE - 1) / 2
    for group, members in cells_of(table).items():
        if len(members) < 2:
            continue
        assert sum(row for row, _ in members) / len(members) == pytest.approx(centre), group
        assert sum(column for _, column in members) / len(members) == pytest.approx(centre), group


def test_single_cells_are_diagonal_neighbours_at_the_centre(table):
    cells = cells_of(table)
    (row0, column0), (row1, column1) = cells[0][0], cells[1][0]
    assert {row0, row1} == {7, 8} and {column0, column1} == {7, 8}
    assert row0 != row1 and column0 != column1


def test_large_groups_take_whole_rows_in_pairs(table):
    for group in (6, 7, 8):
        rows = sorted({row for row, _ in cells_of(table)[group]})
        assert all(set(table[row]) == {group} for row in rows), group
        assert rows == sorted(SIZE - 1 - row for row in rows), group
    assert {group for row in (7, 8) for group in table[row]} == set(range(6))


@pytest.mark.parametrize("old, new", [
    ("{8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8}\n}", "{8 8 8 8 8 8 8 8 8 8 8 8 8 8 8}\n}"),
    ("{8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8}\n}", "{8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 x}\n}"),
    ("set placement {", "set placements {"),
])
def test_garbled_table_fails(old, new):
    with open(SCRIPT) as script:
        text = script.read()
    assert old in text
    with pytest.raises(ValueError):
        read_placement(text.replace(old, new))
