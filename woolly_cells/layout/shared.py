# ----------------------------------------------------------------------------
# shared.py: geometry, rule offsets and Magic runner of the cells
# ----------------------------------------------------------------------------

import dataclasses
import os
import shutil
import subprocess
from pathlib import Path

from woolly_cells import BUILD, DesignError

SCRIPTS = BUILD / "layout"
GDS     = BUILD / "gds"
MODEL   = "sky130_fd_pr__nfet_01v8"
PFET    = "sky130_fd_pr__pfet_01v8"
LEAST   = {MODEL: (420, 150), PFET: (420, 150)}    # least w and l in nm
PITCH   = 15_000     # nm, the widest unit cell that the matrix takes
GRID    = 10         # nm; sizes on it keep every half size on Magic's 5 nm grid
DONE    = "layout written:"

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

RESISTOR_HEAD    = 2160   # precision resistor contact head past the body (licon.1c + li.5)
RESISTOR_TRIM    = 80     # body drawn short at each end, as the generator draws it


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


@dataclasses.dataclass(frozen=True)
class Resistor:
    """One generated precision poly resistor: body vertical and centred on x, from bottom up.

    The generator draws the body RESISTOR_TRIM short at each end and the
    extraction adds it back, so length is the l that the schematic and the
    extracted netlist carry.
    """

    name:   str
    model:  str
    width:  int
    length: int
    x:      int
    bottom: int

    @property
    def top(self):
        return self.bottom + self.length - 2 * RESISTOR_TRIM + 2 * RESISTOR_HEAD

    @property
    def left(self):
        return self.x - self.width // 2

    @property
    def right(self):
        return self.x + self.width // 2

    @property
    def heads(self):
        """y of the bottom and top contact head centres, where metal 1 covers the head."""
        return self.bottom + RESISTOR_HEAD // 2, self.top - RESISTOR_HEAD // 2

    @property
    def outline(self):
        return Box(self.left, self.bottom, self.right, self.top)

    def parameters(self):
        # No guard ring: the cell's own tap strip ties the substrate.
        return f"w {self.width / 1000:g} l {self.length / 1000:g} m 1 nx 1 guard 0"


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


# ---- drawing ---------------------------------------------------------------

class Drawing:
    """Transistors, placed cells, painted shapes and labels of one cell, in nm."""

    def __init__(self, cell, outline=None):
        self.cell      = cell
        self.outline   = outline
        self.devices   = []
        self.instances = []
        self.shapes    = []
        self.labels    = []

    def place(self, cell, name, x, y, mirrored=False, flipped=False):
        """A drawn cell with its origin at (x, y); mirrored flips it left for right and flipped top for bottom."""
        orientation = {(False, False): "n", (True, False): "h", (False, True): "v", (True, True): "180"}
        self.instances.append((cell, name, x, y, orientation[mirrored, flipped]))

    def paint(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise DesignError(f"{self.cell}: empty {layer} shape ({x0}, {y0}, {x1}, {y1})")
        self.shapes.append((layer, Box(x0, y0, x1, y1)))
        return self.shapes[-1][1]

    def label(self, text, layer, shape):
        """A label in the middle of a shape of the top cell."""
        x, y = (shape.x0 + shape.x1) // 10 * 5, (shape.y0 + shape.y1) // 10 * 5
        self.labels.append((text, layer, Box(x - 50, y - 50, x + 50, y + 50)))

    def tcl(self, gds, source):
        if self.outline is None:
            raise DesignError(f"{self.cell}: no outline was set, so the cell has no abutment box")
        outline = self.outline
        lines = [f"# {self.cell}: written by woolly_cells.layout from {source}", "",
                 PROCEDURES, "",
                 "if {[catch {"]
        # The drawn cells share generated devices, whose names follow their
        # parameters, so a second copy of one is skipped.
        if self.instances:
            lines.append("    gds noduplicates true")
            folder = Path(gds).parent
            for cell in dict.fromkeys(cell for cell, *_ in self.instances):
                lines.append(f"    gds read {{{folder / (cell + '.gds')}}}")
        lines += [f"    cellname create {self.cell}",
                  f"    load {self.cell}",
                  f"    boundary {outline.tcl()}"]
        lines += [f"    device {device.model} {device.name} {{{device.parameters()}}} {device.outline.tcl()}"
                  for device in self.devices]
        lines += [f"    instance {cell} {name} {x / 1000:.3f} {y / 1000:.3f} {orientation}"
                  for cell, name, x, y, orientation in self.instances]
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

proc device {{model name parameters x0 y0 x1 y1}} {{
    box values ${{x0}}um ${{y0}}um ${{x0}}um ${{y0}}um
    magic::gencell sky130::$model $name {{*}}$parameters
    select cell $name
    set drawn [box values]
    foreach got $drawn wanted [list $x0 $y0 $x1 $y1] {{
        if {{abs($got - $wanted) > 0.0001}} {{
            error "the generator drew $name at $drawn, not at $x0 $y0 $x1 $y1"
        }}
    }}
    select clear
}}

proc instance {{cell name x y orientation}} {{
    if {{$orientation eq "n"}} {{
        getcell $cell child 0 0 parent ${{x}}um ${{y}}um
    }} else {{
        getcell $cell $orientation child 0 0 parent ${{x}}um ${{y}}um
    }}
    identify $name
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


def shield(drawing, x, height):
    """Metal 3 shield on VSSA, tied down to the metal 2 rail of the tap strip."""
    drawing.paint("via2", x - 140, 70, x + 140, 350)
    return drawing.paint("m3", x - SHIELD // 2, 0, x + SHIELD // 2, height)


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
