# ----------------------------------------------------------------------------
# dummy_cell.py: shorted current core with the column straps
# ----------------------------------------------------------------------------

from woolly_cells.floorplan import COLUMN_METAL, COLUMN_X, DUMMY_INSET, Box, UnitFloorplan, switch_bar
from woolly_cells.layout.shared import Drawing, centred_bar, gate_bar, shield, strap, tap_strip

DUMMY_KEEP   = 420    # dummy metal 1 plate to the side edges, for the wide metal spacing
PLATE_BOTTOM = 575    # plate above the rail's metal 1 by the wide spacing (m1.3b)


def dummy_cell(plan):
    """The core's devices at the unit cell's width, every terminal on VSSA through one metal 1 plate.

    The switches sit DUMMY_INSET in from the side edges, so that a core beside
    the dummy keeps its drain column to itself. The unit cell's metal 3
    straps and shields run through at its positions, unconnected, so that a
    dummy row carries the column lines past the matrix edge and edge cells
    see the same metal as inner ones.
    """
    unit = UnitFloorplan(plan.record)
    width, height = unit.width, unit.height
    drawing = Drawing("dummy_cell", Box(0, 0, width, height))
    source, cascode = unit.source(width), unit.cascode(width)
    left, right = unit.switches(width, DUMMY_INSET)
    drawing.devices += [source, cascode, left, right]

    drawing.label("VSSA", "m2", tap_strip(drawing, width))
    bars = [(source, centred_bar(source), True), (cascode, centred_bar(cascode), False),
            (left, switch_bar(left, "P"), True), (right, switch_bar(right, "N"), True)]
    for device, bar, above in bars:
        cut = gate_bar(drawing, device, bar, above)
        drawing.paint("mcon", cut.x0, cut.y0, cut.x1, cut.y1)
    drawing.paint("m1", DUMMY_KEEP, PLATE_BOTTOM, width - DUMMY_KEEP, height - 20)

    # The plate is wide metal: a column beside it would leave a notch under
    # the wide spacing, so the rows are filled solid. It stops short of the
    # rail, because a row flipped onto the rail joins the next cell's rail to
    # it, and that cell's columns sit closer than the wide spacing.
    for device, low in ((source, 0), (cascode, cascode.bottom)):
        drawing.paint("m1", device.column(0) - COLUMN_METAL, low, device.column(device.fingers) + COLUMN_METAL, device.top)

    # column straps
    straps = (("OUTP", 0), ("OUTN", width), ("COLUMN", COLUMN_X), *zip(("VB_SRC", "VB_CAS"), unit.straps(width)))
    for name, x in straps:
        drawing.label(name, "m3", strap(drawing, x, height))
    for x in unit.shields(width):
        shield(drawing, x, height)
    return drawing
