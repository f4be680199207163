# ----------------------------------------------------------------------------
# linearity.py: DNL and INL of the top from one DC sweep
# ----------------------------------------------------------------------------

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from woolly_cells import DesignError, dc_copy, record as design_record, spice
from woolly_cells.benches.top import CELL, IBIAS, phases, usage

DATA      = "sweep.txt"
COPY      = "dc_copy.spice"
FOLDER    = "sweep"
GUARD     = 0.05       # full scale against the corner's expected value
# Set gmin to ten times ngspice's default. At ff and -40 C the stacks of the
# decoders hold nodes that only leakage ties, and at 1e-12 S half the codes
# fall back to gmin stepping. It moves the output by less than 0.5 uV.
OPTIONS   = "klu noopiter gmin=1e-11"

# Run the sweep under ngbehavior=spe, not signoff's hsa. Under hs, ngspice-45
# solves every point of a DC sweep from scratch, and spe keeps the trimming of
# unused binned models that makes hs load the kit in 10 s instead of 85 s.
INIT      = spice.SPICEINIT.replace("set ngbehavior=hsa", "set ngbehavior=spe")

MARKERS   = {"loaded": "usage after loading",
             "sweep":  "usage after the sweep"}
FALLBACK  = "Starting dynamic gmin stepping"
PROGRESS  = re.compile(r"Reference value\s*:\s*(\S+)")
SETTINGS  = ("NETLIST", "HEADER", "DIR", "CORNER")


# ---- inputs ----------------------------------------------------------------

def settings(environment=None):
    """What signoff tells the command, each setting present."""
    environment = os.environ if environment is None else environment
    missing = [f"SIGNOFF_{name}" for name in SETTINGS if not environment.get(f"SIGNOFF_{name}")]
    if missing:
        raise DesignError(f"the command runs under signoff, which sets {', '.join(missing)}")
    found = {name.lower(): environment[f"SIGNOFF_{name}"] for name in SETTINGS}
    for name in ("netlist", "header"):
        if not Path(found[name]).is_file():
            raise DesignError(f"no file at SIGNOFF_{name.upper()}, {found[name]}")
    found["seed"] = environment.get("SIGNOFF_SEED", "")
    return found


def bits(record):
    return record["segmentation"]["row_bits"] + record["segmentation"]["column_bits"]


def expected_full_scale(record, corner, load_current):
    """V(top) - V(0) of every unit current of the run through the corner's load, on both outputs.

    The current is the one VDDA gives the loads in the same run, so that a
    mismatch sample's own bias sets its expected full scale.
    """
    ohms = record["load"]["ohms"].get(corner)
    if ohms is None:
        raise DesignError(f"the design record has no load value at {corner}")
    if not load_current > 0:
        raise DesignError(f"a load current of {load_current} A")
    return 2 * load_current * ohms


def ports(netlist, count):
    """The top's ports, which must name every bit that the record sizes."""
    wanted = {f"B{bit}" for bit in range(count)} | {"CLK", "IBIAS", "OUTP", "OUTN", "VDDA", "VSSA", "VDDD", "VSSD"}
    found = [port.upper() for port in netlist.ports]
    if netlist.name.lower() != CELL or set(found) != wanted or len(found) != len(wanted):
        raise DesignError(f"{netlist.path}: {netlist.name} has ports {' '.join(found)}, "
                          f"not the {len(wanted)} of a {count}-bit {CELL}")
    return found


# ---- deck ------------------------------------------------------------------

def deck(header, netlist, names, count, options=OPTIONS, step=1):
    return spice.render("linearity.sp.j2", header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                        ibias=IBIAS, bits=count, ports=names, cell=CELL, options=options, markers=MARKERS,
                        top=2 ** count - 1, step=step, data=DATA)


# ---- reading ---------------------------------------------------------------

def sweep_values(waves, codes):
    """V(OUTN) - V(OUTP) and the load current by code, every code there once and in order."""
    scale = next((name for name in waves if name.endswith("sweep")), None)
    if scale is None or "vout" not in waves or "iload" not in waves:
        raise DesignError("the sweep wrote no swept code, no vout or no iload")
    swept = np.asarray(waves[scale], float)
    vout, iload = np.asarray(waves["vout"], float), np.asarray(waves["iload"], float)
    if len(swept) != codes or not np.allclose(swept, np.arange(codes), rtol=0, atol=1e-6):
        raise DesignError(f"the sweep holds {len(swept)} points, not the codes 0 to {codes - 1}")
    if not (np.all(np.isfinite(vout)) and np.all(np.isfinite(iload))):
        raise DesignError("the sweep holds a value that is not a finite number")
    return vout, iload


