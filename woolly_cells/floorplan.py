# ----------------------------------------------------------------------------
# floorplan.py: footprints of the current core and unit cell
# ----------------------------------------------------------------------------

import dataclasses

from woolly_cells import DesignError, record as design_record

MODEL   = "sky130_fd_pr__nfet_01v8"
PFET    = "sky130_fd_pr__pfet_01v8"
LEAST   = {MODEL: (420, 150), PFET: (420, 150)}    # least w and l in nm
PITCH   = 15_000     # nm, the widest unit cell that the matrix takes
GRID    = 10         # nm; sizes on it keep every half size on Magic's 5 nm grid

# models of the unit cell's logic and latch devices
KINDS = {
    "logic_nfet":    MODEL,
    "logic_pfet":    PFET,
    "inverter_nfet": MODEL,
    "inverter_pfet": PFET,
    "write":         PFET,
    "hold_up":       PFET,
    "hold_down":     MODEL,
}

# ---- rules and offsets, nm -------------------------------------------------

CONTACT_TO_GATE  = 145    # diffusion contact centre to gate edge, as the generator draws it
GATE_OVERHANG    = 130    # poly past the diffusion
WELL_ENCLOSURE   = 180    # n-well past a pfet's diffusion and gate ends, as the generator draws it
COLUMN_METAL     = 115    # half width of the generator's metal 1 on a contact column
DIFF_SPACE       = 270
POLY_SPACE       = 210
M3_SPACE         = 300
STRAP            = 400    # metal 3 strap width
SHIELD           = 400    # metal 3 shield width, enough to enclose its via 2

TAP_TOP          = 270    # p-tap strip height from the bottom edge
BAR_NEAR         = 75     # diffusion edge to the gate bar
CONTACT_NEAR     = 190    # diffusion edge to the gate contacts
CONTACT_FAR      = 360
CONTACT_MIDDLE   = 275
BAR_FAR          = 410
BAR_LENGTH       = 330    # shortest bar: one contact with its poly ends
GATE_METAL       = 340    # shortest gate pin, for the metal 1 area rule

# ---- current core offsets, nm ----------------------------------------------

MIDDLE_GAP       = 1030   # source top to cascode bottom, where both gate bars lie
MIDDLE_BUS       = (400, 630)
COMMON_GAP       = 470    # cascode top to switch bottom, one metal 1 bus between
COMMON_BUS       = (140, 330)
SIDE             = 200    # least room beside the source and cascode diffusion
PAD_CLEARANCE    = 300    # middle bus end to a bias via stack centre
PAD_EDGE         = 300    # side edge to a bias via stack centre
STRAP_CLEARANCE  = 700    # centre to centre of the two bias straps
DUMMY_INSET      = 560    # dummy drains clear the drain column that a core beside them shares

# ---- unit cell offsets, nm -------------------------------------------------

