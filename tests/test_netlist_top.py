# ----------------------------------------------------------------------------
# test_netlist_top.py: the block's schematic and its never-selected cell
# ----------------------------------------------------------------------------

import copy
import json
import re
from collections import Counter
from pathlib import Path

import pytest

from magic_script import boundary, edited, inside, painted
from test_layout_decoders import sized
from woolly_cells import DesignError, layout, matrix, netlist
from woolly_cells.floorplan import Floorplan, UnitFloorplan
from woolly_cells.layout.unit_cell import unit_cell

CASES   = Path(__file__).parent / "cases"
PORTS   = "B0 B1 B2 B3 B4 B5 CLK IBIAS OUTP OUTN VDDA VSSA VDDD VSSD".split()
DRIVERS = {"XROW_DECODER": "row_decoder", "XCOLUMN_DECODER": "column_decoder", "XBIAS": "bias_generator"}
UPPER   = {**DRIVERS, "XLOADS": "loads"}
CELLS   = {"unit_cell": 63, "unit_cell_off": 1, "dummy_cell": 36,
           "row_decoder": 1, "column_decoder": 1, "bias_generator": 1, "loads": 1}
STRAPS  = ("OUTP", "OUTN", "COLUMN", "VB_CAS", "VB_SRC")


@pytest.fixture(scope="module")
def provisional():
    return json.loads((CASES / "record_provisional.json").read_text())


@pytest.fixture(scope="module")
def design(provisional):
    """The provisional record, with its decoupling, and both strips sized."""
    return sized(provisional)


@pytest.fixture(scope="module")
def block(design):
    return netlist.render("dac6", design)


