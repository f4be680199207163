# ----------------------------------------------------------------------------
# loads.py: extracted output loads at every corner, and their mismatch
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

from woolly_cells import BUILD, ROOT, DesignError, record as design_record, run_stamp, spice
from woolly_cells.benches.shared import corners, largest, opening, paragraph, require_netlists, write_result, yes

EXTRACTED = BUILD / "extracted" / "loads.spice"
RESULT    = BUILD / "bench" / "loads.json"
REPORT    = ROOT / "doc" / "loads_bench.md"

TOLERANCE       = 0.01
NETS            = ("outp", "outn")
MISMATCH_CORNER = "tt"
SEEDS           = tuple(range(1, 41))
KIT_TERMS       = {"body": "sw_mm_sky130_fd_pr__res_high_po", "head": "sw_mm_sky130_fd_pr__res_generic_po_head"}


# ---- bench -----------------------------------------------------------------

def full_scale(record, name):
    """Full-scale current of one output and the drop it makes on the record's load at a corner."""
    ohms = record["load"].get("ohms", {})
    if name not in ohms:
        raise DesignError(f"the design record has no load value at {name}")
    current = record["units"] * record["unit_current"]
    return current, current * ohms[name]


def deck(record, corner, netlist, seed=None):
    _, swing = full_scale(record, corner.name)
    return spice.render("loads_bench.sp.j2", header=spice.header(corner, seed), netlist=netlist, swing=swing)


def resistances(figures, where):
    """The two loads' ohms from one run's figures; each must be a positive number."""
    found = {}
    for net in NETS:
        value = figures.get(f"r_{net}")
        if value is None:
            raise DesignError(f"{where} printed no r_{net}")
        if not math.isfinite(value) or value <= 0:
            raise DesignError(f"{where} gave r_{net} = {value}, not a positive resistance")
        found[net] = value
    return found


def measure(record, netlist=EXTRACTED, corner_names=None, seeds=SEEDS, label="extracted"):
    """Both loads at each corner's full-scale drop, and at tt for each mismatch seed."""
    netlist = Path(netlist)
    require_netlists(netlist)
    chosen = corners(corner_names)
    folder = spice.RUNS / "bench"
    expect = [f"r_{net}" for net in NETS]
    jobs = [(deck(record, corner, netlist), folder / f"loads_{label}_{corner.name}", expect) for corner in chosen]

    if seeds:
        if len(set(seeds)) != len(seeds):
            raise DesignError(f"mismatch runs need a different seed each, not {list(seeds)}")
        typical = spice.corner(MISMATCH_CORNER)
        jobs += [(deck(record, typical, netlist, seed), folder / f"loads_{label}_{typical.name}_seed{seed}", expect)
                 for seed in seeds]

    results = spice.run_many(jobs)
    found = [resistances(result.figures, result.folder) for result in results]
    return {"corners": {corner.name: loads for corner, loads in zip(chosen, found)},
            "samples": [dict(seed=seed, **loads) for seed, loads in zip(seeds, found[len(chosen):])]}


# ---- comparison ------------------------------------------------------------

def compare(record, measured):
    """Each load against the record's value at every measured corner, and whether it holds."""
    rows = {}
    for name, loads in measured.items():
        current, swing = full_scale(record, name)
        expected = record["load"]["ohms"][name]
        row = {"full_scale_current": current, "swing": swing, "record_ohms": expected}
        for net in NETS:
            error = loads[net] / expected - 1.0
            row[net] = {"ohms": loads[net], "error": error, "holds": abs(error) <= TOLERANCE}
        row["holds"] = all(row[net]["holds"] for net in NETS)
        rows[name] = row
    return rows


# ---- mismatch --------------------------------------------------------------

def pair_effect(rp, rn, units):
    """Gain error and mid-scale offset of V(OUTN) - V(OUTP) in end-point LSB, from the two loads."""
    gain = units * (rp - rn) / (rp + rn)
    return {"gain_error_lsb": gain, "offset_lsb": gain / 2}


