# ----------------------------------------------------------------------------
# test_bench_top_steps.py: figures and judgements of the time step study
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from woolly_cells import DesignError
from woolly_cells.benches import step_figures as figures
from woolly_cells.benches import top_rate, top_steps

LSB    = 7.938e-3
BAND   = figures.BAND * LSB
FINAL  = 0.25
FALL   = top_steps.FALL
END    = FALL + 4.9e-9
TONE   = top_steps.TONE
TINY   = 1e-6
SETTLE = top_steps.limit("step")
RIPPLE = top_steps.limit("ripple")
SPAN   = 0.02       # of each limit
NS     = 1e-9


def step_trace(excursion):
    """A step from -0.25 V that reaches its final value 2 ns after the fall, then one spike 3 ns after it."""
    time = np.array([5.9, 6.0, 8.0, 8.9, 9.0, 9.1, 10.9]) * NS
    vout = np.array([-0.25, -0.25, FINAL, FINAL, FINAL + excursion, FINAL, FINAL])
    return time, vout


def ramp_entry():
    """Seconds from the fall at which the 2 ns ramp enters the band."""
    return 2 * NS * (1 - BAND / (FINAL + 0.25))


def uneven_time(stop=200e-9):
    """A time axis of repeating uneven steps, as ngspice's are."""
    pattern = np.array([0.1, 0.35, 0.8, 0.25, 0.6]) * NS
    steps = np.resize(pattern, int(stop / pattern.mean()) + len(pattern))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop + pattern.max()]


def sine(time, amplitude, frequency, phase=0.7, offset=4e-3):
    return offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


# ---- settling --------------------------------------------------------------

def test_spike_just_inside_the_band_leaves_the_ramp_as_the_settling():
    for sign in (1, -1):
        time, vout = step_trace(sign * (BAND - TINY * LSB))
        found = figures.settle(time, vout, FALL, END, FINAL, BAND)
        assert found == pytest.approx(ramp_entry(), rel=1e-9)


def test_spike_just_past_the_band_sets_the_settling_either_side():
    for sign in (1, -1):
        time, vout = step_trace(sign * (BAND + TINY * LSB))
        found = figures.settle(time, vout, FALL, END, FINAL, BAND)
        # the spike leaves the band only at its 9.0 ns point
        assert 3.0 * NS < found < 3.0 * NS + 1e-6 * NS


def test_step_from_above_is_timed_on_its_upper_edge():
    time, vout = step_trace(0.0)
    found = figures.settle(time, -vout, FALL, END, -FINAL, BAND)
    assert found == pytest.approx(ramp_entry(), rel=1e-9)


def test_trace_that_ends_outside_the_band_fails():
    time, vout = step_trace(0.0)
    vout[-1] = FINAL - BAND - TINY * LSB
    with pytest.raises(DesignError, match="never settles"):
        figures.settle(time, vout, FALL, END, FINAL, BAND)


def test_trace_already_inside_the_band_at_the_fall_fails():
    time, vout = step_trace(0.0)
    with pytest.raises(DesignError, match="no step"):
        figures.settle(time, np.full_like(vout, FINAL), FALL, END, FINAL, BAND)


def test_window_outside_the_trace_fails():
    time, vout = step_trace(0.0)
    with pytest.raises(DesignError):
        figures.settle(time, vout, FALL, 12 * NS, FINAL, BAND)


# ---- step run --------------------------------------------------------------

def test_final_value_is_read_at_the_end_of_the_third_low_half_period():
    time = np.linspace(0, top_steps.STEP_STOP, 3601)
    vout = np.where(time < 6.5 * NS, -0.25, FINAL) + 1e-3 * (time > 31 * NS)
    found = top_steps.step_figures(time, vout, LSB)
    assert found["final_read_s"] == pytest.approx(30.9 * NS)
    assert found["final_v"] == pytest.approx(FINAL, abs=1e-6)
    assert [each["phase"] for each in found["half_periods"]] == ["low", "high"] * 4
    assert found["half_periods"][-1]["read"] == pytest.approx(top_steps.STEP_STOP)
    assert found["settle_ns"] == pytest.approx(0.5, abs=0.011)


