# ----------------------------------------------------------------------------
# bias_generator.py: cascode bias reference, RB and decoupling
# ----------------------------------------------------------------------------

import dataclasses

from woolly_cells import DesignError, record as design_record
from woolly_cells.floorplan import (
    BAR_FAR, COLUMN_METAL, COMMON_BUS, CONTACT_MIDDLE, CONTACT_TO_GATE, GRID, MIDDLE_BUS, POLY_SPACE, TAP_TOP, Box,
    Transistor, cascode_nets, dimensions, on_net, source_nets)
from woolly_cells.layout.shared import (
    RESISTOR_TRIM, Drawing, Resistor, bias_stack, centred_bar, column_metal, gate_bar, strap, tap_strip)

RESISTORS = {"sky130_fd_pr__res_xhigh_po_0p35": 350}    # model: its one drawn width, nm

# ---- offsets, nm -----------------------------------------------------------

RESISTOR_DIFF    = 480    # resistor end to the tap strip (poly.9)
RESISTOR_NDIFF   = 785    # resistor side to N+ diffusion, past the rebuilt RPM (rpm.3 + rpm.6 + nsd.5a)
RESISTOR_POLY    = 660    # resistor side to unrelated poly, past the rebuilt RPM (rpm.3 + rpm.7)
DECOUPLING_GAP   = 2 * BAR_FAR + POLY_SPACE    # lower capacitor top to upper bottom, both gate bars between
M1_SPACE         = 140
M2_SPACE         = 140
RUN              = 140    # half height of a metal 2 run, as tall as its via 2
PAD              = 160    # half width of the metal 1 pad on a gate contact
DRAIN_STEP       = 400    # drain via 1 to the via 2 on the VB_SRC strap, so that the two don't stack
EDGE             = 200    # least room to the right edge
TOP_DIFF         = 540    # n-diffusion top to the top edge, past the top tap strip's p+ (difftap.3)
TOP_METAL        = 435    # metal 1 top to the top edge, past the strip's metal 1 (m1.2)
TOP_RUN          = 700    # metal 2 run centre to the top edge, past the strip's metal 2 (m2.2)
TOP_RESISTOR     = 750    # resistor top to the top edge, past the strip's p+ (poly.9)
RAIL             = 420    # top of the tap strip's metal 2 rail


