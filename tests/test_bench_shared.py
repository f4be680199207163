# ----------------------------------------------------------------------------
# test_bench_shared.py: waveform readers and helpers shared by the benches
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from woolly_cells import DesignError
from woolly_cells.benches import shared

VDD     = 1.8
SETTLED = 1e-3


# ---- crossing --------------------------------------------------------------

TIME = np.linspace(0, 1e-9, 11)
UP   = np.linspace(0, VDD, 11)
DOWN = VDD - np.linspace(0, VDD, 11) * 2


def test_gatep_rising_with_gaten_falling():
    at, voltage = shared.crossing(TIME, UP, np.clip(DOWN, 0, None))
    # 1.8 t = 1.8 - 3.6 t, with t in ns
    assert at == pytest.approx(1e-9 / 3, rel=1e-9)
    assert voltage == pytest.approx(0.6, rel=1e-9)


def test_gaten_rising_with_gatep_falling():
    up = np.interp(TIME, [0, 0.4e-9, 1e-9], [0, 0, VDD])
    down = np.interp(TIME, [0, 0.5e-9, 0.7e-9, 1e-9], [VDD, VDD, 0, 0])
    at, voltage = shared.crossing(TIME, up, down)
    # 3 (t - 0.4) = 1.8 - 9 (t - 0.5), t = 0.625 ns, at 0.675 V
    assert at == pytest.approx(0.625e-9, rel=1e-9)
    assert voltage == pytest.approx(0.675, rel=1e-9)


def test_crossing_in_the_wrong_sense_fails():
    with pytest.raises(DesignError):
        shared.crossing(TIME, np.clip(DOWN, 0, None), UP)


def test_waves_that_never_cross_fail():
    with pytest.raises(DesignError):
        shared.crossing(TIME, UP * 0.2, np.full_like(TIME, VDD))


def test_crossing_before_the_given_time_is_not_taken():
    with pytest.raises(DesignError):
        shared.crossing(TIME, UP, np.clip(DOWN, 0, None), after=0.4e-9)


def test_crossing_after_the_window_is_not_taken():
    with pytest.raises(DesignError):
        shared.crossing(TIME, UP, np.clip(DOWN, 0, None), before=0.3e-9)


# ---- edges, lowest value and transition times ------------------------------

PULSE_TIME = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8]) * 1e-9
PULSE      = np.array([0, 0, VDD, VDD, 0, 0, VDD, VDD, 0])


def test_edge_time_at_a_level_and_direction():
    assert shared.edge_time(PULSE_TIME, PULSE, VDD / 2, True) == pytest.approx(1.5e-9)
    assert shared.edge_time(PULSE_TIME, PULSE, VDD / 2, False) == pytest.approx(3.5e-9)
    assert shared.edge_time(PULSE_TIME, PULSE, VDD / 2, True, after=2e-9) == pytest.approx(5.5e-9)
    assert shared.edge_time(PULSE_TIME, PULSE, 0.9 * VDD, True) == pytest.approx(1.9e-9)


def test_edge_that_never_comes_fails():
    with pytest.raises(DesignError):
        shared.edge_time(PULSE_TIME, PULSE, 1.1 * VDD, True)
    with pytest.raises(DesignError):
        shared.edge_time(PULSE_TIME, PULSE, VDD / 2, True, after=6e-9)


def test_lowest_value_in_a_window():
    wave = np.array([0.9, 0.8, 0.5, 0.7, 0.4, 0.9, 0.9, 0.9, 0.9])
    assert shared.lowest(PULSE_TIME, wave, 0, 3.5e-9) == pytest.approx(0.5)
    assert shared.lowest(PULSE_TIME, wave, 0, 8e-9) == pytest.approx(0.4)
    # the window's end lies between samples, on the way down to 0.4
    assert shared.lowest(PULSE_TIME, wave, 0.5e-9, 3.75e-9) == pytest.approx(0.475)


def test_lowest_value_outside_the_run_fails():
    with pytest.raises(DesignError):
        shared.lowest(PULSE_TIME, PULSE, 1e-9, 9e-9)
    with pytest.raises(DesignError):
        shared.lowest(PULSE_TIME, PULSE, 3e-9, 3e-9)


