# ----------------------------------------------------------------------------
# sizing.py: unit source, cascode, switch, load and bias point
# ----------------------------------------------------------------------------

import sys
from dataclasses import dataclass, field

import numpy as np

from woolly_cells import DesignError, drawn, logic, pelgrom, record as design_record, run_stamp, spice, tables

# ---- targets ---------------------------------------------------------------

@dataclass(frozen=True)
class Targets:
    row_bits:       int   = 3
    column_bits:    int   = 3
    unit_current:   float = 10e-6
    swing:          float = 0.25
    sigma_max:      float = 0.02
    rl_inl_max:     float = 0.1
    source_margin:  float = 0.1
    pin_room:       float = 0.3
    cascode_margin: float = 0.05
    switch_margin:  float = 0.05
    cascode_gm_id:  float = 14.0
    switch_gm_id:   float = 12.0

    @property
    def units(self):
        return 2 ** (self.row_bits + self.column_bits) - 1

    @property
    def rows(self):
        return 2 ** self.row_bits

    @property
    def columns(self):
        return 2 ** self.column_bits

    @property
    def load_nominal(self):
        return self.swing / (self.units * self.unit_current)


MODEL        = "sky130_fd_pr__nfet_01v8"
DEVICE       = "nfet_01v8"
LOAD_MODEL    = "sky130_fd_pr__res_high_po_5p73"
LOAD_WIDTH    = 5.73
LOAD_SEGMENTS = 2
BIAS_MODEL    = "sky130_fd_pr__res_xhigh_po_0p35"
BIAS_WIDTH    = 0.35
BIAS_LENGTH   = 5.0
SOURCE_VDS   = 0.5
SOURCE_WIDTH = (0.42, 6.0)
SWITCH_WIDTH = (0.42, 4.0)
GRID         = 0.01
SIGMA_SEED   = 7401
SWITCH_SCALES = (1.0, 1.5, 2.0)


def snap(value):
    return round(round(value / GRID) * GRID, 2)


# ---- output resistance and INL ---------------------------------------------

def stack_resistance(stages):
    """Output resistance of a stack of (gm + gmb, gds) stages, the lowest first."""
    resistance = 0.0
    for transconductance, conductance in stages:
        if conductance <= 0 or transconductance < 0:
            raise DesignError(f"stage with gm {transconductance} and gds {conductance} can't be stacked")
        output = 1.0 / conductance
        resistance = resistance + output + transconductance * output * resistance
    return resistance


def single_ended_curve(units, current, load, rl):
    """Voltage drop across one load with K of N sources on it, each of output resistance rl."""
    if load <= 0 or rl <= 0 or current <= 0 or units < 1:
        raise DesignError(f"load {load}, rL {rl}, current {current} and {units} units must be positive")
    codes = np.arange(units + 1)
    return codes * current * load * rl / (rl + codes * load)


def inl_from_curve(curve):
    """Largest end-point INL of a monotonic curve, in its own LSB."""
    curve = np.asarray(curve, float)
    if curve.ndim != 1 or curve.size < 3 or not np.all(np.isfinite(curve)):
        raise DesignError("an INL needs a finite curve of at least three codes")
    steps = curve.size - 1
    lsb = (curve[-1] - curve[0]) / steps
    if lsb == 0:
        raise DesignError("the curve has no end-point LSB")
    line = curve[0] + lsb * np.arange(curve.size)
    return float(np.max(np.abs(curve - line)) / abs(lsb))


def inl_single_ended(units, current, load, rl):
    return inl_from_curve(single_ended_curve(units, current, load, rl))


def inl_differential(units, current, load, rl):
    drop = single_ended_curve(units, current, load, rl)
    return inl_from_curve(drop - drop[::-1])


def inl_estimate(units, load, rl):
    """The mid-code approximation N^2 R / (4 rL) in LSB."""
    return units ** 2 * load / (4.0 * rl)


def worst(values):
    """The corner with the largest value, and that value."""
    if not values:
        raise DesignError("no corner to pick a worst from")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def least(values):
    """The corner with the smallest value, and that value."""
    if not values:
        raise DesignError("no corner to pick a least from")
    name = min(values, key=lambda key: values[key])
    return name, values[name]


