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

SCRIPTS = BUILD / "layout"
GDS     = BUILD / "gds"
MODEL   = "sky130_fd_pr__nfet_01v8"
PITCH   = 15_000     # nm, the widest unit cell that the matrix takes
GRID    = 10         # nm; sizes on it keep every half size on Magic's 5 nm grid
DONE    = "layout written:"

# ---- rules and offsets, nm -------------------------------------------------

CONTACT_TO_GATE  = 145    # diffusion contact centre to gate edge, as the generator draws it
GATE_OVERHANG    = 130    # poly past the diffusion
COLUMN_METAL     = 115    # half width of the generator's metal 1 on a contact column
DIFF_SPACE       = 270
POLY_SPACE       = 210
M3_SPACE         = 300
STRAP            = 400    # metal 3 strap width

TAP_TOP          = 270    # p-tap strip height from the bottom edge
BAR_NEAR         = 75     # diffusion edge to the gate bar
CONTACT_NEAR     = 190    # diffusion edge to the gate contacts
CONTACT_FAR      = 360
CONTACT_MIDDLE   = 275
BAR_FAR          = 410
BAR_LENGTH       = 330    # shortest bar: one contact with its poly ends
MIDDLE_GAP       = 1030   # source top to cascode bottom, where both gate bars lie
MIDDLE_BUS       = (400, 630)
COMMON_GAP       = 470    # cascode top to switch bottom, one metal 1 bus between
COMMON_BUS       = (140, 330)
SIDE             = 200    # least room beside the source and cascode diffusion
PAD_CLEARANCE    = 300    # middle bus end to a bias via stack centre
PAD_EDGE         = 300    # side edge to a bias via stack centre
STRAP_CLEARANCE  = 700    # centre to centre of the two bias straps
GATE_METAL       = 340    # shortest gate pin, for the metal 1 area rule
DUMMY_INSET      = 560    # dummy drains clear the drain column that a core beside them shares
DUMMY_KEEP       = 420    # dummy metal 1 plate to the side edges, for the wide metal spacing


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
    """One generated nfet: fingers side by side, gates vertical, diffusion centred on (x, y)."""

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
        """The generated cell's bounding box, which the script holds Magic to."""
        return Box(self.left, self.bottom - GATE_OVERHANG, self.right, self.top + GATE_OVERHANG)

    def parameters(self):
        # The gates are joined by a poly bar drawn beside the device, so the
        # generator's own gate contacts are off, and with them the alternating
        # contacts and wider finger pitch that it uses on short fingers.
        return (f"w {self.width / 1000:g} l {self.length / 1000:g} nf {self.fingers} guard 0 "
                f"topc 0 botc 0 viasrc 100 viadrn 100 viagate 0 min_allc 0 min_effl 0")


def size(record, name):
    """(w, l, fingers) of one device in nm, w of one finger."""
    device = record["devices"][name]
    if device["model"] != MODEL:
        raise DesignError(f"devices.{name} is a {device['model']}; the layout draws only {MODEL}")
    width, length, fingers = round(device["w"] * 1000), round(device["l"] * 1000), int(device["fingers"])
    for key, value in (("w", width), ("l", length)):
        if value % GRID or abs(value - device[key] * 1000) > 1e-6:
            raise DesignError(f"devices.{name}.{key} = {device[key]} um is not on the {GRID} nm grid, "
                              f"so its halves would fall off Magic's 5 nm grid")
    if width < 420 or length < 150:
        raise DesignError(f"devices.{name} ({device['w']} / {device['l']} um) is under the nfet_01v8 least size of 0.42 / 0.15 um")
    return width, length, fingers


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
        needed.append(STRAP_CLEARANCE + 2 * (STRAP + M3_SPACE))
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
        """A label in the middle of a shape of the top cell."""
        x, y = (shape.x0 + shape.x1) // 10 * 5, (shape.y0 + shape.y1) // 10 * 5
        self.labels.append((text, layer, Box(x - 50, y - 50, x + 50, y + 50)))

    def tcl(self, gds, source, outline):
        lines = [f"# {self.cell}: written by woolly_cells.layout from {source}", "",
                 PROCEDURES, "",
                 "if {[catch {",
                 f"    cellname create {self.cell}",
                 f"    load {self.cell}",
                 f"    boundary {outline.tcl()}"]
        lines += [f"    transistor {device.name} {{{device.parameters()}}} {device.outline.tcl()}" for device in self.devices]
        lines += [f"    shape {layer:<4} {box.tcl()}" for layer, box in self.shapes]
        lines += [f"    pin {text} {layer} {box.tcl()}" for text, layer, box in self.labels]
        lines += ["    select top cell",
                  f"    gds write {{{gds}}}",
                  f"    puts \"{DONE} {gds}\"",
                  "} problem]} {",
                  f"    puts stderr \"{self.cell}: $problem\"",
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
            error "the generator drew $name at $drawn, not at $x0 $y0 $x1 $y1"
        }}
    }}
    select clear
}}

