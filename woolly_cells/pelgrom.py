# ----------------------------------------------------------------------------
# pelgrom.py: Pelgrom coefficients of nfet_01v8 from mismatch runs
# ----------------------------------------------------------------------------

import json
import math
import time
from collections.abc import Mapping, Sequence
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from woolly_cells import BUILD, DesignError
from woolly_cells import spice

FOLDER = BUILD / "pelgrom"
RUNS   = spice.RUNS / "pelgrom"
DATA   = "mismatch.txt"

# ---- setup -----------------------------------------------------------------

DEVICE     = "nfet_01v8"
MODEL      = "sky130_fd_pr__nfet_01v8"
CORNER     = "tt"
COUNT      = 200
GEOMETRIES = ((0.5, 0.5), (1.0, 1.0), (1.0, 4.0), (4.0, 4.0))
SEEDS      = (7301, 7302, 7303, 7304)
VDS        = 0.5
VGS_START  = 0.3
VGS_STOP   = 1.2
VGS_STEP   = 0.005
TARGETS    = (5.0, 7.5, 10.0, 12.5, 15.0, 17.5, 20.0)

# A sweep point further than this from its gm/ID target means the sweep missed it.
GM_ID_TOLERANCE   = 0.5

# VDS must clear the mean device's vdsat by this much, in volts, at every point used.
SATURATION_MARGIN = 0.1

# Independent draws of 200 devices correlate by about 0.07; a shared seed gives nearly 1.
SHARED_CORRELATION = 0.5


def setup(count=COUNT, geometries=GEOMETRIES, seeds=SEEDS):
    if len(seeds) != len(geometries):
        raise DesignError(f"{len(geometries)} geometries need as many seeds, not {len(seeds)}")
    if len(set(seeds)) != len(seeds):
        raise DesignError(f"mismatch runs need a different seed each, not {list(seeds)}")
    if count < 2:
        raise DesignError(f"a sample standard deviation needs at least 2 devices, not {count}")
    return {"device": DEVICE, "corner": CORNER, "count": count, "vds": VDS,
            "vgs": [VGS_START, VGS_STOP, VGS_STEP], "targets": list(TARGETS),
            "runs": [{"w": w, "l": l, "seed": seed} for (w, l), seed in zip(geometries, seeds)]}


def run_name(width, length):
    return f"w{width:g}_l{length:g}"


# ---- fit -------------------------------------------------------------------

KEYS = ("w", "l", "gm_id", "sigma")


def _number(value, name, where):
    if isinstance(value, bool):
        raise DesignError(f"{where}: {name} is {value!r}, not a number")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise DesignError(f"{where}: {name} is {value!r}, not a number") from error
    if not math.isfinite(number):
        raise DesignError(f"{where}: {name} is {number}, not a finite number")
    return number


def _rows(points):
    if isinstance(points, (str, bytes)) or not isinstance(points, Sequence):
        raise DesignError(f"the fit takes a list of points, not {type(points).__name__}")
    rows = []
    for index, point in enumerate(points):
        where = f"point {index}"
        if not isinstance(point, Mapping):
            raise DesignError(f"{where} is {type(point).__name__}, not a mapping of {', '.join(KEYS)}")
        missing = [key for key in KEYS if key not in point]
        if missing:
            raise DesignError(f"{where} lacks {', '.join(missing)}")
        row = [_number(point[key], key, where) for key in KEYS]
        for key, value in zip(KEYS, row):
            if value <= 0:
                raise DesignError(f"{where}: {key} = {value} must be positive")
        rows.append(row)
    if not rows:
        raise DesignError("the fit has no points")
    return np.array(rows)


