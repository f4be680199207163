# ----------------------------------------------------------------------------
# cell_bench.py: unit cell transition, closing and truth benches
# ----------------------------------------------------------------------------

import json
import math
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from woolly_cells import BUILD, ROOT, DesignError, netlist, opening, paragraph, record as design_record, run_stamp, spice

EXTRACTED = BUILD / "extracted" / "unit_cell.spice"
SCHEMATIC = spice.RUNS / "bench" / "unit_cell_schematic"
RESULT    = BUILD / "bench" / "unit_cell.json"
REPORT    = ROOT / "doc" / "unit_cell_bench.md"

INSTANCE = "xdut"
POINT    = ("lowest", "vb_src", "vb_cas")

# Internal nets of the cell, as paths through the schematic's hierarchy.
PROBES = {
    "gatep":  ("GATEP",),
    "gaten":  ("GATEN",),
    "sel":    ("SEL",),
    "selb":   ("SELB",),
    "common": ("XCORE", "COMMON"),
}

EDGE         = 100e-12     # input ramp, 0 to 100 %
HIGH         = 0.9         # of VDDD, a logic one
LOW          = 0.1         # of VDDD, a logic zero
DELAY_LIMIT  = {"ss": 0.4e-9}
AGREEMENT    = 0.010       # V, crossing against ngspice's own measurement
CHECK_CORNER = "tt"

# transition bench
TRANSITION_STEP = 1e-12
TRANSITION_STOP = 9.5e-9
TRANSITION_DATA = "transition.txt"

# second simulation of the crossing
CHECK_STEP = 0.25e-12

# closing bench
CLOSING_STEP  = 1e-12
CLOSING_CLOCK = 1.0e-9
CLOSING_STOP  = 3.5e-9
CLOSING_SPAN  = (-0.8e-9, 0.4e-9)    # COLUMN 50 % against CLK 50 %
CLOSING_RUNS  = 8
CLOSING_DATA  = "closing.txt"

# truth bench
TRUTH_STEP = 10e-12
TRUTH_SLOT = 5e-9      # half a period at 100 MS/s, the time that CLK stays low
TRUTH_DATA = "truth.txt"
COMBINATIONS = [(row, row_next, column) for row in (0, 1) for row_next in (0, 1) for column in (0, 1)]

WAVES = ("clk", "sel", "selb", "gatep", "gaten", "common")


@dataclass(frozen=True)
class Direction:
    rising:     str       # latch output that rises at the falling CLK edge
    falling:    str
    column:     int       # COLUMN once stepped, which sets SEL with ROW high and ROW_NEXT low
    clock_high: float     # 50 % times of the edges
    data:       float
    clock_low:  float
    end:        float     # CLK rises again, or the run ends


DIRECTIONS = {
    "gatep_rising": Direction("gatep", "gaten", 1, 0.5e-9, 1.0e-9, 2.0e-9, 5.0e-9),
    "gaten_rising": Direction("gaten", "gatep", 0, 5.0e-9, 5.5e-9, 6.5e-9, TRANSITION_STOP),
}

# Each closing run holds one latch output high and steps COLUMN to write the other.
HELD = {"gatep_held": ("gatep", "gaten", 1), "gaten_held": ("gaten", "gatep", 0)}


# ---- netlists and probes ---------------------------------------------------

def check_cell(record, corner_name):
    """The record's cell sizes and the operating point that the benches hold the core at."""
    design_record.check_control(record)
    point = record.get("corners", {}).get(corner_name)
    if point is None:
        raise DesignError(f"the design record has no operating point at {corner_name}")
    for key in POINT:
        value = point.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"corners.{corner_name}.{key} = {value!r} is not a voltage")
    return point


