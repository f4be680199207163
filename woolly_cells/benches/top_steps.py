# ----------------------------------------------------------------------------
# top_steps.py: largest time step of the top's transient benches
# ----------------------------------------------------------------------------

import argparse
import json
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from woolly_cells import BUILD, DesignError, record as design_record, run_stamp, spice
from woolly_cells.benches import step_figures as figures
from woolly_cells.benches.shared import pwl, trace, write_result
from woolly_cells.benches.top import (BITS, EXTRACTED, FIRST, IBIAS, LOAD, PERIOD, PORTS, bit_waves, clock_wave,
                                      elements, ports, record_lsb, rising_edges)
from woolly_cells.benches.top_rate import MARKERS, OPTIONS, machine, timed

RESULT      = BUILD / "bench" / "top_steps.json"
FOLDER      = spice.RUNS / "top_steps"
DATA        = "out.txt"
CORNER      = "tt"
JOBS        = 4        # ngspice runs at a time, each on one thread
STEPS       = (10e-12, 12.5e-12, 25e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1000e-12)

FALL        = FIRST + PERIOD / 2       # latches open on the step
STEP_STOP   = FALL + 3 * PERIOD
FINAL       = 3                        # CLK-low half period after the step that gives the final value
START_CODE  = 0
END_CODE    = 2 ** BITS - 1

RIPPLE_CODE = 32
AMPLITUDE   = 50e-3
TONE        = 10e6
SETTLING    = 100e-9
RIPPLE_STOP = SETTLING + 1 / TONE
SUPPLY      = 0.01     # of the amplitude, how far the VDDA tone may read from it

ROWS        = {"step": "settle", "ripple": "ripple_vdda"}


# ---- decks -----------------------------------------------------------------

def step_sequence(stop=STEP_STOP):
    """Code 0, then full scale from the first rising edge to the end of the run."""
    return (START_CODE,) + (END_CODE,) * len(rising_edges(stop))


def step_deck(corner, netlist, step, stop=STEP_STOP):
    return spice.render("top_step.sp.j2", header=spice.header(corner), netlist=Path(netlist).resolve(),
                        ibias=IBIAS, clock=clock_wave(stop, corner.vdd),
                        bits=bit_waves(step_sequence(stop), stop, corner.vdd), load=LOAD, ports=PORTS,
                        options=OPTIONS, markers=MARKERS, step=step, stop=stop, data=DATA)


def ripple_deck(corner, netlist, step, stop=RIPPLE_STOP):
    bits = {f"B{bit}": pwl((RIPPLE_CODE >> bit) & 1, [], corner.vdd) for bit in range(BITS)}
    return spice.render("top_ripple.sp.j2", header=spice.header(corner), netlist=Path(netlist).resolve(),
                        ibias=IBIAS, amplitude=AMPLITUDE, frequency=TONE, bits=bits, load=LOAD, ports=PORTS,
                        options=OPTIONS, markers=MARKERS, step=step, stop=stop, data=DATA)


# ---- output ----------------------------------------------------------------

def waves(path, columns):
    """Time and the named columns of one run's data file, all finite and of one length."""
    found = spice.read_data(path)
    missing = [name for name in ("time", *columns) if name not in found]
    if missing:
        raise DesignError(f"{path} holds no {', '.join(missing)}")
    return trace(found["time"], *(found[name] for name in columns))


def step_figures(time, vout, lsb, stop=STEP_STOP):
    """settle_ns from the latch opening, the final value and the output at the end of every half period."""
    reads = figures.half_period_reads(time, vout, stop)
    final = figures.final_read(reads, FALL, FINAL)
    opening = next(each for each in reads if each["phase"] == "low" and abs(each["start"] - FALL) < 1e-15)
    seconds = figures.settle(time, vout, FALL, opening["read"], final["vout"], figures.BAND * lsb)
    return {"settle_ns": seconds * 1e9, "final_v": final["vout"], "final_read_s": final["read"],
            "band_v": figures.BAND * lsb, "window_s": [FALL, opening["read"]], "half_periods": reads}


def ripple_figures(time, vout, supply, lsb, stop=RIPPLE_STOP):
    """The output's tone over the period after the settling one, with the VDDA tone that drove it."""
    driven = figures.tone(time, supply, SETTLING, stop, TONE)
    if abs(driven - AMPLITUDE) > SUPPLY * AMPLITUDE:
        raise DesignError(f"VDDA carries a tone of {driven * 1e3:.3f} mV, not {AMPLITUDE * 1e3:.0f} mV")
    return dict(figures.ripple(time, vout, SETTLING, stop, TONE, lsb), supply_amplitude_v=driven,
                window_s=[SETTLING, stop])


