# ----------------------------------------------------------------------------
# test_bench_linearity.py: figures and guards of the linearity bench
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from woolly_cells import DesignError, dc_copy, spice
from woolly_cells.benches import linearity

CASES  = Path(__file__).parent / "cases"
CODES  = 64
LSB    = 8.0e-3
RECORD = {"segmentation": {"row_bits": 3, "column_bits": 3}, "unit_current": 10e-6,
          "load": {"ohms": {"tt": 400.0, "ss": 480.0, "ff": 330.0}}}
PORTS  = "B0 B1 B2 B3 B4 B5 CLK IBIAS OUTP OUTN VDDA VSSA VDDD VSSD"


def sweep(steps=None):
    """V(OUTN) - V(OUTP) of a converter whose code steps are given in LSB, ideal elsewhere."""
    steps = np.ones(CODES - 1) if steps is None else np.asarray(steps, float)
    return np.concatenate([[0.0], np.cumsum(steps)]) * LSB - (CODES - 1) / 2 * LSB


def steps_with(changes):
    steps = np.ones(CODES - 1)
    for step, value in changes.items():
        steps[step] += value
    return steps


def one_step(step, size):
    """One step off by size LSB, made up over the four steps after it so that the end points stay."""
    return {step: size, **{step + offset: -size / 4 for offset in range(1, 5)}}


def expected(vout):
    return vout[-1] - vout[0]


# ---- figures ---------------------------------------------------------------

def test_ideal_sweep_has_no_error():
    vout = sweep()
    found = linearity.linearity(vout, expected(vout))
    assert found["lsb_mv"] == pytest.approx(LSB * 1e3)
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-9) and found["inl_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("size", [0.2499, 0.2501])
def test_dnl_either_side_of_its_limit_is_reported_as_it_is(size):
    vout = sweep(steps_with(one_step(20, size)))
    found = linearity.linearity(vout, expected(vout))
    assert found["dnl_lsb"] == pytest.approx(size, abs=1e-9) and found["dnl_code"] == 21


@pytest.mark.parametrize("size", [0.4999, 0.5001])
def test_inl_either_side_of_its_limit_is_reported_as_it_is(size):
    share = size / 3
    vout = sweep(steps_with({10: share, 11: share, 12: share, 13: -share, 14: -share, 15: -share}))
    found = linearity.linearity(vout, expected(vout))
    assert found["inl_lsb"] == pytest.approx(size, abs=1e-9) and found["inl_code"] == 13
    assert found["dnl_lsb"] < 0.25


@pytest.mark.parametrize("first, second, signed, code", [(0.2, -0.1, 0.2, 6), (-0.1, 0.2, 0.2, 41),
                                                         (0.1, -0.2, -0.2, 41), (-0.2, 0.1, -0.2, 6)])
def test_largest_magnitude_wins_whatever_its_sign_and_order(first, second, signed, code):
    vout = sweep(steps_with(one_step(5, first) | one_step(40, second)))
    found = linearity.linearity(vout, expected(vout))
    assert found["dnl_lsb"] == pytest.approx(0.2)
    assert found["dnl_signed_lsb"] == pytest.approx(signed) and found["dnl_code"] == code


def test_step_the_wrong_way_is_a_dnl_below_minus_one():
    vout = sweep(steps_with(one_step(30, -1.5)))
    found = linearity.linearity(vout, expected(vout))
    assert found["dnl_signed_lsb"] == pytest.approx(-1.5) and found["dnl_lsb"] == pytest.approx(1.5)


def test_output_of_the_wrong_sense_fails():
    vout = sweep()
    with pytest.raises(DesignError, match="rises with the code"):
        linearity.linearity(-vout, expected(vout))


@pytest.mark.parametrize("error", [-0.0499, 0.0499])
def test_full_scale_just_inside_the_guard_holds(error):
    vout = sweep()
    assert linearity.linearity(vout, expected(vout) / (1 + error))["full_scale_error_pct"] == pytest.approx(100 * error)


@pytest.mark.parametrize("error", [-0.0501, 0.0501])
def test_full_scale_just_past_the_guard_fails(error):
    vout = sweep()
    with pytest.raises(DesignError, match="from the expected"):
        linearity.linearity(vout, expected(vout) / (1 + error))


def test_short_or_garbled_sweep_fails():
    with pytest.raises(DesignError):
        linearity.linearity(sweep()[:2], 0.5)
    garbled = sweep()
    garbled[9] = np.nan
    with pytest.raises(DesignError):
        linearity.linearity(garbled, 0.5)


def test_expected_full_scale_is_every_unit_on_both_outputs():
    # 630 uA of load current through 400 ohm on each output
    assert linearity.expected_full_scale(RECORD, "tt", 630e-6) == pytest.approx(0.504)
    with pytest.raises(DesignError, match="no load value"):
        linearity.expected_full_scale(RECORD, "nokit", 630e-6)
    with pytest.raises(DesignError, match="load current"):
        linearity.expected_full_scale(RECORD, "tt", 0.0)


# ---- reading ---------------------------------------------------------------

def waves(codes=CODES, vout=None):
    return {"v-sweep": np.arange(codes, dtype=float), "vout": sweep()[:codes] if vout is None else vout,
            "iload": np.full(codes, 630e-6)}


def test_sweep_of_every_code_is_read():
    vout, iload = linearity.sweep_values(waves(), CODES)
    assert len(vout) == CODES and iload[0] == pytest.approx(630e-6)


def test_short_sweep_fails():
    with pytest.raises(DesignError, match="not the codes"):
        linearity.sweep_values(waves(CODES - 1), CODES)


def test_sweep_without_load_current_fails():
    found = waves()
    del found["iload"]
    with pytest.raises(DesignError, match="no iload"):
        linearity.sweep_values(found, CODES)


def test_written_sweep_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / linearity.DATA
    rows = ["v-sweep vout iload"] + [f"{code} {value} 6.3e-4" for code, value in enumerate(sweep())]
    rows[12] = "11 -2.1e-0x 6.3e-4"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(spice.SimulationError):
        spice.read_data(path)


def progress(notes):
    """An ordered log: each point's note, then its progress line."""
    lines = []
    for code in range(CODES):
        lines += ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"] * (code in notes)
        lines.append(f" Reference value : {code:12.5e}\r")
    return "".join(line if line.endswith("\r") else line + "\n" for line in lines)


def test_fallbacks_are_the_codes_after_their_notes():
    assert linearity.fallbacks(progress({0, 7, 8}), CODES) == [7, 8]


def test_the_first_point_is_not_a_fallback():
    assert linearity.fallbacks(progress({0}), CODES) == []


def test_log_missing_a_progress_line_fails():
    log = progress(set()).replace(f" Reference value : {40:12.5e}\r", "")
    with pytest.raises(DesignError, match="progress at 63 points"):
        linearity.fallbacks(log, CODES)


def test_garbled_progress_line_fails():
    log = progress(set()).replace(f" Reference value : {40:12.5e}", " Reference value : 4.0000e+0l")
    with pytest.raises(DesignError, match="can't be read"):
        linearity.fallbacks(log, CODES)


# ---- inputs ----------------------------------------------------------------

def given(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "header.spice").write_text("* header\n")
    return {"SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_SEED": ""}


def test_settings_from_signoff_are_read(tmp_path):
    found = linearity.settings(given(tmp_path))
    assert found["corner"] == "tt" and found["seed"] == ""


def test_missing_setting_or_netlist_fails(tmp_path):
    environment = given(tmp_path)
    del environment["SIGNOFF_HEADER"]
    with pytest.raises(DesignError, match="SIGNOFF_HEADER"):
        linearity.settings(environment)
    environment = given(tmp_path)
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "none.spice")
    with pytest.raises(DesignError, match="no file at SIGNOFF_NETLIST"):
        linearity.settings(environment)