def fallbacks(log, codes):
    """Codes, the first aside, whose point fell back to a full operating point.

    ngspice prints a point's progress line once it is solved, so a note
    belongs to the point after the last progress line before it. The first
    point always starts from nothing and is not counted.
    """
    point, found, seen = 0, [], []
    for line in log.replace("\r", "\n").splitlines():
        progress = PROGRESS.search(line)
        if progress:
            try:
                value = float(progress[1])
            except ValueError as error:
                raise DesignError(f"a progress line that can't be read: '{line.strip()[:60]}'") from error
            seen.append(value)
            point = len(seen)
        elif FALLBACK in line and point > 0:
            found.append(point)
    if len(seen) != codes or not np.allclose(seen, np.arange(codes), rtol=0, atol=1e-6):
        raise DesignError(f"the log shows progress at {len(seen)} points, not at the codes 0 to {codes - 1}")
    return sorted(set(found))


# ---- figures ---------------------------------------------------------------

def largest(values):
    """Index and value of the entry of largest magnitude."""
    values = np.asarray(values, float)
    if not values.size:
        raise DesignError("no values to pick the largest from")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def linearity(vout, expected):
    """End-point LSB, DNL and INL of one sweep, held to the corner's full scale.

    A step that goes the wrong way is a DNL below -1 LSB. Only a full scale
    of the wrong sense, or one more than GUARD from the expected value, fails
    here: a latch state chosen by the solver shows as either.
    """
    vout = np.asarray(vout, float)
    if vout.size < 3 or not np.all(np.isfinite(vout)):
        raise DesignError(f"a sweep of {vout.size} finite points gives no linearity")
    if not expected > 0:
        raise DesignError(f"an expected full scale of {expected} V")
    full_scale = vout[-1] - vout[0]
    if full_scale <= 0:
        raise DesignError(f"V(top) - V(0) = {full_scale * 1e3:.3f} mV, but the output rises with the code")
    error = full_scale / expected - 1
    if abs(error) > GUARD:
        raise DesignError(f"V(top) - V(0) = {full_scale * 1e3:.3f} mV lies {error * 100:+.1f} % from the "
                          f"expected {expected * 1e3:.3f} mV")
    lsb = full_scale / (vout.size - 1)
    dnl = np.diff(vout) / lsb - 1
    inl = (vout - vout[0]) / lsb - np.arange(vout.size)
    dnl_step, dnl_value = largest(dnl)
    inl_code, inl_value = largest(inl)
    return {"lsb_mv": lsb * 1e3, "full_scale_mv": full_scale * 1e3, "full_scale_error_pct": error * 100,
            "dnl_lsb": abs(dnl_value), "dnl_signed_lsb": dnl_value, "dnl_code": dnl_step + 1,
            "inl_lsb": abs(inl_value), "inl_signed_lsb": inl_value, "inl_code": inl_code}


# ---- run -------------------------------------------------------------------

def measure(given, record):
    """The sweep at one corner or sample, and its figures."""
    count = bits(record)
    folder = Path(given["dir"])
    copy = folder / COPY
    netlist = dc_copy.read(given["netlist"])
    names = ports(netlist, count)
    reduced = dc_copy.write(netlist, copy)

    start = time.monotonic()
    result = spice.run(deck(given["header"], copy, names, count), folder / FOLDER, init=INIT, ordered=True)
    wall = time.monotonic() - start
    spans, _ = phases(usage(result.log, MARKERS), tuple(MARKERS))

    vout, iload = sweep_values(result.data(DATA), 2 ** count)
    load_current = (iload[0] + iload[-1]) / 2
    found = linearity(vout, expected_full_scale(record, given["corner"], load_current))
    fell = fallbacks(result.log, 2 ** count)
    found.update({"load_current_ua":      load_current * 1e6,
                  "fallback_codes":       len(fell),
                  "load_s":               spans["loaded"],
                  "sweep_s":              spans["sweep"],
                  "per_code_s":           spans["sweep"] / 2 ** count,
                  "wall_s":               wall,
                  "resistors":            reduced["resistors"],
                  "ground_nodes_removed": reduced["ground_nodes_removed"]})
    return found, fell


def main():
    try:
        given = settings()
        found, fell = measure(given, design_record.load())
    except DesignError as problem:
        print(f"linearity failed: {problem}", file=sys.stderr)
        return 1
    # Figures in LSB and percent are printed in fixed point, so that a small one keeps no exponent.
    for name, value in found.items():
        print(f"{name} = {value:.6f}" if name.endswith(("_lsb", "_pct")) else f"{name} = {value:.6g}")
    print(f"codes that fell back: {' '.join(map(str, fell)) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
