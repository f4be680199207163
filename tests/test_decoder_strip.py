# ----------------------------------------------------------------------------
# test_decoder_strip.py: stimulus and figures of the decoder strip bench
# ----------------------------------------------------------------------------

import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from woolly_cells import DesignError, decoders, record, spice
from woolly_cells.benches import decoder_strip
from woolly_cells.benches.shared import EDGE

VDD   = 1.8
SLOT  = decoder_strip.SLOT
DELAY = 300e-12     # B change to line change, at 50 %
RISE  = 60e-12      # 10-90 % of a line
FALL  = 50e-12
CLOCK = {True: 150e-12, False: 160e-12}    # CLK to CLK_LATCH, rising and falling

STRIP = {"cell":  "column_decoder",
         "bits":  ["B0", "B1", "B2"],
         "lines": [f"C{index}" for index in range(1, 8)],
         "ports": ["B0", "B1", "B2", "CLK"] + [f"C{index}" for index in range(1, 8)]
                  + ["CLK_LATCH", "VDDD", "VSSD", "VSSA"]}


def near(value, rel=1e-9):
    """pytest.approx without its absolute floor of 1e-12, under which any picosecond passes."""
    return pytest.approx(value, rel=rel, abs=0)


def ramp(points, at, old, new, edge):
    """A linear ramp centred on at whose 10-90 % time is edge."""
    full = edge / 0.8
    points += [(at - full / 2, old), (at + full / 2, new)]


def strip_waves(delays=None, edges=None, latch=None, stuck=()):
    """Ideal waves of a strip run: every line switches after its delay with a linear ramp.

    delays and edges map (line, slot) to the delay or 10-90 % time of that
    line's change at that slot; latch maps a slot to its CLK_LATCH delay.
    """
    delays, edges, latch = delays or {}, edges or {}, latch or {}
    sequence = decoder_strip.codes(len(STRIP["bits"]))
    stop = len(sequence) * SLOT + EDGE
    traces = {}

    for position, name in enumerate(STRIP["bits"]):
        points = [(0.0, sequence[0] >> position & 1)]
        for index, (before, code) in enumerate(zip(sequence, sequence[1:]), start=1):
            old, new = before >> position & 1, code >> position & 1
            if old != new:
                ramp(points, index * SLOT, old, new, 0.8 * EDGE)
        traces[name.lower()] = points

    for line_index, line in enumerate(STRIP["lines"], start=1):
        points = [(0.0, int(sequence[0] >= line_index))]
        for index, (before, code) in enumerate(zip(sequence, sequence[1:]), start=1):
            old, new = int(before >= line_index), int(code >= line_index)
            if old != new and line not in stuck:
                edge = edges.get((line, index), RISE if new else FALL)
                ramp(points, index * SLOT + delays.get((line, index), DELAY), old, new, edge)
        traces[line.lower()] = points

    clock, latched = [(0.0, 0)], [(0.0, 0)]
    for index in range(1, len(sequence)):
        rising = index % 2 == 1
        ramp(clock, index * SLOT, 1 - rising, int(rising), 0.8 * EDGE)
        if "CLK_LATCH" not in stuck:
            ramp(latched, index * SLOT + latch.get(index, CLOCK[rising]), 1 - rising, int(rising), RISE)
    traces["clk"], traces["clk_latch"] = clock, latched

    # On the union of every breakpoint each wave stays exactly piecewise linear
    time = np.unique(np.concatenate([[0.0, stop]] + [[at for at, _ in points] for points in traces.values()]))
    waves = {"time": time}
    for name, points in traces.items():
        points = points + [(stop, points[-1][1])]
        waves[name] = np.interp(time, [at for at, _ in points], [level * VDD for _, level in points])
    return waves


def slot_of(before, code):
    """Slot index of the first change from before to code in the run."""
    sequence = decoder_strip.codes(len(STRIP["bits"]))
    return next(index for index in range(1, len(sequence)) if (sequence[index - 1], sequence[index]) == (before, code))


