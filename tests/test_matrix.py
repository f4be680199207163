# ----------------------------------------------------------------------------
# test_matrix.py: matrix switching sequence, cells, line positions and gradient error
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


# ---- cells -----------------------------------------------------------------

SHAPES  = [(8, 8, 1), (2, 4, 1), (2, 4, 2), (3, 5, 1), (1, 1, 1), (8, 8, 0)]
STRAPS  = ("OUTP", "OUTN", "COLUMN", "VB_CAS", "VB_SRC")
FIXED   = {"CLK": "CLK_LATCH", "VB_CAS": "IBIAS", "VB_SRC": "VB_SRC", "VDDD": "VDDD", "VSSD": "VSSD", "VSSA": "VSSA"}
MISSING = [{}, {"matrix": {"rows": 8, "columns": 8}}, {"matrix": {"rows": 8, "dummy_ring": 1}}]


def placed(rows, columns, ring):
    return matrix.placements(arranged(rows, columns, ring))


def row_net(rows, logical):
    if logical == 0:
        return "VDDD"
    return "VSSD" if logical == rows else f"R{logical}"


def column_net(logical):
    return "VSSD" if logical == 0 else f"C{logical}"


def edges(cell):
    """(left, right) nets of a cell's side edges; OUTP lies on the left edge of a cell drawn unmirrored."""
    left, right = cell["nets"]["OUTP"], cell["nets"]["OUTN"]
    return (right, left) if cell["mirrored"] else (left, right)


def logical(cell):
    _, row, column = cell["name"].split("_")
    return int(row), int(column)


def test_the_eight_by_eight_matrix_has_its_cells_and_ring():
    cells = placed(8, 8, 1)
    assert len(cells) == 100
    assert Counter(cell["cell"] for cell in cells) == {"unit_cell": 63, "unit_cell_off": 1, "dummy_cell": 36}
    assert [cell["name"] for cell in cells if cell["cell"] == "unit_cell_off"] == ["XCELL_7_0"]
    assert len({cell["name"] for cell in cells}) == 100


@pytest.mark.parametrize("rows, columns, ring", SHAPES)
def test_every_place_holds_one_cell_bottom_row_first(rows, columns, ring):
    cells = placed(rows, columns, ring)
    high, wide = rows + 2 * ring, columns + 2 * ring
    places = [(row, column) for row in range(high) for column in range(wide)]
    assert [(cell["row"], cell["column"]) for cell in cells] == places
    assert len({cell["name"] for cell in cells}) == high * wide
    counts = Counter(cell["cell"] for cell in cells)
    assert counts["unit_cell"] == rows * columns - 1
    assert counts["unit_cell_off"] == 1
    assert counts["dummy_cell"] == high * wide - rows * columns


@pytest.mark.parametrize("rows, columns, ring", SHAPES)
def test_odd_columns_are_mirrored_and_only_the_rows_below_are_flipped(rows, columns, ring):
    for cell in placed(rows, columns, ring):
        assert cell["mirrored"] == (cell["column"] % 2 == 1), cell["name"]
        assert cell["flipped"] == (cell["row"] < ring), cell["name"]


@pytest.mark.parametrize("rows, columns, ring", SHAPES)
def test_active_cells_take_their_decoder_lines_at_their_centre_out_place(rows, columns, ring):
    active = [cell for cell in placed(rows, columns, ring) if cell["cell"] != "dummy_cell"]
    assert sorted(logical(cell) for cell in active) == [(j, i) for j in range(rows) for i in range(columns)]
    physical_rows, physical_columns = matrix.centre_out(rows), matrix.centre_out(columns)
    for cell in active:
        j, i = logical(cell)
        assert (cell["row"], cell["column"]) == (ring + physical_rows[j], ring + physical_columns[i])
        assert cell["nets"]["ROW"] == row_net(rows, j)
        assert cell["nets"]["ROW_NEXT"] == row_net(rows, j + 1)
        assert cell["nets"]["COLUMN"] == column_net(i)
        assert {port: cell["nets"][port] for port in FIXED} == FIXED
        assert cell["cell"] == ("unit_cell_off" if (j, i) == (rows - 1, 0) else "unit_cell")


@pytest.mark.parametrize("rows, columns, ring", SHAPES)
def test_only_the_off_cell_has_both_its_next_row_and_column_low(rows, columns, ring):
    # SEL = ROW (ROW_NEXT + COLUMN), so this cell is never selected
    low = [cell["name"] for cell in placed(rows, columns, ring)
           if cell["cell"] != "dummy_cell" and cell["nets"]["ROW_NEXT"] == cell["nets"]["COLUMN"] == "VSSD"]
    assert low == [f"XCELL_{rows - 1}_0"]


@pytest.mark.parametrize("rows, columns, ring", SHAPES)
def test_every_shared_side_edge_carries_one_net(rows, columns, ring):
    cells = placed(rows, columns, ring)
    wide = columns + 2 * ring
    for row in range(rows + 2 * ring):
        line = cells[row * wide:(row + 1) * wide]
        for left, right in zip(line, line[1:]):
            assert edges(left)[1] == edges(right)[0], (left["name"], right["name"])
        if ring:
            assert edges(line[0])[0] == edges(line[-1])[1] == "VSSA"


