# ----------------------------------------------------------------------------
# test_decoders.py: thermometer strips, their sizes, loads and edges
# ----------------------------------------------------------------------------

import json
import math
import re
from collections import Counter

import pytest

from woolly_cells import DesignError, decoders, logic, spice

RATIO         = 2.9
TT            = spice.Corner("tt", "tt", 1.8, 27.0)
SS            = spice.Corner("ss", "ss", 1.62, 125.0)
LOADS         = {"tt": {"row": 100e-15, "column": 50e-15, "clock": 370e-15}}
SEGMENTATIONS = [(1, 5), (2, 4), (3, 3), (4, 2), (5, 1), (6, 6)]
GATES         = {"inverter": lambda a: 1 - a, "nand2": lambda a, b: 1 - (a & b), "nor2": lambda a, b: 1 - (a | b)}


def near(value, rel=1e-9):
    """pytest.approx without its absolute floor of 1e-12, under which any femtofarad passes."""
    return pytest.approx(value, rel=rel, abs=0)


class Table:
    """A gm/ID table that gives one value a quantity at every bias and length."""

    def __init__(self, device, corner, **values):
        self.device, self.corner, self.values = device, corner, values

    def lookup(self, quantity, length, vgs, vds, vsb=0.0):
        return self.values[quantity]


def flat_tables():
    return {("nfet_01v8", "tt"): Table("nfet_01v8", "tt", cgg=1e-15, id=400e-6),
            ("pfet_01v8", "tt"): Table("pfet_01v8", "tt", cgg=1e-15, id=200e-6)}


def segmented(row_bits, column_bits):
    return {"segmentation": {"row_bits": row_bits, "column_bits": column_bits}, "process": {"ratio": RATIO}}


def evaluate(gates, given):
    """Node values of a gate network, each gate evaluated once its inputs are known."""
    values, pending = dict(given), list(gates)
    while pending:
        ready = [gate for gate in pending if all(name in values for name in gate["inputs"])]
        assert ready, f"gates with an input that nothing drives: {[gate['name'] for gate in pending]}"
        for gate in ready:
            values[gate["output"]] = GATES[gate["kind"]](*(values[name] for name in gate["inputs"]))
        pending = [gate for gate in pending if gate not in ready]
    return values


def applied(strip, value):
    return {name: (value >> position) & 1 for position, name in enumerate(strip["bits"])}


def thermometer(value, count):
    return [int(value >= index) for index in range(1, count + 1)]


# ---- structure -------------------------------------------------------------

@pytest.fixture(scope="module", params=SEGMENTATIONS, ids=lambda pair: f"{pair[0]}+{pair[1]}")
def sized(request):
    """Both strips of one segmentation with drivers and clock buffer, sized on flat tables."""
    row_bits, column_bits = request.param
    record = segmented(row_bits, column_bits)
    return record, decoders.size(record, LOADS, flat_tables(), [TT], clock_stages=2, clock_first=4.0)


def test_sized_strips_decode_every_value(sized):
    record, strips = sized
    for side, key in (("row", "row_bits"), ("column", "column_bits")):
        strip, bits = strips[side], record["segmentation"][key]
        assert len(strip["lines"]) == 2 ** bits - 1
        for value in range(2 ** bits):
            given = applied(strip, value)
            if decoders.CLOCK_INPUT in strip["ports"]:
                given[decoders.CLOCK_INPUT] = value % 2
            values = evaluate(strip["gates"], given)
            assert [values[line] for line in strip["lines"]] == thermometer(value, len(strip["lines"])), (side, value)
            if decoders.CLOCK_INPUT in strip["ports"]:
                assert values[decoders.CLOCK_OUTPUT] == value % 2