def schematic(record, folder=SCHEMATIC):
    """The unit cell and the current core below it, rendered from the record into one folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell in ("current_core", "unit_cell"):
        path = folder / f"{cell}.spice"
        path.write_text(netlist.render(cell, record))
        paths.append(path.resolve())
    return paths


def hierarchical_probes(instance=INSTANCE):
    """ngspice names of the internal nets in the hierarchical schematic."""
    return {name: ".".join([instance, *path]).lower() for name, path in PROBES.items()}


SCHEMATIC_PROBES = hierarchical_probes()


def subcircuit_nets(path, cell="unit_cell"):
    """Ports and nets of one subcircuit of a SPICE file, in the file's spelling."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no netlist at {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            found = index
            break
    if found is None:
        raise DesignError(f"{path} defines no subcircuit {cell}")
    nets = {word for word in lines[found].split()[2:] if "=" not in word}
    for line in lines[found + 1:]:
        words = line.split()
        if words[0].lower().startswith(".ends"):
            return nets
        if words[0].startswith("."):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
        elif kind == "m":
            terminals = words[1:5]
        elif kind in "crldvi":
            terminals = words[1:3]
        else:
            raise DesignError(f"{path}: element {words[0]} is of a kind this reader does not know")
        nets.update(terminals)
    raise DesignError(f"{path}: subcircuit {cell} has no .ends")


def extracted_probes(path=EXTRACTED, instance=INSTANCE):
    """ngspice names of the internal nets in a flat extracted cell.

    The extraction names a net below an instance by its path joined with
    underscores (XCORE/COMMON becomes xcore_common), in either case.
    """
    nets = subcircuit_nets(path)
    probes = {}
    for name, parts in PROBES.items():
        spellings = {separator.join(parts).lower() for separator in ("_", ".", "/")}
        matches = sorted({net for net in nets if net.lower() in spellings}, key=str.lower)
        if len({net.lower() for net in matches}) != 1:
            raise DesignError(f"{path}: the net {'/'.join(parts)} is found as {matches or 'nothing'}, not once")
        probes[name] = f"{instance}.{matches[0]}".lower()
    return probes


# ---- waveform checks -------------------------------------------------------

def trace(time, *waves):
    """Arrays of one run: finite, of one length, on a time axis that only rises."""
    time = np.asarray(time, dtype=float)
    found = [np.asarray(wave, dtype=float) for wave in waves]
    if time.ndim != 1 or time.size < 3:
        raise DesignError(f"a waveform needs three or more points, not {time.size}")
    for wave in found:
        if wave.shape != time.shape:
            raise DesignError(f"a waveform of {wave.size} points against a time axis of {time.size}")
    if not all(np.all(np.isfinite(array)) for array in (time, *found)):
        raise DesignError("a waveform holds a value that is not a finite number")
    if not np.all(np.diff(time) > 0):
        raise DesignError("the time axis does not rise at every point")
    return (time, *found)


def window(time, start, stop):
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not start < stop:
        raise DesignError(f"an empty window, {start:.4e} s to {stop:.4e} s")
    if start < time[0] or stop > time[-1]:
        raise DesignError(f"the window {start:.4e} s to {stop:.4e} s lies outside the run, "
                          f"{time[0]:.4e} s to {time[-1]:.4e} s")
    return start, stop


def first_crossing(time, wave, level, rising, start, stop):
    """Interpolated time at which a checked wave first passes a level in one sense, inside a window."""
    offset = wave - level
    if rising:
        segments = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    else:
        segments = np.flatnonzero((offset[:-1] > 0) & (offset[1:] <= 0))
    for index in segments:
        at = time[index] - offset[index] * (time[index + 1] - time[index]) / (offset[index + 1] - offset[index])
        if at > stop:
            break
        if at >= start:
            return float(at)
    return None


# ---- measurements ----------------------------------------------------------

def edge_time(time, wave, level, rising, after=None, before=None):
    """First time after a given one at which a wave passes a level, rising or falling."""
    time, wave = trace(time, wave)
    start, stop = window(time, after, before)
    found = first_crossing(time, wave, level, rising, start, stop)
    if found is None:
        raise DesignError(f"the wave never {'rises' if rising else 'falls'} through {level:.4f} "
                          f"between {start:.4e} s and {stop:.4e} s")
    return found


def crossing(time, rising, falling, after=None, before=None):
    """Time and voltage at which a rising wave first passes above a falling one."""
    time, rising, falling = trace(time, rising, falling)
    start, stop = window(time, after, before)
    found = first_crossing(time, rising - falling, 0.0, True, start, stop)
    if found is None:
        raise DesignError(f"the waves do not cross in the expected sense between {start:.4e} s and {stop:.4e} s")
    return found, float(np.interp(found, time, rising) + np.interp(found, time, falling)) / 2


