# ----------------------------------------------------------------------------
# test_bench_current_core.py: extracted current core against the sizing prediction
# ----------------------------------------------------------------------------

import pytest

from woolly_cells import DesignError, drawn, netlist
from woolly_cells.benches import current_core

CURRENT = 10e-6
RL      = 2e8


def fake_record():
    return {"unit_current": CURRENT, "corners": {"tt": {"rl": RL}, "ss": {"rl": RL}}}


def row(current, resistance, corner="tt"):
    return current_core.compare(fake_record(), {corner: {"unit_current": current, "output_resistance": resistance}})[corner]


# ---- prediction at one point -----------------------------------------------

def test_extracted_core_matches_the_prediction_at_tt(design):
    measured = current_core.measure(design, corner_names=["tt"], label="test")
    result = current_core.compare(design, measured)["tt"]
    assert result["current_holds"], result
    assert result["rl_holds"], result


def test_schematic_core_carries_the_unit_current_at_the_record_bias(design, tmp_path):
    schematic = tmp_path / "current_core.spice"
    schematic.write_text(netlist.render("current_core", design))
    measured = current_core.measure(design, netlist=schematic, label="test_schematic")
    rows = drawn.current_check(measured, design["unit_current"], ["tt", "ss", "ff"])
    assert all(row["holds"] for row in rows.values()), rows


def test_rl_of_the_prediction_is_the_whole_stack(design):
    # The source alone gives a few Mohm; a stack without the switch about 36 times less than with it.
    assert design["corners"]["tt"]["rl"] > 20e6


# ---- limits ----------------------------------------------------------------

def test_current_just_inside_the_tolerance_holds():
    assert row(CURRENT * (1 + current_core.CURRENT_TOLERANCE - 1e-6), RL)["current_holds"]
    assert row(CURRENT * (1 - current_core.CURRENT_TOLERANCE + 1e-6), RL)["current_holds"]


def test_current_just_past_the_tolerance_fails():
    assert not row(CURRENT * (1 + current_core.CURRENT_TOLERANCE + 1e-6), RL)["current_holds"]
    assert not row(CURRENT * (1 - current_core.CURRENT_TOLERANCE - 1e-6), RL)["current_holds"]


def test_current_off_by_two_fails():
    assert not row(2 * CURRENT, RL)["current_holds"]
    assert not row(CURRENT / 2, RL)["current_holds"]


def test_rl_just_past_the_factor_fails_both_ways():
    assert not row(CURRENT, RL * current_core.RL_FACTOR * (1 + 1e-6))["rl_holds"]
    assert not row(CURRENT, RL / current_core.RL_FACTOR * (1 - 1e-6))["rl_holds"]
    assert row(CURRENT, RL * current_core.RL_FACTOR * (1 - 1e-6))["rl_holds"]
    assert row(CURRENT, RL / current_core.RL_FACTOR * (1 + 1e-6))["rl_holds"]


def test_rl_off_by_two_fails():
    assert not row(CURRENT, 2 * RL)["rl_holds"]
    assert not row(CURRENT, RL / 2)["rl_holds"]


# ---- inputs ----------------------------------------------------------------

def test_non_positive_figure_fails():
    with pytest.raises(DesignError):
        row(-CURRENT, RL)
    with pytest.raises(DesignError):
        row(CURRENT, 0.0)


def test_missing_netlist_fails(design, tmp_path):
    with pytest.raises(DesignError):
        current_core.measure(design, netlist=tmp_path / "none.spice", corner_names=["tt"])


def test_record_without_the_corner_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(DesignError):
        current_core.measure({"corners": {}}, netlist=netlist, corner_names=["tt"])


def test_garbled_netlist_fails(design, tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt current_core OUTP OUTN\nXbroken OUTP nowhere unknown_model_name\n.ends\n")
    with pytest.raises(DesignError):
        current_core.measure(design, netlist=netlist, corner_names=["tt"], label="garbled")
