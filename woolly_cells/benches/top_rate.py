# ----------------------------------------------------------------------------
# top_rate.py: simulation rate of the extracted top
# ----------------------------------------------------------------------------

import argparse
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from woolly_cells import BUILD, DesignError, record as design_record, run_stamp, spice
from woolly_cells.benches.shared import trace, write_result
from woolly_cells.benches.top import (BITS, COUNTS, EXTRACTED, IBIAS, LOAD, PORTS, bit_waves, clock_wave,
                                      clocks_agree, count, elements, ideal, phases, ports, record_lsb, usage,
                                      windows)

RESULT    = BUILD / "bench" / "top_rate.json"
FOLDER    = spice.RUNS / "top_rate"
DATA      = "top.txt"
SWEPT     = "sweep.txt"
CORNER    = "tt"

STOP      = 20e-9
STEP      = 10e-12     # output step, which is also the largest time step
SEQUENCE  = (0, 63, 32, 31, 1, 62, 0)

# ngspice's default solver, Sparse 1.3, took 49 minutes for the top's
# operating point, where KLU took one.
OPTIONS   = "klu"

TOLERANCE = 3.0        # LSB, each read code against its ideal value
AGREEMENT = 1.0        # LSB, transient against DC sweep at each read code
CLOSENESS = 0.01       # of the reference value, for a run with other options

MARKERS    = {"loaded":     "usage after loading",
              "operating":  "usage after the operating point",
              "transient":  "usage after the transient",
              "sweep":      "usage after the sweep"}
STEPPING   = "Transient analysis time"


# ---- decks -----------------------------------------------------------------

def transient_deck(corner, netlist, sequence=SEQUENCE, stop=STOP, step=STEP, options=OPTIONS):
    return spice.render("top_rate.sp.j2", header=spice.header(corner), netlist=Path(netlist).resolve(),
                        ibias=IBIAS, clock=clock_wave(stop, corner.vdd), bits=bit_waves(sequence, stop, corner.vdd),
                        load=LOAD, ports=PORTS, options=options, markers=MARKERS, step=step, stop=stop, data=DATA)


def sweep_deck(corner, netlist, options=OPTIONS):
    return spice.render("top_sweep.sp.j2", header=spice.header(corner), netlist=Path(netlist).resolve(),
                        ibias=IBIAS, vdd=corner.vdd, bits=BITS, load=LOAD, ports=PORTS, options=options,
                        markers=MARKERS, top=2 ** BITS - 1, data=SWEPT)


# ---- run times -------------------------------------------------------------

def transient_times(log, wall, stop):
    """Load, operating point and transient seconds of one run, and its rates in s per simulated ns.

    ngspice's transient analysis time leaves out the operating point that
    the transient solves first, so it is the stepping alone.
    """
    blocks = usage(log, {name: MARKERS[name] for name in ("loaded", "operating", "transient")})
    spans, total = phases(blocks, ("loaded", "operating", "transient"))
    ratio = clocks_agree(total, wall)
    stepping = blocks["transient"].get(STEPPING)
    if not isinstance(stepping, float) or not 0 < stepping <= spans["transient"]:
        raise DesignError(f"'{STEPPING}' is {stepping}, not a time within the transient's "
                          f"{spans['transient']:.1f} s")
    nanoseconds = stop * 1e9
    tally = {key: count(blocks["transient"], key) for key in COUNTS}
    return {"wall_s": wall, "ngspice_s": total, "clock_ratio": ratio,
            "load_s": spans["loaded"], "operating_point_s": spans["operating"],
            "transient_s": spans["transient"], "stepping_s": stepping,
            "simulated_ns": nanoseconds,
            "rate_s_per_ns": stepping / nanoseconds,
            "whole_run_s_per_ns": (spans["loaded"] + spans["transient"]) / nanoseconds,
            **tally}


