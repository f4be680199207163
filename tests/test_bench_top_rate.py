# ----------------------------------------------------------------------------
# test_bench_top_rate.py: judgements of the top's rate bench
# ----------------------------------------------------------------------------

import json

import pytest

from woolly_cells import DesignError, spice
from woolly_cells.benches import top, top_rate

LSB       = 7.938e-3
TOLERANCE = top_rate.TOLERANCE
AGREEMENT = top_rate.AGREEMENT
CLOSENESS = top_rate.CLOSENESS
STOP      = top_rate.STOP
TINY      = 1e-6


def read(code, vout, at=5.9e-9):
    return {"code": code, "start": 0.0, "read": at, "vout": vout}


def usage_log(loaded=12.5, operating=40.0, transient=400.0, stepping=330.0, accepted=2100, extra=""):
    """A log with the three rusage blocks that the transient deck prints."""
    block = ("Total elapsed time (seconds) = {elapsed:.3f} \nTotal DRAM available = 24103.805 MB.\n"
             "Circuit Equations = 70000\nTransient timepoints = {accepted}\nAccepted timepoints = {accepted}\n"
             "Rejected timepoints = 40\nTransient analysis time = {stepping}\n")
    parts = ["Circuit: * top_rate.sp"]
    for name, elapsed in (("loaded", loaded), ("operating", operating), ("transient", transient)):
        parts += [top_rate.MARKERS[name],
                  block.format(elapsed=elapsed, accepted=accepted, stepping=stepping if name == "transient" else 0)]
        if name == "operating":
            parts.append("op_vout = -2.500000e-01")
    return "\n".join(parts) + extra


# ---- codes -----------------------------------------------------------------

def test_code_just_inside_the_tolerance_holds():
    for sign in (1, -1):
        value = top.ideal(63, LSB) + sign * (TOLERANCE - TINY) * LSB
        assert top_rate.judge([read(63, value)], LSB)["holds"]


def test_code_just_past_the_tolerance_fails_both_ways():
    for sign in (1, -1):
        value = top.ideal(32, LSB) + sign * (TOLERANCE + TINY) * LSB
        assert not top_rate.judge([read(32, value)], LSB)["holds"]


def test_flat_output_fails():
    flat = [read(0, 0.0), read(63, 0.0), read(32, 0.0)]
    assert not top_rate.judge(flat, LSB)["holds"]


def test_swapped_outputs_fail():
    swapped = [read(code, -top.ideal(code, LSB)) for code in (0, 63)]
    assert not top_rate.judge(swapped, LSB)["holds"]


def test_half_the_swing_fails():
    halved = [read(code, top.ideal(code, LSB) / 2) for code in (0, 63)]
    assert not top_rate.judge(halved, LSB)["holds"]


def test_worst_code_is_picked_in_either_order():
    small, large = read(0, top.ideal(0, LSB) + 0.5 * LSB), read(63, top.ideal(63, LSB) - 2.0 * LSB)
    for order in ([small, large], [large, small]):
        worst = top_rate.judge(order, LSB)["worst"]
        assert worst["code"] == 63 and worst["error_lsb"] == pytest.approx(-2.0)


def test_no_read_or_no_lsb_fails():
    with pytest.raises(DesignError):
        top_rate.judge([], LSB)
    with pytest.raises(DesignError):
        top_rate.judge([read(0, -0.25)], 0.0)


# ---- waveforms -------------------------------------------------------------

def test_reads_interpolate_at_the_window_end():
    waves = {"time": [0.0, 5e-9, 10e-9], "vout": [-0.25, -0.25, 0.25]}
    found = top_rate.reads(waves, [{"code": 0, "start": 0.0, "read": 7.5e-9}])
    assert found[0]["vout"] == pytest.approx(0.0)


def test_run_that_ends_before_a_read_fails():
    waves = {"time": [0.0, 5e-9, 10e-9], "vout": [-0.25, -0.25, 0.25]}
    with pytest.raises(DesignError, match="before the read"):
        top_rate.reads(waves, [{"code": 32, "start": 6e-9, "read": 20e-9}])


def test_run_without_vout_fails():
    with pytest.raises(DesignError):
        top_rate.reads({"time": [0.0, 1e-9, 2e-9]}, [{"code": 0, "start": 0.0, "read": 1e-9}])


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(DesignError):
        spice.read_data(tmp_path / top_rate.DATA)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / top_rate.DATA
    path.write_text("time vout clock\n0 -0.25 0\n1e-9 -0.2x5 0\n")
    with pytest.raises(DesignError):
        spice.read_data(path)
    path.write_text("time vout clock\n0 -0.25 0\n1e-9 -0.25\n")
    with pytest.raises(DesignError):
        spice.read_data(path)