NFET_LIFT       = 140           # core top edge to the nfet row, past the switch gate contacts (licon.14)
FIRST_LEVEL     = 275           # n-diffusion top to the first contact level (licon.14)
LEVEL_PITCH     = 470           # contact levels in the gap, so that diagonal pads clear poly.2
LAST_LEVEL      = 320           # last contact level to the p-diffusion (licon.9 + psdm.5a)
CLOCK_LEVEL     = 320           # tallest pfet top to the CLK contacts (licon.9 + psdm.5a)
TAP_GAP         = 280           # CLK contacts to the n-tap strip, for the m2 spacing
TAP             = 300           # n-tap diffusion height
WELL_TOP        = 180           # n-well past the n-tap
WELL_EDGE       = 130           # n-well to the top edge, where a cell above has its p-tap (difftap.11)
SEPARATE        = 2 * CONTACT_TO_GATE + DIFF_SPACE    # contact columns of two devices that share none
VIA2_END        = 190           # m2 past a via 2 centre at a run's end (via2.4a), as the core's bias runs
BIAS_PAD        = 160           # half width of the core's bias stack pads, as layout.shared.bias_stack draws them
VIA_APART       = 300           # via 1 to via 2 on one m2 stub
COLUMN_X        = 2 * (STRAP // 2 + M3_SPACE + SHIELD // 2)    # COLUMN strap, one shield in from OUTP


# ---- geometry --------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def tcl(self):
        return " ".join(f"{value / 1000:.3f}" for value in (self.x0, self.y0, self.x1, self.y1))


@dataclasses.dataclass(frozen=True)
class Transistor:
    """One generated nfet or pfet: fingers side by side, gates vertical, diffusion centred on (x, y)."""

    name:    str
    width:   int
    length:  int
    fingers: int
    x:       int
    y:       int
    model:   str = MODEL

    @property
    def pitch(self):
        return self.length + 2 * CONTACT_TO_GATE

    def column(self, index):
        """Centre of contact column index, counted from the left."""
        return self.x + (2 * index - self.fingers) * self.pitch // 2

    @property
    def columns(self):
        return [self.column(index) for index in range(self.fingers + 1)]

    @property
    def gates(self):
        """Left edge of the first gate and right edge of the last."""
        return self.column(0) + CONTACT_TO_GATE, self.column(self.fingers) - CONTACT_TO_GATE

    @property
    def bottom(self):
        return self.y - self.width // 2

    @property
    def top(self):
        return self.y + self.width // 2

    @property
    def left(self):
        return self.column(0) - CONTACT_TO_GATE

    @property
    def right(self):
        return self.column(self.fingers) + CONTACT_TO_GATE

    @property
    def outline(self):
        """The generated cell's bounding box, which the script holds Magic to.

        The generator draws an n-well around a pfet, and the well sets the box.
        """
        well = WELL_ENCLOSURE if self.model == PFET else 0
        return Box(self.left - well, self.bottom - GATE_OVERHANG - well,
                   self.right + well, self.top + GATE_OVERHANG + well)

    def parameters(self):
        # The gates are joined by a poly bar drawn beside the device, so the
        # generator's own gate contacts are off, and with them the alternating
        # contacts and wider finger pitch that it uses on short fingers.
        return (f"w {self.width / 1000:g} l {self.length / 1000:g} nf {self.fingers} guard 0 "
                f"topc 0 botc 0 viasrc 100 viadrn 100 viagate 0 min_allc 0 min_effl 0")


def switch_bar(device, side):
    """x span of a switch's gate bar, grown from the outer drain inward to hold a contact."""
    first, last = device.gates
    if side == "P":
        return Box(first, 0, max(last, first + BAR_LENGTH), 0)
    return Box(min(first, last - BAR_LENGTH), 0, last, 0)


def pitch(length):
    """Contact column to contact column across one gate."""
    return length + 2 * CONTACT_TO_GATE


def grid(value):
    return -(-value // GRID) * GRID


# ---- sizes -----------------------------------------------------------------

def size(record, name):
    """(w, l, fingers) of one device in nm, w of one finger."""
    return dimensions(record["devices"][name], f"devices.{name}")


def dimensions(device, where, model=MODEL):
    """(w, l, fingers) in nm of one transistor entry of the record, drawn as model; where names it in errors."""
    if device["model"] != model:
        raise DesignError(f"{where} is a {device['model']}; the layout draws it only as {model}")
    width, length, fingers = round(device["w"] * 1000), round(device["l"] * 1000), int(device["fingers"])
    for key, value in (("w", width), ("l", length)):
        if value % GRID or abs(value - device[key] * 1000) > 1e-6:
            raise DesignError(f"{where}.{key} = {device[key]} um is not on the {GRID} nm grid, "
                              f"so its halves would fall off Magic's 5 nm grid")
    least_width, least_length = LEAST[model]
    if width < least_width or length < least_length:
        raise DesignError(f"{where} ({device['w']} / {device['l']} um) is under the {model.split('__')[-1]} least size "
                          f"of {least_width / 1000:g} / {least_length / 1000:g} um")
    return width, length, fingers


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


# ---- current core ----------------------------------------------------------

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


# ---- unit cell -------------------------------------------------------------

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
