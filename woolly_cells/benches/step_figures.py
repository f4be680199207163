# ----------------------------------------------------------------------------
# step_figures.py: settling, tone and half-step figures of the step study
# ----------------------------------------------------------------------------

import numpy as np

from woolly_cells import DesignError
from woolly_cells.benches import top_rate
from woolly_cells.benches.shared import EDGE, trace, window
from woolly_cells.benches.top import falling_edges, rising_edges, usage

BAND      = 0.5        # LSB, settling band about the final value
POINTS    = 10000      # uniform grid of one DFT window
COHERENCE = 1e-6       # of one period, how far a window may miss a whole number of them
SHARE     = 0.02       # of a row's limit, the largest change that a halved step may make
RATIO     = 1e-9       # relative, how far two steps may miss a ratio of two

EXTRA     = {"iterations":        "Transient iterations",
             "original_nonzeros": "Circuit original non-zeroes",
             "fill_in":           "Circuit fill-in non-zeroes",
             "total_nonzeros":    "Circuit total non-zeroes"}

# ngspice gives KLU's fill-in as its total less the original non-zeroes,
# which falls below zero on a small matrix, so that count may be negative.
SIGNED    = {"fill_in"}


# ---- half periods ----------------------------------------------------------

def half_periods(stop):
    """Each CLK-low and CLK-high half period of a run, read at its end just before the next edge."""
    edges = sorted([(at, "high") for at in rising_edges(stop)] + [(at, "low") for at in falling_edges(stop)])
    found, start, phase = [], 0.0, "low"
    for at, following in edges:
        found.append({"phase": phase, "start": start, "end": at, "read": at - EDGE})
        start, phase = at, following
    found.append({"phase": phase, "start": start, "end": stop, "read": stop})
    return found


def read_at(time, vout, at):
    if not time[0] <= at <= time[-1] * (1 + 1e-9):
        raise DesignError(f"the run covers {time[0]:.4e} s to {time[-1]:.4e} s, not the read at {at:.4e} s")
    return float(np.interp(at, time, vout))


def half_period_reads(time, vout, stop):
    """V(OUTN) - V(OUTP) at the end of every half period."""
    time, vout = trace(time, vout)
    return [dict(each, vout=read_at(time, vout, each["read"])) for each in half_periods(stop)]


def final_read(reads, after, count):
    """The read that ends the given CLK-low half period after an instant, counted from one."""
    lows = [each for each in reads if each["phase"] == "low" and each["start"] >= after - EDGE / 2]
    if len(lows) < count:
        raise DesignError(f"the run holds {len(lows)} CLK-low half periods after {after:.4e} s, not {count}")
    return lows[count - 1]


# ---- settling --------------------------------------------------------------

def settle(time, vout, start, stop, final, band):
    """Seconds from the start to the last time inside the window at which the trace lies outside final +- band.

    The trace is linear between ngspice's time points, so the time is taken where
    it crosses the band edge after its last point outside, not at the next point.
    """
    time, vout = trace(time, vout)
    start, stop = window(time, start, stop)
    if not band > 0:
        raise DesignError(f"a settling band of {band} V")
    inner = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inner], [stop]])
    values = np.concatenate([[np.interp(start, time, vout)], vout[inner], [np.interp(stop, time, vout)]])
    outside = np.abs(values - final) > band
    if outside[-1]:
        raise DesignError(f"the output ends its window at {values[-1]:.6e} V, outside {final:.6e} +- {band:.3e} V, "
                          f"so it never settles")
    if not outside[0]:
        raise DesignError(f"the output already lies within {band:.3e} V of {final:.6e} V at {start:.4e} s, "
                          f"so there is no step to time")
    last = np.flatnonzero(outside)[-1]
    edge = final + band if values[last] > final else final - band
    share = (edge - values[last]) / (values[last + 1] - values[last])
    return float(points[last] + share * (points[last + 1] - points[last]) - start)