def lowest(time, wave, start, stop):
    """Lowest value of a wave in a window, the window's interpolated ends included."""
    time, wave = trace(time, wave)
    start, stop = window(time, start, stop)
    values = np.concatenate([np.interp([start, stop], time, wave), wave[(time > start) & (time < stop)]])
    return float(values.min())


def transition_time(time, wave, low, high, rising, after=None, before=None):
    """10-90 % rise or 90-10 % fall time between two rails."""
    if not high > low:
        raise DesignError(f"rails {low} and {high} give no swing")
    ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
    first, second = (ten, ninety) if rising else (ninety, ten)
    start = edge_time(time, wave, first, rising, after, before)
    return edge_time(time, wave, second, rising, start, before) - start


def logic(value, vdd):
    """A logic value read at one instant: 1, 0, or None between the thresholds."""
    if value >= HIGH * vdd:
        return 1
    if value <= LOW * vdd:
        return 0
    return None


# ---- bounds ----------------------------------------------------------------

def bounds(record, corner_name):
    """The sizing step's least crossing and lowest common node of one corner."""
    entry = record.get("crossing", {}).get(corner_name) if isinstance(record.get("crossing"), dict) else None
    if not isinstance(entry, dict):
        raise DesignError(f"the design record has no crossing bound at {corner_name}")
    found = {}
    for key in ("common_min", "bound"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"crossing.{corner_name}.{key} = {value!r} is not a voltage")
        found[key] = float(value)
    return found


def judge(figures, bound, corner_name):
    """Least crossing, lowest common node and longest latch delay over both directions, against the bounds.

    Without a bound from the record the crossing and the common node are not
    judged, and their verdicts are None.
    """
    names = ("crossing_v", "delay_s", "common_v")
    if set(figures) != set(DIRECTIONS):
        raise DesignError(f"transition figures at {corner_name} cover {sorted(figures)}, not both directions")
    for direction, row in figures.items():
        for name in names:
            value = row.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DesignError(f"{direction} at {corner_name}: {name} = {value!r} is not a number")
    least = min(figures, key=lambda direction: figures[direction]["crossing_v"])
    low = min(figures, key=lambda direction: figures[direction]["common_v"])
    slow = max(figures, key=lambda direction: figures[direction]["delay_s"])
    limit = DELAY_LIMIT.get(corner_name)
    judged = bound is not None
    return {
        "crossing_v": figures[least]["crossing_v"], "crossing_direction": least,
        "common_v": figures[low]["common_v"], "common_direction": low,
        "delay_s": figures[slow]["delay_s"], "delay_direction": slow,
        "bound_v": bound["bound"] if judged else None, "common_min_v": bound["common_min"] if judged else None,
        "delay_limit_s": limit,
        "crossing_holds": figures[least]["crossing_v"] >= bound["bound"] if judged else None,
        "common_holds": figures[low]["common_v"] >= bound["common_min"] if judged else None,
        "delay_holds": limit is None or figures[slow]["delay_s"] <= limit,
    }


# ---- stimulus --------------------------------------------------------------

def pwl(initial, changes, vdd, edge=EDGE):
    """A digital input as PWL: each change ramps over one edge, centred on its 50 % time."""
    if not changes:
        return f"dc {initial * vdd:.6f}"
    points, value, last = [(0.0, initial)], initial, 0.0
    for at, new in changes:
        if at - edge / 2 <= last:
            raise DesignError(f"an input change at {at:.4e} s comes within one edge of the one before")
        points += [(at - edge / 2, value), (at + edge / 2, new)]
        value, last = new, at + edge / 2
    return "pwl(" + " ".join(f"{at:.6e} {level * vdd:.6f}" for at, level in points) + ")"


def deck(template, record, netlists, corner, inputs, probes, added=0.0, **extra):
    point = check_cell(record, corner.name)
    missing = [str(path) for path in netlists if not Path(path).is_file()]
    if missing:
        raise DesignError(f"no netlist at {', '.join(missing)}")
    if not (math.isfinite(added) and added >= 0):
        raise DesignError(f"added capacitance {added} is not a capacitance")
    if set(probes) != set(PROBES):
        raise DesignError(f"probes name {sorted(probes)}, not {sorted(PROBES)}")
    sources = {net: pwl(initial, changes, corner.vdd) for net, (initial, changes) in inputs.items()}
    return spice.render(template, header=spice.header(corner), netlists=[Path(path).resolve() for path in netlists],
                        point=point, inputs=sources, probes=probes, added=added, **extra)


