# ----------------------------------------------------------------------------
# test_layout_dac6.py: Magic script of the whole block
# ----------------------------------------------------------------------------

import dataclasses
import importlib
import json
import re
from pathlib import Path

import pytest

from magic_script import boundary, inside, painted, ports
from test_layout_decoders import sized
from woolly_cells import DesignError, layout, matrix
from woolly_cells.floorplan import COLUMN_X

top_layout = importlib.import_module("woolly_cells.layout.dac6")

CASES    = Path(__file__).parent / "cases"
PINS     = ["B0", "B1", "B2", "B3", "B4", "B5", "CLK", "IBIAS", "OUTP", "OUTN", "VDDA", "VSSA", "VDDD", "VSSD"]
AREA     = 50_000    # um2, the area row's limit
TAP      = ("psd", "psc", "li", "mcon", "m1")
WELL     = ("nwell", "nsd", "nsc", "li", "mcon", "m1")
INSTANCE = re.compile(r"^    instance (\S+) (\S+) (\S+) (\S+) (\S+)$", re.M)


@pytest.fixture(scope="module")
def record():
    return sized(json.loads((CASES / "record_provisional.json").read_text()))


@pytest.fixture(scope="module")
def plan(record):
    return top_layout.TopFloorplan(record)


@pytest.fixture(scope="module")
def script(record, tmp_path_factory):
    return layout.scripts(record, tmp_path_factory.mktemp("dac6"), cells=["dac6"])["dac6"]


@pytest.fixture(scope="module")
def drawn(script):
    return painted(script)


def instances(script):
    """{name: (cell, x, y, orientation)} of the placed cells, x and y in um."""
    return {name: (cell, float(x), float(y), orientation)
            for cell, name, x, y, orientation in INSTANCE.findall(script)}


def um(value):
    return value / 1000


def covers(shapes, layer, x0, y0, x1, y1):
    """Whether one shape of layer holds the box, in um."""
    return any(inside((x0, y0, x1, y1), shape) for shape in shapes.get(layer, []))


# ---- pins ------------------------------------------------------------------

def test_every_pin_is_labelled_on_metal_3_or_4_at_the_block_edge(record, drawn, script):
    shapes, labels = drawn
    x0, y0, x1, y1 = boundary(script)
    assert sorted(text for text, _, _ in labels) == sorted(PINS) == sorted(ports("dac6", record))
    for text, layer, box in labels:
        assert layer in ("m3", "m4"), text
        under = [shape for shape in shapes[layer] if inside(box, shape)]
        assert under, f"{text} lies on no {layer} shape"
        assert any(shape[0] == x0 or shape[1] == y0 or shape[2] == x1 or shape[3] == y1 for shape in under), text


def test_outputs_leave_beside_the_loads_and_the_bias_pins_over_the_bias_generator(plan, drawn):
    _, labels = drawn
    where = {text: box for text, _, box in labels}
    loads_top = um(plan.upper_y + plan.loads.outline.y1)
    for net in ("OUTP", "OUTN"):
        assert where[net][0] > um(plan.matrix_x + plan.matrix_width) and where[net][1] < loads_top
    bias = (um(plan.bias_x), um(plan.bias_x + plan.bias.outline.x1))
    for net in ("IBIAS", "VSSA"):
        assert bias[0] < where[net][0] < bias[1], net


# ---- placement -------------------------------------------------------------

def test_the_matrix_holds_the_active_cells_the_idle_cell_and_the_ring(record, script):
    placed = instances(script)
    cells = [cell for cell, *_ in placed.values()]
    rows, columns, ring = (record["matrix"][key] for key in ("rows", "columns", "dummy_ring"))
    dummies = (rows + 2 * ring) * (columns + 2 * ring) - rows * columns
    assert cells.count("unit_cell") == rows * columns - 1
    assert cells.count("unit_cell_off") == 1 and placed[f"XCELL_{rows - 1}_0"][0] == "unit_cell_off"
    assert cells.count("dummy_cell") == dummies == 36
    assert {"XROW_DECODER", "XCOLUMN_DECODER", "XBIAS", "XLOADS"} <= set(placed)


