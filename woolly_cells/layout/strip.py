# ----------------------------------------------------------------------------
# strip.py: gate rows and routing of the decoder strips
# ----------------------------------------------------------------------------

import dataclasses

from woolly_cells import DesignError, record as design_record
from woolly_cells.floorplan import (
    COLUMN_METAL, CONTACT_TO_GATE, GATE_OVERHANG, GRID, M3_SPACE, MODEL, PFET, WELL_ENCLOSURE, Box, Transistor,
    dimensions)
from woolly_cells.layout.shared import Drawing

KINDS    = {"inverter": 1, "nand2": 2, "nor2": 2}
SUPPLIES = ("VDDD", "VSSD", "VSSA")

# ---- offsets, nm -----------------------------------------------------------

PIN_SIDE      = 440           # pin column to the nearest contact column of its gate (licon.14, m1 spacing)
PIN_APART     = 480           # pin columns of two gates side by side (poly.2 between their contact pads)
GATE_GAP      = 700           # tallest nfet top to the pfet bottom
WELL_BELOW    = GATE_OVERHANG + WELL_ENCLOSURE    # row n-well under the pfet diffusion, as the generator draws it
VSSA_RAIL     = (0, 340)      # from the row bottom
VSSD_RAIL     = (480, 960)
NFET_BOTTOM   = 1100
VDDD_RAIL     = (140, 620)    # from the tallest pfet top
N_TAP         = (270, 570)
WELL_TOP      = 750
ROW_TOP       = 880           # n-well 130 inside the row top, where the next row has its p-tap
TAP_INSET     = 200           # tap contacts and rail vias inside the rail ends
NSD_INSET     = 180           # n-tap inside the n-well ends
RAIL_REACH    = 120           # source columns into their rail
METAL_SPACE   = 140           # m1 and m2
TRACK_EDGE    = 160           # nfet bottom to the first track, and last track to the pfet top
TRACK_PITCH   = 420
RUN           = 140           # half height of an m2 track
RUN_END       = 190           # m2 past a via centre at a track end (via2.4a)
PAD           = (130, 160)    # half sizes of the m1 under a via 1
VIA1          = 130
VIA2          = 140
CONTACT       = 85
POLY_PAD      = (135, 165)
LI_PAD        = 165           # li past a pin's poly contact on its right, for li.5 on two adjacent edges
JOIN          = 115           # half height of the m1 join in the gate gap
TRUNK         = 400           # m3 trunk width
SUPPLY_TRUNK  = 800
TRUNK_STEP    = 50            # search step for a free trunk place
STUB          = 600           # length of a labelled pin stub
WELL_MARGIN   = 200           # last slice to the rail ends, which take in the generator's well round its pfets
TRUNK_END     = 100           # trunk past the band of tracks, for the m3 enclosure of the end via 2