def resolve(corner):
    return spice.corner(corner) if isinstance(corner, str) else corner


def read(result, name):
    """The waveforms a bench wrote, each checked."""
    data = result.data(name)
    missing = [wave for wave in ("time", *WAVES) if wave not in data]
    if missing:
        raise DesignError(f"{result.folder / name} holds no {', '.join(missing)}")
    arrays = trace(data["time"], *(data[wave] for wave in WAVES))
    return dict(zip(("time", *WAVES), arrays))


# ---- transition bench ------------------------------------------------------

TRANSITION_INPUTS = {
    "row":      (1, []),
    "row_next": (0, []),
    "column":   (0, [(plan.data, plan.column) for plan in DIRECTIONS.values()]),
    "clk":      (0, sorted(edge for plan in DIRECTIONS.values()
                           for edge in ((plan.clock_high, 1), (plan.clock_low, 0)))),
}


def transition_job(record, netlists, corner, added=0.0, probes=None, label="schematic"):
    """One transition run of a cell: (deck, folder, figures the deck prints) for spice.run."""
    corner = resolve(corner)
    text = deck("unit_cell_bench.sp.j2", record, netlists, corner, TRANSITION_INPUTS, probes or SCHEMATIC_PROBES,
                added, step=TRANSITION_STEP, stop=TRANSITION_STOP, data=TRANSITION_DATA)
    return text, spice.RUNS / "bench" / f"unit_cell_transition_{label}_{corner.name}", ()


def transition_figures(result, corner):
    """Crossing, latch delay, lowest common node and SEL edge of both directions from one run."""
    return measure_transition(read(result, TRANSITION_DATA), resolve(corner).vdd)


def measure_transition(waves, vdd):
    time = waves["time"]
    figures = {}
    for name, plan in DIRECTIONS.items():
        stop = plan.end - EDGE / 2
        clock_edge = edge_time(time, waves["clk"], vdd / 2, False, plan.clock_low - EDGE, stop)
        at, voltage = crossing(time, waves[plan.rising], waves[plan.falling], clock_edge, stop)
        sel_rising = plan.column == 1
        figures[name] = {
            "crossing_v": voltage,
            "delay_s": at - clock_edge,
            "common_v": lowest(time, waves["common"], clock_edge, stop),
            "sel_rise_s" if sel_rising else "sel_fall_s":
                transition_time(time, waves["sel"], 0.0, vdd, sel_rising, plan.data - EDGE, plan.clock_low - EDGE),
        }
    return figures


def transition(record, netlists, corner_names, probes=None, label="schematic"):
    chosen = [resolve(name) for name in corner_names]
    jobs = [transition_job(record, netlists, corner, probes=probes, label=label) for corner in chosen]
    return {corner.name: transition_figures(result, corner) for corner, result in zip(chosen, spice.run_many(jobs))}


# ---- second simulation -----------------------------------------------------

def crossing_check_job(record, netlists, corner, probes=None, label="schematic", direction="gatep_rising"):
    """The transition deck again with gear integration and a finer step, its crossing measured by ngspice."""
    corner, plan = resolve(corner), DIRECTIONS[direction]
    text = deck("unit_cell_crossing.sp.j2", record, netlists, corner, TRANSITION_INPUTS, probes or SCHEMATIC_PROBES,
                step=CHECK_STEP, stop=plan.end - EDGE / 2, after=plan.clock_low - EDGE / 2,
                rising=plan.rising, falling=plan.falling)
    return text, spice.RUNS / "bench" / f"unit_cell_crossing_{label}_{corner.name}", ("crossing_v",)


def agreement(bench_v, check_v):
    if not (math.isfinite(bench_v) and math.isfinite(check_v)):
        raise DesignError(f"a crossing comparison needs two numbers, not {bench_v} and {check_v}")
    return {"bench_v": bench_v, "check_v": check_v, "difference_v": bench_v - check_v,
            "holds": abs(bench_v - check_v) <= AGREEMENT}


# ---- closing bench ---------------------------------------------------------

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