# ---- sweep -----------------------------------------------------------------

def sweep_waves(values=None):
    values = values if values is not None else [top.ideal(code, LSB) for code in range(64)]
    return {"v-sweep": [float(code) for code in range(len(values))], "vout": values}


def test_sweep_of_every_code_is_read():
    assert len(top_rate.sweep_values(sweep_waves())) == 64


def test_sweep_short_of_a_code_fails():
    waves = sweep_waves()
    waves = {key: value[:-1] for key, value in waves.items()}
    with pytest.raises(DesignError):
        top_rate.sweep_values(waves)


def test_sweep_without_its_scale_fails():
    with pytest.raises(DesignError):
        top_rate.sweep_values({"vout": [0.0] * 64})


def test_transient_against_sweep_just_past_the_agreement_fails_both_ways():
    swept = [top.ideal(code, LSB) for code in range(64)]
    for sign in (1, -1):
        inside = [read(63, swept[63] + sign * (AGREEMENT - TINY) * LSB)]
        past = [read(63, swept[63] + sign * (AGREEMENT + TINY) * LSB)]
        assert top_rate.agreement(inside, swept, LSB)["holds"]
        assert not top_rate.agreement(past, swept, LSB)["holds"]


def test_worst_agreement_is_picked_in_either_order():
    swept = [top.ideal(code, LSB) for code in range(64)]
    small, large = read(0, swept[0] + 0.2 * LSB), read(32, swept[32] - 0.6 * LSB)
    for order in ([small, large], [large, small]):
        assert top_rate.agreement(order, swept, LSB)["worst"]["code"] == 32


def test_code_outside_the_sweep_fails():
    with pytest.raises(DesignError):
        top_rate.agreement([read(64, 0.25)], [0.0] * 64, LSB)


# ---- other options ---------------------------------------------------------

def test_read_just_past_one_percent_of_the_reference_fails_both_ways():
    reference = [read(63, 0.25)]
    for sign in (1, -1):
        assert top_rate.closeness([read(63, 0.25 * (1 + sign * (CLOSENESS - TINY)))], reference)["holds"]
        assert not top_rate.closeness([read(63, 0.25 * (1 + sign * (CLOSENESS + TINY)))], reference)["holds"]


def test_fraction_is_taken_of_a_negative_reference_by_its_size():
    found = top_rate.closeness([read(0, -0.25 * 1.02)], [read(0, -0.25)])
    assert found["worst"]["fraction"] == pytest.approx(-0.02)
    assert not found["holds"]


def test_worst_fraction_is_picked_in_either_order():
    first, second = [read(0, -0.2505), read(63, 0.2525, 15.9e-9)], [read(0, -0.25), read(63, 0.25, 15.9e-9)]
    assert top_rate.closeness(first, second)["worst"]["code"] == 63
    flipped = [read(63, 0.2505, 15.9e-9), read(0, -0.2525)], [read(63, 0.25, 15.9e-9), read(0, -0.25)]
    assert top_rate.closeness(*flipped)["worst"]["code"] == 0


def test_reads_that_do_not_line_up_with_the_reference_fail():
    with pytest.raises(DesignError):
        top_rate.closeness([read(63, 0.25)], [read(32, 0.004)])
    with pytest.raises(DesignError):
        top_rate.closeness([read(63, 0.25, 15.9e-9)], [read(63, 0.25, 15.8e-9)])
    with pytest.raises(DesignError):
        top_rate.closeness([read(63, 0.25)], [])


def reference_file(tmp_path, holds=True, sweep=True):
    found = {"holds": holds, "transient": {"codes": {"rows": [read(0, -0.25), read(63, 0.25, 15.9e-9)]}}}
    if sweep:
        found["sweep"] = {"vout": [top.ideal(code, LSB) for code in range(64)]}
    path = tmp_path / "reference.json"
    path.write_text(json.dumps(found))
    return path


def test_reference_run_is_read(tmp_path):
    rows, swept = top_rate.reference_reads(reference_file(tmp_path))
    assert [row["code"] for row in rows] == [0, 63] and len(swept) == 64


def test_missing_garbled_or_failed_reference_fails(tmp_path):
    with pytest.raises(DesignError, match="no reference"):
        top_rate.reference_reads(tmp_path / "none.json")
    path = reference_file(tmp_path)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(DesignError, match="can't be read"):
        top_rate.reference_reads(path)
    path.write_text(json.dumps({"holds": True, "transient": {}}))
    with pytest.raises(DesignError, match="can't be read"):
        top_rate.reference_reads(path)
    with pytest.raises(DesignError, match="failed measurement"):
        top_rate.reference_reads(reference_file(tmp_path, holds=False))


