# ----------------------------------------------------------------------------
# test_tables.py: gm/ID tables, their grid and their look-up
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from woolly_cells import DesignError
from woolly_cells import spice, tables
from woolly_cells.tables import OffGrid

CASES  = Path(__file__).parent / "cases"
DEVICE = "nfet_01v8"

TOP  = {"vgs": 2.0, "vds": 2.0, "vsb": 1.5}
PAST = 0.001


@pytest.fixture(scope="session")
def typical(built):
    return built[(DEVICE, "tt")]


def bias(**changes):
    point = {"length": 1.0, "vgs": 1.0, "vds": 1.0, "vsb": 0.5}
    point.update(changes)
    return point


def small_table():
    vsb, vds, vgs = np.array([0.0, 0.1]), np.array([0.0, 0.05, 0.1]), np.array([0.0, 0.02, 0.04, 0.06])
    shape = (1, len(vsb), len(vds), len(vgs))
    values = np.arange(np.prod(shape), dtype=float).reshape(shape)
    arrays = {name: values * (index + 1) for index, name in enumerate(tables.QUANTITIES)}
    arrays.update(tables.derive(arrays))
    return tables.Table(DEVICE, "tt", 27.0, np.array([1.0]), vsb, vds, vgs, arrays)


# ---- grid ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_grid_reaches_the_switch_and_supply_range(built, name):
    table = built[(DEVICE, name)]
    assert table.corner == name
    assert table.temp == spice.corner(name).temp
    assert list(table.lengths) == list(tables.LENGTHS)
    for axis, top in TOP.items():
        grid = getattr(table, axis)
        assert grid[0] == 0.0 and grid[-1] == pytest.approx(top, abs=1e-9), axis
    assert np.allclose(np.diff(table.vgs), 0.02)
    assert np.allclose(np.diff(table.vds), 0.05)
    assert np.allclose(np.diff(table.vsb), 0.1)


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_pfet_grid_matches_the_nfet_grid(built, name):
    nfet, pfet = built[(DEVICE, name)], built[("pfet_01v8", name)]
    assert (pfet.device, pfet.corner, pfet.temp) == ("pfet_01v8", name, nfet.temp)
    for axis in ("lengths", "vsb", "vds", "vgs"):
        assert np.array_equal(getattr(pfet, axis), getattr(nfet, axis)), axis
    # magnitudes: the current grows with the gate drive and the threshold is positive
    assert 0 < pfet.lookup("id", 0.15, 0.9, 0.9) < pfet.lookup("id", 0.15, 1.8, 0.9)
    assert pfet.lookup("vth", 0.15, 0.9, 0.9) > 0


@pytest.mark.parametrize("axis", list(TOP))
def test_lookup_at_both_edges_works(typical, axis):
    for edge in (0.0, TOP[axis]):
        value = typical.lookup("id", **bias(**{axis: edge}))
        assert np.isfinite(value), (axis, edge)


@pytest.mark.parametrize("axis", list(TOP))
@pytest.mark.parametrize("edge", ["top", "bottom"])
def test_lookup_just_past_an_edge_raises(typical, axis, edge):
    value = TOP[axis] + PAST if edge == "top" else -PAST
    with pytest.raises(OffGrid, match=axis.upper()):
        typical.lookup("id", **bias(**{axis: value}))


@pytest.mark.parametrize("axis", list(TOP))
def test_lookup_a_rounding_error_past_an_edge_works(typical, axis):
    for edge, value in ((TOP[axis], TOP[axis] + 1e-12), (0.0, -1e-12)):
        assert typical.lookup("id", **bias(**{axis: value})) == typical.lookup("id", **bias(**{axis: edge}))


def test_lookup_of_an_array_with_one_point_off_grid_raises(typical):
    with pytest.raises(OffGrid, match="VGS"):
        typical.lookup("id", 1.0, np.array([0.9, 2.0 + PAST]), 1.0)


@pytest.mark.parametrize("length", [0.1, 0.3, 4.5])
def test_length_not_swept_raises(typical, length):
    with pytest.raises(OffGrid, match=f"L = {length} um"):
        typical.lookup("id", length, 1.0, 1.0)


# ---- agreement with a separate simulation ----------------------------------

def operating_point(corner, point, folder, device=DEVICE):
    """ID and gm of one W = 1 um device at a bias of the tables.

    The nfet has its body at ground and its source lifted to VSB; the pfet
    has its source at 1.5 V and its body VSB above it.
    """
    sense = 1 if device == DEVICE else -1
    source = point["vsb"] if sense > 0 else 1.5
    body = 0.0 if sense > 0 else source + point["vsb"]
    gate = source + sense * point["vgs"]
    deck = f"""* one {device} at one bias
{spice.header(corner)}
vs source 0 {source:.4f}
vb body   0 {body:.4f}
vg gate   0 {gate:.4f}
vd drain  0 {source + sense * point["vds"]:.4f}
x1 drain gate source body sky130_fd_pr__{device} w=1 l={point["length"]}
.op
.control
run
let current = {-sense} * i(vd)
print current
dc vg {gate - 0.001:.4f} {gate + 0.0015:.4f} 0.001
let drain = {-sense} * i(vd)
let transconductance = {sense} * (drain[2] - drain[0]) / 0.002
print transconductance
.endc
.end
"""
    figures = spice.run(deck, folder, expect=["current", "transconductance"]).figures
    return figures["current"], figures["transconductance"]


