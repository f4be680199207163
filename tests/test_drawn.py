# ----------------------------------------------------------------------------
# test_drawn.py: drawn-device factors and the record's bias point
# ----------------------------------------------------------------------------

import math

import pytest

from woolly_cells import DesignError, drawn, sizing, spice

UNIT   = 10e-6
NAMES  = ["tt", "ss", "ff"]
POINTS = {name: {"vb_src": 0.82, "vb_cas": 1.15} for name in NAMES}


def currents(*values):
    return {name: {"unit_current": value} for name, value in zip(NAMES, values)}


def lines(vb_src=0.82, vb_cas=1.15, corner="ss"):
    found = {name: dict(POINTS[name]) for name in NAMES}
    found[corner] = {"vb_src": vb_src, "vb_cas": vb_cas}
    return found


# ---- factors ---------------------------------------------------------------

def test_change_picks_the_largest_in_either_order():
    old = {"tt": {"source": 1.0, "switch": 1.0}, "ss": {"source": 1.0, "switch": 1.0}}
    new = {"tt": {"source": 1.02, "switch": 0.99}, "ss": {"source": 0.95, "switch": 1.0}}
    assert drawn.change(old, new) == pytest.approx(0.05)
    assert drawn.change(new, old) == pytest.approx(1.0 / 0.95 - 1.0)


def test_change_between_different_roles_fails():
    with pytest.raises(DesignError, match="different"):
        drawn.change({"tt": {"source": 1.0}}, {"tt": {"switch": 1.0}})


@pytest.mark.parametrize("value", [None, 0.0, -1.1, math.nan, True, "1.1"])
def test_missing_or_garbled_factor_fails(value):
    point = {"corner": "tt", "factors": {"source": value}}
    with pytest.raises(DesignError, match="drawn-device factor"):
        drawn.factor(point, "source")


def test_point_without_factors_fails():
    with pytest.raises(DesignError, match="drawn-device factor"):
        drawn.factor({"corner": "tt"}, "switch")


@pytest.mark.parametrize("drawn_current, table_current", [(0.0, 1e-5), (1e-5, -1e-9), (math.nan, 1e-5)])
def test_ratio_of_a_current_that_is_not_positive_fails(drawn_current, table_current):
    with pytest.raises(DesignError, match="not a positive number"):
        drawn.ratio(drawn_current, table_current, "test")


def test_device_at_the_table_width_has_a_factor_of_one(built, design):
    # One micron is the swept width, so the drawn device is the table's own
    # device and only the interpolation of the tables stays.
    corners = spice.corners()
    devices = {name: dict(entry, w=1.0, fingers=1) for name, entry in design["devices"].items()}
    points = {name: design["corners"][name] for name in NAMES}
    table = {name: built[("nfet_01v8", name)] for name in NAMES}
    found = drawn.measure([(devices, points)], corners, table, label="drawn_test")[0][0]
    for name in NAMES:
        for role, value in found[name].items():
            assert value == pytest.approx(1.0, abs=0.01), (name, role)


def test_record_factors_are_those_of_its_drawn_devices(built, design):
    corners = spice.corners()
    points = {name: design["corners"][name] for name in NAMES}
    table = {name: built[("nfet_01v8", name)] for name in NAMES}
    factors, gm_ids = drawn.measure([(design["devices"], points)], corners, table, label="drawn_record")
    for name in NAMES:
        for role, value in factors[0][name].items():
            assert value == pytest.approx(design["corners"][name]["factors"][role], rel=2 * drawn.TOLERANCE)
            assert gm_ids[0][name][role] == pytest.approx(design["corners"][name]["gm_id"][role], rel=1e-3)


def test_drawn_source_runs_at_a_higher_gm_id_than_the_tables_give(design):
    # The drawn source carries more current than the table at the same bias,
    # so it reaches the unit current at a lower overdrive.
    assert design["unit_source"]["drawn_gm_id"] > design["unit_source"]["gm_id"]


# ---- iteration -------------------------------------------------------------

def stub_evaluate(calls):
    def evaluate(table, devices, corners, load, bias_scale, targets, factors=None, bias_ohms=None):
        calls.append(factors)
        point = sizing.Point("tt", 1.8, 400.0, 1.55, 0.8, 1.1, 0.35, 0.86, {}, 1e8)
        return {"verdict": "fits", "points": {"tt": point}, "rb": 3e4, "windows": {"tt": (0.2, 0.6)}}
    return evaluate


