# ----------------------------------------------------------------------------
# unit_cell_closing.py: closing time of the unit cell latch by bisection
# ----------------------------------------------------------------------------

import numpy as np

from woolly_cells import DesignError, spice
from woolly_cells.benches.shared import EDGE, edge_time, logic
from woolly_cells.benches.unit_cell_transition import SCHEMATIC_PROBES, deck, read, resolve

CLOSING_STEP  = 1e-12
CLOSING_CLOCK = 1.0e-9
CLOSING_STOP  = 3.5e-9
CLOSING_SPAN  = (-0.8e-9, 0.4e-9)    # COLUMN 50 % against CLK 50 %
CLOSING_RUNS  = 8
CLOSING_DATA  = "closing.txt"

# Each closing run holds one latch output high and steps COLUMN to write the other.
HELD = {"gatep_held": ("gatep", "gaten", 1), "gaten_held": ("gaten", "gatep", 0)}


def closing_inputs(held, offset):
    _, _, column = HELD[held]
    return {"row": (1, []), "row_next": (0, []),
            "column": (column, [(CLOSING_CLOCK + offset, 1 - column)]),
            "clk": (0, [(CLOSING_CLOCK, 1)])}


def closing_job(record, netlists, corner, held, offset, probes=None, label="schematic", run=0):
    corner = resolve(corner)
    if not CLOSING_SPAN[0] <= offset <= CLOSING_SPAN[1]:
        raise DesignError(f"data offset {offset:.4e} s lies outside {CLOSING_SPAN}")
    text = deck("unit_cell_bench.sp.j2", record, netlists, corner, closing_inputs(held, offset),
                probes or SCHEMATIC_PROBES, step=CLOSING_STEP, stop=CLOSING_STOP, data=CLOSING_DATA)
    return text, spice.RUNS / "bench" / f"unit_cell_closing_{label}_{corner.name}_{held}_{run}", ()


def kept(waves, vdd, held, offset):
    """Whether the latch kept its old state, and the skew of the data change behind the CLK edge.

    The latch keeps its old state when, from before the first input edge to
    the end of the run, the output that was high stays above the other one at
    every point, and at the end each output is still on its old rail (beyond
    10 % of VDDD from it). A flip that recovers still steers the current to
    the wrong output for a moment, so it counts as taking the new data.
    """
    high, low, column = HELD[held]
    time = waves["time"]
    settled = CLOSING_CLOCK + min(offset, 0.0) - EDGE
    at = np.interp(settled, time, waves[high]), np.interp(settled, time, waves[low])
    if (logic(at[0], vdd), logic(at[1], vdd)) != (1, 0):
        raise DesignError(f"the latch does not hold the state it was written with before the edges ({held})")

    clock_edge = edge_time(time, waves["clk"], vdd / 2, True, CLOSING_CLOCK - EDGE)
    sel_rising = column == 0
    after = CLOSING_CLOCK + offset - EDGE
    data_edge = min(edge_time(time, waves["sel"], vdd / 2, sel_rising, after),
                    edge_time(time, waves["selb"], vdd / 2, not sel_rising, after))

    inside = time >= settled
    above = bool(np.all(waves[high][inside] > waves[low][inside]))
    rails = (logic(waves[high][-1], vdd), logic(waves[low][-1], vdd)) == (1, 0)
    return above and rails, data_edge - clock_edge


def closing(record, netlists, corner_names, probes=None, label="schematic"):
    """Least skew of the data change behind the CLK rising edge at which the latch keeps its old state.

    Both ends of the span are run first and must bracket the change; then a
    fixed number of bisections narrows it, for every corner and held state
    side by side.
    """
    chosen = [resolve(name) for name in corner_names]
    cases = [(corner, held) for corner in chosen for held in HELD]

    def runs(offsets, index):
        jobs = [closing_job(record, netlists, corner, held, offset, probes, label, index)
                for (corner, held), offset in zip(cases, offsets)]
        return [kept(read(result, CLOSING_DATA), corner.vdd, held, offset)
                for (corner, held), offset, result in zip(cases, offsets, spice.run_many(jobs))]

    early, late = CLOSING_SPAN
    lows, highs = runs([early] * len(cases), 0), runs([late] * len(cases), 1)
    for (corner, held), low, high in zip(cases, lows, highs):
        if low[0] or not high[0]:
            raise DesignError(f"closing at {corner.name} ({held}): the span {early:.3e} s to {late:.3e} s does not "
                              "bracket the change from taking new data to keeping the old state")
    brackets = [[early, low[1], late, high[1]] for low, high in zip(lows, highs)]
    for index in range(CLOSING_RUNS):
        middles = [(bracket[0] + bracket[2]) / 2 for bracket in brackets]
        for bracket, middle, (held_state, skew) in zip(brackets, middles, runs(middles, index + 2)):
            if held_state:
                bracket[2], bracket[3] = middle, skew
            else:
                bracket[0], bracket[1] = middle, skew
    found = {corner.name: {} for corner in chosen}
    for (corner, held), (_, taken_skew, _, kept_skew) in zip(cases, brackets):
        found[corner.name][held] = {"closing_s": kept_skew, "taken_s": taken_skew}
    for row in found.values():
        row["closing_s"] = max(row[held]["closing_s"] for held in HELD)
    return found