def sweep_times(log, wall, codes):
    blocks = usage(log, {name: MARKERS[name] for name in ("loaded", "sweep")})
    spans, total = phases(blocks, ("loaded", "sweep"))
    ratio = clocks_agree(total, wall)
    return {"wall_s": wall, "ngspice_s": total, "clock_ratio": ratio, "load_s": spans["loaded"],
            "sweep_s": spans["sweep"], "codes": codes, "per_code_s": spans["sweep"] / codes,
            "equations": count(blocks["sweep"], "equations")}


# ---- output ----------------------------------------------------------------

def reads(waves, chosen):
    """V(OUTN) - V(OUTP) at the end of each window."""
    for key in ("time", "vout"):
        if key not in waves:
            raise DesignError(f"the transient wrote no {key}")
    time_axis, vout = trace(waves["time"], waves["vout"])
    found = []
    for each in chosen:
        if each["read"] > time_axis[-1] * (1 + 1e-9) or each["read"] < time_axis[0]:
            raise DesignError(f"the run ends at {time_axis[-1]:.4e} s, before the read at {each['read']:.4e} s")
        found.append(dict(each, vout=float(np.interp(each["read"], time_axis, vout))))
    return found


def judge(values, lsb, tolerance=TOLERANCE):
    """Each read code against its ideal value, with the worst error and the codes that miss."""
    if not values:
        raise DesignError("no code was read")
    if not lsb > 0:
        raise DesignError(f"an LSB of {lsb} V")
    rows = [dict(each, ideal=ideal(each["code"], lsb), error_lsb=(each["vout"] - ideal(each["code"], lsb)) / lsb)
            for each in values]
    worst = max(rows, key=lambda row: abs(row["error_lsb"]))
    misses = [row for row in rows if not abs(row["error_lsb"]) <= tolerance]
    return {"rows": rows, "worst": worst, "misses": misses, "holds": not misses}


def sweep_values(waves, codes=2 ** BITS):
    """The swept output by code, every code there once."""
    scale = next((name for name in waves if name.endswith("sweep")), None)
    if scale is None or "vout" not in waves:
        raise DesignError("the sweep wrote no swept code or no vout")
    swept = waves[scale]
    if len(swept) != codes or not np.allclose(swept, np.arange(codes), atol=1e-6):
        raise DesignError(f"the sweep holds {len(swept)} points, not the codes 0 to {codes - 1}")
    if not np.all(np.isfinite(waves["vout"])):
        raise DesignError("the sweep holds a value that is not a finite number")
    return [float(value) for value in waves["vout"]]


def agreement(values, swept, lsb, limit=AGREEMENT):
    """Each transient read against the DC sweep at the same code, with the worst difference in LSB."""
    if not values:
        raise DesignError("no transient read to compare with the sweep")
    rows = []
    for each in values:
        if not 0 <= each["code"] < len(swept):
            raise DesignError(f"code {each['code']} is not in the sweep")
        rows.append({"code": each["code"], "read": each["read"], "transient": each["vout"],
                     "sweep": swept[each["code"]], "difference_lsb": (each["vout"] - swept[each["code"]]) / lsb})
    worst = max(rows, key=lambda row: abs(row["difference_lsb"]))
    return {"rows": rows, "worst": worst, "holds": abs(worst["difference_lsb"]) <= limit}


def closeness(values, reference, limit=CLOSENESS):
    """Each read against the reference run at the same code and time, as a fraction of the reference."""
    if len(values) != len(reference) or not values:
        raise DesignError(f"{len(values)} reads against {len(reference)} in the reference run")
    rows = []
    for each, other in zip(values, reference):
        if each["code"] != other["code"] or not np.isclose(each["read"], other["read"], rtol=0, atol=1e-15):
            raise DesignError(f"code {each['code']} at {each['read']:.4e} s against code {other['code']} "
                              f"at {other['read']:.4e} s in the reference run")
        if other["vout"] == 0:
            raise DesignError(f"the reference reads 0 V at code {other['code']}, so no fraction can be taken")
        difference = each["vout"] - other["vout"]
        rows.append({"code": each["code"], "read": each["read"], "vout": each["vout"], "reference": other["vout"],
                     "difference": difference, "fraction": difference / abs(other["vout"])})
    worst = max(rows, key=lambda row: abs(row["fraction"]))
    return {"rows": rows, "worst": worst, "holds": abs(worst["fraction"]) <= limit}


