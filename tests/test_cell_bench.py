# ----------------------------------------------------------------------------
# test_cell_bench.py: unit cell benches and their measurements
# ----------------------------------------------------------------------------

import copy
import re
from pathlib import Path

import numpy as np
import pytest

from woolly_cells import DesignError, cell_bench, record, spice

CASES   = Path(__file__).parent / "cases"
VDD     = 1.8
CORNERS = ["tt", "ss", "ff"]
PORTS   = ("ROW", "ROW_NEXT", "COLUMN", "CLK", "OUTP", "OUTN", "VB_CAS", "VB_SRC", "VDDD", "VSSD", "VSSA")


def flatten(paths, folder):
    """The schematic as one flat unit_cell, its inner nets named as the extraction names them."""
    core_path, cell_path = paths
    core = re.search(r"^\.subckt current_core (.*?)$\n(.*?)^\.ends", core_path.read_text(), re.M | re.S)
    core_ports = core[1].split()
    devices = [line.split() for line in core[2].splitlines() if line.strip() and not line.startswith("*")]

    def net(name):
        return name if name in PORTS else name.lower()

    lines = []
    for line in cell_path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            lines.append(line)
        elif words[0] == "XCORE":
            outer = dict(zip(core_ports, words[1:-1]))
            for name, *rest in devices:
                terminals = [net(outer[node]) if node in outer else f"xcore_{node.lower()}" for node in rest[:4]]
                lines.append(" ".join([f"XCORE_{name}", *terminals, *rest[4:]]))
        else:
            lines.append(" ".join([words[0], *map(net, words[1:5]), *words[5:]]))
    path = Path(folder) / "unit_cell_flat.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def case(name):
    return cell_bench.read(spice.Result(CASES, {}, ""), name)


def figures(gatep_rising, gaten_rising):
    """Transition figures of both directions from (crossing, delay, common) of each."""
    names = ("crossing_v", "delay_s", "common_v")
    return {"gatep_rising": dict(zip(names, gatep_rising)), "gaten_rising": dict(zip(names, gaten_rising))}


BOUND = {"common_min": 0.50, "bound": 1.20}
GOOD  = (1.30, 0.2e-9, 0.60)


# ---- simulations -----------------------------------------------------------

@pytest.fixture(scope="module")
def design():
    return record.load()


@pytest.fixture(scope="module")
def schematic(design, tmp_path_factory):
    return cell_bench.schematic(design, tmp_path_factory.mktemp("schematic"))


@pytest.fixture(scope="module")
def transitions(design, schematic):
    return cell_bench.transition(design, schematic, CORNERS, label="test")


@pytest.mark.parametrize("corner", CORNERS)
def test_transition_holds_the_bounds(design, transitions, corner):
    bound = cell_bench.bounds(design, corner)
    row = cell_bench.judge(transitions[corner], bound, corner)
    assert row["crossing_holds"], row
    assert row["common_holds"], row
    assert row["delay_holds"], row


@pytest.mark.parametrize("corner", CORNERS)
def test_rising_output_leads_at_every_corner(transitions, corner):
    supply = spice.corner(corner).vdd
    for direction, row in transitions[corner].items():
        assert row["crossing_v"] > 0.5 * supply, (direction, row)
        assert 0 < row["delay_s"] < 1e-9, (direction, row)


def test_crossing_agrees_with_a_second_simulation(design, schematic, transitions):
    checked = spice.run(*cell_bench.crossing_check_job(design, schematic, "tt", label="test"))
    bench = transitions["tt"]["gatep_rising"]["crossing_v"]
    result = cell_bench.agreement(bench, checked.figures["crossing_v"])
    assert result["holds"], result


def test_added_capacitance_slows_the_latch(design, schematic, transitions):
    job = cell_bench.transition_job(design, schematic, "tt", added=20e-15, label="test_added")
    loaded = cell_bench.transition_figures(spice.run(*job), "tt")
    for direction, row in loaded.items():
        assert row["delay_s"] > transitions["tt"][direction]["delay_s"] + 10e-12, (direction, row)