def instances(text):
    """{name: (nets, subcircuit)} of the instance lines of the block."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, *nets, cell = line.split()
            assert name not in found, name
            found[name] = (nets, cell)
    return found


def pins(record, cell):
    return netlist.ports(netlist.render(cell, record), cell)


# ---- block -----------------------------------------------------------------

def test_the_block_has_its_ports_in_order(block):
    assert netlist.ports(block, "dac6") == PORTS


def test_the_block_holds_every_cell_once(block):
    found = instances(block)
    assert Counter(cell for _, cell in found.values()) == CELLS
    assert {name: cell for name, (_, cell) in found.items() if name in UPPER} == UPPER
    assert found["XCELL_7_0"][1] == "unit_cell_off"


def test_every_instance_has_a_net_for_each_port(design, block):
    ports = {cell: pins(design, cell) for cell in CELLS}
    for name, (nets, cell) in instances(block).items():
        assert len(nets) == len(ports[cell]), name


def test_the_matrix_lines_follow_the_placements(design, block):
    found = instances(block)
    placements = matrix.placements(design)
    assert {cell["name"] for cell in placements} == set(found) - set(UPPER)
    for cell in placements:
        nets, subcircuit = found[cell["name"]]
        assert subcircuit == cell["cell"]
        assert nets == [cell["nets"][port] for port in pins(design, subcircuit)], cell["name"]


def test_the_bias_generator_takes_ibias_at_vb_cas(design, block):
    nets, _ = instances(block)["XBIAS"]
    assert dict(zip(pins(design, "bias_generator"), nets)) == {"VB_CAS": "IBIAS", "VB_SRC": "VB_SRC", "VSSA": "VSSA"}


def test_every_inner_net_runs_from_a_strip_or_the_bias_to_the_matrix(block):
    found = instances(block)
    driven = {net for name in DRIVERS for net in found[name][0]}
    reached = {net for name, (nets, _) in found.items() if name not in UPPER for net in nets}
    inner = {net for nets, _ in found.values() for net in nets} - set(PORTS)
    lines = {f"{side}{index}" for side in "RC" for index in range(1, 8)}
    assert inner == {"CLK_LATCH", "VB_SRC", *lines}
    assert inner <= driven & reached


def test_every_port_of_the_block_is_used(block):
    used = {net for nets, _ in instances(block).values() for net in nets}
    assert set(PORTS) <= used


@pytest.mark.parametrize("name, port, cell", [("XCELL_3_2", "COLUMN", "unit_cell"),
                                              ("XCELL_7_0", "VB_SRC", "unit_cell_off"),
                                              ("XDUMMY_0_0", "VB_CAS", "dummy_cell")])
def test_a_placement_missing_a_port_is_refused(design, monkeypatch, name, port, cell):
    placements = matrix.placements

    def short(record):
        cells = placements(record)
        for each in cells:
            if each["name"] == name:
                del each["nets"][port]
        return cells

    monkeypatch.setattr(matrix, "placements", short)
    with pytest.raises(DesignError, match=f"{name} leaves {port} of {cell} unconnected"):
        netlist.render("dac6", design)


@pytest.mark.parametrize("key", ["decoders", "decoupling", "control", "bias", "load"])
def test_a_record_without_an_entry_of_the_block_is_refused(design, key):
    with pytest.raises(DesignError, match=f"design record lacks {key}"):
        netlist.render("dac6", edited(design, (key,)))


@pytest.mark.parametrize("rows, columns", [(4, 8), (8, 4), (16, 8)])
def test_a_matrix_that_the_strips_do_not_fit_is_refused(design, rows, columns):
    record = copy.deepcopy(design)
    record["matrix"].update(rows=rows, columns=columns)
    with pytest.raises(DesignError):
        netlist.render("dac6", record)


# ---- never-selected cell ---------------------------------------------------

def core_line(text):
    return next(line.split() for line in text.splitlines() if line.startswith("XCORE "))


def test_the_off_cell_has_the_unit_cells_ports_in_order(design):
    assert pins(design, "unit_cell_off") == pins(design, "unit_cell")


def test_the_off_cell_gates_its_source_from_vssa(design):
    unit = core_line(netlist.render("unit_cell", design))
    off = core_line(netlist.render("unit_cell_off", design))
    assert unit.count("VB_SRC") == 1 and "VB_SRC" not in off
    assert [(first, second) for first, second in zip(unit, off) if first != second] == [("VB_SRC", "VSSA")]
    assert len(unit) == len(off)


def test_the_unit_cells_netlist_is_unchanged_by_the_variant(design):
    template = netlist.environment().get_template("unit_cell.spice.j2")
    rendered = netlist.render("unit_cell", design)
    assert rendered == template.render(record=design)
    assert rendered == template.render(record=design, cell="unit_cell", source_gate="VB_SRC")


def test_the_off_cell_differs_from_the_unit_cell_only_in_its_core(design):
    def body(cell):
        lines = netlist.render(cell, design).replace(cell, "CELL").splitlines()
        return [line for line in lines if not line.startswith("*") and not line.startswith("XCORE ")]

    assert body("unit_cell_off") == body("unit_cell")


def test_the_off_cell_needs_the_control_entries(design):
    with pytest.raises(DesignError, match="design record lacks control"):
        netlist.render("unit_cell_off", edited(design, ("control",)))


# ---- never-selected cell layout --------------------------------------------

@pytest.fixture(scope="module")
def drawn(provisional, tmp_path_factory):
    """{cell: Magic script} of the unit cell and its never-selected variant."""
    return layout.scripts(provisional, tmp_path_factory.mktemp("gds"), cells=["unit_cell", "unit_cell_off"])


@pytest.fixture(scope="module")
def changes(drawn):
    """Script lines only in the unit cell's and only in the off cell's, with the cell names alike."""
    unit = Counter(drawn["unit_cell"].splitlines())
    off = Counter(drawn["unit_cell_off"].replace("unit_cell_off", "unit_cell").splitlines())
    return sorted((unit - off).elements()), sorted((off - unit).elements())


def shape(line):
    layer, *box = line.split()[1:]
    return layer, tuple(float(value) for value in box)


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def test_the_off_cell_differs_only_in_the_source_bias_run(provisional, changes):
    unit = UnitFloorplan(provisional)
    source = unit.straps(unit.width)[0] / 1000
    pad = unit.pad(unit.width) / 1000
    for lines in changes:
        assert [shape(line)[0] for line in lines] == ["m2", "via2"]
        (_, run), (_, via) = (shape(line) for line in lines)
        assert inside(via, run)
        assert run[0] < pad < run[2]
    (_, run), (_, via) = (shape(line) for line in changes[0])
    assert centre(via)[0] == pytest.approx(source)
    assert centre(shape(changes[1][1])[1])[1] == pytest.approx(centre(via)[1])


def test_the_off_cells_source_via_lands_on_a_vssa_shield(provisional, drawn, changes):
    unit = UnitFloorplan(provisional)
    shields = [x / 1000 for x in unit.shields(unit.width)]
    source = unit.straps(unit.width)[0] / 1000
    _, via = shape(changes[1][1])
    x, _ = centre(via)
    assert x == pytest.approx(max(shield for shield in shields if shield < source))
    shapes, _ = painted(drawn["unit_cell_off"])
    assert any(inside(via, metal) for metal in shapes["m3"])


def test_no_via_of_the_off_cell_lies_on_its_vb_src_strap(provisional, drawn):
    unit = UnitFloorplan(provisional)
    source = unit.straps(unit.width)[0] / 1000
    for cell, count in (("unit_cell", 1), ("unit_cell_off", 0)):
        shapes, labels = painted(drawn[cell])
        assert boundary(drawn[cell])[2] == pytest.approx(unit.width / 1000)
        strap = next(metal for metal in shapes["m3"] if metal[0] < source < metal[2])
        assert [name for name, _, box in labels if inside(box, strap)] == ["VB_SRC"]
        assert sum(1 for via in shapes["via2"] if via[0] < strap[2] and strap[0] < via[2]) == count, cell


def test_the_longer_run_touches_no_metal_that_the_unit_cells_run_does_not(drawn, changes):
    def touched(cell, run):
        shapes, _ = painted(drawn[cell])
        return sorted(metal for metal in shapes["m2"] if metal != run
                      and metal[0] <= run[2] and run[0] <= metal[2] and metal[1] <= run[3] and run[1] <= metal[3])

    (_, unit_run), _ = (shape(line) for line in changes[0])
    (_, off_run), _ = (shape(line) for line in changes[1])
    assert touched("unit_cell_off", off_run) == touched("unit_cell", unit_run)


@pytest.mark.parametrize("gate", ["VSSD", "", None])
def test_a_source_gate_other_than_vb_src_or_vssa_is_refused(provisional, gate):
    with pytest.raises(DesignError, match="the source gate goes to VB_SRC or VSSA"):
        unit_cell(Floorplan(provisional), "unit_cell_off", gate)


@pytest.mark.parametrize("cell", ["unit_cell", "unit_cell_off", "dummy_cell"])
def test_outp_lies_on_the_left_edge_and_outn_on_the_right(provisional, tmp_path, cell):
    # Mirroring a column swaps its side edges, so placements swaps OUTP and OUTN there
    text = layout.scripts(provisional, tmp_path, cells=[cell])[cell]
    _, labels = painted(text)
    found = {name: centre(box)[0] for name, _, box in labels if name in ("OUTP", "OUTN")}
    assert found == {"OUTP": pytest.approx(0), "OUTN": pytest.approx(boundary(text)[2])}


# ---- dummy straps of the drawn block ---------------------------------------

def placed_instances(text):
    """{name: (x, y, orientation)} of the cells placed in a Magic script, in um."""
    found = {}
    for match in re.finditer(r"^    instance (\S+) (\S+) (\S+) (\S+) (\S+)$", text, re.M):
        _, name, x, y, orientation = match.groups()
        found[name] = (float(x), float(y), orientation)
    return found


@pytest.mark.parametrize("ring", [1, 2])
def test_every_dummy_strap_on_vssa_is_tied_in_the_block(provisional, tmp_path, ring):
    record = copy.deepcopy(provisional)
    record["matrix"]["dummy_ring"] = ring
    record = sized(record)
    scripts = layout.scripts(record, tmp_path, cells=["dummy_cell", "dac6"])
    height = boundary(scripts["dummy_cell"])[3]
    _, labels = painted(scripts["dummy_cell"])
    local = {name: centre(box)[0] for name, _, box in labels if name in STRAPS}
    shapes, _ = painted(scripts["dac6"])
    origins = placed_instances(scripts["dac6"])

    untied = []
    for cell in matrix.placements(record):
        if cell["cell"] != "dummy_cell":
            continue
        x, y, orientation = origins[cell["name"]]
        mirrored, flipped = orientation in ("h", "180"), orientation in ("v", "180")
        low = y - height if flipped else y
        for port in STRAPS:
            if cell["nets"][port] != "VSSA":
                continue
            strap = x - local[port] if mirrored else x + local[port]
            if not any(via[0] < strap < via[2] and low <= centre(via)[1] <= low + height for via in shapes["via2"]):
                untied.append((cell["name"], port))
    assert not untied
