# ----------------------------------------------------------------------------
# bias_generator.py: extracted bias generator with the current cores it feeds
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from woolly_cells import BUILD, ROOT, DesignError, decoupling, drawn, record as design_record, run_stamp, spice, tables
from woolly_cells.benches.shared import corners, opening, require_netlists, settle_time, write_result, yes

EXTRACTED = BUILD / "extracted"
RESULT    = BUILD / "bench" / "bias_generator.json"
REPORT    = ROOT / "doc" / "bias_generator_bench.md"
DEVICE    = "nfet_01v8"

COPY_TOLERANCE = 0.02     # unit current against IBIAS
DROP_TOLERANCE = 0.01     # IBIAS x RB against the resistor's own operating point
SETTLED        = 1e-3     # V, start-up end against the operating point
HYSTERESIS     = 1e-3     # V, sweep up against sweep down
RAMP           = 1e-6     # s
STARTUP_STOP   = 3e-6
STARTUP_STEP   = 2e-9
SWEEP_TOP      = 20e-6
SWEEP_STEP     = 0.5e-6

# kick bench
CLOAD      = "1p"
RISE       = (1.00e-9, 1.10e-9)
FALL       = (1.05e-9, 1.15e-9)
KICK_STOP  = 20e-9
KICK_STEP  = 5e-12
COMPARISON = decoupling.UNSHIELDED
AGREEMENT  = 1.5


def netlists(folder=EXTRACTED):
    paths = {name: (Path(folder) / f"{name}.spice").resolve() for name in ("bias_generator", "current_core", "loads")}
    require_netlists(*paths.values())
    return paths


def chosen_corners(record, names):
    found = corners(names)
    if names is not None and len(found) != len(set(names)):
        raise DesignError(f"unknown corner among {', '.join(names)}")
    for corner in found:
        if corner.name not in record.get("corners", {}):
            raise DesignError(f"the design record has no operating point at {corner.name}")
    return found


def context(record, corner, paths):
    return {"header": spice.header(corner), "corner": corner, "bias": paths["bias_generator"],
            "core": paths["current_core"], "loads": paths["loads"], "ibias": record["unit_current"],
            "lowest": record["corners"][corner.name]["lowest"], "point": record["corners"][corner.name]}


# ---- operating point -------------------------------------------------------

OPERATING = ("unit_current", "vb_cas", "vb_src", "reference_node", "ibias_room")


def operating(record, corner_names=None, paths=None, label="extracted"):
    """Operating point of the bias generator and one current core at each corner's lowest output."""
    paths = paths or netlists()
    chosen = chosen_corners(record, corner_names)
    jobs = [(spice.render("bias_operating.sp.j2", **context(record, corner, paths)),
             spice.RUNS / "bench" / f"bias_operating_{label}_{corner.name}", OPERATING) for corner in chosen]
    results = spice.run_many(jobs)
    return {corner.name: {name: result.figures[name] for name in OPERATING} for corner, result in zip(chosen, results)}


def judge_operating(record, table, corner, figures):
    """Copy error, RB drop, pin room and the reference devices' margins, each with whether it holds."""
    missing = [name for name in OPERATING if name not in figures]
    if missing:
        raise DesignError(f"the operating point at {corner} lacks {', '.join(missing)}")
    if not all(np.isfinite(figures[name]) for name in OPERATING):
        raise DesignError(f"the operating point at {corner} holds a value that is not a number: {figures}")
    source, cascode = record["devices"]["source"], record["devices"]["cascode"]
    ibias = record["unit_current"]
    a, b, middle = figures["vb_cas"], figures["vb_src"], figures["reference_node"]

    copy = figures["unit_current"] / ibias - 1.0
    drop = a - b
    low, high = record["bias"]["window_v"][corner]
    expected = ibias * record["bias"]["ohms"][corner]
    room = figures["ibias_room"]
    source_margin = middle - table.lookup("vdsat", source["l"], b, middle, 0.0)
    cascode_margin = (b - middle) - table.lookup("vdsat", cascode["l"], a - middle, b - middle, middle)
    lines = drawn.line_check(record["corners"], {corner: figures}, [corner])[corner]
    return {
        "unit_current": figures["unit_current"], "copy_error": copy,
        "copy_holds": abs(copy) <= COPY_TOLERANCE,
        "drop": drop, "window": [low, high], "drop_holds": low < drop < high,
        "drop_expected": expected, "drop_error": drop / expected - 1.0,
        "drop_agrees": abs(drop / expected - 1.0) <= DROP_TOLERANCE,
        "room": room, "room_needed": record["targets"]["pin_room"],
        "room_holds": room >= record["targets"]["pin_room"],
        "source_margin": source_margin, "cascode_margin": cascode_margin,
        "margins_hold": source_margin >= 0 and cascode_margin >= 0,
        "vb_cas": a, "vb_src": b, "reference_node": middle,
        "vb_src_error": lines["vb_src"]["difference"], "vb_cas_error": lines["vb_cas"]["difference"],
        "lines_hold": lines["holds"],
    }