def test_flat_netlist_with_extracted_names_gives_the_schematic_figures(design, schematic, transitions, tmp_path):
    flat = flatten(schematic, tmp_path)
    probes = cell_bench.extracted_probes(flat)
    assert probes["common"] == "xdut.xcore_common"
    found = cell_bench.transition(design, [flat], ["tt"], probes=probes, label="test_flat")["tt"]
    for direction, row in found.items():
        reference = transitions["tt"][direction]
        assert row["crossing_v"] == pytest.approx(reference["crossing_v"], abs=1e-3)
        assert row["common_v"] == pytest.approx(reference["common_v"], abs=1e-3)
        assert row["delay_s"] == pytest.approx(reference["delay_s"], abs=1e-12)


@pytest.mark.parametrize("corner", CORNERS)
def test_truth_table_holds(design, schematic, corner):
    rows = cell_bench.truth(design, schematic, [corner], label="test")[corner]
    assert len(rows) == len(cell_bench.truth_sequence())
    assert [row["slot"] for row in rows if not row["holds"]] == []


@pytest.fixture(scope="module")
def extracted():
    return [cell_bench.EXTRACTED], cell_bench.extracted_probes(cell_bench.EXTRACTED)


@pytest.fixture(scope="module")
def extracted_transitions(design, extracted):
    paths, probes = extracted
    return cell_bench.transition(design, paths, CORNERS, probes=probes, label="test_extracted")


@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_cell_holds_the_bounds(design, extracted_transitions, corner):
    row = cell_bench.judge(extracted_transitions[corner], cell_bench.bounds(design, corner), corner)
    assert row["crossing_holds"], row
    assert row["common_holds"], row
    assert row["delay_holds"], row


# With slots of 1 ns the falling latch output of the extracted cell at ss is
# still above 10 % of VDDD at the end of a slot: with CLK low it settles about
# 1.4 ns after the input edge.
@pytest.mark.parametrize("corner, slot", [
    ("tt", cell_bench.TRUTH_SLOT), ("ss", cell_bench.TRUTH_SLOT), ("ff", cell_bench.TRUTH_SLOT),
    ("tt", 1e-9),
    pytest.param("ss", 1e-9, marks=pytest.mark.xfail(strict=True, reason="listed miss: the latch outputs of the "
                                                     "extracted cell take about 1.4 ns to settle at ss")),
    ("ff", 1e-9),
])
def test_extracted_truth_table_holds(design, extracted, corner, slot):
    paths, probes = extracted
    rows = cell_bench.truth(design, paths, [corner], probes=probes, label="test_extracted", slot=slot)[corner]
    assert [row["slot"] for row in rows if not row["holds"]] == []


def test_closing_time_at_ff_is_bracketed_to_the_bisection_step(design, schematic):
    found = cell_bench.closing(design, schematic, ["ff"], label="test")["ff"]
    step = (cell_bench.CLOSING_SPAN[1] - cell_bench.CLOSING_SPAN[0]) / 2 ** cell_bench.CLOSING_RUNS
    for held in cell_bench.HELD:
        row = found[held]
        assert row["taken_s"] < row["closing_s"] <= row["taken_s"] + step + 1e-12, (held, row)
    assert found["closing_s"] == max(found[held]["closing_s"] for held in cell_bench.HELD)


# ---- bench inputs ----------------------------------------------------------

def test_missing_netlist_fails(design, tmp_path):
    with pytest.raises(DesignError, match="no netlist"):
        cell_bench.transition_job(design, [tmp_path / "none.spice"], "tt")


def test_record_without_cell_sizes_fails(design, schematic):
    bare = copy.deepcopy(design)
    del bare["control"]["write"]
    with pytest.raises(DesignError, match="control.write"):
        cell_bench.transition_job(bare, schematic, "tt")


