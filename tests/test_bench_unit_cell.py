# ----------------------------------------------------------------------------
# test_bench_unit_cell.py: unit cell transition bench and its measurements
# ----------------------------------------------------------------------------

import copy
import re
from pathlib import Path

import pytest

from woolly_cells import DesignError, spice
from woolly_cells.benches import unit_cell, unit_cell_transition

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
    return unit_cell_transition.read(spice.Result(CASES, {}, ""), name)


def figures(gatep_rising, gaten_rising):
    """Transition figures of both directions from (crossing, delay, common) of each."""
    names = ("crossing_v", "delay_s", "common_v")
    return {"gatep_rising": dict(zip(names, gatep_rising)), "gaten_rising": dict(zip(names, gaten_rising))}


BOUND = {"common_min": 0.50, "bound": 1.20}
GOOD  = (1.30, 0.2e-9, 0.60)


# ---- simulations -----------------------------------------------------------

@pytest.fixture(scope="module")
def transitions(design, schematic):
    return unit_cell_transition.transition(design, schematic, CORNERS, label="test")


def assert_bounds_hold(design, figures, corner):
    bound = unit_cell_transition.bounds(design, corner)
    row = unit_cell_transition.judge(figures[corner], bound, corner)
    assert row["crossing_holds"], row
    assert row["common_holds"], row
    assert row["delay_holds"], row