proc shape {{layer x0 y0 x1 y1}} {{
    box values ${{x0}}um ${{y0}}um ${{x1}}um ${{y1}}um
    paint $layer
}}

proc boundary {{x0 y0 x1 y1}} {{
    box values ${{x0}}um ${{y0}}um ${{x1}}um ${{y1}}um
    units internal
    property FIXED_BBOX [box values]
    units microns
}}

proc pin {{text layer x0 y0 x1 y1}} {{
    box values ${{x0}}um ${{y0}}um ${{x1}}um ${{y1}}um
    label $text c $layer
}}"""


# ---- pieces ----------------------------------------------------------------

def tap_strip(drawing, width):
    """p-tap strip along the bottom edge under the VSSA rail.

    Its cuts stay half a spacing inside every edge, so that a neighbour on
    either side, or a row flipped below, may share the strip.
    """
    drawing.paint("psd",  0,   0,  width,       TAP_TOP)
    drawing.paint("psc",  200, 85, width - 200, 255)
    drawing.paint("li",   120, 85, width - 120, 265)
    drawing.paint("mcon", 200, 95, width - 200, 265)
    drawing.paint("m1",   0,   0,  width,       295)
    drawing.paint("via1", 200, 35, width - 200, 295)
    return drawing.paint("m2", 0, 0, width, 420)


def switch_bar(device, side):
    """x span of a switch's gate bar, grown from the outer drain inward to hold a contact."""
    first, last = device.gates
    if side == "P":
        return Box(first, 0, max(last, first + BAR_LENGTH), 0)
    return Box(min(first, last - BAR_LENGTH), 0, last, 0)


