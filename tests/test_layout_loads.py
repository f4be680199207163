# ----------------------------------------------------------------------------
# test_layout_loads.py: Magic script and schematic of the output loads
# ----------------------------------------------------------------------------

import copy
import importlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from magic_script import inside, ports
from woolly_cells import DesignError, layout, netlist

# The package exports the cell function under the module's name.
loads = importlib.import_module("woolly_cells.layout.loads")

CASES     = Path(__file__).parent / "cases"
ROOT      = Path(__file__).parent.parent
PATCH     = ROOT / "tests" / "faults" / "outputs_shorted.patch"
METALS    = ("m1", "m2", "m3", "m4")
VIAS      = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}
TLEF      = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
LEF_METAL = {"met2": "m2", "met3": "m3", "met4": "m4"}


@pytest.fixture(scope="module")
def provisional():
    return json.loads((CASES / "record_provisional.json").read_text())


def script(record, folder):
    return layout.scripts(record, folder, cells=["loads"])["loads"]


# ---- reading a script ------------------------------------------------------

def parse(text):
    """Painted shapes [(layer, box)], labels [(text, layer, box)] and segments [(name, outline)], in um."""
    shapes, labels, segments = [], [], []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["shape"]:
            shapes.append((words[1], tuple(float(value) for value in words[2:])))
        elif words[:1] == ["pin"]:
            labels.append((words[1], words[2], tuple(float(value) for value in words[3:])))
        elif words[:1] == ["device"]:
            segments.append((words[2], tuple(float(value) for value in words[-4:])))
    return shapes, labels, segments


def pads(outline):
    """m1 of both end contacts that the generator draws on a segment."""
    x0, y0, x1, y1 = outline
    inset, low, high = loads.PAD_INSET / 1000, loads.PAD[0] / 1000, loads.PAD[1] / 1000
    return {"bottom": ("m1", (x0 + inset, y0 + low, x1 - inset, y0 + high)),
            "top":    ("m1", (x0 + inset, y1 - high, x1 - inset, y1 - low))}


def touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


class Nets:
    """Metal connectivity of the painted shapes and the segments' end contacts."""

    def __init__(self, text):
        self.shapes, self.labels, self.segments = parse(text)
        self.ends = {}
        for name, outline in self.segments:
            for end, shape in pads(outline).items():
                self.ends[(name, end)] = len(self.shapes)
                self.shapes.append(shape)
        self.parent = list(range(len(self.shapes)))
        for i, (layer, box) in enumerate(self.shapes):
            for j in range(i):
                other, second = self.shapes[j]
                if layer == other and layer in METALS and touch(box, second):
                    self.join(i, j)
        for via, (lower, upper) in VIAS.items():
            for layer, box in self.shapes:
                if layer != via:
                    continue
                joined = [i for i, (metal, shape) in enumerate(self.shapes)
                          if metal in (lower, upper) and overlap(box, shape)]
                for i in joined[1:]:
                    self.join(i, joined[0])

    def find(self, i):
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def join(self, i, j):
        self.parent[self.find(i)] = self.find(j)

    def named(self):
        """{root: label text} of every labelled net."""
        found = {}
        for text, layer, box in self.labels:
            for i, (metal, shape) in enumerate(self.shapes):
                if metal == layer and inside(box, shape):
                    found.setdefault(self.find(i), set()).add(text)
        return found

    def net(self, i):
        return "+".join(sorted(self.named().get(self.find(i), {"unlabelled"})))

    def end(self, name, end):
        return self.net(self.ends[(name, end)])

    def row(self):
        """(bottom net, top net, x centre) of each segment, left to right."""
        ordered = sorted(self.segments, key=lambda segment: segment[1][0])
        return [(self.end(name, "bottom"), self.end(name, "top"), (box[0] + box[2]) / 2) for name, box in ordered]


def full_scale(record):
    bits = record["segmentation"]["row_bits"] + record["segmentation"]["column_bits"]
    return (2 ** bits - 1) * record["unit_current"]


def kit_density():
    """DCCURRENTDENSITY AVERAGE of met2 to met4 in mA/um, from the kit's technology LEF."""
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT is not set, so the kit's current-density rule can't be read"
    text = (Path(kit) / TLEF).read_text()
    found = {}
    for layer, body in re.findall(r"^LAYER (\w+)\s*$(.*?)^END \1", text, re.S | re.M):
        density = re.search(r"DCCURRENTDENSITY AVERAGE ([\d.]+) ; # mA/um Iavg_max at Tj = 90oC", body)
        if layer in LEF_METAL and density:
            found[LEF_METAL[layer]] = float(density[1])
    assert sorted(found) == sorted(LEF_METAL.values()), f"{TLEF} gives a density for {sorted(found)} only"
    return found


