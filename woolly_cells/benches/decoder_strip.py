# ----------------------------------------------------------------------------
# decoder_strip.py: truth, path delays and edges of a decoder strip
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from woolly_cells import BUILD, DesignError, netlist, spice
from woolly_cells.benches.shared import EDGE, edge_time, logic, pwl, trace, transition_time

SLOT     = 5e-9       # one code, half a clock period at 100 MS/s
STEP     = 5e-12
DATA     = "strip.txt"
INSTANCE = "xdut"
CLOCK    = ("CLK", "CLK_LATCH")


# ---- stimulus --------------------------------------------------------------

def codes(bits):
    """Every value up and down one step at a time, then the full swing both ways."""
    top = 2 ** bits - 1
    return list(range(top + 1)) + list(range(top - 1, -1, -1)) + [top, 0]


def thermometer(code, count):
    return [1 if code >= index else 0 for index in range(1, count + 1)]


def changes(sequence, slot=SLOT):
    """50 % times of the code changes: the first code holds from the start."""
    return [(index * slot, code) for index, code in enumerate(sequence)][1:]


def bit_waves(strip, sequence, vdd, slot=SLOT):
    waves = {}
    for position, name in enumerate(strip["bits"]):
        levels = [(code >> position) & 1 for code in sequence]
        steps = [(at, level) for (at, _), level, before in zip(changes(sequence, slot), levels[1:], levels)
                 if level != before]
        waves[name] = pwl(levels[0], steps, vdd)
    return waves


def clock_wave(sequence, vdd, slot=SLOT):
    """CLK rises with every odd code change and falls with every even one, as at 100 MS/s."""
    steps = [(index * slot, index % 2) for index in range(1, len(sequence))]
    return pwl(0, steps, vdd)


# ---- decks -----------------------------------------------------------------

def schematic(record, side, folder):
    """The strip's schematic rendered from the record into a folder."""
    strip = record["decoders"][side]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{strip['cell']}.spice"
    path.write_text(netlist.render(strip["cell"], record))
    return path.resolve()


def probes(strip, internal=()):
    """Waves to write: inputs, lines, the clock pair on a strip with the buffer, and internal nodes."""
    found = {name.lower(): name.lower() for name in strip["bits"] + strip["lines"]}
    if "CLK" in strip["ports"]:
        found.update({name.lower(): name.lower() for name in CLOCK})
    for node in internal:
        found[f"node_{node.lower()}"] = f"{INSTANCE}.{node.lower()}"
    return found


def job(strip, netlist_path, corner, loads, folder, internal=(), slot=SLOT):
    """One run of a strip at one corner: every code in turn, each line and CLK_LATCH loaded."""
    sequence = codes(len(strip["bits"]))
    inputs = bit_waves(strip, sequence, corner.vdd, slot)
    line_loads = {line: loads["line"] for line in strip["lines"]}
    if "CLK" in strip["ports"]:
        inputs["CLK"] = clock_wave(sequence, corner.vdd, slot)
        line_loads["CLK_LATCH"] = loads["clock"]
    text = spice.render("decoder_bench.sp.j2", header=spice.header(corner), netlist=Path(netlist_path).resolve(),
                        vdd=corner.vdd, inputs=inputs, loads=line_loads, ports=strip["ports"], cell=strip["cell"],
                        probes=probes(strip, internal), step=STEP, stop=len(sequence) * slot + EDGE, data=DATA)
    return text, Path(folder) / corner.name, ()


# ---- figures ---------------------------------------------------------------

def wave(waves, name):
    """One wave of a run with its time axis, checked as every reader here needs it."""
    for key in ("time", name):
        if key not in waves:
            raise DesignError(f"the strip run wrote no {key}")
    return trace(waves["time"], waves[name])


def truth(waves, strip, vdd, slot=SLOT):
    """Codes whose lines do not read the thermometer value at the end of their slot."""
    sequence = codes(len(strip["bits"]))
    lines = {line: wave(waves, line.lower()) for line in strip["lines"]}
    wrong = []
    for index, code in enumerate(sequence):
        at = (index + 1) * slot - EDGE
        read = [logic(float(np.interp(at, *lines[line])), vdd) for line in strip["lines"]]
        if read != thermometer(code, len(strip["lines"])):
            wrong.append({"slot": index, "code": code, "read": read})
    return wrong


def path_delays(waves, strip, vdd, slot=SLOT):
    """Delay from the B change at 50 % to each line change at 50 %, for every line that changes."""
    sequence = codes(len(strip["bits"]))
    lines = {line: wave(waves, line.lower()) for line in strip["lines"]}
    delays = []
    for (at, code), before in zip(changes(sequence, slot), sequence):
        old, new = thermometer(before, len(strip["lines"])), thermometer(code, len(strip["lines"]))
        for line, was, now in zip(strip["lines"], old, new):
            if was == now:
                continue
            crossed = edge_time(*lines[line], vdd / 2, now == 1, at, at + slot)
            delays.append({"line": line, "from": before, "to": code, "rising": now == 1, "delay_s": crossed - at})
    if not delays:
        raise DesignError(f"{strip['cell']}: no line changed in the run")
    return delays