# ---- machine ---------------------------------------------------------------

def running():
    """ngspice processes on the machine, by their command name."""
    found = 0
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            found += (entry / "comm").read_text().strip() == "ngspice"
        except OSError:
            continue
    return found


def machine():
    return {"cores": sorted(os.sched_getaffinity(0)), "load_average": list(os.getloadavg()),
            "ngspice_running": running()}


# ---- runs ------------------------------------------------------------------

def timed(deck, folder):
    start = time.monotonic()
    result = spice.run(deck, folder)
    return result, time.monotonic() - start


def transient(record, netlist=EXTRACTED, label="default", options=OPTIONS, step=STEP, stop=STOP, sequence=SEQUENCE):
    """One transient of the top at tt with the clock running, its rate and the output at every read."""
    ports(netlist)
    corner = spice.corner(CORNER)
    before = machine()
    result, wall = timed(transient_deck(corner, netlist, sequence, stop, step, options), FOLDER / label)
    after = machine()
    times = transient_times(result.log, wall, stop)
    if "op_vout" not in result.figures:
        raise DesignError(f"the run in {result.folder} printed no op_vout")
    lsb = record_lsb(record, CORNER)
    values = reads(result.data(DATA), windows(sequence, stop))
    return {"label": label, "netlist": str(Path(netlist)), "options": options, "step_s": step, "stop_s": stop,
            "machine_before": before, "machine_after": after, "times": times, "lsb": lsb,
            "operating_point_vout": result.figures["op_vout"], "codes": judge(values, lsb)}


def sweep(record, netlist=EXTRACTED, label="sweep", options=OPTIONS):
    """One DC sweep of all codes at tt with CLK low, as a linearity run makes it."""
    ports(netlist)
    corner = spice.corner(CORNER)
    before = machine()
    result, wall = timed(sweep_deck(corner, netlist, options), FOLDER / label)
    values = sweep_values(result.data(SWEPT))
    lsb = record_lsb(record, CORNER)
    return {"label": label, "netlist": str(Path(netlist)), "options": options, "machine_before": before,
            "times": sweep_times(result.log, wall, len(values)), "vout": values, "lsb": lsb,
            "codes": judge([{"code": code, "vout": value} for code, value in enumerate(values)], lsb)}


# ---- command ---------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m woolly_cells.benches.top_rate",
                                     description="Time one transient and one DC sweep of the extracted top.")
    parser.add_argument("--netlist", type=Path, default=EXTRACTED)
    parser.add_argument("--label", default="default")
    parser.add_argument("--options", default=OPTIONS, help="the .option line of both decks")
    parser.add_argument("--step", type=float, default=STEP, help="tran step, also the largest time step")
    parser.add_argument("--reference", type=Path, help="result of a default run to hold the reads to")
    parser.add_argument("--no-sweep", action="store_true", help="time the transient only")
    parser.add_argument("--result", type=Path, default=RESULT)
    return parser.parse_args(argv)