def grid(value):
    return -(-value // GRID) * GRID


def down(value):
    return value // GRID * GRID


# ---- geometry --------------------------------------------------------------

def spaced(first, second, space):
    """Whether two boxes are at least space apart, edge to edge, in x or in y."""
    return (first.x1 + space <= second.x0 or second.x1 + space <= first.x0
            or first.y1 + space <= second.y0 or second.y1 + space <= first.y0)


@dataclasses.dataclass(frozen=True)
class Terminal:
    """A gate pin: where on metal 1 a via 1 may land, as (x, lowest y, highest y) pieces."""

    net:   str
    reach: tuple

    def at(self, y):
        for x, low, high in self.reach:
            if low <= y <= high:
                return x
        return None


@dataclasses.dataclass
class Trunk:
    """A vertical m3 wire of one net over its y span, with a via 2 onto its track in each listed row."""

    net:   str
    x:     int
    low:   int
    high:  int
    rows:  tuple = ()
    width: int = TRUNK

    @property
    def box(self):
        return Box(self.x - self.width // 2, self.low, self.x + self.width // 2, self.high)


# ---- gates -----------------------------------------------------------------

class Gate:
    """One gate of the record as a slice of a row: input pin columns beside shared n/p poly columns.

    An inverter has its input column on the left; a nand2 or nor2 takes
    inputs[0] on the left and inputs[1] on the right.
    """

    def __init__(self, entry, where):
        for key in ("name", "kind", "role", "inputs", "output", "nfet", "pfet"):
            if key not in entry:
                raise DesignError(f"design record lacks {where}.{key}")
        self.name, self.kind, self.role = entry["name"], entry["kind"], entry["role"]
        self.inputs, self.output = list(entry["inputs"]), entry["output"]
        if self.kind not in KINDS or len(self.inputs) != KINDS[self.kind]:
            raise DesignError(f"{where} is a {self.kind} with {len(self.inputs)} inputs; the strip draws "
                              f"inverters with one input and nand2 or nor2 gates with two")
        self.nfet = dimensions(entry["nfet"], f"{where}.nfet", MODEL)
        self.pfet = dimensions(entry["pfet"], f"{where}.pfet", PFET)
        if self.nfet[1] != self.pfet[1]:
            raise DesignError(f"{where}.nfet.l and {where}.pfet.l differ; the strip joins their gates in one "
                              f"poly column, so they must be equal")
        fingers = self.nfet[2], self.pfet[2]
        if self.kind == "inverter":
            if fingers[0] != fingers[1] or fingers[0] < 1:
                raise DesignError(f"{where} has {fingers[0]} nfet and {fingers[1]} pfet fingers; an inverter's "
                                  f"fingers share their poly columns, so the counts must be equal")
        elif fingers != (1, 1):
            raise DesignError(f"{where}.fingers = {fingers[0]} and {fingers[1]}: a {self.kind} is drawn with one "
                              f"finger a device")
        self.length  = self.nfet[1]
        self.fingers = fingers[0] if self.kind == "inverter" else 2
        self.pitch   = self.length + 2 * CONTACT_TO_GATE
        right = PIN_SIDE - PIN_APART // 2 if self.kind == "inverter" else PIN_SIDE + PIN_APART // 2
        self.width = PIN_APART // 2 + PIN_SIDE + self.fingers * self.pitch + right

    def pins(self, left):
        """x of the left pin column and of the contact columns, for a slice starting at left."""
        pin = left + PIN_APART // 2
        first = pin + PIN_SIDE
        return pin, [first + index * self.pitch for index in range(self.fingers + 1)]

    def draw(self, drawing, left, row):
        """Devices, poly, contacts and m1 of the gate; returns its terminals."""
        pin, columns = self.pins(left)
        nb, pb, middle = row.nfet_bottom, row.pfet_bottom, row.middle
        n_width, _, _ = self.nfet
        p_width, _, _ = self.pfet
        nt, pt = nb + n_width, pb + p_width
        half = self.pitch // 2

        # devices
        if self.kind == "inverter":
            centre = (columns[0] + columns[-1]) // 2
            drawing.devices += [
                Transistor(f"X{self.name}_N", n_width, self.length, self.fingers, centre, nb + n_width // 2, MODEL),
                Transistor(f"X{self.name}_P", p_width, self.length, self.fingers, centre, pb + p_width // 2, PFET)]
        else:
            for index, suffix in ((0, "1"), (1, "2")):
                x = columns[index] + half
                drawing.devices += [
                    Transistor(f"X{self.name}_N{suffix}", n_width, self.length, 1, x, nb + n_width // 2, MODEL),
                    Transistor(f"X{self.name}_P{suffix}", p_width, self.length, 1, x, pb + p_width // 2, PFET)]

        # gate columns across the gap
        gates = [column + half for column in columns[:-1]]
        for x in gates:
            drawing.paint("poly", x - self.length // 2, nt, x + self.length // 2, pb)

        # input pins, each with its poly run to the gates it drives
        if self.kind == "inverter":
            pins = [(pin, gates[-1] + self.length // 2, self.inputs[0])]
        else:
            pins = [(pin, gates[0] + self.length // 2, self.inputs[0]),
                    (columns[-1] + PIN_SIDE, gates[1] - self.length // 2, self.inputs[1])]
        terminals = []
        for x, reach, net in pins:
            drawing.paint("poly", min(x - POLY_PAD[0], reach), middle - POLY_PAD[1],
                          max(x + POLY_PAD[0], reach), middle + POLY_PAD[1])
            drawing.paint("pc",   x - CONTACT, middle - CONTACT,    x + CONTACT, middle + CONTACT)
            drawing.paint("li",   x - CONTACT, middle - POLY_PAD[1], x + LI_PAD,  middle + POLY_PAD[1])
            drawing.paint("mcon", x - CONTACT, middle - CONTACT,    x + CONTACT, middle + CONTACT)
            drawing.paint("m1",   x - PAD[0],  nb,                  x + PAD[0],  row.pfet_top)
            terminals.append(Terminal(net, ((x, nb + TRACK_EDGE, row.pfet_top - TRACK_EDGE),)))

        # sources and output
        rails = (row.vssd[1] - RAIL_REACH, row.vddd[0] + RAIL_REACH)
        if self.kind == "inverter":
            outputs = columns[1::2]
            for x in columns[0::2]:
                column(drawing, x, rails[0], nb)
                column(drawing, x, pt, rails[1])
            for x in outputs:
                column(drawing, x, nt, pb)
            if len(outputs) > 1:
                drawing.paint("m1", outputs[0] - COLUMN_METAL, middle - JOIN, outputs[-1] + COLUMN_METAL, middle + JOIN)
            reach = ((outputs[0], nb + TRACK_EDGE, pt - TRACK_EDGE),)
        else:
            # nand2: nfets in series from the output on the left, pfets in
            # parallel around the output; nor2 the other way round.
            below, above = (columns[0], columns[1]) if self.kind == "nand2" else (columns[1], columns[0])
            if self.kind == "nand2":
                column(drawing, columns[2], rails[0], nb)
                for x in (columns[0], columns[2]):
                    column(drawing, x, pt, rails[1])
            else:
                for x in (columns[0], columns[2]):
                    column(drawing, x, rails[0], nb)
                column(drawing, columns[2], pt, rails[1])
            column(drawing, below, nt, middle + JOIN)
            column(drawing, above, middle - JOIN, pb)
            drawing.paint("m1", columns[0] - COLUMN_METAL, middle - JOIN, columns[1] + COLUMN_METAL, middle + JOIN)
            reach = ((below, nb + TRACK_EDGE, middle), (above, middle, pt - TRACK_EDGE))
        terminals.append(Terminal(self.output, reach))
        return terminals


def column(drawing, x, y0, y1):
    drawing.paint("m1", x - COLUMN_METAL, y0, x + COLUMN_METAL, y1)


def drivers(members, line):
    """The driver chain of a line, first stage first, and the logic gate that feeds it, or None."""
    chain, net = [], line
    while True:
        found = [gate for gate in members if gate.output == net]
        if not found or (chain and found[0].role != chain[0].role):
            break
        chain.insert(0, found[0])
        net = found[0].inputs[0]
    if not chain:
        raise DesignError(f"no gate drives {line}")
    return chain, (found[0] if found and found[0].role == "logic" else None)


def slices(members, lines):
    """{line: [feeder and driver gates]} with each gate in one slice at most, and the gates left over."""
    found, used = {}, set()
    for line in lines:
        chain, feeder = drivers(members, line)
        if feeder is not None and feeder.name not in used:
            chain.insert(0, feeder)
        found[line] = chain
        used.update(gate.name for gate in chain)
    return found, [gate for gate in members if gate.name not in used]


def gates(record, side):
    """The gates of one strip from the record, in signal order."""
    design_record.check_decoders(record)
    entry = record["decoders"][side]
    found = [Gate(gate, f"decoders.{side}.{gate.get('name', '?')}") for gate in entry["gates"]]
    names = [gate.name for gate in found]
    if len(set(names)) != len(names):
        raise DesignError(f"decoders.{side} names a gate twice")
    return entry, found


# ---- rows ------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    """One row of gates: p-tap and rails at the bottom, nfets, the gate gap, pfets, n-tap and VDDD on top."""

    bottom: int
    gates:  list            # [(Gate, left)]

    @property
    def n_width(self):
        return max(gate.nfet[0] for gate, _ in self.gates)

    @property
    def p_width(self):
        return max(gate.pfet[0] for gate, _ in self.gates)

    @property
    def density(self):
        """Gate width over the x span that the gates take."""
        start = min(left for _, left in self.gates)
        end = max(left + gate.width for gate, left in self.gates)
        return sum(gate.width for gate, _ in self.gates) / (end - start)

    @property
    def nfet_bottom(self):
        return self.bottom + NFET_BOTTOM

    @property
    def pfet_bottom(self):
        return self.nfet_bottom + self.n_width + GATE_GAP

    @property
    def middle(self):
        return self.nfet_bottom + self.n_width + GATE_GAP // 2

    @property
    def pfet_top(self):
        return self.pfet_bottom + self.p_width

    @property
    def top(self):
        return self.pfet_top + ROW_TOP

    @property
    def rails(self):
        """{net: (y0, y1)} of the rails."""
        return {"VSSA": (self.bottom + VSSA_RAIL[0], self.bottom + VSSA_RAIL[1]),
                "VSSD": (self.bottom + VSSD_RAIL[0], self.bottom + VSSD_RAIL[1]),
                "VDDD": (self.pfet_top + VDDD_RAIL[0], self.pfet_top + VDDD_RAIL[1])}

    @property
    def vssd(self):
        return self.rails["VSSD"]

    @property
    def vddd(self):
        return self.rails["VDDD"]

    @property
    def tracks(self):
        first, last = self.nfet_bottom + TRACK_EDGE, self.pfet_top - TRACK_EDGE
        return list(range(first, last + 1, TRACK_PITCH))

    @staticmethod
    def height(members):
        n_width = max(gate.nfet[0] for gate in members)
        p_width = max(gate.pfet[0] for gate in members)
        return NFET_BOTTOM + n_width + GATE_GAP + p_width + ROW_TOP


def pack(members, start, end):
    """Gates left to right from start, each at its target x where it has one; [(Gate, left)].

    members holds (Gate, target) pairs; a target is the x that the gate's
    middle should take, or None.
    """
    placed, cursor = [], start
    for gate, target in members:
        left = cursor if target is None else max(cursor, down(target - gate.width // 2))
        placed.append((gate, left))
        cursor = left + gate.width
    if cursor > end:
        raise DesignError(f"a row of {len(members)} gates needs {(cursor - start) / 1000:g} um, "
                          f"more than the {(end - start) / 1000:g} um it has")
    return placed


def fill(members, start, end, count=None):
    """Gates in order into rows no wider than end - start; [[Gate]].

    With a count, the rows are balanced: the narrowest width that still
    takes every gate in that many rows.
    """
    room = end - start
    widest = max(gate.width for gate in members)
    if widest > room:
        raise DesignError(f"a gate needs {widest / 1000:g} um, more than the {room / 1000:g} um row")
    if count is not None:
        low, high = max(widest, sum(gate.width for gate in members) // count), room
        while low < high:
            middle = (low + high) // 2
            if len(fill(members, start, start + middle)) <= count:
                high = middle
            else:
                low = middle + 1
        room = low
    rows, row, used = [], [], 0
    for gate in members:
        if row and used + gate.width > room:
            rows.append(row)
            row, used = [], 0
        row.append(gate)
        used += gate.width
    rows.append(row)
    return rows


# ---- strip -----------------------------------------------------------------

class Strip:
    """Rows of gates in one cell, their rails and taps, and the m2 tracks and m3 trunks between them."""

    def __init__(self, cell, width, height):
        self.drawing   = Drawing(cell, Box(0, 0, width, height))
        self.width     = width
        self.height    = height
        self.rows      = []
        self.metal     = {"m2": [], "m3": []}
        self.trunks    = []
        self.terminals = []     # [(row index, Terminal)]
        self.left_ends = {}     # net: x where its track must start, for a pin on the left edge
        self.chosen    = {}     # (net, row index): y of its track

    # ---- shapes with nets --------------------------------------------------

    def clear(self, layer, box, net):
        space = METAL_SPACE if layer == "m2" else M3_SPACE
        return all(other == net or spaced(box, shape, space) for other, shape in self.metal[layer])

    def add(self, layer, box, net):
        if not self.clear(layer, box, net):
            raise DesignError(f"{self.drawing.cell}: {net} on {layer} at {box.tcl()} um comes too close to "
                              f"another net")
        self.metal[layer].append((net, box))
        return self.drawing.paint(layer, box.x0, box.y0, box.x1, box.y1)

    def via2(self, x, y, net):
        self.add("m2", Box(x - RUN_END, y - RUN, x + RUN_END, y + RUN), net)
        self.drawing.paint("via2", x - VIA2, y - VIA2, x + VIA2, y + VIA2)

    def label(self, text, layer, box):
        self.drawing.label(text, layer, self.drawing.paint(layer, box.x0, box.y0, box.x1, box.y1))

    # ---- rows --------------------------------------------------------------

    def place(self, bottom, rows):
        """Rows of [(Gate, left)] stacked from bottom; each gate's devices and terminals are drawn."""
        for placed in rows:
            row = Row(bottom, placed)
            self.rows.append(row)
            for gate, left in placed:
                self.terminals += [(len(self.rows) - 1, terminal) for terminal in gate.draw(self.drawing, left, row)]
            bottom = row.top
        return bottom

    def rails(self, start, end):
        """Taps, wells and the three rails of every row, from x = start to end."""
        drawing = self.drawing
        for row in self.rows:
            rails, y, top = row.rails, row.bottom, row.pfet_top
            drawing.paint("psd",  start,             y,        end,             y + 270)
            drawing.paint("psc",  start + TAP_INSET, y + 85,   end - TAP_INSET, y + 255)
            drawing.paint("li",   start + 120,       y + 85,   end - 120,       y + 265)
            drawing.paint("mcon", start + TAP_INSET, y + 95,   end - TAP_INSET, y + 265)
            drawing.paint("nwell", start, row.pfet_bottom - WELL_BELOW, end, top + WELL_TOP)
            drawing.paint("nsd",  start + NSD_INSET,             top + N_TAP[0],      end - NSD_INSET,
                          top + N_TAP[1])
            for layer, inset in (("nsc", TAP_INSET), ("li", TAP_INSET - 80), ("mcon", TAP_INSET)):
                drawing.paint(layer, start + NSD_INSET + inset, top + N_TAP[0] + 65,
                              end - NSD_INSET - inset, top + N_TAP[1] - 65)
            for net, (y0, y1) in rails.items():
                drawing.paint("m1", start, y0, end, y1)
                self.add("m2", Box(start, y0, end, y1), net)
                middle = (y0 + y1) // 2
                drawing.paint("via1", start + TAP_INSET, middle - VIA1, end - TAP_INSET, middle + VIA1)

    def supply(self, net, x, width=SUPPLY_TRUNK, low=None):
        """An m3 supply trunk over every row, with vias onto its rails; low stretches it down to an edge."""
        low = self.rows[0].bottom if low is None else min(low, self.rows[0].bottom)
        high = self.rows[-1].top
        trunk = Trunk(net, x, low, high, width=width)
        self.add("m3", trunk.box, net)
        for row in self.rows:
            y0, y1 = row.rails[net]
            inset = (y1 - y0 - 2 * VIA2) // 2
            self.drawing.paint("via2", x - width // 2 + 60, y0 + inset, x + width // 2 - 60, y1 - inset)
        return trunk

    # ---- routing -----------------------------------------------------------

    def nets(self):
        """{net: {row index: [Terminal]}} of the gate pins."""
        found = {}
        for index, terminal in self.terminals:
            found.setdefault(terminal.net, {}).setdefault(index, []).append(terminal)
        return found

    def band(self, index):
        """y span that a trunk needs to reach every track of a row, with its via enclosed."""
        row = self.rows[index]
        return row.nfet_bottom - TRUNK_END, row.pfet_top + TRUNK_END

    def trunk(self, net, x, low, high, rows):
        """A trunk at a given x, grown over the bands of its rows."""
        for index in rows:
            band = self.band(index)
            low, high = min(low, band[0]), max(high, band[1])
        trunk = Trunk(net, x, low, high, tuple(rows))
        self.add("m3", trunk.box, net)
        self.trunks.append(trunk)
        return trunk

    def free_trunk(self, net, rows, preferred, start, end, low=None, high=None):
        """A trunk for a net over the bands of its rows, at the free x nearest the preferred one.

        low and high stretch it to a pin on the bottom or top edge.
        """
        bands = [self.band(index) for index in rows]
        low = min([band[0] for band in bands] + ([] if low is None else [low]))
        high = max([band[1] for band in bands] + ([] if high is None else [high]))
        preferred = min(max(down(preferred), start), end)
        for step in range(0, 2 * (end - start) // TRUNK_STEP + 2):
            offset = (step + 1) // 2 * TRUNK_STEP * (1 if step % 2 else -1)
            x = preferred + offset
            if start <= x <= end and self.clear("m3", Trunk(net, x, low, high).box, net):
                return self.trunk(net, x, low, high, rows)
        raise DesignError(f"{self.drawing.cell}: no room for the m3 trunk of {net}")

    def centre(self, net):
        """Median x of a net's gate pins."""
        xs = sorted(terminal.reach[0][0] for _, terminal in self.terminals if terminal.net == net)
        if not xs:
            raise DesignError(f"{self.drawing.cell}: no gate takes or drives {net}")
        return xs[len(xs) // 2]

    def route(self, start, end):
        """Trunks for the nets that span rows, then one track a net in each row it reaches.

        Trunks already placed (pins, lines) are kept. A net is joined in a row
        by one m2 track from its leftmost to its rightmost via, trunk included.
        """
        nets = self.nets()
        fixed = {trunk.net for trunk in self.trunks}
        for net, rows in nets.items():
            if len(rows) > 1 and net not in fixed:
                # The trunk sits over the net's pins in its most tightly packed
                # row, so that the run across to the other pins takes a track in
                # a row with room between its gates.
                busiest = max(rows, key=lambda index: (self.rows[index].density, -index))
                xs = sorted(terminal.reach[0][0] for terminal in rows[busiest])
                self.free_trunk(net, sorted(rows), xs[len(xs) // 2], start, end)

        for index, row in enumerate(self.rows):
            wanted = []
            for net, rows in nets.items():
                if index not in rows:
                    continue
                trunks = [trunk.x for trunk in self.trunks if trunk.net == net and index in trunk.rows]
                wanted.append((net, rows[index], trunks))
            for net, terminals, trunks in self.widest_first(wanted, row):
                self.track(index, row, net, terminals, trunks)

    def span(self, row, terminals, trunks, y):
        xs = [terminal.at(y) for terminal in terminals]
        if None in xs:
            return None
        return min(xs + trunks) - RUN_END, max(xs + trunks) + RUN_END, xs

    def widest_first(self, wanted, row):
        def extent(item):
            net, terminals, trunks = item
            xs = [terminal.reach[0][0] for terminal in terminals] + trunks
            left = self.left_ends.get(net, min(xs))
            return -(max(xs) - left)
        return sorted(wanted, key=extent)

    def track(self, index, row, net, terminals, trunks):
        for y in row.tracks:
            found = self.span(row, terminals, trunks, y)
            if found is None:
                continue
            x0, x1, xs = found
            if net in self.left_ends:
                x0 = min(x0, self.left_ends[net])
            box = Box(x0, y - RUN, x1, y + RUN)
            if not self.clear("m2", box, net):
                continue
            self.add("m2", box, net)
            for x in xs:
                self.drawing.paint("m1",   x - PAD[0], y - PAD[1], x + PAD[0], y + PAD[1])
                self.drawing.paint("via1", x - VIA1,   y - VIA1,   x + VIA1,   y + VIA1)
            for x in trunks:
                self.drawing.paint("via2", x - VIA2, y - VIA2, x + VIA2, y + VIA2)
            self.chosen[(net, index)] = y
            return y
        raise DesignError(f"{self.drawing.cell}: no free m2 track for {net} in row {index + 1}")
