# ----------------------------------------------------------------------------
# decoders.py: thermometer decoders, line drivers and clock buffer
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from woolly_cells import BUILD, DesignError, logic, run_stamp, spice
from woolly_cells.floorplan import Floorplan, UnitFloorplan

KINDS        = ("inverter", "nand2", "nor2")
SERIES       = {"inverter": (1, 1), "nand2": (2, 1), "nor2": (1, 2)}    # (nfets, pfets) in series
FINGER_MAX   = {"nfet": 1.0, "pfet": 2.5}                              # um, the strip's row heights
TAPER_MAX    = 6.0
DELAY_STAGES = 2
CLOCK_INPUT  = "CLK"
CLOCK_OUTPUT = "CLK_LATCH"
EXTRACTED    = BUILD / "extracted" / "unit_cell.spice"
RECORD       = BUILD / "design" / "decoders.json"

# ---- timing targets --------------------------------------------------------

SLOW            = "ss"
FAST            = "ff"
INSERTION_MAX   = 0.3e-9
INSERTION_SHARE = 0.85      # of the limit on the schematic; the strip's own wiring takes the rest
HOLD_MARGIN     = 0.1e-9
DELAY_LENGTHS   = (0.15, 0.25, 0.5, 1.0, 2.0)
CLOCK_OPTIONS   = ((2, 4.0), (4, 4.0), (2, 8.0), (4, 8.0), (2, 16.0), (4, 16.0))    # (stages, first stage)
WIRE_CAP        = 0.1e-15   # F per um of a line on metal 2 or 3 between its neighbours
GUARD_GAP       = 10.0      # um from a strip's edge across the guard rings to the matrix

# ---- cell input bench ------------------------------------------------------

# Each measured edge switches the cell's SEL, so the charge holds the Miller
# part as well; ROW is measured with ROW_NEXT high for that reason.
INPUT_SLOT   = 2e-9
INPUT_RAMP   = 100e-12
INPUT_STEP   = 2e-12
INPUT_EVENTS = (("column", 1), ("column", 0), ("row_next", 1), ("row_next", 0), ("row_next", 1),
                ("row", 0), ("row", 1), ("row_next", 0), ("clk", 1), ("clk", 0))
INPUT_START  = {"row": 1, "row_next": 0, "column": 0, "clk": 0}
MEASURED     = {0, 1, 2, 3, 5, 6, 8, 9}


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
    if parity not in (0, 1) or isinstance(parity, bool):
        raise DesignError(f"a driver parity of {parity!r}; it is 0 for even and 1 for odd")
    if not np.isfinite(ratio) or ratio <= 0:
        raise DesignError(f"a driver load ratio of {ratio}")
    count = max(1, math.ceil(math.log(max(ratio, 1.0)) / math.log(taper_max) - 1e-9))
    if count % 2 != parity:
        count += 1
    if count == 0:
        count = 2
    return count


def segmentation(record):
    """Row and column bit counts of a record, each a whole count of one or more."""
    found = record.get("segmentation")
    if not isinstance(found, dict):
        raise DesignError("design record lacks segmentation")
    counts = []
    for key in ("row_bits", "column_bits"):
        value = found.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DesignError(f"segmentation.{key} = {value!r} is not a count of bits")
        counts.append(value)
    return counts


def structure(record):
    """Row and column strips as gates without sizes, from the segmentation."""
    rows, columns = segmentation(record)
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
    if not np.isfinite(ratio) or ratio <= 0:
        raise DesignError(f"a pfet to nfet width ratio of {ratio}")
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


