# ----------------------------------------------------------------------------
# loads.py: matched res_high_po output loads
# ----------------------------------------------------------------------------

from woolly_cells import DesignError, record as design_record
from woolly_cells.floorplan import GRID, STRAP, Box
from woolly_cells.layout.shared import Drawing, Resistor

# ---- current density -------------------------------------------------------

# Average DC current per um of wire width at a junction temperature of 90 C,
# from DCCURRENTDENSITY in the kit's technology LEF (sky130_fd_sc_hd__nom.tlef).
DENSITY = {          # mA/um
    "m2":  2.8,
    "m3":  6.8,
    "m4":  6.8,
}

# ---- floorplan offsets, nm -------------------------------------------------

SEGMENT_SPACE    = 480           # the generator's own spacing in a row of segments
EDGE             = 130           # outline to the ring, so that its p+ implant stays inside
RING             = 410           # p-tap ring width
RING_CLEARANCE   = 480           # ring diffusion to a segment
PAD              = (60, 2105)    # m1 of an end contact, from the segment's end
PAD_INSET        = 20            # m1 of an end contact, from the segment's side
VIA_INSET        = 100           # via arrays inside a pad
OUTN_BAR         = (100, 900)    # m2 bars across the bottom pads, from the segment's bottom
OUTP_BAR         = (1200, 2000)
OUTPUT_PITCH     = 1400          # centre to centre of the two output straps
NARROWEST        = 2850          # narrowest segment that holds the via arrays


# ---- segments --------------------------------------------------------------

def pad(segment, end):
    """m1 of a segment's bottom or top end contact."""
    low, high = ((segment.bottom + PAD[0], segment.bottom + PAD[1]) if end == "bottom"
                 else (segment.top - PAD[1], segment.top - PAD[0]))
    return Box(segment.left + PAD_INSET, low, segment.right - PAD_INSET, high)


def segment_size(load):
    """(model, w, l) of one segment, w and l in nm."""
    width, length = round(load["w"] * 1000), round(load["l"] * 1000)
    for key, value in (("w", width), ("l", length)):
        if value % GRID or abs(value - load[key] * 1000) > 1e-6:
            raise DesignError(f"load.{key} = {load[key]} um is not on the {GRID} nm grid, "
                              f"so its halves would fall off Magic's 5 nm grid")
    if width < NARROWEST:
        raise DesignError(f"load.w = {load['w']} um leaves no room for the via arrays on the end contacts; "
                          f"the layout takes segments of {NARROWEST / 1000:g} um or wider")
    return load["model"], width, length