# ---- start-up and sweep ----------------------------------------------------

def hysteresis(up, down):
    """Largest difference between a sweep up and the same sweep down, matched point by point."""
    (up_x, up_y), (down_x, down_y) = up, down
    order = np.argsort(down_x)
    down_x, down_y = np.asarray(down_x)[order], np.asarray(down_y)[order]
    if len(up_x) < 2 or len(up_x) != len(down_x) or not np.allclose(up_x, down_x, rtol=0, atol=1e-12):
        raise DesignError("the sweeps up and down do not cover the same points")
    if not (np.all(np.isfinite(up_y)) and np.all(np.isfinite(down_y))):
        raise DesignError("a sweep holds a value that is not a number")
    return float(np.max(np.abs(np.asarray(up_y) - down_y)))


def startup(record, corner_names=None, paths=None, label="extracted"):
    paths = paths or netlists()
    chosen = chosen_corners(record, corner_names)
    jobs = [(spice.render("bias_startup.sp.j2", ramp=RAMP, stop=STARTUP_STOP, step=STARTUP_STEP,
                          **context(record, corner, paths)),
             spice.RUNS / "bench" / f"bias_startup_{label}_{corner.name}", ()) for corner in chosen]
    traces = {}
    for corner, result in zip(chosen, spice.run_many(jobs)):
        data = result.data("startup.txt")
        time = data.get("time")
        if time is None or "v(vb_cas)" not in data or "v(vb_src)" not in data:
            raise DesignError(f"the start-up run at {corner.name} wrote no time or line voltage")
        traces[corner.name] = {"time": time, "vb_cas": data["v(vb_cas)"], "vb_src": data["v(vb_src)"]}
    return traces


def sweep(record, corner_names=None, paths=None, label="extracted"):
    paths = paths or netlists()
    chosen = chosen_corners(record, corner_names)
    jobs = [(spice.render("bias_sweep.sp.j2", top=SWEEP_TOP, increment=SWEEP_STEP, **context(record, corner, paths)),
             spice.RUNS / "bench" / f"bias_sweep_{label}_{corner.name}", ()) for corner in chosen]
    found = {}
    for corner, result in zip(chosen, spice.run_many(jobs)):
        runs = {}
        for direction in ("up", "down"):
            data = result.data(f"sweep_{direction}.txt")
            scale = next((data[name] for name in ("i-sweep", "ibias", "v-sweep") if name in data), None)
            if scale is None or "v(vb_src)" not in data or "v(vb_cas)" not in data:
                raise DesignError(f"the sweep {direction} at {corner.name} wrote no current or line voltage")
            runs[direction] = {"ibias": scale, "vb_src": data["v(vb_src)"], "vb_cas": data["v(vb_cas)"]}
        found[corner.name] = runs
    return found


def judge_startup(trace, point):
    times = {line: settle_time(trace["time"], trace[line], point[line], SETTLED) for line in ("vb_cas", "vb_src")}
    return {"settle_s": times, "settles": all(np.isfinite(value) for value in times.values())}


def judge_sweep(runs, point, ibias):
    up, down = runs["up"], runs["down"]
    spread = max(hysteresis((up["ibias"], up[line]), (down["ibias"], down[line])) for line in ("vb_cas", "vb_src"))
    rising = bool(np.all(np.diff(up["vb_src"]) > 0) and np.all(np.diff(up["vb_cas"]) > 0))
    at_bias = {line: float(np.interp(ibias, up["ibias"], up[line])) for line in ("vb_cas", "vb_src")}
    agrees = all(abs(at_bias[line] - point[line]) <= SETTLED for line in at_bias)
    return {"hysteresis_v": spread, "single": spread <= HYSTERESIS and rising and agrees,
            "rising": rising, "at_bias": at_bias, "at_zero": {line: float(up[line][0]) for line in ("vb_cas", "vb_src")}}


