# ----------------------------------------------------------------------------
# test_bench_unit_cell_closing.py: closing time bench of the unit cell latch
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from woolly_cells import DesignError
from woolly_cells.benches import shared, unit_cell_closing

VDD = 1.8


# ---- simulation ------------------------------------------------------------

def test_closing_time_at_ff_is_bracketed_to_the_bisection_step(design, schematic):
    found = unit_cell_closing.closing(design, schematic, ["ff"], label="test")["ff"]
    step = (unit_cell_closing.CLOSING_SPAN[1] - unit_cell_closing.CLOSING_SPAN[0]) / 2 ** unit_cell_closing.CLOSING_RUNS
    for held in unit_cell_closing.HELD:
        row = found[held]
        assert row["taken_s"] < row["closing_s"] <= row["taken_s"] + step + 1e-12, (held, row)
    assert found["closing_s"] == max(found[held]["closing_s"] for held in unit_cell_closing.HELD)


# ---- closing judgement -----------------------------------------------------

def closing_waves(flip, recover, offset=0.1e-9):
    """Closing-run waveforms with GATEP held: the data changes at offset, the latch flips or not."""
    clock = unit_cell_closing.CLOSING_CLOCK
    time = np.linspace(0, unit_cell_closing.CLOSING_STOP, 351)
    edge = shared.EDGE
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
    held, skew = unit_cell_closing.kept(closing_waves(False, False), VDD, "gatep_held", 0.1e-9)
    assert held
    # SELB leads SEL by half an edge, so the data changes at 0.1 ns less half an edge
    assert skew == pytest.approx(0.1e-9 - shared.EDGE / 2, abs=1e-13)


def test_latch_that_flips_and_recovers_takes_the_new_data():
    held, _ = unit_cell_closing.kept(closing_waves(True, True), VDD, "gatep_held", 0.1e-9)
    assert not held


def test_latch_that_flips_takes_the_new_data():
    held, _ = unit_cell_closing.kept(closing_waves(True, False), VDD, "gatep_held", 0.1e-9)
    assert not held


def test_latch_that_holds_the_wrong_state_before_the_edges_fails():
    with pytest.raises(DesignError):
        unit_cell_closing.kept(closing_waves(False, False), VDD, "gaten_held", 0.1e-9)
