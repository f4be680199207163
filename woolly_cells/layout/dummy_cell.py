# ----------------------------------------------------------------------------
# dummy_cell.py: shorted current core with the column straps
# ----------------------------------------------------------------------------

from woolly_cells.layout.current_core import DUMMY_INSET
from woolly_cells.layout.shared import (
    COLUMN_METAL, Box, Drawing, centred_bar, gate_bar, shield, strap, switch_bar, tap_strip)

DUMMY_KEEP = 420    # dummy metal 1 plate to the side edges, for the wide metal spacing


def dummy_cell(plan):
    """The core's devices on its footprint, every terminal on VSSA through one metal 1 plate.

    The switches sit DUMMY_INSET in from the side edges, so that a core beside
    the dummy keeps its drain column to itself. The column's metal 3 straps run
    through unconnected, so a dummy row carries them past the matrix edge and
    edge cells see the same metal as inner ones.
    """
    width, height = plan.width, plan.height
    drawing = Drawing("dummy_cell", Box(0, 0, width, height))
    source, cascode = plan.source(width), plan.cascode(width)
    left, right = plan.switches(width, DUMMY_INSET)
    drawing.devices += [source, cascode, left, right]

    drawing.label("VSSA", "m2", tap_strip(drawing, width))
    bars = [(source, centred_bar(source), True), (cascode, centred_bar(cascode), False),
            (left, switch_bar(left, "P"), True), (right, switch_bar(right, "N"), True)]
    for device, bar, above in bars:
        cut = gate_bar(drawing, device, bar, above)
        drawing.paint("mcon", cut.x0, cut.y0, cut.x1, cut.y1)
    drawing.paint("m1", DUMMY_KEEP, 0, width - DUMMY_KEEP, height - 20)

    # The plate is wide metal: a column beside it, or the rail under it, would
    # leave a notch under the wide spacing, so the rows are filled solid.
    for device, low in ((source, 0), (cascode, cascode.bottom)):
        drawing.paint("m1", device.column(0) - COLUMN_METAL, low, device.column(device.fingers) + COLUMN_METAL, device.top)

    # column straps
    for name, x in (("OUTP", 0), ("OUTN", width), *zip(("VB_SRC", "VB_CAS"), plan.straps(width))):
        drawing.label(name, "m3", strap(drawing, x, height))
    for x in plan.shields(width):
        shield(drawing, x, height)
    return drawing