def test_run_too_short_for_the_final_value_fails():
    time = np.linspace(0, 25 * NS, 2501)
    reads = figures.half_period_reads(time, np.zeros_like(time), 25 * NS)
    with pytest.raises(DesignError, match="not 3"):
        figures.final_read(reads, FALL, top_steps.FINAL)


# ---- tone ------------------------------------------------------------------

def test_tone_on_an_uneven_grid_matches_its_amplitude():
    time = uneven_time()
    amplitude = 123e-6
    found = figures.ripple(time, sine(time, amplitude, TONE), 100e-9, 200e-9, TONE, LSB)
    assert found["amplitude_v"] == pytest.approx(amplitude, rel=1e-3)
    assert found["peak_to_peak_v"] == 2 * found["amplitude_v"]
    assert found["peak_to_peak_v"] == pytest.approx(2 * amplitude, rel=1e-3)
    assert found["peak_to_peak_lsb"] == pytest.approx(2 * amplitude / LSB, rel=1e-3)


def test_tone_at_another_frequency_gives_nearly_nothing():
    time = uneven_time()
    for frequency in (20e6, 30e6):
        assert figures.tone(time, sine(time, 1e-3, frequency), 100e-9, 200e-9, TONE) < 1e-6


def test_window_shorter_than_one_period_fails():
    time = uneven_time()
    with pytest.raises(DesignError, match="whole number"):
        figures.tone(time, sine(time, 1e-3, TONE), 100e-9, 150e-9, TONE)


def test_window_of_a_period_and_a_half_fails():
    time = uneven_time()
    with pytest.raises(DesignError, match="whole number"):
        figures.tone(time, sine(time, 1e-3, TONE), 50e-9, 200e-9, TONE)


def test_supply_tone_far_from_its_amplitude_fails():
    time = uneven_time()
    vout = sine(time, 10e-6, TONE)
    top_steps.ripple_figures(time, vout, sine(time, top_steps.AMPLITUDE, TONE, offset=1.8), LSB)
    with pytest.raises(DesignError, match="VDDA"):
        top_steps.ripple_figures(time, vout, sine(time, top_steps.AMPLITUDE / 2, TONE, offset=1.8), LSB)


# ---- half steps ------------------------------------------------------------

def test_limits_are_the_rows_of_the_specification():
    assert SETTLE == 4.0 and RIPPLE == 0.25
    assert figures.against(2.0, 2.0, SETTLE)["allowed"] == pytest.approx(0.08)
    assert figures.against(0.01, 0.01, RIPPLE)["allowed"] == pytest.approx(0.005)


def test_limits_file_without_the_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "settle"\nmax = 4.0\n')
    assert top_steps.limit("step", path) == 4.0
    with pytest.raises(DesignError, match="ripple_vdda"):
        top_steps.limit("ripple", path)


def run(step_ps, value):
    return {"step_s": step_ps * 1e-12, "value": value}


@pytest.mark.parametrize("limit,reference", [(SETTLE, 2.1), (RIPPLE, 0.013)])
def test_half_step_just_inside_two_percent_holds_in_either_order(limit, reference):
    for sign in (1, -1):
        coarse, fine = run(100, reference + sign * (SPAN * limit - TINY * limit)), run(50, reference)
        for order in ((coarse, fine), (fine, coarse)):
            found = figures.halved(*order, limit)
            assert found["holds"] and found["step_s"] == pytest.approx(100e-12)