def test_sweep_past_one_percent_of_the_reference_fails_the_comparison(tmp_path):
    rows, swept = top_rate.reference_reads(reference_file(tmp_path))
    shifted = list(swept)
    shifted[40] *= 1 + CLOSENESS + TINY
    result = {"transient": {"codes": {"rows": rows}}, "sweep": {"vout": shifted}}
    found = top_rate.compared(result, rows, swept)
    assert found["transient"]["holds"] and not found["sweep"]["holds"]
    assert not found["holds"] and found["sweep"]["worst"]["code"] == 40


def test_comparison_without_a_sweep_says_so(tmp_path):
    rows, _ = top_rate.reference_reads(reference_file(tmp_path, sweep=False))
    found = top_rate.compared({"transient": {"codes": {"rows": rows}}}, rows, None)
    assert found["holds"] and "sweep" not in found and found["sweep_skipped"]


def test_failed_measurement_gives_no_rate():
    times = top_rate.withheld(top_rate.transient_times(usage_log(), 401.0, STOP))
    assert times["rate_s_per_ns"] is None and times["whole_run_s_per_ns"] is None
    assert "rate: none" in "\n".join(top_rate.summary({"transient": {"times": times, "codes": {"rows": []}}}))


# ---- run times -------------------------------------------------------------

def test_phases_of_a_run_add_up():
    times = top_rate.transient_times(usage_log(), 401.0, STOP)
    assert times["load_s"] == pytest.approx(12.5)
    assert times["operating_point_s"] == pytest.approx(27.5)
    assert times["transient_s"] == pytest.approx(360.0)
    # 330 s of stepping over 20 ns
    assert times["rate_s_per_ns"] == pytest.approx(16.5)
    assert times["whole_run_s_per_ns"] == pytest.approx((12.5 + 360.0) / 20)
    assert times["accepted"] == 2100


def test_log_without_a_block_fails():
    log = usage_log().replace(top_rate.MARKERS["transient"], "usage")
    with pytest.raises(DesignError, match="0 lines"):
        top_rate.transient_times(log, 401.0, STOP)


def test_log_with_a_block_twice_fails():
    log = usage_log(extra="\n" + top_rate.MARKERS["operating"] + "\nTotal elapsed time (seconds) = 500\n")
    with pytest.raises(DesignError, match="2 lines"):
        top_rate.transient_times(log, 501.0, STOP)


def test_garbled_elapsed_time_fails():
    log = usage_log().replace("Total elapsed time (seconds) = 40.000", "Total elapsed time (seconds) = 4O.000")
    with pytest.raises(DesignError, match="no readable"):
        top_rate.transient_times(log, 401.0, STOP)


def test_garbled_count_fails():
    log = usage_log().replace("Accepted timepoints = 2100", "Accepted timepoints = many")
    with pytest.raises(DesignError, match="Accepted timepoints"):
        top_rate.transient_times(log, 401.0, STOP)


def test_elapsed_time_that_falls_fails():
    with pytest.raises(DesignError, match="falls"):
        top_rate.transient_times(usage_log(operating=10.0), 401.0, STOP)


def test_stepping_just_past_the_transient_span_fails():
    top_rate.transient_times(usage_log(transient=400.0, stepping=360.0), 401.0, STOP)
    with pytest.raises(DesignError, match="not a time within"):
        top_rate.transient_times(usage_log(transient=400.0, stepping=360.001), 401.0, STOP)


def test_missing_or_zero_stepping_fails():
    with pytest.raises(DesignError, match="not a time within"):
        top_rate.transient_times(usage_log(stepping=0.0), 401.0, STOP)
    log = usage_log().replace("Transient analysis time = 330.0", "Transient analysis time = n/a")
    with pytest.raises(DesignError, match="not a time within"):
        top_rate.transient_times(log, 401.0, STOP)


def test_empty_log_fails():
    with pytest.raises(DesignError):
        top_rate.transient_times("", 1.0, STOP)


def test_sweep_times_of_a_run():
    log = "\n".join([top_rate.MARKERS["loaded"], "Total elapsed time (seconds) = 12.000",
                     top_rate.MARKERS["sweep"], "Total elapsed time (seconds) = 140.000", "Circuit Equations = 70000"])
    times = top_rate.sweep_times(log, 140.5, 64)
    assert times["sweep_s"] == pytest.approx(128.0)
    assert times["per_code_s"] == pytest.approx(2.0)
