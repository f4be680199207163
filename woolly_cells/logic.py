# ----------------------------------------------------------------------------
# logic.py: process factors, cell logic sizes and the crossing bound
# ----------------------------------------------------------------------------

import numpy as np

from woolly_cells import DesignError, drawn, spice, tables

NFET          = "sky130_fd_pr__nfet_01v8"
PFET          = "sky130_fd_pr__pfet_01v8"
LOGIC_LENGTH  = 0.15
LEAST_WIDTH   = 0.42
FIT_WIDTHS    = {"nfet": 0.42, "pfet": 0.84}
FIT_LOAD      = 20e-15
GRID          = 0.01


def device(model, width, length, fingers=1):
    return {"model": model, "w": round(width, 2), "l": length, "fingers": fingers}


def snap_up(width):
    """Width rounded up to the grid, and never below the least width."""
    return max(LEAST_WIDTH, round(np.ceil(round(width / GRID, 6)) * GRID, 2))


# ---- process factors -------------------------------------------------------

def drive(table, length, vdd):
    """K of the delay model: the saturation current of one square at full gate drive, in A."""
    current = table.lookup("id", length, vdd, vdd, 0.0) * length
    if not np.isfinite(current) or current <= 0:
        raise DesignError(f"{table.device} at {table.corner} has no drive current at {vdd} V")
    return current


def fit(rise, fall, k_n, k_p, widths=FIT_WIDTHS, length=LOGIC_LENGTH, load=FIT_LOAD):
    """A of each device type from one inverter's edges, with t = A C / (K W / L)."""
    for name, value in (("rise", rise), ("fall", fall), ("K of the nfet", k_n), ("K of the pfet", k_p)):
        if not np.isfinite(value) or value <= 0:
            raise DesignError(f"the inverter fit has a {name} of {value}")
    return {"a_n": fall * k_n * widths["nfet"] / length / load,
            "a_p": rise * k_p * widths["pfet"] / length / load,
            "k_n": k_n, "k_p": k_p, "rise": rise, "fall": fall}


def bench_deck(corner, widths=FIT_WIDTHS, length=LOGIC_LENGTH, load=FIT_LOAD):
    return spice.render("inverter_bench.sp.j2", header=spice.header(corner), vdd=corner.vdd, load=load,
                        nfet=device(NFET, widths["nfet"], length), pfet=device(PFET, widths["pfet"], length))


def process_factors(corners, table_set):
    """A and K of both device types at every corner, from an inverter bench each."""
    jobs = [(bench_deck(each), spice.RUNS / "sizing" / f"inverter_{each.name}", ["rise_time", "fall_time"])
            for each in corners]
    results = spice.run_many(jobs)
    factors = {}
    for corner, result in zip(corners, results):
        k_n = drive(table_set[("nfet_01v8", corner.name)], LOGIC_LENGTH, corner.vdd)
        k_p = drive(table_set[("pfet_01v8", corner.name)], LOGIC_LENGTH, corner.vdd)
        factors[corner.name] = fit(result.figures["rise_time"], result.figures["fall_time"], k_n, k_p)
    return factors


def edge(factor, drive_current, width, length, load):
    """Predicted 10 to 90 % edge of a device of width and length into load."""
    if width <= 0 or length <= 0 or load <= 0:
        raise DesignError(f"an edge needs a positive width, length and load, not {width}, {length}, {load}")
    return factor * load / (drive_current * width / length)


# ---- logic -----------------------------------------------------------------

def balance(factors):
    """pfet to nfet width ratio for equal rise and fall through equal stacks."""
    ratio = factors["a_p"] * factors["k_n"] / (factors["a_n"] * factors["k_p"])
    if not np.isfinite(ratio) or ratio <= 0:
        raise DesignError(f"the process factors give a width ratio of {ratio}")
    return ratio


def size_logic(factors, typical):
    """OAI21 and inverter of the matrix switching logic.

    Each input drives one nfet and one pfet of the same sizes, so the three
    inputs load their lines alike. The slowest fall of SELB runs through two
    nfets in series and the slowest rise through two pfets in series, so the
    OAI21 is balanced by the same width ratio as the inverter.
    """
    ratio = balance(factors[typical])
    nfet = device(NFET, LEAST_WIDTH, LOGIC_LENGTH)
    pfet = device(PFET, snap_up(ratio * LEAST_WIDTH), LOGIC_LENGTH)
    return {"logic_nfet": nfet, "logic_pfet": dict(pfet), "inverter_nfet": dict(nfet), "inverter_pfet": dict(pfet)}, ratio


def skew(factors, control):
    """Predicted rise over fall of the balanced stacks at each corner."""
    rows = {}
    for name, each in factors.items():
        nfet, pfet = control["logic_nfet"], control["logic_pfet"]
        rise = each["a_p"] / (each["k_p"] * pfet["w"] / pfet["l"])
        fall = each["a_n"] / (each["k_n"] * nfet["w"] / nfet["l"])
        rows[name] = rise / fall
    return rows


# ---- crossing bound --------------------------------------------------------

