# ----------------------------------------------------------------------------
# column_decoder.py: column thermometer decoder and clock buffer below the matrix
# ----------------------------------------------------------------------------

from woolly_cells import DesignError, matrix
from woolly_cells.decoders import CLOCK_INPUT, CLOCK_OUTPUT
from woolly_cells.floorplan import COLUMN_X, M3_SPACE, UnitFloorplan
from woolly_cells.layout.strip import (
    STUB, SUPPLY_TRUNK, TRUNK, VIA2, WELL_MARGIN, Box, Row, Strip, fill, gates, grid, pack, slices)

SUPPLY_X    = {"VSSA": 300, "VSSD": 1200, "VDDD": 2300}    # trunk centres from each side edge
HEIGHT_AIM  = 25_000     # nm, the strip height that the lower rows are balanced for


def column_decoder(plan):
    """Logic and clock rows at the bottom, the line drivers in the top row under their pins.

    The clock chain starts the bottom row from the left, its last stage
    first, so that CLK_LATCH leaves over the left dummy column.
    """
    record = plan.record
    entry, members = gates(record, "column")
    unit = UnitFloorplan(record)
    ring, columns = record["matrix"]["dummy_ring"], record["matrix"]["columns"]
    width = (columns + 2 * ring) * unit.width
    pins = matrix.column_pins(record, unit.width, COLUMN_X)
    lines = list(entry["lines"])
    taken = sorted({name for name, _ in pins} - {"VSSD"})
    if taken != sorted(lines):
        raise DesignError(f"the column decoder drives {', '.join(lines)}, but the matrix columns take "
                          f"{', '.join(taken) or 'no line'}")
    if sorted(name for name, _ in pins if name not in lines) != ["VSSD"]:
        raise DesignError("the column pins carry more than the lines and one VSSD tie")
    pin_x = dict((name, x) for name, x in pins if name in lines)

    # placement
    chains, rest = slices(members, lines)
    top_row, feeders = [], []
    for line in sorted(lines, key=lambda name: pin_x[name]):
        chain = chains[line]
        if chain[0].role == "logic":
            feeders.append((chain.pop(0), pin_x[line]))
        span = sum(gate.width for gate in chain)
        top_row.append((chain[0], pin_x[line] - span // 2 + chain[0].width // 2))
        top_row += [(gate, None) for gate in chain[1:]]
    clock = [gate for gate in rest if gate.role == "clock"][::-1]
    rest = clock + [gate for gate in rest if gate.role != "clock"]
    room = HEIGHT_AIM - Row.height([gate for gate, _ in top_row])
    if feeders:
        room -= Row.height([gate for gate, _ in feeders])
    count = max(1, room // Row.height(rest)) if rest else 0
    lower = fill(rest, 0, width - WELL_MARGIN, count) if rest else []
    rows = [pack([(gate, None) for gate in row], 0, width - WELL_MARGIN) for row in lower]
    if feeders:
        rows.append(pack(feeders, 0, width - WELL_MARGIN))
    rows.append(pack(top_row, 0, width - WELL_MARGIN))
    height = grid(sum(Row.height([gate for gate, _ in row]) for row in rows))

    strip = Strip(entry["cell"], width, height)
    strip.place(0, rows)
    strip.rails(0, width)
    supplies = {}
    for net, x in SUPPLY_X.items():
        trunk_width = TRUNK if net == "VSSA" else SUPPLY_TRUNK
        supplies[net] = strip.supply(net, x, trunk_width)
        strip.supply(net, width - x, trunk_width)
    for net in ("VDDD", "VSSA"):
        strip.label(net, "m3", supplies[net].box)
    start = SUPPLY_X["VDDD"] + SUPPLY_TRUNK // 2 + M3_SPACE + TRUNK // 2
    end = width - start

    # lines and the column 0 tie on the top edge
    nets = strip.nets()
    for line in lines:
        trunk = strip.trunk(line, pin_x[line], height, height, sorted(nets[line]))
        strip.label(line, "m3", Box(trunk.x - TRUNK // 2, height - STUB, trunk.x + TRUNK // 2, height))
    (tie_x,) = [x for name, x in pins if name == "VSSD"]
    y0, y1 = strip.rows[-1].rails["VSSD"]
    tie = strip.trunk("VSSD", tie_x, (y0 + y1) // 2 - VIA2 - 100, height, ())
    strip.drawing.paint("via2", tie_x - VIA2, (y0 + y1) // 2 - VIA2, tie_x + VIA2, (y0 + y1) // 2 + VIA2)
    strip.label("VSSD", "m3", Box(tie.x - TRUNK // 2, height - STUB, tie.x + TRUNK // 2, height))

    # clock output over the left dummy column
    if CLOCK_OUTPUT not in nets:
        raise DesignError(f"no gate of the column decoder drives {CLOCK_OUTPUT}")
    clock_end = unit.width - TRUNK // 2 - M3_SPACE // 2
    latch = strip.free_trunk(CLOCK_OUTPUT, sorted(nets[CLOCK_OUTPUT]), strip.centre(CLOCK_OUTPUT),
                             start, clock_end, high=height)
    strip.label(CLOCK_OUTPUT, "m3", Box(latch.x - TRUNK // 2, height - STUB, latch.x + TRUNK // 2, height))

    # inputs on the bottom edge
    for net in list(entry["bits"]) + [CLOCK_INPUT]:
        if net not in nets:
            raise DesignError(f"no gate of the column decoder takes {net}")
        trunk = strip.free_trunk(net, sorted(nets[net]), strip.centre(net), start, end, low=0)
        strip.label(net, "m3", Box(trunk.x - TRUNK // 2, 0, trunk.x + TRUNK // 2, STUB))

    strip.route(start, end)
    return strip.drawing