def reference_reads(path):
    """Transient reads and swept values of an earlier result, to hold a run with other options to."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no reference result at {path}")
    try:
        found = json.loads(path.read_text())
        rows = found["transient"]["codes"]["rows"]
        swept = found["sweep"]["vout"] if "sweep" in found else None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DesignError(f"the reference result {path} can't be read: {error}") from error
    if not found.get("holds"):
        raise DesignError(f"the reference result {path} is a failed measurement")
    return rows, swept


def compared(result, rows, swept):
    """Transient reads, and swept values where both runs have them, against the reference run."""
    found = {"transient": closeness(result["transient"]["codes"]["rows"], rows)}
    if "sweep" in result and swept is not None:
        ours = [{"code": code, "read": 0.0, "vout": value} for code, value in enumerate(result["sweep"]["vout"])]
        theirs = [{"code": code, "read": 0.0, "vout": value} for code, value in enumerate(swept)]
        found["sweep"] = closeness(ours, theirs)
    else:
        found["sweep_skipped"] = "one of the two runs has no sweep"
    found["holds"] = all(part["holds"] for key, part in found.items() if isinstance(part, dict))
    return found


def withheld(times):
    """The times of a failed measurement, with no rate."""
    return dict(times, rate_s_per_ns=None, whole_run_s_per_ns=None)


def summary(result):
    lines = []
    if "transient" in result:
        times = result["transient"]["times"]
        lines.append(f"transient: load {times['load_s']:.1f} s, operating point {times['operating_point_s']:.1f} s, "
                     f"transient {times['transient_s']:.1f} s of which stepping {times['stepping_s']:.1f} s, "
                     f"wall {times['wall_s']:.1f} s, {times['accepted']} accepted and {times['rejected']} "
                     f"rejected time points")
        if times["rate_s_per_ns"] is None:
            lines.append("rate: none, the measurement failed")
        else:
            lines.append(f"rate: {times['rate_s_per_ns']:.2f} s per ns stepping, "
                         f"{times['whole_run_s_per_ns']:.2f} s per ns for the whole run")
        for row in result["transient"]["codes"]["rows"]:
            lines.append(f"code {row['code']:2d} read at {row['read'] * 1e9:6.2f} ns: {row['vout'] * 1e3:+9.3f} mV, "
                         f"{row['error_lsb']:+.3f} LSB from ideal")
    if "sweep" in result:
        times = result["sweep"]["times"]
        lines.append(f"sweep: load {times['load_s']:.1f} s, {times['codes']} codes in {times['sweep_s']:.1f} s, "
                     f"wall {times['wall_s']:.1f} s")
    if "agreement" in result:
        worst = result["agreement"]["worst"]
        lines.append(f"transient against sweep: worst {worst['difference_lsb']:+.3f} LSB at code {worst['code']}")
    for part in ("transient", "sweep"):
        if part in result.get("reference", {}):
            worst = result["reference"][part]["worst"]
            lines.append(f"{part} against the reference run: worst {worst['fraction'] * 100:+.3f} % "
                         f"({worst['difference'] * 1e6:+.1f} uV) at code {worst['code']}")
    return lines


def command(argv):
    if not argv:
        return "make rate"
    return "python -m woolly_cells.benches.top_rate " + " ".join(f"'{word}'" if " " in word else word for word in argv)


def measure(options, record, found, reference):
    """The runs of one call, each judged as it ends, and the reasons for which the measurement failed."""
    failed = []
    found["transient"] = transient(record, options.netlist, options.label, options.options, options.step)
    if not found["transient"]["codes"]["holds"]:
        failed.append(f"a read code is more than {TOLERANCE} LSB from its ideal value")
    if not options.no_sweep:
        found["sweep"] = sweep(record, options.netlist, f"{options.label}_sweep", options.options)
        found["agreement"] = agreement(found["transient"]["codes"]["rows"], found["sweep"]["vout"],
                                       found["transient"]["lsb"])
        if not found["sweep"]["codes"]["holds"]:
            failed.append(f"a swept code is more than {TOLERANCE} LSB from its ideal value")
        if not found["agreement"]["holds"]:
            failed.append(f"the transient and the sweep differ by more than {AGREEMENT} LSB")
    if failed:
        found["transient"]["times"] = withheld(found["transient"]["times"])
    if reference is not None:
        found["reference"] = compared(found, *reference)
        if not found["reference"]["holds"]:
            failed.append(f"a read differs from the reference run by more than {CLOSENESS * 100:.0f} %")
    return failed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    record = design_record.load()
    found = {"run": run_stamp(command(argv)), "corner": CORNER}
    try:
        reference = reference_reads(options.reference) if options.reference else None
        ports(options.netlist)
        found["elements"] = elements(options.netlist)
        failed = measure(options, record, found, reference)
    except DesignError as error:
        failed = [str(error)]
    found["failed"] = failed
    found["holds"] = not failed
    write_result(options.result, found)
    print("\n".join(summary(found)))
    for reason in failed:
        print(f"failed: {reason}")
    print(f"wrote {options.result}")
    return 0 if not failed else 1


if __name__ == "__main__":
    sys.exit(main())