# ---- resistors -------------------------------------------------------------

def resistor_values(corners, load_lengths, bias_lengths=(BIAS_LENGTH,)):
    """Load segment and bias resistor values at each corner from the kit's combined library."""
    jobs = []
    for corner in corners:
        items = [{"name": f"load{index}", "model": LOAD_MODEL, "l": length, "volts": 0.25}
                 for index, length in enumerate(load_lengths)]
        items += [{"name": f"bias{index}", "model": BIAS_MODEL, "l": length, "volts": 0.3}
                  for index, length in enumerate(bias_lengths)]
        deck = spice.render("resistors.sp.j2", header=spice.header(corner), resistors=items)
        expect = [f"r_{item['name']}" for item in items]
        jobs.append((deck, spice.RUNS / "sizing" / f"resistors_{corner.name}", expect))
    results = spice.run_many(jobs)
    return {corner.name: result.figures for corner, result in zip(corners, results)}


def length_for(target, shorter, longer, low, high):
    """Length of a resistor of target ohm, from its values at two lengths."""
    slope = (high - low) / (longer - shorter)
    if slope <= 0:
        raise DesignError("the resistance does not grow with length")
    length = snap(shorter + (target - low) / slope)
    if length <= 0:
        raise DesignError(f"no resistor of this width is as small as {target:.1f} ohm")
    return length


def size_load(targets, corners):
    """res_high_po segment length for the nominal load at tt, then the load's value at every corner.

    Each load is LOAD_SEGMENTS equal segments in parallel, so a segment is
    sized for that many times the load.
    """
    typical = corners[0]
    first = resistor_values([typical], (4.0, 8.0))[typical.name]
    length = length_for(targets.load_nominal * LOAD_SEGMENTS, 4.0, 8.0, first["r_load0"], first["r_load1"])
    values = resistor_values(corners, (length,))
    load = {name: figures["r_load0"] / LOAD_SEGMENTS for name, figures in values.items()}
    bias_scale = {name: figures["r_bias0"] / values[typical.name]["r_bias0"] for name, figures in values.items()}
    return {"model": LOAD_MODEL, "w": LOAD_WIDTH, "l": length, "segments": LOAD_SEGMENTS, "ohms": load}, bias_scale


def size_bias_resistor(rb, windows, targets, corners):
    """res_xhigh_po length for RB at tt, and its drop at every corner checked against that corner's window."""
    typical = corners[0]
    first = resistor_values([typical], (), (4.0, 8.0))[typical.name]
    length = length_for(rb, 4.0, 8.0, first["r_bias0"], first["r_bias1"])
    values = {name: figures["r_bias0"] for name, figures in resistor_values(corners, (), (length,)).items()}
    for name, ohms in values.items():
        low, high = windows[name]
        drop = targets.unit_current * ohms
        if not low < drop < high:
            raise DesignError(f"RB of {length} um drops {drop:.3f} V at {name}, outside {low:.3f} to {high:.3f} V")
    return {"model": BIAS_MODEL, "w": BIAS_WIDTH, "l": length, "ohms": values}


# ---- devices ---------------------------------------------------------------

def vgs_at_gm_id(table, length, target, vds, vsb=0.0):
    """The VGS above the gm/ID peak at which gm/ID falls to the target."""
    vgs = table.vgs[1:]
    current = np.array([table.lookup("id", length, v, vds, vsb) for v in vgs])
    gm = np.array([table.lookup("gm", length, v, vds, vsb) for v in vgs])
    usable = current > 1e-12
    vgs, ratio = vgs[usable], gm[usable] / current[usable]
    peak = int(np.argmax(ratio))
    falling_vgs, falling = vgs[peak:], ratio[peak:]
    if target > falling[0] or target < falling[-1]:
        raise tables.OffGrid(f"gm/ID {target} is not reached at L = {length} um (range {falling[-1]:.1f} to {falling[0]:.1f})")
    return float(np.interp(-target, -falling, falling_vgs))


def width_for(table, length, vgs, vds, vsb, current):
    return current / table.lookup("id", length, vgs, vds, vsb)


