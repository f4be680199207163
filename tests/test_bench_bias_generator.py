# ----------------------------------------------------------------------------
# test_bench_bias_generator.py: bias generator benches and their measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from woolly_cells import DesignError, decoupling, drawn, record
from woolly_cells.benches import bias_generator

IBIAS = 10e-6


@pytest.fixture(scope="module")
def design():
    return record.load(decoupling.RECORD)


@pytest.fixture(scope="module")
def operating(design):
    return bias_generator.operating(design, label="test")


def good_figures(design, corner="tt"):
    """An operating point that holds every limit, built from the record's own figures."""
    point = design["corners"][corner]
    drop = IBIAS * design["bias"]["ohms"][corner]
    return {"unit_current": IBIAS, "vb_src": point["vb_src"], "vb_cas": point["vb_src"] + drop,
            "reference_node": point["middle"], "ibias_room": point["vdd"] - point["vb_src"] - drop}


def judged(design, built, **changes):
    figures = dict(good_figures(design), **changes)
    return bias_generator.judge_operating(design, built[("nfet_01v8", "tt")], "tt", figures)


# ---- extracted generator ---------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_extracted_generator_holds_its_operating_point(design, built, operating, corner):
    row = bias_generator.judge_operating(design, built[("nfet_01v8", corner)], corner, operating[corner])
    assert row["copy_holds"], row
    assert row["drop_holds"] and row["drop_agrees"], row
    assert row["room_holds"], row
    assert row["margins_hold"], row


def test_copy_error_by_hand(design, operating):
    # The reference devices are copies of the core's, so the core carries IBIAS.
    assert operating["tt"]["unit_current"] == pytest.approx(IBIAS, rel=bias_generator.COPY_TOLERANCE)


def test_startup_settles_and_the_sweep_has_one_operating_point_at_ss(design, operating):
    trace = bias_generator.startup(design, ["ss"], label="test")["ss"]
    assert bias_generator.judge_startup(trace, operating["ss"])["settles"]
    runs = bias_generator.sweep(design, ["ss"], label="test")["ss"]
    assert bias_generator.judge_sweep(runs, operating["ss"], IBIAS)["single"]


def test_kick_derivation_agrees_with_the_bench_at_ss(design, built):
    corner = decoupling.SIZING_CORNER
    bench = bias_generator.kick(design, [corner], added=bias_generator.COMPARISON, label="test")[corner]["error_lsb"]
    derived = bias_generator.predicted(design, corner, built, decoupling.wiring(), bias_generator.COMPARISON)
    ratio, holds = bias_generator.agreement(derived, bench)
    assert holds, (bench, derived, ratio)


def test_kick_of_the_design_holds_the_limit_at_ss(design):
    corner = decoupling.SIZING_CORNER
    error = bias_generator.kick(design, [corner], label="test")[corner]["error_lsb"]
    assert abs(error) <= decoupling.ERROR_LIMIT


# ---- operating point limits ------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_extracted_generator_gives_the_record_lines(design, operating, corner):
    row = drawn.line_check(design["corners"], operating, [corner])[corner]
    assert row["holds"], row


def test_good_figures_hold(design, built):
    row = judged(design, built)
    assert row["copy_holds"] and row["drop_holds"] and row["drop_agrees"] and row["room_holds"]
    assert row["lines_hold"]


@pytest.mark.parametrize("line", ["vb_src", "vb_cas"])
def test_line_just_past_the_tolerance_fails_both_ways(design, built, line):
    point = design["corners"]["tt"]
    for sign in (1, -1):
        assert not judged(design, built, **{line: point[line] + sign * (drawn.LINE_TOLERANCE + 1e-6)})["lines_hold"]
        assert judged(design, built, **{line: point[line] + sign * (drawn.LINE_TOLERANCE - 1e-6)})["lines_hold"]


def test_copy_just_past_the_tolerance_fails_both_ways(design, built):
    for sign in (1, -1):
        assert not judged(design, built, unit_current=IBIAS * (1 + sign * (bias_generator.COPY_TOLERANCE + 1e-6)))["copy_holds"]
        assert judged(design, built, unit_current=IBIAS * (1 + sign * (bias_generator.COPY_TOLERANCE - 1e-6)))["copy_holds"]