def test_odd_columns_are_mirrored_and_the_lower_ring_rows_flipped(plan, script):
    placed = instances(script)
    for cell in plan.cells:
        _, x, y, orientation = placed[cell["name"]]
        mirrored, flipped = cell["column"] % 2 == 1, cell["row"] < plan.ring
        assert orientation == {(False, False): "n", (True, False): "h", (False, True): "v",
                               (True, True): "180"}[mirrored, flipped], cell["name"]
        left = plan.matrix_x + cell["column"] * plan.unit.width
        assert x == um(left + (plan.unit.width if mirrored else 0)), cell["name"]
        bottom = plan.matrix_y + plan.row_bottom(cell["row"])
        height = plan.dummy_height if cell["cell"] == "dummy_cell" else plan.unit.top
        assert y == um(bottom + (height if flipped else 0)), cell["name"]


def test_strips_sit_left_of_and_below_the_matrix_and_the_upper_cells_above_it(plan, script):
    placed = instances(script)
    _, row_x, row_y, _ = placed["XROW_DECODER"]
    _, column_x, column_y, _ = placed["XCOLUMN_DECODER"]
    assert row_y == um(plan.matrix_y) and row_x + um(plan.row_strip.outline.x1) < um(plan.matrix_x)
    assert column_x == um(plan.matrix_x) and column_y + um(plan.column_strip.outline.y1) < um(plan.matrix_y)
    _, bias_x, bias_y, _ = placed["XBIAS"]
    _, loads_x, loads_y, _ = placed["XLOADS"]
    assert bias_y == loads_y > um(plan.matrix_top)
    assert um(plan.matrix_x) <= bias_x < bias_x + um(plan.bias.outline.x1) < loads_x
    assert loads_x + um(plan.loads.outline.x1) <= um(plan.matrix_x + plan.matrix_width)


def test_the_block_is_within_the_area_row(script):
    x0, y0, x1, y1 = boundary(script)
    assert (x0, y0) == (0, 0) and x1 * y1 < AREA


@pytest.mark.parametrize("strip, side", [("row_decoder", "height"), ("column_decoder", "width")])
def test_a_strip_that_does_not_match_the_matrix_is_refused(record, tmp_path, monkeypatch, strip, side):
    drawer = getattr(top_layout, strip)

    def shorter(plan):
        drawing = drawer(plan)
        outline = drawing.outline
        drawing.outline = dataclasses.replace(outline, y1=outline.y1 - 10) if side == "height" else \
            dataclasses.replace(outline, x1=outline.x1 + 10)
        return drawing

    monkeypatch.setattr(top_layout, strip, shorter)
    with pytest.raises(DesignError, match=f"not the matrix {side}"):
        layout.scripts(record, tmp_path, cells=["dac6"])


# ---- rings -----------------------------------------------------------------

def ring_sides(shapes, layer, box):
    """The four sides of a ring on one layer whose outer edge is box, each found as one shape."""
    x0, y0, x1, y1 = box
    found = []
    for shape in shapes.get(layer, []):
        if shape[0] <= x0 + 1.6 and shape[2] >= x1 - 1.6 and (shape[1] >= y0 - 0.001 and shape[1] <= y0 + 1.6
                                                             or shape[3] <= y1 + 0.001 and shape[3] >= y1 - 1.6):
            found.append("bottom" if shape[1] <= y0 + 1.6 else "top")
        if shape[1] <= y0 + 1.6 and shape[3] >= y1 - 1.6 and (shape[0] >= x0 - 0.001 and shape[0] <= x0 + 1.6
                                                             or shape[2] <= x1 + 0.001 and shape[2] >= x1 - 1.6):
            found.append("left" if shape[0] <= x0 + 1.6 else "right")
    return set(found)


