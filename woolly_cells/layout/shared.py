# ----------------------------------------------------------------------------
# shared.py: resistor, drawing pieces and Magic runner of the cells
# ----------------------------------------------------------------------------

import dataclasses
import os
import shutil
import subprocess
from pathlib import Path

from woolly_cells import BUILD, DesignError
from woolly_cells.floorplan import (
    BAR_FAR, BAR_LENGTH, BAR_NEAR, COLUMN_METAL, CONTACT_FAR, CONTACT_NEAR, SHIELD, STRAP, TAP_TOP, Box)

SCRIPTS = BUILD / "layout"
GDS     = BUILD / "gds"
DONE    = "layout written:"

# ---- resistor offsets, nm --------------------------------------------------

RESISTOR_HEAD    = 2160   # precision resistor contact head past the body (licon.1c + li.5)
RESISTOR_TRIM    = 80     # body drawn short at each end, as the generator draws it


# ---- geometry --------------------------------------------------------------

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
