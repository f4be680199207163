# ----------------------------------------------------------------------------
# drawn.py: table current corrected to the drawn devices
# ----------------------------------------------------------------------------

import math

from woolly_cells import DesignError, spice

# The gm/ID tables are swept at one width, and the kit's models are binned by
# width, so a device drawn at another width carries a different current at the
# same terminal voltages. Each role of the current core gets the ratio of its
# drawn device's current to the table's at its own operating point.
ROLES = {
    "source":            "source",
    "cascode":           "cascode",
    "reference_cascode": "cascode",
    "switch":            "switch",
}
SCALED     = ("id", "gm", "gds", "gmbs")
TOLERANCE  = 1e-4
ITERATIONS = 8

CURRENT_TOLERANCE = 0.01     # unit current of the schematic core, relative
LINE_TOLERANCE    = 5e-3     # V, bias lines of the extracted generator
LINES             = ("vb_src", "vb_cas")


def unity(corner_names):
    return {name: {role: 1.0 for role in ROLES} for name in corner_names}


def width(device):
    """Total drawn width of a device entry, over all its fingers."""
    return device["w"] * device["fingers"]


def biases(point):
    """VGS, VDS and VSB of each role at an operating point of the current core."""
    middle, common = point["middle"], point["common"]
    return {
        "source":            (point["vb_src"], middle, 0.0),
        "cascode":           (point["vb_cas"] - middle, common - middle, middle),
        "reference_cascode": (point["vb_cas"] - middle, point["vb_src"] - middle, middle),
        "switch":            (point["vdd"] - common, point["lowest"] - common, common),
    }


def factor(point, role):
    """The drawn-device factor of one role at an operating point; a point without one is refused."""
    found = point.get("factors", {}).get(role) if isinstance(point.get("factors"), dict) else None
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found) or found <= 0:
        raise DesignError(f"the operating point at {point.get('corner', '?')} has no drawn-device factor "
                          f"for the {role}: {found!r}")
    return float(found)


def ratio(drawn, table, where):
    """Drawn current over the table's, refused when either is not a positive number."""
    for name, value in (("drawn", drawn), ("table", table)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DesignError(f"{where}: the {name} current is {value!r}, not a positive number")
    return drawn / table


# ---- operating points of the drawn devices ---------------------------------

def deck(corner, designs):
    """Every role of every design at one corner, each device held at its own terminal voltages."""
    items = []
    for index, (devices, points) in enumerate(designs):
        for role, (vgs, vds, vsb) in biases(points[corner.name]).items():
            device = devices[ROLES[role]]
            items.append({"name": f"d{index}_{role}", "model": device["model"], "w": round(width(device), 4),
                          "l": device["l"], "fingers": device["fingers"],
                          "drain": vds + vsb, "gate": vgs + vsb, "source": vsb})
    return spice.render("drawn_devices.sp.j2", header=spice.header(corner), devices=items), items


def measure(designs, corners, table, label="drawn"):
    """Factors and gm/ID of every role of every design at every corner, one ngspice run a corner.

    designs holds (devices, points) pairs, points[corner] giving the node
    voltages; table[corner] is that corner's nfet table.
    """
    jobs = []
    for corner in corners:
        text, items = deck(corner, designs)
        expect = [f"{kind}_{item['name']}" for item in items for kind in ("id", "gm")]
        jobs.append((text, spice.RUNS / "sizing" / f"{label}_{corner.name}", expect))
    results = spice.run_many(jobs)

    factors = [{corner.name: {} for corner in corners} for _ in designs]
    gm_ids = [{corner.name: {} for corner in corners} for _ in designs]
    for corner, result in zip(corners, results):
        for index, (devices, points) in enumerate(designs):
            for role, bias in biases(points[corner.name]).items():
                device = devices[ROLES[role]]
                where = f"{role} of design {index} at {corner.name}"
                current = result.figures[f"id_d{index}_{role}"]
                expected = width(device) * table[corner.name].lookup("id", device["l"], *bias)
                factors[index][corner.name][role] = ratio(current, expected, where)
                gm_ids[index][corner.name][role] = number(result.figures[f"gm_d{index}_{role}"], where) / current
    return factors, gm_ids


def change(old, new):
    """Largest relative change of any factor between two sets of the same corners and roles."""
    if set(old) != set(new) or any(set(old[name]) != set(new[name]) for name in old):
        raise DesignError("two sets of drawn-device factors cover different corners or roles")
    return max(abs(new[name][role] / old[name][role] - 1.0) for name in old for role in old[name])


# ---- checks of the record's bias point -------------------------------------

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where} = {value!r} is not a number")
    return float(value)


def current_check(measured, unit_current, corner_names, tolerance=CURRENT_TOLERANCE):
    """The unit current at each corner against the record's, with whether it holds.

    measured[corner] holds the unit_current of a run at the record's bias
    voltages; a corner that is missing, or a figure that is not a positive
    number, is refused.
    """
    unit_current = number(unit_current, "the record's unit current")
    rows = {}
    for name in corner_names:
        if name not in measured or "unit_current" not in measured[name]:
            raise DesignError(f"no unit current was measured at {name}")
        current = number(measured[name]["unit_current"], f"the unit current at {name}")
        if current <= 0:
            raise DesignError(f"the unit current at {name} is {current}, not a positive current")
        error = current / unit_current - 1.0
        rows[name] = {"unit_current": current, "error": error, "holds": abs(error) <= tolerance}
    return rows


def line_check(points, measured, corner_names, tolerance=LINE_TOLERANCE):
    """VB_SRC and VB_CAS at each corner against the record's, with whether each holds.

    points[corner] is the record's operating point and measured[corner] the
    bias generator's lines fed with the unit current.
    """
    rows = {}
    for name in corner_names:
        if name not in points or name not in measured:
            raise DesignError(f"no {'operating point' if name not in points else 'bias line'} at {name}")
        row = {}
        for line in LINES:
            if line not in measured[name] or line not in points[name]:
                raise DesignError(f"{line} is missing at {name}")
            found = number(measured[name][line], f"the measured {line} at {name}")
            expected = number(points[name][line], f"the record's {line} at {name}")
            row[line] = {"measured": found, "record": expected, "difference": found - expected,
                         "holds": abs(found - expected) <= tolerance}
        row["holds"] = all(row[line]["holds"] for line in LINES)
        rows[name] = row
    return rows
