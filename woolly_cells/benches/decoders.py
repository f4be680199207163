# ----------------------------------------------------------------------------
# decoders.py: bench report of the decoder strips
# ----------------------------------------------------------------------------

import json
import sys
import time as clock

from woolly_cells import BUILD, ROOT, DesignError, decoders, record as design_record, run_stamp, spice
from woolly_cells.benches.decoder_strip import (
    AGREEMENT, SLOT, codes, compared_nodes, figures, hold_margin, internal_nodes, job, prediction_misses, schematic,
    setup_margin)
from woolly_cells.benches.shared import EDGE, HIGH, LOW, opening, paragraph, write_result, yes

RESULT    = BUILD / "bench" / "decoders.json"
REPORT    = ROOT / "doc" / "decoder_bench.md"
CELL      = BUILD / "bench" / "unit_cell.json"
SIDES     = ("row", "column")


def extracted(side):
    return BUILD / "extracted" / f"{side}_decoder.spice"


def closing_times(path=CELL):
    """Closing time of the extracted unit cell's latch at each corner, from its bench."""
    if not path.is_file():
        raise DesignError(f"no unit cell bench at {path}; run make bench")
    try:
        cell = json.loads(path.read_text())
        return {name: row["closing_s"] for name, row in cell["sets"]["extracted"]["closing"].items()}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DesignError(f"the unit cell bench at {path} holds no extracted closing times: {error}") from error


def measure(record):
    """Both strips, schematic and extracted, at every corner with their compared nodes probed."""
    strips = record["decoders"]
    corners = spice.corners()
    sets = {"schematic": {side: schematic(record, side, spice.RUNS / "bench" / "decoders" / "netlist")
                          for side in SIDES},
            "extracted": {side: extracted(side).resolve() for side in SIDES}}
    missing = [str(path) for path in sets["extracted"].values() if not path.is_file()]
    if missing:
        raise DesignError(f"no extracted strip at {', '.join(missing)}; run make extract")
    predictions = {"schematic": {side: strips[side]["predicted"] for side in SIDES},
                   "extracted": decoders.extracted_prediction(record, sets["extracted"], corners)}
    jobs, plan = [], []
    for label, paths in sets.items():
        # The extracted strips carry their own wiring, so their lines take the load beyond them.
        chosen = strips["loads"] if label == "schematic" else strips["beyond"]
        for side in SIDES:
            for corner in corners:
                loads = {"line": chosen[corner.name][side], "clock": chosen[corner.name]["clock"]}
                jobs.append(job(strips[side], paths[side], corner, loads,
                                spice.RUNS / "bench" / "decoders" / label / side, internal_nodes(strips[side])))
                plan.append((label, side, corner))
    start = clock.monotonic()
    results = spice.run_many(jobs)
    seconds = clock.monotonic() - start
    found = {label: {side: {} for side in SIDES} for label in sets}
    for (label, side, corner), result in zip(plan, results):
        row = figures(result, strips[side], corner, internal_nodes(strips[side]))
        predicted = predictions[label][side]
        row["misses"] = prediction_misses(predicted, strips[side], row, corner.name)
        row["ratios"] = [predicted[node][corner.name][key] / row["edges"][node][key]
                         for node in compared_nodes(strips[side]) for key in ("rise_s", "fall_s")]
        found[label][side][corner.name] = row
    return {"corners": [corner.name for corner in corners], "sets": found, "runs": len(jobs), "seconds": seconds,
            "closing": closing_times()}


def judged(result):
    """Hold at the fast corner and setup at the slow one, and the insertion limit, for each netlist."""
    rows = {}
    for label, sides in result["sets"].items():
        fast, slow = decoders.FAST, decoders.SLOW
        shortest = min(sides[side][fast]["shortest_s"] for side in SIDES)
        insertion = sides["column"][fast]["insertion_s"]
        setup = abs(result["closing"][slow])
        rows[label] = {
            "hold_s":      hold_margin(shortest, insertion, result["closing"][fast]),
            "setup_s":     min(setup_margin(sides[side][slow]["longest_s"], setup) for side in SIDES),
            "insertion_s": sides["column"][slow]["insertion_s"]}
    return rows