def source_candidates(table, coefficients, targets):
    """Every swept length and gm/ID whose unit source meets the sigma target."""
    found = []
    for length in table.lengths:
        if length < 0.5:
            continue
        for gm_id in np.arange(4.0, 16.01, 0.5):
            try:
                vgs = vgs_at_gm_id(table, length, gm_id, SOURCE_VDS)
            except tables.OffGrid:
                continue
            width = snap(width_for(table, length, vgs, SOURCE_VDS, 0.0, targets.unit_current))
            if not SOURCE_WIDTH[0] <= width <= SOURCE_WIDTH[1]:
                continue
            sigma = pelgrom.sigma(coefficients, gm_id, width, float(length))
            found.append({"l": float(length), "w": width, "gm_id": float(gm_id), "vgs": vgs,
                          "sigma": float(sigma), "area": width * float(length)})
    return found


def ranked_sources(candidates, targets):
    """Candidates that hold the sigma target, smallest gate area first, then lowest gm/ID."""
    passing = [each for each in candidates if each["sigma"] <= targets.sigma_max]
    if not passing:
        best = min((each["sigma"] for each in candidates), default=float("nan"))
        raise DesignError(f"no unit source reaches sigma {targets.sigma_max:.3f}; best {best:.4f}")
    return sorted(passing, key=lambda each: (each["area"], each["gm_id"]))


def measured_sigma(source, gm_id, seed=SIGMA_SEED):
    """sigma(dI/I) of 200 copies of the source in a fixed-seed mismatch run, at the nearest gm/ID."""
    corner = spice.corner("tt")
    folder = spice.RUNS / "sizing" / f"sigma_w{source['w']:g}_l{source['l']:g}"
    deck = pelgrom.deck(corner, source["w"], source["l"], pelgrom.COUNT, seed)
    result = spice.run(deck, folder, ["devices"])
    _, current, curve, _ = pelgrom.sweep(result.data(pelgrom.DATA), pelgrom.COUNT)
    index = pelgrom.nearest(curve, gm_id)
    if abs(curve[index] - gm_id) > pelgrom.GM_ID_TOLERANCE:
        raise DesignError(f"the mismatch sweep of the source misses gm/ID {gm_id}")
    return float(np.std(pelgrom.deviations(current, index), ddof=1))


def sample_verdict(sample, targets):
    """'fits' when the sampled sigma holds the target."""
    if not np.isfinite(sample) or sample <= 0:
        raise DesignError(f"the mismatch run gave a sigma of {sample}")
    return "fits" if sample <= targets.sigma_max else f"mismatch run gives sigma {sample:.4f}"


# ---- operating point -------------------------------------------------------

@dataclass
class Point:
    corner:       str
    vdd:          float
    load:         float
    lowest:       float
    vb_src:       float
    vb_cas:       float
    middle:       float
    common:       float
    margins:      dict = field(default_factory=dict)
    rl:           float = 0.0
    inl_se:       float = 0.0
    inl_diff:     float = 0.0
    factors:      dict = field(default_factory=dict)
    gm_id:        dict = field(default_factory=dict)


