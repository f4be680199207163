# ----------------------------------------------------------------------------
# record.py: the design record that every view is rendered from
# ----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

from woolly_cells import BUILD, DesignError

RECORD = BUILD / "design" / "dac6.json"

REQUIRED   = ("design", "segmentation", "matrix", "unit_current", "devices", "load", "bias")
DEVICES    = ("source", "cascode", "switch")
LOAD       = ("model", "w", "l", "segments")
BIAS       = ("model", "w", "l")
DECOUPLING = ("VB_SRC", "VB_CAS")
DECODER_GATES = {"inverter": 1, "nand2": 2, "nor2": 2}
CONTROL    = ("logic_nfet", "logic_pfet", "inverter_nfet", "inverter_pfet", "write", "hold_up", "hold_down")


def check(record):
    """Refuse a record that lacks what the views need."""
    missing = [key for key in REQUIRED if key not in record]
    missing += [f"devices.{name}" for name in DEVICES if name not in record.get("devices", {})]
    if missing:
        raise DesignError(f"design record lacks {', '.join(missing)}")
    for name in DEVICES:
        device = record["devices"][name]
        for key in ("model", "w", "l", "fingers"):
            if key not in device:
                raise DesignError(f"design record lacks devices.{name}.{key}")
        if device["w"] <= 0 or device["l"] <= 0 or int(device["fingers"]) < 1:
            raise DesignError(f"devices.{name} has a size that can't be drawn: {device}")
    check_entry("bias", record["bias"], BIAS)
    check_load(record)
    return record


def check_load(record):
    """The output loads of a record, refused when they can't be netlisted or drawn."""
    load = record.get("load")
    if not isinstance(load, dict):
        raise DesignError("design record lacks load")
    missing = [f"load.{key}" for key in LOAD if key not in load]
    if missing:
        raise DesignError(f"design record lacks {', '.join(missing)}")
    segments = load["segments"]
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise DesignError(f"load.segments = {segments!r} is not a count of segments")
    for key in ("w", "l"):
        value = load[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DesignError(f"load.{key} = {value!r} is not a size in um")
    # Only the fixed-width models take l alone, which is how the schematic
    # and the extracted netlist both give a segment.
    model = re.fullmatch(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)", str(load["model"]))
    if model is None:
        raise DesignError(f"load.model = {load['model']!r}; the loads are drawn only as a fixed-width res_high_po")
    if abs(float(".".join(model.groups())) - load["w"]) > 1e-6:
        raise DesignError(f"load.w = {load['w']} um is not the width of {load['model']}")
    return load


def check_bias(record):
    """Refuse a record whose bias resistor or decoupling capacitors can't be drawn.

    These entries are read by the bias generator only, so a record without
    them still serves the cells of the matrix.
    """
    check_entry("bias", record.get("bias"), BIAS)
    return check_devices(record, "decoupling", DECOUPLING)


def check_control(record):
    """Refuse a record whose switching logic or latch devices can't be netlisted or drawn.

    Only the unit cell reads these entries, so the other cells are drawn
    from a record without them.
    """
    return check_devices(record, "control", CONTROL)


def check_decoders(record):
    """Refuse a record whose decoder strips can't be netlisted or drawn.

    Only the two strips read this entry, which the decoder sizing adds from
    the extracted unit cell.
    """
    strips = record.get("decoders")
    if not isinstance(strips, dict):
        raise DesignError("design record lacks decoders, or it is not a table")
    for side in ("row", "column"):
        strip = strips.get(side)
        if not isinstance(strip, dict):
            raise DesignError(f"design record lacks decoders.{side}")
        for key in ("cell", "ports", "gates", "lines", "bits"):
            if key not in strip:
                raise DesignError(f"design record lacks decoders.{side}.{key}")
        if not strip["gates"]:
            raise DesignError(f"decoders.{side} has no gates")
        for gate in strip["gates"]:
            where = f"decoders.{side}.{gate.get('name', '?')}"
            for key in ("name", "kind", "inputs", "output", "nfet", "pfet"):
                if key not in gate:
                    raise DesignError(f"design record lacks {where}.{key}")
            if gate["kind"] not in DECODER_GATES or len(gate["inputs"]) != DECODER_GATES[gate["kind"]]:
                raise DesignError(f"{where} is a {gate['kind']} with {len(gate['inputs'])} inputs")
            for device in ("nfet", "pfet"):
                check_entry(f"{where}.{device}", gate[device], ("model", "w", "l", "fingers"))
    return record


def check_devices(record, key, names):
    """A table of device entries with a model, sizes and a finger count each."""
    table = record.get(key)
    if not isinstance(table, dict):
        raise DesignError(f"design record lacks {key}, or it is not a table")
    for name in names:
        check_entry(f"{key}.{name}", table.get(name), ("model", "w", "l", "fingers"))
    return record


def check_entry(where, entry, keys):
    """A device entry with a model name, lengths in um and, among keys, a finger count."""
    if not isinstance(entry, dict):
        raise DesignError(f"design record lacks {where}, or it is not a table")
    for key in keys:
        if key not in entry:
            raise DesignError(f"design record lacks {where}.{key}")
    if not isinstance(entry["model"], str) or not entry["model"]:
        raise DesignError(f"{where}.model = {entry['model']!r} is not a model name")
    for key in ("w", "l"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DesignError(f"{where}.{key} = {value!r} is not a length in um")
    if "fingers" in keys:
        fingers = entry["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise DesignError(f"{where}.fingers = {fingers!r} is not a count of fingers")


def load(path=RECORD):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design record at {path}; run make first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DesignError(f"design record {path} is not JSON: {error}") from error
    return check(record)


def merged(paths):
    """One record from several that grew from the same design record, each adding its own keys."""
    if not paths:
        raise DesignError("no design record was named")
    record = load(paths[0])
    for path in paths[1:]:
        other = load(path)
        for key, value in other.items():
            if key in record and record[key] != value:
                raise DesignError(f"design records {paths[0]} and {path} differ in {key}, so they come "
                                  f"from different sizing runs")
            record[key] = value
    return record


def save(record, path=RECORD):
    check(record)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=2) + "\n")
    return path
