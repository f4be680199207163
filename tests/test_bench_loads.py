# ----------------------------------------------------------------------------
# test_bench_loads.py: extracted output loads against the design record
# ----------------------------------------------------------------------------

import math

import pytest

from woolly_cells import DesignError, spice
from woolly_cells.benches import loads

OHMS      = 400.0
UNITS     = 63
CURRENT   = 10e-6
TOLERANCE = loads.TOLERANCE


def fake_record():
    return {"units": UNITS, "unit_current": CURRENT, "load": {"ohms": {"tt": OHMS}}}


def row(outp, outn=OHMS):
    return loads.compare(fake_record(), {"tt": {"outp": outp, "outn": outn}})["tt"]


def sample(seed, outp, outn):
    return {"seed": seed, "outp": outp, "outn": outn}


# ---- record at one corner --------------------------------------------------

def test_extracted_loads_match_the_record_at_tt(design):
    measured = loads.measure(design, corner_names=["tt"], seeds=(), label="test")
    result = loads.compare(design, measured["corners"])["tt"]
    assert result["outp"]["holds"], result
    assert result["outn"]["holds"], result


def test_kit_mismatch_section_varies_res_high_po():
    terms = loads.kit_terms(spice.corner(loads.MISMATCH_CORNER))
    assert terms["switch"] == 1, terms
    assert terms["body"] > 0 and terms["head"] > 0, terms


# ---- limits ----------------------------------------------------------------

def test_load_just_inside_the_tolerance_holds():
    for factor in (1 + TOLERANCE - 1e-6, 1 - TOLERANCE + 1e-6):
        assert row(OHMS * factor)["holds"]
        assert row(OHMS, OHMS * factor)["holds"]


def test_load_just_past_the_tolerance_fails_both_ways():
    for factor in (1 + TOLERANCE + 1e-6, 1 - TOLERANCE - 1e-6):
        assert not row(OHMS * factor)["holds"]
        assert not row(OHMS, OHMS * factor)["holds"]


# ---- pair effect -----------------------------------------------------------

def test_gain_error_of_two_given_loads():
    # 63 x (401 - 399) / (401 + 399) = 0.1575 LSB, and half of it at mid scale.
    effect = loads.pair_effect(401.0, 399.0, UNITS)
    assert effect["gain_error_lsb"] == pytest.approx(0.1575, rel=1e-9)
    assert effect["offset_lsb"] == pytest.approx(0.07875, rel=1e-9)


def test_pair_effect_agrees_with_the_output_at_every_code():
    rp, rn = 402.0, 397.0
    output = [code * CURRENT * rp - (UNITS - code) * CURRENT * rn for code in range(UNITS + 1)]
    lsb = (output[-1] - output[0]) / UNITS
    effect = loads.pair_effect(rp, rn, UNITS)
    assert effect["gain_error_lsb"] == pytest.approx((UNITS * CURRENT * rp - UNITS * CURRENT * rn) / lsb, rel=1e-9)
    assert effect["offset_lsb"] == pytest.approx((output[31] + output[32]) / 2 / lsb, rel=1e-9)


# ---- statistics ------------------------------------------------------------

def test_statistics_of_three_samples():
    samples = [sample(1, 402.0, 398.0), sample(2, 399.0, 401.0), sample(3, 400.0, 400.0)]
    gains = [0.315, -0.1575, 0.0]
    mean = sum(gains) / 3
    sigma = math.sqrt(sum((gain - mean) ** 2 for gain in gains) / 2)
    result = loads.statistics(samples, UNITS)
    summary = result["summary"]["gain_error_lsb"]
    assert result["varied"]
    assert summary["largest"] == pytest.approx(0.315, rel=1e-9)
    assert summary["mean"] == pytest.approx(mean, rel=1e-9)
    assert summary["sigma"] == pytest.approx(sigma, rel=1e-9)
    assert result["summary"]["offset_lsb"]["sigma"] == pytest.approx(sigma / 2, rel=1e-9)


def test_samples_that_do_not_vary_are_flagged():
    result = loads.statistics([sample(seed, OHMS, OHMS) for seed in (1, 2, 3)], UNITS)
    assert not result["varied"]
    assert result["summary"]["gain_error_lsb"]["sigma"] == 0


def test_loads_that_differ_but_never_vary_are_flagged():
    result = loads.statistics([sample(seed, 401.0, 399.0) for seed in (1, 2, 3)], UNITS)
    assert not result["varied"]


def test_one_sample_gives_no_sigma():
    with pytest.raises(DesignError):
        loads.statistics([sample(1, 401.0, 399.0)], UNITS)


# ---- inputs ----------------------------------------------------------------

def test_missing_netlist_fails(design, tmp_path):
    with pytest.raises(DesignError):
        loads.measure(design, netlist=tmp_path / "none.spice", corner_names=["tt"], seeds=())


def test_record_without_the_corner_fails(tmp_path):
    netlist = tmp_path / "loads.spice"
    netlist.write_text("* empty\n")
    bare = {"units": UNITS, "unit_current": CURRENT, "load": {"ohms": {}}}
    with pytest.raises(DesignError):
        loads.measure(bare, netlist=netlist, corner_names=["tt"], seeds=())


def test_repeated_seed_fails(design):
    with pytest.raises(DesignError):
        loads.measure(design, corner_names=[], seeds=(1, 2, 2))


def test_figure_without_a_number_fails():
    figures = spice.parse_figures("r_outp =\nr_outn = 396.9\n")
    with pytest.raises(DesignError):
        loads.resistances(figures, "deck")


def test_figure_that_is_not_a_number_fails():
    with pytest.raises(DesignError):
        loads.resistances(spice.parse_figures("r_outp = 396.9\nr_outn = nan\n"), "deck")
    with pytest.raises(DesignError):
        loads.resistances({"r_outp": 396.9, "r_outn": float("nan")}, "deck")
    with pytest.raises(DesignError):
        loads.resistances({"r_outp": 396.9, "r_outn": -396.9}, "deck")