def statistics(samples, units):
    """Each sample's effect on the output, and the largest, mean and sigma over all samples."""
    if len(samples) < 2:
        raise DesignError(f"a sigma needs at least two mismatch samples, not {len(samples)}")
    rows = [dict(sample, **pair_effect(sample["outp"], sample["outn"], units)) for sample in samples]
    summary = {}
    for key in ("gain_error_lsb", "offset_lsb"):
        values = np.array([row[key] for row in rows])
        summary[key] = {"largest": largest(values.tolist()), "mean": float(values.mean()),
                        "sigma": float(values.std(ddof=1))}
    loads = np.array([[row[net] for net in NETS] for row in rows])
    return {"samples": rows, "summary": summary, "varied": bool(np.all(np.ptp(loads, axis=0) > 0))}


def kit_terms(corner):
    """The mismatch switch of the corner's _mm section and the res_high_po mismatch coefficients in it."""
    lines = spice.model_lines(corner, mismatch=True)
    switch = next((line.split("=")[1].strip() for line in lines
                   if re.match(r"\.param\s+MC_MM_SWITCH\s*=", line, re.I)), None)
    terms = {"switch": float(switch) if switch is not None else None}
    globals_file = next((Path(line.split()[1]) for line in lines
                         if line.startswith(".include") and line.endswith("models_global.spice")), None)
    text = globals_file.read_text() if globals_file and globals_file.is_file() else ""
    for key, name in KIT_TERMS.items():
        found = re.search(rf"^\+?\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        terms[key] = float(found[1]) if found else None
    return terms


# ---- report ----------------------------------------------------------------

def percent(error):
    # Adding zero turns a rounded -0.0 into 0.0, which prints without a sign flip.
    return f"{round(error * 100, 3) + 0.0:+.3f} %"


def report(record, rows, mismatch, terms, path=REPORT):
    run = run_stamp("make bench")
    load = record["load"]
    units = record["units"]
    lines = opening("Loads bench", "benches.loads")

    lines += ["## 1 Bench", ""]
    lines += paragraph(
        f"Each output of dac6 has one load to VDDA, {load['segments']} segments of {load['model']}",
        f"(W = {load['w']} um, L = {load['l']} um) in parallel. The extracted loads cell sits with VDDA at the",
        "corner's supply, VSSA at ground and each output held by a voltage source at VDDA less the full-scale",
        f"swing of that corner: {units} unit currents of {record['unit_current'] * 1e6:.0f} uA times the record's",
        "load value. Each load thus carries the full-scale current, and an operating point gives its resistance",
        f"as its drop over its current. The figures below come from the run {run}.")
    lines += paragraph(
        "The extraction counts capacitance only, so the resistance of the wires between the pins and the",
        "segments is not in these figures.")

    lines += ["## 2 Corners", ""]
    lines += paragraph("The table compares each extracted load with the record's value of one load at the same corner.")
    lines += [
        "| corner | VDDA (V) | full-scale current (uA) | swing (V) | record (ohm) | OUTP (ohm) | error | "
        "OUTN (ohm) | error | holds |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    supplies = {corner.name: corner.vdd for corner in spice.corners()}
    for name, row in rows.items():
        lines.append(f"| {name} | {supplies[name]:.2f} | {row['full_scale_current'] * 1e6:.0f} | {row['swing']:.4f} | "
                     f"{row['record_ohms']:.2f} | {row['outp']['ohms']:.2f} | {percent(row['outp']['error'])} | "
                     f"{row['outn']['ohms']:.2f} | {percent(row['outn']['error'])} | "
                     f"{yes(row['holds'])} |")
    lines.append("")
    lines += paragraph(f"A load holds when it is within {TOLERANCE * 100:.0f} % of the record.",
                       "The test suite makes the same comparison at tt.")

    lines += [f"## 3 Mismatch at {MISMATCH_CORNER}", ""]
    lines += mismatch_text(mismatch, terms, units)
    Path(path).write_text("\n".join(lines))
    return path


def mismatch_text(mismatch, terms, units):
    count = len(mismatch["samples"])
    seeds = [row["seed"] for row in mismatch["samples"]]
    lines = paragraph(
        f"With k of the N = {units} unit currents I steered to OUTP, V(OUTP) = VDDA - k I RP and",
        "V(OUTN) = VDDA - (N - k) I RN, so V(OUTN) - V(OUTP) = k I (RP + RN) - N I RN. The output is a",
        "straight line in k, so a mismatch between the loads adds gain and offset error but no INL. Its end",
        "points are -N I RN at code 0 and N I RP at code N, so the end-point LSB is I (RP + RN). The two",
        "single-ended full scales, N I RP and N I RN, differ by N (RP - RN) / (RP + RN) LSB, the gain error.",
        "At the mid-scale point k = N / 2 the output is (N / 2) I (RP - RN), an offset of half the gain error.",
        "Both are positive when RP is the larger load.")

    if terms["switch"] and terms["body"] and terms["head"]:
        finding = [
            f"The kit's {MISMATCH_CORNER}_mm section sets MC_MM_SWITCH = {terms['switch']:g}, and its res_high_po",
            f"model scales each segment's body sheet resistance by a Gaussian term of {terms['body'] * 100:.2f} %",
            f"/ sqrt(W L) and its head resistance by one of {terms['head'] * 100:.2f} % / sqrt(W), W and L in um,",
            "each drawn per instance."]
    else:
        finding = [
            f"The kit's {MISMATCH_CORNER}_mm section does not switch on a mismatch term of res_high_po",
            f"(MC_MM_SWITCH {terms['switch']}, body coefficient {terms['body']}, head coefficient {terms['head']})."]
    if mismatch["varied"]:
        finding.append(f"The {count} samples confirm it: the loads vary from seed to seed and between OUTP and OUTN.")
    else:
        finding += [
            f"Every one of the {count} samples gives the same loads: the kit's mismatch section does not vary",
            "res_high_po in this run, so the sigma of zero below is a finding about the kit, not a pass."]
    lines += paragraph(*finding)

    lines += paragraph(
        f"The table gives the statistics over the {count} samples, seeds {seeds[0]} to {seeds[-1]} with one",
        "mismatch sample each. Sigma is the sample standard deviation.")
    lines += [
        "| figure | largest magnitude (LSB) | mean (LSB) | sigma (LSB) |",
        "|---|---|---|---|",
    ]
    names = {"gain_error_lsb": "gain error", "offset_lsb": "offset at mid scale"}
    for key, name in names.items():
        figures = mismatch["summary"][key]
        lines.append(f"| {name} | {figures['largest']:+.4f} | {figures['mean']:+.4f} | {figures['sigma']:.4f} |")
    lines.append("")

    lines += paragraph("Each sample's loads and their effect on V(OUTN) - V(OUTP) are listed below.")
    lines += [
        "| seed | RP (ohm) | RN (ohm) | RP - RN (ohm) | gain error (LSB) | offset (LSB) |",
        "|---|---|---|---|---|---|",
    ]
    for row in mismatch["samples"]:
        lines.append(f"| {row['seed']} | {row['outp']:.3f} | {row['outn']:.3f} | {row['outp'] - row['outn']:+.3f} | "
                     f"{row['gain_error_lsb']:+.4f} | {row['offset_lsb']:+.4f} |")
    lines.append("")
    return lines


if __name__ == "__main__":
    record = design_record.load()
    measured = measure(record)
    rows = compare(record, measured["corners"])
    mismatch = statistics(measured["samples"], record["units"])
    terms = kit_terms(spice.corner(MISMATCH_CORNER))
    write_result(RESULT, {"corners": rows, "mismatch": mismatch, "kit": terms})
    print(report(record, rows, mismatch, terms))

    for name, row in rows.items():
        print(f"{name}: record {row['record_ohms']:.2f} ohm, "
              + ", ".join(f"{net.upper()} {row[net]['ohms']:.2f} ohm ({percent(row[net]['error'])})" for net in NETS))
    for row in mismatch["samples"]:
        print(f"seed {row['seed']}: gain error {row['gain_error_lsb']:+.4f} LSB, offset {row['offset_lsb']:+.4f} LSB")
    for key, figures in mismatch["summary"].items():
        print(f"{key}: largest {figures['largest']:+.4f}, mean {figures['mean']:+.4f}, sigma {figures['sigma']:.4f}")
    if not mismatch["varied"]:
        print(f"the kit's mismatch section does not vary {record['load']['model']}: every sample gives the same loads")

    missed = [name for name, row in rows.items() if not row["holds"]]
    sys.exit(1 if missed or not mismatch["varied"] else 0)
