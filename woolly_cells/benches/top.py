# ----------------------------------------------------------------------------
# top.py: ports, stimulus and run usage of the extracted top
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from woolly_cells import BUILD, DesignError
from woolly_cells.benches.shared import EDGE, pwl, require_netlists

EXTRACTED = BUILD / "extracted" / "dac6.spice"

CELL      = "dac6"
PORTS     = ("B0", "B1", "B2", "B3", "B4", "B5", "CLK", "IBIAS", "OUTP", "OUTN", "VDDA", "VSSA", "VDDD", "VSSD")
BITS      = 6

PERIOD    = 10e-9      # 100 MS/s
FIRST     = 1e-9       # first CLK rising edge
LOAD      = 1e-12      # per output, to ground
IBIAS     = 10e-6

CLOCKS     = (0.9, 1.01)  # ngspice's elapsed time over the wall time
COUNTS     = {"equations":  "Circuit Equations",
              "timepoints": "Transient timepoints",
              "accepted":   "Accepted timepoints",
              "rejected":   "Rejected timepoints"}
ELAPSED    = "Total elapsed time (seconds)"
USAGE_LINE = re.compile(r"^\s*([A-Za-z][^=]*?)\s*=\s*(\S+)\s*$")


# ---- netlist ---------------------------------------------------------------

def ports(path):
    """Port order of the top's subcircuit, which must be the one the benches assume."""
    path = Path(path)
    require_netlists(path)
    with path.open() as text:
        for line in text:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == CELL:
                found = tuple(word.upper() for word in words[2:])
                if found != PORTS:
                    raise DesignError(f"{path}: {CELL} has ports {' '.join(found)}, not {' '.join(PORTS)}")
                return found
    raise DesignError(f"{path} holds no subcircuit {CELL}")


def elements(path):
    """Devices, resistors and capacitors of an extracted netlist, by the first letter of each line."""
    counts = {"devices": 0, "resistors": 0, "capacitors": 0}
    letters = {"x": "devices", "r": "resistors", "c": "capacitors"}
    with Path(path).open() as text:
        for line in text:
            kind = letters.get(line[:1].lower())
            if kind:
                counts[kind] += 1
    return counts


# ---- stimulus --------------------------------------------------------------

def rising_edges(stop):
    """CLK rising edges inside the run, one each period from the first."""
    edges = []
    while FIRST + len(edges) * PERIOD + EDGE / 2 < stop:
        edges.append(FIRST + len(edges) * PERIOD)
    return edges


def falling_edges(stop):
    return [at + PERIOD / 2 for at in rising_edges(stop) if at + PERIOD / 2 + EDGE / 2 < stop]


def clock_wave(stop, vdd):
    """CLK low from the start, so that the operating point has the latches open."""
    edges = sorted([(at, 1) for at in rising_edges(stop)] + [(at, 0) for at in falling_edges(stop)])
    return pwl(0, edges, vdd)


def launches(sequence, stop):
    """Each code after the first, launched at a CLK rising edge, as many as the run holds."""
    edges = rising_edges(stop)
    if len(sequence) < len(edges) + 1:
        raise DesignError(f"a run to {stop:.3e} s launches {len(edges)} codes, but the sequence has "
                          f"{len(sequence) - 1} after the first")
    return list(zip(edges, sequence[1:]))


def bit_waves(sequence, stop, vdd):
    """B0 to B5 as PWL, each changing only where its bit of the launched code changes."""
    steps = launches(sequence, stop)
    waves = {}
    for bit in range(BITS):
        level = (sequence[0] >> bit) & 1
        changes = []
        for at, code in steps:
            new = (code >> bit) & 1
            if new != level:
                changes.append((at, new))
                level = new
        waves[f"B{bit}"] = pwl((sequence[0] >> bit) & 1, changes, vdd)
    return waves


def windows(sequence, stop):
    """Codes at the output, each read at the end of its window, just before the next latch opening."""
    falls = falling_edges(stop)
    codes = [sequence[0]] + [code for _, code in launches(sequence, stop)]
    starts = [0.0] + falls
    found = []
    for index, start in enumerate(starts):
        read = falls[index] - EDGE if index < len(falls) else stop
        found.append({"code": codes[index], "start": start, "read": read})
    return found


# ---- output ----------------------------------------------------------------

def ideal(code, lsb):
    """V(OUTN) - V(OUTP) of an ideal converter, zero between codes 31 and 32."""
    return (code - (2 ** BITS - 1) / 2) * lsb


def record_lsb(record, corner):
    """Two unit currents times the record's load at the corner, one LSB of the differential output."""
    ohms = record["load"]["ohms"].get(corner)
    if ohms is None:
        raise DesignError(f"the design record has no load value at {corner}")
    return 2 * record["unit_current"] * ohms


# ---- run usage -------------------------------------------------------------

def usage(log, markers):
    """Each rusage block of a log, found by the line printed before it, as a table of its numeric lines."""
    lines = log.splitlines()
    places = {}
    for name, marker in markers.items():
        found = [index for index, line in enumerate(lines) if line.strip() == marker]
        if len(found) != 1:
            raise DesignError(f"the log holds {len(found)} lines '{marker}', not one")
        places[name] = found[0]
    ends = sorted(places.values()) + [len(lines)]
    blocks = {}
    for name, start in places.items():
        stop = ends[ends.index(start) + 1]
        table = {}
        for line in lines[start + 1:stop]:
            matched = USAGE_LINE.match(line)
            if not matched:
                continue
            try:
                table[matched[1]] = float(matched[2])
            except ValueError:
                table[matched[1]] = None
        if not isinstance(table.get(ELAPSED), float) or not np.isfinite(table[ELAPSED]):
            raise DesignError(f"the block '{markers[name]}' gives no readable '{ELAPSED}'")
        blocks[name] = table
    return blocks


def count(block, key):
    value = block.get(COUNTS[key])
    if value is None or not np.isfinite(value) or value < 0 or value != int(value):
        raise DesignError(f"the rusage block gives no count '{COUNTS[key]}'")
    return int(value)


def phases(blocks, order):
    """Seconds from the start to the first block, and between each block and the one before."""
    elapsed = [blocks[name][ELAPSED] for name in order]
    spans = np.diff([0.0] + elapsed)
    if np.any(spans < 0):
        raise DesignError(f"ngspice's elapsed time falls between blocks: {elapsed}")
    return dict(zip(order, spans.tolist())), elapsed[-1]


def clocks_agree(ngspice, wall):
    """ngspice's own elapsed time against the wall time taken around the run."""
    if not wall > 0:
        raise DesignError(f"a wall time of {wall} s")
    ratio = ngspice / wall
    if not CLOCKS[0] <= ratio <= CLOCKS[1]:
        raise DesignError(f"ngspice counted {ngspice:.1f} s of a {wall:.1f} s run (ratio {ratio:.3f}), "
                          f"outside {CLOCKS[0]} to {CLOCKS[1]}")
    return ratio