@pytest.mark.parametrize("corner", CORNERS)
def test_transition_holds_the_bounds(design, transitions, corner):
    assert_bounds_hold(design, transitions, corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_rising_output_leads_at_every_corner(transitions, corner):
    supply = spice.corner(corner).vdd
    for direction, row in transitions[corner].items():
        assert row["crossing_v"] > 0.5 * supply, (direction, row)
        assert 0 < row["delay_s"] < 1e-9, (direction, row)


def test_crossing_agrees_with_a_second_simulation(design, schematic, transitions):
    checked = spice.run(*unit_cell_transition.crossing_check_job(design, schematic, "tt", label="test"))
    bench = transitions["tt"]["gatep_rising"]["crossing_v"]
    result = unit_cell_transition.agreement(bench, checked.figures["crossing_v"])
    assert result["holds"], result


def test_added_capacitance_slows_the_latch(design, schematic, transitions):
    job = unit_cell_transition.transition_job(design, schematic, "tt", added=20e-15, label="test_added")
    loaded = unit_cell_transition.transition_figures(spice.run(*job), "tt")
    for direction, row in loaded.items():
        assert row["delay_s"] > transitions["tt"][direction]["delay_s"] + 10e-12, (direction, row)


def test_flat_netlist_with_extracted_names_gives_the_schematic_figures(design, schematic, transitions, tmp_path):
    flat = flatten(schematic, tmp_path)
    probes = unit_cell_transition.extracted_probes(flat)
    assert probes["common"] == "xdut.xcore_common"
    found = unit_cell_transition.transition(design, [flat], ["tt"], probes=probes, label="test_flat")["tt"]
    for direction, row in found.items():
        reference = transitions["tt"][direction]
        assert row["crossing_v"] == pytest.approx(reference["crossing_v"], abs=1e-3)
        assert row["common_v"] == pytest.approx(reference["common_v"], abs=1e-3)
        assert row["delay_s"] == pytest.approx(reference["delay_s"], abs=1e-12)


@pytest.fixture(scope="module")
def extracted():
    return [unit_cell_transition.EXTRACTED], unit_cell_transition.extracted_probes(unit_cell_transition.EXTRACTED)


@pytest.fixture(scope="module")
def extracted_transitions(design, extracted):
    paths, probes = extracted
    return unit_cell_transition.transition(design, paths, CORNERS, probes=probes, label="test_extracted")


@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_cell_holds_the_bounds(design, extracted_transitions, corner):
    assert_bounds_hold(design, extracted_transitions, corner)


# ---- bench inputs ----------------------------------------------------------

def test_missing_netlist_fails(design, tmp_path):
    with pytest.raises(DesignError, match="no netlist"):
        unit_cell_transition.transition_job(design, [tmp_path / "none.spice"], "tt")


def test_record_without_cell_sizes_fails(design, schematic):
    bare = copy.deepcopy(design)
    del bare["control"]["write"]
    with pytest.raises(DesignError, match="control.write"):
        unit_cell_transition.transition_job(bare, schematic, "tt")


def test_record_without_the_corner_fails(design, schematic):
    bare = copy.deepcopy(design)
    del bare["corners"]["ss"]
    with pytest.raises(DesignError, match="ss"):
        unit_cell_transition.transition_job(bare, schematic, "ss")


def test_garbled_netlist_fails(design, tmp_path):
    broken = tmp_path / "unit_cell.spice"
    broken.write_text(".subckt unit_cell " + " ".join(PORTS) + "\nXbroken ROW nowhere unknown_model_name\n.ends\n")
    with pytest.raises(spice.SimulationError):
        spice.run(*unit_cell_transition.transition_job(design, [broken], "tt", label="test_garbled"))


def test_added_capacitance_lands_on_the_probed_nets(design, schematic):
    deck, folder, expect = unit_cell_transition.transition_job(design, schematic, "tt", added=5e-15, label="test_deck")
    assert "cgatep  xdut.gatep 0 5.000000e-15" in deck
    assert "cgaten  xdut.gaten 0 5.000000e-15" in deck
    bare, _, _ = unit_cell_transition.transition_job(design, schematic, "tt", label="test_deck")
    assert "cgatep" not in bare
    assert folder.name == "unit_cell_transition_test_deck_tt" and expect == ()


def test_negative_added_capacitance_fails(design, schematic):
    with pytest.raises(DesignError):
        unit_cell_transition.transition_job(design, schematic, "tt", added=-1e-15)


# ---- extracted names -------------------------------------------------------

def test_extracted_names_are_found():
    probes = unit_cell_transition.extracted_probes(CASES / "unit_cell_flat.spice")
    assert probes == {"gatep": "xdut.gatep", "gaten": "xdut.gaten", "sel": "xdut.sel", "selb": "xdut.selb",
                      "common": "xdut.xcore_common"}


def test_extracted_netlist_without_the_common_node_fails():
    with pytest.raises(DesignError, match="XCORE/COMMON"):
        unit_cell_transition.extracted_probes(CASES / "unit_cell_flat_no_common.spice")


def test_extracted_netlist_naming_a_node_twice_fails():
    with pytest.raises(DesignError, match="not once"):
        unit_cell_transition.extracted_probes(CASES / "unit_cell_flat_twice.spice")


def test_extracted_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt loads OUTP OUTN VDDA VSSA\n.ends loads\n")
    with pytest.raises(DesignError, match="no subcircuit unit_cell"):
        unit_cell_transition.extracted_probes(path)
    with pytest.raises(DesignError, match="no netlist"):
        unit_cell_transition.extracted_probes(tmp_path / "none.spice")


# ---- transition figures from committed waveforms ---------------------------

def test_transition_figures_of_a_known_waveform():
    found = unit_cell_transition.measure_transition(case("cell_transition_good.txt"), VDD)
    assert found["gatep_rising"]["crossing_v"] == pytest.approx(1.35, abs=1e-9)
    assert found["gatep_rising"]["delay_s"] == pytest.approx(0.325e-9, abs=1e-15)
    assert found["gatep_rising"]["common_v"] == pytest.approx(0.60, abs=1e-9)
    assert found["gatep_rising"]["sel_rise_s"] == pytest.approx(80e-12, abs=1e-15)
    assert found["gaten_rising"]["crossing_v"] == pytest.approx(1.125, abs=1e-9)
    assert found["gaten_rising"]["delay_s"] == pytest.approx(0.2875e-9, abs=1e-15)
    assert found["gaten_rising"]["common_v"] == pytest.approx(0.65, abs=1e-9)
    assert found["gaten_rising"]["sel_fall_s"] == pytest.approx(120e-12, abs=1e-15)


def test_swapped_edge_crosses_low_and_misses_the_bound():
    found = unit_cell_transition.measure_transition(case("cell_transition_swapped.txt"), VDD)
    assert found["gatep_rising"]["crossing_v"] == pytest.approx(0.45, abs=1e-9)
    row = unit_cell_transition.judge(found, BOUND, "tt")
    assert not row["crossing_holds"] and row["crossing_direction"] == "gatep_rising"


@pytest.mark.parametrize("name", ["cell_transition_nan.txt", "cell_transition_backwards.txt",
                                  "cell_transition_no_common.txt", "cell_transition_short.txt",
                                  "cell_transition_no_crossing.txt", "cell_transition_missing.txt"])
def test_garbled_transition_run_fails(name):
    with pytest.raises(DesignError):
        unit_cell_transition.measure_transition(case(name), VDD)


# ---- bounds ----------------------------------------------------------------

def test_crossing_just_past_the_bound():
    under = unit_cell_transition.judge(figures((BOUND["bound"] - 1e-3, *GOOD[1:]), GOOD), BOUND, "tt")
    over = unit_cell_transition.judge(figures((BOUND["bound"] + 1e-3, *GOOD[1:]), GOOD), BOUND, "tt")
    assert not under["crossing_holds"] and over["crossing_holds"]


def test_common_node_just_past_its_floor():
    under = unit_cell_transition.judge(figures(GOOD, (*GOOD[:2], BOUND["common_min"] - 1e-3)), BOUND, "ss")
    over = unit_cell_transition.judge(figures(GOOD, (*GOOD[:2], BOUND["common_min"] + 1e-3)), BOUND, "ss")
    assert not under["common_holds"] and over["common_holds"]


def test_latch_delay_just_past_its_limit_at_ss():
    limit = unit_cell_transition.DELAY_LIMIT["ss"]
    late = unit_cell_transition.judge(figures(GOOD, (GOOD[0], limit + 1e-12, GOOD[2])), BOUND, "ss")
    early = unit_cell_transition.judge(figures(GOOD, (GOOD[0], limit - 1e-12, GOOD[2])), BOUND, "ss")
    assert not late["delay_holds"] and early["delay_holds"]


def test_worst_direction_is_picked_in_either_order():
    low, high = (1.25, 0.30e-9, 0.55), (1.40, 0.20e-9, 0.70)
    for first, second, worst in ((low, high, "gatep_rising"), (high, low, "gaten_rising")):
        row = unit_cell_transition.judge(figures(first, second), BOUND, "ss")
        assert row["crossing_v"] == 1.25 and row["crossing_direction"] == worst
        assert row["common_v"] == 0.55 and row["common_direction"] == worst
        assert row["delay_s"] == 0.30e-9 and row["delay_direction"] == worst


def test_worst_of_each_figure_may_come_from_different_directions():
    row = unit_cell_transition.judge(figures((1.25, 0.20e-9, 0.70), (1.40, 0.30e-9, 0.55)), BOUND, "ss")
    assert row["crossing_direction"] == "gatep_rising"
    assert row["common_direction"] == "gaten_rising" and row["delay_direction"] == "gaten_rising"


def test_figure_that_is_not_a_number_fails():
    for bad in (float("nan"), float("inf"), None):
        with pytest.raises(DesignError):
            unit_cell_transition.judge(figures((bad, *GOOD[1:]), GOOD), BOUND, "tt")
    with pytest.raises(DesignError):
        unit_cell_transition.judge({"gatep_rising": dict(zip(("crossing_v", "delay_s", "common_v"), GOOD))}, BOUND, "tt")


def test_no_bound_leaves_the_crossing_unjudged():
    row = unit_cell_transition.judge(figures(GOOD, GOOD), None, "tt")
    assert row["crossing_holds"] is None and row["common_holds"] is None
    result = {"corners": ["tt"], "bounds": {}, "sets": {"schematic": {"judged": {"tt": row}, "truth": {}}},
              "check": {"holds": True}}
    assert any("no crossing bound" in item for item in unit_cell.misses(result))


def test_record_without_a_crossing_bound_fails(design):
    with pytest.raises(DesignError, match="no crossing bound"):
        unit_cell_transition.bounds({}, "tt")
    with pytest.raises(DesignError, match="no crossing bound"):
        unit_cell_transition.bounds({"crossing": {"ss": BOUND}}, "tt")
    broken = copy.deepcopy(design)
    broken["crossing"]["tt"]["bound"] = float("nan")
    with pytest.raises(DesignError):
        unit_cell_transition.bounds(broken, "tt")


def test_second_simulation_just_past_its_agreement():
    assert unit_cell_transition.agreement(1.300, 1.300 + unit_cell_transition.AGREEMENT - 1e-6)["holds"]
    assert not unit_cell_transition.agreement(1.300, 1.300 + unit_cell_transition.AGREEMENT + 1e-6)["holds"]
    assert not unit_cell_transition.agreement(1.300, 0.9)["holds"]
    with pytest.raises(DesignError):
        unit_cell_transition.agreement(1.300, float("nan"))
