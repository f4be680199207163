# ----------------------------------------------------------------------------
# unit_cell.py: switching logic and latch above a current core
# ----------------------------------------------------------------------------

from woolly_cells.floorplan import (
    COLUMN_METAL, COLUMN_X, CONTACT_TO_GATE, GATE_OVERHANG, TAP, VIA2_END, WELL_ENCLOSURE, WELL_TOP, UnitFloorplan)
from woolly_cells.layout.current_core import current_core
from woolly_cells.layout.shared import column_metal, strap

INTERNAL = ("GATEP", "GATEN")

# ---- offsets, nm -----------------------------------------------------------

CORE_WIRE       = (250, 50)     # m1 gate wires in the core's top band, below its top edge
CORE_LI         = (220, 50)     # li LOGIC_DOWN wire there
TAP_INSET       = 180           # n-tap ends inside the side edges (nsd enclosure by the n-well)
CONTACT         = 85            # half size of a contact cut
POLY_PAD        = (135, 165)    # half sizes of the poly around a poly contact
LI_PAD          = 170           # half width of the li on a lone poly contact, past the cut (li.5, li.6)
STACK_PAD       = (160, 135)    # half sizes of the m1 under a via 1 stack
COLUMN_PAD      = (130, 160)    # half sizes of the m1 and m2 of a via 1 on a contact column
RUN             = 140           # half height of an m2 run
VIA2            = 140           # half size of a via 2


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