def narrow_wires(text, current, density):
    """Painted wires on VDDA, OUTP or OUTN narrower than the current needs."""
    nets = Nets(text)
    found = []
    for i, (layer, box) in enumerate(nets.shapes):
        if layer in density and i not in nets.ends.values() and nets.net(i) in ("VDDA", "OUTP", "OUTN"):
            width = min(box[2] - box[0], box[3] - box[1])
            if width < current * 1e3 / density[layer] - 1e-9:
                found.append((nets.net(i), layer, width))
    return found


# ---- labels and pins -------------------------------------------------------

def test_every_port_is_labelled_once_on_metal_of_the_top_cell(provisional, tmp_path):
    shapes, labels, _ = parse(script(provisional, tmp_path))
    assert sorted(text for text, _, _ in labels) == sorted(ports("loads", provisional)) == ["OUTN", "OUTP", "VDDA", "VSSA"]
    for text, layer, box in labels:
        assert layer in METALS, text
        assert any(kind == layer and inside(box, shape) for kind, shape in shapes), f"{text} lies on no {layer} shape"


def test_pins_are_on_the_planned_metals_and_outputs_reach_the_bottom_edge(provisional, tmp_path):
    text = script(provisional, tmp_path)
    shapes, labels, _ = parse(text)
    layers = {name: layer for name, layer, _ in labels}
    assert layers["OUTP"] == layers["OUTN"] == "m3" and layers["VDDA"] == "m4" and layers["VSSA"] in ("m2", "m4")
    for name, layer, box in labels:
        if name in ("OUTP", "OUTN"):
            strap = next(shape for kind, shape in shapes if kind == "m3" and inside(box, shape))
            assert strap[1] == 0, name


def test_everything_lies_inside_the_outline(provisional, tmp_path):
    text = script(provisional, tmp_path)
    outline = [float(value) for value in re.search(r"^    boundary (.*)$", text, re.M)[1].split()]
    shapes, _, segments = parse(text)
    assert outline[:2] == [0, 0]
    for _, box in shapes + segments:
        assert inside(box, outline), box


def test_segments_are_drawn_at_the_record_size(provisional, tmp_path):
    _, _, segments = parse(script(provisional, tmp_path))
    load = provisional["load"]
    assert len(segments) == 2 * load["segments"] + 2
    for _, (x0, y0, x1, y1) in segments:
        assert x1 - x0 == pytest.approx(load["w"]) and y1 - y0 == pytest.approx(load["l"] + 4.16)
    assert re.search(rf"device {load['model']} XOUTP0 \{{w {load['w']:g} l {load['l']:g} ", script(provisional, tmp_path))


# ---- order and wiring ------------------------------------------------------

