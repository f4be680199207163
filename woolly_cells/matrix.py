# ----------------------------------------------------------------------------
# matrix.py: switching sequence, line positions and gradient error of the cell matrix
# ----------------------------------------------------------------------------

import math

from woolly_cells import DesignError

ACROSS = {"rows": "columns", "columns": "rows"}    # the lines that a gradient runs across

# ---- switching sequence ----------------------------------------------------

def centre_out(count):
    """Physical position of each logical row or column, counted from the bottom or left.

    Logical index 0 sits next to the centre and each later pair takes the two
    places one step further out, one either side, so a linear gradient is
    cancelled pair by pair. The side that a pair fills first alternates, so
    the error left by the first of each pair does not add up along the code.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise DesignError(f"a matrix side of {count!r} has no switching sequence")
    positions = []
    if count % 2:
        centre = count // 2
        positions.append(centre)
        for step in range(1, centre + 1):
            pair = (centre - step, centre + step)
            positions += pair if step % 2 else pair[::-1]
    else:
        lower = count // 2 - 1
        for step in range(count // 2):
            pair = (lower - step, lower + 1 + step)
            positions += pair if step % 2 == 0 else pair[::-1]
    return positions


def sequence(record):
    """{"rows": [...], "columns": [...]}: physical position of each logical row and column."""
    matrix = record["matrix"]
    return {"rows": centre_out(matrix["rows"]), "columns": centre_out(matrix["columns"])}


# ---- cells -----------------------------------------------------------------

def shape(record):
    """(rows, columns, dummy ring) of the record's matrix, each a whole count."""
    matrix = record.get("matrix") if isinstance(record, dict) else None
    if not isinstance(matrix, dict):
        raise DesignError("the design record holds no matrix table")
    counts = []
    for key, least in (("rows", 1), ("columns", 1), ("dummy_ring", 0)):
        value = matrix.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise DesignError(f"matrix.{key} = {value!r} is not a whole count of at least {least}")
        counts.append(value)
    return tuple(counts)


def row_line(record, logical):
    """Net of row line logical: VDDD below the first, VSSD past the last."""
    rows, _, _ = shape(record)
    if isinstance(logical, bool) or not isinstance(logical, int) or not 0 <= logical <= rows:
        raise DesignError(f"row line {logical!r} lies outside a matrix of {rows} rows")
    if logical == 0:
        return "VDDD"
    return "VSSD" if logical == rows else f"R{logical}"


def column_line(logical):
    if isinstance(logical, bool) or not isinstance(logical, int) or logical < 0:
        raise DesignError(f"column line {logical!r} is not a column of the matrix")
    return "VSSD" if logical == 0 else f"C{logical}"


def placements(record):
    """Every cell of the matrix and its dummy ring, bottom row first.

    Each is a dict: name, cell, row and column (physical, from the bottom
    left, the ring included), mirrored (odd columns, so that neighbours
    share their switch drains), flipped (the ring's rows below the matrix,
    so that their tap strips meet the first active row's) and nets
    {port: net}. Logical row j and
    column i is XCELL_j_i; the last row's column 0 computes SEL = 0 and is
    drawn as unit_cell_off. A dummy's strap takes the net that it continues:
    an edge strap shared with an active column, or the column's lines in a
    dummy row. Every other dummy strap is tied to VSSA.
    """
    rows, columns, ring = shape(record)
    physical_rows, physical_columns = centre_out(rows), centre_out(columns)
    logical_row = {position + ring: logical for logical, position in enumerate(physical_rows)}
    logical_column = {position + ring: logical for logical, position in enumerate(physical_columns)}

    def edge(column, side):
        """Net of the strap on one side edge of a column: OUTP or OUTN where an active column uses it."""
        mirrored = column % 2 == 1
        net = "OUTN" if (side == "right") != mirrored else "OUTP"
        neighbour = column + (1 if side == "right" else -1)
        return net if column in logical_column or neighbour in logical_column else "VSSA"

    cells = []
    for row in range(rows + 2 * ring):
        for column in range(columns + 2 * ring):
            mirrored = column % 2 == 1
            left, right = edge(column, "left"), edge(column, "right")
            outputs = {"OUTP": left if not mirrored else right, "OUTN": right if not mirrored else left}
            if row in logical_row and column in logical_column:
                j, i = logical_row[row], logical_column[column]
                off = j == rows - 1 and i == 0
                nets = {"ROW": row_line(record, j), "ROW_NEXT": row_line(record, j + 1),
                        "COLUMN": column_line(i), "CLK": "CLK_LATCH", **outputs, "VB_CAS": "IBIAS",
                        "VB_SRC": "VB_SRC", "VDDD": "VDDD", "VSSD": "VSSD", "VSSA": "VSSA"}
                cells.append({"name": f"XCELL_{j}_{i}", "cell": "unit_cell_off" if off else "unit_cell",
                              "row": row, "column": column, "mirrored": mirrored, "flipped": False,
                              "nets": nets})
                continue
            if column in logical_column:
                nets = {**outputs, "COLUMN": column_line(logical_column[column]), "VB_CAS": "IBIAS",
                        "VB_SRC": "VB_SRC", "VSSA": "VSSA"}
            else:
                nets = {**outputs, "COLUMN": "VSSA", "VB_CAS": "VSSA", "VB_SRC": "VSSA", "VSSA": "VSSA"}
            cells.append({"name": f"XDUMMY_{row}_{column}", "cell": "dummy_cell", "row": row,
                          "column": column, "mirrored": mirrored, "flipped": row < ring, "nets": nets})
    return cells


# ---- line positions --------------------------------------------------------

