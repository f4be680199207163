# ----------------------------------------------------------------------------
# test_layout_decoders.py: Magic scripts and views of the decoder strips
# ----------------------------------------------------------------------------

import copy
import dataclasses
import json
import re
from pathlib import Path

import pytest

from magic_script import boundary, devices, edited, painted, ports
from woolly_cells import BUILD, DesignError, decoders, layout, matrix
from woolly_cells.floorplan import COLUMN_X, Floorplan, UnitFloorplan

CASES   = Path(__file__).parent / "cases"
CELLS   = ("row_decoder", "column_decoder")
SIDES   = {"row_decoder": "row", "column_decoder": "column"}
PFET    = "sky130_fd_pr__pfet_01v8"
NFET    = "sky130_fd_pr__nfet_01v8"
DEVICES = {"inverter": 2, "nand2": 4, "nor2": 4}
AIM     = 25.0      # um, the row strip's width and the column strip's height
RATIO   = 2.93
LOADS   = {"row": 60e-15, "column": 40e-15, "clock": 400e-15}


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd:  float


class Table:
    """A gm/ID table that gives every device 1 fF of gate capacitance per um."""

    def lookup(self, quantity, length, vgs, vds, vsb=0.0):
        return 1e-15


class Tables(dict):
    def __missing__(self, key):
        return Table()


def sized(record, delay_length=0.15, clock_stages=4):
    """The record with both strips sized for fixed loads, with no simulator run."""
    record = copy.deepcopy(record)
    record["process"] = {"ratio": RATIO}
    corner = Corner("tt", 1.8)
    record["decoders"] = decoders.size(record, {"tt": LOADS}, Tables(), [corner], delay_length, clock_stages)
    return record


@pytest.fixture(scope="module")
def provisional():
    return json.loads((CASES / "record_provisional.json").read_text())


@pytest.fixture(scope="module")
def strips(provisional):
    return sized(provisional)


@pytest.fixture(scope="module")
def slow(provisional):
    """Long hold delay inverters and a wide last clock stage."""
    return sized(provisional, delay_length=2.0)


def script(record, folder, cell):
    return layout.scripts(record, folder, cells=[cell])[cell]


def labelled(text):
    """{name: (layer, label box)} of the pins, with the shapes under them."""
    shapes, labels = painted(text)
    return shapes, {name: (layer, box) for name, layer, box in labels}


def under(shapes, layer, box):
    return [shape for shape in shapes.get(layer, []) if shape[0] <= box[0] and shape[1] <= box[1]
            and box[2] <= shape[2] and box[3] <= shape[3]]


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def floorplan(record):
    unit = UnitFloorplan(record)
    return unit, Floorplan(record, unit.width)


# ---- sizes -----------------------------------------------------------------

def test_the_sizing_gives_the_cases_that_the_strips_must_take(strips, slow):
    clock = [gate for gate in strips["decoders"]["column"]["gates"] if gate["role"] == "clock"]
    assert clock[-1]["nfet"]["fingers"] >= 25 and clock[-1]["nfet"]["fingers"] == clock[-1]["pfet"]["fingers"]
    delays = [gate for gate in slow["decoders"]["row"]["gates"] if gate["name"].endswith("_1")
              and gate["role"] == "delay"]
    assert delays and all(gate["nfet"]["l"] == 2.0 for gate in delays)


@pytest.mark.parametrize("which", ["strips", "slow"])
def test_row_strip_is_as_tall_as_the_matrix_and_within_its_width(request, tmp_path, which):
    record = request.getfixturevalue(which)
    unit, core = floorplan(record)
    ring, rows = record["matrix"]["dummy_ring"], record["matrix"]["rows"]
    x0, y0, x1, y1 = boundary(script(record, tmp_path, "row_decoder"))
    assert (x0, y0) == (0, 0)
    assert y1 == pytest.approx((2 * ring * core.height + rows * unit.top) / 1000)
    assert x1 <= AIM


