# ----------------------------------------------------------------------------
# current_core.py: unit source, cascode and switch pair
# ----------------------------------------------------------------------------

from woolly_cells import DesignError, record as design_record
from woolly_cells.layout.shared import (
    BAR_FAR, COLUMN_METAL, CONTACT_MIDDLE, CONTACT_TO_GATE, DIFF_SPACE, GATE_METAL, GRID, M3_SPACE, PITCH,
    POLY_SPACE, SHIELD, STRAP, TAP_TOP, Box, Drawing, Transistor, bias_stack, centred_bar, column_metal, drain_via,
    gate_bar, shield, size, strap, switch_bar, tap_strip)

# ---- floorplan offsets, nm -------------------------------------------------

MIDDLE_GAP       = 1030   # source top to cascode bottom, where both gate bars lie
MIDDLE_BUS       = (400, 630)
COMMON_GAP       = 470    # cascode top to switch bottom, one metal 1 bus between
COMMON_BUS       = (140, 330)
SIDE             = 200    # least room beside the source and cascode diffusion
PAD_CLEARANCE    = 300    # middle bus end to a bias via stack centre
PAD_EDGE         = 300    # side edge to a bias via stack centre
STRAP_CLEARANCE  = 700    # centre to centre of the two bias straps
DUMMY_INSET      = 560    # dummy drains clear the drain column that a core beside them shares


# ---- floorplan -------------------------------------------------------------

class Floorplan:
    """Positions shared by the current core and the dummy cell, which have one footprint.

    From the bottom edge: the p-tap strip under the VSSA rail, the unit source,
    both gate bars with the bias via stacks, the cascode, the common-node bus
    and the switch pair, whose gates end at the top edge. The side edges are
    the abutment lines: each runs through the middle of a switch drain column,
    which a mirrored neighbour shares.
    """

    def __init__(self, record, width=None):
        design_record.check(record)
        self.record = record
        self.sizes = {name: size(record, name) for name in design_record.DEVICES}
        source_w, cascode_w, switch_w = (self.sizes[name][0] for name in design_record.DEVICES)

        self.source_bottom  = TAP_TOP + DIFF_SPACE
        self.cascode_bottom = self.source_bottom + source_w + MIDDLE_GAP
        self.switch_bottom  = self.cascode_bottom + cascode_w + COMMON_GAP
        self.height         = self.switch_bottom + switch_w + BAR_FAR

        self.width = self.narrowest() if width is None else width
        if self.width % GRID or self.width < self.rows() or self.pad(self.width) is None:
            raise DesignError(f"the current core does not fit in a width of {self.width} nm")
        if self.width > PITCH:
            raise DesignError(f"the current core needs {self.width / 1000:g} um, more than the {PITCH / 1000:g} um pitch")

    def transistor(self, name, device, x, bottom):
        width, length, fingers = self.sizes[device]
        return Transistor(name, width, length, fingers, x, bottom + width // 2)

    def source(self, width):
        return self.transistor("XSRC", "source", width // 2, self.source_bottom)

    def cascode(self, width):
        return self.transistor("XCAS", "cascode", width // 2, self.cascode_bottom)

    def switches(self, width, inset=0):
        """XSWP with its outer drain column on x = inset, and XSWN as its mirror image."""
        _, length, fingers = self.sizes["switch"]
        half = fingers * (length + 2 * CONTACT_TO_GATE) // 2
        return (self.transistor("XSWP", "switch", inset + half, self.switch_bottom),
                self.transistor("XSWN", "switch", width - inset - half, self.switch_bottom))

    def rows(self):
        """Least width for the source and cascode rows, the bias straps and both switch pairs."""
        needed = [2 * SIDE + device.right - device.left for device in (self.source(0), self.cascode(0))]
        needed.append(STRAP_CLEARANCE + 2 * (STRAP + SHIELD + 2 * M3_SPACE))
        for inset in (0, DUMMY_INSET):
            left, _ = self.switches(0, inset)
            needed += [2 * left.right + DIFF_SPACE, 2 * switch_bar(left, "P").x1 + POLY_SPACE]
        return max(needed)

    def buses(self, width):
        """x spans of the middle and common buses, over the columns that they join."""
        source, cascode = self.source(width), self.cascode(width)
        left, right = self.switches(width)
        middle = on_net(source, source_nets(source), "MIDDLE") + on_net(cascode, cascode_nets(cascode), "MIDDLE")
        common = on_net(cascode, cascode_nets(cascode), "COMMON")
        common += on_net(left, switch_nets(left, "P"), "COMMON") + on_net(right, switch_nets(right, "N"), "COMMON")
        return ((min(middle) - COLUMN_METAL, max(middle) + COLUMN_METAL),
                (min(common) - COLUMN_METAL, max(common) + COLUMN_METAL))

    def pad(self, width):
        """x of both bias via stacks, beside the middle bus and left of it where there is room."""
        (start, end), _ = self.buses(width)
        if start - PAD_CLEARANCE >= PAD_EDGE:
            return start - PAD_CLEARANCE
        if end + PAD_CLEARANCE <= width - PAD_EDGE:
            return end + PAD_CLEARANCE
        return None

    def straps(self, width):
        """x of the VB_SRC and VB_CAS straps, either side of the centre and so far from the outputs."""
        return width // 2 - STRAP_CLEARANCE // 2, width // 2 + STRAP_CLEARANCE // 2

    def shields(self, width):
        """x of the VSSA shields, each midway between an output strap and the bias strap beside it.

        A full-scale step moves both outputs by the swing and keeps them there,
        so any coupling from an output strap to a bias strap kicks the line with
        a charge that only the bias generator can take back.
        """
        source, cascode = self.straps(width)
        return source // 2 // GRID * GRID, -(-(cascode + width) // 2 // GRID) * GRID

    def narrowest(self):
        width = -(-self.rows() // GRID) * GRID
        while self.pad(width) is None:
            width += GRID
            if width > PITCH:
                raise DesignError(f"the bias via stacks of the current core do not fit in the {PITCH / 1000:g} um pitch")
        return width


# ---- nets of the contact columns -------------------------------------------

def source_nets(device):
    return ["VSSA" if index % 2 == 0 else "MIDDLE" for index in range(device.fingers + 1)]


def cascode_nets(device):
    # MIDDLE takes the rightmost column, and both outer ones on an even count,
    # so that the common node has the least diffusion.
    return ["MIDDLE" if (device.fingers - index) % 2 == 0 else "COMMON" for index in range(device.fingers + 1)]


def switch_nets(device, side):
    """Drain and common columns alternate from the outer edge: the left one for P, the right one for N."""
    nets = [f"OUT{side}" if index % 2 == 0 else "COMMON" for index in range(device.fingers + 1)]
    return nets if side == "P" else nets[::-1]


def on_net(device, nets, net):
    return [x for x, name in zip(device.columns, nets) if name == net]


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
