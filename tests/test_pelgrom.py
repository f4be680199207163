# ----------------------------------------------------------------------------
# test_pelgrom.py: Pelgrom fit, its use and its mismatch runs
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from woolly_cells import DesignError
from woolly_cells import pelgrom, spice

CASES = Path(__file__).parent / "cases"

AVT   = 5.0
ABETA = 1.0
TRUE  = {"avt_mv_um": AVT, "abeta_pct_um": ABETA}

# Over 200 seeds the noisy fit's error has a standard deviation of 2.4 % for AVT
# and 7.7 % for ABETA; the tolerances are a little over three of those.
NOISY_AVT   = 0.08
NOISY_ABETA = 0.25


def exact_points(avt=AVT, abeta=ABETA, geometries=pelgrom.GEOMETRIES, targets=pelgrom.TARGETS):
    return [{"w": w, "l": l, "gm_id": g,
             "sigma": math.sqrt(((g * avt * 1e-3)**2 + (abeta * 1e-2)**2) / (w * l))}
            for w, l in geometries for g in targets]


def noisy_points(seed=2024, count=200):
    """Sample sigmas of simulated devices, the same devices at every gm/ID of a geometry."""
    random = np.random.default_rng(seed)
    points = []
    for w, l in pelgrom.GEOMETRIES:
        threshold, beta = random.standard_normal(count), random.standard_normal(count)
        for g in pelgrom.TARGETS:
            spread = (g * AVT * 1e-3 * threshold + ABETA * 1e-2 * beta) / math.sqrt(w * l)
            points.append({"w": w, "l": l, "gm_id": g, "sigma": float(np.std(spread, ddof=1))})
    return points


# ---- fit -------------------------------------------------------------------

def test_exact_points_give_the_coefficients_back():
    result = pelgrom.fit(exact_points())
    assert result["avt_mv_um"] == pytest.approx(AVT, rel=1e-9)
    assert result["abeta_pct_um"] == pytest.approx(ABETA, rel=1e-9)
    assert result["abeta_at_zero"] is False
    assert result["rms_error"] < 1e-9
    assert result["points"] == len(pelgrom.GEOMETRIES) * len(pelgrom.TARGETS)


def test_noisy_points_give_the_coefficients_back():
    result = pelgrom.fit(noisy_points())
    assert result["avt_mv_um"] == pytest.approx(AVT, rel=NOISY_AVT)
    assert result["abeta_pct_um"] == pytest.approx(ABETA, rel=NOISY_ABETA)


def test_threshold_mismatch_alone_gives_no_abeta():
    result = pelgrom.fit(exact_points(abeta=0.0))
    assert result["avt_mv_um"] == pytest.approx(AVT, rel=1e-9)
    assert result["abeta_pct_um"] < 1e-6


def test_negative_abeta_squared_is_held_at_zero_and_flagged():
    # sigma / (gm/ID) grows with gm/ID, as the exponential of weak inversion makes it do
    points = [dict(point, sigma=point["sigma"] * (1 + 0.002 * point["gm_id"])) for point in exact_points(abeta=0.0)]
    result = pelgrom.fit(points)
    assert result["unconstrained"]["abeta_squared_pct2_um2"] < 0
    assert result["abeta_at_zero"] is True
    assert result["abeta_pct_um"] == 0.0
    assert result["avt_mv_um"] > 0


def test_negative_avt_squared_raises():
    points = [{"w": 1.0, "l": 1.0, "gm_id": g, "sigma": 0.05 / g} for g in pelgrom.TARGETS]
    with pytest.raises(DesignError, match="AVT"):
        pelgrom.fit(points)


def test_one_gm_id_value_raises_and_two_fit():
    points = exact_points(targets=(10.0,))
    with pytest.raises(DesignError, match="two distinct gm/ID"):
        pelgrom.fit(points)
    result = pelgrom.fit(exact_points(targets=(10.0, 10.5)))
    assert result["avt_mv_um"] == pytest.approx(AVT, rel=1e-6)


