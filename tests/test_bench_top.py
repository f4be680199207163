# ----------------------------------------------------------------------------
# test_bench_top.py: ports, stimulus and ideal output of the top
# ----------------------------------------------------------------------------

import pytest

from woolly_cells import DesignError
from woolly_cells.benches import top
from woolly_cells.benches.shared import EDGE

LSB  = 7.938e-3
STOP = 20e-9
TINY = 1e-6


# ---- stimulus --------------------------------------------------------------

def test_clock_is_low_at_the_start_and_rises_each_period():
    assert top.rising_edges(STOP) == pytest.approx([1e-9, 11e-9])
    assert top.falling_edges(STOP) == pytest.approx([6e-9, 16e-9])
    assert top.clock_wave(STOP, 1.8).startswith("pwl(0.000000e+00 0.000000 ")


def test_edge_that_would_end_after_the_run_is_left_out():
    assert top.falling_edges(16e-9 + EDGE / 2 + 1e-13) == pytest.approx([6e-9, 16e-9])
    assert top.falling_edges(16e-9 + EDGE / 2) == pytest.approx([6e-9])


def test_bits_change_at_the_rising_edges_only():
    waves = top.bit_waves((0, 63, 32), STOP, 1.8)
    # B5 rises once at 1 ns, B0 rises at 1 ns and falls at 11 ns
    assert waves["B5"] == "pwl(0.000000e+00 0.000000 9.500000e-10 0.000000 1.050000e-09 1.800000)"
    assert "1.095000e-08 1.800000 1.105000e-08 0.000000" in waves["B0"]


def test_each_window_is_read_before_the_next_latch_opening():
    found = top.windows((0, 63, 32), STOP)
    assert [each["code"] for each in found] == [0, 63, 32]
    assert [each["read"] for each in found] == pytest.approx([6e-9 - EDGE, 16e-9 - EDGE, STOP])


def test_sequence_shorter_than_the_run_fails():
    with pytest.raises(DesignError):
        top.launches((0, 63), STOP)


# ---- netlist ---------------------------------------------------------------

def test_ports_in_the_expected_order_pass(tmp_path):
    path = tmp_path / "dac6.spice"
    path.write_text("* top\n.subckt dac6 " + " ".join(top.PORTS) + "\nR1 a b 1\n.ends dac6\n")
    assert top.ports(path) == top.PORTS
    assert top.elements(path) == {"devices": 0, "resistors": 1, "capacitors": 0}


def test_ports_with_two_swapped_fail(tmp_path):
    swapped = list(top.PORTS)
    swapped[8], swapped[9] = swapped[9], swapped[8]
    path = tmp_path / "dac6.spice"
    path.write_text(".subckt dac6 " + " ".join(swapped) + "\n.ends dac6\n")
    with pytest.raises(DesignError, match="not B0"):
        top.ports(path)


def test_missing_or_foreign_netlist_fails(tmp_path):
    with pytest.raises(DesignError):
        top.ports(tmp_path / "none.spice")
    path = tmp_path / "other.spice"
    path.write_text(".subckt loads OUTP OUTN VDDA VSSA\n.ends loads\n")
    with pytest.raises(DesignError, match="no subcircuit"):
        top.ports(path)


# ---- output ----------------------------------------------------------------

def test_ideal_output_runs_from_minus_to_plus_full_scale():
    # 63 LSB of 7.938 mV is 0.5001 V, split evenly about zero
    assert top.ideal(0, LSB) == pytest.approx(-0.250047, abs=1e-6)
    assert top.ideal(63, LSB) == pytest.approx(0.250047, abs=1e-6)
    assert top.ideal(32, LSB) == pytest.approx(LSB / 2)


def test_record_lsb_is_two_unit_currents_on_one_load():
    record = {"unit_current": 10e-6, "load": {"ohms": {"tt": 396.9}}}
    assert top.record_lsb(record, "tt") == pytest.approx(7.938e-3)
    with pytest.raises(DesignError):
        top.record_lsb({"unit_current": 10e-6, "load": {"ohms": {}}}, "tt")


# ---- run usage -------------------------------------------------------------

def test_clocks_just_past_their_bounds_fail():
    low, high = top.CLOCKS
    top.clocks_agree(low * 100 + TINY, 100.0)
    top.clocks_agree(high * 100 - TINY, 100.0)
    with pytest.raises(DesignError):
        top.clocks_agree(low * 100 - TINY, 100.0)
    with pytest.raises(DesignError):
        top.clocks_agree(high * 100 + TINY, 100.0)