def operating_point(table, devices, rb, corner, load, targets, factors):
    """Bias and node voltages of one cell at the lowest output, with the reference branch's RB.

    factors holds, for each role, the drawn device's current over the table's
    at the same bias, and divides the table current density that each role
    must carry.
    """
    current = targets.unit_current
    source, cascode, switch = devices["source"], devices["cascode"], devices["switch"]
    lowest = corner.vdd - targets.units * current * load
    density = {role: current / (drawn.width(devices[name]) * factors[role]) for role, name in drawn.ROLES.items()}

    # reference branch
    middle = 0.4
    for _ in range(60):
        vb_src = table.vgs_for("id", density["source"], source["l"], middle, 0.0)
        vgs_cascode = table.vgs_for("id", density["reference_cascode"], cascode["l"], max(vb_src - middle, 0.05),
                                    middle)
        updated = vb_src + current * rb - vgs_cascode
        if abs(updated - middle) < 1e-5:
            break
        middle = min(max(0.5 * (middle + updated), 0.0), 1.5)
    else:
        raise DesignError(f"reference branch at {corner.name} does not settle")
    vb_cas = vb_src + current * rb

    # switch common node
    common = 0.6
    for _ in range(60):
        vgs_switch = table.vgs_for("id", density["switch"], switch["l"], lowest - common, common)
        updated = corner.vdd - vgs_switch
        if abs(updated - common) < 1e-5:
            break
        common = 0.5 * (common + updated)
    else:
        raise DesignError(f"switch common node at {corner.name} does not settle")

    vdsat = {
        "source":  table.lookup("vdsat", source["l"], vb_src, middle, 0.0),
        "cascode": table.lookup("vdsat", cascode["l"], vb_cas - middle, common - middle, middle),
        "switch":  table.lookup("vdsat", switch["l"], corner.vdd - common, lowest - common, common),
        "reference_cascode": table.lookup("vdsat", cascode["l"], vb_cas - middle, vb_src - middle, middle),
    }
    margins = {
        "source":            middle - vdsat["source"] - targets.source_margin,
        "ibias_pin":         corner.vdd - vb_cas - targets.pin_room,
        "cascode":           common - middle - vdsat["cascode"] - targets.cascode_margin,
        "switch":            lowest - common - vdsat["switch"] - targets.switch_margin,
        "reference_cascode": vb_src - middle - vdsat["reference_cascode"],
    }

    # whole-stack output resistance, each conductance scaled as the current is
    def stage(role, vgs, vds, vsb):
        device = devices[drawn.ROLES[role]]
        scale = drawn.width(device) * factors[role]
        gm = table.lookup("gm", device["l"], vgs, vds, vsb) + table.lookup("gmbs", device["l"], vgs, vds, vsb)
        return gm * scale, table.lookup("gds", device["l"], vgs, vds, vsb) * scale

    rl = stack_resistance([
        stage("source", vb_src, middle, 0.0),
        stage("cascode", vb_cas - middle, common - middle, middle),
        stage("switch", corner.vdd - common, lowest - common, common),
    ])
    point = Point(corner.name, corner.vdd, load, lowest, vb_src, vb_cas, middle, common, margins, rl,
                  factors=dict(factors))
    point.inl_se = inl_single_ended(targets.units, current, load, rl)
    point.inl_diff = inl_differential(targets.units, current, load, rl)
    return point


def bias_window(table, devices, corner, targets, factors):
    """The IBIAS x RB range that keeps the reference source and cascode saturated and the IBIAS pin low."""
    current = targets.unit_current
    source, cascode = devices["source"], devices["cascode"]
    source_density = current / (drawn.width(source) * factors["source"])
    cascode_density = current / (drawn.width(cascode) * factors["reference_cascode"])
    vgs_source = table.vgs_for("id", source_density, source["l"], SOURCE_VDS, 0.0)
    vdsat_source = table.lookup("vdsat", source["l"], vgs_source, SOURCE_VDS, 0.0)
    low_vsb = vdsat_source
    vgs_cascode = table.vgs_for("id", cascode_density, cascode["l"], 0.3, low_vsb)
    vdsat_cascode = table.lookup("vdsat", cascode["l"], vgs_cascode, 0.3, low_vsb)
    lower = vdsat_source - vgs_source + vgs_cascode
    upper = min(vgs_cascode - vdsat_cascode, corner.vdd - targets.pin_room - vgs_source)
    if upper <= lower:
        raise DesignError(f"bias window at {corner.name} is empty: {lower:.3f} V to {upper:.3f} V")
    return lower, upper


def shared_middle(windows, bias_scale):
    """The middle of the IBIAS x RB range, referred to tt, that every corner's window holds."""
    if not windows:
        raise DesignError("no corner window to place RB in")
    lower = max(low / bias_scale[name] for name, (low, high) in windows.items())
    upper = min(high / bias_scale[name] for name, (low, high) in windows.items())
    if upper <= lower:
        raise DesignError(f"the corners share no RB window: {lower:.3f} V to {upper:.3f} V at tt")
    return 0.5 * (lower + upper)