def test_room_just_short_fails(design, built):
    needed = design["targets"]["pin_room"]
    assert not judged(design, built, ibias_room=needed - 1e-6)["room_holds"]
    assert judged(design, built, ibias_room=needed + 1e-6)["room_holds"]


def test_drop_just_outside_the_window_fails_at_either_edge(design, built):
    low, high = design["bias"]["window_v"]["tt"]
    base = good_figures(design)
    for drop in (low - 1e-6, high + 1e-6):
        assert not judged(design, built, vb_cas=base["vb_src"] + drop)["drop_holds"]


def test_drop_just_past_its_second_simulation_fails(design, built):
    base = good_figures(design)
    expected = IBIAS * design["bias"]["ohms"]["tt"]
    assert not judged(design, built, vb_cas=base["vb_src"] + expected * (1 + bias_generator.DROP_TOLERANCE + 1e-4))["drop_agrees"]
    assert judged(design, built, vb_cas=base["vb_src"] + expected * (1 + bias_generator.DROP_TOLERANCE - 1e-4))["drop_agrees"]


def test_reference_source_in_triode_fails(design, built):
    assert not judged(design, built, reference_node=0.02)["margins_hold"]


def edge(low, high, margin):
    """Bisect for the value at which a rising margin crosses zero."""
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if margin(middle) < 0 else (low, middle)
    return 0.5 * (low + high)


def test_source_margin_just_past_zero_fails(design, built):
    at = edge(0.0, good_figures(design)["vb_src"], lambda node: judged(design, built, reference_node=node)["source_margin"])
    assert not judged(design, built, reference_node=at - 1e-6)["margins_hold"]
    assert judged(design, built, reference_node=at + 1e-6)["margins_hold"]


def test_cascode_margin_just_past_zero_fails(design, built):
    # VB_SRC is the reference cascode's drain; lowering it with VB_CAS held squeezes the cascode alone.
    base = good_figures(design)

    def margin(vb_src):
        return judged(design, built, vb_src=vb_src)["cascode_margin"]

    at = edge(base["reference_node"], base["vb_src"], margin)
    assert not judged(design, built, vb_src=at - 1e-6)["margins_hold"]
    assert judged(design, built, vb_src=at + 1e-6)["margins_hold"]


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_operating_point_that_is_not_a_number_fails(design, built, value):
    with pytest.raises(DesignError):
        judged(design, built, unit_current=value)


def test_operating_point_with_a_figure_missing_fails(design, built):
    figures = good_figures(design)
    del figures["reference_node"]
    with pytest.raises(DesignError, match="reference_node"):
        bias_generator.judge_operating(design, built[("nfet_01v8", "tt")], "tt", figures)


# ---- start-up and sweep ----------------------------------------------------

def test_start_up_fails_when_either_line_stays_out(design):
    time = np.linspace(0, 3e-6, 31)
    point = {"vb_cas": 1.15, "vb_src": 0.82}
    settled = {"time": time, "vb_cas": np.full(31, 1.15), "vb_src": np.full(31, 0.82)}
    assert bias_generator.judge_startup(settled, point)["settles"]
    for line in ("vb_cas", "vb_src"):
        stuck = dict(settled, **{line: np.full(31, point[line] - 2 * bias_generator.SETTLED)})
        assert not bias_generator.judge_startup(stuck, point)["settles"], line


def test_hysteresis_matches_points_whatever_the_sweep_order():
    current = np.linspace(0, 20e-6, 5)
    up = np.array([0.0, 0.5, 0.8, 0.9, 1.0])
    down = up.copy()
    down[2] += 2e-3
    assert bias_generator.hysteresis((current, up), (current[::-1], down[::-1])) == pytest.approx(2e-3)
    assert bias_generator.hysteresis((current, down), (current[::-1], up[::-1])) == pytest.approx(2e-3)


def test_sweeps_over_different_points_fail():
    with pytest.raises(DesignError):
        bias_generator.hysteresis((np.linspace(0, 1, 5), np.zeros(5)), (np.linspace(0, 1, 4), np.zeros(4)))


def sweep_runs(offset):
    current = np.linspace(0, 20e-6, 41)
    line = 0.08 * np.sqrt(current / 1e-6)
    return {"up": {"ibias": current, "vb_src": line, "vb_cas": line + 0.3},
            "down": {"ibias": current[::-1], "vb_src": line[::-1] + offset, "vb_cas": line[::-1] + 0.3}}