@pytest.mark.parametrize("which, layers", [(0, TAP), (1, WELL)])
def test_both_rings_close_round_the_matrix_on_every_layer(plan, drawn, which, layers):
    shapes, _ = drawn
    box = top_layout.ring_boxes(plan)[which]
    outer = (um(box.x0), um(box.y0), um(box.x1), um(box.y1))
    for layer in layers:
        assert ring_sides(shapes, layer, outer) == {"left", "right", "bottom", "top"}, layer


def test_the_rings_lie_between_each_strip_and_the_matrix(plan):
    tap, well = top_layout.ring_boxes(plan)
    row_right = plan.row_x + plan.row_strip.outline.x1
    column_top = plan.column_strip.outline.y1
    assert row_right < well.x0 < tap.x0 < plan.matrix_x
    assert column_top < well.y0 < tap.y0 < plan.matrix_y


def test_the_tap_ring_reaches_vssa_and_the_well_ring_vdda(plan, drawn):
    shapes, _ = drawn
    tap, well = top_layout.ring_boxes(plan)
    tap_middle = um(tap.y1 - (top_layout.TAP_LAYERS[-1][1] + top_layout.TAP_LAYERS[-1][2]) // 2)
    well_middle = um(well.y1 - (top_layout.WELL_LAYERS[-1][1] + top_layout.WELL_LAYERS[-1][2]) // 2)
    vias = {round((shape[1] + shape[3]) / 2, 3) for shape in shapes["via3"]}
    assert tap_middle in vias and well_middle in vias


# ---- lines -----------------------------------------------------------------

def test_row_lines_run_from_the_strip_to_the_first_active_column(record, plan, drawn):
    shapes, _ = drawn
    first = um(plan.matrix_x + plan.ring * plan.unit.width)
    strip = um(plan.row_x + plan.row_strip.outline.x1)
    pins = matrix.row_pins(record, plan.unit, plan.dummy_height)
    assert len(pins) == 2 * record["matrix"]["rows"]
    for _, y in pins:
        y = um(plan.matrix_y + y)
        assert covers(shapes, "m2", strip, y - 0.1, first, y + 0.1), y


def test_clock_and_logic_supplies_reach_every_active_row_from_their_trunks(plan, drawn):
    shapes, _ = drawn
    first = um(plan.matrix_x + plan.ring * plan.unit.width)
    for row in plan.active_rows():
        bottom = plan.matrix_y + plan.row_bottom(row)
        for x, level in ((plan.clock_x, plan.unit.clock), (plan.vssd_x, plan.unit.supply),
                         (plan.vddd_x, plan.unit.tap + top_layout.TAP_LINE)):
            y = um(bottom + level)
            assert covers(shapes, "m2", um(x), y - 0.1, first, y + 0.1), (row, level)
            assert covers(shapes, "via2", um(x) - 0.1, y - 0.1, um(x) + 0.1, y + 0.1), (row, level)
            assert covers(shapes, "m3", um(x) - 0.1, y - 0.1, um(x) + 0.1, y + 0.1), (row, level)


def test_column_lines_rise_from_the_strip_into_the_bottom_dummy_row(record, plan, drawn):
    shapes, _ = drawn
    pins = matrix.column_pins(record, plan.unit.width, COLUMN_X)
    assert len(pins) == record["matrix"]["columns"]
    for _, x in pins:
        x = um(plan.matrix_x + x)
        assert covers(shapes, "m3", x - 0.1, um(plan.column_strip.outline.y1), x + 0.1, um(plan.matrix_y)), x


def test_the_clock_turns_from_the_column_strip_to_its_trunk(plan, drawn):
    shapes, _ = drawn
    y = um(plan.jog_y)
    assert covers(shapes, "m2", um(plan.clock_x), y - 0.1, um(plan.matrix_x), y + 0.1)
    highest = plan.matrix_y + plan.row_bottom(plan.ring + plan.rows - 1) + plan.unit.clock
    assert covers(shapes, "m3", um(plan.clock_x) - 0.1, y, um(plan.clock_x) + 0.1, um(highest))


# ---- buses -----------------------------------------------------------------

def test_the_buses_keep_the_outputs_between_shields_above_the_bias_lines(plan):
    order = [net for net, _ in sorted(plan.buses.items(), key=lambda item: item[1][0])]
    assert order.index("OUTN") > order.index("IBIAS") > order.index("VB_SRC") >= 0
    for low, high in zip(order, order[1:]):
        if {low, high} & {"OUTP", "OUTN"}:
            assert low.startswith("SHIELD") or high.startswith("SHIELD") or {low, high} <= {"VB_SRC", "IBIAS"}


def test_every_strap_that_leaves_the_matrix_drops_onto_its_own_bus(plan, drawn):
    shapes, _ = drawn
    rising = plan.rising()
    assert sorted({net for net, _ in rising}) == ["IBIAS", "OUTN", "OUTP", "VB_SRC"]
    assert len([net for net, _ in rising if net == "OUTN"]) == plan.columns // 2 + 1
    for net, x in rising:
        low, high = plan.buses[net]
        middle = um((low + high) // 2)
        assert covers(shapes, "via2", um(x) - 0.1, middle - 0.1, um(x) + 0.1, middle + 0.1), (net, x)
        others = [other for other, (y0, y1) in plan.buses.items() if other != net]
        for other in others:
            y0, y1 = plan.buses[other]
            assert not covers(shapes, "via2", um(x) - 0.1, um(y0), um(x) + 0.1, um(y1)), (net, x, other)


def test_the_loads_output_straps_clear_every_strap_that_rises_from_the_matrix(plan):
    rising = [x for _, x in plan.rising()]
    for x in plan.load_straps(plan.loads_x).values():
        assert min(abs(x - other) for other in rising) >= top_layout.STRAP + top_layout.M3_SPACE


# ---- mesh ------------------------------------------------------------------

def test_vssa_has_a_metal_4_strap_over_every_column_and_every_row(plan, drawn):
    shapes, _ = drawn
    total_rows, total_columns = plan.rows + 2 * plan.ring, plan.columns + 2 * plan.ring
    for column in range(total_columns):
        x = um(plan.mesh_x(column))
        assert covers(shapes, "m4", x - 0.7, um(plan.matrix_y), x + 0.7, um(plan.matrix_top)), column
        for row in range(total_rows):
            bottom = um(plan.matrix_y + plan.row_bottom(row))
            assert covers(shapes, "via3", x - 0.1, bottom + 1.5, x + 0.1, bottom + 2.5), (row, column)
    for row in range(total_rows):
        y = um(plan.matrix_y + plan.row_bottom(row) + top_layout.MESH_RISE)
        assert covers(shapes, "m4", um(plan.matrix_x), y - 0.7, um(plan.matrix_x + plan.matrix_width), y + 0.7), row


def test_every_mesh_strap_lies_over_a_shield_and_no_output_strap(plan):
    unit = plan.unit
    shields = unit.shields(unit.width)
    for column in range(plan.columns + 2 * plan.ring):
        x = plan.mesh_x(column)
        assert x in {plan.local(column, shield) for shield in shields}
        left, right = plan.matrix_x + column * unit.width, plan.matrix_x + (column + 1) * unit.width
        for edge in (left, right):
            assert abs(x - edge) >= top_layout.MESH // 2 + top_layout.STRAP // 2


# ---- dummy ties ------------------------------------------------------------

def test_only_the_straps_of_dummy_columns_are_tied_to_vssa(plan, drawn):
    shapes, _ = drawn
    unit = plan.unit
    source, cascode = unit.straps(unit.width)
    for cell in plan.cells:
        if cell["cell"] != "dummy_cell":
            continue
        _, origin = plan.origin(cell)
        rail = um(origin - 210 if cell["flipped"] else origin + 210)
        for port, local in (("COLUMN", COLUMN_X), ("VB_SRC", source), ("VB_CAS", cascode)):
            x = um(plan.local(cell["column"], local))
            tied = covers(shapes, "via2", x - 0.1, rail - 0.1, x + 0.1, rail + 0.1)
            assert tied == (cell["nets"][port] == "VSSA"), (cell["name"], port)


# ---- inputs ----------------------------------------------------------------

def test_row_decoder_inputs_on_neighbouring_tracks_get_pads_apart(plan):
    routes = top_layout.bit_routes(plan)
    tracks = [track for _, track, _, _ in routes]
    assert min(b - a for a, b in zip(tracks, tracks[1:])) < top_layout.BIT_PITCH
    pads = [pad for _, _, pad, _ in routes]
    assert all(b - a >= top_layout.BIT_PITCH for a, b in zip(pads, pads[1:]))
    assert all(pad >= track for _, track, pad, _ in routes)
    turns = [turn for _, _, _, turn in routes]
    assert turns == sorted(turns) and len(set(turns)) == len(turns)


def test_too_many_inputs_for_the_room_left_of_the_strip_are_refused(plan, monkeypatch):
    monkeypatch.setattr(top_layout, "TURN_PITCH", 2000)
    with pytest.raises(DesignError, match="need more room left of the strip"):
        top_layout.bit_routes(plan)


def test_loads_with_no_clear_place_above_the_matrix_are_refused(record, monkeypatch):
    crowded = [("OUTP", x) for x in range(0, 1_000_000, 500)]
    monkeypatch.setattr(top_layout.TopFloorplan, "rising", lambda self: crowded)
    with pytest.raises(DesignError, match="the loads find no place above the matrix"):
        top_layout.TopFloorplan(record)


def test_loads_too_wide_for_the_matrix_stand_out_past_it_inside_the_rings(record, monkeypatch):
    drawer = top_layout.loads

    def wide(plan):
        drawing = drawer(plan)
        drawing.outline = dataclasses.replace(drawing.outline, x1=drawing.outline.x1 + 60_000)
        return drawing

    monkeypatch.setattr(top_layout, "loads", wide)
    plan = top_layout.TopFloorplan(record)
    tap, _ = top_layout.ring_boxes(plan)
    assert plan.loads_x + plan.loads.outline.x1 > plan.matrix_x + plan.matrix_width
    assert plan.loads_x + plan.loads.outline.x1 < tap.x1 and plan.bias_x + plan.bias.outline.x1 < plan.loads_x


# ---- other segmentations ---------------------------------------------------

ROUTER_MISS = "the strip router finds no room for a 4-bit decoder's trunks or tracks"


@pytest.mark.parametrize("row_bits, column_bits", [
    (2, 3), (3, 2), (2, 2),
    pytest.param(4, 3, marks=pytest.mark.xfail(strict=True, raises=DesignError, reason=ROUTER_MISS)),
    pytest.param(2, 4, marks=pytest.mark.xfail(strict=True, raises=DesignError, reason=ROUTER_MISS)),
])
def test_the_block_is_drawn_for_other_segmentations(row_bits, column_bits, tmp_path):
    base = json.loads((CASES / "record_provisional.json").read_text())
    base["segmentation"] = {"row_bits": row_bits, "column_bits": column_bits}
    base["matrix"].update(rows=2 ** row_bits, columns=2 ** column_bits)
    record = sized(base)
    text = layout.scripts(record, tmp_path, cells=["dac6"])["dac6"]
    plan = top_layout.TopFloorplan(record)
    cells = [cell for cell, *_ in instances(text).values()]
    assert cells.count("unit_cell") == 2 ** (row_bits + column_bits) - 1
    assert cells.count("unit_cell_off") == 1
    tap, _ = top_layout.ring_boxes(plan)
    loads_right = plan.loads_x + plan.loads.outline.x1
    assert plan.bias_x + plan.bias.outline.x1 < plan.loads_x and loads_right < tap.x1