@pytest.mark.parametrize("rows, columns, ring", SHAPES)
def test_active_cells_have_one_output_on_each_side_edge(rows, columns, ring):
    for cell in placed(rows, columns, ring):
        if cell["cell"] != "dummy_cell":
            assert sorted(edges(cell)) == ["OUTN", "OUTP"], cell["name"]


@pytest.mark.parametrize("rows, columns, ring", SHAPES)
def test_dummy_columns_tie_every_strap_to_vssa_but_the_shared_edges(rows, columns, ring):
    cells = placed(rows, columns, ring)
    active = range(ring, ring + columns)
    for cell in cells:
        column = cell["column"]
        if column in active:
            continue
        assert cell["cell"] == "dummy_cell"
        assert [cell["nets"][port] for port in ("COLUMN", "VB_CAS", "VB_SRC", "VSSA")] == ["VSSA"] * 4
        for side, neighbour in enumerate((column - 1, column + 1)):
            if neighbour in active:
                assert edges(cell)[side] in ("OUTP", "OUTN"), cell["name"]
            else:
                assert edges(cell)[side] == "VSSA", cell["name"]


@pytest.mark.parametrize("rows, columns, ring", SHAPES)
def test_dummy_rows_carry_their_columns_lines(rows, columns, ring):
    physical = matrix.centre_out(columns)
    for cell in placed(rows, columns, ring):
        if cell["cell"] == "dummy_cell" and ring <= cell["column"] < ring + columns:
            assert not ring <= cell["row"] < ring + rows
            assert cell["nets"]["COLUMN"] == column_net(physical.index(cell["column"] - ring))
            assert (cell["nets"]["VB_CAS"], cell["nets"]["VB_SRC"]) == ("IBIAS", "VB_SRC")


@pytest.mark.parametrize("rows, columns, ring", SHAPES)
def test_every_strap_runs_unbroken_up_its_column(rows, columns, ring):
    cells = placed(rows, columns, ring)
    for column in range(columns + 2 * ring):
        stack = [cell for cell in cells if cell["column"] == column]
        for port in STRAPS:
            assert len({cell["nets"][port] for cell in stack}) == 1, (column, port)


def test_dummies_take_only_the_dummy_cells_ports():
    for cell in placed(8, 8, 1):
        if cell["cell"] == "dummy_cell":
            assert set(cell["nets"]) == {*STRAPS, "VSSA"}


def test_a_ring_of_none_leaves_the_matrix_alone():
    cells = placed(8, 8, 0)
    assert len(cells) == 64 and all(cell["cell"] != "dummy_cell" for cell in cells)


@pytest.mark.parametrize("rows", [1, 2, 8])
def test_row_lines_at_their_ends(rows):
    record = arranged(rows, 8)
    assert matrix.row_line(record, 0) == "VDDD"
    assert matrix.row_line(record, rows) == "VSSD"
    assert [matrix.row_line(record, index) for index in range(1, rows)] == [f"R{index}" for index in range(1, rows)]


def test_column_lines_at_their_end():
    assert [matrix.column_line(index) for index in range(3)] == ["VSSD", "C1", "C2"]


@pytest.mark.parametrize("line", ["row -1", "row 9", "column -1"])
def test_lines_past_the_matrix_are_refused(line):
    side, index = line.split()
    with pytest.raises(DesignError):
        if side == "row":
            matrix.row_line(arranged(8, 8), int(index))
        else:
            matrix.column_line(int(index))


@pytest.mark.parametrize("record", MISSING)
def test_placements_fail_without_the_matrix_keys(record):
    with pytest.raises((DesignError, KeyError)):
        matrix.placements(record)


@pytest.mark.parametrize("record", [*MISSING, {"matrix": None}])
def test_placements_refuse_a_record_without_the_matrix_by_name(record):
    with pytest.raises(DesignError, match="matrix"):
        matrix.placements(record)


@pytest.mark.parametrize("rows, columns", [(0, 8), (8, 0), (True, 8), (8, 2.5)])
def test_placements_refuse_a_side_without_a_sequence(rows, columns):
    with pytest.raises(DesignError, match="is not a whole count"):
        placed(rows, columns, 1)


@pytest.mark.parametrize("ring", [1.5, "1", None])
def test_placements_fail_on_a_ring_that_is_not_a_count(ring):
    with pytest.raises((DesignError, TypeError)):
        placed(8, 8, ring)


@pytest.mark.parametrize("ring", [-1, True])
def test_placements_refuse_a_negative_or_boolean_ring(ring):
    with pytest.raises(DesignError):
        placed(8, 8, ring)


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


# ---- gradient error --------------------------------------------------------