def test_record_without_the_corner_fails(design, schematic):
    bare = copy.deepcopy(design)
    del bare["corners"]["ss"]
    with pytest.raises(DesignError, match="ss"):
        cell_bench.transition_job(bare, schematic, "ss")


def test_garbled_netlist_fails(design, tmp_path):
    broken = tmp_path / "unit_cell.spice"
    broken.write_text(".subckt unit_cell " + " ".join(PORTS) + "\nXbroken ROW nowhere unknown_model_name\n.ends\n")
    with pytest.raises(spice.SimulationError):
        spice.run(*cell_bench.transition_job(design, [broken], "tt", label="test_garbled"))


def test_added_capacitance_lands_on_the_probed_nets(design, schematic):
    deck, folder, expect = cell_bench.transition_job(design, schematic, "tt", added=5e-15, label="test_deck")
    assert "cgatep  xdut.gatep 0 5.000000e-15" in deck
    assert "cgaten  xdut.gaten 0 5.000000e-15" in deck
    bare, _, _ = cell_bench.transition_job(design, schematic, "tt", label="test_deck")
    assert "cgatep" not in bare
    assert folder.name == "unit_cell_transition_test_deck_tt" and expect == ()


def test_negative_added_capacitance_fails(design, schematic):
    with pytest.raises(DesignError):
        cell_bench.transition_job(design, schematic, "tt", added=-1e-15)


def test_input_edges_that_overlap_fail():
    with pytest.raises(DesignError):
        cell_bench.pwl(0, [(1e-9, 1), (1.05e-9, 0)], VDD)


# ---- extracted names -------------------------------------------------------

def test_extracted_names_are_found():
    probes = cell_bench.extracted_probes(CASES / "unit_cell_flat.spice")
    assert probes == {"gatep": "xdut.gatep", "gaten": "xdut.gaten", "sel": "xdut.sel", "selb": "xdut.selb",
                      "common": "xdut.xcore_common"}


def test_extracted_netlist_without_the_common_node_fails():
    with pytest.raises(DesignError, match="XCORE/COMMON"):
        cell_bench.extracted_probes(CASES / "unit_cell_flat_no_common.spice")


def test_extracted_netlist_naming_a_node_twice_fails():
    with pytest.raises(DesignError, match="not once"):
        cell_bench.extracted_probes(CASES / "unit_cell_flat_twice.spice")


def test_extracted_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt loads OUTP OUTN VDDA VSSA\n.ends loads\n")
    with pytest.raises(DesignError, match="no subcircuit unit_cell"):
        cell_bench.extracted_probes(path)
    with pytest.raises(DesignError, match="no netlist"):
        cell_bench.extracted_probes(tmp_path / "none.spice")


# ---- crossing --------------------------------------------------------------

TIME = np.linspace(0, 1e-9, 11)
UP   = np.linspace(0, VDD, 11)
DOWN = VDD - np.linspace(0, VDD, 11) * 2


def test_gatep_rising_with_gaten_falling():
    at, voltage = cell_bench.crossing(TIME, UP, np.clip(DOWN, 0, None))
    # 1.8 t = 1.8 - 3.6 t, with t in ns
    assert at == pytest.approx(1e-9 / 3, rel=1e-9)
    assert voltage == pytest.approx(0.6, rel=1e-9)


def test_gaten_rising_with_gatep_falling():
    up = np.interp(TIME, [0, 0.4e-9, 1e-9], [0, 0, VDD])
    down = np.interp(TIME, [0, 0.5e-9, 0.7e-9, 1e-9], [VDD, VDD, 0, 0])
    at, voltage = cell_bench.crossing(TIME, up, down)
    # 3 (t - 0.4) = 1.8 - 9 (t - 0.5), t = 0.625 ns, at 0.675 V
    assert at == pytest.approx(0.625e-9, rel=1e-9)
    assert voltage == pytest.approx(0.675, rel=1e-9)


def test_crossing_in_the_wrong_sense_fails():
    with pytest.raises(DesignError):
        cell_bench.crossing(TIME, np.clip(DOWN, 0, None), UP)