def verdict(points, windows, ohms, targets):
    """'fits', or the first reason why the operating points don't, with RB of ohms[corner] at each corner."""
    for name, (low, high) in windows.items():
        drop = targets.unit_current * ohms[name]
        if not low < drop < high:
            return f"IBIAS x RB {drop:.3f} V outside {low:.3f} to {high:.3f} V at {name}"
    short = [f"{node} at {name} by {-margin * 1e3:.1f} mV" for name, point in points.items()
             for node, margin in point.margins.items() if margin < 0]
    if short:
        return "headroom short: " + ", ".join(short)
    name, inl = worst({name: point.inl_se for name, point in points.items()})
    if inl > targets.rl_inl_max:
        return f"rL INL {inl:.3f} LSB at {name}"
    return "fits"


def evaluate(table, devices, corners, load, bias_scale, targets, factors=None, bias_ohms=None):
    """Bias, headroom and rL INL of one set of devices at every corner.

    Without factors the tables' own current is taken. Without bias_ohms RB
    is the middle of the shared window, scaled to each corner.
    """
    factors = factors or drawn.unity([each.name for each in corners])
    try:
        windows = {each.name: bias_window(table[each.name], devices, each, targets, factors[each.name])
                   for each in corners}
        rb = shared_middle(windows, bias_scale) / targets.unit_current
        ohms = bias_ohms or {each.name: rb * bias_scale[each.name] for each in corners}
        points = {each.name: operating_point(table[each.name], devices, ohms[each.name], each,
                                             load["ohms"][each.name], targets, factors[each.name]) for each in corners}
    except (tables.OffGrid, DesignError) as error:
        return {"verdict": f"no operating point: {error}"}
    return {"verdict": verdict(points, windows, ohms, targets), "points": points, "rb": rb, "windows": windows}


def evaluate_drawn(table, options, corners, load, bias_scale, targets, bias_ohms=None):
    """Each option evaluated with the currents of its drawn devices.

    The drawn devices run at the node voltages of the last evaluation, and
    their factors feed the next, until no factor moves by more than
    drawn.TOLERANCE. An option that has no operating point drops out with
    its verdict.
    """
    names = [each.name for each in corners]
    factors = [drawn.unity(names) for _ in options]
    for iteration in range(1, drawn.ITERATIONS + 1):
        outcomes = [evaluate(table, devices, corners, load, bias_scale, targets, each, bias_ohms)
                    for devices, each in zip(options, factors)]
        live = [index for index, outcome in enumerate(outcomes) if "points" in outcome]
        if not live:
            return outcomes
        designs = [(options[index], {name: point.__dict__ for name, point in outcomes[index]["points"].items()})
                   for index in live]
        measured, gm_ids = drawn.measure(designs, corners, table)
        moved = max(drawn.change(factors[index], found) for index, found in zip(live, measured))
        if moved <= drawn.TOLERANCE:
            for index, found in zip(live, gm_ids):
                for name, point in outcomes[index]["points"].items():
                    point.gm_id = found[name]
            for outcome in outcomes:
                outcome["iterations"] = iteration
            return outcomes
        for index, found in zip(live, measured):
            factors[index] = found
    raise DesignError(f"the drawn-device factors still move by {moved:.2e} after {drawn.ITERATIONS} evaluations")


def settle(table, devices, corners, load, bias_scale, targets, first=None):
    """One set of devices with the drawn devices' currents and RB at its drawn length.

    RB is sized from the window of a first evaluation with the drawn devices,
    which may be given, and the operating points are then solved again with
    its corner values.
    """
    first = first or evaluate_drawn(table, [devices], corners, load, bias_scale, targets)[0]
    if first["verdict"] != "fits":
        return first
    resistor = size_bias_resistor(first["rb"], first["windows"], targets, corners)
    final = evaluate_drawn(table, [devices], corners, load, bias_scale, targets, resistor["ohms"])[0]
    final.update(resistor=resistor, rb=first["rb"])
    return final


# ---- latch -----------------------------------------------------------------