def chain(strip, prefix, source, output, load, parity, ratio, unit_input, role, stages=0, first=1.0):
    """Inverters from a node to a load, tapered evenly, the first one first times the least.

    Without a stage count, the fewest of the right parity whose taper stays
    within TAPER_MAX.
    """
    count = stages or stage_count(load / (first * unit_input), parity)
    if count % 2 != parity:
        raise DesignError(f"{prefix}: {count} stages give the wrong polarity")
    taper = (load / (first * unit_input)) ** (1.0 / count)
    node = source
    for stage in range(1, count + 1):
        made = output if stage == count else f"{prefix}{stage}"
        node = strip.add("inverter", f"{prefix}{stage}", [node], made, role)
        strip.gates[-1]["scale"] = max(1.0, first * taper ** (stage - 1))
    return {"stages": count, "taper": taper, "first": first}


def size(record, loads, tables, corners, delay_length=logic.LOGIC_LENGTH, clock_stages=2, clock_first=1.0):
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
                          "clock", clock_stages, clock_first)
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


# ---- cell inputs -----------------------------------------------------------

def input_job(record, netlist, corner, folder):
    """Deck of one corner: each input of the cell stepped in turn, its charge integrated over its slot."""
    point = record["corners"][corner.name]
    levels = dict(INPUT_START)
    waves = {name: [(0.0, level)] for name, level in levels.items()}
    edges = []
    for index, (name, level) in enumerate(INPUT_EVENTS):
        start = (index + 0.5) * INPUT_SLOT
        waves[name] += [(start, levels[name]), (start + INPUT_RAMP, level)]
        levels[name] = level
        if index in MEASURED:
            edges.append({"name": f"charge_{index}", "input": name, "start": start,
                          "stop": start + INPUT_SLOT * 0.95})
    stop = (len(INPUT_EVENTS) + 0.5) * INPUT_SLOT
    text = {name: " ".join(f"{time:.4e} {level * corner.vdd:g}" for time, level in wave)
            for name, wave in waves.items()}
    deck = spice.render("cell_inputs.sp.j2", header=spice.header(corner), netlist=Path(netlist).resolve(),
                        vdd=corner.vdd, point=point, inputs=text, edges=edges, step=INPUT_STEP, stop=stop)
    return deck, Path(folder) / corner.name, [edge["name"] for edge in edges]


def input_capacitances(figures, vdd):
    """{input: F}, the larger charge of its two edges over the supply."""
    found = {}
    for index, (name, _) in enumerate(INPUT_EVENTS):
        if index not in MEASURED:
            continue
        key = f"charge_{index}"
        if key not in figures or not np.isfinite(figures[key]):
            raise DesignError(f"the cell input run gave no charge for edge {index} ({name})")
        found[name] = max(found.get(name, 0.0), abs(figures[key]) / vdd)
    for name, value in found.items():
        if value <= 0:
            raise DesignError(f"the cell input {name} drew no charge")
    return found


def cell_inputs(record, corners, netlist=EXTRACTED, folder=None):
    """Input capacitance of ROW, ROW_NEXT, COLUMN and CLK of the extracted cell at every corner."""
    if not Path(netlist).is_file():
        raise DesignError(f"no extracted unit cell at {netlist}; run make extract")
    folder = folder or spice.RUNS / "sizing" / "cell_inputs"
    jobs = [input_job(record, netlist, corner, folder) for corner in corners]
    return {corner.name: input_capacitances(result.figures, corner.vdd)
            for corner, result in zip(corners, spice.run_many(jobs))}


# ---- loads -----------------------------------------------------------------

def wiring(record):
    """Estimated length in um of each line's wire outside the cells.

    A row line runs up the row strip between its two rows and across the
    ring's dummy columns; a column line crosses the guard rings and the
    dummy row; the clock climbs the matrix and crosses the dummy columns in
    every row.
    """
    unit = UnitFloorplan(record)
    core = Floorplan(record, unit.width)
    rows, columns, ring = (record["matrix"][key] for key in ("rows", "columns", "dummy_ring"))
    height = (2 * ring * core.height + rows * unit.top) / 1000
    across = 2 * ring * unit.width / 1000
    return {"row":    height + across + GUARD_GAP,
            "column": GUARD_GAP + ring * core.height / 1000,
            "clock":  height + GUARD_GAP + rows * across,
            "inside": {"row": height, "column": 0.0, "clock": 0.0}}


