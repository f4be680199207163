# ----------------------------------------------------------------------------
# spice.py: ngspice runner for rendered decks
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from woolly_cells import BUILD, PACKAGE, ROOT, DesignError

LIMITS = ROOT / "signoff" / "dac6.limits.toml"
RUNS   = BUILD / "runs"
KITS   = {"sky130": "sky130A/libs.tech/combined/sky130.lib.spice"}

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
"""

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find|unknown (model|subckt)|"
                        r"no such vector|measure .* failed|\bfailed\b|singular matrix|"
                        r"timestep too small|simulation interrupted", re.I)
FIGURE     = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")


class SimulationError(DesignError):
    """ngspice failed, or wrote something this tool can't read."""


# ---- corners ---------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"
    kit:     str = "sky130"


def corners(path=LIMITS):
    """The corners of the locked specification, in file order."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no limits file at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"limits file {path} can't be read: {error}") from error
    kit = table.get("kit")
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ"), kit))
        except KeyError as error:
            raise DesignError(f"corner {entry.get('name', '?')} in {path} lacks {error}") from error
    if not found:
        raise DesignError(f"limits file {path} names no corner")
    return found


def corner(name, path=LIMITS):
    for each in corners(path):
        if each.name == name:
            return each
    raise DesignError(f"no corner named {name} in {path}")


# ---- models ----------------------------------------------------------------

def library(kit="sky130"):
    """The kit's combined model library, which signoff loads too."""
    if kit not in KITS:
        raise DesignError(f"kit {kit} is not on this machine; this tool simulates with: {', '.join(KITS)}")
    if "PDK_ROOT" not in os.environ:
        raise DesignError("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(os.environ["PDK_ROOT"], KITS[kit])
    if not path.is_file():
        raise DesignError(f"kit {kit} has no model library at {path}")
    return path


def _section(path, name):
    text = path.read_text()
    found = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise DesignError(f"{path} has no section {name}")
    for line in found[1].splitlines():
        words = line.split()
        if not words or not line.startswith("."):
            continue
        if words[0] == ".lib":
            yield from _section(path.parent / words[1].strip("'\""), words[2])
        elif words[0] == ".include":
            yield f".include {path.parent / words[1].strip(chr(39) + chr(34))}"
        else:
            yield line


def model_lines(corner, mismatch=False):
    """Model cards of the corner: its process section, with its resistor and capacitor parameters."""
    if corner.res not in ("typ", "low", "high") or corner.cap not in ("typ", "low", "high"):
        raise DesignError(f"corner {corner.name}: res and cap are each typ, low or high")
    section = corner.process + ("_mm" if mismatch else "")
    lines = list(_section(library(corner.kit), section))
    text = "\n".join(lines)

    # The kit pairs its passive corners with typical devices only, so swap them in here.
    if corner.res != "typ" or corner.cap != "typ":
        if "parameters_res_nom" not in text:
            raise DesignError(f"section {section} names no nominal resistor parameters to replace")
        res = {"typ": "nom"}.get(corner.res, corner.res)
        cap = {"typ": "nom"}.get(corner.cap, corner.cap)
        text = text.replace("parameters_res_nom", f"parameters_res_{res}")
        text = text.replace("parameters_cap_nom", f"parameters_cap_{cap}")
        legacy = {"typ": "typical"}
        text = text.replace("res_typical__cap_typical",
                            f"res_{legacy.get(corner.res, corner.res)}__cap_{legacy.get(corner.cap, corner.cap)}")
    return text.splitlines()


def header(corner, seed=None):
    """Models, temperature and supply of one corner; a seed draws one mismatch sample."""
    if seed is not None and int(seed) < 1:
        raise DesignError(f"mismatch seed {seed} is below 1, which ngspice skips")
    lines = model_lines(corner, mismatch=seed is not None)
    lines += [f".option seed={int(seed or 1)}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


# ---- decks -----------------------------------------------------------------

def render(template, **context):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(PACKAGE / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(template).render(**context)


@dataclass
class Result:
    folder:  Path
    figures: dict
    log:     str

    def data(self, name):
        return read_data(self.folder / name)


def run(deck, folder, expect=(), init=SPICEINIT, ordered=False):
    """Run one deck in its own folder on one thread; return the figures it printed.

    An ordered run keeps ngspice's notes in place among its progress lines,
    unbuffered, so that each note can be told to the point it belongs to.
    """
    binary = shutil.which("ngspice")
    if binary is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    command = [binary, "-b", "deck.sp"]
    if ordered:
        done = subprocess.run(["stdbuf", "-o0", "-e0", *command], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log = done.stdout
    else:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
        log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} in {folder}: {_first_error(log)}")
    bad = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if bad:
        raise SimulationError(f"ngspice reported an error in {folder}: {bad[0].strip()}")
    figures = parse_figures(log)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SimulationError(f"run in {folder} printed no {', '.join(missing)}")
    return Result(folder, figures, log)


def run_many(jobs, workers=None):
    """Run (deck, folder, expect) jobs side by side, each in its own folder."""
    workers = workers or int(os.environ.get("WOOLLY_JOBS", len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def _first_error(log):
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return log.strip().splitlines()[-1] if log.strip() else "no output"


# ---- output ----------------------------------------------------------------

def parse_figures(log):
    """Lines of the form 'name = number' that the deck printed."""
    figures = {}
    for line in log.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found[1].lower()] = float(found[2])
    return figures


def read_data(path):
    """Columns written by wrdata with wr_vecnames set; every row must parse."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise SimulationError(f"{path} line {number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise SimulationError(f"{path} line {number} can't be read: {line.strip()[:80]}") from error
    array = np.array(rows)
    if not np.all(np.isfinite(array)):
        raise SimulationError(f"{path} holds a value that is not a finite number")
    return {name: array[:, index] for index, name in enumerate(names)}
