# ----------------------------------------------------------------------------
# current_core.py: current core against the tool's prediction
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from woolly_cells import BUILD, ROOT, DesignError, drawn, record as design_record, run_stamp, spice
from woolly_cells.benches.shared import corners, opening, require_netlists, write_result

EXTRACTED = BUILD / "extracted" / "current_core.spice"
SCHEMATIC = BUILD / "netlist" / "current_core.spice"
RESULT    = BUILD / "bench" / "current_core.json"
REPORT    = ROOT / "doc" / "current_core_bench.md"

CURRENT_TOLERANCE = drawn.CURRENT_TOLERANCE
RL_FACTOR         = 1.5
NETLISTS          = {"schematic": SCHEMATIC, "extracted": EXTRACTED}


def measure(record, netlist=EXTRACTED, corner_names=None, label="extracted"):
    """Unit current and output resistance of the current core at each corner's lowest output."""
    netlist = Path(netlist)
    require_netlists(netlist)
    chosen = corners(corner_names)
    jobs = []
    for corner in chosen:
        if corner.name not in record.get("corners", {}):
            raise DesignError(f"the design record has no operating point at {corner.name}")
        point = record["corners"][corner.name]
        deck = spice.render("current_core_bench.sp.j2", header=spice.header(corner), netlist=netlist, point=point)
        jobs.append((deck, spice.RUNS / "bench" / f"current_core_{label}_{corner.name}",
                     ["unit_current", "output_resistance"]))
    results = spice.run_many(jobs)
    return {corner.name: {"unit_current": result.figures["unit_current"],
                          "output_resistance": result.figures["output_resistance"]}
            for corner, result in zip(chosen, results)}


def compare(record, measured):
    """Prediction against the bench at every measured corner, and whether each holds."""
    rows = {}
    for name, figures in measured.items():
        predicted_current = record["unit_current"]
        predicted_rl = record["corners"][name]["rl"]
        if figures["unit_current"] <= 0 or figures["output_resistance"] <= 0:
            raise DesignError(f"bench at {name} gave a non-positive figure: {figures}")
        current_error = figures["unit_current"] / predicted_current - 1.0
        rl_ratio = figures["output_resistance"] / predicted_rl
        rows[name] = {
            "predicted_current": predicted_current, "measured_current": figures["unit_current"],
            "current_error": current_error,
            "current_holds": abs(current_error) <= CURRENT_TOLERANCE,
            "predicted_rl": predicted_rl, "measured_rl": figures["output_resistance"],
            "rl_ratio": rl_ratio,
            "rl_holds": 1.0 / RL_FACTOR <= rl_ratio <= RL_FACTOR,
        }
    return rows


def report(record, sets, path=REPORT):
    run = run_stamp("make bench")
    lines = opening("Current core bench", "benches.current_core")
    lines += [
        "## 1 Bench",
        "",
        "The current core sits with OUTP at the lowest output voltage of its corner, GATEP at the supply, GATEN",
        "at ground and its bias lines at the voltages of the design record, which are those of the drawn",
        "devices. An operating point gives the unit current and a small-signal analysis at 1 Hz gives the",
        "output resistance rL of the whole stack. The bench runs on the schematic (build/netlist/current_core.spice)",
        f"and on the extracted cell (build/extracted/current_core.spice). The figures below come from the run {run}.",
        "",
        "## 2 Results",
        "",
        "The table compares the bench with the tool's prediction at each corner.",
        "",
        "| netlist | corner | lowest output (V) | predicted current (uA) | measured current (uA) | error | "
        "predicted rL (Mohm) | measured rL (Mohm) | ratio |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for label, rows in sets.items():
        for name, row in rows.items():
            point = record["corners"][name]
            lines.append(f"| {label} | {name} | {point['lowest']:.3f} | {row['predicted_current'] * 1e6:.2f} | "
                         f"{row['measured_current'] * 1e6:.3f} | {row['current_error'] * 100:+.2f} % | "
                         f"{row['predicted_rl'] / 1e6:.1f} | {row['measured_rl'] / 1e6:.1f} | {row['rl_ratio']:.2f} |")
    lines += [
        "",
        f"The comparison holds when the current is within {CURRENT_TOLERANCE * 100:.0f} % of the prediction and rL",
        f"within a factor of {RL_FACTOR} of it. The test suite holds the schematic's current at every corner, and",
        "the extracted cell's current and rL at tt.",
        "",
    ]
    Path(path).write_text("\n".join(lines))
    return path


if __name__ == "__main__":
    record = design_record.load()
    sets = {label: compare(record, measure(record, netlist, label=label)) for label, netlist in NETLISTS.items()}
    write_result(RESULT, sets)
    print(report(record, sets))
    missed = [f"{label} {name}" for label, rows in sets.items() for name, row in rows.items()
              if not (row["current_holds"] and row["rl_holds"])]
    for label, rows in sets.items():
        for name, row in rows.items():
            print(f"{label} {name}: current {row['measured_current'] * 1e6:.3f} uA ({row['current_error'] * 100:+.2f} %), "
                  f"rL {row['measured_rl'] / 1e6:.1f} Mohm (ratio {row['rl_ratio']:.2f})")
    for item in missed:
        print(f"missed: {item}")
    sys.exit(1 if missed else 0)
