# ----------------------------------------------------------------------------
# decoders.py: thermometer decoders, line drivers and clock buffer
# ----------------------------------------------------------------------------

import math

import numpy as np

from woolly_cells import DesignError, logic

KINDS        = ("inverter", "nand2", "nor2")
SERIES       = {"inverter": (1, 1), "nand2": (2, 1), "nor2": (1, 2)}    # (nfets, pfets) in series
FINGER_MAX   = {"nfet": 1.0, "pfet": 2.5}                              # um, the strip's row heights
TAPER_MAX    = 6.0
DELAY_STAGES = 2
CLOCK_INPUT  = "CLK"
CLOCK_OUTPUT = "CLK_LATCH"


# ---- structure -------------------------------------------------------------

class Strip:
    """Gates of one decoder strip in signal order, each driving one node."""

    def __init__(self, cell):
        self.cell      = cell
        self.gates     = []
        self.inverted  = {}

    def add(self, kind, name, inputs, output, role):
        if kind not in KINDS:
            raise DesignError(f"{self.cell}: no gate of kind {kind}")
        if any(gate["name"] == name for gate in self.gates):
            raise DesignError(f"{self.cell}: two gates named {name}")
        self.gates.append({"name": name, "kind": kind, "inputs": list(inputs), "output": output, "role": role})
        return output

    def invert(self, node):
        """The complement of a node, from one shared inverter."""
        if node not in self.inverted:
            self.inverted[node] = self.add("inverter", f"INVERT_{node}", [node], f"{node}_B", "logic")
        return self.inverted[node]


def bit_names(first, count):
    return [f"B{first + index}" for index in range(count)]


def thermometer(strip, bits):
    """Lines T1 to T(2^n - 1) of the bits, LSB first, as (node, positive) each.

    Tk is high when the value is at least k. Adding a bit m above the lines
    t of the lower bits gives m + t below the middle, m itself in the middle
    and m t above it. Each level is one NAND2 or NOR2 a line, so the lines
    change polarity from level to level: !(m + t) = NOR2(m, t) and
    !(m t) = NAND2(m, t) from positive lines, m + t = NAND2(!m, !t) and
    m t = NOR2(!m, !t) from negated ones.
    """
    if not bits:
        raise DesignError(f"{strip.cell}: a decoder needs at least one bit")
    lines, positive = [bits[0]], True
    for level, bit in enumerate(bits[1:], start=2):
        made = []
        if positive:
            for index, line in enumerate(lines, start=1):
                made.append(strip.add("nor2", f"LEVEL{level}_{index}", [bit, line], f"T{index}_{level}_B", "logic"))
            made.append(strip.invert(bit))
            for index, line in enumerate(lines, start=len(lines) + 2):
                made.append(strip.add("nand2", f"LEVEL{level}_{index}", [bit, line], f"T{index}_{level}_B", "logic"))
        else:
            low = strip.invert(bit)
            for index, line in enumerate(lines, start=1):
                made.append(strip.add("nand2", f"LEVEL{level}_{index}", [low, line], f"T{index}_{level}", "logic"))
            made.append(bit)
            for index, line in enumerate(lines, start=len(lines) + 2):
                made.append(strip.add("nor2", f"LEVEL{level}_{index}", [low, line], f"T{index}_{level}", "logic"))
        lines, positive = made, not positive
    return lines, positive


def stage_count(ratio, parity, taper_max=TAPER_MAX):
    """Fewest inverters of the given parity (0 even, 1 odd) whose taper stays within taper_max."""
    if not np.isfinite(ratio) or ratio <= 0:
        raise DesignError(f"a driver load ratio of {ratio}")
    count = max(1, math.ceil(math.log(max(ratio, 1.0)) / math.log(taper_max) - 1e-9))
    if count % 2 != parity:
        count += 1
    if count == 0:
        count = 2
    return count


def structure(record):
    """Row and column strips as gates without sizes, from the segmentation."""
    rows, columns = record["segmentation"]["row_bits"], record["segmentation"]["column_bits"]
    found = {}
    for side, first, count, letter in (("row", columns, rows, "R"), ("column", 0, columns, "C")):
        strip = Strip(f"{side}_decoder")
        bits = bit_names(first, count)
        delayed = []
        for bit in bits:
            node = bit
            for stage in range(1, DELAY_STAGES + 1):
                node = strip.add("inverter", f"DELAY_{bit}_{stage}", [node], f"{bit}_DELAY{stage}", "delay")
            delayed.append(node)
        lines, positive = thermometer(strip, delayed)
        found[side] = {"cell": strip.cell, "bits": bits, "letter": letter,
                       "lines": [f"{letter}{index}" for index in range(1, len(lines) + 1)],
                       "sources": lines, "positive": positive, "strip": strip}
    return found


