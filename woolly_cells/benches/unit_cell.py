# ----------------------------------------------------------------------------
# unit_cell.py: unit cell transition, closing and truth benches
# ----------------------------------------------------------------------------

import sys
import time as clock
from pathlib import Path

from woolly_cells import BUILD, ROOT, DesignError, record as design_record, run_stamp, spice
from woolly_cells.benches.shared import EDGE, HIGH, LOW, opening, paragraph, write_result, yes
from woolly_cells.benches.unit_cell_closing import CLOSING_RUNS, CLOSING_SPAN, HELD, closing
from woolly_cells.benches.unit_cell_transition import (
    AGREEMENT, CHECK_CORNER, CHECK_STEP, DELAY_LIMIT, EXTRACTED, SCHEMATIC_PROBES, TRANSITION_STEP, agreement,
    bounds, check_cell, crossing_check_job, extracted_probes, judge, schematic, transition)
from woolly_cells.benches.unit_cell_truth import TRUTH_SLOT, truth, truth_sequence

RESULT = BUILD / "bench" / "unit_cell.json"
REPORT = ROOT / "doc" / "unit_cell_bench.md"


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


def report(record, result, path=REPORT):
    run = run_stamp("make bench")
    names = result["corners"]
    sets = result["sets"]
    lines = opening("Unit cell bench", "benches.unit_cell")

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
    write_result(RESULT, result, default=str)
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