@pytest.mark.parametrize("first", [True, False])
def test_worst_point_is_found_in_either_order(first):
    points = exact_points()
    odd = dict(points.pop(9), sigma=points[9]["sigma"] * 1.5)
    points = [odd] + points if first else points + [odd]
    worst = pelgrom.fit(points)["worst"]
    assert (worst["w"], worst["l"], worst["gm_id"]) == (odd["w"], odd["l"], odd["gm_id"])
    assert worst["error"] < 0


@pytest.mark.parametrize("change", [
    {"sigma": float("nan")},
    {"sigma": float("inf")},
    {"sigma": -0.01},
    {"sigma": 0.0},
    {"gm_id": float("nan")},
    {"gm_id": -5.0},
    {"w": 0.0},
    {"l": -1.0},
    {"sigma": "garbled"},
    {"sigma": None},
    {"w": True},
])
def test_a_bad_value_raises(change):
    points = exact_points()
    points[3] = dict(points[3], **change)
    with pytest.raises(DesignError):
        pelgrom.fit(points)


@pytest.mark.parametrize("points", [[], {}, "w l gm_id sigma", None, [[1.0, 1.0, 10.0, 0.01]]])
def test_garbled_input_raises(points):
    with pytest.raises(DesignError):
        pelgrom.fit(points)


def test_a_missing_key_raises():
    points = exact_points()
    del points[5]["gm_id"]
    with pytest.raises(DesignError, match="lacks gm_id"):
        pelgrom.fit(points)


# ---- use -------------------------------------------------------------------

def test_sigma_follows_the_law():
    assert pelgrom.sigma(TRUE, 10.0, 1.0, 4.0) == pytest.approx(math.sqrt(0.05**2 + 0.01**2) / 2)
    values = pelgrom.sigma(TRUE, np.array([5.0, 20.0]), 1.0, 1.0)
    assert values[0] < values[1]
    assert pelgrom.sigma(TRUE, 10.0, 4.0, 4.0) == pytest.approx(pelgrom.sigma(TRUE, 10.0, 1.0, 1.0) / 4)


@pytest.mark.parametrize("gm_id", [5.0, 10.0, 20.0])
@pytest.mark.parametrize("target", [0.005, 0.02, 0.1])
def test_area_for_inverts_sigma(gm_id, target):
    area = pelgrom.area_for(TRUE, gm_id, target)
    assert pelgrom.sigma(TRUE, gm_id, area / 2.0, 2.0) == pytest.approx(target, rel=1e-12)


def test_area_for_takes_arrays():
    areas = pelgrom.area_for(TRUE, np.array([5.0, 10.0]), 0.02)
    assert areas[0] < areas[1]


@pytest.mark.parametrize("coefficients", [
    {"avt_mv_um": 4.0},
    {"abeta_pct_um": 0.5},
    {"avt_mv_um": 0.0, "abeta_pct_um": 0.5},
    {"avt_mv_um": 4.0, "abeta_pct_um": -0.1},
    {"avt_mv_um": float("nan"), "abeta_pct_um": 0.5},
    {"avt_mv_um": "4", "abeta_pct_um": "x"},
    [4.0, 0.5],
])
def test_bad_coefficients_raise(coefficients):
    with pytest.raises(DesignError):
        pelgrom.sigma(coefficients, 10.0, 1.0, 1.0)
    with pytest.raises(DesignError):
        pelgrom.area_for(coefficients, 10.0, 0.02)


@pytest.mark.parametrize("arguments", [(0.0, 1.0, 1.0), (10.0, -1.0, 1.0), (10.0, 1.0, float("nan")),
                                       (np.array([10.0, -1.0]), 1.0, 1.0)])
def test_sigma_of_a_bad_device_raises(arguments):
    with pytest.raises(DesignError):
        pelgrom.sigma(TRUE, *arguments)


@pytest.mark.parametrize("target", [0.0, -0.02, float("inf")])
def test_area_for_a_bad_target_raises(target):
    with pytest.raises(DesignError):
        pelgrom.area_for(TRUE, 10.0, target)


# ---- runs ------------------------------------------------------------------