# ---- sizing ----------------------------------------------------------------

def fingers_for(width, kind):
    return max(1, math.ceil(round(width / FINGER_MAX[kind], 6)))


def gate_devices(kind, scale, ratio, length=logic.LOGIC_LENGTH):
    """nfet and pfet of one gate, scale times the least inverter, balanced through its stacks.

    An inverter's nfet and pfet share their poly columns, so both take the
    finger count that the wider of them needs. The stacked gates are drawn
    with one finger a device.
    """
    if kind not in SERIES:
        raise DesignError(f"no gate of kind {kind}")
    if not np.isfinite(scale) or scale < 1:
        raise DesignError(f"a gate scale of {scale}")
    nfets, pfets = SERIES[kind]
    width = logic.LEAST_WIDTH * scale
    widths = {"nfet": nfets * width, "pfet": pfets * ratio * width}
    fingers = max(fingers_for(widths["nfet"], "nfet"), fingers_for(widths["pfet"], "pfet"))
    if kind != "inverter" and fingers > 1:
        raise DesignError(f"a {kind} at a scale of {scale:.2f} needs {fingers} fingers; only inverters take more than one")
    return tuple({"model": model, "w": logic.snap_up(widths[name] / fingers), "l": length, "fingers": fingers}
                 for name, model in (("nfet", logic.NFET), ("pfet", logic.PFET)))


def total_width(device):
    return device["w"] * device["fingers"]


def input_capacitance(gate, tables, corner, vdd):
    """Gate capacitance that one input of a gate presents, in F, at full gate drive."""
    nfet, pfet = gate["nfet"], gate["pfet"]
    return (tables[("nfet_01v8", corner)].lookup("cgg", nfet["l"], vdd, 0.0) * total_width(nfet)
            + tables[("pfet_01v8", corner)].lookup("cgg", pfet["l"], vdd, 0.0) * total_width(pfet))


def unit_inverter(ratio):
    nfet, pfet = gate_devices("inverter", 1.0, ratio)
    return {"kind": "inverter", "nfet": nfet, "pfet": pfet}


def chain(strip, prefix, source, output, load, parity, ratio, unit_input, role, least=1, first=1.0):
    """Inverters from a node to a load, tapered evenly, the first one first times the least."""
    count = max(least, stage_count(load / (first * unit_input), parity))
    if count % 2 != parity:
        count += 1
    taper = (load / (first * unit_input)) ** (1.0 / count)
    node = source
    for stage in range(1, count + 1):
        made = output if stage == count else f"{prefix}{stage}"
        node = strip.add("inverter", f"{prefix}{stage}", [node], made, role)
        strip.gates[-1]["scale"] = first * taper ** (stage - 1)
    return {"stages": count, "taper": taper, "first": first}


def size(record, loads, tables, corners, delay_length=logic.LOGIC_LENGTH, clock_stages=0, clock_first=1.0):
    """Both strips with every device sized, for the given line and clock loads in F.

    loads[corner] holds "row", "column" and "clock"; each driver is sized for
    the largest over the corners.
    """
    ratio = record["process"]["ratio"]
    typical = corners[0]
    unit = unit_inverter(ratio)
    unit_input = input_capacitance(unit, tables, typical.name, typical.vdd)
    worst = {key: max(loads[each.name][key] for each in corners) for key in ("row", "column", "clock")}
    found = {}
    for side, entry in structure(record).items():
        strip = entry["strip"]
        for gate in strip.gates:
            gate["scale"] = 1.0
        drivers = {}
        parity = 0 if entry["positive"] else 1
        for line, node in zip(entry["lines"], entry["sources"]):
            drivers[line] = chain(strip, f"DRIVE_{line}_", node, line, worst[side], parity, ratio, unit_input,
                                  "driver")
        clock = None
        if side == "column":
            clock = chain(strip, "CLOCK_", CLOCK_INPUT, CLOCK_OUTPUT, worst["clock"], 0, ratio, unit_input,
                          "clock", least=max(2, clock_stages), first=clock_first)
        for gate in strip.gates:
            length = delay_length if gate["name"].startswith("DELAY_") and gate["name"].endswith("_1") \
                else logic.LOGIC_LENGTH
            gate["nfet"], gate["pfet"] = gate_devices(gate["kind"], gate["scale"], ratio, length)
        ports = list(entry["bits"]) + ([CLOCK_INPUT] if clock else []) + entry["lines"] \
            + ([CLOCK_OUTPUT] if clock else []) + ["VDDD", "VSSD", "VSSA"]
        found[side] = {"cell": entry["cell"], "bits": entry["bits"], "lines": entry["lines"],
                       "sources": entry["sources"], "ports": ports, "gates": strip.gates,
                       "drivers": drivers, "clock": clock}
    return found