def test_row_strip_takes_the_upper_bits(sized):
    record, strips = sized
    rows, columns = record["segmentation"]["row_bits"], record["segmentation"]["column_bits"]
    assert strips["column"]["bits"] == [f"B{index}" for index in range(columns)]
    assert strips["row"]["bits"] == [f"B{index}" for index in range(columns, columns + rows)]
    assert strips["row"]["lines"] == [f"R{index}" for index in range(1, 2 ** rows)]
    assert strips["column"]["lines"] == [f"C{index}" for index in range(1, 2 ** columns)]
    assert decoders.CLOCK_INPUT not in strips["row"]["ports"]


def test_every_node_has_one_driver_and_every_input_a_source(sized):
    _, strips = sized
    for side, strip in strips.items():
        gates = strip["gates"]
        drivers = Counter(gate["output"] for gate in gates)
        assert max(drivers.values()) == 1, side
        outside = set(strip["bits"]) | ({decoders.CLOCK_INPUT} & set(strip["ports"]))
        assert not outside & set(drivers), side
        for gate in gates:
            assert len(gate["inputs"]) == (1 if gate["kind"] == "inverter" else 2), gate["name"]
            assert set(gate["inputs"]) <= outside | set(drivers), gate["name"]

        # Every node feeds a gate unless it leaves the strip
        used = {name for gate in gates for name in gate["inputs"]}
        leaving = set(strip["lines"]) | {decoders.CLOCK_OUTPUT}
        assert {gate["output"] for gate in gates} - used <= leaving, side


def test_driver_chains_turn_every_source_positive(sized):
    record, strips = sized
    for side, entry in decoders.structure(record).items():
        strip = strips[side]
        parity = 0 if entry["positive"] else 1
        for line, source in zip(entry["lines"], entry["sources"]):
            chain = [gate for gate in strip["gates"] if gate["name"].startswith(f"DRIVE_{line}_")]
            assert len(chain) == strip["drivers"][line]["stages"]
            assert len(chain) % 2 == parity, line
            assert chain[0]["inputs"] == [source] and chain[-1]["output"] == line
            assert all(gate["kind"] == "inverter" for gate in chain)
            assert all(after["inputs"] == [before["output"]] for before, after in zip(chain, chain[1:]))
    assert strips["column"]["clock"]["stages"] % 2 == 0


@pytest.mark.parametrize("bits", range(1, 7))
def test_thermometer_sources_have_the_stated_polarity(bits):
    strip = decoders.Strip("column_decoder")
    names = decoders.bit_names(0, bits)
    sources, positive = decoders.thermometer(strip, names)

    # Each level inverts, so the sources of an odd count of bits are positive
    assert positive == (bits % 2 == 1)
    for value in range(2 ** bits):
        values = evaluate(strip.gates, applied({"bits": names}, value))
        read = [values[node] for node in sources]
        expected = thermometer(value, 2 ** bits - 1)
        assert read == (expected if positive else [1 - level for level in expected]), value


def test_thermometer_of_no_bits_is_refused():
    with pytest.raises(DesignError, match="at least one bit"):
        decoders.thermometer(decoders.Strip("row_decoder"), [])


def test_strip_refuses_an_unknown_gate_and_a_name_used_twice():
    strip = decoders.Strip("row_decoder")
    strip.add("inverter", "DELAY_B3_1", ["B3"], "B3_DELAY1", "delay")
    with pytest.raises(DesignError, match="two gates named"):
        strip.add("inverter", "DELAY_B3_1", ["B3"], "B3_DELAY1", "delay")
    with pytest.raises(DesignError, match="no gate of kind"):
        strip.add("nand3", "LEVEL2_1", ["B3", "B4", "B5"], "T1_2", "logic")


def test_shared_inverter_is_made_once():
    strip = decoders.Strip("row_decoder")
    assert strip.invert("B3") == strip.invert("B3") == "B3_B"
    assert len(strip.gates) == 1


@pytest.mark.parametrize("segmentation", [
    pytest.param({"row_bits": 0, "column_bits": 3},    id="none"),
    pytest.param({"row_bits": 3, "column_bits": -1},   id="negative"),
    pytest.param({"row_bits": 2.5, "column_bits": 3},  id="fraction"),
    pytest.param({"row_bits": True, "column_bits": 3}, id="boolean"),
    pytest.param({"column_bits": 3},                   id="missing"),
])
def test_structure_refuses_a_garbled_segmentation(segmentation):
    with pytest.raises(DesignError):
        decoders.structure({"segmentation": segmentation})