def sweep_data(count=20, seed=7, spread=1e-3):
    """Columns as the mismatch deck writes them, from a simple long-channel law."""
    random  = np.random.default_rng(seed)
    vgs     = np.round(np.arange(pelgrom.VGS_START, pelgrom.VGS_STOP + pelgrom.VGS_STEP / 2, pelgrom.VGS_STEP), 6)
    slope   = 1.3 * 0.02585
    data    = {"v-sweep": vgs}
    shifts  = spread * random.standard_normal(count)
    for index, shift in enumerate(shifts, start=1):
        level   = np.log1p(np.exp((vgs - 0.5 - shift) / (2 * slope)))
        current = 1e-6 * level**2
        gm      = 1e-6 * level / slope / (1 + np.exp(-(vgs - 0.5 - shift) / (2 * slope)))
        data[f"id_{index}"]    = current
        data[f"gm_{index}"]    = gm
        data[f"vdsat_{index}"] = 1.5 * current / gm
    return data, shifts


def test_select_gives_one_point_per_target():
    data, shifts = sweep_data()
    points = pelgrom.select(pelgrom.sweep(data, 20), 1.0, 1.0)
    assert len(points) == len(pelgrom.TARGETS)
    for point, target in zip(points, pelgrom.TARGETS):
        assert abs(point["gm_id"] - target) <= pelgrom.GM_ID_TOLERANCE
        assert point["sigma"] == pytest.approx(point["gm_id"] * np.std(shifts, ddof=1), rel=0.03)
        assert point["count"] == 20


@pytest.mark.parametrize("damage", ["missing", "short", "nan", "negative", "axis"])
def test_damaged_sweep_raises(damage):
    data, _ = sweep_data()
    if damage == "missing":
        del data["gm_13"]
    elif damage == "short":
        data["id_4"] = data["id_4"][:-1]
    elif damage == "nan":
        data["id_7"] = data["id_7"].copy()
        data["id_7"][30] = np.nan
    elif damage == "negative":
        data["id_20"] = -data["id_20"]
    elif damage == "axis":
        data["v-sweep"] = data["v-sweep"] + 0.01
    with pytest.raises(DesignError):
        pelgrom.sweep(data, 20)


def test_fewer_devices_than_asked_raises():
    data, _ = sweep_data(count=19)
    with pytest.raises(DesignError, match="id_20"):
        pelgrom.sweep(data, 20)


@pytest.mark.parametrize("name", ["pelgrom_garbled.txt", "pelgrom_short_row.txt", "pelgrom_absent.txt"])
def test_garbled_data_file_raises(name):
    with pytest.raises(DesignError):
        pelgrom.sweep(spice.read_data(CASES / name), 1)


def test_saturation_margin_is_a_limit():
    data, _ = sweep_data()
    size = data["v-sweep"].size
    for index in range(1, 21):
        data[f"vdsat_{index}"] = np.full(size, pelgrom.VDS - pelgrom.SATURATION_MARGIN - 1e-3)
    assert len(pelgrom.select(pelgrom.sweep(data, 20), 1.0, 1.0)) == len(pelgrom.TARGETS)
    for index in range(1, 21):
        data[f"vdsat_{index}"] = np.full(size, pelgrom.VDS - pelgrom.SATURATION_MARGIN + 1e-3)
    with pytest.raises(DesignError, match="vdsat"):
        pelgrom.select(pelgrom.sweep(data, 20), 1.0, 1.0)


def test_a_target_off_the_sweep_raises():
    data, _ = sweep_data()
    with pytest.raises(DesignError, match="target 40"):
        pelgrom.select(pelgrom.sweep(data, 20), 1.0, 1.0, targets=(10.0, 40.0))


@pytest.mark.parametrize("values, index", [([4.9, 5.3], 0), ([5.3, 4.9], 1), ([20.0, 12.0, 5.2, 3.0], 2),
                                           ([3.0, 5.2, 12.0, 20.0], 1)])
def test_nearest_in_either_order(values, index):
    assert pelgrom.nearest(values, 5.0) == index


def test_nearest_of_nothing_raises():
    with pytest.raises(DesignError):
        pelgrom.nearest([], 5.0)


