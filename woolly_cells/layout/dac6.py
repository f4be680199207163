# ----------------------------------------------------------------------------
# dac6.py: the whole block with rings, strips, bias and loads
# ----------------------------------------------------------------------------

from woolly_cells import DesignError, matrix
from woolly_cells.decoders import CLOCK_OUTPUT
from woolly_cells.floorplan import COLUMN_X, GRID, M3_SPACE, STRAP, Box, Floorplan, UnitFloorplan
from woolly_cells.layout import row_decoder as row_strip
from woolly_cells.layout.bias_generator import bias_generator
from woolly_cells.layout.column_decoder import SUPPLY_X as COLUMN_SUPPLY_X, column_decoder
from woolly_cells.layout.loads import loads
from woolly_cells.layout.row_decoder import row_decoder
from woolly_cells.layout.shared import Drawing
from woolly_cells.layout.strip import SUPPLY_TRUNK, TRUNK
from woolly_cells.layout.unit_cell import RUN

# ---- floorplan offsets, nm -------------------------------------------------

PIN           = 600      # pin pad depth at the block edge
PIN_MARGIN    = 3000     # block edge to the row decoder, room for the input routes and pads
BIT_PAD       = 420      # height of an input pin pad
BIT_PITCH     = 720      # input pads apart, for the metal 3 spacing
TURN_START    = 400      # row decoder edge to the nearest input turn
TURN_PITCH    = 500      # input turns apart
STUB_REACH    = 300      # into the row decoder's input stubs
M2_SPACE      = 140
ZONE_SPACE    = 300      # row decoder, trunks and n-well ring apart
LINE_TRUNK    = 1000     # VDDD and VSSD trunks beside the matrix
RING_GAP      = 1000     # analog region to the p+ ring, and p+ ring to the n-well ring
TAP_RING      = 600
WELL_RING     = 1600
JOG           = 1600     # column decoder to the n-well ring, where CLK_LATCH turns left
BUS_START     = 400      # matrix top to the first bus
BUS_SPACE     = 300
ABOVE_BUSES   = 600      # last bus to the bias generator and the loads
MESH          = 1600     # VSSA straps on metal 4
MESH_RISE     = 1000     # row bottom to the centre of its VSSA strap
MESH_VIA      = (1000, 3000)    # via 3 onto a cell's shield, from the row bottom
UPPER_REACH   = 1000     # mesh over the bottom tap strips of the upper cells
LOADS_RING    = 335      # middle of the loads' ring metal 2 above their bottom edge
LOADS_TIE     = 3000     # loads' side edges to their ring ties
RAIL_MIDDLE   = 210      # bottom edge to the middle of a cell's tap strip rail
TAP_LINE      = 150      # n-tap bottom to the middle of a unit cell's VDDD line
TIE_APART     = 800      # bias generator ties either side of the pin strap's middle
SUPPLY_STRAP  = 3000     # VDDD, VSSD and VSSA straps over the column decoder
STRAP_SPACE   = 1000
STRAPS_FROM   = 2000     # block bottom to the VDDD strap
PIN_STRAP     = 3000     # VSSA and VDDA pin straps
ENCLOSE       = 200      # a strap past the centre of its end via 2
BIAS_INSET    = 1000     # matrix left edge to the bias generator
VIA1, VIA2, VIA3 = 130, 140, 160    # half sizes

# Buses above the matrix, from the bottom: the bias lines, then the outputs
# between shields, so that no bias strap crosses an output bus.
BUSES = (("VB_SRC", 400), ("IBIAS", 400), ("SHIELD_LOW", 400), ("OUTN", 800), ("SHIELD_HIGH", 400), ("OUTP", 800))

# Ring layers as (inner, outer) offsets across the ring's width
TAP_LAYERS  = (("psd", 0, 600), ("psc", 120, 480), ("li", 40, 560), ("mcon", 120, 480), ("m1", 35, 565))
WELL_LAYERS = (("nwell", 0, 1600), ("nsd", 400, 1200), ("nsc", 520, 1080), ("li", 440, 1160),
               ("mcon", 520, 1080), ("m1", 435, 1165))