def misses(result):
    found = []
    for label, sides in result["sets"].items():
        for side in SIDES:
            for name, row in sides[side].items():
                if row["wrong"]:
                    found.append(f"{label} {side} strip at {name}: wrong lines at codes "
                                 f"{[each['code'] for each in row['wrong']]}")
    for label, row in judged(result).items():
        if row["hold_s"] <= 0:
            found.append(f"{label}: hold margin {row['hold_s'] * 1e12:.0f} ps at {decoders.FAST}")
        if row["setup_s"] <= 0:
            found.append(f"{label}: setup margin {row['setup_s'] * 1e12:.0f} ps at {decoders.SLOW}")
        if row["insertion_s"] > decoders.INSERTION_MAX:
            found.append(f"{label}: clock insertion {row['insertion_s'] * 1e12:.0f} ps at {decoders.SLOW}")
    return found


def edge_misses(result):
    return [f"extracted {side} strip at {name}: {each['node']} {each['edge'].split('_')[0]} predicted "
            f"{each['ratio']:.2f} times the run"
            for side in SIDES for name, row in result["sets"]["extracted"][side].items() for each in row["misses"]]


# ---- report ----------------------------------------------------------------

def picoseconds(seconds):
    return f"{seconds * 1e12:.0f}"


def report(record, result, path=REPORT):
    run = run_stamp("make bench")
    strips = record["decoders"]
    lines = opening("Decoder strip bench", "benches.decoders")

    lines += ["## 1 Bench", ""]
    lines += paragraph(
        "Each run drives one strip at tt, ss and ff with VDDD at the corner's supply and VSSD and VSSA at",
        f"ground. The B inputs step through the codes {', '.join(str(code) for code in codes(3))} in slots of",
        f"{SLOT * 1e9:g} ns, half a clock period at 100 MS/s, with edges of {EDGE * 1e12:.0f} ps. On the column",
        "strip CLK rises with every odd change of the code and falls with every even one. Every line and",
        "CLK_LATCH carry the record's load of the matrix as one capacitor, which the sizing datasheet",
        "(section 12) gives. An extracted strip carries its own wiring, so its row lines take that load less",
        f"the estimated wire inside the strip. The figures come from the run {run}.")
    lines += paragraph("The runs cover the schematic strips and the extracted ones (build/extracted/row_decoder.spice",
                       "and build/extracted/column_decoder.spice), whose wiring inside the strip is extracted.")

    lines += ["## 2 Truth", ""]
    lines += paragraph(f"At the end of each slot every line must read the thermometer value of the code, a one above",
                       f"{HIGH * 100:.0f} % of VDDD and a zero below {LOW * 100:.0f} %. The table counts the codes that read wrong.")
    lines += ["| netlist | strip | corner | codes | wrong |", "|---|---|---|---|---|"]
    for label, sides in result["sets"].items():
        for side in SIDES:
            for name, row in sides[side].items():
                lines.append(f"| {label} | {side} | {name} | {len(codes(len(strips[side]['bits'])))} | "
                             f"{len(row['wrong'])} |")
    lines.append("")

    lines += ["## 3 Paths and clock", ""]
    lines += paragraph(
        "A path runs from the 50 % point of a B change to the 50 % point of a line that it changes, at the",
        "line's pin. The table gives the shortest and longest paths of each strip and the insertion delay of",
        "the clock buffer, CLK to CLK_LATCH at 50 %, the longer of its two senses.")
    lines += ["| netlist | corner | row shortest (ps) | row longest (ps) | column shortest (ps) | "
              "column longest (ps) | clock insertion (ps) |", "|---|---|---|---|---|---|---|"]
    for label, sides in result["sets"].items():
        for name in result["corners"]:
            row, column = sides["row"][name], sides["column"][name]
            lines.append(f"| {label} | {name} | {picoseconds(row['shortest_s'])} | {picoseconds(row['longest_s'])} | "
                         f"{picoseconds(column['shortest_s'])} | {picoseconds(column['longest_s'])} | "
                         f"{picoseconds(column['insertion_s'])} |")
    lines.append("")
    closing = result["closing"]
    lines += paragraph(
        f"The latch closing time of the extracted unit cell, from its bench report, is",
        f"{picoseconds(closing[decoders.FAST])} ps at {decoders.FAST} and {picoseconds(closing[decoders.SLOW])} ps",
        f"at {decoders.SLOW}. The hold margin is the shortest path of both strips at {decoders.FAST} less the",
        "insertion delay and the closing time, with no credit for a negative closing time. The setup margin is",
        f"the {SLOT * 1e9:g} ns half period less the longest path and the latch's write window at {decoders.SLOW},",
        "taken as the magnitude of its closing time there. The table gives both with the insertion delay",
        f"against its {decoders.INSERTION_MAX * 1e12:.0f} ps limit at {decoders.SLOW}.")
    lines += ["| netlist | hold margin (ps) | setup margin (ps) | insertion at "
              f"{decoders.SLOW} (ps) | holds |", "|---|---|---|---|---|"]
    for label, row in judged(result).items():
        holds = row["hold_s"] > 0 and row["setup_s"] > 0 and row["insertion_s"] <= decoders.INSERTION_MAX
        lines.append(f"| {label} | {picoseconds(row['hold_s'])} | {picoseconds(row['setup_s'])} | "
                     f"{picoseconds(row['insertion_s'])} | {yes(holds)} |")
    lines.append("")

    lines += ["## 4 Edges against their prediction", ""]
    lines += paragraph(
        "Each decoder output, line driver and clock stage has a predicted 10-90 % rise and fall (sizing",
        "datasheet, section 14). The run takes the longest of each over the codes. The schematic strips are",
        "held to the prediction made before layout, with its estimate of the wire on each node, and the",
        "extracted strips to the one made from their extracted wiring. The table gives, for each strip and",
        f"corner, the range of predicted over measured and the edges outside {AGREEMENT * 100:.0f} %. The",
        "schematic strips carry no wire and no drain areas, so the estimate before layout runs long there.")
    lines += ["| netlist | strip | corner | edges | least ratio | greatest ratio | outside |",
              "|---|---|---|---|---|---|---|"]
    for label, sides in result["sets"].items():
        for side in SIDES:
            for name, row in sides[side].items():
                lines.append(f"| {label} | {side} | {name} | {len(row['ratios'])} | {min(row['ratios']):.2f} | "
                             f"{max(row['ratios']):.2f} | {len(row['misses'])} |")
    lines.append("")
    outside = edge_misses(result)
    if outside:
        lines += paragraph("The edges of the extracted strips outside the agreement are:")
        lines += [f"- {item}" for item in outside] + [""]

    lines += ["## 5 Run time", ""]
    lines += paragraph(f"The {result['runs']} runs went side by side, one thread each, in {result['seconds']:.0f} s",
                       "of wall time.")

    lines += ["## 6 Verdict", ""]
    missed = misses(result)
    if missed:
        lines += paragraph("The run fails:")
        lines += [f"- {item}" for item in missed] + [""]
    else:
        lines += paragraph("Both strips read every code at every corner, and the hold, setup and insertion limits",
                           "hold on the schematic and on the extracted strips.")
    path.write_text("\n".join(lines))
    return path


if __name__ == "__main__":
    record = design_record.load(decoders.RECORD)
    result = measure(record)
    write_result(RESULT, result, default=str)
    print(report(record, result))
    for item in misses(result) + edge_misses(result):
        print(f"missed: {item}")
    sys.exit(1 if misses(result) else 0)