def arrangement(segments):
    """Row order of the segments: a dummy at each end, and between them the
    two loads in repeats of P N N P, whose centroids meet in the middle."""
    if segments % 2:
        raise DesignError(f"load.segments = {segments}: two loads in one row share a centroid "
                          f"only with an even count of segments each")
    return ["DUMMY"] + ["OUTP", "OUTN", "OUTN", "OUTP"] * (segments // 2) + ["DUMMY"]


def full_scale(record):
    """Current of all active cells in A, which one output carries at code 0 or the top code."""
    bits = record["segmentation"]["row_bits"] + record["segmentation"]["column_bits"]
    return (2 ** bits - 1) * record["unit_current"]


def rated(name, layer, width, current):
    """Refuse a wire narrower than its current needs at the layer's density."""
    needed = current / DENSITY[layer] * 1e6
    if width < needed:
        raise DesignError(f"loads: the {name} on {layer} is {width / 1000:g} um wide, but {current * 1e3:.3g} mA "
                          f"needs {needed / 1000:.3g} um at {DENSITY[layer]:g} mA/um")


# ---- pieces ----------------------------------------------------------------

def ring(drawing, outline):
    """p-tap ring on VSSA just inside the outline, with metal 2 over its metal 1.

    Returns the left side's metal 2.
    """
    x0, y0, x1, y1 = outline.x0 + EDGE, outline.y0 + EDGE, outline.x1 - EDGE, outline.y1 - EDGE
    layers = (("psd", 0, RING), ("psc", 120, 290), ("li", 40, 370), ("mcon", 120, 290),
              ("m1", 35, 375), ("via1", 75, 335), ("m2", 35, 375))
    sides = {}
    for layer, inner, outer in layers:
        drawing.paint(layer, x0 + inner, y0 + inner, x1 - inner, y0 + outer)
        drawing.paint(layer, x0 + inner, y1 - outer, x1 - inner, y1 - inner)
        sides[layer] = drawing.paint(layer, x0 + inner, y0 + inner, x0 + outer, y1 - inner)
        drawing.paint(layer, x1 - outer, y0 + inner, x1 - inner, y1 - inner)
    return sides["m2"]


def via_array(drawing, layer, pad, y0=None, y1=None):
    """A via array inside a pad, over its full height unless y0 and y1 narrow it."""
    low = pad.y0 + VIA_INSET if y0 is None else y0
    high = pad.y1 - VIA_INSET if y1 is None else y1
    drawing.paint(layer, pad.x0 + VIA_INSET, low, pad.x1 - VIA_INSET, high)


def supply_stack(drawing, pad):
    """Top contact of an active segment up to the VDDA strap on metal 4."""
    for via, metal in (("via1", "m2"), ("via2", "m3"), ("via3", None)):
        via_array(drawing, via, pad)
        if metal:
            drawing.paint(metal, pad.x0, pad.y0, pad.x1, pad.y1)


# ---- cell ------------------------------------------------------------------

def loads(plan):
    load = design_record.check_load(plan.record)
    model, width, length = segment_size(load)
    order = arrangement(load["segments"])
    current = full_scale(plan.record)

    margin = EDGE + RING + RING_CLEARANCE
    row = len(order) * width + (len(order) - 1) * SEGMENT_SPACE
    segments, counts = [], {}
    for index, net in enumerate(order):
        name = f"X{net}{counts.get(net, 0)}"
        counts[net] = counts.get(net, 0) + 1
        left = margin + index * (width + SEGMENT_SPACE)
        segments.append(Resistor(name, model, width, length, left + width // 2, margin))
    outline = Box(0, 0, 2 * margin + row, margin + segments[0].top)
    drawing = Drawing("loads", outline)
    drawing.devices += segments

    # substrate ring and dummies
    drawing.label("VSSA", "m2", ring(drawing, outline))
    for segment, edge in ((segments[0], EDGE + RING // 2), (segments[-1], outline.x1 - EDGE - RING // 2)):
        for end in ("bottom", "top"):
            contact = pad(segment, end)
            drawing.paint("m1", min(edge, contact.x0), contact.y0, max(edge, contact.x1), contact.y1)

    # VDDA strap over the top contacts
    active = [(segment, net) for segment, net in zip(segments, order) if net != "DUMMY"]
    for segment, _ in active:
        supply_stack(drawing, pad(segment, "top"))
    top = pad(segments[0], "top")
    supply = drawing.paint("m4", 0, top.y0, outline.x1, top.y1)
    rated("VDDA strap", "m4", supply.y1 - supply.y0, current)
    drawing.label("VDDA", "m4", supply)

    # output bars and straps
    bottom = segments[0].bottom
    centre = outline.x1 // 2
    outputs = (("OUTP", OUTP_BAR, centre - OUTPUT_PITCH // 2),
               ("OUTN", OUTN_BAR, centre + OUTPUT_PITCH // 2))
    for net, bar, x in outputs:
        members = [segment for segment, name in active if name == net]
        low, high = bottom + bar[0], bottom + bar[1]
        for segment in members:
            via_array(drawing, "via1", pad(segment, "bottom"), low + 60, high - 60)
        drawing.paint("m2", pad(members[0], "bottom").x0, low, pad(members[-1], "bottom").x1, high)
        rated(f"{net} bar", "m2", high - low, current)
        drawing.paint("via2", x - 140, low + 100, x + 140, high - 100)
        strap = drawing.paint("m3", x - STRAP // 2, 0, x + STRAP // 2, high)
        rated(f"{net} strap", "m3", STRAP, current)
        drawing.label(net, "m3", strap)
    return drawing