def fit(points):
    """Least-squares Pelgrom fit of sigma(dI/I)^2 = ((gm/ID AVT)^2 + ABETA^2) / (W L).

    Points are mappings with w and l in um, gm_id in 1/V and sigma as a fraction.
    Each row is weighted by 1/sigma^2, so that every point counts by its relative
    error: the sample variance of n devices scatters in proportion to itself.

    Both squared coefficients are held non-negative by non-negative least squares.
    The kit draws a threshold shift only, so ABETA^2 may want to fall below zero;
    it is then held at zero, abeta_at_zero is set and the unconstrained squares are
    kept beside it. AVT held at zero raises, as the points then show no threshold
    mismatch at all.
    """
    rows = _rows(points)
    width, length, gm_id, measured = rows.T
    if np.unique(gm_id).size < 2:
        raise DesignError("AVT and ABETA can't be told apart with fewer than two distinct gm/ID values")

    area   = width * length
    matrix = np.column_stack([gm_id**2 / area, 1.0 / area]) / measured[:, None]**2
    target = np.ones_like(measured)
    free   = np.linalg.lstsq(matrix, target, rcond=None)[0]
    held   = nnls(matrix, target)[0]
    if held[0] <= 0:
        raise DesignError(f"the fit gives AVT^2 = {free[0] * 1e6:.4g} mV^2 um^2, so the points "
                          f"don't show threshold mismatch")

    avt   = math.sqrt(held[0]) * 1e3
    abeta = math.sqrt(held[1]) * 1e2
    model = np.sqrt((gm_id**2 * held[0] + held[1]) / area)
    error = model / measured - 1
    worst = int(np.argmax(np.abs(error)))
    return {"avt_mv_um":       avt,
            "abeta_pct_um":    abeta,
            "abeta_at_zero":   bool(held[1] <= 0),
            "unconstrained":   {"avt_squared_mv2_um2": float(free[0] * 1e6),
                                "abeta_squared_pct2_um2": float(free[1] * 1e4)},
            "points":          len(rows),
            "rms_error":       float(np.sqrt(np.mean(error**2))),
            "worst":           {"w": float(width[worst]), "l": float(length[worst]),
                                "gm_id": float(gm_id[worst]), "error": float(error[worst])}}


# ---- use -------------------------------------------------------------------

def _coefficients(coefficients):
    if not isinstance(coefficients, Mapping):
        raise DesignError(f"Pelgrom coefficients are a mapping, not {type(coefficients).__name__}")
    missing = [key for key in ("avt_mv_um", "abeta_pct_um") if key not in coefficients]
    if missing:
        raise DesignError(f"Pelgrom coefficients lack {', '.join(missing)}")
    avt   = _number(coefficients["avt_mv_um"], "avt_mv_um", "Pelgrom coefficients")
    abeta = _number(coefficients["abeta_pct_um"], "abeta_pct_um", "Pelgrom coefficients")
    if avt <= 0 or abeta < 0:
        raise DesignError(f"Pelgrom coefficients AVT = {avt} mV um and ABETA = {abeta} % um are out of range")
    return avt * 1e-3, abeta * 1e-2


def _positive(value, name):
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise DesignError(f"{name} = {value} must be positive and finite")
    return array


def sigma(coefficients, gm_id, w, l):
    """Predicted sigma(dI/I) of one device, as a fraction; w and l in um."""
    avt, abeta = _coefficients(coefficients)
    gm_id, w, l = (_positive(value, name) for value, name in ((gm_id, "gm/ID"), (w, "W"), (l, "L")))
    value = np.sqrt(((gm_id * avt)**2 + abeta**2) / (w * l))
    return value.item() if value.size == 1 else value


def area_for(coefficients, gm_id, sigma_target):
    """The W L in um^2 at which one device has the target sigma(dI/I)."""
    avt, abeta = _coefficients(coefficients)
    gm_id  = _positive(gm_id, "gm/ID")
    target = _positive(sigma_target, "target sigma")
    value  = ((gm_id * avt)**2 + abeta**2) / target**2
    return value.item() if value.size == 1 else value


# ---- runs ------------------------------------------------------------------