# ---- kick ------------------------------------------------------------------

def kick_error(real, ideal, step_time, after, units):
    """Error in LSB of V(OUTN) - V(OUTP) at a time after the step, against the run with ideal lines.

    The LSB is that of the run with ideal lines, from its output before the
    step and at its end; an output that falls is a wrong sense, not a figure.
    """
    for name, trace in (("real", real), ("ideal", ideal)):
        time, value = trace
        if len(time) < 2 or len(time) != len(value) or not np.all(np.isfinite(value)):
            raise DesignError(f"the {name} kick trace is empty or not finite")
        if not (time[0] < step_time and step_time + after < time[-1]):
            raise DesignError(f"the {name} kick trace does not cover {step_time + after:.3e} s")
    time, value = ideal
    lsb = (value[-1] - np.interp(0.5 * step_time, time, value)) / units
    if not lsb > 0:
        raise DesignError(f"the output runs the wrong way at a rising step: LSB {lsb:.3e} V")
    at = step_time + after
    return float((np.interp(at, *real) - np.interp(at, *ideal)) / lsb), float(lsb)


def kick(record, corner_names=None, paths=None, added=0.0, label="extracted"):
    """Error at SETTLE after all cores steer at once, against ideal lines at the generator's own voltages."""
    paths = paths or netlists()
    chosen = chosen_corners(record, corner_names)
    common = {"cload": CLOAD, "rise": RISE, "fall": FALL, "stop": KICK_STOP, "step": KICK_STEP,
              "units": record["units"], "added": added}
    tag = f"{label}_added" if added else label
    jobs = [(spice.render("bias_kick.sp.j2", ideal=None, **common, **context(record, corner, paths)),
             spice.RUNS / "bench" / f"bias_kick_{tag}_{corner.name}", ("line_cas", "line_src")) for corner in chosen]
    generated = spice.run_many(jobs)
    jobs = [(spice.render("bias_kick.sp.j2", ideal={"vb_cas": result.figures["line_cas"],
                                                    "vb_src": result.figures["line_src"]},
                          **common, **context(record, corner, paths)),
             spice.RUNS / "bench" / f"bias_kick_{tag}_ideal_{corner.name}", ()) for corner, result in zip(chosen, generated)]
    ideal = spice.run_many(jobs)
    step_time = 0.5 * (RISE[0] + FALL[1])
    found = {}
    for corner, real_run, ideal_run in zip(chosen, generated, ideal):
        real_data, ideal_data = real_run.data("kick.txt"), ideal_run.data("kick.txt")
        for data in (real_data, ideal_data):
            if "time" not in data or "vout" not in data:
                raise DesignError(f"the kick run at {corner.name} wrote no time or vout")
        error, lsb = kick_error((real_data["time"], real_data["vout"]), (ideal_data["time"], ideal_data["vout"]),
                                step_time, decoupling.SETTLE, record["units"])
        at = step_time + decoupling.SETTLE
        found[corner.name] = {
            "error_lsb": error, "lsb_v": lsb,
            "vb_cas_v": float(np.interp(at, real_data["time"], real_data["v(vb_cas)"]) - real_run.figures["line_cas"]),
            "vb_src_v": float(np.interp(at, real_data["time"], real_data["v(vb_src)"]) - real_run.figures["line_src"]),
        }
    return found


def predicted(record, corner, table_set, pairs, added=0.0):
    """The derivation's error at SETTLE for the drawn capacitors, with optional extra output coupling."""
    drawn = {line: record["decoupling"][line]["farads"] for line in decoupling.LINES}
    return decoupling.Lines(record, table_set[(DEVICE, corner)], corner, pairs, drawn, added).error()


