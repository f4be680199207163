# ----------------------------------------------------------------------------
# test_layout_unit_cell.py: Magic script and views of the unit cell
# ----------------------------------------------------------------------------

import copy
import json
import math
import re
from pathlib import Path

import pytest

from magic_script import boundary, devices, edited, inside, painted, ports
from woolly_cells import BUILD, DesignError, layout, netlist
from woolly_cells.floorplan import PITCH, Floorplan, UnitFloorplan

CASES     = Path(__file__).parent / "cases"
EXTRACTED = BUILD / "extracted" / "unit_cell.spice"
CELL      = "unit_cell"
PFET      = "sky130_fd_pr__pfet_01v8"
NFET      = "sky130_fd_pr__nfet_01v8"
ROWS      = ("ROW", "ROW_NEXT", "CLK", "VDDD", "VSSD")
COLUMNS   = ("COLUMN", "OUTP", "OUTN", "VB_SRC", "VB_CAS")
INTERNAL  = ("GATEP", "GATEN")
CORE      = ("XSRC", "XCAS", "XSWP", "XSWN")
LARGER    = {"write": {"w": 2.52}, "logic_pfet": {"w": 1.68}, "hold_down": {"l": 1.5}}


@pytest.fixture(scope="module")
def provisional():
    return json.loads((CASES / "record_provisional.json").read_text())


def script(record, folder, width=None):
    return layout.scripts(record, folder, width=width, cells=[CELL])[CELL]


def holder(shapes, layer, box):
    return [shape for shape in shapes.get(layer, []) if inside(box, shape)]


def changed(record, changes):
    record = copy.deepcopy(record)
    for name, values in changes.items():
        record["control"][name].update(values)
    return record


def diffusion(model, outline):
    """Diffusion box of a one-finger device from its outline: the pfet outline is its n-well."""
    x0, y0, x1, y1 = outline
    well = 0.18 if model == PFET else 0.0
    return x0 + well, y0 + well + 0.13, x1 - well, y1 - well - 0.13


def straps(shapes, top):
    """m3 shapes over the whole cell height, by their centre x."""
    return sorted(((box[0] + box[2]) / 2, box) for box in shapes["m3"] if box[1] == 0 and box[3] == top)


# ---- pins ------------------------------------------------------------------

def test_every_port_has_one_label_on_metal_of_the_top_cell(provisional, tmp_path):
    shapes, labels = painted(script(provisional, tmp_path))
    names = [text for text, _, _ in labels]
    assert sorted(names) == sorted(ports(CELL, provisional))
    for text, layer, box in labels:
        assert layer in ("m2", "m3"), text
        assert holder(shapes, layer, box), f"{text} lies on no {layer} shape"


def test_switch_gates_are_internal(provisional, tmp_path):
    _, labels = painted(script(provisional, tmp_path))
    assert not {text for text, _, _ in labels} & set(INTERNAL)


def spanned(record, folder, names, layer):
    """For each named pin, whether a shape of layer under its label spans the whole cell along its run."""
    text = script(record, folder)
    shapes, labels = painted(text)
    _, _, right, top = boundary(text)
    found = {}
    for name in names:
        ((drawn, box),) = [(drawn, box) for text, drawn, box in labels if text == name]
        runs = [(shape[0], shape[2], shape[1], shape[3]) if layer == "m2" else (shape[1], shape[3], shape[0], shape[2])
                for shape in holder(shapes, layer, box)]
        end = right if layer == "m2" else top
        found[name] = drawn == layer and any(start == 0 and stop == end and stop - start > high - low
                                             for start, stop, low, high in runs)
    return found


@pytest.mark.parametrize("larger", [False, True])
def test_row_lines_and_supplies_run_across_the_cell_on_metal_2(provisional, tmp_path, larger):
    record = changed(provisional, LARGER) if larger else provisional
    assert all(spanned(record, tmp_path, ROWS, "m2").values())


@pytest.mark.parametrize("larger", [False, True])
def test_column_lines_run_over_the_cell_on_metal_3(provisional, tmp_path, larger):
    record = changed(provisional, LARGER) if larger else provisional
    assert all(spanned(record, tmp_path, COLUMNS, "m3").values())