def deck(corner, width, length, count, seed):
    return spice.render("pelgrom_mismatch.sp.j2", header=spice.header(corner, seed=seed), model=MODEL,
                        width=width, length=length, count=count, vds=VDS, vgs_start=VGS_START,
                        vgs_stop=VGS_STOP, vgs_step=VGS_STEP, data=DATA)


def sweep(data, count):
    """Gate voltages, device currents [device, point], and the mean device's gm/ID and vdsat."""
    expected = np.round(np.arange(VGS_START, VGS_STOP + VGS_STEP / 2, VGS_STEP), 6)
    columns  = {}
    for name in ["v-sweep"] + [f"{kind}_{index}" for index in range(1, count + 1) for kind in ("id", "gm", "vdsat")]:
        column = data.get(name)
        if column is None:
            raise spice.SimulationError(f"the mismatch data lack column {name}")
        column = np.asarray(column, dtype=float)
        if column.shape != expected.shape:
            raise spice.SimulationError(f"column {name} holds {column.size} points, the sweep has {expected.size}")
        if not np.all(np.isfinite(column)):
            raise spice.SimulationError(f"column {name} holds a value that is not a finite number")
        columns[name] = column
    if not np.allclose(columns["v-sweep"], expected, atol=VGS_STEP / 100):
        raise spice.SimulationError(f"the gate sweep runs {columns['v-sweep'][0]} to {columns['v-sweep'][-1]} V, "
                                    f"not {VGS_START} to {VGS_STOP} V in {VGS_STEP} V steps")

    current = np.array([columns[f"id_{index}"] for index in range(1, count + 1)])
    gm      = np.array([columns[f"gm_{index}"] for index in range(1, count + 1)])
    vdsat   = np.array([columns[f"vdsat_{index}"] for index in range(1, count + 1)])
    if np.any(current <= 0):
        device = int(np.argwhere(current <= 0)[0][0]) + 1
        raise spice.SimulationError(f"device {device} carries no positive drain current")
    return expected, current, gm.mean(axis=0) / current.mean(axis=0), vdsat.mean(axis=0)


def nearest(values, target):
    """Index of the value closest to the target."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise DesignError("nothing to choose from")
    return int(np.argmin(np.abs(values - target)))


def deviations(current, index):
    """I / mean(I) - 1 of every device at one sweep point."""
    column = current[:, index]
    if np.unique(column).size != column.size:
        raise spice.SimulationError("two instances carry the same current, so they share a mismatch draw")
    return column / column.mean() - 1


def select(swept, width, length, targets=TARGETS):
    """One point per gm/ID target: the sample sigma(dI/I) at the nearest swept gate voltage."""
    vgs, current, gm_id, vdsat = swept
    points = []
    for target in targets:
        index = nearest(gm_id, target)
        if abs(gm_id[index] - target) > GM_ID_TOLERANCE:
            raise DesignError(f"W = {width} L = {length}: the sweep reaches gm/ID {gm_id[index]:.2f} "
                              f"nearest to the target {target}")
        if VDS - vdsat[index] < SATURATION_MARGIN:
            raise DesignError(f"W = {width} L = {length} at gm/ID {gm_id[index]:.2f}: vdsat {vdsat[index]:.3f} V "
                              f"leaves less than {SATURATION_MARGIN} V below VDS = {VDS} V")
        points.append({"w": width, "l": length, "vgs": float(vgs[index]), "gm_id": float(gm_id[index]),
                       "sigma": float(np.std(deviations(current, index), ddof=1)), "count": len(current)})
    return points


def check_independent(samples):
    """Raise when two runs' deviations correlate as if they shared a seed."""
    names = list(samples)
    for first, one in enumerate(names):
        for other in names[first + 1:]:
            if len(samples[one]) != len(samples[other]):
                raise DesignError(f"runs {one} and {other} hold different device counts")
            correlation = np.corrcoef(samples[one], samples[other])[0, 1]
            if not np.isfinite(correlation) or abs(correlation) > SHARED_CORRELATION:
                raise DesignError(f"runs {one} and {other} correlate by {correlation:.3f}, "
                                  f"so their mismatch draws are not independent")