def test_sweep_takes_the_worse_line_in_either_order():
    point = {"vb_src": 0.08 * np.sqrt(10.0), "vb_cas": 0.08 * np.sqrt(10.0) + 0.3}
    for line in ("vb_cas", "vb_src"):
        runs = sweep_runs(0.0)
        runs["down"][line] = runs["down"][line] + bias_generator.HYSTERESIS * 1.001
        result = bias_generator.judge_sweep(runs, point, IBIAS)
        assert result["hysteresis_v"] == pytest.approx(bias_generator.HYSTERESIS * 1.001) and not result["single"], line


def test_sweep_just_past_the_hysteresis_limit_fails():
    point = {"vb_src": 0.08 * np.sqrt(10.0), "vb_cas": 0.08 * np.sqrt(10.0) + 0.3}
    assert bias_generator.judge_sweep(sweep_runs(bias_generator.HYSTERESIS * 0.999), point, IBIAS)["single"]
    assert not bias_generator.judge_sweep(sweep_runs(bias_generator.HYSTERESIS * 1.001), point, IBIAS)["single"]


# ---- kick ------------------------------------------------------------------

def step_traces(error_volts=0.0, sense=1.0):
    time = np.linspace(0, 20e-9, 2001)
    ideal = sense * np.where(time < 1e-9, -0.25, 0.25 - 0.5 * np.exp(-(time - 1e-9) / 0.5e-9))
    real = ideal + np.where(time > 1e-9, error_volts, 0.0)
    return (time, real), (time, ideal)


def test_kick_error_by_hand():
    lsb = 0.5 / 63
    real, ideal = step_traces(error_volts=0.1 * lsb)
    error, measured_lsb = bias_generator.kick_error(real, ideal, 1e-9, 4e-9, 63)
    assert measured_lsb == pytest.approx(lsb, rel=1e-3)
    assert error == pytest.approx(0.1, rel=1e-2)


def test_kick_error_keeps_its_sign():
    real, ideal = step_traces(error_volts=-0.05 / 63)
    assert bias_generator.kick_error(real, ideal, 1e-9, 4e-9, 63)[0] < 0


def test_output_in_the_wrong_sense_fails():
    real, ideal = step_traces(sense=-1.0)
    with pytest.raises(DesignError, match="wrong way"):
        bias_generator.kick_error(real, ideal, 1e-9, 4e-9, 63)


def test_kick_trace_too_short_fails():
    (time, real), (_, ideal) = step_traces()
    short = time < 4e-9
    with pytest.raises(DesignError):
        bias_generator.kick_error((time[short], real[short]), (time[short], ideal[short]), 1e-9, 4e-9, 63)


def test_agreement_catches_a_factor_of_two_and_a_wrong_sense():
    assert bias_generator.agreement(-0.26, -0.29)[1]
    assert bias_generator.agreement(-0.29, -0.26)[1]
    assert not bias_generator.agreement(-0.58, -0.29)[1]
    assert not bias_generator.agreement(-0.29, -0.58)[1]
    assert not bias_generator.agreement(0.29, -0.29)[1]
    with pytest.raises(DesignError):
        bias_generator.agreement(0.1, 0.0)


def test_every_miss_is_listed():
    row = {"copy_holds": True, "drop_holds": True, "drop_agrees": True, "room_holds": False, "margins_hold": True,
           "lines_hold": False}
    result = {"operating": {"ss": row}, "startup": {"ss": {"settles": False}}, "sweep": {"ss": {"single": True}},
              "kick": {"ss": {"error_lsb": -decoupling.ERROR_LIMIT * 1.001}}, "comparison": {"holds": True}}
    assert bias_generator.misses(result) == ["room_holds at ss", "lines_hold at ss", "start-up at ss", "kick at ss"]
    result["kick"]["ss"]["error_lsb"] = decoupling.ERROR_LIMIT * 0.999
    assert "kick at ss" not in bias_generator.misses(result)


def test_unknown_corner_fails(design):
    with pytest.raises(DesignError, match="unknown corner"):
        bias_generator.chosen_corners(design, ["nocorner"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DesignError, match="no netlist"):
        bias_generator.netlists(tmp_path)