@pytest.mark.parametrize("limit,reference", [(SETTLE, 2.1), (RIPPLE, 0.013)])
def test_half_step_just_past_two_percent_misses_in_either_order(limit, reference):
    for sign in (1, -1):
        coarse, fine = run(100, reference + sign * (SPAN * limit + TINY * limit)), run(50, reference)
        for order in ((coarse, fine), (fine, coarse)):
            assert figures.halved(*order, limit)["holds"] is False


def test_steps_that_are_not_a_step_and_its_half_fail():
    with pytest.raises(DesignError):
        figures.halved(run(100, 2.0), run(25, 2.0), SETTLE)


def test_largest_step_stops_at_the_first_miss_or_failed_run():
    runs = [run(12.5, 2.0), run(25, 2.01), run(50, 2.02), run(100, 2.2), run(200, 2.2)]
    rows = figures.halvings(runs, SETTLE)
    assert [row["step_s"] for row in rows] == pytest.approx([25e-12, 50e-12, 100e-12, 200e-12])
    assert figures.largest_holding(rows) == pytest.approx(50e-12)
    runs[1]["value"] = None
    assert figures.largest_holding(figures.halvings(runs, SETTLE)) is None


# ---- run output and cost ---------------------------------------------------

def usage_log(fill_in="51234", extra="Transient iterations = 6164\n"):
    block = ("Total elapsed time (seconds) = {elapsed:.3f}\nCircuit Equations = 19724\n"
             "Transient timepoints = 3610\nAccepted timepoints = 3600\nRejected timepoints = 10\n"
             "Transient analysis time = {stepping}\nCircuit original non-zeroes = 120000\n"
             "Circuit fill-in non-zeroes = {fill_in}\nCircuit total non-zeroes = 171234\n")
    parts = []
    for name, elapsed in (("loaded", 11.0), ("operating", 72.0), ("transient", 600.0)):
        parts += [top_rate.MARKERS[name], block.format(elapsed=elapsed, fill_in=fill_in,
                                                 stepping=450.0 if name == "transient" else 0)]
    return "\n".join(parts) + extra


def test_cost_of_a_run_is_read():
    found = figures.costs(usage_log(), 601.0, top_steps.STEP_STOP)
    assert found["stepping_s"] == pytest.approx(450.0)
    assert found["rate_s_per_ns"] == pytest.approx(12.5)
    assert found["iterations"] == 6164 and found["fill_in"] == 51234 and found["timepoints"] == 3610


def test_run_with_a_missing_rusage_block_fails():
    log = usage_log().replace(top_rate.MARKERS["operating"], "")
    with pytest.raises(DesignError, match="0 lines"):
        figures.costs(log, 601.0, top_steps.STEP_STOP)


def test_negative_fill_in_is_read_and_a_garbled_one_fails():
    assert figures.costs(usage_log(fill_in="-2"), 601.0, top_steps.STEP_STOP)["fill_in"] == -2
    with pytest.raises(DesignError, match="fill-in"):
        figures.costs(usage_log(fill_in="n/a"), 601.0, top_steps.STEP_STOP)


def test_run_without_its_iterations_fails():
    with pytest.raises(DesignError, match="Transient iterations"):
        figures.costs(usage_log(extra=""), 601.0, top_steps.STEP_STOP)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(DesignError):
        top_steps.waves(tmp_path / top_steps.DATA, ("vout",))


def test_garbled_data_line_fails(tmp_path):
    path = tmp_path / top_steps.DATA
    path.write_text("time vout supply\n0 4e-3 1.8\n1e-9 4.1e-3 1.8O\n2e-9 4e-3 1.8\n")
    with pytest.raises(DesignError):
        top_steps.waves(path, ("vout", "supply"))


def test_data_without_a_column_fails(tmp_path):
    path = tmp_path / top_steps.DATA
    path.write_text("time vout clock\n0 4e-3 0\n1e-9 4.1e-3 0\n2e-9 4e-3 0\n")
    with pytest.raises(DesignError, match="supply"):
        top_steps.waves(path, ("vout", "supply"))