# ---- stage count -----------------------------------------------------------

JUST = 1e-6


@pytest.mark.parametrize("ratio, parity, count", [
    (0.5,                   0, 2),
    (0.5,                   1, 1),
    (6.0,                   1, 1),
    (36.0,                  0, 2),
    (6 * (1 - JUST),        1, 1),
    (6 * (1 + JUST),        1, 3),
    (6 * (1 - JUST),        0, 2),
    (6 * (1 + JUST),        0, 2),
    (36 * (1 - JUST),       0, 2),
    (36 * (1 + JUST),       0, 4),
    (36 * (1 - JUST),       1, 3),
    (36 * (1 + JUST),       1, 3),
    (216 * (1 - JUST),      1, 3),
    (216 * (1 + JUST),      1, 5),
])
def test_stage_count_just_either_side_of_the_taper_limit(ratio, parity, count):
    assert decoders.TAPER_MAX == 6.0
    assert decoders.stage_count(ratio, parity) == count


@pytest.mark.parametrize("parity", [0, 1])
def test_stage_count_is_the_fewest_of_its_parity(parity):
    for exponent in range(-10, 60):
        ratio = 10 ** (exponent / 10)
        count = decoders.stage_count(ratio, parity)
        assert count % 2 == parity and count >= 1
        assert ratio ** (1 / count) <= decoders.TAPER_MAX * (1 + 1e-9), ratio
        assert count - 2 < 1 or ratio ** (1 / (count - 2)) > decoders.TAPER_MAX, ratio


def test_stage_count_follows_a_given_taper_limit():
    assert decoders.stage_count(4 * (1 - JUST), 1, taper_max=4.0) == 1
    assert decoders.stage_count(4 * (1 + JUST), 1, taper_max=4.0) == 3


@pytest.mark.parametrize("ratio", [0.0, -1.0, math.nan, math.inf])
def test_stage_count_refuses_a_load_ratio_that_is_not_positive(ratio):
    with pytest.raises(DesignError, match="load ratio"):
        decoders.stage_count(ratio, 0)


def test_stage_count_refuses_a_parity_other_than_even_or_odd():
    with pytest.raises(DesignError):
        decoders.stage_count(10.0, 2)


# ---- gate devices ----------------------------------------------------------

@pytest.mark.parametrize("kind, nfet, pfet", [
    ("inverter", 0.42, 1.22),    # 0.42 and 2.9 x 0.42 = 1.218
    ("nand2",    0.84, 1.22),    # two nfets in series take twice the width
    ("nor2",     0.42, 2.44),    # two pfets in series, 2 x 1.218 = 2.436
])
def test_least_gates_balance_their_stacks(kind, nfet, pfet):
    found = decoders.gate_devices(kind, 1.0, RATIO)
    assert [(device["w"], device["fingers"], device["l"]) for device in found] == \
        [(nfet, 1, logic.LOGIC_LENGTH), (pfet, 1, logic.LOGIC_LENGTH)]
    assert [device["model"] for device in found] == [logic.NFET, logic.PFET]


def test_inverter_devices_share_the_finger_count_of_the_wider():
    # nfet 0.882 um fits one finger; pfet 2.646 um needs two, so both take two
    nfet, pfet = decoders.gate_devices("inverter", 2.1, 3.0)
    assert nfet["fingers"] == pfet["fingers"] == 2
    assert nfet["w"] == 0.45 and pfet["w"] == 1.33


def test_wide_inverter_keeps_its_total_width():
    for scale in (1.0, 1.5, 3.0, 7.3, 20.0):
        nfet, pfet = decoders.gate_devices("inverter", scale, RATIO)
        assert decoders.total_width(nfet) >= logic.LEAST_WIDTH * scale - 1e-9
        assert decoders.total_width(pfet) >= RATIO * logic.LEAST_WIDTH * scale - 1e-9
        assert nfet["w"] <= decoders.FINGER_MAX["nfet"] and pfet["w"] <= decoders.FINGER_MAX["pfet"]