def crossing_bound(table, devices, point, unit_current):
    """Least crossing voltage of the switch gates that keeps the cascode saturated.

    At the crossing each switch carries half the unit current, so the common
    node sits one switch VGS at that current below the crossing, with the
    switch's own source-body voltage. The switch's drawn-device factor is the
    one of its operating point at the full unit current.
    """
    cascode, switch = devices["cascode"], devices["switch"]
    middle, vb_cas = point["middle"], point["vb_cas"]
    vdsat = table.lookup("vdsat", cascode["l"], vb_cas - middle, point["common"] - middle, middle)
    common_min = middle + vdsat
    density = unit_current / 2 / (drawn.width(switch) * drawn.factor(point, "switch"))
    vgs = table.vgs_for("id", density, switch["l"], point["lowest"] - common_min, common_min)
    bound = common_min + vgs
    if bound >= point["vdd"]:
        raise DesignError(f"the crossing bound at {point['corner']} is {bound:.3f} V, at or above the supply")
    return {"common_min": common_min, "vdsat_cascode": vdsat, "vgs_switch": vgs, "bound": bound,
            "fraction": bound / point["vdd"]}


# ---- latch -----------------------------------------------------------------

WRITE_WIDTHS     = (0.84, 1.26, 1.68, 2.10, 2.52)
HOLD_LENGTHS     = (0.5, 0.8, 1.0, 1.5)
LATCH_DELAY_MAX  = 0.4e-9
CROSSING_MARGIN  = 0.03
COMMON_MARGIN    = 0.01
GATE_WIRING      = 2e-15


def latch_candidates():
    """Write stacks and hold inverters to try, the smallest gate area first.

    The hold nfets are long so that two series write pfets overcome them, and
    the falling output, which they pull down, lags the rising one.
    """
    found = []
    for write in WRITE_WIDTHS:
        for length in HOLD_LENGTHS:
            control = {"write": device(PFET, write, LOGIC_LENGTH),
                       "hold_up": device(PFET, LEAST_WIDTH, LOGIC_LENGTH),
                       "hold_down": device(NFET, LEAST_WIDTH, length)}
            area = sum(4 * entry["w"] * entry["l"] if name == "write" else 2 * entry["w"] * entry["l"]
                       for name, entry in control.items())
            found.append((round(area, 4), write, length, control))
    return [control for *_, control in sorted(found, key=lambda each: each[:3])]


def worst_direction(figures):
    """Least crossing, lowest common node and longest delay over the directions of one run."""
    if not figures:
        raise DesignError("a transition run gave no direction to judge")
    try:
        found = {"crossing": min(each["crossing_v"] for each in figures.values()),
                 "common":   min(each["common_v"] for each in figures.values()),
                 "delay":    max(each["delay_s"] for each in figures.values())}
    except KeyError as error:
        raise DesignError(f"a transition run lacks {error}") from error
    if not all(np.isfinite(value) for value in found.values()):
        raise DesignError(f"a transition run gave a figure that is not a number: {found}")
    return found


def latch_verdict(figures, bounds, delay_max=LATCH_DELAY_MAX, crossing_margin=CROSSING_MARGIN,
                  common_margin=COMMON_MARGIN):
    """'fits', or every reason why the latch's transitions miss, corner by corner.

    figures[corner] holds the lowest crossing, the lowest common node and the
    longest latch delay over both directions; bounds[corner] holds bound and
    common_min.
    """
    if set(figures) != set(bounds) or not figures:
        raise DesignError(f"latch figures at {sorted(figures)} do not match the bounds at {sorted(bounds)}")
    short = []
    for name, each in figures.items():
        for key in ("crossing", "common", "delay"):
            if key not in each or not np.isfinite(each[key]):
                raise DesignError(f"the latch figures at {name} lack a finite {key}: {each}")
        if each["crossing"] < bounds[name]["bound"] + crossing_margin:
            short.append(f"crossing {each['crossing']:.3f} V under {bounds[name]['bound'] + crossing_margin:.3f} V at {name}")
        if each["common"] < bounds[name]["common_min"] + common_margin:
            short.append(f"common node {each['common']:.3f} V under {bounds[name]['common_min'] + common_margin:.3f} V at {name}")
        if each["delay"] > delay_max:
            short.append(f"latch delay {each['delay'] * 1e12:.0f} ps over {delay_max * 1e12:.0f} ps at {name}")
    return "fits" if not short else "; ".join(short)


def size_latch(measure, bounds, candidates=None):
    """The first candidate whose transitions hold the bound, the common node and the delay at every corner.

    measure(controls) gives, for each candidate, its figures at every corner,
    or a reason why it did not write.
    """
    candidates = latch_candidates() if candidates is None else candidates
    if not candidates:
        raise DesignError("no latch candidate to try")
    tried = []
    for control, figures in zip(candidates, measure(candidates)):
        outcome = figures if isinstance(figures, str) else latch_verdict(figures, bounds)
        tried.append({"write": control["write"]["w"], "hold_down_l": control["hold_down"]["l"], "verdict": outcome})
        if outcome == "fits":
            return control, figures, tried
    raise DesignError(f"no latch of {len(tried)} tried holds every corner; the last: {tried[-1]['verdict']}")