# ---- truth bench -----------------------------------------------------------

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


# ---- all benches -----------------------------------------------------------

BENCHES    = {"transition": transition, "closing": closing, "truth": truth}
RUN_COUNTS = {"transition": 1, "closing": 2 * len(HELD) + CLOSING_RUNS * len(HELD), "truth": 1}


def netlist_sets(record, extracted=EXTRACTED):
    """The schematic always, and the extracted cell when it has been extracted."""
    sets = {"schematic": (schematic(record), SCHEMATIC_PROBES)}
    if Path(extracted).is_file():
        sets["extracted"] = ([Path(extracted).resolve()], extracted_probes(extracted))
    return sets


def measure_all(record, extracted=EXTRACTED, corner_names=None):
    names = corner_names or [corner.name for corner in spice.corners()]
    result = {"corners": names, "bounds": {}, "sets": {}}
    for name in names:
        check_cell(record, name)
        try:
            result["bounds"][name] = bounds(record, name)
        except DesignError:
            pass

    sets = netlist_sets(record, extracted)
    for label, (paths, probes) in sets.items():
        found = {"netlists": [str(path) for path in paths], "probes": probes, "seconds": {}, "runs": {}}
        for bench, run in BENCHES.items():
            start = clock.monotonic()
            found[bench] = run(record, paths, names, probes, label)
            found["seconds"][bench] = clock.monotonic() - start
            found["runs"][bench] = RUN_COUNTS[bench] * len(names)
        found["judged"] = {name: judge(found["transition"][name], result["bounds"].get(name), name) for name in names}
        result["sets"][label] = found

    paths, probes = sets["schematic"]
    start = clock.monotonic()
    checked = spice.run(*crossing_check_job(record, paths, CHECK_CORNER, probes))
    bench_v = result["sets"]["schematic"]["transition"][CHECK_CORNER]["gatep_rising"]["crossing_v"]
    result["check"] = dict(agreement(bench_v, checked.figures["crossing_v"]), corner=CHECK_CORNER,
                           seconds=clock.monotonic() - start)
    return result


def misses(result):
    found = [f"no crossing bound in the record at {name}, so the crossing and common node are not judged there"
             for name in result["corners"] if name not in result["bounds"]]
    for label, bench in result["sets"].items():
        for name, row in bench["judged"].items():
            if row["crossing_holds"] is False:
                found.append(f"{label} at {name}: crossing {row['crossing_v']:.4f} V under the bound {row['bound_v']:.4f} V")
            if row["common_holds"] is False:
                found.append(f"{label} at {name}: common node {row['common_v']:.4f} V under {row['common_min_v']:.4f} V")
            if not row["delay_holds"]:
                found.append(f"{label} at {name}: latch delay {row['delay_s'] * 1e12:.1f} ps over "
                             f"{row['delay_limit_s'] * 1e12:.0f} ps")
        for name, rows in bench["truth"].items():
            failing = [row["slot"] for row in rows if not row["holds"]]
            if failing:
                found.append(f"{label} at {name}: truth table fails in slots {failing}")
    if not result["check"]["holds"]:
        found.append(f"crossing differs from the second simulation by {result['check']['difference_v'] * 1e3:.1f} mV")
    return found


# ---- report ----------------------------------------------------------------

def picoseconds(seconds):
    return f"{seconds * 1e12:.1f}"


def yes(value):
    return "yes" if value else "no"