def test_delay_length_is_passed_to_both_devices():
    assert [device["l"] for device in decoders.gate_devices("inverter", 1.0, RATIO, 1.0)] == [1.0, 1.0]


# nand2: its nfets reach 1.0 um at a scale of 1 / 0.84; nor2 at a ratio of
# 2.0: its pfets reach 2.5 um at 2.5 / (2 x 2.0 x 0.42)
@pytest.mark.parametrize("kind, ratio, limit", [("nand2", RATIO, 1 / 0.84), ("nor2", 2.0, 2.5 / 1.68)])
def test_stacked_gate_just_past_one_finger_is_refused(kind, ratio, limit):
    devices = decoders.gate_devices(kind, limit, ratio)
    assert all(device["fingers"] == 1 for device in devices)
    with pytest.raises(DesignError, match="only inverters take more than one"):
        decoders.gate_devices(kind, limit * 1.001, ratio)


@pytest.mark.parametrize("scale", [1 - 1e-9, 0.0, -1.0, math.nan, math.inf])
def test_gate_scale_below_one_is_refused(scale):
    with pytest.raises(DesignError, match="gate scale"):
        decoders.gate_devices("inverter", scale, RATIO)


def test_unknown_gate_kind_is_refused():
    with pytest.raises(DesignError, match="no gate of kind"):
        decoders.gate_devices("nand3", 1.0, RATIO)


@pytest.mark.parametrize("ratio", [0.0, -1.0, math.nan])
def test_gate_devices_refuse_a_width_ratio_that_is_not_positive(ratio):
    with pytest.raises(DesignError):
        decoders.gate_devices("inverter", 1.0, ratio)


# ---- cell inputs -----------------------------------------------------------

# F of each input on each of its two measured edges
CHARGES = {"column": (10e-15, 12e-15), "row_next": (5e-15, 4e-15), "row": (3e-15, 3.5e-15), "clk": (6e-15, 2e-15)}


def charges(vdd=1.8, swapped=False):
    """Figures of a cell input run, the charge of falling edges negative."""
    edges = {name: list(values[::-1] if swapped else values) for name, values in CHARGES.items()}
    figures = {}
    for index, (name, level) in enumerate(decoders.INPUT_EVENTS):
        if index in decoders.MEASURED:
            figures[f"charge_{index}"] = edges[name].pop(0) * vdd * (1 if level else -1)
    return figures


@pytest.mark.parametrize("swapped", [False, True])
def test_input_capacitance_is_the_larger_edge(swapped):
    found = decoders.input_capacitances(charges(swapped=swapped), 1.8)
    assert found == near({name: max(values) for name, values in CHARGES.items()}, rel=1e-12)


def test_unmeasured_edges_are_left_out():
    figures = charges()
    figures["charge_4"] = figures["charge_7"] = 1e-12
    assert decoders.input_capacitances(figures, 1.8)["row_next"] == near(5e-15, rel=1e-12)


@pytest.mark.parametrize("change", ["missing", "nan", "inf"])
def test_input_capacitance_refuses_a_missing_or_garbled_charge(change):
    figures = charges()
    if change == "missing":
        del figures["charge_5"]
    else:
        figures["charge_5"] = math.nan if change == "nan" else math.inf
    with pytest.raises(DesignError, match="no charge for edge 5"):
        decoders.input_capacitances(figures, 1.8)


def test_input_that_draws_no_charge_is_refused():
    figures = charges()
    figures["charge_8"] = figures["charge_9"] = 0.0
    with pytest.raises(DesignError, match="clk drew no charge"):
        decoders.input_capacitances(figures, 1.8)


# ---- loads -----------------------------------------------------------------