@pytest.mark.parametrize("segments", [2, 4])
def test_segments_are_common_centroid_with_a_dummy_at_each_end(segments, provisional, tmp_path):
    record = copy.deepcopy(provisional)
    record["load"]["segments"] = segments
    row = Nets(script(record, tmp_path)).row()
    assert len(row) == 2 * segments + 2
    assert row[0][:2] == row[-1][:2] == ("VSSA", "VSSA")
    inner = row[1:-1]
    assert [bottom for bottom, _, _ in inner] == ["OUTP", "OUTN", "OUTN", "OUTP"] * (segments // 2)
    assert {top for _, top, _ in inner} == {"VDDA"}
    centre = (row[0][2] + row[-1][2]) / 2
    for net in ("OUTP", "OUTN"):
        places = [x for bottom, _, x in inner if bottom == net]
        assert len(places) == segments
        assert sum(places) / segments == pytest.approx(centre, abs=1e-6), net


def test_an_odd_count_of_segments_is_refused_by_the_layout(provisional, tmp_path):
    record = copy.deepcopy(provisional)
    record["load"]["segments"] = 3
    with pytest.raises(DesignError, match="even count"):
        script(record, tmp_path)


def test_the_schematic_has_one_line_per_segment_and_no_multiplier(provisional):
    record = copy.deepcopy(provisional)
    record["load"]["segments"] = 4
    lines = [line for line in netlist.render("loads", record).splitlines() if line.startswith("X")]
    assert len(lines) == 10
    assert not any(re.search(r"\bm\s*=", line) for line in lines)
    assert [line.split()[:4] for line in lines if line.startswith("XDUMMY")] == [["XDUMMY0", "VSSA", "VSSA", "VSSA"],
                                                                                  ["XDUMMY1", "VSSA", "VSSA", "VSSA"]]


# ---- current density -------------------------------------------------------

def test_the_density_is_the_kits_rule():
    assert loads.DENSITY == kit_density()


def test_every_full_current_wire_is_as_wide_as_the_rule_needs(provisional, tmp_path):
    text = script(provisional, tmp_path)
    assert narrow_wires(text, full_scale(provisional), kit_density()) == []
    nets = {Nets(text).net(i) for i in range(len(parse(text)[0]))}
    assert {"VDDA", "OUTP", "OUTN"} <= nets


def test_a_bar_just_under_the_rule_is_found(provisional, tmp_path, monkeypatch):
    # The layout's own check would refuse this bar first, so it is switched off.
    monkeypatch.setattr(loads, "rated", lambda *arguments: None)
    needed = round(full_scale(provisional) * 1e3 / kit_density()["m2"] * 1000)
    monkeypatch.setattr(loads, "OUTN_BAR", (100, 100 + needed - 10))
    found = narrow_wires(script(provisional, tmp_path), full_scale(provisional), kit_density())
    assert [(net, layer) for net, layer, _ in found] == [("OUTN", "m2")]


@pytest.mark.parametrize("scale, refused", [(0.99, False), (1.01, True)])
def test_a_current_past_the_narrowest_wire_is_refused(scale, refused, provisional, tmp_path):
    record = copy.deepcopy(provisional)
    bar = (loads.OUTP_BAR[1] - loads.OUTP_BAR[0]) / 1000
    record["unit_current"] = scale * bar * kit_density()["m2"] * 1e-3 / (full_scale(record) / record["unit_current"])
    if refused:
        with pytest.raises(DesignError, match="OUTP bar on m2"):
            script(record, tmp_path)
    else:
        assert narrow_wires(script(record, tmp_path), full_scale(record), kit_density()) == []


# ---- refusals --------------------------------------------------------------

def test_a_record_without_load_segments_is_refused(provisional, tmp_path):
    record = copy.deepcopy(provisional)
    del record["load"]["segments"]
    with pytest.raises(DesignError, match="load.segments"):
        script(record, tmp_path)
    with pytest.raises(DesignError, match="load.segments"):
        netlist.render("loads", record)


@pytest.mark.parametrize("segments", ["two", 2.5, 2.0, True, 0, -2, None, [2]])
def test_a_garbled_load_segments_is_refused(segments, provisional, tmp_path):
    record = copy.deepcopy(provisional)
    record["load"]["segments"] = segments
    with pytest.raises(DesignError, match="load.segments"):
        script(record, tmp_path)
    with pytest.raises(DesignError, match="load.segments"):
        netlist.render("loads", record)


@pytest.mark.parametrize("key, value, message", [
    ("model", "sky130_fd_pr__res_high_po", "fixed-width"),
    ("w", 2.85, "not the width"),
    ("l", 12.005, "grid"),
    ("l", "12", "not a size"),
    ("l", float("nan"), "not a size"),
])
def test_a_load_that_cant_be_drawn_is_refused(key, value, message, provisional, tmp_path):
    record = copy.deepcopy(provisional)
    record["load"][key] = value
    with pytest.raises(DesignError, match=message):
        script(record, tmp_path)


def test_a_record_without_loads_is_refused(provisional, tmp_path):
    record = copy.deepcopy(provisional)
    del record["load"]
    with pytest.raises(DesignError, match="lacks load"):
        script(record, tmp_path)


# ---- fault -----------------------------------------------------------------

def test_the_outputs_are_apart_on_the_clean_build(provisional, tmp_path):
    nets = Nets(script(provisional, tmp_path))
    assert sorted(nets.named().values(), key=sorted) == [{"OUTN"}, {"OUTP"}, {"VDDA"}, {"VSSA"}]


def test_the_fault_patch_applies_and_joins_the_outputs(provisional, tmp_path):
    assert PATCH.read_text().startswith("# Deliberate test bug")
    copied = tmp_path / "copy"
    shutil.copytree(ROOT / "woolly_cells", copied / "woolly_cells", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(PATCH)], cwd=copied,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout and "offset" not in done.stdout, done.stdout

    record = tmp_path / "record.json"
    record.write_text(json.dumps(provisional))
    program = ("import json, sys, woolly_cells; from woolly_cells import layout; print(woolly_cells.__file__); "
               "print(layout.scripts(json.load(open(sys.argv[1])), sys.argv[2], cells=['loads'])['loads'])")
    drawn = subprocess.run([sys.executable, "-c", program, str(record), str(tmp_path / "gds")], cwd=copied,
                           env=dict(os.environ, PYTHONPATH=str(copied)), capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stderr
    source, patched = drawn.stdout.split("\n", 1)
    assert source.startswith(str(copied)), source

    clean = Nets(script(provisional, tmp_path))
    added = [(layer, box) for layer, box in parse(patched)[0] if (layer, box) not in clean.shapes]
    assert added, "the patch adds no shape"
    joined = [{clean.net(i) for i, (other, shape) in enumerate(clean.shapes) if other == layer and touch(box, shape)}
              for layer, box in added]
    assert any({"OUTP", "OUTN"} <= nets for nets in joined), joined
    assert any({"OUTP", "OUTN"} <= names for names in Nets(patched).named().values())