# Every voltage lies between grid points, so each axis is interpolated
OFF_GRID = {
    "gm_id_17": bias(length=1.0, vgs=0.73, vds=0.61, vsb=0.37),
    "gm_id_9":  bias(length=2.0, vgs=0.83, vds=0.63, vsb=0.23),
}


@pytest.mark.parametrize("name", list(OFF_GRID))
def test_lookup_agrees_with_an_operating_point(typical, tmp_path, name):
    point = OFF_GRID[name]
    current, transconductance = operating_point(spice.corner("tt"), point, tmp_path / name)
    assert typical.lookup("id", **point) == pytest.approx(current, rel=0.02)
    assert typical.lookup("gm", **point) == pytest.approx(transconductance, rel=0.02)


# The tables hold the model's own gm. At strong inversion the terminal gm of a
# short pfet is about 5 % lower, through the series resistance of its model.
PFET_POINTS = {
    "short": bias(length=0.15, vgs=0.73, vds=0.87, vsb=0.0),
    "long":  bias(length=0.5, vgs=1.37, vds=0.63, vsb=0.23),
    "short_strong": pytest.param(bias(length=0.15, vgs=1.13, vds=0.87, vsb=0.0), marks=pytest.mark.xfail(
        strict=True, reason="listed miss: intrinsic gm against terminal gm of a short pfet in strong inversion")),
}


@pytest.mark.parametrize("point", list(PFET_POINTS.values()), ids=list(PFET_POINTS))
def test_pfet_lookup_agrees_with_an_operating_point(built, tmp_path, point):
    current, transconductance = operating_point(spice.corner("tt"), point, tmp_path / "pfet", "pfet_01v8")
    table = built[("pfet_01v8", "tt")]
    assert current > 0 and transconductance > 0
    assert table.lookup("id", **point) == pytest.approx(current, rel=0.02)
    assert table.lookup("gm", **point) == pytest.approx(transconductance, rel=0.02)


# ---- gm/ID and its inverse -------------------------------------------------

@pytest.mark.parametrize("length", tables.LENGTHS)
def test_gm_id_falls_as_vgs_rises_in_strong_inversion(typical, length):
    vgs = np.arange(1.0, 2.0 + 1e-9, 0.1)
    ratio = np.array([typical.gm_id(length, each, 1.2, 0.0) for each in vgs])
    assert np.all(np.diff(ratio) < 0), ratio
    assert typical.gm_id(length, 0.3, 1.2, 0.0) > ratio[0]


@pytest.mark.parametrize("vgs, vds, vsb", [(0.913, 0.87, 0.23), (0.64, 0.3, 0.0), (1.5, 1.8, 1.1)])
def test_vgs_for_inverts_the_current_lookup(typical, vgs, vds, vsb):
    current = typical.lookup("id", 0.5, vgs, vds, vsb)
    assert typical.vgs_for("id", current, 0.5, vds, vsb) == pytest.approx(vgs, abs=1e-6)


@pytest.mark.parametrize("scale", [10.0, -1.0])
def test_vgs_for_a_target_never_reached_raises(typical, scale):
    top = typical.lookup("id", 1.0, 2.0, 1.0)
    with pytest.raises(OffGrid, match="not reached"):
        typical.vgs_for("id", scale * top, 1.0, 1.0)


# ---- files -----------------------------------------------------------------

def test_saved_table_loads_back(tmp_path):
    table = small_table()
    loaded = tables.Table.load(table.save(tmp_path / "small.npz"))
    assert (loaded.device, loaded.corner, loaded.temp) == (DEVICE, "tt", 27.0)
    for name in tables.QUANTITIES + tables.DERIVED:
        assert np.array_equal(loaded.arrays[name], table.arrays[name])
    assert loaded.lookup("gm", 1.0, 0.04, 0.05, 0.1) == pytest.approx(table.arrays["gm"][0, 1, 1, 2], rel=1e-12)


def test_missing_table_raises(tmp_path):
    with pytest.raises(DesignError, match="no gm/ID table"):
        tables.load(DEVICE, "tt", tmp_path)


@pytest.mark.parametrize("name", ["table_garbled.npz", "table_empty.npz"])
def test_garbled_table_raises(name):
    with pytest.raises(DesignError, match="can't be read"):
        tables.Table.load(CASES / name)


def test_truncated_table_raises(typical, tmp_path):
    whole = (tables.FOLDER / f"{DEVICE}_tt.npz").read_bytes()
    path = tmp_path / "truncated.npz"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(DesignError, match="can't be read"):
        tables.Table.load(path)


def test_table_with_a_missing_array_raises(tmp_path):
    table = small_table()
    path = tmp_path / "missing.npz"
    meta = json.dumps({"device": table.device, "corner": table.corner, "temp": table.temp, "width": 1.0})
    kept = {f"q_{name}": value for name, value in table.arrays.items() if name != "gm"}
    np.savez_compressed(path, meta=np.array(meta), lengths=table.lengths, vsb=table.vsb, vds=table.vds,
                        vgs=table.vgs, **kept)
    with pytest.raises(DesignError, match="q_gm"):
        tables.Table.load(path)


def test_table_with_a_misshapen_array_raises(tmp_path):
    table = small_table()
    table.arrays["cgg"] = table.arrays["cgg"][:, :, :, :-1]
    with pytest.raises(DesignError, match="wrong shape"):
        tables.Table.load(table.save(tmp_path / "misshapen.npz"))