def report(record, result, path=REPORT):
    run = run_stamp("make bench")
    names = result["corners"]
    sets = result["sets"]
    lines = opening("Unit cell bench", "cell_bench")

    lines += ["## 1 Benches", ""]
    lines += paragraph(
        "Each bench drives one unit cell at tt, ss and ff with VDDD at the corner's supply, VSSD and VSSA at",
        "ground, OUTP and OUTN held at the corner's lowest output and VB_SRC and VB_CAS at the voltages of the",
        f"sizing step. The inputs are ideal sources whose edges ramp over {EDGE * 1e12:.0f} ps, 0 to 100 %.",
        f"The figures below come from the run {run}.")
    benched = "the schematic (unit_cell with its current_core)"
    if "extracted" in sets:
        benched += " and the extracted cell (build/extracted/unit_cell.spice)"
    else:
        benched += ". No extracted unit cell exists yet, so it is not benched"
    lines += paragraph(f"The benches ran on {benched}. The CLK edge at the cell's pin is that of the bench, and in",
                       "the matrix the clock buffer of the column strip sets it.")

    lines += ["## 2 Transition", ""]
    lines += paragraph(
        "With ROW high and ROW_NEXT low, COLUMN steps while CLK is high, and the latch writes at the next",
        "falling CLK edge, once with GATEP rising and once with GATEN rising. The latch delay runs from that",
        "edge (50 % of VDDD at the cell's CLK pin) to the crossing of GATEP and GATEN. The lowest COMMON is",
        "taken from the same edge until CLK rises again, and SEL's 10-90 % time from its own edge, rising",
        f"with GATEP and falling with GATEN. The step is fixed at {TRANSITION_STEP * 1e12:g} ps.")
    lines += paragraph("The table gives the figures of each direction.")
    lines += ["| netlist | corner | direction | crossing (V) | latch delay (ps) | lowest COMMON (V) | SEL 10-90 % (ps) |",
              "|---|---|---|---|---|---|---|"]
    for label, bench in sets.items():
        for name in names:
            for direction, row in bench["transition"][name].items():
                edge = row.get("sel_rise_s", row.get("sel_fall_s"))
                lines.append(f"| {label} | {name} | {direction.replace('_', ' ')} | {row['crossing_v']:.4f} | "
                             f"{picoseconds(row['delay_s'])} | {row['common_v']:.4f} | {picoseconds(edge)} |")
    lines.append("")

    lines += paragraph(
        "The table holds the worse direction of each figure against its bound: the crossing at least the",
        "record's least crossing, COMMON at least the lowest node that keeps the cascode saturated, and",
        f"the latch delay at most {DELAY_LIMIT['ss'] * 1e12:.0f} ps at ss, from the settling budget.")
    lines += ["| netlist | corner | least crossing (V) | bound (V) | lowest COMMON (V) | common_min (V) | "
              "longest delay (ps) | limit (ps) | holds |",
              "|---|---|---|---|---|---|---|---|---|"]
    for label, bench in sets.items():
        for name, row in bench["judged"].items():
            limit = "none" if row["delay_limit_s"] is None else picoseconds(row["delay_limit_s"])
            verdicts = (row["crossing_holds"], row["common_holds"], row["delay_holds"])
            holds = "no" if False in verdicts else "not judged" if None in verdicts else "yes"
            bound = "none" if row["bound_v"] is None else f"{row['bound_v']:.4f}"
            floor = "none" if row["common_min_v"] is None else f"{row['common_min_v']:.4f}"
            lines.append(f"| {label} | {name} | {row['crossing_v']:.4f} | {bound} | {row['common_v']:.4f} | "
                         f"{floor} | {picoseconds(row['delay_s'])} | {limit} | {holds} |")
    lines.append("")
    unjudged = [name for name in names if name not in result["bounds"]]
    if unjudged:
        lines += paragraph(
            f"The design record holds no crossing bound at {', '.join(unjudged)}, so the crossing and the",
            "common node are not judged there, and the run fails until the sizing step writes them.")

    check = result["check"]
    lines += ["## 3 Second simulation of the crossing", ""]
    lines += paragraph(
        f"At {check['corner']}, on the schematic with GATEP rising, the same deck runs again with gear",
        f"integration and a {CHECK_STEP * 1e12:g} ps step, and ngspice measures the crossing itself with .meas.",
        f"The two agree when they differ by at most {AGREEMENT * 1e3:.0f} mV.")
    lines += ["| corner | bench (V) | ngspice .meas (V) | difference (mV) | agrees |", "|---|---|---|---|---|",
              f"| {check['corner']} | {check['bench_v']:.4f} | {check['check_v']:.4f} | "
              f"{check['difference_v'] * 1e3:+.2f} | {yes(check['holds'])} |", ""]

    lines += ["## 4 Closing time", ""]
    lines += paragraph(
        "CLK rises with the latch holding one state, and COLUMN then changes to write the other. The skew is",
        "the time from the CLK edge (50 %) to the first of SEL and SELB to pass 50 %. The latch keeps its old",
        "state when its two outputs never cross and end on their old rails. A flip that recovers counts as",
        f"taking the new data. Both ends of a span of COLUMN offsets, {CLOSING_SPAN[0] * 1e9:+.1f} ns to",
        f"{CLOSING_SPAN[1] * 1e9:+.1f} ns, are run first, then {CLOSING_RUNS} bisections. The closing time is the",
        "least skew found to keep the state, and the last skew found to take the new data is beside it.")
    lines += paragraph("The table gives the closing time of each held state and the later of the two. The hold",
                       "budget takes the ff figure. A negative closing time means that a change of the data must",
                       "reach the write gates that long before the CLK edge to be taken, so the latch itself asks",
                       "for no hold time after the edge.")
    lines += ["| netlist | corner | GATEP held: keeps (ps) | takes (ps) | GATEN held: keeps (ps) | takes (ps) | "
              "closing time (ps) |",
              "|---|---|---|---|---|---|---|"]
    for label, bench in sets.items():
        for name in names:
            row = bench["closing"][name]
            lines.append(f"| {label} | {name} | {picoseconds(row['gatep_held']['closing_s'])} | "
                         f"{picoseconds(row['gatep_held']['taken_s'])} | {picoseconds(row['gaten_held']['closing_s'])} | "
                         f"{picoseconds(row['gaten_held']['taken_s'])} | {picoseconds(row['closing_s'])} |")
    lines.append("")

    lines += ["## 5 Truth table", ""]
    lines += paragraph(
        f"One transient steps through {len(truth_sequence())} slots of {TRUTH_SLOT * 1e9:g} ns: all eight",
        "combinations of ROW, ROW_NEXT and COLUMN with CLK low, then all eight with CLK high after writing a",
        "one, and again after writing a zero. At the end of each slot SEL must equal ROW and (ROW_NEXT or",
        "COLUMN) and SELB its complement. GATEP must equal SEL with CLK low and the value written before with",
        f"CLK high, and GATEN its complement. A slot lasts half a clock period at 100 MS/s. A logic one is above {HIGH * 100:.0f} % of VDDD, a zero below",
        f"{LOW * 100:.0f} %.")
    lines += paragraph("The table counts the slots that hold.")
    lines += ["| netlist | corner | slots | holding | failing slots |", "|---|---|---|---|---|"]
    for label, bench in sets.items():
        for name in names:
            rows = bench["truth"][name]
            failing = [str(row["slot"]) for row in rows if not row["holds"]]
            lines.append(f"| {label} | {name} | {len(rows)} | {len(rows) - len(failing)} | "
                         f"{', '.join(failing) or 'none'} |")
    lines.append("")

    lines += ["## 6 Run time", ""]
    lines += paragraph("The table gives the wall time of each bench over its three corners, whose runs go side by",
                       "side, one thread each.")
    lines += ["| netlist | bench | ngspice runs | wall time (s) |", "|---|---|---|---|"]
    for label, bench in sets.items():
        for name in BENCHES:
            lines.append(f"| {label} | {name} | {bench['runs'][name]} | {bench['seconds'][name]:.1f} |")
    lines += [f"| schematic | second simulation | 1 | {check['seconds']:.1f} |", ""]

    missed = misses(result)
    lines += ["## 7 Verdict", ""]
    if missed:
        lines += paragraph("The run fails:")
        lines += [f"- {item}" for item in missed] + [""]
    else:
        lines += paragraph("Every bound holds at every corner, and the truth table and the second simulation hold.")
    Path(path).write_text("\n".join(lines))
    return path


if __name__ == "__main__":
    record = design_record.load()
    result = measure_all(record)
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    RESULT.write_text(json.dumps(result, indent=2, default=str) + "\n")
    print(report(record, result))
    for label, bench in result["sets"].items():
        for name, figures in bench["transition"].items():
            for direction, row in figures.items():
                print(f"{label} {name} {direction}: crossing {row['crossing_v']:.4f} V, "
                      f"delay {picoseconds(row['delay_s'])} ps, common {row['common_v']:.4f} V")
        for name, row in bench["closing"].items():
            print(f"{label} {name}: closing time {picoseconds(row['closing_s'])} ps")
        print(f"{label}: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in bench["seconds"].items()))
    missed = misses(result)
    for item in missed:
        print(f"missed: {item}")
    sys.exit(1 if missed else 0)