CELL  = {"row": 4e-15, "row_next": 5e-15, "column": 6e-15, "clk": 7e-15}
WIRES = {"row": 100.0, "column": 20.0, "clock": 300.0}


def test_line_loads_against_a_hand_calculation():
    # 4 rows of 8 columns: a row line drives ROW and ROW_NEXT of 8 cells,
    # a column line COLUMN of 4, the clock CLK of 32, and 0.1 fF a um of wire
    found = decoders.line_loads({"matrix": {"rows": 4, "columns": 8}}, {"tt": CELL}, WIRES)
    assert found["tt"]["row"] == near(8 * (4e-15 + 5e-15) + 0.1e-15 * 100, rel=1e-12)
    assert found["tt"]["column"] == near(4 * 6e-15 + 0.1e-15 * 20, rel=1e-12)
    assert found["tt"]["clock"] == near(32 * 7e-15 + 0.1e-15 * 300, rel=1e-12)


def test_recorded_loads_follow_from_the_recorded_inputs():
    record = json.loads(decoders.RECORD.read_text())
    found = decoders.line_loads(record, record["decoders"]["cell_inputs"], record["decoders"]["wiring_um"])
    for corner, loads in record["decoders"]["loads"].items():
        assert found[corner] == near(loads, rel=1e-12)


@pytest.mark.parametrize("change", ["missing", "nan"])
def test_line_loads_refuse_a_missing_or_garbled_cell_input(change):
    cell = dict(CELL)
    if change == "missing":
        del cell["clk"]
    else:
        cell["row"] = math.nan
    with pytest.raises(DesignError):
        decoders.line_loads({"matrix": {"rows": 4, "columns": 8}}, {"tt": cell}, WIRES)


# ---- edge prediction -------------------------------------------------------

def device(model, width, fingers=1, length=logic.LOGIC_LENGTH):
    return {"model": model, "w": width, "l": length, "fingers": fingers}


def gate(kind, name, inputs, output, nfet, pfet):
    return {"name": name, "kind": kind, "inputs": inputs, "output": output,
            "nfet": device(logic.NFET, *nfet), "pfet": device(logic.PFET, *pfet)}


PREDICTED_TABLES = {
    ("nfet_01v8", "tt"): Table("nfet_01v8", "tt", cgg=1.5e-15, id=400e-6),
    ("pfet_01v8", "tt"): Table("pfet_01v8", "tt", cgg=1.2e-15, id=200e-6),
    ("nfet_01v8", "ss"): Table("nfet_01v8", "ss", cgg=9e-15, id=100e-6),
    ("pfet_01v8", "ss"): Table("pfet_01v8", "ss", cgg=9e-15, id=50e-6),
}
PREDICTED_LOADS   = {"tt": {"row": 100e-15, "column": 50e-15, "clock": 300e-15},
                     "ss": {"row": 900e-15, "column": 900e-15, "clock": 900e-15}}
PREDICTED_FACTORS = {"tt": {"a_n": 2.0, "a_p": 2.4}, "ss": {"a_n": 9.0, "a_p": 9.0}}
PREDICTED_DRAINS  = {"tt": 0.5e-15, "ss": 9e-15}
NO_SLOPE          = {"tt": 0.0, "ss": 0.0}


def predicted(gates, lines=("R1",), shares=NO_SLOPE, wiring=None, input_edge=None):
    strips = {"row": {"gates": gates, "lines": list(lines)}}
    return decoders.predict(strips, PREDICTED_LOADS, PREDICTED_FACTORS, PREDICTED_TABLES, [SS, TT],
                            PREDICTED_DRAINS, shares, wiring, input_edge)["row"]