def measure(count=COUNT, geometries=GEOMETRIES, seeds=SEEDS, folder=RUNS):
    """Run one mismatch deck per geometry side by side; return the fit points."""
    settings = setup(count, geometries, seeds)
    corner   = spice.corner(settings["corner"])
    folders  = [Path(folder) / run_name(w, l) for w, l in geometries]
    jobs     = [(deck(corner, w, l, count, seed), path, ["devices"])
                for (w, l), seed, path in zip(geometries, seeds, folders)]
    results  = spice.run_many(jobs)

    points, samples = [], {}
    for (w, l), seed, result in zip(geometries, seeds, results):
        if result.figures["devices"] != count:
            raise spice.SimulationError(f"run in {result.folder} reports {result.figures['devices']:g} devices, "
                                        f"not {count}")
        swept = sweep(result.data(DATA), count)
        found = select(swept, w, l)
        for point in found:
            point.update(seed=seed, folder=str(result.folder))
        points += found

        # Compare runs in weak inversion, where the threshold draw sets the current.
        _, current, gm_id, _ = swept
        samples[run_name(w, l)] = deviations(current, nearest(gm_id, max(TARGETS)))
    check_independent(samples)
    return points


# ---- record ----------------------------------------------------------------

def path_for(device=DEVICE, folder=FOLDER):
    return Path(folder) / f"{device}.json"


def build(folder=FOLDER):
    start   = time.monotonic()
    points  = measure()
    seconds = time.monotonic() - start
    result  = fit(points)
    for point in points:
        point["fit_sigma"] = sigma(result, point["gm_id"], point["w"], point["l"])
    settings = setup()
    folders  = {(point["w"], point["l"]): point["folder"] for point in points}
    runs     = [dict(entry, folder=folders[entry["w"], entry["l"]]) for entry in settings["runs"]]
    record   = {"setup": settings, "fit": result, "runs": runs, "points": points,
                "measure_seconds": round(seconds, 2)}
    path = path_for(folder=folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return record


def load(path=None):
    path = Path(path or path_for())
    if not path.is_file():
        raise DesignError(f"no Pelgrom fit at {path}; run make pelgrom")
    try:
        record = json.loads(path.read_text())
        result = record["fit"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DesignError(f"Pelgrom fit {path} can't be read: {error}") from error
    _coefficients(result)
    return record


def ensure(folder=FOLDER):
    """The stored fit when it was made to the present setup, or a new one."""
    path = path_for(folder=folder)
    if path.is_file():
        record = load(path)
        if record.get("setup") == setup():
            return record
    return build(folder)


def report(record):
    result = record["fit"]
    lines  = [f"AVT   = {result['avt_mv_um']:.3f} mV um",
              f"ABETA = {result['abeta_pct_um']:.3f} % um" + ("  (held at zero)" if result["abeta_at_zero"] else ""),
              f"rms error {result['rms_error'] * 100:.1f} %, worst {result['worst']['error'] * 100:+.1f} % "
              f"at W = {result['worst']['w']:g} L = {result['worst']['l']:g} gm/ID = {result['worst']['gm_id']:.2f}",
              f"measured in {record['measure_seconds']} s",
              "",
              f"{'W x L':>9} {'gm/ID':>6} {'sigma %':>8} {'fit %':>7} {'fit/run':>8}"]
    for point in record["points"]:
        lines.append(f"{point['w']:>4g} x {point['l']:<3g}{point['gm_id']:>6.2f} {point['sigma'] * 100:>8.3f} "
                     f"{point['fit_sigma'] * 100:>7.3f} {point['fit_sigma'] / point['sigma']:>8.3f}")
    return "\n".join(lines)


if __name__ == "__main__":
    record = build()
    print(report(record))
    print(path_for())
