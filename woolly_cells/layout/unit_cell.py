# ----------------------------------------------------------------------------
# unit_cell.py: switching logic and latch above a current core
# ----------------------------------------------------------------------------

from woolly_cells import DesignError, record as design_record
from woolly_cells.layout.current_core import STRAP_CLEARANCE, Floorplan, current_core
from woolly_cells.layout.shared import (
    COLUMN_METAL, CONTACT_TO_GATE, DIFF_SPACE, GATE_OVERHANG, GRID, M3_SPACE, MODEL, PFET, PITCH, POLY_SPACE,
    SHIELD, STRAP, WELL_ENCLOSURE, Transistor, column_metal, dimensions, strap, switch_bar)

KINDS = {
    "logic_nfet":    MODEL,
    "logic_pfet":    PFET,
    "inverter_nfet": MODEL,
    "inverter_pfet": PFET,
    "write":         PFET,
    "hold_up":       PFET,
    "hold_down":     MODEL,
}
INTERNAL = ("GATEP", "GATEN")

# ---- offsets, nm -----------------------------------------------------------

NFET_LIFT       = 140           # core top edge to the nfet row, past the switch gate contacts (licon.14)
CORE_WIRE       = (250, 50)     # m1 gate wires in the core's top band, below its top edge
CORE_LI         = (220, 50)     # li LOGIC_DOWN wire there
FIRST_LEVEL     = 275           # n-diffusion top to the first contact level (licon.14)
LEVEL_PITCH     = 470           # contact levels in the gap, so that diagonal pads clear poly.2
LAST_LEVEL      = 320           # last contact level to the p-diffusion (licon.9 + psdm.5a)
CLOCK_LEVEL     = 320           # tallest pfet top to the CLK contacts (licon.9 + psdm.5a)
TAP_GAP         = 280           # CLK contacts to the n-tap strip, for the m2 spacing
TAP             = 300           # n-tap diffusion height
TAP_INSET       = 180           # n-tap ends inside the side edges (nsd enclosure by the n-well)
WELL_TOP        = 180           # n-well past the n-tap
WELL_EDGE       = 130           # n-well to the top edge, where a cell above has its p-tap (difftap.11)
SEPARATE        = 2 * CONTACT_TO_GATE + DIFF_SPACE    # contact columns of two devices that share none
CONTACT         = 85            # half size of a contact cut
POLY_PAD        = (135, 165)    # half sizes of the poly around a poly contact
LI_PAD          = 170           # half width of the li on a lone poly contact, past the cut (li.5, li.6)
STACK_PAD       = (160, 135)    # half sizes of the m1 under a via 1 stack
COLUMN_PAD      = (130, 160)    # half sizes of the m1 and m2 of a via 1 on a contact column
RUN             = 140           # half height of an m2 run
VIA2            = 140           # half size of a via 2
VIA2_END        = 190           # m2 past a via 2 centre at a run's end (via2.4a), as the core's bias runs
BIAS_PAD        = 160           # half width of the core's bias stack pads, as shared.bias_stack draws them
VIA_APART       = 300           # via 1 to via 2 on one m2 stub
COLUMN_X        = 2 * (STRAP // 2 + M3_SPACE + SHIELD // 2)    # COLUMN strap, one shield in from OUTP


def pitch(length):
    """Contact column to contact column across one gate."""
    return length + 2 * CONTACT_TO_GATE


def grid(value):
    return -(-value // GRID) * GRID


# ---- sizes -----------------------------------------------------------------

def control_sizes(record):
    """{name: (w, l)} in nm of the logic and latch devices."""
    design_record.check_control(record)
    sizes = {}
    for name, model in KINDS.items():
        where = f"control.{name}"
        width, length, fingers = dimensions(record["control"][name], where, model)
        if fingers != 1:
            raise DesignError(f"{where}.fingers = {fingers}: the unit cell draws its logic and latch devices "
                              f"with one finger each")
        sizes[name] = (width, length)
    # Each n/p pair shares one poly column across the gap.
    for pair in ("logic", "inverter"):
        if sizes[f"{pair}_nfet"][1] != sizes[f"{pair}_pfet"][1]:
            raise DesignError(f"control.{pair}_nfet.l and control.{pair}_pfet.l differ; the unit cell joins "
                              f"their gates in one poly column, so they must be equal")
    return sizes


# ---- floorplan -------------------------------------------------------------

class UnitFloorplan(Floorplan):
    """The current core at the unit cell's width, and the logic and latch above it.

    Above the core's top edge lie the nfet row, a gap with three levels of
    gate contacts, the pfet row in an n-well, the CLK contacts and the n-tap
    strip under the VDDD line. Left to right: the OAI21 pairs (ROW, ROW_NEXT,
    COLUMN) as one merged chain, the SELB write stack, the cross-coupled pair,
    the SEL write stack and the inverter pair. The hold-down nfets reach out
    under the write stacks from the drains of the cross-coupled pfets, so
    that GATEP and GATEN each drop straight to the core's top band and run
    there to their switch gates.
    """

    def __init__(self, record, width=None):
        self.control = control_sizes(record)
        core = Floorplan(record)
        bar = switch_bar(core.switches(core.width)[0], "P").x1

        logic, write, hold_up, inverter = (pitch(self.control[name][1])
                                           for name in ("logic_pfet", "write", "hold_up", "inverter_pfet"))
        hold_down = pitch(self.control["hold_down"][1])

        # The COLUMN stub runs left from the third contact column to its strap.
        first = grid(max(bar + POLY_SPACE - CONTACT_TO_GATE, WELL_ENCLOSURE + CONTACT_TO_GATE,
                         COLUMN_X + VIA_APART - 2 * logic))
        chain = [first + index * logic for index in range(4)]
        latch = max(chain[3] + 2 * SEPARATE + 2 * write, chain[3] + SEPARATE + hold_down)
        stack = latch - SEPARATE - 2 * write
        self.columns = {
            "chain":    chain,
            "write_p":  [stack + index * write for index in range(3)],
            "latch":    [latch + index * hold_up for index in range(3)],
        }
        start = self.columns["latch"][2] + SEPARATE
        self.columns["write_n"] = [start + index * write for index in range(3)]
        end = self.columns["write_n"][2]
        least = self.columns["latch"][2] + hold_down + SEPARATE
        if self.control["write"][0] == self.control["inverter_pfet"][0] and end >= least:
            inverter_left = end
        else:
            inverter_left = max(end + SEPARATE, least)
        self.columns["inverter"] = [inverter_left, inverter_left + inverter]

        right = self.columns["inverter"][1]
        needed = grid(max(right + CONTACT_TO_GATE + WELL_ENCLOSURE, right + bar + POLY_SPACE - CONTACT_TO_GATE,
                          2 * (COLUMN_X + 2 * (SHIELD // 2 + M3_SPACE + STRAP // 2)) + STRAP_CLEARANCE))
        super().__init__(record, max(needed, width or 0))

        # heights
        nfets = [self.control[name][0] for name in ("logic_nfet", "hold_down", "inverter_nfet")]
        pfets = [self.control[name][0] for name in ("logic_pfet", "write", "hold_up", "inverter_pfet")]
        self.nfet_bottom = self.height + NFET_LIFT
        self.levels = [self.nfet_bottom + max(nfets) + FIRST_LEVEL + index * LEVEL_PITCH for index in range(3)]
        self.pfet_bottom = self.levels[2] + LAST_LEVEL
        self.clock = self.pfet_bottom + max(pfets) + CLOCK_LEVEL
        self.tap = self.clock + TAP_GAP
        self.top = grid(self.tap + TAP + WELL_TOP + WELL_EDGE)
        self.supply = self.nfet_bottom + min(nfets) // 2
        self.selb = self.pfet_bottom + self.control["logic_pfet"][0] // 2
        if self.top > PITCH:
            raise DesignError(f"the unit cell needs a height of {self.top / 1000:g} um, "
                              f"more than the {PITCH / 1000:g} um pitch")

        # A bias via run under COLUMN would couple the column line into a bias line.
        runs = min(self.pad(self.width) - BIAS_PAD, self.straps(self.width)[0] - VIA2_END)
        if runs < self.shields(self.width)[1]:
            raise DesignError(f"the core's bias via runs reach x = {runs / 1000:g} um, under the COLUMN "
                              f"strap or its shield")

    def shields(self, width):
        """x of the VSSA shields: either side of COLUMN, and between VB_CAS and OUTN."""
        source, cascode = self.straps(width)
        return (COLUMN_X // 2 // GRID * GRID, (COLUMN_X + source) // 2 // GRID * GRID,
                -(-(cascode + width) // 2 // GRID) * GRID)

    def placed(self, name, device, column, bottom):
        """A logic or latch device with its left contact column on x = column."""
        width, length = self.control[device]
        return Transistor(name, width, length, 1, column + pitch(length) // 2, bottom + width // 2, KINDS[device])

    def logic(self):
        """{name: Transistor} of the logic and latch, by schematic name."""
        chain, write_p, latch = self.columns["chain"], self.columns["write_p"], self.columns["latch"]
        write_n, inverter = self.columns["write_n"], self.columns["inverter"]
        hold_down = pitch(self.control["hold_down"][1])
        up, down = self.pfet_bottom, self.nfet_bottom
        placed = [
            ("XROW_PFET",      "logic_pfet",    chain[0],                 up),
            ("XNEXT_PFET",     "logic_pfet",    chain[1],                 up),
            ("XCOLUMN_PFET",   "logic_pfet",    chain[2],                 up),
            ("XDATA_P",        "write",         write_p[0],               up),
            ("XCLOCK_P",       "write",         write_p[1],               up),
            ("XUP_P",          "hold_up",       latch[0],                 up),
            ("XUP_N",          "hold_up",       latch[1],                 up),
            ("XCLOCK_N",       "write",         write_n[0],               up),
            ("XDATA_N",        "write",         write_n[1],               up),
            ("XINVERTER_PFET", "inverter_pfet", inverter[0],              up),
            ("XROW_NFET",      "logic_nfet",    chain[0],                 down),
            ("XNEXT_NFET",     "logic_nfet",    chain[1],                 down),
            ("XCOLUMN_NFET",   "logic_nfet",    chain[2],                 down),
            ("XDOWN_P",        "hold_down",     latch[0] - hold_down,     down),
            ("XDOWN_N",        "hold_down",     latch[2],                 down),
            ("XINVERTER_NFET", "inverter_nfet", inverter[0],              down),
        ]
        return {name: self.placed(name, device, column, bottom) for name, device, column, bottom in placed}


# ---- pieces ----------------------------------------------------------------

def gate_poly(drawing, device, y0, y1):
    """Poly on a device's gate column, from y0 to y1."""
    half = device.length // 2
    drawing.paint("poly", device.x - half, min(y0, y1), device.x + half, max(y0, y1))


def poly_contact(drawing, x, y, length):
    half = max(POLY_PAD[0], length // 2)
    drawing.paint("poly", x - half,    y - POLY_PAD[1], x + half,    y + POLY_PAD[1])
    drawing.paint("pc",   x - CONTACT, y - CONTACT,     x + CONTACT, y + CONTACT)


def li_run(drawing, x0, x1, y):
    drawing.paint("li", x0, y - CONTACT, x1, y + CONTACT)


def via_stack(drawing, x, y):
    """li up to an m2 run: mcon, a wide m1 pad and via 1."""
    drawing.paint("mcon", x - CONTACT,      y - CONTACT,      x + CONTACT,      y + CONTACT)
    drawing.paint("m1",   x - STACK_PAD[0], y - STACK_PAD[1], x + STACK_PAD[0], y + STACK_PAD[1])
    drawing.paint("via1", x - 130,          y - 130,          x + 130,          y + 130)


def column_via(drawing, x, y):
    """Via 1 on a contact column, its m1 and m2 long along the column."""
    for layer in ("m1", "m2"):
        drawing.paint(layer, x - COLUMN_PAD[0], y - COLUMN_PAD[1], x + COLUMN_PAD[0], y + COLUMN_PAD[1])
    drawing.paint("via1", x - 130, y - 130, x + 130, y + 130)


def lane_contact(drawing, x, y):
    """mcon from an li run onto an m1 lane."""
    drawing.paint("mcon", x - CONTACT, y - CONTACT, x + CONTACT, y + CONTACT)


def line(drawing, name, width, y):
    """A labelled m2 line across the whole cell."""
    drawing.label(name, "m2", drawing.paint("m2", 0, y - RUN, width, y + RUN))


# ---- cell ------------------------------------------------------------------

def unit_cell(plan, cell="unit_cell", source_gate="VB_SRC"):
    """The switching logic and latch above a current core; source_gate VSSA draws the cell that is never selected."""
    unit = UnitFloorplan(plan.record, plan.width)
    width, core_top, top = unit.width, unit.height, unit.top
    first, second, third = unit.levels

    # current core
    drawing = current_core(unit, cell, top, source_gate)
    pins = {text: box for text, _, box in drawing.labels}
    drawing.labels = [label for label in drawing.labels if label[0] not in INTERNAL]
    devices = unit.logic()
    drawing.devices += devices.values()
    chain, write_p, latch = unit.columns["chain"], unit.columns["write_p"], unit.columns["latch"]
    write_n, inverter = unit.columns["write_n"], unit.columns["inverter"]
    pfet_bottom = unit.pfet_bottom

    # n/p gate columns
    for kind in ("ROW", "NEXT", "COLUMN", "INVERTER"):
        nfet, pfet = devices[f"X{kind}_NFET"], devices[f"X{kind}_PFET"]
        gate_poly(drawing, pfet, nfet.top, pfet_bottom)

    # ROW, ROW_NEXT and COLUMN gates
    row, following, column = (devices[name] for name in ("XROW_PFET", "XNEXT_PFET", "XCOLUMN_PFET"))
    poly_contact(drawing, row.x, first, row.length)
    li_run(drawing, row.x - LI_PAD, chain[1] + CONTACT, first)
    via_stack(drawing, chain[1], first)
    line(drawing, "ROW", width, first)

    poly_contact(drawing, following.x, second, following.length)
    li_run(drawing, following.x - LI_PAD, following.x + LI_PAD, second)
    via_stack(drawing, following.x, second)
    line(drawing, "ROW_NEXT", width, second)

    poly_contact(drawing, column.x, third, column.length)
    li_run(drawing, chain[2] - CONTACT, column.x + LI_PAD, third)
    via_stack(drawing, chain[2], third)
    drawing.paint("m2",   COLUMN_X - VIA2_END, third - RUN, chain[2] + STACK_PAD[0], third + RUN)
    drawing.paint("via2", COLUMN_X - VIA2,     third - VIA2, COLUMN_X + VIA2,       third + VIA2)
    drawing.label("COLUMN", "m3", strap(drawing, COLUMN_X, top))

    # SELB
    row_nfet = devices["XROW_NFET"]
    column_metal(drawing, chain[0], row_nfet.top, pfet_bottom)
    for x in (chain[0], chain[3]):
        column_via(drawing, x, unit.selb)
    drawing.paint("m2", chain[0] - COLUMN_PAD[0], unit.selb - RUN, chain[3] + COLUMN_PAD[0], unit.selb + RUN)
    column_metal(drawing, chain[3], third, pfet_bottom)
    column_via(drawing, chain[3], third)

    data = devices["XDATA_P"]
    gate_poly(drawing, data, third, pfet_bottom)
    poly_contact(drawing, data.x, third, data.length)
    li_run(drawing, data.x - LI_PAD, data.x + LI_PAD, third)
    via_stack(drawing, data.x, third)

    inverter_pfet = devices["XINVERTER_PFET"]
    poly_contact(drawing, inverter_pfet.x, third, inverter_pfet.length)
    li_run(drawing, inverter[0] - CONTACT, inverter_pfet.x + LI_PAD, third)
    via_stack(drawing, inverter[0], third)
    drawing.paint("m2", chain[3] - COLUMN_PAD[0], third - RUN, inverter[0] + STACK_PAD[0], third + RUN)

    # SEL
    inverter_nfet, data = devices["XINVERTER_NFET"], devices["XDATA_N"]
    column_metal(drawing, inverter[1], inverter_nfet.top, pfet_bottom)
    gate_poly(drawing, data, second, pfet_bottom)
    poly_contact(drawing, data.x, second, data.length)
    li_run(drawing, data.x - LI_PAD, inverter[1] + CONTACT, second)
    lane_contact(drawing, inverter[1], second)

    # GATEP and GATEN down to the switch gates
    wire = (core_top - CORE_WIRE[0], core_top - CORE_WIRE[1])
    for x, pin in ((latch[0], pins["GATEP"]), (latch[2], pins["GATEN"])):
        centre = (pin.x0 + pin.x1) // 2
        drawing.paint("m1", min(centre, x - COLUMN_METAL), wire[0], max(centre, x + COLUMN_METAL), wire[1])
        column_metal(drawing, x, wire[0], pfet_bottom)
    shortest = min(unit.control["write"][0], unit.control["hold_up"][0])
    drawing.paint("m1", write_p[2] - COLUMN_METAL, pfet_bottom, latch[0] + COLUMN_METAL,   pfet_bottom + shortest)
    drawing.paint("m1", latch[2] - COLUMN_METAL,   pfet_bottom, write_n[0] + COLUMN_METAL, pfet_bottom + shortest)

    # cross-coupled gates
    # The GATEN and GATEP li runs overlap between the two drains, so they
    # take the first and second levels.
    up_p, up_n, down_p, down_n = (devices[name] for name in ("XUP_P", "XUP_N", "XDOWN_P", "XDOWN_N"))
    outer_p = latch[0] - CONTACT_TO_GATE - POLY_PAD[0]
    outer_n = latch[2] + CONTACT_TO_GATE + POLY_PAD[0]
    for pfet, level in ((up_p, first), (up_n, second)):
        gate_poly(drawing, pfet, level, pfet_bottom)
        poly_contact(drawing, pfet.x, level, pfet.length)
    for nfet, x, level in ((down_p, outer_p, first), (down_n, outer_n, second)):
        left, right = nfet.gates
        drawing.paint("poly", max(left, x - POLY_PAD[0]), nfet.top, min(right, x + POLY_PAD[0]), level)
        poly_contact(drawing, x, level, POLY_PAD[0] * 2)
    li_run(drawing, outer_p - LI_PAD, latch[2] + CONTACT, first)
    lane_contact(drawing, latch[2], first)
    li_run(drawing, latch[0] - CONTACT, outer_n + LI_PAD, second)
    lane_contact(drawing, latch[0], second)

    # LOGIC_DOWN
    band = (core_top - CORE_LI[0], core_top - CORE_LI[1])
    li_run(drawing, chain[1] - CONTACT, chain[3] + CONTACT, (band[0] + band[1]) // 2)
    for x in (chain[1], chain[3]):
        drawing.paint("li", x - CONTACT, band[0], x + CONTACT, unit.nfet_bottom)

    # VSSD
    for x in (chain[2], down_p.column(0), down_n.column(1), inverter[0]):
        column_via(drawing, x, unit.supply)
    line(drawing, "VSSD", width, unit.supply)

    # CLK
    for name in ("XCLOCK_P", "XCLOCK_N"):
        clock = devices[name]
        gate_poly(drawing, clock, clock.top, unit.clock)
        poly_contact(drawing, clock.x, unit.clock, clock.length)
        li_run(drawing, clock.x - LI_PAD, clock.x + LI_PAD, unit.clock)
        via_stack(drawing, clock.x, unit.clock)
    line(drawing, "CLK", width, unit.clock)

    # n-well, n-tap and VDDD
    tap = unit.tap
    drawing.paint("nwell", 0, pfet_bottom - GATE_OVERHANG - WELL_ENCLOSURE, width, tap + TAP + WELL_TOP)
    drawing.paint("nsd",  TAP_INSET,       tap,       width - TAP_INSET,       tap + TAP)
    drawing.paint("nsc",  TAP_INSET + 200, tap + 65,  width - TAP_INSET - 200, tap + 235)
    drawing.paint("li",   TAP_INSET + 120, tap + 65,  width - TAP_INSET - 120, tap + 235)
    drawing.paint("mcon", TAP_INSET + 200, tap + 65,  width - TAP_INSET - 200, tap + 235)
    drawing.paint("m1",   0,               tap + 20,  width,                   tap + 280)
    drawing.paint("via1", TAP_INSET + 200, tap + 20,  width - TAP_INSET - 200, tap + 280)
    drawing.label("VDDD", "m2", drawing.paint("m2", 0, tap + 10, width, tap + 290))
    sources = [(chain[1], row), (write_p[0], devices["XDATA_P"]), (latch[1], up_p),
               (write_n[2], devices["XDATA_N"]), (inverter[0], inverter_pfet)]
    for x, device in sources:
        column_metal(drawing, x, device.top, tap + 20)
    return drawing
