# ----------------------------------------------------------------------------
# test_logic.py: process factors, logic sizes and the crossing bound
# ----------------------------------------------------------------------------

import math

import pytest

from woolly_cells import DesignError, logic, netlist, spice


def fitted(corner, built, folder):
    result = spice.run(logic.bench_deck(corner), folder, ["rise_time", "fall_time"])
    k_n = logic.drive(built[("nfet_01v8", corner.name)], logic.LOGIC_LENGTH, corner.vdd)
    k_p = logic.drive(built[("pfet_01v8", corner.name)], logic.LOGIC_LENGTH, corner.vdd)
    return logic.fit(result.figures["rise_time"], result.figures["fall_time"], k_n, k_p)


# ---- process factors -------------------------------------------------------

def test_fit_against_a_hand_calculation():
    # 200 ps into 20 fF from a 0.42 / 0.15 nfet of 70 uA a square: 200e-12 * 70e-6 * 2.8 / 20e-15
    factors = logic.fit(300e-12, 200e-12, 70e-6, 30e-6)
    assert factors["a_n"] == pytest.approx(1.96, rel=1e-9)
    assert factors["a_p"] == pytest.approx(300e-12 * 30e-6 * 5.6 / 20e-15, rel=1e-9)


@pytest.mark.parametrize("bad", [0.0, -1e-12, math.nan, math.inf])
@pytest.mark.parametrize("slot", [0, 1, 2, 3])
def test_fit_refuses_a_figure_that_is_not_a_positive_number(bad, slot):
    values = [300e-12, 200e-12, 70e-6, 30e-6]
    values[slot] = bad
    with pytest.raises(DesignError, match="inverter fit"):
        logic.fit(*values)


def test_balance_against_a_hand_calculation():
    assert logic.balance({"a_n": 2.0, "a_p": 2.2, "k_n": 70e-6, "k_p": 28e-6}) == pytest.approx(2.75)


@pytest.mark.parametrize("bad", [0.0, math.nan])
def test_balance_refuses_a_garbled_factor(bad):
    with pytest.raises(DesignError, match="width ratio"):
        logic.balance({"a_n": 2.0, "a_p": bad, "k_n": 70e-6, "k_p": 28e-6})


def test_pfet_is_wider_and_rounded_up():
    control, ratio = logic.size_logic({"tt": {"a_n": 2.0, "a_p": 2.2, "k_n": 70e-6, "k_p": 28e-6}}, "tt")
    assert control["logic_nfet"]["w"] == logic.LEAST_WIDTH
    assert control["logic_pfet"]["w"] == 1.16
    assert control["inverter_pfet"] == control["logic_pfet"]


def test_width_rounds_up_to_the_grid_and_the_least_width():
    assert logic.snap_up(1.1501) == 1.16
    assert logic.snap_up(1.15) == 1.15
    assert logic.snap_up(0.1) == logic.LEAST_WIDTH


def test_edge_refuses_a_zero_load():
    with pytest.raises(DesignError, match="positive"):
        logic.edge(2.0, 70e-6, 0.42, 0.15, 0.0)


def test_factors_predict_a_second_inverter(built, tmp_path):
    # A wider inverter into a smaller load than the one the factors came from
    corner = spice.corner("tt")
    factors = fitted(corner, built, tmp_path / "fit")
    widths, load = {"nfet": 0.84, "pfet": 2.46}, 10e-15
    figures = spice.run(logic.bench_deck(corner, widths, load=load), tmp_path / "second",
                        ["rise_time", "fall_time"]).figures
    rise = logic.edge(factors["a_p"], factors["k_p"], widths["pfet"], logic.LOGIC_LENGTH, load)
    fall = logic.edge(factors["a_n"], factors["k_n"], widths["nfet"], logic.LOGIC_LENGTH, load)
    assert rise == pytest.approx(figures["rise_time"], rel=0.3)
    assert fall == pytest.approx(figures["fall_time"], rel=0.3)


# ---- crossing bound --------------------------------------------------------

def test_bound_just_under_the_supply_is_refused(built, design):
    point = dict(design["corners"]["ss"])
    bound = logic.crossing_bound(built[("nfet_01v8", "ss")], design["devices"], point, design["unit_current"])
    point["vdd"] = bound["bound"] - 0.001
    with pytest.raises(DesignError, match="at or above the supply"):
        logic.crossing_bound(built[("nfet_01v8", "ss")], design["devices"], point, design["unit_current"])
    point["vdd"] = bound["bound"] + 0.001
    assert logic.crossing_bound(built[("nfet_01v8", "ss")], design["devices"], point, design["unit_current"])