def beyond(loads, wires):
    """The loads less the part of their wire that lies inside the strips, {corner: {line: F}}.

    A bench of an extracted strip carries the strip's own wiring already, so
    it loads the lines with the rest only.
    """
    inside = wires.get("inside")
    if not isinstance(inside, dict):
        raise DesignError("the wiring estimate does not say which part lies inside the strips")
    found = {}
    for name, each in loads.items():
        found[name] = {key: value - WIRE_CAP * inside[key] for key, value in each.items()}
        if any(not value > 0 for value in found[name].values()):
            raise DesignError(f"a load beyond the strip at {name} is not positive: {found[name]}")
    return found


def line_loads(record, inputs, wires):
    """Load of a row line, a column line and the clock at every corner, in F.

    A row line drives ROW of one row and ROW_NEXT of the row below it, a
    column line COLUMN of every row, and the clock CLK of every cell.
    """
    rows, columns = record["matrix"]["rows"], record["matrix"]["columns"]
    found = {}
    for name, cell in inputs.items():
        for key in ("row", "row_next", "column", "clk"):
            value = cell.get(key)
            if not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
                raise DesignError(f"the cell input {key} at {name} is {value!r}, not a capacitance")
        found[name] = {"row":    columns * (cell["row"] + cell["row_next"]) + WIRE_CAP * wires["row"],
                       "column": rows * cell["column"] + WIRE_CAP * wires["column"],
                       "clock":  rows * columns * cell["clk"] + WIRE_CAP * wires["clock"]}
    return found


# ---- timing ----------------------------------------------------------------

def timing(record, strips, loads, corners, folder, sides=("row", "column")):
    """Figures of the schematic strips at each corner, {side: {corner: figures}}."""
    return timing_many(record, [strips], loads, corners, folder, sides)[0]


def timing_many(record, options, loads, corners, folder, sides=("row", "column")):
    """timing() of several sizings of the strips, run side by side."""
    from woolly_cells.benches import decoder_strip

    jobs, plan = [], []
    for index, strips in enumerate(options):
        trial = dict(record, decoders=strips)
        for side in sides:
            path = decoder_strip.schematic(trial, side, Path(folder) / str(index) / "netlist")
            for corner in corners:
                bench = {"line": loads[corner.name][side], "clock": loads[corner.name]["clock"]}
                jobs.append(decoder_strip.job(strips[side], path, corner, bench, Path(folder) / str(index) / side))
                plan.append((index, side, corner))
    found = [{side: {} for side in sides} for _ in options]
    for (index, side, corner), result in zip(plan, spice.run_many(jobs)):
        found[index][side][corner.name] = decoder_strip.figures(result, options[index][side], corner)
    return found


