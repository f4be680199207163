# ----------------------------------------------------------------------------
# test_layout_bias_generator.py: Magic script and views of the bias generator
# ----------------------------------------------------------------------------

import copy
import json
import re
from pathlib import Path

import pytest

from magic_script import boundary, devices, edited, inside, painted, ports
from woolly_cells import BUILD, DesignError, layout, netlist

CASES     = Path(__file__).parent / "cases"
EXTRACTED = BUILD / "extracted" / "bias_generator.spice"
CELL      = "bias_generator"
METALS    = {"m1", "m2", "m3"}
SUPPLIES  = ("VDDA", "VDDD")


@pytest.fixture(scope="module")
def provisional():
    return json.loads((CASES / "record_provisional.json").read_text())


def script(record, folder, cell=CELL):
    return layout.scripts(record, folder, cells=[cell])[cell]


def tap_strip(shapes):
    """Lower left corner of the p-tap strip, the one psd shape on the bottom edge."""
    strips = [box for box in shapes["psd"] if box[1] == 0]
    assert len(strips) == 1, strips
    return strips[0][:2]


def holder(shapes, layer, box):
    return [shape for shape in shapes.get(layer, []) if inside(box, shape)]


def with_fingers(record):
    record = copy.deepcopy(record)
    record["devices"]["source"].update(w=1.0, l=2.0, fingers=3)
    record["devices"]["cascode"].update(w=1.5, l=0.5, fingers=2)
    return record


# ---- labels ----------------------------------------------------------------

def test_every_port_has_one_label_on_metal_of_the_top_cell(provisional, tmp_path):
    shapes, labels = painted(script(provisional, tmp_path))
    names = [text for text, _, _ in labels]
    for port in ports(CELL, provisional):
        assert names.count(port) == 1, port
    for text, layer, box in labels:
        assert layer in METALS, text
        assert holder(shapes, layer, box), f"{text} lies on no {layer} shape"


def test_bias_lines_leave_on_vertical_metal_3_over_the_whole_cell(provisional, tmp_path):
    text = script(provisional, tmp_path)
    shapes, labels = painted(text)
    _, _, _, top = boundary(text)
    for name, layer, box in labels:
        if name in ("VB_SRC", "VB_CAS"):
            assert layer == "m3", name
            (strap,) = holder(shapes, "m3", box)
            assert strap[1] == 0 and strap[3] == top and strap[3] - strap[1] > strap[2] - strap[0], name


def test_vssa_is_one_labelled_shape_along_the_bottom_edge(provisional, tmp_path):
    text = script(provisional, tmp_path)
    shapes, labels = painted(text)
    _, _, right, _ = boundary(text)
    (rail,) = [holder(shapes, layer, box) for name, layer, box in labels if name == "VSSA"]
    assert len(rail) == 1 and rail[0][0] == 0 and rail[0][1] == 0 and rail[0][2] == right


def test_middle_is_labelled_on_metal_1_or_li(provisional, tmp_path):
    shapes, labels = painted(script(provisional, tmp_path))
    (middle,) = [(layer, box) for name, layer, box in labels if name == "MIDDLE"]
    assert middle[0] in ("m1", "li") and holder(shapes, *middle)


def test_nothing_is_drawn_or_named_on_the_supplies(provisional, tmp_path):
    text = script(provisional, tmp_path)
    shapes, labels = painted(text)
    assert not {name for name, _, _ in labels} & set(SUPPLIES)
    assert "nwell" not in shapes, "an n-well could only be tied to VDDA"
    schematic = netlist.render(CELL, provisional)
    assert not re.search(r"\b(VDDA|VDDD)\b", schematic.split(".subckt", 1)[1])


# ---- reference pair --------------------------------------------------------