def test_waves_that_never_cross_fail():
    with pytest.raises(DesignError):
        cell_bench.crossing(TIME, UP * 0.2, np.full_like(TIME, VDD))


def test_crossing_before_the_given_time_is_not_taken():
    with pytest.raises(DesignError):
        cell_bench.crossing(TIME, UP, np.clip(DOWN, 0, None), after=0.4e-9)


def test_crossing_after_the_window_is_not_taken():
    with pytest.raises(DesignError):
        cell_bench.crossing(TIME, UP, np.clip(DOWN, 0, None), before=0.3e-9)


# ---- edges, lowest value and transition times ------------------------------

PULSE_TIME = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8]) * 1e-9
PULSE      = np.array([0, 0, VDD, VDD, 0, 0, VDD, VDD, 0])


def test_edge_time_at_a_level_and_direction():
    assert cell_bench.edge_time(PULSE_TIME, PULSE, VDD / 2, True) == pytest.approx(1.5e-9)
    assert cell_bench.edge_time(PULSE_TIME, PULSE, VDD / 2, False) == pytest.approx(3.5e-9)
    assert cell_bench.edge_time(PULSE_TIME, PULSE, VDD / 2, True, after=2e-9) == pytest.approx(5.5e-9)
    assert cell_bench.edge_time(PULSE_TIME, PULSE, 0.9 * VDD, True) == pytest.approx(1.9e-9)


def test_edge_that_never_comes_fails():
    with pytest.raises(DesignError):
        cell_bench.edge_time(PULSE_TIME, PULSE, 1.1 * VDD, True)
    with pytest.raises(DesignError):
        cell_bench.edge_time(PULSE_TIME, PULSE, VDD / 2, True, after=6e-9)


def test_lowest_value_in_a_window():
    wave = np.array([0.9, 0.8, 0.5, 0.7, 0.4, 0.9, 0.9, 0.9, 0.9])
    assert cell_bench.lowest(PULSE_TIME, wave, 0, 3.5e-9) == pytest.approx(0.5)
    assert cell_bench.lowest(PULSE_TIME, wave, 0, 8e-9) == pytest.approx(0.4)
    # the window's end lies between samples, on the way down to 0.4
    assert cell_bench.lowest(PULSE_TIME, wave, 0.5e-9, 3.75e-9) == pytest.approx(0.475)


def test_lowest_value_outside_the_run_fails():
    with pytest.raises(DesignError):
        cell_bench.lowest(PULSE_TIME, PULSE, 1e-9, 9e-9)
    with pytest.raises(DesignError):
        cell_bench.lowest(PULSE_TIME, PULSE, 3e-9, 3e-9)


def test_rise_and_fall_times_in_both_orders():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    slow_up = np.array([0, 0, VDD, VDD, 0, 0])
    assert cell_bench.transition_time(time, slow_up, 0, VDD, True) == pytest.approx(0.8e-9)
    assert cell_bench.transition_time(time, slow_up, 0, VDD, False) == pytest.approx(0.8e-9)
    unequal_time = np.array([0, 1, 1.5, 3, 5, 6]) * 1e-9
    fast_up = np.array([0, 0, VDD, VDD, 0, 0])
    assert cell_bench.transition_time(unequal_time, fast_up, 0, VDD, True) == pytest.approx(0.4e-9)
    assert cell_bench.transition_time(unequal_time, fast_up, 0, VDD, False) == pytest.approx(1.6e-9)


def test_edge_that_stops_short_of_ninety_percent_fails():
    time = np.array([0, 1, 2, 3]) * 1e-9
    with pytest.raises(DesignError):
        cell_bench.transition_time(time, np.array([0, 0, 0.85 * VDD, 0.85 * VDD]), 0, VDD, True)


# ---- garbled waveforms -----------------------------------------------------

