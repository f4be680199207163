# ----------------------------------------------------------------------------
# layout.py: Magic layout of the current core and the dummy cell
# ----------------------------------------------------------------------------

import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

from woolly_cells import BUILD, DesignError, record as design_record

CELLS   = ("current_core", "dummy_cell")
SCRIPTS = BUILD / "layout"
GDS     = BUILD / "gds"
MODEL   = "sky130_fd_pr__nfet_01v8"
PITCH   = 15_000     # nm, the widest unit cell that the matrix takes
GRID    = 10         # nm; sizes on it keep every half size on the 5 nm grid
DONE    = "layout written:"

# ---- rules and offsets, nm -------------------------------------------------

CONTACT_TO_GATE  = 145    # diffusion contact centre to gate edge, as the generator draws it
GATE_OVERHANG    = 130    # poly past the diffusion
COLUMN_METAL     = 115    # half width of the generator's metal 1 on a contact column
DIFF_SPACE       = 270
POLY_SPACE       = 210
LI_SPACE         = 170
METAL_SPACE      = 140
M3_SPACE         = 300
STRAP            = 400    # metal 3 strap width

TAP_TOP          = 290    # p-tap strip height from the bottom edge
BAR_NEAR         = 75     # diffusion edge to the gate bar
CONTACT_NEAR     = 190    # diffusion edge to the gate contacts
CONTACT_FAR      = 360
BAR_FAR          = 410
BAR_LENGTH       = 330    # shortest bar: one contact with its poly ends
MIDDLE_GAP       = 1030   # source top to cascode bottom, where both gate bars lie
COMMON_GAP       = 510    # cascode top to switch bottom, one metal 1 bus between
SIDE             = 200    # least room beside the source and cascode diffusion
DUMMY_INSET      = 560    # dummy switch drains clear a neighbour's shared drain
DUMMY_KEEP       = 420    # dummy metal 1 plate to the side edges (wide metal spacing)
PAD_CLEARANCE    = 300    # bus end to a bias via stack centre
STRAP_CLEARANCE  = 700    # edge or other strap to a bias strap centre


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
    """One generated nfet: fingers side by side, gates vertical, centred on (x, y)."""

    name:    str
    width:   int
    length:  int
    fingers: int
    x:       int
    y:       int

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
        """(left, right) of the first gate and of the last."""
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
        """The generated cell's bounding box, which the script holds Magic to."""
        return Box(self.left, self.bottom - GATE_OVERHANG, self.right, self.top + GATE_OVERHANG)

    def parameters(self):
        # The gates are joined by a poly bar drawn beside the device, so the
        # generator's own gate contacts, and the alternating contacts and wider
        # finger pitch it uses for them on short fingers, are turned off.
        return (f"w {self.width / 1000:g} l {self.length / 1000:g} nf {self.fingers} guard 0 "
                f"topc 0 botc 0 viasrc 100 viadrn 100 viagate 0 min_allc 0 min_effl 0")


def size(record, name):
    device = record["devices"][name]
    if device["model"] != MODEL:
        raise DesignError(f"devices.{name} is a {device['model']}; the layout draws only {MODEL}")
    width, length = round(device["w"] * 1000), round(device["l"] * 1000)
    fingers = int(device["fingers"])
    for key, value in (("w", width), ("l", length)):
        if value % GRID or abs(value - device[key] * 1000) > 1e-6:
            raise DesignError(f"devices.{name}.{key} = {device[key]} um is not on the {GRID} nm grid, "
                              f"so its halves would fall off Magic's 5 nm grid")
    if width < 420 or length < 150:
        raise DesignError(f"devices.{name} ({device['w']} / {device['l']} um) is under the nfet_01v8 minimum of 0.42 / 0.15 um")
    return width, length, fingers


# ---- floorplan -------------------------------------------------------------