# ---- runs ------------------------------------------------------------------

def label(kind, step, prefix=""):
    picoseconds = f"{step * 1e12:g}".replace(".", "p")
    return f"{prefix}{kind}_{picoseconds}ps"


def simulate(kind, step, netlist, lsb, prefix=""):
    """One run of either kind at one largest step, its figures and its cost."""
    corner = spice.corner(CORNER)
    stop = STEP_STOP if kind == "step" else RIPPLE_STOP
    deck = (step_deck if kind == "step" else ripple_deck)(corner, netlist, step)
    before = machine()
    result, wall = timed(deck, FOLDER / label(kind, step, prefix))
    found = {"kind": kind, "step_s": step, "stop_s": stop, "netlist": str(netlist), "folder": str(result.folder),
             "machine_before": before, "machine_after": machine(), "costs": figures.costs(result.log, wall, stop)}
    if "op_vout" not in result.figures:
        raise DesignError(f"the run in {result.folder} printed no op_vout")
    found["operating_point_vout"] = result.figures["op_vout"]
    if kind == "step":
        time, vout = waves(result.folder / DATA, ("vout",))
        found["figures"] = step_figures(time, vout, lsb)
    else:
        time, vout, supply = waves(result.folder / DATA, ("vout", "supply"))
        found["figures"] = ripple_figures(time, vout, supply, lsb)
    return found


def jobs(kinds, steps):
    """Every run of the study, the longest first, so that the short ones fill the slots they leave."""
    chosen = [(kind, step) for kind in kinds for step in steps]
    length = {"step": STEP_STOP, "ripple": RIPPLE_STOP}
    return sorted(chosen, key=lambda job: length[job[0]] / job[1], reverse=True)


# ---- judgement -------------------------------------------------------------

def limit(kind, path=spice.LIMITS):
    """The maximum of the specification row that a kind of run stands for."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text())["spec"]
        return float(next(row["max"] for row in rows if row["name"] == ROWS[kind]))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, StopIteration) as error:
        raise DesignError(f"{path} gives no limit for the row {ROWS[kind]}: {error!r}") from error


def figure_of(run):
    """The figure that each kind of run gives for the half-step comparison.

    The ripple is compared as its peak to peak, which moves twice as far as
    its amplitude when the step changes.
    """
    if run["kind"] == "step":
        return run["figures"]["settle_ns"]
    return run["figures"]["peak_to_peak_lsb"]


def compare(runs, failed, steps):
    """Each figure at every step against the same figure at half the step, and the largest step that holds.

    A run that failed stands in the comparison as an undecided figure.
    """
    found = {}
    for kind, name in (("step", "settle_ns"), ("ripple", "ripple_lsb")):
        present = [{"step_s": step, "value": figure_of(runs[label(kind, step)]) if label(kind, step) in runs
                    else None} for step in steps]
        if not any(label(kind, step) in runs or label(kind, step) in failed for step in steps):
            continue
        rows = figures.halvings(present, limit(kind))
        found[name] = {"limit": limit(kind), "rows": rows, "largest_step_s": figures.largest_holding(rows)}
    return found


def reference_runs(path):
    """Step runs of an earlier study, by label, to hold another netlist's runs to."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no study result at {path}")
    try:
        runs = json.loads(path.read_text())["runs"]
        return {name: run["figures"]["settle_ns"] for name, run in runs.items() if run["kind"] == "step"}
    except (ValueError, KeyError, TypeError) as error:
        raise DesignError(f"the study result {path} can't be read: {error}") from error


def referred(runs, reference):
    """settle_ns of each step run against the study's run at the same step, within 2 % of the row's limit."""
    rows = {}
    for name, run in runs.items():
        if run["kind"] != "step":
            continue
        if name not in reference:
            raise DesignError(f"the study result holds no run {name} to compare with")
        rows[name] = dict(figures.against(run["figures"]["settle_ns"], reference[name], limit("step")),
                          step_s=run["step_s"])
    return rows


# ---- command ---------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m woolly_cells.benches.top_steps",
                                     description="Take settle_ns and the VDDA ripple of the extracted top at a "
                                                 "ladder of largest time steps.")
    parser.add_argument("--steps", type=float, nargs="+", default=[step * 1e12 for step in STEPS],
                        help="largest time steps in ps, each also the tran step")
    parser.add_argument("--kinds", nargs="+", choices=("step", "ripple"), default=["step", "ripple"])
    parser.add_argument("--netlist", type=Path, default=EXTRACTED)
    parser.add_argument("--prefix", default="", help="put before each run folder's name")
    parser.add_argument("--reference", type=Path, help="study result to hold each settle_ns to, step by step")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at a time, at most {JOBS}")
    parser.add_argument("--result", type=Path, default=RESULT)
    return parser.parse_args(argv)