def test_rise_and_fall_times_in_both_orders():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    slow_up = np.array([0, 0, VDD, VDD, 0, 0])
    assert shared.transition_time(time, slow_up, 0, VDD, True) == pytest.approx(0.8e-9)
    assert shared.transition_time(time, slow_up, 0, VDD, False) == pytest.approx(0.8e-9)
    unequal_time = np.array([0, 1, 1.5, 3, 5, 6]) * 1e-9
    fast_up = np.array([0, 0, VDD, VDD, 0, 0])
    assert shared.transition_time(unequal_time, fast_up, 0, VDD, True) == pytest.approx(0.4e-9)
    assert shared.transition_time(unequal_time, fast_up, 0, VDD, False) == pytest.approx(1.6e-9)


def test_edge_that_stops_short_of_ninety_percent_fails():
    time = np.array([0, 1, 2, 3]) * 1e-9
    with pytest.raises(DesignError):
        shared.transition_time(time, np.array([0, 0, 0.85 * VDD, 0.85 * VDD]), 0, VDD, True)


# ---- garbled waveforms -----------------------------------------------------

def test_nan_in_a_waveform_fails():
    wave = UP.copy()
    wave[4] = np.nan
    for call in (lambda: shared.crossing(TIME, wave, np.clip(DOWN, 0, None)),
                 lambda: shared.edge_time(TIME, wave, VDD / 2, True),
                 lambda: shared.lowest(TIME, wave, 0, 1e-9),
                 lambda: shared.transition_time(TIME, wave, 0, VDD, True)):
        with pytest.raises(DesignError):
            call()


def test_time_that_runs_backwards_fails():
    time = TIME.copy()
    time[[3, 4]] = time[[4, 3]]
    with pytest.raises(DesignError):
        shared.crossing(time, UP, np.clip(DOWN, 0, None))
    with pytest.raises(DesignError):
        shared.edge_time(np.r_[TIME[:5], TIME[4], TIME[6:]], UP, VDD / 2, True)


def test_short_or_empty_waveform_fails():
    with pytest.raises(DesignError):
        shared.crossing(TIME, UP[:-1], np.clip(DOWN, 0, None))
    with pytest.raises(DesignError):
        shared.edge_time(TIME[:2], UP[:2], VDD / 2, True)
    with pytest.raises(DesignError):
        shared.lowest([], [], 0, 1e-9)


# ---- settling and stimulus -------------------------------------------------

def test_settle_time_is_the_last_exit_from_the_band():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.5, 0.7995, 0.8011, 0.8])
    assert shared.settle_time(time, values, 0.8, SETTLED) == 4.0
    values[3] = 0.8009
    assert shared.settle_time(time, values, 0.8, SETTLED) == 2.0


def test_a_trace_that_ends_outside_the_band_never_settles():
    time = np.linspace(0, 1, 5)
    assert shared.settle_time(time, np.full(5, 0.8), 0.8 + SETTLED * 1.001, SETTLED) == float("inf")


def test_a_garbled_trace_fails():
    with pytest.raises(DesignError):
        shared.settle_time([0.0, 1.0], [0.8, float("nan")], 0.8, SETTLED)
    with pytest.raises(DesignError):
        shared.settle_time([0.0], [0.8], 0.8, SETTLED)


def test_input_edges_that_overlap_fail():
    with pytest.raises(DesignError):
        shared.pwl(0, [(1e-9, 1), (1.05e-9, 0)], VDD)


# ---- statistics ------------------------------------------------------------

def test_largest_magnitude_keeps_its_sign_in_either_order():
    assert shared.largest([0.2, -0.5, 0.1]) == -0.5
    assert shared.largest([0.1, -0.5, 0.2]) == -0.5
    assert shared.largest([-0.2, 0.5, -0.1]) == 0.5
    assert shared.largest([-0.1, 0.5, -0.2]) == 0.5


def test_largest_of_nothing_fails():
    with pytest.raises(DesignError):
        shared.largest([])