@pytest.mark.parametrize("which", ["strips", "slow"])
def test_column_strip_is_as_wide_as_the_matrix_and_within_its_height(request, tmp_path, which):
    record = request.getfixturevalue(which)
    unit, _ = floorplan(record)
    ring, columns = record["matrix"]["dummy_ring"], record["matrix"]["columns"]
    x0, y0, x1, y1 = boundary(script(record, tmp_path, "column_decoder"))
    assert (x0, y0) == (0, 0)
    assert x1 == pytest.approx((columns + 2 * ring) * unit.width / 1000)
    assert y1 <= AIM


# ---- pins ------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_every_port_is_labelled_on_metal_of_the_top_cell(strips, tmp_path, cell):
    # A row line is labelled on both of its stubs, one at each row that takes it.
    shapes, labels = painted(script(strips, tmp_path, cell))
    twice = strips["decoders"]["row"]["lines"] if cell == "row_decoder" else []
    assert sorted(text for text, _, _ in labels) == sorted(ports(cell, strips) + twice)
    for text, layer, box in labels:
        assert layer in ("m2", "m3"), text
        assert under(shapes, layer, box), f"{text} lies on no {layer} shape"


def test_row_lines_and_ties_lie_where_the_matrix_takes_them(strips, tmp_path):
    text = script(strips, tmp_path, "row_decoder")
    shapes, pins = labelled(text)
    _, _, right, _ = boundary(text)
    unit, core = floorplan(strips)
    found = []
    for name, y in matrix.row_pins(strips, unit, core.height):
        stubs = [shape for shape in shapes["m2"] if shape[2] == right and shape[1] < y / 1000 < shape[3]]
        assert stubs, f"no m2 stub ends on the right edge at the {name} pin, y = {y / 1000} um"
        found.append(name)
        if name in ("VDDD", "VSSD"):
            layer, box = pins[name]
            assert layer == "m2" and centre(box)[1] == pytest.approx(y / 1000, abs=0.005)
    assert sorted(found) == sorted(["VDDD", "VSSD"] + 2 * strips["decoders"]["row"]["lines"])


def test_each_row_line_is_labelled_at_both_of_its_pins(strips, tmp_path):
    text = script(strips, tmp_path, "row_decoder")
    shapes, labels = painted(text)
    _, _, right, _ = boundary(text)
    unit, core = floorplan(strips)
    for line in strips["decoders"]["row"]["lines"]:
        ys = sorted(y / 1000 for name, y in matrix.row_pins(strips, unit, core.height) if name == line)
        boxes = sorted((box for name, _, box in labels if name == line), key=lambda box: box[1])
        assert [centre(box)[1] for box in boxes] == pytest.approx(ys, abs=0.005), line
        for box in boxes:
            assert [shape for shape in under(shapes, "m2", box) if shape[2] == right], line


def test_column_lines_and_tie_lie_where_the_matrix_takes_them(strips, tmp_path):
    text = script(strips, tmp_path, "column_decoder")
    shapes, pins = labelled(text)
    _, _, _, top = boundary(text)
    unit, _ = floorplan(strips)
    for name, x in matrix.column_pins(strips, unit.width, COLUMN_X):
        layer, box = pins[name]
        assert layer == "m3" and centre(box)[0] == pytest.approx(x / 1000, abs=0.005), name
        assert [shape for shape in under(shapes, "m3", box)
                if shape[3] == top and shape[3] - shape[1] > shape[2] - shape[0]], name


def test_clock_output_leaves_over_the_left_dummy_column(strips, tmp_path):
    text = script(strips, tmp_path, "column_decoder")
    shapes, pins = labelled(text)
    _, _, _, top = boundary(text)
    unit, _ = floorplan(strips)
    layer, box = pins["CLK_LATCH"]
    assert layer == "m3"
    stubs = [shape for shape in under(shapes, layer, box) if shape[3] == top]
    assert stubs and all(0 <= stub[0] and stub[2] <= unit.width / 1000 for stub in stubs)
    for name, (other, place) in pins.items():
        if name != "CLK_LATCH" and other == "m3":
            for shape in under(shapes, "m3", place):
                assert all(shape[2] + 0.3 <= stub[0] or stub[2] + 0.3 <= shape[0] for stub in stubs), name


