# ----------------------------------------------------------------------------
# decoupling.py: bias line kick and the MOS capacitors that hold it
# ----------------------------------------------------------------------------

import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from woolly_cells import BUILD, DesignError, drawn, record as design_record, run_stamp, tables

EXTRACTED = BUILD / "extracted" / "current_core.spice"
RECORD    = BUILD / "design" / "bias_generator.json"
DEVICE    = "nfet_01v8"
MODEL     = "sky130_fd_pr__nfet_01v8"
LINES     = ("VB_SRC", "VB_CAS")
OUTPUTS   = ("OUTP", "OUTN")

ERROR_LIMIT   = 0.1      # LSB
SETTLE        = 4e-9     # s after the step
SIZING_CORNER = "ss"
CAP_LENGTH    = 2.0      # um; longer gates leave the channel too slow to charge within the step
CAP_PITCH     = 2.29     # um of cell width a finger takes, gate and contact column
CAP_FINGER    = 12.0     # um, widest finger, so that a tap strip is in latch-up reach
GROWTH        = 1.25
AREA_LIMIT    = 2000.0   # um2 of gate for both lines
UNSHIELDED    = 0.6e-15  # F from an output strap to a bias strap in a core without shields

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


# ---- extracted coupling ----------------------------------------------------

def wiring(path=EXTRACTED, cell="current_core", lines=LINES):
    """{(net, net): farads} of the wiring capacitors of one extracted cell, names sorted in each pair."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no extracted netlist at {path}; run make extract")
    inside, found, pairs = False, False, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = found = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and line[:1] in ("C", "c"):
            match = CAPACITOR.match(line)
            try:
                value = float(match[3]) if match else None
            except ValueError:
                value = None
            if value is None or not math.isfinite(value) or value < 0:
                raise DesignError(f"{path} line {number}: can't read the capacitor '{line.strip()[:60]}'")
            key = tuple(sorted((match[1], match[2])))
            pairs[key] = pairs.get(key, 0.0) + value
    if not found:
        raise DesignError(f"{path} holds no subcircuit {cell}")
    missing = [line for line in lines if not any(line in pair for pair in pairs)]
    if missing:
        raise DesignError(f"{path} gives no wiring capacitance on {', '.join(missing)}")
    return pairs


def coupling(pairs, net, other):
    return pairs.get(tuple(sorted((net, other))), 0.0)


def line_wiring(pairs, net):
    """Wiring capacitance from a line to every net but the other line."""
    partner = [line for line in LINES if line != net][0]
    return sum(value for pair, value in pairs.items() if net in pair and partner not in pair)


# ---- line model ------------------------------------------------------------

class Lines:
    """VB_CAS (A), VB_SRC (B) and the middle nodes of every cell (M) as one small-signal network.

    A reaches B only through RB, since IBIAS is a current source, and B sees
    the reference source as a diode of conductance gm through its cascode.
    Each cascode follows A with its source, so M joins both lines through
    the cascode's gate-source and the source's gate-drain capacitance; the
    common node above is held by the conducting switch and counts as ground.
    """

    ORDER = ("VB_CAS", "VB_SRC", "MIDDLE")

    def __init__(self, record, table, corner, pairs, decoupling, added=0.0):
        point   = record["corners"][corner]
        devices = record["devices"]
        units   = record["units"]
        current = record["unit_current"]
        source, cascode = devices["source"], devices["cascode"]
        width = {name: devices[name]["w"] * devices[name]["fingers"] for name in ("source", "cascode")}

        # device figures at the solved node voltages, conductances as drawn
        source_bias  = (point["vb_src"], point["middle"], 0.0)
        cascode_bias = (point["vb_cas"] - point["middle"], point["common"] - point["middle"], point["middle"])

        def figures(device, bias, name):
            factor = drawn.factor(point, name)
            return {quantity: width[name] * table.lookup(quantity, device["l"], *bias)
                    * (factor if quantity in drawn.SCALED else 1.0)
                    for quantity in ("cgg", "cgs", "cgd", "gm", "gds", "gmbs")}

        self.source  = figures(source, source_bias, "source")
        self.cascode = figures(cascode, cascode_bias, "cascode")
        self.units, self.current = units, current

        # line capacitances; the reference branch adds one more source and cascode gate
        count = units + 1
        self.gate  = {"VB_SRC": count * self.source["cgg"], "VB_CAS": count * self.cascode["cgg"]}
        self.wire  = {line: units * line_wiring(pairs, line) for line in LINES}
        self.added = {line: float(decoupling.get(line, 0.0)) for line in LINES}
        self.total = {line: self.gate[line] + self.wire[line] + self.added[line] for line in LINES}
        self.mutual = units * coupling(pairs, "VB_SRC", "VB_CAS")
        self.rb = record["bias"]["ohms"][corner]

        # A full-scale step from code 0 to the top code moves OUTP down and OUTN up by the swing and leaves them
        # there. The source and cascode nodes end where they began, so only the output coupling stays.
        swing = units * current * point["load"]
        step  = {"OUTP": -swing, "OUTN": swing}
        extra = {("VB_SRC", "OUTP"): added, ("VB_CAS", "OUTN"): added}
        self.kick = {net: units * sum((coupling(pairs, net, output) + extra.get((net, output), 0.0)) * step[output]
                                      for output in OUTPUTS)
                     for net in (*LINES, "middle")}

    def matrices(self):
        """Capacitance and conductance matrices over ORDER, currents leaving each node."""
        units, source, cascode = self.units, self.source, self.cascode
        bootstrap, feedback = units * cascode["cgs"], units * source["cgd"]
        capacitance = np.array([
            [self.total["VB_CAS"] + self.mutual, -self.mutual, -bootstrap],
            [-self.mutual, self.total["VB_SRC"] + self.mutual, -feedback],
            [-bootstrap, -feedback, bootstrap + feedback],
        ])
        follow = cascode["gm"] + cascode["gmbs"] + cascode["gds"] + source["gds"]
        conductance = np.array([
            [1 / self.rb, -1 / self.rb, 0.0],
            [-1 / self.rb, 1 / self.rb + source["gm"], 0.0],
            [-units * cascode["gm"], units * source["gm"], units * follow],
        ])
        return capacitance, conductance

    def deviation(self, time):
        """{node: volts} at a time after the kick."""
        capacitance, conductance = self.matrices()
        charge = np.array([self.kick["VB_CAS"], self.kick["VB_SRC"], self.kick["middle"]])
        start = np.linalg.solve(capacitance, charge)
        now = expm(-np.linalg.solve(capacitance, conductance) * time) @ start
        return {node: float(value) for node, value in zip(self.ORDER, now)}

    def error(self, time=SETTLE):
        """Output error in LSB of the top code at a time after the step; positive when the currents rise.

        Every cell's current reaches the outputs through its cascode, so the
        error is the change of the cascode current. At the top code all of it
        flows in one load, while one LSB of V(OUTN) - V(OUTP) is twice the
        unit current times a load.
        """
        deviation = self.deviation(time)
        cascode = self.cascode
        change = (cascode["gm"] * (deviation["VB_CAS"] - deviation["MIDDLE"])
                  - (cascode["gmbs"] + cascode["gds"]) * deviation["MIDDLE"])
        return self.units * change / (2 * self.current)


# ---- sizing ----------------------------------------------------------------

def capacitor(table, farads, line_volts):
    """One inversion-mode nfet of at least the given capacitance, about as tall as it is wide."""
    per_um = table.lookup("cgg", CAP_LENGTH, line_volts, 0.0, 0.0)
    if per_um <= 0:
        raise DesignError(f"an nfet gate at {line_volts:.3f} V holds no charge")
    total = farads / per_um
    fingers = max(1, round(math.sqrt(total / CAP_PITCH)), math.ceil(total / CAP_FINGER))
    width = max(0.42, math.ceil(total / fingers / 0.01 - 1e-9) * 0.01)
    width = round(width, 2)
    return {"model": MODEL, "w": width, "l": CAP_LENGTH, "fingers": fingers, "farads": width * fingers * per_um}


def holding(record, table, pairs, added):
    """Capacitance on each line, in steps of the gate load, that holds the kick with extra output coupling."""
    bare = Lines(record, table, SIZING_CORNER, pairs, {}, added)
    scale = 1.0
    for _ in range(100):
        farads = {line: scale * bare.gate[line] for line in LINES}
        if abs(Lines(record, table, SIZING_CORNER, pairs, farads, added).error()) <= ERROR_LIMIT:
            return farads
        scale *= GROWTH
    raise DesignError(f"no capacitance up to {scale:.0f} times the gate load holds the kick")


def size(record, table_set, pairs):
    """MOS capacitors on both lines: at least each line's own gate load, more while the kick misses at SIZING_CORNER.

    The gate load floor halves the swing that the transition itself puts on
    each line; that charge comes back within the transition, so it sets no
    size by the settling rule, but the step bench still sees its excursion.
    """
    table = table_set[(DEVICE, SIZING_CORNER)]
    bare = Lines(record, table, SIZING_CORNER, pairs, {})
    point = record["corners"][SIZING_CORNER]
    volts = {"VB_SRC": point["vb_src"], "VB_CAS": point["vb_cas"]}
    scale = 1.0
    while True:
        chosen = {line: capacitor(table, scale * bare.gate[line], volts[line]) for line in LINES}
        lines = Lines(record, table, SIZING_CORNER, pairs, {line: chosen[line]["farads"] for line in LINES})
        if abs(lines.error()) <= ERROR_LIMIT:
            break
        area = sum(each["w"] * each["l"] * each["fingers"] for each in chosen.values())
        if area > AREA_LIMIT:
            raise DesignError(f"the bias lines need more than {AREA_LIMIT:.0f} um2 of gate to hold the kick: "
                              f"{lines.error():+.3f} LSB at {SIZING_CORNER}")
        scale *= GROWTH
    predicted = {}
    for name in record["corners"]:
        each = Lines(record, table_set[(DEVICE, name)], name, pairs, {line: chosen[line]["farads"] for line in LINES})
        predicted[name] = {"error_lsb": each.error(), "kick_c": each.kick, "gate_f": each.gate, "wire_f": each.wire,
                           "total_f": each.total, "deviation_v": each.deviation(SETTLE)}
    return {**chosen, "scale": scale, "corner": SIZING_CORNER, "settle_s": SETTLE, "limit_lsb": ERROR_LIMIT,
            "predicted": predicted, "unshielded": {"coupling_f": UNSHIELDED, "needed_f": holding(record, table, pairs, UNSHIELDED)},
            "run": run_stamp("make build/design/bias_generator.json")}


def write(record, decoupling, path=RECORD):
    """The design record with its decoupling, from which the bias generator is drawn."""
    merged = dict(record, decoupling=decoupling)
    return design_record.save(merged, path)


if __name__ == "__main__":
    record = design_record.load(sys.argv[1] if len(sys.argv) > 1 else design_record.RECORD)
    chosen = size(record, tables.ensure(), wiring())
    print(write(record, chosen))
    for name, figures in chosen["predicted"].items():
        print(f"{name}: {figures['error_lsb']:+.4f} LSB at {SETTLE * 1e9:g} ns")
    print(json.dumps({line: {key: chosen[line][key] for key in ("w", "l", "fingers", "farads")} for line in LINES}))