def choose(record, loads, tables, corners, folder=None):
    """Clock buffer for the insertion limit at the slow corner, then the delay buffers for hold at the fast one.

    The hold target takes no credit for the latch's closing time, which is
    negative here: it depends on the slope of SEL, and the matrix's lines
    give slopes that the cell bench does not.
    """
    folder = Path(folder or spice.RUNS / "sizing" / "decoders")
    named = {corner.name: corner for corner in corners}
    slow, fast = named[SLOW], named[FAST]
    tried = {"clock": [], "delay": []}

    options = [size(record, loads, tables, corners, clock_stages=stages, clock_first=first)
               for stages, first in CLOCK_OPTIONS]
    found = timing_many(record, options, loads, [slow], folder / "clock", ("column",))
    clock = None
    for (stages, first), figures in zip(CLOCK_OPTIONS, found):
        value = figures["column"][SLOW]["insertion_s"]
        tried["clock"].append({"stages": stages, "first": first, "insertion_s": value})
        if clock is None and value <= INSERTION_SHARE * INSERTION_MAX:
            clock = (stages, first)
    if clock is None:
        raise DesignError(f"no clock buffer tried reaches {INSERTION_SHARE * INSERTION_MAX * 1e12:.0f} ps at "
                          f"{SLOW}: {tried['clock']}")

    options = [size(record, loads, tables, corners, length, *clock) for length in DELAY_LENGTHS]
    found = timing_many(record, options, loads, [fast], folder / "delay")
    chosen = None
    for length, figures in zip(DELAY_LENGTHS, found):
        shortest = min(figures[side][FAST]["shortest_s"] for side in figures)
        needed = figures["column"][FAST]["insertion_s"] + HOLD_MARGIN
        tried["delay"].append({"length": length, "shortest_s": shortest, "needed_s": needed})
        if chosen is None and shortest >= needed:
            chosen = length
    if chosen is None:
        raise DesignError(f"no delay buffer tried holds the shortest path over the insertion delay at {FAST}: "
                          f"{tried['delay']}")
    strips = size(record, loads, tables, corners, chosen, *clock)
    return strips, {"clock_stages": clock[0], "clock_first": clock[1], "delay_length": chosen}, tried


# ---- edge prediction -------------------------------------------------------

NODE_WIRING  = 1e-15     # F of channel wire on a node inside a strip
LIGHT_LOAD   = 5e-15     # second load of the inverter bench, for its own drain load
DRAINS       = {"inverter": (1, 1), "nand2": (1, 2), "nor2": (2, 1)}    # (nfets, pfets) with a drain on the output


def self_loads(corners):
    """Drain load per um of device width at the output, {corner: F/um}, from the inverter bench at two loads.

    The process factors were fitted with the bench's load alone, so the
    inverter's own drain load hides in A. With t = A (C + Cself) at two
    loads, Cself follows, and it is spread over the widths of that inverter.
    """
    jobs = [(logic.bench_deck(corner, load=load), spice.RUNS / "sizing" / "self_load" / f"{corner.name}_{index}",
             ["rise_time", "fall_time"])
            for corner in corners for index, load in enumerate((LIGHT_LOAD, logic.FIT_LOAD))]
    results = iter(spice.run_many(jobs))
    found = {}
    for corner in corners:
        light, heavy = next(results).figures, next(results).figures
        values = []
        for key in ("rise_time", "fall_time"):
            slope = (heavy[key] - light[key]) / (logic.FIT_LOAD - LIGHT_LOAD)
            if not slope > 0:
                raise DesignError(f"the inverter bench at {corner.name} gives no {key} slope against its load")
            values.append(light[key] / slope - LIGHT_LOAD)
        width = logic.FIT_WIDTHS["nfet"] + logic.FIT_WIDTHS["pfet"]
        found[corner.name] = max(0.0, float(np.mean(values))) / width
    return found


def drain_width(gate):
    nfets, pfets = DRAINS[gate["kind"]]
    return nfets * total_width(gate["nfet"]) + pfets * total_width(gate["pfet"])


def stack_width(gate, device):
    """Diffusion width on the node inside a series stack, which its edge through that stack also charges."""
    nfets, pfets = SERIES[gate["kind"]]
    count = nfets if device == "nfet" else pfets
    return 2 * total_width(gate[device]) if count > 1 else 0.0