@pytest.mark.parametrize("pair", [(0, 1), (1, 0), (0, 19), (19, 0)])
def test_shared_draw_in_a_run_raises(pair):
    current = np.linspace(1e-6, 2e-6, 20)[:, None].repeat(3, axis=1)
    current[pair[1]] = current[pair[0]]
    with pytest.raises(DesignError, match="share a mismatch draw"):
        pelgrom.deviations(current, 1)


@pytest.mark.parametrize("order", [("one", "copy", "other"), ("other", "copy", "one"), ("copy", "other", "one")])
def test_runs_sharing_a_seed_are_caught_in_any_order(order):
    random = np.random.default_rng(3)
    one    = random.standard_normal(200)
    runs   = {"one": one, "copy": 2.0 * one + 1e-3 * random.standard_normal(200),
              "other": random.standard_normal(200)}
    with pytest.raises(DesignError, match="not independent"):
        pelgrom.check_independent({name: runs[name] for name in order})
    pelgrom.check_independent({"one": runs["one"], "other": runs["other"]})


def test_runs_of_unequal_size_raise():
    with pytest.raises(DesignError):
        pelgrom.check_independent({"one": np.arange(20.0), "other": np.arange(19.0)})


@pytest.mark.parametrize("arguments", [
    {"seeds": (1, 1, 2, 3)},
    {"seeds": (1, 2, 3)},
    {"count": 1},
])
def test_a_bad_setup_raises(arguments):
    with pytest.raises(DesignError):
        pelgrom.setup(**arguments)


# ---- record ----------------------------------------------------------------

def test_load_of_a_missing_record_raises(tmp_path):
    with pytest.raises(DesignError, match="no Pelgrom fit"):
        pelgrom.load(tmp_path / "nfet_01v8.json")


def test_load_of_a_truncated_record_raises():
    with pytest.raises(DesignError, match="can't be read"):
        pelgrom.load(CASES / "pelgrom_truncated.json")


@pytest.mark.parametrize("fit", [{}, {"avt_mv_um": float("nan"), "abeta_pct_um": 0.5}, None])
def test_load_of_a_record_with_bad_coefficients_raises(tmp_path, fit):
    path = tmp_path / "nfet_01v8.json"
    path.write_text(json.dumps({"setup": pelgrom.setup(), "fit": fit}))
    with pytest.raises(DesignError):
        pelgrom.load(path)


def test_ensure_keeps_a_record_of_the_present_setup(tmp_path):
    record = {"setup": pelgrom.setup(), "fit": pelgrom.fit(exact_points()), "points": []}
    pelgrom.path_for(folder=tmp_path).write_text(json.dumps(record))
    assert pelgrom.ensure(tmp_path)["fit"]["avt_mv_um"] == pytest.approx(AVT)


# ---- simulation ------------------------------------------------------------

def test_instances_differ_and_seeds_repeat():
    """20 devices at 1 x 1 um: twice with one seed, once with another; ngspice must be there."""
    corner = spice.corner(pelgrom.CORNER)
    names  = ("repeat_first", "repeat_second", "other_seed")
    seeds  = (4101, 4101, 4102)
    jobs   = [(pelgrom.deck(corner, 1.0, 1.0, 20, seed), pelgrom.RUNS / name, ["devices"])
              for name, seed in zip(names, seeds)]
    swept  = [pelgrom.sweep(result.data(pelgrom.DATA), 20) for result in spice.run_many(jobs)]

    index   = pelgrom.nearest(swept[0][2], 15.0)
    spreads = [pelgrom.deviations(current, index) for _, current, _, _ in swept]
    assert np.array_equal(swept[0][1], swept[1][1])
    assert not np.array_equal(swept[0][1], swept[2][1])
    assert np.std(spreads[0], ddof=1) > 0.01
    pelgrom.check_independent({"first": spreads[0], "other": spreads[2]})
    with pytest.raises(DesignError, match="not independent"):
        pelgrom.check_independent({"first": spreads[0], "second": spreads[1]})
    assert len(pelgrom.select(swept[0], 1.0, 1.0)) == len(pelgrom.TARGETS)