def test_gradient_on_two_by_two_matches_the_hand_sums():
    square = arranged(2, 2)
    assert matrix.gradient_profile(square, "rows") == pytest.approx([0, 2 / 601, -2 / 601, 0], rel=1e-9, abs=1e-15)
    assert matrix.gradient_profile(square, "columns") == pytest.approx([0, -2 / 599, -4 / 599, 0], rel=1e-9, abs=1e-15)


def test_gradient_directions_differ_where_the_decoding_differs():
    assert matrix.gradient_inl(arranged(2, 2), "rows") == pytest.approx(2 / 601, rel=1e-9)
    assert matrix.gradient_inl(arranged(2, 2), "columns") == pytest.approx(4 / 599, rel=1e-9)
    assert matrix.gradient_inl(arranged(8, 8), "rows") == pytest.approx(498 / 88201, rel=1e-9)
    assert matrix.gradient_inl(arranged(8, 8), "columns") == pytest.approx(448 / 12601, rel=1e-9)


def test_gradient_follows_the_switching_sequence():
    profile = matrix.gradient_profile(arranged(4, 2), "columns")
    assert profile == pytest.approx([value / 4203 for value in (0, -10, -20, -16, -12, 6, 24, 0)], rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("direction", ["rows", "columns"])
def test_centre_out_order_beats_the_logical_order(direction):
    centre_out = matrix.gradient_inl(arranged(8, 8), direction)
    logical = matrix.gradient_inl(arranged(8, 8), direction, positions=range(8))
    assert logical > 1.5 * centre_out


@pytest.mark.parametrize("direction", ["rows", "columns"])
def test_gradient_error_is_linear_in_the_gradient(direction):
    square = arranged(8, 8)
    tiny = matrix.gradient_inl(square, direction, 1e-12)
    assert 0 < tiny < 1e-11
    assert tiny / 1e-12 == pytest.approx(matrix.gradient_inl(square, direction, 1e-6) / 1e-6, rel=1e-5)
    assert matrix.gradient_inl(square, direction, 2e-6) == pytest.approx(2 * matrix.gradient_inl(square, direction, 1e-6), rel=1e-5)
    assert matrix.gradient_inl(square, direction, 0.02) == pytest.approx(2 * matrix.gradient_inl(square, direction, 0.01), rel=1e-3)


def test_gradient_takes_the_worst_code_when_it_is_positive():
    profile = matrix.gradient_profile(arranged(4, 2), "columns")
    assert min(profile) == pytest.approx(-20 / 4203, rel=1e-9)
    assert matrix.gradient_inl(arranged(4, 2), "columns") == pytest.approx(24 / 4203, rel=1e-9)


def test_gradient_takes_the_worst_code_when_it_is_negative():
    mirrored = [2, 1, 0, 3]
    profile = matrix.gradient_profile(arranged(4, 2), "columns", positions=mirrored)
    assert max(profile) == pytest.approx(20 / 4197, rel=1e-9)
    assert matrix.gradient_inl(arranged(4, 2), "columns", positions=mirrored) == pytest.approx(24 / 4197, rel=1e-9)


@pytest.mark.parametrize("gradient", [1e-12, 1.999])
def test_gradient_just_inside_its_limits_is_taken(gradient):
    assert matrix.gradient_inl(arranged(8, 8), "rows", gradient) > 0


@pytest.mark.parametrize("gradient", [0, -0.01, 2, float("nan"), float("inf"), True, "0.01", None])
def test_gradient_outside_its_limits_is_refused(gradient):
    with pytest.raises(DesignError, match="gradient of"):
        matrix.gradient_inl(arranged(8, 8), "rows", gradient)


@pytest.mark.parametrize("direction", ["row", "Columns", "", None, 0])
def test_gradient_refuses_an_unknown_direction(direction):
    with pytest.raises(DesignError, match="gradient direction"):
        matrix.gradient_inl(arranged(8, 8), direction)


@pytest.mark.parametrize("record", [{}, {"matrix": {"rows": 8}}, {"matrix": {"columns": 8}}, {"matrix": None}, None])
def test_gradient_refuses_a_record_without_the_matrix(record):
    with pytest.raises(DesignError, match="no matrix rows and columns"):
        matrix.gradient_inl(record, "rows")


def test_gradient_needs_two_lines_to_run_across():
    assert matrix.gradient_inl(arranged(2, 2), "rows") == pytest.approx(2 / 601, rel=1e-9)
    with pytest.raises(DesignError, match="at least two columns"):
        matrix.gradient_inl(arranged(8, 1), "rows")
    with pytest.raises(DesignError, match="no switching sequence"):
        matrix.gradient_inl(arranged(0, 8), "rows")


@pytest.mark.parametrize("positions", [[0, 1, 2], [0, 1, 2, 2], [0, 1, 2, 3, 4], [0.0, 1.0, 2.0, 3.0], 4, [None] * 4])
def test_gradient_refuses_positions_that_are_not_an_order(positions):
    with pytest.raises(DesignError, match="not an order of 4 rows"):
        matrix.gradient_inl(arranged(4, 2), "columns", positions=positions)