@pytest.mark.parametrize("cell, edge", [("row_decoder", "left"), ("column_decoder", "bottom")])
def test_inputs_enter_on_their_edge(strips, tmp_path, cell, edge):
    shapes, pins = labelled(script(strips, tmp_path, cell))
    names = list(strips["decoders"][SIDES[cell]]["bits"]) + (["CLK"] if cell == "column_decoder" else [])
    for name in names:
        layer, box = pins[name]
        assert layer == ("m2" if edge == "left" else "m3"), name
        assert [shape for shape in under(shapes, layer, box) if (shape[0] if edge == "left" else shape[1]) == 0], name


# ---- devices ---------------------------------------------------------------

def expected(record, side):
    """{device name: (model, w, l, nf)} of the strip's gates, as the layout names them."""
    found = {}
    for gate in record["decoders"][side]["gates"]:
        nfet, pfet = gate["nfet"], gate["pfet"]
        if gate["kind"] == "inverter":
            found[f"X{gate['name']}_N"] = (NFET, nfet["w"], nfet["l"], nfet["fingers"])
            found[f"X{gate['name']}_P"] = (PFET, pfet["w"], pfet["l"], pfet["fingers"])
        else:
            for index in ("1", "2"):
                found[f"X{gate['name']}_N{index}"] = (NFET, nfet["w"], nfet["l"], 1)
                found[f"X{gate['name']}_P{index}"] = (PFET, pfet["w"], pfet["l"], 1)
    return found


@pytest.mark.parametrize("which", ["strips", "slow"])
@pytest.mark.parametrize("cell", CELLS)
def test_every_gate_of_the_record_is_drawn(request, tmp_path, which, cell):
    record = request.getfixturevalue(which)
    gates = record["decoders"][SIDES[cell]]["gates"]
    found = devices(script(record, tmp_path, cell))
    assert len(found) == sum(DEVICES[gate["kind"]] for gate in gates)
    for name, (model, width, length, fingers) in expected(record, SIDES[cell]).items():
        drawn_model, parameters, _ = found[name]
        assert drawn_model == model, name
        assert parameters.startswith(f"w {width:g} l {length:g} nf {fingers} "), name


@pytest.mark.parametrize("which", ["strips", "slow"])
def test_magic_draws_the_devices_where_the_script_expects_them(request, tmp_path, which):
    # The device procedure stops the run when a generator draws outside the
    # predicted outline, so a written GDS is the check.
    record = request.getfixturevalue(which)
    written = layout.write(record, tmp_path / "layout", tmp_path / "gds", cells=list(CELLS))
    assert [path.name for path in written] == [f"{cell}.gds" for cell in CELLS]
    assert all(path.stat().st_size > 0 for path in written)


def test_p_taps_and_n_wells_hold_every_row(strips, tmp_path):
    shapes, _ = painted(script(strips, tmp_path, "column_decoder"))
    wells, taps = shapes["nwell"], shapes["psd"]
    assert len(wells) == len(taps) >= 2
    for name, (model, _, outline) in devices(script(strips, tmp_path, "column_decoder")).items():
        inside = any(well[0] <= outline[0] + 0.18 and well[2] >= outline[2] - 0.18 and well[1] <= outline[1] + 0.31
                     and outline[3] - 0.31 <= well[3] for well in wells)
        assert inside == (model == PFET), name


# ---- refusals --------------------------------------------------------------

def gate_index(record, side, name):
    return next(index for index, gate in enumerate(record["decoders"][side]["gates"]) if gate["name"] == name)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("key", ["name", "kind", "role", "inputs", "output", "nfet", "pfet"])
def test_a_gate_without_a_field_is_refused(strips, tmp_path, cell, key):
    side = SIDES[cell]
    record = edited(strips, ("decoders", side, "gates", 3, key))
    with pytest.raises(DesignError, match=rf"lacks decoders\.{side}\.\S*\.?{key}"):
        script(record, tmp_path, cell)