def test_nan_in_a_waveform_fails():
    wave = UP.copy()
    wave[4] = np.nan
    for call in (lambda: cell_bench.crossing(TIME, wave, np.clip(DOWN, 0, None)),
                 lambda: cell_bench.edge_time(TIME, wave, VDD / 2, True),
                 lambda: cell_bench.lowest(TIME, wave, 0, 1e-9),
                 lambda: cell_bench.transition_time(TIME, wave, 0, VDD, True)):
        with pytest.raises(DesignError):
            call()


def test_time_that_runs_backwards_fails():
    time = TIME.copy()
    time[[3, 4]] = time[[4, 3]]
    with pytest.raises(DesignError):
        cell_bench.crossing(time, UP, np.clip(DOWN, 0, None))
    with pytest.raises(DesignError):
        cell_bench.edge_time(np.r_[TIME[:5], TIME[4], TIME[6:]], UP, VDD / 2, True)


def test_short_or_empty_waveform_fails():
    with pytest.raises(DesignError):
        cell_bench.crossing(TIME, UP[:-1], np.clip(DOWN, 0, None))
    with pytest.raises(DesignError):
        cell_bench.edge_time(TIME[:2], UP[:2], VDD / 2, True)
    with pytest.raises(DesignError):
        cell_bench.lowest([], [], 0, 1e-9)


# ---- transition figures from committed waveforms ---------------------------

def test_transition_figures_of_a_known_waveform():
    found = cell_bench.measure_transition(case("cell_transition_good.txt"), VDD)
    assert found["gatep_rising"]["crossing_v"] == pytest.approx(1.35, abs=1e-9)
    assert found["gatep_rising"]["delay_s"] == pytest.approx(0.325e-9, abs=1e-15)
    assert found["gatep_rising"]["common_v"] == pytest.approx(0.60, abs=1e-9)
    assert found["gatep_rising"]["sel_rise_s"] == pytest.approx(80e-12, abs=1e-15)
    assert found["gaten_rising"]["crossing_v"] == pytest.approx(1.125, abs=1e-9)
    assert found["gaten_rising"]["delay_s"] == pytest.approx(0.2875e-9, abs=1e-15)
    assert found["gaten_rising"]["common_v"] == pytest.approx(0.65, abs=1e-9)
    assert found["gaten_rising"]["sel_fall_s"] == pytest.approx(120e-12, abs=1e-15)


def test_swapped_edge_crosses_low_and_misses_the_bound():
    found = cell_bench.measure_transition(case("cell_transition_swapped.txt"), VDD)
    assert found["gatep_rising"]["crossing_v"] == pytest.approx(0.45, abs=1e-9)
    row = cell_bench.judge(found, BOUND, "tt")
    assert not row["crossing_holds"] and row["crossing_direction"] == "gatep_rising"


@pytest.mark.parametrize("name", ["cell_transition_nan.txt", "cell_transition_backwards.txt",
                                  "cell_transition_no_common.txt", "cell_transition_short.txt",
                                  "cell_transition_no_crossing.txt", "cell_transition_missing.txt"])
def test_garbled_transition_run_fails(name):
    with pytest.raises(DesignError):
        cell_bench.measure_transition(case(name), VDD)


# ---- bounds ----------------------------------------------------------------

def test_crossing_just_past_the_bound():
    under = cell_bench.judge(figures((BOUND["bound"] - 1e-3, *GOOD[1:]), GOOD), BOUND, "tt")
    over = cell_bench.judge(figures((BOUND["bound"] + 1e-3, *GOOD[1:]), GOOD), BOUND, "tt")
    assert not under["crossing_holds"] and over["crossing_holds"]


def test_common_node_just_past_its_floor():
    under = cell_bench.judge(figures(GOOD, (*GOOD[:2], BOUND["common_min"] - 1e-3)), BOUND, "ss")
    over = cell_bench.judge(figures(GOOD, (*GOOD[:2], BOUND["common_min"] + 1e-3)), BOUND, "ss")
    assert not under["common_holds"] and over["common_holds"]