def pwl_levels(text, times):
    """Levels of a PWL or DC source written by the bench, at given times."""
    if text.startswith("dc"):
        return np.full(len(times), float(text.split()[1]))
    numbers = [float(word) for word in re.fullmatch(r"pwl\((.*)\)", text)[1].split()]
    return np.interp(times, numbers[0::2], numbers[1::2])


def slot_ends(sequence):
    return np.array([(index + 1) * SLOT - EDGE for index in range(len(sequence))])


# ---- stimulus --------------------------------------------------------------

@pytest.mark.parametrize("bits", range(1, 7))
def test_codes_step_one_lsb_up_and_down_then_swing_full_scale(bits):
    top = 2 ** bits - 1
    sequence = decoder_strip.codes(bits)
    steps = [after - before for before, after in zip(sequence, sequence[1:])]
    assert sequence[0] == 0 and sorted(set(sequence)) == list(range(top + 1))
    assert steps == [1] * top + [-1] * top + [top, -top]


def test_thermometer_of_a_code():
    assert decoder_strip.thermometer(0, 7) == [0] * 7
    assert decoder_strip.thermometer(3, 7) == [1, 1, 1, 0, 0, 0, 0]
    assert decoder_strip.thermometer(7, 7) == [1] * 7
    assert decoder_strip.thermometer(1, 1) == [1]


@pytest.mark.parametrize("bits", [["B0", "B1", "B2"], ["B3", "B4", "B5"], ["B0"], ["B6", "B7", "B8", "B9", "B10"]])
def test_bit_waves_hold_each_code_at_its_slot_end(bits):
    sequence = decoder_strip.codes(len(bits))
    waves = decoder_strip.bit_waves({"bits": bits}, sequence, VDD)
    for position, name in enumerate(bits):
        expected = [(code >> position & 1) * VDD for code in sequence]
        assert pwl_levels(waves[name], slot_ends(sequence)) == pytest.approx(expected, abs=1e-9), name

        # Each change is centred on its slot's start
        for index, (before, code) in enumerate(zip(sequence, sequence[1:]), start=1):
            if before >> position & 1 != code >> position & 1:
                assert pwl_levels(waves[name], [index * SLOT])[0] == pytest.approx(VDD / 2, abs=1e-9)


def test_clock_rises_at_odd_changes_and_falls_at_even_ones():
    sequence = decoder_strip.codes(3)
    text = decoder_strip.clock_wave(sequence, VDD)
    expected = [(index % 2) * VDD for index in range(len(sequence))]
    assert pwl_levels(text, slot_ends(sequence)) == pytest.approx(expected, abs=1e-9)
    assert pwl_levels(text, [SLOT * index for index in range(1, len(sequence))]) == pytest.approx(VDD / 2, abs=1e-9)


def test_changes_leave_out_the_first_code():
    assert decoder_strip.changes([0, 1, 3]) == [(SLOT, 1), (2 * SLOT, 3)]


# ---- truth -----------------------------------------------------------------

def test_ideal_strip_reads_right_at_every_code():
    assert decoder_strip.truth(strip_waves(), STRIP, VDD) == []


def test_line_that_reads_wrong_at_one_code_is_named():
    # C5 rises at 4 to 5 only after the slot has ended
    index = slot_of(4, 5)
    waves = strip_waves(delays={("C5", index): SLOT - EDGE / 2})
    wrong = decoder_strip.truth(waves, STRIP, VDD)
    assert [(row["slot"], row["code"]) for row in wrong] == [(index, 5)]
    assert wrong[0]["read"][4] == 0


def test_line_that_never_switches_reads_wrong_at_every_code_above_it():
    wrong = decoder_strip.truth(strip_waves(stuck=("C3",)), STRIP, VDD)
    assert {row["code"] for row in wrong} == {3, 4, 5, 6, 7}