def command(argv):
    return "python -m woolly_cells.benches.top_steps " + " ".join(argv)


def study(options, steps, lsb, found):
    """The runs side by side, each kept in the result as it ends, so that a long study can be read midway."""
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        pending = {pool.submit(simulate, kind, step, options.netlist, lsb, options.prefix): label(kind, step)
                   for kind, step in jobs(options.kinds, steps)}
        for done in as_completed(pending):
            name = pending[done]
            try:
                found["runs"][name] = done.result()
            except DesignError as error:
                found["failed"][name] = str(error)
            write_result(options.result, found)
            print(f"{name}: {'failed' if name in found['failed'] else 'done'}", flush=True)


def summary(found):
    lines = []
    for name, run in sorted(found["runs"].items(), key=lambda item: (item[1]["kind"], item[1]["step_s"])):
        cost = run["costs"]
        lines.append(f"{name}: load {cost['load_s']:.1f} s, operating point {cost['operating_point_s']:.1f} s, "
                     f"stepping {cost['stepping_s']:.1f} s over {cost['simulated_ns']:g} ns, "
                     f"{cost['rate_s_per_ns']:.2f} s per ns, {cost['timepoints']} time points, "
                     f"{cost['iterations']} iterations, fill-in {cost['fill_in']}")
        result = run["figures"]
        if run["kind"] == "step":
            lines.append(f"  settle_ns {result['settle_ns']:.4f}, final value {result['final_v'] * 1e3:+.4f} mV")
            lines += [f"  CLK {each['phase']:4s} to {each['read'] * 1e9:6.2f} ns: {each['vout'] * 1e3:+.4f} mV"
                      for each in result["half_periods"]]
        else:
            lines.append(f"  ripple {result['amplitude_v'] * 1e6:.2f} uV amplitude, "
                         f"{result['peak_to_peak_v'] * 1e6:.2f} uV peak to peak, "
                         f"{result['peak_to_peak_lsb']:.5f} LSB peak to peak")
    for name, reason in found["failed"].items():
        lines.append(f"failed: {name}: {reason}")
    for name, part in found.get("comparisons", {}).items():
        for row in part["rows"]:
            verdict = {True: "holds", False: "misses", None: "undecided"}[row["holds"]]
            difference = "none" if row["difference"] is None else f"{row['difference']:+.5f}"
            lines.append(f"{name} at {row['step_s'] * 1e12:g} ps against {row['half_step_s'] * 1e12:g} ps: "
                         f"{difference}, allowed {row['allowed']:g}, {verdict}")
        largest = part["largest_step_s"]
        if not part["rows"]:
            lines.append(f"{name}: no step has its half-step run")
        else:
            lines.append(f"{name}: largest step that holds "
                         f"{'none' if largest is None else f'{largest * 1e12:g} ps'}")
    for name, row in found.get("reference", {}).items():
        lines.append(f"{name} against the study: {row['difference']:+.5f} ns, "
                     f"{'holds' if row['holds'] else 'misses'}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    steps = [picoseconds * 1e-12 for picoseconds in options.steps]
    found = {"run": run_stamp(command(argv)), "corner": CORNER, "netlist": str(options.netlist),
             "runs": {}, "failed": {}}
    try:
        if not 1 <= options.jobs <= JOBS:
            raise DesignError(f"{options.jobs} runs at a time, where the study allows 1 to {JOBS}")
        reference = reference_runs(options.reference) if options.reference else None
        ports(options.netlist)
        found["elements"] = elements(options.netlist)
        # The study takes the record's LSB, where the benches of the rows measure theirs in the same run.
        found["lsb"] = record_lsb(design_record.load(), CORNER)
        study(options, steps, found["lsb"], found)
        found["comparisons"] = compare(found["runs"], found["failed"], steps)
        if reference is not None:
            found["reference"] = referred(found["runs"], reference)
    except DesignError as error:
        found["failed"]["study"] = str(error)
    found["holds"] = not found["failed"]
    write_result(options.result, found)
    print("\n".join(summary(found)))
    print(f"wrote {options.result}")
    return 0 if found["holds"] else 1


if __name__ == "__main__":
    sys.exit(main())