def test_inverter_edges_against_a_hand_calculation():
    first  = gate("inverter", "DRIVE_R1_1", ["T1_3"], "DRIVE_R1_1", (0.42, 1), (1.22, 1))
    second = gate("inverter", "DRIVE_R1_2", ["DRIVE_R1_1"], "R1", (0.6, 2), (1.8, 2))
    found = predicted([first, second])["DRIVE_R1_1"]["tt"]

    # C: 1 fF of wire, 0.5 fF/um on 0.42 + 1.22 um of drains, and the second
    # inverter's 1.5 fF/um x 1.2 um + 1.2 fF/um x 3.6 um of gates
    load = 1e-15 + 0.5e-15 * 1.64 + 1.5e-15 * 1.2 + 1.2e-15 * 3.6
    # A: freed of the fit inverter's 0.5 fF/um x 1.26 um against its 20 fF
    freed = 20e-15 / (20e-15 + 0.5e-15 * 1.26)
    # K: the table's current a um times the length, 400 uA x 0.15 and 200 uA x 0.15
    rise = 2.4 * freed * load / (200e-6 * 0.15 * 1.22 / 0.15)
    fall = 2.0 * freed * load / (400e-6 * 0.15 * 0.42 / 0.15)
    assert found["load_f"] == near(load, rel=1e-12)
    assert found["rise_s"] == near(rise, rel=1e-12)
    assert found["fall_s"] == near(fall, rel=1e-12)


def test_line_driver_carries_the_line_load():
    second = gate("inverter", "DRIVE_R1_2", ["DRIVE_R1_1"], "R1", (0.6, 2), (1.8, 2))
    found = predicted([second])["R1"]["tt"]
    load = 1e-15 + 0.5e-15 * (1.2 + 3.6) + 100e-15
    freed = 20e-15 / (20e-15 + 0.5e-15 * 1.26)
    assert found["load_f"] == near(load, rel=1e-12)
    assert found["rise_s"] == near(2.4 * freed * load / (200e-6 * 0.15 * 3.6 / 0.15), rel=1e-12)


def test_clock_buffer_carries_the_clock_load():
    last = gate("inverter", "CLOCK_2", ["CLOCK_1"], decoders.CLOCK_OUTPUT, (0.42, 1), (1.22, 1))
    found = predicted([last])[decoders.CLOCK_OUTPUT]["tt"]
    assert found["load_f"] == near(1e-15 + 0.5e-15 * 1.64 + 300e-15, rel=1e-12)


def test_stacked_edges_take_the_stack_node_and_the_series_width():
    # nand2 into R1: two drains of pfets and one of an nfet on the output;
    # the fall runs through two series nfets and also charges their shared node
    nand = gate("nand2", "LEVEL2_3", ["B4_B", "T1_1"], "R1", (0.84, 1), (1.22, 1))
    found = predicted([nand])["R1"]["tt"]
    load = 1e-15 + 0.5e-15 * (0.84 + 2 * 1.22) + 100e-15
    freed = 20e-15 / (20e-15 + 0.5e-15 * 1.26)
    assert found["rise_s"] == near(2.4 * freed * load / (200e-6 * 0.15 * 1.22 / 0.15), rel=1e-12)
    assert found["fall_s"] == near(2.0 * freed * (load + 0.5e-15 * 2 * 0.84)
                                            / (400e-6 * 0.15 * (0.84 / 2) / 0.15), rel=1e-12)


def test_slower_input_edge_of_the_opposite_sense_adds_its_share():
    first  = gate("inverter", "DRIVE_R1_1", ["T1_3"], "DRIVE_R1_1", (0.42, 1), (1.22, 1))
    second = gate("inverter", "DRIVE_R1_2", ["DRIVE_R1_1"], "R1", (0.6, 2), (1.8, 2))
    shares = {"tt": 0.2, "ss": 0.1}
    sharp = predicted([first, second])
    found = predicted([first, second], shares=shares, input_edge=50e-12)

    # The first stage sees the pin's edge; the second the first's own edges, a rise for its fall
    assert found["DRIVE_R1_1"]["tt"]["rise_s"] == near(sharp["DRIVE_R1_1"]["tt"]["rise_s"] + 0.2 * 50e-12, rel=1e-12)
    assert found["R1"]["tt"]["rise_s"] == near(sharp["R1"]["tt"]["rise_s"]
                                               + 0.2 * found["DRIVE_R1_1"]["tt"]["fall_s"], rel=1e-12)
    assert found["R1"]["tt"]["fall_s"] == near(sharp["R1"]["tt"]["fall_s"]
                                               + 0.2 * found["DRIVE_R1_1"]["tt"]["rise_s"], rel=1e-12)