@pytest.mark.parametrize("fingers", [False, True])
def test_reference_pair_is_the_cores_source_and_cascode(provisional, tmp_path, fingers):
    record = with_fingers(provisional) if fingers else provisional
    core, bias = script(record, tmp_path, "current_core"), script(record, tmp_path)
    core_shapes, bias_shapes = painted(core)[0], painted(bias)[0]
    core_origin, bias_origin = tap_strip(core_shapes), tap_strip(bias_shapes)
    for ours, theirs in (("XREFSRC", "XSRC"), ("XREFCAS", "XCAS")):
        model, parameters, outline = devices(bias)[ours]
        assert (model, parameters) == devices(core)[theirs][:2], ours
        offsets = [value - origin for value, origin in zip(outline, bias_origin * 2)]
        assert offsets == [value - origin for value, origin in zip(devices(core)[theirs][2], core_origin * 2)], ours


def test_reference_gate_bars_are_the_cores(provisional, tmp_path):
    core, bias = script(provisional, tmp_path, "current_core"), script(provisional, tmp_path)
    switches = devices(core)["XSWP"][2][1]
    bars = {(layer, box) for layer in ("poly", "pc") for box in painted(core)[0][layer] if box[3] <= switches}
    assert len(bars) == 4
    assert bars <= {(layer, box) for layer in ("poly", "pc") for box in painted(bias)[0][layer]}


# ---- sizes from the record -------------------------------------------------

def test_resistor_and_capacitors_take_their_sizes_from_the_record(provisional, tmp_path):
    record = copy.deepcopy(provisional)
    record["bias"]["l"] = 9.37
    record["decoupling"]["VB_SRC"].update(w=2.5, l=1.5, fingers=5)
    record["decoupling"]["VB_CAS"].update(w=3.0, l=2.0, fingers=3)
    found = devices(script(record, tmp_path))
    model, parameters, outline = found["XRB"]
    assert model == "sky130_fd_pr__res_xhigh_po_0p35" and parameters.startswith("w 0.35 l 9.37 ")
    assert outline[3] - outline[1] == pytest.approx(9.37 - 0.16 + 2 * 2.16)
    assert found["XCAPSRC"][1].startswith("w 2.5 l 1.5 nf 5 ")
    assert found["XCAPCAS"][1].startswith("w 3 l 2 nf 3 ")
    schematic = netlist.render(CELL, record)
    assert re.search(r"^XRB +VB_CAS VB_SRC VSSA +sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=9.37$", schematic, re.M)
    assert re.search(r"^XCAPSRC +VSSA +VB_SRC VSSA +VSSA +sky130_fd_pr__nfet_01v8 w=12.5 l=1.5 nf=5$", schematic, re.M)
    assert " m=" not in schematic


def test_every_device_stays_inside_the_outline(provisional, tmp_path):
    text = script(provisional, tmp_path)
    x0, y0, x1, y1 = boundary(text)
    for name, (_, _, outline) in devices(text).items():
        assert x0 <= outline[0] and y0 <= outline[1] and outline[2] <= x1 and outline[3] <= y1, name


@pytest.mark.parametrize("length", [0.51, 6.37, 20.0])
def test_magic_draws_the_resistor_where_the_script_expects_it(provisional, tmp_path, length):
    # The device procedure stops the run when a generator draws outside the
    # predicted outline, so a written GDS is the check.
    record = copy.deepcopy(provisional)
    record["bias"]["l"] = length
    (gds,) = layout.write(record, tmp_path / "layout", tmp_path / "gds", cells=[CELL])
    assert gds.stat().st_size > 0


# ---- refusals --------------------------------------------------------------

def refused(record, tmp_path, match):
    with pytest.raises(DesignError, match=match):
        script(record, tmp_path)
    with pytest.raises(DesignError, match=match):
        netlist.render(CELL, record)


@pytest.mark.parametrize("path", [("bias", "l"), ("bias", "model"), ("decoupling",), ("decoupling", "VB_CAS"),
                                  ("decoupling", "VB_SRC", "fingers")])
def test_a_record_without_a_bias_entry_is_refused(provisional, tmp_path, path):
    refused(edited(provisional, path), tmp_path, re.escape(".".join(path)))


