# ----------------------------------------------------------------------------
# shared.py: waveform readers, stimulus and report helpers of the benches
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np

from woolly_cells import DesignError, spice

EDGE = 100e-12     # input ramp, 0 to 100 %
HIGH = 0.9         # of VDDD, a logic one
LOW  = 0.1         # of VDDD, a logic zero


# ---- runs ------------------------------------------------------------------

def corners(names=None):
    """The kit's corners in their own order, all of them when none is named."""
    return [each for each in spice.corners() if names is None or each.name in names]


def require_netlists(*paths):
    missing = [str(path) for path in paths if not Path(path).is_file()]
    if missing:
        raise DesignError(f"no netlist at {', '.join(missing)}; run make extract")


def write_result(path, result, default=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=2, default=default) + "\n")


# ---- waveforms -------------------------------------------------------------

def trace(time, *waves):
    """Arrays of one run: finite, of one length, on a time axis that only rises."""
    time = np.asarray(time, dtype=float)
    found = [np.asarray(wave, dtype=float) for wave in waves]
    if time.ndim != 1 or time.size < 3:
        raise DesignError(f"a waveform needs three or more points, not {time.size}")
    for wave in found:
        if wave.shape != time.shape:
            raise DesignError(f"a waveform of {wave.size} points against a time axis of {time.size}")
    if not all(np.all(np.isfinite(array)) for array in (time, *found)):
        raise DesignError("a waveform holds a value that is not a finite number")
    if not np.all(np.diff(time) > 0):
        raise DesignError("the time axis does not rise at every point")
    return (time, *found)


def window(time, start, stop):
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not start < stop:
        raise DesignError(f"an empty window, {start:.4e} s to {stop:.4e} s")
    if start < time[0] or stop > time[-1]:
        raise DesignError(f"the window {start:.4e} s to {stop:.4e} s lies outside the run, "
                          f"{time[0]:.4e} s to {time[-1]:.4e} s")
    return start, stop


def first_crossing(time, wave, level, rising, start, stop):
    """Interpolated time at which a checked wave first passes a level in one sense, inside a window."""
    offset = wave - level
    if rising:
        segments = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    else:
        segments = np.flatnonzero((offset[:-1] > 0) & (offset[1:] <= 0))
    for index in segments:
        at = time[index] - offset[index] * (time[index + 1] - time[index]) / (offset[index + 1] - offset[index])
        if at > stop:
            break
        if at >= start:
            return float(at)
    return None


def edge_time(time, wave, level, rising, after=None, before=None):
    """First time after a given one at which a wave passes a level, rising or falling."""
    time, wave = trace(time, wave)
    start, stop = window(time, after, before)
    found = first_crossing(time, wave, level, rising, start, stop)
    if found is None:
        raise DesignError(f"the wave never {'rises' if rising else 'falls'} through {level:.4f} "
                          f"between {start:.4e} s and {stop:.4e} s")
    return found


def crossing(time, rising, falling, after=None, before=None):
    """Time and voltage at which a rising wave first passes above a falling one."""
    time, rising, falling = trace(time, rising, falling)
    start, stop = window(time, after, before)
    found = first_crossing(time, rising - falling, 0.0, True, start, stop)
    if found is None:
        raise DesignError(f"the waves do not cross in the expected sense between {start:.4e} s and {stop:.4e} s")
    return found, float(np.interp(found, time, rising) + np.interp(found, time, falling)) / 2


def lowest(time, wave, start, stop):
    """Lowest value of a wave in a window, the window's interpolated ends included."""
    time, wave = trace(time, wave)
    start, stop = window(time, start, stop)
    values = np.concatenate([np.interp([start, stop], time, wave), wave[(time > start) & (time < stop)]])
    return float(values.min())


def transition_time(time, wave, low, high, rising, after=None, before=None):
    """10-90 % rise or 90-10 % fall time between two rails."""
    if not high > low:
        raise DesignError(f"rails {low} and {high} give no swing")
    ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
    first, second = (ten, ninety) if rising else (ninety, ten)
    start = edge_time(time, wave, first, rising, after, before)
    return edge_time(time, wave, second, rising, start, before) - start


def settle_time(time, values, final, band):
    """The last time at which a trace lies outside final +- band; infinite when it ends outside."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size < 2 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise DesignError("a settling trace needs two or more finite points")
    outside = np.abs(values - final) > band
    if outside[-1]:
        return float("inf")
    if not outside.any():
        return float(time[0])
    return float(time[np.flatnonzero(outside)[-1] + 1])


def logic(value, vdd):
    """A logic value read at one instant: 1, 0, or None between the thresholds."""
    if value >= HIGH * vdd:
        return 1
    if value <= LOW * vdd:
        return 0
    return None


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise DesignError("no values to pick the largest from")
    return max(values, key=abs)


# ---- stimulus --------------------------------------------------------------

def pwl(initial, changes, vdd, edge=EDGE):
    """A digital input as PWL: each change ramps over one edge, centred on its 50 % time."""
    if not changes:
        return f"dc {initial * vdd:.6f}"
    points, value, last = [(0.0, initial)], initial, 0.0
    for at, new in changes:
        if at - edge / 2 <= last:
            raise DesignError(f"an input change at {at:.4e} s comes within one edge of the one before")
        points += [(at - edge / 2, value), (at + edge / 2, new)]
        value, last = new, at + edge / 2
    return "pwl(" + " ".join(f"{at:.6e} {level * vdd:.6f}" for at, level in points) + ")"


# ---- reports ---------------------------------------------------------------

def opening(title, module):
    """First lines of a bench report that a module writes."""
    return [f"# {title}", "", f"This file is written by woolly_cells.{module} (`make bench`). Do not edit it.", ""]


def paragraph(*parts):
    """One paragraph on one line, so that no wrapped line can start a Markdown list."""
    return [" ".join(parts), ""]


def yes(value):
    return "yes" if value else "no"
