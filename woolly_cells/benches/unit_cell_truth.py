# ----------------------------------------------------------------------------
# unit_cell_truth.py: truth table of the unit cell logic and latch
# ----------------------------------------------------------------------------

import numpy as np

from woolly_cells import DesignError, spice
from woolly_cells.benches.shared import EDGE, logic
from woolly_cells.benches.unit_cell_transition import SCHEMATIC_PROBES, deck, read, resolve

TRUTH_STEP = 10e-12
TRUTH_SLOT = 5e-9      # half a period at 100 MS/s, the time that CLK stays low
TRUTH_DATA = "truth.txt"
COMBINATIONS = [(row, row_next, column) for row in (0, 1) for row_next in (0, 1) for column in (0, 1)]


def truth_sequence():
    """Slots of (CLK, ROW, ROW_NEXT, COLUMN): every input with CLK low, then with CLK high after each state."""
    slots = [(0, *combination) for combination in COMBINATIONS]
    for written in ((1, 0, 1), (0, 0, 0)):
        slots += [(1, *written), (0, *written)]
        slots += [(1, *combination) for combination in COMBINATIONS]
    return slots


def truth_inputs(slots, slot=TRUTH_SLOT):
    inputs = {}
    for index, net in enumerate(("clk", "row", "row_next", "column")):
        values = [slot[index] for slot in slots]
        changes = [(number * slot, values[number]) for number in range(1, len(values))
                   if values[number] != values[number - 1]]
        inputs[net] = (values[0], changes)
    return inputs


def truth_job(record, netlists, corner, probes=None, label="schematic", slot=TRUTH_SLOT):
    corner = resolve(corner)
    slots = truth_sequence()
    text = deck("unit_cell_bench.sp.j2", record, netlists, corner, truth_inputs(slots, slot), probes or SCHEMATIC_PROBES,
                step=TRUTH_STEP, stop=len(slots) * slot, data=TRUTH_DATA)
    return text, spice.RUNS / "bench" / f"unit_cell_truth_{label}_{corner.name}", ()


def truth_rows(waves, vdd, slots, slot=TRUTH_SLOT):
    """Each slot read just before the next input edge: SEL from the logic, the latch outputs from CLK."""
    time = waves["time"]
    if time[-1] < len(slots) * slot - EDGE:
        raise DesignError(f"the truth run ends at {time[-1]:.4e} s, before its last slot")
    rows, stored = [], None
    for number, (clk, row, row_next, column) in enumerate(slots):
        at = (number + 1) * slot - EDGE
        read_out = {wave: logic(float(np.interp(at, time, waves[wave])), vdd)
                    for wave in ("sel", "selb", "gatep", "gaten")}
        sel = int(row and (row_next or column))
        if clk == 0:
            stored = sel
        if stored is None:
            raise DesignError("the truth sequence holds a CLK high slot before any write")
        holds = (read_out["sel"] == sel and read_out["selb"] == 1 - sel
                 and read_out["gatep"] == stored and read_out["gaten"] == 1 - stored)
        rows.append({"slot": number, "clk": clk, "row": row, "row_next": row_next, "column": column,
                     "sel_expected": sel, "latch_expected": stored, **read_out, "holds": holds})
    return rows


def truth(record, netlists, corner_names, probes=None, label="schematic", slot=TRUTH_SLOT):
    chosen = [resolve(name) for name in corner_names]
    jobs = [truth_job(record, netlists, corner, probes, label, slot) for corner in chosen]
    slots = truth_sequence()
    return {corner.name: truth_rows(read(result, TRUTH_DATA), corner.vdd, slots, slot)
            for corner, result in zip(chosen, spice.run_many(jobs))}