def row_pins(record, unit, dummy_height):
    """(line, y) in nm of the row inputs of every active row, from the matrix's bottom edge.

    Rows are stacked unflipped, the ring's dummy row at the bottom is
    dummy_height tall, and each active row is one unit cell high. The row of
    logical row j takes R(j) on its ROW line and R(j+1) on its ROW_NEXT line;
    R0 is VDDD and the last line, one past the top row, is VSSD.
    """
    rows, ring = record["matrix"]["rows"], record["matrix"]["dummy_ring"]
    if ring * dummy_height < 0 or unit.top <= 0:
        raise DesignError("the matrix rows need a positive height")
    names = ["VDDD"] + [f"R{index}" for index in range(1, rows)] + ["VSSD"]
    pins = []
    for logical, position in enumerate(centre_out(rows)):
        bottom = ring * dummy_height + position * unit.top
        pins.append((names[logical], bottom + unit.levels[0]))
        pins.append((names[logical + 1], bottom + unit.levels[1]))
    return sorted(pins, key=lambda pin: pin[1])


def column_pins(record, width, column_x):
    """(line, x) in nm of the column input of every active column, from the matrix's left edge.

    Every other column is mirrored, so that neighbours share their switch
    drains at the common edge; the ring's dummy column is column 0 and is not
    mirrored. C0 is VSSD.
    """
    columns, ring = record["matrix"]["columns"], record["matrix"]["dummy_ring"]
    if not 0 < column_x < width:
        raise DesignError(f"a column line at {column_x} nm lies outside a cell {width} nm wide")
    names = ["VSSD"] + [f"C{index}" for index in range(1, columns)]
    pins = []
    for logical, position in enumerate(centre_out(columns)):
        physical = ring + position
        left = physical * width
        pins.append((names[logical], left + (width - column_x if physical % 2 else column_x)))
    return sorted(pins, key=lambda pin: pin[1])


# ---- gradient error --------------------------------------------------------

def gradient_profile(record, direction, gradient=0.01, positions=None):
    """End-point INL in LSB at every code, from 0 to rows x columns - 1, of a linear gradient.

    Cell (j, i) is logical row j, logical column i. Code k = columns r + c,
    with r the row bits and c the column bits, turns on every cell of the rows
    j < r and the cells (r, i) with 1 <= i <= c. Cell (j, i) with i >= 1 thus
    turns on at code columns j + i and cell (j, 0) at columns j + columns.
    The cell in column 0 of the last row never turns on and carries no
    current. Its SEL = R(j) (R(j+1) + C0) is 0, since the line past the top
    row and C0 are both VSSD.

    A gradient "rows" runs along the rows, so the unit current changes from
    column to column, and a gradient "columns" runs along the columns, so it
    changes from row to row. The other direction carries none. The unit
    current of a cell on the active line at physical position p, of n, is
    I0 (1 + gradient (p - (n - 1) / 2) / (n - 1)), so the first and last lines
    differ by gradient. positions gives the physical position of each logical
    line across which the gradient runs, the columns for "rows" and the rows
    for "columns". By default it is the switching sequence of centre_out.

    out(k) is the sum of the currents of the cells on at code k. With
    top = rows x columns - 1, which is 2**bits - 1 for sides that are powers
    of two, the end-point LSB is LSB_end = (out(top) - out(0)) / top and
    INL(k) = (out(k) - out(0) - k LSB_end) / LSB_end.
    """
    try:
        rows, columns = record["matrix"]["rows"], record["matrix"]["columns"]
    except (KeyError, TypeError):
        raise DesignError("the record gives no matrix rows and columns for a gradient") from None
    if direction not in ACROSS:
        raise DesignError(f"a gradient direction of {direction!r}; it runs along the \"rows\" or the \"columns\"")
    if (isinstance(gradient, bool) or not isinstance(gradient, (int, float))
            or not math.isfinite(gradient) or not 0 < gradient < 2):
        raise DesignError(f"a gradient of {gradient!r}; it lies above 0 and below 2, at which the first line carries no current")

    default = sequence(record)[ACROSS[direction]]
    count = len(default)
    if count < 2:
        raise DesignError(f"a gradient along the {direction} needs at least two {ACROSS[direction]} to run across")
    if positions is None:
        positions = default
    try:
        positions = list(positions)
        placed = (all(isinstance(position, int) and not isinstance(position, bool) for position in positions)
                  and sorted(positions) == list(range(count)))
    except TypeError:
        placed = False
    if not placed:
        raise DesignError(f"positions {positions!r} are not an order of {count} {ACROSS[direction]}")

    # Unit current of each logical line, less I0
    offset = [gradient * (position - (count - 1) / 2) / (count - 1) for position in positions]

    # Current that each code adds
    codes = rows * columns
    added = [0.0] * codes
    for row in range(rows):
        for column in range(columns):
            code = columns * row + (column or columns)
            if code < codes:
                added[code] += offset[column] if direction == "rows" else offset[row]

    # Every code k from 1 on adds one unit, so out(k) = k I0 + error(k) and
    # out(0) = 0. The error is summed apart from the units to keep its digits
    # for a small gradient.
    error, total = [], 0.0
    for step in added:
        total += step
        error.append(total)

    top = codes - 1
    lsb = 1 + error[top] / top
    return [(error[code] - code * error[top] / top) / lsb for code in range(codes)]

def gradient_inl(record, direction, gradient=0.01, positions=None):
    """Largest absolute end-point INL in LSB over all codes of a linear gradient.

    The gradient, its direction and the positions are those of gradient_profile.
    """
    return max(abs(value) for value in gradient_profile(record, direction, gradient, positions))