@pytest.mark.parametrize("path, value", [
    (("bias", "l"), "six"), (("bias", "l"), -6.0), (("bias", "l"), float("nan")), (("bias", "w"), None),
    (("bias", "model"), ""), (("decoupling",), [4.0, 4.0]), (("decoupling", "VB_SRC"), 4.0),
    (("decoupling", "VB_SRC", "fingers"), 0), (("decoupling", "VB_SRC", "fingers"), 2.5),
    (("decoupling", "VB_CAS", "fingers"), "2"), (("decoupling", "VB_CAS", "w"), True),
])
def test_a_garbled_bias_entry_is_refused(provisional, tmp_path, path, value):
    refused(edited(provisional, path, value), tmp_path, re.escape(".".join(path)))


def test_matrix_cells_do_not_need_the_decoupling(provisional, tmp_path):
    # The sizing record has no decoupling; the step that adds it needs the extracted core.
    record = copy.deepcopy(provisional)
    del record["decoupling"]
    assert set(layout.scripts(record, tmp_path, cells=["current_core", "dummy_cell"])) == {"current_core", "dummy_cell"}
    netlist.render("current_core", record)


def test_resistor_just_past_the_shortest_length_is_refused(provisional, tmp_path):
    record = copy.deepcopy(provisional)
    record["bias"]["l"] = 0.51
    script(record, tmp_path)
    record["bias"]["l"] = 0.50
    with pytest.raises(DesignError, match="bias.l = 0.5 um is under 0.51 um"):
        script(record, tmp_path)


def test_resistor_off_the_grid_is_refused(provisional, tmp_path):
    record = copy.deepcopy(provisional)
    record["bias"]["l"] = 6.005
    with pytest.raises(DesignError, match="bias.l = 6.005 um is not on the 10 nm grid"):
        script(record, tmp_path)


def test_resistor_of_another_model_or_width_is_refused(provisional, tmp_path):
    record = copy.deepcopy(provisional)
    record["bias"]["model"] = "sky130_fd_pr__res_high_po_0p35"
    with pytest.raises(DesignError, match="bias.model is sky130_fd_pr__res_high_po_0p35"):
        script(record, tmp_path)
    record["bias"].update(model="sky130_fd_pr__res_xhigh_po_0p35", w=0.69)
    with pytest.raises(DesignError, match="bias.w = 0.69 um"):
        script(record, tmp_path)


def test_capacitor_just_under_the_least_width_is_refused(provisional, tmp_path):
    record = copy.deepcopy(provisional)
    record["decoupling"]["VB_CAS"].update(w=0.42, l=0.15, fingers=1)
    script(record, tmp_path)
    record["decoupling"]["VB_CAS"]["w"] = 0.41
    with pytest.raises(DesignError, match=r"decoupling.VB_CAS \(0.41 / 0.15 um\) is under"):
        script(record, tmp_path)


def test_capacitor_of_another_model_is_refused(provisional, tmp_path):
    record = copy.deepcopy(provisional)
    record["decoupling"]["VB_SRC"]["model"] = "sky130_fd_pr__pfet_01v8"
    with pytest.raises(DesignError, match="decoupling.VB_SRC is a sky130_fd_pr__pfet_01v8"):
        script(record, tmp_path)


# ---- extracted netlist -----------------------------------------------------

@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.is_file():
        raise DesignError(f"no extracted netlist at {EXTRACTED}; run make extract first")
    return EXTRACTED.read_text()


def test_extracted_netlist_keeps_the_middle_node(extracted):
    # ngspice reads names in any case, so a bench probes it as middle or MIDDLE.
    nets = {word.lower() for line in extracted.splitlines() if line.startswith("X") for word in line.split()[1:5]}
    assert "middle" in nets


def test_extracted_netlist_has_no_supply(extracted):
    assert not re.search(r"\b(VDDA|VDDD)\b", extracted, re.I)