def slopes(corners, light=10e-12, slow=500e-12):
    """Share of an input edge that reaches the output edge, {corner: s}, from one inverter at two input ramps.

    With t = t0 + s tin, where t0 is the edge from a fast ramp, the fit
    inverter run with a slow ramp gives s, the mean of its rise and fall.
    tin is the 10-90 % time of the ramp.
    """
    def deck(corner, ramp):
        return spice.render("inverter_slope.sp.j2", header=spice.header(corner), vdd=corner.vdd, ramp=ramp,
                            load=logic.FIT_LOAD, nfet=logic.device(logic.NFET, logic.FIT_WIDTHS["nfet"], logic.LOGIC_LENGTH),
                            pfet=logic.device(logic.PFET, logic.FIT_WIDTHS["pfet"], logic.LOGIC_LENGTH))

    jobs = [(deck(corner, ramp), spice.RUNS / "sizing" / "slope" / f"{corner.name}_{index}", ["rise_time", "fall_time"])
            for corner in corners for index, ramp in enumerate((light, slow))]
    results = iter(spice.run_many(jobs))
    found = {}
    for corner in corners:
        fast, late = next(results).figures, next(results).figures
        found[corner.name] = slope_share(fast, late, 0.8 * (slow - light), corner.name)
    return found


def slope_share(fast, late, edge, corner_name="the corner"):
    values = []
    for key in ("rise_time", "fall_time"):
        first, second = fast.get(key), late.get(key)
        if first is None or second is None or not np.isfinite(first) or not np.isfinite(second):
            raise DesignError(f"the slope bench at {corner_name} gave no {key}")
        if not second > first > 0:
            raise DesignError(f"the slope bench at {corner_name}: a slower input did not slow the {key} "
                              f"({first:.3e} s, then {second:.3e} s)")
        values.append((second - first) / edge)
    return float(np.mean(values))


def node_wiring(path, cell):
    """{net: F} of the wiring capacitance on each net of an extracted strip, names in lower case."""
    from woolly_cells import decoupling

    found = {}
    for pair, value in decoupling.wiring(path, cell, lines=()).items():
        for net in pair:
            found[net.lower()] = found.get(net.lower(), 0.0) + value
    if not found:
        raise DesignError(f"{path} holds no wiring capacitance in {cell}")
    return found


def predict(strips, loads, factors, tables, corners, drains, shares, wiring=None, input_edge=None):
    """Predicted 10-90 % rise and fall of every gate output, {side: {node: {corner: {rise_s, fall_s}}}}.

    Each edge is first A C / (K W / L): A of the process factors freed of the
    fit inverter's own drain load, K at the device's own length, W that of
    the stack's devices over their count in series, and C the inputs that
    the node drives, its load beyond the strip, its wire and the gate's own
    drains, with the node inside a stack for an edge through that stack. The
    wire is NODE_WIRING before layout and the extracted one after, given as
    wiring[side]. Then s times the slower input edge of the opposite sense
    adds to it, in signal order from the B pins and CLK, whose edges are
    input_edge.
    """
    from woolly_cells.benches.shared import EDGE

    input_edge = 0.8 * EDGE if input_edge is None else input_edge
    fit_width = logic.FIT_WIDTHS["nfet"] + logic.FIT_WIDTHS["pfet"]
    found = {}
    for side, strip in strips.items():
        outputs = {}
        for gate in strip["gates"]:
            nfets, pfets = SERIES[gate["kind"]]
            nfet, pfet = gate["nfet"], gate["pfet"]
            rows = {}
            for corner in corners:
                name = corner.name
                wire = NODE_WIRING if wiring is None else wiring[side].get(gate["output"].lower(), 0.0)
                load = wire + drains[name] * drain_width(gate)
                load += sum(input_capacitance(other, tables, name, corner.vdd)
                            for other in strip["gates"] if gate["output"] in other["inputs"])
                if gate["output"] in strip["lines"]:
                    load += loads[name][side]
                elif gate["output"] == CLOCK_OUTPUT:
                    load += loads[name]["clock"]
                each = factors[name]
                freed = logic.FIT_LOAD / (logic.FIT_LOAD + drains[name] * fit_width)
                k_n = logic.drive(tables[("nfet_01v8", name)], nfet["l"], corner.vdd)
                k_p = logic.drive(tables[("pfet_01v8", name)], pfet["l"], corner.vdd)
                rise = logic.edge(each["a_p"] * freed, k_p, total_width(pfet) / pfets, pfet["l"],
                                  load + drains[name] * stack_width(gate, "pfet"))
                fall = logic.edge(each["a_n"] * freed, k_n, total_width(nfet) / nfets, nfet["l"],
                                  load + drains[name] * stack_width(gate, "nfet"))
                # Every gate here inverts: a falling input raises the output, a rising one lowers it.
                falling = max(outputs[node][name]["fall_s"] if node in outputs else input_edge
                              for node in gate["inputs"])
                rising = max(outputs[node][name]["rise_s"] if node in outputs else input_edge
                             for node in gate["inputs"])
                rows[name] = {"rise_s": rise + shares[name] * falling, "fall_s": fall + shares[name] * rising,
                              "step_rise_s": rise, "step_fall_s": fall, "load_f": load}
            outputs[gate["output"]] = rows
        found[side] = outputs
    return found