class Floorplan:
    """Positions shared by the current core and the dummy cell, which have one footprint.

    From the bottom edge: the p-tap strip under a metal 2 rail, the unit source,
    both gate bars and the bias via stacks, the cascode, the common-node bus and
    the switch pair, whose drains lie on the side edges and whose gates end at
    the top edge. The side edges are the abutment lines: a mirrored neighbour
    shares the drain column that is centred on each.
    """

    def __init__(self, record, width=None):
        design_record.check(record)
        self.sizes = {name: size(record, name) for name in design_record.DEVICES}
        (source_w, _, _), (cascode_w, _, _), (switch_w, _, _) = (self.sizes[name] for name in design_record.DEVICES)

        self.source_bottom  = TAP_TOP + DIFF_SPACE
        self.source_top     = self.source_bottom + source_w
        self.cascode_bottom = self.source_top + MIDDLE_GAP
        self.cascode_top    = self.cascode_bottom + cascode_w
        self.switch_bottom  = self.cascode_top + COMMON_GAP
        self.switch_top     = self.switch_bottom + switch_w
        self.height         = self.switch_top + BAR_FAR

        self.width = self.narrowest() if width is None else width
        if self.width % GRID:
            raise DesignError(f"cell width {self.width} nm is not on the {GRID} nm grid")
        if self.straps(self.width) is None or self.width < self.rows():
            raise DesignError(f"the current core does not fit in {self.width / 1000:g} um")
        if self.width > PITCH:
            raise DesignError(f"the current core needs {self.width / 1000:g} um, more than the {PITCH / 1000:g} um pitch")

    def transistor(self, name, device, x, y_bottom):
        width, length, fingers = self.sizes[device]
        return Transistor(name, width, length, fingers, x, y_bottom + width // 2)

    def source(self, width):
        return self.transistor("XSRC", "source", width // 2, self.source_bottom)

    def cascode(self, width):
        return self.transistor("XCAS", "cascode", width // 2, self.cascode_bottom)

    def switches(self, width, inset=0):
        """XSWP with its first drain column on x = inset, XSWN mirrored on the right."""
        _, length, fingers = self.sizes["switch"]
        half = fingers * (length + 2 * CONTACT_TO_GATE) // 2
        return (self.transistor("XSWP", "switch", inset + half, self.switch_bottom),
                self.transistor("XSWN", "switch", width - inset - half, self.switch_bottom))

    def rows(self):
        """Least width for the source and cascode rows and for both switch pairs."""
        needed = [2 * SIDE + device.right - device.left for device in (self.source(0), self.cascode(0))]
        for inset in (0, DUMMY_INSET):
            left, _ = self.switches(0, inset)
            bar = switch_bar(left, +1)
            needed += [2 * left.right + DIFF_SPACE, 2 * bar.x1 + POLY_SPACE]
        return max(needed)

    def buses(self, width):
        """x spans of the middle and common buses, from the columns that they join."""
        source, cascode = self.source(width), self.cascode(width)
        left, right = self.switches(width)
        middle = [x for x, net in zip(source.columns, source_nets(source)) if net == "MIDDLE"]
        middle += [x for x, net in zip(cascode.columns, cascode_nets(cascode)) if net == "MIDDLE"]
        common = [x for x, net in zip(cascode.columns, cascode_nets(cascode)) if net == "COMMON"]
        common += [x for device, side in ((left, "P"), (right, "N"))
                   for x, net in zip(device.columns, switch_nets(device, side)) if net == "COMMON"]
        return ((min(middle) - COLUMN_METAL, max(middle) + COLUMN_METAL),
                (min(common) - COLUMN_METAL, max(common) + COLUMN_METAL))

    def straps(self, width):
        """x of the VB_SRC and VB_CAS straps, beside the middle bus; None where they don't fit."""
        (start, end), _ = self.buses(width)
        left  = (STRAP_CLEARANCE, start - PAD_CLEARANCE)
        right = (end + PAD_CLEARANCE, width - STRAP_CLEARANCE)
        if left[0] <= left[1] and right[0] <= right[1]:
            return left[1], right[0]
        if left[1] - left[0] >= STRAP_CLEARANCE:
            return left[1] - STRAP_CLEARANCE, left[1]
        if right[1] - right[0] >= STRAP_CLEARANCE:
            return right[0], right[0] + STRAP_CLEARANCE
        return None

    def narrowest(self):
        width = -(-self.rows() // GRID) * GRID
        while self.straps(width) is None:
            width += GRID
            if width > PITCH:
                raise DesignError(f"the bias straps of the current core do not fit in the {PITCH / 1000:g} um pitch")
        return width


# ---- nets of the contact columns -------------------------------------------

def source_nets(device):
    return ["VSSA" if index % 2 == 0 else "MIDDLE" for index in range(device.fingers + 1)]


def cascode_nets(device):
    # The outer columns go to MIDDLE, so the common node has the least diffusion.
    return ["MIDDLE" if (device.fingers - index) % 2 == 0 else "COMMON" for index in range(device.fingers + 1)]


def switch_nets(device, side):
    """The drain columns alternate from the outer edge: left for P, right for N."""
    nets = [f"OUT{side}" if index % 2 == 0 else "COMMON" for index in range(device.fingers + 1)]
    return nets if side == "P" else nets[::-1]


# ---- drawing ---------------------------------------------------------------

class Drawing:
    """Transistors, painted shapes and labels of one cell, in nm."""

    def __init__(self, cell):
        self.cell    = cell
        self.devices = []
        self.shapes  = []
        self.labels  = []

    def paint(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise DesignError(f"{self.cell}: empty {layer} shape ({x0}, {y0}, {x1}, {y1})")
        self.shapes.append((layer, Box(x0, y0, x1, y1)))
        return self.shapes[-1][1]

    def label(self, text, layer, shape):
        middle_x, middle_y = (shape.x0 + shape.x1) // 2 // 5 * 5, (shape.y0 + shape.y1) // 2 // 5 * 5
        self.labels.append((text, layer, Box(middle_x - 50, middle_y - 50, middle_x + 50, middle_y + 50)))

    def tcl(self, gds, source):
        lines = [f"# {self.cell}: written by woolly_cells.layout from {source}",
                 "", *PROCEDURES.splitlines(), "",
                 "if {[catch {",
                 f"    cellname create {self.cell}",
                 f"    load {self.cell}"]
        for device in self.devices:
            lines.append(f"    transistor {device.name} {{{device.parameters()}}} {device.outline.tcl()}")
        for layer, box in self.shapes:
            lines.append(f"    shape {layer:<5} {box.tcl()}")
        for text, layer, box in self.labels:
            lines.append(f"    pin {text} {layer} {box.tcl()}")
        lines += [f"    select top cell",
                  f"    gds write {gds}",
                  f"    puts \"{DONE} {gds}\"",
                  "} message]} {",
                  "    puts stderr \"layout of $message\"",
                  "    exit 2",
                  "}",
                  "quit -noprompt", ""]
        return "\n".join(lines)


PROCEDURES = f"""\
drc off
units microns

proc transistor {{name parameters x0 y0 x1 y1}} {{
    box values ${{x0}}um ${{y0}}um ${{x0}}um ${{y0}}um
    magic::gencell sky130::{MODEL} $name {{*}}$parameters
    select cell $name
    set drawn [box values]
    foreach got $drawn wanted [list $x0 $y0 $x1 $y1] {{
        if {{abs($got - $wanted) > 0.0001}} {{
            error "$name: the generator drew it at $drawn, not at $x0 $y0 $x1 $y1"
        }}
    }}
    select clear
}}

proc shape {{layer x0 y0 x1 y1}} {{
    box values ${{x0}}um ${{y0}}um ${{x1}}um ${{y1}}um
    paint $layer
}}

proc pin {{text layer x0 y0 x1 y1}} {{
    box values ${{x0}}um ${{y0}}um ${{x1}}um ${{y1}}um
    label $text c $layer
}}"""


# ---- pieces ----------------------------------------------------------------

def tap_strip(drawing, width):
    """p-tap strip along the bottom edge under the VSSA rail; cuts stay off the side edges."""
    drawing.paint("psd",  0,   0,  width,       TAP_TOP)
    drawing.paint("psc",  200, 60, width - 200, 230)
    drawing.paint("li",   120, 60, width - 120, 230)
    drawing.paint("mcon", 200, 60, width - 200, 230)
    drawing.paint("m1",   0,   15, width,       275)
    drawing.paint("via1", 200, 15, width - 200, 275)
    return drawing.paint("m2", 0, 0, width, 420)


def switch_bar(device, side):
    """Gate bar of one switch, grown inward from the drain edge to hold a contact."""
    first, last = device.gates
    if side > 0:
        return Box(first, 0, max(last, first + BAR_LENGTH), 0)
    return Box(min(first, last - BAR_LENGTH), 0, last, 0)


def centred_bar(device):
    first, last = device.gates
    short = max(0, BAR_LENGTH - (last - first))
    grow = -(-short // 10) * 5
    return Box(first - grow, 0, last + grow, 0)


def gate_bar(drawing, device, bar, above, reach=None):
    """Poly bar that joins the gates beside the diffusion, its contacts and strap.

    above puts it over the top edge, else under the bottom edge. reach stretches
    the local interconnect strap to an x where a via stack lands. Returns the
    contact box, which is also where metal 1 may land.
    """
    if above:
        edge = device.top
        poly    = (edge + BAR_NEAR,     edge + BAR_FAR)
        contact = (edge + CONTACT_NEAR, edge + CONTACT_FAR)
    else:
        edge = device.bottom
        poly    = (edge - BAR_FAR,     edge - BAR_NEAR)
        contact = (edge - CONTACT_FAR, edge - CONTACT_NEAR)
    drawing.paint("poly", bar.x0, poly[0], bar.x1, poly[1])
    cut = drawing.paint("pc", bar.x0 + 80, contact[0], bar.x1 - 80, contact[1])
    strap = [bar.x0, bar.x1]
    if reach is not None:
        strap = [min(strap[0], reach - 85), max(strap[1], reach + 85)]
    drawing.paint("li", strap[0], contact[0], strap[1], contact[1])
    return cut


def bias_stack(drawing, x, y):
    """li to metal 3 on a gate strap; the metal 1 pad is wide and short."""
    drawing.paint("mcon", x - 85,  y - 85,  x + 85,  y + 85)
    drawing.paint("m1",   x - 160, y - 130, x + 160, y + 130)
    drawing.paint("via1", x - 130, y - 130, x + 130, y + 130)
    drawing.paint("m2",   x - 190, y - 190, x + 190, y + 190)
    drawing.paint("via2", x - 140, y - 140, x + 140, y + 140)


def column_via(drawing, x, y):
    """Metal 1 to metal 2 on a contact column; the metal 1 pad is narrow and tall."""
    drawing.paint("m1",   x - 130, y - 160, x + 130, y + 160)
    drawing.paint("via1", x - 130, y - 130, x + 130, y + 130)
    drawing.paint("m2",   x - 190, y - 190, x + 190, y + 190)


def column_metal(drawing, x, y0, y1):
    drawing.paint("m1", x - COLUMN_METAL, y0, x + COLUMN_METAL, y1)


def strap(drawing, x, height):
    return drawing.paint("m3", x - STRAP // 2, 0, x + STRAP // 2, height)


# ---- cells -----------------------------------------------------------------

def current_core(plan):
    width, height = plan.width, plan.height
    drawing = Drawing("current_core")
    source, cascode = plan.source(width), plan.cascode(width)
    left, right = plan.switches(width)
    drawing.devices += [source, cascode, left, right]

    # VSSA rail and source columns
    rail = tap_strip(drawing, width)
    drawing.label("VSSA", "m2", rail)
    for x, net in zip(source.columns, source_nets(source)):
        if net == "VSSA":
            drawing.paint("li", x - 85, 60, x + 85, source.bottom)

    # bias gates
    source_strap, cascode_strap = plan.straps(width)
    gate_bar(drawing, source, centred_bar(source), above=True, reach=source_strap)
    gate_bar(drawing, cascode, centred_bar(cascode), above=False, reach=cascode_strap)
    for name, x, y in (("VB_SRC", source_strap, source.top + 275), ("VB_CAS", cascode_strap, cascode.bottom - 275)):
        bias_stack(drawing, x, y)
        drawing.label(name, "m3", strap(drawing, x, height))

    # middle bus
    (middle_start, middle_end), (common_start, common_end) = plan.buses(width)
    middle = (source.top + 400, source.top + 630)
    drawing.paint("m1", middle_start, middle[0], middle_end, middle[1])
    for x, net in zip(source.columns, source_nets(source)):
        if net == "MIDDLE":
            column_metal(drawing, x, source.top, middle[1])
    for x, net in zip(cascode.columns, cascode_nets(cascode)):
        if net == "MIDDLE":
            column_metal(drawing, x, middle[0], cascode.bottom)

    # common bus
    common = (cascode.top + 140, cascode.top + 370)
    drawing.paint("m1", common_start, common[0], common_end, common[1])
    for x, net in zip(cascode.columns, cascode_nets(cascode)):
        if net == "COMMON":
            column_metal(drawing, x, cascode.top, common[1])

    # switch pair
    for device, side, outer in ((left, "P", 0), (right, "N", width)):
        nets = switch_nets(device, side)
        for x, net in zip(device.columns, nets):
            if net == "COMMON":
                column_metal(drawing, x, common[0], device.bottom)
        drains = [x for x, net in zip(device.columns, nets) if net == f"OUT{side}"]
        for x in drains:
            column_via(drawing, x, device.y)
        if len(drains) > 1:
            drawing.paint("m2", min(drains) - 190, device.y - 190, max(drains) + 190, device.y + 190)
        drawing.paint("via2", outer - 140, device.y - 140, outer + 140, device.y + 140)
        drawing.label(f"OUT{side}", "m3", strap(drawing, outer, height))

        cut = gate_bar(drawing, device, switch_bar(device, +1 if side == "P" else -1), above=True)
        drawing.paint("mcon", cut.x0, cut.y0, cut.x1, cut.y1)
        gate = drawing.paint("m1", cut.x0 - 60, cut.y0 - 30, cut.x1 + 60, height)
        drawing.label(f"GATE{side}", "m1", gate)
    return drawing


def dummy_cell(plan):
    """The core's devices on one footprint, every terminal on VSSA through one metal 1 plate.

    The switches sit DUMMY_INSET in from the side edges, so that a core beside
    the dummy keeps its own drain column; no metal 3 is drawn, which leaves the
    cell free for straps that pass over it.
    """
    width, height = plan.width, plan.height
    drawing = Drawing("dummy_cell")
    source, cascode = plan.source(width), plan.cascode(width)
    left, right = plan.switches(width, DUMMY_INSET)
    drawing.devices += [source, cascode, left, right]

    rail = tap_strip(drawing, width)
    drawing.label("VSSA", "m2", rail)
    bars = [(source, centred_bar(source), True), (cascode, centred_bar(cascode), False),
            (left, switch_bar(left, +1), True), (right, switch_bar(right, -1), True)]
    for device, bar, above in bars:
        cut = gate_bar(drawing, device, bar, above)
        drawing.paint("mcon", cut.x0, cut.y0, cut.x1, cut.y1)
    drawing.paint("m1", DUMMY_KEEP, 15, width - DUMMY_KEEP, height - 20)
    return drawing


# ---- Magic -----------------------------------------------------------------

def magic_command(script):
    magic = shutil.which("magic")
    if magic is None:
        raise DesignError("magic is not on PATH, so the layout can't be drawn")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise DesignError("PDK_ROOT is not set, so Magic has no sky130A technology")
    rcfile = Path(kit) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise DesignError(f"no Magic startup file at {rcfile}")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]


def run_magic(script, gds):
    """Run one script in batch and insist on its GDS, a clean exit and a silent stderr."""
    command = magic_command(script)
    gds.unlink(missing_ok=True)
    done = subprocess.run(command, cwd=script.parent, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = script.with_suffix(".log")
    log.write_text(done.stdout + "\n---- stderr\n" + done.stderr)
    complaints = [line for line in done.stderr.splitlines() if line.strip()]
    if done.returncode or complaints:
        shown = "; ".join(complaints[-5:]) or f"exit status {done.returncode}"
        raise DesignError(f"Magic failed on {script.name}: {shown} (see {log})")
    if f"{DONE} {gds}" not in done.stdout:
        raise DesignError(f"Magic stopped before the end of {script.name} (see {log})")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise DesignError(f"Magic ran {script.name} but wrote no GDS at {gds}")
    return gds


def scripts(record, gds=GDS, source="the design record"):
    """{cell: Tcl text} for both cells."""
    plan = Floorplan(record)
    return {cell: draw(plan).tcl(Path(gds) / f"{cell}.gds", source)
            for cell, draw in (("current_core", current_core), ("dummy_cell", dummy_cell))}


def write(record, folder=SCRIPTS, gds=GDS, source="the design record"):
    folder, gds = Path(folder), Path(gds)
    texts = scripts(record, gds.resolve(), source)
    magic_command(folder / "none.tcl")
    folder.mkdir(parents=True, exist_ok=True)
    gds.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts.items():
        script = folder / f"{cell}.tcl"
        script.write_text(text)
        written.append(run_magic(script.resolve(), gds.resolve() / f"{cell}.gds"))
    return written


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else design_record.RECORD
    record = design_record.load(path)
    plan = Floorplan(record)
    for written in write(record, source=path):
        print(written)
    print(f"current core {plan.width / 1000:g} x {plan.height / 1000:g} um")