def test_a_nand2_with_two_fingers_is_refused(strips, tmp_path):
    index = gate_index(strips, "row", next(gate["name"] for gate in strips["decoders"]["row"]["gates"]
                                           if gate["kind"] == "nand2"))
    record = edited(strips, ("decoders", "row", "gates", index, "nfet", "fingers"), 2)
    with pytest.raises(DesignError, match=r"fingers = 2 and 1: a nand2 is drawn with one finger a device"):
        script(record, tmp_path, "row_decoder")


def test_an_inverter_with_unequal_finger_counts_is_refused(strips, tmp_path):
    index = gate_index(strips, "column", "CLOCK_2")
    record = edited(strips, ("decoders", "column", "gates", index, "pfet", "fingers"), 3)
    with pytest.raises(DesignError, match=r"CLOCK_2 has \d+ nfet and 3 pfet fingers"):
        script(record, tmp_path, "column_decoder")


def test_an_inverter_with_unequal_lengths_is_refused(strips, tmp_path):
    index = gate_index(strips, "row", "DELAY_B3_1")
    record = edited(strips, ("decoders", "row", "gates", index, "pfet", "l"), 0.5)
    with pytest.raises(DesignError, match=r"DELAY_B3_1.nfet.l and decoders.row.DELAY_B3_1.pfet.l differ"):
        script(record, tmp_path, "row_decoder")


@pytest.mark.parametrize("kind, inputs", [("nand3", 3), ("nor2", 1)])
def test_a_gate_of_another_kind_or_input_count_is_refused(strips, tmp_path, kind, inputs):
    index = gate_index(strips, "row", "LEVEL2_1")
    record = edited(strips, ("decoders", "row", "gates", index, "kind"), kind)
    record = edited(record, ("decoders", "row", "gates", index, "inputs"), ["B3_DELAY2"] * inputs)
    with pytest.raises(DesignError, match=rf"LEVEL2_1 is a {kind} with {inputs} inputs"):
        script(record, tmp_path, "row_decoder")


def test_a_device_of_the_other_kind_is_refused(strips, tmp_path):
    index = gate_index(strips, "column", "CLOCK_1")
    record = edited(strips, ("decoders", "column", "gates", index, "pfet", "model"), NFET)
    with pytest.raises(DesignError, match=f"CLOCK_1.pfet is a {NFET}; the layout draws it only as {PFET}"):
        script(record, tmp_path, "column_decoder")


def test_a_record_without_decoders_is_refused(provisional, tmp_path):
    with pytest.raises(DesignError, match="design record lacks decoders"):
        script(provisional, tmp_path, "row_decoder")


# ---- extracted netlists ----------------------------------------------------

def transistors(cell):
    path = BUILD / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise DesignError(f"no extracted netlist at {path}; run make extract first")
    return [tuple(line.split()[1:6]) for line in path.read_text().splitlines() if line.startswith("X")]


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_bodies_are_vddd_for_pfets_and_vssa_for_nfets(cell):
    found = transistors(cell)
    assert found
    for drain, gate, source, body, model in found:
        assert body == ("VDDD" if model == PFET else "VSSA"), (drain, gate, source)


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_vssa_is_only_the_substrate(cell):
    found = transistors(cell)
    assert not [device for device in found if "VSSA" in device[:3]]
    assert not [device for device in found if re.fullmatch(r"VSSD|VDDD", device[1])]


@pytest.mark.parametrize("cell, rows, columns", [("row_decoder", 4, 8), ("row_decoder", 16, 8),
                                                 ("column_decoder", 8, 4), ("column_decoder", 8, 16)])
def test_a_strip_for_another_matrix_is_refused(strips, tmp_path, cell, rows, columns):
    record = copy.deepcopy(strips)
    record["matrix"].update(rows=rows, columns=columns)
    side = SIDES[cell]
    with pytest.raises(DesignError, match=f"the {side} decoder drives"):
        script(record, tmp_path, cell)
