# ----------------------------------------------------------------------------
# unit_cell_transition.py: unit cell decks, probes and transition bench
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from woolly_cells import BUILD, DesignError, netlist, record as design_record, spice
from woolly_cells.benches.shared import EDGE, crossing, edge_time, lowest, pwl, trace, transition_time

EXTRACTED = BUILD / "extracted" / "unit_cell.spice"
SCHEMATIC = spice.RUNS / "bench" / "unit_cell_schematic"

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

DELAY_LIMIT  = {"ss": 0.4e-9}
AGREEMENT    = 0.010       # V, crossing against ngspice's own measurement
CHECK_CORNER = "tt"

# transition bench
TRANSITION_STEP = 1e-12
TRANSITION_STOP = 9.5e-9
TRANSITION_DATA = "transition.txt"

# second simulation of the crossing
CHECK_STEP = 0.25e-12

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