def test_slower_of_two_inputs_is_taken_in_both_orders():
    slow = gate("inverter", "SLOW", ["B0"], "SLOW", (0.42, 1), (1.22, 1))
    fast = gate("inverter", "FAST", ["B1"], "FAST", (4.2, 1), (1.22 * 2, 1))
    for inputs in (["SLOW", "FAST"], ["FAST", "SLOW"]):
        nand = gate("nand2", "LEVEL2_1", inputs, "R1", (0.84, 1), (1.22, 1))
        found = predicted([slow, fast, nand], shares={"tt": 0.5, "ss": 0.5})
        sharp = predicted([slow, fast, nand])
        assert found["R1"]["tt"]["rise_s"] == near(sharp["R1"]["tt"]["rise_s"]
                                                   + 0.5 * found["SLOW"]["tt"]["fall_s"], rel=1e-12)


def test_extracted_wiring_replaces_the_estimate():
    first = gate("inverter", "DRIVE_R1_1", ["T1_3"], "DRIVE_R1_1", (0.42, 1), (1.22, 1))
    found = predicted([first], wiring={"row": {"drive_r1_1": 7e-15}})["DRIVE_R1_1"]["tt"]
    assert found["load_f"] == near(7e-15 + 0.5e-15 * 1.64, rel=1e-12)
    unwired = predicted([first], wiring={"row": {}})["DRIVE_R1_1"]["tt"]
    assert unwired["load_f"] == near(0.5e-15 * 1.64, rel=1e-12)


# ---- slope share -----------------------------------------------------------

def test_slope_share_is_the_mean_of_both_edges():
    fast = {"rise_time": 100e-12, "fall_time": 80e-12}
    late = {"rise_time": 140e-12, "fall_time": 100e-12}
    assert decoders.slope_share(fast, late, 400e-12) == near((40e-12 + 20e-12) / 2 / 400e-12, rel=1e-12)


@pytest.mark.parametrize("late", [{"rise_time": 100e-12, "fall_time": 100e-12},
                                  {"rise_time": 90e-12, "fall_time": 100e-12},
                                  {"rise_time": math.nan, "fall_time": 100e-12},
                                  {"fall_time": 100e-12}],
                         ids=["no change", "faster", "nan", "missing"])
def test_slope_share_refuses_a_run_that_does_not_slow(late):
    with pytest.raises(DesignError):
        decoders.slope_share({"rise_time": 100e-12, "fall_time": 80e-12}, late, 400e-12)


# ---- extracted wiring and loads beyond the strip ---------------------------

