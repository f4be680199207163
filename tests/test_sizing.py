# ----------------------------------------------------------------------------
# test_sizing.py: unit source, cascode and headroom sizing
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from woolly_cells import DesignError, record, sizing, spice
from woolly_cells.sizing import Point, Targets

CASES   = Path(__file__).parent / "cases"
TARGETS = Targets()


def point(name, inl=0.01, margins=None):
    margins = margins or {"source": 0.1, "ibias_pin": 0.1, "cascode": 0.1, "switch": 0.1, "reference_cascode": 0.1}
    return Point(name, 1.8, 400.0, 1.55, 0.8, 1.3, 0.45, 0.85, dict(margins), 1e8, inl, 0.0)


def fitting(points, rb=50e3):
    windows = {name: (0.2, 0.8) for name in points}
    return sizing.verdict(points, windows, {name: rb for name in points}, TARGETS)


# ---- stack resistance ------------------------------------------------------

def test_single_stage_is_its_output_resistance():
    assert sizing.stack_resistance([(1e-4, 1e-6)]) == pytest.approx(1e6)


def test_cascode_gain_multiplies_the_lower_resistance():
    # hand calculation: r = r1 + ro + gm ro r1 with r1 = 1 Mohm, ro = 100 kohm, gm = 100 uS
    expected = 1e6 + 1e5 + 1e-4 * 1e5 * 1e6
    assert sizing.stack_resistance([(1e-4, 1e-6), (1e-4, 1e-5)]) == pytest.approx(expected)


def test_stage_without_conductance_fails():
    with pytest.raises(DesignError):
        sizing.stack_resistance([(1e-4, 0.0)])


# ---- INL due to rL ---------------------------------------------------------

def test_single_ended_inl_matches_the_mid_code_estimate():
    exact = sizing.inl_single_ended(63, 10e-6, 480.0, 50e6)
    estimate = sizing.inl_estimate(63, 480.0, 50e6)
    assert exact == pytest.approx(estimate, rel=0.02)


def test_inl_falls_as_rl_grows():
    assert sizing.inl_single_ended(63, 10e-6, 480.0, 5e6) > 9 * sizing.inl_single_ended(63, 10e-6, 480.0, 50e6)


def test_differential_output_cancels_the_bow():
    single = sizing.inl_single_ended(63, 10e-6, 480.0, 5e6)
    differential = sizing.inl_differential(63, 10e-6, 480.0, 5e6)
    assert differential < 0.01 * single


def test_curve_of_a_straight_line_has_no_inl():
    assert sizing.inl_from_curve(np.arange(64) * 7.9e-3) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("curve", [[0.0, 1.0], [0.0, np.nan, 2.0], [1.0, 1.0, 1.0]])
def test_garbled_curve_fails(curve):
    with pytest.raises(DesignError):
        sizing.inl_from_curve(curve)


def test_non_positive_load_fails():
    with pytest.raises(DesignError):
        sizing.single_ended_curve(63, 10e-6, 0.0, 1e8)


# ---- worst and least -------------------------------------------------------

def test_worst_picks_the_largest_in_either_order():
    assert sizing.worst({"tt": 0.01, "ss": 0.03}) == ("ss", 0.03)
    assert sizing.worst({"ss": 0.03, "tt": 0.01}) == ("ss", 0.03)


def test_least_picks_the_smallest_in_either_order():
    assert sizing.least({"tt": 0.2, "ss": 0.1}) == ("ss", 0.1)
    assert sizing.least({"ss": 0.1, "tt": 0.2}) == ("ss", 0.1)


def test_worst_of_nothing_fails():
    with pytest.raises(DesignError):
        sizing.worst({})


# ---- limits ----------------------------------------------------------------

def test_rl_inl_just_inside_the_limit_fits():
    points = {"tt": point("tt", 0.01), "ss": point("ss", TARGETS.rl_inl_max - 1e-6)}
    assert fitting(points) == "fits"


def test_rl_inl_just_past_the_limit_fails_in_either_order():
    high = TARGETS.rl_inl_max + 1e-6
    assert fitting({"tt": point("tt", 0.01), "ss": point("ss", high)}).startswith("rL INL")
    assert fitting({"ss": point("ss", high), "tt": point("tt", 0.01)}).startswith("rL INL")


def test_headroom_just_short_fails():
    margins = {"source": 0.1, "cascode": -1e-4, "switch": 0.1, "reference_cascode": 0.1}
    outcome = fitting({"tt": point("tt"), "ss": point("ss", margins=margins)})
    assert outcome.startswith("headroom short") and "cascode at ss" in outcome


def test_ibias_pin_just_short_fails_in_either_order():
    short = {"source": 0.1, "ibias_pin": -1e-4, "cascode": 0.1, "switch": 0.1, "reference_cascode": 0.1}
    assert "ibias_pin at ss" in fitting({"tt": point("tt"), "ss": point("ss", margins=short)})
    assert "ibias_pin at ss" in fitting({"ss": point("ss", margins=short), "tt": point("tt")})