def test_truth_refuses_a_wave_with_nan():
    waves = strip_waves()
    waves["c2"][len(waves["time"]) // 3] = math.nan
    with pytest.raises(DesignError):
        decoder_strip.truth(waves, STRIP, VDD)


# ---- path delays -----------------------------------------------------------

def test_every_line_change_is_timed():
    delays = decoder_strip.path_delays(strip_waves(), STRIP, VDD)
    sequence = decoder_strip.codes(3)
    changed = sum(abs(after - before) for before, after in zip(sequence, sequence[1:]))
    assert len(delays) == changed
    assert [each["delay_s"] for each in delays] == near([DELAY] * changed, rel=1e-9)
    swing = [each for each in delays if (each["from"], each["to"]) == (0, 7)]
    assert [each["line"] for each in swing] == STRIP["lines"] and all(each["rising"] for each in swing)


@pytest.mark.parametrize("past", [-0.1e-12, 0.1e-12])
def test_delay_just_either_side_of_the_hold_target(past):
    needed = CLOCK[False] + decoders.HOLD_MARGIN
    index = slot_of(3, 4)
    delays = decoder_strip.path_delays(strip_waves(delays={("C4", index): needed + past}), STRIP, VDD)
    shortest = min(each["delay_s"] for each in delays)
    assert (shortest >= needed) == (past > 0)


@pytest.mark.parametrize("late, found", [(SLOT - 1e-12, True), (SLOT + 1e-12, False)])
def test_delay_just_either_side_of_the_slot(late, found):
    index = slot_of(0, 1)
    waves = strip_waves(delays={("C1", index): late})
    if found:
        timed = [each for each in decoder_strip.path_delays(waves, STRIP, VDD) if each["line"] == "C1"]
        assert timed[0]["delay_s"] == near(late, rel=1e-9)
    else:
        with pytest.raises(DesignError, match="never rises"):
            decoder_strip.path_delays(waves, STRIP, VDD)


@pytest.mark.parametrize("fast, slow", [("C1", "C7"), ("C7", "C1")])
def test_shortest_and_longest_path_in_both_orders(fast, slow):
    swing = slot_of(0, 7)
    waves = strip_waves(delays={(fast, swing): 200e-12, (slow, swing): 450e-12})
    result = SimpleNamespace(data=lambda name: waves)
    corner = spice.Corner("tt", "tt", VDD, 27.0)
    found = decoder_strip.figures(result, STRIP, corner)
    assert found["shortest_s"] == near(200e-12, rel=1e-9)
    assert found["longest_s"] == near(450e-12, rel=1e-9)
    assert (found["shortest"]["line"], found["longest"]["line"]) == (fast, slow)
    assert found["wrong"] == []


def test_line_that_never_switches_has_no_path():
    with pytest.raises(DesignError, match="never"):
        decoder_strip.path_delays(strip_waves(stuck=("C6",)), STRIP, VDD)


def test_path_delay_refuses_a_wave_with_nan():
    waves = strip_waves()
    waves["c6"][len(waves["time"]) // 2] = math.nan
    with pytest.raises(DesignError, match="finite"):
        decoder_strip.path_delays(waves, STRIP, VDD)


# ---- clock insertion -------------------------------------------------------

def test_insertion_of_each_sense():
    found = decoder_strip.insertion(strip_waves(), VDD)
    assert found == near({"rising": CLOCK[True], "falling": CLOCK[False]}, rel=1e-9)


@pytest.mark.parametrize("index", [1, 15])
def test_longest_insertion_early_or_late_in_the_run(index):
    found = decoder_strip.insertion(strip_waves(latch={index: 210e-12}), VDD)
    assert found == near({"rising": 210e-12, "falling": CLOCK[False]}, rel=1e-9)


@pytest.mark.parametrize("past", [-0.1e-12, 0.1e-12])
def test_insertion_just_either_side_of_its_share_of_the_limit(past):
    limit = decoders.INSERTION_SHARE * decoders.INSERTION_MAX
    found = decoder_strip.insertion(strip_waves(latch={4: limit + past}), VDD)
    assert (max(found.values()) <= limit) == (past < 0)


def test_clock_that_never_reaches_the_latches_fails():
    with pytest.raises(DesignError, match="never"):
        decoder_strip.insertion(strip_waves(stuck=("CLK_LATCH",)), VDD)


def test_insertion_refuses_a_wave_with_nan():
    waves = strip_waves()
    waves["clk_latch"][5] = math.nan
    with pytest.raises(DesignError, match="finite"):
        decoder_strip.insertion(waves, VDD)


# ---- edges -----------------------------------------------------------------

def test_edges_of_an_ideal_line():
    assert decoder_strip.edges(strip_waves(), "c4", VDD) == near({"rise_s": RISE, "fall_s": FALL}, rel=1e-9)


@pytest.mark.parametrize("first", [True, False])
def test_slowest_edge_early_or_late_in_the_run(first):
    index = slot_of(1, 2) if first else slot_of(0, 7)
    found = decoder_strip.edges(strip_waves(edges={("C2", index): 90e-12}), "c2", VDD)
    assert found == near({"rise_s": 90e-12, "fall_s": FALL}, rel=1e-9)


def test_line_that_never_switches_has_no_edges():
    with pytest.raises(DesignError, match="does not swing"):
        decoder_strip.edges(strip_waves(stuck=("C7",)), "c7", VDD)


def test_edges_refuse_a_wave_with_nan():
    waves = strip_waves()
    waves["c7"][-3] = math.nan
    with pytest.raises(DesignError, match="finite"):
        decoder_strip.edges(waves, "c7", VDD)


@pytest.mark.parametrize("reader", ["truth", "path_delays", "insertion", "edges"])
def test_readers_refuse_a_run_without_the_wave(reader):
    waves = strip_waves()
    del waves["c3"], waves["clk_latch"]
    call = {"truth":       lambda: decoder_strip.truth(waves, STRIP, VDD),
            "path_delays": lambda: decoder_strip.path_delays(waves, STRIP, VDD),
            "insertion":   lambda: decoder_strip.insertion(waves, VDD),
            "edges":       lambda: decoder_strip.edges(waves, "c3", VDD)}
    with pytest.raises(DesignError):
        call[reader]()


# ---- second simulation -----------------------------------------------------

# ngspice's own meas of one path and one line's two rises, in the strip run
MEASURES = """\
meas tran r4_delay trig v(b5) val={half} rise=1 targ v(r4) val={half} rise=1
meas tran r1_rise_1 trig v(r1) val={low} rise=1 targ v(r1) val={high} rise=1
meas tran r1_rise_2 trig v(r1) val={low} rise=2 targ v(r1) val={high} rise=2
print r4_delay r1_rise_1 r1_rise_2"""


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    design = record.load(decoders.RECORD)
    strip = design["decoders"]["row"]
    corner = spice.corner("tt")
    folder = tmp_path_factory.mktemp("decoder_strip")
    loads = design["decoders"]["loads"]["tt"]
    path = decoder_strip.schematic(design, "row", folder / "netlist")
    deck, run_folder, _ = decoder_strip.job(strip, path, corner, {"line": loads["row"], "clock": loads["clock"]},
                                            folder)
    tran = re.search(r"^tran .*$", deck, re.M)
    assert tran, "the strip deck has no tran line"
    extra = MEASURES.format(half=corner.vdd / 2, low=0.1 * corner.vdd, high=0.9 * corner.vdd)
    deck = deck[:tran.end()] + "\n" + extra + deck[tran.end():]
    result = spice.run(deck, run_folder, ["r4_delay", "r1_rise_1", "r1_rise_2"])
    return strip, corner, result


def test_path_delay_agrees_with_ngspice(measured):
    strip, corner, result = measured
    assert strip["bits"][-1] == "B5"
    delays = decoder_strip.path_delays(result.data(decoder_strip.DATA), strip, corner.vdd)
    first = next(each for each in delays if each["line"] == "R4" and each["rising"])
    assert (first["from"], first["to"]) == (3, 4)
    assert first["delay_s"] == near(result.figures["r4_delay"], rel=0.02)


def test_line_rise_agrees_with_ngspice(measured):
    strip, corner, result = measured
    found = decoder_strip.edges(result.data(decoder_strip.DATA), "r1", corner.vdd)
    slowest = max(result.figures["r1_rise_1"], result.figures["r1_rise_2"])
    assert found["rise_s"] == near(slowest, rel=0.02)


def test_strip_run_reads_right(measured):
    strip, corner, result = measured
    assert decoder_strip.truth(result.data(decoder_strip.DATA), strip, corner.vdd) == []


# ---- judgement -------------------------------------------------------------

JUDGED = {"sources": ["T1_2", "B1_DELAY2"], "ports": ["B0", "C1", "VDDD"],
          "gates": [{"output": "C1", "role": "driver"}, {"output": "DRIVE_C1_1", "role": "driver"},
                    {"output": "B0_DELAY1", "role": "delay"}], "cell": "column_decoder"}
MEASURED = 100e-12


def judged_run(**ratios):
    """A run whose every compared edge takes MEASURED, and predictions at the given ratios, 1 elsewhere."""
    nodes = decoder_strip.compared_nodes(JUDGED)
    figures = {"edges": {node: {"rise_s": MEASURED, "fall_s": MEASURED} for node in nodes}}
    predicted = {node: {"tt": {"rise_s": MEASURED * ratios.get(node, 1.0), "fall_s": MEASURED}} for node in nodes}
    return predicted, figures


def test_compared_nodes_are_the_sources_and_the_driver_outputs():
    assert decoder_strip.compared_nodes(JUDGED) == ["T1_2", "B1_DELAY2", "C1", "DRIVE_C1_1"]
    assert decoder_strip.internal_nodes(JUDGED) == ["T1_2", "B1_DELAY2", "DRIVE_C1_1"]


@pytest.mark.parametrize("ratio, misses", [(1.2999, 0), (1.3001, 1), (0.7001, 0), (0.6999, 1)])
def test_prediction_just_inside_and_just_past_the_agreement(ratio, misses):
    predicted, figures = judged_run(C1=ratio)
    found = decoder_strip.prediction_misses(predicted, JUDGED, figures, "tt")
    assert len(found) == misses
    if misses:
        assert found[0]["node"] == "C1" and found[0]["edge"] == "rise_s"
        assert found[0]["ratio"] == near(ratio)


def test_a_measured_edge_that_is_not_a_number_is_a_miss():
    predicted, figures = judged_run()
    figures["edges"]["T1_2"]["fall_s"] = math.nan
    assert [each["node"] for each in decoder_strip.prediction_misses(predicted, JUDGED, figures, "tt")] == ["T1_2"]


@pytest.mark.parametrize("drop", ["run", "prediction", "corner"])
def test_prediction_check_without_its_data_fails(drop):
    predicted, figures = judged_run()
    if drop == "run":
        del figures["edges"]["C1"]
    elif drop == "prediction":
        del predicted["C1"]
    with pytest.raises(DesignError):
        decoder_strip.prediction_misses(predicted, JUDGED, figures, "ss" if drop == "corner" else "tt")


@pytest.mark.parametrize("closing, margin", [(-300e-12, 100e-12), (0.0, 100e-12), (40e-12, 60e-12)])
def test_hold_margin_credits_no_negative_closing_time(closing, margin):
    assert decoder_strip.hold_margin(250e-12, 150e-12, closing) == near(margin)


def test_hold_margin_just_either_side_of_zero():
    assert decoder_strip.hold_margin(150.1e-12, 150e-12, -1e-10) > 0
    assert decoder_strip.hold_margin(149.9e-12, 150e-12, -1e-10) < 0


@pytest.mark.parametrize("values", [(math.nan, 1e-10, 0.0), (2e-10, math.inf, 0.0), (2e-10, 1e-10, math.nan)])
def test_hold_margin_refuses_a_value_that_is_not_a_number(values):
    with pytest.raises(DesignError):
        decoder_strip.hold_margin(*values)


def test_setup_margin_just_either_side_of_the_half_period():
    assert decoder_strip.setup_margin(SLOT - 500e-12 - 0.1e-12, 500e-12) > 0
    assert decoder_strip.setup_margin(SLOT - 500e-12 + 0.1e-12, 500e-12) < 0


@pytest.mark.parametrize("values", [(math.nan, 5e-10), (1e-9, math.nan), (-1e-12, 5e-10), (1e-9, -1e-12)])
def test_setup_margin_refuses_a_bad_value(values):
    with pytest.raises(DesignError):
        decoder_strip.setup_margin(*values)
