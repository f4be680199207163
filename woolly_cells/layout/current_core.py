# ----------------------------------------------------------------------------
# current_core.py: unit source, cascode and switch pair
# ----------------------------------------------------------------------------

from woolly_cells import DesignError
from woolly_cells.floorplan import (
    COMMON_BUS, CONTACT_MIDDLE, GATE_METAL, MIDDLE_BUS, Box, cascode_nets, on_net, source_nets, switch_bar,
    switch_nets)
from woolly_cells.layout.shared import (
    Drawing, bias_stack, centred_bar, column_metal, drain_via, gate_bar, shield, strap, tap_strip)

# ---- cell ------------------------------------------------------------------

def current_core(plan, cell="current_core", top=None, source_gate="VB_SRC"):
    """The core on its own, or as the lower part of a taller cell.

    top is the height of that cell: the column straps and shields run up to
    it, while the switch gate pins still end at the core's top edge. With
    source_gate VSSA the source's bias stack runs under the VB_SRC strap to
    the shield left of it, so the cell carries no current while its straps
    still pass the column's lines through.
    """
    if source_gate not in ("VB_SRC", "VSSA"):
        raise DesignError(f"{cell}: the source gate goes to VB_SRC or VSSA, not {source_gate}")
    width, height = plan.width, plan.height
    top = height if top is None else top
    drawing = Drawing(cell, Box(0, 0, width, top))
    source, cascode = plan.source(width), plan.cascode(width)
    left, right = plan.switches(width)
    drawing.devices += [source, cascode, left, right]

    # VSSA rail and source columns
    drawing.label("VSSA", "m2", tap_strip(drawing, width))
    for x in on_net(source, source_nets(source), "VSSA"):
        drawing.paint("li", x - 85, 85, x + 85, source.bottom)

    # bias gates
    pad = plan.pad(width)
    gate_bar(drawing, source, centred_bar(source), above=True, reach=pad)
    gate_bar(drawing, cascode, centred_bar(cascode), above=False, reach=pad)
    contacts = (source.top + CONTACT_MIDDLE, cascode.bottom - CONTACT_MIDDLE)
    for name, x, y in zip(("VB_SRC", "VB_CAS"), plan.straps(width), contacts):
        target = x
        if name == "VB_SRC" and source_gate == "VSSA":
            target = max(shield_x for shield_x in plan.shields(width) if shield_x < x)
        bias_stack(drawing, pad, y, target)
        drawing.label(name, "m3", strap(drawing, x, top))
    for x in plan.shields(width):
        shield(drawing, x, top)

    # middle bus
    (middle_start, middle_end), (common_start, common_end) = plan.buses(width)
    middle = (source.top + MIDDLE_BUS[0], source.top + MIDDLE_BUS[1])
    drawing.paint("m1", middle_start, middle[0], middle_end, middle[1])
    for x in on_net(source, source_nets(source), "MIDDLE"):
        column_metal(drawing, x, source.top, middle[1])
    for x in on_net(cascode, cascode_nets(cascode), "MIDDLE"):
        column_metal(drawing, x, middle[0], cascode.bottom)

    # common bus
    common = (cascode.top + COMMON_BUS[0], cascode.top + COMMON_BUS[1])
    drawing.paint("m1", common_start, common[0], common_end, common[1])
    for x in on_net(cascode, cascode_nets(cascode), "COMMON"):
        column_metal(drawing, x, cascode.top, common[1])

    # switch pair
    for device, side, edge in ((left, "P", 0), (right, "N", width)):
        nets = switch_nets(device, side)
        for x in on_net(device, nets, "COMMON"):
            column_metal(drawing, x, common[0], device.bottom)
        drains = on_net(device, nets, f"OUT{side}")
        for x in drains:
            drain_via(drawing, x, device.y)
        if len(drains) > 1:
            drawing.paint("m2", min(drains) - 190, device.y - 190, max(drains) + 190, device.y + 190)
        drawing.paint("via2", edge - 140, device.y - 140, edge + 140, device.y + 140)
        drawing.label(f"OUT{side}", "m3", strap(drawing, edge, top))

        cut = gate_bar(drawing, device, switch_bar(device, side), above=True)
        drawing.paint("mcon", cut.x0, cut.y0, cut.x1, cut.y1)
        pin = (cut.x0 - 60, cut.x1 + 60)
        if pin[1] - pin[0] < GATE_METAL:
            pin = (pin[0], pin[0] + GATE_METAL) if side == "P" else (pin[1] - GATE_METAL, pin[1])
        drawing.label(f"GATE{side}", "m1", drawing.paint("m1", pin[0], cut.y0 - 30, pin[1], height))
    return drawing
