# ----------------------------------------------------------------------------
# row_decoder.py: row thermometer decoder strip left of the matrix
# ----------------------------------------------------------------------------

from woolly_cells import DesignError, matrix
from woolly_cells.floorplan import M3_SPACE, Floorplan, UnitFloorplan
from woolly_cells.layout.strip import (
    RUN, RUN_END, STUB, SUPPLY_TRUNK, TRUNK, VIA2, WELL_MARGIN, Box, Row, Strip, Trunk, down, fill, gates, grid, pack,
    slices)

WIDTH_AIM    = 25_000     # nm, the strip width that the gate rows are packed for
TRUNK_PITCH  = TRUNK + M3_SPACE
SUPPLY_X     = {"VSSA": 300, "VSSD": 1200, "VDDD": 2300}    # trunk centres from the left edge
EDGE_SPACE   = 300        # last line trunk to the right edge


def height(record):
    """The matrix height, which the strip takes."""
    unit = UnitFloorplan(record)
    core = Floorplan(record, unit.width)
    ring, rows = record["matrix"]["dummy_ring"], record["matrix"]["rows"]
    return 2 * ring * core.height + rows * unit.top, unit, core


def row_decoder(plan):
    """Gate rows on the left, then the tie and line trunks, and the row pins on the right edge.

    Each line trunk carries its driver's output to both rows that take the
    line. The m2 stubs to the right edge run only over the trunk zone, so the
    gate rows' tracks meet them only where a driver reaches its own trunk.
    """
    record = plan.record
    entry, members = gates(record, "row")
    top, unit, core = height(record)
    pins = matrix.row_pins(record, unit, core.height)
    lines = list(entry["lines"])
    taken = sorted({name for name, _ in pins} - {"VDDD", "VSSD"})
    if taken != sorted(lines):
        raise DesignError(f"the row decoder drives {', '.join(lines)}, but the matrix rows take "
                          f"{', '.join(taken) or 'no line'}")
    stubs = [name for name, _ in pins if name not in lines]
    if sorted(stubs) != ["VDDD", "VSSD"]:
        raise DesignError(f"the row pins carry {', '.join(sorted(set(stubs)))} besides the lines, not one VDDD "
                          f"and one VSSD")

    # rows: one a line with its feeder and driver chain, ordered by the
    # line's pins, and the shared logic in the middle
    chains, rest = slices(members, lines)
    middle = {line: sum(y for name, y in pins if name == line) / 2 for line in lines}
    ordered = [chains[line] for line in sorted(lines, key=lambda name: middle[name])]
    zone = (len(lines) + 3) * TRUNK_PITCH + EDGE_SPACE
    room = max(WIDTH_AIM - zone, max(gate.width for gate in members))
    shared = fill(rest, 0, room) if rest else []
    half = len(ordered) // 2
    rows = ordered[:half] + shared + ordered[half:]
    packed = [pack([(gate, None) for gate in row], 0, room) for row in rows]
    end = grid(max(left + gate.width for placed in packed for gate, left in placed) + WELL_MARGIN)
    needed = sum(Row.height(row) for row in rows)
    if needed > top:
        raise DesignError(f"the row decoder's {len(rows)} gate rows need {needed / 1000:g} um, more than the "
                          f"{top / 1000:g} um matrix height")

    # trunk zone, left to right: VSSD tie, VDDD tie, then the lines
    ties = {"VSSD": end + TRUNK_PITCH, "VDDD": end + 2 * TRUNK_PITCH}
    first = end + 3 * TRUNK_PITCH
    line_x = {line: first + index * TRUNK_PITCH for index, line in enumerate(lines)}
    width = grid(first + (len(lines) - 1) * TRUNK_PITCH + TRUNK // 2 + EDGE_SPACE)

    strip = Strip(entry["cell"], width, top)
    strip.place(down((top - needed) // 2), packed)
    strip.rails(0, end)
    # The supply trunks run down to the bottom edge, where the block feeds them.
    supplies = {net: strip.supply(net, x, TRUNK if net == "VSSA" else SUPPLY_TRUNK, low=0)
                for net, x in SUPPLY_X.items()}
    strip.label("VSSA", "m3", supplies["VSSA"].box)

    # lines: one trunk from the driver's row to both pins
    nets = strip.nets()
    for line in lines:
        driver = sorted(nets.get(line, {}))
        if len(driver) != 1:
            raise DesignError(f"{line} should leave one gate of the row decoder, not {len(driver)} rows of gates")
        ys = [y for name, y in pins if name == line]
        trunk = strip.trunk(line, line_x[line], min(ys) - VIA2 - 100, max(ys) + VIA2 + 100, driver)
        for y in ys:
            stub(strip, line, trunk.x, y, width)

    # ties of the first and last rows, each through the nearest rail of its net
    for net, x in ties.items():
        (y,) = [y for name, y in pins if name == net]
        stub(strip, net, x, y, width)
        tie(strip, net, x, y, end)

    # inputs on the left edge
    for bit in entry["bits"]:
        strip.left_ends[bit] = 0
    strip.route(SUPPLY_X["VDDD"] + SUPPLY_TRUNK // 2 + M3_SPACE + TRUNK // 2, end - TRUNK // 2)
    for bit in entry["bits"]:
        chosen = sorted(y for (net, _), y in strip.chosen.items() if net == bit)
        if not chosen:
            raise DesignError(f"no gate of the row decoder takes {bit}")
        strip.label(bit, "m2", Box(0, chosen[0] - RUN, STUB, chosen[0] + RUN))
    return strip.drawing


def stub(strip, net, x, y, width):
    """A labelled m2 stub from a trunk to the right edge."""
    box = Box(x - RUN_END, y - RUN, width, y + RUN)
    strip.add("m2", box, net)
    strip.drawing.paint("via2", x - VIA2, y - VIA2, x + VIA2, y + VIA2)
    strip.label(net, "m2", Box(width - STUB, y - RUN, width, y + RUN))


def tie(strip, net, x, y, end):
    """A tie trunk from its pin down or up to the nearest row rail of its net that has room."""
    rails = sorted((abs((y0 + y1) // 2 - y), (y0 + y1) // 2, (y0, y1))
                   for row in strip.rows for name, (y0, y1) in row.rails.items() if name == net)
    for _, middle, (y0, y1) in rails:
        reach = Box(end - RUN_END, y0, x + RUN_END, y1)
        trunk = Trunk(net, x, min(y, middle) - VIA2 - 100, max(y, middle) + VIA2 + 100)
        if strip.clear("m2", reach, net) and strip.clear("m3", trunk.box, net):
            strip.add("m2", reach, net)
            strip.add("m3", trunk.box, net)
            strip.drawing.paint("via2", x - VIA2, middle - VIA2, x + VIA2, middle + VIA2)
            return trunk
    raise DesignError(f"no {net} rail of the row decoder can reach its tie at y = {y / 1000:g} um")
