# ----------------------------------------------------------------------------
# test_matrix.py: switching sequence and line positions of the matrix
# ----------------------------------------------------------------------------

from collections import Counter
from types import SimpleNamespace

import pytest

from woolly_cells import DesignError, matrix

UNIT   = SimpleNamespace(top=5000, levels=[1200, 1500, 1800])    # nm, one active row
DUMMY  = 3000                                                    # nm, the ring's dummy row
WIDTH  = 4000                                                    # nm, one cell
COLUMN = 900                                                     # nm, column input from the cell's left edge


def arranged(rows, columns, ring=1):
    return {"matrix": {"rows": rows, "columns": columns, "dummy_ring": ring}}


# ---- switching sequence ----------------------------------------------------

@pytest.mark.parametrize("count", range(1, 17))
def test_sequence_is_a_permutation(count):
    assert sorted(matrix.centre_out(count)) == list(range(count))


@pytest.mark.parametrize("count", range(1, 17))
def test_sequence_runs_from_the_centre_out(count):
    centre = (count - 1) / 2
    distances = [abs(position - centre) for position in matrix.centre_out(count)]
    assert distances == sorted(distances)
    assert distances[0] == min(distances)


@pytest.mark.parametrize("count", range(2, 17, 2))
def test_even_sequence_fills_symmetric_pairs(count):
    positions = matrix.centre_out(count)
    for first, second in zip(positions[::2], positions[1::2]):
        assert first + second == count - 1


@pytest.mark.parametrize("count", range(3, 17))
def test_side_filled_first_alternates_from_pair_to_pair(count):
    positions = matrix.centre_out(count)
    pairs = list(zip(positions[count % 2::2], positions[count % 2 + 1::2]))
    below = [first < second for first, second in pairs]
    assert below == [index % 2 == 0 for index in range(len(pairs))]


@pytest.mark.parametrize("count", [0, -1, True, 2.5, None, "8"])
def test_sequence_refuses_a_count_that_is_not_a_positive_integer(count):
    with pytest.raises(DesignError, match="no switching sequence"):
        matrix.centre_out(count)


def test_record_sequence_follows_rows_and_columns():
    found = matrix.sequence(arranged(4, 8))
    assert found == {"rows": matrix.centre_out(4), "columns": matrix.centre_out(8)}


# ---- row lines -------------------------------------------------------------

@pytest.mark.parametrize("rows, ring", [(1, 1), (2, 1), (5, 1), (8, 1), (8, 0), (16, 2)])
def test_every_row_line_lands_on_its_two_rows(rows, ring):
    pins = matrix.row_pins(arranged(rows, 8, ring), UNIT, DUMMY)
    counts = Counter(name for name, _ in pins)
    assert counts == Counter({"VDDD": 1, "VSSD": 1, **{f"R{index}": 2 for index in range(1, rows)}})

    # Row j takes R(j) on ROW and R(j + 1) on ROW_NEXT
    positions = matrix.centre_out(rows)
    names = ["VDDD"] + [f"R{index}" for index in range(1, rows)] + ["VSSD"]
    expected = []
    for logical, position in enumerate(positions):
        bottom = ring * DUMMY + position * UNIT.top
        expected += [(names[logical], bottom + UNIT.levels[0]), (names[logical + 1], bottom + UNIT.levels[1])]
    assert sorted(pins) == sorted(expected)

    low, high = ring * DUMMY, ring * DUMMY + rows * UNIT.top
    assert all(low < y < high for _, y in pins)
    assert [y for _, y in pins] == sorted(y for _, y in pins)


def test_row_lines_refuse_a_row_without_height():
    flat = SimpleNamespace(top=0, levels=UNIT.levels)
    with pytest.raises(DesignError, match="positive height"):
        matrix.row_pins(arranged(8, 8), flat, DUMMY)
    with pytest.raises(DesignError, match="positive height"):
        matrix.row_pins(arranged(8, 8), UNIT, -1)


def test_row_lines_refuse_a_matrix_without_rows():
    with pytest.raises(DesignError, match="no switching sequence"):
        matrix.row_pins(arranged(0, 8), UNIT, DUMMY)


# ---- column lines ----------------------------------------------------------

@pytest.mark.parametrize("columns, ring", [(1, 1), (2, 1), (7, 1), (8, 1), (8, 0), (16, 2)])
def test_every_column_line_lands_once_on_its_column(columns, ring):
    pins = matrix.column_pins(arranged(8, columns, ring), WIDTH, COLUMN)
    counts = Counter(name for name, _ in pins)
    assert counts == Counter({"VSSD": 1, **{f"C{index}": 1 for index in range(1, columns)}})

    # Odd physical columns are mirrored about their cell's centre
    names = ["VSSD"] + [f"C{index}" for index in range(1, columns)]
    placed = dict(pins)
    for logical, position in enumerate(matrix.centre_out(columns)):
        physical = ring + position
        offset = WIDTH - COLUMN if physical % 2 else COLUMN
        assert placed[names[logical]] == physical * WIDTH + offset

    low, high = ring * WIDTH, (ring + columns) * WIDTH
    assert all(low < x < high for _, x in pins)


def test_mirrored_neighbours_face_each_other():
    pins = sorted(x for _, x in matrix.column_pins(arranged(8, 8, 0), WIDTH, COLUMN))
    gaps = [second - first for first, second in zip(pins, pins[1:])]
    assert gaps == [2 * (WIDTH - COLUMN) if index % 2 == 0 else 2 * COLUMN for index in range(len(gaps))]


@pytest.mark.parametrize("column_x", [1, WIDTH - 1])
def test_column_line_just_inside_the_cell_is_taken(column_x):
    assert len(matrix.column_pins(arranged(8, 8), WIDTH, column_x)) == 8


@pytest.mark.parametrize("column_x", [0, WIDTH, -1, WIDTH + 1, float("nan")])
def test_column_line_outside_the_cell_is_refused(column_x):
    with pytest.raises(DesignError, match="outside a cell"):
        matrix.column_pins(arranged(8, 8), WIDTH, column_x)