def test_latch_delay_just_past_its_limit_at_ss():
    limit = cell_bench.DELAY_LIMIT["ss"]
    late = cell_bench.judge(figures(GOOD, (GOOD[0], limit + 1e-12, GOOD[2])), BOUND, "ss")
    early = cell_bench.judge(figures(GOOD, (GOOD[0], limit - 1e-12, GOOD[2])), BOUND, "ss")
    assert not late["delay_holds"] and early["delay_holds"]


def test_worst_direction_is_picked_in_either_order():
    low, high = (1.25, 0.30e-9, 0.55), (1.40, 0.20e-9, 0.70)
    for first, second, worst in ((low, high, "gatep_rising"), (high, low, "gaten_rising")):
        row = cell_bench.judge(figures(first, second), BOUND, "ss")
        assert row["crossing_v"] == 1.25 and row["crossing_direction"] == worst
        assert row["common_v"] == 0.55 and row["common_direction"] == worst
        assert row["delay_s"] == 0.30e-9 and row["delay_direction"] == worst


def test_worst_of_each_figure_may_come_from_different_directions():
    row = cell_bench.judge(figures((1.25, 0.20e-9, 0.70), (1.40, 0.30e-9, 0.55)), BOUND, "ss")
    assert row["crossing_direction"] == "gatep_rising"
    assert row["common_direction"] == "gaten_rising" and row["delay_direction"] == "gaten_rising"


def test_figure_that_is_not_a_number_fails():
    for bad in (float("nan"), float("inf"), None):
        with pytest.raises(DesignError):
            cell_bench.judge(figures((bad, *GOOD[1:]), GOOD), BOUND, "tt")
    with pytest.raises(DesignError):
        cell_bench.judge({"gatep_rising": dict(zip(("crossing_v", "delay_s", "common_v"), GOOD))}, BOUND, "tt")


def test_no_bound_leaves_the_crossing_unjudged():
    row = cell_bench.judge(figures(GOOD, GOOD), None, "tt")
    assert row["crossing_holds"] is None and row["common_holds"] is None
    result = {"corners": ["tt"], "bounds": {}, "sets": {"schematic": {"judged": {"tt": row}, "truth": {}}},
              "check": {"holds": True}}
    assert any("no crossing bound" in item for item in cell_bench.misses(result))


def test_record_without_a_crossing_bound_fails(design):
    with pytest.raises(DesignError, match="no crossing bound"):
        cell_bench.bounds({}, "tt")
    with pytest.raises(DesignError, match="no crossing bound"):
        cell_bench.bounds({"crossing": {"ss": BOUND}}, "tt")
    broken = copy.deepcopy(design)
    broken["crossing"]["tt"]["bound"] = float("nan")
    with pytest.raises(DesignError):
        cell_bench.bounds(broken, "tt")


def test_second_simulation_just_past_its_agreement():
    assert cell_bench.agreement(1.300, 1.300 + cell_bench.AGREEMENT - 1e-6)["holds"]
    assert not cell_bench.agreement(1.300, 1.300 + cell_bench.AGREEMENT + 1e-6)["holds"]
    assert not cell_bench.agreement(1.300, 0.9)["holds"]
    with pytest.raises(DesignError):
        cell_bench.agreement(1.300, float("nan"))


# ---- closing judgement -----------------------------------------------------

def closing_waves(flip, recover, offset=0.1e-9):
    """Closing-run waveforms with GATEP held: the data changes at offset, the latch flips or not."""
    clock = cell_bench.CLOSING_CLOCK
    time = np.linspace(0, cell_bench.CLOSING_STOP, 351)
    edge = cell_bench.EDGE
    clk = np.interp(time, [0, clock - edge / 2, clock + edge / 2], [0, 0, VDD])
    data = clock + offset
    sel = np.interp(time, [0, data - edge / 2, data + edge / 2], [VDD, VDD, 0])
    selb = VDD - np.interp(time, [0, data - edge, data], [VDD, VDD, 0])
    gatep = np.full_like(time, VDD)
    gaten = np.zeros_like(time)
    if flip:
        low, back = data + 0.2e-9, data + 0.5e-9
        gatep = np.interp(time, [0, data, low, back], [VDD, VDD, 0.3, VDD if recover else 0.3])
        gaten = np.interp(time, [0, data, low, back], [0, 0, 1.5, 0 if recover else 1.5])
    return {"time": time, "clk": clk, "sel": sel, "selb": selb, "gatep": gatep, "gaten": gaten,
            "common": np.full_like(time, 0.8)}