def agreement(predicted_lsb, measured_lsb):
    """Whether a prediction matches a measurement within AGREEMENT, in the same sense."""
    if not (np.isfinite(predicted_lsb) and np.isfinite(measured_lsb)) or measured_lsb == 0:
        raise DesignError(f"a kick comparison needs finite, non-zero figures: {predicted_lsb}, {measured_lsb}")
    ratio = predicted_lsb / measured_lsb
    return ratio, 1.0 / AGREEMENT <= ratio <= AGREEMENT


# ---- report ----------------------------------------------------------------

def report(record, result, path=REPORT):
    run = run_stamp("make bench")
    limit = decoupling.ERROR_LIMIT
    lines = opening("Bias generator bench", "benches.bias_generator")
    lines += [
        "## 1 Benches",
        "",
        f"Every bench below runs the extracted bias generator with extracted current cores at tt, ss and ff. IBIAS is "
        f"an ideal {record['unit_current'] * 1e6:.0f} uA source from VDDA into VB_CAS. The figures come from the run {run}.",
        "",
        "## 2 Operating point",
        "",
        "One current core sits with OUTP at the lowest output of its corner and GATEP at the supply. The table gives its "
        f"current against IBIAS (limit {COPY_TOLERANCE * 100:.0f} %), the drop across RB against its window and against "
        f"IBIAS times the resistor's own value from the sizing step (within {DROP_TOLERANCE * 100:.0f} %), the room "
        "between the IBIAS pin and VDDA, and the margins of the reference source and cascode above their saturation "
        "voltages from the gm/ID tables at the measured node voltages.",
        "",
        "| corner | unit current (uA) | copy error | RB drop (V) | window (V) | IBIAS x RB (V) | IBIAS room (V) | "
        "source margin (mV) | cascode margin (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, row in result["operating"].items():
        lines.append(f"| {name} | {row['unit_current'] * 1e6:.3f} | {row['copy_error'] * 100:+.2f} % | {row['drop']:.3f} | "
                     f"{row['window'][0]:.3f} to {row['window'][1]:.3f} | {row['drop_expected']:.3f} | {row['room']:.3f} | "
                     f"{row['source_margin'] * 1e3:.0f} | {row['cascode_margin'] * 1e3:.0f} |")
    lines += [
        "",
        "The bias lines that the generator gives are those that the sizing step solved for the drawn devices when they "
        f"lie within {drawn.LINE_TOLERANCE * 1e3:.0f} mV of the record. The table gives each line and its difference.",
        "",
        "| corner | VB_SRC (V) | against the record (mV) | VB_CAS (V) | against the record (mV) | holds |",
        "|---|---|---|---|---|---|",
    ]
    for name, row in result["operating"].items():
        lines.append(f"| {name} | {row['vb_src']:.4f} | {row['vb_src_error'] * 1e3:+.2f} | {row['vb_cas']:.4f} | "
                     f"{row['vb_cas_error'] * 1e3:+.2f} | {yes(row['lines_hold'])} |")
    lines += [
        "",
        "## 3 Start-up and single operating point",
        "",
        f"VDDA, IBIAS and the core's terminals ramp from zero over {RAMP * 1e6:g} us, and the transient starts with every "
        f"node at zero. A line has settled once it stays within {SETTLED * 1e3:g} mV of the operating point. The sweep "
        f"takes IBIAS from 0 to {SWEEP_TOP * 1e6:g} uA and back in {SWEEP_STEP * 1e6:g} uA steps; a single operating "
        f"point shows as the two sweeps agreeing within {HYSTERESIS * 1e3:g} mV, both lines rising with IBIAS and the "
        "sweep meeting the operating point at the nominal IBIAS.",
        "",
        "| corner | VB_CAS settles (us) | VB_SRC settles (us) | up against down (mV) | lines at zero IBIAS (mV) | single |",
        "|---|---|---|---|---|---|",
    ]
    for name in result["operating"]:
        start, swept = result["startup"][name], result["sweep"][name]
        zero = swept["at_zero"]
        lines.append(f"| {name} | {start['settle_s']['vb_cas'] * 1e6:.2f} | {start['settle_s']['vb_src'] * 1e6:.2f} | "
                     f"{swept['hysteresis_v'] * 1e3:.3f} | {zero['vb_cas'] * 1e3:.1f}, {zero['vb_src'] * 1e3:.1f} | "
                     f"{yes(swept['single'])} |")
    comparison = result["comparison"]
    lines += [
        "",
        "## 4 Kick of a full-scale step",
        "",
        f"All {record['units']} extracted current cores steer from OUTN to OUTP at once, into the extracted loads with "
        f"{CLOAD}F on each output. The rising gate leads the falling one by {(FALL[0] - RISE[0]) * 1e12:.0f} ps, and the "
        f"step is timed from the middle of the two edges. The same deck with ideal sources on VB_CAS and VB_SRC, at the "
        "generator's own voltages, is the reference: the error is the difference of V(OUTN) - V(OUTP) between the two "
        f"runs {decoupling.SETTLE * 1e9:g} ns after the step, in the LSB of the reference run. The limit is {limit} LSB. "
        "The derivation's figure comes from woolly_cells.decoupling for the capacitors drawn.",
        "",
        "| corner | error (LSB) | derivation (LSB) | VB_CAS change (mV) | VB_SRC change (mV) |",
        "|---|---|---|---|---|",
    ]
    for name, row in result["kick"].items():
        lines.append(f"| {name} | {row['error_lsb']:+.4f} | {result['derivation'][name]:+.4f} | "
                     f"{row['vb_cas_v'] * 1e3:+.3f} | {row['vb_src_v'] * 1e3:+.3f} |")
    lines += [
        "",
        "At the design point the kick is too small for a comparison that could fail a factor of 2, so the derivation is "
        f"compared with the bench at {comparison['corner']} with {COMPARISON * 1e15:g} fF added from OUTP to VB_SRC and "
        "from OUTN to VB_CAS in every core, about the coupling that the output straps had before the VSSA shields. The "
        f"comparison holds within a factor of {AGREEMENT} in the same sense.",
        "",
        "| corner | added (fF) | bench (LSB) | derivation (LSB) | ratio | holds |",
        "|---|---|---|---|---|---|",
        f"| {comparison['corner']} | {COMPARISON * 1e15:g} | {comparison['bench_lsb']:+.3f} | "
        f"{comparison['derivation_lsb']:+.3f} | {comparison['ratio']:.2f} | {yes(comparison['holds'])} |",
        "",
    ]
    Path(path).write_text("\n".join(lines))
    return path


def measure_all(record):
    table_set = tables.ensure()
    pairs = decoupling.wiring()
    points = operating(record)
    result = {"operating": {name: judge_operating(record, table_set[(DEVICE, name)], name, figures)
                            for name, figures in points.items()}}
    traces = startup(record)
    result["startup"] = {name: judge_startup(trace, points[name]) for name, trace in traces.items()}
    swept = sweep(record)
    result["sweep"] = {name: judge_sweep(runs, points[name], record["unit_current"]) for name, runs in swept.items()}
    result["kick"] = kick(record)
    result["derivation"] = {name: predicted(record, name, table_set, pairs) for name in result["kick"]}
    corner = decoupling.SIZING_CORNER
    bench = kick(record, [corner], added=COMPARISON)[corner]["error_lsb"]
    derived = predicted(record, corner, table_set, pairs, COMPARISON)
    ratio, holds = agreement(derived, bench)
    result["comparison"] = {"corner": corner, "bench_lsb": bench, "derivation_lsb": derived, "ratio": ratio,
                            "holds": holds}
    return result


def misses(result):
    found = []
    for name, row in result["operating"].items():
        found += [f"{key} at {name}" for key in ("copy_holds", "drop_holds", "drop_agrees", "room_holds", "margins_hold",
                                                  "lines_hold")
                  if not row[key]]
    found += [f"start-up at {name}" for name, row in result["startup"].items() if not row["settles"]]
    found += [f"sweep at {name}" for name, row in result["sweep"].items() if not row["single"]]
    found += [f"kick at {name}" for name, row in result["kick"].items()
              if abs(row["error_lsb"]) > decoupling.ERROR_LIMIT]
    if not result["comparison"]["holds"]:
        found.append("derivation against the kick bench")
    return found


if __name__ == "__main__":
    record = design_record.load(sys.argv[1] if len(sys.argv) > 1 else decoupling.RECORD)
    result = measure_all(record)
    write_result(RESULT, result, default=float)
    print(report(record, result))
    missed = misses(result)
    for item in missed:
        print(f"missed: {item}")
    sys.exit(1 if missed else 0)