def stub_measure(designs, value):
    factors = [{"tt": {role: value for role in drawn.ROLES}} for _ in designs]
    return factors, [{"tt": {role: 10.0 for role in drawn.ROLES}} for _ in designs]


def test_iteration_stops_once_the_factors_settle(monkeypatch):
    calls, steps = [], iter([1.10, 1.11, 1.11])
    monkeypatch.setattr(sizing, "evaluate", stub_evaluate(calls))
    monkeypatch.setattr(drawn, "measure", lambda designs, corners, table: stub_measure(designs, next(steps)))
    outcome = sizing.evaluate_drawn(None, [{}], [spice.corner("tt")], None, None, None)[0]
    assert outcome["iterations"] == 3
    assert calls[-1]["tt"]["source"] == pytest.approx(1.11)
    assert outcome["points"]["tt"].gm_id["source"] == 10.0


def test_factors_that_never_settle_fail(monkeypatch):
    calls, values = [], iter(1.0 + 0.01 * (index % 2 + 1) for index in range(100))
    monkeypatch.setattr(sizing, "evaluate", stub_evaluate(calls))
    monkeypatch.setattr(drawn, "measure", lambda designs, corners, table: stub_measure(designs, next(values)))
    with pytest.raises(DesignError, match="still move"):
        sizing.evaluate_drawn(None, [{}], [spice.corner("tt")], None, None, None)
    assert len(calls) == drawn.ITERATIONS


# ---- unit current at the record's bias -------------------------------------

def test_unit_current_just_inside_the_tolerance_holds():
    inside = UNIT * (1 + drawn.CURRENT_TOLERANCE - 1e-6)
    rows = drawn.current_check(currents(inside, UNIT, UNIT * (1 - drawn.CURRENT_TOLERANCE + 1e-6)), UNIT, NAMES)
    assert all(row["holds"] for row in rows.values())


@pytest.mark.parametrize("sign", [1, -1])
def test_unit_current_just_past_the_tolerance_fails_at_its_corner(sign):
    past = UNIT * (1 + sign * (drawn.CURRENT_TOLERANCE + 1e-6))
    rows = drawn.current_check(currents(UNIT, past, UNIT), UNIT, NAMES)
    assert [name for name, row in rows.items() if not row["holds"]] == ["ss"]


def test_unit_current_missing_at_a_corner_fails():
    with pytest.raises(DesignError, match="no unit current"):
        drawn.current_check({"tt": {"unit_current": UNIT}, "ss": {"unit_current": UNIT}}, UNIT, NAMES)


@pytest.mark.parametrize("value", [math.nan, "10u", None, 0.0, -UNIT])
def test_garbled_unit_current_fails(value):
    with pytest.raises(DesignError):
        drawn.current_check(currents(UNIT, value, UNIT), UNIT, NAMES)


# ---- bias lines of the generator -------------------------------------------

@pytest.mark.parametrize("line", ["vb_src", "vb_cas"])
@pytest.mark.parametrize("sign", [1, -1])
def test_line_just_past_the_tolerance_fails(line, sign):
    moved = dict(POINTS["ss"])
    moved[line] += sign * (drawn.LINE_TOLERANCE + 1e-6)
    rows = drawn.line_check(POINTS, lines(**moved), NAMES)
    assert not rows["ss"][line]["holds"] and not rows["ss"]["holds"]
    assert rows["tt"]["holds"] and rows["ff"]["holds"]


@pytest.mark.parametrize("line", ["vb_src", "vb_cas"])
def test_line_just_inside_the_tolerance_holds(line):
    moved = dict(POINTS["ss"])
    moved[line] -= drawn.LINE_TOLERANCE - 1e-6
    assert drawn.line_check(POINTS, lines(**moved), NAMES)["ss"]["holds"]


def test_line_missing_at_a_corner_fails():
    measured = lines()
    del measured["ff"]["vb_cas"]
    with pytest.raises(DesignError, match="vb_cas is missing at ff"):
        drawn.line_check(POINTS, measured, NAMES)
    with pytest.raises(DesignError, match="no bias line at ff"):
        drawn.line_check(POINTS, {name: lines()[name] for name in ("tt", "ss")}, NAMES)


@pytest.mark.parametrize("value", [math.nan, "0.82", None])
def test_garbled_line_fails(value):
    with pytest.raises(DesignError, match="not a number"):
        drawn.line_check(POINTS, lines(vb_src=value), NAMES)
