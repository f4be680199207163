# ----------------------------------------------------------------------------
# test_layout.py: Magic scripts of the current core and dummy cell
# ----------------------------------------------------------------------------

import copy
import json
import re
import tomllib
from pathlib import Path

import pytest

from magic_script import inside, painted, ports
from woolly_cells import DesignError, layout, netlist
from woolly_cells.floorplan import PITCH, Floorplan, UnitFloorplan

CASES  = Path(__file__).parent / "cases"
ROOT   = Path(__file__).parent.parent
METALS = {"m1", "m2", "m3"}


@pytest.fixture(scope="module")
def provisional():
    return json.loads((CASES / "record_provisional.json").read_text())


def fake_magic(folder, body):
    """A magic on PATH that runs body as a shell script, and a kit folder for its startup file."""
    (folder / "magic").write_text("#!/bin/sh\n" + body + "\n")
    (folder / "magic").chmod(0o755)
    rcfile = folder / "kit" / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    rcfile.parent.mkdir(parents=True)
    rcfile.write_text("")
    return folder / "kit"


# ---- labels ----------------------------------------------------------------

@pytest.mark.parametrize("cell", ["current_core", "dummy_cell"])
def test_every_port_is_labelled_on_metal_of_the_top_cell(cell, provisional, tmp_path):
    shapes, labels = painted(layout.scripts(provisional, tmp_path, cells=[cell])[cell])
    assert sorted(text for text, _, _ in labels) == sorted(ports(cell, provisional))
    for text, layer, box in labels:
        assert layer in METALS, text
        assert any(inside(box, shape) for shape in shapes.get(layer, [])), f"{text} lies on no {layer} shape"


def test_outputs_and_bias_lines_are_metal_3_straps_over_the_cell(provisional, tmp_path):
    plan = Floorplan(provisional)
    shapes, labels = painted(layout.scripts(provisional, tmp_path, cells=["current_core"])["current_core"])
    for text, layer, box in labels:
        if text in ("OUTP", "OUTN", "VB_SRC", "VB_CAS"):
            strap = next(shape for shape in shapes["m3"] if inside(box, shape))
            assert layer == "m3" and strap[1] == 0 and strap[3] == plan.height / 1000, text


def test_drains_lie_on_the_side_edges_of_the_abutment_box(provisional, tmp_path):
    plan = Floorplan(provisional)
    left, right = plan.switches(plan.width)
    assert left.column(0) == 0 and right.column(right.fingers) == plan.width
    assert plan.width <= PITCH
    script = layout.scripts(provisional, tmp_path, cells=["current_core"])["current_core"]
    assert f"    boundary 0.000 0.000 {plan.width / 1000:.3f} {plan.height / 1000:.3f}\n" in script


def test_the_dummy_takes_the_unit_cells_width_and_the_cores_height(provisional, tmp_path):
    unit = UnitFloorplan(provisional)
    script = layout.scripts(provisional, tmp_path, cells=["dummy_cell"])["dummy_cell"]
    assert f"    boundary 0.000 0.000 {unit.width / 1000:.3f} {unit.height / 1000:.3f}\n" in script
    assert unit.width > Floorplan(provisional).width


def test_the_dummys_straps_and_shields_lie_where_the_unit_cells_do(provisional, tmp_path):
    scripts = layout.scripts(provisional, tmp_path, cells=["unit_cell", "dummy_cell"])
    strips = []
    for cell in ("unit_cell", "dummy_cell"):
        shapes, _ = painted(scripts[cell])
        strips.append(sorted({(shape[0], shape[2]) for shape in shapes["m3"] if shape[1] == 0}))
    assert strips[0] == strips[1]


def test_fingers_are_one_generated_device(provisional, tmp_path):
    record = copy.deepcopy(provisional)
    record["devices"]["source"].update(w=2.0, l=2.0, fingers=2)
    script = layout.scripts(record, tmp_path, cells=["current_core"])["current_core"]
    assert re.search(r"device sky130_fd_pr__nfet_01v8 XSRC \{w 2 l 2 nf 2 ", script)
    assert len(re.findall(r"^    device ", script, re.M)) == 4


# ---- cell lists ------------------------------------------------------------

def test_every_drawn_cell_is_built_and_signed_off():
    makefile = (ROOT / "Makefile").read_text()
    built = re.search(r"^CELLS\s*:=\s*(.*)$", makefile, re.M).group(1).split()
    configuration = tomllib.loads((ROOT / "signoff" / "dac6.toml").read_text())
    assert built == list(layout.CELLS) == list(netlist.CELLS) == configuration["library"]["cells"]


def test_one_cell_is_drawn_alone(provisional, tmp_path):
    assert list(layout.scripts(provisional, tmp_path, cells=["dummy_cell"])) == ["dummy_cell"]


def test_an_unknown_cell_is_refused(provisional, tmp_path):
    with pytest.raises(DesignError, match="no layout writer for unit_cel"):
        layout.scripts(provisional, tmp_path, cells=["current_core", "unit_cel"])
    with pytest.raises(DesignError, match="no schematic template for unit_cel"):
        netlist.write(provisional, tmp_path, cells=["unit_cel"])
    assert not list(tmp_path.iterdir())


# ---- refusals --------------------------------------------------------------

def test_a_record_without_a_cascode_is_refused(provisional, tmp_path):
    record = copy.deepcopy(provisional)
    del record["devices"]["cascode"]
    with pytest.raises(DesignError, match="devices.cascode"):
        layout.scripts(record, tmp_path)


def test_a_size_off_the_grid_is_refused(provisional, tmp_path):
    record = copy.deepcopy(provisional)
    record["devices"]["switch"]["w"] = 1.005
    with pytest.raises(DesignError, match="devices.switch.w"):
        layout.scripts(record, tmp_path)


def test_a_missing_magic_is_an_error(provisional, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DesignError, match="magic is not on PATH"):
        layout.write(provisional, tmp_path / "layout", tmp_path / "gds")
    assert not (tmp_path / "gds").exists()


def test_a_complaint_on_stderr_is_an_error(provisional, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_magic(tmp_path, "echo 'Unrecognized layer: foo' >&2")))
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(DesignError, match="Unrecognized layer"):
        layout.write(provisional, tmp_path / "layout", tmp_path / "gds", cells=["current_core"])


def test_a_run_that_writes_no_gds_is_an_error(provisional, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_magic(tmp_path, "exit 0")))
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(DesignError, match="stopped before the end"):
        layout.write(provisional, tmp_path / "layout", tmp_path / "gds", cells=["current_core"])