def top(tmp_path, ports):
    path = tmp_path / "top.spice"
    path.write_text(f"* top\n.subckt dac6 {ports}\nX0 OUTP B0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                    "C0 OUTP VSSA 1e-15\n.ends dac6\n")
    return dc_copy.read(path)


def test_ports_of_the_sized_bits_pass(tmp_path):
    assert linearity.ports(top(tmp_path, PORTS), 6) == PORTS.split()
    ten = " ".join(f"B{bit}" for bit in range(10)) + " CLK IBIAS OUTP OUTN VDDA VSSA VDDD VSSD"
    assert len(linearity.ports(top(tmp_path, ten), 10)) == 18


def test_ports_that_miss_a_bit_fail(tmp_path):
    with pytest.raises(DesignError, match="6-bit"):
        linearity.ports(top(tmp_path, PORTS.replace("B5 ", "")), 6)
    with pytest.raises(DesignError, match="10-bit"):
        linearity.ports(top(tmp_path, PORTS), 10)


# ---- second calculation ----------------------------------------------------

def test_half_unit_gives_the_hand_calculated_dnl(tmp_path):
    # 63 ideal units of 10 uA, the one switched in at code 41 at half current
    deck = (CASES / "linearity_half_unit.sp").read_text()
    result = spice.run(deck, tmp_path / "half_unit")
    vout, iload = linearity.sweep_values(result.data(linearity.DATA), CODES)
    found = linearity.linearity(vout, linearity.expected_full_scale(RECORD, "tt", (iload[0] + iload[-1]) / 2))

    # the half step against an end-point LSB of 62.5 units spread over 63 codes
    hand = 0.5 / (62.5 / 63) - 1
    assert found["dnl_signed_lsb"] == pytest.approx(hand, rel=1e-6) and found["dnl_code"] == 41
    assert found["dnl_lsb"] == pytest.approx(0.5, rel=0.01)
    assert found["lsb_mv"] == pytest.approx(2 * 62.5 * 10e-6 * 400 / 63 * 1e3, rel=1e-6)