def centred_bar(device):
    first, last = device.gates
    grow = -(-max(0, BAR_LENGTH - (last - first)) // 10) * 5
    return Box(first - grow, 0, last + grow, 0)


def gate_bar(drawing, device, bar, above, reach=None):
    """Poly bar that joins the gates beside the diffusion, with its contacts and li strap.

    above puts it over the top edge, else under the bottom edge; reach
    stretches the strap to the x of a via stack. Returns the contact box,
    where an mcon row may land.
    """
    if above:
        poly    = (device.top + BAR_NEAR,     device.top + BAR_FAR)
        contact = (device.top + CONTACT_NEAR, device.top + CONTACT_FAR)
    else:
        poly    = (device.bottom - BAR_FAR,     device.bottom - BAR_NEAR)
        contact = (device.bottom - CONTACT_FAR, device.bottom - CONTACT_NEAR)
    drawing.paint("poly", bar.x0, poly[0], bar.x1, poly[1])
    cut = drawing.paint("pc", bar.x0 + 80, contact[0], bar.x1 - 80, contact[1])
    strap = (bar.x0, bar.x1) if reach is None else (min(bar.x0, reach - 85), max(bar.x1, reach + 85))
    drawing.paint("li", strap[0], contact[0], strap[1], contact[1])
    return cut


def bias_stack(drawing, x, y, strap_x):
    """li to metal 2 on a gate strap, then along metal 2 to a via onto the strap at strap_x.

    The metal 1 pad is wide and short to clear the columns above and below it,
    and the metal 2 run is only as tall as the vias, so that the runs of both
    stacks clear each other across the gap between the gate bars.
    """
    drawing.paint("mcon", x - 85,  y - 85,  x + 85,  y + 85)
    drawing.paint("m1",   x - 160, y - 130, x + 160, y + 130)
    drawing.paint("via1", x - 130, y - 130, x + 130, y + 130)
    drawing.paint("m2",   min(x - 160, strap_x - 190), y - 140, max(x + 160, strap_x + 190), y + 140)
    drawing.paint("via2", strap_x - 140, y - 140, strap_x + 140, y + 140)


def drain_via(drawing, x, y):
    """Metal 1 to metal 2 on a drain column; the metal 1 pad is narrow to clear the next column."""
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
    drawing.label("VSSA", "m2", tap_strip(drawing, width))
    for x in on_net(source, source_nets(source), "VSSA"):
        drawing.paint("li", x - 85, 85, x + 85, source.bottom)

    # bias gates
    pad = plan.pad(width)
    gate_bar(drawing, source, centred_bar(source), above=True, reach=pad)
    gate_bar(drawing, cascode, centred_bar(cascode), above=False, reach=pad)
    contacts = (source.top + CONTACT_MIDDLE, cascode.bottom - CONTACT_MIDDLE)
    for name, x, y in zip(("VB_SRC", "VB_CAS"), plan.straps(width), contacts):
        bias_stack(drawing, pad, y, x)
        drawing.label(name, "m3", strap(drawing, x, height))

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
        drawing.label(f"OUT{side}", "m3", strap(drawing, edge, height))

        cut = gate_bar(drawing, device, switch_bar(device, side), above=True)
        drawing.paint("mcon", cut.x0, cut.y0, cut.x1, cut.y1)
        pin = (cut.x0 - 60, cut.x1 + 60)
        if pin[1] - pin[0] < GATE_METAL:
            pin = (pin[0], pin[0] + GATE_METAL) if side == "P" else (pin[1] - GATE_METAL, pin[1])
        drawing.label(f"GATE{side}", "m1", drawing.paint("m1", pin[0], cut.y0 - 30, pin[1], height))
    return drawing


def dummy_cell(plan):
    """The core's devices on its footprint, every terminal on VSSA through one metal 1 plate.

    The switches sit DUMMY_INSET in from the side edges, so that a core beside
    the dummy keeps its drain column to itself. The column's metal 3 straps run
    through unconnected, so a dummy row carries them past the matrix edge and
    edge cells see the same metal as inner ones.
    """
    width, height = plan.width, plan.height
    drawing = Drawing("dummy_cell")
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
    return drawing


CELLS = {"current_core": current_core, "dummy_cell": dummy_cell}


# ---- Magic -----------------------------------------------------------------

def magic_command():
    """Magic in batch with the kit's startup file, or an error that names what is missing."""
    magic = shutil.which("magic")
    if magic is None:
        raise DesignError("magic is not on PATH, so the layout can't be drawn")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise DesignError("PDK_ROOT is not set, so Magic has no sky130A technology")
    rcfile = Path(kit) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise DesignError(f"no Magic startup file at {rcfile}")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def run_magic(command, script, gds):
    """Run one script and insist on a clean exit, a silent stderr, the script's last line and its GDS.

    Magic reports a bad command or a generator's complaint on stderr and goes
    on, so any text there is taken as a failure.
    """
    gds.unlink(missing_ok=True)
    done = subprocess.run([*command, str(script)], cwd=script.parent, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    log = script.with_suffix(".log")
    log.write_text(done.stdout + "\n---- stderr\n" + done.stderr)
    complaints = [line.strip() for line in done.stderr.splitlines() if line.strip()]
    if done.returncode or complaints:
        shown = "; ".join(complaints[-5:]) or f"exit status {done.returncode}"
        raise DesignError(f"Magic failed on {script.name}: {shown} (see {log})")
    if f"{DONE} {gds}" not in done.stdout:
        raise DesignError(f"Magic stopped before the end of {script.name} (see {log})")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise DesignError(f"Magic ran {script.name} but wrote no GDS at {gds}")
    return gds


def scripts(record, gds=GDS, source="the design record", width=None):
    """{cell: Magic Tcl} for both cells; width in nm, else the narrowest that fits."""
    plan = Floorplan(record, width)
    outline = Box(0, 0, plan.width, plan.height)
    return {cell: draw(plan).tcl(Path(gds) / f"{cell}.gds", source, outline) for cell, draw in CELLS.items()}


def write(record, folder=SCRIPTS, gds=GDS, source="the design record", width=None):
    command = magic_command()
    folder, gds = Path(folder).resolve(), Path(gds).resolve()
    texts = scripts(record, gds, source, width)
    folder.mkdir(parents=True, exist_ok=True)
    gds.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts.items():
        script = folder / f"{cell}.tcl"
        script.write_text(text)
        written.append(run_magic(command, script, gds / f"{cell}.gds"))
    return written


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else design_record.RECORD
    record = design_record.load(path)
    for written in write(record, source=path):
        print(written)
    plan = Floorplan(record)
    print(f"current core {plan.width / 1000:g} x {plan.height / 1000:g} um")