# ---- tone ------------------------------------------------------------------

def tone(time, values, start, stop, frequency, points=POINTS):
    """Amplitude of one frequency over a window of whole periods, by a single-bin DFT.

    ngspice's time points are not uniform, so the trace is first interpolated
    onto a uniform grid of the window, which makes the bin exact for any offset.
    """
    time, values = trace(time, values)
    start, stop = window(time, start, stop)
    periods = (stop - start) * frequency
    if periods < 1 - COHERENCE or abs(periods - round(periods)) > COHERENCE:
        raise DesignError(f"a window of {periods:.6f} periods of {frequency:.4e} Hz, not a whole number of one "
                          f"or more")
    grid = start + (stop - start) * np.arange(points) / points
    sampled = np.interp(grid, time, values)
    bin_value = np.sum(sampled * np.exp(-2j * np.pi * frequency * grid))
    return float(2 * np.abs(bin_value) / points)


def ripple(time, vout, start, stop, frequency, lsb):
    """The tone's amplitude and peak to peak, in V and in LSB."""
    if not lsb > 0:
        raise DesignError(f"an LSB of {lsb} V")
    amplitude = tone(time, vout, start, stop, frequency)
    return {"amplitude_v": amplitude, "peak_to_peak_v": 2 * amplitude,
            "amplitude_lsb": amplitude / lsb, "peak_to_peak_lsb": 2 * amplitude / lsb}


# ---- half steps ------------------------------------------------------------

def against(value, reference, limit, share=SHARE):
    """One figure against a reference, held within a share of the row's limit."""
    if value is None or reference is None:
        return {"value": value, "reference": reference, "difference": None, "allowed": share * limit,
                "holds": None}
    difference = value - reference
    return {"value": value, "reference": reference, "difference": difference, "allowed": share * limit,
            "holds": bool(abs(difference) < share * limit)}


def halved(first, second, limit, share=SHARE):
    """A figure at one step against the same figure at half that step, the two runs in either order."""
    coarse, fine = sorted((first, second), key=lambda run: run["step_s"], reverse=True)
    if not np.isclose(coarse["step_s"], 2 * fine["step_s"], rtol=RATIO, atol=0):
        raise DesignError(f"steps of {coarse['step_s']:.4e} s and {fine['step_s']:.4e} s are not a step and its half")
    found = against(coarse["value"], fine["value"], limit, share)
    return {"step_s": coarse["step_s"], "half_step_s": fine["step_s"], **found}


def halvings(runs, limit, share=SHARE):
    """Every run against the run at half its step, where both were made."""
    rows = []
    for each in runs:
        partner = next((other for other in runs if np.isclose(other["step_s"] * 2, each["step_s"], rtol=RATIO,
                                                              atol=0)), None)
        if partner is not None:
            rows.append(halved(each, partner, limit, share))
    return sorted(rows, key=lambda row: row["step_s"])


def largest_holding(rows):
    """The largest compared step below which every compared step holds too; None when the smallest fails.

    An undecided comparison, from a run that failed, ends the chain as a miss would.
    """
    found = None
    for row in sorted(rows, key=lambda row: row["step_s"]):
        if row["holds"] is not True:
            break
        found = row["step_s"]
    return found


# ---- run cost --------------------------------------------------------------

def integer(block, name, signed=False):
    value = block.get(name)
    if value is None or not np.isfinite(value) or (value < 0 and not signed) or value != int(value):
        raise DesignError(f"the rusage block gives no count '{name}'")
    return int(value)


def costs(log, wall, stop):
    """Times, time points, iterations and fill-in of one run, with its stepping rate."""
    times = top_rate.transient_times(log, wall, stop)
    block = usage(log, {"transient": top_rate.MARKERS["transient"]})["transient"]
    return dict(times, **{key: integer(block, name, key in SIGNED) for key, name in EXTRA.items()})