def extracted_prediction(record, paths, corners=None, table_set=None):
    """Predicted edges of extracted strips, {side: {node: {corner: ...}}}, from their own wiring.

    paths holds the extracted netlist of each strip; each line then carries
    its load beyond the strip.
    """
    from woolly_cells import tables as gm_id_tables

    corners = corners or spice.corners()
    table_set = table_set or gm_id_tables.ensure()
    strips = record["decoders"]
    for key in ("beyond", "drain_load", "slope_share"):
        if key not in strips:
            raise DesignError(f"the decoders record lacks {key}; run make decoders")
    wiring = {side: node_wiring(path, strips[side]["cell"]) for side, path in paths.items()}
    return predict({side: strips[side] for side in paths}, strips["beyond"], record["process"]["factors"],
                   table_set, corners, strips["drain_load"], strips["slope_share"], wiring)


# ---- design ----------------------------------------------------------------

def design(record, corners=None, table_set=None):
    """The record with both strips sized, their loads and their predicted edges."""
    from woolly_cells import tables as gm_id_tables

    corners = corners or spice.corners()
    table_set = table_set or gm_id_tables.ensure()
    inputs = cell_inputs(record, corners)
    wires = wiring(record)
    loads = line_loads(record, inputs, wires)
    strips, choice, tried = choose(record, loads, table_set, corners)
    final = timing(record, strips, loads, corners, spice.RUNS / "sizing" / "decoders" / "final")
    for side, rows in final.items():
        for name, figures in rows.items():
            if figures["wrong"]:
                raise DesignError(f"the {side} strip reads wrong at {name}: {figures['wrong'][:2]}")
    drains, shares = self_loads(corners), slopes(corners)
    predicted = predict(strips, loads, record["process"]["factors"], table_set, corners, drains, shares)
    for side, strip in strips.items():
        strip["predicted"] = predicted[side]
    return dict(record, decoders={
        **strips,
        "cell_inputs": inputs, "drain_load": drains, "slope_share": shares, "wiring_um": wires,
        "beyond": beyond(loads, wires), "wire_cap": WIRE_CAP, "loads": loads, "choice": choice,
        "tried": tried, "schematic": {side: {name: {key: value for key, value in figures.items() if key != "edges"}
                                             for name, figures in rows.items()} for side, rows in final.items()},
        "targets": {"insertion_max": INSERTION_MAX, "insertion_share": INSERTION_SHARE,
                    "hold_margin": HOLD_MARGIN, "slow": SLOW, "fast": FAST, "taper_max": TAPER_MAX,
                    "node_wiring": NODE_WIRING}})


if __name__ == "__main__":
    import sys

    from woolly_cells import record as design_record

    source = sys.argv[1] if len(sys.argv) > 1 else design_record.RECORD
    extended = design(design_record.load(source))
    extended["decoders"]["run"] = run_stamp("make decoders")
    print(design_record.save(extended, sys.argv[2] if len(sys.argv) > 2 else RECORD))