def measure_latches(partial, candidates, corners):
    """Transition figures of each candidate latch on the schematic at every corner.

    Each candidate gets its own folder of netlists and one run a corner, with
    the wiring estimate on both switch gates. A candidate that fails to write
    at a corner gets the reason instead of its figures.
    """
    from woolly_cells.benches import unit_cell_transition

    jobs, plan = [], []
    for index, latch in enumerate(candidates):
        record = dict(partial, control={**partial["control"], **latch})
        folder = spice.RUNS / "sizing" / f"latch_{index}"
        netlists = unit_cell_transition.schematic(record, folder / "netlist")
        for corner in corners:
            text, _, expect = unit_cell_transition.transition_job(record, netlists, corner, added=logic.GATE_WIRING)
            jobs.append((text, folder / corner.name, expect))
            plan.append((index, corner))
    results = spice.run_many(jobs)
    found = [{} for _ in candidates]
    for (index, corner), result in zip(plan, results):
        if isinstance(found[index], str):
            continue
        try:
            figures = unit_cell_transition.transition_figures(result, corner)
        except DesignError as error:
            found[index] = f"no clean transition at {corner.name}: {error}"
            continue
        found[index][corner.name] = logic.worst_direction(figures)
    return found


# ---- design ----------------------------------------------------------------