def test_vssa_is_the_tap_strip_rail(provisional, tmp_path):
    text = script(provisional, tmp_path)
    shapes, labels = painted(text)
    _, _, right, _ = boundary(text)
    ((layer, box),) = [(layer, box) for text, layer, box in labels if text == "VSSA"]
    assert layer == "m2"
    (rail,) = holder(shapes, "m2", box)
    assert rail[:3] == (0, 0, right)
    assert any(tap[1] == 0 and tap[3] <= rail[3] for tap in shapes["psd"])


# ---- floorplan -------------------------------------------------------------

@pytest.mark.parametrize("larger", [False, True])
def test_cell_fits_the_pitch_on_the_grid(provisional, tmp_path, larger):
    record = changed(provisional, LARGER) if larger else provisional
    x0, y0, x1, y1 = boundary(script(record, tmp_path))
    assert (x0, y0) == (0, 0)
    assert x1 <= PITCH / 1000 and y1 <= PITCH / 1000
    for value in (x1, y1):
        assert math.isclose(value * 100, round(value * 100), abs_tol=1e-6), value


def test_core_is_the_current_core_at_the_cells_width(provisional, tmp_path):
    unit = UnitFloorplan(provisional)
    ours = devices(script(provisional, tmp_path))
    core = devices(layout.scripts(provisional, tmp_path, width=unit.width, cells=["current_core"])["current_core"])
    for name, device in core.items():
        assert ours[name] == device, name
    assert unit.width > Floorplan(provisional).width


def test_logic_and_latch_stay_inside_the_outline(provisional, tmp_path):
    # The switch drains lie on the side edges, which a mirrored neighbour shares.
    text = script(changed(provisional, LARGER), tmp_path)
    x0, y0, x1, y1 = boundary(text)
    for name, (_, _, outline) in devices(text).items():
        if name not in CORE:
            assert x0 <= outline[0] and y0 <= outline[1] and outline[2] <= x1 and outline[3] <= y1, name