def test_node_wiring_sums_every_capacitor_on_a_net(tmp_path):
    path = tmp_path / "strip.spice"
    path.write_text(".subckt row_decoder B3 R1 VDDD\nX0 R1 b3 VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                    "C0 B3 R1 1e-15\nC1 R1 VDDD 2e-15\nC2 t1_3 VDDD 0.5e-15\n.ends row_decoder\n")
    found = decoders.node_wiring(path, "row_decoder")
    assert found["r1"] == near(3e-15, rel=1e-12)
    assert found["b3"] == near(1e-15, rel=1e-12)
    assert found["vddd"] == near(2.5e-15, rel=1e-12)


@pytest.mark.parametrize("text", [".subckt row_decoder R1\nC0 R1 0 garbled\n.ends\n",
                                  ".subckt other R1\nC0 R1 0 1e-15\n.ends\n",
                                  ".subckt row_decoder R1\n.ends\n"], ids=["garbled", "no cell", "no wiring"])
def test_node_wiring_refuses_a_bad_netlist(tmp_path, text):
    path = tmp_path / "strip.spice"
    path.write_text(text)
    with pytest.raises(DesignError):
        decoders.node_wiring(path, "row_decoder")


def test_node_wiring_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(DesignError):
        decoders.node_wiring(tmp_path / "none.spice", "row_decoder")


def test_loads_beyond_the_strip_drop_the_wire_inside():
    loads = {"tt": {"row": 100e-15, "column": 50e-15, "clock": 300e-15}}
    wires = {"inside": {"row": 120.0, "column": 0.0, "clock": 0.0}}
    found = decoders.beyond(loads, wires)["tt"]
    assert found["row"] == near(100e-15 - decoders.WIRE_CAP * 120.0, rel=1e-12)
    assert found["column"] == 50e-15 and found["clock"] == 300e-15


@pytest.mark.parametrize("wires", [{}, {"inside": {"row": 2000.0, "column": 0.0, "clock": 0.0}}],
                         ids=["no inside part", "more wire than load"])
def test_loads_beyond_the_strip_refuse_a_bad_estimate(wires):
    with pytest.raises(DesignError):
        decoders.beyond({"tt": {"row": 100e-15, "column": 50e-15, "clock": 300e-15}}, wires)


# ---- drain load ------------------------------------------------------------

# t = A (C + Cself), with the slope A and Cself of each edge at each corner
BENCH = {"tt": {"rise_time": (4e3, 0.6e-15), "fall_time": (3e3, 0.8e-15)},
         "ss": {"rise_time": (7e3, 0.9e-15), "fall_time": (5e3, 1.1e-15)}}


def bench_runs(monkeypatch, bench, corners=(TT, SS)):
    """spice.run_many replaced by the model t = A (C + Cself), read from each deck's load and temperature."""
    named = {corner.temp: corner.name for corner in corners}
    decks = []

    def run_many(jobs, workers=None):
        found = []
        for deck, folder, expect in jobs:
            load = float(re.search(r"^cload\s+out\s+0\s+(\S+)", deck, re.M)[1])
            name = named[float(re.search(r"^\.temp\s+(\S+)", deck, re.M)[1])]
            decks.append((name, load))
            figures = {key: slope * (load + own) for key, (slope, own) in bench[name].items()}
            found.append(spice.Result(folder, figures, ""))
        return found

    monkeypatch.setattr(spice, "run_many", run_many)
    return decks


def test_self_load_against_the_model(monkeypatch):
    decks = bench_runs(monkeypatch, BENCH)
    found = decoders.self_loads([TT, SS])
    width = logic.FIT_WIDTHS["nfet"] + logic.FIT_WIDTHS["pfet"]
    assert found["tt"] == near((0.6e-15 + 0.8e-15) / 2 / width, rel=1e-9)
    assert found["ss"] == near((0.9e-15 + 1.1e-15) / 2 / width, rel=1e-9)
    assert sorted(load for _, load in decks) == sorted([decoders.LIGHT_LOAD, logic.FIT_LOAD] * 2)


@pytest.mark.parametrize("own, expected", [(-1e-18, 0.0), (1e-18, 1e-18)])
def test_self_load_just_either_side_of_zero(monkeypatch, own, expected):
    bench_runs(monkeypatch, {"tt": {"rise_time": (4e3, own), "fall_time": (3e3, own)}}, (TT,))
    width = logic.FIT_WIDTHS["nfet"] + logic.FIT_WIDTHS["pfet"]
    assert decoders.self_loads([TT])["tt"] == pytest.approx(expected / width, rel=1e-6, abs=1e-24)


@pytest.mark.parametrize("slope", [0.0, -3e3, math.nan])
def test_edge_that_does_not_grow_with_load_is_refused(monkeypatch, slope):
    bench = {"tt": dict(BENCH["tt"]), "ss": BENCH["ss"]}
    bench["tt"]["fall_time"] = (slope, 0.8e-15)
    bench_runs(monkeypatch, bench)
    with pytest.raises(DesignError, match="tt gives no fall_time slope"):
        decoders.self_loads([TT, SS])