def grid(value):
    return -(-value // GRID) * GRID


def centre(box):
    return (box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2


def pin_boxes(drawing, text, layer=None):
    """The shapes under a drawing's labels of one text, optionally on one layer."""
    found = []
    for name, on, label in drawing.labels:
        if name != text or (layer and on != layer):
            continue
        x, y = centre(label)
        shapes = [box for shape_layer, box in drawing.shapes
                  if shape_layer == on and box.x0 <= x <= box.x1 and box.y0 <= y <= box.y1]
        if not shapes:
            raise DesignError(f"{drawing.cell}: the {text} label lies on no {on} shape")
        found.append(min(shapes, key=lambda box: (box.x1 - box.x0) * (box.y1 - box.y0)))
    if not found:
        raise DesignError(f"{drawing.cell} has no {text} pin")
    return found


# ---- floorplan -------------------------------------------------------------

class TopFloorplan:
    """Where the strips, the matrix, the rings and the upper cells sit, in nm from the lower left.

    Left to right: the B pin pads, the row decoder, the VDDD, VSSD and CLK
    trunks, the n-well ring, the p+ ring and the matrix. Bottom to top: the
    column decoder, the CLK_LATCH turn, the two rings, the matrix, the buses,
    and the bias generator and loads side by side. The rings close round the
    matrix, the buses and the upper cells, so that every digital line crosses
    them and no analog one does.
    """

    def __init__(self, record):
        self.record = record
        plan = Floorplan(record)
        self.unit = UnitFloorplan(record)
        self.row_strip, self.column_strip = row_decoder(plan), column_decoder(plan)
        self.bias, self.loads = bias_generator(plan), loads(plan)
        self.core = plan
        self.cells = matrix.placements(record)
        self.rows, self.columns, self.ring = matrix.shape(record)
        self.dummy_height = self.unit.height
        self.matrix_width = (self.columns + 2 * self.ring) * self.unit.width
        self.matrix_height = 2 * self.ring * self.dummy_height + self.rows * self.unit.top
        for strip, size, side in ((self.row_strip, self.matrix_height, "height"),
                                  (self.column_strip, self.matrix_width, "width")):
            drawn = strip.outline.y1 if side == "height" else strip.outline.x1
            if drawn != size:
                raise DesignError(f"the {strip.cell} strip is {drawn / 1000:g} um, not the matrix {side} "
                                  f"of {size / 1000:g} um")

        # x: pins, row decoder, trunks, rings, matrix
        self.row_x = PIN_MARGIN
        zone = self.row_x + self.row_strip.outline.x1
        self.vddd_x = zone + ZONE_SPACE + LINE_TRUNK // 2
        self.vssd_x = self.vddd_x + LINE_TRUNK + ZONE_SPACE
        self.clock_x = self.vssd_x + LINE_TRUNK // 2 + ZONE_SPACE + TRUNK // 2
        rings = WELL_RING + RING_GAP + TAP_RING + RING_GAP
        self.matrix_x = grid(self.clock_x + TRUNK // 2 + ZONE_SPACE + rings)

        # y: column decoder, turn, rings, matrix, buses, upper cells
        self.column_y = 0
        self.jog_y = self.column_strip.outline.y1 + JOG // 2
        self.matrix_y = self.column_strip.outline.y1 + JOG + rings
        self.matrix_top = self.matrix_y + self.matrix_height
        y = self.matrix_top + BUS_START
        self.buses = {}
        for net, height in BUSES:
            self.buses[net] = (y, y + height)
            y += height + BUS_SPACE
        self.upper_y = grid(y - BUS_SPACE + ABOVE_BUSES)
        self.bias_x = self.matrix_x + BIAS_INSET
        self.loads_x = self.place_loads()
        upper = max(self.bias.outline.y1, self.loads.outline.y1)
        right = max(self.matrix_x + self.matrix_width, self.loads_x + self.loads.outline.x1)
        self.analog = Box(self.matrix_x, self.matrix_y, right, self.upper_y + upper)

        self.width = self.analog.x1 + rings + PIN
        self.height = self.analog.y1 + rings + PIN
        self.outline = Box(0, 0, self.width, self.height)

    # ---- matrix ------------------------------------------------------------

    def row_bottom(self, row):
        """y of a physical row's bottom edge, from the matrix bottom."""
        below = min(row, self.ring)
        active = min(max(row - self.ring, 0), self.rows)
        above = max(row - self.ring - self.rows, 0)
        return (below + above) * self.dummy_height + active * self.unit.top

    def origin(self, cell):
        """(x, y) of a placed cell's origin, at its right edge when mirrored and its top when flipped."""
        x = self.matrix_x + (cell["column"] + (1 if cell["mirrored"] else 0)) * self.unit.width
        return x, self.matrix_y + self.row_bottom(cell["row"] + (1 if cell["flipped"] else 0))

    def local(self, column, x):
        """Block x of a strap at local x in a physical column."""
        left = self.matrix_x + column * self.unit.width
        return left + (self.unit.width - x if column % 2 else x)

    def straps(self, column):
        """{net: x} of the metal 3 straps of one physical column that leave the matrix top."""
        source, cascode = self.unit.straps(self.unit.width)
        straps = {"VB_SRC": self.local(column, source), "IBIAS": self.local(column, cascode)}
        left, right = self.matrix_x + column * self.unit.width, self.matrix_x + (column + 1) * self.unit.width
        mirrored = column % 2 == 1
        straps["OUTP"], straps["OUTN"] = (right, left) if mirrored else (left, right)
        return straps

    def active_columns(self):
        return range(self.ring, self.ring + self.columns)

    def active_rows(self):
        return range(self.ring, self.ring + self.rows)

    def rising(self):
        """(net, x) of every strap that rises from the matrix top to its bus, each edge once."""
        seen = {}
        for column in self.active_columns():
            for net, x in self.straps(column).items():
                seen[x] = net
        return sorted(((net, x) for x, net in seen.items()), key=lambda item: item[1])

    def mesh_x(self, column):
        """x of a column's vertical VSSA strap, over the shield between VB_CAS and OUTN."""
        return self.local(column, self.unit.shields(self.unit.width)[2])

    # ---- upper cells -------------------------------------------------------

    def load_straps(self, left):
        return {net: left + centre(box)[0] for net in ("OUTP", "OUTN")
                for box in pin_boxes(self.loads, net, "m3")}

    def place_loads(self):
        """Left edge of the loads, right of the bias generator, whose output straps clear every rising strap.

        The rightmost such place within the matrix width comes first. A matrix
        too narrow for both upper cells lets the loads stand out past its
        right edge, and the rings grow round them.
        """
        rising = [x for _, x in self.rising()]
        least = self.bias_x + self.bias.outline.x1 + RING_GAP
        right = (self.matrix_x + self.matrix_width - self.loads.outline.x1) // GRID * GRID
        beyond = max(right, grid(least))
        places = list(range(right, least - 1, -GRID)) + list(range(beyond, beyond + self.matrix_width, GRID))
        for left in places:
            xs = self.load_straps(left).values()
            if all(abs(x - other) >= STRAP + M3_SPACE for x in xs for other in rising):
                return left
        raise DesignError("the loads find no place above the matrix whose output straps clear the matrix straps")


# ---- pieces ----------------------------------------------------------------

def ring(drawing, box, layers):
    """A closed ring whose outer edge is box, each layer across its width from the outer edge."""
    for layer, inner, outer in layers:
        x0, y0, x1, y1 = box.x0 + inner, box.y0 + inner, box.x1 - inner, box.y1 - inner
        width = outer - inner
        drawing.paint(layer, x0, y0, x1, y0 + width)
        drawing.paint(layer, x0, y1 - width, x1, y1)
        drawing.paint(layer, x0, y0, x0 + width, y1)
        drawing.paint(layer, x1 - width, y0, x1, y1)


def stack(drawing, x, y, low="m1", high="m4"):
    """Vias from metal low up to metal high at one point, with pads that meet the area rules."""
    order = ["m1", "m2", "m3", "m4"]
    pads = {"m2": 200, "m3": 250}
    vias = {"m1": ("via1", VIA1), "m2": ("via2", VIA2), "m3": ("via3", VIA3)}
    for lower in order[order.index(low):order.index(high)]:
        via, half = vias[lower]
        drawing.paint(via, x - half, y - half, x + half, y + half)
        upper = order[order.index(lower) + 1]
        if upper in pads and upper != high:
            drawing.paint(upper, x - pads[upper], y - pads[upper], x + pads[upper], y + pads[upper])


def vertical(drawing, layer, x, y0, y1, width):
    return drawing.paint(layer, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))


def horizontal(drawing, layer, y, x0, x1, height):
    return drawing.paint(layer, min(x0, x1), y - height // 2, max(x0, x1), y + height // 2)


def edge_pin(drawing, text, layer, box):
    drawing.label(text, layer, drawing.paint(layer, box.x0, box.y0, box.x1, box.y1))


# ---- cell ------------------------------------------------------------------

def dac6(plan):
    top = TopFloorplan(plan.record)
    drawing = Drawing("dac6", top.outline)
    matrix_x, matrix_y = top.matrix_x, top.matrix_y

    # cells
    drawing.place("row_decoder", "XROW_DECODER", top.row_x, matrix_y)
    drawing.place("column_decoder", "XCOLUMN_DECODER", matrix_x, top.column_y)
    drawing.place("bias_generator", "XBIAS", top.bias_x, top.upper_y)
    drawing.place("loads", "XLOADS", top.loads_x, top.upper_y)
    for cell in top.cells:
        x, y = top.origin(cell)
        drawing.place(cell["cell"], cell["name"], x, y, cell["mirrored"], cell["flipped"])

    rows(drawing, top)
    dummy_ties(drawing, top)
    columns(drawing, top)
    buses(drawing, top)
    rings(drawing, top)
    mesh(drawing, top)
    supplies(drawing, top)
    pins(drawing, top)
    return drawing


def rows(drawing, top):
    """Row lines from the row decoder, and CLK, VSSD and VDDD from their trunks, across the left dummies."""
    unit = top.unit
    first = top.matrix_x + top.ring * unit.width
    strip_edge = top.row_x + top.row_strip.outline.x1
    for row in top.active_rows():
        bottom = top.matrix_y + top.row_bottom(row)
        for level in unit.levels[:2]:
            horizontal(drawing, "m2", bottom + level, strip_edge, first, 2 * RUN)
        for x, y in ((top.clock_x, unit.clock), (top.vssd_x, unit.supply), (top.vddd_x, unit.tap + TAP_LINE)):
            width = TRUNK if x == top.clock_x else LINE_TRUNK
            horizontal(drawing, "m2", bottom + y, x - width // 2, first, 2 * RUN)
            drawing.paint("via2", x - VIA2, bottom + y - VIA2, x + VIA2, bottom + y + VIA2)

    # trunks beside the matrix, the supplies down to their straps
    highest = top.matrix_y + top.row_bottom(top.ring + top.rows - 1)
    vertical(drawing, "m3", top.clock_x, top.jog_y - ENCLOSE, highest + unit.clock + ENCLOSE, TRUNK)
    for net, x, y in (("VSSD", top.vssd_x, unit.supply), ("VDDD", top.vddd_x, unit.tap + TAP_LINE)):
        vertical(drawing, "m3", x, supply_y(top, net)[0], highest + y + ENCLOSE, LINE_TRUNK)


def dummy_ties(drawing, top):
    """Ties of the straps of the dummy columns to their own VSSA rail, so that no strap floats."""
    unit = top.unit
    source, cascode = unit.straps(unit.width)
    ties = {"OUTP": 0, "OUTN": unit.width, "COLUMN": COLUMN_X, "VB_SRC": source, "VB_CAS": cascode}
    outer = (top.matrix_x, top.matrix_x + top.matrix_width)
    for cell in top.cells:
        if cell["cell"] != "dummy_cell":
            continue
        _, origin = top.origin(cell)
        rail = origin - RAIL_MIDDLE if cell["flipped"] else origin + RAIL_MIDDLE
        for port, local in ties.items():
            if cell["nets"][port] != "VSSA":
                continue
            x = top.local(cell["column"], local)

            # An edge strap on the matrix's outer edge has rail on one side only.
            if x in outer:
                outside = x - STRAP if x == outer[0] else x + STRAP
                horizontal(drawing, "m2", rail, x, outside, 2 * RAIL_MIDDLE)
            drawing.paint("via2", x - VIA2, rail - VIA2, x + VIA2, rail + VIA2)


def columns(drawing, top):
    """Column lines up from the column decoder into the bottom dummy row, and CLK_LATCH round to its trunk."""
    strip = top.column_strip
    height = strip.outline.y1
    for text, _, label in strip.labels:
        if text.startswith("C") and text[1:].isdigit() or (text == "VSSD" and label.y0 > height // 2):
            x = top.matrix_x + centre(label)[0]
            vertical(drawing, "m3", x, height, top.matrix_y, TRUNK)

    (latch,) = pin_boxes(strip, CLOCK_OUTPUT, "m3")
    x = top.matrix_x + centre(latch)[0]
    vertical(drawing, "m3", x, height, top.jog_y + ENCLOSE, TRUNK)
    drawing.paint("via2", x - VIA2, top.jog_y - VIA2, x + VIA2, top.jog_y + VIA2)
    horizontal(drawing, "m2", top.jog_y, top.clock_x - ENCLOSE, x + ENCLOSE, 2 * RUN)
    drawing.paint("via2", top.clock_x - VIA2, top.jog_y - VIA2, top.clock_x + VIA2, top.jog_y + VIA2)


def buses(drawing, top):
    """Bias and output buses over the matrix top, the straps that rise to them, and the upper cells' straps."""
    right_edge = top.width
    rising = top.rising()
    bias_straps = dict(zip(("VB_SRC", "IBIAS"), (top.bias_x + x for x in top.core.straps(top.core.width))))
    loads = top.load_straps(top.loads_x)
    spans = {}
    for net in ("VB_SRC", "IBIAS"):
        xs = [x for name, x in rising if name == net] + [bias_straps[net]]
        spans[net] = (min(xs) - ENCLOSE, max(xs) + ENCLOSE)
    for net in ("OUTP", "OUTN"):
        xs = [x for name, x in rising if name == net] + [loads[net]]
        spans[net] = (min(xs) - ENCLOSE, right_edge)
    shields = (top.matrix_x + top.unit.width // 2, top.matrix_x + top.matrix_width - top.unit.width // 2)
    for net in ("SHIELD_LOW", "SHIELD_HIGH"):
        spans[net] = (shields[0] - ENCLOSE, shields[1] + ENCLOSE)

    # The shields reach the VSSA mesh over the dummy columns, where no strap rises.
    for net, (low, high) in top.buses.items():
        x0, x1 = spans[net]
        drawing.paint("m2", x0, low, x1, high)
        if net.startswith("SHIELD"):
            for x in shields:
                stack(drawing, x, (low + high) // 2, "m2", "m4")

    # straps up from the matrix
    for net, x in rising:
        low, high = top.buses[net]
        middle = (low + high) // 2
        vertical(drawing, "m3", x, top.matrix_top, middle + ENCLOSE, STRAP)
        drawing.paint("via2", x - VIA2, middle - VIA2, x + VIA2, middle + VIA2)

    # straps down from the upper cells
    for net, x in list(bias_straps.items()) + list(loads.items()):
        low, high = top.buses[net]
        middle = (low + high) // 2
        vertical(drawing, "m3", x, middle - ENCLOSE, top.upper_y, STRAP)
        drawing.paint("via2", x - VIA2, middle - VIA2, x + VIA2, middle + VIA2)


def ring_boxes(top):
    """Outer edges of the p+ ring and of the n-well ring."""
    analog = top.analog
    grow = RING_GAP + TAP_RING
    tap = Box(analog.x0 - grow, analog.y0 - grow, analog.x1 + grow, analog.y1 + grow)
    grow += RING_GAP + WELL_RING
    well = Box(analog.x0 - grow, analog.y0 - grow, analog.x1 + grow, analog.y1 + grow)
    return tap, well


def rings(drawing, top):
    tap, well = ring_boxes(top)
    ring(drawing, tap, TAP_LAYERS)
    ring(drawing, well, WELL_LAYERS)


def mesh(drawing, top):
    """VSSA on metal 4: a strap over every column and every row, joined over the buses and down to the strips' VSSA."""
    tap, _ = ring_boxes(top)
    tap_middle = (TAP_LAYERS[-1][1] + TAP_LAYERS[-1][2]) // 2
    vssa_low, _ = supply_y(top, "VSSA")
    upper = (top.matrix_top, top.upper_y + UPPER_REACH)

    # columns, tied to the p+ ring below the matrix
    for column in range(top.columns + 2 * top.ring):
        x = top.mesh_x(column)
        vertical(drawing, "m4", x, vssa_low, upper[1], MESH)
        for row in range(top.rows + 2 * top.ring):
            bottom = top.matrix_y + top.row_bottom(row)
            drawing.paint("via3", x - VIA3, bottom + MESH_VIA[0], x + VIA3, bottom + MESH_VIA[1])
        stack(drawing, x, tap.y0 + tap_middle)

    # rows, tied to the p+ ring at both ends
    for row in range(top.rows + 2 * top.ring):
        y = top.matrix_y + top.row_bottom(row) + MESH_RISE
        horizontal(drawing, "m4", y, tap.x0, tap.x1, MESH)
        for x in (tap.x0 + tap_middle, tap.x1 - tap_middle):
            stack(drawing, x, y)

    # over the buses and under the upper cells
    drawing.paint("m4", tap.x0, upper[0], tap.x1, upper[1])
    for x in (tap.x0 + tap_middle, tap.x1 - tap_middle):
        stack(drawing, x, top.upper_y + UPPER_REACH // 2)

    # VSSA of the upper cells and the pin strap over the bias generator
    # The bias generator is tied at its bottom tap strip only: a tie at its top
    # as well would pass part of the matrix current through its own VSSA metal.
    bias = top.bias.outline
    pin_x = top.bias_x + bias.x1 // 2
    vertical(drawing, "m4", pin_x, upper[0], top.height, PIN_STRAP)
    for x in (pin_x - TIE_APART, pin_x + TIE_APART):
        stack(drawing, x, top.upper_y + RAIL_MIDDLE, "m2", "m4")
    stack(drawing, pin_x, tap.y1 - tap_middle)
    for x in (top.loads_x + LOADS_TIE, top.loads_x + top.loads.outline.x1 - LOADS_TIE):
        stack(drawing, x, top.upper_y + LOADS_RING, "m2", "m4")


def supply_y(top, net):
    """(low, high) of a supply strap over the column decoder: VSSA nearest the matrix."""
    order = ("VDDD", "VSSD", "VSSA")
    low = STRAPS_FROM + order.index(net) * (SUPPLY_STRAP + STRAP_SPACE)
    return low, low + SUPPLY_STRAP


def supplies(drawing, top):
    """VDDD, VSSD and VSSA straps over the column decoder, fed to both strips and the matrix trunks."""
    row_x = top.row_x
    for net in ("VDDD", "VSSD", "VSSA"):
        low, high = supply_y(top, net)
        start = 0 if net != "VSSA" else row_x
        drawing.paint("m4", start, low, top.matrix_x + top.matrix_width, high)

        # column decoder trunks at both ends
        for x in (COLUMN_SUPPLY_X[net], top.matrix_width - COLUMN_SUPPLY_X[net]):
            width = TRUNK if net == "VSSA" else SUPPLY_TRUNK
            x += top.matrix_x
            drawing.paint("via3", x - width // 2 + 40, low + 200, x + width // 2 - 40, high - 200)

        # row decoder trunk, run down from its bottom edge
        x = row_x + row_strip.SUPPLY_X[net]
        width = TRUNK if net == "VSSA" else SUPPLY_TRUNK
        vertical(drawing, "m3", x, low, top.matrix_y, width)
        drawing.paint("via3", x - width // 2 + 40, low + 200, x + width // 2 - 40, high - 200)

        # matrix trunks
        if net != "VSSA":
            x = top.vddd_x if net == "VDDD" else top.vssd_x
            drawing.paint("via3", x - LINE_TRUNK // 2 + 40, low + 200, x + LINE_TRUNK // 2 - 40, high - 200)


def bit_routes(top):
    """(pin, track y, pad y, turn x) of each row decoder input.

    The inputs may leave the strip on neighbouring tracks, closer than two
    pads can sit, so each pad moves up just far enough to clear the one
    below. The lowest route turns farthest from the strip, so that a route
    that rises never crosses the track or the pad of another.
    """
    inputs = sorted((top.matrix_y + centre(label)[1], text) for text, layer, label in top.row_strip.labels
                    if layer == "m2" and label.x0 < top.row_strip.outline.x1 // 2)
    if not inputs:
        raise DesignError("the row decoder has no inputs on its left edge")
    count = len(inputs)
    routes, pad = [], None
    for index, (track, text) in enumerate(inputs):
        pad = track if pad is None else max(track, pad + BIT_PITCH)
        turn = top.row_x - TURN_START - (count - 1 - index) * TURN_PITCH
        if turn - RUN < PIN + 40 + M2_SPACE + RUN:
            raise DesignError(f"the {count} row decoder inputs need more room left of the strip than "
                              f"{top.row_x / 1000:g} um")
        routes.append((text, track, pad, turn))
    return routes


def pins(drawing, top):
    """A labelled pad for every pin of the block on its edge."""
    # row decoder inputs on the left edge, spread apart on metal 2
    for text, track, pad, turn in bit_routes(top):
        strip_edge = top.row_x + STUB_REACH
        horizontal(drawing, "m2", track, turn - RUN, strip_edge, 2 * RUN)
        if pad != track:
            vertical(drawing, "m2", turn, track - RUN, pad + RUN, 2 * RUN)
        horizontal(drawing, "m2", pad, 0, turn + RUN, 2 * RUN)
        drawing.paint("via2", PIN // 2 - VIA2, pad - VIA2, PIN // 2 + VIA2, pad + VIA2)
        edge_pin(drawing, text, "m3", Box(0, pad - BIT_PAD // 2, PIN + 40, pad + BIT_PAD // 2))

    # B0 to B2 and CLK on the bottom edge
    for text, layer, label in top.column_strip.labels:
        if label.y0 < top.column_strip.outline.y1 // 2 and (text.startswith("B") or text == "CLK"):
            x = top.matrix_x + centre(label)[0]
            edge_pin(drawing, text, "m3", Box(x - TRUNK // 2, 0, x + TRUNK // 2, PIN))

    # VDDD and VSSD on the left edge
    for net in ("VDDD", "VSSD"):
        low, high = supply_y(top, net)
        edge_pin(drawing, net, "m4", Box(0, low, PIN, high))

    # VSSA and IBIAS on the top edge over the bias generator
    bias = top.bias.outline
    pin_x = top.bias_x + bias.x1 // 2
    edge_pin(drawing, "VSSA", "m4", Box(pin_x - PIN_STRAP // 2, top.height - PIN, pin_x + PIN_STRAP // 2, top.height))
    cascode = top.bias_x + top.core.straps(top.core.width)[1]
    vertical(drawing, "m3", cascode, top.upper_y + bias.y1, top.height, STRAP)
    edge_pin(drawing, "IBIAS", "m3", Box(cascode - STRAP // 2, top.height - PIN, cascode + STRAP // 2, top.height))

    # VDDA up from the loads, tied to the n-well ring
    _, well = ring_boxes(top)
    (supply,) = pin_boxes(top.loads, "VDDA", "m4")
    vdda_x = top.loads_x + centre(supply)[0]
    vertical(drawing, "m4", vdda_x, top.upper_y + supply.y0, top.height, PIN_STRAP)
    well_middle = (WELL_LAYERS[-1][1] + WELL_LAYERS[-1][2]) // 2
    stack(drawing, vdda_x, well.y1 - well_middle)
    edge_pin(drawing, "VDDA", "m4", Box(vdda_x - PIN_STRAP // 2, top.height - PIN, vdda_x + PIN_STRAP // 2, top.height))

    # OUTP and OUTN on the right edge
    for net in ("OUTP", "OUTN"):
        low, high = top.buses[net]
        middle = (low + high) // 2
        x = top.width - PIN // 2
        drawing.paint("via2", x - VIA2, middle - VIA2, x + VIA2, middle + VIA2)
        edge_pin(drawing, net, "m3", Box(top.width - PIN, middle - 300, top.width, middle + 300))
