# ----------------------------------------------------------------------------
# test_bench_unit_cell_truth.py: truth table bench of the unit cell
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from woolly_cells import DesignError
from woolly_cells.benches import unit_cell_transition, unit_cell_truth

VDD     = 1.8
CORNERS = ["tt", "ss", "ff"]


# ---- simulations -----------------------------------------------------------

@pytest.fixture(scope="module")
def extracted():
    return [unit_cell_transition.EXTRACTED], unit_cell_transition.extracted_probes(unit_cell_transition.EXTRACTED)


@pytest.mark.parametrize("corner", CORNERS)
def test_truth_table_holds(design, schematic, corner):
    rows = unit_cell_truth.truth(design, schematic, [corner], label="test")[corner]
    assert len(rows) == len(unit_cell_truth.truth_sequence())
    assert [row["slot"] for row in rows if not row["holds"]] == []


# With slots of 1 ns the falling latch output of the extracted cell at ss is
# still above 10 % of VDDD at the end of a slot: with CLK low it settles about
# 1.4 ns after the input edge.
@pytest.mark.parametrize("corner, slot", [
    ("tt", unit_cell_truth.TRUTH_SLOT), ("ss", unit_cell_truth.TRUTH_SLOT), ("ff", unit_cell_truth.TRUTH_SLOT),
    ("tt", 1e-9),
    pytest.param("ss", 1e-9, marks=pytest.mark.xfail(strict=True, reason="listed miss: the latch outputs of the "
                                                     "extracted cell take about 1.4 ns to settle at ss")),
    ("ff", 1e-9),
])
def test_extracted_truth_table_holds(design, extracted, corner, slot):
    paths, probes = extracted
    rows = unit_cell_truth.truth(design, paths, [corner], probes=probes, label="test_extracted", slot=slot)[corner]
    assert [row["slot"] for row in rows if not row["holds"]] == []


# ---- truth judgement -------------------------------------------------------

def truth_waves(transparent_when_high=False, sel_stuck=None):
    """Ideal truth-run waveforms, sampled once per slot, with an optional fault."""
    slots = unit_cell_truth.truth_sequence()
    time, waves, stored = [], {name: [] for name in ("clk", "sel", "selb", "gatep", "gaten", "common")}, 0
    for number, (clk, row, row_next, column) in enumerate(slots):
        sel = int(row and (row_next or column))
        if sel_stuck is not None and number == sel_stuck:
            sel = 0.5
        if clk == 0 or transparent_when_high:
            stored = sel
        for at in (number * unit_cell_truth.TRUTH_SLOT + 0.3e-9, (number + 1) * unit_cell_truth.TRUTH_SLOT - 0.05e-9):
            time.append(at)
            for name, value in (("clk", clk), ("sel", sel), ("selb", 1 - sel), ("gatep", stored),
                                ("gaten", 1 - stored), ("common", 0.5)):
                waves[name].append(value * VDD)
    return dict(time=np.array(time), **{name: np.array(values) for name, values in waves.items()}), slots


def test_ideal_cell_holds_every_slot():
    waves, slots = truth_waves()
    rows = unit_cell_truth.truth_rows(waves, VDD, slots)
    assert all(row["holds"] for row in rows)
    assert sum(row["clk"] == 1 for row in rows) == 2 * (len(unit_cell_truth.COMBINATIONS) + 1)


def test_latch_that_follows_the_data_with_clk_high_fails():
    waves, slots = truth_waves(transparent_when_high=True)
    failing = [row for row in unit_cell_truth.truth_rows(waves, VDD, slots) if not row["holds"]]
    assert failing and all(row["clk"] == 1 for row in failing)


def test_select_between_the_thresholds_fails():
    waves, slots = truth_waves(sel_stuck=3)
    rows = unit_cell_truth.truth_rows(waves, VDD, slots)
    assert [row["slot"] for row in rows if not row["holds"]] == [3]
    assert rows[3]["sel"] is None


def test_truth_run_that_ends_early_fails():
    waves, slots = truth_waves()
    short = {name: values[:-6] for name, values in waves.items()}
    with pytest.raises(DesignError):
        unit_cell_truth.truth_rows(short, VDD, slots)


def test_every_combination_is_seen_with_clk_low_and_high():
    slots = unit_cell_truth.truth_sequence()
    for clk in (0, 1):
        assert {slot[1:] for slot in slots if slot[0] == clk} == set(unit_cell_truth.COMBINATIONS)