def test_latch_that_never_moves_keeps_its_state():
    held, skew = cell_bench.kept(closing_waves(False, False), VDD, "gatep_held", 0.1e-9)
    assert held
    # SELB leads SEL by half an edge, so the data changes at 0.1 ns less half an edge
    assert skew == pytest.approx(0.1e-9 - cell_bench.EDGE / 2, abs=1e-13)


def test_latch_that_flips_and_recovers_takes_the_new_data():
    held, _ = cell_bench.kept(closing_waves(True, True), VDD, "gatep_held", 0.1e-9)
    assert not held


def test_latch_that_flips_takes_the_new_data():
    held, _ = cell_bench.kept(closing_waves(True, False), VDD, "gatep_held", 0.1e-9)
    assert not held


def test_latch_that_holds_the_wrong_state_before_the_edges_fails():
    with pytest.raises(DesignError):
        cell_bench.kept(closing_waves(False, False), VDD, "gaten_held", 0.1e-9)


# ---- truth judgement -------------------------------------------------------

def truth_waves(transparent_when_high=False, sel_stuck=None):
    """Ideal truth-run waveforms, sampled once per slot, with an optional fault."""
    slots = cell_bench.truth_sequence()
    time, waves, stored = [], {name: [] for name in ("clk", "sel", "selb", "gatep", "gaten", "common")}, 0
    for number, (clk, row, row_next, column) in enumerate(slots):
        sel = int(row and (row_next or column))
        if sel_stuck is not None and number == sel_stuck:
            sel = 0.5
        if clk == 0 or transparent_when_high:
            stored = sel
        for at in (number * cell_bench.TRUTH_SLOT + 0.3e-9, (number + 1) * cell_bench.TRUTH_SLOT - 0.05e-9):
            time.append(at)
            for name, value in (("clk", clk), ("sel", sel), ("selb", 1 - sel), ("gatep", stored),
                                ("gaten", 1 - stored), ("common", 0.5)):
                waves[name].append(value * VDD)
    return dict(time=np.array(time), **{name: np.array(values) for name, values in waves.items()}), slots


def test_ideal_cell_holds_every_slot():
    waves, slots = truth_waves()
    rows = cell_bench.truth_rows(waves, VDD, slots)
    assert all(row["holds"] for row in rows)
    assert sum(row["clk"] == 1 for row in rows) == 2 * (len(cell_bench.COMBINATIONS) + 1)


def test_latch_that_follows_the_data_with_clk_high_fails():
    waves, slots = truth_waves(transparent_when_high=True)
    failing = [row for row in cell_bench.truth_rows(waves, VDD, slots) if not row["holds"]]
    assert failing and all(row["clk"] == 1 for row in failing)


def test_select_between_the_thresholds_fails():
    waves, slots = truth_waves(sel_stuck=3)
    rows = cell_bench.truth_rows(waves, VDD, slots)
    assert [row["slot"] for row in rows if not row["holds"]] == [3]
    assert rows[3]["sel"] is None


def test_truth_run_that_ends_early_fails():
    waves, slots = truth_waves()
    short = {name: values[:-6] for name, values in waves.items()}
    with pytest.raises(DesignError):
        cell_bench.truth_rows(short, VDD, slots)


def test_every_combination_is_seen_with_clk_low_and_high():
    slots = cell_bench.truth_sequence()
    for clk in (0, 1):
        assert {slot[1:] for slot in slots if slot[0] == clk} == set(cell_bench.COMBINATIONS)