def test_bound_agrees_with_an_operating_point(built, design, tmp_path):
    # Both switch gates at the bound: each switch takes half the unit current
    # and the common node must sit where the cascode just saturates.
    corner = spice.corner("ss")
    point = design["corners"]["ss"]
    bound = logic.crossing_bound(built[("nfet_01v8", "ss")], design["devices"], point, design["unit_current"])
    core = tmp_path / "current_core.spice"
    core.write_text(netlist.render("current_core", design))
    deck = f"""* both switch gates at the crossing bound
{spice.header(corner)}
.include {core}
voutp outp   0 {point["lowest"]:.6f}
voutn outn   0 {point["lowest"]:.6f}
vgate gate   0 {bound["bound"]:.6f}
vcas  vb_cas 0 {point["vb_cas"]:.6f}
vsrc  vb_src 0 {point["vb_src"]:.6f}
x1 outp outn gate gate vb_cas vb_src 0 current_core
.control
op
let common = v(x1.common)
let share = i(voutp) / (i(voutp) + i(voutn))
print common share
.endc
.end
"""
    figures = spice.run(deck, tmp_path / "bound", ["common", "share"]).figures
    assert figures["common"] == pytest.approx(bound["common_min"], abs=0.01)
    assert figures["share"] == pytest.approx(0.5, abs=0.01)


# ---- latch -----------------------------------------------------------------

BOUNDS = {"tt": {"bound": 1.20, "common_min": 0.45}, "ss": {"bound": 1.35, "common_min": 0.55}}


def passing():
    return {"tt": {"crossing": 1.30, "common": 0.60, "delay": 0.2e-9},
            "ss": {"crossing": 1.40, "common": 0.58, "delay": 0.3e-9}}


def direction(crossing, common, delay):
    return {"crossing_v": crossing, "common_v": common, "delay_s": delay}


def test_candidates_run_from_the_smallest_area():
    areas = [round(4 * each["write"]["w"] * each["write"]["l"] + 2 * each["hold_down"]["w"] * each["hold_down"]["l"], 4)
             for each in logic.latch_candidates()]
    assert areas == sorted(areas)
    assert len(areas) == len(logic.WRITE_WIDTHS) * len(logic.HOLD_LENGTHS)


def test_verdict_fits_inside_every_limit():
    assert logic.latch_verdict(passing(), BOUNDS) == "fits"


@pytest.mark.parametrize("key, edge, past", [
    ("crossing", 1.35 + logic.CROSSING_MARGIN, -1e-4),
    ("common",   0.55 + logic.COMMON_MARGIN,   -1e-4),
    ("delay",    logic.LATCH_DELAY_MAX,         1e-13),
])
def test_verdict_just_past_each_limit(key, edge, past):
    figures = passing()
    figures["ss"][key] = edge - past
    assert logic.latch_verdict(figures, BOUNDS) == "fits"
    figures["ss"][key] = edge + past
    verdict = logic.latch_verdict(figures, BOUNDS)
    assert verdict != "fits" and "at ss" in verdict


def test_verdict_names_every_miss():
    figures = passing()
    figures["tt"]["crossing"], figures["ss"]["delay"] = 1.0, 1e-9
    verdict = logic.latch_verdict(figures, BOUNDS)
    assert "crossing 1.000 V" in verdict and "at tt" in verdict and "latch delay 1000 ps" in verdict


@pytest.mark.parametrize("change", ["nan", "missing", "corner"])
def test_verdict_refuses_garbled_figures(change):
    figures = passing()
    if change == "nan":
        figures["tt"]["common"] = math.nan
    elif change == "missing":
        del figures["tt"]["delay"]
    else:
        del figures["ss"]
    with pytest.raises(DesignError):
        logic.latch_verdict(figures, BOUNDS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_direction_in_both_orders(order):
    rows = [direction(1.40, 0.60, 0.2e-9), direction(1.35, 0.62, 0.3e-9)]
    figures = {name: rows[index] for name, index in zip(("gatep_rising", "gaten_rising"), order)}
    assert logic.worst_direction(figures) == {"crossing": 1.35, "common": 0.60, "delay": 0.3e-9}


@pytest.mark.parametrize("figures", [{}, {"gatep_rising": {"crossing_v": 1.4, "common_v": 0.6}},
                                     {"gatep_rising": direction(math.nan, 0.6, 0.2e-9)}])
def test_worst_direction_refuses_a_garbled_run(figures):
    with pytest.raises(DesignError):
        logic.worst_direction(figures)


def latches(count):
    return [{"write": logic.device(logic.PFET, 0.84 + 0.42 * index, 0.15),
             "hold_down": logic.device(logic.NFET, 0.42, 1.0)} for index in range(count)]


def failing():
    figures = passing()
    figures["ss"]["crossing"] = 1.0
    return figures


@pytest.mark.parametrize("results, chosen", [
    ([failing(), passing()], 1),
    ([passing(), failing()], 0),
    ([passing(), passing()], 0),
    (["no clean transition at ff", passing()], 1),
])
def test_size_latch_takes_the_first_that_fits(results, chosen):
    candidates = latches(len(results))
    latch, figures, tried = logic.size_latch(lambda given: results, BOUNDS, candidates)
    assert latch is candidates[chosen]
    assert len(tried) == chosen + 1 and tried[-1]["verdict"] == "fits"


def test_size_latch_with_none_that_fits_raises():
    with pytest.raises(DesignError, match="no latch of 2 tried"):
        logic.size_latch(lambda given: [failing(), "no clean transition at ss"], BOUNDS, latches(2))
    with pytest.raises(DesignError, match="no latch candidate"):
        logic.size_latch(lambda given: [], BOUNDS, [])