def grid(value):
    return -(-value // GRID) * GRID


# ---- sizes -----------------------------------------------------------------

def resistor_size(record):
    """(w, l) of RB in nm."""
    bias = record["bias"]
    model = bias["model"]
    if model not in RESISTORS:
        raise DesignError(f"bias.model is {model}; the layout draws only {', '.join(RESISTORS)}")
    width, length = round(bias["w"] * 1000), round(bias["l"] * 1000)
    if width != RESISTORS[model] or abs(width - bias["w"] * 1000) > 1e-6:
        raise DesignError(f"bias.w = {bias['w']} um, but {model} is drawn {RESISTORS[model] / 1000:g} um wide only")
    if length % GRID or abs(length - bias["l"] * 1000) > 1e-6:
        raise DesignError(f"bias.l = {bias['l']} um is not on the {GRID} nm grid, "
                          f"so its halves would fall off Magic's 5 nm grid")
    # The generator takes l down to 0.5 um, but the body it draws is 160 nm
    # shorter and fails the width rule (P+ poly.1a) below the model's width.
    least = width + 2 * RESISTOR_TRIM
    if length < least:
        raise DesignError(f"bias.l = {bias['l']} um is under {least / 1000:g} um, where the body of {model} "
                          f"would be shorter than it is wide")
    return width, length


def capacitor(name, size, right, bottom):
    """One decoupling nfet whose diffusion ends at right."""
    width, length, fingers = size
    half = fingers * (length + 2 * CONTACT_TO_GATE) // 2
    return Transistor(name, width, length, fingers, right - CONTACT_TO_GATE - half, bottom + width // 2)


# ---- pieces ----------------------------------------------------------------

def gate_stack(drawing, x, y):
    """li to metal 2 on a gate strap, as in the core's bias stacks but with no run to a strap."""
    drawing.paint("mcon", x - 85,  y - 85,  x + 85,  y + 85)
    drawing.paint("m1",   x - PAD, y - 130, x + PAD, y + 130)
    drawing.paint("via1", x - 130, y - 130, x + 130, y + 130)
    drawing.paint("m2",   x - PAD, y - RUN, x + PAD, y + RUN)


def head_via(drawing, resistor, head, y):
    """Metal 1 from a resistor head to a via 1 at y, on the metal 2 run there."""
    drawing.paint("m1",   resistor.x - 130, min(y - PAD, head), resistor.x + 130, max(y + PAD, head))
    drawing.paint("via1", resistor.x - 130, y - 130, resistor.x + 130, y + 130)


def top_strip(drawing, width, height):
    """The tap strip of the bottom edge, mirrored onto the top edge."""
    for layer, x0, y0, x1, y1 in (("psd", 0, 0, width, 270), ("psc", 200, 85, width - 200, 255),
                                  ("li", 120, 85, width - 120, 265), ("mcon", 200, 95, width - 200, 265),
                                  ("m1", 0, 0, width, 295), ("via1", 200, 35, width - 200, 295),
                                  ("m2", 0, 0, width, 420)):
        drawing.paint(layer, x0, height - y1, x1, height - y0)


def strap_via(drawing, x, y):
    drawing.paint("via2", x - 140, y - 140, x + 140, y + 140)


# ---- cell ------------------------------------------------------------------

def bias_generator(plan):
    """The reference pair on the core's own footprint at the left, RB beside it, the capacitors at the right.

    The reference source and cascode are the core's devices at the core's
    positions over the same tap strip, with its gate bars and bias stacks,
    so that the cell current follows IBIAS. The capacitors face each other
    across their gate bars with their right edges aligned; the upper one
    reaches the rail through a metal 1 bus over it and its right column.
    Each bias line has one metal 2 run from its strap over an RB head to
    its capacitor: VB_SRC low over the source, VB_CAS above the rest.
    """
    record = design_record.check_bias(plan.record)
    width = plan.width
    source  = dataclasses.replace(plan.source(width),  name="XREFSRC")
    cascode = dataclasses.replace(plan.cascode(width), name="XREFCAS")
    bars = (centred_bar(source), centred_bar(cascode))
    pad, (source_strap, cascode_strap) = plan.pad(width), plan.straps(width)

    # RB beside the reference
    resistor_width, resistor_length = resistor_size(record)
    left = grid(max(max(source.right, cascode.right) + RESISTOR_NDIFF, max(bar.x1 for bar in bars) + RESISTOR_POLY))
    resistor = Resistor("XRB", record["bias"]["model"], resistor_width, resistor_length,
                        left + resistor_width // 2, TAP_TOP + RESISTOR_DIFF)

    # capacitors beside RB
    sizes = {name: dimensions(record["decoupling"][name], f"decoupling.{name}") for name in design_record.DECOUPLING}
    spans = [fingers * (length + 2 * CONTACT_TO_GATE) + 2 * CONTACT_TO_GATE for _, length, fingers in sizes.values()]
    right = grid(resistor.right + RESISTOR_NDIFF) + max(spans)
    lower = capacitor("XCAPSRC", sizes["VB_SRC"], right, plan.source_bottom)
    upper = capacitor("XCAPCAS", sizes["VB_CAS"], right, lower.top + DECOUPLING_GAP)
    outer = right - CONTACT_TO_GATE
    stacks = {}
    for device, y in ((lower, lower.top + CONTACT_MIDDLE), (upper, upper.bottom - CONTACT_MIDDLE)):
        bar = centred_bar(device)
        middle = (bar.x0 + bar.x1) // (2 * GRID) * GRID
        stacks[device.name] = (bar, min(middle, outer - COLUMN_METAL - M1_SPACE - PAD), y)

    # heights of the drain via and the two runs
    drain = cascode.top + COMMON_BUS[0] + PAD
    source_run = min(resistor.heads[0], source.top + CONTACT_MIDDLE - 2 * RUN - M2_SPACE, stacks["XCAPSRC"][2])
    if source_run < RAIL + M2_SPACE + RUN:
        raise DesignError("the VB_SRC run finds no room between the VSSA rail and the source bias stack")
    cascode_run = max(resistor.heads[1], drain + 2 * RUN + M2_SPACE, stacks["XCAPCAS"][2])
    upper_bus = (upper.top + COMMON_BUS[0], upper.top + COMMON_BUS[1])

    # A second tap strip along the top keeps the upper capacitor within the
    # latch-up reach of a p-tap (LU.2, 15 um).
    height = grid(max(upper.top + TOP_DIFF, upper_bus[1] + TOP_METAL, cascode_run + TOP_RUN,
                      resistor.top + TOP_RESISTOR))
    drawing = Drawing("bias_generator", Box(0, 0, right + EDGE, height))
    drawing.devices += [source, cascode, resistor, lower, upper]

    # VSSA rails, source and lower capacitor columns
    drawing.label("VSSA", "m2", tap_strip(drawing, right + EDGE))
    top_strip(drawing, right + EDGE, height)
    for device, columns in ((source, on_net(source, source_nets(source), "VSSA")), (lower, lower.columns)):
        for x in columns:
            drawing.paint("li", x - 85, 85, x + 85, device.bottom)

    # reference gates, as in the core
    gate_bar(drawing, source, bars[0], above=True, reach=pad)
    gate_bar(drawing, cascode, bars[1], above=False, reach=pad)
    contacts = (source.top + CONTACT_MIDDLE, cascode.bottom - CONTACT_MIDDLE)
    for name, x, y in zip(("VB_SRC", "VB_CAS"), (source_strap, cascode_strap), contacts):
        bias_stack(drawing, pad, y, x)
        drawing.label(name, "m3", strap(drawing, x, height))

    # middle bus
    (middle_start, middle_end), _ = plan.buses(width)
    middle = (source.top + MIDDLE_BUS[0], source.top + MIDDLE_BUS[1])
    drawing.label("MIDDLE", "m1", drawing.paint("m1", middle_start, middle[0], middle_end, middle[1]))
    for x in on_net(source, source_nets(source), "MIDDLE"):
        column_metal(drawing, x, source.top, middle[1])
    for x in on_net(cascode, cascode_nets(cascode), "MIDDLE"):
        column_metal(drawing, x, middle[0], cascode.bottom)

    # reference drain to the VB_SRC strap
    bus = (cascode.top + COMMON_BUS[0], cascode.top + COMMON_BUS[1])
    drains = on_net(cascode, cascode_nets(cascode), "COMMON")
    step = source_strap + DRAIN_STEP
    drawing.paint("m1", min(min(drains) - COLUMN_METAL, step - 130), bus[0],
                  max(max(drains) + COLUMN_METAL, step + 130), bus[1])
    for x in drains:
        column_metal(drawing, x, cascode.top, bus[1])
    drawing.paint("m1",   step - 130, drain - PAD, step + 130, drain + PAD)
    drawing.paint("via1", step - 130, drain - 130, step + 130, drain + 130)
    drawing.paint("m2",   source_strap - 190, drain - RUN, step + PAD, drain + RUN)
    strap_via(drawing, source_strap, drain)

    # capacitor gates
    for device, above in ((lower, True), (upper, False)):
        bar, x, y = stacks[device.name]
        gate_bar(drawing, device, bar, above, reach=x)
        gate_stack(drawing, x, y)

    # upper capacitor columns to the rail
    drawing.paint("m1", upper.column(0) - COLUMN_METAL, upper_bus[0], outer + COLUMN_METAL, upper_bus[1])
    for x in upper.columns:
        column_metal(drawing, x, upper.top, upper_bus[1])
    column_metal(drawing, outer, 0, upper_bus[1])

    # bias runs
    for strap_x, (_, x, y), head, run in ((source_strap, stacks["XCAPSRC"], resistor.heads[0], source_run),
                                          (cascode_strap, stacks["XCAPCAS"], resistor.heads[1], cascode_run)):
        drawing.paint("m2", strap_x - 190, run - RUN, x + RUN, run + RUN)
        drawing.paint("m2", x - RUN, min(y, run) - RUN, x + RUN, max(y, run) + RUN)
        strap_via(drawing, strap_x, run)
        head_via(drawing, resistor, head, run)
    return drawing