def test_headroom_just_met_fits():
    margins = {"source": 0.1, "cascode": 1e-4, "switch": 0.1, "reference_cascode": 0.1}
    assert fitting({"tt": point("tt"), "ss": point("ss", margins=margins)}) == "fits"


def test_bias_drop_just_past_the_window_fails():
    points = {"tt": point("tt")}
    assert fitting(points, rb=0.8 / TARGETS.unit_current * (1 + 1e-6)).startswith("IBIAS x RB")
    assert fitting(points, rb=0.2 / TARGETS.unit_current * (1 - 1e-6)).startswith("IBIAS x RB")
    assert fitting(points, rb=0.5 / TARGETS.unit_current) == "fits"


def test_rb_sits_in_the_window_that_every_corner_shares():
    windows = {"tt": (0.25, 0.68), "ss": (0.31, 0.50), "ff": (0.19, 0.76)}
    scale = {"tt": 1.0, "ss": 1.15, "ff": 0.85}
    lower, upper = max(0.25, 0.31 / 1.15, 0.19 / 0.85), min(0.68, 0.50 / 1.15, 0.76 / 0.85)
    assert sizing.shared_middle(windows, scale) == pytest.approx(0.5 * (lower + upper))
    reordered = dict(reversed(list(windows.items())))
    assert sizing.shared_middle(reordered, scale) == pytest.approx(0.5 * (lower + upper))


def test_corners_that_share_no_window_fail():
    with pytest.raises(DesignError):
        sizing.shared_middle({"tt": (0.2, 0.3), "ss": (0.3 + 1e-6, 0.5)}, {"tt": 1.0, "ss": 1.0})
    with pytest.raises(DesignError):
        sizing.shared_middle({}, {})


def test_sigma_just_past_the_target_is_not_ranked():
    over = {"l": 1.0, "w": 1.0, "gm_id": 8.0, "sigma": TARGETS.sigma_max + 1e-6, "area": 1.0}
    under = {"l": 2.0, "w": 2.0, "gm_id": 8.0, "sigma": TARGETS.sigma_max - 1e-6, "area": 4.0}
    assert sizing.ranked_sources([over, under], TARGETS) == [under]
    assert sizing.ranked_sources([under, over], TARGETS) == [under]
    with pytest.raises(DesignError):
        sizing.ranked_sources([over], TARGETS)


def test_smaller_area_ranks_first_in_either_order():
    small = {"l": 1.0, "w": 2.0, "gm_id": 8.0, "sigma": 0.019, "area": 2.0}
    large = {"l": 2.0, "w": 2.0, "gm_id": 6.0, "sigma": 0.015, "area": 4.0}
    assert sizing.ranked_sources([large, small], TARGETS)[0] is small
    assert sizing.ranked_sources([small, large], TARGETS)[0] is small


def test_sampled_sigma_just_past_the_target_fails():
    assert sizing.sample_verdict(TARGETS.sigma_max + 1e-6, TARGETS).startswith("mismatch run")
    assert sizing.sample_verdict(TARGETS.sigma_max - 1e-6, TARGETS) == "fits"


@pytest.mark.parametrize("sample", [float("nan"), 0.0, -0.01])
def test_garbled_sampled_sigma_fails(sample):
    with pytest.raises(DesignError):
        sizing.sample_verdict(sample, TARGETS)


def test_sampled_sigma_of_the_design_source_is_near_the_fit():
    design = record.load()
    source, unit = design["devices"]["source"], design["unit_source"]
    sample = sizing.measured_sigma(source, unit["drawn_gm_id"])
    assert sample == pytest.approx(unit["sampled_sigma"], rel=1e-9)
    assert 1 / 1.5 < sample / unit["sigma"] < 1.5


# ---- targets ---------------------------------------------------------------

def test_targets_scale_with_the_segmentation():
    wide = Targets(row_bits=4, column_bits=6)
    assert wide.units == 1023 and wide.rows == 16 and wide.columns == 64
    assert TARGETS.units == 63
    assert TARGETS.load_nominal == pytest.approx(0.25 / 630e-6)


# ---- inputs ----------------------------------------------------------------

def test_wrong_kit_fails_clearly():
    corner = spice.Corner("tt", "tt", 1.8, 27.0, kit="nokit")
    with pytest.raises(DesignError, match="nokit"):
        sizing.resistor_values([corner], (4.0,))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "dac6.json"
    path.write_text("{ not json")
    with pytest.raises(DesignError):
        record.load(path)


def test_record_without_a_device_fails(tmp_path):
    data = json.loads(open(CASES / "record_provisional.json").read())
    del data["devices"]["cascode"]
    path = tmp_path / "dac6.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DesignError, match="cascode"):
        record.load(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(DesignError):
        record.load(tmp_path / "none.json")