def size(targets=Targets(), corners=None, coefficients=None, table_set=None):
    corners = corners or spice.corners()
    table_set = table_set or tables.ensure()
    coefficients = coefficients or pelgrom.ensure()["fit"]
    typical = corners[0]
    table = {each.name: table_set[(DEVICE, each.name)] for each in corners}

    # switch
    length = float(table[typical.name].lengths[0])
    vgs = vgs_at_gm_id(table[typical.name], length, targets.switch_gm_id, 0.6, 0.9)
    width = snap(width_for(table[typical.name], length, vgs, 0.6, 0.9, targets.unit_current))
    switch = {"model": MODEL, "w": min(max(width, SWITCH_WIDTH[0]), SWITCH_WIDTH[1]), "l": length, "fingers": 1}

    # loads and bias resistor
    load, bias_scale = size_load(targets, corners)

    # cascode options, shortest first
    cascodes = []
    for length in table[typical.name].lengths:
        length = float(length)
        vgs = vgs_at_gm_id(table[typical.name], length, targets.cascode_gm_id, 0.3, 0.4)
        width = snap(width_for(table[typical.name], length, vgs, 0.3, 0.4, targets.unit_current))
        if SOURCE_WIDTH[0] <= width <= SOURCE_WIDTH[1]:
            cascodes.append({"model": MODEL, "w": width, "l": length, "fingers": 1})

    # unit source: the smallest area whose stack of drawn devices fits every corner
    candidates = source_candidates(table[typical.name], coefficients, targets)
    tried, found = [], None
    for chosen in ranked_sources(candidates, targets):
        source = {"model": MODEL, "w": chosen["w"], "l": chosen["l"], "fingers": 1}
        options = [{"source": source, "cascode": cascode, "switch": switch} for cascode in cascodes]
        outcomes = evaluate_drawn(table, options, corners, load, bias_scale, targets)
        outcome = {"verdict": "no cascode option"}
        for devices, outcome in zip(options, outcomes):
            tried.append({"source": [source["w"], source["l"]],
                          "cascode": [devices["cascode"]["w"], devices["cascode"]["l"]], "verdict": outcome["verdict"]})
            if outcome["verdict"] == "fits":
                break
        if outcome["verdict"] != "fits":
            continue
        outcome = settle(table, devices, corners, load, bias_scale, targets, outcome)
        if outcome["verdict"] != "fits":
            tried[-1]["verdict"] = f"with RB drawn: {outcome['verdict']}"
            continue

        # The two-term fit misses the kit's extra geometry factor, so a run of the source decides,
        # at the gm/ID of the drawn source.
        chosen["drawn_gm_id"] = outcome["points"][typical.name].gm_id["source"]
        chosen["sampled_sigma"] = measured_sigma(source, chosen["drawn_gm_id"])
        outcome["verdict"] = sample_verdict(chosen["sampled_sigma"], targets)
        if outcome["verdict"] != "fits":
            tried[-1]["verdict"] = outcome["verdict"]
            continue
        found = chosen
        break
    if found is None:
        raise DesignError(f"no unit source and cascode fit every corner; {len(tried)} tried, "
                          f"the last: {tried[-1] if tried else 'none'}")
    chosen = found
    points, rb, windows, resistor = outcome["points"], outcome["rb"], outcome["windows"], outcome["resistor"]
    iterations = outcome["iterations"]

    # cell logic and latch, widening the switch while no latch holds its bound
    factors = logic.process_factors(corners, table_set)
    control, ratio = logic.size_logic(factors, typical.name)
    cell, widened = None, []
    for scale in SWITCH_SCALES:
        if scale != 1.0:
            wider = dict(switch, w=snap(switch["w"] * scale))
            trial = dict(devices, switch=wider)
            retried = settle(table, trial, corners, load, bias_scale, targets)
            if retried["verdict"] != "fits":
                widened.append({"switch": wider["w"], "verdict": retried["verdict"]})
                continue
            devices, points, rb, windows = trial, retried["points"], retried["rb"], retried["windows"]
            resistor, iterations = retried["resistor"], retried["iterations"]
        bounds = {name: logic.crossing_bound(table[name], devices, point.__dict__, targets.unit_current)
                  for name, point in points.items()}
        partial = {"run": "latch sizing", "devices": devices, "control": control,
                   "corners": {name: point.__dict__ for name, point in points.items()}}
        try:
            cell = logic.size_latch(lambda candidates: measure_latches(partial, candidates, corners), bounds)
            break
        except DesignError as error:
            widened.append({"switch": devices["switch"]["w"], "verdict": str(error)})
    if cell is None:
        raise DesignError(f"no latch holds the crossing bound with any switch tried: {widened}")
    latch, latch_figures, latch_tried = cell
    control.update(latch)

    corner_name, inl = worst({name: point.inl_se for name, point in points.items()})

    return {
        "design":       "dac6",
        "run":          run_stamp("make record"),
        "segmentation": {"row_bits": targets.row_bits, "column_bits": targets.column_bits},
        "matrix":       {"rows": targets.rows, "columns": targets.columns, "dummy_ring": 1},
        "unit_current": targets.unit_current,
        "units":        targets.units,
        "targets":      {key: getattr(targets, key) for key in targets.__dataclass_fields__},
        "devices":      devices,
        "load":         load,
        "bias":         {"rb_ohm": round(rb, 1), **resistor, "scale": bias_scale,
                         "window_v": {name: list(window) for name, window in windows.items()}},
        "drawn":        {"method": "table current corrected by an operating point of each drawn device",
                         "roles": drawn.ROLES, "scaled": drawn.SCALED, "tolerance": drawn.TOLERANCE,
                         "iterations": iterations, "current_tolerance": drawn.CURRENT_TOLERANCE,
                         "line_tolerance": drawn.LINE_TOLERANCE},
        "unit_source":  {"gm_id": chosen["gm_id"], "sigma": chosen["sigma"], "candidates": len(candidates),
                         "sampled_sigma": chosen["sampled_sigma"], "sample_seed": SIGMA_SEED,
                         "drawn_gm_id": chosen["drawn_gm_id"],
                         "vgs": chosen["vgs"], "pelgrom": coefficients},
        "trials":       {"count": len(tried), "rejected": tried[:-1][-8:]},
        "corners":      {name: point.__dict__ for name, point in points.items()},
        "worst":        {"inl_se": {"corner": corner_name, "lsb": inl}},
        "control":      control,
        "process":      {"factors": factors, "ratio": ratio, "skew": logic.skew(factors, control),
                         "fit_widths": logic.FIT_WIDTHS, "fit_load": logic.FIT_LOAD},
        "crossing":     {name: {**bound, "schematic": latch_figures[name]} for name, bound in bounds.items()},
        "latch":        {"count": len(latch_tried), "rejected": latch_tried[:-1][-8:], "widened": widened,
                         "write_widths": logic.WRITE_WIDTHS, "hold_lengths": logic.HOLD_LENGTHS,
                         "gate_wiring": logic.GATE_WIRING, "delay_max": logic.LATCH_DELAY_MAX,
                         "crossing_margin": logic.CROSSING_MARGIN, "common_margin": logic.COMMON_MARGIN},
    }


if __name__ == "__main__":
    record = size()
    path = design_record.save(record, sys.argv[1] if len(sys.argv) > 1 else design_record.RECORD)
    print(path)