@pytest.mark.parametrize("larger", [False, True])
def test_pfets_lie_inside_the_n_well_and_nfets_outside(provisional, tmp_path, larger):
    record = changed(provisional, LARGER) if larger else provisional
    text = script(record, tmp_path)
    shapes, _ = painted(text)
    wells = shapes["nwell"]
    found = devices(text)
    assert sum(model == PFET for model, _, _ in found.values()) == 10
    for name, (model, _, outline) in found.items():
        x0, y0, x1, y1 = diffusion(model, outline)
        if model == PFET:
            grown = (x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
            assert any(inside(grown, well) for well in wells), name
        else:
            grown = (x0 - 0.34, y0 - 0.34, x1 + 0.34, y1 + 0.34)
            assert not any(well[0] < grown[2] and grown[0] < well[2] and well[1] < grown[3] and grown[1] < well[3]
                           for well in wells), name


def test_n_well_holds_an_n_tap_under_vddd(provisional, tmp_path):
    shapes, labels = painted(script(provisional, tmp_path))
    ((_, box),) = [(layer, box) for text, layer, box in labels if text == "VDDD"]
    (supply,) = holder(shapes, "m2", box)
    taps = [tap for tap in shapes["nsd"] if any(inside(tap, well) for well in shapes["nwell"])]
    assert taps
    assert any(tap[1] <= supply[3] and supply[1] <= tap[3] for tap in taps)


def test_p_taps_are_only_the_vssa_strip(provisional, tmp_path):
    shapes, labels = painted(script(provisional, tmp_path))
    ((_, box),) = [(layer, box) for text, layer, box in labels if text == "VSSA"]
    (rail,) = holder(shapes, "m2", box)
    assert shapes["psd"] and all(tap[1] == 0 and tap[3] <= rail[3] for tap in shapes["psd"])


@pytest.mark.parametrize("width", [None, 10.0])
def test_column_is_shielded_from_outputs_and_bias_straps(provisional, tmp_path, width):
    text = script(provisional, tmp_path, None if width is None else round(width * 1000))
    shapes, labels = painted(text)
    _, _, right, top = boundary(text)
    named = {}
    for name, layer, box in labels:
        if layer == "m3":
            named[name] = holder(shapes, "m3", box)[0]
    order = straps(shapes, top)
    index = [box for _, box in order].index(named["COLUMN"])
    for step in (-1, 1):
        _, beside = order[index + step]
        assert beside not in named.values(), "COLUMN has a labelled strap beside it"
        tied = [via for via in shapes["via2"] if inside(via, beside) and via[3] <= 0.42]
        assert tied, f"the strap at x = {beside[0]} is not tied down to the VSSA rail"


def test_bias_straps_are_shielded_from_the_outputs(provisional, tmp_path):
    text = script(provisional, tmp_path)
    shapes, labels = painted(text)
    _, _, _, top = boundary(text)
    named = {name: holder(shapes, "m3", box)[0] for name, layer, box in labels if layer == "m3"}
    order = [box for _, box in straps(shapes, top)]
    for output in ("OUTP", "OUTN"):
        index = order.index(named[output])
        for step in (-1, 1):
            if 0 <= index + step < len(order):
                assert order[index + step] not in (named["VB_SRC"], named["VB_CAS"], named["COLUMN"]), output


# ---- sizes from the record -------------------------------------------------

def test_devices_take_their_sizes_from_the_record(provisional, tmp_path):
    found = devices(script(changed(provisional, LARGER), tmp_path))
    assert found["XDATA_P"][:2] == (PFET, found["XCLOCK_N"][1])
    assert found["XDATA_P"][1].startswith("w 2.52 l 0.15 nf 1 ")
    assert found["XROW_PFET"][1].startswith("w 1.68 l 0.15 nf 1 ")
    assert found["XDOWN_P"][0] == NFET and found["XDOWN_P"][1].startswith("w 0.42 l 1.5 nf 1 ")
    assert len(found) == 20
    schematic = netlist.render(CELL, changed(provisional, LARGER))
    assert re.search(r"^XDATA_P +WRITE_P +SELB +VDDD +VDDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1$",
                     schematic, re.M)
    assert " m=" not in schematic


@pytest.mark.parametrize("changes", [LARGER, {"hold_down": {"l": 0.15}, "write": {"w": 0.42}},
                                     {"inverter_pfet": {"w": 1.68}, "hold_down": {"l": 0.5}}])
def test_magic_draws_the_devices_where_the_script_expects_them(provisional, tmp_path, changes):
    # The device procedure stops the run when a generator draws outside the
    # predicted outline, pfet wells included, so a written GDS is the check.
    (gds,) = layout.write(changed(provisional, changes), tmp_path / "layout", tmp_path / "gds", cells=[CELL])
    assert gds.stat().st_size > 0


def test_other_cells_do_not_need_the_control_entries(provisional, tmp_path):
    record = copy.deepcopy(provisional)
    del record["control"]
    cells = ["current_core", "bias_generator", "loads"]
    assert set(layout.scripts(record, tmp_path, cells=cells)) == set(cells)
    netlist.render("current_core", record)


def test_the_dummy_needs_the_control_entries_for_the_unit_cells_width(provisional, tmp_path):
    record = copy.deepcopy(provisional)
    del record["control"]
    with pytest.raises(DesignError, match="lacks control"):
        layout.scripts(record, tmp_path, cells=["dummy_cell"])


# ---- refusals --------------------------------------------------------------

def refused(record, tmp_path, match):
    with pytest.raises(DesignError, match=match):
        script(record, tmp_path)
    with pytest.raises(DesignError, match=match):
        netlist.render(CELL, record)


@pytest.mark.parametrize("path", [("control",), ("control", "write"), ("control", "hold_down", "l"),
                                  ("control", "logic_pfet", "model"), ("control", "inverter_nfet", "fingers")])
def test_a_record_without_a_control_entry_is_refused(provisional, tmp_path, path):
    refused(edited(provisional, path), tmp_path, re.escape(".".join(path)))


@pytest.mark.parametrize("path, value", [
    (("control",), [1.0, 2.0]), (("control", "write"), 1.68), (("control", "write", "w"), "wide"),
    (("control", "write", "w"), -1.68), (("control", "hold_up", "w"), float("nan")),
    (("control", "hold_down", "l"), None), (("control", "hold_down", "l"), True), (("control", "logic_nfet", "model"), ""),
    (("control", "logic_pfet", "fingers"), 0), (("control", "logic_pfet", "fingers"), 1.5),
    (("control", "inverter_pfet", "fingers"), "1"),
])
def test_a_garbled_control_entry_is_refused(provisional, tmp_path, path, value):
    refused(edited(provisional, path, value), tmp_path, re.escape(".".join(path)))


@pytest.mark.parametrize("name", ["logic_pfet", "inverter_pfet", "write", "hold_up"])
def test_a_pfet_just_under_the_least_width_is_refused(provisional, tmp_path, name):
    script(changed(provisional, {name: {"w": 0.42}}), tmp_path)
    with pytest.raises(DesignError, match=rf"control.{name} \(0.41 / 0.15 um\) is under the pfet_01v8 least size"):
        script(changed(provisional, {name: {"w": 0.41}}), tmp_path)


def test_a_hold_down_just_under_the_least_length_is_refused(provisional, tmp_path):
    script(changed(provisional, {"hold_down": {"l": 0.15}}), tmp_path)
    with pytest.raises(DesignError, match=r"control.hold_down \(0.42 / 0.14 um\) is under the nfet_01v8 least size"):
        script(changed(provisional, {"hold_down": {"l": 0.14}}), tmp_path)


def test_a_device_of_the_other_kind_is_refused(provisional, tmp_path):
    with pytest.raises(DesignError, match=f"control.write is a {NFET}; the layout draws it only as {PFET}"):
        script(changed(provisional, {"write": {"model": NFET}}), tmp_path)
    with pytest.raises(DesignError, match=f"control.hold_down is a {PFET}; the layout draws it only as {NFET}"):
        script(changed(provisional, {"hold_down": {"model": PFET}}), tmp_path)


def test_a_size_off_the_grid_is_refused(provisional, tmp_path):
    with pytest.raises(DesignError, match="control.hold_up.w = 0.425 um is not on the 10 nm grid"):
        script(changed(provisional, {"hold_up": {"w": 0.425}}), tmp_path)


def test_a_second_finger_is_refused(provisional, tmp_path):
    with pytest.raises(DesignError, match="control.write.fingers = 2"):
        script(changed(provisional, {"write": {"fingers": 2}}), tmp_path)


def test_pairs_of_unequal_length_are_refused(provisional, tmp_path):
    with pytest.raises(DesignError, match="control.logic_nfet.l and control.logic_pfet.l differ"):
        script(changed(provisional, {"logic_nfet": {"l": 0.18}}), tmp_path)
    with pytest.raises(DesignError, match="control.inverter_nfet.l and control.inverter_pfet.l differ"):
        script(changed(provisional, {"inverter_pfet": {"l": 0.18}}), tmp_path)


def test_a_cell_just_taller_than_the_pitch_is_refused(provisional, tmp_path):
    # The tallest pfet adds its width to the height one for one.
    room = PITCH - UnitFloorplan(provisional).top
    widest = round(provisional["control"]["write"]["w"] + room / 1000, 2)
    assert UnitFloorplan(changed(provisional, {"write": {"w": widest}})).top == PITCH
    with pytest.raises(DesignError, match="the unit cell needs a height of 15.01 um, more than the 15 um pitch"):
        script(changed(provisional, {"write": {"w": round(widest + 0.01, 2)}}), tmp_path)


# ---- extracted netlist -----------------------------------------------------

@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.is_file():
        raise DesignError(f"no extracted netlist at {EXTRACTED}; run make extract first")
    return EXTRACTED.read_text()


def transistors(text):
    """[(drain, gate, source, body, model)] of the extracted devices."""
    return [tuple(line.split()[1:6]) for line in text.splitlines() if line.startswith("X")]


def test_extracted_netlist_keeps_the_internal_nets(extracted):
    nets = {word.lower() for device in transistors(extracted) for word in device[:4]}
    assert {"gatep", "gaten", "sel", "selb", "xcore_common", "xcore_middle"} <= nets


def test_extracted_bodies_are_vddd_for_pfets_and_vssa_for_nfets(extracted):
    found = transistors(extracted)
    assert len(found) == 20
    for drain, gate, source, body, model in found:
        assert body == ("VDDD" if model == PFET else "VSSA"), (drain, gate, source)


def test_extracted_vssd_feeds_only_logic_and_latch_nfets(extracted):
    found = transistors(extracted)
    on_vssd = [device for device in found if "VSSD" in (device[0], device[2])]
    assert len(on_vssd) == 5 and all(device[4] == NFET for device in on_vssd)
    assert not [device for device in found if "VSSA" in (device[0], device[2]) and "VSSD" in device[:4]]