def insertion(waves, vdd, slot=SLOT):
    """CLK to CLK_LATCH at 50 %, rising and falling, the longest of every edge in the run."""
    (time, clock), (_, latch) = wave(waves, "clk"), wave(waves, "clk_latch")
    found = {"rising": 0.0, "falling": 0.0}
    count = int(round((time[-1] - EDGE) / slot))
    for index in range(1, count):
        rising = index % 2 == 1
        at = edge_time(time, clock, vdd / 2, rising, index * slot - EDGE, index * slot + EDGE)
        out = edge_time(time, latch, vdd / 2, rising, at, (index + 1) * slot)
        key = "rising" if rising else "falling"
        found[key] = max(found[key], out - at)
    if not found["rising"] > 0 or not found["falling"] > 0:
        raise DesignError("the run holds no CLK edge in one or both senses")
    return found


def edges(waves, node, vdd, slot=SLOT):
    """Longest 10-90 % rise and fall of one node over the run."""
    time, values = wave(waves, node)
    found = {"rise_s": 0.0, "fall_s": 0.0}
    count = int(round((time[-1] - EDGE) / slot))
    for index in range(1, count):
        start, stop = index * slot - EDGE, min((index + 1) * slot, time[-1])
        inside = values[(time >= start) & (time <= stop)]
        high, low = inside.max(), inside.min()
        if high - low < 0.8 * vdd:
            continue
        for key, rising in (("rise_s", True), ("fall_s", False)):
            try:
                value = transition_time(time, values, 0.0, vdd, rising, start, stop)
            except DesignError:
                continue
            found[key] = max(found[key], value)
    if not found["rise_s"] > 0 or not found["fall_s"] > 0:
        raise DesignError(f"{node} does not swing both ways over the run")
    return found


def figures(result, strip, corner, internal=(), slot=SLOT):
    """Truth, the shortest and longest path, the insertion delay and every probed node's edges."""
    waves = result.data(DATA)
    delays = path_delays(waves, strip, corner.vdd, slot)
    found = {"wrong": truth(waves, strip, corner.vdd, slot),
             "shortest_s": min(each["delay_s"] for each in delays),
             "longest_s": max(each["delay_s"] for each in delays),
             "shortest": min(delays, key=lambda each: each["delay_s"]),
             "longest": max(delays, key=lambda each: each["delay_s"]),
             "edges": {name: edges(waves, name.lower(), corner.vdd, slot) for name in strip["lines"]}}
    for node in internal:
        found["edges"][node] = edges(waves, f"node_{node.lower()}", corner.vdd, slot)
    if "CLK" in strip["ports"]:
        found["insertion"] = insertion(waves, corner.vdd, slot)
        found["insertion_s"] = max(found["insertion"].values())
        found["edges"]["CLK_LATCH"] = edges(waves, "clk_latch", corner.vdd, slot)
    return found


# ---- judgement -------------------------------------------------------------

AGREEMENT = 0.30     # predicted edge against the strip's, as a fraction of the strip's


def compared_nodes(strip):
    """Decoder outputs and the outputs of every line driver and clock stage, whose edges are predicted."""
    nodes = list(dict.fromkeys(strip["sources"]))
    nodes += [gate["output"] for gate in strip["gates"] if gate["role"] in ("driver", "clock")]
    return nodes


def internal_nodes(strip):
    """Compared nodes that are not ports, which a run must probe inside the strip."""
    return [node for node in compared_nodes(strip) if node not in strip["ports"]]


def prediction_misses(predicted, strip, figures, corner_name, agreement=AGREEMENT):
    """Edges whose prediction lies more than the agreement away from the run, with the ratio of each.

    predicted[node][corner] holds rise_s and fall_s.
    """
    missed = []
    for node in compared_nodes(strip):
        if node not in figures["edges"]:
            raise DesignError(f"{strip['cell']}: the run holds no edges of {node}")
        if node not in predicted or corner_name not in predicted[node]:
            raise DesignError(f"{strip['cell']}: no prediction of {node} at {corner_name}")
        predicted_node = predicted[node][corner_name]
        for key in ("rise_s", "fall_s"):
            measured = figures["edges"][node][key]
            ratio = predicted_node[key] / measured
            if not np.isfinite(ratio) or abs(ratio - 1) > agreement:
                missed.append({"node": node, "edge": key, "predicted_s": predicted_node[key], "measured_s": measured,
                               "ratio": ratio})
    return missed


def hold_margin(shortest, insertion, closing):
    """Shortest B path less the clock insertion delay and the latch closing time, no credit for a negative one."""
    for name, value in (("shortest path", shortest), ("insertion delay", insertion), ("closing time", closing)):
        if not np.isfinite(value):
            raise DesignError(f"a hold margin needs a finite {name}, not {value}")
    return shortest - insertion - max(closing, 0.0)


def setup_margin(longest, setup, slot=SLOT):
    """Half a clock period less the longest B path and the latch's setup."""
    for name, value in (("longest path", longest), ("setup", setup)):
        if not np.isfinite(value) or value < 0:
            raise DesignError(f"a setup margin needs a finite, positive {name}, not {value}")
    return slot - setup - longest
